v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {.param cnode=4p cfix=2.8p lsb_share=0.024
.param lsb=\{lsb_share*cnode\}
.param residue=0.0143
.param cap_unit=\{lsb*(1+residue)\}
.param cap_half=\{(cfix-31*residue*lsb)/2\}
.param side_unit=\{(sqrt(0.0256+6*cap_unit/1e-15)-0.16)/3*1e-6\}
.param side_half=\{(sqrt(0.0256+6*cap_half/1e-15)-0.16)/3*1e-6\}
.param w_lsb=\{11e6*lsb\}}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VSS sim_pinnumber=1}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=TOP sim_pinnumber=2}
C {ipin.sym} -380 -220 0 0 {name=p3 lab=B[4:0] sim_pinnumber=3}
T {MIM side from C = 1.5f/um2 area + 40a/um edge, solved per cap} -420 -420 0 0 0.25 0.25 {}
T {residue: off-state C of a bit over its drawn C, fitted at tt. The fixed part gives it back.} -420 -390 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} -200 0 0 0 {name=C1 model=cap_cmim w=\{side_half\} l=\{side_half\} m=2 spiceprefix=X}
C {lab_pin.sym} -200 -30 0 0 {name=l6 sig_type=std_logic lab=TOP}
C {lab_pin.sym} -200 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
T {fixed part in two halves} -210 42 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C2 model=cap_cmim w=\{side_unit\} l=\{side_unit\} m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l10 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 0 30 0 0 {name=l11 sig_type=std_logic lab=plate0}
T {1 unit} -10 42 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 160 0 0 {name=M1 l=0.13u w=\{1*w_lsb\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 0 130 0 1 {name=l14 sig_type=std_logic lab=plate0}
C {lab_pin.sym} -40 160 0 0 {name=l15 sig_type=std_logic lab=B[0]}
C {lab_pin.sym} 0 190 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 0 160 0 1 {name=l17 sig_type=std_logic lab=VSS}
T {Ron C equal, 1.8 GHz ss_cold} -30 202 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cpara.sym} 100 80 0 0 {name=C10 model=cparasitic C=\{1f+0.005*1*lsb\} spiceprefix=X}
C {lab_pin.sym} 100 50 0 0 {name=l20 sig_type=std_logic lab=plate0}
C {lab_pin.sym} 100 110 0 0 {name=l21 sig_type=std_logic lab=VSS}
T {strap 1f, plate 0.5%} 90 122 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C3 model=cap_cmim w=\{side_unit\} l=\{side_unit\} m=2 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l24 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 200 30 0 0 {name=l25 sig_type=std_logic lab=plate1}
T {2 units} 190 42 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 160 0 0 {name=M2 l=0.13u w=\{2*w_lsb\} ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 130 0 1 {name=l28 sig_type=std_logic lab=plate1}
C {lab_pin.sym} 160 160 0 0 {name=l29 sig_type=std_logic lab=B[1]}
C {lab_pin.sym} 200 190 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 200 160 0 1 {name=l31 sig_type=std_logic lab=VSS}
T {Ron C equal, 1.8 GHz ss_cold} 170 202 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cpara.sym} 300 80 0 0 {name=C11 model=cparasitic C=\{1f+0.005*2*lsb\} spiceprefix=X}
C {lab_pin.sym} 300 50 0 0 {name=l34 sig_type=std_logic lab=plate1}
C {lab_pin.sym} 300 110 0 0 {name=l35 sig_type=std_logic lab=VSS}
T {strap 1f, plate 0.5%} 290 122 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C4 model=cap_cmim w=\{side_unit\} l=\{side_unit\} m=4 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l38 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 400 30 0 0 {name=l39 sig_type=std_logic lab=plate2}
T {4 units} 390 42 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 160 0 0 {name=M3 l=0.13u w=\{4*w_lsb\} ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 130 0 1 {name=l42 sig_type=std_logic lab=plate2}
C {lab_pin.sym} 360 160 0 0 {name=l43 sig_type=std_logic lab=B[2]}
C {lab_pin.sym} 400 190 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 160 0 1 {name=l45 sig_type=std_logic lab=VSS}
T {Ron C equal, 1.8 GHz ss_cold} 370 202 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cpara.sym} 500 80 0 0 {name=C12 model=cparasitic C=\{1f+0.005*4*lsb\} spiceprefix=X}
C {lab_pin.sym} 500 50 0 0 {name=l48 sig_type=std_logic lab=plate2}
C {lab_pin.sym} 500 110 0 0 {name=l49 sig_type=std_logic lab=VSS}
T {strap 1f, plate 0.5%} 490 122 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C5 model=cap_cmim w=\{side_unit\} l=\{side_unit\} m=8 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l52 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 600 30 0 0 {name=l53 sig_type=std_logic lab=plate3}
T {8 units} 590 42 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 160 0 0 {name=M4 l=0.13u w=\{8*w_lsb\} ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 130 0 1 {name=l56 sig_type=std_logic lab=plate3}
C {lab_pin.sym} 560 160 0 0 {name=l57 sig_type=std_logic lab=B[3]}
C {lab_pin.sym} 600 190 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 160 0 1 {name=l59 sig_type=std_logic lab=VSS}
T {Ron C equal, 1.8 GHz ss_cold} 570 202 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cpara.sym} 700 80 0 0 {name=C13 model=cparasitic C=\{1f+0.005*8*lsb\} spiceprefix=X}
C {lab_pin.sym} 700 50 0 0 {name=l62 sig_type=std_logic lab=plate3}
C {lab_pin.sym} 700 110 0 0 {name=l63 sig_type=std_logic lab=VSS}
T {strap 1f, plate 0.5%} 690 122 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=C6 model=cap_cmim w=\{side_unit\} l=\{side_unit\} m=16 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l66 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 800 30 0 0 {name=l67 sig_type=std_logic lab=plate4}
T {16 units} 790 42 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 160 0 0 {name=M5 l=0.13u w=\{16*w_lsb\} ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 130 0 1 {name=l70 sig_type=std_logic lab=plate4}
C {lab_pin.sym} 760 160 0 0 {name=l71 sig_type=std_logic lab=B[4]}
C {lab_pin.sym} 800 190 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 160 0 1 {name=l73 sig_type=std_logic lab=VSS}
T {Ron C equal, 1.8 GHz ss_cold} 770 202 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cpara.sym} 900 80 0 0 {name=C14 model=cparasitic C=\{1f+0.005*16*lsb\} spiceprefix=X}
C {lab_pin.sym} 900 50 0 0 {name=l76 sig_type=std_logic lab=plate4}
C {lab_pin.sym} 900 110 0 0 {name=l77 sig_type=std_logic lab=VSS}
T {strap 1f, plate 0.5%} 890 122 0 0 0.16 0.16 {}
