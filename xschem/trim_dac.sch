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
T {separate nmos and pmos dacs, so pbias and nbias settle side by side} -400 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -300 0 0 {name=RREF w=0.5u l=8.03u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -330 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 -270 0 0 {name=l2 sig_type=std_logic lab=reference}
T {near 6 ua a finger at typical} 60 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MNR l=1u w=30u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l3 sig_type=std_logic lab=reference}
C {lab_pin.sym} -20 -100 0 0 {name=l4 sig_type=std_logic lab=reference}
C {lab_pin.sym} 20 -70 0 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -100 0 0 {name=l6 sig_type=std_logic lab=vss}
T {30 fingers, so the kick of a switching leg dies out within the clear cycle} 60 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -250 0 0 {name=MPR l=0.5u w=80u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -220 0 0 {name=l7 sig_type=std_logic lab=preference}
C {lab_pin.sym} 980 -250 0 0 {name=l8 sig_type=std_logic lab=preference}
C {lab_pin.sym} 1020 -280 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 -250 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -100 0 0 {name=MNRP l=1u w=38u ng=38 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 0 {name=l11 sig_type=std_logic lab=preference}
C {lab_pin.sym} 980 -100 0 0 {name=l12 sig_type=std_logic lab=reference}
C {lab_pin.sym} 1020 -70 0 0 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 -100 0 0 {name=l14 sig_type=std_logic lab=vss}
T {pmos dac reference, 38 against 40 fingers because its legs run 5 % high} 1060 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MNWB l=0.13u w=12u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 0 {name=l15 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -20 150 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 180 0 0 {name=l17 sig_type=std_logic lab=nbase}
C {lab_pin.sym} 20 150 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MNUB l=1u w=30u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l19 sig_type=std_logic lab=nbase}
C {lab_pin.sym} -20 300 0 0 {name=l20 sig_type=std_logic lab=reference}
C {lab_pin.sym} 20 330 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l22 sig_type=std_logic lab=vss}
T {base of five units, behind a switch held on} 60 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 150 0 0 {name=MPUB l=0.5u w=50u ng=25 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 180 0 0 {name=l23 sig_type=std_logic lab=pbase}
C {lab_pin.sym} 980 150 0 0 {name=l24 sig_type=std_logic lab=preference}
C {lab_pin.sym} 1020 120 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 150 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 300 0 0 {name=MPWB l=0.13u w=20u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 330 0 0 {name=l27 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 980 300 0 0 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 270 0 0 {name=l29 sig_type=std_logic lab=pbase}
C {lab_pin.sym} 1020 300 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -250 0 0 {name=MPI0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -220 0 0 {name=l31 sig_type=std_logic lab=code_b0}
C {lab_pin.sym} 1780 -250 0 0 {name=l32 sig_type=std_logic lab=code0}
C {lab_pin.sym} 1820 -280 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 -250 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -150 0 0 {name=MNI0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -180 0 0 {name=l35 sig_type=std_logic lab=code_b0}
C {lab_pin.sym} 1780 -150 0 0 {name=l36 sig_type=std_logic lab=code0}
C {lab_pin.sym} 1820 -120 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 -150 0 0 {name=l38 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MPU0 l=0.5u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 30 0 0 {name=l39 sig_type=std_logic lab=pleg0}
C {lab_pin.sym} 1780 0 0 0 {name=l40 sig_type=std_logic lab=preference}
C {lab_pin.sym} 1820 -30 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 0 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 150 0 0 {name=MPW0 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 180 0 0 {name=l43 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1780 150 0 0 {name=l44 sig_type=std_logic lab=code_b0}
C {lab_pin.sym} 1820 120 0 0 {name=l45 sig_type=std_logic lab=pleg0}
C {lab_pin.sym} 1820 150 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 300 0 0 {name=MNW0 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 270 0 0 {name=l47 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1780 300 0 0 {name=l48 sig_type=std_logic lab=code0}
C {lab_pin.sym} 1820 330 0 0 {name=l49 sig_type=std_logic lab=nleg0}
C {lab_pin.sym} 1820 300 0 0 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 450 0 0 {name=MNU0 l=1u w=6u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 420 0 0 {name=l51 sig_type=std_logic lab=nleg0}
C {lab_pin.sym} 1780 450 0 0 {name=l52 sig_type=std_logic lab=reference}
C {lab_pin.sym} 1820 480 0 0 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 450 0 0 {name=l54 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -250 0 0 {name=MPI1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -220 0 0 {name=l55 sig_type=std_logic lab=code_b1}
C {lab_pin.sym} 2280 -250 0 0 {name=l56 sig_type=std_logic lab=code1}
C {lab_pin.sym} 2320 -280 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2320 -250 0 0 {name=l58 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -150 0 0 {name=MNI1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -180 0 0 {name=l59 sig_type=std_logic lab=code_b1}
C {lab_pin.sym} 2280 -150 0 0 {name=l60 sig_type=std_logic lab=code1}
C {lab_pin.sym} 2320 -120 0 0 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 -150 0 0 {name=l62 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 0 0 0 {name=MPU1 l=0.5u w=20u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 30 0 0 {name=l63 sig_type=std_logic lab=pleg1}
C {lab_pin.sym} 2280 0 0 0 {name=l64 sig_type=std_logic lab=preference}
C {lab_pin.sym} 2320 -30 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2320 0 0 0 {name=l66 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 150 0 0 {name=MPW1 l=0.13u w=8u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 180 0 0 {name=l67 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 2280 150 0 0 {name=l68 sig_type=std_logic lab=code_b1}
C {lab_pin.sym} 2320 120 0 0 {name=l69 sig_type=std_logic lab=pleg1}
C {lab_pin.sym} 2320 150 0 0 {name=l70 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 300 0 0 {name=MNW1 l=0.13u w=4.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 270 0 0 {name=l71 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2280 300 0 0 {name=l72 sig_type=std_logic lab=code1}
C {lab_pin.sym} 2320 330 0 0 {name=l73 sig_type=std_logic lab=nleg1}
C {lab_pin.sym} 2320 300 0 0 {name=l74 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 450 0 0 {name=MNU1 l=1u w=12u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 420 0 0 {name=l75 sig_type=std_logic lab=nleg1}
C {lab_pin.sym} 2280 450 0 0 {name=l76 sig_type=std_logic lab=reference}
C {lab_pin.sym} 2320 480 0 0 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 450 0 0 {name=l78 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -250 0 0 {name=MPI2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -220 0 0 {name=l79 sig_type=std_logic lab=code_b2}
C {lab_pin.sym} 2780 -250 0 0 {name=l80 sig_type=std_logic lab=code2}
C {lab_pin.sym} 2820 -280 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2820 -250 0 0 {name=l82 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -150 0 0 {name=MNI2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -180 0 0 {name=l83 sig_type=std_logic lab=code_b2}
C {lab_pin.sym} 2780 -150 0 0 {name=l84 sig_type=std_logic lab=code2}
C {lab_pin.sym} 2820 -120 0 0 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 -150 0 0 {name=l86 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=MPU2 l=0.5u w=40u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 30 0 0 {name=l87 sig_type=std_logic lab=pleg2}
C {lab_pin.sym} 2780 0 0 0 {name=l88 sig_type=std_logic lab=preference}
C {lab_pin.sym} 2820 -30 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2820 0 0 0 {name=l90 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 150 0 0 {name=MPW2 l=0.13u w=16u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 180 0 0 {name=l91 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 2780 150 0 0 {name=l92 sig_type=std_logic lab=code_b2}
C {lab_pin.sym} 2820 120 0 0 {name=l93 sig_type=std_logic lab=pleg2}
C {lab_pin.sym} 2820 150 0 0 {name=l94 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 300 0 0 {name=MNW2 l=0.13u w=9.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 270 0 0 {name=l95 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2780 300 0 0 {name=l96 sig_type=std_logic lab=code2}
C {lab_pin.sym} 2820 330 0 0 {name=l97 sig_type=std_logic lab=nleg2}
C {lab_pin.sym} 2820 300 0 0 {name=l98 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 450 0 0 {name=MNU2 l=1u w=24u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 420 0 0 {name=l99 sig_type=std_logic lab=nleg2}
C {lab_pin.sym} 2780 450 0 0 {name=l100 sig_type=std_logic lab=reference}
C {lab_pin.sym} 2820 480 0 0 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 450 0 0 {name=l102 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -250 0 0 {name=MPI3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 -220 0 0 {name=l103 sig_type=std_logic lab=code_b3}
C {lab_pin.sym} 3280 -250 0 0 {name=l104 sig_type=std_logic lab=code3}
C {lab_pin.sym} 3320 -280 0 0 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3320 -250 0 0 {name=l106 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 -150 0 0 {name=MNI3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 -180 0 0 {name=l107 sig_type=std_logic lab=code_b3}
C {lab_pin.sym} 3280 -150 0 0 {name=l108 sig_type=std_logic lab=code3}
C {lab_pin.sym} 3320 -120 0 0 {name=l109 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3320 -150 0 0 {name=l110 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 0 0 0 {name=MPU3 l=0.5u w=80u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 30 0 0 {name=l111 sig_type=std_logic lab=pleg3}
C {lab_pin.sym} 3280 0 0 0 {name=l112 sig_type=std_logic lab=preference}
C {lab_pin.sym} 3320 -30 0 0 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3320 0 0 0 {name=l114 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 150 0 0 {name=MPW3 l=0.13u w=32u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 180 0 0 {name=l115 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 3280 150 0 0 {name=l116 sig_type=std_logic lab=code_b3}
C {lab_pin.sym} 3320 120 0 0 {name=l117 sig_type=std_logic lab=pleg3}
C {lab_pin.sym} 3320 150 0 0 {name=l118 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 300 0 0 {name=MNW3 l=0.13u w=19.2u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 270 0 0 {name=l119 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 3280 300 0 0 {name=l120 sig_type=std_logic lab=code3}
C {lab_pin.sym} 3320 330 0 0 {name=l121 sig_type=std_logic lab=nleg3}
C {lab_pin.sym} 3320 300 0 0 {name=l122 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 450 0 0 {name=MNU3 l=1u w=48u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 420 0 0 {name=l123 sig_type=std_logic lab=nleg3}
C {lab_pin.sym} 3280 450 0 0 {name=l124 sig_type=std_logic lab=reference}
C {lab_pin.sym} 3320 480 0 0 {name=l125 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3320 450 0 0 {name=l126 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 -250 0 0 {name=MPI4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 -220 0 0 {name=l127 sig_type=std_logic lab=code_b4}
C {lab_pin.sym} 3780 -250 0 0 {name=l128 sig_type=std_logic lab=code4}
C {lab_pin.sym} 3820 -280 0 0 {name=l129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3820 -250 0 0 {name=l130 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 -150 0 0 {name=MNI4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 -180 0 0 {name=l131 sig_type=std_logic lab=code_b4}
C {lab_pin.sym} 3780 -150 0 0 {name=l132 sig_type=std_logic lab=code4}
C {lab_pin.sym} 3820 -120 0 0 {name=l133 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3820 -150 0 0 {name=l134 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 0 0 0 {name=MPU4 l=0.5u w=160u ng=80 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 30 0 0 {name=l135 sig_type=std_logic lab=pleg4}
C {lab_pin.sym} 3780 0 0 0 {name=l136 sig_type=std_logic lab=preference}
C {lab_pin.sym} 3820 -30 0 0 {name=l137 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3820 0 0 0 {name=l138 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 150 0 0 {name=MPW4 l=0.13u w=64u ng=26 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 180 0 0 {name=l139 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 3780 150 0 0 {name=l140 sig_type=std_logic lab=code_b4}
C {lab_pin.sym} 3820 120 0 0 {name=l141 sig_type=std_logic lab=pleg4}
C {lab_pin.sym} 3820 150 0 0 {name=l142 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 300 0 0 {name=MNW4 l=0.13u w=38.4u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 270 0 0 {name=l143 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 3780 300 0 0 {name=l144 sig_type=std_logic lab=code4}
C {lab_pin.sym} 3820 330 0 0 {name=l145 sig_type=std_logic lab=nleg4}
C {lab_pin.sym} 3820 300 0 0 {name=l146 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 450 0 0 {name=MNU4 l=1u w=96u ng=96 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 420 0 0 {name=l147 sig_type=std_logic lab=nleg4}
C {lab_pin.sym} 3780 450 0 0 {name=l148 sig_type=std_logic lab=reference}
C {lab_pin.sym} 3820 480 0 0 {name=l149 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3820 450 0 0 {name=l150 sig_type=std_logic lab=vss}
T {current-switched legs, so an idle leg draws nothing} 1800 -340 0 0 0.2 0.2 {}
T {switches in 2.5 um fingers, because one wide finger starved the msb leg} 1800 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=MPD l=0.5u w=120u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 730 0 0 {name=l151 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -20 700 0 0 {name=l152 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 670 0 0 {name=l153 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 700 0 0 {name=l154 sig_type=std_logic lab=vdd}
T {20 um fingers as before, because 10 um fingers give 38 mV less vsg at slow_hot} 60 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 700 0 0 {name=MND l=0.8u w=23.5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 670 0 0 {name=l155 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 980 700 0 0 {name=l156 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1020 730 0 0 {name=l157 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 700 0 0 {name=l158 sig_type=std_logic lab=vss}
T {a cell gets 0.85 of one finger, 1.7 times its pmos share} 1060 690 0 0 0.2 0.2 {}
T {six and five fingers, so each diode settles its decoupling within the clear cycle} 0 620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 950 0 0 {name=CP model=cap_cmim w=57u l=57u m=1 spiceprefix=X}
C {lab_pin.sym} 0 920 0 0 {name=l159 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 980 0 0 {name=l160 sig_type=std_logic lab=pbias}
T {holds the bias while the cells switch} 60 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 950 0 0 {name=CN model=cap_cmim w=44u l=44u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 920 0 0 {name=l161 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1000 980 0 0 {name=l162 sig_type=std_logic lab=vss}
