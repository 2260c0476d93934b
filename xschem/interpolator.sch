v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=first}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=second}
C {opin.sym} -400 -320 0 0 {name=p3 lab=edge}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=vss}
T {phase interpolator and squarer} -400 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPA l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=first}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=mix}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {minimum size, every tap drives four halves} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MNA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l5 sig_type=std_logic lab=mix}
C {lab_pin.sym} -20 100 0 0 {name=l6 sig_type=std_logic lab=first}
C {lab_pin.sym} 20 130 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MPB l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l10 sig_type=std_logic lab=second}
C {lab_pin.sym} 320 30 0 0 {name=l11 sig_type=std_logic lab=mix}
C {lab_pin.sym} 320 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MNB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l13 sig_type=std_logic lab=mix}
C {lab_pin.sym} 280 100 0 0 {name=l14 sig_type=std_logic lab=second}
C {lab_pin.sym} 320 130 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 100 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 50 0 0 {name=CMIX model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 600 20 0 0 {name=l17 sig_type=std_logic lab=mix}
C {lab_pin.sym} 600 80 0 0 {name=l18 sig_type=std_logic lab=vss}
T {slows the mix node so that a midpoint edge stays linear} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MPS1 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l20 sig_type=std_logic lab=mix}
C {lab_pin.sym} 920 30 0 0 {name=l21 sig_type=std_logic lab=square1}
C {lab_pin.sym} 920 0 0 0 {name=l22 sig_type=std_logic lab=vdd}
T {wide for threshold matching on the slow mix ramp} 960 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=MNS1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 0 {name=l23 sig_type=std_logic lab=square1}
C {lab_pin.sym} 880 100 0 0 {name=l24 sig_type=std_logic lab=mix}
C {lab_pin.sym} 920 130 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 100 0 0 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MPS2 l=0.13u w=2.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 0 0 0 {name=l28 sig_type=std_logic lab=square1}
C {lab_pin.sym} 1520 30 0 0 {name=l29 sig_type=std_logic lab=square2}
C {lab_pin.sym} 1520 0 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 100 0 0 {name=MNS2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 70 0 0 {name=l31 sig_type=std_logic lab=square2}
C {lab_pin.sym} 1480 100 0 0 {name=l32 sig_type=std_logic lab=square1}
C {lab_pin.sym} 1520 130 0 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 100 0 0 {name=l34 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MPS3 l=0.13u w=5.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 0 0 0 {name=l36 sig_type=std_logic lab=square2}
C {lab_pin.sym} 1820 30 0 0 {name=l37 sig_type=std_logic lab=edge}
C {lab_pin.sym} 1820 0 0 0 {name=l38 sig_type=std_logic lab=vdd}
T {drives the crossbar inputs} 1860 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 100 0 0 {name=MNS3 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 70 0 0 {name=l39 sig_type=std_logic lab=edge}
C {lab_pin.sym} 1780 100 0 0 {name=l40 sig_type=std_logic lab=square2}
C {lab_pin.sym} 1820 130 0 0 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 100 0 0 {name=l42 sig_type=std_logic lab=vss}
