* cells: one lpf_gm's capacitance per side at its outputs, at its inputs and as node x's damping cell
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=1.2
.param vcm={0.66*vdd}
.include ../build/cells/lpf_gm.spice

* Each copy is connected as the node run connects a cell: the ports that do
* not sit on the node under test are held at VCM, and a differential AC
* current of 1 A into the node reads C per side = 2 Im(I/V) / w. A 1 kH choke
* across each driven pair holds its differential DC at zero.

vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 {vcm}

* OUTPUTS DRIVEN, INPUTS AT VCM
iio vdd io 10u
xout vdd vss vcm vcm op on vcm io lpf_gm
lo op on 1k
itest_out on op dc 0 ac 1

* INPUTS DRIVEN, OUTPUTS AT VCM
* The gates have no DC path but 1 MOhm to VCM, which adds only a real part to
* their admittance.
iii vdd ii 10u
xin vdd vss ip in vcm vcm vcm ii lpf_gm
li ip in 1k
rip ip vcm 1meg
rin in vcm 1meg
itest_in in ip dc 0 ac 1

* DAMPING CELL: inputs crossed onto its own outputs, as on node x
iid vdd id 10u
xdamp vdd vss dn dp dp dn vcm id lpf_gm
ld dp dn 1k
itest_damp dn dp dc 0 ac 1

.options method=gear reltol=1e-4
.control
set num_threads=1
ac lin 1 10meg 10meg
let w = 2*pi*10e6
let out_ff = 2*imag(1/v(op,on))/w*1e15
let in_ff = 2*imag(1/v(ip,in))/w*1e15
let damping_ff = 2*imag(1/v(dp,dn))/w*1e15
print out_ff in_ff damping_ff
.endc
.end
