v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -380 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 -360 0 0 {name=p3 lab=vddd}
C {iopin.sym} -200 -340 0 0 {name=p4 lab=iref}
C {iopin.sym} -200 -320 0 0 {name=p5 lab=sum}
C {iopin.sym} -200 -300 0 0 {name=p6 lab=cmp_bias}
C {iopin.sym} -200 -280 0 0 {name=p7 lab=cal_h}
C {iopin.sym} -200 -260 0 0 {name=p8 lab=cal_b}
C {iopin.sym} -200 -240 0 0 {name=p9 lab=equalize_h}
C {iopin.sym} -200 -220 0 0 {name=p10 lab=equalize_b}
C {iopin.sym} -200 -200 0 0 {name=p11 lab=strobe_h}
C {iopin.sym} -200 -180 0 0 {name=p12 lab=strobe_b}
C {iopin.sym} -200 -160 0 0 {name=p13 lab=cmp}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MS1 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=pbias}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=cal_h}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=cmp_bias}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vss}
T {bias current only while cal_h is high} 240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 0 0 0 {name=MP1 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 30 0 1 {name=l5 lab=pbias}
C {lab_pin.sym} 600 0 0 0 {name=l6 lab=pbias}
C {lab_pin.sym} 640 -30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 640 0 0 1 {name=l8 lab=vdd}
T {bias diode, 1 uA from cmp_bias} 660 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 0 0 0 {name=MS2 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 30 0 1 {name=l9 lab=pbias}
C {lab_pin.sym} 1020 0 0 0 {name=l10 lab=cal_h}
C {lab_pin.sym} 1060 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 1060 0 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 0 0 0 {name=MP2 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 30 0 1 {name=l13 lab=nbias}
C {lab_pin.sym} 1440 0 0 0 {name=l14 lab=pbias}
C {lab_pin.sym} 1480 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1480 0 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 0 0 0 {name=MN1 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 -30 0 1 {name=l17 lab=nbias}
C {lab_pin.sym} 1860 0 0 0 {name=l18 lab=nbias}
C {lab_pin.sym} 1900 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1900 0 0 1 {name=l20 lab=vss}
T {nmos bias diode} 1920 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 0 0 0 {name=MS3 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -30 0 1 {name=l21 lab=nbias}
C {lab_pin.sym} 2280 0 0 0 {name=l22 lab=cal_b}
C {lab_pin.sym} 2320 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 2320 0 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2720 0 0 0 {name=MP3 l=16u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2740 30 0 1 {name=l25 lab=vpc}
C {lab_pin.sym} 2700 0 0 0 {name=l26 lab=vpc}
C {lab_pin.sym} 2740 -30 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 2740 0 0 1 {name=l28 lab=vdd}
T {long and narrow, so iref sits about 0.6 V below vdd and a cascoded source feeding it stays saturated} 2760 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3140 0 0 0 {name=MN2 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3160 -30 0 1 {name=l29 lab=vpc}
C {lab_pin.sym} 3120 0 0 0 {name=l30 lab=nbias}
C {lab_pin.sym} 3160 30 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 3160 0 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 200 0 0 {name=MS4 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 1 {name=l33 lab=vpc}
C {lab_pin.sym} 180 200 0 0 {name=l34 lab=cal_h}
C {lab_pin.sym} 220 170 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 220 200 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 200 0 0 {name=MP4 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 230 0 1 {name=l37 lab=sum}
C {lab_pin.sym} 600 200 0 0 {name=l38 lab=vpc}
C {lab_pin.sym} 640 170 0 1 {name=l39 lab=iref}
C {lab_pin.sym} 640 200 0 1 {name=l40 lab=vdd}
T {iref cascode, makes sum a high-impedance node} 660 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 200 0 0 {name=MS5 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 230 0 1 {name=l41 lab=sum}
C {lab_pin.sym} 1020 200 0 0 {name=l42 lab=cal_h}
C {lab_pin.sym} 1060 170 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1060 200 0 1 {name=l44 lab=vdd}
T {short, so the charge it lets go as cal_h rises lifts sum by tens of millivolts at most} 1080 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 200 0 0 {name=MS6 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 170 0 1 {name=l45 lab=iref}
C {lab_pin.sym} 1440 200 0 0 {name=l46 lab=cal_b}
C {lab_pin.sym} 1480 230 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1480 200 0 1 {name=l48 lab=vss}
T {takes iref while cal_h is low, short to keep its kick on iref small} 1500 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 200 0 0 {name=MP5 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 230 0 1 {name=l49 lab=s1}
C {lab_pin.sym} 1860 200 0 0 {name=l50 lab=sum}
C {lab_pin.sym} 1900 170 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1900 200 0 1 {name=l52 lab=vdd}
T {stage 1, trips near vdd - 1 V, where the steering cascode sits well} 1920 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 200 0 0 {name=MN3 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 170 0 1 {name=l53 lab=s1}
C {lab_pin.sym} 2280 200 0 0 {name=l54 lab=nbias}
C {lab_pin.sym} 2320 230 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 2320 200 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2720 200 0 0 {name=MN4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 170 0 1 {name=l57 lab=s1}
C {lab_pin.sym} 2700 200 0 0 {name=l58 lab=equalize_h}
C {lab_pin.sym} 2740 230 0 1 {name=l59 lab=sum}
C {lab_pin.sym} 2740 200 0 1 {name=l60 lab=vss}
T {equalize: stage 1 in unity feedback, never asserted while cal_h is low} 2760 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3140 200 0 0 {name=MP6 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3160 230 0 1 {name=l61 lab=s1}
C {lab_pin.sym} 3120 200 0 0 {name=l62 lab=equalize_b}
C {lab_pin.sym} 3160 170 0 1 {name=l63 lab=sum}
C {lab_pin.sym} 3160 200 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 400 0 0 {name=MP7 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 430 0 1 {name=l65 lab=vrep}
C {lab_pin.sym} 180 400 0 0 {name=l66 lab=vrep}
C {lab_pin.sym} 220 370 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 220 400 0 1 {name=l68 lab=vdd}
T {replica of stage 1 at its trip point} 240 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 400 0 0 {name=MN5 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 370 0 1 {name=l69 lab=vrep}
C {lab_pin.sym} 600 400 0 0 {name=l70 lab=nbias}
C {lab_pin.sym} 640 430 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 640 400 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 400 0 0 {name=MN6 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 370 0 1 {name=l73 lab=d6}
C {lab_pin.sym} 1020 400 0 0 {name=l74 lab=s1}
C {lab_pin.sym} 1060 430 0 1 {name=l75 lab=tail}
C {lab_pin.sym} 1060 400 0 1 {name=l76 lab=vss}
T {stage 2 pair, s1 against the replica} 1080 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 400 0 0 {name=MN7 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 370 0 1 {name=l77 lab=stage2}
C {lab_pin.sym} 1440 400 0 0 {name=l78 lab=vrep}
C {lab_pin.sym} 1480 430 0 1 {name=l79 lab=tail}
C {lab_pin.sym} 1480 400 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 400 0 0 {name=MN8 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 370 0 1 {name=l81 lab=tail}
C {lab_pin.sym} 1860 400 0 0 {name=l82 lab=nbias}
C {lab_pin.sym} 1900 430 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1900 400 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 400 0 0 {name=MP8 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 430 0 1 {name=l85 lab=d6}
C {lab_pin.sym} 2280 400 0 0 {name=l86 lab=d6}
C {lab_pin.sym} 2320 370 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 2320 400 0 1 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2720 400 0 0 {name=MP9 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2740 430 0 1 {name=l89 lab=stage2}
C {lab_pin.sym} 2700 400 0 0 {name=l90 lab=d6}
C {lab_pin.sym} 2740 370 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 2740 400 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3140 400 0 0 {name=MS7 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3160 430 0 1 {name=l93 lab=d6}
C {lab_pin.sym} 3120 400 0 0 {name=l94 lab=cal_h}
C {lab_pin.sym} 3160 370 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 3160 400 0 1 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 600 0 0 {name=MS8 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l97 lab=stage2}
C {lab_pin.sym} 180 600 0 0 {name=l98 lab=cal_b}
C {lab_pin.sym} 220 630 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 220 600 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 600 0 0 {name=MS9 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 570 0 1 {name=l101 lab=s1}
C {lab_pin.sym} 600 600 0 0 {name=l102 lab=cal_b}
C {lab_pin.sym} 640 630 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 640 600 0 1 {name=l104 lab=vss}
T {no node floats while cal_h is low, so a cold operating point converges} 660 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 600 0 0 {name=MS10 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 570 0 1 {name=l105 lab=tail}
C {lab_pin.sym} 1020 600 0 0 {name=l106 lab=cal_b}
C {lab_pin.sym} 1060 630 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1060 600 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 600 0 0 {name=MS11 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 630 0 1 {name=l109 lab=vrep}
C {lab_pin.sym} 1440 600 0 0 {name=l110 lab=cal_h}
C {lab_pin.sym} 1480 570 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 1480 600 0 1 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 600 0 0 {name=MN9 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 570 0 1 {name=l113 lab=m1}
C {lab_pin.sym} 1860 600 0 0 {name=l114 lab=strobe_b}
C {lab_pin.sym} 1900 630 0 1 {name=l115 lab=stage2}
C {lab_pin.sym} 1900 600 0 1 {name=l116 lab=vss}
T {master} 1920 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 600 0 0 {name=MP10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 630 0 1 {name=l117 lab=m1}
C {lab_pin.sym} 2280 600 0 0 {name=l118 lab=strobe_h}
C {lab_pin.sym} 2320 570 0 1 {name=l119 lab=stage2}
C {lab_pin.sym} 2320 600 0 1 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2720 600 0 0 {name=MN10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 570 0 1 {name=l121 lab=m2}
C {lab_pin.sym} 2700 600 0 0 {name=l122 lab=m1}
C {lab_pin.sym} 2740 630 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 2740 600 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3140 600 0 0 {name=MP11 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3160 630 0 1 {name=l125 lab=m2}
C {lab_pin.sym} 3120 600 0 0 {name=l126 lab=m1}
C {lab_pin.sym} 3160 570 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 3160 600 0 1 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 800 0 0 {name=MN11 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 1 {name=l129 lab=m3}
C {lab_pin.sym} 180 800 0 0 {name=l130 lab=m2}
C {lab_pin.sym} 220 830 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 220 800 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 800 0 0 {name=MP12 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 830 0 1 {name=l133 lab=m3}
C {lab_pin.sym} 600 800 0 0 {name=l134 lab=m2}
C {lab_pin.sym} 640 770 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 640 800 0 1 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 800 0 0 {name=MN12 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 770 0 1 {name=l137 lab=m1}
C {lab_pin.sym} 1020 800 0 0 {name=l138 lab=strobe_h}
C {lab_pin.sym} 1060 830 0 1 {name=l139 lab=m3}
C {lab_pin.sym} 1060 800 0 1 {name=l140 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 800 0 0 {name=MP13 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 830 0 1 {name=l141 lab=m1}
C {lab_pin.sym} 1440 800 0 0 {name=l142 lab=strobe_b}
C {lab_pin.sym} 1480 770 0 1 {name=l143 lab=m3}
C {lab_pin.sym} 1480 800 0 1 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 800 0 0 {name=MN13 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 770 0 1 {name=l145 lab=q1}
C {lab_pin.sym} 1860 800 0 0 {name=l146 lab=strobe_h}
C {lab_pin.sym} 1900 830 0 1 {name=l147 lab=m2}
C {lab_pin.sym} 1900 800 0 1 {name=l148 lab=vss}
T {slave} 1920 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 800 0 0 {name=MP14 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 830 0 1 {name=l149 lab=q1}
C {lab_pin.sym} 2280 800 0 0 {name=l150 lab=strobe_b}
C {lab_pin.sym} 2320 770 0 1 {name=l151 lab=m2}
C {lab_pin.sym} 2320 800 0 1 {name=l152 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2720 800 0 0 {name=MN14 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 770 0 1 {name=l153 lab=q2}
C {lab_pin.sym} 2700 800 0 0 {name=l154 lab=q1}
C {lab_pin.sym} 2740 830 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 2740 800 0 1 {name=l156 lab=vss}
T {nor with cal_b holds q1 high while cal_h is low} 2760 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3140 800 0 0 {name=MN15 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3160 770 0 1 {name=l157 lab=q2}
C {lab_pin.sym} 3120 800 0 0 {name=l158 lab=cal_b}
C {lab_pin.sym} 3160 830 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 3160 800 0 1 {name=l160 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1000 0 0 {name=MP15 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1030 0 1 {name=l161 lab=q2x}
C {lab_pin.sym} 180 1000 0 0 {name=l162 lab=cal_b}
C {lab_pin.sym} 220 970 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 220 1000 0 1 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 1000 0 0 {name=MP16 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1030 0 1 {name=l165 lab=q2}
C {lab_pin.sym} 600 1000 0 0 {name=l166 lab=q1}
C {lab_pin.sym} 640 970 0 1 {name=l167 lab=q2x}
C {lab_pin.sym} 640 1000 0 1 {name=l168 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1000 0 0 {name=MN16 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 970 0 1 {name=l169 lab=q3}
C {lab_pin.sym} 1020 1000 0 0 {name=l170 lab=q2}
C {lab_pin.sym} 1060 1030 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 1060 1000 0 1 {name=l172 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 1000 0 0 {name=MP17 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1030 0 1 {name=l173 lab=q3}
C {lab_pin.sym} 1440 1000 0 0 {name=l174 lab=q2}
C {lab_pin.sym} 1480 970 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 1480 1000 0 1 {name=l176 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 1000 0 0 {name=MN17 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 970 0 1 {name=l177 lab=q1}
C {lab_pin.sym} 1860 1000 0 0 {name=l178 lab=strobe_b}
C {lab_pin.sym} 1900 1030 0 1 {name=l179 lab=q3}
C {lab_pin.sym} 1900 1000 0 1 {name=l180 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 1000 0 0 {name=MP18 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 1030 0 1 {name=l181 lab=q1}
C {lab_pin.sym} 2280 1000 0 0 {name=l182 lab=strobe_h}
C {lab_pin.sym} 2320 970 0 1 {name=l183 lab=q3}
C {lab_pin.sym} 2320 1000 0 1 {name=l184 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2720 1000 0 0 {name=MN18 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 970 0 1 {name=l185 lab=cmp}
C {lab_pin.sym} 2700 1000 0 0 {name=l186 lab=q1}
C {lab_pin.sym} 2740 1030 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 2740 1000 0 1 {name=l188 lab=vss}
T {output inverter on vddd, no 3.3 V swing reaches the logic} 2760 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3140 1000 0 0 {name=MP19 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3160 1030 0 1 {name=l189 lab=cmp}
C {lab_pin.sym} 3120 1000 0 0 {name=l190 lab=q1}
C {lab_pin.sym} 3160 970 0 1 {name=l191 lab=vddd}
C {lab_pin.sym} 3160 1000 0 1 {name=l192 lab=vddd}
