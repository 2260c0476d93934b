v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=in}
C {opin.sym} -300 -360 0 0 {name=p2 lab=out}
C {ipin.sym} -300 -320 0 0 {name=p3 lab=enable}
C {ipin.sym} -300 -280 0 0 {name=p4 lab=enable_b}
C {ipin.sym} -300 -240 0 0 {name=p5 lab=trim4}
C {ipin.sym} -300 -200 0 0 {name=p6 lab=trim3}
C {ipin.sym} -300 -160 0 0 {name=p7 lab=trim2}
C {ipin.sym} -300 -120 0 0 {name=p8 lab=trim1}
C {ipin.sym} -300 -80 0 0 {name=p9 lab=trim0}
C {ipin.sym} -300 -40 0 0 {name=p10 lab=trim_b4}
C {ipin.sym} -300 0 0 0 {name=p11 lab=trim_b3}
C {ipin.sym} -300 40 0 0 {name=p12 lab=trim_b2}
C {ipin.sym} -300 80 0 0 {name=p13 lab=trim_b1}
C {ipin.sym} -300 120 0 0 {name=p14 lab=trim_b0}
C {iopin.sym} -300 160 0 0 {name=p15 lab=vdd}
C {iopin.sym} -300 200 0 0 {name=p16 lab=vss}
T {current-starved inverter} -300 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MPB l=0.43u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -270 0 0 {name=l1 sig_type=std_logic lab=p2}
C {lab_pin.sym} -20 -300 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -330 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -300 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {base leg, 3 units, sets the range} 60 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=MP0 l=0.43u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -270 0 0 {name=l5 sig_type=std_logic lab=p2}
C {lab_pin.sym} 280 -300 0 0 {name=l6 sig_type=std_logic lab=trim_b0}
C {lab_pin.sym} 320 -330 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -300 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {unit leg, long l for matching} 360 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=MP1 l=0.43u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -270 0 0 {name=l9 sig_type=std_logic lab=p2}
C {lab_pin.sym} 580 -300 0 0 {name=l10 sig_type=std_logic lab=trim_b1}
C {lab_pin.sym} 620 -330 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -300 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -300 0 0 {name=MP2 l=0.43u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -270 0 0 {name=l13 sig_type=std_logic lab=p2}
C {lab_pin.sym} 880 -300 0 0 {name=l14 sig_type=std_logic lab=trim_b2}
C {lab_pin.sym} 920 -330 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -300 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=MP3 l=0.43u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -270 0 0 {name=l17 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1180 -300 0 0 {name=l18 sig_type=std_logic lab=trim_b3}
C {lab_pin.sym} 1220 -330 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 -300 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -300 0 0 {name=MP4 l=0.43u w=4.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -270 0 0 {name=l21 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1480 -300 0 0 {name=l22 sig_type=std_logic lab=trim_b4}
C {lab_pin.sym} 1520 -330 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 -300 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=MPE l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -120 0 0 {name=l25 sig_type=std_logic lab=p1}
C {lab_pin.sym} -20 -150 0 0 {name=l26 sig_type=std_logic lab=enable_b}
C {lab_pin.sym} 20 -180 0 0 {name=l27 sig_type=std_logic lab=p2}
C {lab_pin.sym} 20 -150 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {series enable, wide to add little} 60 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPC l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l29 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 0 0 0 {name=l30 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 -30 0 0 {name=l31 sig_type=std_logic lab=p1}
C {lab_pin.sym} 20 0 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {core, rise and fall balanced at code 16} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MNC l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 0 {name=l33 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 150 0 0 {name=l34 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 180 0 0 {name=l35 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 150 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MNE l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l37 sig_type=std_logic lab=n1}
C {lab_pin.sym} -20 300 0 0 {name=l38 sig_type=std_logic lab=enable}
C {lab_pin.sym} 20 330 0 0 {name=l39 sig_type=std_logic lab=n2}
C {lab_pin.sym} 20 300 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 450 0 0 {name=MNB l=0.43u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 420 0 0 {name=l41 sig_type=std_logic lab=n2}
C {lab_pin.sym} -20 450 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 480 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 450 0 0 {name=l44 sig_type=std_logic lab=vss}
T {base leg, 3 units} 60 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 450 0 0 {name=MN0 l=0.43u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 420 0 0 {name=l45 sig_type=std_logic lab=n2}
C {lab_pin.sym} 280 450 0 0 {name=l46 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 320 480 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 450 0 0 {name=l48 sig_type=std_logic lab=vss}
T {unit leg, minimum w} 360 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 450 0 0 {name=MN1 l=0.43u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 420 0 0 {name=l49 sig_type=std_logic lab=n2}
C {lab_pin.sym} 580 450 0 0 {name=l50 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 620 480 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 450 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 450 0 0 {name=MN2 l=0.43u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 420 0 0 {name=l53 sig_type=std_logic lab=n2}
C {lab_pin.sym} 880 450 0 0 {name=l54 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 920 480 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 450 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 450 0 0 {name=MN3 l=0.43u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 420 0 0 {name=l57 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1180 450 0 0 {name=l58 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 1220 480 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 450 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 450 0 0 {name=MN4 l=0.43u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 420 0 0 {name=l61 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1480 450 0 0 {name=l62 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 1520 480 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 450 0 0 {name=l64 sig_type=std_logic lab=vss}
