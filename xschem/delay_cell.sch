v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=in}
C {opin.sym} -400 -360 0 0 {name=p2 lab=out}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=enable}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=enable_b}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=nbias}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=pbias}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -120 0 0 {name=p8 lab=vss}
T {current-starved inverter} -400 -480 0 0 0.2 0.2 {}
T {left open, the series device and the hold both follow enable} -340 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=MPS l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -120 0 0 {name=l1 sig_type=std_logic lab=source_p}
C {lab_pin.sym} -20 -150 0 0 {name=l2 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 -180 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -150 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {starving, long for matching near 1 %} 60 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPC l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l5 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 0 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 -30 0 0 {name=l7 sig_type=std_logic lab=source_p}
C {lab_pin.sym} 20 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {core, rise and fall balanced at code 16} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MNC l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 0 {name=l9 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 150 0 0 {name=l10 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 180 0 0 {name=l11 sig_type=std_logic lab=enable_n}
C {lab_pin.sym} 20 150 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MNE l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l13 sig_type=std_logic lab=enable_n}
C {lab_pin.sym} -20 300 0 0 {name=l14 sig_type=std_logic lab=enable}
C {lab_pin.sym} 20 330 0 0 {name=l15 sig_type=std_logic lab=source_n}
C {lab_pin.sym} 20 300 0 0 {name=l16 sig_type=std_logic lab=vss}
T {series enable, held on except in the gated ring stage} 60 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 450 0 0 {name=MNS l=0.8u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 420 0 0 {name=l17 sig_type=std_logic lab=source_n}
C {lab_pin.sym} -20 450 0 0 {name=l18 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 480 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 450 0 0 {name=l20 sig_type=std_logic lab=vss}
T {starving, long for matching near 1 %} 60 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MPH l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l21 sig_type=std_logic lab=out}
C {lab_pin.sym} 380 0 0 0 {name=l22 sig_type=std_logic lab=enable}
C {lab_pin.sym} 420 -30 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {weak hold, sets the stopped state after the stage has let go} 460 -10 0 0 0.2 0.2 {}
