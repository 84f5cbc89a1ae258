# Corners and crossings

CI runs every bench at the three locked corners (tt, ss_cold and ff_hot, see
the README's results). The specified ranges allow more combinations than
those three, so we ran the block benches, the ac bench and the thd bench once
at each crossing below (`make crossings`, doc/runs/crossings.txt). lpf_gm is
extracted in every run except its own characterisation, which probes its
devices by name and runs on the schematic. No row gates this run, and it is
not part of CI.

| crossing | process | supply (V) | temperature (C) | resistors and capacitors |
|---|---|---|---|---|
| ss_cold_plow | ss | 1.08 | -40 | low (bcs) |
| ss_hot_plow | ss | 1.08 | 85 | low (bcs) |
| ff_hot_lowv | ff | 1.08 | 85 | low (bcs) |
| ff_cold_plow | ff | 1.32 | -40 | low (bcs) |
| ff_cold_phigh | ff | 1.32 | -40 | high (wcs) |
| ff_cold_plow_lowv | ff | 1.08 | -40 | low (bcs) |
| ss_hot_phigh | ss | 1.08 | 85 | high (wcs) |
| ss_hot_phigh_highv | ss | 1.32 | 85 | high (wcs) |
| sf_cold, sf_hot | sf | 1.2 | -40, 85 | typical |
| fs_cold, fs_hot | fs | 1.2 | -40, 85 | typical |

ff_cold_plow and ff_cold_plow_lowv are the fastest gm/C at each supply, and
ss_hot_phigh and ss_hot_phigh_highv the slowest. cal, function and noise
were not run at the crossings. Each repeats the ac bench's calibration
transient, and ac prints the code and the settling time as well.

## Calibrated filter

| crossing | code | cutoff (MHz) | error (%) | DC gain (dB) | attenuation at 40 MHz (dB) | THD (dBc) |
|---|---|---|---|---|---|---|
| ss_cold_plow | 25 | 9.98 | -0.19 | -0.06 | 48.8 | -51.9 |
| ss_hot_plow | 13 | 10.00 | +0.01 | -0.22 | 48.3 | -53.7 |
| ff_hot_lowv | 14 | 10.06 | +0.56 | -0.29 | 47.7 | -53.5 |
| ff_cold_plow | 29 | 9.95 | -0.51 | -0.05 | 48.9 | -54.0 |
| ff_cold_phigh | 15 | 10.00 | -0.04 | -0.09 | 48.4 | -56.5 |
| ff_cold_plow_lowv | 27 | 9.94 | -0.57 | -0.10 | 48.7 | -52.7 |
| ss_hot_phigh | 4 | 9.98 | -0.15 | -0.27 | 48.0 | -55.0 |
| ss_hot_phigh_highv | 6 | 9.87 | -1.34 | -0.16 | 49.0 | -57.5 |
| sf_cold | 19 | 10.04 | +0.41 | -0.07 | 48.5 | -54.1 |
| sf_hot | 9 | 10.07 | +0.66 | -0.21 | 48.1 | -55.8 |
| fs_cold | 20 | 9.97 | -0.35 | -0.08 | 48.7 | -54.4 |
| fs_hot | 10 | 9.94 | -0.63 | -0.20 | 48.5 | -55.9 |

Every crossing calibrates within 9.87 to 10.07 MHz, inside the cutoff limit
(9.5 to 10.5 MHz) and the stretch row's 3%, settles 3.66 us after reset
release and meets the DC gain, attenuation and THD rows. The code runs from
4 (ss_hot_phigh) to 29 (ff_cold_plow), mostly with temperature, because Gm
falls as the part warms at constant bias current. Both ends leave at least
two codes of the bank spare: the trim run puts the filter's ideal code at
3.95 and 28.71 there, and the replica's decision point within -0.27 to
+0.31 LSB of the ideal code at every crossing (`make trim`,
doc/runs/trim.txt).

## Blocks

| crossing | comparator trip error (uV) | decision (ns) | CMFB margin (deg) | lowest CMFB DC gain | start-up (us) |
|---|---|---|---|---|---|
| ss_cold_plow | +6.7 | 1.21 | 74.0 | 16.5 | 0.75 |
| ss_hot_plow | +1.1 | 0.94 | 98.7 | 3.7 | 0.94 |
| ff_hot_lowv | -6.7 | 0.53 | 91.4 | 5.3 | 0.85 |
| ff_cold_plow | -7.1 | 0.30 | 71.2 | 22.0 | 0.72 |
| ff_cold_phigh | +1.1 | 0.29 | 73.8 | 22.0 | 1.07 |
| ff_cold_plow_lowv | -7.3 | 0.52 | 73.2 | 16.8 | 0.71 |
| ss_hot_phigh | -0.6 | 0.93 | 99.6 | 3.7 | 1.16 |
| ss_hot_phigh_highv | +1.2 | 0.58 | 80.0 | 15.9 | 1.13 |
| sf_cold | -6.7 | 0.49 | 73.2 | 18.7 | 0.88 |
| sf_hot | -6.7 | 0.53 | 79.5 | 13.6 | 0.94 |
| fs_cold | +1.1 | 0.51 | 74.6 | 19.4 | 0.88 |
| fs_hot | +1.1 | 0.47 | 95.0 | 4.6 | 1.00 |

The comparator trips within 7.3 uV of V_REF, against 0.3% of V_REF (about
0.4 mV) that its note aims at. The common-mode loop keeps at least 71 deg
(limit 45 deg), with a DC gain of 3.7 or more against the bench's floor of 2,
and every bias settles within 1.16 us (limit 2 us).

| crossing | lpf_gm A0 | lpf_gm Gm (uS) | tail margin (mV) | load margin (mV) | held ramp droop (%) | input swap after the gap starts (ns) |
|---|---|---|---|---|---|---|
| ss_cold_plow | 324 | 143.9 | 137 | 156 | -0.143 | 7.1 |
| ss_hot_plow | 81 | 115.1 | 101 | 103 | -0.024 | 9.9 |
| ff_hot_lowv | 66 | 119.4 | 171 | 101 | -0.568 | 8.4 |
| ff_cold_plow | 568 | 152.0 | 348 | 221 | -0.235 | 4.8 |
| ff_cold_phigh | 256 | 137.9 | 348 | 221 | -0.076 | 4.8 |
| ff_cold_plow_lowv | 194 | 149.3 | 207 | 152 | -0.190 | 6.0 |
| ss_hot_phigh | 67 | 106.5 | 101 | 103 | 0.131 | 10.0 |
| ss_hot_phigh_highv | 125 | 108.3 | 240 | 165 | 0.094 | 7.6 |
| sf_cold | 355 | 139.8 | 225 | 183 | -0.096 | 5.7 |
| sf_hot | 97 | 112.6 | 189 | 127 | 0.002 | 8.0 |
| fs_cold | 255 | 142.2 | 260 | 192 | -0.110 | 5.6 |
| fs_hot | 87 | 114.6 | 224 | 140 | -0.216 | 8.0 |


A0 and the headroom margins come from the schematic of lpf_gm (no wire
loads), the droop and the swap from the replica run on the extracted core at
code 14. A0 falls to 66 at ff_hot_lowv and 67 at ss_hot_phigh, a third of
the architecture's 200, and rises to 568 at ff_cold_plow (architecture
departures, section Output-conductance cancellation). The calibration still
holds the cutoff at each. The droop runs from the window's close to the
strobe a period later. It contains the leakage of the off bank switches at
the hot crossings with fast NMOS (design failures, section Bank plates
leaking at ff_hot) and the charge that the comparator's plates share with
the bank when they leave the reference half a period after the close, which
is zero at the trip point and grows with the ramp's distance from V_REF (33
mV at ss_cold_plow at code 14). The input swaps 4.8 to 10.0 ns after the gap
starts and has settled on its crossed step long before the gap's end, 50 ns
after its start (`make crossover` at the cold crossings).

## What failed

Nothing stopped working at any crossing, and no binding or stretch row was
missed.
