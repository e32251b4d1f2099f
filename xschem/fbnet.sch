v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=in}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=vo}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=out}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=vret}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=vss}
T {Segmented feedback resistor, well divider, Cf} -400 -560 0 0 0.4 0.4 {}
T {Rf: 8 segments of 4 rhigh pieces, 312.5 kohm each} 0 -480 0 0 0.2 0.2 {}
T {length set on the model width, body on the segment well} 0 -455 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 100 -350 0 0 {name=R1 w=0.5u l=96.4u model=rhigh body=w1 spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -380 0 1 {name=l1 sig_type=std_logic lab=in}
C {lab_pin.sym} 100 -320 0 1 {name=l2 sig_type=std_logic lab=r1}
C {sg13g2_pr/rhigh.sym} 260 -350 0 0 {name=R2 w=0.5u l=96.4u model=rhigh body=w1 spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 -380 0 1 {name=l3 sig_type=std_logic lab=r1}
C {lab_pin.sym} 260 -320 0 1 {name=l4 sig_type=std_logic lab=r2}
C {sg13g2_pr/rhigh.sym} 420 -350 0 0 {name=R3 w=0.5u l=96.4u model=rhigh body=w1 spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 -380 0 1 {name=l5 sig_type=std_logic lab=r2}
C {lab_pin.sym} 420 -320 0 1 {name=l6 sig_type=std_logic lab=r3}
C {sg13g2_pr/rhigh.sym} 580 -350 0 0 {name=R4 w=0.5u l=96.4u model=rhigh body=w1 spiceprefix=X b=0 m=1}
C {lab_pin.sym} 580 -380 0 1 {name=l7 sig_type=std_logic lab=r3}
C {lab_pin.sym} 580 -320 0 1 {name=l8 sig_type=std_logic lab=r4}
C {sg13g2_pr/rhigh.sym} 740 -350 0 0 {name=R5 w=0.5u l=96.4u model=rhigh body=w2 spiceprefix=X b=0 m=1}
C {lab_pin.sym} 740 -380 0 1 {name=l9 sig_type=std_logic lab=r4}
C {lab_pin.sym} 740 -320 0 1 {name=l10 sig_type=std_logic lab=r5}
C {sg13g2_pr/rhigh.sym} 900 -350 0 0 {name=R6 w=0.5u l=96.4u model=rhigh body=w2 spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -380 0 1 {name=l11 sig_type=std_logic lab=r5}
C {lab_pin.sym} 900 -320 0 1 {name=l12 sig_type=std_logic lab=r6}
C {sg13g2_pr/rhigh.sym} 1060 -350 0 0 {name=R7 w=0.5u l=96.4u model=rhigh body=w2 spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1060 -380 0 1 {name=l13 sig_type=std_logic lab=r6}
C {lab_pin.sym} 1060 -320 0 1 {name=l14 sig_type=std_logic lab=r7}
C {sg13g2_pr/rhigh.sym} 1220 -350 0 0 {name=R8 w=0.5u l=96.4u model=rhigh body=w2 spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1220 -380 0 1 {name=l15 sig_type=std_logic lab=r7}
C {lab_pin.sym} 1220 -320 0 1 {name=l16 sig_type=std_logic lab=r8}
C {sg13g2_pr/rhigh.sym} 100 -230 0 0 {name=R9 w=0.5u l=96.4u model=rhigh body=w3 spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -260 0 1 {name=l17 sig_type=std_logic lab=r8}
C {lab_pin.sym} 100 -200 0 1 {name=l18 sig_type=std_logic lab=r9}
C {sg13g2_pr/rhigh.sym} 260 -230 0 0 {name=R10 w=0.5u l=96.4u model=rhigh body=w3 spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 -260 0 1 {name=l19 sig_type=std_logic lab=r9}
C {lab_pin.sym} 260 -200 0 1 {name=l20 sig_type=std_logic lab=r10}
C {sg13g2_pr/rhigh.sym} 420 -230 0 0 {name=R11 w=0.5u l=96.4u model=rhigh body=w3 spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 -260 0 1 {name=l21 sig_type=std_logic lab=r10}
C {lab_pin.sym} 420 -200 0 1 {name=l22 sig_type=std_logic lab=r11}
C {sg13g2_pr/rhigh.sym} 580 -230 0 0 {name=R12 w=0.5u l=96.4u model=rhigh body=w3 spiceprefix=X b=0 m=1}
C {lab_pin.sym} 580 -260 0 1 {name=l23 sig_type=std_logic lab=r11}
C {lab_pin.sym} 580 -200 0 1 {name=l24 sig_type=std_logic lab=r12}
C {sg13g2_pr/rhigh.sym} 740 -230 0 0 {name=R13 w=0.5u l=96.4u model=rhigh body=w4 spiceprefix=X b=0 m=1}
C {lab_pin.sym} 740 -260 0 1 {name=l25 sig_type=std_logic lab=r12}
C {lab_pin.sym} 740 -200 0 1 {name=l26 sig_type=std_logic lab=r13}
C {sg13g2_pr/rhigh.sym} 900 -230 0 0 {name=R14 w=0.5u l=96.4u model=rhigh body=w4 spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -260 0 1 {name=l27 sig_type=std_logic lab=r13}
C {lab_pin.sym} 900 -200 0 1 {name=l28 sig_type=std_logic lab=r14}
C {sg13g2_pr/rhigh.sym} 1060 -230 0 0 {name=R15 w=0.5u l=96.4u model=rhigh body=w4 spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1060 -260 0 1 {name=l29 sig_type=std_logic lab=r14}
C {lab_pin.sym} 1060 -200 0 1 {name=l30 sig_type=std_logic lab=r15}
C {sg13g2_pr/rhigh.sym} 1220 -230 0 0 {name=R16 w=0.5u l=96.4u model=rhigh body=w4 spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1220 -260 0 1 {name=l31 sig_type=std_logic lab=r15}
C {lab_pin.sym} 1220 -200 0 1 {name=l32 sig_type=std_logic lab=r16}
C {sg13g2_pr/rhigh.sym} 100 -110 0 0 {name=R17 w=0.5u l=96.4u model=rhigh body=w5 spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -140 0 1 {name=l33 sig_type=std_logic lab=r16}
C {lab_pin.sym} 100 -80 0 1 {name=l34 sig_type=std_logic lab=r17}
C {sg13g2_pr/rhigh.sym} 260 -110 0 0 {name=R18 w=0.5u l=96.4u model=rhigh body=w5 spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 -140 0 1 {name=l35 sig_type=std_logic lab=r17}
C {lab_pin.sym} 260 -80 0 1 {name=l36 sig_type=std_logic lab=r18}
C {sg13g2_pr/rhigh.sym} 420 -110 0 0 {name=R19 w=0.5u l=96.4u model=rhigh body=w5 spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 -140 0 1 {name=l37 sig_type=std_logic lab=r18}
C {lab_pin.sym} 420 -80 0 1 {name=l38 sig_type=std_logic lab=r19}
C {sg13g2_pr/rhigh.sym} 580 -110 0 0 {name=R20 w=0.5u l=96.4u model=rhigh body=w5 spiceprefix=X b=0 m=1}
C {lab_pin.sym} 580 -140 0 1 {name=l39 sig_type=std_logic lab=r19}
C {lab_pin.sym} 580 -80 0 1 {name=l40 sig_type=std_logic lab=r20}
C {sg13g2_pr/rhigh.sym} 740 -110 0 0 {name=R21 w=0.5u l=96.4u model=rhigh body=w6 spiceprefix=X b=0 m=1}
C {lab_pin.sym} 740 -140 0 1 {name=l41 sig_type=std_logic lab=r20}
C {lab_pin.sym} 740 -80 0 1 {name=l42 sig_type=std_logic lab=r21}
C {sg13g2_pr/rhigh.sym} 900 -110 0 0 {name=R22 w=0.5u l=96.4u model=rhigh body=w6 spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -140 0 1 {name=l43 sig_type=std_logic lab=r21}
C {lab_pin.sym} 900 -80 0 1 {name=l44 sig_type=std_logic lab=r22}
C {sg13g2_pr/rhigh.sym} 1060 -110 0 0 {name=R23 w=0.5u l=96.4u model=rhigh body=w6 spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1060 -140 0 1 {name=l45 sig_type=std_logic lab=r22}
C {lab_pin.sym} 1060 -80 0 1 {name=l46 sig_type=std_logic lab=r23}
C {sg13g2_pr/rhigh.sym} 1220 -110 0 0 {name=R24 w=0.5u l=96.4u model=rhigh body=w6 spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1220 -140 0 1 {name=l47 sig_type=std_logic lab=r23}
C {lab_pin.sym} 1220 -80 0 1 {name=l48 sig_type=std_logic lab=r24}
C {sg13g2_pr/rhigh.sym} 100 10 0 0 {name=R25 w=0.5u l=96.4u model=rhigh body=w7 spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -20 0 1 {name=l49 sig_type=std_logic lab=r24}
C {lab_pin.sym} 100 40 0 1 {name=l50 sig_type=std_logic lab=r25}
C {sg13g2_pr/rhigh.sym} 260 10 0 0 {name=R26 w=0.5u l=96.4u model=rhigh body=w7 spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 -20 0 1 {name=l51 sig_type=std_logic lab=r25}
C {lab_pin.sym} 260 40 0 1 {name=l52 sig_type=std_logic lab=r26}
C {sg13g2_pr/rhigh.sym} 420 10 0 0 {name=R27 w=0.5u l=96.4u model=rhigh body=w7 spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 -20 0 1 {name=l53 sig_type=std_logic lab=r26}
C {lab_pin.sym} 420 40 0 1 {name=l54 sig_type=std_logic lab=r27}
C {sg13g2_pr/rhigh.sym} 580 10 0 0 {name=R28 w=0.5u l=96.4u model=rhigh body=w7 spiceprefix=X b=0 m=1}
C {lab_pin.sym} 580 -20 0 1 {name=l55 sig_type=std_logic lab=r27}
C {lab_pin.sym} 580 40 0 1 {name=l56 sig_type=std_logic lab=r28}
C {sg13g2_pr/rhigh.sym} 740 10 0 0 {name=R29 w=0.5u l=96.4u model=rhigh body=w8 spiceprefix=X b=0 m=1}
C {lab_pin.sym} 740 -20 0 1 {name=l57 sig_type=std_logic lab=r28}
C {lab_pin.sym} 740 40 0 1 {name=l58 sig_type=std_logic lab=r29}
C {sg13g2_pr/rhigh.sym} 900 10 0 0 {name=R30 w=0.5u l=96.4u model=rhigh body=w8 spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -20 0 1 {name=l59 sig_type=std_logic lab=r29}
C {lab_pin.sym} 900 40 0 1 {name=l60 sig_type=std_logic lab=r30}
C {sg13g2_pr/rhigh.sym} 1060 10 0 0 {name=R31 w=0.5u l=96.4u model=rhigh body=w8 spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1060 -20 0 1 {name=l61 sig_type=std_logic lab=r30}
C {lab_pin.sym} 1060 40 0 1 {name=l62 sig_type=std_logic lab=r31}
C {sg13g2_pr/rhigh.sym} 1220 10 0 0 {name=R32 w=0.5u l=96.4u model=rhigh body=w8 spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1220 -20 0 1 {name=l63 sig_type=std_logic lab=r31}
C {lab_pin.sym} 1220 40 0 1 {name=l64 sig_type=std_logic lab=vo}
T {divider: 16 x 18.75 kohm, well k on the tap after unit 2k-1 from vret} 0 170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 260 0 0 {name=R33 w=0.5u l=36.65u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 230 0 1 {name=l65 sig_type=std_logic lab=vret}
C {lab_pin.sym} 100 290 0 1 {name=l66 sig_type=std_logic lab=w1}
C {sg13g2_pr/rppd.sym} 260 260 0 0 {name=R34 w=0.5u l=36.65u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 230 0 1 {name=l67 sig_type=std_logic lab=w1}
C {lab_pin.sym} 260 290 0 1 {name=l68 sig_type=std_logic lab=t2}
C {sg13g2_pr/rppd.sym} 420 260 0 0 {name=R35 w=0.5u l=36.65u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 230 0 1 {name=l69 sig_type=std_logic lab=t2}
C {lab_pin.sym} 420 290 0 1 {name=l70 sig_type=std_logic lab=w2}
C {sg13g2_pr/rppd.sym} 580 260 0 0 {name=R36 w=0.5u l=36.65u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 580 230 0 1 {name=l71 sig_type=std_logic lab=w2}
C {lab_pin.sym} 580 290 0 1 {name=l72 sig_type=std_logic lab=t4}
C {sg13g2_pr/rppd.sym} 740 260 0 0 {name=R37 w=0.5u l=36.65u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 740 230 0 1 {name=l73 sig_type=std_logic lab=t4}
C {lab_pin.sym} 740 290 0 1 {name=l74 sig_type=std_logic lab=w3}
C {sg13g2_pr/rppd.sym} 900 260 0 0 {name=R38 w=0.5u l=36.65u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 230 0 1 {name=l75 sig_type=std_logic lab=w3}
C {lab_pin.sym} 900 290 0 1 {name=l76 sig_type=std_logic lab=t6}
C {sg13g2_pr/rppd.sym} 1060 260 0 0 {name=R39 w=0.5u l=36.65u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1060 230 0 1 {name=l77 sig_type=std_logic lab=t6}
C {lab_pin.sym} 1060 290 0 1 {name=l78 sig_type=std_logic lab=w4}
C {sg13g2_pr/rppd.sym} 1220 260 0 0 {name=R40 w=0.5u l=36.65u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1220 230 0 1 {name=l79 sig_type=std_logic lab=w4}
C {lab_pin.sym} 1220 290 0 1 {name=l80 sig_type=std_logic lab=t8}
C {sg13g2_pr/rppd.sym} 100 380 0 0 {name=R41 w=0.5u l=36.65u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 350 0 1 {name=l81 sig_type=std_logic lab=t8}
C {lab_pin.sym} 100 410 0 1 {name=l82 sig_type=std_logic lab=w5}
C {sg13g2_pr/rppd.sym} 260 380 0 0 {name=R42 w=0.5u l=36.65u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 350 0 1 {name=l83 sig_type=std_logic lab=w5}
C {lab_pin.sym} 260 410 0 1 {name=l84 sig_type=std_logic lab=t10}
C {sg13g2_pr/rppd.sym} 420 380 0 0 {name=R43 w=0.5u l=36.65u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 350 0 1 {name=l85 sig_type=std_logic lab=t10}
C {lab_pin.sym} 420 410 0 1 {name=l86 sig_type=std_logic lab=w6}
C {sg13g2_pr/rppd.sym} 580 380 0 0 {name=R44 w=0.5u l=36.65u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 580 350 0 1 {name=l87 sig_type=std_logic lab=w6}
C {lab_pin.sym} 580 410 0 1 {name=l88 sig_type=std_logic lab=t12}
C {sg13g2_pr/rppd.sym} 740 380 0 0 {name=R45 w=0.5u l=36.65u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 740 350 0 1 {name=l89 sig_type=std_logic lab=t12}
C {lab_pin.sym} 740 410 0 1 {name=l90 sig_type=std_logic lab=w7}
C {sg13g2_pr/rppd.sym} 900 380 0 0 {name=R46 w=0.5u l=36.65u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 350 0 1 {name=l91 sig_type=std_logic lab=w7}
C {lab_pin.sym} 900 410 0 1 {name=l92 sig_type=std_logic lab=t14}
C {sg13g2_pr/rppd.sym} 1060 380 0 0 {name=R47 w=0.5u l=36.65u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1060 350 0 1 {name=l93 sig_type=std_logic lab=t14}
C {lab_pin.sym} 1060 410 0 1 {name=l94 sig_type=std_logic lab=w8}
C {sg13g2_pr/rppd.sym} 1220 380 0 0 {name=R48 w=0.5u l=36.65u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1220 350 0 1 {name=l95 sig_type=std_logic lab=w8}
C {lab_pin.sym} 1220 410 0 1 {name=l96 sig_type=std_logic lab=out}
C {sg13g2_pr/cap_cmim.sym} 1500 -350 0 0 {name=C1 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -380 0 1 {name=l97 sig_type=std_logic lab=in}
C {lab_pin.sym} 1500 -320 0 1 {name=l98 sig_type=std_logic lab=vo}
T {Cf 0.5 pF, top plate on in} 1530 -360 0 0 0.2 0.2 {}
