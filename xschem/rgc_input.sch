v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 260 -380 280 -380 {lab=vdd}
N 260 -410 260 -380 {lab=vdd}
N 260 -410 280 -410 {lab=vdd}
N 520 -380 540 -380 {lab=vdd}
N 540 -410 540 -380 {lab=vdd}
N 520 -410 540 -410 {lab=vdd}
N 420 -200 440 -200 {lab=floor}
N 440 -230 440 -200 {lab=floor}
N 420 -230 440 -230 {lab=floor}
N 600 -200 620 -200 {lab=floor}
N 600 -230 600 -200 {lab=floor}
N 600 -230 620 -230 {lab=floor}
N 400 0 420 0 {lab=vss}
N 400 0 400 30 {lab=vss}
N 400 30 420 30 {lab=vss}
N 620 0 640 0 {lab=vss}
N 640 0 640 30 {lab=vss}
N 620 30 640 30 {lab=vss}
N 820 50 840 50 {lab=ota}
N 840 20 840 50 {lab=ota}
N 820 20 840 20 {lab=ota}
N 220 250 240 250 {lab=in}
N 240 220 240 250 {lab=in}
N 220 220 240 220 {lab=in}
N 200 -60 220 -60 {lab=vref}
N 220 -90 220 -60 {lab=vref}
N 200 -90 220 -90 {lab=vref}
N 200 60 220 60 {lab=rep}
N 220 30 220 60 {lab=rep}
N 200 30 220 30 {lab=rep}
N -100 -500 280 -500 {lab=vdd}
N 280 -500 520 -500 {lab=vdd}
N 520 -500 1100 -500 {lab=vdd}
N 280 -500 280 -410 {lab=vdd}
N 520 -500 520 -410 {lab=vdd}
N -100 500 100 500 {lab=vss}
N 100 500 420 500 {lab=vss}
N 420 500 620 500 {lab=vss}
N 620 500 820 500 {lab=vss}
N 820 500 1100 500 {lab=vss}
N 420 30 420 500 {lab=vss}
N 620 30 620 500 {lab=vss}
N 820 80 820 500 {lab=vss}
N 100 380 100 500 {lab=vss}
N 320 -380 380 -380 {lab=tcopy}
N 380 -380 480 -380 {lab=tcopy}
N 280 -350 280 -330 {lab=tcopy}
N 280 -330 380 -330 {lab=tcopy}
N 380 -380 380 -330 {lab=tcopy}
N -100 -330 280 -330 {lab=tcopy}
N 420 -250 420 -230 {lab=floor}
N 420 -250 520 -250 {lab=floor}
N 520 -250 620 -250 {lab=floor}
N 620 -250 620 -230 {lab=floor}
N 520 -350 520 -250 {lab=floor}
N 620 -250 1100 -250 {lab=floor}
N -100 -200 200 -200 {lab=vref}
N 200 -200 380 -200 {lab=vref}
N 200 -200 200 -90 {lab=vref}
N 420 -170 420 -60 {lab=nd}
N 420 -60 420 -30 {lab=nd}
N 420 -60 500 -60 {lab=nd}
N 500 -60 500 0 {lab=nd}
N 460 0 500 0 {lab=nd}
N 500 0 580 0 {lab=nd}
N 620 -170 620 -100 {lab=ota}
N 620 -100 620 -30 {lab=ota}
N 620 -100 820 -100 {lab=ota}
N 820 -100 1100 -100 {lab=ota}
N 820 -100 820 20 {lab=ota}
N -100 150 220 150 {lab=in}
N 220 150 220 220 {lab=in}
N 220 150 700 150 {lab=in}
N 700 -200 700 150 {lab=in}
N 660 -200 700 -200 {lab=in}
N 220 280 220 320 {lab=g}
N 220 320 1100 320 {lab=g}
N -100 250 100 250 {lab=mcg}
N 100 250 180 250 {lab=mcg}
N 100 250 100 320 {lab=mcg}
N 200 -30 200 -10 {lab=rep}
N 140 -10 200 -10 {lab=rep}
N 140 -60 140 -10 {lab=rep}
N 140 -60 160 -60 {lab=rep}
N 200 -10 200 30 {lab=rep}
N 200 90 200 110 {lab=clamp}
N 140 110 200 110 {lab=clamp}
N 140 60 140 110 {lab=clamp}
N 140 60 160 60 {lab=clamp}
N 200 110 760 110 {lab=clamp}
N 760 50 760 110 {lab=clamp}
N 760 50 780 50 {lab=clamp}
N -100 110 140 110 {lab=clamp}
C {iopin.sym} -100 -500 0 1 {name=p1 lab=vdd}
C {iopin.sym} -100 500 0 1 {name=p2 lab=vss}
C {iopin.sym} -100 150 0 1 {name=p3 lab=in}
C {ipin.sym} -100 -200 0 0 {name=p4 lab=vref}
C {opin.sym} 1100 320 0 0 {name=p5 lab=g}
C {opin.sym} 1100 -100 0 0 {name=p6 lab=ota}
C {ipin.sym} -100 250 0 0 {name=p7 lab=mcg}
C {ipin.sym} -100 -330 0 0 {name=p8 lab=tcopy}
C {ipin.sym} 1100 -250 0 1 {name=p9 lab=floor}
C {ipin.sym} -100 110 0 0 {name=p10 lab=clamp}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 250 0 0 {name=Mc l=1u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
T {W/L 100 with source and well on in, so its gate sits near 0.45 V at 100 uA} 260 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 350 0 0 {name=Cc model=cap_cmim w=27u l=27u m=1 spiceprefix=X}
T {about 1.1 pF, more than half of a 2 pF photodiode for margin at 50 nA} -60 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -200 0 0 {name=Mp1 l=2u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {ota pair, 40 um2 a side for low offset, wells on the tail} 250 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -200 0 1 {name=Mp2 l=2u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {ota pair, matched to Mp1} 680 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 0 0 1 {name=Mn1 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {ota load, long so that it matches at 20 nA of tail} 250 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=Mn2 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {ota load, matched to Mn1} 660 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -380 0 1 {name=Mt1 l=2u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {diode taking the Iin/10 tail copy} 110 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -380 0 0 {name=Mt2 l=2u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {tail copy into the pair, equal to Mt1} 560 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 -60 0 0 {name=Mr l=1u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
T {replica of Mc at a few nA from vref, sets the darkness gate level} -80 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 60 0 0 {name=Mb l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {second diode, one gate-source drop below the replica} -80 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 50 0 0 {name=Mk l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {clamp on the ota output, matched to Mb} 860 40 0 0 0.2 0.2 {}
C {lab_wire.sym} 500 -60 0 0 {name=l1 lab=nd}
C {lab_wire.sym} 140 -10 0 0 {name=l2 lab=rep}
