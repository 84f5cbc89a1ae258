v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {iopin.sym} -600 -320 0 0 {name=p3 lab=VCM sim_pinnumber=3}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=VSTEPP sim_pinnumber=4}
C {ipin.sym} -600 -240 0 0 {name=p5 lab=VSTEPN sim_pinnumber=5}
C {opin.sym} -600 -200 0 0 {name=p6 lab=GIP sim_pinnumber=6}
C {opin.sym} -600 -160 0 0 {name=p7 lab=GIN sim_pinnumber=7}
C {iopin.sym} -600 -120 0 0 {name=p8 lab=GOP sim_pinnumber=8}
C {iopin.sym} -600 -80 0 0 {name=p9 lab=GON sim_pinnumber=9}
C {iopin.sym} -600 -40 0 0 {name=p10 lab=OUTP sim_pinnumber=10}
C {iopin.sym} -600 0 0 0 {name=p11 lab=OUTN sim_pinnumber=11}
C {ipin.sym} -600 40 0 0 {name=p12 lab=RSTI sim_pinnumber=12}
C {ipin.sym} -600 80 0 0 {name=p13 lab=INTEG sim_pinnumber=13}
C {ipin.sym} -600 120 0 0 {name=p14 lab=CHOP sim_pinnumber=14}
T {CONTROL} 0 -480 0 0 0.4 0.4 {}
T {Input switches lead the bank switches by two inverters, so the cell current already has its new sign in the chop gap} 0 -440 0 0 0.25 0.25 {}
T {Cross-coupled NAND3 keep the straight and cross paths apart, and the idle NAND3 waits for both} 0 -410 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l18 sig_type=std_logic lab=INTEG_B}
C {lab_pin.sym} -20 -300 0 0 {name=l19 sig_type=std_logic lab=INTEG}
C {lab_pin.sym} 20 -330 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -300 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l23 sig_type=std_logic lab=INTEG_B}
C {lab_pin.sym} -20 -200 0 0 {name=l24 sig_type=std_logic lab=INTEG}
C {lab_pin.sym} 20 -170 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -200 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {min inverter} 45 -160 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -270 0 1 {name=l29 sig_type=std_logic lab=WINDOW}
C {lab_pin.sym} 180 -300 0 0 {name=l30 sig_type=std_logic lab=INTEG_B}
C {lab_pin.sym} 220 -330 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -300 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l34 sig_type=std_logic lab=WINDOW}
C {lab_pin.sym} 180 -200 0 0 {name=l35 sig_type=std_logic lab=INTEG_B}
C {lab_pin.sym} 220 -170 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 -200 0 1 {name=l37 sig_type=std_logic lab=VSS}
T {drives 2 NAND3} 245 -160 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -270 0 1 {name=l40 sig_type=std_logic lab=CHOP_B}
C {lab_pin.sym} 380 -300 0 0 {name=l41 sig_type=std_logic lab=CHOP}
C {lab_pin.sym} 420 -330 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -300 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l45 sig_type=std_logic lab=CHOP_B}
C {lab_pin.sym} 380 -200 0 0 {name=l46 sig_type=std_logic lab=CHOP}
C {lab_pin.sym} 420 -170 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -200 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {min inverter} 445 -160 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -270 0 1 {name=l51 sig_type=std_logic lab=CHOP_LATE}
C {lab_pin.sym} 580 -300 0 0 {name=l52 sig_type=std_logic lab=CHOP_B}
C {lab_pin.sym} 620 -330 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -300 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -200 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l56 sig_type=std_logic lab=CHOP_LATE}
C {lab_pin.sym} 580 -200 0 0 {name=l57 sig_type=std_logic lab=CHOP_B}
C {lab_pin.sym} 620 -170 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -200 0 1 {name=l59 sig_type=std_logic lab=VSS}
T {drives NAND3 and inverter} 645 -160 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -270 0 1 {name=l62 sig_type=std_logic lab=CHOP_LATE_B}
C {lab_pin.sym} 780 -300 0 0 {name=l63 sig_type=std_logic lab=CHOP_LATE}
C {lab_pin.sym} 820 -330 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 -300 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -200 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 1 {name=l67 sig_type=std_logic lab=CHOP_LATE_B}
C {lab_pin.sym} 780 -200 0 0 {name=l68 sig_type=std_logic lab=CHOP_LATE}
C {lab_pin.sym} 820 -170 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 -200 0 1 {name=l70 sig_type=std_logic lab=VSS}
T {drives NAND3} 845 -160 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -270 0 1 {name=l73 sig_type=std_logic lab=RSTI_B}
C {lab_pin.sym} 980 -300 0 0 {name=l74 sig_type=std_logic lab=RSTI}
C {lab_pin.sym} 1020 -330 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 -300 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -200 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 1 {name=l78 sig_type=std_logic lab=RSTI_B}
C {lab_pin.sym} 980 -200 0 0 {name=l79 sig_type=std_logic lab=RSTI}
C {lab_pin.sym} 1020 -170 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 -200 0 1 {name=l81 sig_type=std_logic lab=VSS}
T {min inverter} 1045 -160 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -300 0 0 {name=M13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -270 0 1 {name=l84 sig_type=std_logic lab=IN_STRAIGHT_B}
C {lab_pin.sym} 1280 -300 0 0 {name=l85 sig_type=std_logic lab=INTEG}
C {lab_pin.sym} 1320 -330 0 1 {name=l86 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 -300 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 -300 0 0 {name=M14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1440 -270 0 1 {name=l89 sig_type=std_logic lab=IN_STRAIGHT_B}
C {lab_pin.sym} 1400 -300 0 0 {name=l90 sig_type=std_logic lab=CHOP_B}
C {lab_pin.sym} 1440 -330 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1440 -300 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -200 0 0 {name=M15 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -230 0 1 {name=l94 sig_type=std_logic lab=IN_STRAIGHT_B}
C {lab_pin.sym} 1280 -200 0 0 {name=l95 sig_type=std_logic lab=INTEG}
C {lab_pin.sym} 1320 -170 0 1 {name=l96 sig_type=std_logic lab=IN_STRAIGHT_S}
C {lab_pin.sym} 1320 -200 0 1 {name=l97 sig_type=std_logic lab=VSS}
T {leads bank by 2 inverters} 1345 -160 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 -200 0 0 {name=M16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1440 -230 0 1 {name=l100 sig_type=std_logic lab=IN_STRAIGHT_S}
C {lab_pin.sym} 1400 -200 0 0 {name=l101 sig_type=std_logic lab=CHOP_B}
C {lab_pin.sym} 1440 -170 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1440 -200 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -300 0 0 {name=M17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -270 0 1 {name=l105 sig_type=std_logic lab=IN_CROSS_B}
C {lab_pin.sym} 1580 -300 0 0 {name=l106 sig_type=std_logic lab=INTEG}
C {lab_pin.sym} 1620 -330 0 1 {name=l107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 -300 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 -300 0 0 {name=M18 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1740 -270 0 1 {name=l110 sig_type=std_logic lab=IN_CROSS_B}
C {lab_pin.sym} 1700 -300 0 0 {name=l111 sig_type=std_logic lab=CHOP}
C {lab_pin.sym} 1740 -330 0 1 {name=l112 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1740 -300 0 1 {name=l113 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -200 0 0 {name=M19 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -230 0 1 {name=l115 sig_type=std_logic lab=IN_CROSS_B}
C {lab_pin.sym} 1580 -200 0 0 {name=l116 sig_type=std_logic lab=INTEG}
C {lab_pin.sym} 1620 -170 0 1 {name=l117 sig_type=std_logic lab=IN_CROSS_S}
C {lab_pin.sym} 1620 -200 0 1 {name=l118 sig_type=std_logic lab=VSS}
T {leads bank by 2 inverters} 1645 -160 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 -200 0 0 {name=M20 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 -230 0 1 {name=l121 sig_type=std_logic lab=IN_CROSS_S}
C {lab_pin.sym} 1700 -200 0 0 {name=l122 sig_type=std_logic lab=CHOP}
C {lab_pin.sym} 1740 -170 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1740 -200 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -300 0 0 {name=M21 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -270 0 1 {name=l126 sig_type=std_logic lab=IN_STRAIGHT}
C {lab_pin.sym} 1880 -300 0 0 {name=l127 sig_type=std_logic lab=IN_STRAIGHT_B}
C {lab_pin.sym} 1920 -330 0 1 {name=l128 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1920 -300 0 1 {name=l129 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -200 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -230 0 1 {name=l131 sig_type=std_logic lab=IN_STRAIGHT}
C {lab_pin.sym} 1880 -200 0 0 {name=l132 sig_type=std_logic lab=IN_STRAIGHT_B}
C {lab_pin.sym} 1920 -170 0 1 {name=l133 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1920 -200 0 1 {name=l134 sig_type=std_logic lab=VSS}
T {drives 2 TG NMOS} 1945 -160 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -300 0 0 {name=M23 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -270 0 1 {name=l137 sig_type=std_logic lab=IN_CROSS}
C {lab_pin.sym} 2080 -300 0 0 {name=l138 sig_type=std_logic lab=IN_CROSS_B}
C {lab_pin.sym} 2120 -330 0 1 {name=l139 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 -300 0 1 {name=l140 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -200 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -230 0 1 {name=l142 sig_type=std_logic lab=IN_CROSS}
C {lab_pin.sym} 2080 -200 0 0 {name=l143 sig_type=std_logic lab=IN_CROSS_B}
C {lab_pin.sym} 2120 -170 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 -200 0 1 {name=l145 sig_type=std_logic lab=VSS}
T {drives 2 TG NMOS} 2145 -160 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M25 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l148 sig_type=std_logic lab=STRAIGHT_B}
C {lab_pin.sym} -20 0 0 0 {name=l149 sig_type=std_logic lab=CROSS_B}
C {lab_pin.sym} 20 -30 0 1 {name=l150 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l151 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 0 0 0 {name=M26 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 30 0 1 {name=l153 sig_type=std_logic lab=STRAIGHT_B}
C {lab_pin.sym} 100 0 0 0 {name=l154 sig_type=std_logic lab=CHOP_LATE_B}
C {lab_pin.sym} 140 -30 0 1 {name=l155 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 0 0 1 {name=l156 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 0 0 0 {name=M27 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 30 0 1 {name=l158 sig_type=std_logic lab=STRAIGHT_B}
C {lab_pin.sym} 220 0 0 0 {name=l159 sig_type=std_logic lab=WINDOW}
C {lab_pin.sym} 260 -30 0 1 {name=l160 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 260 0 0 1 {name=l161 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M28 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l163 sig_type=std_logic lab=STRAIGHT_B}
C {lab_pin.sym} -20 100 0 0 {name=l164 sig_type=std_logic lab=CROSS_B}
C {lab_pin.sym} 20 130 0 1 {name=l165 sig_type=std_logic lab=STRAIGHT_S1}
C {lab_pin.sym} 20 100 0 1 {name=l166 sig_type=std_logic lab=VSS}
T {sharp edges set window} 45 140 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 100 0 0 {name=M29 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 70 0 1 {name=l169 sig_type=std_logic lab=STRAIGHT_S1}
C {lab_pin.sym} 100 100 0 0 {name=l170 sig_type=std_logic lab=CHOP_LATE_B}
C {lab_pin.sym} 140 130 0 1 {name=l171 sig_type=std_logic lab=STRAIGHT_S2}
C {lab_pin.sym} 140 100 0 1 {name=l172 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 100 0 0 {name=M30 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 70 0 1 {name=l174 sig_type=std_logic lab=STRAIGHT_S2}
C {lab_pin.sym} 220 100 0 0 {name=l175 sig_type=std_logic lab=WINDOW}
C {lab_pin.sym} 260 130 0 1 {name=l176 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 260 100 0 1 {name=l177 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M31 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l179 sig_type=std_logic lab=CROSS_B}
C {lab_pin.sym} 380 0 0 0 {name=l180 sig_type=std_logic lab=STRAIGHT_B}
C {lab_pin.sym} 420 -30 0 1 {name=l181 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 0 0 1 {name=l182 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=M32 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 30 0 1 {name=l184 sig_type=std_logic lab=CROSS_B}
C {lab_pin.sym} 500 0 0 0 {name=l185 sig_type=std_logic lab=CHOP_LATE}
C {lab_pin.sym} 540 -30 0 1 {name=l186 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 0 0 1 {name=l187 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 0 {name=M33 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 30 0 1 {name=l189 sig_type=std_logic lab=CROSS_B}
C {lab_pin.sym} 620 0 0 0 {name=l190 sig_type=std_logic lab=WINDOW}
C {lab_pin.sym} 660 -30 0 1 {name=l191 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 0 0 1 {name=l192 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=M34 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l194 sig_type=std_logic lab=CROSS_B}
C {lab_pin.sym} 380 100 0 0 {name=l195 sig_type=std_logic lab=STRAIGHT_B}
C {lab_pin.sym} 420 130 0 1 {name=l196 sig_type=std_logic lab=CROSS_S1}
C {lab_pin.sym} 420 100 0 1 {name=l197 sig_type=std_logic lab=VSS}
T {sharp edges set window} 445 140 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 100 0 0 {name=M35 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 70 0 1 {name=l200 sig_type=std_logic lab=CROSS_S1}
C {lab_pin.sym} 500 100 0 0 {name=l201 sig_type=std_logic lab=CHOP_LATE}
C {lab_pin.sym} 540 130 0 1 {name=l202 sig_type=std_logic lab=CROSS_S2}
C {lab_pin.sym} 540 100 0 1 {name=l203 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 100 0 0 {name=M36 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 70 0 1 {name=l205 sig_type=std_logic lab=CROSS_S2}
C {lab_pin.sym} 620 100 0 0 {name=l206 sig_type=std_logic lab=WINDOW}
C {lab_pin.sym} 660 130 0 1 {name=l207 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 100 0 1 {name=l208 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M37 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l210 sig_type=std_logic lab=STRAIGHT}
C {lab_pin.sym} 780 0 0 0 {name=l211 sig_type=std_logic lab=STRAIGHT_B}
C {lab_pin.sym} 820 -30 0 1 {name=l212 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 0 0 1 {name=l213 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=M38 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 1 {name=l215 sig_type=std_logic lab=STRAIGHT}
C {lab_pin.sym} 780 100 0 0 {name=l216 sig_type=std_logic lab=STRAIGHT_B}
C {lab_pin.sym} 820 130 0 1 {name=l217 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 100 0 1 {name=l218 sig_type=std_logic lab=VSS}
T {drives 2 TG NMOS} 845 140 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=M39 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 1 {name=l221 sig_type=std_logic lab=CROSS}
C {lab_pin.sym} 980 0 0 0 {name=l222 sig_type=std_logic lab=CROSS_B}
C {lab_pin.sym} 1020 -30 0 1 {name=l223 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 0 0 1 {name=l224 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=M40 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=l226 sig_type=std_logic lab=CROSS}
C {lab_pin.sym} 980 100 0 0 {name=l227 sig_type=std_logic lab=CROSS_B}
C {lab_pin.sym} 1020 130 0 1 {name=l228 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 100 0 1 {name=l229 sig_type=std_logic lab=VSS}
T {drives 2 TG NMOS} 1045 140 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=M41 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 30 0 1 {name=l232 sig_type=std_logic lab=IDLE_B}
C {lab_pin.sym} 1280 0 0 0 {name=l233 sig_type=std_logic lab=STRAIGHT_B}
C {lab_pin.sym} 1320 -30 0 1 {name=l234 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 0 0 1 {name=l235 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 0 0 0 {name=M42 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1440 30 0 1 {name=l237 sig_type=std_logic lab=IDLE_B}
C {lab_pin.sym} 1400 0 0 0 {name=l238 sig_type=std_logic lab=CROSS_B}
C {lab_pin.sym} 1440 -30 0 1 {name=l239 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1440 0 0 1 {name=l240 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 0 0 0 {name=M43 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 30 0 1 {name=l242 sig_type=std_logic lab=IDLE_B}
C {lab_pin.sym} 1520 0 0 0 {name=l243 sig_type=std_logic lab=INTEG_B}
C {lab_pin.sym} 1560 -30 0 1 {name=l244 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1560 0 0 1 {name=l245 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 100 0 0 {name=M44 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 70 0 1 {name=l247 sig_type=std_logic lab=IDLE_B}
C {lab_pin.sym} 1280 100 0 0 {name=l248 sig_type=std_logic lab=STRAIGHT_B}
C {lab_pin.sym} 1320 130 0 1 {name=l249 sig_type=std_logic lab=IDLE_S1}
C {lab_pin.sym} 1320 100 0 1 {name=l250 sig_type=std_logic lab=VSS}
T {idle only with paths off} 1345 140 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 100 0 0 {name=M45 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1440 70 0 1 {name=l253 sig_type=std_logic lab=IDLE_S1}
C {lab_pin.sym} 1400 100 0 0 {name=l254 sig_type=std_logic lab=CROSS_B}
C {lab_pin.sym} 1440 130 0 1 {name=l255 sig_type=std_logic lab=IDLE_S2}
C {lab_pin.sym} 1440 100 0 1 {name=l256 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 100 0 0 {name=M46 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 70 0 1 {name=l258 sig_type=std_logic lab=IDLE_S2}
C {lab_pin.sym} 1520 100 0 0 {name=l259 sig_type=std_logic lab=INTEG_B}
C {lab_pin.sym} 1560 130 0 1 {name=l260 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1560 100 0 1 {name=l261 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 0 0 0 {name=M47 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 30 0 1 {name=l263 sig_type=std_logic lab=IDLE}
C {lab_pin.sym} 1680 0 0 0 {name=l264 sig_type=std_logic lab=IDLE_B}
C {lab_pin.sym} 1720 -30 0 1 {name=l265 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1720 0 0 1 {name=l266 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 100 0 0 {name=M48 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 70 0 1 {name=l268 sig_type=std_logic lab=IDLE}
C {lab_pin.sym} 1680 100 0 0 {name=l269 sig_type=std_logic lab=IDLE_B}
C {lab_pin.sym} 1720 130 0 1 {name=l270 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 100 0 1 {name=l271 sig_type=std_logic lab=VSS}
T {drives 5 TG NMOS} 1745 140 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cpara.sym} 0 300 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l274 sig_type=std_logic lab=INTEG_B}
C {lab_pin.sym} 0 330 0 0 {name=l275 sig_type=std_logic lab=VSS}
T {control route} 45 340 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cpara.sym} 100 300 0 0 {name=C2 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 100 270 0 0 {name=l278 sig_type=std_logic lab=WINDOW}
C {lab_pin.sym} 100 330 0 0 {name=l279 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 300 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 200 270 0 0 {name=l281 sig_type=std_logic lab=CHOP_B}
C {lab_pin.sym} 200 330 0 0 {name=l282 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 300 300 0 0 {name=C4 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 300 270 0 0 {name=l284 sig_type=std_logic lab=CHOP_LATE}
C {lab_pin.sym} 300 330 0 0 {name=l285 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 300 0 0 {name=C5 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 400 270 0 0 {name=l287 sig_type=std_logic lab=CHOP_LATE_B}
C {lab_pin.sym} 400 330 0 0 {name=l288 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 500 300 0 0 {name=C6 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 500 270 0 0 {name=l290 sig_type=std_logic lab=RSTI_B}
C {lab_pin.sym} 500 330 0 0 {name=l291 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 300 0 0 {name=C7 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 600 270 0 0 {name=l293 sig_type=std_logic lab=IN_STRAIGHT_B}
C {lab_pin.sym} 600 330 0 0 {name=l294 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 700 300 0 0 {name=C8 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 700 270 0 0 {name=l296 sig_type=std_logic lab=IN_STRAIGHT}
C {lab_pin.sym} 700 330 0 0 {name=l297 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 300 0 0 {name=C9 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 800 270 0 0 {name=l299 sig_type=std_logic lab=IN_CROSS_B}
C {lab_pin.sym} 800 330 0 0 {name=l300 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 900 300 0 0 {name=C10 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 900 270 0 0 {name=l302 sig_type=std_logic lab=IN_CROSS}
C {lab_pin.sym} 900 330 0 0 {name=l303 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1000 300 0 0 {name=C11 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 1000 270 0 0 {name=l305 sig_type=std_logic lab=STRAIGHT_B}
C {lab_pin.sym} 1000 330 0 0 {name=l306 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1100 300 0 0 {name=C12 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1100 270 0 0 {name=l308 sig_type=std_logic lab=STRAIGHT}
C {lab_pin.sym} 1100 330 0 0 {name=l309 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 300 0 0 {name=C13 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 1200 270 0 0 {name=l311 sig_type=std_logic lab=CROSS_B}
C {lab_pin.sym} 1200 330 0 0 {name=l312 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1300 300 0 0 {name=C14 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1300 270 0 0 {name=l314 sig_type=std_logic lab=CROSS}
C {lab_pin.sym} 1300 330 0 0 {name=l315 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1400 300 0 0 {name=C15 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 1400 270 0 0 {name=l317 sig_type=std_logic lab=IDLE_B}
C {lab_pin.sym} 1400 330 0 0 {name=l318 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1500 300 0 0 {name=C16 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 1500 270 0 0 {name=l320 sig_type=std_logic lab=IDLE}
C {lab_pin.sym} 1500 330 0 0 {name=l321 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1700 300 0 0 {name=C17 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1700 270 0 0 {name=l323 sig_type=std_logic lab=IN_STRAIGHT_S}
C {lab_pin.sym} 1700 330 0 0 {name=l324 sig_type=std_logic lab=VSS}
T {stack node, shared diffusion} 1745 340 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cpara.sym} 1800 300 0 0 {name=C18 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1800 270 0 0 {name=l327 sig_type=std_logic lab=IN_CROSS_S}
C {lab_pin.sym} 1800 330 0 0 {name=l328 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1900 300 0 0 {name=C19 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1900 270 0 0 {name=l330 sig_type=std_logic lab=STRAIGHT_S1}
C {lab_pin.sym} 1900 330 0 0 {name=l331 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2000 300 0 0 {name=C20 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2000 270 0 0 {name=l333 sig_type=std_logic lab=STRAIGHT_S2}
C {lab_pin.sym} 2000 330 0 0 {name=l334 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2100 300 0 0 {name=C21 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2100 270 0 0 {name=l336 sig_type=std_logic lab=CROSS_S1}
C {lab_pin.sym} 2100 330 0 0 {name=l337 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2200 300 0 0 {name=C22 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2200 270 0 0 {name=l339 sig_type=std_logic lab=CROSS_S2}
C {lab_pin.sym} 2200 330 0 0 {name=l340 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2300 300 0 0 {name=C23 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2300 270 0 0 {name=l342 sig_type=std_logic lab=IDLE_S1}
C {lab_pin.sym} 2300 330 0 0 {name=l343 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2400 300 0 0 {name=C24 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2400 270 0 0 {name=l345 sig_type=std_logic lab=IDLE_S2}
C {lab_pin.sym} 2400 330 0 0 {name=l346 sig_type=std_logic lab=VSS}
T {INPUT SELECTION} 0 520 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M49 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l349 sig_type=std_logic lab=GIP}
C {lab_pin.sym} -20 600 0 0 {name=l350 sig_type=std_logic lab=IDLE}
C {lab_pin.sym} 20 630 0 1 {name=l351 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 20 600 0 1 {name=l352 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=M50 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 730 0 1 {name=l354 sig_type=std_logic lab=GIP}
C {lab_pin.sym} -20 700 0 0 {name=l355 sig_type=std_logic lab=IDLE_B}
C {lab_pin.sym} 20 670 0 1 {name=l356 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 20 700 0 1 {name=l357 sig_type=std_logic lab=VDD}
T {1.5k at VCM, ss_cold} 45 740 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=M51 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l360 sig_type=std_logic lab=GIN}
C {lab_pin.sym} 180 600 0 0 {name=l361 sig_type=std_logic lab=IDLE}
C {lab_pin.sym} 220 630 0 1 {name=l362 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 220 600 0 1 {name=l363 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 700 0 0 {name=M52 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 730 0 1 {name=l365 sig_type=std_logic lab=GIN}
C {lab_pin.sym} 180 700 0 0 {name=l366 sig_type=std_logic lab=IDLE_B}
C {lab_pin.sym} 220 670 0 1 {name=l367 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 220 700 0 1 {name=l368 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=M53 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l370 sig_type=std_logic lab=GIP}
C {lab_pin.sym} 380 600 0 0 {name=l371 sig_type=std_logic lab=IN_STRAIGHT}
C {lab_pin.sym} 420 630 0 1 {name=l372 sig_type=std_logic lab=VSTEPP}
C {lab_pin.sym} 420 600 0 1 {name=l373 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 700 0 0 {name=M54 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 730 0 1 {name=l375 sig_type=std_logic lab=GIP}
C {lab_pin.sym} 380 700 0 0 {name=l376 sig_type=std_logic lab=IN_STRAIGHT_B}
C {lab_pin.sym} 420 670 0 1 {name=l377 sig_type=std_logic lab=VSTEPP}
C {lab_pin.sym} 420 700 0 1 {name=l378 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=M55 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l380 sig_type=std_logic lab=GIN}
C {lab_pin.sym} 580 600 0 0 {name=l381 sig_type=std_logic lab=IN_STRAIGHT}
C {lab_pin.sym} 620 630 0 1 {name=l382 sig_type=std_logic lab=VSTEPN}
C {lab_pin.sym} 620 600 0 1 {name=l383 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 700 0 0 {name=M56 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 730 0 1 {name=l385 sig_type=std_logic lab=GIN}
C {lab_pin.sym} 580 700 0 0 {name=l386 sig_type=std_logic lab=IN_STRAIGHT_B}
C {lab_pin.sym} 620 670 0 1 {name=l387 sig_type=std_logic lab=VSTEPN}
C {lab_pin.sym} 620 700 0 1 {name=l388 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=M57 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l390 sig_type=std_logic lab=GIP}
C {lab_pin.sym} 780 600 0 0 {name=l391 sig_type=std_logic lab=IN_CROSS}
C {lab_pin.sym} 820 630 0 1 {name=l392 sig_type=std_logic lab=VSTEPN}
C {lab_pin.sym} 820 600 0 1 {name=l393 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 700 0 0 {name=M58 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 730 0 1 {name=l395 sig_type=std_logic lab=GIP}
C {lab_pin.sym} 780 700 0 0 {name=l396 sig_type=std_logic lab=IN_CROSS_B}
C {lab_pin.sym} 820 670 0 1 {name=l397 sig_type=std_logic lab=VSTEPN}
C {lab_pin.sym} 820 700 0 1 {name=l398 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=M59 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 1 {name=l400 sig_type=std_logic lab=GIN}
C {lab_pin.sym} 980 600 0 0 {name=l401 sig_type=std_logic lab=IN_CROSS}
C {lab_pin.sym} 1020 630 0 1 {name=l402 sig_type=std_logic lab=VSTEPP}
C {lab_pin.sym} 1020 600 0 1 {name=l403 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 700 0 0 {name=M60 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 730 0 1 {name=l405 sig_type=std_logic lab=GIN}
C {lab_pin.sym} 980 700 0 0 {name=l406 sig_type=std_logic lab=IN_CROSS_B}
C {lab_pin.sym} 1020 670 0 1 {name=l407 sig_type=std_logic lab=VSTEPP}
C {lab_pin.sym} 1020 700 0 1 {name=l408 sig_type=std_logic lab=VDD}
T {OUTPUT CHOPPER AND WINDOW} 0 870 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 950 0 0 {name=M61 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 920 0 1 {name=l411 sig_type=std_logic lab=GOP}
C {lab_pin.sym} -20 950 0 0 {name=l412 sig_type=std_logic lab=STRAIGHT}
C {lab_pin.sym} 20 980 0 1 {name=l413 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 20 950 0 1 {name=l414 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1050 0 0 {name=M62 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1080 0 1 {name=l416 sig_type=std_logic lab=GOP}
C {lab_pin.sym} -20 1050 0 0 {name=l417 sig_type=std_logic lab=STRAIGHT_B}
C {lab_pin.sym} 20 1020 0 1 {name=l418 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 20 1050 0 1 {name=l419 sig_type=std_logic lab=VDD}
T {IR 8 mV vs C on GOP} 45 1090 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 950 0 0 {name=M63 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 920 0 1 {name=l422 sig_type=std_logic lab=GON}
C {lab_pin.sym} 180 950 0 0 {name=l423 sig_type=std_logic lab=STRAIGHT}
C {lab_pin.sym} 220 980 0 1 {name=l424 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 220 950 0 1 {name=l425 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1050 0 0 {name=M64 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1080 0 1 {name=l427 sig_type=std_logic lab=GON}
C {lab_pin.sym} 180 1050 0 0 {name=l428 sig_type=std_logic lab=STRAIGHT_B}
C {lab_pin.sym} 220 1020 0 1 {name=l429 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 220 1050 0 1 {name=l430 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 950 0 0 {name=M65 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 920 0 1 {name=l432 sig_type=std_logic lab=GOP}
C {lab_pin.sym} 380 950 0 0 {name=l433 sig_type=std_logic lab=CROSS}
C {lab_pin.sym} 420 980 0 1 {name=l434 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 420 950 0 1 {name=l435 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1050 0 0 {name=M66 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1080 0 1 {name=l437 sig_type=std_logic lab=GOP}
C {lab_pin.sym} 380 1050 0 0 {name=l438 sig_type=std_logic lab=CROSS_B}
C {lab_pin.sym} 420 1020 0 1 {name=l439 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 420 1050 0 1 {name=l440 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 950 0 0 {name=M67 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 920 0 1 {name=l442 sig_type=std_logic lab=GON}
C {lab_pin.sym} 580 950 0 0 {name=l443 sig_type=std_logic lab=CROSS}
C {lab_pin.sym} 620 980 0 1 {name=l444 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 620 950 0 1 {name=l445 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1050 0 0 {name=M68 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1080 0 1 {name=l447 sig_type=std_logic lab=GON}
C {lab_pin.sym} 580 1050 0 0 {name=l448 sig_type=std_logic lab=CROSS_B}
C {lab_pin.sym} 620 1020 0 1 {name=l449 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 620 1050 0 1 {name=l450 sig_type=std_logic lab=VDD}
T {IDLE CELL} 900 870 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 950 0 0 {name=M69 l=0.13u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 920 0 1 {name=l453 sig_type=std_logic lab=GOP}
C {lab_pin.sym} 880 950 0 0 {name=l454 sig_type=std_logic lab=IDLE}
C {lab_pin.sym} 920 980 0 1 {name=l455 sig_type=std_logic lab=GON}
C {lab_pin.sym} 920 950 0 1 {name=l456 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1050 0 0 {name=M70 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1080 0 1 {name=l458 sig_type=std_logic lab=GON}
C {lab_pin.sym} 880 1050 0 0 {name=l459 sig_type=std_logic lab=IDLE_B}
C {lab_pin.sym} 920 1020 0 1 {name=l460 sig_type=std_logic lab=GOP}
C {lab_pin.sym} 920 1050 0 1 {name=l461 sig_type=std_logic lab=VDD}
T {high R is enough} 945 1090 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 950 0 0 {name=M71 l=0.13u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 920 0 1 {name=l464 sig_type=std_logic lab=GOP}
C {lab_pin.sym} 1080 950 0 0 {name=l465 sig_type=std_logic lab=IDLE}
C {lab_pin.sym} 1120 980 0 1 {name=l466 sig_type=std_logic lab=HOLDP}
C {lab_pin.sym} 1120 950 0 1 {name=l467 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1050 0 0 {name=M72 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1080 0 1 {name=l469 sig_type=std_logic lab=GOP}
C {lab_pin.sym} 1080 1050 0 0 {name=l470 sig_type=std_logic lab=IDLE_B}
C {lab_pin.sym} 1120 1020 0 1 {name=l471 sig_type=std_logic lab=HOLDP}
C {lab_pin.sym} 1120 1050 0 1 {name=l472 sig_type=std_logic lab=VDD}
T {zero near 120 MHz, ss_cold} 1145 1090 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 950 0 0 {name=M73 l=0.13u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 920 0 1 {name=l475 sig_type=std_logic lab=GON}
C {lab_pin.sym} 1280 950 0 0 {name=l476 sig_type=std_logic lab=IDLE}
C {lab_pin.sym} 1320 980 0 1 {name=l477 sig_type=std_logic lab=HOLDN}
C {lab_pin.sym} 1320 950 0 1 {name=l478 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1050 0 0 {name=M74 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1080 0 1 {name=l480 sig_type=std_logic lab=GON}
C {lab_pin.sym} 1280 1050 0 0 {name=l481 sig_type=std_logic lab=IDLE_B}
C {lab_pin.sym} 1320 1020 0 1 {name=l482 sig_type=std_logic lab=HOLDN}
C {lab_pin.sym} 1320 1050 0 1 {name=l483 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1500 1000 0 0 {name=C25 model=cap_cmim w=17.27u l=17.27u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 970 0 0 {name=l485 sig_type=std_logic lab=HOLDP}
C {lab_pin.sym} 1500 1030 0 0 {name=l486 sig_type=std_logic lab=VSS}
T {0.45p, CM loop floor} 1545 1040 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 1650 1000 0 0 {name=C26 model=cap_cmim w=17.27u l=17.27u m=1 spiceprefix=X}
C {lab_pin.sym} 1650 970 0 0 {name=l489 sig_type=std_logic lab=HOLDN}
C {lab_pin.sym} 1650 1030 0 0 {name=l490 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1800 1000 0 0 {name=C27 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1800 970 0 0 {name=l492 sig_type=std_logic lab=HOLDP}
C {lab_pin.sym} 1800 1030 0 0 {name=l493 sig_type=std_logic lab=VSS}
T {short strap} 1845 1040 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cpara.sym} 1900 1000 0 0 {name=C28 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1900 970 0 0 {name=l496 sig_type=std_logic lab=HOLDN}
C {lab_pin.sym} 1900 1030 0 0 {name=l497 sig_type=std_logic lab=VSS}
T {BANK RESET} 0 1220 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=M75 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l500 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -20 1300 0 0 {name=l501 sig_type=std_logic lab=RSTI}
C {lab_pin.sym} 20 1330 0 1 {name=l502 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 20 1300 0 1 {name=l503 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=M76 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1430 0 1 {name=l505 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -20 1400 0 0 {name=l506 sig_type=std_logic lab=RSTI_B}
C {lab_pin.sym} 20 1370 0 1 {name=l507 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 20 1400 0 1 {name=l508 sig_type=std_logic lab=VDD}
T {4 ns into 4p, ss_cold} 45 1440 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1300 0 0 {name=M77 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1270 0 1 {name=l511 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 180 1300 0 0 {name=l512 sig_type=std_logic lab=RSTI}
C {lab_pin.sym} 220 1330 0 1 {name=l513 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 220 1300 0 1 {name=l514 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1400 0 0 {name=M78 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1430 0 1 {name=l516 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 180 1400 0 0 {name=l517 sig_type=std_logic lab=RSTI_B}
C {lab_pin.sym} 220 1370 0 1 {name=l518 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 220 1400 0 1 {name=l519 sig_type=std_logic lab=VDD}
