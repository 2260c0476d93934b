v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=tx_clk}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=tx_en}
C {opin.sym} -400 -320 0 0 {name=p3 lab=a0}
C {opin.sym} -400 -280 0 0 {name=p4 lab=b0}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vss}
T {tx_en latch, open while tx_clk is low} -400 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPCK l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=tx_clk}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MNCK l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l5 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} -20 100 0 0 {name=l6 sig_type=std_logic lab=tx_clk}
C {lab_pin.sym} 20 130 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MNL1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l9 sig_type=std_logic lab=tx_en}
C {lab_pin.sym} 280 0 0 0 {name=l10 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 320 30 0 0 {name=l11 sig_type=std_logic lab=en_x}
C {lab_pin.sym} 320 0 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 100 0 0 {name=MPL1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 130 0 0 {name=l13 sig_type=std_logic lab=tx_en}
C {lab_pin.sym} 280 100 0 0 {name=l14 sig_type=std_logic lab=tx_clk}
C {lab_pin.sym} 320 70 0 0 {name=l15 sig_type=std_logic lab=en_x}
C {lab_pin.sym} 320 100 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPL2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l17 sig_type=std_logic lab=en_xb}
C {lab_pin.sym} 580 0 0 0 {name=l18 sig_type=std_logic lab=en_x}
C {lab_pin.sym} 620 -30 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MNL2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l21 sig_type=std_logic lab=en_xb}
C {lab_pin.sym} 580 100 0 0 {name=l22 sig_type=std_logic lab=en_x}
C {lab_pin.sym} 620 130 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 100 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MPL3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 0 {name=l25 sig_type=std_logic lab=en_xf}
C {lab_pin.sym} 880 0 0 0 {name=l26 sig_type=std_logic lab=en_xb}
C {lab_pin.sym} 920 -30 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 0 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {weak keeper} 960 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=MNL3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 0 {name=l29 sig_type=std_logic lab=en_xf}
C {lab_pin.sym} 880 100 0 0 {name=l30 sig_type=std_logic lab=en_xb}
C {lab_pin.sym} 920 130 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 100 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNL4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l33 sig_type=std_logic lab=en_xf}
C {lab_pin.sym} 1180 0 0 0 {name=l34 sig_type=std_logic lab=tx_clk}
C {lab_pin.sym} 1220 30 0 0 {name=l35 sig_type=std_logic lab=en_x}
C {lab_pin.sym} 1220 0 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 100 0 0 {name=MPL4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 130 0 0 {name=l37 sig_type=std_logic lab=en_xf}
C {lab_pin.sym} 1180 100 0 0 {name=l38 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 1220 70 0 0 {name=l39 sig_type=std_logic lab=en_x}
C {lab_pin.sym} 1220 100 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MPL5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 0 {name=l41 sig_type=std_logic lab=en_latched}
C {lab_pin.sym} 1480 0 0 0 {name=l42 sig_type=std_logic lab=en_xb}
C {lab_pin.sym} 1520 -30 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 0 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 100 0 0 {name=MNL5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 70 0 0 {name=l45 sig_type=std_logic lab=en_latched}
C {lab_pin.sym} 1480 100 0 0 {name=l46 sig_type=std_logic lab=en_xb}
C {lab_pin.sym} 1520 130 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 100 0 0 {name=l48 sig_type=std_logic lab=vss}
T {gate} 0 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MPGa l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l49 sig_type=std_logic lab=gated_b}
C {lab_pin.sym} -20 400 0 0 {name=l50 sig_type=std_logic lab=tx_clk}
C {lab_pin.sym} 20 370 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 400 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 400 0 0 {name=MPGb l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 430 0 0 {name=l53 sig_type=std_logic lab=gated_b}
C {lab_pin.sym} 130 400 0 0 {name=l54 sig_type=std_logic lab=en_latched}
C {lab_pin.sym} 170 370 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 170 400 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=MNGa l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l57 sig_type=std_logic lab=gated_b}
C {lab_pin.sym} -20 500 0 0 {name=l58 sig_type=std_logic lab=tx_clk}
C {lab_pin.sym} 20 530 0 0 {name=l59 sig_type=std_logic lab=g_m}
C {lab_pin.sym} 20 500 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNGb l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l61 sig_type=std_logic lab=g_m}
C {lab_pin.sym} -20 600 0 0 {name=l62 sig_type=std_logic lab=en_latched}
C {lab_pin.sym} 20 630 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l64 sig_type=std_logic lab=vss}
T {matched launch, a split inverter and three stages of twin inverters} 600 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=MPSP l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 400 0 0 {name=l66 sig_type=std_logic lab=gated_b}
C {lab_pin.sym} 620 430 0 0 {name=l67 sig_type=std_logic lab=launch_b0}
C {lab_pin.sym} 620 400 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=MNSP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 0 {name=l69 sig_type=std_logic lab=launch_b0}
C {lab_pin.sym} 580 500 0 0 {name=l70 sig_type=std_logic lab=gated_b}
C {lab_pin.sym} 620 530 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 500 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 400 0 0 {name=MPA1 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 400 0 0 {name=l74 sig_type=std_logic lab=gated_b}
C {lab_pin.sym} 920 430 0 0 {name=l75 sig_type=std_logic lab=launch_a1}
C {lab_pin.sym} 920 400 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 500 0 0 {name=MNA1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 470 0 0 {name=l77 sig_type=std_logic lab=launch_a1}
C {lab_pin.sym} 880 500 0 0 {name=l78 sig_type=std_logic lab=gated_b}
C {lab_pin.sym} 920 530 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 500 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=MPB1 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 400 0 0 {name=l82 sig_type=std_logic lab=launch_b0}
C {lab_pin.sym} 1220 430 0 0 {name=l83 sig_type=std_logic lab=launch_b1}
C {lab_pin.sym} 1220 400 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=MNB1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 0 {name=l85 sig_type=std_logic lab=launch_b1}
C {lab_pin.sym} 1180 500 0 0 {name=l86 sig_type=std_logic lab=launch_b0}
C {lab_pin.sym} 1220 530 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 500 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 700 0 0 {name=MPXA1 l=0.13u w=1.05u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 670 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 700 0 0 {name=l90 sig_type=std_logic lab=launch_a1}
C {lab_pin.sym} 920 730 0 0 {name=l91 sig_type=std_logic lab=launch_b1}
C {lab_pin.sym} 920 700 0 0 {name=l92 sig_type=std_logic lab=vdd}
T {cross-coupled pairs pull the two paths into step} 960 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 800 0 0 {name=MNXA1 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 770 0 0 {name=l93 sig_type=std_logic lab=launch_b1}
C {lab_pin.sym} 880 800 0 0 {name=l94 sig_type=std_logic lab=launch_a1}
C {lab_pin.sym} 920 830 0 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 800 0 0 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 700 0 0 {name=MPXB1 l=0.13u w=1.05u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 670 0 0 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 700 0 0 {name=l98 sig_type=std_logic lab=launch_b1}
C {lab_pin.sym} 1220 730 0 0 {name=l99 sig_type=std_logic lab=launch_a1}
C {lab_pin.sym} 1220 700 0 0 {name=l100 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=MNXB1 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l101 sig_type=std_logic lab=launch_a1}
C {lab_pin.sym} 1180 800 0 0 {name=l102 sig_type=std_logic lab=launch_b1}
C {lab_pin.sym} 1220 830 0 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 800 0 0 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 400 0 0 {name=MPA2 l=0.13u w=2.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 0 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 400 0 0 {name=l106 sig_type=std_logic lab=launch_a1}
C {lab_pin.sym} 1620 430 0 0 {name=l107 sig_type=std_logic lab=launch_a2}
C {lab_pin.sym} 1620 400 0 0 {name=l108 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 500 0 0 {name=MNA2 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 470 0 0 {name=l109 sig_type=std_logic lab=launch_a2}
C {lab_pin.sym} 1580 500 0 0 {name=l110 sig_type=std_logic lab=launch_a1}
C {lab_pin.sym} 1620 530 0 0 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 500 0 0 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 400 0 0 {name=MPB2 l=0.13u w=2.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 370 0 0 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1880 400 0 0 {name=l114 sig_type=std_logic lab=launch_b1}
C {lab_pin.sym} 1920 430 0 0 {name=l115 sig_type=std_logic lab=launch_b2}
C {lab_pin.sym} 1920 400 0 0 {name=l116 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 500 0 0 {name=MNB2 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 470 0 0 {name=l117 sig_type=std_logic lab=launch_b2}
C {lab_pin.sym} 1880 500 0 0 {name=l118 sig_type=std_logic lab=launch_b1}
C {lab_pin.sym} 1920 530 0 0 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 500 0 0 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 700 0 0 {name=MPXA2 l=0.13u w=1.05u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 670 0 0 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 700 0 0 {name=l122 sig_type=std_logic lab=launch_a2}
C {lab_pin.sym} 1620 730 0 0 {name=l123 sig_type=std_logic lab=launch_b2}
C {lab_pin.sym} 1620 700 0 0 {name=l124 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 800 0 0 {name=MNXA2 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 770 0 0 {name=l125 sig_type=std_logic lab=launch_b2}
C {lab_pin.sym} 1580 800 0 0 {name=l126 sig_type=std_logic lab=launch_a2}
C {lab_pin.sym} 1620 830 0 0 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 800 0 0 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 700 0 0 {name=MPXB2 l=0.13u w=1.05u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 670 0 0 {name=l129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1880 700 0 0 {name=l130 sig_type=std_logic lab=launch_b2}
C {lab_pin.sym} 1920 730 0 0 {name=l131 sig_type=std_logic lab=launch_a2}
C {lab_pin.sym} 1920 700 0 0 {name=l132 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 800 0 0 {name=MNXB2 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 770 0 0 {name=l133 sig_type=std_logic lab=launch_a2}
C {lab_pin.sym} 1880 800 0 0 {name=l134 sig_type=std_logic lab=launch_b2}
C {lab_pin.sym} 1920 830 0 0 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 800 0 0 {name=l136 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 400 0 0 {name=MPA3 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 370 0 0 {name=l137 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 400 0 0 {name=l138 sig_type=std_logic lab=launch_a2}
C {lab_pin.sym} 2320 430 0 0 {name=l139 sig_type=std_logic lab=a0}
C {lab_pin.sym} 2320 400 0 0 {name=l140 sig_type=std_logic lab=vdd}
T {p to n set so that a0 rising meets b0 falling at mid supply, within 1.2 ps at every corner} 2360 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 500 0 0 {name=MNA3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 470 0 0 {name=l141 sig_type=std_logic lab=a0}
C {lab_pin.sym} 2280 500 0 0 {name=l142 sig_type=std_logic lab=launch_a2}
C {lab_pin.sym} 2320 530 0 0 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 500 0 0 {name=l144 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 400 0 0 {name=MPB3 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 370 0 0 {name=l145 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2580 400 0 0 {name=l146 sig_type=std_logic lab=launch_b2}
C {lab_pin.sym} 2620 430 0 0 {name=l147 sig_type=std_logic lab=b0}
C {lab_pin.sym} 2620 400 0 0 {name=l148 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 500 0 0 {name=MNB3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 470 0 0 {name=l149 sig_type=std_logic lab=b0}
C {lab_pin.sym} 2580 500 0 0 {name=l150 sig_type=std_logic lab=launch_b2}
C {lab_pin.sym} 2620 530 0 0 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 500 0 0 {name=l152 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 700 0 0 {name=MPXA3 l=0.13u w=1.35u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 670 0 0 {name=l153 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 700 0 0 {name=l154 sig_type=std_logic lab=a0}
C {lab_pin.sym} 2320 730 0 0 {name=l155 sig_type=std_logic lab=b0}
C {lab_pin.sym} 2320 700 0 0 {name=l156 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 800 0 0 {name=MNXA3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 770 0 0 {name=l157 sig_type=std_logic lab=b0}
C {lab_pin.sym} 2280 800 0 0 {name=l158 sig_type=std_logic lab=a0}
C {lab_pin.sym} 2320 830 0 0 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 800 0 0 {name=l160 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 700 0 0 {name=MPXB3 l=0.13u w=1.35u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 670 0 0 {name=l161 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2580 700 0 0 {name=l162 sig_type=std_logic lab=b0}
C {lab_pin.sym} 2620 730 0 0 {name=l163 sig_type=std_logic lab=a0}
C {lab_pin.sym} 2620 700 0 0 {name=l164 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 800 0 0 {name=MNXB3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 770 0 0 {name=l165 sig_type=std_logic lab=a0}
C {lab_pin.sym} 2580 800 0 0 {name=l166 sig_type=std_logic lab=b0}
C {lab_pin.sym} 2620 830 0 0 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 800 0 0 {name=l168 sig_type=std_logic lab=vss}
