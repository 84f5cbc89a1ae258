* lpf_gm common-mode loop as built: loop gain at node x and y of section A and on the idle cell
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../build/cells/lpf_gm.spice

.param vdd=1.2
.param vcm={0.66*vdd}
.options method=gear reltol=1e-4

* The small signal enters on every VCM pin only. Inputs that are not tied to
* a node of the loop sit on a DC copy of VCM, so the transfer from VCM to the
* output common mode is T/(1+T) with T the loop gain.
vsup vdd 0 {vdd}
vref vcm 0 {vcm} ac 1
vdc cmi 0 {vcm}

* NODE X OF SECTION A
* Input, feedback and damping cells share the node. The damping cell's inputs
* are crossed onto its own outputs, and the forward cell's inputs load the
* node too. Its own loop is kept out of the measurement by a DC reference and
* a separate copy of node y. Code 0 leaves 0.70 x 2.165 pF per side.
ixa 0 ixa 10u
ixb 0 ixb 10u
ixc 0 ixc 10u
ixd 0 ixd 10u
xin vdd 0 cmi cmi xp xn vcm ixa lpf_gm
xfb vdd 0 cmi cmi xp xn vcm ixb lpf_gm
xdamp vdd 0 xn xp xp xn vcm ixc lpf_gm
xcxp xp 0 cap_cmim w=31.73u l=31.73u m=1
xcxn xn 0 cap_cmim w=31.73u l=31.73u m=1
xfwdx vdd 0 xp xn wp wn cmi ixd lpf_gm
xcwp wp 0 cap_cmim w=40.9u l=40.9u m=4
xcwn wn 0 cap_cmim w=40.9u l=40.9u m=4

* NODE Y OF SECTION A
* The forward cell alone drives 1.36 x 7.391 pF per side at code 31.
iya 0 iya 10u
xfwd vdd 0 cmi cmi yp yn vcm iya lpf_gm
xcyp yp 0 cap_cmim w=40.9u l=40.9u m=4
xcyn yn 0 cap_cmim w=40.9u l=40.9u m=4

* IDLE CELL
iza 0 iza 10u
xidle vdd 0 cmi cmi zp zn vcm iza lpf_gm
xczp zp 0 cap_cmim w=17.27u l=17.27u m=1
xczn zn 0 cap_cmim w=17.27u l=17.27u m=1

* LOOP GAINS
* benches/loop_margin.py reads the three loop gains from loop_gain.txt and
* prints each one's DC gain with its sign, crossing and phase margin. The sweep
* starts at 1 Hz, where the cells' capacitance no longer hides the DC gain.
* A loop with a DC gain under 2 is given 0 deg. The loop must hold the output
* common mode well inside the 100 mV of saturation margin of the loads and
* tails at the hot crossings, against up to 100 mV of shift from the cells'
* own current imbalance open loop, and a gain of 2 holds that to a third. The
* weakest working loop is 3.7 (node x at ss_hot_plow), and a dead sense tail
* or bias leaves less than 0.01.
.control
ac dec 100 1 1g

let hx = (v(xp)+v(xn))/2/v(vcm)
let tx = hx/(1-hx)
let x_a_re = real(tx)
let x_a_im = imag(tx)

let hy = (v(yp)+v(yn))/2/v(vcm)
let ty = hy/(1-hy)
let y_a_re = real(ty)
let y_a_im = imag(ty)

let hz = (v(zp)+v(zn))/2/v(vcm)
let tz = hz/(1-hz)
let idle_re = real(tz)
let idle_im = imag(tz)

set wr_singlescale
set wr_vecnames
wrdata loop_gain.txt x_a_re x_a_im y_a_re y_a_im idle_re idle_im
.endc
.end
