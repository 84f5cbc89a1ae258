* recalibration: cutoff at a held code, run at other temperatures than the one it was found at
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=1.2
* The code that the ac bench's calibration finds at tt
.param code=14
.include ../benches/cells.inc
.include ../benches/levels.inc
.include ../benches/held.inc

.options method=gear reltol=1e-4
.control
ac dec 100 1k 100meg
let gain_db = db(v(outp) - v(outn))
meas ac dc_gain_db find gain_db at=1k
let target = dc_gain_db - 3
meas ac fc when gain_db=$&target fall=1
let fc_mhz = fc / 1e6
let fc_err_pct = (fc / 10e6 - 1) * 100
print fc_mhz fc_err_pct
.endc
.end
