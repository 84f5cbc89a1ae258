# Calibration controller

lpf_cal_ctrl (rtl/lpf_cal_ctrl.sv) sets the 5-bit bank code once after reset
by a successive-approximation search on the replica's comparator. It waits 44
clock periods for the bias and common-mode loops, then tries each bit from
the MSB in a trial of six periods. A bit is kept when COMP is high, because a
ramp past V_REF means the bank is too small. After the fifth trial the
controller raises DONE and holds the code until the next reset.

## Ports

| port | direction | function |
|---|---|---|
| CLK | in | 20 MHz calibration clock |
| RSTN | in | asynchronous reset, active low |
| COMP | in | high when the held ramp passed V_REF |
| CODE[4:0] | out | bank code, trial bits during the search |
| RSTI | out | replica bank shorted to VCM, comparator offsets stored |
| INTEG | out | replica cell on its bank, in the two halves of the window |
| CHOP | out | replica input and bank crossed, from the gap's start to the rising edge after the window's close |
| STROBE | out | comparator strobe |
| DONE | out | search finished, code held |

RSTN sets every output to a known level: CODE 0, RSTI high, and INTEG, CHOP,
STROBE and DONE low.

## Sequence

Edges are rising edges of CLK counted from reset release. The search starts
on edge 44, and trial j (j = 0 for the MSB) starts on edge s = 44 + 6j. CODE,
CHOP and a register that marks the window's second half are registered on
rising edges. RSTI, STROBE and a register that spans the window from its
opening to its close are registered on falling edges. INTEG is the span AND
(second half OR NOT CHOP). It falls for the gap a gate delay after CHOP
rises, so the comparator's window line (INTEG OR CHOP) does not drop. CHOP
and the second-half register fall together only while the span holds INTEG
low, so INTEG cannot glitch.

| time | CODE | RSTI | INTEG | CHOP | STROBE | step |
|---|---|---|---|---|---|---|
| edges 1 to 43 | 0 | 1 | 0 | 0 | 0 | settling |
| edge s | trial bit set | 1 | 0 | 0 | 0 | bank reset |
| edge s + 1 | | 1 | 0 | 0 | 0 | bank reset |
| half a period after s + 1 | | 0 | 1 | 0 | 0 | window, first half, straight (a low phase) |
| edge s + 2 | | 0 | 0 | 1 | 0 | gap of one period, input crosses over |
| edge s + 3 | | 0 | 1 | 1 | 0 | window, second half, crossed (a high phase) |
| half a period after s + 3 | | 0 | 0 | 1 | 0 | window closed |
| edge s + 4 | | 0 | 0 | 0 | 0 | hold |
| half a period after s + 4 | | 0 | 0 | 0 | 1 | strobe |
| half a period after s + 5 | | 1 | 0 | 0 | 0 | bank reset |
| edge s + 6 | bit kept or cleared, next trial bit set | | | | | decision |

The first half is a low phase of the clock and the second half a high phase,
so together they last one period whatever the duty cycle. With both halves
on low phases, as before, they lasted 2(1 - D) periods at duty cycle D. The
decision edge of the last trial is edge 74. It writes the final code and
raises DONE, and RSTI then stays high and INTEG low. With the benches' clock
(first rising edge 10 ns after the release at 200 ns) DONE rises 3.66 us
after release. The comparator has (2 - D) periods from its strobe to the
decision edge, 75 ns at 50% duty.

## Self-checking bench

benches/logic/tb_cal_search.sv runs 94 copies of the controller, each on its
own copy of the real-number model (model/lpf_top.sv), from one clock and one
reset. A copy's target code is set by its V_REF alone: the bench computes the
model's held ramp at any code, fractional codes included, from the model's
parameters. The window lasts one period at any duty cycle, so the same ramp
holds at every duty. The model's filter inputs are tied, so its nodes stay at
zero and its solver step is stretched to 1 us, because the filter is the only
part of the model that runs on a fixed step.

The model's parameters that are lpf_top's own settings are not kept in the
bench. benches/logic.py reads them from the .param lines of
spice/lpf_top.spice and passes them to iverilog as macros. The replica's
share and fixed part come from the model bench's replica bank deck (lpf_top
on its leaves and kit cells reduced to their ports), which ngspice evaluates
once before the benches compile, so the bench keeps no copy of lpf_replica's
sizing either. A setting that is missing, set twice or not a plain number
stops it with an error, and a macro left undefined stops the compilation.

| model parameter | from lpf_top.spice |
|---|---|
| SHARE_AX, SHARE_AY, SHARE_BX, SHARE_BY | ax_share, ay_share, bx_share, by_share |
| NOMINAL_CODE | nominal_code |
| REPLICA_C0 | the replica's share as lpf_replica evaluates it |
| LSB | bank_lsb |
| C_REPLICA | the replica's MIM at the nominal code, untrimmed: lpf_replica's fixed part with replica_trim at 0, plus nominal_code LSBs, both as ngspice evaluates them in lpf_top |
| TRIM | replica_trim |

GM, V_STEP, RAMP_GAIN and C_LOSS are figures of the model, not settings of
lpf_top, and stay in the bench. The model bench (benches/model_bench.py)
takes C_REPLICA and LSB from its bank run instead, so its figures differ
from these by the bank's own error.

| group | copies | V_REF | codes accepted |
|---|---|---|---|
| targets | 32, target t = 0 to 31 | ramp at code t + 0.5 | t |
| zero overdrive | 31, crossing c = 1 to 31 | ramp at code c, with IREF at zero through the trial of code c | c - 1 or c |
| late decision | 31, crossing c = 1 to 31 | ramp at code c, +-1 nV, with a latch time constant of 10 ns | c - 1 or c |

The bench's clock duty cycle is its parameter DUTY. benches/logic.py
compiles and runs the bench three times, with the clock high for 50%, 45% and
55% of the period, each with its own log (search_duty50.log and so on). The
failures of the three runs are summed into the one figure, and each line
that logic.py prints names its duty cycle. The rising edges fall at the same
times in the three runs.

Each copy is run twice. The first run starts at power-up with the release at
200 ns. The second starts from a reset of three periods after the first run's
DONE, and in it each target copy is reset again, for three periods, after edge
42 + t. Those resets come half a period after edges 42 to 73, so every step
of every trial is interrupted in one copy or another.

Every copy checks:

- DONE rises on edge 74 after the last release, and only once.
- The held code is one of the accepted codes when DONE rises.
- The code does not change and DONE does not fall until the next reset (at
  least 26 periods are watched in each run).
- DONE is low during every reset.
- In the second run, the mid-search reset was applied.
- The window of every trial, against the clock's own edges:
  - The first half starts on a falling edge with CHOP low, and ends on the
    next rising edge.
  - CHOP rises at the gap's start, and INTEG falls with CHOP already high.
  - The gap lasts one period to the next rising edge, with CHOP high
    throughout.
  - The second half ends on the next falling edge.
  - The two halves add up to one period.
  - RSTI is low when each half ends.
  - CHOP falls after the window has closed and before the strobe, and the
    strobe comes after CHOP has fallen.
  - Any other edge of INTEG or CHOP fails, and so does a window after DONE.
- DONE rises after five complete windows since the last release.

The two stalled groups model a comparator that has not decided by the
sampling edge. With V_REF on the ramp of code c, only the trial of code c has
a small overdrive, and the search must end on c or c - 1 whatever COMP held
from the trial before. In the zero-overdrive group IREF is held at zero from
the falling edge after that trial's edge s, half a period before its window
opens, to the falling edge after s + 5, as its strobe falls. The held ramp and
V_REF are then both exactly zero, and the model's comparator leaves COMP as it
was. In the late-decision group the 1 nV overdrive regenerates for 0.5 + 10
ln(1e6) = 139 ns, past the decision edge. Each stalled copy also checks at
the strobe that the stalled trial tries code c and that the model's overdrive
is zero or its decision delay is longer than the strobe to the decision edge
((2 - D) periods), so the case cannot pass without being exercised. Both
groups end on c - 1 for some codes and on c for others, at each duty cycle.
Code 16 ends on 15 in the first run and on 16 in the second, because COMP
holds 0 from power-up in the first and 1 from the first run's last trial in
the second.

Each failed check prints a line with the copy, the run, what was expected and
what was seen, and the bench ends on `failures = N`. It stops with an error
and no figure if it has not finished after 400 periods.

## Reset test

benches/logic/tb_cal_reset.sv drives the controller alone. All inputs start
unknown, RSTN is asserted at 5 ns, and while it is held:

- CLK steps through X and Z with COMP at X,
- CLK steps through 0, X, 1 and Z in turn with COMP at Z,
- CLK runs 0/1 for three periods each with COMP at X, Z, 0 and 1.

RSTN is then released in the middle of a low clock phase, and the clock runs for ten more
periods with COMP toggling. Every output bit is read 1 ns after every change
of CLK, X and Z included, and once after the reset and the release edges.
`unknown_outputs` is the number of output bits found X or Z, summed over
every check. The test stops with an error and no figure if the number of
checks differs from the number of clock changes.

## Planted fault

tests/faults/settle_count_one.patch clears the settling counter to one instead
of zero at reset. The controller then settles for 43 periods and DONE rises on
edge 73. Every target copy still finds its code, and its windows are still
whole, so only the timing check sees it there. The stalled copies also fail,
because their stall is placed on the trial timing of the unpatched
controller. The patch still applies to the controller with the new window (16
lines lower).

## Results

| figure | value | run |
|---|---|---|
| failures, sum of the three duty cycles | 0 (0 at 50%, 0 at 45%, 0 at 55%) | `python3 benches/logic.py` |
| unknown_outputs | 0 | `python3 benches/logic.py` |
| failures with the planted fault | 1119 (373 at each duty cycle) | `python3 benches/logic.py` in a patched copy |

The search figures come from the controller on the real-number model, the
reset figure from the controller alone. With the fault, 65 of the 373
failures at each duty cycle are the target copies' DONE timing (32 in the
first run, 33 in the second, where target 31's DONE comes before its
mid-search reset). The CI run of `signoff run signoff/lpf.toml` on the
present controller printed the same two figures, and both rows were met. The
three search runs and the reset test took 4 s together.

## Not checked

- The gate-level netlist from the flow. Both testbenches use the RTL.
- The rest of a window that a reset cut short. The window checks start
  again after each release, and the reset test reads INTEG and CHOP only as
  known levels, never past the settling periods.
- The gate delay from CHOP's rise to INTEG's fall. In the zero-delay RTL the
  bench sees only their order within one time step.
- COMP at X or Z during the search. The model's COMP is never unknown.
- Reset released on or near a rising clock edge, and a stopped or glitching
  clock during the search.
- Duty cycles other than 45%, 50% and 55%.
- Parameters other than the defaults (SETTLE_CYCLES, BITS), and the model's
  mismatch draws (SEED is 0 in every copy).
