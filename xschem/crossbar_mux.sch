v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=in1}
C {ipin.sym} -300 -160 0 0 {name=p2 lab=in0}
C {ipin.sym} -300 -120 0 0 {name=p3 lab=sel}
C {ipin.sym} -300 -80 0 0 {name=p4 lab=sel_b}
C {opin.sym} -300 -40 0 0 {name=p5 lab=out}
C {iopin.sym} -300 0 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 40 0 0 {name=p7 lab=vss}
T {one pass gate per polarity, equal sizes} -40 -160 0 0 0.2 0.2 {}
T {0.6/1.2 um keeps each edge near 28 fF with two slice inputs on} -40 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=sel}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=in1}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 120 0 0 {name=MP1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 0 {name=l5 sig_type=std_logic lab=in1}
C {lab_pin.sym} -20 120 0 0 {name=l6 sig_type=std_logic lab=sel_b}
C {lab_pin.sym} 20 150 0 0 {name=l7 sig_type=std_logic lab=out}
C {lab_pin.sym} 20 120 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {tx_data high} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 0 0 0 {name=MN0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 -30 0 0 {name=l9 sig_type=std_logic lab=out}
C {lab_pin.sym} 230 0 0 0 {name=l10 sig_type=std_logic lab=sel_b}
C {lab_pin.sym} 270 30 0 0 {name=l11 sig_type=std_logic lab=in0}
C {lab_pin.sym} 270 0 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 120 0 0 {name=MP0 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 90 0 0 {name=l13 sig_type=std_logic lab=in0}
C {lab_pin.sym} 230 120 0 0 {name=l14 sig_type=std_logic lab=sel}
C {lab_pin.sym} 270 150 0 0 {name=l15 sig_type=std_logic lab=out}
C {lab_pin.sym} 270 120 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {tx_data low} 310 -10 0 0 0.2 0.2 {}
