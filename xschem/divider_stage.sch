v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=clock}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=ring_clear}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=clear_b}
C {opin.sym} -400 -280 0 0 {name=p4 lab=toggle}
C {opin.sym} -400 -240 0 0 {name=p5 lab=state}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=vss}
T {toggle stage, counts rising edges of clock} -400 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPK l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=clock_b}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=clock}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MNK l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l5 sig_type=std_logic lab=clock_b}
C {lab_pin.sym} -20 100 0 0 {name=l6 sig_type=std_logic lab=clock}
C {lab_pin.sym} 20 130 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MNM1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l9 sig_type=std_logic lab=toggle}
C {lab_pin.sym} 280 0 0 0 {name=l10 sig_type=std_logic lab=clock_b}
C {lab_pin.sym} 320 30 0 0 {name=l11 sig_type=std_logic lab=master}
C {lab_pin.sym} 320 0 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 100 0 0 {name=MPM1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 130 0 0 {name=l13 sig_type=std_logic lab=toggle}
C {lab_pin.sym} 280 100 0 0 {name=l14 sig_type=std_logic lab=clock}
C {lab_pin.sym} 320 70 0 0 {name=l15 sig_type=std_logic lab=master}
C {lab_pin.sym} 320 100 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPM2A l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l17 sig_type=std_logic lab=master_b}
C {lab_pin.sym} 580 0 0 0 {name=l18 sig_type=std_logic lab=master}
C {lab_pin.sym} 620 -30 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 0 0 0 {name=MPM2B l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 30 0 0 {name=l21 sig_type=std_logic lab=master_b}
C {lab_pin.sym} 730 0 0 0 {name=l22 sig_type=std_logic lab=clear_b}
C {lab_pin.sym} 770 -30 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 770 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {clear sets the master to 0} 810 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MNM2A l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l25 sig_type=std_logic lab=master_b}
C {lab_pin.sym} 580 100 0 0 {name=l26 sig_type=std_logic lab=master}
C {lab_pin.sym} 620 130 0 0 {name=l27 sig_type=std_logic lab=master_stack}
C {lab_pin.sym} 620 100 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MNM2B l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l29 sig_type=std_logic lab=master_stack}
C {lab_pin.sym} 580 200 0 0 {name=l30 sig_type=std_logic lab=clear_b}
C {lab_pin.sym} 620 230 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 200 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MPM3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 0 {name=l33 sig_type=std_logic lab=master_keep}
C {lab_pin.sym} 880 0 0 0 {name=l34 sig_type=std_logic lab=master_b}
C {lab_pin.sym} 920 -30 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 0 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {weak keeper} 960 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=MNM3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 0 {name=l37 sig_type=std_logic lab=master_keep}
C {lab_pin.sym} 880 100 0 0 {name=l38 sig_type=std_logic lab=master_b}
C {lab_pin.sym} 920 130 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 100 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNM4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l41 sig_type=std_logic lab=master_keep}
C {lab_pin.sym} 1180 0 0 0 {name=l42 sig_type=std_logic lab=clock}
C {lab_pin.sym} 1220 30 0 0 {name=l43 sig_type=std_logic lab=master}
C {lab_pin.sym} 1220 0 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 100 0 0 {name=MPM4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 130 0 0 {name=l45 sig_type=std_logic lab=master_keep}
C {lab_pin.sym} 1180 100 0 0 {name=l46 sig_type=std_logic lab=clock_b}
C {lab_pin.sym} 1220 70 0 0 {name=l47 sig_type=std_logic lab=master}
C {lab_pin.sym} 1220 100 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MNS1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l49 sig_type=std_logic lab=master_b}
C {lab_pin.sym} 1480 0 0 0 {name=l50 sig_type=std_logic lab=clock}
C {lab_pin.sym} 1520 30 0 0 {name=l51 sig_type=std_logic lab=slave}
C {lab_pin.sym} 1520 0 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 100 0 0 {name=MPS1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 130 0 0 {name=l53 sig_type=std_logic lab=master_b}
C {lab_pin.sym} 1480 100 0 0 {name=l54 sig_type=std_logic lab=clock_b}
C {lab_pin.sym} 1520 70 0 0 {name=l55 sig_type=std_logic lab=slave}
C {lab_pin.sym} 1520 100 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MPS2B l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 30 0 0 {name=l57 sig_type=std_logic lab=slave_stack}
C {lab_pin.sym} 1780 0 0 0 {name=l58 sig_type=std_logic lab=ring_clear}
C {lab_pin.sym} 1820 -30 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 0 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {clear forces the count low} 1860 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 100 0 0 {name=MPS2A l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 130 0 0 {name=l61 sig_type=std_logic lab=count}
C {lab_pin.sym} 1780 100 0 0 {name=l62 sig_type=std_logic lab=slave}
C {lab_pin.sym} 1820 70 0 0 {name=l63 sig_type=std_logic lab=slave_stack}
C {lab_pin.sym} 1820 100 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=MNS2A l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l65 sig_type=std_logic lab=count}
C {lab_pin.sym} 1780 200 0 0 {name=l66 sig_type=std_logic lab=slave}
C {lab_pin.sym} 1820 230 0 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 200 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 200 0 0 {name=MNS2B l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1970 170 0 0 {name=l69 sig_type=std_logic lab=count}
C {lab_pin.sym} 1930 200 0 0 {name=l70 sig_type=std_logic lab=ring_clear}
C {lab_pin.sym} 1970 230 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1970 200 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 0 0 0 {name=MPS3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 30 0 0 {name=l73 sig_type=std_logic lab=toggle}
C {lab_pin.sym} 2180 0 0 0 {name=l74 sig_type=std_logic lab=count}
C {lab_pin.sym} 2220 -30 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 0 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {feeds d and the next clock} 2260 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 100 0 0 {name=MNS3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 70 0 0 {name=l77 sig_type=std_logic lab=toggle}
C {lab_pin.sym} 2180 100 0 0 {name=l78 sig_type=std_logic lab=count}
C {lab_pin.sym} 2220 130 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 100 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 0 0 0 {name=MNS4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 0 {name=l81 sig_type=std_logic lab=toggle}
C {lab_pin.sym} 2480 0 0 0 {name=l82 sig_type=std_logic lab=clock_b}
C {lab_pin.sym} 2520 30 0 0 {name=l83 sig_type=std_logic lab=slave}
C {lab_pin.sym} 2520 0 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 100 0 0 {name=MPS4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 130 0 0 {name=l85 sig_type=std_logic lab=toggle}
C {lab_pin.sym} 2480 100 0 0 {name=l86 sig_type=std_logic lab=clock}
C {lab_pin.sym} 2520 70 0 0 {name=l87 sig_type=std_logic lab=slave}
C {lab_pin.sym} 2520 100 0 0 {name=l88 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=MPO l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 30 0 0 {name=l89 sig_type=std_logic lab=state}
C {lab_pin.sym} 2780 0 0 0 {name=l90 sig_type=std_logic lab=toggle}
C {lab_pin.sym} 2820 -30 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2820 0 0 0 {name=l92 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 100 0 0 {name=MNO l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 70 0 0 {name=l93 sig_type=std_logic lab=state}
C {lab_pin.sym} 2780 100 0 0 {name=l94 sig_type=std_logic lab=toggle}
C {lab_pin.sym} 2820 130 0 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 100 0 0 {name=l96 sig_type=std_logic lab=vss}
