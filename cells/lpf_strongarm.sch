v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -800 -600 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {iopin.sym} -800 -560 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {ipin.sym} -800 -520 0 0 {name=p3 lab=INP sim_pinnumber=3}
C {ipin.sym} -800 -480 0 0 {name=p4 lab=INN sim_pinnumber=4}
C {ipin.sym} -800 -440 0 0 {name=p5 lab=REFP sim_pinnumber=5}
C {ipin.sym} -800 -400 0 0 {name=p6 lab=REFN sim_pinnumber=6}
C {ipin.sym} -800 -360 0 0 {name=p7 lab=CLK sim_pinnumber=7}
C {opin.sym} -800 -320 0 0 {name=p8 lab=Q sim_pinnumber=8}
C {ipin.sym} -800 -280 0 0 {name=p9 lab=VCM sim_pinnumber=9}
C {ipin.sym} -800 -240 0 0 {name=p10 lab=RSTI sim_pinnumber=10}
C {ipin.sym} -800 -200 0 0 {name=p11 lab=INTEG sim_pinnumber=11}
C {ipin.sym} -800 -160 0 0 {name=p12 lab=ICMP sim_pinnumber=12}
T {CONTROL} 0 -1520 0 0 0.4 0.4 {}
T {STORE follows RSTI. HOLD is high only when neither RSTI nor INTEG is, in the hold period between the window and the next reset.} 0 -1490 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -1460 0 0 {name=MC1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -1430 0 1 {name=l1 sig_type=std_logic lab=STOREB}
C {lab_pin.sym} 20 -1490 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -1460 0 0 {name=l3 sig_type=std_logic lab=RSTI}
C {lab_pin.sym} 20 -1460 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {2x N, equal edges} -40 -1418 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -1320 0 0 {name=MC2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -1350 0 1 {name=l5 sig_type=std_logic lab=STOREB}
C {lab_pin.sym} 20 -1290 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 -1320 0 0 {name=l7 sig_type=std_logic lab=RSTI}
C {lab_pin.sym} 20 -1320 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {minimum inverter} -40 -1278 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -1460 0 0 {name=MC3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 -1430 0 1 {name=l9 sig_type=std_logic lab=STORE}
C {lab_pin.sym} 240 -1490 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 200 -1460 0 0 {name=l11 sig_type=std_logic lab=STOREB}
C {lab_pin.sym} 240 -1460 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {2x N, drives 12 switches} 180 -1418 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -1320 0 0 {name=MC4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 -1350 0 1 {name=l13 sig_type=std_logic lab=STORE}
C {lab_pin.sym} 240 -1290 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 200 -1320 0 0 {name=l15 sig_type=std_logic lab=STOREB}
C {lab_pin.sym} 240 -1320 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {minimum inverter} 180 -1278 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -1600 0 0 {name=MC5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 -1570 0 1 {name=l17 sig_type=std_logic lab=HOLDS}
C {lab_pin.sym} 460 -1630 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -1600 0 0 {name=l19 sig_type=std_logic lab=RSTI}
C {lab_pin.sym} 460 -1600 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {NOR, 2 P in series} 400 -1558 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -1460 0 0 {name=MC6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 -1430 0 1 {name=l21 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 460 -1490 0 1 {name=l22 sig_type=std_logic lab=HOLDS}
C {lab_pin.sym} 420 -1460 0 0 {name=l23 sig_type=std_logic lab=INTEG}
C {lab_pin.sym} 460 -1460 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {NOR, 2 P in series} 400 -1418 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 -1320 0 0 {name=MC7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 -1350 0 1 {name=l25 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 460 -1290 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -1320 0 0 {name=l27 sig_type=std_logic lab=RSTI}
C {lab_pin.sym} 460 -1320 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {NOR} 400 -1278 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 -1320 0 0 {name=MC8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -1350 0 1 {name=l29 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 680 -1290 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 -1320 0 0 {name=l31 sig_type=std_logic lab=INTEG}
C {lab_pin.sym} 680 -1320 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {NOR} 620 -1278 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -1460 0 0 {name=MC9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 -1430 0 1 {name=l33 sig_type=std_logic lab=HOLDB}
C {lab_pin.sym} 900 -1490 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 -1460 0 0 {name=l35 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 900 -1460 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {2x N, equal edges} 840 -1418 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -1320 0 0 {name=MC10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 -1350 0 1 {name=l37 sig_type=std_logic lab=HOLDB}
C {lab_pin.sym} 900 -1290 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 -1320 0 0 {name=l39 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 900 -1320 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {minimum inverter} 840 -1278 0 0 0.16 0.16 {}
T {INPUT} 0 -1020 0 0 0.4 0.4 {}
T {Each plate holds its reference tap until HOLD, then takes the held ramp. The gates float from the falling RSTI edge, so the preamplifier sees the ramp less V_REF and no charge moves at the trip point.} 0 -990 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -960 0 0 {name=MSP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -990 0 1 {name=l41 sig_type=std_logic lab=PLATEP}
C {lab_pin.sym} 20 -930 0 1 {name=l42 sig_type=std_logic lab=REFP}
C {lab_pin.sym} -20 -960 0 0 {name=l43 sig_type=std_logic lab=HOLDB}
C {lab_pin.sym} 20 -960 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {TG, 20 fF plate in 1 ns at ss_cold} -40 -918 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -820 0 0 {name=MSP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -790 0 1 {name=l45 sig_type=std_logic lab=PLATEP}
C {lab_pin.sym} 20 -850 0 1 {name=l46 sig_type=std_logic lab=REFP}
C {lab_pin.sym} -20 -820 0 0 {name=l47 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 20 -820 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {TG, 2x N} -40 -778 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -960 0 0 {name=MSP3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 -990 0 1 {name=l49 sig_type=std_logic lab=PLATEP}
C {lab_pin.sym} 240 -930 0 1 {name=l50 sig_type=std_logic lab=INP}
C {lab_pin.sym} 200 -960 0 0 {name=l51 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 240 -960 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {TG, as the reference switch} 180 -918 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -820 0 0 {name=MSP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 -790 0 1 {name=l53 sig_type=std_logic lab=PLATEP}
C {lab_pin.sym} 240 -850 0 1 {name=l54 sig_type=std_logic lab=INP}
C {lab_pin.sym} 200 -820 0 0 {name=l55 sig_type=std_logic lab=HOLDB}
C {lab_pin.sym} 240 -820 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {TG, 2x N} 180 -778 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 440 -900 0 0 {name=CIP model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 440 -930 0 1 {name=l57 sig_type=std_logic lab=GATEP}
C {lab_pin.sym} 440 -870 0 1 {name=l58 sig_type=std_logic lab=PLATEP}
T {75 fF: 4x the gate, kT/C 0.2 mV} 400 -858 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 -960 0 0 {name=MSP5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -990 0 1 {name=l59 sig_type=std_logic lab=GATEP}
C {lab_pin.sym} 680 -930 0 1 {name=l60 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 640 -960 0 0 {name=l61 sig_type=std_logic lab=STORE}
C {lab_pin.sym} 680 -960 0 1 {name=l62 sig_type=std_logic lab=VSS}
T {TG, small for little charge} 620 -918 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 -820 0 0 {name=MSP6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -790 0 1 {name=l63 sig_type=std_logic lab=GATEP}
C {lab_pin.sym} 680 -850 0 1 {name=l64 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 640 -820 0 0 {name=l65 sig_type=std_logic lab=STOREB}
C {lab_pin.sym} 680 -820 0 1 {name=l66 sig_type=std_logic lab=VDD}
T {TG, 2x N} 620 -778 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -960 0 0 {name=MSN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -990 0 1 {name=l67 sig_type=std_logic lab=PLATEN}
C {lab_pin.sym} 1020 -930 0 1 {name=l68 sig_type=std_logic lab=REFN}
C {lab_pin.sym} 980 -960 0 0 {name=l69 sig_type=std_logic lab=HOLDB}
C {lab_pin.sym} 1020 -960 0 1 {name=l70 sig_type=std_logic lab=VSS}
T {TG, 20 fF plate in 1 ns at ss_cold} 960 -918 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -820 0 0 {name=MSN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -790 0 1 {name=l71 sig_type=std_logic lab=PLATEN}
C {lab_pin.sym} 1020 -850 0 1 {name=l72 sig_type=std_logic lab=REFN}
C {lab_pin.sym} 980 -820 0 0 {name=l73 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 1020 -820 0 1 {name=l74 sig_type=std_logic lab=VDD}
T {TG, 2x N} 960 -778 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 -960 0 0 {name=MSN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 -990 0 1 {name=l75 sig_type=std_logic lab=PLATEN}
C {lab_pin.sym} 1240 -930 0 1 {name=l76 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1200 -960 0 0 {name=l77 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 1240 -960 0 1 {name=l78 sig_type=std_logic lab=VSS}
T {TG, as the reference switch} 1180 -918 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 -820 0 0 {name=MSN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 -790 0 1 {name=l79 sig_type=std_logic lab=PLATEN}
C {lab_pin.sym} 1240 -850 0 1 {name=l80 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1200 -820 0 0 {name=l81 sig_type=std_logic lab=HOLDB}
C {lab_pin.sym} 1240 -820 0 1 {name=l82 sig_type=std_logic lab=VDD}
T {TG, 2x N} 1180 -778 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 1440 -900 0 0 {name=CIN model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 1440 -930 0 1 {name=l83 sig_type=std_logic lab=GATEN}
C {lab_pin.sym} 1440 -870 0 1 {name=l84 sig_type=std_logic lab=PLATEN}
T {75 fF: 4x the gate, kT/C 0.2 mV} 1400 -858 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 -960 0 0 {name=MSN5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 -990 0 1 {name=l85 sig_type=std_logic lab=GATEN}
C {lab_pin.sym} 1680 -930 0 1 {name=l86 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1640 -960 0 0 {name=l87 sig_type=std_logic lab=STORE}
C {lab_pin.sym} 1680 -960 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {TG, small for little charge} 1620 -918 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 -820 0 0 {name=MSN6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 -790 0 1 {name=l89 sig_type=std_logic lab=GATEN}
C {lab_pin.sym} 1680 -850 0 1 {name=l90 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1640 -820 0 0 {name=l91 sig_type=std_logic lab=STOREB}
C {lab_pin.sym} 1680 -820 0 1 {name=l92 sig_type=std_logic lab=VDD}
T {TG, 2x N} 1620 -778 0 0 0.16 0.16 {}
T {PREAMPLIFIER} 0 -560 0 0 0.4 0.4 {}
T {Three resistor-loaded stages, about 55 in all. While STORE is high each next input sits at VCM, so each coupling capacitor stores its own stage's output offset.} 0 -530 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MB l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l93 sig_type=std_logic lab=ICMP}
C {lab_pin.sym} 20 -170 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 -200 0 0 {name=l95 sig_type=std_logic lab=ICMP}
C {lab_pin.sym} 20 -200 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {W/L 4, takes ICMP} -40 -158 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -200 0 0 {name=MT1 l=2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 -230 0 1 {name=l97 sig_type=std_logic lab=TAIL1}
C {lab_pin.sym} 240 -170 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 200 -200 0 0 {name=l99 sig_type=std_logic lab=ICMP}
C {lab_pin.sym} 240 -200 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {2x MB, L 2u for rout} 180 -158 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 -340 0 0 {name=M1P l=0.26u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 -370 0 1 {name=l101 sig_type=std_logic lab=OUT1N}
C {lab_pin.sym} 460 -310 0 1 {name=l102 sig_type=std_logic lab=TAIL1}
C {lab_pin.sym} 420 -340 0 0 {name=l103 sig_type=std_logic lab=GATEP}
C {lab_pin.sym} 460 -340 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {W/L 15, small gate; offset stored} 400 -298 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 -340 0 0 {name=M1N l=0.26u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -370 0 1 {name=l105 sig_type=std_logic lab=OUT1P}
C {lab_pin.sym} 680 -310 0 1 {name=l106 sig_type=std_logic lab=TAIL1}
C {lab_pin.sym} 640 -340 0 0 {name=l107 sig_type=std_logic lab=GATEN}
C {lab_pin.sym} 680 -340 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {matched to M1P} 620 -298 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 440 -480 0 0 {name=R1P w=0.5u l=77u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 -510 0 1 {name=l109 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 -450 0 1 {name=l110 sig_type=std_logic lab=OUT1P}
T {40k: 0.42 V drop, gain 5} 400 -438 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 660 -480 0 0 {name=R1N w=0.5u l=77u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660 -510 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 -450 0 1 {name=l112 sig_type=std_logic lab=OUT1N}
T {matched to R1P} 620 -438 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 880 -480 0 0 {name=CC1P model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 880 -510 0 1 {name=l113 sig_type=std_logic lab=IN2P}
C {lab_pin.sym} 880 -450 0 1 {name=l114 sig_type=std_logic lab=OUT1P}
T {75 fF: 4x next gate} 840 -438 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 1100 -480 0 0 {name=CC1N model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 1100 -510 0 1 {name=l115 sig_type=std_logic lab=IN2N}
C {lab_pin.sym} 1100 -450 0 1 {name=l116 sig_type=std_logic lab=OUT1N}
T {matched to CC1P} 1060 -438 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -340 0 0 {name=MS1P1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 -370 0 1 {name=l117 sig_type=std_logic lab=IN2P}
C {lab_pin.sym} 900 -310 0 1 {name=l118 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 860 -340 0 0 {name=l119 sig_type=std_logic lab=STORE}
C {lab_pin.sym} 900 -340 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {TG, small for little charge} 840 -298 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -200 0 0 {name=MS1P2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 -170 0 1 {name=l121 sig_type=std_logic lab=IN2P}
C {lab_pin.sym} 900 -230 0 1 {name=l122 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 860 -200 0 0 {name=l123 sig_type=std_logic lab=STOREB}
C {lab_pin.sym} 900 -200 0 1 {name=l124 sig_type=std_logic lab=VDD}
T {TG, 2x N} 840 -158 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -340 0 0 {name=MS1N1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -370 0 1 {name=l125 sig_type=std_logic lab=IN2N}
C {lab_pin.sym} 1120 -310 0 1 {name=l126 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1080 -340 0 0 {name=l127 sig_type=std_logic lab=STORE}
C {lab_pin.sym} 1120 -340 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {TG, small for little charge} 1060 -298 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -200 0 0 {name=MS1N2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -170 0 1 {name=l129 sig_type=std_logic lab=IN2N}
C {lab_pin.sym} 1120 -230 0 1 {name=l130 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1080 -200 0 0 {name=l131 sig_type=std_logic lab=STOREB}
C {lab_pin.sym} 1120 -200 0 1 {name=l132 sig_type=std_logic lab=VDD}
T {TG, 2x N} 1060 -158 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 -200 0 0 {name=MT2 l=2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 -230 0 1 {name=l133 sig_type=std_logic lab=TAIL2}
C {lab_pin.sym} 1340 -170 0 1 {name=l134 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1300 -200 0 0 {name=l135 sig_type=std_logic lab=ICMP}
C {lab_pin.sym} 1340 -200 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {2x MB, L 2u for rout} 1280 -158 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 -340 0 0 {name=M2P l=0.26u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 -370 0 1 {name=l137 sig_type=std_logic lab=OUT2N}
C {lab_pin.sym} 1560 -310 0 1 {name=l138 sig_type=std_logic lab=TAIL2}
C {lab_pin.sym} 1520 -340 0 0 {name=l139 sig_type=std_logic lab=IN2P}
C {lab_pin.sym} 1560 -340 0 1 {name=l140 sig_type=std_logic lab=VSS}
T {W/L 15, small gate; offset stored} 1500 -298 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 -340 0 0 {name=M2N l=0.26u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 -370 0 1 {name=l141 sig_type=std_logic lab=OUT2P}
C {lab_pin.sym} 1780 -310 0 1 {name=l142 sig_type=std_logic lab=TAIL2}
C {lab_pin.sym} 1740 -340 0 0 {name=l143 sig_type=std_logic lab=IN2N}
C {lab_pin.sym} 1780 -340 0 1 {name=l144 sig_type=std_logic lab=VSS}
T {matched to M2P} 1720 -298 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 1540 -480 0 0 {name=R2P w=0.5u l=77u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1540 -510 0 1 {name=l145 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1540 -450 0 1 {name=l146 sig_type=std_logic lab=OUT2P}
T {40k: 0.42 V drop, gain 5} 1500 -438 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 1760 -480 0 0 {name=R2N w=0.5u l=77u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 -510 0 1 {name=l147 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1760 -450 0 1 {name=l148 sig_type=std_logic lab=OUT2N}
T {matched to R2P} 1720 -438 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 1980 -480 0 0 {name=CC2P model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 1980 -510 0 1 {name=l149 sig_type=std_logic lab=IN3P}
C {lab_pin.sym} 1980 -450 0 1 {name=l150 sig_type=std_logic lab=OUT2P}
T {75 fF: 4x next gate} 1940 -438 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 2200 -480 0 0 {name=CC2N model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 2200 -510 0 1 {name=l151 sig_type=std_logic lab=IN3N}
C {lab_pin.sym} 2200 -450 0 1 {name=l152 sig_type=std_logic lab=OUT2N}
T {matched to CC2P} 2160 -438 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 -340 0 0 {name=MS2P1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 -370 0 1 {name=l153 sig_type=std_logic lab=IN3P}
C {lab_pin.sym} 2000 -310 0 1 {name=l154 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1960 -340 0 0 {name=l155 sig_type=std_logic lab=STORE}
C {lab_pin.sym} 2000 -340 0 1 {name=l156 sig_type=std_logic lab=VSS}
T {TG, small for little charge} 1940 -298 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 -200 0 0 {name=MS2P2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2000 -170 0 1 {name=l157 sig_type=std_logic lab=IN3P}
C {lab_pin.sym} 2000 -230 0 1 {name=l158 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1960 -200 0 0 {name=l159 sig_type=std_logic lab=STOREB}
C {lab_pin.sym} 2000 -200 0 1 {name=l160 sig_type=std_logic lab=VDD}
T {TG, 2x N} 1940 -158 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -340 0 0 {name=MS2N1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -370 0 1 {name=l161 sig_type=std_logic lab=IN3N}
C {lab_pin.sym} 2220 -310 0 1 {name=l162 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 2180 -340 0 0 {name=l163 sig_type=std_logic lab=STORE}
C {lab_pin.sym} 2220 -340 0 1 {name=l164 sig_type=std_logic lab=VSS}
T {TG, small for little charge} 2160 -298 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -200 0 0 {name=MS2N2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -170 0 1 {name=l165 sig_type=std_logic lab=IN3N}
C {lab_pin.sym} 2220 -230 0 1 {name=l166 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 2180 -200 0 0 {name=l167 sig_type=std_logic lab=STOREB}
C {lab_pin.sym} 2220 -200 0 1 {name=l168 sig_type=std_logic lab=VDD}
T {TG, 2x N} 2160 -158 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2420 -200 0 0 {name=MT3 l=2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2440 -230 0 1 {name=l169 sig_type=std_logic lab=TAIL3}
C {lab_pin.sym} 2440 -170 0 1 {name=l170 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2400 -200 0 0 {name=l171 sig_type=std_logic lab=ICMP}
C {lab_pin.sym} 2440 -200 0 1 {name=l172 sig_type=std_logic lab=VSS}
T {2x MB, L 2u for rout} 2380 -158 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 -340 0 0 {name=M3P l=0.26u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2660 -370 0 1 {name=l173 sig_type=std_logic lab=OUT3N}
C {lab_pin.sym} 2660 -310 0 1 {name=l174 sig_type=std_logic lab=TAIL3}
C {lab_pin.sym} 2620 -340 0 0 {name=l175 sig_type=std_logic lab=IN3P}
C {lab_pin.sym} 2660 -340 0 1 {name=l176 sig_type=std_logic lab=VSS}
T {W/L 15, small gate; offset stored} 2600 -298 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2860 -340 0 0 {name=M3N l=0.26u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2880 -370 0 1 {name=l177 sig_type=std_logic lab=OUT3P}
C {lab_pin.sym} 2880 -310 0 1 {name=l178 sig_type=std_logic lab=TAIL3}
C {lab_pin.sym} 2840 -340 0 0 {name=l179 sig_type=std_logic lab=IN3N}
C {lab_pin.sym} 2880 -340 0 1 {name=l180 sig_type=std_logic lab=VSS}
T {matched to M3P} 2820 -298 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 2640 -480 0 0 {name=R3P w=0.5u l=77u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2640 -510 0 1 {name=l181 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2640 -450 0 1 {name=l182 sig_type=std_logic lab=OUT3P}
T {40k: 0.42 V drop, gain 5} 2600 -438 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 2860 -480 0 0 {name=R3N w=0.5u l=77u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2860 -510 0 1 {name=l183 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2860 -450 0 1 {name=l184 sig_type=std_logic lab=OUT3N}
T {matched to R3P} 2820 -438 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 3080 -480 0 0 {name=CC3P model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 3080 -510 0 1 {name=l185 sig_type=std_logic lab=LATP}
C {lab_pin.sym} 3080 -450 0 1 {name=l186 sig_type=std_logic lab=OUT3P}
T {150 fF: 5x latch gate} 3040 -438 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 3300 -480 0 0 {name=CC3N model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 3300 -510 0 1 {name=l187 sig_type=std_logic lab=LATN}
C {lab_pin.sym} 3300 -450 0 1 {name=l188 sig_type=std_logic lab=OUT3N}
T {matched to CC3P} 3260 -438 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3080 -340 0 0 {name=MS3P1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3100 -370 0 1 {name=l189 sig_type=std_logic lab=LATP}
C {lab_pin.sym} 3100 -310 0 1 {name=l190 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 3060 -340 0 0 {name=l191 sig_type=std_logic lab=STORE}
C {lab_pin.sym} 3100 -340 0 1 {name=l192 sig_type=std_logic lab=VSS}
T {TG, small for little charge} 3040 -298 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3080 -200 0 0 {name=MS3P2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3100 -170 0 1 {name=l193 sig_type=std_logic lab=LATP}
C {lab_pin.sym} 3100 -230 0 1 {name=l194 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 3060 -200 0 0 {name=l195 sig_type=std_logic lab=STOREB}
C {lab_pin.sym} 3100 -200 0 1 {name=l196 sig_type=std_logic lab=VDD}
T {TG, 2x N} 3040 -158 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 -340 0 0 {name=MS3N1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 -370 0 1 {name=l197 sig_type=std_logic lab=LATN}
C {lab_pin.sym} 3320 -310 0 1 {name=l198 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 3280 -340 0 0 {name=l199 sig_type=std_logic lab=STORE}
C {lab_pin.sym} 3320 -340 0 1 {name=l200 sig_type=std_logic lab=VSS}
T {TG, small for little charge} 3260 -298 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -200 0 0 {name=MS3N2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 -170 0 1 {name=l201 sig_type=std_logic lab=LATN}
C {lab_pin.sym} 3320 -230 0 1 {name=l202 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 3280 -200 0 0 {name=l203 sig_type=std_logic lab=STOREB}
C {lab_pin.sym} 3320 -200 0 1 {name=l204 sig_type=std_logic lab=VDD}
T {TG, 2x N} 3260 -158 0 0 0.16 0.16 {}
T {LATCH} 0 100 0 0 0.4 0.4 {}
T {StrongARM on the last coupling plates. The SR latch keeps Q from the end of the strobe until the next decision, through the reset that follows it.} 0 130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MT l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l205 sig_type=std_logic lab=SL}
C {lab_pin.sym} 20 630 0 1 {name=l206 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 600 0 0 {name=l207 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 600 0 1 {name=l208 sig_type=std_logic lab=VSS}
T {tail, fast at ss_cold} -40 642 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 480 0 0 {name=ML1 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 450 0 1 {name=l209 sig_type=std_logic lab=DP}
C {lab_pin.sym} -80 510 0 1 {name=l210 sig_type=std_logic lab=SL}
C {lab_pin.sym} -120 480 0 0 {name=l211 sig_type=std_logic lab=LATP}
C {lab_pin.sym} -80 480 0 1 {name=l212 sig_type=std_logic lab=VSS}
T {2.8 mV pair offset, divided by 55} -140 522 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 480 0 0 {name=ML2 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 450 0 1 {name=l213 sig_type=std_logic lab=DN}
C {lab_pin.sym} 120 510 0 1 {name=l214 sig_type=std_logic lab=SL}
C {lab_pin.sym} 80 480 0 0 {name=l215 sig_type=std_logic lab=LATN}
C {lab_pin.sym} 120 480 0 1 {name=l216 sig_type=std_logic lab=VSS}
T {matched to ML1} 60 522 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 340 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 310 0 1 {name=l217 sig_type=std_logic lab=OA}
C {lab_pin.sym} 20 370 0 1 {name=l218 sig_type=std_logic lab=DP}
C {lab_pin.sym} -20 340 0 0 {name=l219 sig_type=std_logic lab=OB}
C {lab_pin.sym} 20 340 0 1 {name=l220 sig_type=std_logic lab=VSS}
T {latch, fast} -40 382 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 340 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 310 0 1 {name=l221 sig_type=std_logic lab=OB}
C {lab_pin.sym} 420 370 0 1 {name=l222 sig_type=std_logic lab=DN}
C {lab_pin.sym} 380 340 0 0 {name=l223 sig_type=std_logic lab=OA}
C {lab_pin.sym} 420 340 0 1 {name=l224 sig_type=std_logic lab=VSS}
T {latch, fast} 360 382 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l225 sig_type=std_logic lab=OA}
C {lab_pin.sym} 20 170 0 1 {name=l226 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l227 sig_type=std_logic lab=OB}
C {lab_pin.sym} 20 200 0 1 {name=l228 sig_type=std_logic lab=VDD}
T {latch, fast} -40 242 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 230 0 1 {name=l229 sig_type=std_logic lab=OB}
C {lab_pin.sym} 420 170 0 1 {name=l230 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 200 0 0 {name=l231 sig_type=std_logic lab=OA}
C {lab_pin.sym} 420 200 0 1 {name=l232 sig_type=std_logic lab=VDD}
T {latch, fast} 360 242 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=MR1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 230 0 1 {name=l233 sig_type=std_logic lab=OA}
C {lab_pin.sym} 820 170 0 1 {name=l234 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 200 0 0 {name=l235 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 820 200 0 1 {name=l236 sig_type=std_logic lab=VDD}
T {reset} 760 242 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=MR2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 230 0 1 {name=l237 sig_type=std_logic lab=OB}
C {lab_pin.sym} 1020 170 0 1 {name=l238 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 200 0 0 {name=l239 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1020 200 0 1 {name=l240 sig_type=std_logic lab=VDD}
T {reset} 960 242 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MR3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 1 {name=l241 sig_type=std_logic lab=DP}
C {lab_pin.sym} 1220 170 0 1 {name=l242 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 200 0 0 {name=l243 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1220 200 0 1 {name=l244 sig_type=std_logic lab=VDD}
T {reset} 1160 242 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=MR4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 230 0 1 {name=l245 sig_type=std_logic lab=DN}
C {lab_pin.sym} 1420 170 0 1 {name=l246 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 200 0 0 {name=l247 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1420 200 0 1 {name=l248 sig_type=std_logic lab=VDD}
T {reset} 1360 242 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 200 0 0 {name=MI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 230 0 1 {name=l249 sig_type=std_logic lab=SET}
C {lab_pin.sym} 1720 170 0 1 {name=l250 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1680 200 0 0 {name=l251 sig_type=std_logic lab=OA}
C {lab_pin.sym} 1720 200 0 1 {name=l252 sig_type=std_logic lab=VDD}
T {buffer, equal loads} 1660 242 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 340 0 0 {name=MI2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 310 0 1 {name=l253 sig_type=std_logic lab=SET}
C {lab_pin.sym} 1720 370 0 1 {name=l254 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1680 340 0 0 {name=l255 sig_type=std_logic lab=OA}
C {lab_pin.sym} 1720 340 0 1 {name=l256 sig_type=std_logic lab=VSS}
T {buffer, equal loads} 1660 382 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 200 0 0 {name=MI3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 230 0 1 {name=l257 sig_type=std_logic lab=CLR}
C {lab_pin.sym} 1920 170 0 1 {name=l258 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1880 200 0 0 {name=l259 sig_type=std_logic lab=OB}
C {lab_pin.sym} 1920 200 0 1 {name=l260 sig_type=std_logic lab=VDD}
T {buffer, equal loads} 1860 242 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 340 0 0 {name=MI4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 310 0 1 {name=l261 sig_type=std_logic lab=CLR}
C {lab_pin.sym} 1920 370 0 1 {name=l262 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1880 340 0 0 {name=l263 sig_type=std_logic lab=OB}
C {lab_pin.sym} 1920 340 0 1 {name=l264 sig_type=std_logic lab=VSS}
T {buffer, equal loads} 1860 382 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 80 0 0 {name=MSA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 110 0 1 {name=l265 sig_type=std_logic lab=NA}
C {lab_pin.sym} 2220 50 0 1 {name=l266 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2180 80 0 0 {name=l267 sig_type=std_logic lab=CLR}
C {lab_pin.sym} 2220 80 0 1 {name=l268 sig_type=std_logic lab=VDD}
T {NOR SR latch} 2160 122 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 200 0 0 {name=MSA2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 230 0 1 {name=l269 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2220 170 0 1 {name=l270 sig_type=std_logic lab=NA}
C {lab_pin.sym} 2180 200 0 0 {name=l271 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2220 200 0 1 {name=l272 sig_type=std_logic lab=VDD}
T {SR latch, minimum} 2160 242 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 340 0 0 {name=MSA3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 310 0 1 {name=l273 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2220 370 0 1 {name=l274 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 340 0 0 {name=l275 sig_type=std_logic lab=CLR}
C {lab_pin.sym} 2220 340 0 1 {name=l276 sig_type=std_logic lab=VSS}
T {SR latch, minimum} 2160 382 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 340 0 0 {name=MSA4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 310 0 1 {name=l277 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2420 370 0 1 {name=l278 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2380 340 0 0 {name=l279 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2420 340 0 1 {name=l280 sig_type=std_logic lab=VSS}
T {SR latch, minimum} 2360 382 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 80 0 0 {name=MSB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 110 0 1 {name=l281 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2720 50 0 1 {name=l282 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2680 80 0 0 {name=l283 sig_type=std_logic lab=SET}
C {lab_pin.sym} 2720 80 0 1 {name=l284 sig_type=std_logic lab=VDD}
T {SR latch, minimum} 2660 122 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 200 0 0 {name=MSB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 230 0 1 {name=l285 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2720 170 0 1 {name=l286 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2680 200 0 0 {name=l287 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2720 200 0 1 {name=l288 sig_type=std_logic lab=VDD}
T {SR latch, minimum} 2660 242 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 340 0 0 {name=MSB3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 310 0 1 {name=l289 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2720 370 0 1 {name=l290 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2680 340 0 0 {name=l291 sig_type=std_logic lab=SET}
C {lab_pin.sym} 2720 340 0 1 {name=l292 sig_type=std_logic lab=VSS}
T {SR latch, minimum} 2660 382 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 340 0 0 {name=MSB4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 310 0 1 {name=l293 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2920 370 0 1 {name=l294 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2880 340 0 0 {name=l295 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2920 340 0 1 {name=l296 sig_type=std_logic lab=VSS}
T {SR latch, minimum} 2860 382 0 0 0.16 0.16 {}
T {WIRING} 0 800 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 0 900 0 0 {name=CW1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 870 0 1 {name=l297 sig_type=std_logic lab=PLATEP}
C {lab_pin.sym} 0 930 0 1 {name=l298 sig_type=std_logic lab=VSS}
T {plate and switches} -40 942 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cpara.sym} 150 900 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 150 870 0 1 {name=l299 sig_type=std_logic lab=PLATEN}
C {lab_pin.sym} 150 930 0 1 {name=l300 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 300 900 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 300 870 0 1 {name=l301 sig_type=std_logic lab=GATEP}
C {lab_pin.sym} 300 930 0 1 {name=l302 sig_type=std_logic lab=VSS}
T {local} 260 942 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cpara.sym} 450 900 0 0 {name=CW4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 450 870 0 1 {name=l303 sig_type=std_logic lab=GATEN}
C {lab_pin.sym} 450 930 0 1 {name=l304 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 900 0 0 {name=CW5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 600 870 0 1 {name=l305 sig_type=std_logic lab=OUT1P}
C {lab_pin.sym} 600 930 0 1 {name=l306 sig_type=std_logic lab=VSS}
T {load and plate} 560 942 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cpara.sym} 750 900 0 0 {name=CW6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 750 870 0 1 {name=l307 sig_type=std_logic lab=OUT1N}
C {lab_pin.sym} 750 930 0 1 {name=l308 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 900 900 0 0 {name=CW7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 900 870 0 1 {name=l309 sig_type=std_logic lab=IN2P}
C {lab_pin.sym} 900 930 0 1 {name=l310 sig_type=std_logic lab=VSS}
T {local} 860 942 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cpara.sym} 1050 900 0 0 {name=CW8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1050 870 0 1 {name=l311 sig_type=std_logic lab=IN2N}
C {lab_pin.sym} 1050 930 0 1 {name=l312 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 900 0 0 {name=CW9 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1200 870 0 1 {name=l313 sig_type=std_logic lab=OUT2P}
C {lab_pin.sym} 1200 930 0 1 {name=l314 sig_type=std_logic lab=VSS}
T {load and plate} 1160 942 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cpara.sym} 1350 900 0 0 {name=CW10 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1350 870 0 1 {name=l315 sig_type=std_logic lab=OUT2N}
C {lab_pin.sym} 1350 930 0 1 {name=l316 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1500 900 0 0 {name=CW11 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1500 870 0 1 {name=l317 sig_type=std_logic lab=IN3P}
C {lab_pin.sym} 1500 930 0 1 {name=l318 sig_type=std_logic lab=VSS}
T {local} 1460 942 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cpara.sym} 1650 900 0 0 {name=CW12 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1650 870 0 1 {name=l319 sig_type=std_logic lab=IN3N}
C {lab_pin.sym} 1650 930 0 1 {name=l320 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1800 900 0 0 {name=CW13 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1800 870 0 1 {name=l321 sig_type=std_logic lab=OUT3P}
C {lab_pin.sym} 1800 930 0 1 {name=l322 sig_type=std_logic lab=VSS}
T {load and plate} 1760 942 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cpara.sym} 1950 900 0 0 {name=CW14 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1950 870 0 1 {name=l323 sig_type=std_logic lab=OUT3N}
C {lab_pin.sym} 1950 930 0 1 {name=l324 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2100 900 0 0 {name=CW15 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2100 870 0 1 {name=l325 sig_type=std_logic lab=LATP}
C {lab_pin.sym} 2100 930 0 1 {name=l326 sig_type=std_logic lab=VSS}
T {local} 2060 942 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cpara.sym} 2250 900 0 0 {name=CW16 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2250 870 0 1 {name=l327 sig_type=std_logic lab=LATN}
C {lab_pin.sym} 2250 930 0 1 {name=l328 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2400 900 0 0 {name=CW17 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2400 870 0 1 {name=l329 sig_type=std_logic lab=SL}
C {lab_pin.sym} 2400 930 0 1 {name=l330 sig_type=std_logic lab=VSS}
T {local} 2360 942 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cpara.sym} 2550 900 0 0 {name=CW18 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2550 870 0 1 {name=l331 sig_type=std_logic lab=DP}
C {lab_pin.sym} 2550 930 0 1 {name=l332 sig_type=std_logic lab=VSS}
T {local} 2510 942 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cpara.sym} 2700 900 0 0 {name=CW19 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2700 870 0 1 {name=l333 sig_type=std_logic lab=DN}
C {lab_pin.sym} 2700 930 0 1 {name=l334 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2850 900 0 0 {name=CW20 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2850 870 0 1 {name=l335 sig_type=std_logic lab=OA}
C {lab_pin.sym} 2850 930 0 1 {name=l336 sig_type=std_logic lab=VSS}
T {latch to buffer} 2810 942 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cpara.sym} 3000 900 0 0 {name=CW21 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3000 870 0 1 {name=l337 sig_type=std_logic lab=OB}
C {lab_pin.sym} 3000 930 0 1 {name=l338 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3150 900 0 0 {name=CW22 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3150 870 0 1 {name=l339 sig_type=std_logic lab=SET}
C {lab_pin.sym} 3150 930 0 1 {name=l340 sig_type=std_logic lab=VSS}
T {buffer to SR} 3110 942 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cpara.sym} 3300 900 0 0 {name=CW23 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3300 870 0 1 {name=l341 sig_type=std_logic lab=CLR}
C {lab_pin.sym} 3300 930 0 1 {name=l342 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3450 900 0 0 {name=CW24 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3450 870 0 1 {name=l343 sig_type=std_logic lab=QB}
C {lab_pin.sym} 3450 930 0 1 {name=l344 sig_type=std_logic lab=VSS}
T {local} 3410 942 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cpara.sym} 3600 900 0 0 {name=CW25 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 3600 870 0 1 {name=l345 sig_type=std_logic lab=NA}
C {lab_pin.sym} 3600 930 0 1 {name=l346 sig_type=std_logic lab=VSS}
T {local} 3560 942 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cpara.sym} 3750 900 0 0 {name=CW26 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 3750 870 0 1 {name=l347 sig_type=std_logic lab=NB}
C {lab_pin.sym} 3750 930 0 1 {name=l348 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3900 900 0 0 {name=CW27 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3900 870 0 1 {name=l349 sig_type=std_logic lab=STORE}
C {lab_pin.sym} 3900 930 0 1 {name=l350 sig_type=std_logic lab=VSS}
T {12 gates} 3860 942 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cpara.sym} 4050 900 0 0 {name=CW28 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 4050 870 0 1 {name=l351 sig_type=std_logic lab=STOREB}
C {lab_pin.sym} 4050 930 0 1 {name=l352 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4200 900 0 0 {name=CW29 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 4200 870 0 1 {name=l353 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 4200 930 0 1 {name=l354 sig_type=std_logic lab=VSS}
T {6 gates} 4160 942 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cpara.sym} 4350 900 0 0 {name=CW30 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 4350 870 0 1 {name=l355 sig_type=std_logic lab=HOLDB}
C {lab_pin.sym} 4350 930 0 1 {name=l356 sig_type=std_logic lab=VSS}
