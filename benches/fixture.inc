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

* CLOCK AND RESET
* 100 ps edges wherever the controller acts on the clock: the first five
* periods, in which the reset is released, and periods 48 to 78, the search up
* to DONE. While the controller only counts the settling time (periods 6 to 47)
* the clock is a triangle without corners, which costs the solver no extra
* time steps, and after DONE it stops. The edges (for tclk = 50 ns) are listed
* one by one, because a PULSE source drops some of its ramps' end breakpoints
* (rounding in its period arithmetic), and the bridge then sees such an edge up
* to a step late.
vclk clk clkb pwl(
+ 10n 0 10.1n {vdd} 35n {vdd} 35.1n 0
+ 60n 0 60.1n {vdd} 85n {vdd} 85.1n 0
+ 110n 0 110.1n {vdd} 135n {vdd} 135.1n 0
+ 160n 0 160.1n {vdd} 185n {vdd} 185.1n 0
+ 210n 0 210.1n {vdd} 235n {vdd} 235.1n 0
+ 2360n 0 2360.1n {vdd} 2385n {vdd} 2385.1n 0
+ 2410n 0 2410.1n {vdd} 2435n {vdd} 2435.1n 0
+ 2460n 0 2460.1n {vdd} 2485n {vdd} 2485.1n 0
+ 2510n 0 2510.1n {vdd} 2535n {vdd} 2535.1n 0
+ 2560n 0 2560.1n {vdd} 2585n {vdd} 2585.1n 0
+ 2610n 0 2610.1n {vdd} 2635n {vdd} 2635.1n 0
+ 2660n 0 2660.1n {vdd} 2685n {vdd} 2685.1n 0
+ 2710n 0 2710.1n {vdd} 2735n {vdd} 2735.1n 0
+ 2760n 0 2760.1n {vdd} 2785n {vdd} 2785.1n 0
+ 2810n 0 2810.1n {vdd} 2835n {vdd} 2835.1n 0
+ 2860n 0 2860.1n {vdd} 2885n {vdd} 2885.1n 0
+ 2910n 0 2910.1n {vdd} 2935n {vdd} 2935.1n 0
+ 2960n 0 2960.1n {vdd} 2985n {vdd} 2985.1n 0
+ 3010n 0 3010.1n {vdd} 3035n {vdd} 3035.1n 0
+ 3060n 0 3060.1n {vdd} 3085n {vdd} 3085.1n 0
+ 3110n 0 3110.1n {vdd} 3135n {vdd} 3135.1n 0
+ 3160n 0 3160.1n {vdd} 3185n {vdd} 3185.1n 0
+ 3210n 0 3210.1n {vdd} 3235n {vdd} 3235.1n 0
+ 3260n 0 3260.1n {vdd} 3285n {vdd} 3285.1n 0
+ 3310n 0 3310.1n {vdd} 3335n {vdd} 3335.1n 0
+ 3360n 0 3360.1n {vdd} 3385n {vdd} 3385.1n 0
+ 3410n 0 3410.1n {vdd} 3435n {vdd} 3435.1n 0
+ 3460n 0 3460.1n {vdd} 3485n {vdd} 3485.1n 0
+ 3510n 0 3510.1n {vdd} 3535n {vdd} 3535.1n 0
+ 3560n 0 3560.1n {vdd} 3585n {vdd} 3585.1n 0
+ 3610n 0 3610.1n {vdd} 3635n {vdd} 3635.1n 0
+ 3660n 0 3660.1n {vdd} 3685n {vdd} 3685.1n 0
+ 3710n 0 3710.1n {vdd} 3735n {vdd} 3735.1n 0
+ 3760n 0 3760.1n {vdd} 3785n {vdd} 3785.1n 0
+ 3810n 0 3810.1n {vdd} 3835n {vdd} 3835.1n 0
+ 3860n 0 3860.1n {vdd} 3885n {vdd} 3885.1n 0)
bclkb clkb 0 v=(time >= 5*tclk && time < 47*tclk) ? vdd*(1 - abs(2*(time/tclk - floor(time/tclk)) - 1)) : 0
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
