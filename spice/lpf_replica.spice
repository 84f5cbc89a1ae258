* Replica integrator: one lpf_gm charging a C0 bank through the window and chopper switches

.subckt lpf_replica VDD VSS VCM IB VSTEPP VSTEPN OUTP OUTN B[4] B[3] B[2] B[1] B[0] RSTI INTEG CHOP
+ c0=4p par=0.15p trim=0

* The fixed part sits half an LSB below the filter's, so the search rounds
* instead of truncating. trim moves it in quarter-LSB steps to take out
* systematic errors found in simulation, never the ladder.
.param lsb={0.0213*c0}
.param cfix={0.70*c0-par-0.5*lsb+0.25*lsb*trim}

xgm  VDD VSS GIP GIN GOP GON VCM IB lpf_gm
xsw  VDD VSS VCM VSTEPP VSTEPN GIP GIN GOP GON OUTP OUTN RSTI INTEG CHOP lpf_intsw
xbp  VSS OUTP B[4] B[3] B[2] B[1] B[0] lpf_capbank cnode={c0} cfix={cfix}
xbn  VSS OUTN B[4] B[3] B[2] B[1] B[0] lpf_capbank cnode={c0} cfix={cfix}
.ends lpf_replica
