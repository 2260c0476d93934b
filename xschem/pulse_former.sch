v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=a0}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=a1}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=a2}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=a3}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=b0}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=b1}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=b2}
C {ipin.sym} -400 -120 0 0 {name=p8 lab=b3}
C {opin.sym} -400 -80 0 0 {name=p9 lab=e0}
C {opin.sym} -400 -40 0 0 {name=p10 lab=e1}
C {opin.sym} -400 0 0 0 {name=p11 lab=e2}
C {opin.sym} -400 40 0 0 {name=p12 lab=e3}
C {opin.sym} -400 80 0 0 {name=p13 lab=e4}
C {opin.sym} -400 120 0 0 {name=p14 lab=e5}
C {opin.sym} -400 160 0 0 {name=p15 lab=e6}
C {iopin.sym} -400 200 0 0 {name=p16 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p17 lab=vss}
T {seven edges, each through one interpolator} -400 -480 0 0 0.2 0.2 {}
T {b0, a1, b2 and a3 carry tap_load cells outside this cell} -400 700 0 0 0.2 0.2 {}
C {interpolator.sym} 200 -400 0 0 {name=xe0}
C {lab_pin.sym} 140 -420 0 0 {name=l1 sig_type=std_logic lab=a0}
C {lab_pin.sym} 140 -400 0 0 {name=l2 sig_type=std_logic lab=a0}
C {lab_pin.sym} 140 -380 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 140 -360 0 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 -420 0 0 {name=l5 sig_type=std_logic lab=e0}
C {interpolator.sym} 200 -240 0 0 {name=xe1}
C {lab_pin.sym} 140 -260 0 0 {name=l6 sig_type=std_logic lab=a0}
C {lab_pin.sym} 140 -240 0 0 {name=l7 sig_type=std_logic lab=b1}
C {lab_pin.sym} 140 -220 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 140 -200 0 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 -260 0 0 {name=l10 sig_type=std_logic lab=e1}
C {interpolator.sym} 200 -80 0 0 {name=xe2}
C {lab_pin.sym} 140 -100 0 0 {name=l11 sig_type=std_logic lab=b1}
C {lab_pin.sym} 140 -80 0 0 {name=l12 sig_type=std_logic lab=b1}
C {lab_pin.sym} 140 -60 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 140 -40 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 -100 0 0 {name=l15 sig_type=std_logic lab=e2}
C {interpolator.sym} 200 80 0 0 {name=xe3}
C {lab_pin.sym} 140 60 0 0 {name=l16 sig_type=std_logic lab=b1}
C {lab_pin.sym} 140 80 0 0 {name=l17 sig_type=std_logic lab=a2}
C {lab_pin.sym} 140 100 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 140 120 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 60 0 0 {name=l20 sig_type=std_logic lab=e3}
C {interpolator.sym} 200 240 0 0 {name=xe4}
C {lab_pin.sym} 140 220 0 0 {name=l21 sig_type=std_logic lab=a2}
C {lab_pin.sym} 140 240 0 0 {name=l22 sig_type=std_logic lab=a2}
C {lab_pin.sym} 140 260 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 140 280 0 0 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 220 0 0 {name=l25 sig_type=std_logic lab=e4}
C {interpolator.sym} 200 400 0 0 {name=xe5}
C {lab_pin.sym} 140 380 0 0 {name=l26 sig_type=std_logic lab=a2}
C {lab_pin.sym} 140 400 0 0 {name=l27 sig_type=std_logic lab=b3}
C {lab_pin.sym} 140 420 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 140 440 0 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 380 0 0 {name=l30 sig_type=std_logic lab=e5}
C {interpolator.sym} 200 560 0 0 {name=xe6}
C {lab_pin.sym} 140 540 0 0 {name=l31 sig_type=std_logic lab=b3}
C {lab_pin.sym} 140 560 0 0 {name=l32 sig_type=std_logic lab=b3}
C {lab_pin.sym} 140 580 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 140 600 0 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 540 0 0 {name=l35 sig_type=std_logic lab=e6}
T {dummy halves bring a0 and b3 to four halves like b1 and a2} 600 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPA_a0 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l37 sig_type=std_logic lab=a0}
C {lab_pin.sym} 620 30 0 0 {name=l38 sig_type=std_logic lab=mix_a0}
C {lab_pin.sym} 620 0 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MNA_a0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l40 sig_type=std_logic lab=mix_a0}
C {lab_pin.sym} 580 100 0 0 {name=l41 sig_type=std_logic lab=a0}
C {lab_pin.sym} 620 130 0 0 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 100 0 0 {name=l43 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MPB_a0 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 30 0 0 {name=l46 sig_type=std_logic lab=mix_a0}
C {lab_pin.sym} 920 0 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=MNB_a0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 0 {name=l48 sig_type=std_logic lab=mix_a0}
C {lab_pin.sym} 880 100 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 130 0 0 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 100 0 0 {name=l51 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 50 0 0 {name=CMIX_a0 model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 20 0 0 {name=l52 sig_type=std_logic lab=mix_a0}
C {lab_pin.sym} 1200 80 0 0 {name=l53 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MPS1_a0 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 0 0 0 {name=l55 sig_type=std_logic lab=mix_a0}
C {lab_pin.sym} 1520 30 0 0 {name=l56 sig_type=std_logic lab=square_a0}
C {lab_pin.sym} 1520 0 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 100 0 0 {name=MNS1_a0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 70 0 0 {name=l58 sig_type=std_logic lab=square_a0}
C {lab_pin.sym} 1480 100 0 0 {name=l59 sig_type=std_logic lab=mix_a0}
C {lab_pin.sym} 1520 130 0 0 {name=l60 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 100 0 0 {name=l61 sig_type=std_logic lab=vss}
T {partner held high, as b1 seen from a2} 700 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MPA_b3 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l62 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 0 0 0 {name=l63 sig_type=std_logic lab=b3}
C {lab_pin.sym} 2020 30 0 0 {name=l64 sig_type=std_logic lab=mix_b3}
C {lab_pin.sym} 2020 0 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 100 0 0 {name=MNA_b3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 70 0 0 {name=l66 sig_type=std_logic lab=mix_b3}
C {lab_pin.sym} 1980 100 0 0 {name=l67 sig_type=std_logic lab=b3}
C {lab_pin.sym} 2020 130 0 0 {name=l68 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 100 0 0 {name=l69 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 0 0 0 {name=MPB_b3 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -30 0 0 {name=l70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 0 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 30 0 0 {name=l72 sig_type=std_logic lab=mix_b3}
C {lab_pin.sym} 2320 0 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 100 0 0 {name=MNB_b3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 70 0 0 {name=l74 sig_type=std_logic lab=mix_b3}
C {lab_pin.sym} 2280 100 0 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 130 0 0 {name=l76 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 100 0 0 {name=l77 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2600 50 0 0 {name=CMIX_b3 model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 2600 20 0 0 {name=l78 sig_type=std_logic lab=mix_b3}
C {lab_pin.sym} 2600 80 0 0 {name=l79 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 0 0 0 {name=MPS1_b3 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 -30 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2880 0 0 0 {name=l81 sig_type=std_logic lab=mix_b3}
C {lab_pin.sym} 2920 30 0 0 {name=l82 sig_type=std_logic lab=square_b3}
C {lab_pin.sym} 2920 0 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 100 0 0 {name=MNS1_b3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 70 0 0 {name=l84 sig_type=std_logic lab=square_b3}
C {lab_pin.sym} 2880 100 0 0 {name=l85 sig_type=std_logic lab=mix_b3}
C {lab_pin.sym} 2920 130 0 0 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2920 100 0 0 {name=l87 sig_type=std_logic lab=vss}
T {partner held low, as a2 seen from b1} 2100 -130 0 0 0.2 0.2 {}
