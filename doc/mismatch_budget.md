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
| replica's held ramp over pi V_STEP | `make mismatch-sources` (replica, ratio) | 0.00496 on 1.016 | 0.49% | 0.1% chopped replica, 0.3% against the filter |
| ladder's V_REF over V_STEP | `make mismatch-sources` (replica, ladder_ratio) | 0.00266 on 3.143 | 0.08% | 0.3% |
| filter's cutoff at a held code (14) | `make mismatch-sources` (held_ac, fc_mhz) | 0.0553 MHz on 10.00 MHz | 0.55% | |
| root sum of squares | | | 0.74% | 0.8% |

The comparator's run drives the trip bench alone (schematic). The other three
come from one run of the replica and held-code benches, whose replica ramp
also carries the replica's own transconductor, its bank and the intsw
switches.

## Whole calibration

`make cal-mismatch` ran the ac bench over the same 30 seeds at tt, and over
30 seeds at ss_cold and at ff_hot.

| corner | codes (samples) | mean (MHz) | sigma | worst against 10 MHz |
|---|---|---|---|---|
| tt | 14 (29), 15 (1) | 9.998 | 0.61% | -1.56% |
| ss_cold | 12 (28), 13 (2) | 10.077 | 0.74% | +1.95% |
| ff_hot | 16 (26), 17 (4) | 10.068 | 0.80% | +1.79% |

Every sample lies within 9.5 to 10.5 MHz. One code step moves the cutoff by
about 2.3% near code 14, and the nominal decision point sits within 0.18 LSB
of the filter's ideal code at each corner (trim run). The replica, ladder and
comparator together move the decision point by about 0.5% sigma, a fifth of a
code, so most samples keep the nominal code and their cutoff spreads as the
filter's own at that code (0.55%). Only the samples that step to the next
code add the step, which is why the measured sigma lies below the 1.0% that
the sources and a uniform quantisation error of 0.68% would give together.

## Reading

- The comparator with stored offsets took its term from 19 mV (13% of the
  cutoff) to 0.07%, so it no longer sets the spread.
- The replica's ramp and the filter's own cutoff dominate. Both come from the
  transconductors' Gm (R1 and the pair) and the MIM banks, and neither is
  seen by the other, so they add. The architecture had booked 0.4% for the two
  together.
- The row cutoff_mismatch holds every one of 10 samples at tt within 9.5 to
  10.5 MHz. At 0.61% sigma with the mean at 0.0%, a sample leaves 5% only
  beyond eight sigma. At ss_cold the 16 samples of another seed (`make
  review-ss-cold-seed-31`) also stayed inside, at 1.10% sigma and -2.21% at
  worst.
