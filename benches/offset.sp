* offset: differential output offset of the filter at DC, one mismatch sample a run
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ_mismatch
.param vdd=1.2
* The offset does not depend on the code at DC; the nominal one is held.
.param code=14
.include cells.inc
.include levels.inc
.include held.inc

.options method=gear reltol=1e-4
.control
op
let vos_mv = (v(outp) - v(outn)) * 1e3
print vos_mv
.endc
.end
