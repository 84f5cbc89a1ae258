* cells for the fidelity bench's netlist edits
.subckt lpf_gm VDD VSS INP INN OUTP OUTN VCM IB
Cw0 IB OUTN 5.68e-18
Cw1 OUTN OUTP 1.6e-14
X0 ta IB VSS VSS sg13_lv_nmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=3u
+ pre_layout=0
X1 OUTN INP sp VSS sg13_lv_nmos w=5u l=2u
.ends lpf_gm

.subckt lpf_capbank VSS TOP B[4] B[3] B[2] B[1] B[0]
.param cnode=4p
XC1 TOP VSS cap_cmim w=10u l=10u m=2
XC2 TOP plate0 cap_cmim w=5u l=5u m=1
XM1 plate0 B[0] VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XC10 plate0 VSS cparasitic C=1f
XC3 TOP plate1 cap_cmim w=5u l=5u m=2
XM2 plate1 B[1] VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 m=1
XC11 plate1 VSS cparasitic C=1f
XC4 TOP plate2 cap_cmim w=5u l=5u m=4
XM3 plate2 B[2] VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XC12 plate2 VSS cparasitic C=1f
XC5 TOP plate3 cap_cmim w=5u l=5u m=8
XM4 plate3 B[3] VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1
XC13 plate3 VSS cparasitic C=1f
XC6 TOP plate4 cap_cmim w=5u l=5u m=16
XM5 plate4 B[4] VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8 m=1
XC14 plate4 VSS cparasitic C=1f
.ends lpf_capbank

.subckt lpf_intsw VDD VSS VCM VSTEPP VSTEPN GIP GIN GOP GON OUTP OUTN RSTI INTEG CHOP
XM1 INTEG_B INTEG VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XC1 INTEG_B VSS cparasitic C=3f
XM53 GIP CHOP_LATE_B VSTEPP VSS sg13_lv_nmos w=2u l=0.13u ng=2 m=1
XM61 GOP STRAIGHT OUTP VSS sg13_lv_nmos w=2u l=0.13u ng=2 m=1
XM62 GOP STRAIGHT_B OUTP VDD sg13_lv_pmos w=8u l=0.13u ng=2 m=1
XM65 GOP CROSS OUTN VSS sg13_lv_nmos w=2u l=0.13u ng=2 m=1
XM69 GOP IDLE GON VSS sg13_lv_nmos w=8u l=0.13u ng=16 m=1
XM75 OUTP RSTI VCM VSS sg13_lv_nmos w=2u l=0.13u ng=2 m=1
XMLP VSS OUTP VSS VSS sg13_lv_nmos w=12u l=2u ng=2 m=1
XMLN VSS OUTN VSS VSS sg13_lv_nmos w=12u l=2u ng=2 m=1
.ends
