v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=up_open}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=up_close}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=dn_open}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=dn_close}
C {iopin.sym} -600 -240 0 0 {name=p5 lab=padp}
C {iopin.sym} -600 -200 0 0 {name=p6 lab=padn}
C {iopin.sym} -600 -160 0 0 {name=p7 lab=vdd}
C {iopin.sym} -600 -120 0 0 {name=p8 lab=vss}
T {gate drivers} -200 -560 0 0 0.2 0.2 {}
T {up open edge} -200 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -400 0 0 {name=MPINUPOPEN l=0.13u w=2.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -430 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -220 -400 0 0 {name=l2 sig_type=std_logic lab=up_open}
C {lab_pin.sym} -180 -370 0 0 {name=l3 sig_type=std_logic lab=up_open_b}
C {lab_pin.sym} -180 -400 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -300 0 0 {name=MNINUPOPEN l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -330 0 0 {name=l5 sig_type=std_logic lab=up_open_b}
C {lab_pin.sym} -220 -300 0 0 {name=l6 sig_type=std_logic lab=up_open}
C {lab_pin.sym} -180 -270 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 -300 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MPDIRECTUPOPEN l=0.13u w=1.65u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -400 0 0 {name=l10 sig_type=std_logic lab=up_open_b}
C {lab_pin.sym} 20 -370 0 0 {name=l11 sig_type=std_logic lab=up_open_direct}
C {lab_pin.sym} 20 -400 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=MNDIRECTUPOPEN l=0.13u w=0.66u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l13 sig_type=std_logic lab=up_open_direct}
C {lab_pin.sym} -20 -300 0 0 {name=l14 sig_type=std_logic lab=up_open_b}
C {lab_pin.sym} 20 -270 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -300 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -170 0 0 {name=MNPASSUPOPEN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -200 0 0 {name=l17 sig_type=std_logic lab=up_open_passed}
C {lab_pin.sym} -20 -170 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -140 0 0 {name=l19 sig_type=std_logic lab=up_open_b}
C {lab_pin.sym} 20 -170 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 -170 0 0 {name=MPPASSUPOPEN l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 -200 0 0 {name=l21 sig_type=std_logic lab=up_open_b}
C {lab_pin.sym} 130 -170 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 170 -140 0 0 {name=l23 sig_type=std_logic lab=up_open_passed}
C {lab_pin.sym} 170 -170 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 -400 0 0 {name=MPTRUEINUPOPEN l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 370 -430 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 330 -400 0 0 {name=l26 sig_type=std_logic lab=up_open_direct}
C {lab_pin.sym} 370 -370 0 0 {name=l27 sig_type=std_logic lab=up_open_true_in}
C {lab_pin.sym} 370 -400 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 -300 0 0 {name=MNTRUEINUPOPEN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 370 -330 0 0 {name=l29 sig_type=std_logic lab=up_open_true_in}
C {lab_pin.sym} 330 -300 0 0 {name=l30 sig_type=std_logic lab=up_open_direct}
C {lab_pin.sym} 370 -270 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 370 -300 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 -170 0 0 {name=MPCOMPINUPOPEN l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 370 -200 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 330 -170 0 0 {name=l34 sig_type=std_logic lab=up_open_passed}
C {lab_pin.sym} 370 -140 0 0 {name=l35 sig_type=std_logic lab=up_open_comp_in}
C {lab_pin.sym} 370 -170 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 -70 0 0 {name=MNCOMPINUPOPEN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 370 -100 0 0 {name=l37 sig_type=std_logic lab=up_open_comp_in}
C {lab_pin.sym} 330 -70 0 0 {name=l38 sig_type=std_logic lab=up_open_passed}
C {lab_pin.sym} 370 -40 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 370 -70 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 -170 0 0 {name=MPASSISTUPOPEN l=0.13u w=3.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 570 -200 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 530 -170 0 0 {name=l42 sig_type=std_logic lab=up_open_true_in}
C {lab_pin.sym} 570 -140 0 0 {name=l43 sig_type=std_logic lab=up_open_comp_in}
C {lab_pin.sym} 570 -170 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 -70 0 0 {name=MNASSISTUPOPEN l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 570 -100 0 0 {name=l45 sig_type=std_logic lab=up_open_comp_in}
C {lab_pin.sym} 530 -70 0 0 {name=l46 sig_type=std_logic lab=up_open_true_in}
C {lab_pin.sym} 570 -40 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 570 -70 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 -400 0 0 {name=MPTRUEUPOPEN l=0.13u w=16.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 -430 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 730 -400 0 0 {name=l50 sig_type=std_logic lab=up_open_true_in}
C {lab_pin.sym} 770 -370 0 0 {name=l51 sig_type=std_logic lab=up_nmos_open}
C {lab_pin.sym} 770 -400 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 -300 0 0 {name=MNTRUEUPOPEN l=0.13u w=7.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 -330 0 0 {name=l53 sig_type=std_logic lab=up_nmos_open}
C {lab_pin.sym} 730 -300 0 0 {name=l54 sig_type=std_logic lab=up_open_true_in}
C {lab_pin.sym} 770 -270 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 770 -300 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 -170 0 0 {name=MPCOMPUPOPEN l=0.13u w=16.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 -200 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 730 -170 0 0 {name=l58 sig_type=std_logic lab=up_open_comp_in}
C {lab_pin.sym} 770 -140 0 0 {name=l59 sig_type=std_logic lab=up_pmos_open}
C {lab_pin.sym} 770 -170 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 -70 0 0 {name=MNCOMPUPOPEN l=0.13u w=7.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 -100 0 0 {name=l61 sig_type=std_logic lab=up_pmos_open}
C {lab_pin.sym} 730 -70 0 0 {name=l62 sig_type=std_logic lab=up_open_comp_in}
C {lab_pin.sym} 770 -40 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 770 -70 0 0 {name=l64 sig_type=std_logic lab=vss}
T {the always-on pass gate takes the place of an inverter, so true and complement both pass four gates} 60 -220 0 0 0.2 0.2 {}
T {assist pulls the pass-gate side onto the inverter side, whose delay tracks the corners better} 610 -210 0 0 0.2 0.2 {}
T {same size in every class, fanout near 2 into the gate node} 810 -440 0 0 0.2 0.2 {}
T {slice input, 2.5:1 for equal edges} -140 -440 0 0 0.2 0.2 {}
T {sized to match the inverter beside it at typical} 210 -100 0 0 0.2 0.2 {}
T {up close edge} -200 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 50 0 0 {name=MPINUPCLOSE l=0.13u w=2.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 20 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -220 50 0 0 {name=l66 sig_type=std_logic lab=up_close}
C {lab_pin.sym} -180 80 0 0 {name=l67 sig_type=std_logic lab=up_close_b}
C {lab_pin.sym} -180 50 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 150 0 0 {name=MNINUPCLOSE l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 120 0 0 {name=l69 sig_type=std_logic lab=up_close_b}
C {lab_pin.sym} -220 150 0 0 {name=l70 sig_type=std_logic lab=up_close}
C {lab_pin.sym} -180 180 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 150 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 50 0 0 {name=MPDIRECTUPCLOSE l=0.13u w=1.65u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 20 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 50 0 0 {name=l74 sig_type=std_logic lab=up_close_b}
C {lab_pin.sym} 20 80 0 0 {name=l75 sig_type=std_logic lab=up_close_direct}
C {lab_pin.sym} 20 50 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MNDIRECTUPCLOSE l=0.13u w=0.66u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 0 {name=l77 sig_type=std_logic lab=up_close_direct}
C {lab_pin.sym} -20 150 0 0 {name=l78 sig_type=std_logic lab=up_close_b}
C {lab_pin.sym} 20 180 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 150 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 280 0 0 {name=MNPASSUPCLOSE l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 0 {name=l81 sig_type=std_logic lab=up_close_passed}
C {lab_pin.sym} -20 280 0 0 {name=l82 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 310 0 0 {name=l83 sig_type=std_logic lab=up_close_b}
C {lab_pin.sym} 20 280 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 280 0 0 {name=MPPASSUPCLOSE l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 250 0 0 {name=l85 sig_type=std_logic lab=up_close_b}
C {lab_pin.sym} 130 280 0 0 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 170 310 0 0 {name=l87 sig_type=std_logic lab=up_close_passed}
C {lab_pin.sym} 170 280 0 0 {name=l88 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 50 0 0 {name=MPTRUEINUPCLOSE l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 370 20 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 330 50 0 0 {name=l90 sig_type=std_logic lab=up_close_direct}
C {lab_pin.sym} 370 80 0 0 {name=l91 sig_type=std_logic lab=up_close_true_in}
C {lab_pin.sym} 370 50 0 0 {name=l92 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 150 0 0 {name=MNTRUEINUPCLOSE l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 370 120 0 0 {name=l93 sig_type=std_logic lab=up_close_true_in}
C {lab_pin.sym} 330 150 0 0 {name=l94 sig_type=std_logic lab=up_close_direct}
C {lab_pin.sym} 370 180 0 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 370 150 0 0 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 280 0 0 {name=MPCOMPINUPCLOSE l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 370 250 0 0 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 330 280 0 0 {name=l98 sig_type=std_logic lab=up_close_passed}
C {lab_pin.sym} 370 310 0 0 {name=l99 sig_type=std_logic lab=up_close_comp_in}
C {lab_pin.sym} 370 280 0 0 {name=l100 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 380 0 0 {name=MNCOMPINUPCLOSE l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 370 350 0 0 {name=l101 sig_type=std_logic lab=up_close_comp_in}
C {lab_pin.sym} 330 380 0 0 {name=l102 sig_type=std_logic lab=up_close_passed}
C {lab_pin.sym} 370 410 0 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 370 380 0 0 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 280 0 0 {name=MPASSISTUPCLOSE l=0.13u w=3.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 570 250 0 0 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 530 280 0 0 {name=l106 sig_type=std_logic lab=up_close_true_in}
C {lab_pin.sym} 570 310 0 0 {name=l107 sig_type=std_logic lab=up_close_comp_in}
C {lab_pin.sym} 570 280 0 0 {name=l108 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 380 0 0 {name=MNASSISTUPCLOSE l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 570 350 0 0 {name=l109 sig_type=std_logic lab=up_close_comp_in}
C {lab_pin.sym} 530 380 0 0 {name=l110 sig_type=std_logic lab=up_close_true_in}
C {lab_pin.sym} 570 410 0 0 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 570 380 0 0 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 50 0 0 {name=MPTRUEUPCLOSE l=0.13u w=16.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 20 0 0 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 730 50 0 0 {name=l114 sig_type=std_logic lab=up_close_true_in}
C {lab_pin.sym} 770 80 0 0 {name=l115 sig_type=std_logic lab=up_pmos_close}
C {lab_pin.sym} 770 50 0 0 {name=l116 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 150 0 0 {name=MNTRUEUPCLOSE l=0.13u w=7.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 120 0 0 {name=l117 sig_type=std_logic lab=up_pmos_close}
C {lab_pin.sym} 730 150 0 0 {name=l118 sig_type=std_logic lab=up_close_true_in}
C {lab_pin.sym} 770 180 0 0 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 770 150 0 0 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 280 0 0 {name=MPCOMPUPCLOSE l=0.13u w=16.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 250 0 0 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 730 280 0 0 {name=l122 sig_type=std_logic lab=up_close_comp_in}
C {lab_pin.sym} 770 310 0 0 {name=l123 sig_type=std_logic lab=up_nmos_close}
C {lab_pin.sym} 770 280 0 0 {name=l124 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 380 0 0 {name=MNCOMPUPCLOSE l=0.13u w=7.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 350 0 0 {name=l125 sig_type=std_logic lab=up_nmos_close}
C {lab_pin.sym} 730 380 0 0 {name=l126 sig_type=std_logic lab=up_close_comp_in}
C {lab_pin.sym} 770 410 0 0 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 770 380 0 0 {name=l128 sig_type=std_logic lab=vss}
T {dn open edge} -200 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 500 0 0 {name=MPINDNOPEN l=0.13u w=2.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 470 0 0 {name=l129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -220 500 0 0 {name=l130 sig_type=std_logic lab=dn_open}
C {lab_pin.sym} -180 530 0 0 {name=l131 sig_type=std_logic lab=dn_open_b}
C {lab_pin.sym} -180 500 0 0 {name=l132 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 600 0 0 {name=MNINDNOPEN l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 570 0 0 {name=l133 sig_type=std_logic lab=dn_open_b}
C {lab_pin.sym} -220 600 0 0 {name=l134 sig_type=std_logic lab=dn_open}
C {lab_pin.sym} -180 630 0 0 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 600 0 0 {name=l136 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MPDIRECTDNOPEN l=0.13u w=1.65u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l137 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 500 0 0 {name=l138 sig_type=std_logic lab=dn_open_b}
C {lab_pin.sym} 20 530 0 0 {name=l139 sig_type=std_logic lab=dn_open_direct}
C {lab_pin.sym} 20 500 0 0 {name=l140 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNDIRECTDNOPEN l=0.13u w=0.66u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l141 sig_type=std_logic lab=dn_open_direct}
C {lab_pin.sym} -20 600 0 0 {name=l142 sig_type=std_logic lab=dn_open_b}
C {lab_pin.sym} 20 630 0 0 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l144 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 730 0 0 {name=MNPASSDNOPEN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 700 0 0 {name=l145 sig_type=std_logic lab=dn_open_passed}
C {lab_pin.sym} -20 730 0 0 {name=l146 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 760 0 0 {name=l147 sig_type=std_logic lab=dn_open_b}
C {lab_pin.sym} 20 730 0 0 {name=l148 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 730 0 0 {name=MPPASSDNOPEN l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 700 0 0 {name=l149 sig_type=std_logic lab=dn_open_b}
C {lab_pin.sym} 130 730 0 0 {name=l150 sig_type=std_logic lab=vss}
C {lab_pin.sym} 170 760 0 0 {name=l151 sig_type=std_logic lab=dn_open_passed}
C {lab_pin.sym} 170 730 0 0 {name=l152 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 500 0 0 {name=MPTRUEINDNOPEN l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 370 470 0 0 {name=l153 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 330 500 0 0 {name=l154 sig_type=std_logic lab=dn_open_direct}
C {lab_pin.sym} 370 530 0 0 {name=l155 sig_type=std_logic lab=dn_open_true_in}
C {lab_pin.sym} 370 500 0 0 {name=l156 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 600 0 0 {name=MNTRUEINDNOPEN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 370 570 0 0 {name=l157 sig_type=std_logic lab=dn_open_true_in}
C {lab_pin.sym} 330 600 0 0 {name=l158 sig_type=std_logic lab=dn_open_direct}
C {lab_pin.sym} 370 630 0 0 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 370 600 0 0 {name=l160 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 730 0 0 {name=MPCOMPINDNOPEN l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 370 700 0 0 {name=l161 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 330 730 0 0 {name=l162 sig_type=std_logic lab=dn_open_passed}
C {lab_pin.sym} 370 760 0 0 {name=l163 sig_type=std_logic lab=dn_open_comp_in}
C {lab_pin.sym} 370 730 0 0 {name=l164 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 830 0 0 {name=MNCOMPINDNOPEN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 370 800 0 0 {name=l165 sig_type=std_logic lab=dn_open_comp_in}
C {lab_pin.sym} 330 830 0 0 {name=l166 sig_type=std_logic lab=dn_open_passed}
C {lab_pin.sym} 370 860 0 0 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 370 830 0 0 {name=l168 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 730 0 0 {name=MPASSISTDNOPEN l=0.13u w=3.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 570 700 0 0 {name=l169 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 530 730 0 0 {name=l170 sig_type=std_logic lab=dn_open_true_in}
C {lab_pin.sym} 570 760 0 0 {name=l171 sig_type=std_logic lab=dn_open_comp_in}
C {lab_pin.sym} 570 730 0 0 {name=l172 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 830 0 0 {name=MNASSISTDNOPEN l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 570 800 0 0 {name=l173 sig_type=std_logic lab=dn_open_comp_in}
C {lab_pin.sym} 530 830 0 0 {name=l174 sig_type=std_logic lab=dn_open_true_in}
C {lab_pin.sym} 570 860 0 0 {name=l175 sig_type=std_logic lab=vss}
C {lab_pin.sym} 570 830 0 0 {name=l176 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 500 0 0 {name=MPTRUEDNOPEN l=0.13u w=16.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 470 0 0 {name=l177 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 730 500 0 0 {name=l178 sig_type=std_logic lab=dn_open_true_in}
C {lab_pin.sym} 770 530 0 0 {name=l179 sig_type=std_logic lab=dn_nmos_open}
C {lab_pin.sym} 770 500 0 0 {name=l180 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 600 0 0 {name=MNTRUEDNOPEN l=0.13u w=7.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 570 0 0 {name=l181 sig_type=std_logic lab=dn_nmos_open}
C {lab_pin.sym} 730 600 0 0 {name=l182 sig_type=std_logic lab=dn_open_true_in}
C {lab_pin.sym} 770 630 0 0 {name=l183 sig_type=std_logic lab=vss}
C {lab_pin.sym} 770 600 0 0 {name=l184 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 730 0 0 {name=MPCOMPDNOPEN l=0.13u w=16.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 700 0 0 {name=l185 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 730 730 0 0 {name=l186 sig_type=std_logic lab=dn_open_comp_in}
C {lab_pin.sym} 770 760 0 0 {name=l187 sig_type=std_logic lab=dn_pmos_open}
C {lab_pin.sym} 770 730 0 0 {name=l188 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 830 0 0 {name=MNCOMPDNOPEN l=0.13u w=7.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 800 0 0 {name=l189 sig_type=std_logic lab=dn_pmos_open}
C {lab_pin.sym} 730 830 0 0 {name=l190 sig_type=std_logic lab=dn_open_comp_in}
C {lab_pin.sym} 770 860 0 0 {name=l191 sig_type=std_logic lab=vss}
C {lab_pin.sym} 770 830 0 0 {name=l192 sig_type=std_logic lab=vss}
T {dn close edge} -200 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 950 0 0 {name=MPINDNCLOSE l=0.13u w=2.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 920 0 0 {name=l193 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -220 950 0 0 {name=l194 sig_type=std_logic lab=dn_close}
C {lab_pin.sym} -180 980 0 0 {name=l195 sig_type=std_logic lab=dn_close_b}
C {lab_pin.sym} -180 950 0 0 {name=l196 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 1050 0 0 {name=MNINDNCLOSE l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 1020 0 0 {name=l197 sig_type=std_logic lab=dn_close_b}
C {lab_pin.sym} -220 1050 0 0 {name=l198 sig_type=std_logic lab=dn_close}
C {lab_pin.sym} -180 1080 0 0 {name=l199 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 1050 0 0 {name=l200 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 950 0 0 {name=MPDIRECTDNCLOSE l=0.13u w=1.65u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 920 0 0 {name=l201 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 950 0 0 {name=l202 sig_type=std_logic lab=dn_close_b}
C {lab_pin.sym} 20 980 0 0 {name=l203 sig_type=std_logic lab=dn_close_direct}
C {lab_pin.sym} 20 950 0 0 {name=l204 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1050 0 0 {name=MNDIRECTDNCLOSE l=0.13u w=0.66u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1020 0 0 {name=l205 sig_type=std_logic lab=dn_close_direct}
C {lab_pin.sym} -20 1050 0 0 {name=l206 sig_type=std_logic lab=dn_close_b}
C {lab_pin.sym} 20 1080 0 0 {name=l207 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1050 0 0 {name=l208 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1180 0 0 {name=MNPASSDNCLOSE l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1150 0 0 {name=l209 sig_type=std_logic lab=dn_close_passed}
C {lab_pin.sym} -20 1180 0 0 {name=l210 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1210 0 0 {name=l211 sig_type=std_logic lab=dn_close_b}
C {lab_pin.sym} 20 1180 0 0 {name=l212 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 1180 0 0 {name=MPPASSDNCLOSE l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 1150 0 0 {name=l213 sig_type=std_logic lab=dn_close_b}
C {lab_pin.sym} 130 1180 0 0 {name=l214 sig_type=std_logic lab=vss}
C {lab_pin.sym} 170 1210 0 0 {name=l215 sig_type=std_logic lab=dn_close_passed}
C {lab_pin.sym} 170 1180 0 0 {name=l216 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 950 0 0 {name=MPTRUEINDNCLOSE l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 370 920 0 0 {name=l217 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 330 950 0 0 {name=l218 sig_type=std_logic lab=dn_close_direct}
C {lab_pin.sym} 370 980 0 0 {name=l219 sig_type=std_logic lab=dn_close_true_in}
C {lab_pin.sym} 370 950 0 0 {name=l220 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 1050 0 0 {name=MNTRUEINDNCLOSE l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 370 1020 0 0 {name=l221 sig_type=std_logic lab=dn_close_true_in}
C {lab_pin.sym} 330 1050 0 0 {name=l222 sig_type=std_logic lab=dn_close_direct}
C {lab_pin.sym} 370 1080 0 0 {name=l223 sig_type=std_logic lab=vss}
C {lab_pin.sym} 370 1050 0 0 {name=l224 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 1180 0 0 {name=MPCOMPINDNCLOSE l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 370 1150 0 0 {name=l225 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 330 1180 0 0 {name=l226 sig_type=std_logic lab=dn_close_passed}
C {lab_pin.sym} 370 1210 0 0 {name=l227 sig_type=std_logic lab=dn_close_comp_in}
C {lab_pin.sym} 370 1180 0 0 {name=l228 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 1280 0 0 {name=MNCOMPINDNCLOSE l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 370 1250 0 0 {name=l229 sig_type=std_logic lab=dn_close_comp_in}
C {lab_pin.sym} 330 1280 0 0 {name=l230 sig_type=std_logic lab=dn_close_passed}
C {lab_pin.sym} 370 1310 0 0 {name=l231 sig_type=std_logic lab=vss}
C {lab_pin.sym} 370 1280 0 0 {name=l232 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 1180 0 0 {name=MPASSISTDNCLOSE l=0.13u w=3.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 570 1150 0 0 {name=l233 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 530 1180 0 0 {name=l234 sig_type=std_logic lab=dn_close_true_in}
C {lab_pin.sym} 570 1210 0 0 {name=l235 sig_type=std_logic lab=dn_close_comp_in}
C {lab_pin.sym} 570 1180 0 0 {name=l236 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 1280 0 0 {name=MNASSISTDNCLOSE l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 570 1250 0 0 {name=l237 sig_type=std_logic lab=dn_close_comp_in}
C {lab_pin.sym} 530 1280 0 0 {name=l238 sig_type=std_logic lab=dn_close_true_in}
C {lab_pin.sym} 570 1310 0 0 {name=l239 sig_type=std_logic lab=vss}
C {lab_pin.sym} 570 1280 0 0 {name=l240 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 950 0 0 {name=MPTRUEDNCLOSE l=0.13u w=16.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 920 0 0 {name=l241 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 730 950 0 0 {name=l242 sig_type=std_logic lab=dn_close_true_in}
C {lab_pin.sym} 770 980 0 0 {name=l243 sig_type=std_logic lab=dn_pmos_close}
C {lab_pin.sym} 770 950 0 0 {name=l244 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 1050 0 0 {name=MNTRUEDNCLOSE l=0.13u w=7.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 1020 0 0 {name=l245 sig_type=std_logic lab=dn_pmos_close}
C {lab_pin.sym} 730 1050 0 0 {name=l246 sig_type=std_logic lab=dn_close_true_in}
C {lab_pin.sym} 770 1080 0 0 {name=l247 sig_type=std_logic lab=vss}
C {lab_pin.sym} 770 1050 0 0 {name=l248 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 1180 0 0 {name=MPCOMPDNCLOSE l=0.13u w=16.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 1150 0 0 {name=l249 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 730 1180 0 0 {name=l250 sig_type=std_logic lab=dn_close_comp_in}
C {lab_pin.sym} 770 1210 0 0 {name=l251 sig_type=std_logic lab=dn_nmos_close}
C {lab_pin.sym} 770 1180 0 0 {name=l252 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 1280 0 0 {name=MNCOMPDNCLOSE l=0.13u w=7.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 1250 0 0 {name=l253 sig_type=std_logic lab=dn_nmos_close}
C {lab_pin.sym} 730 1280 0 0 {name=l254 sig_type=std_logic lab=dn_close_comp_in}
C {lab_pin.sym} 770 1310 0 0 {name=l255 sig_type=std_logic lab=vss}
C {lab_pin.sym} 770 1280 0 0 {name=l256 sig_type=std_logic lab=vss}
T {series switch pairs} 1200 -560 0 0 0.2 0.2 {}
T {widths at weight 1, finger count scaled with weight so every class keeps near 2.5 um fingers, because a single 40 um pmos finger gives about 40% less current in these models} 1200 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -400 0 0 {name=MPUPOPEN l=0.13u w=\{88u*weight\} ng=\{max(1,floor(32*weight+0.5))\} m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 0 {name=l257 sig_type=std_logic lab=up_pmos_mid}
C {lab_pin.sym} 1180 -400 0 0 {name=l258 sig_type=std_logic lab=up_pmos_open}
C {lab_pin.sym} 1220 -370 0 0 {name=l259 sig_type=std_logic lab=padp}
C {lab_pin.sym} 1220 -400 0 0 {name=l260 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -400 0 0 {name=MPUPCLOSE l=0.13u w=\{47u*weight\} ng=\{max(1,floor(18*weight+0.5))\} m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -430 0 0 {name=l261 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 -400 0 0 {name=l262 sig_type=std_logic lab=up_pmos_close}
C {lab_pin.sym} 1420 -370 0 0 {name=l263 sig_type=std_logic lab=up_pmos_mid}
C {lab_pin.sym} 1420 -400 0 0 {name=l264 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -400 0 0 {name=MNUPOPEN l=0.13u w=\{38.5u*weight\} ng=\{max(1,floor(17*weight+0.5))\} m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -430 0 0 {name=l265 sig_type=std_logic lab=padn}
C {lab_pin.sym} 1580 -400 0 0 {name=l266 sig_type=std_logic lab=up_nmos_open}
C {lab_pin.sym} 1620 -370 0 0 {name=l267 sig_type=std_logic lab=up_nmos_mid}
C {lab_pin.sym} 1620 -400 0 0 {name=l268 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -400 0 0 {name=MNUPCLOSE l=0.13u w=\{44u*weight\} ng=\{max(1,floor(21*weight+0.5))\} m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -430 0 0 {name=l269 sig_type=std_logic lab=up_nmos_mid}
C {lab_pin.sym} 1780 -400 0 0 {name=l270 sig_type=std_logic lab=up_nmos_close}
C {lab_pin.sym} 1820 -370 0 0 {name=l271 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 -400 0 0 {name=l272 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -250 0 0 {name=MPDNOPEN l=0.13u w=\{88u*weight\} ng=\{max(1,floor(32*weight+0.5))\} m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -280 0 0 {name=l273 sig_type=std_logic lab=dn_pmos_mid}
C {lab_pin.sym} 1180 -250 0 0 {name=l274 sig_type=std_logic lab=dn_pmos_open}
C {lab_pin.sym} 1220 -220 0 0 {name=l275 sig_type=std_logic lab=padn}
C {lab_pin.sym} 1220 -250 0 0 {name=l276 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -250 0 0 {name=MPDNCLOSE l=0.13u w=\{47u*weight\} ng=\{max(1,floor(18*weight+0.5))\} m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -280 0 0 {name=l277 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 -250 0 0 {name=l278 sig_type=std_logic lab=dn_pmos_close}
C {lab_pin.sym} 1420 -220 0 0 {name=l279 sig_type=std_logic lab=dn_pmos_mid}
C {lab_pin.sym} 1420 -250 0 0 {name=l280 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -250 0 0 {name=MNDNOPEN l=0.13u w=\{38.5u*weight\} ng=\{max(1,floor(17*weight+0.5))\} m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -280 0 0 {name=l281 sig_type=std_logic lab=padp}
C {lab_pin.sym} 1580 -250 0 0 {name=l282 sig_type=std_logic lab=dn_nmos_open}
C {lab_pin.sym} 1620 -220 0 0 {name=l283 sig_type=std_logic lab=dn_nmos_mid}
C {lab_pin.sym} 1620 -250 0 0 {name=l284 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -250 0 0 {name=MNDNCLOSE l=0.13u w=\{44u*weight\} ng=\{max(1,floor(21*weight+0.5))\} m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -280 0 0 {name=l285 sig_type=std_logic lab=dn_nmos_mid}
C {lab_pin.sym} 1780 -250 0 0 {name=l286 sig_type=std_logic lab=dn_nmos_close}
C {lab_pin.sym} 1820 -220 0 0 {name=l287 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 -250 0 0 {name=l288 sig_type=std_logic lab=vss}
T {open devices sit at the pads, so a floating middle node never shares its charge with a pad} 1200 -280 0 0 0.2 0.2 {}
T {inner widths give all four gate nodes the same load} 1200 -220 0 0 0.2 0.2 {}
T {cancelling dummies} 1200 -120 0 0 0.2 0.2 {}
T {each open device releases its channel charge on the falling edge, and its dummy on the other pad releases as much} 1200 -80 0 0 0.2 0.2 {}
T {0.375 and 0.72 of the pmos and nmos widths, set on the residue with the core's own edges at every corner} 1200 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 20 0 0 {name=MPUPCANCEL l=0.13u w=\{33u*weight\} ng=\{max(1,floor(12*weight+0.5))\} m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -10 0 0 {name=l289 sig_type=std_logic lab=padn}
C {lab_pin.sym} 1180 20 0 0 {name=l290 sig_type=std_logic lab=up_pmos_open}
C {lab_pin.sym} 1220 50 0 0 {name=l291 sig_type=std_logic lab=padn}
C {lab_pin.sym} 1220 20 0 0 {name=l292 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 20 0 0 {name=MNUPCANCEL l=0.13u w=\{27.6u*weight\} ng=\{max(1,floor(12*weight+0.5))\} m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -10 0 0 {name=l293 sig_type=std_logic lab=padp}
C {lab_pin.sym} 1380 20 0 0 {name=l294 sig_type=std_logic lab=up_nmos_open}
C {lab_pin.sym} 1420 50 0 0 {name=l295 sig_type=std_logic lab=padp}
C {lab_pin.sym} 1420 20 0 0 {name=l296 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 20 0 0 {name=MPDNCANCEL l=0.13u w=\{33u*weight\} ng=\{max(1,floor(12*weight+0.5))\} m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -10 0 0 {name=l297 sig_type=std_logic lab=padp}
C {lab_pin.sym} 1580 20 0 0 {name=l298 sig_type=std_logic lab=dn_pmos_open}
C {lab_pin.sym} 1620 50 0 0 {name=l299 sig_type=std_logic lab=padp}
C {lab_pin.sym} 1620 20 0 0 {name=l300 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 20 0 0 {name=MNDNCANCEL l=0.13u w=\{27.6u*weight\} ng=\{max(1,floor(12*weight+0.5))\} m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -10 0 0 {name=l301 sig_type=std_logic lab=padn}
C {lab_pin.sym} 1780 20 0 0 {name=l302 sig_type=std_logic lab=dn_nmos_open}
C {lab_pin.sym} 1820 50 0 0 {name=l303 sig_type=std_logic lab=padn}
C {lab_pin.sym} 1820 20 0 0 {name=l304 sig_type=std_logic lab=vss}
T {class balance} 1200 160 0 0 0.2 0.2 {}
T {tops each gate node up to its load at weight 1, widths set for equal driver delay in slices a and c rather than equal charge; the fixed part on the close gates is a quarter of the dummy width added on the open gates, which centres the window gaps over the corners} 1200 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 320 0 0 {name=MPUPOPENLOAD l=0.13u w=\{77.8u*(1.02-weight)\} ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 290 0 0 {name=l305 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 320 0 0 {name=l306 sig_type=std_logic lab=up_pmos_open}
C {lab_pin.sym} 1220 350 0 0 {name=l307 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 320 0 0 {name=l308 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 320 0 0 {name=MPUPCLOSELOAD l=0.13u w=\{48u*(1.02-weight)+2.8u\} ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 290 0 0 {name=l309 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 320 0 0 {name=l310 sig_type=std_logic lab=up_pmos_close}
C {lab_pin.sym} 1420 350 0 0 {name=l311 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 320 0 0 {name=l312 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 320 0 0 {name=MNUPOPENLOAD l=0.13u w=\{53.2u*(1.02-weight)\} ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 290 0 0 {name=l313 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 320 0 0 {name=l314 sig_type=std_logic lab=up_nmos_open}
C {lab_pin.sym} 1620 350 0 0 {name=l315 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 320 0 0 {name=l316 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 320 0 0 {name=MNUPCLOSELOAD l=0.13u w=\{45u*(1.02-weight)+1.2u\} ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 290 0 0 {name=l317 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 320 0 0 {name=l318 sig_type=std_logic lab=up_nmos_close}
C {lab_pin.sym} 1820 350 0 0 {name=l319 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 320 0 0 {name=l320 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 470 0 0 {name=MPDNOPENLOAD l=0.13u w=\{77.8u*(1.02-weight)\} ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 440 0 0 {name=l321 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 470 0 0 {name=l322 sig_type=std_logic lab=dn_pmos_open}
C {lab_pin.sym} 1220 500 0 0 {name=l323 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 470 0 0 {name=l324 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 470 0 0 {name=MPDNCLOSELOAD l=0.13u w=\{48u*(1.02-weight)+2.8u\} ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 440 0 0 {name=l325 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 470 0 0 {name=l326 sig_type=std_logic lab=dn_pmos_close}
C {lab_pin.sym} 1420 500 0 0 {name=l327 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 470 0 0 {name=l328 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 470 0 0 {name=MNDNOPENLOAD l=0.13u w=\{53.2u*(1.02-weight)\} ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 440 0 0 {name=l329 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 470 0 0 {name=l330 sig_type=std_logic lab=dn_nmos_open}
C {lab_pin.sym} 1620 500 0 0 {name=l331 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 470 0 0 {name=l332 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 470 0 0 {name=MNDNCLOSELOAD l=0.13u w=\{45u*(1.02-weight)+1.2u\} ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 440 0 0 {name=l333 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 470 0 0 {name=l334 sig_type=std_logic lab=dn_nmos_close}
C {lab_pin.sym} 1820 500 0 0 {name=l335 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 470 0 0 {name=l336 sig_type=std_logic lab=vss}
