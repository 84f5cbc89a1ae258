# Real-number model

model/lpf_top.sv is a SystemVerilog model of lpf_top for the chip's own
simulations. It has the ports of the transistor-level lpf_top, with `real`
signals where the circuit has analog ones (VDD, VSS, INP, INN, OUTP, OUTN,
VCM and IREF, the last in amperes) and logic where it has control lines
(CODE[4:0], RSTI, INTEG, CHOP, STROBE and COMP). The controller is not part
of it: a chip simulation connects rtl/lpf_cal_ctrl.sv, unchanged, as
model/tb_model.sv does.

We run it in Icarus Verilog 13 (`iverilog -g2012`). The controller already
runs in Icarus under d_cosim, Icarus takes `real` ports and `$dist_normal`,
and the model bench sets the parameters of every corner with `-P` at a
compile that takes a fraction of a second. Verilator was not tried. It
would need a C++ build for each set of parameters.

## Equations

Every quantity is differential. Each integrating node obeys

    (C(code) / 2) dv/dt = sum of Gm v_in(t - T_EXCESS) - v Gm / A0 for each cell on the node
    C(code) = C_node + (code - NOMINAL_CODE) LSB share

where C_node is the node's capacitance per side at the nominal code and
share is the node's share (SHARE_AX, SHARE_AY, SHARE_BX and SHARE_BY for
nodes x and y of sections A and B). The shares and NOMINAL_CODE are
lpf_top's ax_share, ay_share, bx_share, by_share and nominal_code, which the
model bench passes, so the model has no defaults for them. Section A's node
x takes the input, feedback (-Gm v_y) and damping (-Gm v_x) cells and node y
the forward cell, so w0 = 2 Gm / sqrt(Cx Cy) and Q = sqrt(Cx / Cy) as in
lpf_biquad. Section B is the same, driven from section A's node y. The
outputs are VCM +- v_y / 2 of section B, and VCM = 0.66 VDD.

The cells' excess phase is a delay T_EXCESS, taken on the line through each
node's last two values. A first version had no delay and took Gm from a
cell on an ideal 10 uA. At code 15 it gave 9.60 MHz against 10.22 MHz for
the schematic filter (hand runs at tt). The cell on its own line of lpf_bias
has 1.9% more Gm, and its phase lag of 1.3 degrees at 10 MHz raises the Q of
both sections. With both, the model gave 10.21 MHz.

The integrators are stepped every DT (0.5 ns) with node x updated before
node y, so that y sees the new x. The cutoff at DT = 0.1, 0.5 and 1 ns
differs by 0.15% at most.

The replica and comparator run on events. The replica's window is two
charging halves of half a period each, straight and crossed, around a gap in
which INTEG is low. The model adds each half as an INTEG pulse:

    ramp = ramp + RAMP_GAIN Gm V_STEP T_pulse / ((C_replica(code) + C_LOSS) / 2)    at each falling edge of INTEG
    ramp = 0                                                                        while RSTI is high
    COMP = ramp > V_REF + TRIP, T_DECIDE after the rising edge of STROBE

where T_pulse is the length of the INTEG pulse that ends, so the two halves
add up to one period. C_replica(code) is the MIM capacitance per side of the
replica's bank,

    C_replica(code) = C_REPLICA + (TRIM / 4 + code - NOMINAL_CODE) LSB REPLICA_C0

where REPLICA_C0 is the replica's share, replica_c0 / (1 + replica_excess)
of lpf_top, TRIM is lpf_top's replica_trim, and C_REPLICA is the bank's MIM
at the nominal code without the trim. C_LOSS stands beside the MIM and takes
part of the charge. The comparator takes TAU_LATCH longer for each e-fold of
overdrive below 1 mV, and an overdrive of zero leaves COMP as it was. V_STEP
and V_REF scale with IREF over 10 uA.

## Parameters

The model bench (benches/model_bench.py) simulates the blocks at the corner
through the corner's models and netlists, lpf_gm extracted and every other
block from its schematic, and takes the parameters from them. It reads the
replica's settings (replica_c0, replica_excess, replica_par, replica_chop and
replica_trim), the bank's (bank_fixed and bank_lsb) and the nodes' (ax_share,
ay_share, bx_share, by_share and nominal_code) by name from the .param lines
of spice/lpf_top.spice, which the block decks also take, and stops if a name
is missing, set twice or not a number, or if nominal_code is not a whole
number. Bench `model_cal` of signoff/lpf.toml runs the block runs and the
model's calibration, and bench `model` adds the transistors' calibration (see
Agreement).

The bench does not size the replica's bank itself. Before the block runs it
has ngspice build lpf_top on bare leaf cells, with the ports of the corner's
netlist and a bank that holds only capacitors of the cnode, cfix and LSB that
it is given, and reads the share and fixed part of the replica's bank as
lpf_replica evaluates them. It reads the fixed part twice, at lpf_top's
replica_trim and again after `alterparam replica_trim=0`. The model takes
the untrimmed one, and the bench stops unless the trim moves the fixed part
by replica_trim quarter LSBs, as TRIM does in the model.

| parameter | default | source |
|---|---|---|
| GM | 128.1 uS | benches/model/gm.sp: short-circuit cell on a line of lpf_bias, 100 kHz |
| T_EXCESS | 0.354 ns | the same cell's phase lag at 10 MHz |
| A0 | 138.5 | open-loop cell on 2 pF per side, 10 Hz |
| V_STEP, V_REF | 47.25, 148.49 mV | lpf_bias and lpf_ladder at their operating point, in the same run |
| SHARE_AX, SHARE_AY, SHARE_BX, SHARE_BY, NOMINAL_CODE | none | ax_share, ay_share, bx_share, by_share and nominal_code of lpf_top |
| C_AX, C_AY, C_BX, C_BY | 2.252, 7.380, 5.308, 3.057 pF, previous bank | review/node_cap.sp at the nominal code, with the damping cell's lag taken out of nodes x; the run leaves the comparator out, because its operating point did not converge at cold corners |
| LSB | 2.401% of the share | review/bank_cap.sp, a bank of replica_c0 with a fixed part of bank_fixed, codes 0 and 31, over the node size that the run prints |
| REPLICA_C0, TRIM | none | the replica bank's share as lpf_replica evaluates it, and replica_trim of lpf_top, 3.848 pF and 0 |
| C_REPLICA | none | lpf_replica's untrimmed fixed part as ngspice evaluates it, scaled as the bank run's own fixed part came out at the corner, plus NOMINAL_CODE LSB |
| RAMP_GAIN, C_LOSS | 0.958, 0.403 pF, previous replica | benches/model/replica.sp at the nominal code and 8 codes above it: one trial of the replica with its ladder, bias, comparator and drivers |
| TRIP, T_DECIDE | 1.2 uV, 0.487 ns | review/comparator_trip.sp, 14 trials |
| TAU_LATCH | 50 ps | not measured; it only matters for an overdrive near zero |

The defaults in model/lpf_top.sv and model/tb_model.sv, except TAU_LATCH,
are figures of the block runs at tt as the model_cal bench takes them
(`signoff sim signoff/lpf.toml model_cal --corner tt`), not copies of
settings. GM, T_EXCESS, A0, V_STEP and V_REF are those of the present
circuit, which the fidelity run's gm run, the same deck, also gives
(doc/runs/fidelity.txt). LSB is the bank run's at tt, 2.4006%
(doc/runs/bank.txt, the same deck and arithmetic as the model bench's bank
run), and TRIP and T_DECIDE are the trip run's (doc/runs/comparator.txt).
The node capacitances, RAMP_GAIN and C_LOSS are still the previous release's
tt figures, from the bank of 0.70 plus 0.0213 of the share and the
one-period window, because no model_cal run on the present replica and bank
has been recorded. The model bench passes every parameter that it measures,
so only a simulation that keeps the defaults sees them. The shares,
NOMINAL_CODE, REPLICA_C0, C_REPLICA and TRIM have no defaults, because each
would repeat lpf_top's settings, and Icarus will not elaborate the model
without them. The bench compiles tb_model with `-s tb_model`, because Icarus
never takes a module with an unset parameter as a top.

Note that node_cap.sp reads each x node with its damping cell in place, and
that cell's lagging transconductance looks like a negative capacitance of
2 Gm T_EXCESS (about 90 fF per side). The bench adds it back, because the
model gives the damping cell its own lag.

### The excess allowance

lpf_top's replica_excess shrinks the replica's share by the filter's excess
cutoff at tt, which the cells' excess phase gives the filter and not the
replica. The bench computes that excess cutoff at every corner from the
model's own parameters: the fraction by which T_EXCESS raises the cutoff of
the two sections with GM, A0 and C_AX to C_BY, from the biquad equations
in the bench itself (cutoff_terms, which review/fidelity.py also uses). It
prints it as excess_cutoff_pct.

At tt it also prints what replica_excess leaves of it as a cutoff error,
excess_diff_pct = ((1 + excess) / (1 + replica_excess) - 1) x 100, and the
same in LSB as excess_diff_lsb. The bench stops when the error exceeds a
quarter LSB. A quarter LSB is 0.25 bank_lsb of a node's share, and the node
holds bank_fixed + nominal_code bank_lsb of its share at the nominal code.
Because the cutoff goes as 1/C, the limit is 0.25 x 0.024 / 1.031 = 0.582%
of the cutoff. The other corners are not checked, because replica_excess is
a tt figure.

| corner | excess_cutoff_pct | excess_diff_pct |
|---|---|---|
| tt | 3.949 | -0.0005 |
| ss_cold | 3.314 | not checked |
| ff_hot | 4.655 | not checked |

These are from `make model-corners` (doc/runs/model_corners.txt, model, from
block runs with lpf_gm extracted), which also gives 3.48 to 4.58% at the
twelve crossings. At tt the bench gives the fidelity run's 3.949%
(doc/runs/fidelity.txt). At ss_cold and ff_hot the fidelity run reads
3.476% and 4.459%, because it takes the nodes at the filter's own 10 MHz
code (12 and 16) and the bench at the nominal code.

### The replica's fit

The replica block run holds the ramp after the window's two halves at the
nominal code and 8 codes above it (14 and 22), and the bench fits RAMP_GAIN
and C_LOSS so that the model gives both ramps exactly. Between the two codes
the model's ramp follows 1/(C_replica + C_LOSS). The fit absorbs every loss
of the real replica into these two:

- C_LOSS takes what acts as capacitance beside the MIM, whose share of the
  charge falls as the bank grows: the non-MIM capacitance on the bank's
  plates in the window (the cell's outputs, the window and chopper switches,
  the load gates MLP and MLN, the off bits' residue and the comparator's
  input, which replica_par estimates for the design) and half the cell side,
  which the bank charges again when the cell side rejoins it after the gap
  (replica_chop).
- RAMP_GAIN takes what scales with the ramp whatever the code: charge lost
  at the window's edges, the ladder's sag, droop from the cell's finite A0
  and from the bank's leakage up to the strobe, and the part of the chop's
  loss that does not act as capacitance.

The fit cannot tell which effect goes to which parameter. At tt and code 14
the fidelity run reads 597 fF per side of non-MIM capacitance on the
replica's node in the window with the comparator, 390 fF of it the load
gates, and half the cell side adds 82 fF (doc/runs/fidelity.txt). The hand
corner run of model_cal on the present replica fits a C_LOSS of 0.757 pF at
tt (`make model-corners`, doc/runs/model_corners.txt).

Of the replica's parameters, the model's crossing of V_REF depends only on
the two held ramps and the bank's step (LSB times REPLICA_C0). An error in
C_REPLICA moves C_LOSS by the same amount and leaves C_replica + C_LOSS where
it was, and a trim or a replica_par that the block runs see moves the ramps,
which the model then follows. On the previous replica, with its one-period
window and replica_trim = -22, a hand run of model_cal at tt on a copy of the
tree with replica_trim = -18 chose code 15 (10.20 MHz) where -22 gave 16
(9.98 MHz), with C_LOSS at 0.401 pF against 0.403 pF. The bench checks the
fit: a C_LOSS of zero or less means that the ramps do not fit the bank that
lpf_top's settings build, and the bench stops.

A first version took the replica's ramp at code 14 alone as one gain. At
ff_hot its crossing of V_REF came out at code 18.6, where the transistors'
calibration crosses at 19.2 (their held ramps at each trial were recorded by
hand runs of the calibration deck), so the model chose code 18 against the
transistors' 19 and its cutoff was 3.1% high. The charge beside the bank is
a larger share of a small bank, so the loss falls as the code rises. The
ramp at two codes gives both terms, and the model's crossing moved to 19.05.

## The model alone

Bench model_cal calibrates the model from reset with the controller and
finds its -3 dB cutoff from its response to a 10 mV input step (the
transform of the step's increments). Row model_cutoff holds that cutoff to
9.5 to 10.5 MHz at every corner, so that a planted circuit fault moves a
figure of the model. Hand runs of `signoff sim signoff/lpf.toml model_cal`
at each corner (model, from block runs with lpf_gm extracted) gave the
figures below on the previous replica and bank, and `make model-corners`
(doc/runs/model_corners.txt) gave them on the present ones (the window of
one low and one high phase around a one-period gap, a fixed part of 0.695
and an LSB of 0.024).

| design | corner | code | cutoff (MHz) | untrimmed at code 14 (MHz) | C_LOSS (pF) |
|---|---|---|---|---|---|
| previous | tt | 16 | 9.984 | 10.428 | 0.403 |
| previous | ss_cold | 13 | 10.229 | 9.998 | 0.443 |
| previous | ff_hot | 19 | 9.968 | 11.056 | 0.490 |
| present | tt | 14 | 10.084 | 10.084 | 0.757 |
| present | ss_cold | 12 | 10.163 | 9.663 | 0.778 |
| present | ff_hot | 16 | 10.210 | 10.696 | 0.917 |

With the planted ladder fault (tests/faults/ladder_unit_length.patch), the
fault check of the CI run gave model_cutoff 7.39 MHz at tt (code 29), 7.61
MHz at ss_cold (code 25) and 7.61 MHz at ff_hot (code 31), so the fault
moves a figure of the model and the row catches it. A hand run on the
previous replica had given V_STEP 75.9 mV and V_REF 177.2 mV at tt.

### Run time

The block runs go side by side, up to three ngspice processes at once, the
trip run first because it is the longest. The environment variable
MODEL_BENCH_JOBS sets fewer, and our hand runs on the shared machine used
two. Each run's wall and CPU seconds go to block_times.txt in the run
folder.

| block run | tt | ss_cold | ff_hot |
|---|---|---|---|
| comparator trip | 35 | 47 | 49 |
| replica, code 14 | 12 | 13 | 13 |
| replica, code 22 | 13 | 15 | 13 |
| gm | 10 | 9 | 11 |
| nodes | 5 | 7 | 9 |
| bank | 0.5 | 0.5 | 0.4 |
| signoff sim, wall | 43 | 51 | 54 |
| signoff sim, CPU | 79 | 93 | 95 |

Wall seconds of each block run, and wall and CPU seconds of the whole
`signoff sim` command, two block runs at a time with other work on the
machine. Before, the block runs went one after another and the same bench
(then `model_only`) took 212 s of wall time and 207 s of CPU at tt. Two
decks wasted time. The replica run's print step of
0.1 ns capped every time step (33 s, now 12 s, and the held ramp moved by
0.003%), and the node run's operating point fell back to a transient one
(60 s, now 5 s, design failures note). With three slots, as the bench runs
in CI, the trip run alone would set the wall time, which we have not timed.

## Agreement

Bench model does the same and also calibrates the transistors from reset
with the controller in d_cosim and runs .ac at the code they hold, as the ac
bench does. The transistors' calibration takes one slot from the start and
the block runs share the others. It prints model.fc_diff_pct, the model's
calibrated cutoff over the transistors', and the row model_agreement holds
it within 3% at each corner.
In the CI run on the previous replica and bank it gave -1.37% at tt (model
code 16, transistors 15), +0.69% at ss_cold (both 13) and +1.04% at ff_hot
(both 19). A later hand run of the bench at tt, still on the previous
replica, gave -1.38% with the same codes, in 253 s of wall time with two
slots. At the nine crossings, without the row and also on the previous
replica, the model chose the transistors' code every time and its cutoff was
0.4 to 2.0% above theirs (`make model-corners` against `make crossings`).

A code step moves the cutoff by about 2.2%, so the agreement depends on both
calibrations choosing the same code. On the previous replica the model chose
16 at tt and the transistors 15: in the transistors' first trial (code 16)
the held ramp lay 0.010 mV below the reference that the comparator stored,
so the trial sat on the boundary between the two codes. The model kept the
bit, and its cutoff was then 1.4% below the transistors'.

## Records

These run outside CI and are recorded in doc/runs/.

| target | record |
|---|---|
| `make model-corners` | the model_cal bench at the three sign-off corners and the nine crossings: parameters, calibrated code and cutoff, untrimmed cutoff at the nominal code |
| `make model-mismatch` | 1000 fixed-seed mismatch draws at each sign-off corner, from that corner's parameters, calibrated and untrimmed cutoff of each |
| `make model-spectrum` | the response at tt from 10 kHz to 250 MHz, calibrated and at the nominal code, with a 0.1 ns step |
| `make model-speed` | the model bench at tt with both calibrations timed side by side |

The mismatch and spectrum records take the parameters at each sign-off
corner from build/model_params/CORNER/params.json. Make rebuilds that file
with the model_cal bench whenever a leaf netlist, spice/*.spice, the layout
of lpf_gm, the model, the controller, the model bench and its decks or the
filter's configuration is newer, and never takes parameters from an earlier
`make model-corners`.

`make model-speed` gave 0.098 s for the model's calibration from reset (one
copy with the controller, Icarus) and 244 s for the transistors' (ngspice
with the controller in d_cosim), a ratio of 2500, with recorded runs sharing
the machine.

The mismatch draws scale four quantities by unit normals: the filter's
gm/C (0.553%, the cutoff at a held code), the replica's held ramp (0.494%),
V_REF over V_STEP (0.085%) and the comparator's trip (0.105 mV). Each sigma is
read from the recorded 30-sample runs `make mismatch-sources` and
`make review-comparator-mismatch`, as the sigma over the middle of the
figure's range. The untrimmed copy takes the same draw, so its spread is that
of the filter's own gm/C at each corner.

## What the model leaves out

- Common mode, supply and temperature other than through its parameters.
- Noise, distortion, offset at the filter's output and power.
- Start-up: the filter runs from time zero and the ladder is at its value
  at once, so the 44 settling periods only wait.
- Leakage of the held ramp (0.23% by the strobe at ff_hot) and the
  comparator's kickback. CHOP is a port and is not used.
- Mismatch as anything but the four scale factors above.
