v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -560 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {iopin.sym} -400 -520 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {ipin.sym} -400 -480 0 0 {name=p3 lab=INP sim_pinnumber=3}
C {ipin.sym} -400 -440 0 0 {name=p4 lab=INN sim_pinnumber=4}
C {opin.sym} -400 -400 0 0 {name=p5 lab=OUTP sim_pinnumber=5}
C {opin.sym} -400 -360 0 0 {name=p6 lab=OUTN sim_pinnumber=6}
C {ipin.sym} -400 -320 0 0 {name=p7 lab=VCM sim_pinnumber=7}
C {ipin.sym} -400 -280 0 0 {name=p8 lab=IB sim_pinnumber=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -400 0 0 {name=M1 l=2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -20 -400 0 0 {name=l2 sig_type=std_logic lab=INP}
C {lab_pin.sym} 20 -370 0 1 {name=l3 sig_type=std_logic lab=SP}
C {lab_pin.sym} 20 -400 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {WL 40: 0.9 mV sigma} -40 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -400 0 0 {name=M2 l=2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -430 0 1 {name=l5 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 380 -400 0 0 {name=l6 sig_type=std_logic lab=INN}
C {lab_pin.sym} 420 -370 0 1 {name=l7 sig_type=std_logic lab=SN}
C {lab_pin.sym} 420 -400 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {matched to M1} 360 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 820 -400 0 0 {name=R1 w=1u l=12.35u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 820 -430 0 1 {name=l9 sig_type=std_logic lab=SP}
C {lab_pin.sym} 820 -370 0 1 {name=l10 sig_type=std_logic lab=SN}
T {3.3k sets Gm 125.7 uS} 780 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MREF l=3u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l11 sig_type=std_logic lab=IB}
C {lab_pin.sym} -20 -200 0 0 {name=l12 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 -170 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -200 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {IB diode, 5u/3u fingers} -40 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=MT1 l=3u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l15 sig_type=std_logic lab=SP}
C {lab_pin.sym} 380 -200 0 0 {name=l16 sig_type=std_logic lab=IB}
C {lab_pin.sym} 420 -170 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -200 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {40 uA, Vdsat 0.13 ss_cold} 360 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -200 0 0 {name=MT2 l=3u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 1 {name=l19 sig_type=std_logic lab=SN}
C {lab_pin.sym} 780 -200 0 0 {name=l20 sig_type=std_logic lab=IB}
C {lab_pin.sym} 820 -170 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 -200 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {matched to MT1} 760 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=4u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l24 sig_type=std_logic lab=PB}
C {lab_pin.sym} 20 30 0 1 {name=l25 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 20 0 0 1 {name=l26 sig_type=std_logic lab=VDD}
T {L 4u: low gds, WL 160} -40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MP2 l=4u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l28 sig_type=std_logic lab=PB}
C {lab_pin.sym} 420 30 0 1 {name=l29 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 420 0 0 1 {name=l30 sig_type=std_logic lab=VDD}
T {matched to MP1} 360 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MPB l=4u w=6.65u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 0 0 0 {name=l32 sig_type=std_logic lab=PB}
C {lab_pin.sym} 820 30 0 1 {name=l33 sig_type=std_logic lab=PB}
C {lab_pin.sym} 820 0 0 1 {name=l34 sig_type=std_logic lab=VDD}
T {loads 32 uA from 5 uA} 760 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNB l=3u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l35 sig_type=std_logic lab=PB}
C {lab_pin.sym} -20 200 0 0 {name=l36 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 230 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {5 uA into MPB} -40 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=MC1 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 200 0 0 {name=l40 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 420 230 0 1 {name=l41 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 420 200 0 1 {name=l42 sig_type=std_logic lab=VDD}
T {CMFB share, fast mirror} 360 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=MC2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 200 0 0 {name=l44 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 820 230 0 1 {name=l45 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 820 200 0 1 {name=l46 sig_type=std_logic lab=VDD}
T {matched to MC1} 760 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MCD l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 400 0 0 {name=l48 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 20 430 0 1 {name=l49 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 20 400 0 1 {name=l50 sig_type=std_logic lab=VDD}
T {1:2 mirror, small Cgs} -40 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=MCX l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 400 0 0 {name=l52 sig_type=std_logic lab=CMX}
C {lab_pin.sym} 420 430 0 1 {name=l53 sig_type=std_logic lab=CMX}
C {lab_pin.sym} 420 400 0 1 {name=l54 sig_type=std_logic lab=VDD}
T {balances MCD drain} 360 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MTA l=3u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l55 sig_type=std_logic lab=TA}
C {lab_pin.sym} 780 400 0 0 {name=l56 sig_type=std_logic lab=IB}
C {lab_pin.sym} 820 430 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 400 0 1 {name=l58 sig_type=std_logic lab=VSS}
T {5 uA per sense pair} 760 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MA1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l59 sig_type=std_logic lab=CMX}
C {lab_pin.sym} -20 600 0 0 {name=l60 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 20 630 0 1 {name=l61 sig_type=std_logic lab=TA}
C {lab_pin.sym} 20 600 0 1 {name=l62 sig_type=std_logic lab=VSS}
T {sense gm, small Cgs} -40 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MA2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l63 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 380 600 0 0 {name=l64 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 420 630 0 1 {name=l65 sig_type=std_logic lab=TA}
C {lab_pin.sym} 420 600 0 1 {name=l66 sig_type=std_logic lab=VSS}
T {same as MA1} 360 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MTB l=3u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l67 sig_type=std_logic lab=TB}
C {lab_pin.sym} 780 600 0 0 {name=l68 sig_type=std_logic lab=IB}
C {lab_pin.sym} 820 630 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 600 0 1 {name=l70 sig_type=std_logic lab=VSS}
T {same as MTA} 760 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MB1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l71 sig_type=std_logic lab=CMX}
C {lab_pin.sym} -20 800 0 0 {name=l72 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 20 830 0 1 {name=l73 sig_type=std_logic lab=TB}
C {lab_pin.sym} 20 800 0 1 {name=l74 sig_type=std_logic lab=VSS}
T {same as MA1} -40 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=MB2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=l75 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 380 800 0 0 {name=l76 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 420 830 0 1 {name=l77 sig_type=std_logic lab=TB}
C {lab_pin.sym} 420 800 0 1 {name=l78 sig_type=std_logic lab=VSS}
T {same as MA1} 360 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MX1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l79 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -20 1000 0 0 {name=l80 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 20 1030 0 1 {name=l81 sig_type=std_logic lab=XP}
C {lab_pin.sym} 20 1000 0 1 {name=l82 sig_type=std_logic lab=VSS}
T {negative gm, 1.7 uA} -40 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1000 0 0 {name=MX2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 970 0 1 {name=l83 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 380 1000 0 0 {name=l84 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 420 1030 0 1 {name=l85 sig_type=std_logic lab=XN}
C {lab_pin.sym} 420 1000 0 1 {name=l86 sig_type=std_logic lab=VSS}
T {matched to MX1} 360 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 820 1000 0 0 {name=RX w=0.5u l=225u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 820 970 0 1 {name=l87 sig_type=std_logic lab=XP}
C {lab_pin.sym} 820 1030 0 1 {name=l88 sig_type=std_logic lab=XN}
T {116k: cancels 84% of gout} 780 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MXT1 l=3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l89 sig_type=std_logic lab=XP}
C {lab_pin.sym} -20 1200 0 0 {name=l90 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 1230 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1200 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {MX1 tail, WL 6} -40 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=MXT2 l=3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l93 sig_type=std_logic lab=XN}
C {lab_pin.sym} 380 1200 0 0 {name=l94 sig_type=std_logic lab=IB}
C {lab_pin.sym} 420 1230 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 1200 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {same as MXT1} 360 1245 0 0 0.2 0.2 {}
