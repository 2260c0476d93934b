v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=up_a_open}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=up_a_close}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=dn_a_open}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=dn_a_close}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=up_b_open}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=up_b_close}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=dn_b_open}
C {ipin.sym} -400 -120 0 0 {name=p8 lab=dn_b_close}
C {ipin.sym} -400 -80 0 0 {name=p9 lab=up_c_open}
C {ipin.sym} -400 -40 0 0 {name=p10 lab=up_c_close}
C {ipin.sym} -400 0 0 0 {name=p11 lab=dn_c_open}
C {ipin.sym} -400 40 0 0 {name=p12 lab=dn_c_close}
C {iopin.sym} -400 80 0 0 {name=p13 lab=padp}
C {iopin.sym} -400 120 0 0 {name=p14 lab=padn}
C {iopin.sym} -400 160 0 0 {name=p15 lab=vdd}
C {iopin.sym} -400 200 0 0 {name=p16 lab=vss}
T {slices a, b, c for lobes 3 and 4, 2 and 5, 1 and 6} -100 -460 0 0 0.2 0.2 {}
C {driver_slice.sym} 0 -300 0 0 {name=xslice_a weight=1}
C {lab_pin.sym} -60 -320 0 0 {name=l1 sig_type=std_logic lab=up_a_open}
C {lab_pin.sym} -60 -300 0 0 {name=l2 sig_type=std_logic lab=up_a_close}
C {lab_pin.sym} -60 -280 0 0 {name=l3 sig_type=std_logic lab=dn_a_open}
C {lab_pin.sym} -60 -260 0 0 {name=l4 sig_type=std_logic lab=dn_a_close}
C {lab_pin.sym} -60 -240 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -60 -220 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 60 -320 0 0 {name=l7 sig_type=std_logic lab=padp}
C {lab_pin.sym} 60 -300 0 0 {name=l8 sig_type=std_logic lab=padn}
C {driver_slice.sym} 300 -300 0 0 {name=xslice_b weight=0.44}
C {lab_pin.sym} 240 -320 0 0 {name=l9 sig_type=std_logic lab=up_b_open}
C {lab_pin.sym} 240 -300 0 0 {name=l10 sig_type=std_logic lab=up_b_close}
C {lab_pin.sym} 240 -280 0 0 {name=l11 sig_type=std_logic lab=dn_b_open}
C {lab_pin.sym} 240 -260 0 0 {name=l12 sig_type=std_logic lab=dn_b_close}
C {lab_pin.sym} 240 -240 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 -220 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 -320 0 0 {name=l15 sig_type=std_logic lab=padp}
C {lab_pin.sym} 360 -300 0 0 {name=l16 sig_type=std_logic lab=padn}
C {driver_slice.sym} 600 -300 0 0 {name=xslice_c weight=0.06}
C {lab_pin.sym} 540 -320 0 0 {name=l17 sig_type=std_logic lab=up_c_open}
C {lab_pin.sym} 540 -300 0 0 {name=l18 sig_type=std_logic lab=up_c_close}
C {lab_pin.sym} 540 -280 0 0 {name=l19 sig_type=std_logic lab=dn_c_open}
C {lab_pin.sym} 540 -260 0 0 {name=l20 sig_type=std_logic lab=dn_c_close}
C {lab_pin.sym} 540 -240 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 -220 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 -320 0 0 {name=l23 sig_type=std_logic lab=padp}
C {lab_pin.sym} 660 -300 0 0 {name=l24 sig_type=std_logic lab=padn}
T {esd} -100 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/diodevdd_2kv.sym} 0 0 0 0 {name=Dvdd0 model=diodevdd_2kv m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l26 sig_type=std_logic lab=padp}
C {lab_pin.sym} -30 0 0 0 {name=l27 sig_type=std_logic lab=vss}
C {sg13g2_pr/diodevss_2kv.sym} 200 0 0 0 {name=Dvss0 model=diodevss_2kv m=1 spiceprefix=X}
C {lab_pin.sym} 170 0 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 -30 0 0 {name=l29 sig_type=std_logic lab=padp}
C {lab_pin.sym} 200 30 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/diodevdd_2kv.sym} 400 0 0 0 {name=Dvdd1 model=diodevdd_2kv m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 30 0 0 {name=l32 sig_type=std_logic lab=padn}
C {lab_pin.sym} 370 0 0 0 {name=l33 sig_type=std_logic lab=vss}
C {sg13g2_pr/diodevss_2kv.sym} 600 0 0 0 {name=Dvss1 model=diodevss_2kv m=1 spiceprefix=X}
C {lab_pin.sym} 570 0 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 -30 0 0 {name=l35 sig_type=std_logic lab=padn}
C {lab_pin.sym} 600 30 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/nmoscl_2.sym} 800 0 0 0 {name=Dclamp model=nmoscl_2 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 30 0 0 {name=l38 sig_type=std_logic lab=vss}
T {pad bias} 1000 -60 0 0 0.2 0.2 {}
T {about 48 kohm each, 12 uA a pad} 1000 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=Rbias0 w=0.5u l=47u model=rppd body=vss spiceprefix=X b=1 m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 30 0 0 {name=l40 sig_type=std_logic lab=padp}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=Rbias1 w=0.5u l=47u model=rppd body=vss spiceprefix=X b=1 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l41 sig_type=std_logic lab=padp}
C {lab_pin.sym} 1200 30 0 0 {name=l42 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1400 0 0 0 {name=Rbias2 w=0.5u l=47u model=rppd body=vss spiceprefix=X b=1 m=1}
C {lab_pin.sym} 1400 -30 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 30 0 0 {name=l44 sig_type=std_logic lab=padn}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=Rbias3 w=0.5u l=47u model=rppd body=vss spiceprefix=X b=1 m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l45 sig_type=std_logic lab=padn}
C {lab_pin.sym} 1600 30 0 0 {name=l46 sig_type=std_logic lab=vss}
