* Channel-select filter: two biquads, replica, ladder, comparator, bias and control drivers

* NODE SETTINGS
* Each node's share is its capacitance per side for the cutoff with ideal
* cells, from C0 and the section's Q, and its par is the non-MIM capacitance
* per side at the nominal code, which its fixed part leaves room for. The
* replica's par and chop are its node in the window and its cell side, both
* from the node run at tt. replica_excess is a correction fitted at tt, worth
* -6.45 quarter-LSB steps of trim: the filter's excess cutoff from its cells'
* excess phase (fidelity run), which the replica cannot see. The model bench
* at tt stops when the gm run puts that excess more than a quarter LSB away.
* Benches that build a node or the replica alone take these names and keep no
* numbers of their own.
.param ax_share=2.165p ay_share=7.391p bx_share=5.226p by_share=3.062p nominal_code=14
.param ax_par=0.616p ay_par=0.492p bx_par=0.613p by_par=0.804p
.param replica_c0=4p replica_excess=0.0395 replica_par=0.573p replica_chop=0.167p replica_trim=0

* BANK
* Every node's bank is bank_fixed of its share plus five binary bits of
* bank_lsb of its share. The span covers the slowest and fastest crossings of
* the specified ranges with two codes spare at each end.
.param bank_fixed=0.695 bank_lsb=0.024

.subckt lpf_top VDD VSS INP INN OUTP OUTN VCM IREF CODE[4] CODE[3] CODE[2] CODE[1] CODE[0]
+ RSTI INTEG CHOP STROBE COMP

* BIAS AND REFERENCES
xbias VDD VSS IREF IB[8] IB[7] IB[6] IB[5] IB[4] IB[3] IB[2] IB[1] IB[0] ILP ILN VCM ICMP lpf_bias
xladder VSS ILP ILN VCM VSTEPP VSTEPN VREFP VREFN lpf_ladder

* FILTER
* Section A has the low Q and comes first. Section B's output node carries the
* 0.5 pF per side of the ADC driver, which is part of its 3.062 pF share.
xsecta VDD VSS INP INN MIDP MIDN VCM IB[8] IB[7] IB[6] IB[5] B[4] B[3] B[2] B[1] B[0] lpf_biquad
+ cx={ax_share} cy={ay_share} parx={ax_par} pary={ay_par}
xsectb VDD VSS MIDP MIDN OUTP OUTN VCM IB[4] IB[3] IB[2] IB[1] B[4] B[3] B[2] B[1] B[0] lpf_biquad
+ cx={bx_share} cy={by_share} parx={bx_par} pary={by_par}

* CALIBRATION
xreplica VDD VSS VCM IB[0] VSTEPP VSTEPN RAMPP RAMPN B[4] B[3] B[2] B[1] B[0] RSTI_B INTEG_B CHOP_B lpf_replica
+ c0={replica_c0} excess={replica_excess} par={replica_par} chop={replica_chop} trim={replica_trim}
xcomp VDD VSS RAMPP RAMPN VREFP VREFN STROBE_B COMP_L VCM RSTI_B WINDOW_B ICMP lpf_strongarm

* CONTROL DRIVERS
* Each code bit drives ten bank switches; the window lines drive one switch set.
xdrv4 B[4] CODE[4] VDD VSS sg13g2_buf_4
xdrv3 B[3] CODE[3] VDD VSS sg13g2_buf_4
xdrv2 B[2] CODE[2] VDD VSS sg13g2_buf_4
xdrv1 B[1] CODE[1] VDD VSS sg13g2_buf_4
xdrv0 B[0] CODE[0] VDD VSS sg13g2_buf_4
xdrvr RSTI_B RSTI VDD VSS sg13g2_buf_2
xdrvi INTEG_B INTEG VDD VSS sg13g2_buf_2
xdrvc CHOP_B CHOP VDD VSS sg13g2_buf_2
* The comparator holds its reference from the window's opening until CHOP
* falls, half a period after the close, across the gap in which INTEG is low.
xdrvw WINDOW_B INTEG CHOP VDD VSS sg13g2_or2_2
xdrvs STROBE_B STROBE VDD VSS sg13g2_buf_2
xdrvq COMP COMP_L VDD VSS sg13g2_buf_1
.ends lpf_top
