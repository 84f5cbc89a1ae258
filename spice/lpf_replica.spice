* Replica integrator: one lpf_gm charging a C0 bank in two half-periods, straight and crossed

.subckt lpf_replica VDD VSS VCM IB VSTEPP VSTEPN OUTP OUTN B[4] B[3] B[2] B[1] B[0] RSTI INTEG CHOP
+ c0=4p excess=0 par=0.46p chop=0.17p trim=0

* The node is sized as a filter node whose share is c0 less the filter's
* excess cutoff, which the cells' excess phase gives the filter and not the
* replica. The fixed part leaves room for the node's non-MIM capacitance in the
* window (par) and for half the cell side's (chop), which the bank charges
* again after the gap. It sits half an LSB below the filter's, so the search
* rounds instead of truncating. trim moves it in quarter-LSB steps to take out
* systematic errors found in simulation, never the ladder.
.param share={c0/(1+excess)}
.param lsb={bank_lsb*share}
.param cfix={bank_fixed*share-par-0.5*chop-0.5*lsb+0.25*lsb*trim}

xgm  VDD VSS GIP GIN GOP GON VCM IB lpf_gm
xsw  VDD VSS VCM VSTEPP VSTEPN GIP GIN GOP GON OUTP OUTN RSTI INTEG CHOP lpf_intsw
xbp  VSS OUTP B[4] B[3] B[2] B[1] B[0] lpf_capbank cnode={share} cfix={cfix} lsb_share={bank_lsb}
xbn  VSS OUTN B[4] B[3] B[2] B[1] B[0] lpf_capbank cnode={share} cfix={cfix} lsb_share={bank_lsb}
.ends lpf_replica
