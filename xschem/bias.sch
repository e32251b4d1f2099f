v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mitwell bias generator} -900 -800 0 0 0.4 0.4 {}
C {iopin.sym} -900 -700 0 0 {name=p1 lab=vdd}
C {iopin.sym} -900 -670 0 0 {name=p2 lab=vss}
C {iopin.sym} -900 -640 0 0 {name=p3 lab=pd}
C {iopin.sym} -900 -610 0 0 {name=p4 lab=pdb}
C {iopin.sym} -900 -580 0 0 {name=p5 lab=vbp}
C {iopin.sym} -900 -550 0 0 {name=p6 lab=vbn}
C {iopin.sym} -900 -520 0 0 {name=p7 lab=vcn}
C {iopin.sym} -900 -490 0 0 {name=p8 lab=vcp}
T {start-up} -900 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -800 -300 0 0 {name=MS2 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -820 -300 0 0 {name=l1 sig_type=std_logic lab=vbp_raw}
C {lab_pin.sym} -780 -330 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -780 -270 0 1 {name=l3 sig_type=std_logic lab=sense}
C {lab_pin.sym} -780 -300 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {senses a running loop} -890 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -780 -100 0 0 {name=C1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -780 -130 0 1 {name=l5 sig_type=std_logic lab=sense}
C {lab_pin.sym} -780 -70 0 1 {name=l6 sig_type=std_logic lab=vss}
T {holds sense low at power-up} -870 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -800 100 0 0 {name=MS3 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -820 100 0 0 {name=l7 sig_type=std_logic lab=pd}
C {lab_pin.sym} -780 70 0 1 {name=l8 sig_type=std_logic lab=sense}
C {lab_pin.sym} -780 130 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} -780 100 0 1 {name=l10 sig_type=std_logic lab=vss}
T {resets sense in power-down} -890 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 -300 0 0 {name=MS4 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -520 -300 0 0 {name=l11 sig_type=std_logic lab=pd}
C {lab_pin.sym} -480 -330 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -480 -270 0 1 {name=l13 sig_type=std_logic lab=nor_mid}
C {lab_pin.sym} -480 -300 0 1 {name=l14 sig_type=std_logic lab=vdd}
T {NOR of sense and pd} -590 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 -150 0 0 {name=MS5 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -520 -150 0 0 {name=l15 sig_type=std_logic lab=sense}
C {lab_pin.sym} -480 -180 0 1 {name=l16 sig_type=std_logic lab=nor_mid}
C {lab_pin.sym} -480 -120 0 1 {name=l17 sig_type=std_logic lab=kick}
C {lab_pin.sym} -480 -150 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} -560 100 0 0 {name=MS6 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -580 100 0 0 {name=l19 sig_type=std_logic lab=sense}
C {lab_pin.sym} -540 70 0 1 {name=l20 sig_type=std_logic lab=kick}
C {lab_pin.sym} -540 130 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} -540 100 0 1 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 100 0 0 {name=MS7 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -420 100 0 0 {name=l23 sig_type=std_logic lab=pd}
C {lab_pin.sym} -380 70 0 1 {name=l24 sig_type=std_logic lab=kick}
C {lab_pin.sym} -380 130 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} -380 100 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 -100 0 0 {name=MS1 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -220 -100 0 0 {name=l27 sig_type=std_logic lab=kick}
C {lab_pin.sym} -180 -130 0 1 {name=l28 sig_type=std_logic lab=vbp_raw}
C {lab_pin.sym} -180 -70 0 1 {name=l29 sig_type=std_logic lab=ngate}
C {lab_pin.sym} -180 -100 0 1 {name=l30 sig_type=std_logic lab=vss}
T {long, limits the kick} -290 -50 0 0 0.2 0.2 {}
T {beta multiplier, K = 8} 0 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=MP1 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l31 sig_type=std_logic lab=vbp_raw}
C {lab_pin.sym} 20 -330 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -270 0 1 {name=l33 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 20 -300 0 1 {name=l34 sig_type=std_logic lab=vdd}
T {same as MP2} -90 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -300 0 0 {name=MP2 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -300 0 0 {name=l35 sig_type=std_logic lab=vbp_raw}
C {lab_pin.sym} 320 -330 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -270 0 1 {name=l37 sig_type=std_logic lab=vbp_raw}
C {lab_pin.sym} 320 -300 0 1 {name=l38 sig_type=std_logic lab=vdd}
T {core PMOS unit, 4 uA} 210 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=MN1 l=1u w=10u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l39 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 20 70 0 1 {name=l40 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 20 130 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l42 sig_type=std_logic lab=vss}
T {unit diode, weak inversion} -90 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 100 0 0 {name=MN2 l=1u w=10u ng=1 m=32 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 100 0 0 {name=l43 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 320 70 0 1 {name=l44 sig_type=std_logic lab=vbp_raw}
C {lab_pin.sym} 320 130 0 1 {name=l45 sig_type=std_logic lab=rtop}
C {lab_pin.sym} 320 100 0 1 {name=l46 sig_type=std_logic lab=vss}
T {eight times MN1} 210 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 300 0 0 {name=R1 w=0.5e-6 l=34.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 270 0 1 {name=l47 sig_type=std_logic lab=rtop}
C {lab_pin.sym} 320 330 0 1 {name=l48 sig_type=std_logic lab=vss}
T {sets 4 uA at tt} 230 350 0 0 0.2 0.2 {}
T {sink bias} 600 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -300 0 0 {name=MP3 l=2u w=4.93u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -300 0 0 {name=l49 sig_type=std_logic lab=vbp_raw}
C {lab_pin.sym} 620 -330 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -270 0 1 {name=l51 sig_type=std_logic lab=vbn_raw}
C {lab_pin.sym} 620 -300 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {half of MP2, trimmed for Vds} 510 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 100 0 0 {name=MN3 l=7u w=1.77u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 100 0 0 {name=l53 sig_type=std_logic lab=vbn_raw}
C {lab_pin.sym} 620 70 0 1 {name=l54 sig_type=std_logic lab=vbn_raw}
C {lab_pin.sym} 620 130 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 100 0 1 {name=l56 sig_type=std_logic lab=vss}
T {sink replica, same L as the sinks, into the vbn filter} 510 150 0 0 0.2 0.2 {}
T {n cascode bias} 900 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -300 0 0 {name=MP4 l=2u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -300 0 0 {name=l57 sig_type=std_logic lab=vbp_raw}
C {lab_pin.sym} 920 -330 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -270 0 1 {name=l59 sig_type=std_logic lab=vcn_raw}
C {lab_pin.sym} 920 -300 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {about 1 uA} 810 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -50 0 0 {name=MN4 l=1u w=2.86u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -50 0 0 {name=l61 sig_type=std_logic lab=vcn_raw}
C {lab_pin.sym} 920 -80 0 1 {name=l62 sig_type=std_logic lab=vcn_raw}
C {lab_pin.sym} 920 -20 0 1 {name=l63 sig_type=std_logic lab=nfoot}
C {lab_pin.sym} 920 -50 0 1 {name=l64 sig_type=std_logic lab=vss}
T {cascode replica at the cascodes current density} 810 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 150 0 0 {name=MN5 l=1u w=80u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 880 150 0 0 {name=l65 sig_type=std_logic lab=vbn_raw}
C {lab_pin.sym} 920 120 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 180 0 1 {name=l67 sig_type=std_logic lab=nfoot}
C {lab_pin.sym} 920 150 0 1 {name=l68 sig_type=std_logic lab=vss}
T {follower from vbn: nfoot sits a weak-inversion Vgs below vbn, so the fold node tracks the sinks Vdsat} 810 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1150 150 0 0 {name=MN6 l=7u w=1.38u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1130 150 0 0 {name=l69 sig_type=std_logic lab=vbn_raw}
C {lab_pin.sym} 1170 120 0 1 {name=l70 sig_type=std_logic lab=nfoot}
C {lab_pin.sym} 1170 180 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1170 150 0 1 {name=l72 sig_type=std_logic lab=vss}
T {sink replica at the sinks current density, carries MN4 and the follower} 1060 200 0 0 0.2 0.2 {}
T {p cascode bias} 1400 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -300 0 0 {name=MP6 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -300 0 0 {name=l73 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1420 -330 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 -270 0 1 {name=l75 sig_type=std_logic lab=phead}
C {lab_pin.sym} 1420 -300 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {mirror Vsd above Vdsat} 1310 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -100 0 0 {name=MP5 l=1u w=40u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -100 0 0 {name=l77 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1420 -130 0 1 {name=l78 sig_type=std_logic lab=phead}
C {lab_pin.sym} 1420 -70 0 1 {name=l79 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1420 -100 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {cascode replica, wide so MP6 stays saturated} 1310 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 150 0 0 {name=MN7 l=7u w=0.84u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 150 0 0 {name=l81 sig_type=std_logic lab=vbn_raw}
C {lab_pin.sym} 1420 120 0 1 {name=l82 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1420 180 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 150 0 1 {name=l84 sig_type=std_logic lab=vss}
T {about 1 uA} 1310 200 0 0 0.2 0.2 {}
T {power-down clamps} 1700 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -300 0 0 {name=MC1 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 -300 0 0 {name=l85 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1720 -330 0 1 {name=l86 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 -270 0 1 {name=l87 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1720 -300 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -300 0 0 {name=MC2 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 -300 0 0 {name=l89 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1920 -330 0 1 {name=l90 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1920 -270 0 1 {name=l91 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1920 -300 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 100 0 0 {name=MC3 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 100 0 0 {name=l93 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1720 70 0 1 {name=l94 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 1720 130 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 100 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 100 0 0 {name=MC4 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 100 0 0 {name=l97 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1920 70 0 1 {name=l98 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1920 130 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 100 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 100 0 0 {name=MC5 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 100 0 0 {name=l101 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2120 70 0 1 {name=l102 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 2120 130 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 100 0 1 {name=l104 sig_type=std_logic lab=vss}
T {output filters} 2400 -440 0 0 0.3 0.3 {}
T {gate nodes draw no current, so a high R costs no headroom} 2400 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2400 -300 0 0 {name=R2 w=0.5u l=482u model=rhigh body=vdd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 -330 0 1 {name=l105 sig_type=std_logic lab=vbp_raw}
C {lab_pin.sym} 2400 -270 0 1 {name=l106 sig_type=std_logic lab=vbp}
T {1.56 Mohm} 2430 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2600 -240 0 0 {name=C2 model=cap_cmim w=60u l=60u m=1 spiceprefix=X}
C {lab_pin.sym} 2600 -270 0 1 {name=l109 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2600 -210 0 1 {name=l110 sig_type=std_logic lab=vdd}
T {5.4 pF, with the core load 9 kHz at tt, tail and buffer noise} 2630 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2400 20 0 0 {name=R4 w=0.5u l=1200u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 -10 0 1 {name=l111 sig_type=std_logic lab=vcn_raw}
C {lab_pin.sym} 2400 50 0 1 {name=l112 sig_type=std_logic lab=vcn}
T {3.9 Mohm} 2430 70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2600 80 0 0 {name=C3 model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 2600 50 0 1 {name=l115 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 2600 110 0 1 {name=l116 sig_type=std_logic lab=vss}
T {2.4 pF, 16 kHz at tt, fold node noise} 2630 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -500 0 0 {name=MS8 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 -500 0 0 {name=l117 sig_type=std_logic lab=release}
C {lab_pin.sym} 2420 -530 0 1 {name=l118 sig_type=std_logic lab=vbp_raw}
C {lab_pin.sym} 2420 -470 0 1 {name=l119 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2420 -500 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {shorts the vbp filter until the loop has settled, so vbp leaves the start at its running level} 2450 -560 0 0 0.2 0.2 {}
T {filter bypass hold} -900 450 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -800 550 0 0 {name=MS11 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -820 550 0 0 {name=l121 sig_type=std_logic lab=kick}
C {lab_pin.sym} -780 520 0 1 {name=l122 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -780 580 0 1 {name=l123 sig_type=std_logic lab=hold_feed}
C {lab_pin.sym} -780 550 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {feeds hold once the kick stops} -890 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -600 550 0 0 {name=MS9 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -620 550 0 0 {name=l125 sig_type=std_logic lab=vbp_raw}
C {lab_pin.sym} -580 520 0 1 {name=l126 sig_type=std_logic lab=hold_feed}
C {lab_pin.sym} -580 580 0 1 {name=l127 sig_type=std_logic lab=hold}
C {lab_pin.sym} -580 550 0 1 {name=l128 sig_type=std_logic lab=vdd}
T {MP2 / 10, hold tracks the loop} -690 600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -580 750 0 0 {name=C4 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -580 720 0 1 {name=l129 sig_type=std_logic lab=hold}
C {lab_pin.sym} -580 780 0 1 {name=l130 sig_type=std_logic lab=vss}
T {1.9 pF, hold of about 8 us at ss, long enough to charge the vbn and vcn filters} -690 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 750 0 0 {name=MS10 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -420 750 0 0 {name=l131 sig_type=std_logic lab=pd}
C {lab_pin.sym} -380 720 0 1 {name=l132 sig_type=std_logic lab=hold}
C {lab_pin.sym} -380 780 0 1 {name=l133 sig_type=std_logic lab=vss}
C {lab_pin.sym} -380 750 0 1 {name=l134 sig_type=std_logic lab=vss}
T {clears hold in power-down} -490 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 550 0 0 {name=MS12 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -220 550 0 0 {name=l135 sig_type=std_logic lab=hold}
C {lab_pin.sym} -180 520 0 1 {name=l136 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 580 0 1 {name=l137 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} -180 550 0 1 {name=l138 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 750 0 0 {name=MS13 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -220 750 0 0 {name=l139 sig_type=std_logic lab=hold}
C {lab_pin.sym} -180 720 0 1 {name=l140 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} -180 780 0 1 {name=l141 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 750 0 1 {name=l142 sig_type=std_logic lab=vss}
T {squares the hold ramp} -290 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 550 0 0 {name=MS14 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 550 0 0 {name=l143 sig_type=std_logic lab=vbp_raw}
C {lab_pin.sym} 20 520 0 1 {name=l144 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 580 0 1 {name=l145 sig_type=std_logic lab=release}
C {lab_pin.sym} 20 550 0 1 {name=l146 sig_type=std_logic lab=vdd}
T {MP2 / 10, slow release ramp} -90 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 750 0 0 {name=MS15 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 750 0 0 {name=l147 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 20 720 0 1 {name=l148 sig_type=std_logic lab=release}
C {lab_pin.sym} 20 780 0 1 {name=l149 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 750 0 1 {name=l150 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 220 750 0 0 {name=C5 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 220 720 0 1 {name=l151 sig_type=std_logic lab=release}
C {lab_pin.sym} 220 780 0 1 {name=l152 sig_type=std_logic lab=vss}
T {54 fF, MS8 opens over 0.5 us} 130 800 0 0 0.2 0.2 {}
T {and the loop absorbs its charge} 130 825 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2400 320 0 0 {name=R5 w=0.5u l=1200u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 290 0 1 {name=l153 sig_type=std_logic lab=vbn_raw}
C {lab_pin.sym} 2400 350 0 1 {name=l154 sig_type=std_logic lab=vbn}
T {3.9 Mohm, with the core 3.75 pF and the sink gates 6 kHz at tt} 2430 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 320 0 0 {name=MS16 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 320 0 0 {name=l155 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 2820 290 0 1 {name=l156 sig_type=std_logic lab=vbn_raw}
C {lab_pin.sym} 2820 350 0 1 {name=l157 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2820 320 0 1 {name=l158 sig_type=std_logic lab=vss}
T {shorts the vbn filter through the hold} 2730 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 20 0 0 {name=MS17 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 20 0 0 {name=l159 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 2820 -10 0 1 {name=l160 sig_type=std_logic lab=vcn_raw}
C {lab_pin.sym} 2820 50 0 1 {name=l161 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 2820 20 0 1 {name=l162 sig_type=std_logic lab=vss}
T {shorts the vcn filter through the hold} 2730 70 0 0 0.2 0.2 {}
