* replica: held ramp over pi V_STEP at a held code, one trial driven by hand
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=1.2
.param code=14
.param vcmin={0.66*vdd}
.param topen=0.3u tclk=50n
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
* Reset until the window opens, the cell on the bank straight for half a
* period, a one-period gap in which the input and the bank orientation cross
* over, the cell on the bank crossed for half a period, CHOP falling half a
* period after the window closes and the strobe half a period after that, as
* the controller runs it. Edges of 100 ps.
vc4 code4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vc3 code3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vc2 code2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vc1 code1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc0 code0 0 {vdd*(code-2*floor(code/2))}
vrsti rsti 0 pwl(0 {vdd} {topen} {vdd} {topen+100p} 0)
vinteg integ 0 pwl(0 0 {topen} 0 {topen+100p} {vdd} {topen+tclk/2} {vdd} {topen+tclk/2+100p} 0
+ {topen+3*tclk/2} 0 {topen+3*tclk/2+100p} {vdd} {topen+2*tclk} {vdd} {topen+2*tclk+100p} 0)
vchop chop 0 pwl(0 0 {topen+tclk/2} 0 {topen+tclk/2+100p} {vdd} {topen+5*tclk/2} {vdd} {topen+5*tclk/2+100p} 0)
vstrobe strobe 0 pwl(0 0 {topen+3*tclk} 0 {topen+3*tclk+100p} {vdd} {topen+7*tclk/2} {vdd} {topen+7*tclk/2+100p} 0)

xdut vdd vss inp inn outp outn vcm iref code4 code3 code2 code1 code0 rsti integ chop strobe comp lpf_top
cloadp outp 0 0.5p
cloadn outn 0 0.5p

.options method=gear reltol=1e-4
.tran 0.1n {topen+4*tclk}

* HELD RAMP
* The ideal ratio is that of C0 to the replica bank at the code, with the
* node's share C0 over one plus replica_excess, the fixed part half an LSB
* below bank_fixed of it and moved by lpf_top's replica_trim
* (in quarter-LSB steps).
.meas tran vstepp find v(xdut.vstepp) at={topen-10n}
.meas tran vstepn find v(xdut.vstepn) at={topen-10n}
.meas tran vrefp find v(xdut.vrefp) at={topen-10n}
.meas tran vrefn find v(xdut.vrefn) at={topen-10n}
.meas tran rampp find v(xdut.rampp) at={topen+3*tclk-2n}
.meas tran rampn find v(xdut.rampn) at={topen+3*tclk-2n}
.meas tran vstep param='vstepp-vstepn'
.meas tran vref param='vrefp-vrefn'
.meas tran ramp param='rampp-rampn'
.meas tran closep find v(xdut.rampp) at={topen+2*tclk+5n}
.meas tran closen find v(xdut.rampn) at={topen+2*tclk+5n}
.meas tran droop_pct param='((rampp-rampn)/(closep-closen)-1)*100'
.meas tran ramp_mv param='ramp*1e3'
.meas tran vstep_mv param='vstep*1e3'
.meas tran vref_mv param='vref*1e3'
.meas tran ratio param='ramp/(3.14159265*vstep)'
.meas tran ladder_ratio param='vref/vstep'
.meas tran ratio_ideal param='(1+replica_excess)/(bank_fixed-0.5*bank_lsb+bank_lsb*code+0.25*bank_lsb*replica_trim)'
.meas tran ratio_error_pct param='(ratio/ratio_ideal-1)*100'
.meas tran comp_after find v(comp) at={topen+4*tclk-1n}

* CROSSOVER IN THE GAP
* The gap runs from the fall to the rise of the window line inside lpf_intsw.
* The input switches must start to swap after the gap starts (CHOP_LATE), pass
* the midpoint well before it ends, and have settled on the crossed step by
* then. The probe takes the input over the ladder's step and loads nothing;
* its level steps through the kicks of the window's edges, so only its zero
* and its value late in the gap are used.
bcross cross 0 v=(v(xdut.xreplica.gip)-v(xdut.xreplica.gin))/(v(xdut.vstepp)-v(xdut.vstepn))
.meas tran gap_start when v(xdut.xreplica.xsw.window)={vdd/2} fall=1 td={topen}
.meas tran gap_end when v(xdut.xreplica.xsw.window)={vdd/2} rise=1 td={topen+tclk}
.meas tran swap_start when v(xdut.xreplica.xsw.chop_late)={vdd/2} rise=1 td={topen}
.meas tran swap_mid when v(cross)=0 fall=1 td={topen}
.meas tran cross_late_gap find v(cross) at={topen+3*tclk/2-1n}
.meas tran swap_after_gap_ns param='(swap_start-gap_start)*1e9'
.meas tran swap_before_close_ns param='(gap_end-swap_mid)*1e9'

* IDLE CELL
* The open cell's outputs just before the window, which the idle short holds
* together so that no integrated offset lands on the bank.
.meas tran idlep find v(xdut.xreplica.gop) at={topen-1n}
.meas tran idlen find v(xdut.xreplica.gon) at={topen-1n}
.meas tran idle_mv param='(idlep-idlen)*1e3'
.end
