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
C {iopin.sym} -400 -250 0 0 {name=p6 lab=trim0}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=trim1}
C {iopin.sym} -400 -190 0 0 {name=p8 lab=trim2}
C {iopin.sym} -400 -160 0 0 {name=p9 lab=trim3}
C {iopin.sym} -400 -130 0 0 {name=p10 lab=trim4}
C {iopin.sym} -400 -100 0 0 {name=p11 lab=trim0b}
C {iopin.sym} -400 -70 0 0 {name=p12 lab=trim1b}
C {iopin.sym} -400 -40 0 0 {name=p13 lab=trim2b}
C {iopin.sym} -400 -10 0 0 {name=p14 lab=trim3b}
C {iopin.sym} -400 20 0 0 {name=p15 lab=trim4b}
T {Segmented feedback resistor with a 5-bit trim, well divider, Cf} -400 -660 0 0 0.4 0.4 {}
T {Rf: trim sections of 32, 16, 8, 4 and 2 pieces from in, then 8 fixed segments of 4 pieces} 0 -600 0 0 0.2 0.2 {}
T {every piece 193.7 kohm, sized on the model width, body on its own section's well} 0 -575 0 0 0.2 0.2 {}
T {fixed part 6.20 Mohm, one step 0.387 Mohm (1/16 of it), so codes 0 to 31 span 6.20 to 18.2 Mohm} 0 -550 0 0 0.2 0.2 {}
T {a high trim line opens its bypasses, so a code bit of 1 puts the section in the line} 0 -525 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 100 -450 0 0 {name=RS4[31:0] w=0.5u l=59.7u model=rhigh body=ws4 spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -480 0 1 {name=l1 sig_type=std_logic lab=p4a,s4n[30:0]}
C {lab_pin.sym} 100 -420 0 1 {name=l2 sig_type=std_logic lab=s4n[30:0],p4b}
C {sg13g2_pr/rhigh.sym} 260 -450 0 0 {name=RS3[15:0] w=0.5u l=59.7u model=rhigh body=ws3 spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 -480 0 1 {name=l3 sig_type=std_logic lab=p3a,s3n[14:0]}
C {lab_pin.sym} 260 -420 0 1 {name=l4 sig_type=std_logic lab=s3n[14:0],p3b}
C {sg13g2_pr/rhigh.sym} 420 -450 0 0 {name=RS2[7:0] w=0.5u l=59.7u model=rhigh body=ws2 spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 -480 0 1 {name=l5 sig_type=std_logic lab=p2a,s2n[6:0]}
C {lab_pin.sym} 420 -420 0 1 {name=l6 sig_type=std_logic lab=s2n[6:0],p2b}
C {sg13g2_pr/rhigh.sym} 580 -450 0 0 {name=RS1[3:0] w=0.5u l=59.7u model=rhigh body=ws1 spiceprefix=X b=0 m=1}
C {lab_pin.sym} 580 -480 0 1 {name=l7 sig_type=std_logic lab=p1a,s1n[2:0]}
C {lab_pin.sym} 580 -420 0 1 {name=l8 sig_type=std_logic lab=s1n[2:0],p1b}
C {sg13g2_pr/rhigh.sym} 740 -450 0 0 {name=RS0[1:0] w=0.5u l=59.7u model=rhigh body=ws0 spiceprefix=X b=0 m=1}
C {lab_pin.sym} 740 -480 0 1 {name=l9 sig_type=std_logic lab=p0a,s0n0}
C {lab_pin.sym} 740 -420 0 1 {name=l10 sig_type=std_logic lab=s0n0,p0b}
T {bypass switches on the section's own well; at 1 um a closed switch puts under 2 fF of gate on the line} 0 -380 0 0 0.2 0.2 {}
T {10 um switches put 14 fF each mid-line and left 2% of residual at code 16; the 9 kohm each is calibrated out} 0 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 -300 0 0 {name=MS4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 100 -330 0 1 {name=l11 sig_type=std_logic lab=in}
C {lab_pin.sym} 100 -270 0 1 {name=l12 sig_type=std_logic lab=n4}
C {lab_pin.sym} 60 -300 0 0 {name=l13 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 100 -300 0 1 {name=l14 sig_type=std_logic lab=ws4}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -300 0 0 {name=MS3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -330 0 1 {name=l15 sig_type=std_logic lab=n4}
C {lab_pin.sym} 260 -270 0 1 {name=l16 sig_type=std_logic lab=n3}
C {lab_pin.sym} 220 -300 0 0 {name=l17 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 260 -300 0 1 {name=l18 sig_type=std_logic lab=ws3}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -300 0 0 {name=MS2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=l19 sig_type=std_logic lab=n3}
C {lab_pin.sym} 420 -270 0 1 {name=l20 sig_type=std_logic lab=n2}
C {lab_pin.sym} 380 -300 0 0 {name=l21 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 420 -300 0 1 {name=l22 sig_type=std_logic lab=ws2}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 -300 0 0 {name=MS1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -330 0 1 {name=l23 sig_type=std_logic lab=n2}
C {lab_pin.sym} 580 -270 0 1 {name=l24 sig_type=std_logic lab=n1}
C {lab_pin.sym} 540 -300 0 0 {name=l25 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 580 -300 0 1 {name=l26 sig_type=std_logic lab=ws1}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 -300 0 0 {name=MS0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -330 0 1 {name=l27 sig_type=std_logic lab=n1}
C {lab_pin.sym} 740 -270 0 1 {name=l28 sig_type=std_logic lab=n0}
C {lab_pin.sym} 700 -300 0 0 {name=l29 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 740 -300 0 1 {name=l30 sig_type=std_logic lab=ws0}
T {series switches at both ends of every section, on the complement, so a bypassed section leaves the line} 900 -395 0 0 0.2 0.2 {}
T {0.5 um keeps a closed switch's gate near 1 fF on the line; its 20 kohm at tt is calibrated out} 900 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -450 0 0 {name=MA4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -480 0 1 {name=l121 sig_type=std_logic lab=in}
C {lab_pin.sym} 920 -420 0 1 {name=l122 sig_type=std_logic lab=p4a}
C {lab_pin.sym} 880 -450 0 0 {name=l123 sig_type=std_logic lab=trim4b}
C {lab_pin.sym} 920 -450 0 1 {name=l124 sig_type=std_logic lab=ws4}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -300 0 0 {name=MB4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -330 0 1 {name=l125 sig_type=std_logic lab=n4}
C {lab_pin.sym} 920 -270 0 1 {name=l126 sig_type=std_logic lab=p4b}
C {lab_pin.sym} 880 -300 0 0 {name=l127 sig_type=std_logic lab=trim4b}
C {lab_pin.sym} 920 -300 0 1 {name=l128 sig_type=std_logic lab=ws4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 -450 0 0 {name=MA3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 -480 0 1 {name=l129 sig_type=std_logic lab=n4}
C {lab_pin.sym} 1080 -420 0 1 {name=l130 sig_type=std_logic lab=p3a}
C {lab_pin.sym} 1040 -450 0 0 {name=l131 sig_type=std_logic lab=trim3b}
C {lab_pin.sym} 1080 -450 0 1 {name=l132 sig_type=std_logic lab=ws3}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 -300 0 0 {name=MB3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 -330 0 1 {name=l133 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1080 -270 0 1 {name=l134 sig_type=std_logic lab=p3b}
C {lab_pin.sym} 1040 -300 0 0 {name=l135 sig_type=std_logic lab=trim3b}
C {lab_pin.sym} 1080 -300 0 1 {name=l136 sig_type=std_logic lab=ws3}
C {sg13g2_pr/sg13_hv_pmos.sym} 1220 -450 0 0 {name=MA2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 -480 0 1 {name=l137 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1240 -420 0 1 {name=l138 sig_type=std_logic lab=p2a}
C {lab_pin.sym} 1200 -450 0 0 {name=l139 sig_type=std_logic lab=trim2b}
C {lab_pin.sym} 1240 -450 0 1 {name=l140 sig_type=std_logic lab=ws2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1220 -300 0 0 {name=MB2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 -330 0 1 {name=l141 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1240 -270 0 1 {name=l142 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 1200 -300 0 0 {name=l143 sig_type=std_logic lab=trim2b}
C {lab_pin.sym} 1240 -300 0 1 {name=l144 sig_type=std_logic lab=ws2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 -450 0 0 {name=MA1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1400 -480 0 1 {name=l145 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1400 -420 0 1 {name=l146 sig_type=std_logic lab=p1a}
C {lab_pin.sym} 1360 -450 0 0 {name=l147 sig_type=std_logic lab=trim1b}
C {lab_pin.sym} 1400 -450 0 1 {name=l148 sig_type=std_logic lab=ws1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 -300 0 0 {name=MB1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1400 -330 0 1 {name=l149 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1400 -270 0 1 {name=l150 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 1360 -300 0 0 {name=l151 sig_type=std_logic lab=trim1b}
C {lab_pin.sym} 1400 -300 0 1 {name=l152 sig_type=std_logic lab=ws1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1540 -450 0 0 {name=MA0 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 -480 0 1 {name=l153 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1560 -420 0 1 {name=l154 sig_type=std_logic lab=p0a}
C {lab_pin.sym} 1520 -450 0 0 {name=l155 sig_type=std_logic lab=trim0b}
C {lab_pin.sym} 1560 -450 0 1 {name=l156 sig_type=std_logic lab=ws0}
C {sg13g2_pr/sg13_hv_pmos.sym} 1540 -300 0 0 {name=MB0 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 -330 0 1 {name=l157 sig_type=std_logic lab=n0}
C {lab_pin.sym} 1560 -270 0 1 {name=l158 sig_type=std_logic lab=p0b}
C {lab_pin.sym} 1520 -300 0 0 {name=l159 sig_type=std_logic lab=trim0b}
C {lab_pin.sym} 1560 -300 0 1 {name=l160 sig_type=std_logic lab=ws0}
T {a tie holds a bypassed section at its own well, a DC path that leaves the line out} 1700 -395 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -300 0 0 {name=MT4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -330 0 1 {name=l161 sig_type=std_logic lab=ws4}
C {lab_pin.sym} 1720 -270 0 1 {name=l162 sig_type=std_logic lab=s4n[30]}
C {lab_pin.sym} 1680 -300 0 0 {name=l163 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 1720 -300 0 1 {name=l164 sig_type=std_logic lab=ws4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1860 -300 0 0 {name=MT3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 -330 0 1 {name=l165 sig_type=std_logic lab=ws3}
C {lab_pin.sym} 1880 -270 0 1 {name=l166 sig_type=std_logic lab=s3n[14]}
C {lab_pin.sym} 1840 -300 0 0 {name=l167 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 1880 -300 0 1 {name=l168 sig_type=std_logic lab=ws3}
C {sg13g2_pr/sg13_hv_pmos.sym} 2020 -300 0 0 {name=MT2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 -330 0 1 {name=l169 sig_type=std_logic lab=ws2}
C {lab_pin.sym} 2040 -270 0 1 {name=l170 sig_type=std_logic lab=s2n[6]}
C {lab_pin.sym} 2000 -300 0 0 {name=l171 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 2040 -300 0 1 {name=l172 sig_type=std_logic lab=ws2}
C {sg13g2_pr/sg13_hv_pmos.sym} 2180 -300 0 0 {name=MT1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2200 -330 0 1 {name=l173 sig_type=std_logic lab=ws1}
C {lab_pin.sym} 2200 -270 0 1 {name=l174 sig_type=std_logic lab=s1n[2]}
C {lab_pin.sym} 2160 -300 0 0 {name=l175 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 2200 -300 0 1 {name=l176 sig_type=std_logic lab=ws1}
C {sg13g2_pr/sg13_hv_pmos.sym} 2340 -300 0 0 {name=MT0 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 -330 0 1 {name=l177 sig_type=std_logic lab=ws0}
C {lab_pin.sym} 2360 -270 0 1 {name=l178 sig_type=std_logic lab=s0n0}
C {lab_pin.sym} 2320 -300 0 0 {name=l179 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 2360 -300 0 1 {name=l180 sig_type=std_logic lab=ws0}
T {fixed segments} 0 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 100 -170 0 0 {name=RF1[3:0] w=0.5u l=59.7u model=rhigh body=w1 spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -200 0 1 {name=l31 sig_type=std_logic lab=n0,f1n[2:0]}
C {lab_pin.sym} 100 -140 0 1 {name=l32 sig_type=std_logic lab=f1n[2:0],f1}
C {sg13g2_pr/rhigh.sym} 260 -170 0 0 {name=RF2[3:0] w=0.5u l=59.7u model=rhigh body=w2 spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 -200 0 1 {name=l33 sig_type=std_logic lab=f1,f2n[2:0]}
C {lab_pin.sym} 260 -140 0 1 {name=l34 sig_type=std_logic lab=f2n[2:0],f2}
C {sg13g2_pr/rhigh.sym} 420 -170 0 0 {name=RF3[3:0] w=0.5u l=59.7u model=rhigh body=w3 spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 -200 0 1 {name=l35 sig_type=std_logic lab=f2,f3n[2:0]}
C {lab_pin.sym} 420 -140 0 1 {name=l36 sig_type=std_logic lab=f3n[2:0],f3}
C {sg13g2_pr/rhigh.sym} 580 -170 0 0 {name=RF4[3:0] w=0.5u l=59.7u model=rhigh body=w4 spiceprefix=X b=0 m=1}
C {lab_pin.sym} 580 -200 0 1 {name=l37 sig_type=std_logic lab=f3,f4n[2:0]}
C {lab_pin.sym} 580 -140 0 1 {name=l38 sig_type=std_logic lab=f4n[2:0],f4}
C {sg13g2_pr/rhigh.sym} 740 -170 0 0 {name=RF5[3:0] w=0.5u l=59.7u model=rhigh body=w5 spiceprefix=X b=0 m=1}
C {lab_pin.sym} 740 -200 0 1 {name=l39 sig_type=std_logic lab=f4,f5n[2:0]}
C {lab_pin.sym} 740 -140 0 1 {name=l40 sig_type=std_logic lab=f5n[2:0],f5}
C {sg13g2_pr/rhigh.sym} 900 -170 0 0 {name=RF6[3:0] w=0.5u l=59.7u model=rhigh body=w6 spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -200 0 1 {name=l41 sig_type=std_logic lab=f5,f6n[2:0]}
C {lab_pin.sym} 900 -140 0 1 {name=l42 sig_type=std_logic lab=f6n[2:0],f6}
C {sg13g2_pr/rhigh.sym} 1060 -170 0 0 {name=RF7[3:0] w=0.5u l=59.7u model=rhigh body=w7 spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1060 -200 0 1 {name=l43 sig_type=std_logic lab=f6,f7n[2:0]}
C {lab_pin.sym} 1060 -140 0 1 {name=l44 sig_type=std_logic lab=f7n[2:0],f7}
C {sg13g2_pr/rhigh.sym} 1220 -170 0 0 {name=RF8[3:0] w=0.5u l=59.7u model=rhigh body=w8 spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1220 -200 0 1 {name=l45 sig_type=std_logic lab=f7,f8n[2:0]}
C {lab_pin.sym} 1220 -140 0 1 {name=l46 sig_type=std_logic lab=f8n[2:0],vo}
T {divider: one 9.375 kohm unit a piece, 300 kohm at code 0, each well on the mid-point of its section's units} 0 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 20 0 0 {name=RT4A[15:0] w=0.5u l=18.19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -10 0 1 {name=l47 sig_type=std_logic lab=vret,t4a[14:0]}
C {lab_pin.sym} 100 50 0 1 {name=l48 sig_type=std_logic lab=t4a[14:0],ws4}
C {sg13g2_pr/rppd.sym} 260 20 0 0 {name=RT4B[15:0] w=0.5u l=18.19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 -10 0 1 {name=l49 sig_type=std_logic lab=ws4,t4b[14:0]}
C {lab_pin.sym} 260 50 0 1 {name=l50 sig_type=std_logic lab=t4b[14:0],v4}
C {sg13g2_pr/rppd.sym} 420 20 0 0 {name=RT3A[7:0] w=0.5u l=18.19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 -10 0 1 {name=l51 sig_type=std_logic lab=v4,t3a[6:0]}
C {lab_pin.sym} 420 50 0 1 {name=l52 sig_type=std_logic lab=t3a[6:0],ws3}
C {sg13g2_pr/rppd.sym} 580 20 0 0 {name=RT3B[7:0] w=0.5u l=18.19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 580 -10 0 1 {name=l53 sig_type=std_logic lab=ws3,t3b[6:0]}
C {lab_pin.sym} 580 50 0 1 {name=l54 sig_type=std_logic lab=t3b[6:0],v3}
C {sg13g2_pr/rppd.sym} 740 20 0 0 {name=RT2A[3:0] w=0.5u l=18.19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 740 -10 0 1 {name=l55 sig_type=std_logic lab=v3,t2a[2:0]}
C {lab_pin.sym} 740 50 0 1 {name=l56 sig_type=std_logic lab=t2a[2:0],ws2}
C {sg13g2_pr/rppd.sym} 900 20 0 0 {name=RT2B[3:0] w=0.5u l=18.19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -10 0 1 {name=l57 sig_type=std_logic lab=ws2,t2b[2:0]}
C {lab_pin.sym} 900 50 0 1 {name=l58 sig_type=std_logic lab=t2b[2:0],v2}
C {sg13g2_pr/rppd.sym} 1060 20 0 0 {name=RT1A[1:0] w=0.5u l=18.19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1060 -10 0 1 {name=l59 sig_type=std_logic lab=v2,t1a0}
C {lab_pin.sym} 1060 50 0 1 {name=l60 sig_type=std_logic lab=t1a0,ws1}
C {sg13g2_pr/rppd.sym} 1220 20 0 0 {name=RT1B[1:0] w=0.5u l=18.19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1220 -10 0 1 {name=l61 sig_type=std_logic lab=ws1,t1b0}
C {lab_pin.sym} 1220 50 0 1 {name=l62 sig_type=std_logic lab=t1b0,v1}
C {sg13g2_pr/rppd.sym} 1380 20 0 0 {name=RT0A w=0.5u l=18.19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1380 -10 0 1 {name=l63 sig_type=std_logic lab=v1}
C {lab_pin.sym} 1380 50 0 1 {name=l64 sig_type=std_logic lab=ws0}
C {sg13g2_pr/rppd.sym} 1540 20 0 0 {name=RT0B w=0.5u l=18.19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1540 -10 0 1 {name=l65 sig_type=std_logic lab=ws0}
C {lab_pin.sym} 1540 50 0 1 {name=l66 sig_type=std_logic lab=v0}
T {divider bypass switches on the section's well; 40 um stays under 2.5% of a unit} 0 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 180 0 0 {name=MD4 l=0.45u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 100 150 0 1 {name=l67 sig_type=std_logic lab=vret}
C {lab_pin.sym} 100 210 0 1 {name=l68 sig_type=std_logic lab=v4}
C {lab_pin.sym} 60 180 0 0 {name=l69 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 100 180 0 1 {name=l70 sig_type=std_logic lab=ws4}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 180 0 0 {name=MD3 l=0.45u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 150 0 1 {name=l71 sig_type=std_logic lab=v4}
C {lab_pin.sym} 260 210 0 1 {name=l72 sig_type=std_logic lab=v3}
C {lab_pin.sym} 220 180 0 0 {name=l73 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 260 180 0 1 {name=l74 sig_type=std_logic lab=ws3}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 180 0 0 {name=MD2 l=0.45u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 150 0 1 {name=l75 sig_type=std_logic lab=v3}
C {lab_pin.sym} 420 210 0 1 {name=l76 sig_type=std_logic lab=v2}
C {lab_pin.sym} 380 180 0 0 {name=l77 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 420 180 0 1 {name=l78 sig_type=std_logic lab=ws2}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 180 0 0 {name=MD1 l=0.45u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 150 0 1 {name=l79 sig_type=std_logic lab=v2}
C {lab_pin.sym} 580 210 0 1 {name=l80 sig_type=std_logic lab=v1}
C {lab_pin.sym} 540 180 0 0 {name=l81 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 580 180 0 1 {name=l82 sig_type=std_logic lab=ws1}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 180 0 0 {name=MD0 l=0.45u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 150 0 1 {name=l83 sig_type=std_logic lab=v1}
C {lab_pin.sym} 740 210 0 1 {name=l84 sig_type=std_logic lab=v0}
C {lab_pin.sym} 700 180 0 0 {name=l85 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 740 180 0 1 {name=l86 sig_type=std_logic lab=ws0}
T {fixed divider, two units each side of every fixed well's tap} 0 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 330 0 0 {name=RD1A[1:0] w=0.5u l=18.19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 300 0 1 {name=l87 sig_type=std_logic lab=v0,d1a0}
C {lab_pin.sym} 100 360 0 1 {name=l88 sig_type=std_logic lab=d1a0,w1}
C {sg13g2_pr/rppd.sym} 260 330 0 0 {name=RD1B[1:0] w=0.5u l=18.19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 300 0 1 {name=l89 sig_type=std_logic lab=w1,d1b0}
C {lab_pin.sym} 260 360 0 1 {name=l90 sig_type=std_logic lab=d1b0,e1}
C {sg13g2_pr/rppd.sym} 420 330 0 0 {name=RD2A[1:0] w=0.5u l=18.19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 300 0 1 {name=l91 sig_type=std_logic lab=e1,d2a0}
C {lab_pin.sym} 420 360 0 1 {name=l92 sig_type=std_logic lab=d2a0,w2}
C {sg13g2_pr/rppd.sym} 580 330 0 0 {name=RD2B[1:0] w=0.5u l=18.19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 580 300 0 1 {name=l93 sig_type=std_logic lab=w2,d2b0}
C {lab_pin.sym} 580 360 0 1 {name=l94 sig_type=std_logic lab=d2b0,e2}
C {sg13g2_pr/rppd.sym} 740 330 0 0 {name=RD3A[1:0] w=0.5u l=18.19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 740 300 0 1 {name=l95 sig_type=std_logic lab=e2,d3a0}
C {lab_pin.sym} 740 360 0 1 {name=l96 sig_type=std_logic lab=d3a0,w3}
C {sg13g2_pr/rppd.sym} 900 330 0 0 {name=RD3B[1:0] w=0.5u l=18.19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 300 0 1 {name=l97 sig_type=std_logic lab=w3,d3b0}
C {lab_pin.sym} 900 360 0 1 {name=l98 sig_type=std_logic lab=d3b0,e3}
C {sg13g2_pr/rppd.sym} 1060 330 0 0 {name=RD4A[1:0] w=0.5u l=18.19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1060 300 0 1 {name=l99 sig_type=std_logic lab=e3,d4a0}
C {lab_pin.sym} 1060 360 0 1 {name=l100 sig_type=std_logic lab=d4a0,w4}
C {sg13g2_pr/rppd.sym} 1220 330 0 0 {name=RD4B[1:0] w=0.5u l=18.19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1220 300 0 1 {name=l101 sig_type=std_logic lab=w4,d4b0}
C {lab_pin.sym} 1220 360 0 1 {name=l102 sig_type=std_logic lab=d4b0,e4}
C {sg13g2_pr/rppd.sym} 1380 330 0 0 {name=RD5A[1:0] w=0.5u l=18.19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1380 300 0 1 {name=l103 sig_type=std_logic lab=e4,d5a0}
C {lab_pin.sym} 1380 360 0 1 {name=l104 sig_type=std_logic lab=d5a0,w5}
C {sg13g2_pr/rppd.sym} 1540 330 0 0 {name=RD5B[1:0] w=0.5u l=18.19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1540 300 0 1 {name=l105 sig_type=std_logic lab=w5,d5b0}
C {lab_pin.sym} 1540 360 0 1 {name=l106 sig_type=std_logic lab=d5b0,e5}
C {sg13g2_pr/rppd.sym} 1700 330 0 0 {name=RD6A[1:0] w=0.5u l=18.19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 300 0 1 {name=l107 sig_type=std_logic lab=e5,d6a0}
C {lab_pin.sym} 1700 360 0 1 {name=l108 sig_type=std_logic lab=d6a0,w6}
C {sg13g2_pr/rppd.sym} 1860 330 0 0 {name=RD6B[1:0] w=0.5u l=18.19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1860 300 0 1 {name=l109 sig_type=std_logic lab=w6,d6b0}
C {lab_pin.sym} 1860 360 0 1 {name=l110 sig_type=std_logic lab=d6b0,e6}
C {sg13g2_pr/rppd.sym} 2020 330 0 0 {name=RD7A[1:0] w=0.5u l=18.19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2020 300 0 1 {name=l111 sig_type=std_logic lab=e6,d7a0}
C {lab_pin.sym} 2020 360 0 1 {name=l112 sig_type=std_logic lab=d7a0,w7}
C {sg13g2_pr/rppd.sym} 2180 330 0 0 {name=RD7B[1:0] w=0.5u l=18.19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2180 300 0 1 {name=l113 sig_type=std_logic lab=w7,d7b0}
C {lab_pin.sym} 2180 360 0 1 {name=l114 sig_type=std_logic lab=d7b0,e7}
C {sg13g2_pr/rppd.sym} 2340 330 0 0 {name=RD8A[1:0] w=0.5u l=18.19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2340 300 0 1 {name=l115 sig_type=std_logic lab=e7,d8a0}
C {lab_pin.sym} 2340 360 0 1 {name=l116 sig_type=std_logic lab=d8a0,w8}
C {sg13g2_pr/rppd.sym} 2500 330 0 0 {name=RD8B[1:0] w=0.5u l=18.19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2500 300 0 1 {name=l117 sig_type=std_logic lab=w8,d8b0}
C {lab_pin.sym} 2500 360 0 1 {name=l118 sig_type=std_logic lab=d8b0,out}
C {sg13g2_pr/cap_cmim.sym} 1700 -450 0 0 {name=C1 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1700 -480 0 1 {name=l119 sig_type=std_logic lab=in}
C {lab_pin.sym} 1700 -420 0 1 {name=l120 sig_type=std_logic lab=vo}
T {Cf 0.5 pF, top plate on in} 1730 -460 0 0 0.2 0.2 {}
