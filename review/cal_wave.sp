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
.save v(vdd) v(rstn) v(xdut.rampp) v(xdut.rampn) v(xdut.vrefp) v(xdut.vrefn) v(rsti) v(strobe) v(comp) v(done)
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

* DECISIONS
* The comparator stores V_REF as its gates are released on the falling RSTI
* edge that opens the window, and compares the held ramp with that value. The
* replica's input switches then pull V_REF down by up to 2 mV at the window's
* edges and the chop, and it is still about 0.4 mV low at the strobe, which by
* design does not reach the decision. Each overdrive is therefore the held ramp
* at the strobe less V_REF at the opening edge, and each decision is COMP as the
* controller reads it, 75 ns after the strobe. These figures come after the
* code and settling time, because signoff's console line keeps only the first
* 30 figures and the datasheet's record reads those two from it.
meas tran vstored1 find vref when v(rsti)=$&half fall=1 td=$&trelease
meas tran vstored2 find vref when v(rsti)=$&half fall=2 td=$&trelease
meas tran vstored3 find vref when v(rsti)=$&half fall=3 td=$&trelease
meas tran vstored4 find vref when v(rsti)=$&half fall=4 td=$&trelease
meas tran vstored5 find vref when v(rsti)=$&half fall=5 td=$&trelease
let tread1 = tstrobe1 + 70n
let tread2 = tstrobe2 + 70n
let tread3 = tstrobe3 + 70n
let tread4 = tstrobe4 + 70n
let tread5 = tstrobe5 + 70n
meas tran comp1 find v(comp) at=$&tread1
meas tran comp2 find v(comp) at=$&tread2
meas tran comp3 find v(comp) at=$&tread3
meas tran comp4 find v(comp) at=$&tread4
meas tran comp5 find v(comp) at=$&tread5
let overdrive1_mv = (ramp1 - vstored1) * 1e3
let overdrive2_mv = (ramp2 - vstored2) * 1e3
let overdrive3_mv = (ramp3 - vstored3) * 1e3
let overdrive4_mv = (ramp4 - vstored4) * 1e3
let overdrive5_mv = (ramp5 - vstored5) * 1e3
let decision1 = comp1 gt half
let decision2 = comp2 gt half
let decision3 = comp3 gt half
let decision4 = comp4 gt half
let decision5 = comp5 gt half

* a trial is wrong when COMP disagrees with an overdrive of 0.1 mV or more
let wrong_trials = (abs(overdrive1_mv) ge 0.1) * (decision1 ne (overdrive1_mv gt 0))
let wrong_trials = wrong_trials + (abs(overdrive2_mv) ge 0.1) * (decision2 ne (overdrive2_mv gt 0))
let wrong_trials = wrong_trials + (abs(overdrive3_mv) ge 0.1) * (decision3 ne (overdrive3_mv gt 0))
let wrong_trials = wrong_trials + (abs(overdrive4_mv) ge 0.1) * (decision4 ne (overdrive4_mv gt 0))
let wrong_trials = wrong_trials + (abs(overdrive5_mv) ge 0.1) * (decision5 ne (overdrive5_mv gt 0))
print overdrive1_mv overdrive2_mv overdrive3_mv overdrive4_mv overdrive5_mv
print decision1 decision2 decision3 decision4 decision5 wrong_trials
set wr_singlescale
set wr_vecnames
wrdata cal_wave.txt ramp vref v(strobe) v(comp) v(code4) v(code3) v(code2) v(code1) v(code0) v(done)
.endc
.end
