* lpf_top's settings for the logic bench's reader: out of order, one on a
* continuation line, a comment after one, and a subcircuit that sets its own
* replica_trim and bank_lsb, which must not be read
.param by_share=4p ax_share=1p ay_share=2p bx_share=3p nominal_code=14
.param replica_c0=4p replica_excess=0 replica_par=0.5p ; non-MIM part
+ replica_chop=0.2p replica_trim=-2
.param bank_fixed=0.7 bank_lsb=0.025

.subckt lpf_replica VDD VSS OUTP OUTN
+ c0=4p par=0.15p trim=0
.param replica_trim=5 bank_lsb=0.03
.ends lpf_replica

xreplica VDD VSS RAMPP RAMPN lpf_replica
+ c0={replica_c0} par={replica_par} trim={replica_trim}
