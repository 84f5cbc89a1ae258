# pairtune-lpf

pairtune-lpf is a self-calibrating channel-select filter for the zero-IF
receiver of a WLAN chip, in IHP SG13G2. It is a fully differential
fourth-order gm-C Butterworth low-pass with a 10 MHz cutoff. At power-up a
replica integrator measures its own gm/C against the 20 MHz clock, a StrongARM
comparator judges the replica's ramp against a reference step, and a
successive-approximation controller writes one 5-bit code into every MIM
capacitor bank. The replica's step and the comparator's reference come from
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
             |            --VREF---------------------------^            |
  RSTI/INTEG/CHOP/STROBE ---- sg13g2_buf_2 ---> replica switches, clock |
             +----------------------------------------------------------+
                 ^ CODE, RSTI, INTEG, CHOP, STROBE          | COMP
                 +---- lpf_cal_ctrl (SystemVerilog, d_cosim) <+   CLK 20 MHz, RSTN
```

| block | kind | function |
|---|---|---|
| lpf_gm | xschem leaf | degenerated NMOS pair with PMOS loads, continuous-time CMFB and a degenerated cross pair that cancels most of the output conductance, Gm = 125.7 uS |
| lpf_capbank | xschem leaf | one side of a bank: fixed cap_cmim and five binary bits switched by sg13_lv_nmos |
| lpf_bias | xschem leaf | cascoded mirrors of the 10 uA bench current, ladder source and sink, VCM = 0.66 VDD |
| lpf_ladder | xschem leaf | matched rppd string: V_STEP = 7 units, V_REF = 22 units |
| lpf_intsw | xschem leaf | replica input selection, chopper, window switch, bank reset, idle load |
| lpf_strongarm | xschem leaf | StrongARM with two input pairs and an SR latch |
| lpf_biquad, lpf_replica, lpf_top | SPICE | the levels above the leaves, in spice/ |
| lpf_cal_ctrl | SystemVerilog | successive-approximation controller, in rtl/ |

## Results

The first cut works on transistors at all three locked corners. Every figure
below is from the schematic (no layout is extracted yet) and was printed by
`signoff run signoff/lpf.toml`, the run that CI makes, on the bench named in
the second column. The specification's limits are in signoff/lpf.limits.toml.

| figure | bench | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|---|
| calibrated code | ac | 15 | 13 | 18 | |
| calibrated -3 dB cutoff (MHz) | ac | 10.12 | 10.14 | 10.07 | 9.5 to 10.5 |
| cutoff error (%) | ac | +1.18 | +1.43 | +0.69 | +-3 (stretch) |
| reset release to DONE (us) | cal | 3.66 | 3.66 | 3.66 | 4.0 |
| supply power after calibration (mW) | cal | 1.34 | 1.10 | 1.59 | 4.0 at tt |
| DC gain (dB) | ac | -0.13 | -0.10 | -0.16 | 0 +-1 |
| attenuation at 40 MHz (dB) | ac | 48.0 | 47.9 | 48.2 | 40 |
| THD, 1 MHz, 200 mVpp (dBc) | thd | -55.5 | -54.3 | -56.0 | -40 |
| output noise, 1 to 20 MHz (uVrms) | noise | 241 | 217 | 260 | 300 (stretch) |
| 10 MHz against 1 MHz from power-up (dB) | function | -2.87 | -2.84 | -2.94 | -4.0 to -2.2 |
| CMFB phase margin, worst load (deg) | cmfb | 75.4 | 74.8 | 75.2 | 45 |
| start-up to settled bias (us) | startup | 0.87 | 1.02 | 0.77 | 2.0 |
| output offset sigma, 30 samples (mV) | offset | 3.19 | | | 10 at tt |

The noise figure is an estimate from .noise at the held code with the
calibration clock stopped, because ngspice has no periodic noise analysis. The
rows still open (the model, the controller's bench and flow, the layout) are
listed in signoff/pending with their reasons.

The ac and noise benches calibrate from reset in a transient and then run
.ac or .noise at the code that the controller holds, through
benches/held_code.py. The cal, function and thd benches run the whole circuit
from power-up with the controller in d_cosim.

### Recalibration

The code is found once, at power-up. An RSTN pulse with the supply up repeats
the whole search (74 clock periods). At a held code the cutoff moves with
temperature, because the pair's gm falls at constant bias current: with the
code found at 27 C the cutoff is 11.46 MHz at -40 C and 9.02 MHz at 85 C
(`make recal-temperature`, schematic, tt models). Recalibrate after a
temperature change of more than about 15 C to stay within the cutoff limit.

### CPU time

One ngspice thread per run, runs side by side. Seconds of ngspice elapsed
time for each run of one `bash .ci/run` on a clean clone, on 8 cores shared
with other work. The ac and noise benches include their calibration transient.

| bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| cal | 200 | 215 | 193 |
| function | 256 | 243 | 209 |
| thd | 257 | 265 | 268 |
| ac | 156 | 182 | 169 |
| noise | 195 | 219 | 184 |

ngspice prints no total for an analysis started from .control, so the startup,
cmfb and offset benches were timed by `signoff sim` alone at tt: startup 67 s,
cmfb 2 s, offset about 5 s a sample (30 samples). The whole of `bash .ci/run`
took 9 minutes of wall time and 47 minutes of CPU time, of which the spec check
took 533 s of wall time.

## Tools

The project needs the tools of this machine image: ngspice 45 with XSPICE and
its Icarus co-simulation (d_cosim), xschem, Icarus Verilog, the IHP SG13G2 kit
under `$PDK_ROOT`, Python 3 with pytest, and `signoff`, the sign-off command.
`signoff run signoff/lpf.toml` simulates every bench at every corner and holds
each figure to the specification. Only a last line of `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`, each with its reason and best figure.

## Set-up and use

On a fresh machine two commands do all the set-up and checking:

```
make calibrate        # calibrate the whole filter at tt: prints the code, the settling time and the cutoff
bash .ci/run          # installs what the checks use, then runs `make check`: tests and the whole sign-off
```

`make check` builds the netlists and the controller, runs the tests in tests/
and then `signoff run signoff/lpf.toml`. The review's recorded runs are make
targets (`make review`), with their results in doc/runs/.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | xschem leaf schematics |
| spice/ | the hand-written SPICE levels above the leaves |
| rtl/ | the calibration controller |
| benches/ | ngspice benches that signoff runs, and their shared fixtures |
| review/ | recorded review runs |
| signoff/ | configuration, the locked limits and the pending list |
| tests/ | tests of the project's own measurement code, cases and planted faults |
| doc/ | design review, design notes and recorded runs |
