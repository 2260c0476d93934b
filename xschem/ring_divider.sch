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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPINB l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=input_stack}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ring_clear}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=MPINA l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l5 sig_type=std_logic lab=clock0}
C {lab_pin.sym} -20 100 0 0 {name=l6 sig_type=std_logic lab=ring}
C {lab_pin.sym} 20 70 0 0 {name=l7 sig_type=std_logic lab=input_stack}
C {lab_pin.sym} 20 100 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNINA l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l9 sig_type=std_logic lab=clock0}
C {lab_pin.sym} -20 200 0 0 {name=l10 sig_type=std_logic lab=ring}
C {lab_pin.sym} 20 230 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 200 0 0 {name=MNINB l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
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
C {divider_stage.sym} 200 500 0 0 {name=xstage0}
C {lab_pin.sym} 140 460 0 0 {name=l25 sig_type=std_logic lab=clock0}
C {lab_pin.sym} 140 480 0 0 {name=l26 sig_type=std_logic lab=ring_clear}
C {lab_pin.sym} 140 500 0 0 {name=l27 sig_type=std_logic lab=clear_b}
C {lab_pin.sym} 260 460 0 0 {name=l28 sig_type=std_logic lab=toggle0}
C {lab_pin.sym} 260 480 0 0 {name=l29 sig_type=std_logic lab=div_state0}
C {lab_pin.sym} 140 520 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 140 540 0 0 {name=l31 sig_type=std_logic lab=vss}
C {divider_stage.sym} 500 500 0 0 {name=xstage1}
C {lab_pin.sym} 440 460 0 0 {name=l32 sig_type=std_logic lab=toggle0}
C {lab_pin.sym} 440 480 0 0 {name=l33 sig_type=std_logic lab=ring_clear}
C {lab_pin.sym} 440 500 0 0 {name=l34 sig_type=std_logic lab=clear_b}
C {lab_pin.sym} 560 460 0 0 {name=l35 sig_type=std_logic lab=toggle1}
C {lab_pin.sym} 560 480 0 0 {name=l36 sig_type=std_logic lab=div_state1}
C {lab_pin.sym} 440 520 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 540 0 0 {name=l38 sig_type=std_logic lab=vss}
C {divider_stage.sym} 800 500 0 0 {name=xstage2}
C {lab_pin.sym} 740 460 0 0 {name=l39 sig_type=std_logic lab=toggle1}
C {lab_pin.sym} 740 480 0 0 {name=l40 sig_type=std_logic lab=ring_clear}
C {lab_pin.sym} 740 500 0 0 {name=l41 sig_type=std_logic lab=clear_b}
C {lab_pin.sym} 860 460 0 0 {name=l42 sig_type=std_logic lab=toggle2}
C {lab_pin.sym} 860 480 0 0 {name=l43 sig_type=std_logic lab=div_state2}
C {lab_pin.sym} 740 520 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 540 0 0 {name=l45 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 500 0 0 {name=MPOD l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 530 0 0 {name=l46 sig_type=std_logic lab=ring_div}
C {lab_pin.sym} 1180 500 0 0 {name=l47 sig_type=std_logic lab=toggle2}
C {lab_pin.sym} 1220 470 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 500 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MNOD l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l50 sig_type=std_logic lab=ring_div}
C {lab_pin.sym} 1180 600 0 0 {name=l51 sig_type=std_logic lab=toggle2}
C {lab_pin.sym} 1220 630 0 0 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 600 0 0 {name=l53 sig_type=std_logic lab=vss}
