v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 120 -300 140 -300 {lab=vdd}
N 140 -330 140 -300 {lab=vdd}
N 120 -330 140 -330 {lab=vdd}
N 120 100 140 100 {lab=vss}
N 280 -300 300 -300 {lab=vdd}
N 300 -330 300 -300 {lab=vdd}
N 280 -330 300 -330 {lab=vdd}
N 440 -300 460 -300 {lab=vdd}
N 460 -330 460 -300 {lab=vdd}
N 440 -330 460 -330 {lab=vdd}
N 440 350 460 350 {lab=vss}
N 460 350 460 380 {lab=vss}
N 440 380 460 380 {lab=vss}
N 560 350 580 350 {lab=vss}
N 580 350 580 380 {lab=vss}
N 560 380 580 380 {lab=vss}
N 720 -300 740 -300 {lab=vdd}
N 740 -330 740 -300 {lab=vdd}
N 720 -330 740 -330 {lab=vdd}
N 720 350 740 350 {lab=vss}
N 740 350 740 380 {lab=vss}
N 720 380 740 380 {lab=vss}
N 860 -300 880 -300 {lab=vdd}
N 880 -330 880 -300 {lab=vdd}
N 860 -330 880 -330 {lab=vdd}
N 1020 -100 1040 -100 {lab=vdd}
N 1160 350 1180 350 {lab=vss}
N 1180 350 1180 380 {lab=vss}
N 1160 380 1180 380 {lab=vss}
N 1260 -300 1280 -300 {lab=vdd}
N 1280 -330 1280 -300 {lab=vdd}
N 1260 -330 1280 -330 {lab=vdd}
N 1420 -300 1440 -300 {lab=vdd}
N 1440 -330 1440 -300 {lab=vdd}
N 1420 -330 1440 -330 {lab=vdd}
N 1420 350 1440 350 {lab=vss}
N 1440 350 1440 380 {lab=vss}
N 1420 380 1440 380 {lab=vss}
N 1560 60 1580 60 {lab=vss}
N 1560 200 1580 200 {lab=vdd}
N 1560 350 1580 350 {lab=vss}
N 1580 350 1580 380 {lab=vss}
N 1560 380 1580 380 {lab=vss}
N 1820 -300 1840 -300 {lab=vdd}
N 1840 -330 1840 -300 {lab=vdd}
N 1820 -330 1840 -330 {lab=vdd}
N 1820 350 1840 350 {lab=vss}
N 1840 350 1840 380 {lab=vss}
N 1820 380 1840 380 {lab=vss}
N 1960 -300 1980 -300 {lab=vdd}
N 1980 -330 1980 -300 {lab=vdd}
N 1960 -330 1980 -330 {lab=vdd}
N 2060 -300 2080 -300 {lab=vdd}
N 2080 -330 2080 -300 {lab=vdd}
N 2060 -330 2080 -330 {lab=vdd}
N 2100 -300 2120 -300 {lab=vdd}
N 2100 -330 2100 -300 {lab=vdd}
N 2100 -330 2120 -330 {lab=vdd}
N 2320 -300 2340 -300 {lab=vdd}
N 2340 -330 2340 -300 {lab=vdd}
N 2320 -330 2340 -330 {lab=vdd}
N 2120 150 2140 150 {lab=vss}
N 2320 150 2340 150 {lab=vss}
N 2220 350 2240 350 {lab=vss}
N 2240 350 2240 380 {lab=vss}
N 2220 380 2240 380 {lab=vss}
N 2420 350 2440 350 {lab=vss}
N 2440 350 2440 380 {lab=vss}
N 2420 380 2440 380 {lab=vss}
N 2520 350 2540 350 {lab=vss}
N 2540 350 2540 380 {lab=vss}
N 2520 380 2540 380 {lab=vss}
N 2620 -60 2640 -60 {lab=vss}
N 2620 80 2640 80 {lab=vdd}
N 2820 -200 2840 -200 {lab=vdd}
N 2840 -230 2840 -200 {lab=vdd}
N 2820 -230 2840 -230 {lab=vdd}
N 2820 200 2840 200 {lab=vss}
N 2840 200 2840 230 {lab=vss}
N 2820 230 2840 230 {lab=vss}
N 3020 -200 3040 -200 {lab=vdd}
N 3040 -230 3040 -200 {lab=vdd}
N 3020 -230 3040 -230 {lab=vdd}
N 3020 200 3040 200 {lab=vss}
N 3040 200 3040 230 {lab=vss}
N 3020 230 3040 230 {lab=vss}
N 3160 -60 3180 -60 {lab=vss}
N 3160 80 3180 80 {lab=vdd}
N 3320 -60 3340 -60 {lab=vss}
N 3320 80 3340 80 {lab=vdd}
N 3520 -330 3540 -330 {lab=vdd}
N 3540 -360 3540 -330 {lab=vdd}
N 3520 -360 3540 -360 {lab=vdd}
N 3520 -200 3540 -200 {lab=vdd}
N 3520 200 3540 200 {lab=vss}
N 3540 200 3540 230 {lab=vss}
N 3520 230 3540 230 {lab=vss}
N 3660 200 3680 200 {lab=vss}
N 3680 200 3680 230 {lab=vss}
N 3660 230 3680 230 {lab=vss}
N 3820 -200 3840 -200 {lab=vdd}
N 3840 -230 3840 -200 {lab=vdd}
N 3820 -230 3840 -230 {lab=vdd}
N 3820 200 3840 200 {lab=vss}
N 3840 200 3840 230 {lab=vss}
N 3820 230 3840 230 {lab=vss}
N 3960 -60 3980 -60 {lab=vss}
N 3960 80 3980 80 {lab=vdd}
N 4220 -200 4240 -200 {lab=vddd}
N 4240 -230 4240 -200 {lab=vddd}
N 4220 -230 4240 -230 {lab=vddd}
N 4220 200 4240 200 {lab=vss}
N 4240 200 4240 230 {lab=vss}
N 4220 230 4240 230 {lab=vss}
N -150 -500 120 -500 {lab=vdd}
N 120 -500 280 -500 {lab=vdd}
N 280 -500 440 -500 {lab=vdd}
N 440 -500 720 -500 {lab=vdd}
N 720 -500 860 -500 {lab=vdd}
N 860 -500 1260 -500 {lab=vdd}
N 1260 -500 1420 -500 {lab=vdd}
N 1420 -500 1820 -500 {lab=vdd}
N 1820 -500 1960 -500 {lab=vdd}
N 1960 -500 2060 -500 {lab=vdd}
N 2060 -500 2120 -500 {lab=vdd}
N 2120 -500 2320 -500 {lab=vdd}
N 2320 -500 2460 -500 {lab=vdd}
N 2460 -500 2820 -500 {lab=vdd}
N 2820 -500 3020 -500 {lab=vdd}
N 3020 -500 3520 -500 {lab=vdd}
N 3520 -500 3820 -500 {lab=vdd}
N 3820 -500 4400 -500 {lab=vdd}
N -150 500 440 500 {lab=vss}
N 440 500 560 500 {lab=vss}
N 560 500 720 500 {lab=vss}
N 720 500 1160 500 {lab=vss}
N 1160 500 1420 500 {lab=vss}
N 1420 500 1560 500 {lab=vss}
N 1560 500 1820 500 {lab=vss}
N 1820 500 2220 500 {lab=vss}
N 2220 500 2420 500 {lab=vss}
N 2420 500 2520 500 {lab=vss}
N 2520 500 2820 500 {lab=vss}
N 2820 500 3020 500 {lab=vss}
N 3020 500 3520 500 {lab=vss}
N 3520 500 3660 500 {lab=vss}
N 3660 500 3820 500 {lab=vss}
N 3820 500 4220 500 {lab=vss}
N 4220 500 4400 500 {lab=vss}
N 120 -500 120 -330 {lab=vdd}
N 280 -500 280 -330 {lab=vdd}
N 440 -500 440 -330 {lab=vdd}
N 720 -500 720 -330 {lab=vdd}
N 860 -500 860 -330 {lab=vdd}
N 1260 -500 1260 -330 {lab=vdd}
N 1420 -500 1420 -330 {lab=vdd}
N 1820 -500 1820 -330 {lab=vdd}
N 1960 -500 1960 -330 {lab=vdd}
N 2060 -500 2060 -330 {lab=vdd}
N 2320 -500 2320 -330 {lab=vdd}
N 2820 -500 2820 -230 {lab=vdd}
N 3020 -500 3020 -230 {lab=vdd}
N 3520 -500 3520 -360 {lab=vdd}
N 3820 -500 3820 -230 {lab=vdd}
N 2120 -500 2120 -330 {lab=vdd}
N 440 380 440 500 {lab=vss}
N 560 380 560 500 {lab=vss}
N 720 380 720 500 {lab=vss}
N 1160 380 1160 500 {lab=vss}
N 1420 380 1420 500 {lab=vss}
N 1560 380 1560 500 {lab=vss}
N 1820 380 1820 500 {lab=vss}
N 2220 380 2220 500 {lab=vss}
N 2420 380 2420 500 {lab=vss}
N 2520 380 2520 500 {lab=vss}
N 2820 230 2820 500 {lab=vss}
N 3020 230 3020 500 {lab=vss}
N 3520 230 3520 500 {lab=vss}
N 3660 230 3660 500 {lab=vss}
N 3820 230 3820 500 {lab=vss}
N 4220 230 4220 500 {lab=vss}
N 60 100 80 100 {lab=cal_h}
N 220 -300 240 -300 {lab=cal_h}
N 500 350 520 350 {lab=cal_b}
N 800 -300 820 -300 {lab=cal_h}
N 1200 -300 1220 -300 {lab=cal_h}
N 1100 350 1120 350 {lab=cal_b}
N 2000 -300 2020 -300 {lab=cal_h}
N 2460 350 2480 350 {lab=cal_b}
N 1500 350 1520 350 {lab=cal_b}
N 2360 350 2380 350 {lab=cal_b}
N 1900 -300 1920 -300 {lab=cal_h}
N 1500 60 1520 60 {lab=equalize_h}
N 1500 200 1520 200 {lab=equalize_b}
N 2560 -60 2580 -60 {lab=strobe_b}
N 2560 80 2580 80 {lab=strobe_h}
N 3100 -60 3120 -60 {lab=strobe_h}
N 3100 80 3120 80 {lab=strobe_b}
N 3260 -60 3280 -60 {lab=strobe_h}
N 3260 80 3280 80 {lab=strobe_b}
N 3900 -60 3920 -60 {lab=strobe_b}
N 3900 80 3920 80 {lab=strobe_h}
N 3460 -330 3480 -330 {lab=cal_b}
N 3600 200 3620 200 {lab=cal_b}
N 120 -270 120 -240 {lab=pbias}
N 120 -240 120 70 {lab=pbias}
N 60 -240 120 -240 {lab=pbias}
N 60 -300 60 -240 {lab=pbias}
N 60 -300 80 -300 {lab=pbias}
N 280 -270 280 -240 {lab=pbias}
N 120 -240 280 -240 {lab=pbias}
N 280 -240 380 -240 {lab=pbias}
N 380 -300 380 -240 {lab=pbias}
N 380 -300 400 -300 {lab=pbias}
N 120 130 120 200 {lab=cmp_bias}
N -150 200 120 200 {lab=cmp_bias}
N 440 -270 440 290 {lab=nbias}
N 440 290 440 320 {lab=nbias}
N 380 290 440 290 {lab=nbias}
N 380 290 380 350 {lab=nbias}
N 380 350 380 440 {lab=nbias}
N 380 350 400 350 {lab=nbias}
N 560 290 560 320 {lab=nbias}
N 440 290 560 290 {lab=nbias}
N 380 440 660 440 {lab=nbias}
N 660 440 1360 440 {lab=nbias}
N 1360 440 1760 440 {lab=nbias}
N 1760 440 2160 440 {lab=nbias}
N 660 350 680 350 {lab=nbias}
N 660 350 660 440 {lab=nbias}
N 1360 350 1380 350 {lab=nbias}
N 1360 350 1360 440 {lab=nbias}
N 1760 350 1780 350 {lab=nbias}
N 1760 350 1760 440 {lab=nbias}
N 2160 350 2180 350 {lab=nbias}
N 2160 350 2160 440 {lab=nbias}
N 720 -270 720 -240 {lab=vpc}
N 720 -240 720 -100 {lab=vpc}
N 720 -100 720 320 {lab=vpc}
N 660 -240 720 -240 {lab=vpc}
N 660 -300 660 -240 {lab=vpc}
N 660 -300 680 -300 {lab=vpc}
N 860 -270 860 -240 {lab=vpc}
N 720 -240 860 -240 {lab=vpc}
N 720 -100 980 -100 {lab=vpc}
N -150 -420 1020 -420 {lab=iref}
N 1020 -420 1020 -160 {lab=iref}
N 1020 -160 1020 -130 {lab=iref}
N 1020 -160 1160 -160 {lab=iref}
N 1160 -160 1160 320 {lab=iref}
N 1020 -70 1020 -40 {lab=sum}
N 1020 -40 1020 0 {lab=sum}
N -150 0 1020 0 {lab=sum}
N 1020 0 1340 0 {lab=sum}
N 1340 -300 1340 0 {lab=sum}
N 1340 -300 1380 -300 {lab=sum}
N 1260 -270 1260 -40 {lab=sum}
N 1020 -40 1260 -40 {lab=sum}
N 1340 0 1480 0 {lab=sum}
N 1480 0 1480 130 {lab=sum}
N 1480 130 1560 130 {lab=sum}
N 1560 90 1560 130 {lab=sum}
N 1560 130 1560 170 {lab=sum}
N 1420 -270 1420 -150 {lab=s1}
N 1420 -150 1420 -100 {lab=s1}
N 1420 -100 1420 280 {lab=s1}
N 1420 280 1420 320 {lab=s1}
N 1560 280 1560 320 {lab=s1}
N 1420 280 1560 280 {lab=s1}
N 1420 -100 1600 -100 {lab=s1}
N 1600 -100 1600 30 {lab=s1}
N 1560 30 1600 30 {lab=s1}
N 1600 30 1600 230 {lab=s1}
N 1560 230 1600 230 {lab=s1}
N 1420 -150 2040 -150 {lab=s1}
N 2040 -150 2040 150 {lab=s1}
N 2040 150 2080 150 {lab=s1}
N 1820 -270 1820 -240 {lab=vrep}
N 1820 -240 1820 100 {lab=vrep}
N 1820 100 1820 320 {lab=vrep}
N 1760 -240 1820 -240 {lab=vrep}
N 1760 -300 1760 -240 {lab=vrep}
N 1760 -300 1780 -300 {lab=vrep}
N 1960 -270 1960 -240 {lab=vrep}
N 1820 -240 1960 -240 {lab=vrep}
N 1820 100 2260 100 {lab=vrep}
N 2260 100 2260 150 {lab=vrep}
N 2260 150 2280 150 {lab=vrep}
N 2120 -270 2120 -240 {lab=d6}
N 2120 -240 2120 -200 {lab=d6}
N 2120 -200 2120 120 {lab=d6}
N 2160 -300 2200 -300 {lab=d6}
N 2200 -300 2280 -300 {lab=d6}
N 2120 -240 2200 -240 {lab=d6}
N 2200 -300 2200 -240 {lab=d6}
N 2060 -270 2060 -200 {lab=d6}
N 2060 -200 2120 -200 {lab=d6}
N 2120 180 2120 220 {lab=tail}
N 2120 220 2220 220 {lab=tail}
N 2220 220 2320 220 {lab=tail}
N 2320 220 2420 220 {lab=tail}
N 2420 220 2420 320 {lab=tail}
N 2320 180 2320 220 {lab=tail}
N 2220 220 2220 260 {lab=tail}
N 2220 260 2220 320 {lab=tail}
N 2220 220 2220 260 {lab=tail}
N 2320 -270 2320 10 {lab=stage2}
N 2320 10 2320 60 {lab=stage2}
N 2320 60 2320 120 {lab=stage2}
N 2520 60 2520 320 {lab=stage2}
N 2320 60 2520 60 {lab=stage2}
N 2580 10 2620 10 {lab=latch_in}
N 2620 -30 2620 10 {lab=stage2}
N 2620 10 2620 50 {lab=stage2}
N 2620 -90 2660 -90 {lab=m1}
N 2660 -90 2660 0 {lab=m1}
N 2660 0 2660 110 {lab=m1}
N 2620 110 2660 110 {lab=m1}
N 2660 0 2740 0 {lab=m1}
N 2740 -200 2780 -200 {lab=m1}
N 2740 -200 2740 0 {lab=m1}
N 2740 0 2740 200 {lab=m1}
N 2740 200 2780 200 {lab=m1}
N 2820 -170 2820 -120 {lab=m2}
N 2820 -120 2820 0 {lab=m2}
N 2820 0 2820 170 {lab=m2}
N 2820 0 2940 0 {lab=m2}
N 2940 -200 2980 -200 {lab=m2}
N 2940 -200 2940 0 {lab=m2}
N 2940 0 2940 200 {lab=m2}
N 2940 200 2980 200 {lab=m2}
N 3020 -170 3020 10 {lab=m3}
N 3020 10 3020 170 {lab=m3}
N 3020 10 3090 10 {lab=m3}
N 3090 10 3160 10 {lab=m3}
N 3160 -30 3160 10 {lab=m3}
N 3160 10 3160 50 {lab=m3}
N 3160 -90 3200 -90 {lab=m1}
N 3200 -90 3200 110 {lab=m1}
N 3160 110 3200 110 {lab=m1}
N 3200 -300 3200 -90 {lab=m1}
N 2660 -300 3200 -300 {lab=m1}
N 2660 -300 2660 -90 {lab=m1}
N 3160 10 3230 10 {lab=m3}
N 3230 10 3320 10 {lab=m3}
N 3320 -30 3320 10 {lab=m2}
N 3320 10 3320 50 {lab=m2}
N 3320 -90 3360 -90 {lab=q1}
N 3360 -90 3360 0 {lab=q1}
N 3360 0 3360 110 {lab=q1}
N 3320 110 3360 110 {lab=q1}
N 3360 0 3440 0 {lab=q1}
N 3440 -200 3480 -200 {lab=q1}
N 3440 -200 3440 0 {lab=q1}
N 3440 0 3440 200 {lab=q1}
N 3440 200 3480 200 {lab=q1}
N 3520 -300 3520 -265 {lab=q2x}
N 3520 -265 3520 -230 {lab=q2x}
N 3520 -170 3520 0 {lab=q2}
N 3520 0 3520 140 {lab=q2}
N 3520 140 3520 170 {lab=q2}
N 3660 140 3660 170 {lab=q2}
N 3520 140 3660 140 {lab=q2}
N 3520 0 3740 0 {lab=q2}
N 3740 -200 3780 -200 {lab=q2}
N 3740 -200 3740 0 {lab=q2}
N 3740 0 3740 200 {lab=q2}
N 3740 200 3780 200 {lab=q2}
N 3820 -170 3820 10 {lab=q3}
N 3820 10 3820 170 {lab=q3}
N 3820 10 3890 10 {lab=q3}
N 3890 10 3960 10 {lab=q3}
N 3960 -30 3960 10 {lab=q3}
N 3960 10 3960 50 {lab=q3}
N 3960 -90 4000 -90 {lab=q1}
N 4000 -90 4000 0 {lab=q1}
N 4000 0 4000 110 {lab=q1}
N 3960 110 4000 110 {lab=q1}
N 4000 -400 4000 -90 {lab=q1}
N 3360 -400 4000 -400 {lab=q1}
N 3360 -400 3360 -90 {lab=q1}
N 4000 0 4140 0 {lab=q1}
N 4140 -200 4180 -200 {lab=q1}
N 4140 -200 4140 0 {lab=q1}
N 4140 0 4140 200 {lab=q1}
N 4140 200 4180 200 {lab=q1}
N 4160 -440 4220 -440 {lab=vddd}
N 4220 -440 4400 -440 {lab=vddd}
N 4220 -440 4220 -230 {lab=vddd}
N 4220 -170 4220 0 {lab=cmp}
N 4220 0 4220 170 {lab=cmp}
N 4220 0 4400 0 {lab=cmp}
N -150 260 -70 260 {lab=cal_h}
N -150 290 -70 290 {lab=cal_b}
N -150 320 -70 320 {lab=equalize_h}
N -150 350 -70 350 {lab=equalize_b}
N -150 380 -70 380 {lab=strobe_h}
N -150 410 -70 410 {lab=strobe_b}
N 2460 -420 2480 -420 {lab=vdd}
N 2480 -450 2480 -420 {lab=vdd}
N 2460 -450 2480 -450 {lab=vdd}
N 2460 -500 2460 -450 {lab=vdd}
N 2400 -420 2420 -420 {lab=stage2}
N 2460 -390 2460 -330 {lab=latch_in}
N 2460 -300 2480 -300 {lab=vss}
N 2480 -300 2480 -270 {lab=vss}
N 2460 -270 2480 -270 {lab=vss}
N 2400 -300 2420 -300 {lab=nbias}
C {iopin.sym} -150 -500 0 1 {name=p1 lab=vdd}
C {iopin.sym} -150 500 0 1 {name=p2 lab=vss}
C {iopin.sym} 4400 -440 0 0 {name=p3 lab=vddd}
C {iopin.sym} -150 -420 0 1 {name=p4 lab=iref}
C {iopin.sym} -150 0 0 1 {name=p5 lab=sum}
C {iopin.sym} -150 200 0 1 {name=p6 lab=cmp_bias}
C {iopin.sym} -150 260 0 1 {name=p7 lab=cal_h}
C {iopin.sym} -150 290 0 1 {name=p8 lab=cal_b}
C {iopin.sym} -150 320 0 1 {name=p9 lab=equalize_h}
C {iopin.sym} -150 350 0 1 {name=p10 lab=equalize_b}
C {iopin.sym} -150 380 0 1 {name=p11 lab=strobe_h}
C {iopin.sym} -150 410 0 1 {name=p12 lab=strobe_b}
C {iopin.sym} 4400 0 0 0 {name=p13 lab=cmp}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 100 0 0 {name=MS1 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {bias current only while cal_h is high} 150 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -300 0 0 {name=MP1 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {bias diode, 1 uA from cmp_bias} 150 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 -300 0 0 {name=MS2 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -300 0 0 {name=MP2 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 350 0 0 {name=MN1 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {nmos bias diode} 470 395 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 350 0 0 {name=MS3 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -300 0 0 {name=MP3 l=16u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {long and narrow, so iref sits about 0.6 V below vdd and a cascoded source feeding it stays saturated} 750 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 350 0 0 {name=MN2 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 -300 0 0 {name=MS4 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -100 0 0 {name=MP4 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {iref cascode, makes sum a high-impedance node} 1050 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 -300 0 0 {name=MS5 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {short, so the charge it lets go as cal_h rises lifts sum by tens of millivolts at most} 1290 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 350 0 0 {name=MS6 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {takes iref while cal_h is low, short to keep its kick on iref small} 1190 395 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -300 0 0 {name=MP5 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {stage 1, trips near vdd - 1 V, where the steering cascode sits well} 1450 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 350 0 0 {name=MN3 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 60 0 0 {name=MN4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {equalize: stage 1 in unity feedback, never asserted while cal_h is low} 1590 105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1540 200 0 0 {name=MP6 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -300 0 0 {name=MP7 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {replica of stage 1 at its trip point} 1850 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 350 0 0 {name=MN5 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 150 0 0 {name=MN6 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {stage 2 pair, s1 against the replica} 2150 195 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 150 0 0 {name=MN7 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 350 0 0 {name=MN8 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2140 -300 0 1 {name=MP8 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 -300 0 0 {name=MP9 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2040 -300 0 0 {name=MS7 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 350 0 0 {name=MS8 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 350 0 0 {name=MS9 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {no node floats while cal_h is low, so a cold operating point converges} 1590 395 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 350 0 0 {name=MS10 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1940 -300 0 0 {name=MS11 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 -60 0 0 {name=MN9 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {master} 2650 -15 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 80 0 0 {name=MP10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 200 0 0 {name=MN10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 -200 0 0 {name=MP11 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 200 0 0 {name=MN11 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 -200 0 0 {name=MP12 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3140 -60 0 0 {name=MN12 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3140 80 0 0 {name=MP13 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 -60 0 0 {name=MN13 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {slave} 3350 -15 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 80 0 0 {name=MP14 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 200 0 0 {name=MN14 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {nor with cal_b holds q1 high while cal_h is low} 3550 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3640 200 0 0 {name=MN15 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 -330 0 0 {name=MP15 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 -200 0 0 {name=MP16 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3800 200 0 0 {name=MN16 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3800 -200 0 0 {name=MP17 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3940 -60 0 0 {name=MN17 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3940 80 0 0 {name=MP18 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 200 0 0 {name=MN18 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {output inverter on vddd, no 3.3 V swing reaches the logic} 4250 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 -200 0 0 {name=MP19 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 140 100 0 1 {name=l1 lab=vss}
C {lab_pin.sym} 1040 -100 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 1580 60 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 1580 200 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 2140 150 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 2340 150 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 2640 -60 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 2640 80 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 3180 -60 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 3180 80 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 3340 -60 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 3340 80 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 3540 -200 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 3980 -60 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 3980 80 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 60 100 0 0 {name=l16 lab=cal_h}
C {lab_pin.sym} 220 -300 0 0 {name=l17 lab=cal_h}
C {lab_pin.sym} 500 350 0 0 {name=l18 lab=cal_b}
C {lab_pin.sym} 800 -300 0 0 {name=l19 lab=cal_h}
C {lab_pin.sym} 1200 -300 0 0 {name=l20 lab=cal_h}
C {lab_pin.sym} 1100 350 0 0 {name=l21 lab=cal_b}
C {lab_pin.sym} 2000 -300 0 0 {name=l22 lab=cal_h}
C {lab_pin.sym} 2460 350 0 0 {name=l23 lab=cal_b}
C {lab_pin.sym} 1500 350 0 0 {name=l24 lab=cal_b}
C {lab_pin.sym} 2360 350 0 0 {name=l25 lab=cal_b}
C {lab_pin.sym} 1900 -300 0 0 {name=l26 lab=cal_h}
C {lab_pin.sym} 1500 60 0 0 {name=l27 lab=equalize_h}
C {lab_pin.sym} 1500 200 0 0 {name=l28 lab=equalize_b}
C {lab_pin.sym} 2560 -60 0 0 {name=l29 lab=strobe_b}
C {lab_pin.sym} 2560 80 0 0 {name=l30 lab=strobe_h}
C {lab_pin.sym} 3100 -60 0 0 {name=l31 lab=strobe_h}
C {lab_pin.sym} 3100 80 0 0 {name=l32 lab=strobe_b}
C {lab_pin.sym} 3260 -60 0 0 {name=l33 lab=strobe_h}
C {lab_pin.sym} 3260 80 0 0 {name=l34 lab=strobe_b}
C {lab_pin.sym} 3900 -60 0 0 {name=l35 lab=strobe_b}
C {lab_pin.sym} 3900 80 0 0 {name=l36 lab=strobe_h}
C {lab_pin.sym} 3460 -330 0 0 {name=l37 lab=cal_b}
C {lab_pin.sym} 3600 200 0 0 {name=l38 lab=cal_b}
C {lab_wire.sym} 380 290 0 0 {name=l39 lab=nbias}
C {lab_wire.sym} 60 -240 0 0 {name=l40 lab=pbias}
C {lab_wire.sym} 2520 60 0 0 {name=l41 lab=stage2}
C {lab_wire.sym} 660 -240 0 0 {name=l42 lab=vpc}
C {lab_wire.sym} 1600 -100 0 0 {name=l43 lab=s1}
C {lab_wire.sym} 1760 -240 0 0 {name=l44 lab=vrep}
C {lab_wire.sym} 2200 -240 0 0 {name=l45 lab=d6}
C {lab_wire.sym} 2220 260 0 1 {name=l46 lab=tail}
C {lab_wire.sym} 2740 0 0 0 {name=l47 lab=m1}
C {lab_wire.sym} 2940 0 0 0 {name=l48 lab=m2}
C {lab_wire.sym} 3090 10 0 0 {name=l49 lab=m3}
C {lab_wire.sym} 3520 -265 0 1 {name=l50 lab=q2x}
C {lab_wire.sym} 3440 0 0 0 {name=l51 lab=q1}
C {lab_wire.sym} 3740 0 0 0 {name=l52 lab=q2}
C {lab_wire.sym} 3890 10 0 0 {name=l53 lab=q3}
C {lab_pin.sym} -70 260 0 1 {name=l54 lab=cal_h}
C {lab_pin.sym} -70 290 0 1 {name=l55 lab=cal_b}
C {lab_pin.sym} -70 320 0 1 {name=l56 lab=equalize_h}
C {lab_pin.sym} -70 350 0 1 {name=l57 lab=equalize_b}
C {lab_pin.sym} -70 380 0 1 {name=l58 lab=strobe_h}
C {lab_pin.sym} -70 410 0 1 {name=l59 lab=strobe_b}
C {sg13g2_pr/sg13_hv_pmos.sym} 2440 -420 0 0 {name=MP20 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {latch input: the pair's low level is its tail, at the first latch inverter's trip point, so this stage gives the latch a full swing;} 2500 -475 0 0 0.2 0.2 {}
T {2 by 1 um trips near vdd - 0.85 V against MN19's 1 uA, which copies the other nbias loads} 2500 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2440 -300 0 0 {name=MN19 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 -420 0 0 {name=l60 lab=stage2}
C {lab_pin.sym} 2400 -300 0 0 {name=l61 lab=nbias}
C {lab_pin.sym} 2480 -270 0 1 {name=l62 lab=vss}
C {lab_wire.sym} 2460 -360 0 0 {name=l63 lab=latch_in}
C {lab_pin.sym} 2580 10 0 0 {name=l64 lab=latch_in}
T {slave takes m3, since the latch input inverts} 3240 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2740 -420 0 0 {name=MS12 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2760 -450 2780 -450 {lab=vdd}
N 2760 -420 2780 -420 {lab=vdd}
N 2780 -450 2780 -420 {lab=vdd}
C {lab_pin.sym} 2780 -450 0 1 {name=l65 lab=vdd}
N 2700 -420 2720 -420 {lab=cal_h}
C {lab_pin.sym} 2700 -420 0 0 {name=l66 lab=cal_h}
N 2760 -390 2760 -360 {lab=latch_in}
C {lab_pin.sym} 2760 -360 0 1 {name=l67 lab=latch_in}
T {holds latch_in at vdd while the comparator is off, so the latch has a defined input while the supplies ramp;} 2800 -400 0 0 0.2 0.2 {}
T {1 by 1 um like the other cal switches, off in calibration} 2800 -375 0 0 0.2 0.2 {}
