v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=ring}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=ring_clear}
C {opin.sym} -400 -320 0 0 {name=p3 lab=ring_div}
C {opin.sym} -400 -280 0 0 {name=p4 lab=div_state2}
C {opin.sym} -400 -240 0 0 {name=p5 lab=div_state1}
C {opin.sym} -400 -200 0 0 {name=p6 lab=div_state0}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -120 0 0 {name=p8 lab=vss}
T {ripple counter, counts falling edges of ring} -400 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPINb l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=in_m}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ring_clear}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {input near a tap squarer, 1.6 um of gate against 1.45 um} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=MPINa l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l5 sig_type=std_logic lab=clock0}
C {lab_pin.sym} -20 100 0 0 {name=l6 sig_type=std_logic lab=ring}
C {lab_pin.sym} 20 70 0 0 {name=l7 sig_type=std_logic lab=in_m}
C {lab_pin.sym} 20 100 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNINa l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l9 sig_type=std_logic lab=clock0}
C {lab_pin.sym} -20 200 0 0 {name=l10 sig_type=std_logic lab=ring}
C {lab_pin.sym} 20 230 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 200 0 0 {name=MNINb l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 170 0 0 {name=l13 sig_type=std_logic lab=clock0}
C {lab_pin.sym} 130 200 0 0 {name=l14 sig_type=std_logic lab=ring_clear}
C {lab_pin.sym} 170 230 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 170 200 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MPCB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l17 sig_type=std_logic lab=clear_b}
C {lab_pin.sym} 380 0 0 0 {name=l18 sig_type=std_logic lab=ring_clear}
C {lab_pin.sym} 420 -30 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MNCB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=l21 sig_type=std_logic lab=clear_b}
C {lab_pin.sym} 380 100 0 0 {name=l22 sig_type=std_logic lab=ring_clear}
C {lab_pin.sym} 420 130 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 100 0 0 {name=l24 sig_type=std_logic lab=vss}
T {toggle stage 0} 0 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MPK0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l25 sig_type=std_logic lab=clock_b0}
C {lab_pin.sym} -20 400 0 0 {name=l26 sig_type=std_logic lab=clock0}
C {lab_pin.sym} 20 370 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 400 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=MNK0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l29 sig_type=std_logic lab=clock_b0}
C {lab_pin.sym} -20 500 0 0 {name=l30 sig_type=std_logic lab=clock0}
C {lab_pin.sym} 20 530 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 500 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=MNM10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l33 sig_type=std_logic lab=toggle0}
C {lab_pin.sym} 280 400 0 0 {name=l34 sig_type=std_logic lab=clock_b0}
C {lab_pin.sym} 320 430 0 0 {name=l35 sig_type=std_logic lab=master0}
C {lab_pin.sym} 320 400 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 500 0 0 {name=MPM10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 530 0 0 {name=l37 sig_type=std_logic lab=toggle0}
C {lab_pin.sym} 280 500 0 0 {name=l38 sig_type=std_logic lab=clock0}
C {lab_pin.sym} 320 470 0 0 {name=l39 sig_type=std_logic lab=master0}
C {lab_pin.sym} 320 500 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=MPM20a l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 430 0 0 {name=l41 sig_type=std_logic lab=master_b0}
C {lab_pin.sym} 580 400 0 0 {name=l42 sig_type=std_logic lab=master0}
C {lab_pin.sym} 620 370 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 400 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {clear sets the master to 0} 660 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 400 0 0 {name=MPM20b l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 430 0 0 {name=l45 sig_type=std_logic lab=master_b0}
C {lab_pin.sym} 730 400 0 0 {name=l46 sig_type=std_logic lab=clear_b}
C {lab_pin.sym} 770 370 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 770 400 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=MNM20a l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 0 {name=l49 sig_type=std_logic lab=master_b0}
C {lab_pin.sym} 580 500 0 0 {name=l50 sig_type=std_logic lab=master0}
C {lab_pin.sym} 620 530 0 0 {name=l51 sig_type=std_logic lab=m20_m}
C {lab_pin.sym} 620 500 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MNM20b l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l53 sig_type=std_logic lab=m20_m}
C {lab_pin.sym} 580 600 0 0 {name=l54 sig_type=std_logic lab=clear_b}
C {lab_pin.sym} 620 630 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 600 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 400 0 0 {name=MPM30 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 430 0 0 {name=l57 sig_type=std_logic lab=master_f0}
C {lab_pin.sym} 880 400 0 0 {name=l58 sig_type=std_logic lab=master_b0}
C {lab_pin.sym} 920 370 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 400 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {weak keeper} 960 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 500 0 0 {name=MNM30 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 470 0 0 {name=l61 sig_type=std_logic lab=master_f0}
C {lab_pin.sym} 880 500 0 0 {name=l62 sig_type=std_logic lab=master_b0}
C {lab_pin.sym} 920 530 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 500 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MNM40 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l65 sig_type=std_logic lab=master_f0}
C {lab_pin.sym} 1180 400 0 0 {name=l66 sig_type=std_logic lab=clock0}
C {lab_pin.sym} 1220 430 0 0 {name=l67 sig_type=std_logic lab=master0}
C {lab_pin.sym} 1220 400 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 500 0 0 {name=MPM40 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 530 0 0 {name=l69 sig_type=std_logic lab=master_f0}
C {lab_pin.sym} 1180 500 0 0 {name=l70 sig_type=std_logic lab=clock_b0}
C {lab_pin.sym} 1220 470 0 0 {name=l71 sig_type=std_logic lab=master0}
C {lab_pin.sym} 1220 500 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 400 0 0 {name=MNS10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 370 0 0 {name=l73 sig_type=std_logic lab=master_b0}
C {lab_pin.sym} 1480 400 0 0 {name=l74 sig_type=std_logic lab=clock0}
C {lab_pin.sym} 1520 430 0 0 {name=l75 sig_type=std_logic lab=slave0}
C {lab_pin.sym} 1520 400 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 500 0 0 {name=MPS10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 530 0 0 {name=l77 sig_type=std_logic lab=master_b0}
C {lab_pin.sym} 1480 500 0 0 {name=l78 sig_type=std_logic lab=clock_b0}
C {lab_pin.sym} 1520 470 0 0 {name=l79 sig_type=std_logic lab=slave0}
C {lab_pin.sym} 1520 500 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 400 0 0 {name=MPS20b l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 430 0 0 {name=l81 sig_type=std_logic lab=s20_m}
C {lab_pin.sym} 1780 400 0 0 {name=l82 sig_type=std_logic lab=ring_clear}
C {lab_pin.sym} 1820 370 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 400 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {clear forces q low} 1860 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 500 0 0 {name=MPS20a l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 530 0 0 {name=l85 sig_type=std_logic lab=q0}
C {lab_pin.sym} 1780 500 0 0 {name=l86 sig_type=std_logic lab=slave0}
C {lab_pin.sym} 1820 470 0 0 {name=l87 sig_type=std_logic lab=s20_m}
C {lab_pin.sym} 1820 500 0 0 {name=l88 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=MNS20a l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l89 sig_type=std_logic lab=q0}
C {lab_pin.sym} 1780 600 0 0 {name=l90 sig_type=std_logic lab=slave0}
C {lab_pin.sym} 1820 630 0 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 600 0 0 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 600 0 0 {name=MNS20b l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1970 570 0 0 {name=l93 sig_type=std_logic lab=q0}
C {lab_pin.sym} 1930 600 0 0 {name=l94 sig_type=std_logic lab=ring_clear}
C {lab_pin.sym} 1970 630 0 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1970 600 0 0 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 400 0 0 {name=MPS30 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 430 0 0 {name=l97 sig_type=std_logic lab=toggle0}
C {lab_pin.sym} 2180 400 0 0 {name=l98 sig_type=std_logic lab=q0}
C {lab_pin.sym} 2220 370 0 0 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 400 0 0 {name=l100 sig_type=std_logic lab=vdd}
T {feeds d and the next clock} 2260 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 500 0 0 {name=MNS30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 470 0 0 {name=l101 sig_type=std_logic lab=toggle0}
C {lab_pin.sym} 2180 500 0 0 {name=l102 sig_type=std_logic lab=q0}
C {lab_pin.sym} 2220 530 0 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 500 0 0 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 400 0 0 {name=MNS40 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 370 0 0 {name=l105 sig_type=std_logic lab=toggle0}
C {lab_pin.sym} 2480 400 0 0 {name=l106 sig_type=std_logic lab=clock_b0}
C {lab_pin.sym} 2520 430 0 0 {name=l107 sig_type=std_logic lab=slave0}
C {lab_pin.sym} 2520 400 0 0 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 500 0 0 {name=MPS40 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 530 0 0 {name=l109 sig_type=std_logic lab=toggle0}
C {lab_pin.sym} 2480 500 0 0 {name=l110 sig_type=std_logic lab=clock0}
C {lab_pin.sym} 2520 470 0 0 {name=l111 sig_type=std_logic lab=slave0}
C {lab_pin.sym} 2520 500 0 0 {name=l112 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 400 0 0 {name=MPO0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 430 0 0 {name=l113 sig_type=std_logic lab=div_state0}
C {lab_pin.sym} 2780 400 0 0 {name=l114 sig_type=std_logic lab=toggle0}
C {lab_pin.sym} 2820 370 0 0 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2820 400 0 0 {name=l116 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 500 0 0 {name=MNO0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 470 0 0 {name=l117 sig_type=std_logic lab=div_state0}
C {lab_pin.sym} 2780 500 0 0 {name=l118 sig_type=std_logic lab=toggle0}
C {lab_pin.sym} 2820 530 0 0 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 500 0 0 {name=l120 sig_type=std_logic lab=vss}
T {toggle stage 1} 0 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MPK1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l121 sig_type=std_logic lab=clock_b1}
C {lab_pin.sym} -20 900 0 0 {name=l122 sig_type=std_logic lab=toggle0}
C {lab_pin.sym} 20 870 0 0 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 900 0 0 {name=l124 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MNK1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l125 sig_type=std_logic lab=clock_b1}
C {lab_pin.sym} -20 1000 0 0 {name=l126 sig_type=std_logic lab=toggle0}
C {lab_pin.sym} 20 1030 0 0 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1000 0 0 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 900 0 0 {name=MNM11 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 870 0 0 {name=l129 sig_type=std_logic lab=toggle1}
C {lab_pin.sym} 280 900 0 0 {name=l130 sig_type=std_logic lab=clock_b1}
C {lab_pin.sym} 320 930 0 0 {name=l131 sig_type=std_logic lab=master1}
C {lab_pin.sym} 320 900 0 0 {name=l132 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1000 0 0 {name=MPM11 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1030 0 0 {name=l133 sig_type=std_logic lab=toggle1}
C {lab_pin.sym} 280 1000 0 0 {name=l134 sig_type=std_logic lab=toggle0}
C {lab_pin.sym} 320 970 0 0 {name=l135 sig_type=std_logic lab=master1}
C {lab_pin.sym} 320 1000 0 0 {name=l136 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 900 0 0 {name=MPM21a l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 930 0 0 {name=l137 sig_type=std_logic lab=master_b1}
C {lab_pin.sym} 580 900 0 0 {name=l138 sig_type=std_logic lab=master1}
C {lab_pin.sym} 620 870 0 0 {name=l139 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 900 0 0 {name=l140 sig_type=std_logic lab=vdd}
T {clear sets the master to 0} 660 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 900 0 0 {name=MPM21b l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 930 0 0 {name=l141 sig_type=std_logic lab=master_b1}
C {lab_pin.sym} 730 900 0 0 {name=l142 sig_type=std_logic lab=clear_b}
C {lab_pin.sym} 770 870 0 0 {name=l143 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 770 900 0 0 {name=l144 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=MNM21a l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 0 {name=l145 sig_type=std_logic lab=master_b1}
C {lab_pin.sym} 580 1000 0 0 {name=l146 sig_type=std_logic lab=master1}
C {lab_pin.sym} 620 1030 0 0 {name=l147 sig_type=std_logic lab=m21_m}
C {lab_pin.sym} 620 1000 0 0 {name=l148 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1100 0 0 {name=MNM21b l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1070 0 0 {name=l149 sig_type=std_logic lab=m21_m}
C {lab_pin.sym} 580 1100 0 0 {name=l150 sig_type=std_logic lab=clear_b}
C {lab_pin.sym} 620 1130 0 0 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1100 0 0 {name=l152 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 900 0 0 {name=MPM31 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 930 0 0 {name=l153 sig_type=std_logic lab=master_f1}
C {lab_pin.sym} 880 900 0 0 {name=l154 sig_type=std_logic lab=master_b1}
C {lab_pin.sym} 920 870 0 0 {name=l155 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 900 0 0 {name=l156 sig_type=std_logic lab=vdd}
T {weak keeper} 960 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1000 0 0 {name=MNM31 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 970 0 0 {name=l157 sig_type=std_logic lab=master_f1}
C {lab_pin.sym} 880 1000 0 0 {name=l158 sig_type=std_logic lab=master_b1}
C {lab_pin.sym} 920 1030 0 0 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 1000 0 0 {name=l160 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=MNM41 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 0 {name=l161 sig_type=std_logic lab=master_f1}
C {lab_pin.sym} 1180 900 0 0 {name=l162 sig_type=std_logic lab=toggle0}
C {lab_pin.sym} 1220 930 0 0 {name=l163 sig_type=std_logic lab=master1}
C {lab_pin.sym} 1220 900 0 0 {name=l164 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=MPM41 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1030 0 0 {name=l165 sig_type=std_logic lab=master_f1}
C {lab_pin.sym} 1180 1000 0 0 {name=l166 sig_type=std_logic lab=clock_b1}
C {lab_pin.sym} 1220 970 0 0 {name=l167 sig_type=std_logic lab=master1}
C {lab_pin.sym} 1220 1000 0 0 {name=l168 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 900 0 0 {name=MNS11 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 870 0 0 {name=l169 sig_type=std_logic lab=master_b1}
C {lab_pin.sym} 1480 900 0 0 {name=l170 sig_type=std_logic lab=toggle0}
C {lab_pin.sym} 1520 930 0 0 {name=l171 sig_type=std_logic lab=slave1}
C {lab_pin.sym} 1520 900 0 0 {name=l172 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1000 0 0 {name=MPS11 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1030 0 0 {name=l173 sig_type=std_logic lab=master_b1}
C {lab_pin.sym} 1480 1000 0 0 {name=l174 sig_type=std_logic lab=clock_b1}
C {lab_pin.sym} 1520 970 0 0 {name=l175 sig_type=std_logic lab=slave1}
C {lab_pin.sym} 1520 1000 0 0 {name=l176 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 900 0 0 {name=MPS21b l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 930 0 0 {name=l177 sig_type=std_logic lab=s21_m}
C {lab_pin.sym} 1780 900 0 0 {name=l178 sig_type=std_logic lab=ring_clear}
C {lab_pin.sym} 1820 870 0 0 {name=l179 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 900 0 0 {name=l180 sig_type=std_logic lab=vdd}
T {clear forces q low} 1860 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1000 0 0 {name=MPS21a l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1030 0 0 {name=l181 sig_type=std_logic lab=q1}
C {lab_pin.sym} 1780 1000 0 0 {name=l182 sig_type=std_logic lab=slave1}
C {lab_pin.sym} 1820 970 0 0 {name=l183 sig_type=std_logic lab=s21_m}
C {lab_pin.sym} 1820 1000 0 0 {name=l184 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1100 0 0 {name=MNS21a l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1070 0 0 {name=l185 sig_type=std_logic lab=q1}
C {lab_pin.sym} 1780 1100 0 0 {name=l186 sig_type=std_logic lab=slave1}
C {lab_pin.sym} 1820 1130 0 0 {name=l187 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 1100 0 0 {name=l188 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 1100 0 0 {name=MNS21b l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1970 1070 0 0 {name=l189 sig_type=std_logic lab=q1}
C {lab_pin.sym} 1930 1100 0 0 {name=l190 sig_type=std_logic lab=ring_clear}
C {lab_pin.sym} 1970 1130 0 0 {name=l191 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1970 1100 0 0 {name=l192 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 900 0 0 {name=MPS31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 930 0 0 {name=l193 sig_type=std_logic lab=toggle1}
C {lab_pin.sym} 2180 900 0 0 {name=l194 sig_type=std_logic lab=q1}
C {lab_pin.sym} 2220 870 0 0 {name=l195 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 900 0 0 {name=l196 sig_type=std_logic lab=vdd}
T {feeds d and the next clock} 2260 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1000 0 0 {name=MNS31 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 970 0 0 {name=l197 sig_type=std_logic lab=toggle1}
C {lab_pin.sym} 2180 1000 0 0 {name=l198 sig_type=std_logic lab=q1}
C {lab_pin.sym} 2220 1030 0 0 {name=l199 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 1000 0 0 {name=l200 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 900 0 0 {name=MNS41 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 870 0 0 {name=l201 sig_type=std_logic lab=toggle1}
C {lab_pin.sym} 2480 900 0 0 {name=l202 sig_type=std_logic lab=clock_b1}
C {lab_pin.sym} 2520 930 0 0 {name=l203 sig_type=std_logic lab=slave1}
C {lab_pin.sym} 2520 900 0 0 {name=l204 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 1000 0 0 {name=MPS41 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 1030 0 0 {name=l205 sig_type=std_logic lab=toggle1}
C {lab_pin.sym} 2480 1000 0 0 {name=l206 sig_type=std_logic lab=toggle0}
C {lab_pin.sym} 2520 970 0 0 {name=l207 sig_type=std_logic lab=slave1}
C {lab_pin.sym} 2520 1000 0 0 {name=l208 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 900 0 0 {name=MPO1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 930 0 0 {name=l209 sig_type=std_logic lab=div_state1}
C {lab_pin.sym} 2780 900 0 0 {name=l210 sig_type=std_logic lab=toggle1}
C {lab_pin.sym} 2820 870 0 0 {name=l211 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2820 900 0 0 {name=l212 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1000 0 0 {name=MNO1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 970 0 0 {name=l213 sig_type=std_logic lab=div_state1}
C {lab_pin.sym} 2780 1000 0 0 {name=l214 sig_type=std_logic lab=toggle1}
C {lab_pin.sym} 2820 1030 0 0 {name=l215 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 1000 0 0 {name=l216 sig_type=std_logic lab=vss}
T {toggle stage 2} 0 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MPK2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1430 0 0 {name=l217 sig_type=std_logic lab=clock_b2}
C {lab_pin.sym} -20 1400 0 0 {name=l218 sig_type=std_logic lab=toggle1}
C {lab_pin.sym} 20 1370 0 0 {name=l219 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1400 0 0 {name=l220 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=MNK2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l221 sig_type=std_logic lab=clock_b2}
C {lab_pin.sym} -20 1500 0 0 {name=l222 sig_type=std_logic lab=toggle1}
C {lab_pin.sym} 20 1530 0 0 {name=l223 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1500 0 0 {name=l224 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1400 0 0 {name=MNM12 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1370 0 0 {name=l225 sig_type=std_logic lab=toggle2}
C {lab_pin.sym} 280 1400 0 0 {name=l226 sig_type=std_logic lab=clock_b2}
C {lab_pin.sym} 320 1430 0 0 {name=l227 sig_type=std_logic lab=master2}
C {lab_pin.sym} 320 1400 0 0 {name=l228 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1500 0 0 {name=MPM12 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1530 0 0 {name=l229 sig_type=std_logic lab=toggle2}
C {lab_pin.sym} 280 1500 0 0 {name=l230 sig_type=std_logic lab=toggle1}
C {lab_pin.sym} 320 1470 0 0 {name=l231 sig_type=std_logic lab=master2}
C {lab_pin.sym} 320 1500 0 0 {name=l232 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1400 0 0 {name=MPM22a l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1430 0 0 {name=l233 sig_type=std_logic lab=master_b2}
C {lab_pin.sym} 580 1400 0 0 {name=l234 sig_type=std_logic lab=master2}
C {lab_pin.sym} 620 1370 0 0 {name=l235 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 1400 0 0 {name=l236 sig_type=std_logic lab=vdd}
T {clear sets the master to 0} 660 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 1400 0 0 {name=MPM22b l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 1430 0 0 {name=l237 sig_type=std_logic lab=master_b2}
C {lab_pin.sym} 730 1400 0 0 {name=l238 sig_type=std_logic lab=clear_b}
C {lab_pin.sym} 770 1370 0 0 {name=l239 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 770 1400 0 0 {name=l240 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1500 0 0 {name=MNM22a l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1470 0 0 {name=l241 sig_type=std_logic lab=master_b2}
C {lab_pin.sym} 580 1500 0 0 {name=l242 sig_type=std_logic lab=master2}
C {lab_pin.sym} 620 1530 0 0 {name=l243 sig_type=std_logic lab=m22_m}
C {lab_pin.sym} 620 1500 0 0 {name=l244 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1600 0 0 {name=MNM22b l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1570 0 0 {name=l245 sig_type=std_logic lab=m22_m}
C {lab_pin.sym} 580 1600 0 0 {name=l246 sig_type=std_logic lab=clear_b}
C {lab_pin.sym} 620 1630 0 0 {name=l247 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1600 0 0 {name=l248 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1400 0 0 {name=MPM32 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1430 0 0 {name=l249 sig_type=std_logic lab=master_f2}
C {lab_pin.sym} 880 1400 0 0 {name=l250 sig_type=std_logic lab=master_b2}
C {lab_pin.sym} 920 1370 0 0 {name=l251 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 1400 0 0 {name=l252 sig_type=std_logic lab=vdd}
T {weak keeper} 960 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1500 0 0 {name=MNM32 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1470 0 0 {name=l253 sig_type=std_logic lab=master_f2}
C {lab_pin.sym} 880 1500 0 0 {name=l254 sig_type=std_logic lab=master_b2}
C {lab_pin.sym} 920 1530 0 0 {name=l255 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 1500 0 0 {name=l256 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1400 0 0 {name=MNM42 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 0 {name=l257 sig_type=std_logic lab=master_f2}
C {lab_pin.sym} 1180 1400 0 0 {name=l258 sig_type=std_logic lab=toggle1}
C {lab_pin.sym} 1220 1430 0 0 {name=l259 sig_type=std_logic lab=master2}
C {lab_pin.sym} 1220 1400 0 0 {name=l260 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1500 0 0 {name=MPM42 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1530 0 0 {name=l261 sig_type=std_logic lab=master_f2}
C {lab_pin.sym} 1180 1500 0 0 {name=l262 sig_type=std_logic lab=clock_b2}
C {lab_pin.sym} 1220 1470 0 0 {name=l263 sig_type=std_logic lab=master2}
C {lab_pin.sym} 1220 1500 0 0 {name=l264 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1400 0 0 {name=MNS12 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1370 0 0 {name=l265 sig_type=std_logic lab=master_b2}
C {lab_pin.sym} 1480 1400 0 0 {name=l266 sig_type=std_logic lab=toggle1}
C {lab_pin.sym} 1520 1430 0 0 {name=l267 sig_type=std_logic lab=slave2}
C {lab_pin.sym} 1520 1400 0 0 {name=l268 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1500 0 0 {name=MPS12 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1530 0 0 {name=l269 sig_type=std_logic lab=master_b2}
C {lab_pin.sym} 1480 1500 0 0 {name=l270 sig_type=std_logic lab=clock_b2}
C {lab_pin.sym} 1520 1470 0 0 {name=l271 sig_type=std_logic lab=slave2}
C {lab_pin.sym} 1520 1500 0 0 {name=l272 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1400 0 0 {name=MPS22b l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1430 0 0 {name=l273 sig_type=std_logic lab=s22_m}
C {lab_pin.sym} 1780 1400 0 0 {name=l274 sig_type=std_logic lab=ring_clear}
C {lab_pin.sym} 1820 1370 0 0 {name=l275 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 1400 0 0 {name=l276 sig_type=std_logic lab=vdd}
T {clear forces q low} 1860 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1500 0 0 {name=MPS22a l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1530 0 0 {name=l277 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1780 1500 0 0 {name=l278 sig_type=std_logic lab=slave2}
C {lab_pin.sym} 1820 1470 0 0 {name=l279 sig_type=std_logic lab=s22_m}
C {lab_pin.sym} 1820 1500 0 0 {name=l280 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1600 0 0 {name=MNS22a l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1570 0 0 {name=l281 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1780 1600 0 0 {name=l282 sig_type=std_logic lab=slave2}
C {lab_pin.sym} 1820 1630 0 0 {name=l283 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 1600 0 0 {name=l284 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 1600 0 0 {name=MNS22b l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1970 1570 0 0 {name=l285 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1930 1600 0 0 {name=l286 sig_type=std_logic lab=ring_clear}
C {lab_pin.sym} 1970 1630 0 0 {name=l287 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1970 1600 0 0 {name=l288 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1400 0 0 {name=MPS32 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 1430 0 0 {name=l289 sig_type=std_logic lab=toggle2}
C {lab_pin.sym} 2180 1400 0 0 {name=l290 sig_type=std_logic lab=q2}
C {lab_pin.sym} 2220 1370 0 0 {name=l291 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 1400 0 0 {name=l292 sig_type=std_logic lab=vdd}
T {feeds d and the next clock} 2260 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1500 0 0 {name=MNS32 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1470 0 0 {name=l293 sig_type=std_logic lab=toggle2}
C {lab_pin.sym} 2180 1500 0 0 {name=l294 sig_type=std_logic lab=q2}
C {lab_pin.sym} 2220 1530 0 0 {name=l295 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 1500 0 0 {name=l296 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 1400 0 0 {name=MNS42 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 1370 0 0 {name=l297 sig_type=std_logic lab=toggle2}
C {lab_pin.sym} 2480 1400 0 0 {name=l298 sig_type=std_logic lab=clock_b2}
C {lab_pin.sym} 2520 1430 0 0 {name=l299 sig_type=std_logic lab=slave2}
C {lab_pin.sym} 2520 1400 0 0 {name=l300 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 1500 0 0 {name=MPS42 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 1530 0 0 {name=l301 sig_type=std_logic lab=toggle2}
C {lab_pin.sym} 2480 1500 0 0 {name=l302 sig_type=std_logic lab=toggle1}
C {lab_pin.sym} 2520 1470 0 0 {name=l303 sig_type=std_logic lab=slave2}
C {lab_pin.sym} 2520 1500 0 0 {name=l304 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1400 0 0 {name=MPO2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1430 0 0 {name=l305 sig_type=std_logic lab=div_state2}
C {lab_pin.sym} 2780 1400 0 0 {name=l306 sig_type=std_logic lab=toggle2}
C {lab_pin.sym} 2820 1370 0 0 {name=l307 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2820 1400 0 0 {name=l308 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1500 0 0 {name=MNO2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1470 0 0 {name=l309 sig_type=std_logic lab=div_state2}
C {lab_pin.sym} 2780 1500 0 0 {name=l310 sig_type=std_logic lab=toggle2}
C {lab_pin.sym} 2820 1530 0 0 {name=l311 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 1500 0 0 {name=l312 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1900 0 0 {name=MPOD l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1930 0 0 {name=l313 sig_type=std_logic lab=ring_div}
C {lab_pin.sym} 2780 1900 0 0 {name=l314 sig_type=std_logic lab=toggle2}
C {lab_pin.sym} 2820 1870 0 0 {name=l315 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2820 1900 0 0 {name=l316 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 2000 0 0 {name=MNOD l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1970 0 0 {name=l317 sig_type=std_logic lab=ring_div}
C {lab_pin.sym} 2780 2000 0 0 {name=l318 sig_type=std_logic lab=toggle2}
C {lab_pin.sym} 2820 2030 0 0 {name=l319 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 2000 0 0 {name=l320 sig_type=std_logic lab=vss}
