# Layout of lpf_gm

The transconductor is drawn by layout/lpf_gm.tcl, a Magic script that places
the kit's own devices with Magic's generators for IHP SG13G2 and wires them
with plain boxes. `make layout` runs it and writes build/layout/lpf_gm.gds,
and `make layout-png` draws doc/lpf_gm_layout.png from that GDS. Device sizes
are those of cells/lpf_gm.sch, unchanged.

![lpf_gm layout](lpf_gm_layout.png)

## Floorplan

The cell is one row of devices, 253.0 um by 22.4 um, with every gate contact
facing down onto a channel of 15 Metal3 tracks, one per signal net. The two
resistors lie along the bottom edge under the channel. From left to right the
row holds:

| group | devices | arrangement |
|---|---|---|
| CMFB sense and cross pair (NMOS) | MA1 MA2 MB2 MB1, MX1 MX2 | each sense pair side by side, the two pairs mirrored about their centre |
| CMFB mirror and loads (PMOS) | MC1 MC2 MCD MCX, MPB, MP1 MP2 | MC1 beside MC2; the loads in two-finger cells as ABBAABBA |
| input pair (NMOS) | M1 M2 | two-finger cells as ABBA, one dummy finger at each end |
| tails and bias mirrors (NMOS) | MT1 MT2, MREF MNB MTA MTB MXT1 MXT2 | the tails in two-finger cells as ABBAABBA |

We chose ABBA for the input pair because M1 and M2 then share one centroid,
so a linear gradient along the row does not reach the offset. The tails and
the loads are interdigitated as ABBAABBA, which also gives each half of a
pair the same centroid, and they sit on either side of the input array. The
dummy fingers give the outer input fingers the same surroundings as the inner
ones, and are tied to VSS on every terminal (LVS drops them as shorted
dummies).

Routing follows one pattern in every cell:

- a source or drain strip on a supply rises on Metal1 to a tap strip above the
  devices (a substrate tie over each NMOS group, an NWell tie over the PMOS
  group);
- any other strip drops on Metal2 to its track, and each gate drops on Metal1;
- a resistor end rises on Metal4 through the channel to its track;
- the two substrate ties are joined by a Metal2 bridge over the PMOS group.

Every port is labelled in the top cell: INP, INN, OUTP, OUTN, VCM and IB on
their Metal3 tracks, VDD and VSS on the Metal1 of the ties.

R1 (rppd, 1 um by 12.35 um) and RX (rppd, 0.5 um by 225 um) are each one
straight device. RX sets the width of the cell, so the devices were spread
into a single row of the same length instead of a more compact block. Magic
leaves EXTBlock out of its GDS, so layout/extblock.py adds it over each rppd
cell's pSD after Magic has written the file.

## Results

Figures from `signoff run signoff/gm.toml`, extracted (capacitance only), at
the three corners of signoff/gm.limits.toml:

| check | result |
|---|---|
| DRC, kit's KLayout deck | no violation |
| LVS | 25 devices and 8 ports match |
| area | 5655.4 um^2 |
| wiring capacitance | 372.6 fF |
| fault input_pair_source | caught by lvs |
| verdict | SIGNOFF PASS |

Phase margin of the common-mode loop (cmfb bench, pm_deg is the worst of the
three loads):

| corner | pm_x_a_deg | pm_y_a_deg | pm_idle_deg | pm_deg |
|---|---|---|---|---|
| tt | 83.72 | 90.54 | 77.18 | 77.18 |
| ss_cold | 83.07 | 90.15 | 76.37 | 76.37 |
| ff_hot | 83.49 | 90.76 | 77.11 | 77.11 |

The specification's limit is 45 deg. For comparison, `signoff sim
signoff/gm.toml cmfb --schematic` on the schematic, which no longer carries
wire loads, gave pm_deg of 75.33 (tt), 74.77 (ss_cold) and 75.02 (ff_hot).

Most of the wiring capacitance is on the supplies (VSS 167 fF, VDD 50 fF).
Summed from the run's extracted netlist, each signal net carries the
following, coupling to other nets included:

| net | fF | net | fF |
|---|---|---|---|
| OUTP | 40.0 | OUTN | 33.2 |
| INP | 11.6 | INN | 10.0 |
| SP | 21.0 | SN | 22.4 |
| XP | 55.0 | XN | 36.9 |
| TA | 36.2 | TB | 54.5 |
| PB | 83.8 | IB | 67.6 |
| CMC | 10.8 | CMX | 7.8 |
| VCM | 4.1 | | |

The outputs carry 40 fF and 33 fF against the 25 fF per side that the
schematic had booked. The difference is about 1% of the smallest integrator
capacitance (0.70 x 2.165 pF at code 0). XP and XN run the length of RX, and
TA, TB and PB join devices in different groups of the row.

## Limitations

- In the extracted netlist the bodies of R1 and RX are separate floating
  nodes, so their capacitance to the substrate (30.8 fF for RX, 2.4 fF for
  R1) reaches neither end of the resistor in any bench.
- Mismatch was not simulated on the layout, and density and antenna rules are
  not run on this cell.
- The routing is not symmetric between the two halves: OUTP carries 7 fF
  more than OUTN, XP 18 fF more than XN and TB 18 fF more than TA. The
  filter's fixed capacitors were found again from the node run with the
  extracted cell, so the mean of each pair is taken out, and the difference
  is left as a common-mode to differential imbalance of about 0.3% of the
  smallest node.
- The filter's configuration, signoff/lpf.toml, gives lpf_gm its layout key,
  so every filter bench simulates the nine transconductors extracted.
