* function: whole filter from power-up, calibrated from reset, then a 1 MHz and a 10 MHz tone
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=1.2
.param tramp=0.2u trst=0.2u
.param a1=0.1 a2=0.1 f1=1meg f2=10meg ton=4u
.param tstart=5u tstop=6u
.include cells.inc
.include levels.inc
.include fixture.inc

* TONE CORRELATORS
* One period of f1 holds ten of f2, so each product integrates to the tone's
* own quadrature part alone.
bo1s o1s 0 v=v(outp,outn)*sin(2*pi*f1*(time-ton))
bo1c o1c 0 v=v(outp,outn)*cos(2*pi*f1*(time-ton))
bi1s i1s 0 v=v(inp,inn)*sin(2*pi*f1*(time-ton))
bi1c i1c 0 v=v(inp,inn)*cos(2*pi*f1*(time-ton))
bo2s o2s 0 v=v(outp,outn)*sin(2*pi*f2*(time-ton))
bo2c o2c 0 v=v(outp,outn)*cos(2*pi*f2*(time-ton))
bi2s i2s 0 v=v(inp,inn)*sin(2*pi*f2*(time-ton))
bi2c i2c 0 v=v(inp,inn)*cos(2*pi*f2*(time-ton))

.options method=gear reltol=1e-4
.save v(done) v(o1s) v(o1c) v(i1s) v(i1c) v(o2s) v(o2c) v(i2s) v(i2c)
.tran 0.2n 6u 0 1n

.meas tran tdone when v(done)={vdd/2} rise=1
.meas tran done_before_tones param='tdone<ton'
.meas tran o1s integ v(o1s) from=tstart to=tstop
.meas tran o1c integ v(o1c) from=tstart to=tstop
.meas tran i1s integ v(i1s) from=tstart to=tstop
.meas tran i1c integ v(i1c) from=tstart to=tstop
.meas tran o2s integ v(o2s) from=tstart to=tstop
.meas tran o2c integ v(o2c) from=tstart to=tstop
.meas tran i2s integ v(i2s) from=tstart to=tstop
.meas tran i2c integ v(i2c) from=tstart to=tstop
.meas tran g1_db param='10*log10((o1s^2+o1c^2)/(i1s^2+i1c^2))'
.meas tran g10_db param='10*log10((o2s^2+o2c^2)/(i2s^2+i2c^2))-g1_db'
.end
