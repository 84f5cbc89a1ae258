* comparator: trip point of the held replica input against the ladder's V_REF
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=1.2
.param tclk=50n tstrobe={6*tclk} t0=1u nstrobe=50
.param vlo=0.140 vhi=0.160
.include ../build/cells/lpf_bias.spice
.include ../build/cells/lpf_ladder.spice
.include ../build/cells/lpf_strongarm.spice

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
iref vdd iref 10u
rref vdd iref 1meg

* BIAS AND LADDER
xbias vdd 0 iref ib8 ib7 ib6 ib5 ib4 ib3 ib2 ib1 ib0 ilp iln vcm lpf_bias
xladder 0 ilp iln vcm vstepp vstepn vrefp vrefn lpf_ladder

* transconductor bias inputs
.subckt gmbias ib vss
xm ib ib vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1
.ends
xg8 ib8 0 gmbias
xg7 ib7 0 gmbias
xg6 ib6 0 gmbias
xg5 ib5 0 gmbias
xg4 ib4 0 gmbias
xg3 ib3 0 gmbias
xg2 ib2 0 gmbias
xg1 ib1 0 gmbias
xg0 ib0 0 gmbias

* REPLICA INPUT
* Each side is a 4 pF MIM node fed through 100 kOhm, so it holds its charge
* through a strobe as the bank does. The differential ramps from vlo to vhi
* over nstrobe strobes and the trip point is read from the nodes themselves.
vramp ramp 0 pwl(0 {vlo} {t0} {vlo} {t0+nstrobe*tstrobe} {vhi})
bsp srcp 0 v={0.66*vdd}+v(ramp)/2
bsn srcn 0 v={0.66*vdd}-v(ramp)/2
rsp srcp inp 100k
rsn srcn inn 100k
xcp inp 0 cap_cmim w=51.59u l=51.59u m=1
xcn inn 0 cap_cmim w=51.59u l=51.59u m=1

* STROBE AND COMPARATOR
* High for half a 20 MHz period once every six periods, as in one
* calibration trial, so the reference taps recover between strobes.
vstrobe strobe 0 pulse(0 {vdd} {t0} 100p 100p {tclk/2-100p} {tstrobe})
xdrv clk strobe vdd 0 sg13g2_buf_2
xcomp vdd 0 inp inn vrefp vrefn clk q lpf_strongarm
xload qload q vdd 0 sg13g2_buf_1

.options method=gear reltol=1e-4
.save v(inp) v(inn) v(vrefp) v(vrefn) v(clk) v(q)

.control
tran 1n 16.2u
let vin = v(inp) - v(inn)
let vref = v(vrefp) - v(vrefn)
let half = 0.6

* first strobe that sets Q, and the one before it
meas tran t_q when v(q)=$&half rise=1 from=1.001u
let k = floor((t_q - 1u) / 300n)
let t_hi = 1u + k * 300n - 1n
let t_lo = t_hi - 300n
meas tran vin_hi find vin at=$&t_hi
meas tran vin_lo find vin at=$&t_lo
meas tran vref_hi find vref at=$&t_hi
let edge = k + 1
meas tran t_clk when v(clk)=$&half rise=$&edge

let vtrip_mv = 500 * (vin_hi + vin_lo)
let vref_mv = 1000 * vref_hi
let trip_err_pct = 100 * (vtrip_mv / vref_mv - 1)
let step_mv = 1000 * (vin_hi - vin_lo)
let delay_ns = 1e9 * (t_q - t_clk)
print vtrip_mv vref_mv trip_err_pct step_mv delay_ns
.endc
.end
