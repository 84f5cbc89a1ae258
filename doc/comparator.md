# Calibration comparator

lpf_strongarm decides whether the replica's held ramp has passed the ladder's
V_REF. It takes the difference of the two in the charge domain on a pair of
input capacitors, amplifies it in three resistor-loaded stages and judges it
with the StrongARM latch and SR latch of the first cut. Every offset ahead of
the latch is stored on coupling capacitors while the replica's bank is held in
reset, so the comparator's input-referred offset is 0.105 mV sigma over 30
mismatch samples at tt, against about 19 mV for the plain StrongARM. All
figures in this note are from the schematic, and the hand runs of the
whole-filter benches are recorded beside the comparator's own runs.

## Ports

| port | direction | in lpf_top | function |
|---|---|---|---|
| VDD, VSS | supply | VDD, VSS | |
| INP, INN | in | RAMPP, RAMPN | held ramp on the replica's bank |
| REFP, REFN | in | VREFP, VREFN | the ladder's reference taps |
| CLK | in | STROBE_B | strobe, evaluates while high |
| Q | out | COMP_L | high when the ramp passed V_REF, held by the SR latch |
| VCM | in | VCM | level to which the gate and coupling nodes are reset |
| RSTI | in | RSTI_B | offsets are stored while high |
| INTEG | in | WINDOW_B, INTEG or CHOP | with RSTI, marks the hold |
| ICMP | in | ICMP of lpf_bias | 10 uA into the preamplifier's bias diode |

VCM, RSTI, INTEG and ICMP are new. ICMP is one more cascoded copy of the bench
current in lpf_bias, built like its IB outputs.

## Offset storage

Each side has a 75 fF MIM capacitor (CIP, CIN) from a plate node to the gate
of the first stage. While RSTI is high, the plates sit on REFP and REFN and
the gates on VCM, and the replica's bank is shorted to VCM, so the
preamplifier's input is zero and nothing but offsets reaches its stages. Each
stage's output drives the next input through a coupling capacitor, and that
next input is also held at VCM, so each coupling capacitor stores its own
stage's output offset. On the falling edge of RSTI every reset switch opens
at once and the gates float, while the plates stay on the reference taps
through the window, including its gap.

When both RSTI and INTEG are low, in the hold after the window, the plates
move from the reference taps to INP and INN. The gate difference then becomes

    (GATEP - GATEN) = k [(INP - INN) - (REFP - REFN)],  k = CI / (CI + C_gate) = 0.78

where REFP and REFN are the values they had on the falling RSTI edge, when
the gates were released. A disturbance of the reference taps after that edge
moves the plates and the gates together and does not reach the decision, but
one that is still settling at that edge does. The trip point is therefore
where the held ramp equals V_REF, whatever k, the
capacitor ratios or the stages' gains are, and the common mode of the ramp
does not enter to first order. Hand runs of the trip bench at tt with the
test input's common mode 20 mV above and below VCM did not move the trip point
measurably. Because the plates were charged to the reference, no charge passes
between the plates and the bank at the trip point. In a hand run at tt the held
input moved by 21 uV between the end of the window and the strobe.

The residual offset is what the stored state does not cover: the latch's own
offset divided by the preamplifier's gain (about 55 from INP to the latch in a
hand run at tt), the charge of the reset switches as they open, and the
kickback of the latch through the last coupling capacitors and loads.

## Timing against the controller

The controller's trial is six periods, counted here in half periods from the
rising edge that starts it (controller note, section Sequence). lpf_top
drives the comparator's INTEG port with WINDOW_B, the OR of INTEG and CHOP
(an sg13g2_or2_2), which is high from the window's opening to its close,
gap included.

| half periods | RSTI | INTEG | CHOP | WINDOW_B | STROBE | comparator |
|---|---|---|---|---|---|---|
| 11 of the previous trial to 2 | high | low | low | low | low | offsets stored, plates on the reference, bank in reset |
| 3 | low | high | low | high | low | gates float, plates on the reference, bank charged straight |
| 4, 5 | low | low | high | high | low | gap, plates on the reference, cell side shorted, input crosses over |
| 6 | low | high | high | high | low | plates on the reference, bank charged crossed |
| 7 | low | low | high | high | low | window closed, plates still on the reference |
| 8 | low | low | low | low | low | hold, plates on the ramp, the stages settle for 25 ns |
| 9, 10 | low | low | low | low | high | the latch decides |
| 11 | high | low | low | low | low | storage starts again, the SR latch holds Q |

The window's first half is a low phase of the clock and its second half a
high phase, so the two add up to one period at any duty cycle. WINDOW_B
falls with CHOP, half a period after the close, so the plates move onto the
held ramp on the edge on which the input crosses back, while the cell is
off the bank.

The controller reads COMP at the rising edge that ends half period 11, which
starts the next trial, 75 ns after the strobe rose. The strobe falls and RSTI
rises on the same falling clock edge, each through its own driver, so the
latch and the comparator's input are reset at about the same time. By then
the decision has long been made (1.5 ns at ss_cold with the least overdrive
of the search). Whichever reset arrives first, Q stands: the regenerated
latch did not move when its inputs were reset under it in the trip bench, and
once the strobe has fallen the SR latch holds Q.

The trip bench (section Results) still drives the previous window's timing:
a window line high for one period from the falling RSTI edge, the strobe
from the middle of the hold for one period, and RSTI rising 25 ns after the
strobe while the latch is still clocked. It checks that Q at the controller's
read equals Q during the strobe for that timing. The present order, with RSTI
rising as the strobe falls and the gates floating for 200 ns instead of
100 ns, has not been run in it.

The INTEG port is used so that the plates move only after the window has
closed. Taking them off the reference on the falling RSTI edge would race with
the replica's bank reset, and a plate that reached the bank before the reset
switches opened would lose its reference charge to VCM. The error would be up
to the ratio of the hold capacitance to the bank's, 0.35% of V_REF. INTEG
alone falls for the gap, so WINDOW_B keeps the plates on the reference until
CHOP falls, half a period after the close. If INTEG fell before CHOP rose, WINDOW_B would drop for a moment at
the start of the gap. The controller makes INTEG fall a gate delay after CHOP
rises (design failures, section Window line glitch when INTEG leads CHOP).

## Reference in a calibration trial

The comparator judges a trial against V_REF as it stood when RSTI fell, not
against V_REF at the strobe. Its gates are released on that edge, and while
the plates stay on the reference taps a move of the taps moves the plates
and the gates together and does not reach the decision. A disturbance that
is still settling on that edge does.

This was found on the previous window, one period long, which INTEG opened
as RSTI fell and in whose middle the input and the bank were swapped. There
the replica's input switches moved onto the ladder's V_STEP taps at the
opening edge and again at the swap, and the string passed part of their
charge to the reference taps. V_REF fell by up to 1.95 mV in the window and
was still 0.39 mV low at the strobe at tt, recovering before the next trial,
while the reference that the comparator stored lay 0.021 mV below V_REF just
before the window.

With the present window no input switch moves at the opening edge, because
the input already rests on the straight step between trials. It crosses
over in the gap, about 7 ns after CHOP rises, while the plates are still on
the taps, and crosses back about 7 ns after CHOP falls, half a period after
the close, when they have left them.

The one-trial bench comparator_reference (`make review-comparator-reference`,
tt, code 16, extracted lpf_gm) drives lpf_top with the controller's edges and
finds the stored reference from the gate and plate nodes, with k taken from
the window and the hold. The held ramp is moved by closing the window a few
tens of picoseconds early. At tt code 16 is now two codes above the
calibrated one, so its ramp lies well below V_REF and every variant decides
low.

| run | ramp less stored reference (mV) | ramp less V_REF at the strobe (mV) | stored reference less V_REF before the window (mV) | V_REF's largest dip in the trial (mV) | decision |
|---|---|---|---|---|---|
| controller's edges | -4.315 | -3.513 | -0.027 | -1.441 | low |
| window 20 ps shorter | -4.373 | -3.571 | -0.027 | -1.441 | low |
| window 85 ps shorter | -4.560 | -3.758 | -0.027 | -1.441 | low |
| CHOP falls with the close | -4.316 | -3.992 | -0.027 | -1.468 | low |
| INTEG rises 5 ns after RSTI falls | | | +0.003 | -1.673 | low |

V_REF on the taps dips by 1.44 mV in the trial and is still 0.83 mV low at
the strobe, while the reference that the comparator stored lies 0.027 mV
below V_REF just before the window. k is 0.785 in every run. Closing the
window 20 or 85 ps early moves the ramp by about 2.9 uV per ps. Letting
CHOP fall with the close, as the previous controller did, moves the ramp
against the stored reference by 1 uV. In the run with INTEG late the plates
sat on the bank until INTEG rose, so its ramp is not a trial's and only its
stored reference is given.

In the whole calibration from reset (`make cal-wave-corners`, extracted
lpf_gm) every trial at tt, ss_cold and ff_hot was decided right against
V_REF at the opening edge, and the smallest overdrives were -0.93 mV at tt,
-1.03 mV at ss_cold and -0.64 mV at ff_hot (trial 5 at each, all low). The
searches ended on codes 14, 12 and 16.

## Sizes that matter

| device | size | reason |
|---|---|---|
| CIP, CIN | cap_cmim 7u x 7u, 75 fF | four times the gate of stage 1, k = 0.78, kT/C of 0.2 mV per gate |
| M1P to M3N | 4u/0.26u, ng 2 | small gates keep k and the coupling ratios high, and their offsets are stored |
| R1P to R3N | rppd 0.5u x 77u, 40 kOhm | 0.42 V drop at 10 uA, a gain of about 5 per stage |
| MT1 to MT3 | 16u/2u, ng 4 | 21 uA per stage from ICMP through MB (8u/2u) |
| CC1, CC2 | cap_cmim 7u x 7u | four times the next gate |
| CC3 | cap_cmim 10u x 10u | five times the latch input gate |
| ML1, ML2 | 8u/0.5u | 2.8 mV pair offset at the latch, 0.05 mV at the input |
| gate and coupling resets | TG 0.3u/0.6u | little channel charge, 21 kOhm at VCM at ss_cold (2 ns on a gate node) |
| plate switches | TG 0.5u/1u | 12 kOhm at ss_cold, so the plate settles well within a nanosecond |

The latch behind ML1 and ML2 (M5 to M8, resets, buffers and the NOR SR latch)
is that of the first cut.

## Results

The trip bench runs 14 calibration trials with the previous window's timing
(section Timing against the controller), as a binary search around the
ladder's own V_REF. The table gives its results at
the locked corners (`make review-comparator` at tt and `make review-corners`).
The crossings are in the corners note (`make crossings`), where the trip error
stays within 7.1 uV and the decision within 1.21 ns.

| corner | V_REF (mV) | trip error (uV) | trip error (% of V_REF) | decision (ns) | supply (uA) |
|---|---|---|---|---|---|
| tt | 148.49 | +1.2 | +0.0008 | 0.49 | 75.4 |
| ss_cold | 158.11 | +6.6 | +0.0042 | 1.47 | 67.2 |
| ff_hot | 138.90 | -6.7 | -0.0048 | 0.37 | 82.3 |

The aim is 0.3% of V_REF, and the search ends within 2 uV. In every run Q
was the same at the controller's read as in the strobe. The decision time is
that of the last trial, the one with the least overdrive, from CLK to the
latch's buffered outputs. The supply figure is the comparator's own static
current in the reset plus its ICMP copy, and the three stages take about 64
uA of it at tt.

Over 30 fixed-seed mismatch samples at tt (`make review-comparator-mismatch`)
the input-referred offset, which is the trip error in mV, has a sigma of 0.105
mV (0.07% of V_REF) and a mean of +0.05 mV, and every sample lies between
-0.11 mV and +0.28 mV.

The comparator's input capacitance per side, from an AC analysis in the same
bench, is 1.2 fF in the window and 14 fF in the hold at tt (13.6 to 14.8 fF
over the corners and crossings). The window value is the load that the
replica's bank integrates onto. The hold value carries no charge at the trip
point, as above.

## Effect on the calibration

The first cut's comparator put about 70 fF per side of gates on the bank, and
the new one 1.2 fF in the window. With the replica's fixed part and trim
unchanged, a hand run of the ac bench at tt (schematic lpf_gm) calibrated to
code 16 and 9.89 MHz, against 15 and 10.12 MHz with the first cut. The
replica's node was then sized again on the extracted core (architecture
departures, section Replica window with a gap). Over 30 mismatch samples at
each sign-off corner (`make cal-mismatch`) the calibrated cutoff of the
design as built has a sigma of 0.61%, 0.74% and 0.80% at tt, ss_cold and
ff_hot, mostly the code's quantisation, where the plain StrongARM gave 9.1%
over 8 samples (mismatch budget note).

## Departures from the architecture

The architecture gives lpf_strongarm two matched long-channel input pairs, one
on the ramp and one crossed on the reference, and the ports VDD to Q. The
reference is now subtracted on the input capacitors instead, so the two pairs'
gain match no longer sets the trip point, and the cell has the four ports
above in addition. The cap_cmim on each reference tap still matters, because
it recharges the plates between trials.

The supply budget gives the comparator, the ladder and the drivers 30 uA
together. The comparator draws about 75 uA with its bias copy, also after the
calibration, since the controller then holds RSTI high. A hand run of the cal
bench at tt gives 1.43 mW after the calibration, against 1.34 mW with the first
cut and the 4 mW limit. The extra mirror in lpf_bias moves the start-up bench's
settling to 0.89, 1.05 and 0.78 us at tt, ss_cold and ff_hot (hand run, limit
2 us), from 0.87, 1.02 and 0.77 us.

## Limits

- Noise is not simulated, because trnoise cannot be seeded. By hand, the kT/C
  sampled on the two gate nodes (about 100 fF each) gives about 0.4 mV rms at
  the input per decision, 0.3% of V_REF, and the stages add less.
- The gate and coupling nodes float from the falling RSTI edge for 200 ns,
  150 ns of it before the strobe. Their switches see almost no voltage across
  them near the trip point, so leakage has not been a concern in the runs up
  to 85 C.
- The bench drives the held input from ideal switches and a 4 pF MIM node,
  not from the replica itself.
