v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 120 -150 140 -150 {lab=vddd}
N 140 -180 140 -150 {lab=vddd}
N 120 -180 140 -180 {lab=vddd}
N 120 50 140 50 {lab=vss}
N 140 50 140 80 {lab=vss}
N 120 80 140 80 {lab=vss}
N 380 -150 400 -150 {lab=vdd}
N 380 -180 380 -150 {lab=vdd}
N 380 -180 400 -180 {lab=vdd}
N 600 -150 620 -150 {lab=vdd}
N 620 -180 620 -150 {lab=vdd}
N 600 -180 620 -180 {lab=vdd}
N 400 50 420 50 {lab=vss}
N 420 50 420 80 {lab=vss}
N 400 80 420 80 {lab=vss}
N 600 50 620 50 {lab=vss}
N 620 50 620 80 {lab=vss}
N 600 80 620 80 {lab=vss}
N 820 -150 840 -150 {lab=vdd}
N 840 -180 840 -150 {lab=vdd}
N 820 -180 840 -180 {lab=vdd}
N 820 50 840 50 {lab=vss}
N 840 50 840 80 {lab=vss}
N 820 80 840 80 {lab=vss}
N 1020 -150 1040 -150 {lab=vdd}
N 1040 -180 1040 -150 {lab=vdd}
N 1020 -180 1040 -180 {lab=vdd}
N 1020 50 1040 50 {lab=vss}
N 1040 50 1040 80 {lab=vss}
N 1020 80 1040 80 {lab=vss}
N -100 -400 400 -400 {lab=vdd}
N 400 -400 600 -400 {lab=vdd}
N 600 -400 820 -400 {lab=vdd}
N 820 -400 1020 -400 {lab=vdd}
N 1020 -400 1300 -400 {lab=vdd}
N -100 300 120 300 {lab=vss}
N 120 300 400 300 {lab=vss}
N 400 300 600 300 {lab=vss}
N 600 300 820 300 {lab=vss}
N 820 300 1020 300 {lab=vss}
N 1020 300 1300 300 {lab=vss}
N -100 -300 120 -300 {lab=vddd}
N 120 -300 120 -180 {lab=vddd}
N 400 -400 400 -180 {lab=vdd}
N 600 -400 600 -180 {lab=vdd}
N 820 -400 820 -180 {lab=vdd}
N 1020 -400 1020 -180 {lab=vdd}
N 120 80 120 300 {lab=vss}
N 400 80 400 300 {lab=vss}
N 600 80 600 300 {lab=vss}
N 820 80 820 300 {lab=vss}
N 1020 80 1020 300 {lab=vss}
N -100 -50 40 -50 {lab=a}
N 40 -150 80 -150 {lab=a}
N 40 -150 40 -50 {lab=a}
N 40 -50 40 50 {lab=a}
N 40 50 40 120 {lab=a}
N 40 120 340 120 {lab=a}
N 340 50 340 120 {lab=a}
N 340 50 360 50 {lab=a}
N 40 50 80 50 {lab=a}
N 120 -120 120 -50 {lab=ab}
N 120 -50 120 20 {lab=ab}
N 120 -50 520 -50 {lab=ab}
N 520 -50 520 50 {lab=ab}
N 520 50 560 50 {lab=ab}
N 400 -120 400 -100 {lab=hb}
N 400 -100 400 -20 {lab=hb}
N 400 -20 400 20 {lab=hb}
N 400 -100 540 -100 {lab=hb}
N 540 -150 540 -100 {lab=hb}
N 540 -150 560 -150 {lab=hb}
N 400 -20 760 -20 {lab=hb}
N 760 -150 760 -20 {lab=hb}
N 760 -150 780 -150 {lab=hb}
N 760 -20 760 50 {lab=hb}
N 760 50 780 50 {lab=hb}
N 600 -120 600 -80 {lab=h}
N 600 -80 600 0 {lab=h}
N 600 0 600 20 {lab=h}
N 460 -80 600 -80 {lab=h}
N 460 -150 460 -80 {lab=h}
N 440 -150 460 -150 {lab=h}
N 600 0 960 0 {lab=h}
N 960 -150 960 0 {lab=h}
N 960 -150 980 -150 {lab=h}
N 960 0 960 50 {lab=h}
N 960 50 980 50 {lab=h}
N 820 -120 820 -60 {lab=y}
N 820 -60 820 20 {lab=y}
N 820 -60 880 -60 {lab=y}
N 880 -250 880 -60 {lab=y}
N 880 -250 1300 -250 {lab=y}
N 1020 -120 1020 -50 {lab=yb}
N 1020 -50 1020 20 {lab=yb}
N 1020 -50 1300 -50 {lab=yb}
N 1520 -80 1520 20 {lab=logic_off}
N 1520 -80 1640 -80 {lab=logic_off}
N 1640 -80 1760 -80 {lab=logic_off}
N 1760 -80 1760 50 {lab=logic_off}
N 1760 50 1780 50 {lab=logic_off}
N 1640 -200 1640 -80 {lab=logic_off}
N 1460 50 1480 50 {lab=vddd}
N 1520 50 1540 50 {lab=vss}
N 1540 50 1540 80 {lab=vss}
N 1520 80 1540 80 {lab=vss}
N 1520 80 1520 120 {lab=vss}
N 1820 -20 1820 20 {lab=h}
N 1820 50 1840 50 {lab=vss}
N 1840 50 1840 80 {lab=vss}
N 1820 80 1840 80 {lab=vss}
N 1820 80 1820 120 {lab=vss}
C {iopin.sym} -100 -400 0 1 {name=p1 lab=vdd}
C {iopin.sym} -100 -300 0 1 {name=p2 lab=vddd}
C {iopin.sym} -100 300 0 1 {name=p3 lab=vss}
C {iopin.sym} -100 -50 0 1 {name=p4 lab=a}
C {iopin.sym} 1300 -250 0 0 {name=p5 lab=y}
C {iopin.sym} 1300 -50 0 0 {name=p6 lab=yb}
C {iopin.sym} 1640 -200 0 0 {name=p7 lab=logic_off}
T {shared along the row, pulled up by the bias cell while MN6 is off} 1560 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 50 0 0 {name=MN1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {input inverter on vddd} 150 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -150 0 0 {name=MP1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 50 0 0 {name=MN2 l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {wide pull-downs, about 0.2 V of overdrive at ss_cold} 430 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 50 0 0 {name=MN3 l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -150 0 1 {name=MP2 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {weak cross-coupled pair, so the pull-downs win at 1.08 V} 200 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 -150 0 0 {name=MP3 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 50 0 0 {name=MN4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {output buffers on vdd} 860 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -150 0 0 {name=MP4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 50 0 0 {name=MN5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -150 0 0 {name=MP5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_wire.sym} 520 -50 0 0 {name=l1 lab=ab}
C {lab_wire.sym} 760 -20 0 0 {name=l2 lab=hb}
C {lab_wire.sym} 960 0 0 0 {name=l3 lab=h}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 50 0 0 {name=MN6 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {pulls logic_off low once vddd is up, 6 uA at ss_cold, forty times the bias cell's 165 nA} 1360 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 50 0 0 {name=MN7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {holds h low without vddd, so y is low and yb high;} 1860 100 0 0 0.2 0.2 {}
T {outruns MP3 while hb is still rising, and adds under 0.1 ns to a switch} 1860 125 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 50 0 0 {name=l7 lab=vddd}
C {lab_pin.sym} 1520 120 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 1820 -20 0 1 {name=l9 lab=h}
C {lab_pin.sym} 1820 120 0 1 {name=l10 lab=vss}
N 1640 -20 1640 10 {lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1640 -50 0 0 {name=C1 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1640 10 0 1 {name=l6 lab=vdd}
T {37 fF to vdd lifts the shared line with a vdd ramp, before the bias cell's pull-up has started} 1660 -150 0 0 0.2 0.2 {}
