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
Gate loads on CQ (11 pairs of four-finger devices) make CQ's load equal to CKD's, the seven dac_drive CK inputs and their wiring, and a load on QD stands before the flip-flop so that QD's wire crosses the flip-flop as QBD's does on its way back to D.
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
adcsf_clk: the divider is a dff_r, the buffers inv_x1 and inv_x4, two dac_drive copies, 11 load pairs of 4 fingers on CQ, 4 on CKQ and one of 2 on QD, and the tie.

## Hand calculations

The loads come from benches/clk_loads.sp, the charge that an ideal source gives on a rising edge: the extracted flash's CKQ input takes 164 fF at tt (453 fF with the channel-drawn comparators of commit 2accb23) and seven dac_drive CK inputs 174 fF.
The modulator floor plan will add wiring, estimated at 0.2 fF a um of Metal3: 100 um to the flash (20 fF), 200 um along the seven dac_drive gates (40 fF) and 300 um from a dac_drive to one cell of each DAC (60 fF).
A dac_drive output drives the switch gates of a dac_unit_17p14u (8 um of pmos, about 13 fF) and of four dac_unit_8p57u, which stand in for the DAC2 to DAC5 units not drawn yet (4 um each, 26 fF), the 60 fF of wiring and its own drains (about 11 fF): about 110 fF.
CKQ's 185 fF is 1.7 times that, so two copies in parallel drive it, and 4 load pairs on CKQ (about 35 fF of gate) bring each copy's load to about 110 fF, a dac_drive output's; without them the copies ran early by an amount that grew at the slow corners, and the matched delay spread over 35 ps (12.5 to 47.9 ps, `signoff run signoff/logic.toml` on the working tree of 2a8dca3, 2026-12-21).

Edge into the DAC gates.
The last inverter (3.6 um of nmos) conducts about 760 uA at ss_hot, so 10 to 90 % of 1.08 V on 110 fF takes 0.8 x 1.08 V x 110 fF / 760 uA = 125 ps with a step at its input.
The DAC unit must settle to 1 % within 0.8 ns (the architecture's target), and the row's limit is 200 ps.
An edge within that limit does not make the DAC1 unit settle in time: driven by dac_drive into this load, the unit misses 0.8 ns at ss_cold and ss_hot, and its own settling row is met with 50 ps edges only (dac_unit.md, fanloop:bench:dac_settling in signoff/pending).

Supply current.
Each CKQ period charges CKQ's 220 fF once, 39 uA at 148 MHz and 1.2 V, and CKD's 214 fF, 38 uA, and CQ's matching load takes as much as CKD.
That leaves about 35 uA of the 0.15 mA for the flip-flop at 296 MHz, its buffers and the copies' own nodes, which they exceed (Results).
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

The figures below come from `signoff run signoff/logic.toml` on 2026-12-21 on the product files of commit 303cf25, C extraction at the 7 corners of the leaf blocks.
DRC, LVS and extraction pass for dac_drive (631 um2) and adcsf_clk (3913 um2).

| row | limit | result | worst corner |
|---|---|---|---|
| dac_drive edge into five DAC gates and 60 fF, 10 to 90 % | <= 200 ps | 83.8 to 194.5 ps | ss_hot |
| CKD rising minus CQ rising minus Ts/2, CLK2X duty 40, 50 and 60 % | +-20 ps | -8.6 to -2.5 ps | ss_cold, 60 % |
| DAC gates' rising edge minus CKQ minus Ts/2 | -7.1 to 32.9 ps (12.9 ps +-20 ps) | 2.8 to 24.6 ps | ss_cold |
| CKQ duty at CLK2X duty 40 and 60 % | 50 +-2 % | 48.72 to 49.73 % | fs |
| first CKQ edge after RST falls | CLK2X edge 1 at both releases | 1 at every corner | |
| supply current, 296 MHz, with the loads | <= 0.15 mA | 0.250 to 0.321 mA | ff_hot, missed |
| CKQ toggles, CLK2X 592 MHz, ss_cold (stretch) | 1 | 1 | |

| corner | skew at 50 % | skew with the extracted loads | matched delay | falling gate edges | current | current with the extracted loads |
|---|---|---|---|---|---|---|
| tt | -4.15 ps | -4.06 ps | 8.3 ps | -62.5 ps | 0.281 mA | 0.282 mA |
| ss_hot | -6.07 ps | -5.98 ps | 20.4 ps | -95.3 ps | 0.250 mA | 0.250 mA |
| ss_cold | -8.52 ps | -8.44 ps | 24.6 ps | -94.4 ps | 0.250 mA | 0.249 mA |
| ff_cold | -3.86 ps | -3.78 ps | 2.8 ps | -37.2 ps | 0.315 mA | 0.316 mA |
| ff_hot | -2.54 ps | -2.43 ps | 2.8 ps | -37.1 ps | 0.321 mA | 0.322 mA |
| sf | -3.29 ps | -3.22 ps | 11.0 ps | -40.1 ps | 0.282 mA | 0.282 mA |
| fs | -5.08 ps | -4.96 ps | 5.5 ps | -82.2 ps | 0.281 mA | 0.282 mA |

The skew of benches/adcsf_clk_duty.sp (flash as a capacitor) agrees with that of benches/adcsf_clk.sp (extracted flash) within 0.12 ps at every corner, and its supply current within 0.4 %.
The matched delay at tt is 8.3 ps, and every corner lies within 20 ps of it as well as inside the row's limits, which were set about the former tt value of 12.9 ps; it moves by 21.9 ps from ff_hot to ss_cold.
The falling gate edges, which take the clock's nmos without its inverter, lead the rising ones; the copies repeat only the rising edges, so the switch pair's crossing keeps part of that spread, which the tau of the stf bench (Release 3) will measure.
The supply current falls from 0.359 to 0.462 mA with the channel comparators' flash to 0.250 to 0.321 mA and still misses its limit; signoff/pending holds the row with both attempts.

A first version of the benches put 231 fF in place of the seven dac_drive CK inputs, the charge that benches/clk_loads.sp read for the channel-drawn dac_drive.
With the strip-drawn cells and 11 load pairs on CQ the skew read +1 ps on that capacitor and -30 ps with the extracted gates at tt (working-tree runs of `signoff sim signoff/logic.toml adcsf_clk_duty --corner tt` and `signoff sim signoff/logic.toml adcsf_clk --corner tt` on 2026-12-21, between 6546ac9 and db0ecbc, not committed): a capacitor of equal charge does not give the gates' delay, so the duty bench now carries the seven extracted dac_drive gates and only the flash as a capacitor, whose load the skew does not see.

The load inputs, from `signoff sim signoff/logic.toml clk_loads` on 2026-12-21 on the working tree that became commit 303cf25: the flash's CKQ input takes 157 to 172 fF and seven dac_drive CK inputs 171 to 176 fF over the corners (164 and 173 fF at tt); with the channel comparators the flash took 437 to 465 fF.

## Faults

divider_unaligned (tests/faults/divider_unaligned.patch) ties the flip-flop's R low and leaves RST on a gate only, so the divider runs free through RST.
The two releases of the reset row then give first CKQ edges one CLK2X edge apart, and the row fails.
