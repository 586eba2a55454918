# 3-bit flash quantizer

The flash is the quantizer of the modulator: seven clocked comparators (docs/datasheets/comparator.md) on one rppd ladder, all clocked by CKQ.
The ladder runs from VREFP to VREFN in 14 equal units, so joint j (R1 to R13) sits j/14 of the way down.
Comparator k takes REFP from joint 13 - 2k and REFN from joint 2k + 1, which gives it the threshold (k - 3) x 2/7 x (VREFP - VREFN).
With VREFP - VREFN = 0.6 V the thresholds are 0, +-0.171, +-0.343 and +-0.514 V, one LSB (0.171 V) apart, and the full scale follows the reference.
The middle comparator takes both of its references from joint 7, the ladder's midpoint.

T[k] rises when VQP - VQN passes threshold k, so T[6:0] is a thermometer code, and TB[k] is its complement for the DAC latches.
One nmos diode on IREF (10 uA) biases the preamp tails of all seven comparators.

The generator is magic/blocks/flash.tcl.
It writes the schematic (build/spice/flash.spice, with the comparator's subcircuit) and the layout (build/blocks/flash.gds).

## Ports

| port | direction | meaning |
|---|---|---|
| VQP, VQN | in | quantizer input, common mode 0.6 V, +-0.6 V differential |
| VREFP, VREFN | in | ladder ends, 0.9 V and 0.3 V |
| CKQ | in | comparator clock at fs |
| IREF | in | bias current, 10 uA into the cell |
| T0 to T6 | out | thermometer code, T[k] high above threshold k |
| TB0 to TB6 | out | complements of T0 to T6 |
| VDD, VSS | supply | 1.2 V |

## Ladder and bias

| part | size |
|---|---|
| ladder unit, rppd | 2 / 5.4 um, 14 in series with a dummy at each end (one res_array) |
| bias diode | nmos 2 / 1 um, 5 fingers |

The thresholds need no matching of resistors to each other beyond the ladder's own, since every threshold is a ratio of units in one array.

## Hand calculations

Thresholds.
With no mismatch each comparator's threshold sits exactly at its references' difference (comparator.md), so the static ladder sets it.
What remains is dynamic: the preamp's gate-drain capacitance kicks the ladder joints when the latch fires, and the joints recover through their source resistance while the inputs, driven here from ideal sources, do not.
The kick on a joint is about the same as on an input of the kickback bench (1 to 2 mV), and the outer comparators, whose two references lie far apart on the ladder, see it least evenly.
The limit is +-10 mV.
The single comparator's own threshold on its extraction (comparator.md) adds to each of them.
A difference between the inputs' common mode (ota5's output common mode in the modulator) and the ladder's 0.6 V moves every threshold but the middle one by about twice that difference (comparator.md), so the modulator's threshold budget must count it.

Supply current.
Seven comparators at about 45 to 48 uA each on the extraction at tt (comparator.md), the ladder's 58.5 uA and IREF's 10 uA give about 0.38 to 0.40 mA, against the limit of 0.6 mA.

## Layout

The ladder, the diode and the seven comparators stand in a row with their tops aligned.
Over them runs a crossbar of one Metal4 track for each shared net, and each terminal reaches its track by a Metal3 line straight up: the comparators' input, reference, bias and supply ports end on their top edge, and the ladder's joints rise from its top row of Metal1 bars.
Under the comparators runs the clock's track, and each comparator's CK, which ends on its bottom edge under the latch, reaches it by a Metal3 line straight down.
The outputs' lines run on down past the clock's track to the flash's bottom edge, where they are the ports T0 to T6 and TB0 to TB6.
The layout is flattened, as the OTA's is, because Magic's hierarchical GDS loses the pSD over the rppd bodies of a placed res_array.

The crossbar's tracks run the flash's whole width, about 0.5 mm, so their order and spacing matter.
From the comparators up they are VSS, VQP, VDD, VQN, IREF, VREFP, the joints R1 to R13 and VREFN, 1 um apart: the inputs come first, for the shortest lines, each between two quiet tracks, and the clock is on the other side of the comparators altogether.
An earlier floor plan ran the clock at the bottom of the crossbar behind the supplies; with CKQ between IREF and VQP at the bus spacing of 0.3 um, the clock's edge, coupled into the input and the joints, had moved the top comparator's threshold by -12 mV at ss_cold in a working-tree run on 2026-12-21 (not committed).

Wiring capacitance of the flash's inputs and clock, C extraction at tt (`signoff run` of a configuration holding the comparator and the flash, `--only drawn`, 2026-12-21, on commits 2accb23 and 307c535):

| net | channel comparators, commit 2accb23 | compact latch |
|---|---|---|
| VQP | 276.5 fF | 104.5 fF |
| VQN | 309.7 fF | 128.3 fF |
| CKQ | 283.8 fF | 71.7 fF |

With the devices, the clock input takes 164 fF on its extraction at tt (benches/clk_loads.sp), 453 fF before.
VQN carries more than VQP: in each comparator INN's track lies beside the VSS track over its length, and in the crossbar VQN lies beside IREF.
The flash's area is 48,722 um2, against 66,006 um2 with the channel comparators.

The picture is build/blocks/flash.gds drawn by `klayout -zz -r docs/picture.py` from the same working tree as the results.

![flash](flash.png)

## Bench

benches/flash.sp drives VQP - VQN from ideal sources with VREFP and VREFN at 0.9 and 0.3 V.
For the threshold row it checks each comparator, from the outermost inwards, at its nominal threshold minus and plus 10 mV (the row's limit): T[k] must be low at the first and high at the second, read 3 ns after the CKQ edge.
The row's figure is 1 when all seven pass, and the check stops at the first comparator that fails.
With full = 1 it also finds each threshold by bisection between those two points (7 halvings, 0.16 mV), which the results below quote; it is run for the datasheet, not in CI.
The supply row toggles the input between -0.6 and +0.6 V at every clock, so every comparator decides anew each time, and sums the currents of VDD, VREFP and IREF's source over two clocks.
benches/flash_cin.sp holds CKQ low, so that the preamps track the input, drives VQP and VQN with 0.5 V of opposite AC at 100 MHz about the inputs 0, +0.3 and +0.6 V, and prints the largest capacitance of a side, the imaginary part of its source's current over 2 pi f x 0.5 V.

## Results

The figures below come from `signoff run signoff/comparator.toml` on 2026-12-21 on the product files of commit e830c8a, on the C extraction at the 7 corners of the leaf blocks.

| row | limit | result | worst at |
|---|---|---|---|
| each threshold within 10 mV of nominal, no mismatch, the inputs' common mode at the ladder's 0.6 V | 1 | 1 at every corner | |
| supply current at 148 MHz, ladder and IREF included | <= 0.6 mA | 0.351 to 0.438 mA | ff_hot |
| input capacitance a side, differential drive at 100 MHz, CKQ low | <= 340 fF | 235 to 309 fF | ss_hot |

The input capacitance row holds the load that benches/ota5.sp puts on ota5 for the flash (340 fF a side); its bench reads each side at the inputs 0, +0.3 and +0.6 V, and the largest is on VQP at +0.6 V, where the preamps' input devices on VQP carry the most current.
With the channel comparators the supply current read 0.414 to 0.618 mA and missed at ff_hot and ff_cold.

The full form (`signoff sim signoff/comparator.toml flash --corner CORNER --at full=1`, on the same product files and date) finds each threshold's error by bisection, at three corners; a corner takes about 3 minutes on the extraction.

| corner | threshold errors of comparators 0 to 6, mV |
|---|---|
| tt | 1.02, 1.17, 1.17, 0.86, 0.70, 0.70, 0.86 |
| ss_cold | 1.33, 1.64, 1.49, 0.55, -0.39, -0.39, -0.08 |
| ff_hot | 1.02, 1.17, 1.02, -1.17, 1.33, 1.48, 1.48 |

Every error lies within 1.7 mV of zero, against -1.0 to -7.0 mV with the channel comparators, whose own threshold moved every comparator together with the corner.

The fault comp_pair_missized (tests/faults/comp_pair_missized.patch) draws comparator 6 with its signal pair four times as wide, which moves its threshold by about -122 mV on the schematic, and the threshold row catches it in the same run (0 at every corner).
