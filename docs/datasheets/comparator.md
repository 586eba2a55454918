# Clocked comparator

The comparator is one of the seven decision cells of the 3-bit flash quantizer.
A static preamp compares the quantizer input with a differential reference from the ladder, a StrongARM latch decides on the preamp's output when CK rises, and a NOR SR latch holds the decision until the next evaluation.
Q is high when INP - INN is larger than REFP - REFN.

The preamp has four nmos devices on one source node and one nmos tail.
INP and REFN drive side A, INN and REFP side B, and each side has an rppd load.
The sides' currents are equal where INP - INN = REFP - REFN when the input's common mode equals the reference's, 0.6 V from the ladder.
This lets one cell serve every threshold of the flash, from 0 to +-0.514 V, with inputs that swing from 0.3 to 0.9 V a side.
A plain pair on the input and another on the reference would need a linear range of +-0.5 V, which no pair has at 1.08 V.
If the input's common mode lies d under the reference's, only the middle threshold stays where it was.
At every other threshold the devices on the low side of each pair (INN and REFN above the middle, INP and REFP below it) carry almost no current, so the cell compares INP with REFP, or INN with REFN, on their own, and the threshold moves away from zero by about 2d (towards zero when the input sits high).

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
| preamp loads, rppd | XLA, XLB | 1 / 26 | 4 in series (27.0 kOhm at tt) |
| latch input | XNA, XNB | 2 / 0.13 | 3 |
| latch clock | XCK | 2 / 0.13 | 2, one on each side |
| latch cross-coupled nmos | XXA, XXB | 2 / 0.13 | 2 |
| latch cross-coupled pmos | XPA, XPB | 1 / 0.13 | 3 |
| reset switches | XSA to XSD | 1 / 0.13 | 1 |
| buffers | XUNA, XUNB and XUPA, XUPB | 1 / 0.13 and 2 / 0.13 | 1 and 2 |
| NOR SR latch | XQ1 to XQ8 | nmos 1 / 0.13, pmos 2 / 0.13 | 2 |

## Hand calculations

The operating point below is the schematic's at tt, from an .op run with ngspice -b outside the benches on 2026-12-21, on the deck of benches/comparator.sp with the input at each threshold and the sizes of commit 19bcc87, whose preamp had loads of 5 units (the control block printed the devices' ids, gm and gds).
The preamp's currents do not depend on the load, so the same figures serve the 4-unit load of 27.0 kOhm.

| threshold | tail | current a device | gm a device | gds a device |
|---|---|---|---|---|
| middle (0 V) | 19.9 uA | 4.96 uA, all four | 0.118 mS | 4.7 uS |
| top (+0.514 V) | 22.5 uA | 11.2 uA in XIA and XRB, the others off | 0.215 mS | 12.5 uS |

Preamp gain.
At the middle threshold each side's output moves by gm times half the input through its load in parallel with two devices' gds, so A = gm / (1/R + 2 gds) = 0.118 mS / 46.5 uS = 2.54.
At the top threshold only XIA and XRB conduct and their common source follows half the input, so A = 0.5 x 0.215 mS / (1/R + gds) = 2.17.
The load has 4 units, not 5, for the decision time (below): the preamp's outputs sit 10 uA x 27 kOhm under VDD, 0.27 V in place of 0.34 V, which gives the latch's input pair more gate drive at ss_cold.

Input common mode.
At the top threshold only XIA and XRB conduct, on one source node, so the sides balance where INP = REFP, that is where INP - INN = REFP - REFN + 2 (0.6 V - the input's common mode): the sensitivity is 2 mV of threshold for each mV of common mode.
A .dc sweep of the schematic's preamp at tt with CK low (ngspice -b outside the benches, on the build of commit cc188cc, 2026-12-22, the tail on the flash's diode) moved the thresholds at +2, +3 and -3 LSB away from zero by 29.4 mV and the one at +1 LSB by 28.9 mV for an input common mode 14.7 mV under 0.6 V, and the middle one by less than 1 uV.

Offset.
The kit's nmos threshold coefficient is 3.9 mV um (analysis/pelgrom.tcl reads it from the kit), so each 8 um2 preamp device has 1.95 mV of threshold sigma.
At the middle threshold all four devices count, 2 x 1.95 = 3.9 mV.
The latch input pair (0.78 um2 a device, 4.4 mV each, 6.2 mV as a pair) counts divided by the preamp gain, 2.4 mV, and the cross-coupled pairs add about 1 mV more.
The estimate is 4.7 mV against the limit of 8 mV.
The threshold error of the layout itself adds to every seed alike, so it moves the mean, not the sigma.

Decision time.
The latch regenerates with a time constant tau = C / gm of its cross-coupled inverters, and the time from the clock edge to a full-swing output grows by tau ln(2 mV / 0.1 mV) = 3 tau between the two decision rows.
At the balance point of the schematic at tt (an .op run the same way with CK held high and no input, OA = OB = 0.58 V) XXA has 0.57 mS and XPA 0.40 mS.
On OA the extraction puts 14.2 fF of wiring, of which 2.0 fF couples to OB and counts twice in the regeneration, and the gates and drains add about 7 fF, so C is about 23 fF, tau about 24 ps and 3 tau about 72 ps.
The channel layout's 49.5 fF on OA gave about 55 ps.
Before the regeneration the clock's edge must pull DA from VDD to about VDD - Vtn through the input pair, whose gates sit at the preamp's output, so most of the decision time at ss_cold is this first phase, the buffer and the SR latch, not the regeneration (Results).

Supply current.
The preamp draws 20 uA at tt.
Each clock discharges OA and DA of the deciding side (about 21 and 11 fF with the devices), about half as much on the other side, T (about 13 fF), one of SA and SB (10 fF) and, with the decision toggling, one of Q and QB (24 fF): about 96 fF, which is 115 fC at 1.2 V and 17 uA at 148 MHz.
The estimate is 37 uA; it leaves out the buffers' and the NOR gates' crossover current and the devices' junctions.

Clock input.
XCK's gates (4 um) and the four reset switches (4 um) are about 10 fF and the clock's wiring 6.6 fF, about 17 fF a comparator; with the flash's clock track (26 fF beyond the comparators' own) the flash's CKQ input is about 144 fF, against 164 fF that benches/clk_loads.sp reads on its extraction at tt.

## Layout

The layout is drawn from the same device list as the schematic, and the generator stops if any device is not drawn with its count of fingers.

The latch is a band at the cell's foot, mirrored about its axis.
Side A's half of the StrongARM (XXA, XNA, one finger of XCK, XPA, XSA, XSC) is one strip of single fingers (magic/lib/strip.tcl), nmos under pmos with the tracks between them, and its buffer with its NOR gate (XUNA, XQ3, XQ4, XUPA, XQ1, XQ2) another, outboard of it; side B's two strips are their mirror image, so every net of one half has the same wiring as its counterpart.
Each strip's nets have tracks of their own, from the nmos row up CK, T, PA, DA, OB, an empty track and OA in the StrongARM's strip, so the clock keeps to the bottom track beside T and the empty track lowers the coupling of OA to OB, which the regeneration sees twice.
Across the axis the halves' clock and tail tracks join straight, and OA and OB cross over each other, one on Metal2 and the other on Metal4.
Between each side's two strips OA goes to the buffer, PA leaves upwards, and the NOR's output runs down to the bottom edge and in Metal4 over the latch to the other side's NOR.
CK, Q and QB end on the bottom edge, where the flash's clock track and output lines meet them.

Over the latch stand the preamp and side A's load left of a routing channel (magic/lib/channel.tcl) and side B's load right of it.
The preamp's quad stands in two common-centroid rows of diffpair_cc's order, each pairing the two devices that must match at the outer thresholds (XIA with XRB, XIB with XRA).
Its ports' tracks run up to the top edge, where the flash's crossbar meets them, so INP and INN reach their gates by about 20 um of track.
PA and PB rise from the latch either side of the VDD track on the axis, each with a VSS track on its other side over its length; VSS_B, side B's, is joined to VSS by the latch's rails.

PA and PB must carry the same capacitance, because the latch's kick at the clock edge leaves them by the ratio of the kick to their capacitance.
In a run on the layout of commit eca0784 on 2026-12-21, in which row 1 of the preamp started with XRA, PA carried 39.7 fF and PB 34.8 fF, and the layout's own threshold read 2.3 mV at ss_cold (an ngspice -b deck outside the benches on the extraction, with rail switches presetting the output latch); 5 fF added to PB in that netlist took it to 0.005 mV.
With row 1 starting with XIB, so that PA and PB each lie next to the common source's bus in one row, and VSS_B run up to the top edge as VSS is, PA and PB carry 40.6 and 39.7 fF and the same deck reads 0.6 mV.

Wiring capacitance of the nets, C extraction at tt (`signoff run` of a configuration holding the cell alone, `--only drawn`, 2026-12-21), for the channel layout of commit 2accb23 and the compact latch of commit 307c535:

| net | channel layout | compact latch |
|---|---|---|
| OA, OB | 49.5, 50.4 fF | 14.2, 14.2 fF |
| DA, DB | 21.2, 21.3 fF | 7.3, 7.3 fF |
| T | 34.6 fF | 9.5 fF |
| CK | 35.3 fF | 6.6 fF |
| Q, QB | 44.0, 44.3 fF | 19.2, 19.1 fF |
| INP, INN | 30.3, 36.2 fF | 7.3, 10.3 fF |
| PA, PB | 26.5, 23.9 fF | 40.6, 39.7 fF |

PA and PB carry more than in the channel layout, because they now run the channel's height from the latch at the foot to the preamp at the top; their time constant with the load, about 27 kOhm x 50 fF = 1.3 ns, sets how fast the preamp follows the input within the clock's low phase.
The cell's area is 4,125 um2, against 6,202 um2 for the channel layout.

The picture is build/blocks/comparator.gds drawn by `klayout -zz -r docs/picture.py` from the same working tree as the results.

![comparator](comparator.png)

## Benches

| bench | what it measures |
|---|---|
| benches/comparator.sp | threshold by bisection (11 halvings of +-24 mV by count, each from a fresh operating point, the output latch at its balance point); for each sense the threshold after a decision of the other sense on the clock before (9 halvings of that threshold +-6 mV), then the decision times at 2 mV and 0.1 mV past it; mean supply current at 148 MHz with the decision toggling |
| benches/comparator_kick.sp | peak deviation of each input from its source (500 Ohm with 0.5 pF) over one clock, 5 mV over the threshold |

Both benches bias the tail from a diode like the flash's (5 fingers of 2/1 um on 10 uA) and drive CK at 148 MHz with 50 ps edges.
The decision runs set the output latch as the circuit does, by a decision of the other sense with the input 10 mV the other way at the first clock edge, and measure the second edge; switches hold Q and QB at the rails until shortly before it, and the bench refuses a run in which Q or QB leaves the rails by more than 50 mV before the measured edge.
A preset by switches alone leaves the latch's tail at its DC level at the edge and reads the decision about 0.15 ns slow; the former preset by 1 mA sources drove Q and QB outside the rails (runs/2026-12-21-comparator-bench-cost.md).
The rows run at the middle and the top threshold (vref 0 and 0.514 V), and the offset row runs 60 fixed seeds at tt with the decision times left out (decide = 0).
tests/test_comparator_benches.py holds each bench's measurement code against ideal stand-ins of known threshold, delay, kick and current, and a copy of the bench with the former preset (tests/faults/comparator_current_preset.patch) must be refused.

## Results

The figures below come from `signoff run signoff/comparator.toml` on 2026-12-21 on the product files of commit e830c8a.
They are simulations of the C extraction of the layout, at the 7 corners of the leaf blocks and at the middle and the top threshold (vref 0 and 0.514 V).
DRC, LVS and extraction pass for the comparator and the flash, and every row is met.

| row | limit | result | worst at |
|---|---|---|---|
| offset sigma, 60 fixed seeds at tt | <= 8 mV | 4.95 mV (mean 1.4 mV) | tt |
| kickback, peak a side | <= 3 mV | 0.77 to 1.73 mV | ff_cold, vref 0.514 |
| decision at 2 mV | <= 1.2 ns | 0.25 to 0.96 ns | ss_cold, vref 0.514 |
| decision at 0.1 mV | <= 3.0 ns | 0.33 to 1.57 ns | ss_cold, vref 0.514 |
| supply current at 148 MHz | <= 60 uA | 38.8 to 55.3 uA | ff_hot, vref 0.514 |

| corner | own threshold, middle and top | after a decision, senses 1 and 2 (top) | decision at 2 mV, middle and top | supply current, top |
|---|---|---|---|---|
| tt | 0.88, 0.95 mV | 1.57, 0.21 mV | 0.404, 0.417 ns | 47.9 uA |
| ss_hot | 0.79, 0.79 mV | 1.48, -0.05 mV | 0.750, 0.796 ns | 44.1 uA |
| ss_cold | 0.55, 0.60 mV | 1.15, -0.19 mV | 0.886, 0.963 ns | 41.6 uA |
| ff_cold | 1.09, -0.86 mV | 1.48, 0.37 mV | 0.251, 0.257 ns | 51.5 uA |
| ff_hot | -3.01, -1.72 mV | 2.06, 0.63 mV | 0.265, 0.270 ns | 55.3 uA |
| sf | 0.86, 0.95 mV | 1.55, 0.16 mV | 0.404, 0.417 ns | 47.4 uA |
| fs | 0.88, 0.97 mV | 1.57, 0.21 mV | 0.405, 0.417 ns | 48.3 uA |

The offset sigma of 4.95 mV agrees with the hand calculation of 4.7 mV.
The threshold moves by 1.3 to 1.6 mV with the sense of the last decision, and at ff_hot the first edge from the operating point reads 2 to 5 mV under the thresholds after a decision.
The 2 mV decision time at ss_cold, 0.96 ns, is the latch's first phase, its regeneration, the buffer and the NOR latch (runs/2026-12-21-comparator-latch-sizing.md); the regeneration's part, the difference of the two decision rows, is 0.14 to 0.15 ns at tt, three time constants of 47 to 50 ps, twice the hand calculation's 24 ps. The hand calculation takes gm at the balance point with CK held high (OA = OB = 0.58 V); in a decision the latch regenerates while OA and OB are still near VDD, where the pmos pair conducts little.
The supply current at tt, 45 to 48 uA, is above the hand calculation's 37 uA by the crossover current and junctions that the estimate leaves out, as it was for the channel layout (70 uA measured against 47 estimated).
The channel layout of commit 2accb23 missed the 2 mV decision at ss_cold and ss_hot (1.91 ns at ss_cold on the former preset) and the supply current at every corner (60.2 to 83.7 uA).

## Faults

| fault | what the patch does | caught by, in the same run |
|---|---|---|
| preamp_bypassed | the latch's gates take INN and INP in place of PA and PB, so the preamp (still drawn) is out of the signal path | kickback, 6.8 to 12.0 mV at every corner |
| comp_pair_missized | comparator 6 of the flash with its signal pair four times as wide (flash.md) | the flash's threshold row, 0 at every corner |

