# Corners and crossings

CI runs every bench at the three locked corners (tt, ss_cold and ff_hot, see
the README's results). The specified ranges allow more combinations than
those three, so we ran the block benches, the ac bench and the thd bench once
at each crossing below (`make crossings`, doc/runs/crossings.txt). lpf_gm is
extracted in every run except its own characterisation, which probes its
devices by name and runs on the schematic. No row is judged in this run, and
it is not part of CI.

| crossing | process | supply (V) | temperature (C) | resistors and capacitors |
|---|---|---|---|---|
| ss_cold_plow | ss | 1.08 | -40 | low (bcs) |
| ss_hot_plow | ss | 1.08 | 85 | low (bcs) |
| ff_hot_lowv | ff | 1.08 | 85 | low (bcs) |
| ff_cold_plow | ff | 1.32 | -40 | low (bcs) |
| ff_cold_phigh | ff | 1.32 | -40 | high (wcs) |
| sf_cold, sf_hot | sf | 1.2 | -40, 85 | typical |
| fs_cold, fs_hot | fs | 1.2 | -40, 85 | typical |

cal, function and noise were not run at the crossings. Each repeats the ac
bench's calibration transient, and ac prints the code and the settling time
as well.

## Calibrated filter

| crossing | code | cutoff (MHz) | error (%) | DC gain (dB) | attenuation at 40 MHz (dB) | THD (dBc) |
|---|---|---|---|---|---|---|
| ss_cold_plow | 26 | 10.31 | +3.13 | -0.06 | 47.7 | -52.1 |
| ss_hot_plow | 14 | 10.09 | +0.88 | -0.22 | 48.0 | -53.8 |
| ff_hot_lowv | 16 | 9.96 | -0.43 | -0.29 | 48.1 | -53.4 |
| ff_cold_plow | 31 | 10.18 | +1.79 | -0.05 | 48.2 | -54.2 |
| ff_cold_phigh | 17 | 9.92 | -0.84 | -0.09 | 48.7 | -56.5 |
| sf_cold | 21 | 10.07 | +0.73 | -0.07 | 48.4 | -54.1 |
| sf_hot | 10 | 10.04 | +0.41 | -0.21 | 48.2 | -55.8 |
| fs_cold | 22 | 10.02 | +0.23 | -0.08 | 48.5 | -54.5 |
| fs_hot | 11 | 9.95 | -0.51 | -0.20 | 48.5 | -55.9 |

Every crossing calibrates within the cutoff limit (9.5 to 10.5 MHz), settles
3.66 us after reset release and meets the DC gain, attenuation and THD rows.
ss_cold_plow lies 0.13% outside the stretch row's 3%.

ff_cold_plow needs code 31, the top of the bank. Its cutoff is still 1.8%
high there, so the bank has no code left for a part that is faster still. The
code used runs from 10 (sf_hot) to 31 over the crossings, mostly with
temperature, because Gm falls as the part warms at constant bias current. The
architecture planned about 1.30 C for this crossing (review finding R8). The
bank reaches 1.36 C, but the trim of -22 quarter-LSB steps and the filter's
own excess cutoff at a code use the rest. We record it as a limit of the
range, not a failure, since the row holds.

## Blocks

| crossing | comparator trip error (uV) | decision (ns) | CMFB margin (deg) | start-up (us) |
|---|---|---|---|---|
| ss_cold_plow | +6.7 | 1.21 | 74.0 | 0.74 |
| ss_hot_plow | +1.1 | 0.94 | 98.7 | 0.94 |
| ff_hot_lowv | -6.7 | 0.53 | 91.4 | 0.84 |
| ff_cold_plow | -7.1 | 0.30 | 71.2 | 0.71 |
| ff_cold_phigh | +1.1 | 0.29 | 73.8 | 1.05 |
| sf_cold | -6.7 | 0.50 | 73.2 | 0.86 |
| sf_hot | -6.7 | 0.53 | 79.5 | 0.93 |
| fs_cold | +1.1 | 0.51 | 74.6 | 0.86 |
| fs_hot | +1.1 | 0.47 | 95.0 | 0.99 |

The comparator trips within 7.1 uV of V_REF, against 0.3% of V_REF (about
0.4 mV) that its note aims at. The common-mode loop keeps at least 71 deg
(limit 45 deg) and every bias settles within 1.05 us (limit 2 us).

| crossing | lpf_gm A0 | lpf_gm Gm (uS) | tail margin (mV) | load margin (mV) | held ramp droop (%) |
|---|---|---|---|---|---|
| ss_cold_plow | 324 | 143.9 | 137 | 156 | -0.001 |
| ss_hot_plow | 81 | 115.1 | 101 | 103 | -0.006 |
| ff_hot_lowv | 66 | 119.4 | 171 | 101 | -0.257 |
| ff_cold_plow | 568 | 152.0 | 348 | 221 | -0.002 |
| ff_cold_phigh | 256 | 137.9 | 348 | 221 | -0.001 |
| sf_cold | 355 | 139.8 | 225 | 183 | 0.000 |
| sf_hot | 97 | 112.6 | 189 | 127 | -0.014 |
| fs_cold | 255 | 142.2 | 260 | 192 | -0.001 |
| fs_hot | 87 | 114.6 | 224 | 140 | -0.113 |

A0 and the headroom margins come from the schematic of lpf_gm (no wire
loads), the droop from the replica run on the extracted core. A0 falls to 66
at ff_hot_lowv, a third of the architecture's 200, and rises to 568 at
ff_cold_plow (architecture departures, section Output-conductance
cancellation). The calibration still holds the cutoff at both. The held ramp
droops most at the hot crossings with fast NMOS, through the off bank
switches (design failures, section Bank plates leaking at ff_hot), and 0.26%
is about a tenth of an LSB.

## What failed

Nothing stopped working at any crossing, and no binding row was missed. The
stretch row cutoff_error was missed at ss_cold_plow (+3.13% against 3%), and
ff_cold_plow used the top code of the bank.
