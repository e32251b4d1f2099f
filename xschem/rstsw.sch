v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Reset and power-down switches} -320 -380 0 0 0.4 0.4 {}
T {wide for 300 ohm at ss} -60 -220 0 0 0.2 0.2 {}
T {even ng, small drain on in} -60 190 0 0 0.2 0.2 {}
T {small, kohms suffice in power-down} 260 -220 0 0 0.2 0.2 {}
T {half of M1, takes back its charge} 540 -220 0 0 0.2 0.2 {}
T {half of M2, takes back its charge} 540 190 0 0 0.2 0.2 {}
C {iopin.sym} -300 -320 0 0 {name=p1 lab=in}
C {iopin.sym} -300 -290 0 0 {name=p2 lab=vo}
C {iopin.sym} -300 -260 0 0 {name=p3 lab=vret}
C {iopin.sym} -300 -230 0 0 {name=p4 lab=rst}
C {iopin.sym} -300 -200 0 0 {name=p5 lab=rstb}
C {iopin.sym} -300 -170 0 0 {name=p6 lab=pd}
C {iopin.sym} -300 -140 0 0 {name=p7 lab=pdb}
C {iopin.sym} -300 -110 0 0 {name=p8 lab=vdd}
C {iopin.sym} -300 -80 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -120 0 0 {name=M1 l=0.45u w=48u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -120 0 0 {name=l1 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 20 -150 0 1 {name=l2 sig_type=std_logic lab=vo}
C {lab_pin.sym} 20 -90 0 1 {name=l3 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 -120 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 120 0 0 {name=M2 l=0.45u w=12u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 120 0 0 {name=l5 sig_type=std_logic lab=rst}
C {lab_pin.sym} 20 90 0 1 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 150 0 1 {name=l7 sig_type=std_logic lab=vo}
C {lab_pin.sym} 20 120 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 -120 0 0 {name=M3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 300 -120 0 0 {name=l9 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 340 -150 0 1 {name=l10 sig_type=std_logic lab=vret}
C {lab_pin.sym} 340 -90 0 1 {name=l11 sig_type=std_logic lab=vo}
C {lab_pin.sym} 340 -120 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 120 0 0 {name=M4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 300 120 0 0 {name=l13 sig_type=std_logic lab=pd}
C {lab_pin.sym} 340 90 0 1 {name=l14 sig_type=std_logic lab=vo}
C {lab_pin.sym} 340 150 0 1 {name=l15 sig_type=std_logic lab=vret}
C {lab_pin.sym} 340 120 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -120 0 0 {name=M5 l=0.45u w=24u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -120 0 0 {name=l17 sig_type=std_logic lab=rst}
C {lab_pin.sym} 620 -150 0 1 {name=l18 sig_type=std_logic lab=in}
C {lab_pin.sym} 620 -90 0 1 {name=l19 sig_type=std_logic lab=in}
C {lab_pin.sym} 620 -120 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 120 0 0 {name=M6 l=0.45u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 120 0 0 {name=l21 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 620 90 0 1 {name=l22 sig_type=std_logic lab=in}
C {lab_pin.sym} 620 150 0 1 {name=l23 sig_type=std_logic lab=in}
C {lab_pin.sym} 620 120 0 1 {name=l24 sig_type=std_logic lab=vss}
