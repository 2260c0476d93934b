v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=a0}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=a1}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=a2}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=a3}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=a4}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=a5}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=a6}
C {ipin.sym} -400 -120 0 0 {name=p8 lab=b0}
C {ipin.sym} -400 -80 0 0 {name=p9 lab=b1}
C {ipin.sym} -400 -40 0 0 {name=p10 lab=b2}
C {ipin.sym} -400 0 0 0 {name=p11 lab=b3}
C {ipin.sym} -400 40 0 0 {name=p12 lab=b4}
C {ipin.sym} -400 80 0 0 {name=p13 lab=b5}
C {ipin.sym} -400 120 0 0 {name=p14 lab=b6}
C {opin.sym} -400 160 0 0 {name=p15 lab=edge_a0}
C {opin.sym} -400 200 0 0 {name=p16 lab=edge_a1}
C {opin.sym} -400 240 0 0 {name=p17 lab=edge_a2}
C {opin.sym} -400 280 0 0 {name=p18 lab=edge_a3}
C {opin.sym} -400 320 0 0 {name=p19 lab=edge_a4}
C {opin.sym} -400 360 0 0 {name=p20 lab=edge_a5}
C {opin.sym} -400 400 0 0 {name=p21 lab=edge_a6}
C {opin.sym} -400 440 0 0 {name=p22 lab=edge_b0}
C {opin.sym} -400 480 0 0 {name=p23 lab=edge_b1}
C {opin.sym} -400 520 0 0 {name=p24 lab=edge_b2}
C {opin.sym} -400 560 0 0 {name=p25 lab=edge_b3}
C {opin.sym} -400 600 0 0 {name=p26 lab=edge_b4}
C {opin.sym} -400 640 0 0 {name=p27 lab=edge_b5}
C {opin.sym} -400 680 0 0 {name=p28 lab=edge_b6}
C {iopin.sym} -400 720 0 0 {name=p29 lab=vdd}
C {iopin.sym} -400 760 0 0 {name=p30 lab=vss}
T {tap squarers, one small gate on every tap} -400 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MPSa0 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -270 0 0 {name=l1 sig_type=std_logic lab=a_sharp0}
C {lab_pin.sym} -20 -300 0 0 {name=l2 sig_type=std_logic lab=a0}
C {lab_pin.sym} 20 -330 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -300 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {starved taps are slow, so each is squared before it reaches the window switches} 60 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MNSa0 l=0.13u w=0.55u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l5 sig_type=std_logic lab=a_sharp0}
C {lab_pin.sym} -20 -200 0 0 {name=l6 sig_type=std_logic lab=a0}
C {lab_pin.sym} 20 -170 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -200 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPEa0 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l9 sig_type=std_logic lab=edge_a0}
C {lab_pin.sym} -20 0 0 0 {name=l10 sig_type=std_logic lab=a_sharp0}
C {lab_pin.sym} 20 -30 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MNEa0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l13 sig_type=std_logic lab=edge_a0}
C {lab_pin.sym} -20 100 0 0 {name=l14 sig_type=std_logic lab=a_sharp0}
C {lab_pin.sym} 20 130 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MDa0 l=2.2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l18 sig_type=std_logic lab=edge_a0}
C {lab_pin.sym} 20 230 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -300 0 0 {name=MPSa1 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 -270 0 0 {name=l21 sig_type=std_logic lab=a_sharp1}
C {lab_pin.sym} 230 -300 0 0 {name=l22 sig_type=std_logic lab=a1}
C {lab_pin.sym} 270 -330 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 270 -300 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 -200 0 0 {name=MNSa1 l=0.13u w=0.55u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 -230 0 0 {name=l25 sig_type=std_logic lab=a_sharp1}
C {lab_pin.sym} 230 -200 0 0 {name=l26 sig_type=std_logic lab=a1}
C {lab_pin.sym} 270 -170 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 270 -200 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 0 0 0 {name=MPEa1 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 30 0 0 {name=l29 sig_type=std_logic lab=edge_a1}
C {lab_pin.sym} 230 0 0 0 {name=l30 sig_type=std_logic lab=a_sharp1}
C {lab_pin.sym} 270 -30 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 270 0 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 100 0 0 {name=MNEa1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 70 0 0 {name=l33 sig_type=std_logic lab=edge_a1}
C {lab_pin.sym} 230 100 0 0 {name=l34 sig_type=std_logic lab=a_sharp1}
C {lab_pin.sym} 270 130 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 270 100 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 200 0 0 {name=MDa1 l=1.8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 170 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 230 200 0 0 {name=l38 sig_type=std_logic lab=edge_a1}
C {lab_pin.sym} 270 230 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 270 200 0 0 {name=l40 sig_type=std_logic lab=vss}
T {dummy gate load} 310 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -300 0 0 {name=MPSa2 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -270 0 0 {name=l41 sig_type=std_logic lab=a_sharp2}
C {lab_pin.sym} 480 -300 0 0 {name=l42 sig_type=std_logic lab=a2}
C {lab_pin.sym} 520 -330 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 -300 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -200 0 0 {name=MNSa2 l=0.13u w=0.55u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -230 0 0 {name=l45 sig_type=std_logic lab=a_sharp2}
C {lab_pin.sym} 480 -200 0 0 {name=l46 sig_type=std_logic lab=a2}
C {lab_pin.sym} 520 -170 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 -200 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MPEa2 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 30 0 0 {name=l49 sig_type=std_logic lab=edge_a2}
C {lab_pin.sym} 480 0 0 0 {name=l50 sig_type=std_logic lab=a_sharp2}
C {lab_pin.sym} 520 -30 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 0 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 0 {name=MNEa2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 70 0 0 {name=l53 sig_type=std_logic lab=edge_a2}
C {lab_pin.sym} 480 100 0 0 {name=l54 sig_type=std_logic lab=a_sharp2}
C {lab_pin.sym} 520 130 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 100 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=MDa2 l=1.8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 0 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 200 0 0 {name=l58 sig_type=std_logic lab=edge_a2}
C {lab_pin.sym} 520 230 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 200 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 -300 0 0 {name=MPSa3 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 -270 0 0 {name=l61 sig_type=std_logic lab=a_sharp3}
C {lab_pin.sym} 730 -300 0 0 {name=l62 sig_type=std_logic lab=a3}
C {lab_pin.sym} 770 -330 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 770 -300 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 -200 0 0 {name=MNSa3 l=0.13u w=0.55u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 -230 0 0 {name=l65 sig_type=std_logic lab=a_sharp3}
C {lab_pin.sym} 730 -200 0 0 {name=l66 sig_type=std_logic lab=a3}
C {lab_pin.sym} 770 -170 0 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 770 -200 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 0 0 0 {name=MPEa3 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 30 0 0 {name=l69 sig_type=std_logic lab=edge_a3}
C {lab_pin.sym} 730 0 0 0 {name=l70 sig_type=std_logic lab=a_sharp3}
C {lab_pin.sym} 770 -30 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 770 0 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {drives four multiplexer inputs} 810 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 100 0 0 {name=MNEa3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 70 0 0 {name=l73 sig_type=std_logic lab=edge_a3}
C {lab_pin.sym} 730 100 0 0 {name=l74 sig_type=std_logic lab=a_sharp3}
C {lab_pin.sym} 770 130 0 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 770 100 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 0 {name=MPSa4 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -270 0 0 {name=l77 sig_type=std_logic lab=a_sharp4}
C {lab_pin.sym} 980 -300 0 0 {name=l78 sig_type=std_logic lab=a4}
C {lab_pin.sym} 1020 -330 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 -300 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -200 0 0 {name=MNSa4 l=0.13u w=0.55u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 0 {name=l81 sig_type=std_logic lab=a_sharp4}
C {lab_pin.sym} 980 -200 0 0 {name=l82 sig_type=std_logic lab=a4}
C {lab_pin.sym} 1020 -170 0 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 -200 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MPEa4 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 0 {name=l85 sig_type=std_logic lab=edge_a4}
C {lab_pin.sym} 980 0 0 0 {name=l86 sig_type=std_logic lab=a_sharp4}
C {lab_pin.sym} 1020 -30 0 0 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l88 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=MNEa4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 0 {name=l89 sig_type=std_logic lab=edge_a4}
C {lab_pin.sym} 980 100 0 0 {name=l90 sig_type=std_logic lab=a_sharp4}
C {lab_pin.sym} 1020 130 0 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 100 0 0 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 -300 0 0 {name=MPSa5 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 -270 0 0 {name=l93 sig_type=std_logic lab=a_sharp5}
C {lab_pin.sym} 1230 -300 0 0 {name=l94 sig_type=std_logic lab=a5}
C {lab_pin.sym} 1270 -330 0 0 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1270 -300 0 0 {name=l96 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 -200 0 0 {name=MNSa5 l=0.13u w=0.55u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 -230 0 0 {name=l97 sig_type=std_logic lab=a_sharp5}
C {lab_pin.sym} 1230 -200 0 0 {name=l98 sig_type=std_logic lab=a5}
C {lab_pin.sym} 1270 -170 0 0 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1270 -200 0 0 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 0 0 0 {name=MPEa5 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 30 0 0 {name=l101 sig_type=std_logic lab=edge_a5}
C {lab_pin.sym} 1230 0 0 0 {name=l102 sig_type=std_logic lab=a_sharp5}
C {lab_pin.sym} 1270 -30 0 0 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1270 0 0 0 {name=l104 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 100 0 0 {name=MNEa5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 70 0 0 {name=l105 sig_type=std_logic lab=edge_a5}
C {lab_pin.sym} 1230 100 0 0 {name=l106 sig_type=std_logic lab=a_sharp5}
C {lab_pin.sym} 1270 130 0 0 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1270 100 0 0 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 200 0 0 {name=MDa5 l=2.2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 170 0 0 {name=l109 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1230 200 0 0 {name=l110 sig_type=std_logic lab=edge_a5}
C {lab_pin.sym} 1270 230 0 0 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1270 200 0 0 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -300 0 0 {name=MPSa6 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -270 0 0 {name=l113 sig_type=std_logic lab=a_sharp6}
C {lab_pin.sym} 1480 -300 0 0 {name=l114 sig_type=std_logic lab=a6}
C {lab_pin.sym} 1520 -330 0 0 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 -300 0 0 {name=l116 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -200 0 0 {name=MNSa6 l=0.13u w=0.55u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -230 0 0 {name=l117 sig_type=std_logic lab=a_sharp6}
C {lab_pin.sym} 1480 -200 0 0 {name=l118 sig_type=std_logic lab=a6}
C {lab_pin.sym} 1520 -170 0 0 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 -200 0 0 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MPEa6 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 0 {name=l121 sig_type=std_logic lab=edge_a6}
C {lab_pin.sym} 1480 0 0 0 {name=l122 sig_type=std_logic lab=a_sharp6}
C {lab_pin.sym} 1520 -30 0 0 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 0 0 0 {name=l124 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 100 0 0 {name=MNEa6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 70 0 0 {name=l125 sig_type=std_logic lab=edge_a6}
C {lab_pin.sym} 1480 100 0 0 {name=l126 sig_type=std_logic lab=a_sharp6}
C {lab_pin.sym} 1520 130 0 0 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 100 0 0 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=MDa6 l=2.2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=l129 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 200 0 0 {name=l130 sig_type=std_logic lab=edge_a6}
C {lab_pin.sym} 1520 230 0 0 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 200 0 0 {name=l132 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 -300 0 0 {name=MPSb0 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 -270 0 0 {name=l133 sig_type=std_logic lab=b_sharp0}
C {lab_pin.sym} 1730 -300 0 0 {name=l134 sig_type=std_logic lab=b0}
C {lab_pin.sym} 1770 -330 0 0 {name=l135 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1770 -300 0 0 {name=l136 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 -200 0 0 {name=MNSb0 l=0.13u w=0.55u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 -230 0 0 {name=l137 sig_type=std_logic lab=b_sharp0}
C {lab_pin.sym} 1730 -200 0 0 {name=l138 sig_type=std_logic lab=b0}
C {lab_pin.sym} 1770 -170 0 0 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1770 -200 0 0 {name=l140 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 0 0 0 {name=MPEb0 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 30 0 0 {name=l141 sig_type=std_logic lab=edge_b0}
C {lab_pin.sym} 1730 0 0 0 {name=l142 sig_type=std_logic lab=b_sharp0}
C {lab_pin.sym} 1770 -30 0 0 {name=l143 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1770 0 0 0 {name=l144 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 100 0 0 {name=MNEb0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 70 0 0 {name=l145 sig_type=std_logic lab=edge_b0}
C {lab_pin.sym} 1730 100 0 0 {name=l146 sig_type=std_logic lab=b_sharp0}
C {lab_pin.sym} 1770 130 0 0 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1770 100 0 0 {name=l148 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 200 0 0 {name=MDb0 l=2.2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 170 0 0 {name=l149 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1730 200 0 0 {name=l150 sig_type=std_logic lab=edge_b0}
C {lab_pin.sym} 1770 230 0 0 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1770 200 0 0 {name=l152 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -300 0 0 {name=MPSb1 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -270 0 0 {name=l153 sig_type=std_logic lab=b_sharp1}
C {lab_pin.sym} 1980 -300 0 0 {name=l154 sig_type=std_logic lab=b1}
C {lab_pin.sym} 2020 -330 0 0 {name=l155 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 -300 0 0 {name=l156 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -200 0 0 {name=MNSb1 l=0.13u w=0.55u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -230 0 0 {name=l157 sig_type=std_logic lab=b_sharp1}
C {lab_pin.sym} 1980 -200 0 0 {name=l158 sig_type=std_logic lab=b1}
C {lab_pin.sym} 2020 -170 0 0 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 -200 0 0 {name=l160 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MPEb1 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 0 {name=l161 sig_type=std_logic lab=edge_b1}
C {lab_pin.sym} 1980 0 0 0 {name=l162 sig_type=std_logic lab=b_sharp1}
C {lab_pin.sym} 2020 -30 0 0 {name=l163 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 0 0 0 {name=l164 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 100 0 0 {name=MNEb1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 70 0 0 {name=l165 sig_type=std_logic lab=edge_b1}
C {lab_pin.sym} 1980 100 0 0 {name=l166 sig_type=std_logic lab=b_sharp1}
C {lab_pin.sym} 2020 130 0 0 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 100 0 0 {name=l168 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 200 0 0 {name=MDb1 l=2.2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 0 {name=l169 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 200 0 0 {name=l170 sig_type=std_logic lab=edge_b1}
C {lab_pin.sym} 2020 230 0 0 {name=l171 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 200 0 0 {name=l172 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 -300 0 0 {name=MPSb2 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2270 -270 0 0 {name=l173 sig_type=std_logic lab=b_sharp2}
C {lab_pin.sym} 2230 -300 0 0 {name=l174 sig_type=std_logic lab=b2}
C {lab_pin.sym} 2270 -330 0 0 {name=l175 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2270 -300 0 0 {name=l176 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 -200 0 0 {name=MNSb2 l=0.13u w=0.55u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2270 -230 0 0 {name=l177 sig_type=std_logic lab=b_sharp2}
C {lab_pin.sym} 2230 -200 0 0 {name=l178 sig_type=std_logic lab=b2}
C {lab_pin.sym} 2270 -170 0 0 {name=l179 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2270 -200 0 0 {name=l180 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 0 0 0 {name=MPEb2 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2270 30 0 0 {name=l181 sig_type=std_logic lab=edge_b2}
C {lab_pin.sym} 2230 0 0 0 {name=l182 sig_type=std_logic lab=b_sharp2}
C {lab_pin.sym} 2270 -30 0 0 {name=l183 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2270 0 0 0 {name=l184 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 100 0 0 {name=MNEb2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2270 70 0 0 {name=l185 sig_type=std_logic lab=edge_b2}
C {lab_pin.sym} 2230 100 0 0 {name=l186 sig_type=std_logic lab=b_sharp2}
C {lab_pin.sym} 2270 130 0 0 {name=l187 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2270 100 0 0 {name=l188 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -300 0 0 {name=MPSb3 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -270 0 0 {name=l189 sig_type=std_logic lab=b_sharp3}
C {lab_pin.sym} 2480 -300 0 0 {name=l190 sig_type=std_logic lab=b3}
C {lab_pin.sym} 2520 -330 0 0 {name=l191 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2520 -300 0 0 {name=l192 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -200 0 0 {name=MNSb3 l=0.13u w=0.55u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 -230 0 0 {name=l193 sig_type=std_logic lab=b_sharp3}
C {lab_pin.sym} 2480 -200 0 0 {name=l194 sig_type=std_logic lab=b3}
C {lab_pin.sym} 2520 -170 0 0 {name=l195 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2520 -200 0 0 {name=l196 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 0 0 0 {name=MPEb3 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 30 0 0 {name=l197 sig_type=std_logic lab=edge_b3}
C {lab_pin.sym} 2480 0 0 0 {name=l198 sig_type=std_logic lab=b_sharp3}
C {lab_pin.sym} 2520 -30 0 0 {name=l199 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2520 0 0 0 {name=l200 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 100 0 0 {name=MNEb3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 70 0 0 {name=l201 sig_type=std_logic lab=edge_b3}
C {lab_pin.sym} 2480 100 0 0 {name=l202 sig_type=std_logic lab=b_sharp3}
C {lab_pin.sym} 2520 130 0 0 {name=l203 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2520 100 0 0 {name=l204 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2750 -300 0 0 {name=MPSb4 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2770 -270 0 0 {name=l205 sig_type=std_logic lab=b_sharp4}
C {lab_pin.sym} 2730 -300 0 0 {name=l206 sig_type=std_logic lab=b4}
C {lab_pin.sym} 2770 -330 0 0 {name=l207 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2770 -300 0 0 {name=l208 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2750 -200 0 0 {name=MNSb4 l=0.13u w=0.55u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2770 -230 0 0 {name=l209 sig_type=std_logic lab=b_sharp4}
C {lab_pin.sym} 2730 -200 0 0 {name=l210 sig_type=std_logic lab=b4}
C {lab_pin.sym} 2770 -170 0 0 {name=l211 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2770 -200 0 0 {name=l212 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2750 0 0 0 {name=MPEb4 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2770 30 0 0 {name=l213 sig_type=std_logic lab=edge_b4}
C {lab_pin.sym} 2730 0 0 0 {name=l214 sig_type=std_logic lab=b_sharp4}
C {lab_pin.sym} 2770 -30 0 0 {name=l215 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2770 0 0 0 {name=l216 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2750 100 0 0 {name=MNEb4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2770 70 0 0 {name=l217 sig_type=std_logic lab=edge_b4}
C {lab_pin.sym} 2730 100 0 0 {name=l218 sig_type=std_logic lab=b_sharp4}
C {lab_pin.sym} 2770 130 0 0 {name=l219 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2770 100 0 0 {name=l220 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2750 200 0 0 {name=MDb4 l=1.8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2770 170 0 0 {name=l221 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2730 200 0 0 {name=l222 sig_type=std_logic lab=edge_b4}
C {lab_pin.sym} 2770 230 0 0 {name=l223 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2770 200 0 0 {name=l224 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -300 0 0 {name=MPSb5 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -270 0 0 {name=l225 sig_type=std_logic lab=b_sharp5}
C {lab_pin.sym} 2980 -300 0 0 {name=l226 sig_type=std_logic lab=b5}
C {lab_pin.sym} 3020 -330 0 0 {name=l227 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3020 -300 0 0 {name=l228 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -200 0 0 {name=MNSb5 l=0.13u w=0.55u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -230 0 0 {name=l229 sig_type=std_logic lab=b_sharp5}
C {lab_pin.sym} 2980 -200 0 0 {name=l230 sig_type=std_logic lab=b5}
C {lab_pin.sym} 3020 -170 0 0 {name=l231 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 -200 0 0 {name=l232 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 0 0 0 {name=MPEb5 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 30 0 0 {name=l233 sig_type=std_logic lab=edge_b5}
C {lab_pin.sym} 2980 0 0 0 {name=l234 sig_type=std_logic lab=b_sharp5}
C {lab_pin.sym} 3020 -30 0 0 {name=l235 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3020 0 0 0 {name=l236 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 100 0 0 {name=MNEb5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 70 0 0 {name=l237 sig_type=std_logic lab=edge_b5}
C {lab_pin.sym} 2980 100 0 0 {name=l238 sig_type=std_logic lab=b_sharp5}
C {lab_pin.sym} 3020 130 0 0 {name=l239 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 100 0 0 {name=l240 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 200 0 0 {name=MDb5 l=1.8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 170 0 0 {name=l241 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2980 200 0 0 {name=l242 sig_type=std_logic lab=edge_b5}
C {lab_pin.sym} 3020 230 0 0 {name=l243 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 200 0 0 {name=l244 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3250 -300 0 0 {name=MPSb6 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3270 -270 0 0 {name=l245 sig_type=std_logic lab=b_sharp6}
C {lab_pin.sym} 3230 -300 0 0 {name=l246 sig_type=std_logic lab=b6}
C {lab_pin.sym} 3270 -330 0 0 {name=l247 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3270 -300 0 0 {name=l248 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3250 -200 0 0 {name=MNSb6 l=0.13u w=0.55u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3270 -230 0 0 {name=l249 sig_type=std_logic lab=b_sharp6}
C {lab_pin.sym} 3230 -200 0 0 {name=l250 sig_type=std_logic lab=b6}
C {lab_pin.sym} 3270 -170 0 0 {name=l251 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3270 -200 0 0 {name=l252 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3250 0 0 0 {name=MPEb6 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3270 30 0 0 {name=l253 sig_type=std_logic lab=edge_b6}
C {lab_pin.sym} 3230 0 0 0 {name=l254 sig_type=std_logic lab=b_sharp6}
C {lab_pin.sym} 3270 -30 0 0 {name=l255 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3270 0 0 0 {name=l256 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3250 100 0 0 {name=MNEb6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3270 70 0 0 {name=l257 sig_type=std_logic lab=edge_b6}
C {lab_pin.sym} 3230 100 0 0 {name=l258 sig_type=std_logic lab=b_sharp6}
C {lab_pin.sym} 3270 130 0 0 {name=l259 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3270 100 0 0 {name=l260 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3250 200 0 0 {name=MDb6 l=2.2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3270 170 0 0 {name=l261 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3230 200 0 0 {name=l262 sig_type=std_logic lab=edge_b6}
C {lab_pin.sym} 3270 230 0 0 {name=l263 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3270 200 0 0 {name=l264 sig_type=std_logic lab=vss}
