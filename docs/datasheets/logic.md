# Logic cells

fanloop draws its own logic cells from the kit's devices: an inverter in two strengths (inv_x1, inv_x4), a two-input NAND (nand2) and a D flip-flop with asynchronous reset (dff_r).
No kit standard cell is copied or placed.
Each cell is a device list in magic/cells/logic.tcl, written as the schematic (build/spice/NAME.spice) and drawn as the layout (build/cells/NAME.gds) by the strip generator of magic/lib/strip.tcl.
dac_drive and adcsf_clk are built the same way (docs/datasheets/adcsf_clk.md).

The flip-flop is a master-slave design of clocked inverters.
The master is open while CK is low; the slave is open while CK is high.
The slave's two nodes S1 and S2 are each written from the master by a clocked inverter on the same clock phase, so Q and QB switch together and their edges have the same delay.
The divider of adcsf_clk relies on that: its CKQ and CKD phases come from Q and QB.
While CK is low, two keepers hold the slave: S2 = NOR(S1, R) and S1 = NAND(S2, RB).
R therefore sets both slave nodes at once whatever the clock, and the master's NOR forces M2 low, so Q falls and stays low until the first rising edge of CK after R falls.
An earlier version with an inverter in place of the NAND keeper, drawn in the channel layout below, lost R pulses of 0.3 and 0.8 ns that came while CK was low, since S1 followed S2 only through the keeper (working-tree runs of `signoff sim signoff/logic.toml dff --corner tt` on 2026-12-21, between db0ecbc's parent 6546ac9 and db0ecbc, not committed).

## Ports

| cell | ports | function |
|---|---|---|
| inv_x1, inv_x4 | A, Y, VDD, VSS | Y = not A |
| nand2 | A, B, Y, VDD, VSS | Y = not (A and B) |
| dff_r | D, CK, R, Q, QB, VDD, VSS | Q takes D at the rising edge of CK; R high forces Q low and QB high at once |

## Sizes

Every nmos finger is 0.6/0.13 um and every pmos finger 1.2/0.13 um.

| cell | fingers |
|---|---|
| inv_x1 | 1 nmos, 1 pmos |
| inv_x4 | 4 nmos, 4 pmos |
| nand2 | nmos in series, 2 fingers each; pmos in parallel, 1 finger each |
| dff_r | clock inverters 4; master input, master NOR and slave writers 2; feedback, keepers and RB inverter 1; output inverters 2 |

## Layout

A cell is one row of pmos fingers over one row of nmos fingers, with an ntap rail on top and a ptap rail below, and Metal2 tracks between the rows.
Each finger is a device of the kit's generator with its gate contact facing the tracks.
A source or drain on a rail's net is strapped to the rail, and facing strips of neighbouring fingers on one net are joined by a Metal1 jumper on the rail side, so the stacks of the clocked inverters and gates need no track.
Every other terminal reaches a track: gates on Metal1, sources and drains on Metal3 from a via stack at the strip's inner end.
The nmos fingers sit half a pitch to the right of the pmos fingers, so no vertical of one row shares an x with one of the other, and the tracks can be packed by the left edge alone.
That costs a pitch of twice a finger's own width (2.04 um).

The comparator's channel layout (two columns of guard-ringed blocks around a routing channel) was the first try for these cells.
It passed DRC and LVS, but in working-tree runs of `signoff sim signoff/logic.toml dff --corner tt` and `signoff sim signoff/logic.toml gates --corner tt` on 2026-12-21 (between 6546ac9 and db0ecbc, not committed) its flip-flop carried 30 to 50 fF of wiring on each inner net and read a clock-to-Q of 639 ps at tt, and an inv_x1 into four inv_x1 read 122 ps.
The strip reads 314 ps and 52 ps with the same devices (Results).

## Hand calculations

The inputs come from benches/devices.sp in the run of the Results: an nmos finger of 0.6/0.13 um conducts 232 uA at tt and 127 uA at ss_hot with its gate and drain at VDD, a pmos finger of 1.2/0.13 um 253 and 144 uA, a gate takes 1.5 to 1.8 fF a um, and inv_x1's input is 2.5 fF with its wiring, the mean of its input low and high.

Delay into a fan-out of 4.
A gate's output moves by VDD/2 on its device current, t = C (VDD/2) / I.
inv_x1 drives four inputs of 2.5 fF, its own drains (1.8 um at about 1 fF a um) and about 1 fF of track, 12.8 fF: 33 ps at tt and 54 ps at ss_hot.
inv_x4 drives four times the load with four times the current, about the same.
nand2 pulls down through two fingers of 1.2 um in series, about one finger of 0.6 um, into four inputs of about 3.3 fF and 4.6 fF of its own: 76 ps at ss_hot.
The estimate leaves out the input's slope, which in a chain of like gates about doubles the delay, so each row's limit is twice the estimate at ss_hot, rounded up: 110 ps for the inverters and 160 ps for nand2.

Flip-flop.
Clock-to-Q is four stages from CK to Q (CKN, CKP, the slave writer, the output inverter), each about one fan-out-of-4 delay, 4 x 54 ps = 216 ps at ss_hot before slopes, so 0.4 to 0.5 ns with them.
The limits come from the divider, which must close its loop (Q to QB to D) in one CLK2X period, 1.69 ns at 592 MHz in the 296 MHz mode: clock-to-Q at most 800 ps and setup at most 400 ps leave 0.5 ns.
Hold at most 100 ps keeps the divider's own feedback, which changes D one clock-to-Q after the edge, clear of a race.

## Benches

| bench | what it measures |
|---|---|
| benches/devices.sp | device currents, gate capacitance and inv_x1's input, the hand calculations' inputs |
| benches/gates.sp | each gate driven by one of its kind and driving four, the larger of the rising and falling delay at 50 % |
| benches/dff.sp | clock-to-Q into four inv_x1 for Q rising and falling; setup and hold for a 1 and a 0 by a bracket and 12 halvings of the source's edge, the figure read on the pins in the last passing run, passing meaning Q takes (or keeps) the value within 1.1 times its clock-to-Q; a fixed pattern of D, CK and R with R high while CK is high and while it is low |

D, CK and R each come from an inv_x1 fed by an ideal source with 50 ps edges.
tests/test_logic_cells.py checks the device lists and the strip's pure-Tcl pieces; tests/test_logic_benches.py holds the benches' measurement code against ideal stand-ins.

## Results

The figures below come from `signoff run signoff/logic.toml` on 2026-12-21, on the working tree whose product files (generators, benches, configuration) are those of commit db0ecbc.
`.ci/run` in a clean clone of 342857c, 2026-12-21, gave the same figures within 0.01 ps.
They are simulations of the C extraction of each cell at the 7 corners of the leaf blocks.
DRC, LVS and extraction pass for every cell.

| row | limit | worst | corner | best |
|---|---|---|---|---|
| inv_x1 into four inv_x1 | <= 110 ps | 83.3 ps | ss_hot | 35.5 ps |
| inv_x4 into four inv_x4 | <= 110 ps | 94.9 ps | ss_hot | 40.6 ps |
| nand2 into four nand2 | <= 160 ps | 131.6 ps | ss_cold | 55.7 ps |
| dff_r clock-to-Q into four inv_x1 | <= 800 ps | 524 ps | ss_cold | 205 ps |
| dff_r setup | <= 400 ps | 245 ps | ss_hot | 96 ps |
| dff_r hold | <= 100 ps | -3.5 ps | sf | -21.5 ps |
| dff_r function | 1 | 1 at every corner | | |

Every row is met.
The flip-flop's clock-to-Q is 314 ps at tt against the 216 ps (ss_hot, before slopes) of the hand calculation's stage count; the slave writers are stacks of two, which the count takes as one stage.

The inputs of the hand calculations, from `signoff sim signoff/logic.toml devices` on the same working tree and date:

| corner | nmos finger | pmos finger | gate, fF a um | inv_x1 input |
|---|---|---|---|---|
| tt | 232 uA | 253 uA | 1.70 | 2.51 fF |
| ss_hot | 127 uA | 144 uA | 1.55 | 2.45 fF |
| ss_cold | 131 uA | 152 uA | 1.51 | 2.48 fF |
| ff_cold | 387 uA | 440 uA | 1.83 | 2.56 fF |
| ff_hot | 340 uA | 402 uA | 1.79 | 2.54 fF |
| sf | 205 uA | 287 uA | 1.70 | 2.52 fF |
| fs | 258 uA | 227 uA | 1.70 | 2.49 fF |

The cells' areas in that run are 19.3 um2 (inv_x1), 55.7 um2 (inv_x4), 61.3 um2 (nand2) and 731.6 um2 (dff_r).
The flip-flop is one strip of 37 pmos and 37 nmos fingers at the strip's pitch of 2.04 um; two rows of each type, or shared diffusion between the fingers of a stack, would shrink it.
