v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -360 0 0 {name=p1 lab=VSS sim_pinnumber=1}
C {ipin.sym} -400 -320 0 0 {name=p2 lab=ILP sim_pinnumber=2}
C {ipin.sym} -400 -280 0 0 {name=p3 lab=ILN sim_pinnumber=3}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=VCM sim_pinnumber=4}
C {opin.sym} -400 -200 0 0 {name=p5 lab=VSTEPP sim_pinnumber=5}
C {opin.sym} -400 -160 0 0 {name=p6 lab=VSTEPN sim_pinnumber=6}
C {opin.sym} -400 -120 0 0 {name=p7 lab=VREFP sim_pinnumber=7}
C {opin.sym} -400 -80 0 0 {name=p8 lab=VREFN sim_pinnumber=8}
C {sg13g2_pr/rppd.sym} 0 -300 0 0 {name=RDP w=4u l=4.64u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -330 0 1 {name=l9 sig_type=std_logic lab=ILP}
C {lab_pin.sym} 0 -270 0 1 {name=l10 sig_type=std_logic lab=VREFP}
T {dummy half-unit} 60 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=R1 w=4u l=4.64u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -230 0 1 {name=l13 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 0 -170 0 1 {name=l14 sig_type=std_logic lab=T2}
T {half-unit 318 ohm, w 4u} 60 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 100 -150 0 0 {name=CW2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 100 -180 0 1 {name=l17 sig_type=std_logic lab=T2}
C {lab_pin.sym} 100 -120 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 0 -100 0 0 {name=R2 w=4u l=4.64u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -130 0 1 {name=l20 sig_type=std_logic lab=T2}
C {lab_pin.sym} 0 -70 0 1 {name=l21 sig_type=std_logic lab=T3}
C {sg13g2_pr/cap_cpara.sym} 100 -50 0 0 {name=CW3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 100 -80 0 1 {name=l23 sig_type=std_logic lab=T3}
C {lab_pin.sym} 100 -20 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R3 w=4u l=4.64u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l26 sig_type=std_logic lab=T3}
C {lab_pin.sym} 0 30 0 1 {name=l27 sig_type=std_logic lab=T4}
C {sg13g2_pr/cap_cpara.sym} 100 50 0 0 {name=CW4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 100 20 0 1 {name=l29 sig_type=std_logic lab=T4}
C {lab_pin.sym} 100 80 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 0 100 0 0 {name=R4 w=4u l=4.64u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 70 0 1 {name=l32 sig_type=std_logic lab=T4}
C {lab_pin.sym} 0 130 0 1 {name=l33 sig_type=std_logic lab=T5}
C {sg13g2_pr/cap_cpara.sym} 100 150 0 0 {name=CW5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 100 120 0 1 {name=l35 sig_type=std_logic lab=T5}
C {lab_pin.sym} 100 180 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R5 w=4u l=4.64u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 1 {name=l38 sig_type=std_logic lab=T5}
C {lab_pin.sym} 0 230 0 1 {name=l39 sig_type=std_logic lab=T6}
C {sg13g2_pr/cap_cpara.sym} 100 250 0 0 {name=CW6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 100 220 0 1 {name=l41 sig_type=std_logic lab=T6}
C {lab_pin.sym} 100 280 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=R6 w=4u l=4.64u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 1 {name=l44 sig_type=std_logic lab=T6}
C {lab_pin.sym} 0 330 0 1 {name=l45 sig_type=std_logic lab=T7}
C {sg13g2_pr/cap_cpara.sym} 100 350 0 0 {name=CW7 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 100 320 0 1 {name=l47 sig_type=std_logic lab=T7}
C {lab_pin.sym} 100 380 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=R7 w=4u l=4.64u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 1 {name=l50 sig_type=std_logic lab=T7}
C {lab_pin.sym} 0 430 0 1 {name=l51 sig_type=std_logic lab=T8}
C {sg13g2_pr/cap_cpara.sym} 100 450 0 0 {name=CW8 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 100 420 0 1 {name=l53 sig_type=std_logic lab=T8}
C {lab_pin.sym} 100 480 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 0 500 0 0 {name=R8 w=4u l=4.64u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 470 0 1 {name=l56 sig_type=std_logic lab=T8}
C {lab_pin.sym} 0 530 0 1 {name=l57 sig_type=std_logic lab=T9}
C {sg13g2_pr/cap_cpara.sym} 100 550 0 0 {name=CW9 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 100 520 0 1 {name=l59 sig_type=std_logic lab=T9}
C {lab_pin.sym} 100 580 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=R9 w=4u l=4.64u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 1 {name=l62 sig_type=std_logic lab=T9}
C {lab_pin.sym} 0 630 0 1 {name=l63 sig_type=std_logic lab=T10}
C {sg13g2_pr/cap_cpara.sym} 100 650 0 0 {name=CW10 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 100 620 0 1 {name=l65 sig_type=std_logic lab=T10}
C {lab_pin.sym} 100 680 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 0 700 0 0 {name=R10 w=4u l=4.64u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 670 0 1 {name=l68 sig_type=std_logic lab=T10}
C {lab_pin.sym} 0 730 0 1 {name=l69 sig_type=std_logic lab=T11}
C {sg13g2_pr/cap_cpara.sym} 100 750 0 0 {name=CW11 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 100 720 0 1 {name=l71 sig_type=std_logic lab=T11}
C {lab_pin.sym} 100 780 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=R11 w=4u l=4.64u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 1 {name=l74 sig_type=std_logic lab=T11}
C {lab_pin.sym} 0 830 0 1 {name=l75 sig_type=std_logic lab=T12}
C {sg13g2_pr/cap_cpara.sym} 100 850 0 0 {name=CW12 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 100 820 0 1 {name=l77 sig_type=std_logic lab=T12}
C {lab_pin.sym} 100 880 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 200 -300 0 0 {name=R12 w=4u l=4.64u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -330 0 1 {name=l80 sig_type=std_logic lab=T12}
C {lab_pin.sym} 200 -270 0 1 {name=l81 sig_type=std_logic lab=T13}
C {sg13g2_pr/cap_cpara.sym} 300 -250 0 0 {name=CW13 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 300 -280 0 1 {name=l83 sig_type=std_logic lab=T13}
C {lab_pin.sym} 300 -220 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 200 -200 0 0 {name=R13 w=4u l=4.64u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -230 0 1 {name=l86 sig_type=std_logic lab=T13}
C {lab_pin.sym} 200 -170 0 1 {name=l87 sig_type=std_logic lab=T14}
C {sg13g2_pr/cap_cpara.sym} 300 -150 0 0 {name=CW14 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 300 -180 0 1 {name=l89 sig_type=std_logic lab=T14}
C {lab_pin.sym} 300 -120 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 200 -100 0 0 {name=R14 w=4u l=4.64u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -130 0 1 {name=l92 sig_type=std_logic lab=T14}
C {lab_pin.sym} 200 -70 0 1 {name=l93 sig_type=std_logic lab=T15}
C {sg13g2_pr/cap_cpara.sym} 300 -50 0 0 {name=CW15 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 300 -80 0 1 {name=l95 sig_type=std_logic lab=T15}
C {lab_pin.sym} 300 -20 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=R15 w=4u l=4.64u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 1 {name=l98 sig_type=std_logic lab=T15}
C {lab_pin.sym} 200 30 0 1 {name=l99 sig_type=std_logic lab=VSTEPP}
C {sg13g2_pr/rppd.sym} 200 100 0 0 {name=R16 w=4u l=4.64u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 70 0 1 {name=l101 sig_type=std_logic lab=VSTEPP}
C {lab_pin.sym} 200 130 0 1 {name=l102 sig_type=std_logic lab=T17}
C {sg13g2_pr/cap_cpara.sym} 300 150 0 0 {name=CW17 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 300 120 0 1 {name=l104 sig_type=std_logic lab=T17}
C {lab_pin.sym} 300 180 0 1 {name=l105 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 200 200 0 0 {name=R17 w=4u l=4.64u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 170 0 1 {name=l107 sig_type=std_logic lab=T17}
C {lab_pin.sym} 200 230 0 1 {name=l108 sig_type=std_logic lab=T18}
C {sg13g2_pr/cap_cpara.sym} 300 250 0 0 {name=CW18 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 300 220 0 1 {name=l110 sig_type=std_logic lab=T18}
C {lab_pin.sym} 300 280 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 200 300 0 0 {name=R18 w=4u l=4.64u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 270 0 1 {name=l113 sig_type=std_logic lab=T18}
C {lab_pin.sym} 200 330 0 1 {name=l114 sig_type=std_logic lab=T19}
C {sg13g2_pr/cap_cpara.sym} 300 350 0 0 {name=CW19 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 300 320 0 1 {name=l116 sig_type=std_logic lab=T19}
C {lab_pin.sym} 300 380 0 1 {name=l117 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 200 400 0 0 {name=R19 w=4u l=4.64u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 370 0 1 {name=l119 sig_type=std_logic lab=T19}
C {lab_pin.sym} 200 430 0 1 {name=l120 sig_type=std_logic lab=T20}
C {sg13g2_pr/cap_cpara.sym} 300 450 0 0 {name=CW20 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 300 420 0 1 {name=l122 sig_type=std_logic lab=T20}
C {lab_pin.sym} 300 480 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 200 500 0 0 {name=R20 w=4u l=4.64u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 470 0 1 {name=l125 sig_type=std_logic lab=T20}
C {lab_pin.sym} 200 530 0 1 {name=l126 sig_type=std_logic lab=T21}
C {sg13g2_pr/cap_cpara.sym} 300 550 0 0 {name=CW21 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 300 520 0 1 {name=l128 sig_type=std_logic lab=T21}
C {lab_pin.sym} 300 580 0 1 {name=l129 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 200 600 0 0 {name=R21 w=4u l=4.64u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 570 0 1 {name=l131 sig_type=std_logic lab=T21}
C {lab_pin.sym} 200 630 0 1 {name=l132 sig_type=std_logic lab=T22}
C {sg13g2_pr/cap_cpara.sym} 300 650 0 0 {name=CW22 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 300 620 0 1 {name=l134 sig_type=std_logic lab=T22}
C {lab_pin.sym} 300 680 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 200 700 0 0 {name=R22 w=4u l=4.64u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 670 0 1 {name=l137 sig_type=std_logic lab=T22}
C {lab_pin.sym} 200 730 0 1 {name=l138 sig_type=std_logic lab=VCM}
C {sg13g2_pr/rppd.sym} 200 800 0 0 {name=R23 w=4u l=4.64u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 770 0 1 {name=l140 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 200 830 0 1 {name=l141 sig_type=std_logic lab=T24}
C {sg13g2_pr/cap_cpara.sym} 300 850 0 0 {name=CW24 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 300 820 0 1 {name=l143 sig_type=std_logic lab=T24}
C {lab_pin.sym} 300 880 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 400 -300 0 0 {name=R24 w=4u l=4.64u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -330 0 1 {name=l146 sig_type=std_logic lab=T24}
C {lab_pin.sym} 400 -270 0 1 {name=l147 sig_type=std_logic lab=T25}
C {sg13g2_pr/cap_cpara.sym} 500 -250 0 0 {name=CW25 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 500 -280 0 1 {name=l149 sig_type=std_logic lab=T25}
C {lab_pin.sym} 500 -220 0 1 {name=l150 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 400 -200 0 0 {name=R25 w=4u l=4.64u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -230 0 1 {name=l152 sig_type=std_logic lab=T25}
C {lab_pin.sym} 400 -170 0 1 {name=l153 sig_type=std_logic lab=T26}
C {sg13g2_pr/cap_cpara.sym} 500 -150 0 0 {name=CW26 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 500 -180 0 1 {name=l155 sig_type=std_logic lab=T26}
C {lab_pin.sym} 500 -120 0 1 {name=l156 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 400 -100 0 0 {name=R26 w=4u l=4.64u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -130 0 1 {name=l158 sig_type=std_logic lab=T26}
C {lab_pin.sym} 400 -70 0 1 {name=l159 sig_type=std_logic lab=T27}
C {sg13g2_pr/cap_cpara.sym} 500 -50 0 0 {name=CW27 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 500 -80 0 1 {name=l161 sig_type=std_logic lab=T27}
C {lab_pin.sym} 500 -20 0 1 {name=l162 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R27 w=4u l=4.64u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 1 {name=l164 sig_type=std_logic lab=T27}
C {lab_pin.sym} 400 30 0 1 {name=l165 sig_type=std_logic lab=T28}
C {sg13g2_pr/cap_cpara.sym} 500 50 0 0 {name=CW28 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 500 20 0 1 {name=l167 sig_type=std_logic lab=T28}
C {lab_pin.sym} 500 80 0 1 {name=l168 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 400 100 0 0 {name=R28 w=4u l=4.64u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 70 0 1 {name=l170 sig_type=std_logic lab=T28}
C {lab_pin.sym} 400 130 0 1 {name=l171 sig_type=std_logic lab=T29}
C {sg13g2_pr/cap_cpara.sym} 500 150 0 0 {name=CW29 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 500 120 0 1 {name=l173 sig_type=std_logic lab=T29}
C {lab_pin.sym} 500 180 0 1 {name=l174 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 400 200 0 0 {name=R29 w=4u l=4.64u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 170 0 1 {name=l176 sig_type=std_logic lab=T29}
C {lab_pin.sym} 400 230 0 1 {name=l177 sig_type=std_logic lab=VSTEPN}
C {sg13g2_pr/rppd.sym} 400 300 0 0 {name=R30 w=4u l=4.64u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 270 0 1 {name=l179 sig_type=std_logic lab=VSTEPN}
C {lab_pin.sym} 400 330 0 1 {name=l180 sig_type=std_logic lab=T31}
C {sg13g2_pr/cap_cpara.sym} 500 350 0 0 {name=CW31 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 500 320 0 1 {name=l182 sig_type=std_logic lab=T31}
C {lab_pin.sym} 500 380 0 1 {name=l183 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 400 400 0 0 {name=R31 w=4u l=4.64u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 370 0 1 {name=l185 sig_type=std_logic lab=T31}
C {lab_pin.sym} 400 430 0 1 {name=l186 sig_type=std_logic lab=T32}
C {sg13g2_pr/cap_cpara.sym} 500 450 0 0 {name=CW32 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 500 420 0 1 {name=l188 sig_type=std_logic lab=T32}
C {lab_pin.sym} 500 480 0 1 {name=l189 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 400 500 0 0 {name=R32 w=4u l=4.64u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 470 0 1 {name=l191 sig_type=std_logic lab=T32}
C {lab_pin.sym} 400 530 0 1 {name=l192 sig_type=std_logic lab=T33}
C {sg13g2_pr/cap_cpara.sym} 500 550 0 0 {name=CW33 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 500 520 0 1 {name=l194 sig_type=std_logic lab=T33}
C {lab_pin.sym} 500 580 0 1 {name=l195 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 400 600 0 0 {name=R33 w=4u l=4.64u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 570 0 1 {name=l197 sig_type=std_logic lab=T33}
C {lab_pin.sym} 400 630 0 1 {name=l198 sig_type=std_logic lab=T34}
C {sg13g2_pr/cap_cpara.sym} 500 650 0 0 {name=CW34 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 500 620 0 1 {name=l200 sig_type=std_logic lab=T34}
C {lab_pin.sym} 500 680 0 1 {name=l201 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 400 700 0 0 {name=R34 w=4u l=4.64u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 670 0 1 {name=l203 sig_type=std_logic lab=T34}
C {lab_pin.sym} 400 730 0 1 {name=l204 sig_type=std_logic lab=T35}
C {sg13g2_pr/cap_cpara.sym} 500 750 0 0 {name=CW35 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 500 720 0 1 {name=l206 sig_type=std_logic lab=T35}
C {lab_pin.sym} 500 780 0 1 {name=l207 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 400 800 0 0 {name=R35 w=4u l=4.64u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 770 0 1 {name=l209 sig_type=std_logic lab=T35}
C {lab_pin.sym} 400 830 0 1 {name=l210 sig_type=std_logic lab=T36}
C {sg13g2_pr/cap_cpara.sym} 500 850 0 0 {name=CW36 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 500 820 0 1 {name=l212 sig_type=std_logic lab=T36}
C {lab_pin.sym} 500 880 0 1 {name=l213 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 600 -300 0 0 {name=R36 w=4u l=4.64u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -330 0 1 {name=l215 sig_type=std_logic lab=T36}
C {lab_pin.sym} 600 -270 0 1 {name=l216 sig_type=std_logic lab=T37}
C {sg13g2_pr/cap_cpara.sym} 700 -250 0 0 {name=CW37 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 700 -280 0 1 {name=l218 sig_type=std_logic lab=T37}
C {lab_pin.sym} 700 -220 0 1 {name=l219 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 600 -200 0 0 {name=R37 w=4u l=4.64u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -230 0 1 {name=l221 sig_type=std_logic lab=T37}
C {lab_pin.sym} 600 -170 0 1 {name=l222 sig_type=std_logic lab=T38}
C {sg13g2_pr/cap_cpara.sym} 700 -150 0 0 {name=CW38 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 700 -180 0 1 {name=l224 sig_type=std_logic lab=T38}
C {lab_pin.sym} 700 -120 0 1 {name=l225 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 600 -100 0 0 {name=R38 w=4u l=4.64u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -130 0 1 {name=l227 sig_type=std_logic lab=T38}
C {lab_pin.sym} 600 -70 0 1 {name=l228 sig_type=std_logic lab=T39}
C {sg13g2_pr/cap_cpara.sym} 700 -50 0 0 {name=CW39 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 700 -80 0 1 {name=l230 sig_type=std_logic lab=T39}
C {lab_pin.sym} 700 -20 0 1 {name=l231 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R39 w=4u l=4.64u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 1 {name=l233 sig_type=std_logic lab=T39}
C {lab_pin.sym} 600 30 0 1 {name=l234 sig_type=std_logic lab=T40}
C {sg13g2_pr/cap_cpara.sym} 700 50 0 0 {name=CW40 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 700 20 0 1 {name=l236 sig_type=std_logic lab=T40}
C {lab_pin.sym} 700 80 0 1 {name=l237 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 600 100 0 0 {name=R40 w=4u l=4.64u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 70 0 1 {name=l239 sig_type=std_logic lab=T40}
C {lab_pin.sym} 600 130 0 1 {name=l240 sig_type=std_logic lab=T41}
C {sg13g2_pr/cap_cpara.sym} 700 150 0 0 {name=CW41 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 700 120 0 1 {name=l242 sig_type=std_logic lab=T41}
C {lab_pin.sym} 700 180 0 1 {name=l243 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 600 200 0 0 {name=R41 w=4u l=4.64u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 170 0 1 {name=l245 sig_type=std_logic lab=T41}
C {lab_pin.sym} 600 230 0 1 {name=l246 sig_type=std_logic lab=T42}
C {sg13g2_pr/cap_cpara.sym} 700 250 0 0 {name=CW42 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 700 220 0 1 {name=l248 sig_type=std_logic lab=T42}
C {lab_pin.sym} 700 280 0 1 {name=l249 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 600 300 0 0 {name=R42 w=4u l=4.64u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 270 0 1 {name=l251 sig_type=std_logic lab=T42}
C {lab_pin.sym} 600 330 0 1 {name=l252 sig_type=std_logic lab=T43}
C {sg13g2_pr/cap_cpara.sym} 700 350 0 0 {name=CW43 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 700 320 0 1 {name=l254 sig_type=std_logic lab=T43}
C {lab_pin.sym} 700 380 0 1 {name=l255 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 600 400 0 0 {name=R43 w=4u l=4.64u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 370 0 1 {name=l257 sig_type=std_logic lab=T43}
C {lab_pin.sym} 600 430 0 1 {name=l258 sig_type=std_logic lab=T44}
C {sg13g2_pr/cap_cpara.sym} 700 450 0 0 {name=CW44 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 700 420 0 1 {name=l260 sig_type=std_logic lab=T44}
C {lab_pin.sym} 700 480 0 1 {name=l261 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 600 500 0 0 {name=R44 w=4u l=4.64u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 470 0 1 {name=l263 sig_type=std_logic lab=T44}
C {lab_pin.sym} 600 530 0 1 {name=l264 sig_type=std_logic lab=VREFN}
C {sg13g2_pr/rppd.sym} 600 600 0 0 {name=RDN w=4u l=4.64u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 570 0 1 {name=l266 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 600 630 0 1 {name=l267 sig_type=std_logic lab=ILN}
T {dummy half-unit} 660 590 0 0 0.2 0.2 {}
T {T nets: 1f, abutted units 10u} 0 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -300 0 0 {name=CRP model=cap_cmim w=51.59u l=51.59u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -330 0 1 {name=l271 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 1000 -270 0 1 {name=l272 sig_type=std_logic lab=VSS}
T {4.0 pF: replica node} 1060 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -100 0 0 {name=CRN model=cap_cmim w=51.59u l=51.59u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -130 0 1 {name=l275 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 1000 -70 0 1 {name=l276 sig_type=std_logic lab=VSS}
T {4.0 pF: replica node} 1060 -110 0 0 0.2 0.2 {}
