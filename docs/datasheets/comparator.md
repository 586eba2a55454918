# Clocked comparator

The comparator is one of the seven decision cells of the 3-bit flash quantizer.
A static preamp compares the quantizer input with a differential reference from the ladder, a StrongARM latch decides on the preamp's output when CK rises, and a NOR SR latch holds the decision until the next evaluation.
Q is high when INP - INN is larger than REFP - REFN.

The preamp has four nmos devices on one source node and one nmos tail.
INP and REFN drive side A, INN and REFP side B, and each side has an rppd load.
The sides' currents are equal where INP - INN = REFP - REFN, whatever the common mode of each pair, because the device on INP at that point matches the device on REFP and the one on REFN matches the one on INN.
This lets one cell serve every threshold of the flash, from 0 to +-0.514 V, with inputs that swing from 0.3 to 0.9 V a side.
A plain pair on the input and another on the reference would need a linear range of +-0.5 V, which no pair has at 1.08 V.

While CK is low, pmos switches hold the latch's outputs OA and OB and its internal nodes DA and DB at VDD.
When CK rises, the preamp's outputs PA and PB steer the tail current of the latch, one side falls faster, and the cross-coupled inverters regenerate the difference.
Inverters buffer OA and OB before the SR latch, so that the latch sees the same load whatever the last decision was.
A NAND SR latch on OA and OB directly, which an earlier schematic used, moved the threshold with the last decision, because a NAND input's capacitance depends on the state of its output.
The preamp keeps the latch's kick away from the input: the latch's nodes swing by VDD, the preamp's outputs by about 0.2 V, and only the preamp devices' gate-drain capacitance reaches the input.

The generator is magic/blocks/comparator.tcl.
It writes the schematic (build/spice/comparator.spice) and the layout (build/blocks/comparator.gds) from one parameter dict and one device list.

## Ports

| port | direction | meaning |
|---|---|---|
| INP, INN | in | quantizer input, common mode 0.6 V, +-0.6 V differential |
| REFP, REFN | in | reference from the ladder, common mode 0.6 V |
| CK | in | clock: reset while low, decision on the rising edge |
| Q, QB | out | decision, held until the next rising edge of CK |
| VBN | in | gate of the preamp tail, from the flash's diode on IREF |
| VDD, VSS | supply | 1.2 V |

## Sizes

Lengths and widths in um, fingers a device.

| part | devices | w / l | fingers |
|---|---|---|---|
| preamp input and reference | XIA, XRA, XIB, XRB | 2 / 0.5 | 4 |
| preamp tail | XT | 2 / 1 | 10 (2 x the flash's diode of 5 on 10 uA) |
| preamp loads, rppd | XLA, XLB | 1 / 26 | 5 in series (33.7 kOhm) |
| latch input | XNA, XNB | 2 / 0.13 | 3 |
| latch clock | XCK | 2 / 0.13 | 2 |
| latch cross-coupled nmos | XXA, XXB | 2 / 0.13 | 2 |
| latch cross-coupled pmos | XPA, XPB | 1 / 0.13 | 3 |
| reset switches | XSA to XSD | 1 / 0.13 | 1 |
| buffers | XUNA, XUNB and XUPA, XUPB | 1 / 0.13 | 2 and 4 |
| NOR SR latch | XQ1 to XQ8 | 1 / 0.13 | nmos 2, pmos 4 |

## Hand calculations

The operating point below is the schematic's at tt, from an .op run with ngspice -b outside the benches on 2026-12-21, on the deck of benches/comparator.sp with the input at each threshold and the sizes of commit 19bcc87 (the control block printed the devices' ids, gm and gds).

| threshold | tail | current a device | gm a device | gds a device | load |
|---|---|---|---|---|---|
| middle (0 V) | 19.9 uA | 4.96 uA, all four | 0.118 mS | 4.7 uS | 33.7 kOhm |
| top (+0.514 V) | 22.5 uA | 11.2 uA in XIA and XRB, the others off | 0.215 mS | 12.5 uS | 33.7 kOhm |

Preamp gain.
At the middle threshold each side's output moves by gm times half the input through its load in parallel with two devices' gds, so A = gm / (1/R + 2 gds) = 0.118 mS / 39.1 uS = 3.02.
At the top threshold only XIA and XRB conduct and their common source follows half the input, so A = 0.5 x 0.215 mS / (1/R + gds) = 2.55.
The same .op with 1 mV of input reads 3.03 and 2.55.

Offset.
The kit's nmos threshold coefficient is 3.9 mV um (analysis/pelgrom.tcl reads it from the kit), so each 8 um2 preamp device has 1.95 mV of threshold sigma.
At the middle threshold all four devices count, 2 x 1.95 = 3.9 mV.
The latch input pair (0.78 um2 a device, 4.4 mV each, 6.2 mV as a pair) counts divided by the preamp gain, 2.1 mV, and the cross-coupled pairs add about 1 mV more.
The estimate is 4.6 mV against the limit of 8 mV.
The threshold error of the layout itself adds to every seed alike, so it moves the mean, not the sigma.

Decision time.
The latch regenerates with a time constant tau = C / gm of its cross-coupled inverters, and the time from the clock edge to a full-swing output grows by tau ln(2 mV / 0.1 mV) = 3 tau between the two decision rows.
At the balance point of the schematic at tt (an .op run the same way with CK held high and no input, OA = OB = 0.58 V) XXA has 0.57 mS and XPA 0.40 mS, and the gates and drains on OA add to about 8 fF, so tau is about 8 ps and 3 tau 25 ps.
The extraction adds about 45 fF of wiring to OA, which makes tau about 55 ps and 3 tau about 0.17 ns; the initial imbalance that the latch starts from is the preamp's output (3 mV per mV of input) integrated on DA and DB before the cross-coupled pairs turn on.

Supply current.
The preamp draws 20 uA at tt.
Each clock charges OA, OB, DA and DB back to VDD and one of SA, SB and one of Q, QB when the decision changes, about 180 fC with the extracted capacitances, which is 27 uA at 148 MHz.
The estimate is 47 uA; the bench reads 70 uA at tt (Results), so it leaves out about a third, which is the devices' own capacitance and the buffers' crossover current that it does not count.

## Layout

The layout is drawn from the same device list as the schematic, and the generator stops if any device is not drawn with its count of fingers.
The preamp's quad stands in two common-centroid rows of diffpair_cc's order, each pairing the two devices that must match at the outer thresholds (XIA with XRB, and XRA with XIB).
The latch is drawn as two blocks, side A and its mirror image side B, one on either side of the routing channel of magic/lib/channel.tcl, and the loads are two res_array cells placed the same way.
The channel's tracks are in mirror order, each latch half reaches the other half's nets, the clock and the tail on tracks of its own, and those pairs of tracks are joined in Metal4 over the cell, so that no stub crosses the channel's middle.
The ports' tracks run up to the cell's top edge, where the flash's crossbar meets them.

A StrongARM latch turns any difference between the loads of OA and OB into offset, and the channel's wiring is much larger than the devices' own capacitance.
The first layout put the A and B devices in shared common-centroid rows and routed every net through one channel.
In working-tree runs of `signoff sim signoff/comparator.toml comparator --corner tt` on 2026-12-21, which were not committed, its extraction read a threshold of -36 mV at tt.
Averaging each A net's capacitances with its B counterpart's in that netlist took the threshold to 0, and most of the difference was clock coupling: about 8 fF of CK on OA against 1.6 fF on OB, and 3.3 fF on PB against none on PA.
Mirrored halves with the shared nets in the channel's middle left +20 mV, because the long stubs that crossed the channel were routed one after the other and took different heights beside the clock's stubs.
Giving each half its own tracks for the other half's nets, joined over the cell, brought the layout's own threshold to a few mV (Results).

The channel's wiring also sets the speed and the current.
Each of OA and OB carries about 45 fF in the extraction against about 8 fF of devices, so the buffers and the latch's first phase, not the regeneration, take most of the decision time, and charging that wiring at every clock is most of the supply current above the preamp's 20 uA.
The same wiring on PA and PB slows the preamp's recovery from the latch's kick, which leaves the threshold dependent on the last decision.
In a working-tree run on 2026-12-21 (not committed) the threshold after a decision 30 mV away differed by 7 to 8 mV between the two senses at ff_hot on the extraction, against 1.1 to 1.3 mV on the schematic, and taking the capacitances of PA and PB out of the extracted netlist brought it to 0.5 mV.
A compact latch with its own wiring, in place of the channel, is the next step for these rows.

The picture is build/blocks/comparator.gds drawn by `klayout -zz -r docs/picture.py` from the same working tree as the results.

![comparator](comparator.png)

## Benches

| bench | what it measures |
|---|---|
| benches/comparator.sp | threshold by bisection (two bracket runs at +-48 mV and 12 halvings by count, each from a fresh operating point), decision times at 2 mV and 0.1 mV past that threshold with the output latch set the other way before the edge, mean supply current at 148 MHz with the decision toggling |
| benches/comparator_kick.sp | peak deviation of each input from its source (500 Ohm with 0.5 pF) over three clocks, 5 mV over the threshold |

Both benches bias the tail from a diode like the flash's (5 fingers of 2/1 um on 10 uA) and drive CK at 148 MHz with 50 ps edges.
The rows run at the middle and the top threshold (vref 0 and 0.514 V), and the offset row runs 60 fixed seeds at tt with the decision times left out (decide = 0).
tests/test_comparator_benches.py holds each bench's measurement code against ideal stand-ins of known threshold, delay, kick and current.

## Results

The figures below come from `signoff run signoff/comparator.toml` on 2026-12-21, on the working tree whose product files (generators, benches, configuration) are those of commit 19bcc87; `.ci/run` in a clean clone of 4d6a19a, 2026-12-21, printed the same figures.
They are simulations of the C extraction of the layout, at the 7 corners of the leaf blocks and at the middle and the top threshold (vref 0 and 0.514 V).

| row | limit | result | worst at |
|---|---|---|---|
| offset sigma, 60 fixed seeds at tt | <= 8 mV | 4.75 mV (mean -1.8 mV) | tt |
| kickback, peak a side | <= 3 mV | 1.16 to 1.45 mV | fs, vref 0.514 |
| decision at 2 mV | <= 1.2 ns | 0.48 to 1.91 ns, missed at ss_cold and ss_hot | ss_cold, vref 0.514 |
| decision at 0.1 mV | <= 3.0 ns | 0.58 to 2.44 ns | ss_cold, vref 0.514 |
| supply current at 148 MHz | <= 60 uA | 60.2 to 83.7 uA, missed at every corner | ff_hot, vref 0.514 |

The layout's own threshold, with no mismatch, is -1.2 to -6.3 mV over the corners (the bench's vos_mv at each corner).
The offset sigma of 4.75 mV agrees with the hand calculation of 4.6 mV.
The decision time misses at the slow corners and the supply current everywhere, both because of the channel's wiring on the latch's nodes (Layout); signoff/pending holds both rows.

The cell's area in the same run is 6,202 um2.

## Faults

| fault | what the patch does | caught by, in the same run |
|---|---|---|
| preamp_bypassed | the latch's gates take INN and INP in place of PA and PB, so the preamp (still drawn) is out of the signal path | kickback, 8.4 to 9.3 mV at every corner |
| comp_pair_missized | comparator 6 of the flash with its signal pair four times as wide (flash.md) | the flash's threshold row, 0 at every corner |

