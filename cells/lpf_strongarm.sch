v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -560 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {iopin.sym} -600 -520 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {ipin.sym} -600 -480 0 0 {name=p3 lab=INP sim_pinnumber=3}
C {ipin.sym} -600 -440 0 0 {name=p4 lab=INN sim_pinnumber=4}
C {ipin.sym} -600 -400 0 0 {name=p5 lab=REFP sim_pinnumber=5}
C {ipin.sym} -600 -360 0 0 {name=p6 lab=REFN sim_pinnumber=6}
C {ipin.sym} -600 -320 0 0 {name=p7 lab=CLK sim_pinnumber=7}
C {opin.sym} -600 -280 0 0 {name=p8 lab=Q sim_pinnumber=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MT1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l9 sig_type=std_logic lab=SIN}
C {lab_pin.sym} -20 300 0 0 {name=l10 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 330 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {wide: sources near VSS} 60 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MT2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l15 sig_type=std_logic lab=SREF}
C {lab_pin.sym} 380 300 0 0 {name=l16 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 420 330 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 300 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 180 0 0 {name=M1 l=1u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 150 0 1 {name=l20 sig_type=std_logic lab=DP}
C {lab_pin.sym} -120 180 0 0 {name=l21 sig_type=std_logic lab=INP}
C {lab_pin.sym} -80 210 0 1 {name=l22 sig_type=std_logic lab=SIN}
C {lab_pin.sym} -80 180 0 1 {name=l23 sig_type=std_logic lab=VSS}
T {L 1u: offset, overdrive} -40 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 180 0 0 {name=M2 l=1u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 150 0 1 {name=l26 sig_type=std_logic lab=DN}
C {lab_pin.sym} 80 180 0 0 {name=l27 sig_type=std_logic lab=INN}
C {lab_pin.sym} 120 210 0 1 {name=l28 sig_type=std_logic lab=SIN}
C {lab_pin.sym} 120 180 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 180 0 0 {name=M3 l=1u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 150 0 1 {name=l31 sig_type=std_logic lab=DN}
C {lab_pin.sym} 280 180 0 0 {name=l32 sig_type=std_logic lab=REFP}
C {lab_pin.sym} 320 210 0 1 {name=l33 sig_type=std_logic lab=SREF}
C {lab_pin.sym} 320 180 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 180 0 0 {name=M4 l=1u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 150 0 1 {name=l36 sig_type=std_logic lab=DP}
C {lab_pin.sym} 480 180 0 0 {name=l37 sig_type=std_logic lab=REFN}
C {lab_pin.sym} 520 210 0 1 {name=l38 sig_type=std_logic lab=SREF}
C {lab_pin.sym} 520 180 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 10 0 1 {name=l41 sig_type=std_logic lab=OA}
C {lab_pin.sym} -20 40 0 0 {name=l42 sig_type=std_logic lab=OB}
C {lab_pin.sym} 20 70 0 1 {name=l43 sig_type=std_logic lab=DP}
C {lab_pin.sym} 20 40 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {latch, fast} 60 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 40 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 10 0 1 {name=l47 sig_type=std_logic lab=OB}
C {lab_pin.sym} 380 40 0 0 {name=l48 sig_type=std_logic lab=OA}
C {lab_pin.sym} 420 70 0 1 {name=l49 sig_type=std_logic lab=DN}
C {lab_pin.sym} 420 40 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -100 0 0 {name=l53 sig_type=std_logic lab=OB}
C {lab_pin.sym} 20 -70 0 1 {name=l54 sig_type=std_logic lab=OA}
C {lab_pin.sym} 20 -100 0 1 {name=l55 sig_type=std_logic lab=VDD}
T {latch, fast} 60 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 -100 0 0 {name=l59 sig_type=std_logic lab=OA}
C {lab_pin.sym} 420 -70 0 1 {name=l60 sig_type=std_logic lab=OB}
C {lab_pin.sym} 420 -100 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=MR1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -130 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 -100 0 0 {name=l64 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 820 -70 0 1 {name=l65 sig_type=std_logic lab=OA}
C {lab_pin.sym} 820 -100 0 1 {name=l66 sig_type=std_logic lab=VDD}
T {reset} 860 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -100 0 0 {name=MR2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 -100 0 0 {name=l70 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1020 -70 0 1 {name=l71 sig_type=std_logic lab=OB}
C {lab_pin.sym} 1020 -100 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=MR3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 -100 0 0 {name=l75 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1220 -70 0 1 {name=l76 sig_type=std_logic lab=DP}
C {lab_pin.sym} 1220 -100 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -100 0 0 {name=MR4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -130 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 -100 0 0 {name=l80 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1420 -70 0 1 {name=l81 sig_type=std_logic lab=DN}
C {lab_pin.sym} 1420 -100 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -100 0 0 {name=MI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -130 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1680 -100 0 0 {name=l85 sig_type=std_logic lab=OA}
C {lab_pin.sym} 1720 -70 0 1 {name=l86 sig_type=std_logic lab=SET}
C {lab_pin.sym} 1720 -100 0 1 {name=l87 sig_type=std_logic lab=VDD}
T {buffer} 1760 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 40 0 0 {name=MI2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 10 0 1 {name=l90 sig_type=std_logic lab=SET}
C {lab_pin.sym} 1680 40 0 0 {name=l91 sig_type=std_logic lab=OA}
C {lab_pin.sym} 1720 70 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 40 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -100 0 0 {name=MI3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -130 0 1 {name=l95 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1880 -100 0 0 {name=l96 sig_type=std_logic lab=OB}
C {lab_pin.sym} 1920 -70 0 1 {name=l97 sig_type=std_logic lab=CLR}
C {lab_pin.sym} 1920 -100 0 1 {name=l98 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 40 0 0 {name=MI4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 10 0 1 {name=l100 sig_type=std_logic lab=CLR}
C {lab_pin.sym} 1880 40 0 0 {name=l101 sig_type=std_logic lab=OB}
C {lab_pin.sym} 1920 70 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1920 40 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -220 0 0 {name=MSA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -250 0 1 {name=l105 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2180 -220 0 0 {name=l106 sig_type=std_logic lab=CLR}
C {lab_pin.sym} 2220 -190 0 1 {name=l107 sig_type=std_logic lab=NA}
C {lab_pin.sym} 2220 -220 0 1 {name=l108 sig_type=std_logic lab=VDD}
T {NOR SR latch} 2260 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -100 0 0 {name=MSA2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -130 0 1 {name=l111 sig_type=std_logic lab=NA}
C {lab_pin.sym} 2180 -100 0 0 {name=l112 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2220 -70 0 1 {name=l113 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2220 -100 0 1 {name=l114 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 40 0 0 {name=MSA3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 10 0 1 {name=l116 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2180 40 0 0 {name=l117 sig_type=std_logic lab=CLR}
C {lab_pin.sym} 2220 70 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 40 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 40 0 0 {name=MSA4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 10 0 1 {name=l121 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2380 40 0 0 {name=l122 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2420 70 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 40 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -220 0 0 {name=MSB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -250 0 1 {name=l126 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2680 -220 0 0 {name=l127 sig_type=std_logic lab=SET}
C {lab_pin.sym} 2720 -190 0 1 {name=l128 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2720 -220 0 1 {name=l129 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -100 0 0 {name=MSB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -130 0 1 {name=l131 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2680 -100 0 0 {name=l132 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2720 -70 0 1 {name=l133 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2720 -100 0 1 {name=l134 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 40 0 0 {name=MSB3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 10 0 1 {name=l136 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2680 40 0 0 {name=l137 sig_type=std_logic lab=SET}
C {lab_pin.sym} 2720 70 0 1 {name=l138 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2720 40 0 1 {name=l139 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 40 0 0 {name=MSB4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 10 0 1 {name=l141 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2880 40 0 0 {name=l142 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2920 70 0 1 {name=l143 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2920 40 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 300 0 0 {name=CW1 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 800 270 0 1 {name=l146 sig_type=std_logic lab=SIN}
C {lab_pin.sym} 800 330 0 1 {name=l147 sig_type=std_logic lab=VSS}
T {pair source 30u} 820 360 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 950 300 0 0 {name=CW2 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 950 270 0 1 {name=l150 sig_type=std_logic lab=SREF}
C {lab_pin.sym} 950 330 0 1 {name=l151 sig_type=std_logic lab=VSS}
T {pair source 30u} 970 360 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1100 300 0 0 {name=CW3 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1100 270 0 1 {name=l154 sig_type=std_logic lab=DP}
C {lab_pin.sym} 1100 330 0 1 {name=l155 sig_type=std_logic lab=VSS}
T {pair drains 30u} 1120 360 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1250 300 0 0 {name=CW4 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1250 270 0 1 {name=l158 sig_type=std_logic lab=DN}
C {lab_pin.sym} 1250 330 0 1 {name=l159 sig_type=std_logic lab=VSS}
T {pair drains 30u} 1270 360 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1400 300 0 0 {name=CW5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1400 270 0 1 {name=l162 sig_type=std_logic lab=OA}
C {lab_pin.sym} 1400 330 0 1 {name=l163 sig_type=std_logic lab=VSS}
T {latch to buffer 10u} 1420 360 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1550 300 0 0 {name=CW6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1550 270 0 1 {name=l166 sig_type=std_logic lab=OB}
C {lab_pin.sym} 1550 330 0 1 {name=l167 sig_type=std_logic lab=VSS}
T {latch to buffer 10u} 1570 360 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1700 300 0 0 {name=CW7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1700 270 0 1 {name=l170 sig_type=std_logic lab=SET}
C {lab_pin.sym} 1700 330 0 1 {name=l171 sig_type=std_logic lab=VSS}
T {buffer to SR 20u} 1720 360 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1850 300 0 0 {name=CW8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1850 270 0 1 {name=l174 sig_type=std_logic lab=CLR}
C {lab_pin.sym} 1850 330 0 1 {name=l175 sig_type=std_logic lab=VSS}
T {buffer to SR 20u} 1870 360 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2000 300 0 0 {name=CW9 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2000 270 0 1 {name=l178 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2000 330 0 1 {name=l179 sig_type=std_logic lab=VSS}
T {local 10u} 2020 360 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2150 300 0 0 {name=CW10 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2150 270 0 1 {name=l182 sig_type=std_logic lab=NA}
C {lab_pin.sym} 2150 330 0 1 {name=l183 sig_type=std_logic lab=VSS}
T {local 5u} 2170 360 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2300 300 0 0 {name=CW11 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2300 270 0 1 {name=l186 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2300 330 0 1 {name=l187 sig_type=std_logic lab=VSS}
T {local 5u} 2320 360 0 0 0.15 0.15 {}
