v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -600 0 0 {name=p1 lab=e0}
C {ipin.sym} -600 -560 0 0 {name=p2 lab=e1}
C {ipin.sym} -600 -520 0 0 {name=p3 lab=e2}
C {ipin.sym} -600 -480 0 0 {name=p4 lab=e3}
C {ipin.sym} -600 -440 0 0 {name=p5 lab=e4}
C {ipin.sym} -600 -400 0 0 {name=p6 lab=e5}
C {ipin.sym} -600 -360 0 0 {name=p7 lab=e6}
C {ipin.sym} -600 -320 0 0 {name=p8 lab=tx_data}
C {ipin.sym} -600 -280 0 0 {name=p9 lab=tx_clk}
C {opin.sym} -600 -240 0 0 {name=p10 lab=up_a_open}
C {opin.sym} -600 -200 0 0 {name=p11 lab=up_a_close}
C {opin.sym} -600 -160 0 0 {name=p12 lab=dn_a_open}
C {opin.sym} -600 -120 0 0 {name=p13 lab=dn_a_close}
C {opin.sym} -600 -80 0 0 {name=p14 lab=up_b_open}
C {opin.sym} -600 -40 0 0 {name=p15 lab=up_b_close}
C {opin.sym} -600 0 0 0 {name=p16 lab=dn_b_open}
C {opin.sym} -600 40 0 0 {name=p17 lab=dn_b_close}
C {opin.sym} -600 80 0 0 {name=p18 lab=up_c_open}
C {opin.sym} -600 120 0 0 {name=p19 lab=up_c_close}
C {opin.sym} -600 160 0 0 {name=p20 lab=dn_c_open}
C {opin.sym} -600 200 0 0 {name=p21 lab=dn_c_close}
C {iopin.sym} -600 240 0 0 {name=p22 lab=vdd}
C {iopin.sym} -600 280 0 0 {name=p23 lab=vss}
T {select latch} -200 -700 0 0 0.2 0.2 {}
T {open only while tx_clk and the late copy of e6 are both low, so the select holds until the falling wave has passed every window} -200 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -560 0 0 {name=MPDATA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -590 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -220 -560 0 0 {name=l2 sig_type=std_logic lab=tx_data}
C {lab_pin.sym} -180 -530 0 0 {name=l3 sig_type=std_logic lab=data_b}
C {lab_pin.sym} -180 -560 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -460 0 0 {name=MNDATA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -490 0 0 {name=l5 sig_type=std_logic lab=data_b}
C {lab_pin.sym} -220 -460 0 0 {name=l6 sig_type=std_logic lab=tx_data}
C {lab_pin.sym} -180 -430 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 -460 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -560 0 0 {name=MNPASS l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -590 0 0 {name=l9 sig_type=std_logic lab=hold}
C {lab_pin.sym} -20 -560 0 0 {name=l10 sig_type=std_logic lab=open}
C {lab_pin.sym} 20 -530 0 0 {name=l11 sig_type=std_logic lab=data_b}
C {lab_pin.sym} 20 -560 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -460 0 0 {name=MPPASS l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -490 0 0 {name=l13 sig_type=std_logic lab=data_b}
C {lab_pin.sym} -20 -460 0 0 {name=l14 sig_type=std_logic lab=open_b}
C {lab_pin.sym} 20 -430 0 0 {name=l15 sig_type=std_logic lab=hold}
C {lab_pin.sym} 20 -460 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -560 0 0 {name=MPHOLD l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -590 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 -560 0 0 {name=l18 sig_type=std_logic lab=hold}
C {lab_pin.sym} 220 -530 0 0 {name=l19 sig_type=std_logic lab=held}
C {lab_pin.sym} 220 -560 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -460 0 0 {name=MNHOLD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -490 0 0 {name=l21 sig_type=std_logic lab=held}
C {lab_pin.sym} 180 -460 0 0 {name=l22 sig_type=std_logic lab=hold}
C {lab_pin.sym} 220 -430 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 -460 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -560 0 0 {name=MPKEEP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -590 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 -560 0 0 {name=l26 sig_type=std_logic lab=held}
C {lab_pin.sym} 420 -530 0 0 {name=l27 sig_type=std_logic lab=keep_p}
C {lab_pin.sym} 420 -560 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -460 0 0 {name=MPKEEPEN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -490 0 0 {name=l29 sig_type=std_logic lab=keep_p}
C {lab_pin.sym} 380 -460 0 0 {name=l30 sig_type=std_logic lab=open}
C {lab_pin.sym} 420 -430 0 0 {name=l31 sig_type=std_logic lab=hold}
C {lab_pin.sym} 420 -460 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -360 0 0 {name=MNKEEPEN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -390 0 0 {name=l33 sig_type=std_logic lab=hold}
C {lab_pin.sym} 380 -360 0 0 {name=l34 sig_type=std_logic lab=open_b}
C {lab_pin.sym} 420 -330 0 0 {name=l35 sig_type=std_logic lab=keep_n}
C {lab_pin.sym} 420 -360 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -260 0 0 {name=MNKEEP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -290 0 0 {name=l37 sig_type=std_logic lab=keep_n}
C {lab_pin.sym} 380 -260 0 0 {name=l38 sig_type=std_logic lab=held}
C {lab_pin.sym} 420 -230 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 -260 0 0 {name=l40 sig_type=std_logic lab=vss}
T {keeper} 460 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 -560 0 0 {name=MPSELB l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 670 -590 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 630 -560 0 0 {name=l42 sig_type=std_logic lab=held}
C {lab_pin.sym} 670 -530 0 0 {name=l43 sig_type=std_logic lab=sel_b}
C {lab_pin.sym} 670 -560 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 -460 0 0 {name=MNSELB l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 670 -490 0 0 {name=l45 sig_type=std_logic lab=sel_b}
C {lab_pin.sym} 630 -460 0 0 {name=l46 sig_type=std_logic lab=held}
C {lab_pin.sym} 670 -430 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 670 -460 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 -560 0 0 {name=MPSEL l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 870 -590 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 830 -560 0 0 {name=l50 sig_type=std_logic lab=sel_b}
C {lab_pin.sym} 870 -530 0 0 {name=l51 sig_type=std_logic lab=sel}
C {lab_pin.sym} 870 -560 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 -460 0 0 {name=MNSEL l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 -490 0 0 {name=l53 sig_type=std_logic lab=sel}
C {lab_pin.sym} 830 -460 0 0 {name=l54 sig_type=std_logic lab=sel_b}
C {lab_pin.sym} 870 -430 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 870 -460 0 0 {name=l56 sig_type=std_logic lab=vss}
T {select lines, 28 pass gates each} 710 -570 0 0 0.2 0.2 {}
T {latch enable} 1100 -700 0 0 0.2 0.2 {}
T {late0 and late1 carry e0 and e6 in either order, so both are low only once e6 has fallen} 1100 -660 0 0 0.2 0.2 {}
C {crossbar_mux.sym} 1150 -560 0 0 {name=xlate0}
C {lab_pin.sym} 1090 -580 0 0 {name=l57 sig_type=std_logic lab=e0}
C {lab_pin.sym} 1090 -560 0 0 {name=l58 sig_type=std_logic lab=e6}
C {lab_pin.sym} 1090 -540 0 0 {name=l59 sig_type=std_logic lab=sel}
C {lab_pin.sym} 1090 -520 0 0 {name=l60 sig_type=std_logic lab=sel_b}
C {lab_pin.sym} 1090 -500 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1090 -480 0 0 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1210 -580 0 0 {name=l63 sig_type=std_logic lab=late0}
C {crossbar_mux.sym} 1150 -360 0 0 {name=xlate1}
C {lab_pin.sym} 1090 -380 0 0 {name=l64 sig_type=std_logic lab=e6}
C {lab_pin.sym} 1090 -360 0 0 {name=l65 sig_type=std_logic lab=e0}
C {lab_pin.sym} 1090 -340 0 0 {name=l66 sig_type=std_logic lab=sel}
C {lab_pin.sym} 1090 -320 0 0 {name=l67 sig_type=std_logic lab=sel_b}
C {lab_pin.sym} 1090 -300 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1090 -280 0 0 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1210 -380 0 0 {name=l70 sig_type=std_logic lab=late1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 -560 0 0 {name=MPLATE0 l=0.13u w=2.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 -590 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1330 -560 0 0 {name=l72 sig_type=std_logic lab=late0}
C {lab_pin.sym} 1370 -530 0 0 {name=l73 sig_type=std_logic lab=late0_b}
C {lab_pin.sym} 1370 -560 0 0 {name=l74 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 -460 0 0 {name=MNLATE0 l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 -490 0 0 {name=l75 sig_type=std_logic lab=late0_b}
C {lab_pin.sym} 1330 -460 0 0 {name=l76 sig_type=std_logic lab=late0}
C {lab_pin.sym} 1370 -430 0 0 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1370 -460 0 0 {name=l78 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1550 -560 0 0 {name=MPLATE1 l=0.13u w=2.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1570 -590 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1530 -560 0 0 {name=l80 sig_type=std_logic lab=late1}
C {lab_pin.sym} 1570 -530 0 0 {name=l81 sig_type=std_logic lab=late1_b}
C {lab_pin.sym} 1570 -560 0 0 {name=l82 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 -460 0 0 {name=MNLATE1 l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1570 -490 0 0 {name=l83 sig_type=std_logic lab=late1_b}
C {lab_pin.sym} 1530 -460 0 0 {name=l84 sig_type=std_logic lab=late1}
C {lab_pin.sym} 1570 -430 0 0 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1570 -460 0 0 {name=l86 sig_type=std_logic lab=vss}
T {sized as a slice input, so e0 and e6 see the load of every other edge} 1410 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 -560 0 0 {name=MPCLOCK l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 -590 0 0 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1730 -560 0 0 {name=l88 sig_type=std_logic lab=tx_clk}
C {lab_pin.sym} 1770 -530 0 0 {name=l89 sig_type=std_logic lab=clock_b}
C {lab_pin.sym} 1770 -560 0 0 {name=l90 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 -460 0 0 {name=MNCLOCK l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 -490 0 0 {name=l91 sig_type=std_logic lab=clock_b}
C {lab_pin.sym} 1730 -460 0 0 {name=l92 sig_type=std_logic lab=tx_clk}
C {lab_pin.sym} 1770 -430 0 0 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1770 -460 0 0 {name=l94 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1950 -560 0 0 {name=MPOPEN0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1970 -590 0 0 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1930 -560 0 0 {name=l96 sig_type=std_logic lab=clock_b}
C {lab_pin.sym} 1970 -530 0 0 {name=l97 sig_type=std_logic lab=open_b}
C {lab_pin.sym} 1970 -560 0 0 {name=l98 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -560 0 0 {name=MPOPEN1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -590 0 0 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 -560 0 0 {name=l100 sig_type=std_logic lab=late0_b}
C {lab_pin.sym} 2120 -530 0 0 {name=l101 sig_type=std_logic lab=open_b}
C {lab_pin.sym} 2120 -560 0 0 {name=l102 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 -560 0 0 {name=MPOPEN2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2270 -590 0 0 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2230 -560 0 0 {name=l104 sig_type=std_logic lab=late1_b}
C {lab_pin.sym} 2270 -530 0 0 {name=l105 sig_type=std_logic lab=open_b}
C {lab_pin.sym} 2270 -560 0 0 {name=l106 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 -440 0 0 {name=MNOPEN0 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1970 -470 0 0 {name=l107 sig_type=std_logic lab=open_b}
C {lab_pin.sym} 1930 -440 0 0 {name=l108 sig_type=std_logic lab=clock_b}
C {lab_pin.sym} 1970 -410 0 0 {name=l109 sig_type=std_logic lab=stack1}
C {lab_pin.sym} 1970 -440 0 0 {name=l110 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 -340 0 0 {name=MNOPEN1 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1970 -370 0 0 {name=l111 sig_type=std_logic lab=stack1}
C {lab_pin.sym} 1930 -340 0 0 {name=l112 sig_type=std_logic lab=late0_b}
C {lab_pin.sym} 1970 -310 0 0 {name=l113 sig_type=std_logic lab=stack2}
C {lab_pin.sym} 1970 -340 0 0 {name=l114 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 -240 0 0 {name=MNOPEN2 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1970 -270 0 0 {name=l115 sig_type=std_logic lab=stack2}
C {lab_pin.sym} 1930 -240 0 0 {name=l116 sig_type=std_logic lab=late1_b}
C {lab_pin.sym} 1970 -210 0 0 {name=l117 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1970 -240 0 0 {name=l118 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2450 -560 0 0 {name=MPOPEN l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2470 -590 0 0 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2430 -560 0 0 {name=l120 sig_type=std_logic lab=open_b}
C {lab_pin.sym} 2470 -530 0 0 {name=l121 sig_type=std_logic lab=open}
C {lab_pin.sym} 2470 -560 0 0 {name=l122 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2450 -460 0 0 {name=MNOPEN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2470 -490 0 0 {name=l123 sig_type=std_logic lab=open}
C {lab_pin.sym} 2430 -460 0 0 {name=l124 sig_type=std_logic lab=open_b}
C {lab_pin.sym} 2470 -430 0 0 {name=l125 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2470 -460 0 0 {name=l126 sig_type=std_logic lab=vss}
T {edge multiplexers} -200 -80 0 0 0.2 0.2 {}
T {in1 is taken for tx_data high, lobe 1 negative} -200 -40 0 0 0.2 0.2 {}
C {crossbar_mux.sym} -100 50 0 0 {name=xup_a_open}
C {lab_pin.sym} -160 30 0 0 {name=l127 sig_type=std_logic lab=e3}
C {lab_pin.sym} -160 50 0 0 {name=l128 sig_type=std_logic lab=e2}
C {lab_pin.sym} -160 70 0 0 {name=l129 sig_type=std_logic lab=sel}
C {lab_pin.sym} -160 90 0 0 {name=l130 sig_type=std_logic lab=sel_b}
C {lab_pin.sym} -160 110 0 0 {name=l131 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -160 130 0 0 {name=l132 sig_type=std_logic lab=vss}
C {lab_pin.sym} -40 30 0 0 {name=l133 sig_type=std_logic lab=up_a_open}
C {crossbar_mux.sym} 200 50 0 0 {name=xup_a_close}
C {lab_pin.sym} 140 30 0 0 {name=l134 sig_type=std_logic lab=e4}
C {lab_pin.sym} 140 50 0 0 {name=l135 sig_type=std_logic lab=e3}
C {lab_pin.sym} 140 70 0 0 {name=l136 sig_type=std_logic lab=sel}
C {lab_pin.sym} 140 90 0 0 {name=l137 sig_type=std_logic lab=sel_b}
C {lab_pin.sym} 140 110 0 0 {name=l138 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 140 130 0 0 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 30 0 0 {name=l140 sig_type=std_logic lab=up_a_close}
C {crossbar_mux.sym} 500 50 0 0 {name=xdn_a_open}
C {lab_pin.sym} 440 30 0 0 {name=l141 sig_type=std_logic lab=e2}
C {lab_pin.sym} 440 50 0 0 {name=l142 sig_type=std_logic lab=e3}
C {lab_pin.sym} 440 70 0 0 {name=l143 sig_type=std_logic lab=sel}
C {lab_pin.sym} 440 90 0 0 {name=l144 sig_type=std_logic lab=sel_b}
C {lab_pin.sym} 440 110 0 0 {name=l145 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 130 0 0 {name=l146 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 30 0 0 {name=l147 sig_type=std_logic lab=dn_a_open}
C {crossbar_mux.sym} 800 50 0 0 {name=xdn_a_close}
C {lab_pin.sym} 740 30 0 0 {name=l148 sig_type=std_logic lab=e3}
C {lab_pin.sym} 740 50 0 0 {name=l149 sig_type=std_logic lab=e4}
C {lab_pin.sym} 740 70 0 0 {name=l150 sig_type=std_logic lab=sel}
C {lab_pin.sym} 740 90 0 0 {name=l151 sig_type=std_logic lab=sel_b}
C {lab_pin.sym} 740 110 0 0 {name=l152 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 130 0 0 {name=l153 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 30 0 0 {name=l154 sig_type=std_logic lab=dn_a_close}
C {crossbar_mux.sym} -100 300 0 0 {name=xup_b_open}
C {lab_pin.sym} -160 280 0 0 {name=l155 sig_type=std_logic lab=e1}
C {lab_pin.sym} -160 300 0 0 {name=l156 sig_type=std_logic lab=e4}
C {lab_pin.sym} -160 320 0 0 {name=l157 sig_type=std_logic lab=sel}
C {lab_pin.sym} -160 340 0 0 {name=l158 sig_type=std_logic lab=sel_b}
C {lab_pin.sym} -160 360 0 0 {name=l159 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -160 380 0 0 {name=l160 sig_type=std_logic lab=vss}
C {lab_pin.sym} -40 280 0 0 {name=l161 sig_type=std_logic lab=up_b_open}
C {crossbar_mux.sym} 200 300 0 0 {name=xup_b_close}
C {lab_pin.sym} 140 280 0 0 {name=l162 sig_type=std_logic lab=e2}
C {lab_pin.sym} 140 300 0 0 {name=l163 sig_type=std_logic lab=e5}
C {lab_pin.sym} 140 320 0 0 {name=l164 sig_type=std_logic lab=sel}
C {lab_pin.sym} 140 340 0 0 {name=l165 sig_type=std_logic lab=sel_b}
C {lab_pin.sym} 140 360 0 0 {name=l166 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 140 380 0 0 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 280 0 0 {name=l168 sig_type=std_logic lab=up_b_close}
C {crossbar_mux.sym} 500 300 0 0 {name=xdn_b_open}
C {lab_pin.sym} 440 280 0 0 {name=l169 sig_type=std_logic lab=e4}
C {lab_pin.sym} 440 300 0 0 {name=l170 sig_type=std_logic lab=e1}
C {lab_pin.sym} 440 320 0 0 {name=l171 sig_type=std_logic lab=sel}
C {lab_pin.sym} 440 340 0 0 {name=l172 sig_type=std_logic lab=sel_b}
C {lab_pin.sym} 440 360 0 0 {name=l173 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 380 0 0 {name=l174 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 280 0 0 {name=l175 sig_type=std_logic lab=dn_b_open}
C {crossbar_mux.sym} 800 300 0 0 {name=xdn_b_close}
C {lab_pin.sym} 740 280 0 0 {name=l176 sig_type=std_logic lab=e5}
C {lab_pin.sym} 740 300 0 0 {name=l177 sig_type=std_logic lab=e2}
C {lab_pin.sym} 740 320 0 0 {name=l178 sig_type=std_logic lab=sel}
C {lab_pin.sym} 740 340 0 0 {name=l179 sig_type=std_logic lab=sel_b}
C {lab_pin.sym} 740 360 0 0 {name=l180 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 380 0 0 {name=l181 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 280 0 0 {name=l182 sig_type=std_logic lab=dn_b_close}
C {crossbar_mux.sym} -100 550 0 0 {name=xup_c_open}
C {lab_pin.sym} -160 530 0 0 {name=l183 sig_type=std_logic lab=e5}
C {lab_pin.sym} -160 550 0 0 {name=l184 sig_type=std_logic lab=e0}
C {lab_pin.sym} -160 570 0 0 {name=l185 sig_type=std_logic lab=sel}
C {lab_pin.sym} -160 590 0 0 {name=l186 sig_type=std_logic lab=sel_b}
C {lab_pin.sym} -160 610 0 0 {name=l187 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -160 630 0 0 {name=l188 sig_type=std_logic lab=vss}
C {lab_pin.sym} -40 530 0 0 {name=l189 sig_type=std_logic lab=up_c_open}
C {crossbar_mux.sym} 200 550 0 0 {name=xup_c_close}
C {lab_pin.sym} 140 530 0 0 {name=l190 sig_type=std_logic lab=e6}
C {lab_pin.sym} 140 550 0 0 {name=l191 sig_type=std_logic lab=e1}
C {lab_pin.sym} 140 570 0 0 {name=l192 sig_type=std_logic lab=sel}
C {lab_pin.sym} 140 590 0 0 {name=l193 sig_type=std_logic lab=sel_b}
C {lab_pin.sym} 140 610 0 0 {name=l194 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 140 630 0 0 {name=l195 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 530 0 0 {name=l196 sig_type=std_logic lab=up_c_close}
C {crossbar_mux.sym} 500 550 0 0 {name=xdn_c_open}
C {lab_pin.sym} 440 530 0 0 {name=l197 sig_type=std_logic lab=e0}
C {lab_pin.sym} 440 550 0 0 {name=l198 sig_type=std_logic lab=e5}
C {lab_pin.sym} 440 570 0 0 {name=l199 sig_type=std_logic lab=sel}
C {lab_pin.sym} 440 590 0 0 {name=l200 sig_type=std_logic lab=sel_b}
C {lab_pin.sym} 440 610 0 0 {name=l201 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 630 0 0 {name=l202 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 530 0 0 {name=l203 sig_type=std_logic lab=dn_c_open}
C {crossbar_mux.sym} 800 550 0 0 {name=xdn_c_close}
C {lab_pin.sym} 740 530 0 0 {name=l204 sig_type=std_logic lab=e1}
C {lab_pin.sym} 740 550 0 0 {name=l205 sig_type=std_logic lab=e6}
C {lab_pin.sym} 740 570 0 0 {name=l206 sig_type=std_logic lab=sel}
C {lab_pin.sym} 740 590 0 0 {name=l207 sig_type=std_logic lab=sel_b}
C {lab_pin.sym} 740 610 0 0 {name=l208 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 630 0 0 {name=l209 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 530 0 0 {name=l210 sig_type=std_logic lab=dn_c_close}
