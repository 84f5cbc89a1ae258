* startup: supply ramp from zero with the controller held in reset
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=1.2
.param tramp=0.2u trst=10u
.param a1=0 a2=0 f1=1meg f2=10meg ton=0
.include cells.inc
.include levels.inc
.include fixture.inc

.options method=gear reltol=1e-4
.save i(vdd) v(vcm) v(outp) v(outn) v(xdut.midp) v(xdut.midn) v(xdut.rampp) v(xdut.rampn)
.tran 0.2n 4u 0 1n

* SETTLING
* Each quantity's last exit from its band around the final value, counted
* from the end of the supply ramp: 1 mV on every common mode and on VCM, 1%
* on the supply current, which carries every bias current.
.control
run
let idd = -i(vdd)
let cm_out = (v(outp) + v(outn)) / 2
let cm_mid = (v(xdut.midp) + v(xdut.midn)) / 2
let cm_ramp = (v(xdut.rampp) + v(xdut.rampn)) / 2
meas tran idd_final avg idd from=3.5u to=4u
meas tran vcm_final avg v(vcm) from=3.5u to=4u
meas tran out_final avg cm_out from=3.5u to=4u
meas tran mid_final avg cm_mid from=3.5u to=4u
meas tran ramp_final avg cm_ramp from=3.5u to=4u

* errors in units of each band, combined by an elementwise maximum
let e_idd = abs(idd - idd_final) / (0.01 * idd_final)
let e_vcm = abs(v(vcm) - vcm_final) / 1m
let e_out = abs(cm_out - out_final) / 1m
let e_mid = abs(cm_mid - mid_final) / 1m
let e_ramp = abs(cm_ramp - ramp_final) / 1m
let e_a = (e_idd + e_vcm + abs(e_idd - e_vcm)) / 2
let e_b = (e_out + e_mid + abs(e_out - e_mid)) / 2
let e_c = (e_a + e_b + abs(e_a - e_b)) / 2
let e_all = (e_c + e_ramp + abs(e_c - e_ramp)) / 2
meas tran t_settled when e_all=1 cross=last
let settle_us = (t_settled - 0.2u) * 1e6
print settle_us
.endc
.end
