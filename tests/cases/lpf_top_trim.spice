* two biquads and a replica whose trim is on its continuation line
xsecta VDD VSS INP INN MIDP MIDN VCM IB[8] IB[7] IB[6] IB[5] B[4] B[3] B[2] B[1] B[0] lpf_biquad
+ cx=2.165p cy=7.391p parx=0.616p pary=0.492p
xreplica VDD VSS VCM IB[0] VSTEPP VSTEPN RAMPP RAMPN B[4] B[3] B[2] B[1] B[0] RSTI_B INTEG_B CHOP_B lpf_replica
+ c0=4p par=0.156p trim=-7
