v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=vo}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=out}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=vbp}
T {PMOS source follower} -400 -460 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -200 0 0 {name=M1 l=2u w=40u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -200 0 0 {name=l1 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 120 -170 0 1 {name=l2 sig_type=std_logic lab=out}
C {lab_pin.sym} 120 -230 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 -200 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {16 uA, 4x the reference} 140 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 0 0 0 {name=M2 l=1u w=200u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 80 0 0 0 {name=l5 sig_type=std_logic lab=vo}
C {lab_pin.sym} 120 30 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 -30 0 1 {name=l7 sig_type=std_logic lab=out}
C {lab_pin.sym} 120 0 0 1 {name=l8 sig_type=std_logic lab=out}
T {own well on source, gain 0.98+} 140 -10 0 0 0.2 0.2 {}
T {wide for gm, low noise into the wells} 140 40 0 0 0.2 0.2 {}
