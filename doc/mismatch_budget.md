# Mismatch budget of the calibrated cutoff

The calibration copies the replica's measured gm/C into every bank, so a
random error between the replica, the ladder, the comparator and the filter
moves the calibrated cutoff one to one. We ran each source alone over 30
fixed-seed mismatch samples at tt, on the extracted lpf_gm with every other
block from its schematic, and compared their sum with the whole calibration
over the same 30 seeds.

## Sources

| source | run | sigma | in cutoff | budget |
|---|---|---|---|---|
| comparator's input-referred offset | `make review-comparator-mismatch` | 0.105 mV on 148.5 mV | 0.07% | 0.7% |
| replica's held ramp over pi V_STEP | `make mismatch-sources` (replica, ratio) | 0.00517 on 1.047 | 0.49% | 0.1% chopped replica, 0.3% against the filter |
| ladder's V_REF over V_STEP | `make mismatch-sources` (replica, ladder_ratio) | 0.00266 on 3.144 | 0.08% | 0.3% |
| filter's cutoff at a held code (15) | `make mismatch-sources` (held_ac, fc_mhz) | 0.056 MHz on 10.12 MHz | 0.55% | |
| root sum of squares | | | 0.75% | 0.8% |

The comparator's run drives the trip bench alone (schematic). The other three
come from one run of the replica and held-code benches, whose replica ramp
also carries the replica's own transconductor, its bank and the intsw
switches.

## Whole calibration

`make cal-mismatch` ran the ac bench over the same 30 seeds. The search ended
on code 15 or 16 in every sample, and the cutoff had a sigma of 0.113 MHz
(1.13%) about a mean of 10.03 MHz, with its worst samples at -1.67% and +2.15%
from 10 MHz. One code step moves the cutoff by about 2.2% at code 15, so the
quantisation alone is a uniform error of 0.64% sigma. Added to the sources'
0.75% it predicts 0.98%, within the scatter of a 30-sample sigma (about 13%)
of the measured 1.13%.

## Reading

- The comparator with stored offsets took its term from 19 mV (13% of the
  cutoff) to 0.07%, so it no longer sets the spread.
- The replica's ramp and the filter's own cutoff dominate. Both come from the
  transconductors' Gm (R1 and the pair) and the MIM banks, and neither is
  seen by the other, so they add. The architecture had booked 0.4% for the two
  together.
- The row cutoff_mismatch holds every one of 10 samples at tt within 9.5 to
  10.5 MHz. At 1.13% sigma with the mean at +0.3%, a sample leaves 5% only
  beyond four sigma.
