# pairtune-lpf

pairtune-lpf is a self-calibrating channel-select filter for the zero-IF
receiver of a WLAN chip, in IHP SG13G2. It is a fully differential
fourth-order gm-C Butterworth low-pass with a 10 MHz cutoff. At power-up a
replica integrator measures its own gm/C against the 20 MHz clock, a StrongARM
comparator judges the replica's ramp against a reference step, and a
successive-approximation controller writes one 5-bit code into every MIM
capacitor bank. The comparator stores its preamplifier's offsets while the
replica's bank is in reset, so its own offset does not set the code. The replica's step and the comparator's reference come from
one bench current through matched rppd resistors, so the measurement is a ratio
and the cutoff does not depend on the absolute values of rppd or MIM.

## Block diagram

```
             +---------------- lpf_top ----------------------------------+
  INP/INN -->| lpf_biquad A (Q 0.541) --> lpf_biquad B (Q 1.307) -------->|--> OUTP/OUTN
             |   4 x lpf_gm, 4 x lpf_capbank    4 x lpf_gm, 4 x lpf_capbank |    (0.5 pF per side)
             |        ^ B[4:0]                        ^ B[4:0]          |
             |        +-------------+-----------------+                 |
  CODE[4:0]->|-- sg13g2_buf_4 ------+                                   |
             |                      v                                   |
  IREF ----->| lpf_bias --IB[8:0]--> every lpf_gm      VCM ------------>|--> VCM
             |     |ILP/ILN                                             |
             |     v                                                    |
             | lpf_ladder --VSTEP--> lpf_replica --RAMP--> lpf_strongarm |--> COMP
             |            --VREF---------------------------^  ^ ICMP    |
  RSTI/INTEG/CHOP/STROBE ---- sg13g2_buf_2 ---> replica switches, clock |
             +----------------------------------------------------------+
                 ^ CODE, RSTI, INTEG, CHOP, STROBE          | COMP
                 +---- lpf_cal_ctrl (SystemVerilog, d_cosim) <+   CLK 20 MHz, RSTN
```

| block | kind | function |
|---|---|---|
| lpf_gm | xschem leaf, drawn in Magic | degenerated NMOS pair with PMOS loads, continuous-time CMFB and a degenerated cross pair that cancels most of the output conductance, Gm = 125.7 uS; layout/lpf_gm.tcl draws it with a common-centroid input pair |
| lpf_capbank | xschem leaf | one side of a bank: fixed cap_cmim and five binary bits switched by sg13_lv_nmos |
| lpf_bias | xschem leaf | cascoded mirrors of the 10 uA bench current, ladder source and sink, the comparator's bias (ICMP), VCM = 0.66 VDD |
| lpf_ladder | xschem leaf | matched rppd string: V_STEP = 7 units, V_REF = 22 units |
| lpf_intsw | xschem leaf | replica input selection, chopper, window switch, bank reset, idle load |
| lpf_strongarm | xschem leaf | switched-capacitor input that subtracts V_REF, three preamplifier stages whose offsets are stored while RSTI is high, StrongARM and SR latch |
| lpf_biquad, lpf_replica, lpf_top | SPICE | the levels above the leaves, in spice/ |
| lpf_cal_ctrl | SystemVerilog | successive-approximation controller, in rtl/ |

## Results

The filter calibrates on transistors at all three locked corners, with the
nine transconductors simulated from their extracted layout (capacitance only)
and every other block from its schematic. Every figure below was printed by
`signoff run signoff/lpf.toml`, the run that CI makes, on the bench named in
the second column, except the rows that name a make target, recorded runs
outside CI. The third column says what was simulated: "extracted" is the
filter with its nine transconductors from their extracted layout and every
other block from its schematic. The rows that
name the model come from the real-number model, calibrated with figures of
block runs on the extracted core at the same corner; the controller's rows
come from its bench around the model (logic) and from its routed layout
(flow). The specification's limits are in signoff/lpf.limits.toml. The
datasheet (doc/datasheet.md) gives the same results with the pins, operating
conditions, power-up sequence and curves.

| figure | bench | source | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|---|---|
| calibrated code | ac | extracted | 14 | 12 | 16 | |
| calibrated -3 dB cutoff (MHz) | ac | extracted | 10.01 | 10.09 | 10.10 | 9.5 to 10.5 |
| cutoff error (%) | ac | extracted | +0.06 | +0.92 | +0.96 | +-3 (stretch) |
| calibrated cutoff over 10 mismatch samples (MHz) | ac | extracted | 9.94 to 10.05 | |  | 9.5 to 10.5 at tt |
| calibrated cutoff over 30 mismatch samples: mean, sigma, worst | `make cal-mismatch` | extracted | 10.00 MHz, 0.61%, -1.56% | 10.08 MHz, 0.74%, +1.95% | 10.07 MHz, 0.80%, +1.79% | |
| reset release to DONE (us) | cal | extracted | 3.66 | 3.66 | 3.66 | 4.0 |
| supply power after calibration (mW) | cal; `make power` | extracted | 1.43 | 1.17 | 1.70 | 4.0 at tt |
| DC gain (dB) | ac | extracted | -0.13 | -0.10 | -0.16 | 0 +-1 |
| attenuation at 40 MHz (dB) | ac | extracted | 48.5 | 48.1 | 48.2 | 40 |
| THD, 1 MHz, 200 mVpp (dBc) | thd | extracted | -55.4 | -54.2 | -55.8 | -40 |
| output noise, 1 to 20 MHz (uVrms) | noise | extracted | 240 | 216 | 260 | 300 (stretch) |
| 10 MHz against 1 MHz from power-up (dB) | function | extracted | -3.08 | -2.93 | -2.89 | -4.0 to -2.2 |
| CMFB phase margin, worst load (deg) | cmfb | extracted | 77.2 | 76.4 | 77.1 | 45 |
| start-up to settled bias (us) | startup | extracted | 0.91 | 1.07 | 0.80 | 2.0 |
| output offset sigma, 30 samples (mV) | offset | extracted | 3.10 | |  | 10 at tt |
| untrimmed cutoff at code 14 (MHz) | `make untrimmed` | extracted | 10.01 | 9.60 | 10.58 | |
| model: calibrated code | model | model | 14 | 12 | 16 | |
| model's calibrated cutoff against the transistors' (%) | model | model and extracted | +0.78 | +0.70 | +1.13 | +-3 |
| untrimmed cutoff at code 14, model (MHz) | model | model | 10.08 | 9.66 | 10.70 | |
| model's calibrated cutoff alone (MHz) | model_cal | model | 10.08 | 10.16 | 10.21 | 9.5 to 10.5 |
| controller bench failures, unknown outputs after reset | logic | RTL on the model, RTL alone | 0, 0 | |  | 0, 0 |
| controller setup and hold slack, slow and fast corners (ns) | flow | routed layout | 13.75, 0.12 | |  | at least 0 |
| controller routing and antenna violations | flow | routed layout | 0 | |  | 0 |

The CI runs of commits 33695f1 and 13f209a on clean clones printed these
figures, and the records named in the second column gave the same where they
overlap. The power figures at ss_cold and ff_hot come from `make power`
(doc/runs/power.txt), because the row holds the power at tt alone.

At the twelve crossings of the specified ranges (`make crossings`, outside
CI) the filter calibrated to 9.87 to 10.07 MHz, as the section on crossed
corners below gives.

The noise figure is an estimate from .noise at the held code with the
calibration clock stopped, because ngspice has no periodic noise analysis.
`signoff run signoff/lpf.toml` ends SIGNOFF PASS, and signoff/pending is empty
of rows.

The drawn transconductor has its own configuration, signoff/gm.toml, which
holds the layout to the kit's DRC, an LVS match and the CMFB row on its
extracted netlist. `signoff run signoff/gm.toml` ends SIGNOFF PASS: no DRC
violation, 25 devices and 8 ports matched, 5655 um^2, 373 fF of wiring and a
CMFB phase margin of 76.4 deg or more at the three corners (layout note).

The ac and noise benches calibrate from reset in a transient and then run
.ac or .noise at the code that the controller holds, through
benches/held_code.py. The cal, function and thd benches run the whole circuit
from power-up with the controller in d_cosim.

### Calibration over mismatch

Over 30 fixed-seed mismatch samples at each locked corner (`make
cal-mismatch`, extracted lpf_gm, doc/runs/cal_mismatch.txt) every sample
calibrated within 9.5 to 10.5 MHz:

| corner | codes | mean (MHz) | sigma | worst against 10 MHz |
|---|---|---|---|---|
| tt | 14, 15 | 9.998 | 0.61% | -1.56% |
| ss_cold | 12, 13 | 10.077 | 0.74% | +1.95% |
| ff_hot | 16, 17 | 10.068 | 0.80% | +1.79% |

Most samples keep the nominal code, and their spread is then the filter's
own at that code (0.55% sigma at tt). CI holds the first 10 samples at tt to
the cutoff limits (row cutoff_mismatch). Another 16 samples at ss_cold of a
seed that no other run uses (`make review-ss-cold-seed-31`) calibrated to
codes 12 and 13 and 9.78 to 10.17 MHz. The sigma of each error source alone
is in the mismatch budget (doc/mismatch_budget.md).

### Crossed corners

`make crossings` (doc/runs/crossings.txt, extracted lpf_gm) ran the block
benches, the ac bench and the thd bench once at twelve crossings of the
specified ranges: ss at 1.08 V with low passives, cold and hot; ss at 85 C
with high passives at 1.08 V and 1.32 V; ff at 1.08 V and 85 C; ff at -40 C
with low passives at both supplies and with high passives at 1.32 V; sf and
fs at -40 C and 85 C. Every crossing calibrated to 9.87 to 10.07 MHz (codes 4
to 29, cutoff error -1.34% to +0.66%) and met the DC gain, attenuation, THD
(-51.9 dBc at worst), CMFB (71.2 deg at worst) and start-up (1.16 us at
worst) rows. The replica's decision point lies within -0.27 to +0.31 LSB of
the filter's ideal code at the three locked corners and every crossing
(`make trim`), and the fastest and slowest crossings leave 2.3 and 3.95 codes
of the bank spare. The corners note (doc/corners.md) has every figure.

### Calibration clock

The replica integrates for one clock period: one half of its window is a low
phase of the clock and the other a high phase, with a one-period gap between
them in which its input crosses over. The calibration therefore does not
depend on the clock's duty cycle. With the fixture's clock 45%, 50% and 55%
high the ac bench at tt calibrated to code 14 and 10.006 MHz each time
(`make duty-cycle`, doc/runs/duty_cycle.txt). At ss_cold and the cold
crossings the input's swap started 4.8 to 7.1 ns after the gap began and
passed its midpoint at least 42 ns before it ended (`make crossover`).

### Recalibration

The code is found once, at power-up. An RSTN pulse with the supply up repeats
the whole search (74 clock periods). At a held code the cutoff moves with
temperature, because the pair's gm falls at constant bias current: with the
code found at 27 C (code 14) the cutoff is 11.34 MHz at -40 C and 8.91 MHz
at 85 C (`make recal-temperature`, extracted lpf_gm, tt models), about
-0.19% per degree. Recalibrate after a temperature change of more than 15 C
to stay within the cutoff limit.

### Model

model/lpf_top.sv is a real-number SystemVerilog model of lpf_top with the
same ports, for the chip's own simulations. Each integrating node follows
(C(code)/2) dv/dt = sum of Gm v_in less v Gm/A0, each cell with its excess
phase as a delay, the replica integrates V_STEP over the window with the
loss found in its block runs, and the comparator trips at V_REF plus its
offset. The controller is rtl/lpf_cal_ctrl.sv itself. Icarus Verilog runs it,
because the controller already runs in Icarus under d_cosim, Icarus takes
real ports, and the bench sets each corner's parameters at a compile that
takes a fraction of a second. Verilator would need a C++ build for each set.
The model note (doc/model.md) has its equations and parameters.

The model bench characterises the blocks at each corner through the
corner's models and netlists (lpf_gm's Gm, excess phase and A0 on its own
bias line, V_STEP and V_REF, every node's capacitance, the bank's LSB, the
replica's held ramp at two codes, the comparator's trip), takes the node
shares, the nominal code and the replica's settings by name from lpf_top's
.param lines, and calibrates the model with those figures. At tt it also
stops when the filter's excess cutoff that the gm run's excess delay gives
differs from lpf_top's replica_excess by more than a quarter LSB (3.949%
against 3.95%). Bench model_cal stops there and row model_cutoff holds the
model's calibrated cutoff to 9.5 to 10.5 MHz, so that the planted ladder
fault moves a figure of the model (7.39 MHz at tt under the fault in CI's
fault check). Bench model also calibrates the
transistors from reset in the same run. At the twelve crossings the model
chose the transistors' code at every one, with cutoffs 0.33 to 2.01% above
theirs (`make model-corners` against `make crossings`). Over 1000 mismatch
draws at tt the model's calibrated cutoff had a mean of 10.07 MHz and a
sigma of 0.83%, against 10.00 MHz and 0.61% for the transistors over 30
samples (`make model-mismatch`, `make cal-mismatch`). Untrimmed, at code 14,
the model's cutoff spans 7.66 to 13.60 MHz over the fifteen corners and the
transistors' 7.53 to 13.52 MHz (`make untrimmed`); calibrated, 9.94 to 10.26
MHz and 9.87 to 10.10 MHz.

`make model-speed` timed both calibrations from reset at tt in one run: the
model's, one copy with the controller in Icarus, took 0.098 s and the
transistors', in ngspice with the controller in d_cosim, 244 s, 2500 times
longer (doc/runs/model_speed.txt, with recorded runs sharing the machine).

### Controller

The controller's self-checking bench (benches/logic/tb_cal_search.sv) runs
94 copies of the controller, each around its own copy of the model, through
every target code, a reset in every step of a search, and comparators that
decide too late or never, and checks both halves of the replica's window and
the gap in every trial. It runs with the clock 50%, 45% and 55% high, and
takes lpf_top's settings from the netlist. Its reset test in Icarus drives X
and Z into every input with RSTN low and checks every output on every clock
change. The flow script (flow/run.sh) takes the unchanged RTL through the
kit's stock OpenROAD flow at 20 MHz and times the routed block at the slow
and fast corners with a 5% derate: 13.75 ns of setup slack and 0.12 ns of
hold slack, with no routing or antenna violation (`make flow`,
doc/controller.md, doc/flow.md).

### CPU time

One ngspice thread per run, runs side by side. Wall seconds of each run of
one `bash .ci/run` on a clean clone of commit 13f209a, on 8 cores with an
empty HOME (from the run folders' file times). The ac, noise and model
benches include their calibration transient, and every bench simulates the
nine extracted transconductors.

| bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| cal | 196 | 203 | 189 |
| function | 283 | 297 | 273 |
| thd | 306 | 314 | 296 |
| ac | 256 | 278 | 244 |
| noise | 184 | 227 | 179 |
| model (its block runs beside the transistors' calibration) | 198 | 226 | 225 |
| model_cal | 33 | 43 | 40 |
| startup | 86 | 75 | 77 |
| ac, each of 10 mismatch samples at tt | 206 to 266 | | |

The offset runs took 4 to 7 s a sample (30 samples), cmfb 3 s, logic 4 s and
flow 82 s. The runs add up to 7350 s. The whole of `bash .ci/run` took
1099 s (18.3 minutes) of wall time: 1014 s for the filter's spec check,
59 s for its three planted faults, and the rest for the build, the 305
tests and the drawn transconductor's configuration. That is within the 30
minutes that CI aims at. The run of commit 33695f1 took 1111 s with the
same figures. The ladder fault reruns model_cal at the three corners
(7.39 MHz at tt under it).

The whole-circuit benches' fixture lists the clock's 100 ps edges wherever
the controller acts on the clock, and while the controller only counts the
settling time after reset the clock is a triangle without corners, whose
crossings cost the solver no extra time steps; after DONE it stops. The
whole-circuit transients are solved by KLU, which a failure at ss_cold
needed (design failures, 'Calibration transient stopped at the first
trial's edge at ss_cold').

## Tools

The project needs the tools of this machine image: ngspice 45 with XSPICE and
its Icarus co-simulation (d_cosim), xschem, Icarus Verilog 13 (the controller
in d_cosim, the model and the controller's benches), Magic, netgen, KLayout
with its Python module, OpenROAD, Yosys and OpenROAD-flow-scripts under
`$FLOW_HOME` (the controller's flow), the IHP SG13G2 kit under `$PDK_ROOT`,
Python 3 with pytest, NumPy and matplotlib (the datasheet's plots), and
`signoff`, the sign-off command. `signoff run
signoff/lpf.toml` simulates every bench at every corner and holds each figure
to the specification, and `signoff run signoff/gm.toml` signs off the drawn
transconductor. Only a last line of `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`, each with its reason and best figure.

## Set-up and use

On a fresh machine two commands do all the set-up and checking:

```
make calibrate        # calibrate the whole filter at tt: prints the code, the settling time and the cutoff
bash .ci/run          # installs what the checks use, then runs `make check`: tests and the whole sign-off
```

`make check` builds the netlists, the controller and the layout of lpf_gm,
runs the tests in tests/ and then `signoff run` on signoff/gm.toml and
signoff/lpf.toml. The recorded runs are make targets with their results in
doc/runs/, failures too. Each writes its record aside and moves it into
doc/runs only when its run ends (review/record.sh):

| target | run |
|---|---|
| `make review` | block benches at tt (lpf_gm, node capacitance, comparator trip, replica ramp, bank) |
| `make review-corners` | lpf_gm, comparator and replica at the three locked corners |
| `make crossings` | block benches, ac and thd at the twelve crossings of the specified ranges |
| `make trim` | the replica's decision point against the filter's ideal code at the three locked corners and the twelve crossings |
| `make untrimmed` | the filter's cutoff at the nominal code 14 at the three locked corners and the twelve crossings |
| `make cal-mismatch` | the ac bench over 30 mismatch samples at each locked corner, each sample's code and cutoff |
| `make review-ss-cold-seed-31` | the ac bench over 16 samples at ss_cold of another seed (31) |
| `make power` | the cal bench at the three locked corners: DONE, supply power after the calibration and the output at each strobe |
| `make duty-cycle` | the ac bench at tt with the calibration clock 45%, 50% and 55% high |
| `make crossover` | the replica's input swap against the gap at ss_cold and the cold crossings |
| `make mismatch-sources` | the replica's ramp, the ladder's ratio and the filter's cutoff at a held code, 30 samples each |
| `make review-comparator-mismatch` | the comparator's offset over 30 mismatch samples |
| `make review-comparator-reference` | one calibration trial at tt: the reference that the comparator stores against V_REF on the taps, with the held ramp moved across it and CHOP and INTEG moved |
| `make fidelity` | each systematic difference between the replica and a filter node at the three locked corners, with the trim search's tracking beside their sum (doc/replica_fidelity.md) |
| `make cal-wave-corners` | the calibration from reset at the three locked corners, each trial's overdrive against V_REF as the comparator stored it, its decision and the wrong decisions |
| `make recal-temperature` | the tt code (14) held from -40 C to 85 C |
| `make logic` | the controller's self-checking bench around the model at three clock duty cycles and its reset test, in Icarus, with its run files in build/logic (not recorded) |
| `make flow` | the controller through OpenROAD-flow-scripts to a routed layout, its slack at the slow and fast corners and its routing and antenna violations |
| `make datasheet-runs` | the datasheet's curves: the calibrated response at the three locked corners, the cutoff at every code, the output noise density and the calibration waveform at tt |
| `make datasheet-plots` | doc/datasheet_*.png, drawn by doc/plot_datasheet.py from doc/runs/ alone |
| `make model-corners` | the model_cal bench at the three locked corners and the twelve crossings |
| `make model-mismatch` | the model's calibrated and untrimmed cutoff over 1000 mismatch draws at each locked corner, from parameters that make rebuilds with model_cal when the circuit, the model or its bench has changed |
| `make model-spectrum` | the model's response at tt from 10 kHz to 250 MHz, from the same tt parameters |
| `make model-speed` | the model's calibration and the transistors' timed side by side at tt |

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | xschem leaf schematics |
| layout/ | the Magic script that draws lpf_gm, and the scripts that finish its GDS and plot it |
| spice/ | the hand-written SPICE levels above the leaves |
| rtl/ | the calibration controller |
| model/ | the real-number model of lpf_top and its calibration testbench |
| flow/ | the controller's OpenROAD flow script, its configuration and constraints |
| benches/ | ngspice benches that signoff runs, the model bench and its block decks, the controller's testbenches, and their shared fixtures |
| review/ | recorded review runs |
| signoff/ | configuration, the locked limits and the pending list |
| tests/ | tests of the project's own measurement code, cases and planted faults |
| doc/ | datasheet, design review, design notes, recorded runs and the script that draws the datasheet's plots |
