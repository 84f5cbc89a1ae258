# Replica fidelity

The calibration trusts the replica integrator to see the same gm/C as the
filter. One lpf_gm charges the replica's bank from the ladder's V_STEP for
a low phase of the clock, straight, and after a gap of one whole period for
a high phase, crossed. In the gap the cell side is cut off from the bank and
shorted, and the input crosses over. The two halves add up to one period at
any duty cycle. The comparator judges the held ramp one
period after the close, and the search keeps a bit while the ramp passes
V_REF. The benches below drive the window's lines from sources with a 50 ns
period and 100 ps edges, so each half lasts 25 ns. The filter's cutoff, on the
other hand, is set by its four integrating nodes and by how its cells behave
at 10 MHz. Every difference between the two moves the code that the search
finds away from the filter's ideal code. The differences below are all
systematic, and at each locked corner they add up to the tracking that the
trim search finds.

The replica's node is sized as a filter node whose share is
replica_c0 / (1 + replica_excess), 3.85 pF per side. lpf_replica's fixed part
is bank_fixed of that share less replica_par (0.573 pF, the node's non-MIM
capacitance in the window), half of replica_chop (0.167 pF, the cell side)
and half an LSB, with replica_par and replica_chop taken from the node run at
tt. The load gates MLP and MLN on the bank nodes are NMOS gates of 16u/2u.

replica_excess = 0.0395 is a correction fitted at tt. It stands for the
filter's excess cutoff from its cells' excess phase at tt, which the replica
cannot see. Shrinking the share by it moves the replica's node as much as a
trim of -6.45 quarter-LSB steps (1.61 LSB) would at the nominal code
(excess_trim_steps in the trim run, the same at every corner). replica_trim
reads 0 only because this correction is carried in the share, not because
the replica needs none. The model bench at tt computes the excess cutoff
from the gm run's excess delay and stops when it differs from replica_excess
by more than a quarter LSB, 0.58% of the cutoff (model note, section The
excess allowance). At tt the fidelity run gives 3.95% (next sections).

Every figure below comes from one recorded run, `make fidelity`
(doc/runs/fidelity.txt), of the command bench review/fidelity.py at tt,
ss_cold and ff_hot, except the tracking at the twelve crossings and
excess_trim_steps, which come from the trim run (`make trim`,
doc/runs/trim.txt). Both runs simulate lpf_gm from its extracted layout
(capacitance only) and every other block from its schematic. Nothing was run
over mismatch, and the fidelity bench was not run at the crossings.

## Method

The bench runs these, two ngspice processes at a time:

- The trim search of review/trim.py: the replica's held ramp
  (benches/model/replica.sp) and the filter's cutoff at a held code
  (benches/held.inc, .ac) at codes 10 and 22 and then at the two codes around
  the first estimate. Its replica runs carry extra measures of the ladder's
  step averaged over the two charging halves, which do not change the
  simulation. The decision point, the ideal code and the tracking are exactly
  those of trim.py.
- The gm run (benches/model/gm.sp): Gm, A0 and the excess delay T_EXCESS.
- The node run (review/node_cap.sp) at code 14 with pieces taken out of the
  netlist: the extracted wiring of lpf_gm, every cparasitic wire load, the
  bank's off bits, the replica's load gates (MLP, MLN, 16u/2u), the switches
  on the replica's cell side and bank nodes, the output load, and every cell
  (lpf_gm replaced by DC paths alone). One more run strips all of these at
  once and leaves the MIM. A DC path is 1 MOhm, which adds only a real part
  to a node's admittance. The node deck's replicas take lpf_top's
  replica_trim, as the ramp runs have them, and the cell side is the
  replica's node with its window open less the same node with it shut, whose
  bank is held at VCM through 1 MOhm.
- One lpf_gm alone (review/cell_cap.sp) without its extracted wiring, with
  its outputs driven, its inputs driven, and connected as node x's damping
  cell, each port that is not driven held at VCM as in the node run.
- The node run with the comparator at the replica's code and at the filter's
  code, each the code next to its crossing.
- Three more runs of the replica at the code next to its crossing: one
  straight window of the same charging time (INTEG high for one period from
  the window's opening, CHOP low, the ramp held for one period as in the
  window as built), whose ramp is also written out, and the window as built
  with RSTI's fall and INTEG's four edges moved 0.4 ns late and 0.4 ns early
  against CHOP.

The filter's cutoff is computed from the biquad equations of the model note:
each cell is Gm e^(-s T_EXCESS) with Gm/A0 at its output, three cells on
each node x and one on each node y, and the node capacitances of the node run
at the filter's code, with the damping cell's lag (2 Gm T_EXCESS) added back
to each node x (model note, section Equations).

## Non-MIM capacitance of each node

Per side, at code 14, in fF with the percentage of the node in brackets.
"cell outputs" and "cell inputs" are the devices alone, from the lone cell
times the number of cells on the node. "damping lag" is the damping cell's
lagging transconductance, which the node run reads as negative capacitance.
"extracted wiring" is lpf_gm's own wiring, "wire loads" the schematic
cparasitic (almost all on the off bits' plates), and "bank residue" the off
bits' MIM in series with their switches. The replica's node is read with its
window open.

tt:

| part | A x | A y | B x | B y | replica |
|---|---|---|---|---|---|
| MIM | 1603 (71.8) | 7085 (93.0) | 4744 (88.0) | 2335 (74.0) | 3242 (84.4) |
| cell outputs | 237.8 (10.65) | 79.3 (1.04) | 237.8 (4.41) | 79.3 (2.51) | 79.3 (2.06) |
| cell inputs | 363.1 (16.27) | 363.1 (4.76) | 363.1 (6.74) | 181.6 (5.75) | |
| damping lag | -108.1 (-4.84) | | -108.1 (-2.01) | | |
| bank residue | 6.6 (0.30) | 22.2 (0.29) | 15.7 (0.29) | 9.3 (0.29) | 11.6 (0.30) |
| extracted wiring | 123.3 (5.52) | 55.3 (0.73) | 123.3 (2.29) | 43.9 (1.39) | 32.6 (0.85) |
| wire loads | 6.3 (0.28) | 16.7 (0.22) | 12.4 (0.23) | 8.1 (0.26) | 9.6 (0.25) |
| replica switches | | | | | 71.1 (1.85) |
| comparator | | | | | 1.2 (0.03) |
| load gates | | | | | 389.5 (10.15) |
| output load | | | | 500.0 (15.84) | |
| sum of the parts | 2232.4 | 7621.6 | 5388.7 | 3157.1 | 3837.1 |
| node run | 2232.4 | 7621.6 | 5388.7 | 3157.1 | 3839.2 |

ss_cold:

| part | A x | A y | B x | B y | replica |
|---|---|---|---|---|---|
| MIM | 1762 (74.8) | 7788 (93.9) | 5215 (89.5) | 2566 (76.2) | 3563 (86.0) |
| cell outputs | 230.2 (9.78) | 76.7 (0.93) | 230.2 (3.95) | 76.7 (2.28) | 76.7 (1.85) |
| cell inputs | 332.1 (14.11) | 332.1 (4.01) | 332.1 (5.70) | 166.0 (4.93) | |
| damping lag | -99.1 (-4.21) | | -99.1 (-1.70) | | |
| bank residue | 6.6 (0.28) | 22.3 (0.27) | 15.8 (0.27) | 9.3 (0.28) | 11.7 (0.28) |
| extracted wiring | 116.0 (4.93) | 52.4 (0.63) | 116.1 (1.99) | 41.0 (1.22) | 29.9 (0.72) |
| wire loads | 6.9 (0.29) | 18.4 (0.22) | 13.6 (0.23) | 8.9 (0.26) | 10.6 (0.26) |
| replica switches | | | | | 71.2 (1.72) |
| comparator | | | | | 1.3 (0.03) |
| load gates | | | | | 374.7 (9.04) |
| output load | | | | 500.0 (14.85) | |
| sum of the parts | 2354.2 | 8289.8 | 5823.3 | 3367.6 | 4139.0 |
| node run | 2354.2 | 8289.8 | 5823.3 | 3367.6 | 4144.1 |

ff_hot:

| part | A x | A y | B x | B y | replica |
|---|---|---|---|---|---|
| MIM | 1445 (68.4) | 6382 (91.7) | 4274 (86.2) | 2104 (71.4) | 2921 (82.6) |
| cell outputs | 245.0 (11.59) | 81.7 (1.17) | 245.0 (4.94) | 81.7 (2.77) | 81.7 (2.31) |
| cell inputs | 397.5 (18.81) | 397.5 (5.71) | 397.5 (8.02) | 198.8 (6.74) | |
| damping lag | -117.3 (-5.55) | | -117.3 (-2.37) | | |
| bank residue | 6.6 (0.31) | 22.2 (0.32) | 15.8 (0.32) | 9.3 (0.31) | 11.6 (0.33) |
| extracted wiring | 130.6 (6.18) | 58.2 (0.84) | 130.6 (2.64) | 46.7 (1.58) | 35.3 (1.00) |
| wire loads | 5.6 (0.27) | 15.0 (0.22) | 11.1 (0.22) | 7.2 (0.25) | 8.7 (0.24) |
| replica switches | | | | | 70.8 (2.00) |
| comparator | | | | | 1.2 (0.03) |
| load gates | | | | | 405.3 (11.46) |
| output load | | | | 500.0 (16.96) | |
| sum of the parts | 2113.4 | 6956.2 | 4956.8 | 2947.9 | 3535.7 |
| node run | 2113.4 | 6956.2 | 4956.8 | 2947.9 | 3537.0 |

The bench fails if the parts of any node miss its node run by more than 0.2%.
The filter's nodes close within 0.001%. The replica's parts fall 1.3 to 5.0
fF (0.04 to 0.12%) short, because in the replica the cell's inputs reach VCM
through the input switches, and the lone cell's inputs sit on VCM directly.
Removing every cell from the node run gives the cells' total within 0.02 fF
of the cell parts and wiring on every filter node.

The MIM moves by about 10% from tt to ss_cold (+9.9%) and ff_hot (-9.9%),
while the cells and their wiring move by 3 to 10% the other way and the
replica's load gates by about 4%, the schematic wire loads move with the MIM,
and the switches and the output load hardly move at all. What matters for
tracking is the non-MIM share of each node as the calibration weighs it. The
replica's is taken with half its cell side added, as lpf_replica sizes it.
The filter's is weighed by each node's share of the cutoff, -d ln fc / d ln C
from the biquad equations with the measured Gm, A0 and T_EXCESS: node y of
section A carries 0.48 to 0.49 of it and node y of section B 0.52, while the
two x nodes carry 0.003 to 0.045. So the cutoff depends almost wholly on the
two y nodes, about half each, and the x nodes' large non-MIM share hardly
counts.

| non-MIM share (%) | tt | ss_cold | ff_hot |
|---|---|---|---|
| node x, section A (lag left out) | 31.5 | 28.2 | 35.2 |
| node y, section A | 7.0 | 6.1 | 8.3 |
| node x, section B (lag left out) | 13.7 | 12.0 | 15.8 |
| node y, section B (output load in) | 26.0 | 23.8 | 28.6 |
| filter, as the cutoff weighs the nodes | 16.8 | 15.1 | 18.9 |
| replica, with half its cell side | 17.3 | 15.7 | 19.3 |

With the load gates the replica's share lies about 0.5 points above the
filter's at every corner, so a MIM corner moves the replica's node a little
less than the filter's. In the tracking below this is part of the two node
rows.

## The replica against a filter node

| difference | tt | ss_cold | ff_hot |
|---|---|---|---|
| replica's code (next to its crossing) | 15 | 13 | 17 |
| held ramp as built (mV) | 147.52 | 157.16 | 138.21 |
| held ramp of one straight window (mV) | 151.19 | 161.09 | 142.00 |
| charge lost at the chop (% of the ramp) | 2.43 | 2.44 | 2.67 |
| cell side per side (fF) | 164.8 | 162.2 | 169.9 |
| half the cell side (% of the node with it) | 2.05 | 1.97 | 2.19 |
| ladder's step over the two halves as built, against the straight window (%) | -0.15 | -0.17 | -0.13 |
| replica's droop at the window's end (%) | 1.55 | 2.05 | 2.02 |
| the part of it that A0 explains, ramp/(2 A0 V_STEP) (%) | 1.13 | 0.94 | 1.37 |
| filter's cutoff from finite A0 (%) | -2.13 | -1.81 | -2.52 |
| the same times A0 | -2.95 | -3.01 | -2.88 |
| T_EXCESS (ns) | 0.354 | 0.303 | 0.403 |
| filter's excess cutoff from T_EXCESS (%) | +3.95 | +3.48 | +4.46 |
| held ramp with the window 0.4 ns late (%) | +0.001 | 0.000 | +0.004 |
| held ramp with the window 0.4 ns early (%) | +0.16 | +0.07 | +0.18 |
| ladder's step in the straight window against before it (%) | -0.18 | -0.21 | -0.17 |
| window's edges: what is left of the ramp (%) | -0.09 | -0.20 | -0.44 |
| filter at the held code against its equations (%) | -0.68 | -0.61 | -0.92 |

Charge lost at the chop. Compared with one straight window of the same
charging time, the window as built loses 2.4 to 2.7% of the ramp. At
reconnection the cell side joins the bank at zero difference, which accounts
for 1.97 to 2.19% (half the cell side over the node). The ladder's step,
averaged over the two halves, lies 0.13 to 0.17% lower than in the straight
window, because the cell's inputs draw their charge from the taps when the
input crosses inside the gap. 0.23 to 0.35% is left, which the bench does
not split further. The cell side is 162 to 170 fF per side: the cell's
outputs with their wiring (about 112 fF at tt) and the inner side of the
window, idle and hold switches, among them the idle short's NMOS of 8u and
PMOS of 48u.

Droop and A0. The replica's droop comes from a parabola through the straight
window's ramp from 3 ns after the opening to 1 ns before the close, as the
ramp's fall from its initial slope at the window's end. Finite A0 explains
only 0.9 to 1.4% of it. A hand run of the same deck at tt, made before the
node was sized as it is now, fitted the ramp against the integral of the
ladder's step instead of time and gave 1.51% against 1.54%, so the sag does
not explain the rest, and the bench does not split it further. The filter's
cutoff falls by 2.88/A0 to 3.01/A0, as the biquad equations give at the
measured Gm, A0 and node capacitances.

Excess phase. The filter's cutoff rises 10.9 to 11.3% for 1 ns of excess
delay (biquad equations), 3.5 to 4.5% at the measured T_EXCESS. The replica
does not see the cell's delay, because no input edge lies inside a charging
half and a delay only moves the current's edges inside the gap. Moving the
window's edges 0.4 ns late against CHOP, as a 0.4 ns shorter cell delay
would, changes the held ramp by at most 0.004% (0.011% per ns). Moving them
0.4 ns early changes it by 0.07 to 0.18%, but for another reason. INTEG then
falls 0.4 ns before CHOP rises, so WINDOW (INTEG or CHOP) drops for about
0.35 ns at the start of the gap. The comparator's window line toggles, and in
a hand run at tt with the window line written out (on the previous window,
whose first half was the same) the held ramp at the end of the first half
came out 0.27 mV higher, at that glitch. A delay of the cell cannot do this,
and in the design INTEG falls for the gap a gate delay after CHOP rises
(controller note, section Sequence), so the window line does not drop.

Window's edges. What is left of the ramp against Gm V_STEP T / (C/2) after
the chop, the droop and the ladder's sag is -0.09% at tt, -0.20% at ss_cold
and -0.44% at ff_hot, with C the node run's replica node at the replica's
code. The row also holds what the ramp loses in the hold of one period
before it is read, which is largest at ff_hot, where the off bits' switches
leak (design failures, section Bank plates leaking at ff_hot). Against the
previous fidelity record, in which the hold was half a period, the straight
window's held ramp came out 0.38 mV lower at ff_hot and within 0.02 mV at tt
and ss_cold, which moved this row by -0.26 points at ff_hot. In the hand run
at tt (previous window) the bank's switches opened and closed about 0.4 ns
after each INTEG edge, through the drivers and lpf_intsw, so each half kept
its 25 ns.

The held-code filter sits 0.6 to 0.9% below its biquad equations. That
residue holds what the equations leave out, for example the cells' coupling
capacitance between nodes and Gm at 10 MHz against 100 kHz.

## Tracking

Each row is the term's share of the tracking (decision point less the
filter's ideal code, in LSB). Positive rows move the decision above the ideal
code, which puts the calibrated cutoff below 10 MHz. The bench interpolates
both codes as trim.py does: the decision is
code - 0.5 + N_r (ramp / V_REF - 1) and the ideal code
code + N_f (fc / 10 MHz - 1), with N the node's size in codes from the
search's two runs around each crossing (N_r 42.9 to 50.1, N_f 39.0 to 44.8).
Each starts from ideal cells on the measured nodes, and the terms below it
are taken in turn, each as the difference that its factor makes. The trim row
is replica_trim, 0 in this design. Beside it the bench prints
excess_allowance_lsb, the replica_excess correction, which is how far sizing
the replica's share for the filter's excess cutoff at tt
(replica_c0 / (1 + replica_excess) instead of replica_c0) moves the decision
at the corner's Gm and ladder. Taken there it comes to 1.64 to 1.74 LSB,
against the 1.61 LSB that the trim run books at the nominal code. The two node
rows measure the nodes against the design: lpf_replica's sizing of the
replica's node, and each filter node's share of the bank. The window's edges
and the filter's rest are what is left, so the terms add up to trim.py's
tracking exactly. The last row checks the arithmetic.

| term (LSB) | tt | ss_cold | ff_hot |
|---|---|---|---|
| replica_trim (0) | 0.000 | 0.000 | 0.000 |
| allowance for the filter's excess cutoff at tt | +1.677 | +1.737 | +1.636 |
| ladder's 22/7 and the Butterworth constants | -0.014 | -0.014 | -0.013 |
| replica's node against lpf_replica's sizing | +0.035 | -3.231 | +3.737 |
| filter's nodes against their shares | +0.000 | +3.120 | -3.439 |
| (the two node rows together, not added again) | (+0.036) | (-0.112) | (+0.298) |
| chop: the ladder's sag from the crossing | -0.068 | -0.076 | -0.066 |
| chop: the rest against half the cell side | -0.108 | -0.136 | -0.185 |
| replica's droop | -0.711 | -0.895 | -1.033 |
| ladder's sag in the window | -0.080 | -0.091 | -0.086 |
| window's edges | -0.039 | -0.087 | -0.218 |
| filter's loss from A0 | +0.878 | +0.703 | +1.128 |
| filter's excess phase | -1.594 | -1.328 | -1.942 |
| A0 and excess phase together | -0.082 | -0.058 | -0.118 |
| filter at the held code against its equations | +0.284 | +0.240 | +0.420 |
| sum of the terms | +0.179 | -0.117 | -0.177 |
| tracking as trim.py finds it | +0.179 | -0.117 | -0.177 |
| difference | 0.000 | 0.000 | 0.000 |

At tt the replica's node row is +0.035 LSB, so the node run's replica node
lies within 0.1% of what lpf_replica counts on with replica_par and half of
replica_chop. The two node rows are large at ss_cold and ff_hot because each
counts the MIM corner, about 10% of the node. The MIM moves both nodes alike,
and together they move by only -0.15 and +0.26 LSB from tt. Relative to its
size the replica's node moves 0.3 to 0.4 points less than the filter's, as
its larger non-MIM share gives, but it spans more codes than the filter's
nodes (N_r against N_f), so the same relative move is worth more LSB on the
replica's side, and that wins at both corners.

The allowance stands against the largest difference that the replica cannot
see, the filter's excess phase (-1.33 to -1.94 LSB), and at tt the two leave
+0.08 LSB. Droop and A0 nearly cancel (+0.17, -0.19 and +0.10 LSB), because
the replica's droop is larger than A0 alone predicts. The chop, the ladder's
sag and the window's edges add -0.30 to -0.55 LSB, and the filter at the held
code +0.24 to +0.42 LSB. The corner-dependent part of the tracking comes
mostly from the excess phase against its allowance (0.71 LSB between ss_cold
and ff_hot), the two nodes (0.41 LSB), the droop against A0 (0.29 LSB) and
the window's edges (0.13 LSB), which partly cancel. With a trim of 0 the
tracking is +0.179 LSB at tt, -0.117 LSB at ss_cold and -0.177 LSB at
ff_hot, as the trim run also gives it at those corners. At the twelve
crossings the trim run puts it within -0.272 LSB (ff_hot_lowv) to +0.312 LSB
(ff_cold_plow_lowv) (`make trim`, doc/runs/trim.txt). All of this is with
the replica_excess correction in the share, and without it the decision
would sit lower by the allowance row.
