* comparator: trip point of the held replica input against the ladder's V_REF
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=1.2
.param tclk=50n ttrial={6*tclk} t0=0.5u ntrial=14
.param span=32m dcm=0  ; search range, test common mode above VCM
.include ../build/cells/lpf_bias.spice
.include ../build/cells/lpf_ladder.spice
.include ../build/cells/lpf_strongarm.spice

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
iref vdd iref 10u
rref vdd iref 1meg

* BIAS AND LADDER
xbias vdd 0 iref ib8 ib7 ib6 ib5 ib4 ib3 ib2 ib1 ib0 ilp iln vcm icmp lpf_bias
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

* CONTROL LINES
* One calibration trial every six periods: three of reset, the window, the
* hold with the strobe rising in its middle, and a last period of reset in
* which the strobe falls. Edges of 100 ps, through the kit's buffers as in
* lpf_top.
vrsti rsti 0 pulse({vdd} 0 {t0+3*tclk} 100p 100p {2*tclk-100p} {ttrial})
vinteg integ 0 pulse(0 {vdd} {t0+3*tclk} 100p 100p {tclk-100p} {ttrial})
vstrobe strobe 0 pulse(0 {vdd} {t0+4.5*tclk} 100p 100p {tclk-100p} {ttrial})
xdrvr rsti_b rsti vdd 0 sg13g2_buf_2
xdrvi integ_b integ vdd 0 sg13g2_buf_2
xdrvs clk strobe vdd 0 sg13g2_buf_2

* REPLICA SIDE
* Each side is a 4 pF MIM node, held at VCM while RSTI is high, driven to
* the test value during the window and left floating in the hold, as the
* replica's bank is.
.model swbench sw vt={vdd/2} vh=0.1 ron=500 roff=1e12
xcp inp 0 cap_cmim w=51.59u l=51.59u m=1
iacp 0 inp dc 0 ac 1n
xcn inn 0 cap_cmim w=51.59u l=51.59u m=1
srp inp vcm rsti 0 swbench
srn inn vcm rsti 0 swbench
sdp inp drvp integ 0 swbench
sdn inn drvn integ 0 swbench

* SEARCH
* A binary search of ntrial strobes around the ladder's own V_REF: after each
* trial the test value moves by half the previous step, up if Q stayed low,
* so 14 trials over 32 mV end within 2 uV. The step is taken as a 10 ns
* current pulse into a 1 F node while the SR latch holds Q.
vwin win 0 pulse(0 1 {t0+5.6*tclk} 1n 1n 9n {ttrial})
bstep step 0 v={span}*pow(2, -(floor((time-{t0})/{ttrial})+1))
bacc 0 acc i=v(win)*v(step)/10n*(v(q) > {vdd/2} ? -1 : 1)
cacc acc 0 1
racc acc 0 1e12
bdrvp drvp 0 v=v(vcm)+{dcm}+(v(vrefp)-v(vrefn)+v(acc))/2
bdrvn drvn 0 v=v(vcm)+{dcm}-(v(vrefp)-v(vrefn)+v(acc))/2

* COMPARATOR
* Its supply and bias current and its inputs pass through ammeters.
vddc vdd vddc 0
vicmp icmp icmpc 0
vinp inp inpc 0
vinn inn innc 0
xcomp vddc 0 inpc innc vrefp vrefn clk q vcm rsti_b integ_b icmpc lpf_strongarm
xload qload q vdd 0 sg13g2_buf_1

.options method=gear reltol=1e-4
.csparam vdd={vdd} t0={t0} ttrial={ttrial} tclk={tclk} ntrial={ntrial} tstop={t0+ntrial*ttrial}
.save v(inp) v(inn) v(inpc) v(vrefp) v(vrefn) v(clk) v(q) v(acc) v(xcomp.set) v(xcomp.clr) i(vddc) i(vicmp) i(vinp)

.control
set num_threads=1
tran 1n $&tstop

let half = 0.6
let vin = v(inp) - v(inn)
let vref = v(vrefp) - v(vrefn)
let decided = v(xcomp.set) + v(xcomp.clr)

* last trial, just before its window closes
let t_last = t0 + (ntrial - 1) * ttrial + 4 * tclk - 1n
meas tran vin_last find vin at=$&t_last
meas tran vref_last find vref at=$&t_last
let vtrip_mv = 1000 * vin_last
let vref_mv = 1000 * vref_last
let vos_mv = vtrip_mv - vref_mv
let trip_err_pct = 100 * vos_mv / vref_mv

* decision delay of the last trial, the one with the least overdrive
let t_from = t_last + 20n
meas tran t_clk when v(clk)=$&half rise=1 from=$&t_from
meas tran t_dec when decided=$&half rise=1 from=$&t_from
let delay_ns = 1e9 * (t_dec - t_clk)

* Q as decided in the strobe and as the controller reads it
let t_decided = t_last + 0.5 * tclk + 20n
let t_read = t_last + 2 * tclk
meas tran q_decided find v(q) at=$&t_decided
meas tran q_read find v(q) at=$&t_read
let q_lost = abs(q_read - q_decided) gt half

* static current in the last reset, with the bias copy
let t_idle = t_last - tclk
let t_idle_from = t_idle - 2 * tclk
meas tran idd avg i(vddc) from=$&t_idle_from to=$&t_idle
meas tran icmp avg i(vicmp) from=$&t_idle_from to=$&t_idle
let idd_ua = 1e6 * (idd + icmp)

print vtrip_mv vref_mv vos_mv trip_err_pct delay_ns q_lost idd_ua

* INPUT CAPACITANCE
* Small-signal capacitance into INP with the control lines held in the hold
* and then in the window, from an AC current into the 4 pF node. A 1 GOhm shunt
* on every node gives the floating plates and gates a DC path, or the operating
* point falls back to a transient one.
option rshunt=1e9
alter @vrsti[pulse] = [ 0 0 1 1n 1n 1 2 ]
alter @vstrobe[pulse] = [ 0 0 1 1n 1n 1 2 ]
ac lin 1 1meg 1meg
let cin_hold_ff = 1e15 * imag(i(vinp) / v(inpc)) / (2 * pi * 1meg)
print cin_hold_ff
alter @vinteg[pulse] = [ $&vdd $&vdd 1 1n 1n 1 2 ]
ac lin 1 1meg 1meg
let cin_window_ff = 1e15 * imag(i(vinp) / v(inpc)) / (2 * pi * 1meg)
print cin_window_ff
.endc
.end
