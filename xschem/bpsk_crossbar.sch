v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=edge_a0}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=edge_a1}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=edge_a2}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=edge_a3}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=edge_a4}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=edge_a5}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=edge_a6}
C {ipin.sym} -400 -120 0 0 {name=p8 lab=edge_b0}
C {ipin.sym} -400 -80 0 0 {name=p9 lab=edge_b1}
C {ipin.sym} -400 -40 0 0 {name=p10 lab=edge_b2}
C {ipin.sym} -400 0 0 0 {name=p11 lab=edge_b3}
C {ipin.sym} -400 40 0 0 {name=p12 lab=edge_b4}
C {ipin.sym} -400 80 0 0 {name=p13 lab=edge_b5}
C {ipin.sym} -400 120 0 0 {name=p14 lab=edge_b6}
C {ipin.sym} -400 160 0 0 {name=p15 lab=tx_data}
C {ipin.sym} -400 200 0 0 {name=p16 lab=tx_clk}
C {opin.sym} -400 240 0 0 {name=p17 lab=up_a_n1}
C {opin.sym} -400 280 0 0 {name=p18 lab=up_a_n2}
C {opin.sym} -400 320 0 0 {name=p19 lab=up_a_p1}
C {opin.sym} -400 360 0 0 {name=p20 lab=up_a_p2}
C {opin.sym} -400 400 0 0 {name=p21 lab=dn_a_n1}
C {opin.sym} -400 440 0 0 {name=p22 lab=dn_a_n2}
C {opin.sym} -400 480 0 0 {name=p23 lab=dn_a_p1}
C {opin.sym} -400 520 0 0 {name=p24 lab=dn_a_p2}
C {opin.sym} -400 560 0 0 {name=p25 lab=up_b_n1}
C {opin.sym} -400 600 0 0 {name=p26 lab=up_b_n2}
C {opin.sym} -400 640 0 0 {name=p27 lab=up_b_p1}
C {opin.sym} -400 680 0 0 {name=p28 lab=up_b_p2}
C {opin.sym} -400 720 0 0 {name=p29 lab=dn_b_n1}
C {opin.sym} -400 760 0 0 {name=p30 lab=dn_b_n2}
C {opin.sym} -400 800 0 0 {name=p31 lab=dn_b_p1}
C {opin.sym} -400 840 0 0 {name=p32 lab=dn_b_p2}
C {opin.sym} -400 880 0 0 {name=p33 lab=up_c_n1}
C {opin.sym} -400 920 0 0 {name=p34 lab=up_c_n2}
C {opin.sym} -400 960 0 0 {name=p35 lab=up_c_p1}
C {opin.sym} -400 1000 0 0 {name=p36 lab=up_c_p2}
C {opin.sym} -400 1040 0 0 {name=p37 lab=dn_c_n1}
C {opin.sym} -400 1080 0 0 {name=p38 lab=dn_c_n2}
C {opin.sym} -400 1120 0 0 {name=p39 lab=dn_c_p1}
C {opin.sym} -400 1160 0 0 {name=p40 lab=dn_c_p2}
C {iopin.sym} -400 1200 0 0 {name=p41 lab=vdd}
C {iopin.sym} -400 1240 0 0 {name=p42 lab=vss}
T {tx_data latch, open while tx_clk is low} 0 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MPCK l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -270 0 0 {name=l1 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} -20 -300 0 0 {name=l2 sig_type=std_logic lab=tx_clk}
C {lab_pin.sym} 20 -330 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -300 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MNCK l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l5 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} -20 -200 0 0 {name=l6 sig_type=std_logic lab=tx_clk}
C {lab_pin.sym} 20 -170 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -200 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=MPDI l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -270 0 0 {name=l9 sig_type=std_logic lab=data_b}
C {lab_pin.sym} 280 -300 0 0 {name=l10 sig_type=std_logic lab=tx_data}
C {lab_pin.sym} 320 -330 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -300 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -200 0 0 {name=MNDI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 0 {name=l13 sig_type=std_logic lab=data_b}
C {lab_pin.sym} 280 -200 0 0 {name=l14 sig_type=std_logic lab=tx_data}
C {lab_pin.sym} 320 -170 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 -200 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -300 0 0 {name=MNLP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 0 {name=l17 sig_type=std_logic lab=data_b}
C {lab_pin.sym} 580 -300 0 0 {name=l18 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 620 -270 0 0 {name=l19 sig_type=std_logic lab=hold}
C {lab_pin.sym} 620 -300 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=MPLP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -170 0 0 {name=l21 sig_type=std_logic lab=data_b}
C {lab_pin.sym} 580 -200 0 0 {name=l22 sig_type=std_logic lab=tx_clk}
C {lab_pin.sym} 620 -230 0 0 {name=l23 sig_type=std_logic lab=hold}
C {lab_pin.sym} 620 -200 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -300 0 0 {name=MPLF l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -270 0 0 {name=l25 sig_type=std_logic lab=data_q}
C {lab_pin.sym} 880 -300 0 0 {name=l26 sig_type=std_logic lab=hold}
C {lab_pin.sym} 920 -330 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -300 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -200 0 0 {name=MNLF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -230 0 0 {name=l29 sig_type=std_logic lab=data_q}
C {lab_pin.sym} 880 -200 0 0 {name=l30 sig_type=std_logic lab=hold}
C {lab_pin.sym} 920 -170 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 -200 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=MPLB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -270 0 0 {name=l33 sig_type=std_logic lab=data_fb}
C {lab_pin.sym} 1180 -300 0 0 {name=l34 sig_type=std_logic lab=data_q}
C {lab_pin.sym} 1220 -330 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 -300 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {weak keeper} 1260 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -200 0 0 {name=MNLB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 0 {name=l37 sig_type=std_logic lab=data_fb}
C {lab_pin.sym} 1180 -200 0 0 {name=l38 sig_type=std_logic lab=data_q}
C {lab_pin.sym} 1220 -170 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 -200 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -300 0 0 {name=MNLK l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -330 0 0 {name=l41 sig_type=std_logic lab=data_fb}
C {lab_pin.sym} 1480 -300 0 0 {name=l42 sig_type=std_logic lab=tx_clk}
C {lab_pin.sym} 1520 -270 0 0 {name=l43 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1520 -300 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -200 0 0 {name=MPLK l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -170 0 0 {name=l45 sig_type=std_logic lab=data_fb}
C {lab_pin.sym} 1480 -200 0 0 {name=l46 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 1520 -230 0 0 {name=l47 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1520 -200 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -300 0 0 {name=MPSB l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -270 0 0 {name=l49 sig_type=std_logic lab=sel_b}
C {lab_pin.sym} 1780 -300 0 0 {name=l50 sig_type=std_logic lab=data_q}
C {lab_pin.sym} 1820 -330 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 -300 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {select lines reach 48 pass gates} 1860 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -200 0 0 {name=MNSB l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -230 0 0 {name=l53 sig_type=std_logic lab=sel_b}
C {lab_pin.sym} 1780 -200 0 0 {name=l54 sig_type=std_logic lab=data_q}
C {lab_pin.sym} 1820 -170 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 -200 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -300 0 0 {name=MPSL l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -270 0 0 {name=l57 sig_type=std_logic lab=sel}
C {lab_pin.sym} 2080 -300 0 0 {name=l58 sig_type=std_logic lab=sel_b}
C {lab_pin.sym} 2120 -330 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 -300 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -200 0 0 {name=MNSL l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -230 0 0 {name=l61 sig_type=std_logic lab=sel}
C {lab_pin.sym} 2080 -200 0 0 {name=l62 sig_type=std_logic lab=sel_b}
C {lab_pin.sym} 2120 -170 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 -200 0 0 {name=l64 sig_type=std_logic lab=vss}
T {edge multiplexers, pass gates scale with the slice they feed} 0 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MNM1up_a_n1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l65 sig_type=std_logic lab=edge_a3}
C {lab_pin.sym} -20 100 0 0 {name=l66 sig_type=std_logic lab=sel}
C {lab_pin.sym} 20 130 0 0 {name=l67 sig_type=std_logic lab=up_a_n1}
C {lab_pin.sym} 20 100 0 0 {name=l68 sig_type=std_logic lab=vss}
T {tx_data high} 60 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPM1up_a_n1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l69 sig_type=std_logic lab=edge_a3}
C {lab_pin.sym} -20 200 0 0 {name=l70 sig_type=std_logic lab=sel_b}
C {lab_pin.sym} 20 170 0 0 {name=l71 sig_type=std_logic lab=up_a_n1}
C {lab_pin.sym} 20 200 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 100 0 0 {name=MNM0up_a_n1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 70 0 0 {name=l73 sig_type=std_logic lab=edge_b2}
C {lab_pin.sym} 130 100 0 0 {name=l74 sig_type=std_logic lab=sel_b}
C {lab_pin.sym} 170 130 0 0 {name=l75 sig_type=std_logic lab=up_a_n1}
C {lab_pin.sym} 170 100 0 0 {name=l76 sig_type=std_logic lab=vss}
T {tx_data low} 210 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 200 0 0 {name=MPM0up_a_n1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 230 0 0 {name=l77 sig_type=std_logic lab=edge_b2}
C {lab_pin.sym} 130 200 0 0 {name=l78 sig_type=std_logic lab=sel}
C {lab_pin.sym} 170 170 0 0 {name=l79 sig_type=std_logic lab=up_a_n1}
C {lab_pin.sym} 170 200 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MNM1up_a_n2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=l81 sig_type=std_logic lab=edge_a4}
C {lab_pin.sym} 380 100 0 0 {name=l82 sig_type=std_logic lab=sel}
C {lab_pin.sym} 420 130 0 0 {name=l83 sig_type=std_logic lab=up_a_n2}
C {lab_pin.sym} 420 100 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=MPM1up_a_n2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 230 0 0 {name=l85 sig_type=std_logic lab=edge_a4}
C {lab_pin.sym} 380 200 0 0 {name=l86 sig_type=std_logic lab=sel_b}
C {lab_pin.sym} 420 170 0 0 {name=l87 sig_type=std_logic lab=up_a_n2}
C {lab_pin.sym} 420 200 0 0 {name=l88 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 100 0 0 {name=MNM0up_a_n2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 570 70 0 0 {name=l89 sig_type=std_logic lab=edge_b3}
C {lab_pin.sym} 530 100 0 0 {name=l90 sig_type=std_logic lab=sel_b}
C {lab_pin.sym} 570 130 0 0 {name=l91 sig_type=std_logic lab=up_a_n2}
C {lab_pin.sym} 570 100 0 0 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 200 0 0 {name=MPM0up_a_n2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 570 230 0 0 {name=l93 sig_type=std_logic lab=edge_b3}
C {lab_pin.sym} 530 200 0 0 {name=l94 sig_type=std_logic lab=sel}
C {lab_pin.sym} 570 170 0 0 {name=l95 sig_type=std_logic lab=up_a_n2}
C {lab_pin.sym} 570 200 0 0 {name=l96 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MNM1up_a_p1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 0 {name=l97 sig_type=std_logic lab=edge_a3}
C {lab_pin.sym} 780 100 0 0 {name=l98 sig_type=std_logic lab=sel}
C {lab_pin.sym} 820 130 0 0 {name=l99 sig_type=std_logic lab=up_a_p1}
C {lab_pin.sym} 820 100 0 0 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=MPM1up_a_p1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 230 0 0 {name=l101 sig_type=std_logic lab=edge_a3}
C {lab_pin.sym} 780 200 0 0 {name=l102 sig_type=std_logic lab=sel_b}
C {lab_pin.sym} 820 170 0 0 {name=l103 sig_type=std_logic lab=up_a_p1}
C {lab_pin.sym} 820 200 0 0 {name=l104 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 100 0 0 {name=MNM0up_a_p1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 970 70 0 0 {name=l105 sig_type=std_logic lab=edge_b2}
C {lab_pin.sym} 930 100 0 0 {name=l106 sig_type=std_logic lab=sel_b}
C {lab_pin.sym} 970 130 0 0 {name=l107 sig_type=std_logic lab=up_a_p1}
C {lab_pin.sym} 970 100 0 0 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 200 0 0 {name=MPM0up_a_p1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 970 230 0 0 {name=l109 sig_type=std_logic lab=edge_b2}
C {lab_pin.sym} 930 200 0 0 {name=l110 sig_type=std_logic lab=sel}
C {lab_pin.sym} 970 170 0 0 {name=l111 sig_type=std_logic lab=up_a_p1}
C {lab_pin.sym} 970 200 0 0 {name=l112 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=MNM1up_a_p2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 0 {name=l113 sig_type=std_logic lab=edge_a4}
C {lab_pin.sym} 1180 100 0 0 {name=l114 sig_type=std_logic lab=sel}
C {lab_pin.sym} 1220 130 0 0 {name=l115 sig_type=std_logic lab=up_a_p2}
C {lab_pin.sym} 1220 100 0 0 {name=l116 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MPM1up_a_p2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 0 {name=l117 sig_type=std_logic lab=edge_a4}
C {lab_pin.sym} 1180 200 0 0 {name=l118 sig_type=std_logic lab=sel_b}
C {lab_pin.sym} 1220 170 0 0 {name=l119 sig_type=std_logic lab=up_a_p2}
C {lab_pin.sym} 1220 200 0 0 {name=l120 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 100 0 0 {name=MNM0up_a_p2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 70 0 0 {name=l121 sig_type=std_logic lab=edge_b3}
C {lab_pin.sym} 1330 100 0 0 {name=l122 sig_type=std_logic lab=sel_b}
C {lab_pin.sym} 1370 130 0 0 {name=l123 sig_type=std_logic lab=up_a_p2}
C {lab_pin.sym} 1370 100 0 0 {name=l124 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 200 0 0 {name=MPM0up_a_p2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 230 0 0 {name=l125 sig_type=std_logic lab=edge_b3}
C {lab_pin.sym} 1330 200 0 0 {name=l126 sig_type=std_logic lab=sel}
C {lab_pin.sym} 1370 170 0 0 {name=l127 sig_type=std_logic lab=up_a_p2}
C {lab_pin.sym} 1370 200 0 0 {name=l128 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 100 0 0 {name=MNM1dn_a_n1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 70 0 0 {name=l129 sig_type=std_logic lab=edge_b2}
C {lab_pin.sym} 1580 100 0 0 {name=l130 sig_type=std_logic lab=sel}
C {lab_pin.sym} 1620 130 0 0 {name=l131 sig_type=std_logic lab=dn_a_n1}
C {lab_pin.sym} 1620 100 0 0 {name=l132 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 0 {name=MPM1dn_a_n1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 230 0 0 {name=l133 sig_type=std_logic lab=edge_b2}
C {lab_pin.sym} 1580 200 0 0 {name=l134 sig_type=std_logic lab=sel_b}
C {lab_pin.sym} 1620 170 0 0 {name=l135 sig_type=std_logic lab=dn_a_n1}
C {lab_pin.sym} 1620 200 0 0 {name=l136 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 100 0 0 {name=MNM0dn_a_n1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 70 0 0 {name=l137 sig_type=std_logic lab=edge_a3}
C {lab_pin.sym} 1730 100 0 0 {name=l138 sig_type=std_logic lab=sel_b}
C {lab_pin.sym} 1770 130 0 0 {name=l139 sig_type=std_logic lab=dn_a_n1}
C {lab_pin.sym} 1770 100 0 0 {name=l140 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 200 0 0 {name=MPM0dn_a_n1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 230 0 0 {name=l141 sig_type=std_logic lab=edge_a3}
C {lab_pin.sym} 1730 200 0 0 {name=l142 sig_type=std_logic lab=sel}
C {lab_pin.sym} 1770 170 0 0 {name=l143 sig_type=std_logic lab=dn_a_n1}
C {lab_pin.sym} 1770 200 0 0 {name=l144 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 100 0 0 {name=MNM1dn_a_n2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 70 0 0 {name=l145 sig_type=std_logic lab=edge_b3}
C {lab_pin.sym} 1980 100 0 0 {name=l146 sig_type=std_logic lab=sel}
C {lab_pin.sym} 2020 130 0 0 {name=l147 sig_type=std_logic lab=dn_a_n2}
C {lab_pin.sym} 2020 100 0 0 {name=l148 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 200 0 0 {name=MPM1dn_a_n2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 230 0 0 {name=l149 sig_type=std_logic lab=edge_b3}
C {lab_pin.sym} 1980 200 0 0 {name=l150 sig_type=std_logic lab=sel_b}
C {lab_pin.sym} 2020 170 0 0 {name=l151 sig_type=std_logic lab=dn_a_n2}
C {lab_pin.sym} 2020 200 0 0 {name=l152 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2150 100 0 0 {name=MNM0dn_a_n2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2170 70 0 0 {name=l153 sig_type=std_logic lab=edge_a4}
C {lab_pin.sym} 2130 100 0 0 {name=l154 sig_type=std_logic lab=sel_b}
C {lab_pin.sym} 2170 130 0 0 {name=l155 sig_type=std_logic lab=dn_a_n2}
C {lab_pin.sym} 2170 100 0 0 {name=l156 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2150 200 0 0 {name=MPM0dn_a_n2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2170 230 0 0 {name=l157 sig_type=std_logic lab=edge_a4}
C {lab_pin.sym} 2130 200 0 0 {name=l158 sig_type=std_logic lab=sel}
C {lab_pin.sym} 2170 170 0 0 {name=l159 sig_type=std_logic lab=dn_a_n2}
C {lab_pin.sym} 2170 200 0 0 {name=l160 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 100 0 0 {name=MNM1dn_a_p1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 70 0 0 {name=l161 sig_type=std_logic lab=edge_b2}
C {lab_pin.sym} 2380 100 0 0 {name=l162 sig_type=std_logic lab=sel}
C {lab_pin.sym} 2420 130 0 0 {name=l163 sig_type=std_logic lab=dn_a_p1}
C {lab_pin.sym} 2420 100 0 0 {name=l164 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 200 0 0 {name=MPM1dn_a_p1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 230 0 0 {name=l165 sig_type=std_logic lab=edge_b2}
C {lab_pin.sym} 2380 200 0 0 {name=l166 sig_type=std_logic lab=sel_b}
C {lab_pin.sym} 2420 170 0 0 {name=l167 sig_type=std_logic lab=dn_a_p1}
C {lab_pin.sym} 2420 200 0 0 {name=l168 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2550 100 0 0 {name=MNM0dn_a_p1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2570 70 0 0 {name=l169 sig_type=std_logic lab=edge_a3}
C {lab_pin.sym} 2530 100 0 0 {name=l170 sig_type=std_logic lab=sel_b}
C {lab_pin.sym} 2570 130 0 0 {name=l171 sig_type=std_logic lab=dn_a_p1}
C {lab_pin.sym} 2570 100 0 0 {name=l172 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2550 200 0 0 {name=MPM0dn_a_p1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2570 230 0 0 {name=l173 sig_type=std_logic lab=edge_a3}
C {lab_pin.sym} 2530 200 0 0 {name=l174 sig_type=std_logic lab=sel}
C {lab_pin.sym} 2570 170 0 0 {name=l175 sig_type=std_logic lab=dn_a_p1}
C {lab_pin.sym} 2570 200 0 0 {name=l176 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 100 0 0 {name=MNM1dn_a_p2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 70 0 0 {name=l177 sig_type=std_logic lab=edge_b3}
C {lab_pin.sym} 2780 100 0 0 {name=l178 sig_type=std_logic lab=sel}
C {lab_pin.sym} 2820 130 0 0 {name=l179 sig_type=std_logic lab=dn_a_p2}
C {lab_pin.sym} 2820 100 0 0 {name=l180 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 200 0 0 {name=MPM1dn_a_p2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 230 0 0 {name=l181 sig_type=std_logic lab=edge_b3}
C {lab_pin.sym} 2780 200 0 0 {name=l182 sig_type=std_logic lab=sel_b}
C {lab_pin.sym} 2820 170 0 0 {name=l183 sig_type=std_logic lab=dn_a_p2}
C {lab_pin.sym} 2820 200 0 0 {name=l184 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2950 100 0 0 {name=MNM0dn_a_p2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2970 70 0 0 {name=l185 sig_type=std_logic lab=edge_a4}
C {lab_pin.sym} 2930 100 0 0 {name=l186 sig_type=std_logic lab=sel_b}
C {lab_pin.sym} 2970 130 0 0 {name=l187 sig_type=std_logic lab=dn_a_p2}
C {lab_pin.sym} 2970 100 0 0 {name=l188 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2950 200 0 0 {name=MPM0dn_a_p2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2970 230 0 0 {name=l189 sig_type=std_logic lab=edge_a4}
C {lab_pin.sym} 2930 200 0 0 {name=l190 sig_type=std_logic lab=sel}
C {lab_pin.sym} 2970 170 0 0 {name=l191 sig_type=std_logic lab=dn_a_p2}
C {lab_pin.sym} 2970 200 0 0 {name=l192 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MNM1up_b_n1 l=0.13u w=0.66u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l193 sig_type=std_logic lab=edge_a1}
C {lab_pin.sym} -20 400 0 0 {name=l194 sig_type=std_logic lab=sel}
C {lab_pin.sym} 20 430 0 0 {name=l195 sig_type=std_logic lab=up_b_n1}
C {lab_pin.sym} 20 400 0 0 {name=l196 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MPM1up_b_n1 l=0.13u w=1.32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 0 {name=l197 sig_type=std_logic lab=edge_a1}
C {lab_pin.sym} -20 500 0 0 {name=l198 sig_type=std_logic lab=sel_b}
C {lab_pin.sym} 20 470 0 0 {name=l199 sig_type=std_logic lab=up_b_n1}
C {lab_pin.sym} 20 500 0 0 {name=l200 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 400 0 0 {name=MNM0up_b_n1 l=0.13u w=0.66u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 370 0 0 {name=l201 sig_type=std_logic lab=edge_b4}
C {lab_pin.sym} 130 400 0 0 {name=l202 sig_type=std_logic lab=sel_b}
C {lab_pin.sym} 170 430 0 0 {name=l203 sig_type=std_logic lab=up_b_n1}
C {lab_pin.sym} 170 400 0 0 {name=l204 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 500 0 0 {name=MPM0up_b_n1 l=0.13u w=1.32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 530 0 0 {name=l205 sig_type=std_logic lab=edge_b4}
C {lab_pin.sym} 130 500 0 0 {name=l206 sig_type=std_logic lab=sel}
C {lab_pin.sym} 170 470 0 0 {name=l207 sig_type=std_logic lab=up_b_n1}
C {lab_pin.sym} 170 500 0 0 {name=l208 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MNM1up_b_n2 l=0.13u w=0.66u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l209 sig_type=std_logic lab=edge_a2}
C {lab_pin.sym} 380 400 0 0 {name=l210 sig_type=std_logic lab=sel}
C {lab_pin.sym} 420 430 0 0 {name=l211 sig_type=std_logic lab=up_b_n2}
C {lab_pin.sym} 420 400 0 0 {name=l212 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 500 0 0 {name=MPM1up_b_n2 l=0.13u w=1.32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 530 0 0 {name=l213 sig_type=std_logic lab=edge_a2}
C {lab_pin.sym} 380 500 0 0 {name=l214 sig_type=std_logic lab=sel_b}
C {lab_pin.sym} 420 470 0 0 {name=l215 sig_type=std_logic lab=up_b_n2}
C {lab_pin.sym} 420 500 0 0 {name=l216 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 400 0 0 {name=MNM0up_b_n2 l=0.13u w=0.66u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 570 370 0 0 {name=l217 sig_type=std_logic lab=edge_b5}
C {lab_pin.sym} 530 400 0 0 {name=l218 sig_type=std_logic lab=sel_b}
C {lab_pin.sym} 570 430 0 0 {name=l219 sig_type=std_logic lab=up_b_n2}
C {lab_pin.sym} 570 400 0 0 {name=l220 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 500 0 0 {name=MPM0up_b_n2 l=0.13u w=1.32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 570 530 0 0 {name=l221 sig_type=std_logic lab=edge_b5}
C {lab_pin.sym} 530 500 0 0 {name=l222 sig_type=std_logic lab=sel}
C {lab_pin.sym} 570 470 0 0 {name=l223 sig_type=std_logic lab=up_b_n2}
C {lab_pin.sym} 570 500 0 0 {name=l224 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MNM1up_b_p1 l=0.13u w=0.66u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l225 sig_type=std_logic lab=edge_a1}
C {lab_pin.sym} 780 400 0 0 {name=l226 sig_type=std_logic lab=sel}
C {lab_pin.sym} 820 430 0 0 {name=l227 sig_type=std_logic lab=up_b_p1}
C {lab_pin.sym} 820 400 0 0 {name=l228 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 500 0 0 {name=MPM1up_b_p1 l=0.13u w=1.32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 530 0 0 {name=l229 sig_type=std_logic lab=edge_a1}
C {lab_pin.sym} 780 500 0 0 {name=l230 sig_type=std_logic lab=sel_b}
C {lab_pin.sym} 820 470 0 0 {name=l231 sig_type=std_logic lab=up_b_p1}
C {lab_pin.sym} 820 500 0 0 {name=l232 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 400 0 0 {name=MNM0up_b_p1 l=0.13u w=0.66u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 970 370 0 0 {name=l233 sig_type=std_logic lab=edge_b4}
C {lab_pin.sym} 930 400 0 0 {name=l234 sig_type=std_logic lab=sel_b}
C {lab_pin.sym} 970 430 0 0 {name=l235 sig_type=std_logic lab=up_b_p1}
C {lab_pin.sym} 970 400 0 0 {name=l236 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 500 0 0 {name=MPM0up_b_p1 l=0.13u w=1.32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 970 530 0 0 {name=l237 sig_type=std_logic lab=edge_b4}
C {lab_pin.sym} 930 500 0 0 {name=l238 sig_type=std_logic lab=sel}
C {lab_pin.sym} 970 470 0 0 {name=l239 sig_type=std_logic lab=up_b_p1}
C {lab_pin.sym} 970 500 0 0 {name=l240 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MNM1up_b_p2 l=0.13u w=0.66u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l241 sig_type=std_logic lab=edge_a2}
C {lab_pin.sym} 1180 400 0 0 {name=l242 sig_type=std_logic lab=sel}
C {lab_pin.sym} 1220 430 0 0 {name=l243 sig_type=std_logic lab=up_b_p2}
C {lab_pin.sym} 1220 400 0 0 {name=l244 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 500 0 0 {name=MPM1up_b_p2 l=0.13u w=1.32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 530 0 0 {name=l245 sig_type=std_logic lab=edge_a2}
C {lab_pin.sym} 1180 500 0 0 {name=l246 sig_type=std_logic lab=sel_b}
C {lab_pin.sym} 1220 470 0 0 {name=l247 sig_type=std_logic lab=up_b_p2}
C {lab_pin.sym} 1220 500 0 0 {name=l248 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 400 0 0 {name=MNM0up_b_p2 l=0.13u w=0.66u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 370 0 0 {name=l249 sig_type=std_logic lab=edge_b5}
C {lab_pin.sym} 1330 400 0 0 {name=l250 sig_type=std_logic lab=sel_b}
C {lab_pin.sym} 1370 430 0 0 {name=l251 sig_type=std_logic lab=up_b_p2}
C {lab_pin.sym} 1370 400 0 0 {name=l252 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 500 0 0 {name=MPM0up_b_p2 l=0.13u w=1.32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 530 0 0 {name=l253 sig_type=std_logic lab=edge_b5}
C {lab_pin.sym} 1330 500 0 0 {name=l254 sig_type=std_logic lab=sel}
C {lab_pin.sym} 1370 470 0 0 {name=l255 sig_type=std_logic lab=up_b_p2}
C {lab_pin.sym} 1370 500 0 0 {name=l256 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=MNM1dn_b_n1 l=0.13u w=0.66u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 0 {name=l257 sig_type=std_logic lab=edge_b4}
C {lab_pin.sym} 1580 400 0 0 {name=l258 sig_type=std_logic lab=sel}
C {lab_pin.sym} 1620 430 0 0 {name=l259 sig_type=std_logic lab=dn_b_n1}
C {lab_pin.sym} 1620 400 0 0 {name=l260 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 500 0 0 {name=MPM1dn_b_n1 l=0.13u w=1.32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 530 0 0 {name=l261 sig_type=std_logic lab=edge_b4}
C {lab_pin.sym} 1580 500 0 0 {name=l262 sig_type=std_logic lab=sel_b}
C {lab_pin.sym} 1620 470 0 0 {name=l263 sig_type=std_logic lab=dn_b_n1}
C {lab_pin.sym} 1620 500 0 0 {name=l264 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 400 0 0 {name=MNM0dn_b_n1 l=0.13u w=0.66u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 370 0 0 {name=l265 sig_type=std_logic lab=edge_a1}
C {lab_pin.sym} 1730 400 0 0 {name=l266 sig_type=std_logic lab=sel_b}
C {lab_pin.sym} 1770 430 0 0 {name=l267 sig_type=std_logic lab=dn_b_n1}
C {lab_pin.sym} 1770 400 0 0 {name=l268 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 500 0 0 {name=MPM0dn_b_n1 l=0.13u w=1.32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 530 0 0 {name=l269 sig_type=std_logic lab=edge_a1}
C {lab_pin.sym} 1730 500 0 0 {name=l270 sig_type=std_logic lab=sel}
C {lab_pin.sym} 1770 470 0 0 {name=l271 sig_type=std_logic lab=dn_b_n1}
C {lab_pin.sym} 1770 500 0 0 {name=l272 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=MNM1dn_b_n2 l=0.13u w=0.66u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 370 0 0 {name=l273 sig_type=std_logic lab=edge_b5}
C {lab_pin.sym} 1980 400 0 0 {name=l274 sig_type=std_logic lab=sel}
C {lab_pin.sym} 2020 430 0 0 {name=l275 sig_type=std_logic lab=dn_b_n2}
C {lab_pin.sym} 2020 400 0 0 {name=l276 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 500 0 0 {name=MPM1dn_b_n2 l=0.13u w=1.32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 530 0 0 {name=l277 sig_type=std_logic lab=edge_b5}
C {lab_pin.sym} 1980 500 0 0 {name=l278 sig_type=std_logic lab=sel_b}
C {lab_pin.sym} 2020 470 0 0 {name=l279 sig_type=std_logic lab=dn_b_n2}
C {lab_pin.sym} 2020 500 0 0 {name=l280 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2150 400 0 0 {name=MNM0dn_b_n2 l=0.13u w=0.66u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2170 370 0 0 {name=l281 sig_type=std_logic lab=edge_a2}
C {lab_pin.sym} 2130 400 0 0 {name=l282 sig_type=std_logic lab=sel_b}
C {lab_pin.sym} 2170 430 0 0 {name=l283 sig_type=std_logic lab=dn_b_n2}
C {lab_pin.sym} 2170 400 0 0 {name=l284 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2150 500 0 0 {name=MPM0dn_b_n2 l=0.13u w=1.32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2170 530 0 0 {name=l285 sig_type=std_logic lab=edge_a2}
C {lab_pin.sym} 2130 500 0 0 {name=l286 sig_type=std_logic lab=sel}
C {lab_pin.sym} 2170 470 0 0 {name=l287 sig_type=std_logic lab=dn_b_n2}
C {lab_pin.sym} 2170 500 0 0 {name=l288 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 400 0 0 {name=MNM1dn_b_p1 l=0.13u w=0.66u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 370 0 0 {name=l289 sig_type=std_logic lab=edge_b4}
C {lab_pin.sym} 2380 400 0 0 {name=l290 sig_type=std_logic lab=sel}
C {lab_pin.sym} 2420 430 0 0 {name=l291 sig_type=std_logic lab=dn_b_p1}
C {lab_pin.sym} 2420 400 0 0 {name=l292 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 500 0 0 {name=MPM1dn_b_p1 l=0.13u w=1.32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 530 0 0 {name=l293 sig_type=std_logic lab=edge_b4}
C {lab_pin.sym} 2380 500 0 0 {name=l294 sig_type=std_logic lab=sel_b}
C {lab_pin.sym} 2420 470 0 0 {name=l295 sig_type=std_logic lab=dn_b_p1}
C {lab_pin.sym} 2420 500 0 0 {name=l296 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2550 400 0 0 {name=MNM0dn_b_p1 l=0.13u w=0.66u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2570 370 0 0 {name=l297 sig_type=std_logic lab=edge_a1}
C {lab_pin.sym} 2530 400 0 0 {name=l298 sig_type=std_logic lab=sel_b}
C {lab_pin.sym} 2570 430 0 0 {name=l299 sig_type=std_logic lab=dn_b_p1}
C {lab_pin.sym} 2570 400 0 0 {name=l300 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2550 500 0 0 {name=MPM0dn_b_p1 l=0.13u w=1.32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2570 530 0 0 {name=l301 sig_type=std_logic lab=edge_a1}
C {lab_pin.sym} 2530 500 0 0 {name=l302 sig_type=std_logic lab=sel}
C {lab_pin.sym} 2570 470 0 0 {name=l303 sig_type=std_logic lab=dn_b_p1}
C {lab_pin.sym} 2570 500 0 0 {name=l304 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 400 0 0 {name=MNM1dn_b_p2 l=0.13u w=0.66u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 370 0 0 {name=l305 sig_type=std_logic lab=edge_b5}
C {lab_pin.sym} 2780 400 0 0 {name=l306 sig_type=std_logic lab=sel}
C {lab_pin.sym} 2820 430 0 0 {name=l307 sig_type=std_logic lab=dn_b_p2}
C {lab_pin.sym} 2820 400 0 0 {name=l308 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 500 0 0 {name=MPM1dn_b_p2 l=0.13u w=1.32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 530 0 0 {name=l309 sig_type=std_logic lab=edge_b5}
C {lab_pin.sym} 2780 500 0 0 {name=l310 sig_type=std_logic lab=sel_b}
C {lab_pin.sym} 2820 470 0 0 {name=l311 sig_type=std_logic lab=dn_b_p2}
C {lab_pin.sym} 2820 500 0 0 {name=l312 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2950 400 0 0 {name=MNM0dn_b_p2 l=0.13u w=0.66u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2970 370 0 0 {name=l313 sig_type=std_logic lab=edge_a2}
C {lab_pin.sym} 2930 400 0 0 {name=l314 sig_type=std_logic lab=sel_b}
C {lab_pin.sym} 2970 430 0 0 {name=l315 sig_type=std_logic lab=dn_b_p2}
C {lab_pin.sym} 2970 400 0 0 {name=l316 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2950 500 0 0 {name=MPM0dn_b_p2 l=0.13u w=1.32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2970 530 0 0 {name=l317 sig_type=std_logic lab=edge_a2}
C {lab_pin.sym} 2930 500 0 0 {name=l318 sig_type=std_logic lab=sel}
C {lab_pin.sym} 2970 470 0 0 {name=l319 sig_type=std_logic lab=dn_b_p2}
C {lab_pin.sym} 2970 500 0 0 {name=l320 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=MNM1up_c_n1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l321 sig_type=std_logic lab=edge_a5}
C {lab_pin.sym} -20 700 0 0 {name=l322 sig_type=std_logic lab=sel}
C {lab_pin.sym} 20 730 0 0 {name=l323 sig_type=std_logic lab=up_c_n1}
C {lab_pin.sym} 20 700 0 0 {name=l324 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MPM1up_c_n1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l325 sig_type=std_logic lab=edge_a5}
C {lab_pin.sym} -20 800 0 0 {name=l326 sig_type=std_logic lab=sel_b}
C {lab_pin.sym} 20 770 0 0 {name=l327 sig_type=std_logic lab=up_c_n1}
C {lab_pin.sym} 20 800 0 0 {name=l328 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 700 0 0 {name=MNM0up_c_n1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 670 0 0 {name=l329 sig_type=std_logic lab=edge_b0}
C {lab_pin.sym} 130 700 0 0 {name=l330 sig_type=std_logic lab=sel_b}
C {lab_pin.sym} 170 730 0 0 {name=l331 sig_type=std_logic lab=up_c_n1}
C {lab_pin.sym} 170 700 0 0 {name=l332 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 800 0 0 {name=MPM0up_c_n1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 830 0 0 {name=l333 sig_type=std_logic lab=edge_b0}
C {lab_pin.sym} 130 800 0 0 {name=l334 sig_type=std_logic lab=sel}
C {lab_pin.sym} 170 770 0 0 {name=l335 sig_type=std_logic lab=up_c_n1}
C {lab_pin.sym} 170 800 0 0 {name=l336 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 700 0 0 {name=MNM1up_c_n2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 670 0 0 {name=l337 sig_type=std_logic lab=edge_a6}
C {lab_pin.sym} 380 700 0 0 {name=l338 sig_type=std_logic lab=sel}
C {lab_pin.sym} 420 730 0 0 {name=l339 sig_type=std_logic lab=up_c_n2}
C {lab_pin.sym} 420 700 0 0 {name=l340 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 800 0 0 {name=MPM1up_c_n2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 830 0 0 {name=l341 sig_type=std_logic lab=edge_a6}
C {lab_pin.sym} 380 800 0 0 {name=l342 sig_type=std_logic lab=sel_b}
C {lab_pin.sym} 420 770 0 0 {name=l343 sig_type=std_logic lab=up_c_n2}
C {lab_pin.sym} 420 800 0 0 {name=l344 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 700 0 0 {name=MNM0up_c_n2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 570 670 0 0 {name=l345 sig_type=std_logic lab=edge_b1}
C {lab_pin.sym} 530 700 0 0 {name=l346 sig_type=std_logic lab=sel_b}
C {lab_pin.sym} 570 730 0 0 {name=l347 sig_type=std_logic lab=up_c_n2}
C {lab_pin.sym} 570 700 0 0 {name=l348 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 800 0 0 {name=MPM0up_c_n2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 570 830 0 0 {name=l349 sig_type=std_logic lab=edge_b1}
C {lab_pin.sym} 530 800 0 0 {name=l350 sig_type=std_logic lab=sel}
C {lab_pin.sym} 570 770 0 0 {name=l351 sig_type=std_logic lab=up_c_n2}
C {lab_pin.sym} 570 800 0 0 {name=l352 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 700 0 0 {name=MNM1up_c_p1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 670 0 0 {name=l353 sig_type=std_logic lab=edge_a5}
C {lab_pin.sym} 780 700 0 0 {name=l354 sig_type=std_logic lab=sel}
C {lab_pin.sym} 820 730 0 0 {name=l355 sig_type=std_logic lab=up_c_p1}
C {lab_pin.sym} 820 700 0 0 {name=l356 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 800 0 0 {name=MPM1up_c_p1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 830 0 0 {name=l357 sig_type=std_logic lab=edge_a5}
C {lab_pin.sym} 780 800 0 0 {name=l358 sig_type=std_logic lab=sel_b}
C {lab_pin.sym} 820 770 0 0 {name=l359 sig_type=std_logic lab=up_c_p1}
C {lab_pin.sym} 820 800 0 0 {name=l360 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 700 0 0 {name=MNM0up_c_p1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 970 670 0 0 {name=l361 sig_type=std_logic lab=edge_b0}
C {lab_pin.sym} 930 700 0 0 {name=l362 sig_type=std_logic lab=sel_b}
C {lab_pin.sym} 970 730 0 0 {name=l363 sig_type=std_logic lab=up_c_p1}
C {lab_pin.sym} 970 700 0 0 {name=l364 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 800 0 0 {name=MPM0up_c_p1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 970 830 0 0 {name=l365 sig_type=std_logic lab=edge_b0}
C {lab_pin.sym} 930 800 0 0 {name=l366 sig_type=std_logic lab=sel}
C {lab_pin.sym} 970 770 0 0 {name=l367 sig_type=std_logic lab=up_c_p1}
C {lab_pin.sym} 970 800 0 0 {name=l368 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 700 0 0 {name=MNM1up_c_p2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 670 0 0 {name=l369 sig_type=std_logic lab=edge_a6}
C {lab_pin.sym} 1180 700 0 0 {name=l370 sig_type=std_logic lab=sel}
C {lab_pin.sym} 1220 730 0 0 {name=l371 sig_type=std_logic lab=up_c_p2}
C {lab_pin.sym} 1220 700 0 0 {name=l372 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 800 0 0 {name=MPM1up_c_p2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 830 0 0 {name=l373 sig_type=std_logic lab=edge_a6}
C {lab_pin.sym} 1180 800 0 0 {name=l374 sig_type=std_logic lab=sel_b}
C {lab_pin.sym} 1220 770 0 0 {name=l375 sig_type=std_logic lab=up_c_p2}
C {lab_pin.sym} 1220 800 0 0 {name=l376 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 700 0 0 {name=MNM0up_c_p2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 670 0 0 {name=l377 sig_type=std_logic lab=edge_b1}
C {lab_pin.sym} 1330 700 0 0 {name=l378 sig_type=std_logic lab=sel_b}
C {lab_pin.sym} 1370 730 0 0 {name=l379 sig_type=std_logic lab=up_c_p2}
C {lab_pin.sym} 1370 700 0 0 {name=l380 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 800 0 0 {name=MPM0up_c_p2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 830 0 0 {name=l381 sig_type=std_logic lab=edge_b1}
C {lab_pin.sym} 1330 800 0 0 {name=l382 sig_type=std_logic lab=sel}
C {lab_pin.sym} 1370 770 0 0 {name=l383 sig_type=std_logic lab=up_c_p2}
C {lab_pin.sym} 1370 800 0 0 {name=l384 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 700 0 0 {name=MNM1dn_c_n1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 670 0 0 {name=l385 sig_type=std_logic lab=edge_b0}
C {lab_pin.sym} 1580 700 0 0 {name=l386 sig_type=std_logic lab=sel}
C {lab_pin.sym} 1620 730 0 0 {name=l387 sig_type=std_logic lab=dn_c_n1}
C {lab_pin.sym} 1620 700 0 0 {name=l388 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 800 0 0 {name=MPM1dn_c_n1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 830 0 0 {name=l389 sig_type=std_logic lab=edge_b0}
C {lab_pin.sym} 1580 800 0 0 {name=l390 sig_type=std_logic lab=sel_b}
C {lab_pin.sym} 1620 770 0 0 {name=l391 sig_type=std_logic lab=dn_c_n1}
C {lab_pin.sym} 1620 800 0 0 {name=l392 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 700 0 0 {name=MNM0dn_c_n1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 670 0 0 {name=l393 sig_type=std_logic lab=edge_a5}
C {lab_pin.sym} 1730 700 0 0 {name=l394 sig_type=std_logic lab=sel_b}
C {lab_pin.sym} 1770 730 0 0 {name=l395 sig_type=std_logic lab=dn_c_n1}
C {lab_pin.sym} 1770 700 0 0 {name=l396 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 800 0 0 {name=MPM0dn_c_n1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 830 0 0 {name=l397 sig_type=std_logic lab=edge_a5}
C {lab_pin.sym} 1730 800 0 0 {name=l398 sig_type=std_logic lab=sel}
C {lab_pin.sym} 1770 770 0 0 {name=l399 sig_type=std_logic lab=dn_c_n1}
C {lab_pin.sym} 1770 800 0 0 {name=l400 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 700 0 0 {name=MNM1dn_c_n2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 670 0 0 {name=l401 sig_type=std_logic lab=edge_b1}
C {lab_pin.sym} 1980 700 0 0 {name=l402 sig_type=std_logic lab=sel}
C {lab_pin.sym} 2020 730 0 0 {name=l403 sig_type=std_logic lab=dn_c_n2}
C {lab_pin.sym} 2020 700 0 0 {name=l404 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 800 0 0 {name=MPM1dn_c_n2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 830 0 0 {name=l405 sig_type=std_logic lab=edge_b1}
C {lab_pin.sym} 1980 800 0 0 {name=l406 sig_type=std_logic lab=sel_b}
C {lab_pin.sym} 2020 770 0 0 {name=l407 sig_type=std_logic lab=dn_c_n2}
C {lab_pin.sym} 2020 800 0 0 {name=l408 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2150 700 0 0 {name=MNM0dn_c_n2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2170 670 0 0 {name=l409 sig_type=std_logic lab=edge_a6}
C {lab_pin.sym} 2130 700 0 0 {name=l410 sig_type=std_logic lab=sel_b}
C {lab_pin.sym} 2170 730 0 0 {name=l411 sig_type=std_logic lab=dn_c_n2}
C {lab_pin.sym} 2170 700 0 0 {name=l412 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2150 800 0 0 {name=MPM0dn_c_n2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2170 830 0 0 {name=l413 sig_type=std_logic lab=edge_a6}
C {lab_pin.sym} 2130 800 0 0 {name=l414 sig_type=std_logic lab=sel}
C {lab_pin.sym} 2170 770 0 0 {name=l415 sig_type=std_logic lab=dn_c_n2}
C {lab_pin.sym} 2170 800 0 0 {name=l416 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 700 0 0 {name=MNM1dn_c_p1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 670 0 0 {name=l417 sig_type=std_logic lab=edge_b0}
C {lab_pin.sym} 2380 700 0 0 {name=l418 sig_type=std_logic lab=sel}
C {lab_pin.sym} 2420 730 0 0 {name=l419 sig_type=std_logic lab=dn_c_p1}
C {lab_pin.sym} 2420 700 0 0 {name=l420 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 800 0 0 {name=MPM1dn_c_p1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 830 0 0 {name=l421 sig_type=std_logic lab=edge_b0}
C {lab_pin.sym} 2380 800 0 0 {name=l422 sig_type=std_logic lab=sel_b}
C {lab_pin.sym} 2420 770 0 0 {name=l423 sig_type=std_logic lab=dn_c_p1}
C {lab_pin.sym} 2420 800 0 0 {name=l424 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2550 700 0 0 {name=MNM0dn_c_p1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2570 670 0 0 {name=l425 sig_type=std_logic lab=edge_a5}
C {lab_pin.sym} 2530 700 0 0 {name=l426 sig_type=std_logic lab=sel_b}
C {lab_pin.sym} 2570 730 0 0 {name=l427 sig_type=std_logic lab=dn_c_p1}
C {lab_pin.sym} 2570 700 0 0 {name=l428 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2550 800 0 0 {name=MPM0dn_c_p1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2570 830 0 0 {name=l429 sig_type=std_logic lab=edge_a5}
C {lab_pin.sym} 2530 800 0 0 {name=l430 sig_type=std_logic lab=sel}
C {lab_pin.sym} 2570 770 0 0 {name=l431 sig_type=std_logic lab=dn_c_p1}
C {lab_pin.sym} 2570 800 0 0 {name=l432 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 700 0 0 {name=MNM1dn_c_p2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 670 0 0 {name=l433 sig_type=std_logic lab=edge_b1}
C {lab_pin.sym} 2780 700 0 0 {name=l434 sig_type=std_logic lab=sel}
C {lab_pin.sym} 2820 730 0 0 {name=l435 sig_type=std_logic lab=dn_c_p2}
C {lab_pin.sym} 2820 700 0 0 {name=l436 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 800 0 0 {name=MPM1dn_c_p2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 830 0 0 {name=l437 sig_type=std_logic lab=edge_b1}
C {lab_pin.sym} 2780 800 0 0 {name=l438 sig_type=std_logic lab=sel_b}
C {lab_pin.sym} 2820 770 0 0 {name=l439 sig_type=std_logic lab=dn_c_p2}
C {lab_pin.sym} 2820 800 0 0 {name=l440 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2950 700 0 0 {name=MNM0dn_c_p2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2970 670 0 0 {name=l441 sig_type=std_logic lab=edge_a6}
C {lab_pin.sym} 2930 700 0 0 {name=l442 sig_type=std_logic lab=sel_b}
C {lab_pin.sym} 2970 730 0 0 {name=l443 sig_type=std_logic lab=dn_c_p2}
C {lab_pin.sym} 2970 700 0 0 {name=l444 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2950 800 0 0 {name=MPM0dn_c_p2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2970 830 0 0 {name=l445 sig_type=std_logic lab=edge_a6}
C {lab_pin.sym} 2930 800 0 0 {name=l446 sig_type=std_logic lab=sel}
C {lab_pin.sym} 2970 770 0 0 {name=l447 sig_type=std_logic lab=dn_c_p2}
C {lab_pin.sym} 2970 800 0 0 {name=l448 sig_type=std_logic lab=vdd}
