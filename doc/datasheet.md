# pairtune-lpf datasheet

pairtune-lpf is the channel-select filter of a WLAN zero-IF receiver in IHP
SG13G2: a fully differential fourth-order gm-C Butterworth low-pass with a
10 MHz cutoff. Two Tow-Thomas biquads of identical degenerated
transconductors (lpf_gm) integrate on MIM capacitor banks. At power-up a
replica integrator measures gm/C against the 20 MHz clock, a StrongARM
comparator with stored preamplifier offsets judges its held ramp against a
reference step, and a successive-approximation controller writes one 5-bit
code into every bank. The reference step and the replica's input come from
one bench current through matched rppd resistors, so the code depends on a
resistor ratio and on gm T / C, not on the absolute rppd or MIM values.

Every figure below names the run that made it and says whether it comes
from the schematic, the extracted layout or the model. In every filter run
the nine transconductors are simulated from their extracted layout
(capacitance only) and every other block from its schematic. We write
"extracted" for these runs.

## Pins

lpf_top (spice/lpf_top.spice, and model/lpf_top.sv with the same ports):

| pin | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| INP, INN | in | differential input, common mode 0.66 VDD |
| OUTP, OUTN | out | differential output, common mode VCM, for a load of 0.5 pF per side, part of the filter's capacitance |
| VCM | out | 0.66 VDD, the filter's common-mode reference |
| IREF | in | 10 uA bench reference current |
| CODE[4:0] | in | bank code, from the controller |
| RSTI | in | replica bank shorted to VCM, comparator offsets stored |
| INTEG | in | replica integration window |
| CHOP | in | replica chopper |
| STROBE | in | comparator strobe |
| COMP | out | high when the held ramp passed V_REF |

lpf_cal_ctrl (rtl/lpf_cal_ctrl.sv) drives CODE, RSTI, INTEG, CHOP and
STROBE from CLK (20 MHz) and RSTN, reads COMP, and raises DONE when the code
is held. Its ports and sequence are in the controller note.

## Operating conditions

| condition | value |
|---|---|
| supply | 1.08 to 1.32 V |
| temperature | -40 to 85 C |
| reference current | 10 uA into IREF, 1 MOhm across it in the benches |
| calibration clock | 20 MHz, 100 ps edges, high for 45% to 55% of the period |
| source | 500 Ohm per input side |
| load | 0.5 pF per output side, part of the output integrating capacitance of the second biquad (section B), which the calibration does not measure. The calibrated cutoff holds for this load, and a larger load lowers it. |
| sign-off corners | tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, passives wcs), ff_hot (ff, 1.32 V, 85 C, passives bcs) |

## Power-up and recalibration

The supply ramps and RSTN is held low until the supply is up. From the
release of RSTN the controller counts rising edges of CLK:

| edges after release | time | what happens |
|---|---|---|
| 1 to 44 | 0 to 2.16 us | bias and common-mode loops settle, replica bank in reset |
| 44 to 74 | 2.16 to 3.66 us | five trials of six periods, MSB first |
| 74 | 3.66 us | final code written, DONE raised, replica and comparator idle |

Each trial sets its bit, resets the replica's bank for two periods, charges
it for a low phase of the clock, leaves a one-period gap in which the
replica's input crosses over, charges it again for a high phase, and
strobes the held ramp one period after the window closes. The two charging
phases add up to one clock period whatever the duty cycle. The code came out
the same (14, 10.006 MHz at tt) with the clock 45%, 50% and 55% high
(`make duty-cycle`, extracted), so the calibration clock may have any duty
cycle from 45% to 55%.

DONE rose 3.66 us after reset release at all three corners (cal bench,
extracted), against the 4 us limit. The bias settles within 0.80 to 1.07 us of
the supply ramp (startup bench, extracted), well inside the 44 periods.
The code is held until the next RSTN. A pulse on RSTN with the supply up
repeats the whole search.

At a held code the cutoff moves with temperature, because the pair's gm
falls at constant bias current. With the code found at 27 C (tt, code 14)
the cutoff is 11.34 MHz at -40 C, 10.54 MHz at 0 C, 10.01 MHz at 27 C,
9.47 MHz at 55 C and 8.91 MHz at 85 C (`make recal-temperature`,
extracted), about -0.19% per degree. Over the
sign-off corners and 30 mismatch samples at each, the calibrated cutoff lay
within -1.56% and +1.95% of 10 MHz (`make cal-mismatch`, extracted), so it
stays within 9.5 to 10.5 MHz for 15 C of change in either direction. The
receiver should recalibrate after a temperature change of more than 15 C.

## Results at the sign-off corners

From `signoff run signoff/lpf.toml` (the CI runs of commits 33695f1 and
13f209a on clean clones, which gave the same figures), on the bench named,
except the rows that name a make target.

| figure | bench | source | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|---|---|
| calibrated code | ac | extracted | 14 | 12 | 16 | |
| calibrated -3 dB cutoff (MHz) | ac | extracted | 10.01 | 10.09 | 10.10 | 9.5 to 10.5 |
| cutoff error (%) | ac | extracted | +0.06 | +0.92 | +0.96 | +-3 (stretch) |
| reset release to DONE (us) | cal | extracted | 3.66 | 3.66 | 3.66 | 4.0 |
| supply power after calibration (mW) | cal; `make power` | extracted | 1.43 | 1.17 | 1.70 | 4.0 at tt |
| DC gain (dB) | ac | extracted | -0.13 | -0.10 | -0.16 | 0 +-1 |
| attenuation at 40 MHz (dB) | ac | extracted | 48.5 | 48.1 | 48.2 | 40 |
| THD, 1 MHz, 200 mVpp (dBc) | thd | extracted | -55.4 | -54.2 | -55.8 | -40 |
| output noise, 1 to 20 MHz (uVrms) | noise | extracted, .noise estimate | 240 | 216 | 260 | 300 (stretch) |
| 10 MHz against 1 MHz from power-up (dB) | function | extracted | -3.08 | -2.93 | -2.89 | -4.0 to -2.2 |
| CMFB phase margin, worst load (deg) | cmfb | extracted | 77.2 | 76.4 | 77.1 | 45 |
| start-up to settled bias (us) | startup | extracted | 0.91 | 1.07 | 0.80 | 2.0 |
| output offset sigma, 30 samples (mV) | offset | extracted | 3.10 | | | 10 at tt |
| calibrated cutoff, 10 mismatch samples (MHz) | ac | extracted | 9.94 to 10.05 | | | 9.5 to 10.5 |
| model's calibrated cutoff against the transistors' (%) | model | model and extracted | +0.78 | +0.70 | +1.13 | +-3 |

The power row holds the power at tt alone, and the figures at ss_cold and
ff_hot come from `make power` (doc/runs/power.txt), which gave 1.43 mW at tt
as well. The noise is an estimate from .noise at the held code with the
calibration clock stopped, because ngspice has no periodic noise analysis.

The controller's own figures (bench logic, model; bench flow, routed
layout): no failure in its self-checking bench around the model at clock
duty cycles of 45%, 50% and 55%, no unknown output after reset in Icarus,
and through the kit's OpenROAD flow at 20 MHz with a 5% derate 13.75 ns of
setup slack and 0.12 ns of hold slack at the slow and fast corners, with no
routing or antenna violation.

## Cutoff over corners and mismatch

The calibration takes out the process and passive spread of gm/C. The
untrimmed cutoff is the filter's at the nominal code 14. On transistors it
comes from `make untrimmed` and the calibrated one from the ac bench (the
CI run at the sign-off corners, `make crossings` at the others), both
extracted. The model, calibrated with the figures of each corner's own block
runs, gives its figures in `make model-corners` (model).

| corner | untrimmed, transistors (MHz) | untrimmed, model (MHz) | transistors' code and cutoff (MHz) | model's code and cutoff (MHz) |
|---|---|---|---|---|
| tt | 10.01 | 10.08 | 14, 10.01 | 14, 10.08 |
| ss_cold | 9.60 | 9.66 | 12, 10.09 | 12, 10.16 |
| ff_hot | 10.58 | 10.70 | 16, 10.10 | 16, 10.21 |
| ss, 1.08 V, -40 C, passives low | 12.61 | 12.71 | 25, 9.98 | 25, 10.06 |
| ss, 1.08 V, 85 C, passives low | 9.76 | 9.92 | 13, 10.00 | 13, 10.16 |
| ff, 1.08 V, 85 C, passives low | 10.06 | 10.26 | 14, 10.06 | 14, 10.26 |
| ff, 1.32 V, -40 C, passives low | 13.52 | 13.60 | 29, 9.95 | 29, 10.01 |
| ff, 1.32 V, -40 C, passives high | 10.24 | 10.28 | 15, 10.00 | 15, 10.03 |
| ff, 1.08 V, -40 C, passives low | 13.03 | 13.14 | 27, 9.94 | 27, 10.02 |
| ss, 1.08 V, 85 C, passives high | 7.53 | 7.66 | 4, 9.98 | 4, 10.15 |
| ss, 1.32 V, 85 C, passives high | 7.93 | 7.99 | 6, 9.87 | 6, 9.94 |
| sf, 1.2 V, -40 C | 11.26 | 11.30 | 19, 10.04 | 19, 10.07 |
| sf, 1.2 V, 85 C | 8.85 | 8.91 | 9, 10.07 | 9, 10.14 |
| fs, 1.2 V, -40 C | 11.42 | 11.51 | 20, 9.97 | 20, 10.04 |
| fs, 1.2 V, 85 C | 8.98 | 9.11 | 10, 9.94 | 10, 10.08 |

The untrimmed cutoff spans 7.53 to 13.52 MHz on transistors (-24.7% to
+35.2%) and the calibrated one 9.87 to 10.10 MHz (-1.34% to +0.96%). The
model chose the transistors' code at all fifteen corners. The bank's codes 0
to 31 cover the fastest corner (code 29) and the slowest (code 4) with two
codes to spare, and the filter's ideal code lies 3.95 codes above 0 and 2.29
codes below 31 at those corners (`make trim`).

Over 30 fixed-seed mismatch samples at each sign-off corner
(`make cal-mismatch`, extracted):

| corner | codes (samples) | mean (MHz) | sigma | range (MHz) |
|---|---|---|---|---|
| tt | 14 (29), 15 (1) | 9.998 | 0.61% | 9.84 to 10.09 |
| ss_cold | 12 (28), 13 (2) | 10.077 | 0.74% | 9.90 to 10.20 |
| ff_hot | 16 (26), 17 (4) | 10.068 | 0.80% | 9.88 to 10.18 |

Over 1000 fixed-seed mismatch draws at each sign-off corner, with the sigmas
of the recorded 30-sample block runs (`make model-mismatch`, model):

| corner | untrimmed mean, sigma (MHz) | calibrated mean, sigma (MHz) | calibrated range (MHz) | codes | draws outside 9.5 to 10.5 MHz |
|---|---|---|---|---|---|
| tt | 10.08, 0.054 | 10.07, 0.084 | 9.69 to 10.27 | 13 to 15 | 0 |
| ss_cold | 9.66, 0.052 | 10.13, 0.099 | 9.74 to 10.35 | 12, 13 | 0 |
| ff_hot | 10.70, 0.058 | 10.17, 0.100 | 9.82 to 10.45 | 15 to 17 | 0 |

At a single corner the calibration widens the spread a little: a draw whose
replica, ladder or comparator moves the decision by more than the distance
to the next code boundary takes the next code, a step of about 2.3%. What
the calibration removes is the spread between corners, 7.53 to 13.52 MHz
untrimmed on transistors. The model's calibrated sigma (0.83% to 0.98%) is
somewhat above the transistors' over 30 samples (0.61% to 0.80%), and more
of its draws leave the nominal code: 8%, 12% and 16% at tt, ss_cold and
ff_hot, against 1, 2 and 4 of 30 samples on transistors.

## Curves

Drawn by doc/plot_datasheet.py (`make datasheet-plots`) from the recorded
runs in doc/runs/ (`make datasheet-runs`, `make model-spectrum`,
`make model-mismatch`).

![Calibrated response at the three corners against an ideal Butterworth](datasheet_response.png)

The calibrated response at tt, ss_cold and ff_hot, each at the code its own
calibration found (ac bench, extracted), against an ideal fourth-order
Butterworth with a 10 MHz cutoff.

![Cutoff against the code at tt](datasheet_cutoff_code.png)

The cutoff at each held code at tt (held_ac review bench, extracted), from
15.16 MHz at code 0 to 7.09 MHz at code 31. One code step moves it by about
2.3% near the calibrated code 14 (3.5% at code 0, 1.7% at code 31), and
codes 13 to 16 fall within 9.5 to 10.5 MHz.

![Output noise density at tt](datasheet_noise.png)

The differential output noise density at tt at code 14, from .noise with
the calibration clock stopped (noise bench, extracted). It peaks at
76 nV/rtHz near 8.3 MHz, and its total from 1 to 20 MHz is 240 uVrms.

![Calibration waveform at tt](datasheet_calibration.png)

The replica's held ramp against V_REF at each of the five trials, with the
strobes, COMP and the code bits, from reset release to DONE at tt (cal_wave
review bench, extracted, controller in d_cosim). Each ramp rises in two
steps, the window's two halves, with the gap between them. The trials try
codes 16, 8, 12, 14 and 15, keep the bits of 8, 12 and 14, and end on code
14. The trial closest to V_REF, code 15, lay 0.93 mV below the reference
that the comparator stored (`make cal-wave-corners`). The V_REF trace is
about 0.8 mV lower at the strobe than before the window, because the
replica's input switches pull the ladder during the window, and that does not
reach the decision (comparator note).

![Model response at tt](datasheet_model_response.png)

The model's response at tt, calibrated (code 14) and at the nominal code 14,
with the transistors' calibrated response (`make model-spectrum`, model).

![Cutoff of the model over corners and mismatch](datasheet_model_mismatch.png)

The model's cutoff over 1000 mismatch draws at each sign-off corner,
calibrated and untrimmed (`make model-mismatch`, model).

![Layout of lpf_gm](lpf_gm_layout.png)

The drawn transconductor, 253 um by 22 um, with its common-centroid input
pair (layout/lpf_gm.tcl, `make layout-png`).

## Not characterised

- Noise of the clocked calibration, and noise at the crossings.
- The filter with a code other than its calibrated one, except the cutoff
  against code at tt and the held code over temperature.
- Supply rejection, common-mode rejection and linearity beyond the 1 MHz
  tone.
- The routed controller's netlist in simulation, and its LVS.
- A calibration clock high for less than 45% or more than 55% of the period.
