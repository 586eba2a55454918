# adcsf_clk and dac_drive

adcsf_clk divides CLK2X (296 MHz, 592 MHz in the 296 MHz mode) by two.
Its two outputs are CKQ, which rises on even CLK2X rising edges and clocks the flash's seven comparators, and CKD, which rises on odd edges and clocks the seven dac_drive gates of the DACs.
Both phases come from one flip-flop, so the DAC update follows the comparator's sample by one CLK2X period, Ts/2, whatever the CLK2X duty cycle (second review, R2.3).

dac_drive is the DAC retiming gate: a latch open while CK is high, with its two nodes written at once from D and from D through an inverter, keepers on while CK is low, and two inverters to each of SWP and SWN, strong enough for the switch gates of one cell of each of the five DACs.
SWP is not D and SWN is D, so a 1 steers the unit to OUTP.
The comparators' decision arrives a decision time after CKQ rises and holds until the next CKQ edge, so it is steady while CKD is high, and the latch closes as CKQ rises again, before the comparators can change.

CKQ reaches the comparators through copies of dac_drive, so that the gate delay, which moves by about 200 ps between tt and the slow corners, appears in both paths and cancels in the loop delay (third review, R3.1).
The divider's Q and QB drive two equal buffers (inv_x1, then inv_x4): QB's gives CKD and Q's gives CQ.
CQ drives the D input of two dac_drive copies in parallel, held open by a tie (HI) on their CK, whose SWN outputs together are CKQ.
In a copy CQ's edge passes the D input's inverter and then the pmos stack of the latch's second node, and in a clocked dac_drive CKD's edge passes the CK input's inverter and then the same stack; after it both paths run through the same two inverters.
Two copies because the flash's CKQ input is about twice the load of one dac_drive output (Hand calculations).
Gate loads on CQ (12 pairs of four-finger devices) make CQ's load equal to CKD's, the seven dac_drive CK inputs and their wiring, and a load on QD stands before the flip-flop so that QD's wire crosses the flip-flop as QBD's does on its way back to D.
RST resets the flip-flop, so Q is low when RST falls and the first rising edge of CLK2X after it makes CKQ rise; two modulators on one CLK2X and RST then run in step.

## Ports

| cell | port | direction | meaning |
|---|---|---|---|
| adcsf_clk | CLK2X | in | 2 fs clock, duty 40 to 60 % |
| adcsf_clk | RST | in | high: divider held with CKQ low |
| adcsf_clk | CKQ | out | to the flash's CKQ |
| adcsf_clk | CKD | out | to the seven dac_drive CK inputs |
| dac_drive | D | in | a thermometer bit from the flash |
| dac_drive | CK | in | CKD |
| dac_drive | SWP, SWN | out | switch gates of one cell of each DAC |
| both | VDD, VSS | supply | 1.2 V |

## Sizes

Every nmos finger is 0.6/0.13 um and every pmos finger 1.2/0.13 um, as in the logic cells.
dac_drive: CK and D inverters 2 fingers, the latch's stacks 2, keepers 1, the first output inverters 3, the last 6.
adcsf_clk: the divider is a dff_r, the buffers inv_x1 and inv_x4, two dac_drive copies, 12 load pairs of 4 fingers on CQ and one of 2 on QD, and the tie.

## Hand calculations

The loads come from benches/clk_loads.sp, the charge that an ideal source gives on a rising edge: the extracted flash's CKQ input takes 165 fF at tt (453 fF with the channel-drawn comparators of commit 2accb23) and seven dac_drive CK inputs 174 fF.
The modulator floor plan will add wiring, estimated at 0.2 fF a um of Metal3: 100 um to the flash (20 fF), 200 um along the seven dac_drive gates (40 fF) and 300 um from a dac_drive to one cell of each DAC (60 fF).
A dac_drive output drives the switch gates of a dac_unit_17p14u (8 um of pmos, about 13 fF) and of four dac_unit_8p57u, which stand in for the DAC2 to DAC5 units not drawn yet (4 um each, 26 fF), the 60 fF of wiring and its own drains (about 11 fF): about 110 fF.
CKQ's 185 fF is 1.7 times that, so two copies in parallel each drive 93 fF.

Edge into the DAC gates.
The last inverter (3.6 um of nmos) conducts about 760 uA at ss_hot, so 10 to 90 % of 1.08 V on 110 fF takes 0.8 x 1.08 V x 110 fF / 760 uA = 125 ps with a step at its input.
The DAC unit must settle to 1 % within 0.8 ns (the architecture's target), so the row's limit is 200 ps, which leaves 0.6 ns for the current itself.

Supply current.
Each CKQ period charges CKQ's 185 fF once, 33 uA at 148 MHz and 1.2 V, and CKD's 214 fF, 38 uA, and CQ's matching load takes as much as CKD.
That leaves about 40 uA of the 0.15 mA for the flip-flop at 296 MHz, its buffers and the copies' own nodes, which they exceed (Results).
With the channel-drawn comparators CKQ took 84 uA alone.

## Benches

| bench | what it measures |
|---|---|
| benches/clk_loads.sp | the clock inputs' capacitance at fclk/2: the flash's CKQ and seven dac_drive CK inputs |
| benches/dac_drive.sp | the slowest 10 to 90 % edge of SWP and SWN into the five DAC units and 60 fF, D rising and falling; CK to output |
| benches/adcsf_clk.sp | with the extracted flash, seven extracted dac_drive gates (the first driving five DAC units) and the wiring: the DAC switch gates' mean 50 % time after a CKD edge minus CKQ's 50 % time at the flash before it, minus Ts/2 |
| benches/adcsf_clk_duty.sp | the same with the loads as capacitors (the flash's 164 fF, its tt value, and the seven gates' own inputs plus the wiring), at CLK2X duty 40, 50 and 60 %: CKD rising minus CQ rising minus Ts/2, CKQ's duty, the CLK2X edge of the first CKQ rise after RST falls for two releases an odd number of edges apart, the supply current, and CKQ's period at 592 MHz |

CQ is the point of the CKQ path equivalent to CKD (both leave a buffer of the same kind), so the skew row compares those two, each CQ rise with the first CKD rise after it; the copies' delay is the subject of the matched-delay row.
The capacitor lets the three duty cycles and the 296 MHz mode run in about a minute each.
Its value is the flash's at tt; over the corners the flash reads 157 to 172 fF (benches/clk_loads.sp, Hand calculations).
At 50 % the skew and the current that benches/adcsf_clk.sp prints with the extracted loads are the cross-check (Results).

## Results

The figures below come from `signoff run signoff/logic.toml` on 2026-12-21, on the working tree whose product files are those of commit db0ecbc, C extraction at the 7 corners of the leaf blocks.
`.ci/run` in a clean clone of 342857c, 2026-12-21, gave the same figures within 0.01 ps.
DRC, LVS and extraction pass for dac_drive (631 um2) and adcsf_clk (4702 um2).

| row | limit | result | worst corner |
|---|---|---|---|
| dac_drive edge into five DAC gates and 60 fF, 10 to 90 % | <= 200 ps | 83.8 to 194.5 ps | ss_hot |
| CKD rising minus CQ rising minus Ts/2, CLK2X duty 40, 50 and 60 % | +-20 ps | -7.7 to -2.0 ps | ss_cold, 60 % |
| DAC gates' rising edge minus CKQ minus Ts/2 | its tt value 12.9 ps +-20 ps | 7.2 to 27.3 ps | ss_cold |
| CKQ duty at CLK2X duty 40 and 60 % | 50 +-2 % | 48.76 to 49.78 % | fs |
| first CKQ edge after RST falls | CLK2X edge 1 at both releases | 1 at every corner | |
| supply current, 296 MHz, with the loads | <= 0.15 mA | 0.359 to 0.462 mA | ff_hot, missed |
| CKQ toggles, CLK2X 592 MHz, ss_cold (stretch) | 1 | 1 | |

| corner | skew at 50 % | skew with the extracted loads | matched delay | falling gate edges | CKQ duty | current |
|---|---|---|---|---|---|---|
| tt | -3.34 ps | -3.26 ps | 12.9 ps | -58.0 ps | 49.22 % | 0.404 mA |
| ss_hot | -5.42 ps | -5.34 ps | 24.1 ps | -91.7 ps | 48.92 % | 0.360 mA |
| ss_cold | -7.66 ps | -7.59 ps | 27.3 ps | -91.7 ps | 49.02 % | 0.359 mA |
| ff_cold | -3.06 ps | -2.97 ps | 7.2 ps | -32.8 ps | 49.55 % | 0.451 mA |
| ff_hot | -2.01 ps | -1.89 ps | 7.3 ps | -32.6 ps | 49.58 % | 0.462 mA |
| sf | -2.50 ps | -2.45 ps | 14.7 ps | -36.4 ps | 49.78 % | 0.404 mA |
| fs | -4.30 ps | -4.19 ps | 10.9 ps | -76.8 ps | 48.76 % | 0.403 mA |

The skew of benches/adcsf_clk_duty.sp (flash as a capacitor) agrees with that of benches/adcsf_clk.sp (extracted flash) within 0.12 ps at every corner, and its supply current within 0.8 %.
The skew moves by 0.1 ps at most between 40 and 60 % duty at every corner.

The matched delay moves by 20.1 ps from ff_cold to ss_cold, inside the row's 40 ps window; the gate delay itself (CK to the later switch gate edge, printed by benches/dac_drive.sp) moves by 339 ps over the same corners (219 to 558 ps).
The falling gate edges, which take the clock's nmos without its inverter, lead the rising ones by 40 to 119 ps and move by 59 ps over the corners; the copies repeat only the rising edges, so the switch pair's crossing keeps part of that spread, which the tau of the stf bench (Release 3) will measure.

A first version of the benches put 231 fF in place of the seven dac_drive CK inputs, the charge that benches/clk_loads.sp read for the channel-drawn dac_drive.
With the strip-drawn cells and 11 load pairs on CQ the skew read +1 ps on that capacitor and -30 ps with the extracted gates at tt (working-tree runs of `signoff sim signoff/logic.toml adcsf_clk_duty --corner tt` and `signoff sim signoff/logic.toml adcsf_clk --corner tt` on 2026-12-21, between 6546ac9 and db0ecbc, not committed): a capacitor of equal charge does not give the gates' delay, so the duty bench now carries the seven extracted dac_drive gates and only the flash as a capacitor, whose load the skew does not see.

The load inputs, from `signoff sim signoff/logic.toml clk_loads` on the same working tree and date: the flash's CKQ input takes 437 to 465 fF and seven dac_drive CK inputs 171 to 177 fF over the corners (453 and 174 fF at tt).

## Faults

divider_unaligned (tests/faults/divider_unaligned.patch) ties the flip-flop's R low and leaves RST on a gate only, so the divider runs free through RST.
The two releases of the reset row then give first CKQ edges one CLK2X edge apart, and the row fails.
