v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -560 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {iopin.sym} -400 -520 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {ipin.sym} -400 -480 0 0 {name=p3 lab=IREF sim_pinnumber=3}
C {opin.sym} -400 -440 0 0 {name=p4 lab=IB[8:0] sim_pinnumber=4}
C {opin.sym} -400 -400 0 0 {name=p5 lab=ILP sim_pinnumber=5}
C {opin.sym} -400 -360 0 0 {name=p6 lab=ILN sim_pinnumber=6}
C {opin.sym} -400 -320 0 0 {name=p7 lab=VCM sim_pinnumber=7}
C {opin.sym} -400 -280 0 0 {name=p8 lab=ICMP sim_pinnumber=8}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=RN w=1u l=96u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -230 0 1 {name=l8 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 0 -170 0 1 {name=l9 sig_type=std_logic lab=NG}
T {RN 96u: mirror Vds 0.2 V} 60 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -80 0 0 {name=MN0C l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -110 0 1 {name=l12 sig_type=std_logic lab=NG}
C {lab_pin.sym} -20 -80 0 0 {name=l13 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 20 -50 0 1 {name=l14 sig_type=std_logic lab=YN0}
C {lab_pin.sym} 20 -80 0 1 {name=l15 sig_type=std_logic lab=VSS}
T {cascode W/L 8, low Vdsat} 60 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=MN0 l=4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 10 0 1 {name=l18 sig_type=std_logic lab=YN0}
C {lab_pin.sym} -20 40 0 0 {name=l19 sig_type=std_logic lab=NG}
C {lab_pin.sym} 20 70 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 40 0 1 {name=l21 sig_type=std_logic lab=VSS}
T {L 4u: matching, low lambda} 60 30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 -200 0 0 {name=CW1 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 200 -230 0 1 {name=l24 sig_type=std_logic lab=NG}
C {lab_pin.sym} 200 -170 0 1 {name=l25 sig_type=std_logic lab=VSS}
T {NG 3 gates 60u} 260 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 40 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 200 10 0 1 {name=l28 sig_type=std_logic lab=YN0}
C {lab_pin.sym} 200 70 0 1 {name=l29 sig_type=std_logic lab=VSS}
T {local 20u} 260 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -80 0 0 {name=MNPC l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -110 0 1 {name=l32 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 480 -80 0 0 {name=l33 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 520 -50 0 1 {name=l34 sig_type=std_logic lab=YNP}
C {lab_pin.sym} 520 -80 0 1 {name=l35 sig_type=std_logic lab=VSS}
T {same as MN0C} 560 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 40 0 0 {name=MNP l=4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 10 0 1 {name=l38 sig_type=std_logic lab=YNP}
C {lab_pin.sym} 480 40 0 0 {name=l39 sig_type=std_logic lab=NG}
C {lab_pin.sym} 520 70 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 40 0 1 {name=l41 sig_type=std_logic lab=VSS}
T {matched to MN0} 560 30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 40 0 0 {name=CWNP model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 700 10 0 1 {name=l44 sig_type=std_logic lab=YNP}
C {lab_pin.sym} 700 70 0 1 {name=l45 sig_type=std_logic lab=VSS}
T {local 20u} 760 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -80 0 0 {name=MNLC l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -110 0 1 {name=l48 sig_type=std_logic lab=ILN}
C {lab_pin.sym} 880 -80 0 0 {name=l49 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 920 -50 0 1 {name=l50 sig_type=std_logic lab=YNL}
C {lab_pin.sym} 920 -80 0 1 {name=l51 sig_type=std_logic lab=VSS}
T {same as MN0C} 960 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 40 0 0 {name=MNL l=4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 10 0 1 {name=l54 sig_type=std_logic lab=YNL}
C {lab_pin.sym} 880 40 0 0 {name=l55 sig_type=std_logic lab=NG}
C {lab_pin.sym} 920 70 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 40 0 1 {name=l57 sig_type=std_logic lab=VSS}
T {matched to MN0} 960 30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 40 0 0 {name=CWNL model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1100 10 0 1 {name=l60 sig_type=std_logic lab=YNL}
C {lab_pin.sym} 1100 70 0 1 {name=l61 sig_type=std_logic lab=VSS}
T {local 20u} 1160 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -600 0 0 {name=MPR l=1u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -630 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 -600 0 0 {name=l65 sig_type=std_logic lab=PG}
C {lab_pin.sym} 520 -570 0 1 {name=l66 sig_type=std_logic lab=XPR}
C {lab_pin.sym} 520 -600 0 1 {name=l67 sig_type=std_logic lab=VDD}
T {W/L 40: Vdsat 0.1 V} 560 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -480 0 0 {name=MPRC l=0.5u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -510 0 1 {name=l70 sig_type=std_logic lab=XPR}
C {lab_pin.sym} 480 -480 0 0 {name=l71 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 520 -450 0 1 {name=l72 sig_type=std_logic lab=PG}
C {lab_pin.sym} 520 -480 0 1 {name=l73 sig_type=std_logic lab=VDD}
T {cascode, ILP headroom} 560 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 -340 0 0 {name=RP w=1u l=60u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 -370 0 1 {name=l76 sig_type=std_logic lab=PG}
C {lab_pin.sym} 520 -310 0 1 {name=l77 sig_type=std_logic lab=VCP}
T {RP 60u: mirror Vds 0.15 V} 580 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 -540 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 700 -570 0 1 {name=l80 sig_type=std_logic lab=XPR}
C {lab_pin.sym} 700 -510 0 1 {name=l81 sig_type=std_logic lab=VSS}
T {local 20u} 760 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 -440 0 0 {name=CW4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 700 -470 0 1 {name=l84 sig_type=std_logic lab=PG}
C {lab_pin.sym} 700 -410 0 1 {name=l85 sig_type=std_logic lab=VSS}
T {PG 12 gates 200u} 760 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 -340 0 0 {name=CW5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 700 -370 0 1 {name=l88 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 700 -310 0 1 {name=l89 sig_type=std_logic lab=VSS}
T {VCP 12 gates 200u} 760 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -600 0 0 {name=MPB8 l=1u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -630 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 -600 0 0 {name=l93 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1220 -570 0 1 {name=l94 sig_type=std_logic lab=XPB8}
C {lab_pin.sym} 1220 -600 0 1 {name=l95 sig_type=std_logic lab=VDD}
T {unit, matched to MPR} 1260 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -480 0 0 {name=MPB8C l=0.5u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -510 0 1 {name=l98 sig_type=std_logic lab=XPB8}
C {lab_pin.sym} 1180 -480 0 0 {name=l99 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1220 -450 0 1 {name=l100 sig_type=std_logic lab=IB[8]}
C {lab_pin.sym} 1220 -480 0 1 {name=l101 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 1350 -540 0 0 {name=CWPB8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1350 -570 0 1 {name=l103 sig_type=std_logic lab=XPB8}
C {lab_pin.sym} 1350 -510 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -600 0 0 {name=MPB7 l=1u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -630 0 1 {name=l106 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 -600 0 0 {name=l107 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1520 -570 0 1 {name=l108 sig_type=std_logic lab=XPB7}
C {lab_pin.sym} 1520 -600 0 1 {name=l109 sig_type=std_logic lab=VDD}
T {unit} 1560 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -480 0 0 {name=MPB7C l=0.5u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -510 0 1 {name=l112 sig_type=std_logic lab=XPB7}
C {lab_pin.sym} 1480 -480 0 0 {name=l113 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1520 -450 0 1 {name=l114 sig_type=std_logic lab=IB[7]}
C {lab_pin.sym} 1520 -480 0 1 {name=l115 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 1650 -540 0 0 {name=CWPB7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1650 -570 0 1 {name=l117 sig_type=std_logic lab=XPB7}
C {lab_pin.sym} 1650 -510 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -600 0 0 {name=MPB6 l=1u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -630 0 1 {name=l120 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 -600 0 0 {name=l121 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1820 -570 0 1 {name=l122 sig_type=std_logic lab=XPB6}
C {lab_pin.sym} 1820 -600 0 1 {name=l123 sig_type=std_logic lab=VDD}
T {unit} 1860 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -480 0 0 {name=MPB6C l=0.5u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -510 0 1 {name=l126 sig_type=std_logic lab=XPB6}
C {lab_pin.sym} 1780 -480 0 0 {name=l127 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1820 -450 0 1 {name=l128 sig_type=std_logic lab=IB[6]}
C {lab_pin.sym} 1820 -480 0 1 {name=l129 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 1950 -540 0 0 {name=CWPB6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1950 -570 0 1 {name=l131 sig_type=std_logic lab=XPB6}
C {lab_pin.sym} 1950 -510 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -600 0 0 {name=MPB5 l=1u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -630 0 1 {name=l134 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2080 -600 0 0 {name=l135 sig_type=std_logic lab=PG}
C {lab_pin.sym} 2120 -570 0 1 {name=l136 sig_type=std_logic lab=XPB5}
C {lab_pin.sym} 2120 -600 0 1 {name=l137 sig_type=std_logic lab=VDD}
T {unit} 2160 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -480 0 0 {name=MPB5C l=0.5u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -510 0 1 {name=l140 sig_type=std_logic lab=XPB5}
C {lab_pin.sym} 2080 -480 0 0 {name=l141 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 2120 -450 0 1 {name=l142 sig_type=std_logic lab=IB[5]}
C {lab_pin.sym} 2120 -480 0 1 {name=l143 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 2250 -540 0 0 {name=CWPB5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2250 -570 0 1 {name=l145 sig_type=std_logic lab=XPB5}
C {lab_pin.sym} 2250 -510 0 1 {name=l146 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -600 0 0 {name=MPB4 l=1u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -630 0 1 {name=l148 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2380 -600 0 0 {name=l149 sig_type=std_logic lab=PG}
C {lab_pin.sym} 2420 -570 0 1 {name=l150 sig_type=std_logic lab=XPB4}
C {lab_pin.sym} 2420 -600 0 1 {name=l151 sig_type=std_logic lab=VDD}
T {unit} 2460 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -480 0 0 {name=MPB4C l=0.5u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -510 0 1 {name=l154 sig_type=std_logic lab=XPB4}
C {lab_pin.sym} 2380 -480 0 0 {name=l155 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 2420 -450 0 1 {name=l156 sig_type=std_logic lab=IB[4]}
C {lab_pin.sym} 2420 -480 0 1 {name=l157 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 2550 -540 0 0 {name=CWPB4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2550 -570 0 1 {name=l159 sig_type=std_logic lab=XPB4}
C {lab_pin.sym} 2550 -510 0 1 {name=l160 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -600 0 0 {name=MPB3 l=1u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -630 0 1 {name=l162 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2680 -600 0 0 {name=l163 sig_type=std_logic lab=PG}
C {lab_pin.sym} 2720 -570 0 1 {name=l164 sig_type=std_logic lab=XPB3}
C {lab_pin.sym} 2720 -600 0 1 {name=l165 sig_type=std_logic lab=VDD}
T {unit} 2760 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -480 0 0 {name=MPB3C l=0.5u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -510 0 1 {name=l168 sig_type=std_logic lab=XPB3}
C {lab_pin.sym} 2680 -480 0 0 {name=l169 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 2720 -450 0 1 {name=l170 sig_type=std_logic lab=IB[3]}
C {lab_pin.sym} 2720 -480 0 1 {name=l171 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 2850 -540 0 0 {name=CWPB3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2850 -570 0 1 {name=l173 sig_type=std_logic lab=XPB3}
C {lab_pin.sym} 2850 -510 0 1 {name=l174 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -600 0 0 {name=MPB2 l=1u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -630 0 1 {name=l176 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2980 -600 0 0 {name=l177 sig_type=std_logic lab=PG}
C {lab_pin.sym} 3020 -570 0 1 {name=l178 sig_type=std_logic lab=XPB2}
C {lab_pin.sym} 3020 -600 0 1 {name=l179 sig_type=std_logic lab=VDD}
T {unit} 3060 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -480 0 0 {name=MPB2C l=0.5u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -510 0 1 {name=l182 sig_type=std_logic lab=XPB2}
C {lab_pin.sym} 2980 -480 0 0 {name=l183 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 3020 -450 0 1 {name=l184 sig_type=std_logic lab=IB[2]}
C {lab_pin.sym} 3020 -480 0 1 {name=l185 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 3150 -540 0 0 {name=CWPB2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3150 -570 0 1 {name=l187 sig_type=std_logic lab=XPB2}
C {lab_pin.sym} 3150 -510 0 1 {name=l188 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -600 0 0 {name=MPB1 l=1u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 -630 0 1 {name=l190 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3280 -600 0 0 {name=l191 sig_type=std_logic lab=PG}
C {lab_pin.sym} 3320 -570 0 1 {name=l192 sig_type=std_logic lab=XPB1}
C {lab_pin.sym} 3320 -600 0 1 {name=l193 sig_type=std_logic lab=VDD}
T {unit} 3360 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -480 0 0 {name=MPB1C l=0.5u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 -510 0 1 {name=l196 sig_type=std_logic lab=XPB1}
C {lab_pin.sym} 3280 -480 0 0 {name=l197 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 3320 -450 0 1 {name=l198 sig_type=std_logic lab=IB[1]}
C {lab_pin.sym} 3320 -480 0 1 {name=l199 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 3450 -540 0 0 {name=CWPB1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3450 -570 0 1 {name=l201 sig_type=std_logic lab=XPB1}
C {lab_pin.sym} 3450 -510 0 1 {name=l202 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -600 0 0 {name=MPB0 l=1u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -630 0 1 {name=l204 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3580 -600 0 0 {name=l205 sig_type=std_logic lab=PG}
C {lab_pin.sym} 3620 -570 0 1 {name=l206 sig_type=std_logic lab=XPB0}
C {lab_pin.sym} 3620 -600 0 1 {name=l207 sig_type=std_logic lab=VDD}
T {unit} 3660 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -480 0 0 {name=MPB0C l=0.5u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -510 0 1 {name=l210 sig_type=std_logic lab=XPB0}
C {lab_pin.sym} 3580 -480 0 0 {name=l211 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 3620 -450 0 1 {name=l212 sig_type=std_logic lab=IB[0]}
C {lab_pin.sym} 3620 -480 0 1 {name=l213 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 3750 -540 0 0 {name=CWPB0 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3750 -570 0 1 {name=l215 sig_type=std_logic lab=XPB0}
C {lab_pin.sym} 3750 -510 0 1 {name=l216 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 -600 0 0 {name=MPL l=1u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3920 -630 0 1 {name=l218 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3880 -600 0 0 {name=l219 sig_type=std_logic lab=PG}
C {lab_pin.sym} 3920 -570 0 1 {name=l220 sig_type=std_logic lab=XPL}
C {lab_pin.sym} 3920 -600 0 1 {name=l221 sig_type=std_logic lab=VDD}
T {unit} 3960 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 -480 0 0 {name=MPLC l=0.5u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3920 -510 0 1 {name=l224 sig_type=std_logic lab=XPL}
C {lab_pin.sym} 3880 -480 0 0 {name=l225 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 3920 -450 0 1 {name=l226 sig_type=std_logic lab=ILP}
C {lab_pin.sym} 3920 -480 0 1 {name=l227 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 4050 -540 0 0 {name=CWPL model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4050 -570 0 1 {name=l229 sig_type=std_logic lab=XPL}
C {lab_pin.sym} 4050 -510 0 1 {name=l230 sig_type=std_logic lab=VSS}
T {XP nets: 2f, local 20u} 1200 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -600 0 0 {name=MPC l=1u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 -630 0 1 {name=l243 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4180 -600 0 0 {name=l244 sig_type=std_logic lab=PG}
C {lab_pin.sym} 4220 -570 0 1 {name=l245 sig_type=std_logic lab=XPC}
C {lab_pin.sym} 4220 -600 0 1 {name=l246 sig_type=std_logic lab=VDD}
T {unit, comparator preamplifier} 4260 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -480 0 0 {name=MPCC l=0.5u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 -510 0 1 {name=l247 sig_type=std_logic lab=XPC}
C {lab_pin.sym} 4180 -480 0 0 {name=l248 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 4220 -450 0 1 {name=l249 sig_type=std_logic lab=ICMP}
C {lab_pin.sym} 4220 -480 0 1 {name=l250 sig_type=std_logic lab=VDD}
T {cascode, as MPRC} 4260 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4350 -540 0 0 {name=CWPC model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4350 -570 0 1 {name=l251 sig_type=std_logic lab=XPC}
C {lab_pin.sym} 4350 -510 0 1 {name=l252 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1200 -200 0 0 {name=RT w=1u l=39.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -230 0 1 {name=l233 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1200 -170 0 1 {name=l234 sig_type=std_logic lab=VCM}
T {0.34 of 30k, 40 uA} 1260 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 -40 0 0 {name=RB w=1u l=76.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -70 0 1 {name=l237 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1200 -10 0 1 {name=l238 sig_type=std_logic lab=VSS}
T {0.66 of 30k} 1260 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 -120 0 0 {name=CV model=cap_cmim w=57.7u l=57.7u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -150 0 1 {name=l241 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1500 -90 0 1 {name=l242 sig_type=std_logic lab=VSS}
T {5 pF: replica kicks} 1560 -130 0 0 0.2 0.2 {}
