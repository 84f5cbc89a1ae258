* The SPICE levels above the leaves
.include ../spice/lpf_biquad.spice
.include ../spice/lpf_replica.spice
.include ../spice/lpf_top.spice
