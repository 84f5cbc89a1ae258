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
    C(code) = C_node + (code - 14) LSB share

where C_node is the node's capacitance per side at the nominal code 14 and
share is its nominal share (2.165, 7.391, 5.226 and 3.062 pF for nodes x and
y of sections A and B). Section A's node x takes the input, feedback (-Gm
v_y) and damping (-Gm v_x) cells and node y the forward cell, so
w0 = 2 Gm / sqrt(Cx Cy) and Q = sqrt(Cx / Cy) as in lpf_biquad. Section B
is the same, driven from section A's node y. The outputs are
VCM +- v_y / 2 of section B, and VCM = 0.66 VDD.

The cells' excess phase is a delay T_EXCESS, taken on the line through each
node's last two values. A first version had no delay and took Gm from a
cell on an ideal 10 uA. At code 15 it gave 9.60 MHz against 10.22 MHz for
the schematic filter (hand runs at tt). The cell on its own line of lpf_bias
has 1.9% more Gm, and its phase lag of 1.3 degrees at 10 MHz raises the Q of
both sections. With both, the model gave 10.21 MHz.

The integrators are stepped every DT (0.5 ns) with node x updated before
node y, so that y sees the new x. The cutoff at DT = 0.1, 0.5 and 1 ns
differs by 0.15% at most.

The replica and comparator run on events:

    ramp = RAMP_GAIN Gm V_STEP T_window / ((C_replica(code) + C_LOSS) / 2)    at the falling edge of INTEG
    ramp = 0                                                                  while RSTI is high
    COMP = ramp > V_REF + TRIP, T_DECIDE after the rising edge of STROBE

C_replica(code) is the replica's capacitance with lpf_top's trim
(TRIM quarter-LSB steps), and C_LOSS is the capacitance beside the bank
(the cell's outputs and the switches) that takes part of the charge. The comparator takes TAU_LATCH longer
for each e-fold of overdrive below 1 mV, and an overdrive of zero leaves
COMP as it was. V_STEP and V_REF scale with IREF over 10 uA.

## Parameters

The model bench (benches/model_bench.py, bench `model` of signoff/lpf.toml)
simulates the blocks at the corner through the corner's models and netlists,
lpf_gm extracted and every other block from its schematic, and takes the
parameters from them. The defaults in model/lpf_top.sv are its tt figures.

| parameter | tt | block run |
|---|---|---|
| GM | 128.1 uS | benches/model/gm.sp: short-circuit cell on a line of lpf_bias, 100 kHz |
| T_EXCESS | 0.354 ns | the same cell's phase lag at 10 MHz |
| A0 | 138.5 | open-loop cell on 2 pF per side, 10 Hz |
| V_STEP, V_REF | 47.25, 148.49 mV | lpf_bias and lpf_ladder at their operating point, in the same run |
| C_AX, C_AY, C_BX, C_BY | 2.252, 7.380, 5.308, 3.057 pF | review/node_cap.sp at code 14, with the damping cell's lag taken out of nodes x; the run leaves the comparator out, because its operating point did not converge at cold corners |
| C_REPLICA | 3.951 pF | the replica node in the same run, untrimmed, without the comparator, plus the comparator's 1.2 fF in the window from the trip run |
| LSB | 2.130% of the share | review/bank_cap.sp, codes 0 and 31 |
| RAMP_GAIN, C_LOSS | 0.958, 0.246 pF | benches/model/replica.sp at codes 14 and 22: one trial of the replica with its ladder, bias, comparator and drivers |
| TRIP, T_DECIDE | 1.2 uV, 0.487 ns | review/comparator_trip.sp, 14 trials |
| TAU_LATCH | 50 ps | not measured; it only matters for an overdrive near zero |

Note that node_cap.sp reads each x node with its damping cell in place, and
that cell's lagging transconductance looks like a negative capacitance of
2 Gm T_EXCESS (about 90 fF per side). The bench adds it back, because the
model gives the damping cell its own lag.

A first version took the replica's ramp at code 14 alone as one gain. At
ff_hot its crossing of V_REF came out at code 18.6, where the transistors'
calibration crosses at 19.2 (their held ramps at each trial were recorded by
hand runs of the calibration deck), so the model chose code 18 against the
transistors' 19 and its cutoff was 3.1% high. The charge beside the bank is
a larger share of a small bank, so the loss falls as the code rises. The
ramp at two codes gives both terms, and the model's crossing moved to 19.05.

## Agreement

The bench then calibrates the model from reset with the controller, finds
its -3 dB cutoff from its response to a 10 mV input step (the transform of
the step's increments), and calibrates the transistors from reset with the
controller in d_cosim and runs .ac at the code they hold, as the ac bench
does. It prints model.fc_diff_pct, the model's calibrated cutoff over the
transistors', and the row model_agreement holds it within 3% at each corner.
In the CI run it gave -1.37% at tt (model code 16, transistors 15), +0.69%
at ss_cold (both 13) and +1.04% at ff_hot (both 19). At the nine crossings,
without the row, the model chose the transistors' code every time and its
cutoff was 0.4 to 2.0% above theirs (`make model-corners` against
`make crossings`).

A code step moves the cutoff by about 2.2%, so the agreement depends on both
calibrations choosing the same code. At tt the model chooses 16 and the
transistors 15: in the transistors' first trial (code 16) the held ramp lay
0.010 mV below the reference that the comparator stored, so the trial sits on
the boundary between the two codes. The model keeps the bit, and its cutoff
is then 1.4% below the transistors'.

## Records

These run outside CI and are recorded in doc/runs/.

| target | record |
|---|---|
| `make model-corners` | the model bench without the transistors at the three sign-off corners and the nine crossings: parameters, calibrated code and cutoff, untrimmed cutoff at code 14 |
| `make model-mismatch` | 1000 fixed-seed mismatch draws at each sign-off corner, from that corner's parameters, calibrated and untrimmed cutoff of each |
| `make model-spectrum` | the response at tt from 10 kHz to 250 MHz, calibrated and at code 14, with a 0.1 ns step |
| `make model-speed` | the model bench at tt with both calibrations timed side by side |

`make model-speed` gave 0.14 s for the model's calibration from reset (one
copy with the controller, Icarus) and 365 s for the transistors' (ngspice
with the controller in d_cosim), a ratio of 2600, with a CI run sharing the
machine.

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
