* model blocks: lpf_gm in the filter's own bias, and the ladder's steps

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vss vss 0 0
vbench vbench 0 {vdd}
iref vbench iref 10u
rref vbench iref 1meg

* BIAS, LADDER AND THE COMPARATOR'S BIAS LOAD
xbias vdd vss iref ib8 ib7 ib6 ib5 ib4 ib3 ib2 ib1 ib0 ilp iln vcm icmp lpf_bias
xladder vss ilp iln vcm vstepp vstepn vrefp vrefn lpf_ladder
xcmp vdd vss vcm vcm vrefp vrefn vss q vcm vdd vss icmp lpf_strongarm

* SHORT-CIRCUIT CELL
* Outputs held at VCM, so the ammeters read the differential output current.
vdif dif 0 0 ac 1
ep inp vcm dif 0 0.5
en inn vcm dif 0 -0.5
vop op vcm 0
von on vcm 0
xsc vdd vss inp inn op on vcm ib8 lpf_gm

* OPEN-LOOP CELL
* Outputs on 2 pF per side, common mode set by the cell's own CMFB
vdol dol 0 0 ac 1
eop inpo vcm dol 0 0.5
eon inno vcm dol 0 -0.5
xol vdd vss inpo inno oop oon vcm ib7 lpf_gm
cop oop 0 2p
con oon 0 2p

* THE OTHER BIAS LINES, EACH INTO A CELL AT REST
xg6 vdd vss vcm vcm vcm vcm vcm ib6 lpf_gm
xg5 vdd vss vcm vcm vcm vcm vcm ib5 lpf_gm
xg4 vdd vss vcm vcm vcm vcm vcm ib4 lpf_gm
xg3 vdd vss vcm vcm vcm vcm vcm ib3 lpf_gm
xg2 vdd vss vcm vcm vcm vcm vcm ib2 lpf_gm
xg1 vdd vss vcm vcm vcm vcm vcm ib1 lpf_gm
xg0 vdd vss vcm vcm vcm vcm vcm ib0 lpf_gm

.control
set num_threads=1
op
let v_step = v(vstepp) - v(vstepn)
let v_ref = v(vrefp) - v(vrefn)
print v_step v_ref

* Gm at 100 kHz, its phase at 10 MHz as a delay, A0 at 10 Hz
ac lin 1 100k 100k
let gm = mag((i(vop) - i(von)) / 2)
print gm
ac lin 1 10meg 10meg
let y = (i(vop) - i(von)) / 2
let excess_delay = -cph(y) / (2 * pi * 10meg)
let gm_imag = imag(y)
print excess_delay gm_imag
ac lin 1 10 10
let a0 = mag(v(oop) - v(oon))
print a0
.endc
.end
