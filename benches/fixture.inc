* Whole filter from power-up, with the controller in d_cosim
* Parameters set by the deck: tone amplitudes a1 a2 (V differential, peak to
* peak), frequencies f1 f2 and their start time ton, the supply ramp tramp and
* the reset release trst.

.param vcmin={0.66*vdd}
.param tclk=50n

* SUPPLIES AND REFERENCE
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vss vss 0 0
vbench vbench 0 {vdd}
iref vbench iref 10u
rref vbench iref 1meg

* SIGNAL SOURCES, 500 ohm per side
* Each side carries a quarter of the peak-to-peak differential amplitude as its peak.
vtp1 tp1 0 dc {vcmin} sin({vcmin} {a1/4} {f1} {ton})
vtp2 inp_s tp1 dc 0 sin(0 {a2/4} {f2} {ton})
vtn1 tn1 0 dc {vcmin} sin({vcmin} {-a1/4} {f1} {ton})
vtn2 inn_s tn1 dc 0 sin(0 {-a2/4} {f2} {ton})
rsp inp_s inp 500
rsn inn_s inn 500

* CLOCK AND RESET, 100 ps edges
vclk clk 0 pulse(0 {vdd} {tclk/5} 100p 100p {tclk/2-100p} {tclk})
vrstn rstn 0 pwl(0 0 {trst} 0 {trst+100p} {vdd})

* CONTROLLER
aadc [clk rstn comp] [clk_d rstn_d comp_d] to_digital
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p)
actl [clk_d rstn_d comp_d] [code4_d code3_d code2_d code1_d code0_d rsti_d integ_d chop_d strobe_d done_d] calctrl
.model calctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/lpf_cal_ctrl.vvp"] delay=10p
adac [code4_d code3_d code2_d code1_d code0_d rsti_d integ_d chop_d strobe_d done_d]
+ [code4 code3 code2 code1 code0 rsti integ chop strobe done] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p)

* FILTER AND ITS LOAD
xdut vdd vss inp inn outp outn vcm iref code4 code3 code2 code1 code0 rsti integ chop strobe comp lpf_top
cloadp outp 0 0.5p
cloadn outn 0 0.5p

* SOLVER
* The transients that use this fixture are solved by KLU. Sparse 1.3 lost the
* solution one step after a breakpoint at ss_cold (the end of a code line's
* ramp), and the held-code decks of .ac and .noise stay on Sparse, because KLU
* breaks .noise.
.options klu
