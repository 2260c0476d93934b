v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=tap}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vdd}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=vss}
T {interpolator inputs seen by a used tap, each with its mix node and first squarer} -400 -480 0 0 0.2 0.2 {}
T {the other half rests where a real partner tap rests during this tap's edge} -400 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPA_direct l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=tap}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=mix_direct}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {minimum size, every tap drives four halves} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MNA_direct l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l5 sig_type=std_logic lab=mix_direct}
C {lab_pin.sym} -20 100 0 0 {name=l6 sig_type=std_logic lab=tap}
C {lab_pin.sym} 20 130 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MPB_direct l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l10 sig_type=std_logic lab=tap}
C {lab_pin.sym} 320 30 0 0 {name=l11 sig_type=std_logic lab=mix_direct}
C {lab_pin.sym} 320 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MNB_direct l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l13 sig_type=std_logic lab=mix_direct}
C {lab_pin.sym} 280 100 0 0 {name=l14 sig_type=std_logic lab=tap}
C {lab_pin.sym} 320 130 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 100 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 50 0 0 {name=CMIX_direct model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 600 20 0 0 {name=l17 sig_type=std_logic lab=mix_direct}
C {lab_pin.sym} 600 80 0 0 {name=l18 sig_type=std_logic lab=vss}
T {slows the mix node so that a midpoint edge stays linear} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MPS1_direct l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l20 sig_type=std_logic lab=mix_direct}
C {lab_pin.sym} 920 30 0 0 {name=l21 sig_type=std_logic lab=square_direct}
C {lab_pin.sym} 920 0 0 0 {name=l22 sig_type=std_logic lab=vdd}
T {wide for threshold matching on the slow mix ramp} 960 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=MNS1_direct l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 0 {name=l23 sig_type=std_logic lab=square_direct}
C {lab_pin.sym} 880 100 0 0 {name=l24 sig_type=std_logic lab=mix_direct}
C {lab_pin.sym} 920 130 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 100 0 0 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MPA_high l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 0 0 0 {name=l28 sig_type=std_logic lab=tap}
C {lab_pin.sym} 1420 30 0 0 {name=l29 sig_type=std_logic lab=mix_high}
C {lab_pin.sym} 1420 0 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 100 0 0 {name=MNA_high l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 70 0 0 {name=l31 sig_type=std_logic lab=mix_high}
C {lab_pin.sym} 1380 100 0 0 {name=l32 sig_type=std_logic lab=tap}
C {lab_pin.sym} 1420 130 0 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 100 0 0 {name=l34 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 0 0 0 {name=MPB_high l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1680 0 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 30 0 0 {name=l37 sig_type=std_logic lab=mix_high}
C {lab_pin.sym} 1720 0 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 100 0 0 {name=MNB_high l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 70 0 0 {name=l39 sig_type=std_logic lab=mix_high}
C {lab_pin.sym} 1680 100 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 130 0 0 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 100 0 0 {name=l42 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2000 50 0 0 {name=CMIX_high model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 20 0 0 {name=l43 sig_type=std_logic lab=mix_high}
C {lab_pin.sym} 2000 80 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 0 0 0 {name=MPS1_high l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -30 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 0 0 0 {name=l46 sig_type=std_logic lab=mix_high}
C {lab_pin.sym} 2320 30 0 0 {name=l47 sig_type=std_logic lab=square_high}
C {lab_pin.sym} 2320 0 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 100 0 0 {name=MNS1_high l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 70 0 0 {name=l49 sig_type=std_logic lab=square_high}
C {lab_pin.sym} 2280 100 0 0 {name=l50 sig_type=std_logic lab=mix_high}
C {lab_pin.sym} 2320 130 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 100 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=MPA_low l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2780 0 0 0 {name=l54 sig_type=std_logic lab=tap}
C {lab_pin.sym} 2820 30 0 0 {name=l55 sig_type=std_logic lab=mix_low}
C {lab_pin.sym} 2820 0 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 100 0 0 {name=MNA_low l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 70 0 0 {name=l57 sig_type=std_logic lab=mix_low}
C {lab_pin.sym} 2780 100 0 0 {name=l58 sig_type=std_logic lab=tap}
C {lab_pin.sym} 2820 130 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 100 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 0 0 0 {name=MPB_low l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 -30 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3080 0 0 0 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3120 30 0 0 {name=l63 sig_type=std_logic lab=mix_low}
C {lab_pin.sym} 3120 0 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 100 0 0 {name=MNB_low l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 70 0 0 {name=l65 sig_type=std_logic lab=mix_low}
C {lab_pin.sym} 3080 100 0 0 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3120 130 0 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3120 100 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3400 50 0 0 {name=CMIX_low model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 3400 20 0 0 {name=l69 sig_type=std_logic lab=mix_low}
C {lab_pin.sym} 3400 80 0 0 {name=l70 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 0 0 0 {name=MPS1_low l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3720 -30 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3680 0 0 0 {name=l72 sig_type=std_logic lab=mix_low}
C {lab_pin.sym} 3720 30 0 0 {name=l73 sig_type=std_logic lab=square_low}
C {lab_pin.sym} 3720 0 0 0 {name=l74 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 100 0 0 {name=MNS1_low l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 70 0 0 {name=l75 sig_type=std_logic lab=square_low}
C {lab_pin.sym} 3680 100 0 0 {name=l76 sig_type=std_logic lab=mix_low}
C {lab_pin.sym} 3720 130 0 0 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3720 100 0 0 {name=l78 sig_type=std_logic lab=vss}
