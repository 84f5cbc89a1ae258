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
| OUTP, OUTN | out | differential output, common mode VCM, for 0.5 pF per side |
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
| calibration clock | 20 MHz, 100 ps edges |
| source | 500 Ohm per input side |
| load | 0.5 pF per output side |
| sign-off corners | tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, passives wcs), ff_hot (ff, 1.32 V, 85 C, passives bcs) |

## Power-up and recalibration

The supply ramps and RSTN is held low until the supply is up. From the
release of RSTN the controller counts rising edges of CLK:

| edges after release | time | what happens |
|---|---|---|
| 1 to 44 | 0 to 2.2 us | bias and common-mode loops settle, replica bank in reset |
| 44 to 74 | 2.2 to 3.7 us | five trials of six periods, MSB first: bank reset, one-period window with the chop in its middle, strobe half a period after it, decision |
| 74 | 3.66 us | final code written, DONE raised, replica and comparator idle |

DONE rose 3.66 us after reset release at all three corners (cal bench,
extracted), against the 4 us limit. The bias settles within 0.79 to 1.05 us
of the supply ramp (startup bench, extracted), well inside the 44 periods.
The code is held until the next RSTN. A pulse on RSTN with the supply up
repeats the whole search.

At a held code the cutoff moves with temperature, because the pair's gm
falls at constant bias current. With the code found at 27 C (tt) the cutoff
is 11.48 MHz at -40 C, 10.66 MHz at 0 C, 10.12 MHz at 27 C, 9.58 MHz at
55 C and 9.02 MHz at 85 C (`make recal-temperature`, extracted), about
-0.2% per degree. The cutoff leaves the 9.5 to 10.5 MHz window about 19 C
below and 32 C above the calibration temperature, so the receiver should
recalibrate after a temperature change of more than 15 C.

## Results at the sign-off corners

From `signoff run signoff/lpf.toml` (the CI run), on the bench named.

| figure | bench | source | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|---|---|
| calibrated code | ac | extracted | 15 | 13 | 19 | |
| calibrated -3 dB cutoff (MHz) | ac | extracted | 10.12 | 10.16 | 9.86 | 9.5 to 10.5 |
| cutoff error (%) | ac | extracted | +1.24 | +1.61 | -1.35 | +-3 (stretch) |
| reset release to DONE (us) | cal | extracted | 3.66 | 3.66 | 3.66 | 4.0 |
| supply power after calibration (mW) | cal | extracted | 1.43 | 1.17 | 1.70 | 4.0 at tt |
| DC gain (dB) | ac | extracted | -0.13 | -0.10 | -0.16 | 0 +-1 |
| attenuation at 40 MHz (dB) | ac | extracted | 48.1 | 47.8 | 49.0 | 40 |
| THD, 1 MHz, 200 mVpp (dBc) | thd | extracted | -55.4 | -54.3 | -55.8 | -40 |
| output noise, 1 to 20 MHz (uVrms) | noise | extracted, .noise estimate | 241 | 217 | 257 | 300 (stretch) |
| 10 MHz against 1 MHz from power-up (dB) | function | extracted | -2.87 | -2.81 | -3.32 | -4.0 to -2.2 |
| CMFB phase margin, worst load (deg) | cmfb | extracted | 77.2 | 76.4 | 77.1 | 45 |
| start-up to settled bias (us) | startup | extracted | 0.89 | 1.05 | 0.79 | 2.0 |
| output offset sigma, 30 samples (mV) | offset | extracted | 3.10 | | | 10 at tt |
| calibrated cutoff, 10 mismatch samples (MHz) | ac | extracted | 9.87 to 10.17 | | | 9.5 to 10.5 |
| model's calibrated cutoff against the transistors' (%) | model | model and extracted | -1.37 | +0.69 | +1.04 | +-3 |

The noise is an estimate from .noise at the held code with the calibration
clock stopped, because ngspice has no periodic noise analysis.

The controller's own figures (bench logic, model; bench flow, routed
layout): no failure in its self-checking bench around the model, no unknown
output after reset in Icarus, and through the kit's OpenROAD flow at 20 MHz
with a 5% derate 12.92 ns of setup slack and 0.12 ns of hold slack at the
slow and fast corners, with no routing or antenna violation.

## Cutoff over corners and mismatch

The calibration takes out the process and passive spread of gm/C. The
untrimmed cutoff is the filter's at the nominal code 14.

Over the three sign-off corners and the nine crossings of the specified ranges
the model, calibrated with the figures of each corner's own block runs,
gives (`make model-corners`, model):

| corner | untrimmed (MHz) | code | calibrated (MHz) | transistors' code and cutoff (MHz) |
|---|---|---|---|---|
| tt | 10.43 | 16 | 9.98 | 15, 10.12 |
| ss_cold | 10.00 | 13 | 10.23 | 13, 10.16 |
| ff_hot | 11.06 | 19 | 9.97 | 19, 9.86 |
| ss, 1.08 V, -40 C, passives low | 13.13 | 26 | 10.40 | 26, 10.31 |
| ss, 1.08 V, 85 C, passives low | 10.25 | 14 | 10.25 | 14, 10.09 |
| ff, 1.08 V, 85 C, passives low | 10.60 | 16 | 10.16 | 16, 9.96 |
| ff, 1.32 V, -40 C, passives low | 14.07 | 31 | 10.24 | 31, 10.18 |
| ff, 1.32 V, -40 C, passives high | 10.64 | 17 | 9.96 | 17, 9.92 |
| sf, 1.2 V, -40 C | 11.69 | 21 | 10.11 | 21, 10.07 |
| sf, 1.2 V, 85 C | 9.21 | 10 | 10.11 | 10, 10.04 |
| fs, 1.2 V, -40 C | 11.90 | 22 | 10.10 | 22, 10.02 |
| fs, 1.2 V, 85 C | 9.42 | 11 | 10.09 | 11, 9.95 |

The transistors' figures are the ac bench's: the CI run at the sign-off
corners and `make crossings` at the others (extracted). The untrimmed cutoff
spans 9.21 to 14.07 MHz, -7.9% to +40.7%, and the calibrated one 9.86 to
10.31 MHz on transistors. At the fast cold corner with low passives the
search uses code 31, the top of the bank, so a faster or colder part would
be left with a high cutoff.

Over 1000 fixed-seed mismatch draws at each sign-off corner, with the sigmas
of the recorded 30-sample block runs (`make model-mismatch`, model):

| corner | untrimmed mean, sigma (MHz) | calibrated mean, sigma (MHz) | calibrated range (MHz) | codes | draws outside 9.5 to 10.5 MHz |
|---|---|---|---|---|---|
| tt | 10.43, 0.056 | 10.07, 0.120 | 9.80 to 10.37 | 15, 16 | 0 |
| ss_cold | 10.00, 0.054 | 10.29, 0.120 | 10.04 to 10.63 | 12, 13 | 76 |
| ff_hot | 11.06, 0.060 | 10.05, 0.113 | 9.78 to 10.33 | 18, 19 | 0 |

At a single corner the calibration widens the spread: a draw's code falls
on one side or the other of a step of 2.2%, and the replica and the
comparator add their own mismatch to the filter's. What it removes is the
spread between corners, 9.21 to 14.07 MHz untrimmed. The transistors agree
at tt: over 30 mismatch samples their calibrated cutoff had a mean of
10.03 MHz and a sigma of 1.13% (`make cal-mismatch`, extracted), against
10.07 MHz and 1.19% for the model.

At ss_cold 7.6% of the model's draws lie above 10.5 MHz, those that took
code 12. The nominal calibrated cutoff there is already +1.6% on
transistors (+2.3% in the model), so the rounding of one code step and the
filter's own mismatch reach past 5%. The specification holds the cutoff over
mismatch at tt alone, where no draw left the window, and ss_cold's nominal
cutoff meets its row. We record the ss_cold tail as a yield risk of this
release (design failures note).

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
15.04 MHz at code 0 to 7.51 MHz at code 31. One code step moves it by about
2.2% near the calibrated codes (3.1% at code 0, 1.6% at code 31), and codes
13 to 17 fall within 9.5 to 10.5 MHz.

![Output noise density at tt](datasheet_noise.png)

The differential output noise density at tt at code 15, from .noise with
the calibration clock stopped (noise bench, extracted). It peaks at
76 nV/rtHz near 8.3 MHz.

![Calibration waveform at tt](datasheet_calibration.png)

The replica's held ramp against V_REF at each of the five trials, with the
strobes, COMP and the code bits, from reset release to DONE at tt (cal_wave
review bench, extracted, controller in d_cosim). In the first trial (code
16) the held ramp was 0.010 mV below V_REF as the comparator stored it on the
window's opening edge, and the comparator decided low, so the search ended on
15. The V_REF trace is 0.39 mV lower at the strobe, because the replica's
input switches pull the ladder down during the window, and that does not
reach the decision (comparator note). Both codes give a cutoff within the
limits (10.12 and 9.90 MHz).

![Model response at tt](datasheet_model_response.png)

The model's response at tt, calibrated and at code 14, with the
transistors' calibrated response (`make model-spectrum`, model).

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
