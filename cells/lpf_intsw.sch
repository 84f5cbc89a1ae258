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
T {CONTROL} 0 -520 0 0 0.4 0.4 {}
T {The input and the bank orientation follow CHOP through a delay chain of about 7 ns (5 to 10 ns over the corners and crossings), so they change only after INTEG has opened the bank switches. The input never returns to VCM.} 0 -470 0 0 0.25 0.25 {}
T {Cross-coupled NAND3 keep the straight and cross paths apart. The idle NAND3 closes the idle switches only after both bank paths are open.} 0 -440 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -350 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -320 0 1 {name=l18 sig_type=std_logic lab=INTEG_B}
C {lab_pin.sym} -20 -350 0 0 {name=l19 sig_type=std_logic lab=INTEG}
C {lab_pin.sym} 20 -380 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -350 0 1 {name=l21 sig_type=std_logic lab=VDD}
T {2x N, equal edges} -10 -308 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -220 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -250 0 1 {name=l24 sig_type=std_logic lab=INTEG_B}
C {lab_pin.sym} -20 -220 0 0 {name=l25 sig_type=std_logic lab=INTEG}
C {lab_pin.sym} 20 -190 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -220 0 1 {name=l27 sig_type=std_logic lab=VSS}
T {drives NAND3 and inverter} -10 -178 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -350 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 -320 0 1 {name=l30 sig_type=std_logic lab=WINDOW}
C {lab_pin.sym} 230 -350 0 0 {name=l31 sig_type=std_logic lab=INTEG_B}
C {lab_pin.sym} 270 -380 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 270 -350 0 1 {name=l33 sig_type=std_logic lab=VDD}
T {2x N, equal edges} 240 -308 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 -220 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 -250 0 1 {name=l36 sig_type=std_logic lab=WINDOW}
C {lab_pin.sym} 230 -220 0 0 {name=l37 sig_type=std_logic lab=INTEG_B}
C {lab_pin.sym} 270 -190 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 270 -220 0 1 {name=l39 sig_type=std_logic lab=VSS}
T {drives 2 NAND3} 240 -178 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -350 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -320 0 1 {name=l42 sig_type=std_logic lab=CHOP_B}
C {lab_pin.sym} 480 -350 0 0 {name=l43 sig_type=std_logic lab=CHOP}
C {lab_pin.sym} 520 -380 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 -350 0 1 {name=l45 sig_type=std_logic lab=VDD}
T {2x N, equal edges} 490 -308 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -220 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -250 0 1 {name=l48 sig_type=std_logic lab=CHOP_B}
C {lab_pin.sym} 480 -220 0 0 {name=l49 sig_type=std_logic lab=CHOP}
C {lab_pin.sym} 520 -190 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 -220 0 1 {name=l51 sig_type=std_logic lab=VSS}
T {drives NAND2 and inverter} 490 -178 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 -350 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 -320 0 1 {name=l54 sig_type=std_logic lab=CHOP_LATE}
C {lab_pin.sym} 730 -350 0 0 {name=l55 sig_type=std_logic lab=DLY4}
C {lab_pin.sym} 770 -380 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 770 -350 0 1 {name=l57 sig_type=std_logic lab=VDD}
T {2x N, equal edges} 740 -308 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 -220 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 -250 0 1 {name=l60 sig_type=std_logic lab=CHOP_LATE}
C {lab_pin.sym} 730 -220 0 0 {name=l61 sig_type=std_logic lab=DLY4}
C {lab_pin.sym} 770 -190 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 770 -220 0 1 {name=l63 sig_type=std_logic lab=VSS}
T {drives NAND3, inverter, 4 TG} 740 -178 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -350 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -320 0 1 {name=l66 sig_type=std_logic lab=CHOP_LATE_B}
C {lab_pin.sym} 980 -350 0 0 {name=l67 sig_type=std_logic lab=CHOP_LATE}
C {lab_pin.sym} 1020 -380 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 -350 0 1 {name=l69 sig_type=std_logic lab=VDD}
T {2x N, equal edges} 990 -308 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -220 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -250 0 1 {name=l72 sig_type=std_logic lab=CHOP_LATE_B}
C {lab_pin.sym} 980 -220 0 0 {name=l73 sig_type=std_logic lab=CHOP_LATE}
C {lab_pin.sym} 1020 -190 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 -220 0 1 {name=l75 sig_type=std_logic lab=VSS}
T {drives NAND3 and 4 TG} 990 -178 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 -350 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 -320 0 1 {name=l78 sig_type=std_logic lab=RSTI_B}
C {lab_pin.sym} 1230 -350 0 0 {name=l79 sig_type=std_logic lab=RSTI}
C {lab_pin.sym} 1270 -380 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1270 -350 0 1 {name=l81 sig_type=std_logic lab=VDD}
T {2x N, equal edges} 1240 -308 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 -220 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 -250 0 1 {name=l84 sig_type=std_logic lab=RSTI_B}
C {lab_pin.sym} 1230 -220 0 0 {name=l85 sig_type=std_logic lab=RSTI}
C {lab_pin.sym} 1270 -190 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1270 -220 0 1 {name=l87 sig_type=std_logic lab=VSS}
T {drives 2 TG PMOS} 1240 -178 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M25 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l162 sig_type=std_logic lab=STRAIGHT_B}
C {lab_pin.sym} -20 0 0 0 {name=l163 sig_type=std_logic lab=CROSS_B}
C {lab_pin.sym} 20 -30 0 1 {name=l164 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l165 sig_type=std_logic lab=VDD}
T {sharp edge sets window} -10 42 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 0 0 0 {name=M26 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 30 0 1 {name=l168 sig_type=std_logic lab=STRAIGHT_B}
C {lab_pin.sym} 200 0 0 0 {name=l169 sig_type=std_logic lab=CHOP_LATE_B}
C {lab_pin.sym} 240 -30 0 1 {name=l170 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 0 0 1 {name=l171 sig_type=std_logic lab=VDD}
T {sharp edge sets window} 210 42 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 0 0 0 {name=M27 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 30 0 1 {name=l174 sig_type=std_logic lab=STRAIGHT_B}
C {lab_pin.sym} 420 0 0 0 {name=l175 sig_type=std_logic lab=WINDOW}
C {lab_pin.sym} 460 -30 0 1 {name=l176 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 0 0 1 {name=l177 sig_type=std_logic lab=VDD}
T {sharp edge sets window} 430 42 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 130 0 0 {name=M28 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 100 0 1 {name=l180 sig_type=std_logic lab=STRAIGHT_B}
C {lab_pin.sym} -20 130 0 0 {name=l181 sig_type=std_logic lab=CROSS_B}
C {lab_pin.sym} 20 160 0 1 {name=l182 sig_type=std_logic lab=STRAIGHT_S1}
C {lab_pin.sym} 20 130 0 1 {name=l183 sig_type=std_logic lab=VSS}
T {3 in series} -10 172 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 130 0 0 {name=M29 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 100 0 1 {name=l186 sig_type=std_logic lab=STRAIGHT_S1}
C {lab_pin.sym} 200 130 0 0 {name=l187 sig_type=std_logic lab=CHOP_LATE_B}
C {lab_pin.sym} 240 160 0 1 {name=l188 sig_type=std_logic lab=STRAIGHT_S2}
C {lab_pin.sym} 240 130 0 1 {name=l189 sig_type=std_logic lab=VSS}
T {3 in series} 210 172 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 130 0 0 {name=M30 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 100 0 1 {name=l192 sig_type=std_logic lab=STRAIGHT_S2}
C {lab_pin.sym} 420 130 0 0 {name=l193 sig_type=std_logic lab=WINDOW}
C {lab_pin.sym} 460 160 0 1 {name=l194 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 130 0 1 {name=l195 sig_type=std_logic lab=VSS}
T {3 in series} 430 172 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=M31 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 30 0 1 {name=l198 sig_type=std_logic lab=CROSS_B}
C {lab_pin.sym} 680 0 0 0 {name=l199 sig_type=std_logic lab=STRAIGHT_B}
C {lab_pin.sym} 720 -30 0 1 {name=l200 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 0 0 1 {name=l201 sig_type=std_logic lab=VDD}
T {sharp edge sets window} 690 42 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 0 0 0 {name=M32 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 30 0 1 {name=l204 sig_type=std_logic lab=CROSS_B}
C {lab_pin.sym} 900 0 0 0 {name=l205 sig_type=std_logic lab=CHOP_LATE}
C {lab_pin.sym} 940 -30 0 1 {name=l206 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 940 0 0 1 {name=l207 sig_type=std_logic lab=VDD}
T {sharp edge sets window} 910 42 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 0 0 0 {name=M33 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 30 0 1 {name=l210 sig_type=std_logic lab=CROSS_B}
C {lab_pin.sym} 1120 0 0 0 {name=l211 sig_type=std_logic lab=WINDOW}
C {lab_pin.sym} 1160 -30 0 1 {name=l212 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1160 0 0 1 {name=l213 sig_type=std_logic lab=VDD}
T {sharp edge sets window} 1130 42 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 130 0 0 {name=M34 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 100 0 1 {name=l216 sig_type=std_logic lab=CROSS_B}
C {lab_pin.sym} 680 130 0 0 {name=l217 sig_type=std_logic lab=STRAIGHT_B}
C {lab_pin.sym} 720 160 0 1 {name=l218 sig_type=std_logic lab=CROSS_S1}
C {lab_pin.sym} 720 130 0 1 {name=l219 sig_type=std_logic lab=VSS}
T {3 in series} 690 172 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 130 0 0 {name=M35 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 100 0 1 {name=l222 sig_type=std_logic lab=CROSS_S1}
C {lab_pin.sym} 900 130 0 0 {name=l223 sig_type=std_logic lab=CHOP_LATE}
C {lab_pin.sym} 940 160 0 1 {name=l224 sig_type=std_logic lab=CROSS_S2}
C {lab_pin.sym} 940 130 0 1 {name=l225 sig_type=std_logic lab=VSS}
T {3 in series} 910 172 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 130 0 0 {name=M36 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 100 0 1 {name=l228 sig_type=std_logic lab=CROSS_S2}
C {lab_pin.sym} 1120 130 0 0 {name=l229 sig_type=std_logic lab=WINDOW}
C {lab_pin.sym} 1160 160 0 1 {name=l230 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 130 0 1 {name=l231 sig_type=std_logic lab=VSS}
T {3 in series} 1130 172 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=M37 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 30 0 1 {name=l234 sig_type=std_logic lab=STRAIGHT}
C {lab_pin.sym} 1380 0 0 0 {name=l235 sig_type=std_logic lab=STRAIGHT_B}
C {lab_pin.sym} 1420 -30 0 1 {name=l236 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 0 0 1 {name=l237 sig_type=std_logic lab=VDD}
T {2x N, equal edges} 1390 42 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 130 0 0 {name=M38 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 100 0 1 {name=l240 sig_type=std_logic lab=STRAIGHT}
C {lab_pin.sym} 1380 130 0 0 {name=l241 sig_type=std_logic lab=STRAIGHT_B}
C {lab_pin.sym} 1420 160 0 1 {name=l242 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 130 0 1 {name=l243 sig_type=std_logic lab=VSS}
T {drives 2 TG NMOS} 1390 172 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 0 0 0 {name=M39 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1670 30 0 1 {name=l246 sig_type=std_logic lab=CROSS}
C {lab_pin.sym} 1630 0 0 0 {name=l247 sig_type=std_logic lab=CROSS_B}
C {lab_pin.sym} 1670 -30 0 1 {name=l248 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1670 0 0 1 {name=l249 sig_type=std_logic lab=VDD}
T {2x N, equal edges} 1640 42 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 130 0 0 {name=M40 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1670 100 0 1 {name=l252 sig_type=std_logic lab=CROSS}
C {lab_pin.sym} 1630 130 0 0 {name=l253 sig_type=std_logic lab=CROSS_B}
C {lab_pin.sym} 1670 160 0 1 {name=l254 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1670 130 0 1 {name=l255 sig_type=std_logic lab=VSS}
T {drives 2 TG NMOS} 1640 172 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 0 0 0 {name=M41 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 30 0 1 {name=l258 sig_type=std_logic lab=IDLE_B}
C {lab_pin.sym} 1880 0 0 0 {name=l259 sig_type=std_logic lab=STRAIGHT_B}
C {lab_pin.sym} 1920 -30 0 1 {name=l260 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1920 0 0 1 {name=l261 sig_type=std_logic lab=VDD}
T {drives 5 TG PMOS} 1890 42 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 0 0 0 {name=M42 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2140 30 0 1 {name=l264 sig_type=std_logic lab=IDLE_B}
C {lab_pin.sym} 2100 0 0 0 {name=l265 sig_type=std_logic lab=CROSS_B}
C {lab_pin.sym} 2140 -30 0 1 {name=l266 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2140 0 0 1 {name=l267 sig_type=std_logic lab=VDD}
T {drives 5 TG PMOS} 2110 42 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 0 0 0 {name=M43 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 30 0 1 {name=l270 sig_type=std_logic lab=IDLE_B}
C {lab_pin.sym} 2320 0 0 0 {name=l271 sig_type=std_logic lab=INTEG_B}
C {lab_pin.sym} 2360 -30 0 1 {name=l272 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2360 0 0 1 {name=l273 sig_type=std_logic lab=VDD}
T {drives 5 TG PMOS} 2330 42 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 130 0 0 {name=M44 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 100 0 1 {name=l276 sig_type=std_logic lab=IDLE_B}
C {lab_pin.sym} 1880 130 0 0 {name=l277 sig_type=std_logic lab=STRAIGHT_B}
C {lab_pin.sym} 1920 160 0 1 {name=l278 sig_type=std_logic lab=IDLE_S1}
C {lab_pin.sym} 1920 130 0 1 {name=l279 sig_type=std_logic lab=VSS}
T {3 in series} 1890 172 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 130 0 0 {name=M45 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 100 0 1 {name=l282 sig_type=std_logic lab=IDLE_S1}
C {lab_pin.sym} 2100 130 0 0 {name=l283 sig_type=std_logic lab=CROSS_B}
C {lab_pin.sym} 2140 160 0 1 {name=l284 sig_type=std_logic lab=IDLE_S2}
C {lab_pin.sym} 2140 130 0 1 {name=l285 sig_type=std_logic lab=VSS}
T {3 in series} 2110 172 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 130 0 0 {name=M46 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 100 0 1 {name=l288 sig_type=std_logic lab=IDLE_S2}
C {lab_pin.sym} 2320 130 0 0 {name=l289 sig_type=std_logic lab=INTEG_B}
C {lab_pin.sym} 2360 160 0 1 {name=l290 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2360 130 0 1 {name=l291 sig_type=std_logic lab=VSS}
T {3 in series} 2330 172 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 0 0 0 {name=M47 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 30 0 1 {name=l294 sig_type=std_logic lab=IDLE}
C {lab_pin.sym} 2580 0 0 0 {name=l295 sig_type=std_logic lab=IDLE_B}
C {lab_pin.sym} 2620 -30 0 1 {name=l296 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2620 0 0 1 {name=l297 sig_type=std_logic lab=VDD}
T {2x N, equal edges} 2590 42 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 130 0 0 {name=M48 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 100 0 1 {name=l300 sig_type=std_logic lab=IDLE}
C {lab_pin.sym} 2580 130 0 0 {name=l301 sig_type=std_logic lab=IDLE_B}
C {lab_pin.sym} 2620 160 0 1 {name=l302 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2620 130 0 1 {name=l303 sig_type=std_logic lab=VSS}
T {drives 5 TG NMOS} 2590 172 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cpara.sym} 0 350 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 320 0 0 {name=l306 sig_type=std_logic lab=INTEG_B}
C {lab_pin.sym} 0 380 0 0 {name=l307 sig_type=std_logic lab=VSS}
T {control route} -10 392 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cpara.sym} 150 350 0 0 {name=C2 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 150 320 0 0 {name=l310 sig_type=std_logic lab=WINDOW}
C {lab_pin.sym} 150 380 0 0 {name=l311 sig_type=std_logic lab=VSS}
T {control route} 140 392 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cpara.sym} 300 350 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 300 320 0 0 {name=l314 sig_type=std_logic lab=CHOP_B}
C {lab_pin.sym} 300 380 0 0 {name=l315 sig_type=std_logic lab=VSS}
T {control route} 290 392 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cpara.sym} 450 350 0 0 {name=C4 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 450 320 0 0 {name=l318 sig_type=std_logic lab=CHOP_LATE}
C {lab_pin.sym} 450 380 0 0 {name=l319 sig_type=std_logic lab=VSS}
T {control route} 440 392 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cpara.sym} 600 350 0 0 {name=C5 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 600 320 0 0 {name=l322 sig_type=std_logic lab=CHOP_LATE_B}
C {lab_pin.sym} 600 380 0 0 {name=l323 sig_type=std_logic lab=VSS}
T {control route} 590 392 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cpara.sym} 750 350 0 0 {name=C6 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 750 320 0 0 {name=l326 sig_type=std_logic lab=RSTI_B}
C {lab_pin.sym} 750 380 0 0 {name=l327 sig_type=std_logic lab=VSS}
T {control route} 740 392 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cpara.sym} 900 350 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 900 320 0 0 {name=l330 sig_type=std_logic lab=DLY1}
C {lab_pin.sym} 900 380 0 0 {name=l331 sig_type=std_logic lab=VSS}
T {chain route} 890 392 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cpara.sym} 1050 350 0 0 {name=C8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1050 320 0 0 {name=l334 sig_type=std_logic lab=DLY2}
C {lab_pin.sym} 1050 380 0 0 {name=l335 sig_type=std_logic lab=VSS}
T {chain route} 1040 392 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cpara.sym} 1200 350 0 0 {name=C9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 320 0 0 {name=l338 sig_type=std_logic lab=DLY3}
C {lab_pin.sym} 1200 380 0 0 {name=l339 sig_type=std_logic lab=VSS}
T {chain route} 1190 392 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cpara.sym} 1350 350 0 0 {name=C10 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1350 320 0 0 {name=l342 sig_type=std_logic lab=DLY4}
C {lab_pin.sym} 1350 380 0 0 {name=l343 sig_type=std_logic lab=VSS}
T {chain route} 1340 392 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cpara.sym} 1500 350 0 0 {name=C11 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 1500 320 0 0 {name=l346 sig_type=std_logic lab=STRAIGHT_B}
C {lab_pin.sym} 1500 380 0 0 {name=l347 sig_type=std_logic lab=VSS}
T {control route} 1490 392 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cpara.sym} 1650 350 0 0 {name=C12 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1650 320 0 0 {name=l350 sig_type=std_logic lab=STRAIGHT}
C {lab_pin.sym} 1650 380 0 0 {name=l351 sig_type=std_logic lab=VSS}
T {control route} 1640 392 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cpara.sym} 1800 350 0 0 {name=C13 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 1800 320 0 0 {name=l354 sig_type=std_logic lab=CROSS_B}
C {lab_pin.sym} 1800 380 0 0 {name=l355 sig_type=std_logic lab=VSS}
T {control route} 1790 392 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cpara.sym} 1950 350 0 0 {name=C14 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1950 320 0 0 {name=l358 sig_type=std_logic lab=CROSS}
C {lab_pin.sym} 1950 380 0 0 {name=l359 sig_type=std_logic lab=VSS}
T {control route} 1940 392 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cpara.sym} 2100 350 0 0 {name=C15 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 2100 320 0 0 {name=l362 sig_type=std_logic lab=IDLE_B}
C {lab_pin.sym} 2100 380 0 0 {name=l363 sig_type=std_logic lab=VSS}
T {control route} 2090 392 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cpara.sym} 2250 350 0 0 {name=C16 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 2250 320 0 0 {name=l366 sig_type=std_logic lab=IDLE}
C {lab_pin.sym} 2250 380 0 0 {name=l367 sig_type=std_logic lab=VSS}
T {control route} 2240 392 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cpara.sym} 2700 350 0 0 {name=C19 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2700 320 0 0 {name=l378 sig_type=std_logic lab=STRAIGHT_S1}
C {lab_pin.sym} 2700 380 0 0 {name=l379 sig_type=std_logic lab=VSS}
T {shared diffusion} 2690 392 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cpara.sym} 2850 350 0 0 {name=C20 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2850 320 0 0 {name=l382 sig_type=std_logic lab=STRAIGHT_S2}
C {lab_pin.sym} 2850 380 0 0 {name=l383 sig_type=std_logic lab=VSS}
T {shared diffusion} 2840 392 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cpara.sym} 3000 350 0 0 {name=C21 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 3000 320 0 0 {name=l386 sig_type=std_logic lab=CROSS_S1}
C {lab_pin.sym} 3000 380 0 0 {name=l387 sig_type=std_logic lab=VSS}
T {shared diffusion} 2990 392 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cpara.sym} 3150 350 0 0 {name=C22 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 3150 320 0 0 {name=l390 sig_type=std_logic lab=CROSS_S2}
C {lab_pin.sym} 3150 380 0 0 {name=l391 sig_type=std_logic lab=VSS}
T {shared diffusion} 3140 392 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cpara.sym} 3300 350 0 0 {name=C23 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 3300 320 0 0 {name=l394 sig_type=std_logic lab=IDLE_S1}
C {lab_pin.sym} 3300 380 0 0 {name=l395 sig_type=std_logic lab=VSS}
T {shared diffusion} 3290 392 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cpara.sym} 3450 350 0 0 {name=C24 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 3450 320 0 0 {name=l398 sig_type=std_logic lab=IDLE_S2}
C {lab_pin.sym} 3450 380 0 0 {name=l399 sig_type=std_logic lab=VSS}
T {shared diffusion} 3440 392 0 0 0.16 0.16 {}
T {INPUT SELECTION} 0 570 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 650 0 0 {name=M53 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 620 0 1 {name=l427 sig_type=std_logic lab=GIP}
C {lab_pin.sym} 480 650 0 0 {name=l428 sig_type=std_logic lab=CHOP_LATE_B}
C {lab_pin.sym} 520 680 0 1 {name=l429 sig_type=std_logic lab=VSTEPP}
C {lab_pin.sym} 520 650 0 1 {name=l430 sig_type=std_logic lab=VSS}
T {NMOS half, weak at VCM} 490 692 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 780 0 0 {name=M54 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 810 0 1 {name=l433 sig_type=std_logic lab=GIP}
C {lab_pin.sym} 480 780 0 0 {name=l434 sig_type=std_logic lab=CHOP_LATE}
C {lab_pin.sym} 520 750 0 1 {name=l435 sig_type=std_logic lab=VSTEPP}
C {lab_pin.sym} 520 780 0 1 {name=l436 sig_type=std_logic lab=VDD}
T {1.5k at VCM, ss_cold} 490 822 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 650 0 0 {name=M55 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 620 0 1 {name=l439 sig_type=std_logic lab=GIN}
C {lab_pin.sym} 730 650 0 0 {name=l440 sig_type=std_logic lab=CHOP_LATE_B}
C {lab_pin.sym} 770 680 0 1 {name=l441 sig_type=std_logic lab=VSTEPN}
C {lab_pin.sym} 770 650 0 1 {name=l442 sig_type=std_logic lab=VSS}
T {NMOS half, weak at VCM} 740 692 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 780 0 0 {name=M56 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 810 0 1 {name=l445 sig_type=std_logic lab=GIN}
C {lab_pin.sym} 730 780 0 0 {name=l446 sig_type=std_logic lab=CHOP_LATE}
C {lab_pin.sym} 770 750 0 1 {name=l447 sig_type=std_logic lab=VSTEPN}
C {lab_pin.sym} 770 780 0 1 {name=l448 sig_type=std_logic lab=VDD}
T {1.5k at VCM, ss_cold} 740 822 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 650 0 0 {name=M57 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 620 0 1 {name=l451 sig_type=std_logic lab=GIP}
C {lab_pin.sym} 980 650 0 0 {name=l452 sig_type=std_logic lab=CHOP_LATE}
C {lab_pin.sym} 1020 680 0 1 {name=l453 sig_type=std_logic lab=VSTEPN}
C {lab_pin.sym} 1020 650 0 1 {name=l454 sig_type=std_logic lab=VSS}
T {NMOS half, weak at VCM} 990 692 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 780 0 0 {name=M58 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 810 0 1 {name=l457 sig_type=std_logic lab=GIP}
C {lab_pin.sym} 980 780 0 0 {name=l458 sig_type=std_logic lab=CHOP_LATE_B}
C {lab_pin.sym} 1020 750 0 1 {name=l459 sig_type=std_logic lab=VSTEPN}
C {lab_pin.sym} 1020 780 0 1 {name=l460 sig_type=std_logic lab=VDD}
T {1.5k at VCM, ss_cold} 990 822 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 650 0 0 {name=M59 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 620 0 1 {name=l463 sig_type=std_logic lab=GIN}
C {lab_pin.sym} 1230 650 0 0 {name=l464 sig_type=std_logic lab=CHOP_LATE}
C {lab_pin.sym} 1270 680 0 1 {name=l465 sig_type=std_logic lab=VSTEPP}
C {lab_pin.sym} 1270 650 0 1 {name=l466 sig_type=std_logic lab=VSS}
T {NMOS half, weak at VCM} 1240 692 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 780 0 0 {name=M60 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 810 0 1 {name=l469 sig_type=std_logic lab=GIN}
C {lab_pin.sym} 1230 780 0 0 {name=l470 sig_type=std_logic lab=CHOP_LATE_B}
C {lab_pin.sym} 1270 750 0 1 {name=l471 sig_type=std_logic lab=VSTEPP}
C {lab_pin.sym} 1270 780 0 1 {name=l472 sig_type=std_logic lab=VDD}
T {1.5k at VCM, ss_cold} 1240 822 0 0 0.16 0.16 {}
T {OUTPUT CHOPPER AND WINDOW} 0 970 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1050 0 0 {name=M61 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1020 0 1 {name=l476 sig_type=std_logic lab=GOP}
C {lab_pin.sym} -20 1050 0 0 {name=l477 sig_type=std_logic lab=STRAIGHT}
C {lab_pin.sym} 20 1080 0 1 {name=l478 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 20 1050 0 1 {name=l479 sig_type=std_logic lab=VSS}
T {NMOS half, weak at VCM} -10 1092 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1180 0 0 {name=M62 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1210 0 1 {name=l482 sig_type=std_logic lab=GOP}
C {lab_pin.sym} -20 1180 0 0 {name=l483 sig_type=std_logic lab=STRAIGHT_B}
C {lab_pin.sym} 20 1150 0 1 {name=l484 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 20 1180 0 1 {name=l485 sig_type=std_logic lab=VDD}
T {IR 8 mV vs C on GOP} -10 1222 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 1050 0 0 {name=M63 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 1020 0 1 {name=l488 sig_type=std_logic lab=GON}
C {lab_pin.sym} 230 1050 0 0 {name=l489 sig_type=std_logic lab=STRAIGHT}
C {lab_pin.sym} 270 1080 0 1 {name=l490 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 270 1050 0 1 {name=l491 sig_type=std_logic lab=VSS}
T {NMOS half, weak at VCM} 240 1092 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 1180 0 0 {name=M64 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 1210 0 1 {name=l494 sig_type=std_logic lab=GON}
C {lab_pin.sym} 230 1180 0 0 {name=l495 sig_type=std_logic lab=STRAIGHT_B}
C {lab_pin.sym} 270 1150 0 1 {name=l496 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 270 1180 0 1 {name=l497 sig_type=std_logic lab=VDD}
T {IR 8 mV vs C on GON} 240 1222 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1050 0 0 {name=M65 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1020 0 1 {name=l500 sig_type=std_logic lab=GOP}
C {lab_pin.sym} 480 1050 0 0 {name=l501 sig_type=std_logic lab=CROSS}
C {lab_pin.sym} 520 1080 0 1 {name=l502 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 520 1050 0 1 {name=l503 sig_type=std_logic lab=VSS}
T {NMOS half, weak at VCM} 490 1092 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1180 0 0 {name=M66 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1210 0 1 {name=l506 sig_type=std_logic lab=GOP}
C {lab_pin.sym} 480 1180 0 0 {name=l507 sig_type=std_logic lab=CROSS_B}
C {lab_pin.sym} 520 1150 0 1 {name=l508 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 520 1180 0 1 {name=l509 sig_type=std_logic lab=VDD}
T {IR 8 mV vs C on GOP} 490 1222 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 1050 0 0 {name=M67 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 1020 0 1 {name=l512 sig_type=std_logic lab=GON}
C {lab_pin.sym} 730 1050 0 0 {name=l513 sig_type=std_logic lab=CROSS}
C {lab_pin.sym} 770 1080 0 1 {name=l514 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 770 1050 0 1 {name=l515 sig_type=std_logic lab=VSS}
T {NMOS half, weak at VCM} 740 1092 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 1180 0 0 {name=M68 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 1210 0 1 {name=l518 sig_type=std_logic lab=GON}
C {lab_pin.sym} 730 1180 0 0 {name=l519 sig_type=std_logic lab=CROSS_B}
C {lab_pin.sym} 770 1150 0 1 {name=l520 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 770 1180 0 1 {name=l521 sig_type=std_logic lab=VDD}
T {IR 8 mV vs C on GON} 740 1222 0 0 0.16 0.16 {}
T {IDLE CELL} 1100 970 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1050 0 0 {name=M69 l=0.13u w=8u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1020 0 1 {name=l525 sig_type=std_logic lab=GOP}
C {lab_pin.sym} 1080 1050 0 0 {name=l526 sig_type=std_logic lab=IDLE}
C {lab_pin.sym} 1120 1080 0 1 {name=l527 sig_type=std_logic lab=GON}
C {lab_pin.sym} 1120 1050 0 1 {name=l528 sig_type=std_logic lab=VSS}
T {short: NMOS off at ss_cold} 1090 1092 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1180 0 0 {name=M70 l=0.13u w=48u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1210 0 1 {name=l531 sig_type=std_logic lab=GON}
C {lab_pin.sym} 1080 1180 0 0 {name=l532 sig_type=std_logic lab=IDLE_B}
C {lab_pin.sym} 1120 1150 0 1 {name=l533 sig_type=std_logic lab=GOP}
C {lab_pin.sym} 1120 1180 0 1 {name=l534 sig_type=std_logic lab=VDD}
T {short: 1.7 mV idle at ss_cold (review-corners replica run)} 1090 1222 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 1050 0 0 {name=M71 l=0.13u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 1020 0 1 {name=l537 sig_type=std_logic lab=GOP}
C {lab_pin.sym} 1330 1050 0 0 {name=l538 sig_type=std_logic lab=IDLE}
C {lab_pin.sym} 1370 1080 0 1 {name=l539 sig_type=std_logic lab=HOLDP}
C {lab_pin.sym} 1370 1050 0 1 {name=l540 sig_type=std_logic lab=VSS}
T {NMOS half, weak at VCM} 1340 1092 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 1180 0 0 {name=M72 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 1210 0 1 {name=l543 sig_type=std_logic lab=GOP}
C {lab_pin.sym} 1330 1180 0 0 {name=l544 sig_type=std_logic lab=IDLE_B}
C {lab_pin.sym} 1370 1150 0 1 {name=l545 sig_type=std_logic lab=HOLDP}
C {lab_pin.sym} 1370 1180 0 1 {name=l546 sig_type=std_logic lab=VDD}
T {3k: zero near 120 MHz} 1340 1222 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1050 0 0 {name=M73 l=0.13u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1020 0 1 {name=l549 sig_type=std_logic lab=GON}
C {lab_pin.sym} 1580 1050 0 0 {name=l550 sig_type=std_logic lab=IDLE}
C {lab_pin.sym} 1620 1080 0 1 {name=l551 sig_type=std_logic lab=HOLDN}
C {lab_pin.sym} 1620 1050 0 1 {name=l552 sig_type=std_logic lab=VSS}
T {NMOS half, weak at VCM} 1590 1092 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1180 0 0 {name=M74 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1210 0 1 {name=l555 sig_type=std_logic lab=GON}
C {lab_pin.sym} 1580 1180 0 0 {name=l556 sig_type=std_logic lab=IDLE_B}
C {lab_pin.sym} 1620 1150 0 1 {name=l557 sig_type=std_logic lab=HOLDN}
C {lab_pin.sym} 1620 1180 0 1 {name=l558 sig_type=std_logic lab=VDD}
T {3k: zero near 120 MHz} 1590 1222 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 1850 1100 0 0 {name=C25 model=cap_cmim w=17.27u l=17.27u m=1 spiceprefix=X}
C {lab_pin.sym} 1850 1070 0 0 {name=l561 sig_type=std_logic lab=HOLDP}
C {lab_pin.sym} 1850 1130 0 0 {name=l562 sig_type=std_logic lab=VSS}
T {0.45p, CM loop floor} 1840 1142 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cpara.sym} 2250 1100 0 0 {name=C26 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2250 1070 0 0 {name=l565 sig_type=std_logic lab=HOLDP}
C {lab_pin.sym} 2250 1130 0 0 {name=l566 sig_type=std_logic lab=VSS}
T {strap to MIM} 2240 1142 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 2050 1100 0 0 {name=C27 model=cap_cmim w=17.27u l=17.27u m=1 spiceprefix=X}
C {lab_pin.sym} 2050 1070 0 0 {name=l569 sig_type=std_logic lab=HOLDN}
C {lab_pin.sym} 2050 1130 0 0 {name=l570 sig_type=std_logic lab=VSS}
T {0.45p, CM loop floor} 2040 1142 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cpara.sym} 2400 1100 0 0 {name=C28 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2400 1070 0 0 {name=l573 sig_type=std_logic lab=HOLDN}
C {lab_pin.sym} 2400 1130 0 0 {name=l574 sig_type=std_logic lab=VSS}
T {strap to MIM} 2390 1142 0 0 0.16 0.16 {}
T {BANK RESET} 0 1370 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1450 0 0 {name=M75 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1420 0 1 {name=l578 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -20 1450 0 0 {name=l579 sig_type=std_logic lab=RSTI}
C {lab_pin.sym} 20 1480 0 1 {name=l580 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 20 1450 0 1 {name=l581 sig_type=std_logic lab=VSS}
T {NMOS half, weak at VCM} -10 1492 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1580 0 0 {name=M76 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1610 0 1 {name=l584 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -20 1580 0 0 {name=l585 sig_type=std_logic lab=RSTI_B}
C {lab_pin.sym} 20 1550 0 1 {name=l586 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 20 1580 0 1 {name=l587 sig_type=std_logic lab=VDD}
T {6 ns into 4p, ss_cold} -10 1622 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 1450 0 0 {name=M77 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 1420 0 1 {name=l590 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 230 1450 0 0 {name=l591 sig_type=std_logic lab=RSTI}
C {lab_pin.sym} 270 1480 0 1 {name=l592 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 270 1450 0 1 {name=l593 sig_type=std_logic lab=VSS}
T {NMOS half, weak at VCM} 240 1492 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 1580 0 0 {name=M78 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 1610 0 1 {name=l596 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 230 1580 0 0 {name=l597 sig_type=std_logic lab=RSTI_B}
C {lab_pin.sym} 270 1550 0 1 {name=l598 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 270 1580 0 1 {name=l599 sig_type=std_logic lab=VDD}
T {6 ns into 4p, ss_cold} 240 1622 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -350 0 0 {name=MD1P l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -320 0 1 {name=l600 sig_type=std_logic lab=DLY1}
C {lab_pin.sym} 1580 -350 0 0 {name=l601 sig_type=std_logic lab=CHOP_B}
C {lab_pin.sym} 1620 -380 0 1 {name=l602 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 -350 0 1 {name=l603 sig_type=std_logic lab=VDD}
T {long L sets the delay} 1590 -308 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -220 0 0 {name=MD1N l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -250 0 1 {name=l604 sig_type=std_logic lab=DLY1}
C {lab_pin.sym} 1580 -220 0 0 {name=l605 sig_type=std_logic lab=CHOP_B}
C {lab_pin.sym} 1620 -190 0 1 {name=l606 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 -220 0 1 {name=l607 sig_type=std_logic lab=VSS}
T {2x P, equal edges} 1590 -178 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1850 -350 0 0 {name=MD2P l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1870 -320 0 1 {name=l608 sig_type=std_logic lab=DLY2}
C {lab_pin.sym} 1830 -350 0 0 {name=l609 sig_type=std_logic lab=DLY1}
C {lab_pin.sym} 1870 -380 0 1 {name=l610 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1870 -350 0 1 {name=l611 sig_type=std_logic lab=VDD}
T {long L sets the delay} 1840 -308 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1850 -220 0 0 {name=MD2N l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1870 -250 0 1 {name=l612 sig_type=std_logic lab=DLY2}
C {lab_pin.sym} 1830 -220 0 0 {name=l613 sig_type=std_logic lab=DLY1}
C {lab_pin.sym} 1870 -190 0 1 {name=l614 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1870 -220 0 1 {name=l615 sig_type=std_logic lab=VSS}
T {2x P, equal edges} 1840 -178 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -350 0 0 {name=MD3P l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -320 0 1 {name=l616 sig_type=std_logic lab=DLY3}
C {lab_pin.sym} 2080 -350 0 0 {name=l617 sig_type=std_logic lab=DLY2}
C {lab_pin.sym} 2120 -380 0 1 {name=l618 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 -350 0 1 {name=l619 sig_type=std_logic lab=VDD}
T {long L sets the delay} 2090 -308 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -220 0 0 {name=MD3N l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -250 0 1 {name=l620 sig_type=std_logic lab=DLY3}
C {lab_pin.sym} 2080 -220 0 0 {name=l621 sig_type=std_logic lab=DLY2}
C {lab_pin.sym} 2120 -190 0 1 {name=l622 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 -220 0 1 {name=l623 sig_type=std_logic lab=VSS}
T {2x P, equal edges} 2090 -178 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2350 -350 0 0 {name=MD4P l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2370 -320 0 1 {name=l624 sig_type=std_logic lab=DLY4}
C {lab_pin.sym} 2330 -350 0 0 {name=l625 sig_type=std_logic lab=DLY3}
C {lab_pin.sym} 2370 -380 0 1 {name=l626 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2370 -350 0 1 {name=l627 sig_type=std_logic lab=VDD}
T {long L sets the delay} 2340 -308 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2350 -220 0 0 {name=MD4N l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2370 -250 0 1 {name=l628 sig_type=std_logic lab=DLY4}
C {lab_pin.sym} 2330 -220 0 0 {name=l629 sig_type=std_logic lab=DLY3}
C {lab_pin.sym} 2370 -190 0 1 {name=l630 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2370 -220 0 1 {name=l631 sig_type=std_logic lab=VSS}
T {2x P, equal edges} 2340 -178 0 0 0.16 0.16 {}
T {LOAD GATES} 2600 960 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1050 0 0 {name=MLP l=2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1020 0 1 {name=l632 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2580 1050 0 0 {name=l633 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 2620 1080 0 1 {name=l634 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2620 1050 0 1 {name=l635 sig_type=std_logic lab=VSS}
T {gate area of a cell input: the node's non-MIM share} 2590 1092 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2850 1050 0 0 {name=MLN l=2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2870 1020 0 1 {name=l636 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2830 1050 0 0 {name=l637 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 2870 1080 0 1 {name=l638 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2870 1050 0 1 {name=l639 sig_type=std_logic lab=VSS}
T {gate area of a cell input: the node's non-MIM share} 2840 1092 0 0 0.16 0.16 {}
