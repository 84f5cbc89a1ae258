* replica settings by name, out of order, one on a continuation line, and a
* local trim inside a subcircuit that must not be read
.param ax_par=0.616p ay_par=0.492p
.param replica_trim=-7 replica_par=0.2p ; comment
+ replica_c0=3.5p replica_chop=0.3p replica_excess=0.04

.subckt lpf_replica VDD VSS OUTP OUTN
+ c0=4p par=0.15p trim=0
.param replica_trim=5
.ends lpf_replica

xreplica VDD VSS RAMPP RAMPN lpf_replica
+ c0={replica_c0} par={replica_par} trim={replica_trim}
