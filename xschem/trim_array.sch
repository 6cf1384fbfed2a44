v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 20 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 40 0 0 {name=p3 lab=dout}
C {opin.sym} -200 60 0 0 {name=p4 lab=steer}
C {ipin.sym} -200 80 0 0 {name=p5 lab=vcn1}
C {ipin.sym} -200 100 0 0 {name=p6 lab=trim_h4}
C {ipin.sym} -200 120 0 0 {name=p7 lab=trim_h3}
C {ipin.sym} -200 140 0 0 {name=p8 lab=trim_h2}
C {ipin.sym} -200 160 0 0 {name=p9 lab=trim_h1}
C {ipin.sym} -200 180 0 0 {name=p10 lab=trim_h0}
C {ipin.sym} -200 200 0 0 {name=p11 lab=trim_b4}
C {ipin.sym} -200 220 0 0 {name=p12 lab=trim_b3}
C {ipin.sym} -200 240 0 0 {name=p13 lab=trim_b2}
C {ipin.sym} -200 260 0 0 {name=p14 lab=trim_b1}
C {ipin.sym} -200 280 0 0 {name=p15 lab=trim_b0}
C {ipin.sym} -200 300 0 0 {name=p16 lab=cal_h}
C {ipin.sym} -200 320 0 0 {name=p17 lab=cal_b}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=Mfix l=8u w=372u ng=372 m=1 model=sg13_hv_nmos spiceprefix=X}
T {fixed group, 372 fingers of 1 um x 8 um, long so that a finger with 3 V across it (at vdd) carries what one with 1.5 V (on steer) does} 240 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -30 0 0 {name=l1 sig_type=std_logic lab=steer}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=vcn1}
C {lab_pin.sym} 220 30 0 0 {name=l3 sig_type=std_logic lab=dout}
C {lab_pin.sym} 220 0 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 0 0 0 {name=Ms0 l=8u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {bit 0 to steer, 2 fingers (one LSB) like every finger of the divider} 500 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 480 -30 0 0 {name=l5 sig_type=std_logic lab=steer}
C {lab_pin.sym} 440 0 0 0 {name=l6 sig_type=std_logic lab=gs0}
C {lab_pin.sym} 480 30 0 0 {name=l7 sig_type=std_logic lab=dout}
C {lab_pin.sym} 480 0 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 0 0 0 {name=Mv0 l=8u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {bit 0 to vdd, the same 2 fingers, so the density never moves with the code} 760 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 -30 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 0 0 0 {name=l10 sig_type=std_logic lab=gv0}
C {lab_pin.sym} 740 30 0 0 {name=l11 sig_type=std_logic lab=dout}
C {lab_pin.sym} 740 0 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 0 0 0 {name=Mgs0n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {gate switches, minimum size, they carry no dc current} 1020 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 -30 0 0 {name=l13 sig_type=std_logic lab=gs0}
C {lab_pin.sym} 960 0 0 0 {name=l14 sig_type=std_logic lab=trim_h0}
C {lab_pin.sym} 1000 30 0 0 {name=l15 sig_type=std_logic lab=vcn1}
C {lab_pin.sym} 1000 0 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 0 0 0 {name=Mgs0p l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 30 0 0 {name=l17 sig_type=std_logic lab=gs0}
C {lab_pin.sym} 1220 0 0 0 {name=l18 sig_type=std_logic lab=trim_b0}
C {lab_pin.sym} 1260 -30 0 0 {name=l19 sig_type=std_logic lab=vcn1}
C {lab_pin.sym} 1260 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 0 0 0 {name=Mgs0d l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 sig_type=std_logic lab=gs0}
C {lab_pin.sym} 1480 0 0 0 {name=l22 sig_type=std_logic lab=trim_b0}
C {lab_pin.sym} 1520 30 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 0 0 0 {name=Mgv0n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 -30 0 0 {name=l25 sig_type=std_logic lab=gv0}
C {lab_pin.sym} 1740 0 0 0 {name=l26 sig_type=std_logic lab=trim_b0}
C {lab_pin.sym} 1780 30 0 0 {name=l27 sig_type=std_logic lab=vcn1}
C {lab_pin.sym} 1780 0 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2020 0 0 0 {name=Mgv0p l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 30 0 0 {name=l29 sig_type=std_logic lab=gv0}
C {lab_pin.sym} 2000 0 0 0 {name=l30 sig_type=std_logic lab=trim_h0}
C {lab_pin.sym} 2040 -30 0 0 {name=l31 sig_type=std_logic lab=vcn1}
C {lab_pin.sym} 2040 0 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=Mgv0d l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l33 sig_type=std_logic lab=gv0}
C {lab_pin.sym} 180 200 0 0 {name=l34 sig_type=std_logic lab=trim_h0}
C {lab_pin.sym} 220 230 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 200 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 200 0 0 {name=Ms1 l=8u w=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 170 0 0 {name=l37 sig_type=std_logic lab=steer}
C {lab_pin.sym} 440 200 0 0 {name=l38 sig_type=std_logic lab=gs1}
C {lab_pin.sym} 480 230 0 0 {name=l39 sig_type=std_logic lab=dout}
C {lab_pin.sym} 480 200 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 200 0 0 {name=Mv1 l=8u w=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 170 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 200 0 0 {name=l42 sig_type=std_logic lab=gv1}
C {lab_pin.sym} 740 230 0 0 {name=l43 sig_type=std_logic lab=dout}
C {lab_pin.sym} 740 200 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 200 0 0 {name=Mgs1n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 170 0 0 {name=l45 sig_type=std_logic lab=gs1}
C {lab_pin.sym} 960 200 0 0 {name=l46 sig_type=std_logic lab=trim_h1}
C {lab_pin.sym} 1000 230 0 0 {name=l47 sig_type=std_logic lab=vcn1}
C {lab_pin.sym} 1000 200 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 200 0 0 {name=Mgs1p l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 230 0 0 {name=l49 sig_type=std_logic lab=gs1}
C {lab_pin.sym} 1220 200 0 0 {name=l50 sig_type=std_logic lab=trim_b1}
C {lab_pin.sym} 1260 170 0 0 {name=l51 sig_type=std_logic lab=vcn1}
C {lab_pin.sym} 1260 200 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 200 0 0 {name=Mgs1d l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=l53 sig_type=std_logic lab=gs1}
C {lab_pin.sym} 1480 200 0 0 {name=l54 sig_type=std_logic lab=trim_b1}
C {lab_pin.sym} 1520 230 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 200 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 200 0 0 {name=Mgv1n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 170 0 0 {name=l57 sig_type=std_logic lab=gv1}
C {lab_pin.sym} 1740 200 0 0 {name=l58 sig_type=std_logic lab=trim_b1}
C {lab_pin.sym} 1780 230 0 0 {name=l59 sig_type=std_logic lab=vcn1}
C {lab_pin.sym} 1780 200 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2020 200 0 0 {name=Mgv1p l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 230 0 0 {name=l61 sig_type=std_logic lab=gv1}
C {lab_pin.sym} 2000 200 0 0 {name=l62 sig_type=std_logic lab=trim_h1}
C {lab_pin.sym} 2040 170 0 0 {name=l63 sig_type=std_logic lab=vcn1}
C {lab_pin.sym} 2040 200 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 400 0 0 {name=Mgv1d l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l65 sig_type=std_logic lab=gv1}
C {lab_pin.sym} 180 400 0 0 {name=l66 sig_type=std_logic lab=trim_h1}
C {lab_pin.sym} 220 430 0 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 400 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 400 0 0 {name=Ms2 l=8u w=8u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 370 0 0 {name=l69 sig_type=std_logic lab=steer}
C {lab_pin.sym} 440 400 0 0 {name=l70 sig_type=std_logic lab=gs2}
C {lab_pin.sym} 480 430 0 0 {name=l71 sig_type=std_logic lab=dout}
C {lab_pin.sym} 480 400 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 400 0 0 {name=Mv2 l=8u w=8u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 370 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 400 0 0 {name=l74 sig_type=std_logic lab=gv2}
C {lab_pin.sym} 740 430 0 0 {name=l75 sig_type=std_logic lab=dout}
C {lab_pin.sym} 740 400 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 400 0 0 {name=Mgs2n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 370 0 0 {name=l77 sig_type=std_logic lab=gs2}
C {lab_pin.sym} 960 400 0 0 {name=l78 sig_type=std_logic lab=trim_h2}
C {lab_pin.sym} 1000 430 0 0 {name=l79 sig_type=std_logic lab=vcn1}
C {lab_pin.sym} 1000 400 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 400 0 0 {name=Mgs2p l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 430 0 0 {name=l81 sig_type=std_logic lab=gs2}
C {lab_pin.sym} 1220 400 0 0 {name=l82 sig_type=std_logic lab=trim_b2}
C {lab_pin.sym} 1260 370 0 0 {name=l83 sig_type=std_logic lab=vcn1}
C {lab_pin.sym} 1260 400 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 400 0 0 {name=Mgs2d l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 370 0 0 {name=l85 sig_type=std_logic lab=gs2}
C {lab_pin.sym} 1480 400 0 0 {name=l86 sig_type=std_logic lab=trim_b2}
C {lab_pin.sym} 1520 430 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 400 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 400 0 0 {name=Mgv2n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 370 0 0 {name=l89 sig_type=std_logic lab=gv2}
C {lab_pin.sym} 1740 400 0 0 {name=l90 sig_type=std_logic lab=trim_b2}
C {lab_pin.sym} 1780 430 0 0 {name=l91 sig_type=std_logic lab=vcn1}
C {lab_pin.sym} 1780 400 0 0 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2020 400 0 0 {name=Mgv2p l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 430 0 0 {name=l93 sig_type=std_logic lab=gv2}
C {lab_pin.sym} 2000 400 0 0 {name=l94 sig_type=std_logic lab=trim_h2}
C {lab_pin.sym} 2040 370 0 0 {name=l95 sig_type=std_logic lab=vcn1}
C {lab_pin.sym} 2040 400 0 0 {name=l96 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 600 0 0 {name=Mgv2d l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l97 sig_type=std_logic lab=gv2}
C {lab_pin.sym} 180 600 0 0 {name=l98 sig_type=std_logic lab=trim_h2}
C {lab_pin.sym} 220 630 0 0 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 600 0 0 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 600 0 0 {name=Ms3 l=8u w=16u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 570 0 0 {name=l101 sig_type=std_logic lab=steer}
C {lab_pin.sym} 440 600 0 0 {name=l102 sig_type=std_logic lab=gs3}
C {lab_pin.sym} 480 630 0 0 {name=l103 sig_type=std_logic lab=dout}
C {lab_pin.sym} 480 600 0 0 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 600 0 0 {name=Mv3 l=8u w=16u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 570 0 0 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 600 0 0 {name=l106 sig_type=std_logic lab=gv3}
C {lab_pin.sym} 740 630 0 0 {name=l107 sig_type=std_logic lab=dout}
C {lab_pin.sym} 740 600 0 0 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 600 0 0 {name=Mgs3n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 570 0 0 {name=l109 sig_type=std_logic lab=gs3}
C {lab_pin.sym} 960 600 0 0 {name=l110 sig_type=std_logic lab=trim_h3}
C {lab_pin.sym} 1000 630 0 0 {name=l111 sig_type=std_logic lab=vcn1}
C {lab_pin.sym} 1000 600 0 0 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 600 0 0 {name=Mgs3p l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 630 0 0 {name=l113 sig_type=std_logic lab=gs3}
C {lab_pin.sym} 1220 600 0 0 {name=l114 sig_type=std_logic lab=trim_b3}
C {lab_pin.sym} 1260 570 0 0 {name=l115 sig_type=std_logic lab=vcn1}
C {lab_pin.sym} 1260 600 0 0 {name=l116 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 600 0 0 {name=Mgs3d l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l117 sig_type=std_logic lab=gs3}
C {lab_pin.sym} 1480 600 0 0 {name=l118 sig_type=std_logic lab=trim_b3}
C {lab_pin.sym} 1520 630 0 0 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 600 0 0 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 600 0 0 {name=Mgv3n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 570 0 0 {name=l121 sig_type=std_logic lab=gv3}
C {lab_pin.sym} 1740 600 0 0 {name=l122 sig_type=std_logic lab=trim_b3}
C {lab_pin.sym} 1780 630 0 0 {name=l123 sig_type=std_logic lab=vcn1}
C {lab_pin.sym} 1780 600 0 0 {name=l124 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2020 600 0 0 {name=Mgv3p l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 630 0 0 {name=l125 sig_type=std_logic lab=gv3}
C {lab_pin.sym} 2000 600 0 0 {name=l126 sig_type=std_logic lab=trim_h3}
C {lab_pin.sym} 2040 570 0 0 {name=l127 sig_type=std_logic lab=vcn1}
C {lab_pin.sym} 2040 600 0 0 {name=l128 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 800 0 0 {name=Mgv3d l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 0 {name=l129 sig_type=std_logic lab=gv3}
C {lab_pin.sym} 180 800 0 0 {name=l130 sig_type=std_logic lab=trim_h3}
C {lab_pin.sym} 220 830 0 0 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 800 0 0 {name=l132 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 800 0 0 {name=Ms4 l=8u w=32u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 770 0 0 {name=l133 sig_type=std_logic lab=steer}
C {lab_pin.sym} 440 800 0 0 {name=l134 sig_type=std_logic lab=gs4}
C {lab_pin.sym} 480 830 0 0 {name=l135 sig_type=std_logic lab=dout}
C {lab_pin.sym} 480 800 0 0 {name=l136 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 800 0 0 {name=Mv4 l=8u w=32u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 770 0 0 {name=l137 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 800 0 0 {name=l138 sig_type=std_logic lab=gv4}
C {lab_pin.sym} 740 830 0 0 {name=l139 sig_type=std_logic lab=dout}
C {lab_pin.sym} 740 800 0 0 {name=l140 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 800 0 0 {name=Mgs4n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 770 0 0 {name=l141 sig_type=std_logic lab=gs4}
C {lab_pin.sym} 960 800 0 0 {name=l142 sig_type=std_logic lab=trim_h4}
C {lab_pin.sym} 1000 830 0 0 {name=l143 sig_type=std_logic lab=vcn1}
C {lab_pin.sym} 1000 800 0 0 {name=l144 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 800 0 0 {name=Mgs4p l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 830 0 0 {name=l145 sig_type=std_logic lab=gs4}
C {lab_pin.sym} 1220 800 0 0 {name=l146 sig_type=std_logic lab=trim_b4}
C {lab_pin.sym} 1260 770 0 0 {name=l147 sig_type=std_logic lab=vcn1}
C {lab_pin.sym} 1260 800 0 0 {name=l148 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 800 0 0 {name=Mgs4d l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 770 0 0 {name=l149 sig_type=std_logic lab=gs4}
C {lab_pin.sym} 1480 800 0 0 {name=l150 sig_type=std_logic lab=trim_b4}
C {lab_pin.sym} 1520 830 0 0 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 800 0 0 {name=l152 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 800 0 0 {name=Mgv4n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 770 0 0 {name=l153 sig_type=std_logic lab=gv4}
C {lab_pin.sym} 1740 800 0 0 {name=l154 sig_type=std_logic lab=trim_b4}
C {lab_pin.sym} 1780 830 0 0 {name=l155 sig_type=std_logic lab=vcn1}
C {lab_pin.sym} 1780 800 0 0 {name=l156 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2020 800 0 0 {name=Mgv4p l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 830 0 0 {name=l157 sig_type=std_logic lab=gv4}
C {lab_pin.sym} 2000 800 0 0 {name=l158 sig_type=std_logic lab=trim_h4}
C {lab_pin.sym} 2040 770 0 0 {name=l159 sig_type=std_logic lab=vcn1}
C {lab_pin.sym} 2040 800 0 0 {name=l160 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1000 0 0 {name=Mgv4d l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 0 {name=l161 sig_type=std_logic lab=gv4}
C {lab_pin.sym} 180 1000 0 0 {name=l162 sig_type=std_logic lab=trim_h4}
C {lab_pin.sym} 220 1030 0 0 {name=l163 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1000 0 0 {name=l164 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 1000 0 0 {name=Mhs l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {half-LSB element, 1 finger, joins steer in run mode} 500 1040 0 0 0.2 0.2 {}
C {lab_pin.sym} 480 970 0 0 {name=l165 sig_type=std_logic lab=steer}
C {lab_pin.sym} 440 1000 0 0 {name=l166 sig_type=std_logic lab=ghs}
C {lab_pin.sym} 480 1030 0 0 {name=l167 sig_type=std_logic lab=dout}
C {lab_pin.sym} 480 1000 0 0 {name=l168 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1000 0 0 {name=Mhv l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {half-LSB element to vdd while cal_h is high} 760 1040 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 970 0 0 {name=l169 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 1000 0 0 {name=l170 sig_type=std_logic lab=ghv}
C {lab_pin.sym} 740 1030 0 0 {name=l171 sig_type=std_logic lab=dout}
C {lab_pin.sym} 740 1000 0 0 {name=l172 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 1000 0 0 {name=Mghsn l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 970 0 0 {name=l173 sig_type=std_logic lab=ghs}
C {lab_pin.sym} 960 1000 0 0 {name=l174 sig_type=std_logic lab=cal_b}
C {lab_pin.sym} 1000 1030 0 0 {name=l175 sig_type=std_logic lab=vcn1}
C {lab_pin.sym} 1000 1000 0 0 {name=l176 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 1000 0 0 {name=Mghsp l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 1030 0 0 {name=l177 sig_type=std_logic lab=ghs}
C {lab_pin.sym} 1220 1000 0 0 {name=l178 sig_type=std_logic lab=cal_h}
C {lab_pin.sym} 1260 970 0 0 {name=l179 sig_type=std_logic lab=vcn1}
C {lab_pin.sym} 1260 1000 0 0 {name=l180 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1000 0 0 {name=Mghsd l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 970 0 0 {name=l181 sig_type=std_logic lab=ghs}
C {lab_pin.sym} 1480 1000 0 0 {name=l182 sig_type=std_logic lab=cal_h}
C {lab_pin.sym} 1520 1030 0 0 {name=l183 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 1000 0 0 {name=l184 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 1000 0 0 {name=Mghvn l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 970 0 0 {name=l185 sig_type=std_logic lab=ghv}
C {lab_pin.sym} 1740 1000 0 0 {name=l186 sig_type=std_logic lab=cal_h}
C {lab_pin.sym} 1780 1030 0 0 {name=l187 sig_type=std_logic lab=vcn1}
C {lab_pin.sym} 1780 1000 0 0 {name=l188 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2020 1000 0 0 {name=Mghvp l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 1030 0 0 {name=l189 sig_type=std_logic lab=ghv}
C {lab_pin.sym} 2000 1000 0 0 {name=l190 sig_type=std_logic lab=cal_b}
C {lab_pin.sym} 2040 970 0 0 {name=l191 sig_type=std_logic lab=vcn1}
C {lab_pin.sym} 2040 1000 0 0 {name=l192 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1200 0 0 {name=Mghvd l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 0 {name=l193 sig_type=std_logic lab=ghv}
C {lab_pin.sym} 180 1200 0 0 {name=l194 sig_type=std_logic lab=cal_b}
C {lab_pin.sym} 220 1230 0 0 {name=l195 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1200 0 0 {name=l196 sig_type=std_logic lab=vss}
