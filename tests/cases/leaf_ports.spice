* leaf cells of lpf_top as ports only, one on a continuation line with parameters
.subckt lpf_gm VDD VSS INP INN OUTP OUTN VCM IB
.ends lpf_gm
.subckt lpf_capbank VSS TOP B[4] B[3] B[2] B[1] B[0]
+ cnode=4p cfix=2.8p lsb_share=0.024
.ends lpf_capbank
.subckt lpf_bias VDD VSS IREF IB[8] IB[7] IB[6] IB[5] IB[4] IB[3] IB[2] IB[1] IB[0] ILP ILN VCM ICMP
.ends lpf_bias
.subckt lpf_ladder VSS ILP ILN VCM VSTEPP VSTEPN VREFP VREFN
.ends lpf_ladder
.subckt lpf_intsw VDD VSS VCM VSTEPP VSTEPN GIP GIN GOP GON OUTP OUTN RSTI INTEG CHOP
.ends lpf_intsw
.subckt lpf_strongarm VDD VSS INP INN REFP REFN CLK Q VCM RSTI INTEG ICMP
.ends lpf_strongarm
.subckt sg13g2_buf_4 X A VDD VSS
.ends sg13g2_buf_4
.subckt sg13g2_buf_2 X A VDD VSS
.ends sg13g2_buf_2
.subckt sg13g2_buf_1 X A VDD VSS
.ends sg13g2_buf_1
.subckt sg13g2_or2_2 X A B VDD VSS
.ends sg13g2_or2_2
