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
C {opin.sym} -400 -200 0 0 {name=p6 lab=trim4}
C {opin.sym} -400 -160 0 0 {name=p7 lab=trim3}
C {opin.sym} -400 -120 0 0 {name=p8 lab=trim2}
C {opin.sym} -400 -80 0 0 {name=p9 lab=trim1}
C {opin.sym} -400 -40 0 0 {name=p10 lab=trim0}
C {opin.sym} -400 0 0 0 {name=p11 lab=trim_b4}
C {opin.sym} -400 40 0 0 {name=p12 lab=trim_b3}
C {opin.sym} -400 80 0 0 {name=p13 lab=trim_b2}
C {opin.sym} -400 120 0 0 {name=p14 lab=trim_b1}
C {opin.sym} -400 160 0 0 {name=p15 lab=trim_b0}
C {iopin.sym} -400 200 0 0 {name=p16 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p17 lab=vss}
T {static trim bus, settles within one clk_ref cycle} -400 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPC4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=trim_b4}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=code4}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {drives 23 cells of legs, about 0.3 pF on bit 4} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MNC4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l5 sig_type=std_logic lab=trim_b4}
C {lab_pin.sym} -20 100 0 0 {name=l6 sig_type=std_logic lab=code4}
C {lab_pin.sym} 20 130 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MPT4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l9 sig_type=std_logic lab=trim4}
C {lab_pin.sym} -20 300 0 0 {name=l10 sig_type=std_logic lab=trim_b4}
C {lab_pin.sym} 20 270 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 300 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MNT4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l13 sig_type=std_logic lab=trim4}
C {lab_pin.sym} -20 400 0 0 {name=l14 sig_type=std_logic lab=trim_b4}
C {lab_pin.sym} 20 430 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MPC3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l17 sig_type=std_logic lab=trim_b3}
C {lab_pin.sym} 280 0 0 0 {name=l18 sig_type=std_logic lab=code3}
C {lab_pin.sym} 320 -30 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MNC3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l21 sig_type=std_logic lab=trim_b3}
C {lab_pin.sym} 280 100 0 0 {name=l22 sig_type=std_logic lab=code3}
C {lab_pin.sym} 320 130 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 100 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=MPT3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 330 0 0 {name=l25 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 280 300 0 0 {name=l26 sig_type=std_logic lab=trim_b3}
C {lab_pin.sym} 320 270 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 300 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=MNT3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l29 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 280 400 0 0 {name=l30 sig_type=std_logic lab=trim_b3}
C {lab_pin.sym} 320 430 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 400 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPC2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l33 sig_type=std_logic lab=trim_b2}
C {lab_pin.sym} 580 0 0 0 {name=l34 sig_type=std_logic lab=code2}
C {lab_pin.sym} 620 -30 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MNC2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l37 sig_type=std_logic lab=trim_b2}
C {lab_pin.sym} 580 100 0 0 {name=l38 sig_type=std_logic lab=code2}
C {lab_pin.sym} 620 130 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 100 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=MPT2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 330 0 0 {name=l41 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 580 300 0 0 {name=l42 sig_type=std_logic lab=trim_b2}
C {lab_pin.sym} 620 270 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 300 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MNT2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l45 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 580 400 0 0 {name=l46 sig_type=std_logic lab=trim_b2}
C {lab_pin.sym} 620 430 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 400 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MPC1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 0 {name=l49 sig_type=std_logic lab=trim_b1}
C {lab_pin.sym} 880 0 0 0 {name=l50 sig_type=std_logic lab=code1}
C {lab_pin.sym} 920 -30 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 0 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=MNC1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 0 {name=l53 sig_type=std_logic lab=trim_b1}
C {lab_pin.sym} 880 100 0 0 {name=l54 sig_type=std_logic lab=code1}
C {lab_pin.sym} 920 130 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 100 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 300 0 0 {name=MPT1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 330 0 0 {name=l57 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 880 300 0 0 {name=l58 sig_type=std_logic lab=trim_b1}
C {lab_pin.sym} 920 270 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 300 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=MNT1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 0 {name=l61 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 880 400 0 0 {name=l62 sig_type=std_logic lab=trim_b1}
C {lab_pin.sym} 920 430 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 400 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPC0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l65 sig_type=std_logic lab=trim_b0}
C {lab_pin.sym} 1180 0 0 0 {name=l66 sig_type=std_logic lab=code0}
C {lab_pin.sym} 1220 -30 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=MNC0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 0 {name=l69 sig_type=std_logic lab=trim_b0}
C {lab_pin.sym} 1180 100 0 0 {name=l70 sig_type=std_logic lab=code0}
C {lab_pin.sym} 1220 130 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 100 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MPT0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 330 0 0 {name=l73 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 1180 300 0 0 {name=l74 sig_type=std_logic lab=trim_b0}
C {lab_pin.sym} 1220 270 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 300 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MNT0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l77 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 1180 400 0 0 {name=l78 sig_type=std_logic lab=trim_b0}
C {lab_pin.sym} 1220 430 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 400 0 0 {name=l80 sig_type=std_logic lab=vss}
