v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {1.2 V to 3.3 V level shifter} -520 -340 0 0 0.4 0.4 {}
T {kit inverters on vddd} -500 50 0 0 0.2 0.2 {}
T {wide, overpowers pull-up at 1.08 V} 40 190 0 0 0.2 0.2 {}
T {weak long pull-up} 40 -200 0 0 0.2 0.2 {}
T {drives 0.5 pF switch gates} 500 -200 0 0 0.2 0.2 {}
C {iopin.sym} -500 -280 0 0 {name=p1 lab=vdd}
C {iopin.sym} -500 -250 0 0 {name=p2 lab=vddd}
C {iopin.sym} -500 -220 0 0 {name=p3 lab=vss}
C {iopin.sym} -500 -190 0 0 {name=p4 lab=a}
C {iopin.sym} -500 -160 0 0 {name=p5 lab=q}
C {iopin.sym} -500 -130 0 0 {name=p6 lab=qb}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -440 0 0 0 {name=x1 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -480 0 0 0 {name=l1 sig_type=std_logic lab=a}
C {lab_pin.sym} -400 0 0 1 {name=l2 sig_type=std_logic lab=a_inv}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -240 0 0 0 {name=x2 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -280 0 0 0 {name=l3 sig_type=std_logic lab=a_inv}
C {lab_pin.sym} -200 0 0 1 {name=l4 sig_type=std_logic lab=a_buf}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -120 0 0 {name=M1 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -120 0 0 {name=l5 sig_type=std_logic lab=latch}
C {lab_pin.sym} 20 -150 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -90 0 1 {name=l7 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} 20 -120 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 120 0 0 {name=M2 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 120 0 0 {name=l9 sig_type=std_logic lab=a_buf}
C {lab_pin.sym} 20 90 0 1 {name=l10 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} 20 150 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 120 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -120 0 0 {name=M3 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -120 0 0 {name=l13 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} 260 -150 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 -90 0 1 {name=l15 sig_type=std_logic lab=latch}
C {lab_pin.sym} 260 -120 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 120 0 0 {name=M4 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 120 0 0 {name=l17 sig_type=std_logic lab=a_inv}
C {lab_pin.sym} 260 90 0 1 {name=l18 sig_type=std_logic lab=latch}
C {lab_pin.sym} 260 150 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 120 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 -120 0 0 {name=M5 l=0.45u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 460 -120 0 0 {name=l21 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} 500 -150 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 -90 0 1 {name=l23 sig_type=std_logic lab=q}
C {lab_pin.sym} 500 -120 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 120 0 0 {name=M6 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 460 120 0 0 {name=l25 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} 500 90 0 1 {name=l26 sig_type=std_logic lab=q}
C {lab_pin.sym} 500 150 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 120 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 -120 0 0 {name=M7 l=0.45u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 700 -120 0 0 {name=l29 sig_type=std_logic lab=latch}
C {lab_pin.sym} 740 -150 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 -90 0 1 {name=l31 sig_type=std_logic lab=qb}
C {lab_pin.sym} 740 -120 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 120 0 0 {name=M8 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 120 0 0 {name=l33 sig_type=std_logic lab=latch}
C {lab_pin.sym} 740 90 0 1 {name=l34 sig_type=std_logic lab=qb}
C {lab_pin.sym} 740 150 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 120 0 1 {name=l36 sig_type=std_logic lab=vss}
