lpf_capbank capacitance at TOP, codes 0, 14 and 31
.include ../build/cells/lpf_capbank.spice
.include ../benches/levels.inc
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ

* A bank of the replica's C0 with the fixed part of every node's bank
.param vdd=1.2 cnode={replica_c0} cfix={bank_fixed*cnode} freq=1e6 iac=1u
.param omega={6.283185307*freq}
.options method=gear reltol=1e-4

VSUP HI 0 {vdd}
VCM CM 0 {0.66*vdd}

* BANKS AT CODES 0, 14, 31
XCODE0 0 TOP0 0 0 0 0 0 lpf_capbank cnode={cnode} cfix={cfix} lsb_share={bank_lsb}
XCODE14 0 TOP14 0 HI HI HI 0 lpf_capbank cnode={cnode} cfix={cfix} lsb_share={bank_lsb}
XCODE31 0 TOP31 HI HI HI HI HI lpf_capbank cnode={cnode} cfix={cfix} lsb_share={bank_lsb}

* AC DRIVE
* The 1 GOhm bias path sets the DC level of TOP and is 1e-4 of the admittance at 1 MHz.
I0 0 TOP0 dc 0 ac {iac}
I14 0 TOP14 dc 0 ac {iac}
I31 0 TOP31 dc 0 ac {iac}
RB0 TOP0 CM 1g
RB14 TOP14 CM 1g
RB31 TOP31 CM 1g

.save v(TOP0) v(TOP14) v(TOP31)
.ac lin 3 {0.9*freq} {1.1*freq}

.meas ac v0 find vm(TOP0) at={freq}
.meas ac v14 find vm(TOP14) at={freq}
.meas ac v31 find vm(TOP31) at={freq}
.meas ac c0_pf param='iac/(omega*v0)*1e12'
.meas ac c14_pf param='iac/(omega*v14)*1e12'
.meas ac c31_pf param='iac/(omega*v31)*1e12'
.meas ac cnode_pf param='cnode*1e12'
.meas ac c0_want_pf param='cfix*1e12'
.meas ac c14_want_pf param='(cfix+14*bank_lsb*cnode)*1e12'
.meas ac c31_want_pf param='(cfix+31*bank_lsb*cnode)*1e12'

.end
