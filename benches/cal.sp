* cal: power-up, reset release at the end of the supply ramp, calibration, 1.5 us of hold
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=1.2
.param tramp=0.2u trst=0.2u
.param a1=0 a2=0 f1=1meg f2=10meg ton=0
.include cells.inc
.include levels.inc
.include fixture.inc

.options method=gear reltol=1e-4
* The step is left to the error control up to 10 ns, as in the held-code
* benches' calibration. A hand run at tt with 1 ns gave the same code, DONE
* time, power and output at every strobe (within 0.01 mV) and took 29% longer.
.save v(done) v(code4) v(code3) v(code2) v(code1) v(code0) i(vdd) v(strobe) v(outp) v(outn)
.tran 0.2n 5.6u 0 10n

* SETTLING
* Time from reset release to DONE, with the code then read off the held lines
.meas tran tdone when v(done)={vdd/2} rise=1
.meas tran settled_us param='(tdone-trst)*1e6'
.meas tran code4 find v(code4) at=5.5u
.meas tran code3 find v(code3) at=5.5u
.meas tran code2 find v(code2) at=5.5u
.meas tran code1 find v(code1) at=5.5u
.meas tran code0 find v(code0) at=5.5u
.meas tran code param='(16*code4+8*code3+4*code2+2*code1+code0)/vdd'

* OUTPUT AT EACH STROBE
* The filter's banks take every trial code, and each bit that turns on pulls
* its lower plate to VSS. The output's differential and its common mode
* against its value after DONE are taken as each trial's strobe rises.
.meas tran outp_done find v(outp) at=5.5u
.meas tran outn_done find v(outn) at=5.5u
.meas tran outp1 find v(outp) when v(strobe)={vdd/2} rise=1
.meas tran outn1 find v(outn) when v(strobe)={vdd/2} rise=1
.meas tran out_diff1_mv param='(outp1-outn1)*1e3'
.meas tran out_cm1_mv param='((outp1+outn1)-(outp_done+outn_done))/2*1e3'
.meas tran outp2 find v(outp) when v(strobe)={vdd/2} rise=2
.meas tran outn2 find v(outn) when v(strobe)={vdd/2} rise=2
.meas tran out_diff2_mv param='(outp2-outn2)*1e3'
.meas tran out_cm2_mv param='((outp2+outn2)-(outp_done+outn_done))/2*1e3'
.meas tran outp3 find v(outp) when v(strobe)={vdd/2} rise=3
.meas tran outn3 find v(outn) when v(strobe)={vdd/2} rise=3
.meas tran out_diff3_mv param='(outp3-outn3)*1e3'
.meas tran out_cm3_mv param='((outp3+outn3)-(outp_done+outn_done))/2*1e3'
.meas tran outp4 find v(outp) when v(strobe)={vdd/2} rise=4
.meas tran outn4 find v(outn) when v(strobe)={vdd/2} rise=4
.meas tran out_diff4_mv param='(outp4-outn4)*1e3'
.meas tran out_cm4_mv param='((outp4+outn4)-(outp_done+outn_done))/2*1e3'
.meas tran outp5 find v(outp) when v(strobe)={vdd/2} rise=5
.meas tran outn5 find v(outn) when v(strobe)={vdd/2} rise=5
.meas tran out_diff5_mv param='(outp5-outn5)*1e3'
.meas tran out_cm5_mv param='((outp5+outn5)-(outp_done+outn_done))/2*1e3'

* POWER AFTER CALIBRATION
.meas tran idd avg i(vdd) from=4.1u to=5.6u
.meas tran power_mw param='-idd*vdd*1e3'
.end
