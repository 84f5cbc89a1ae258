* comparator: the reference it stores against V_REF on the taps, in one calibration trial of lpf_top
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=1.2
.param code=16
.param vcmin={0.66*vdd}
.param topen=0.3u tclk=50n
.param dwin=0 chopfall=2.5 integdelay=0  ; window trim, CHOP's falling edge in periods, INTEG's lag
.include ../benches/cells.inc
.include ../benches/levels.inc

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vss vss 0 0
vbench vbench 0 {vdd}
iref vbench iref 10u
rref vbench iref 1meg

* FILTER INPUTS AT THE COMMON MODE
vin in_s 0 {vcmin}
rsp in_s inp 500
rsn in_s inn 500

* ONE TRIAL
* The controller's edges, 100 ps each: the window opens as RSTI falls, INTEG
* falls and CHOP rises half a period later, INTEG rises again a period after
* that and falls half a period later as the window closes. CHOP falls half a
* period after the close, the strobe rises half a period after that, and RSTI
* rises a period after the strobe. dwin moves the ramp by about 3 uV per ps
* without moving any other edge. With integdelay above zero the bank is off
* the cell from the opening edge until INTEG rises.
vc4 code4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vc3 code3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vc2 code2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vc1 code1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc0 code0 0 {vdd*(code-2*floor(code/2))}
vrsti rsti 0 pwl(0 {vdd} {topen} {vdd} {topen+100p} 0 {topen+4*tclk} 0 {topen+4*tclk+100p} {vdd})
vinteg integ 0 pwl(0 0 {topen+integdelay} 0 {topen+integdelay+100p} {vdd} {topen+tclk/2} {vdd} {topen+tclk/2+100p} 0
+ {topen+3*tclk/2} 0 {topen+3*tclk/2+100p} {vdd} {topen+2*tclk+dwin} {vdd} {topen+2*tclk+dwin+100p} 0)
vchop chop 0 pwl(0 0 {topen+tclk/2} 0 {topen+tclk/2+100p} {vdd} {topen+chopfall*tclk} {vdd} {topen+chopfall*tclk+100p} 0)
vstrobe strobe 0 pwl(0 0 {topen+3*tclk} 0 {topen+3*tclk+100p} {vdd} {topen+7*tclk/2} {vdd} {topen+7*tclk/2+100p} 0)

xdut vdd vss inp inn outp outn vcm iref code4 code3 code2 code1 code0 rsti integ chop strobe comp lpf_top
cloadp outp 0 0.5p
cloadn outn 0 0.5p

.options method=gear reltol=1e-4
.csparam topen={topen} tclk={tclk}
.save v(xdut.rampp) v(xdut.rampn) v(xdut.vrefp) v(xdut.vrefn) v(comp)
+ v(xdut.xcomp.gatep) v(xdut.xcomp.gaten) v(xdut.xcomp.platep) v(xdut.xcomp.platen)

.control
set num_threads=1
let tstop = topen + 4.5 * tclk
tran 0.05n $&tstop 0 0.2n

let ramp = v(xdut.rampp) - v(xdut.rampn)
let vref = v(xdut.vrefp) - v(xdut.vrefn)
let gate = v(xdut.xcomp.gatep) - v(xdut.xcomp.gaten)
let plate = v(xdut.xcomp.platep) - v(xdut.xcomp.platen)

* V_REF AND THE HELD RAMP
let t_before = topen - 1n
let t_strobe = topen + 3 * tclk + 50p
let t_window = topen + 2 * tclk - 2n
let t_hold = t_strobe - 1n
let t_decide = t_strobe + 0.3n
let t_read = t_strobe + 70n
meas tran vref_before find vref at=$&t_before
meas tran vref_strobe find vref at=$&t_strobe
meas tran vref_min min vref from=$&topen to=$&t_strobe
meas tran ramp_strobe find ramp at=$&t_strobe
meas tran comp_read find v(comp) at=$&t_read

* STORED REFERENCE
* The gates float from the opening edge, so their difference is k (plate less
* the stored reference) while the plates are on the taps in the window and
* again on the ramp in the hold. The two give k and the stored reference.
meas tran gate_window find gate at=$&t_window
meas tran plate_window find plate at=$&t_window
meas tran gate_hold find gate at=$&t_hold
meas tran plate_hold find plate at=$&t_hold
meas tran gate_decide find gate at=$&t_decide
let k = (gate_hold - gate_window) / (plate_hold - plate_window)
let stored = plate_window - gate_window / k

let ramp_mv = 1e3 * ramp_strobe
let vref_before_mv = 1e3 * vref_before
let vref_strobe_mv = 1e3 * vref_strobe
let vref_dip_mv = 1e3 * (vref_min - vref_before)
let stored_mv = 1e3 * stored
let stored_error_mv = stored_mv - vref_before_mv
let overdrive_mv = ramp_mv - stored_mv
let overdrive_strobe_mv = ramp_mv - vref_strobe_mv
let gate_hold_uv = 1e6 * gate_hold
let gate_decide_uv = 1e6 * gate_decide
let decision = comp_read gt 0.6
print ramp_mv vref_before_mv vref_strobe_mv vref_dip_mv stored_mv stored_error_mv k
print overdrive_mv overdrive_strobe_mv gate_hold_uv gate_decide_uv decision
.endc
.end
