* calibration waveform: the replica's held ramp against V_REF at each trial, from reset release to DONE
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=1.2
.param tramp=0.2u trst=0.2u
.param a1=0 a2=0 f1=1meg f2=10meg ton=0
.include ../benches/cells.inc
.include ../benches/levels.inc
.include ../benches/fixture.inc

.options method=gear reltol=1e-4
.save v(vdd) v(rstn) v(xdut.rampp) v(xdut.rampn) v(xdut.vrefp) v(xdut.vrefn) v(strobe) v(comp) v(done)
+ v(code4) v(code3) v(code2) v(code1) v(code0)

* TRIALS AND WAVEFORM
* Each strobe's instant with the ramp and V_REF as it rises, the code and the
* time to DONE. The analysis runs inside the control block, because ngspice in
* batch mode runs a dot-line analysis a second time after the block. The whole
* waveform goes to the run folder, and the datasheet's record keeps a decimated copy.
.control
tran 0.2n 4.0u 0 1n
let ramp = v(xdut.rampp) - v(xdut.rampn)
let vref = v(xdut.vrefp) - v(xdut.vrefn)
let half = vecmax(v(vdd)) / 2
meas tran tstrobe1 when v(strobe)=$&half rise=1
meas tran tstrobe2 when v(strobe)=$&half rise=2
meas tran tstrobe3 when v(strobe)=$&half rise=3
meas tran tstrobe4 when v(strobe)=$&half rise=4
meas tran tstrobe5 when v(strobe)=$&half rise=5
meas tran ramp1 find ramp when v(strobe)=$&half rise=1
meas tran ramp2 find ramp when v(strobe)=$&half rise=2
meas tran ramp3 find ramp when v(strobe)=$&half rise=3
meas tran ramp4 find ramp when v(strobe)=$&half rise=4
meas tran ramp5 find ramp when v(strobe)=$&half rise=5
meas tran vref1 find vref when v(strobe)=$&half rise=1
meas tran vref2 find vref when v(strobe)=$&half rise=2
meas tran vref3 find vref when v(strobe)=$&half rise=3
meas tran vref4 find vref when v(strobe)=$&half rise=4
meas tran vref5 find vref when v(strobe)=$&half rise=5
meas tran trelease when v(rstn)=$&half rise=1
meas tran tdone when v(done)=$&half rise=1
let ramp1_mv = ramp1 * 1e3
let ramp2_mv = ramp2 * 1e3
let ramp3_mv = ramp3 * 1e3
let ramp4_mv = ramp4 * 1e3
let ramp5_mv = ramp5 * 1e3
let vref1_mv = vref1 * 1e3
let vref2_mv = vref2 * 1e3
let vref3_mv = vref3 * 1e3
let vref4_mv = vref4 * 1e3
let vref5_mv = vref5 * 1e3
let settled_us = (tdone - trelease) * 1e6
let last = length(time) - 1
let code = (16 * v(code4)[last] + 8 * v(code3)[last] + 4 * v(code2)[last] + 2 * v(code1)[last] + v(code0)[last]) / vecmax(v(vdd))
print ramp1_mv ramp2_mv ramp3_mv ramp4_mv ramp5_mv vref1_mv vref2_mv vref3_mv vref4_mv vref5_mv settled_us code
set wr_singlescale
set wr_vecnames
wrdata cal_wave.txt ramp vref v(strobe) v(comp) v(code4) v(code3) v(code2) v(code1) v(code0) v(done)
.endc
.end
