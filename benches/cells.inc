* Leaf netlists for running a bench by hand; signoff supplies its own copies
.include ../build/cells/lpf_gm.spice
.include ../build/cells/lpf_capbank.spice
.include ../build/cells/lpf_bias.spice
.include ../build/cells/lpf_ladder.spice
.include ../build/cells/lpf_intsw.spice
.include ../build/cells/lpf_strongarm.spice
