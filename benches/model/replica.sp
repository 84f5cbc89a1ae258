* model blocks: the replica's held ramp after one window, with its ladder, bias and comparator load
* Parameters set by the bench: code (0 to 31).

.param topen=0.3u tclk=50n

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vss vss 0 0
vbench vbench 0 {vdd}
iref vbench iref 10u
rref vbench iref 1meg

* BIAS AND LADDER
* The eight filter lines go into diode loads of the cells' input size.
xbias vdd vss iref ib8 ib7 ib6 ib5 ib4 ib3 ib2 ib1 ib0 ilp iln vcm icmp lpf_bias
xladder vss ilp iln vcm vstepp vstepn vrefp vrefn lpf_ladder
.subckt gmbias ib vss
xm ib ib vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1
.ends
xg8 ib8 vss gmbias
xg7 ib7 vss gmbias
xg6 ib6 vss gmbias
xg5 ib5 vss gmbias
xg4 ib4 vss gmbias
xg3 ib3 vss gmbias
xg2 ib2 vss gmbias
xg1 ib1 vss gmbias

* ONE TRIAL
* Reset until the window opens, the cell on the bank straight for half a
* period, a one-period gap in which the input and the bank orientation cross
* over, the cell on the bank crossed for half a period, CHOP falling half a
* period after the window closes and the strobe half a period after that, as
* the controller runs it, through the
* drivers of lpf_top. Edges of 100 ps.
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
xdrv4 b4 code4 vdd vss sg13g2_buf_4
xdrv3 b3 code3 vdd vss sg13g2_buf_4
xdrv2 b2 code2 vdd vss sg13g2_buf_4
xdrv1 b1 code1 vdd vss sg13g2_buf_4
xdrv0 b0 code0 vdd vss sg13g2_buf_4
xdrvr rsti_b rsti vdd vss sg13g2_buf_2
xdrvi integ_b integ vdd vss sg13g2_buf_2
xdrvc chop_b chop vdd vss sg13g2_buf_2
xdrvs strobe_b strobe vdd vss sg13g2_buf_2
xdrvw window_b integ chop vdd vss sg13g2_or2_2

* REPLICA AND ITS COMPARATOR, AS IN LPF_TOP
xreplica vdd vss vcm ib0 vstepp vstepn rampp rampn b4 b3 b2 b1 b0 rsti_b integ_b chop_b lpf_replica
+ c0={replica_c0} excess={replica_excess} par={replica_par} chop={replica_chop} trim={replica_trim}
xcomp vdd vss rampp rampn vrefp vrefn strobe_b comp_l vcm rsti_b window_b icmp lpf_strongarm

* A print step of 0.1 ns also capped every time step and tripled the run
* time; with 1 ns the held ramp moved by 0.003%.
.options method=gear reltol=1e-4
.save v(vstepp) v(vstepn) v(vrefp) v(vrefn) v(rampp) v(rampn)
.tran 1n {topen+7*tclk/2}

* HELD RAMP, JUST BEFORE THE STROBE
* V_REF is taken before the window opens, as the comparator stores it.
.meas tran vstepp find v(vstepp) at={topen-10n}
.meas tran vstepn find v(vstepn) at={topen-10n}
.meas tran rampp find v(rampp) at={topen+3*tclk-2n}
.meas tran rampn find v(rampn) at={topen+3*tclk-2n}
.meas tran vrefp find v(vrefp) at={topen-10n}
.meas tran vrefn find v(vrefn) at={topen-10n}
.meas tran v_step param='vstepp-vstepn'
.meas tran v_ref param='vrefp-vrefn'
.meas tran ramp param='rampp-rampn'
.end
