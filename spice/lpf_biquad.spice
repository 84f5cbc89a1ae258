* Tow-Thomas gm-C biquad: input, feedback, damping and forward cells
* w0 = 2 Gm / sqrt(Cx Cy) and Q = sqrt(Cx / Cy), with Cx and Cy per side

.subckt lpf_biquad VDD VSS INP INN OUTP OUTN VCM IB[3] IB[2] IB[1] IB[0] B[4] B[3] B[2] B[1] B[0]
+ cx=2.165p cy=7.391p parx=0.12p pary=0.06p

* CELLS
* input: +Gm Vin into x
xin   VDD VSS INP INN XP XN VCM IB[3] lpf_gm
* feedback: -Gm Vy into x, inputs crossed
xfb   VDD VSS OUTN OUTP XP XN VCM IB[2] lpf_gm
* damping: -Gm Vx into x, inputs crossed
xdamp VDD VSS XN XP XP XN VCM IB[1] lpf_gm
* forward: +Gm Vx into y
xfwd  VDD VSS XP XN OUTP OUTN VCM IB[0] lpf_gm

* BANKS
* The fixed part is bank_fixed of the node's share less what the cells and wiring
* already put there, so the code sets the same fraction on every node. The bank
* takes back its own off-state residue.
xbxp VSS XP   B[4] B[3] B[2] B[1] B[0] lpf_capbank cnode={cx} cfix={bank_fixed*cx-parx} lsb_share={bank_lsb}
xbxn VSS XN   B[4] B[3] B[2] B[1] B[0] lpf_capbank cnode={cx} cfix={bank_fixed*cx-parx} lsb_share={bank_lsb}
xbyp VSS OUTP B[4] B[3] B[2] B[1] B[0] lpf_capbank cnode={cy} cfix={bank_fixed*cy-pary} lsb_share={bank_lsb}
xbyn VSS OUTN B[4] B[3] B[2] B[1] B[0] lpf_capbank cnode={cy} cfix={bank_fixed*cy-pary} lsb_share={bank_lsb}
.ends lpf_biquad
