Design review
=============

The plan was reviewed by reading and hand calculation before any design work,
and again later from the plan and the specification alone. Each finding below
was shown with a failing case. The fix is in the design where the table gives
one, and no limit of the specification was eased. The last column names the
test or run that covers the finding. A run named by its make target is
recorded in doc/runs, and a bench or row without one runs in CI.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 26 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The replica integrates its own offset with the step. A 2.1 mV cell
       offset on a 64 mV step is a 3.3% sigma on gm/C, copied into every bank.
     - Breaks the cutoff row on silicon
     - The replica is chopped: input and output are swapped together on the
       falling clock edge in mid-window.
     - ``make cal-mismatch``: the ac bench over 30 fixed-seed mismatch
       samples at tt, ss_cold and ff_hot, listing each calibrated cutoff
       (9.84 to 10.20 MHz);
       row cutoff_mismatch in CI
   * - R2
     - Three common-mode loops share each x node, so each sees 0.45 pF at
       code 0 with MIM low, and a loop qualified at 1.5 pF rings.
     - Breaks the CMFB row as built
     - The CMFB is designed for 45 degrees from 0.45 pF to 10 pF per loop.
     - cmfb bench, node x of section A with its three cells at code 0 and
       node y of section A at code 31 (this release, every corner)
   * - R3
     - Keeping a bit whenever the ramp passes V_REF truncates: at tt the
       search ends on code 14, 1.8% low, and up to 2.8% at code 0.
     - Risks the cutoff row
     - The replica's fixed part is half an LSB below the filter's, so the
       search rounds. Systematic errors are trimmed in quarter-LSB steps of
       the replica's fixed part.
     - ac bench prints the code beside the cutoff at every corner
   * - R4
     - Replica droop pi/(2 A0) and the filter's own Q loss (Q^2 + 3)/A0 were
       booked at a third of their size, so the budget summed to 7.3%.
     - Risks the cutoff row
     - A0 of at least 200 at every corner, the same cell in the replica and
       the filter, with the remainder trimmed.
     - ``make review-gm``, ``make review-corners`` and ``make crossings``:
       lpf_gm characterisation (Gm, A0, offset, noise density). A0 is 148 at
       tt and 124 at ff_hot, short of 200 (architecture departures, section
       Output-conductance cancellation); the remainder is trimmed in the
       replica
   * - R5
     - The cells' own capacitance adds 7.9% to node x of section A and the
       comparator adds 6.7% to the replica, so fc is 4.3% high at tt.
     - Risks the cutoff row at corners
     - Each node's fixed part is 0.70 of its share less everything else on
       the node, the comparator's input included on the replica.
     - ``make review-nodes``: each node's total capacitance at the nominal
       code from the schematic's operating point, against its share
   * - R6
     - The comparator's reference pair hangs on a bare 7 kOhm tap and sags
       when it strobes, so every trial passes and the code ends at 31.
     - Breaks the cutoff and function rows
     - VREFP and VREFN each get a cap_cmim equal to the replica's node, and
       the input pairs are long-channel with enough overdrive.
     - ``make review-comparator``, ``make review-corners`` and ``make
       crossings``: trip point of the replica input against the ladder's
       V_REF
   * - R7
     - With V_REF of 200 mV the replica swings 100 mV per side and leaves the
       load 0.267 V at 1.08 V, where A0 is lowest.
     - Risks the cutoff row at ss_cold
     - V_REF = 140 mV and V_STEP = 44.5 mV, so the replica swings 70 mV.
     - cal and ac benches at ss_cold (every corner in CI)
   * - R8
     - The fast and cold crossing needs about 1.30 C, beyond a bank to 1.30 C.
     - Risks the cutoff row at a crossing
     - The bank spans 0.70 C to 1.36 C with an LSB of 0.0213 C.
     - ``make crossings``: block benches, ac and thd at the crossings, with
       the code
   * - R9
     - Three control lines set the window, and the comparator's aperture sat
       inside it. An NMOS switch at VCM does not turn on at 1.08 V.
     - Degrades the stretch row
     - INTEG alone opens and closes the window; the held ramp is strobed half
       a period later; the replica's switches are transmission gates sized at
       ss_cold.
     - ``make review-replica``, ``make review-corners`` and ``make
       crossings``: held ramp over pi V_STEP with the bank at a held code.
       The run found the ramp about 8.5% low at tt, mostly from charge shared
       at the chop
   * - R10
     - The noise estimate weighted every cell by the whole response; weighted
       per section it is 258 uVrms at 85 C, not 170.
     - Degrades the noise stretch row's margin
     - The budget is per section, at most 21 nV/rtHz per cell at 85 C.
     - noise bench at every corner (stretch row)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 26 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - Between windows the open replica cell integrates its own offset to
       about 0.4 V differential, and dumps it on the bank when INTEG rises:
       about 10 mV on a 140 mV reference.
     - Breaks the cutoff row on silicon
     - lpf_intsw shorts the cell's outputs to each other whenever INTEG is
       low and opens the short as the window opens.
     - ``make mismatch-sources`` over 30 mismatch samples at tt: the idle
       cell's outputs stay within 1 mV of each other as the window opens
       (row replica_idle of review/review.toml); ``make cal-mismatch``,
       held to the cutoff limits
   * - S2
     - Reset released as the supply ramp ends, bias slow to settle: the MSB
       trial runs on a low Gm, is rejected for good, and the cutoff lands 27%
       high with DONE asserted.
     - Breaks the cutoff row
     - The controller waits 44 periods before the first trial (74 periods in
       all, 3.7 us), and the cal bench releases reset as the supply ramp ends.
     - cal bench (every corner) and startup bench
   * - S3
     - The idle replica cell drives only about 0.12 pF per side, well below the
       CMFB's stable range, in every reset and for good after DONE.
     - Risks the CMFB row and the live filter through shared nodes
     - lpf_intsw switches a 0.45 pF cap_cmim onto each cell output while
       INTEG is low.
     - cmfb bench, idle replica case on 0.45 pF (every corner)
   * - S4
     - A code found cold does not hold the cutoff when the part warms up,
       since the pair's gm falls at constant bias current.
     - Breaks the cutoff row in use
     - An RSTN pulse with the supply up recalibrates; the datasheet states the
       temperature change that needs it.
     - ``make recal-temperature``: the code found at 27 C held from -40 C to
       85 C (tt); the datasheet's section on power-up and recalibration
       states a change of 15 C

Review of the first release
---------------------------

The first release was read as landed, leaf netlists, SPICE levels, benches and
the calibration waveform at tt.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 26 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - The plain StrongARM has about 19 mV of input offset sigma, and one code
       step moves the held ramp by about 3.4 mV. Over 8 samples of the ac
       bench the search ended on codes 10 to 22 and the cutoff on 8.67 to
       11.33 MHz.
     - Breaks the cutoff on silicon
     - The comparator stores its preamplifier's offset during the bank reset
       (see the comparator review below), and the replica's fixed part and
       trim were found again for its input load.
     - Row cutoff_mismatch (10 samples at tt, every CI run); ``make
       cal-mismatch`` over 30 samples; ``make review-comparator-mismatch``
       and ``make mismatch-sources`` for each source alone
   * - L2
     - With the code found at 27 C the cutoff is 11.48 MHz at -40 C and 9.02
       MHz at 85 C, so a part calibrated cold and warmed by 25 C leaves the
       5% window.
     - A limit of use
     - An RSTN pulse recalibrates in 3.7 us. The datasheet states the
       temperature change that needs it.
     - ``make recal-temperature``; the datasheet's section on power-up and
       recalibration

Review of the comparator change
-------------------------------

The comparator with stored offsets (comparator note) was given, with the
specification and the architecture, to a reviewer who had no part in it. The
reviewer worked through every phase of the search and ran the trip bench at
the corners, at six crossings that the design runs had left out and over
mismatch at ss_cold and ff_hot. No failing case was found in the comparator
itself. ff_hot over 18 mismatch samples gave 0.24 mV of offset sigma (worst
-0.61 mV), more than twice the tt figure and inside the 1 mV budget.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 26 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - The replica's fixed part still allowed for the first comparator's 76
       fF of gates per side, against 1.2 fF now, so the search lands 0.38 to
       1.38 LSB high, -0.8% to -2.8% at code 16 and -5.5% worst with the
       other terms summed.
     - Risks the cutoff row
     - The fixed part was found again from the node run (par 0.156 pF, every
       node within 0.03% of its share) and the trim again from the replica
       and held-code runs (-22 quarter-LSB steps).
     - ``make review-nodes``; the trim run in doc/runs/trim.txt; ac bench at
       every corner; row cutoff_mismatch; ``make cal-mismatch``; ``make
       crossings``
   * - C2
     - The filter's fixed parts moved by 14 to 46 fF per node with no reason
       given, so Q and the cutoff at a code could shift against the replica.
     - Degrades a margin
     - The change came from the extracted lpf_gm, whose wiring replaces the
       schematic's wire loads; the node run sets every fixed part from the
       extracted cell.
     - ``make review-nodes`` on the extracted core
   * - C3
     - The comparator draws 75 uA at tt, also after DONE, because RSTI stays
       high, against the architecture's 30 uA for the comparator, ladder and
       drivers together.
     - Degrades a margin
     - None for now. Supply power after calibration is 1.43 mW at tt against
       the 4 mW limit. Turning the preamplifier off with DONE needs DONE in
       lpf_top and goes with the tracking mode of L2.
     - cal bench, row power (tt)
   * - C4
     - The note said the reference is taken when the plates leave the taps,
       but it is fixed when the gates float on the falling RSTI edge. A 4 fC
       kick on VREFP 6 ns before that edge moved the trip by 1.9 mV, while a
       kick in mid-window moved it by 0.015 mV.
     - Degrades a margin
     - The note is corrected. With the replica's own input switches loading
       the step taps at that edge, the reviewer's run moved the trip by under
       1 uV.
     - ac bench and ``make cal-mismatch``, which carry the real replica and
       ladder

Review of the plan beyond the specification
-------------------------------------------

With the specification built, the plan for the later releases was reviewed
by reading and hand calculation, given only the specification, the plan and
the design as built. The findings that the accuracy release covers are
below; the others go with the releases on calibration control and the offset
loop.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 26 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - Each bank bit that turns on pulls its floating lower plate to VSS, so
       every trial kicks every filter node by up to 0.25 V of common mode,
       and node y of section A is still 20 to 40 mV low at the strobe.
     - Risks the offset loop's residual
     - The filter's banks take a held register that stays at the nominal
       code through the search (release on calibration control). In this
       release the search still moves the filter's banks. The stop in mid
       calibration at the first trial's bit edge that the third release's
       review found (T1) was the linear solver's, not the kick's: the
       banks had not begun to switch, and the whole-circuit transients are
       now solved by KLU.
     - cal bench at every corner: the output's differential and common mode
       at each strobe (out_diff1_mv to out_diff5_mv, out_cm1_mv to
       out_cm5_mv); at tt the common mode is 20.6 mV low at the first strobe
       and 1.4 mV low at the fifth
   * - P4
     - The replica's droop raises the calibrated cutoff by about 1.57/A0 and
       the filter's own loss lowers it by about 3.1/A0, so a trim at tt
       leaves -1.4% at the hot crossing at 1.08 V.
     - Breaks the plan's tracking budget
     - The plan's second cell on the replica's cell side was built and taken
       out: the replica's droop follows the output conductance at the
       ramp's full swing, up to twice the small-signal one at 1.08 V and
       85 C, and the decision point spread over 1.87 LSB instead of 0.45
       with one cell on the window of that time.
       With one cell the droop and the filter's loss differ by -0.19 to
       +0.17 LSB at the locked corners, and what is left of A0 and the
       cells' excess phase, which both move with temperature, pull in
       opposite directions (architecture departures, section Replica's
       output conductance).
     - ``make trim`` (the decision point against the filter's ideal code at
       the locked corners and twelve crossings, -0.27 to +0.31 LSB);
       doc/runs/trim_load_cell.txt (the run with the second cell, marked
       superseded); ``make
       fidelity`` (each term at the three corners)
   * - P5
     - Centred at tt, the fast cold crossing needs code 30.5 and the slow hot
       crossing with high passives about 2.5, so two spare codes at each end
       need 0.68 of the node against the bank's 0.66.
     - Breaks the plan's spare-code row
     - The banks are 0.695 of the node's share plus five bits of 0.024,
       placed from the ideal codes at the fastest and slowest crossings at
       both supplies (architecture departures, section Bank span).
     - ``make trim``: the filter's ideal code is 28.7 at ff, -40 C, 1.32 V,
       passives low and 3.95 at ss, 85 C, 1.08 V, passives high, so 2.3 and
       3.95 codes are spare; ``make crossings`` calibrates every crossing

Review of the third release
---------------------------

The second and third releases were read as landed, CI was run again on a
clean clone, and six crossings and 16 mismatch samples at ss_cold that no
project run had used were simulated. The findings that the accuracy release
covers are below; the controller bench's view of CHOP (T4) goes with the
release on calibration control, and the drawn transconductor's matching (T6)
with the release that draws the calibration core.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 26 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - The trim found at tt put ss_cold at +1.6%. Over 16 samples at ss_cold
       (seed 31) the cutoff reached 10.48 MHz, four samples were beyond 3%,
       and sample 13 stopped with 'timestep too small'.
     - Risks the cutoff on silicon; breaks the bench for one sample
     - The replica made a copy of a filter node (window with a gap, load
       gates, the chop and the filter's excess cutoff in its fixed part,
       trim 0), and the whole-circuit transients solved by KLU.
     - ``make cal-mismatch`` at tt, ss_cold and ff_hot; ``make
       review-ss-cold-seed-31``
   * - T2
     - The model fitted its replica's gain and charge from held ramps whose
       capacitances both contain the trim, so a trim of -18 or an extra
       0.3 pF gave the same model crossing, and the replica deck copied
       lpf_top's instance line.
     - The model misses the change that this release makes
     - The model bench reads replica_c0, replica_excess, replica_par,
       replica_chop, replica_trim, bank_fixed and bank_lsb by name from
       lpf_top, builds the replica's MIM from them and fits only what stands
       beside it (C_LOSS), which must come out positive.
     - model and model_cal benches at every corner; tests of the settings'
       reading and of the fit
   * - T3
     - The ladder fault was aimed at function_tt, a transistor row, and
       model_agreement cannot fail under it.
     - The model's fault is not shown in CI
     - Row model_cutoff on the bench model_cal, the block runs and the
       model's calibration alone, with the ladder fault aimed at it.
     - The fault check of signoff/lpf.toml
   * - T5
     - With the CMFB sense pairs swapped, the cmfb bench found no unity-gain
       crossing and printed no margin, which signoff counts as caught.
     - The fault check shows no measured failure
     - The bench writes each loop gain out, and benches/loop_margin.py
       prints each DC gain with its sign and a margin measured from -180
       degrees for a loop of the wrong sign, 0 degrees under the fault.
     - The fault check of signoff/lpf.toml; tests of loop_margin.py

Review of the fourth release
----------------------------

The first part of the accuracy release was read as landed, CI was run again
on a clean clone, six crossings and 32 mismatch samples at ss_cold and ff_hot
that no project run had used were simulated, and the ac bench was run at tt
with the fixture's clock off its 50% duty cycle.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 26 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - Both halves of the replica's window were low phases of the clock, so
       the window lasted 2(1 - D) periods. With the clock 52% high the ac
       bench at tt calibrated to code 12 and 10.514 MHz, with it 48% high to
       code 16 and 9.537 MHz.
     - Breaks the cutoff row for a clock 2 points off 50%
     - The first half is a low phase, the gap one whole period, the second
       half a high phase, so the window is one period at any duty cycle
       (controller note, section Sequence).
     - ``make duty-cycle``: code 14 and 10.006 MHz at tt with the clock 45%,
       50% and 55% high; the controller's bench checks both halves and the
       gap in every trial at the three duty cycles; ``make crossover``: the
       input swaps inside the gap at ss_cold and the cold crossings
   * - F2
     - replica_excess (0.0395) sizes the replica's node for the filter's
       excess cutoff at tt, worth about 1.6 LSB, while the trim reads 0, and
       nothing tied it to a run.
     - Hides a correction beyond the 4-step budget; a redrawn lpf_gm would
       leave it stale
     - Booked as a correction fitted at tt, -6.45 quarter-LSB steps, in the
       replica fidelity note, the architecture departures and trim.py's
       output. The model bench at tt stops when the excess cutoff from the
       gm run's excess delay leaves replica_excess by more than a quarter
       LSB (0.58% of the cutoff).
     - model and model_cal benches at tt (3.949% against 3.95%); ``make
       trim`` (excess_trim_steps); tests of the check in both directions
   * - F3
     - The README and the datasheet gave the previous design's codes,
       cutoffs, mismatch spread, code-to-cutoff table and ss_cold tail.
     - An integrator reads figures that no run of the design made
     - Every figure rebuilt from the records of the design as built, each
       naming its run.
     - The records in doc/runs that the README and the datasheet cite
   * - F4
     - The record targets piped through tee into doc/runs, so stopped runs
       left crossings.txt, model_corners.txt and ss_cold_seed_31.txt with
       their command line alone, and they were committed.
     - Requests of the release had no evidence
     - Every record target runs through review/record.sh, which writes
       aside and moves the record in when the run ends, with the failure or
       the stop written in.
     - Every record target; the records of the design as built
   * - F5
     - loop_margin.py gave a loop of the right sign that never reaches unity
       gain 180 degrees, so a CMFB loop with a dead sense tail (DC gain
       3.4e-5) passed cmfb_stability at its best value.
     - A dead common-mode loop passes a binding row
     - A margin only for a loop that crosses unity gain with a DC gain of at
       least 2 (design failures, section CMFB loop without gain given the
       best margin), 0 degrees otherwise with the DC gain printed.
     - Tests of loop_margin.py (a gain of 0.3, loops just under and over the
       floor); cmfb bench at every corner; the CMFB fault check
