* thd: calibration from reset, then a 1 MHz tone of 200 mVpp differential for three periods
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=1.2
.param tramp=0.2u trst=0.2u
.param a1=0.2 a2=0 f1=1meg f2=10meg ton=4u
.param tstart=6u tstop=7u
.include cells.inc
.include levels.inc
.include fixture.inc

* HARMONIC CORRELATORS
* The last of the three periods is taken, after the filter has settled.
bh1s h1s 0 v=v(outp,outn)*sin(2*pi*f1*(time-ton))
bh1c h1c 0 v=v(outp,outn)*cos(2*pi*f1*(time-ton))
bh2s h2s 0 v=v(outp,outn)*sin(4*pi*f1*(time-ton))
bh2c h2c 0 v=v(outp,outn)*cos(4*pi*f1*(time-ton))
bh3s h3s 0 v=v(outp,outn)*sin(6*pi*f1*(time-ton))
bh3c h3c 0 v=v(outp,outn)*cos(6*pi*f1*(time-ton))
bh4s h4s 0 v=v(outp,outn)*sin(8*pi*f1*(time-ton))
bh4c h4c 0 v=v(outp,outn)*cos(8*pi*f1*(time-ton))
bh5s h5s 0 v=v(outp,outn)*sin(10*pi*f1*(time-ton))
bh5c h5c 0 v=v(outp,outn)*cos(10*pi*f1*(time-ton))
bi1s i1s 0 v=v(inp,inn)*sin(2*pi*f1*(time-ton))
bi1c i1c 0 v=v(inp,inn)*cos(2*pi*f1*(time-ton))

.options method=gear reltol=1e-4
.save v(done) v(i1s) v(i1c) v(h1s) v(h1c) v(h2s) v(h2c) v(h3s) v(h3c) v(h4s) v(h4c) v(h5s) v(h5c)
.tran 0.2n 7u 0 1n

.meas tran tdone when v(done)={vdd/2} rise=1
.meas tran h1s integ v(h1s) from=tstart to=tstop
.meas tran h1c integ v(h1c) from=tstart to=tstop
.meas tran h2s integ v(h2s) from=tstart to=tstop
.meas tran h2c integ v(h2c) from=tstart to=tstop
.meas tran h3s integ v(h3s) from=tstart to=tstop
.meas tran h3c integ v(h3c) from=tstart to=tstop
.meas tran h4s integ v(h4s) from=tstart to=tstop
.meas tran h4c integ v(h4c) from=tstart to=tstop
.meas tran h5s integ v(h5s) from=tstart to=tstop
.meas tran h5c integ v(h5c) from=tstart to=tstop
.meas tran i1s integ v(i1s) from=tstart to=tstop
.meas tran i1c integ v(i1c) from=tstart to=tstop
.meas tran vin_mvpp param='4*sqrt(i1s^2+i1c^2)/(tstop-tstart)*1e3'
.meas tran hd2_dbc param='10*log10((h2s^2+h2c^2)/(h1s^2+h1c^2))'
.meas tran hd3_dbc param='10*log10((h3s^2+h3c^2)/(h1s^2+h1c^2))'
.meas tran thd_dbc param='10*log10((h2s^2+h2c^2+h3s^2+h3c^2+h4s^2+h4c^2+h5s^2+h5c^2)/(h1s^2+h1c^2))'
.end
