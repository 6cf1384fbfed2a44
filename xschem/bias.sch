v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 120 150 140 150 {lab=vss}
N 120 300 140 300 {lab=vss}
N 140 300 140 330 {lab=vss}
N 120 330 140 330 {lab=vss}
N 540 -300 560 -300 {lab=vdd}
N 560 -330 560 -300 {lab=vdd}
N 540 -330 560 -330 {lab=vdd}
N 540 -150 560 -150 {lab=vdd}
N 540 150 560 150 {lab=vss}
N 540 300 560 300 {lab=vss}
N 560 300 560 330 {lab=vss}
N 540 330 560 330 {lab=vss}
N 960 -300 980 -300 {lab=vdd}
N 980 -330 980 -300 {lab=vdd}
N 960 -330 980 -330 {lab=vdd}
N 960 -150 980 -150 {lab=vdd}
N 960 150 980 150 {lab=vss}
N 960 300 980 300 {lab=vss}
N 980 300 980 330 {lab=vss}
N 960 330 980 330 {lab=vss}
N 1380 150 1400 150 {lab=vss}
N 1380 300 1400 300 {lab=vss}
N 1400 300 1400 330 {lab=vss}
N 1380 330 1400 330 {lab=vss}
N 1800 -300 1820 -300 {lab=vdd}
N 1820 -330 1820 -300 {lab=vdd}
N 1800 -330 1820 -330 {lab=vdd}
N 1800 -150 1820 -150 {lab=vdd}
N 1800 150 1820 150 {lab=vss}
N 1800 300 1820 300 {lab=vss}
N 1820 300 1820 330 {lab=vss}
N 1800 330 1820 330 {lab=vss}
N 2220 -300 2240 -300 {lab=vdd}
N 2240 -330 2240 -300 {lab=vdd}
N 2220 -330 2240 -330 {lab=vdd}
N 2220 -150 2240 -150 {lab=vdd}
N 2220 150 2240 150 {lab=vss}
N 2220 300 2240 300 {lab=vss}
N 2240 300 2240 330 {lab=vss}
N 2220 330 2240 330 {lab=vss}
N 2640 -300 2660 -300 {lab=vdd}
N 2660 -330 2660 -300 {lab=vdd}
N 2640 -330 2660 -330 {lab=vdd}
N 2640 -150 2660 -150 {lab=vdd}
N 3060 -300 3080 -300 {lab=vdd}
N 3080 -330 3080 -300 {lab=vdd}
N 3060 -330 3080 -330 {lab=vdd}
N 3060 -150 3080 -150 {lab=vdd}
N 3060 300 3080 300 {lab=vss}
N 3080 300 3080 330 {lab=vss}
N 3060 330 3080 330 {lab=vss}
N 3480 300 3500 300 {lab=vss}
N 3500 300 3500 330 {lab=vss}
N 3480 330 3500 330 {lab=vss}
N -150 -450 540 -450 {lab=vdd}
N 540 -450 960 -450 {lab=vdd}
N 960 -450 1800 -450 {lab=vdd}
N 1800 -450 2220 -450 {lab=vdd}
N 2220 -450 2640 -450 {lab=vdd}
N 2640 -450 3060 -450 {lab=vdd}
N 3060 -450 3760 -450 {lab=vdd}
N -150 450 120 450 {lab=vss}
N 120 450 540 450 {lab=vss}
N 540 450 960 450 {lab=vss}
N 960 450 1380 450 {lab=vss}
N 1380 450 1800 450 {lab=vss}
N 1800 450 2220 450 {lab=vss}
N 2220 450 3060 450 {lab=vss}
N 3060 450 3480 450 {lab=vss}
N 3480 450 3760 450 {lab=vss}
N 120 330 120 450 {lab=vss}
N 120 180 120 245 {lab=nbot}
N 120 245 120 250 {lab=nbot}
N 120 250 120 270 {lab=nbot}
N 540 -450 540 -330 {lab=vdd}
N 540 -270 540 -250 {lab=px1}
N 540 -250 540 -180 {lab=px1}
N 540 330 540 450 {lab=vss}
N 540 180 540 245 {lab=nx1}
N 540 245 540 270 {lab=nx1}
N 540 -120 540 -80 {lab=pbot}
N 540 -80 540 120 {lab=pbot}
N 960 -450 960 -330 {lab=vdd}
N 960 -270 960 -250 {lab=px2}
N 960 -250 960 -180 {lab=px2}
N 960 330 960 450 {lab=vss}
N 960 180 960 245 {lab=nx2}
N 960 245 960 270 {lab=nx2}
N 960 -120 960 -80 {lab=vcp}
N 960 -80 960 120 {lab=vcp}
N 1380 330 1380 450 {lab=vss}
N 1380 180 1380 245 {lab=nx3}
N 1380 245 1380 270 {lab=nx3}
N 1800 -450 1800 -330 {lab=vdd}
N 1800 -270 1800 -250 {lab=px3}
N 1800 -250 1800 -180 {lab=px3}
N 1800 330 1800 450 {lab=vss}
N 1800 180 1800 245 {lab=nx4}
N 1800 245 1800 270 {lab=nx4}
N 1800 -120 1800 20 {lab=vcn1}
N 1800 20 1800 80 {lab=vcn1}
N 1800 80 1800 120 {lab=vcn1}
N 2220 -450 2220 -330 {lab=vdd}
N 2220 -270 2220 -250 {lab=px4}
N 2220 -250 2220 -180 {lab=px4}
N 2220 330 2220 450 {lab=vss}
N 2220 180 2220 245 {lab=nx5}
N 2220 245 2220 270 {lab=nx5}
N 2220 -120 2220 40 {lab=vcn2}
N 2220 40 2220 80 {lab=vcn2}
N 2220 80 2220 120 {lab=vcn2}
N 2640 -450 2640 -330 {lab=vdd}
N 2640 -270 2640 -250 {lab=px5}
N 2640 -250 2640 -180 {lab=px5}
N 3060 -450 3060 -330 {lab=vdd}
N 3060 -270 3060 -250 {lab=px6}
N 3060 -250 3060 -180 {lab=px6}
N 3060 330 3060 450 {lab=vss}
N 3480 330 3480 450 {lab=vss}
N 480 -300 500 -300 {lab=pbot}
N 480 -390 480 -300 {lab=pbot}
N 1740 -300 1760 -300 {lab=pbot}
N 1740 -390 1740 -300 {lab=pbot}
N 2160 -300 2180 -300 {lab=pbot}
N 2160 -390 2160 -300 {lab=pbot}
N 2580 -300 2600 -300 {lab=pbot}
N 2580 -390 2580 -300 {lab=pbot}
N 3000 -300 3020 -300 {lab=pbot}
N 3000 -390 3000 -300 {lab=pbot}
N 460 -390 480 -390 {lab=pbot}
N 480 -390 1740 -390 {lab=pbot}
N 1740 -390 2160 -390 {lab=pbot}
N 2160 -390 2580 -390 {lab=pbot}
N 2580 -390 3000 -390 {lab=pbot}
N 480 -150 500 -150 {lab=vcp}
N 480 -220 480 -150 {lab=vcp}
N 900 -150 920 -150 {lab=vcp}
N 900 -220 900 -150 {lab=vcp}
N 1740 -150 1760 -150 {lab=vcp}
N 1740 -220 1740 -150 {lab=vcp}
N 2160 -150 2180 -150 {lab=vcp}
N 2160 -220 2160 -150 {lab=vcp}
N 2580 -150 2600 -150 {lab=vcp}
N 2580 -220 2580 -150 {lab=vcp}
N 3000 -150 3020 -150 {lab=vcp}
N 3000 -220 3000 -150 {lab=vcp}
N 900 -300 920 -300 {lab=vcp}
N 900 -300 900 -220 {lab=vcp}
N 480 -220 880 -220 {lab=vcp}
N 880 -220 900 -220 {lab=vcp}
N 900 -220 1740 -220 {lab=vcp}
N 1740 -220 2160 -220 {lab=vcp}
N 2160 -220 2580 -220 {lab=vcp}
N 2580 -220 3000 -220 {lab=vcp}
N 60 150 80 150 {lab=ibias}
N 60 150 60 200 {lab=ibias}
N 60 300 80 300 {lab=nbot}
N 60 300 60 390 {lab=nbot}
N 480 150 500 150 {lab=ibias}
N 480 150 480 200 {lab=ibias}
N 480 300 500 300 {lab=nbot}
N 480 300 480 390 {lab=nbot}
N 900 150 920 150 {lab=ibias}
N 900 150 900 200 {lab=ibias}
N 900 300 920 300 {lab=nbot}
N 900 300 900 390 {lab=nbot}
N 1320 150 1340 150 {lab=ibias}
N 1320 150 1320 200 {lab=ibias}
N 1320 300 1340 300 {lab=nbot}
N 1320 300 1320 390 {lab=nbot}
N 40 200 60 200 {lab=ibias}
N 60 200 480 200 {lab=ibias}
N 480 200 900 200 {lab=ibias}
N 900 200 1320 200 {lab=ibias}
N 20 390 60 390 {lab=nbot}
N 60 390 480 390 {lab=nbot}
N 480 390 900 390 {lab=nbot}
N 900 390 1320 390 {lab=nbot}
N -150 100 40 100 {lab=ibias}
N 40 100 120 100 {lab=ibias}
N 120 100 120 120 {lab=ibias}
N 40 100 40 200 {lab=ibias}
N 20 250 120 250 {lab=nbot}
N 20 250 20 390 {lab=nbot}
N 460 -80 540 -80 {lab=pbot}
N 460 -390 460 -80 {lab=pbot}
N 880 -80 960 -80 {lab=vcp}
N 880 -220 880 -80 {lab=vcp}
N 1720 80 1800 80 {lab=vcn1}
N 1720 80 1720 150 {lab=vcn1}
N 1720 150 1720 300 {lab=vcn1}
N 1720 300 1760 300 {lab=vcn1}
N 1720 150 1760 150 {lab=vcn1}
N 2140 80 2220 80 {lab=vcn2}
N 2140 80 2140 150 {lab=vcn2}
N 2140 150 2140 300 {lab=vcn2}
N 2140 300 2180 300 {lab=vcn2}
N 2140 150 2180 150 {lab=vcn2}
N 1380 0 1380 120 {lab=cmp_bias}
N 1380 0 3760 0 {lab=cmp_bias}
N 1800 20 3760 20 {lab=vcn1}
N 2220 40 3760 40 {lab=vcn2}
N 2640 -120 2640 60 {lab=floor}
N 2640 60 3760 60 {lab=floor}
N 3060 -120 3060 240 {lab=ncl}
N 3060 240 3060 270 {lab=ncl}
N 3000 300 3020 300 {lab=ncl}
N 3000 240 3000 300 {lab=ncl}
N 3000 240 3060 240 {lab=ncl}
N 3000 240 3060 240 {lab=ncl}
N 3060 240 3420 240 {lab=ncl}
N 3420 240 3420 300 {lab=ncl}
N 3420 300 3440 300 {lab=ncl}
N 3480 80 3480 270 {lab=clamp}
N 3480 80 3760 80 {lab=clamp}
N 3900 -300 3920 -300 {lab=vdd}
N 3920 -330 3920 -300 {lab=vdd}
N 3900 -330 3920 -330 {lab=vdd}
N 3900 -150 3920 -150 {lab=vdd}
N 3900 -370 3900 -330 {lab=vdd}
N 3900 -270 3900 -180 {lab=px7}
N 3900 -120 3900 -60 {lab=logic_off}
N 3900 -60 3980 -60 {lab=logic_off}
N 3840 -300 3860 -300 {lab=pbot}
N 3840 -150 3860 -150 {lab=vcp}
C {iopin.sym} -150 -450 0 1 {name=p1 lab=vdd}
C {iopin.sym} -150 450 0 1 {name=p2 lab=vss}
C {iopin.sym} -150 100 0 1 {name=p3 lab=ibias}
C {iopin.sym} 3760 20 0 0 {name=p4 lab=vcn1}
C {iopin.sym} 3760 40 0 0 {name=p5 lab=vcn2}
C {iopin.sym} 3760 60 0 0 {name=p6 lab=floor}
C {iopin.sym} 3760 80 0 0 {name=p7 lab=clamp}
C {iopin.sym} 3760 0 0 0 {name=p8 lab=cmp_bias}
C {iopin.sym} 3980 -60 0 0 {name=p9 lab=logic_off}
T {ibias sees two stacked diodes, so the nmos mirrors start from the bench current alone} -150 -570 0 0 0.25 0.25 {}
T {pmos cascodes sit at vcp, so the floor output works up to 0.2 V below vdd} -150 -540 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 300 0 0 {name=MN1 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {reference diode, 32 um2} 170 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 150 0 0 {name=MN2 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {reference cascode diode} 170 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 300 0 0 {name=MN3 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {1 uA to the pmos reference} 590 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 150 0 0 {name=MN4 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 300 0 0 {name=MN5 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {1 uA for vcp} 1010 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 150 0 0 {name=MN6 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 300 0 0 {name=MN7 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {1 uA comparator bias} 1430 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 150 0 0 {name=MN8 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -300 0 0 {name=MP1 l=4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {pmos reference, W/L 5} 590 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -150 0 0 {name=MP2 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {wide-swing cascode, gate at vcp} 590 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 -300 0 0 {name=MP3 l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {sets the pmos mirror Vsd near 0.3 V} 1010 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 -150 0 0 {name=MP4 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {replica of the pmos cascodes} 1010 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1780 -300 0 0 {name=MP5 l=4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {1 uA into the vcn1 stack} 1850 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1780 -150 0 0 {name=MP6 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -300 0 0 {name=MP7 l=4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {1 uA into the vcn2 stack} 2270 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -150 0 0 {name=MP8 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2620 -300 0 0 {name=MP9 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {floor, 1/50 of the reference} 2690 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2620 -150 0 0 {name=MP10 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {floor cascode at the replica density} 2690 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3040 -300 0 0 {name=MP11 l=20u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {a few nA, 1/200 of the reference} 3110 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3040 -150 0 0 {name=MP12 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 150 0 0 {name=MN9 l=10u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {cascode diode, vcn1 near 1.1 V} 1850 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 300 0 0 {name=MN10 l=30u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {source near 0.24 V keeps the units saturated and their cascodes out of triode} 1850 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 150 0 0 {name=MN11 l=10u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {steering cascode diode, vcn2 near 1.73 V} 2270 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 300 0 0 {name=MN12 l=45u w=0.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {source near 0.7 V, so the divider keeps 0.2 V above dout at G (0.62 V at 2 uA, ss_cold) with OUT at 1.3 V} 2270 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3040 300 0 0 {name=MN13 l=20u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {clamp mirror diode} 3110 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3460 300 0 0 {name=MN14 l=20u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {no cascode, the clamp node sits as low as 0.3 V} 3530 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 140 150 0 1 {name=l1 lab=vss}
C {lab_pin.sym} 560 -150 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 560 150 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 980 -150 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 980 150 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 1400 150 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 1820 -150 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 1820 150 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 2240 -150 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 2240 150 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 2660 -150 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 3080 -150 0 1 {name=l12 lab=vdd}
C {lab_wire.sym} 20 250 0 0 {name=l13 lab=nbot}
C {lab_wire.sym} 460 -80 0 0 {name=l14 lab=pbot}
C {lab_wire.sym} 880 -80 0 0 {name=l15 lab=vcp}
C {lab_wire.sym} 120 245 0 1 {name=l16 lab=nbot}
C {lab_wire.sym} 540 -250 0 1 {name=l17 lab=px1}
C {lab_wire.sym} 540 245 0 1 {name=l18 lab=nx1}
C {lab_wire.sym} 960 -250 0 1 {name=l19 lab=px2}
C {lab_wire.sym} 960 245 0 1 {name=l20 lab=nx2}
C {lab_wire.sym} 1380 245 0 1 {name=l21 lab=nx3}
C {lab_wire.sym} 1800 -250 0 1 {name=l22 lab=px3}
C {lab_wire.sym} 1800 245 0 1 {name=l23 lab=nx4}
C {lab_wire.sym} 2220 -250 0 1 {name=l24 lab=px4}
C {lab_wire.sym} 2220 245 0 1 {name=l25 lab=nx5}
C {lab_wire.sym} 2640 -250 0 1 {name=l26 lab=px5}
C {lab_wire.sym} 3060 -250 0 1 {name=l27 lab=px6}
C {lab_wire.sym} 3060 240 0 1 {name=l28 lab=ncl}
C {sg13g2_pr/sg13_hv_pmos.sym} 3880 -300 0 0 {name=MP13 l=4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {about 165 nA onto the shifters' logic_off line, 3/20 of the reference, to lift the row's 0.35 pF within a few us} 3950 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3880 -150 0 0 {name=MP14 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {cascode at vcp, small since it only has to stay saturated at 165 nA} 3950 -120 0 0 0.2 0.2 {}
C {lab_pin.sym} 3900 -370 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 3920 -150 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 3840 -300 0 0 {name=l31 lab=pbot}
C {lab_pin.sym} 3840 -150 0 0 {name=l32 lab=vcp}
C {lab_wire.sym} 3900 -250 0 1 {name=l33 lab=px7}
