v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=in}
C {opin.sym} -300 -360 0 0 {name=p2 lab=out}
C {iopin.sym} -300 -320 0 0 {name=p3 lab=vdd}
C {iopin.sym} -300 -280 0 0 {name=p4 lab=vss}
T {restores a bridge output to full cmos edges} -300 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -270 0 0 {name=l1 sig_type=std_logic lab=mid}
C {lab_pin.sym} -20 -300 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 -330 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -300 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -150 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 0 {name=l5 sig_type=std_logic lab=mid}
C {lab_pin.sym} -20 -150 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 -120 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -150 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=MP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -270 0 0 {name=l9 sig_type=std_logic lab=out}
C {lab_pin.sym} 280 -300 0 0 {name=l10 sig_type=std_logic lab=mid}
C {lab_pin.sym} 320 -330 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -300 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {drives the dac legs or a port} 360 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -150 0 0 {name=MN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -180 0 0 {name=l13 sig_type=std_logic lab=out}
C {lab_pin.sym} 280 -150 0 0 {name=l14 sig_type=std_logic lab=mid}
C {lab_pin.sym} 320 -120 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 -150 0 0 {name=l16 sig_type=std_logic lab=vss}
