* Whole filter from power-up, with the controller in d_cosim
* Parameters set by the deck: tone amplitudes a1 a2 (V differential, peak to
* peak), frequencies f1 f2 and their start time ton, the supply ramp tramp and
* the reset release trst.

.param vcmin={0.66*vdd}
.param tclk=50n duty=0.5
.param thigh={duty*tclk}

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
* to DONE. The clock is high for duty of each of those periods. While the
* controller only counts the settling time (periods 6 to 47) the clock is a
* triangle without corners, which costs the solver no extra time steps, and
* after DONE it stops. The edges (for tclk = 50 ns) are listed one by one,
* because a PULSE source drops some of its ramps' end breakpoints (rounding in
* its period arithmetic), and the bridge then sees such an edge up to a step
* late.
vclk clk clkb pwl(
+ 10n 0 10.1n {vdd} {10n+thigh} {vdd} {10.1n+thigh} 0
+ 60n 0 60.1n {vdd} {60n+thigh} {vdd} {60.1n+thigh} 0
+ 110n 0 110.1n {vdd} {110n+thigh} {vdd} {110.1n+thigh} 0
+ 160n 0 160.1n {vdd} {160n+thigh} {vdd} {160.1n+thigh} 0
+ 210n 0 210.1n {vdd} {210n+thigh} {vdd} {210.1n+thigh} 0
+ 2360n 0 2360.1n {vdd} {2360n+thigh} {vdd} {2360.1n+thigh} 0
+ 2410n 0 2410.1n {vdd} {2410n+thigh} {vdd} {2410.1n+thigh} 0
+ 2460n 0 2460.1n {vdd} {2460n+thigh} {vdd} {2460.1n+thigh} 0
+ 2510n 0 2510.1n {vdd} {2510n+thigh} {vdd} {2510.1n+thigh} 0
+ 2560n 0 2560.1n {vdd} {2560n+thigh} {vdd} {2560.1n+thigh} 0
+ 2610n 0 2610.1n {vdd} {2610n+thigh} {vdd} {2610.1n+thigh} 0
+ 2660n 0 2660.1n {vdd} {2660n+thigh} {vdd} {2660.1n+thigh} 0
+ 2710n 0 2710.1n {vdd} {2710n+thigh} {vdd} {2710.1n+thigh} 0
+ 2760n 0 2760.1n {vdd} {2760n+thigh} {vdd} {2760.1n+thigh} 0
+ 2810n 0 2810.1n {vdd} {2810n+thigh} {vdd} {2810.1n+thigh} 0
+ 2860n 0 2860.1n {vdd} {2860n+thigh} {vdd} {2860.1n+thigh} 0
+ 2910n 0 2910.1n {vdd} {2910n+thigh} {vdd} {2910.1n+thigh} 0
+ 2960n 0 2960.1n {vdd} {2960n+thigh} {vdd} {2960.1n+thigh} 0
+ 3010n 0 3010.1n {vdd} {3010n+thigh} {vdd} {3010.1n+thigh} 0
+ 3060n 0 3060.1n {vdd} {3060n+thigh} {vdd} {3060.1n+thigh} 0
+ 3110n 0 3110.1n {vdd} {3110n+thigh} {vdd} {3110.1n+thigh} 0
+ 3160n 0 3160.1n {vdd} {3160n+thigh} {vdd} {3160.1n+thigh} 0
+ 3210n 0 3210.1n {vdd} {3210n+thigh} {vdd} {3210.1n+thigh} 0
+ 3260n 0 3260.1n {vdd} {3260n+thigh} {vdd} {3260.1n+thigh} 0
+ 3310n 0 3310.1n {vdd} {3310n+thigh} {vdd} {3310.1n+thigh} 0
+ 3360n 0 3360.1n {vdd} {3360n+thigh} {vdd} {3360.1n+thigh} 0
+ 3410n 0 3410.1n {vdd} {3410n+thigh} {vdd} {3410.1n+thigh} 0
+ 3460n 0 3460.1n {vdd} {3460n+thigh} {vdd} {3460.1n+thigh} 0
+ 3510n 0 3510.1n {vdd} {3510n+thigh} {vdd} {3510.1n+thigh} 0
+ 3560n 0 3560.1n {vdd} {3560n+thigh} {vdd} {3560.1n+thigh} 0
+ 3610n 0 3610.1n {vdd} {3610n+thigh} {vdd} {3610.1n+thigh} 0
+ 3660n 0 3660.1n {vdd} {3660n+thigh} {vdd} {3660.1n+thigh} 0
+ 3710n 0 3710.1n {vdd} {3710n+thigh} {vdd} {3710.1n+thigh} 0
+ 3760n 0 3760.1n {vdd} {3760n+thigh} {vdd} {3760.1n+thigh} 0
+ 3810n 0 3810.1n {vdd} {3810n+thigh} {vdd} {3810.1n+thigh} 0
+ 3860n 0 3860.1n {vdd} {3860n+thigh} {vdd} {3860.1n+thigh} 0)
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
