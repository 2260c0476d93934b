v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=code4}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=code3}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=code2}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=code1}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=code0}
C {opin.sym} -400 -200 0 0 {name=p6 lab=nbias}
C {opin.sym} -400 -160 0 0 {name=p7 lab=pbias}
C {iopin.sym} -400 -120 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 -80 0 0 {name=p9 lab=vss}
T {starving bias, unit current (vdd - vgs) / r} -400 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -300 0 0 {name=RREF w=0.5u l=62u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -330 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 -270 0 0 {name=l2 sig_type=std_logic lab=reference}
T {sets the unit, near 7 ua at typical} 60 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MNR l=1u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l3 sig_type=std_logic lab=reference}
C {lab_pin.sym} -20 -100 0 0 {name=l4 sig_type=std_logic lab=reference}
C {lab_pin.sym} 20 -70 0 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -100 0 0 {name=l6 sig_type=std_logic lab=vss}
T {4 units, one finger per unit} 60 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MNWB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l7 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 280 100 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 130 0 0 {name=l9 sig_type=std_logic lab=legB}
C {lab_pin.sym} 320 100 0 0 {name=l10 sig_type=std_logic lab=vss}
T {base of 5 units, small for range at the slow corners} 360 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 250 0 0 {name=MNUB l=1u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 220 0 0 {name=l11 sig_type=std_logic lab=legB}
C {lab_pin.sym} 280 250 0 0 {name=l12 sig_type=std_logic lab=reference}
C {lab_pin.sym} 320 280 0 0 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 250 0 0 {name=l14 sig_type=std_logic lab=vss}
T {one 1 um finger per unit, so legs scale exactly} 360 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -250 0 0 {name=MPI0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -220 0 0 {name=l15 sig_type=std_logic lab=code_b0}
C {lab_pin.sym} 580 -250 0 0 {name=l16 sig_type=std_logic lab=code0}
C {lab_pin.sym} 620 -280 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -250 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -150 0 0 {name=MNI0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -180 0 0 {name=l19 sig_type=std_logic lab=code_b0}
C {lab_pin.sym} 580 -150 0 0 {name=l20 sig_type=std_logic lab=code0}
C {lab_pin.sym} 620 -120 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -150 0 0 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MNW0 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l23 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 580 0 0 0 {name=l24 sig_type=std_logic lab=code0}
C {lab_pin.sym} 620 30 0 0 {name=l25 sig_type=std_logic lab=leg0}
C {lab_pin.sym} 620 0 0 0 {name=l26 sig_type=std_logic lab=vss}
T {steered, so the unit drains stay put} 660 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 0 0 0 {name=MNX0 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 -30 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 730 0 0 0 {name=l28 sig_type=std_logic lab=code_b0}
C {lab_pin.sym} 770 30 0 0 {name=l29 sig_type=std_logic lab=leg0}
C {lab_pin.sym} 770 0 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 250 0 0 {name=MNU0 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 220 0 0 {name=l31 sig_type=std_logic lab=leg0}
C {lab_pin.sym} 580 250 0 0 {name=l32 sig_type=std_logic lab=reference}
C {lab_pin.sym} 620 280 0 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 250 0 0 {name=l34 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -250 0 0 {name=MPI1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -220 0 0 {name=l35 sig_type=std_logic lab=code_b1}
C {lab_pin.sym} 980 -250 0 0 {name=l36 sig_type=std_logic lab=code1}
C {lab_pin.sym} 1020 -280 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 -250 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -150 0 0 {name=MNI1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -180 0 0 {name=l39 sig_type=std_logic lab=code_b1}
C {lab_pin.sym} 980 -150 0 0 {name=l40 sig_type=std_logic lab=code1}
C {lab_pin.sym} 1020 -120 0 0 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 -150 0 0 {name=l42 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MNW1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l43 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 980 0 0 0 {name=l44 sig_type=std_logic lab=code1}
C {lab_pin.sym} 1020 30 0 0 {name=l45 sig_type=std_logic lab=leg1}
C {lab_pin.sym} 1020 0 0 0 {name=l46 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 0 0 0 {name=MNX1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1170 -30 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1130 0 0 0 {name=l48 sig_type=std_logic lab=code_b1}
C {lab_pin.sym} 1170 30 0 0 {name=l49 sig_type=std_logic lab=leg1}
C {lab_pin.sym} 1170 0 0 0 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 250 0 0 {name=MNU1 l=1u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 220 0 0 {name=l51 sig_type=std_logic lab=leg1}
C {lab_pin.sym} 980 250 0 0 {name=l52 sig_type=std_logic lab=reference}
C {lab_pin.sym} 1020 280 0 0 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 250 0 0 {name=l54 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -250 0 0 {name=MPI2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -220 0 0 {name=l55 sig_type=std_logic lab=code_b2}
C {lab_pin.sym} 1380 -250 0 0 {name=l56 sig_type=std_logic lab=code2}
C {lab_pin.sym} 1420 -280 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 -250 0 0 {name=l58 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -150 0 0 {name=MNI2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -180 0 0 {name=l59 sig_type=std_logic lab=code_b2}
C {lab_pin.sym} 1380 -150 0 0 {name=l60 sig_type=std_logic lab=code2}
C {lab_pin.sym} 1420 -120 0 0 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 -150 0 0 {name=l62 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MNW2 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l63 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1380 0 0 0 {name=l64 sig_type=std_logic lab=code2}
C {lab_pin.sym} 1420 30 0 0 {name=l65 sig_type=std_logic lab=leg2}
C {lab_pin.sym} 1420 0 0 0 {name=l66 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 0 0 0 {name=MNX2 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1570 -30 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1530 0 0 0 {name=l68 sig_type=std_logic lab=code_b2}
C {lab_pin.sym} 1570 30 0 0 {name=l69 sig_type=std_logic lab=leg2}
C {lab_pin.sym} 1570 0 0 0 {name=l70 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 250 0 0 {name=MNU2 l=1u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 220 0 0 {name=l71 sig_type=std_logic lab=leg2}
C {lab_pin.sym} 1380 250 0 0 {name=l72 sig_type=std_logic lab=reference}
C {lab_pin.sym} 1420 280 0 0 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 250 0 0 {name=l74 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -250 0 0 {name=MPI3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -220 0 0 {name=l75 sig_type=std_logic lab=code_b3}
C {lab_pin.sym} 1780 -250 0 0 {name=l76 sig_type=std_logic lab=code3}
C {lab_pin.sym} 1820 -280 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 -250 0 0 {name=l78 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -150 0 0 {name=MNI3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -180 0 0 {name=l79 sig_type=std_logic lab=code_b3}
C {lab_pin.sym} 1780 -150 0 0 {name=l80 sig_type=std_logic lab=code3}
C {lab_pin.sym} 1820 -120 0 0 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 -150 0 0 {name=l82 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MNW3 l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l83 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1780 0 0 0 {name=l84 sig_type=std_logic lab=code3}
C {lab_pin.sym} 1820 30 0 0 {name=l85 sig_type=std_logic lab=leg3}
C {lab_pin.sym} 1820 0 0 0 {name=l86 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 0 0 0 {name=MNX3 l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1970 -30 0 0 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1930 0 0 0 {name=l88 sig_type=std_logic lab=code_b3}
C {lab_pin.sym} 1970 30 0 0 {name=l89 sig_type=std_logic lab=leg3}
C {lab_pin.sym} 1970 0 0 0 {name=l90 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 250 0 0 {name=MNU3 l=1u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 220 0 0 {name=l91 sig_type=std_logic lab=leg3}
C {lab_pin.sym} 1780 250 0 0 {name=l92 sig_type=std_logic lab=reference}
C {lab_pin.sym} 1820 280 0 0 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 250 0 0 {name=l94 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -250 0 0 {name=MPI4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -220 0 0 {name=l95 sig_type=std_logic lab=code_b4}
C {lab_pin.sym} 2180 -250 0 0 {name=l96 sig_type=std_logic lab=code4}
C {lab_pin.sym} 2220 -280 0 0 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 -250 0 0 {name=l98 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -150 0 0 {name=MNI4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -180 0 0 {name=l99 sig_type=std_logic lab=code_b4}
C {lab_pin.sym} 2180 -150 0 0 {name=l100 sig_type=std_logic lab=code4}
C {lab_pin.sym} 2220 -120 0 0 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 -150 0 0 {name=l102 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 0 0 0 {name=MNW4 l=0.13u w=6.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 0 {name=l103 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2180 0 0 0 {name=l104 sig_type=std_logic lab=code4}
C {lab_pin.sym} 2220 30 0 0 {name=l105 sig_type=std_logic lab=leg4}
C {lab_pin.sym} 2220 0 0 0 {name=l106 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2350 0 0 0 {name=MNX4 l=0.13u w=6.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2370 -30 0 0 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2330 0 0 0 {name=l108 sig_type=std_logic lab=code_b4}
C {lab_pin.sym} 2370 30 0 0 {name=l109 sig_type=std_logic lab=leg4}
C {lab_pin.sym} 2370 0 0 0 {name=l110 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 250 0 0 {name=MNU4 l=1u w=16u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 220 0 0 {name=l111 sig_type=std_logic lab=leg4}
C {lab_pin.sym} 2180 250 0 0 {name=l112 sig_type=std_logic lab=reference}
C {lab_pin.sym} 2220 280 0 0 {name=l113 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 250 0 0 {name=l114 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MPD l=0.5u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 0 {name=l115 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -20 500 0 0 {name=l116 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 470 0 0 {name=l117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 500 0 0 {name=l118 sig_type=std_logic lab=vdd}
T {twice a cell's starving pmos, for speed} 60 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 500 0 0 {name=MPM l=0.5u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 530 0 0 {name=l119 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 280 500 0 0 {name=l120 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 320 470 0 0 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 500 0 0 {name=l122 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=MND l=0.8u w=4.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 0 {name=l123 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 580 500 0 0 {name=l124 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 620 530 0 0 {name=l125 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 500 0 0 {name=l126 sig_type=std_logic lab=vss}
T {cells get 0.85 of the sum, 1.7 times the pmos current} 660 490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 750 0 0 {name=CP model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 0 720 0 0 {name=l127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 780 0 0 {name=l128 sig_type=std_logic lab=pbias}
T {holds the bias while the cells switch} 60 740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 750 0 0 {name=CN model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 300 720 0 0 {name=l129 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 300 780 0 0 {name=l130 sig_type=std_logic lab=vss}
