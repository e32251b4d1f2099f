v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=in}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=vref}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=vo}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=vbp}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=vbn}
C {iopin.sym} -400 -190 0 0 {name=p8 lab=vcn}
C {iopin.sym} -400 -160 0 0 {name=p9 lab=vcp}
T {PMOS-input folded cascode} -400 -460 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -500 0 0 {name=M1 l=2u w=275u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -500 0 0 {name=l1 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 320 -470 0 1 {name=l2 sig_type=std_logic lab=cs}
C {lab_pin.sym} 320 -530 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -500 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {tail 110 uA, low Vdsat for slow corner} 340 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -300 0 0 {name=M2 l=0.5u w=1000u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -300 0 0 {name=l5 sig_type=std_logic lab=in}
C {lab_pin.sym} 120 -270 0 1 {name=l6 sig_type=std_logic lab=fa}
C {lab_pin.sym} 120 -330 0 1 {name=l7 sig_type=std_logic lab=cs}
C {lab_pin.sym} 120 -300 0 1 {name=l8 sig_type=std_logic lab=cs}
T {inverting input, weak inversion} 140 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -300 0 0 {name=M3 l=0.5u w=1000u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -300 0 0 {name=l9 sig_type=std_logic lab=vref}
C {lab_pin.sym} 520 -270 0 1 {name=l10 sig_type=std_logic lab=fb}
C {lab_pin.sym} 520 -330 0 1 {name=l11 sig_type=std_logic lab=cs}
C {lab_pin.sym} 520 -300 0 1 {name=l12 sig_type=std_logic lab=cs}
T {500 um2 for 1/f, well on source} 540 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 100 0 0 {name=M4 l=7u w=56u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 80 100 0 0 {name=l13 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 120 70 0 1 {name=l14 sig_type=std_logic lab=fa}
C {lab_pin.sym} 120 130 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 100 0 1 {name=l16 sig_type=std_logic lab=vss}
T {sink 68 uA, Vdsat 0.41 V at fast, saturated at every corner} 140 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 100 0 0 {name=M5 l=7u w=56u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 100 0 0 {name=l17 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 520 70 0 1 {name=l18 sig_type=std_logic lab=fb}
C {lab_pin.sym} 520 130 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 100 0 1 {name=l20 sig_type=std_logic lab=vss}
T {392 um2 for 1/f, L of the bias replicas} 540 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -100 0 0 {name=M6 l=1u w=40u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 80 -100 0 0 {name=l21 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 120 -130 0 1 {name=l22 sig_type=std_logic lab=vo}
C {lab_pin.sym} 120 -70 0 1 {name=l23 sig_type=std_logic lab=fa}
C {lab_pin.sym} 120 -100 0 1 {name=l24 sig_type=std_logic lab=vss}
T {cascode 13 uA, 40 um so it stays saturated at vo 0.69 V} 140 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -100 0 0 {name=M7 l=1u w=40u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -100 0 0 {name=l25 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 520 -130 0 1 {name=l26 sig_type=std_logic lab=db}
C {lab_pin.sym} 520 -70 0 1 {name=l27 sig_type=std_logic lab=fb}
C {lab_pin.sym} 520 -100 0 1 {name=l28 sig_type=std_logic lab=vss}
T {cascode 13 uA, same as M6} 540 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -500 0 0 {name=M8 l=4u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -500 0 0 {name=l29 sig_type=std_logic lab=db}
C {lab_pin.sym} 920 -470 0 1 {name=l30 sig_type=std_logic lab=pa}
C {lab_pin.sym} 920 -530 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -500 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {mirror, long L for output resistance, 16 um for less gm noise} 940 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -500 0 0 {name=M9 l=4u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -500 0 0 {name=l33 sig_type=std_logic lab=db}
C {lab_pin.sym} 1320 -470 0 1 {name=l34 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1320 -530 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 -500 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {mirror diode side, 13 uA} 1340 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -300 0 0 {name=M10 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -300 0 0 {name=l37 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 920 -270 0 1 {name=l38 sig_type=std_logic lab=vo}
C {lab_pin.sym} 920 -330 0 1 {name=l39 sig_type=std_logic lab=pa}
C {lab_pin.sym} 920 -300 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {wide-swing cascode} 940 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -300 0 0 {name=M11 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -300 0 0 {name=l41 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1320 -270 0 1 {name=l42 sig_type=std_logic lab=db}
C {lab_pin.sym} 1320 -330 0 1 {name=l43 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1320 -300 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {wide-swing cascode} 1340 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 100 0 0 {name=C1 model=cap_cmim w=60u l=60u m=1 spiceprefix=X}
C {lab_pin.sym} 900 70 0 1 {name=l45 sig_type=std_logic lab=vo}
C {lab_pin.sym} 900 130 0 1 {name=l46 sig_type=std_logic lab=vss}
T {5.4 pF, 0 pF phase margin} 930 90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 100 0 0 {name=C2 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 70 0 1 {name=l47 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1300 130 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {7.4 pF, holds the tail's Vsg against vdd ripple} 1330 90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1700 100 0 0 {name=C3 model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
C {lab_pin.sym} 1700 70 0 1 {name=l49 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1700 130 0 1 {name=l50 sig_type=std_logic lab=vss}
T {bias bypass} 1730 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 300 0 0 {name=M12 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 880 300 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 270 0 1 {name=l52 sig_type=std_logic lab=fb}
C {lab_pin.sym} 920 330 0 1 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 300 0 1 {name=l54 sig_type=std_logic lab=cs}
T {fold clamp, well on cs lifts |Vt| so it is off at rest} 940 290 0 0 0.2 0.2 {}
