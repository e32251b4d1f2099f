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
C {iopin.sym} -300 -50 0 0 {name=p10 lab=vdd_quiet}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -120 0 0 {name=M1 l=0.45u w=48u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -120 0 0 {name=l1 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 20 -150 0 1 {name=l2 sig_type=std_logic lab=vo}
C {lab_pin.sym} 20 -90 0 1 {name=l3 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 -120 0 1 {name=l4 sig_type=std_logic lab=vdd_quiet}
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
C {lab_pin.sym} 620 -120 0 1 {name=l20 sig_type=std_logic lab=vdd_quiet}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 120 0 0 {name=M6 l=0.45u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 120 0 0 {name=l21 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 620 90 0 1 {name=l22 sig_type=std_logic lab=in}
C {lab_pin.sym} 620 150 0 1 {name=l23 sig_type=std_logic lab=in}
C {lab_pin.sym} 620 120 0 1 {name=l24 sig_type=std_logic lab=vss}
T {Quiet rail for the reset gate and its level shifter} 900 -380 0 0 0.3 0.3 {}
T {recharges the rail in reset, wide to refill it after the release} 960 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -120 0 0 {name=M7 l=0.45u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -120 0 0 {name=l25 sig_type=std_logic lab=bypass_gate}
C {lab_pin.sym} 920 -150 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -90 0 1 {name=l27 sig_type=std_logic lab=vdd_quiet}
C {lab_pin.sym} 920 -120 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {10 Mohm in 16 pieces over the substrate, so no stray reaches vdd} 900 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 900 150 0 0 {name=R1 w=0.5u l=192.8u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 120 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 180 0 1 {name=l30 sig_type=std_logic lab=filter_1}
C {sg13g2_pr/rhigh.sym} 1020 150 0 0 {name=R2 w=0.5u l=192.8u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 120 0 1 {name=l31 sig_type=std_logic lab=filter_1}
C {lab_pin.sym} 1020 180 0 1 {name=l32 sig_type=std_logic lab=filter_2}
C {sg13g2_pr/rhigh.sym} 1140 150 0 0 {name=R3 w=0.5u l=192.8u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 120 0 1 {name=l33 sig_type=std_logic lab=filter_2}
C {lab_pin.sym} 1140 180 0 1 {name=l34 sig_type=std_logic lab=filter_3}
C {sg13g2_pr/rhigh.sym} 1260 150 0 0 {name=R4 w=0.5u l=192.8u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 120 0 1 {name=l35 sig_type=std_logic lab=filter_3}
C {lab_pin.sym} 1260 180 0 1 {name=l36 sig_type=std_logic lab=filter_4}
C {sg13g2_pr/rhigh.sym} 1380 150 0 0 {name=R5 w=0.5u l=192.8u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1380 120 0 1 {name=l37 sig_type=std_logic lab=filter_4}
C {lab_pin.sym} 1380 180 0 1 {name=l38 sig_type=std_logic lab=filter_5}
C {sg13g2_pr/rhigh.sym} 1500 150 0 0 {name=R6 w=0.5u l=192.8u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 120 0 1 {name=l39 sig_type=std_logic lab=filter_5}
C {lab_pin.sym} 1500 180 0 1 {name=l40 sig_type=std_logic lab=filter_6}
C {sg13g2_pr/rhigh.sym} 1620 150 0 0 {name=R7 w=0.5u l=192.8u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1620 120 0 1 {name=l41 sig_type=std_logic lab=filter_6}
C {lab_pin.sym} 1620 180 0 1 {name=l42 sig_type=std_logic lab=filter_7}
C {sg13g2_pr/rhigh.sym} 1740 150 0 0 {name=R8 w=0.5u l=192.8u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1740 120 0 1 {name=l43 sig_type=std_logic lab=filter_7}
C {lab_pin.sym} 1740 180 0 1 {name=l44 sig_type=std_logic lab=filter_8}
C {sg13g2_pr/rhigh.sym} 1860 150 0 0 {name=R9 w=0.5u l=192.8u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1860 120 0 1 {name=l45 sig_type=std_logic lab=filter_8}
C {lab_pin.sym} 1860 180 0 1 {name=l46 sig_type=std_logic lab=filter_9}
C {sg13g2_pr/rhigh.sym} 1980 150 0 0 {name=R10 w=0.5u l=192.8u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1980 120 0 1 {name=l47 sig_type=std_logic lab=filter_9}
C {lab_pin.sym} 1980 180 0 1 {name=l48 sig_type=std_logic lab=filter_10}
C {sg13g2_pr/rhigh.sym} 2100 150 0 0 {name=R11 w=0.5u l=192.8u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 120 0 1 {name=l49 sig_type=std_logic lab=filter_10}
C {lab_pin.sym} 2100 180 0 1 {name=l50 sig_type=std_logic lab=filter_11}
C {sg13g2_pr/rhigh.sym} 2220 150 0 0 {name=R12 w=0.5u l=192.8u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2220 120 0 1 {name=l51 sig_type=std_logic lab=filter_11}
C {lab_pin.sym} 2220 180 0 1 {name=l52 sig_type=std_logic lab=filter_12}
C {sg13g2_pr/rhigh.sym} 2340 150 0 0 {name=R13 w=0.5u l=192.8u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2340 120 0 1 {name=l53 sig_type=std_logic lab=filter_12}
C {lab_pin.sym} 2340 180 0 1 {name=l54 sig_type=std_logic lab=filter_13}
C {sg13g2_pr/rhigh.sym} 2460 150 0 0 {name=R14 w=0.5u l=192.8u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2460 120 0 1 {name=l55 sig_type=std_logic lab=filter_13}
C {lab_pin.sym} 2460 180 0 1 {name=l56 sig_type=std_logic lab=filter_14}
C {sg13g2_pr/rhigh.sym} 2580 150 0 0 {name=R15 w=0.5u l=192.8u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2580 120 0 1 {name=l57 sig_type=std_logic lab=filter_14}
C {lab_pin.sym} 2580 180 0 1 {name=l58 sig_type=std_logic lab=filter_15}
C {sg13g2_pr/rhigh.sym} 2700 150 0 0 {name=R16 w=0.5u l=192.8u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 120 0 1 {name=l59 sig_type=std_logic lab=filter_15}
C {lab_pin.sym} 2700 180 0 1 {name=l60 sig_type=std_logic lab=vdd_quiet}
C {sg13g2_pr/cap_cmim.sym} 900 330 0 0 {name=C1 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 900 300 0 1 {name=l61 sig_type=std_logic lab=vdd_quiet}
C {lab_pin.sym} 900 360 0 1 {name=l62 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1100 330 0 0 {name=C2 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 1100 300 0 1 {name=l63 sig_type=std_logic lab=vdd_quiet}
C {lab_pin.sym} 1100 360 0 1 {name=l64 sig_type=std_logic lab=vss}
T {10 pF, 100 us with the 10 Mohm at tt} 930 390 0 0 0.2 0.2 {}
T {5 Mohm delay, holds the bypass on about 0.5 us past the release while the rail takes back the charge of the switch gates} 900 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 900 -460 0 0 {name=R17 w=0.5u l=192.8u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -490 0 1 {name=l67 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 900 -430 0 1 {name=l68 sig_type=std_logic lab=delay_1}
C {sg13g2_pr/rhigh.sym} 1020 -460 0 0 {name=R18 w=0.5u l=192.8u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 -490 0 1 {name=l69 sig_type=std_logic lab=delay_1}
C {lab_pin.sym} 1020 -430 0 1 {name=l70 sig_type=std_logic lab=delay_2}
C {sg13g2_pr/rhigh.sym} 1140 -460 0 0 {name=R19 w=0.5u l=192.8u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 -490 0 1 {name=l71 sig_type=std_logic lab=delay_2}
C {lab_pin.sym} 1140 -430 0 1 {name=l72 sig_type=std_logic lab=delay_3}
C {sg13g2_pr/rhigh.sym} 1260 -460 0 0 {name=R20 w=0.5u l=192.8u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 -490 0 1 {name=l73 sig_type=std_logic lab=delay_3}
C {lab_pin.sym} 1260 -430 0 1 {name=l74 sig_type=std_logic lab=delay_4}
C {sg13g2_pr/rhigh.sym} 1380 -460 0 0 {name=R21 w=0.5u l=192.8u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1380 -490 0 1 {name=l75 sig_type=std_logic lab=delay_4}
C {lab_pin.sym} 1380 -430 0 1 {name=l76 sig_type=std_logic lab=delay_5}
C {sg13g2_pr/rhigh.sym} 1500 -460 0 0 {name=R22 w=0.5u l=192.8u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -490 0 1 {name=l77 sig_type=std_logic lab=delay_5}
C {lab_pin.sym} 1500 -430 0 1 {name=l78 sig_type=std_logic lab=delay_6}
C {sg13g2_pr/rhigh.sym} 1620 -460 0 0 {name=R23 w=0.5u l=192.8u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1620 -490 0 1 {name=l79 sig_type=std_logic lab=delay_6}
C {lab_pin.sym} 1620 -430 0 1 {name=l80 sig_type=std_logic lab=delay_7}
C {sg13g2_pr/rhigh.sym} 1740 -460 0 0 {name=R24 w=0.5u l=192.8u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1740 -490 0 1 {name=l81 sig_type=std_logic lab=delay_7}
C {lab_pin.sym} 1740 -430 0 1 {name=l82 sig_type=std_logic lab=bypass_gate}
