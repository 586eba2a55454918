# Integrator OTA: ota1, ota2, ota5

The integrator OTA is a two-stage fully differential amplifier for the active-RC integrators of ADCSF1-4.
The first stage is an nmos pair with nmos cascodes, a tail source and pmos loads.
The second stage is a push-pull common-source stage: its pmos device takes the first-stage output directly and its nmos device takes it through a coupling capacitor, biased through a large rppd resistor, as the reference's section IV-C describes.
Miller capacitors with a zero resistor (Rpz) compensate the differential loop.
ota1 adds positive-feedback capacitors (Cpf with Rpf) from each input to the opposite first-stage output.
In common mode that path bypasses the first inverting stage, so the loop through the integrating capacitors turns negative at high frequency, which the mixer's large capacitance at integrator 1's input otherwise makes unstable.

The CMFB senses the output common mode with rppd resistors and MIM capacitors on SENSEP and SENSEN, compares it with VCM in an nmos pair with diode loads, and steers a part of the first-stage loads.
The rest of the loads is a fixed pmos mirror whose reference branch has a copy of the input device (gate on VCM) above its tail mirror, so the fixed load current follows the tail current over the corners and the CMFB only trims the difference.
The integrator ties SENSEP to OUTP and SENSEN to OUTN; the benches tie them on the far side of the loop-gain probes, so the common-mode probe breaks the CMFB loop too.

We use an nmos input pair with its tail in saturation because the summing node sits at 0.6 V.
At ss_cold (1.08 V, -40 C) the pair runs near gm/Id 20, where its Vgs is about 0.44 V, which leaves the tail and the cascode about 0.15 V each.
The architecture's feasibility study warned that two simple stages give too little gain for integrator 1's distortion target; the cascodes on the input pair supply it.

The generator is magic/blocks/ota.tcl.
It writes the schematic of each cell (build/spice/NAME.spice) and its layout (build/blocks/NAME.gds) from one parameter dict and one device list.

## Ports

| port | direction | meaning |
|---|---|---|
| INP, INN | in | summing nodes of the integrator (the OTA's inputs) |
| OUTP, OUTN | out | outputs; OUTP rises with INP |
| SENSEP, SENSEN | in | CMFB sense inputs, tied to OUTP and OUTN by the integrator |
| VCM | in | common-mode reference, 0.6 V |
| IREF | in | bias current into the cell: 20 uA for ota1, 10 uA for ota2 and ota5 |
| VDD, VSS | supply | 1.2 V |

## Sizes

Fingers are 10 um wide unless noted; lengths in um.
The sizes of ota2 and ota5 come from a second sizing pass on the schematics, which brought their supply current, phase margins, saturation margins and ota5's swing within the limits there.

| part | ota1 | ota2 | ota5 |
|---|---|---|---|
| input pair | 32 fingers a side, L 0.4 | 5, L 0.35 | 10, L 0.4 |
| cascodes | 32 a side, L 0.2 | 6, L 0.3 | 10, L 0.35 |
| tail, L 1 | 55 | 25 | 40 |
| fixed loads, pmos L 1 | 23 a side | 8 | 12 |
| CMFB loads and diodes, pmos | 2 and 2, L 0.5 | 4 and 2, L 0.13 | 6 and 3, L 0.15 |
| output pmos, L 0.13 | 24 a side | 5 | 14 |
| output nmos, 5 um, L 0.13 | 12 a side | 7 | 5 |
| Miller capacitor, cap_cmim | 18 x 18 um (0.49 pF) | 2 x 26.15 x 26.15 um (2.07 pF) | 2 x 25.45 x 25.45 um (1.96 pF) |
| Rpz, rppd | 2 / 7.5 um (1.0 kOhm) | 2 / 7.5 um | 2 / 8.5 um (1.13 kOhm) |
| coupling capacitor | 4 x 22 x 22 um (2.9 pF) | 2 x 26 x 26 um (2.04 pF) | 2 x 22 x 22 um (1.46 pF) |
| coupling bias resistor | 8 x 0.5 / 48 um (196 kOhm) | the same | the same |
| PFC, Cpf and Rpf | 2 x 26 x 26 um (2.0 pF), 2 / 3.6 um (0.5 kOhm) | none | none |
| CMFB sense | 4 x 1 / 48 um (50 kOhm), 26 x 26 um | 5 units (62 kOhm), 20 x 20 um | 8 units (99 kOhm), 26 x 26 um |

## Layout

The layout is drawn from the same device list as the schematic, and the generator stops if any device is not drawn with its count of fingers or units.
The transistors stand in rows of single fingers drawn by fl::finger_rows, the engine of the transistor primitives, with one finger size a row, a dummy finger at each end and a guard ring around each block (ptap around the nmos blocks, ntap around the pmos ones).
The input pair, the cascodes, the loads and the output devices take the common-centroid order of diffpair_cc (ABBA) in each row; the bias devices sit in the middle of the rows of the tail and the loads.
The tail, bias and load mirrors are simple mirrors fed by one diode, so mirror_cas, the low-voltage cascoded mirror, has no place in this topology.
Each resistor is a res_array of its rppd units in series and each capacitor a cap_array of its MIM units with a ring of dummy units.

The blocks stand in two columns on either side of a routing channel, in which each net has a Metal3 track.
Each strap of a block reaches its track with a Metal4 stub, each MIM array with Metal5 stubs from its TopMetal2 strap and its Metal5 sheet, and the ports are labelled on the tracks' top ends (magic/lib/channel.tcl).
The A-side capacitors stand beyond the left column and the B side beyond the right one.
The supplies, the tail node, the first-stage branches and the outputs carry a branch's current, so their buses, straps, stubs and tracks are wider than the primitives' 0.3 um (fl::ota_widths).
An earlier draw with 0.3 um everywhere lost about a seventh of ota1's supply current and moved its output common mode by about 50 mV at tt after extraction, in an operating point of benches/ota1.sp run with ngspice -b outside the benches on that draw, which was not committed.

## Benches

Each cell is measured in its integrator with the loads of the architecture's first estimate of the loop values.
The loads are bench elements and are not part of the cell.

| bench | integrator | loads a side |
|---|---|---|
| benches/ota1.sp, ota1_hd3.sp | 1 | mixer 1 kOhm differential, 10 pF cap_cmim behind 25 Ohm, seven extracted dac_unit_17p14u with both switches on (the balanced midpoint), a 60 uA sink, 100 kOhm to VCM; C1 10 pF; R2 10 kOhm and 0.2 pF |
| benches/ota2.sp | 2 to 4 | 10 kOhm in, C2 of 1.35 pF and 3.78 pF (both ends), 10 kOhm out and 0.2 pF |
| benches/ota5.sp | 5 | 10 kOhm in, C5 0.67 pF in series with Rpi 5.86 kOhm, the flash input as 340 fF a side |
| benches/ota1_noise.sp | none | open loop, outputs on 10 kOhm and 2 pF |
| benches/ota1_gain.sp, ota2_gain.sp | none | open loop as the noise bench, for the DC loop-gain rows |

In the ota1 and ota2 benches each integrating capacitor is a fixed part, a MODE section of half the capacitance and a 6-bit trim section of half the capacitance at code 32.
Each section has a transmission gate on the OTA-output side (benches/integrator.lib), sized so that Ron x C x 2 pi x 74 MHz is 0.05 at ss_cold; the row ota1_switch_phase checks that sizing.
The parameter sw = 0 shrinks every gate to one finger and shorts the gates that are on, which gives the figures without the gates' parasitics.

A DC servo through a 1 GH inductor holds the differential outputs at VCM for the operating point and is open at every .ac frequency.
A closed-loop bench whose output common mode misses VCM by more than the row's 30 mV ends after that figure, since its other analyses have nothing to measure.
The ota1 benches (ota1.sp, ota1_hd3.sp) give Newton a starting point: the node voltages of the bench's operating point at the ss, tt and ff supplies, read off the C extraction at 6546ac9 and rounded to 10 mV.
Without it the operating point failed Newton at two to five of the seven corners, depending on how the extraction numbered the nets in each build, and ngspice fell back to a transient that left the 1 GH servo unsettled; the supply current then read up to 1 % off, and in the CI run of 6546ac9 that transient failed at sf.
With the starting point, the operating points of three CI builds (clean clones of 2503f74, 4d6a19a and 6546ac9), re-run on 2026-12-21 with `ngspice -b` outside the benches on each corner's run.sp of build/signoff/ota/spec/ota1 with its control block cut to the operating point, converged at all seven corners without the fallback and gave one supply current a corner, whatever the build.
The DC loop-gain rows take the OTA's open-loop gain at 1 kHz with its outputs on 10 kOhm, which is the loop gain under unity feedback; in the integrator the feedback factor falls towards DC, where the integrating capacitor opens.
Zero-volt probes at OUTP and OUTN give the differential and the common-mode loop gain by Tian's method.
tests/test_probe_method.py holds that code against an ideal loop whose loop gain is known: it agrees within 0.01 dB and 0.1 deg.

## Hand calculations

The operating point below is ota1's at tt, from the .op of the open-loop deck tests/fixtures/ota1_gain.sp (the run named under DC gain).

| device | current | gm | gds |
|---|---|---|---|
| input M1 | 532 uA | 10.4 mS | 0.66 mS |
| cascode | 532 uA | 11.3 mS | 1.04 mS |
| fixed load M3 | 435 uA | 3.71 mS | 0.042 mS |
| CMFB load M4 | 97 uA | 0.73 mS | 0.015 mS |
| output pmos M5 | 729 uA | 11.4 mS | 0.59 mS |
| output nmos M6 | 729 uA | 8.9 mS | 0.51 mS |

Noise.
The thermal floor of the input pair and its loads, referred to the differential input, is e^2 = 2 x 4kT x (2/3) / gm1 x (1 + (gm3 + gm4) / gm1).
With the values above that is 1.74 nV/rtHz.
The bench reads its 10 MHz figure above that, because the cascodes, the bias and some flicker noise add to it.
At 1 MHz flicker noise of the input pair and of the loads dominates; the pair's gate area (128 um2 a side) and the loads' length of 1 um set it.

DC gain.
The first stage's output resistance is the cascoded input (gm_c x ro_c x ro_1 = 16.5 kOhm) in parallel with the loads (24 kOhm and 67 kOhm): 8.6 kOhm, so A1 = 10.4 mS x 8.6 kOhm = 89 (39 dB).
Below the coupling corner (1 / (2 pi x 196 kOhm x 2.9 pF) = 280 kHz) only M5 drives the output: A2 = 11.4 mS x (1.70 kOhm || 1.97 kOhm || 10 kOhm) = 9.6 (19.6 dB).
A0 is about 59 dB.
An open-loop .ac of the schematic with 10 kOhm and 2 pF on each output (tests/fixtures/ota1_gain.sp, `signoff sim tests/fixtures/ota_cross.toml ota1_gain --corner tt --schematic` at b18aad5, 2026-12-20) reads 58.9 dB at 1 kHz, and tests/test_ota_cross.py holds it within 1.5 dB of this calculation made from the devices' own gm and gds.

Switches.
One 10 um finger a device at 0.6 V and ss_cold has Ron = 5.94 kOhm and 19.6 fF a terminal.
The MODE section of C1 (5 pF) therefore needs 277 fingers a device (Ron = 21 Ohm), which hang about 5.4 pF on each terminal, and the trim section adds as much again.
That capacitance sits on the OTA's output, where the second stage must drive it at the crossover.

## Results

The figures below come from `signoff run signoff/ota.toml` as `.ci/run` ran it in a clean clone of commit 2503f74 on 2026-12-20.
They are simulations of the C extraction of each cell's layout, with the trim and MODE gates in the ota1 and ota2 benches.
In that run the ota1 integrator bench (benches/ota1.sp) did not finish within its 10 minutes at three corners, so its rows are not in this table; commit 356d84b takes the DC iteration limit of 1000 out of the closed-loop benches, which made each failed Newton attempt ten times longer, and its CI run measures them (signoff/pending holds the worst figures).

| cell | row | limit | worst on the extraction | where |
|---|---|---|---|---|
| ota1 | DC loop gain (open loop, 10 kOhm loads) | >= 50 dB | 52.6 dB | ss_hot |
| ota1 | input noise at 1 MHz | <= 4 nV/rtHz | 3.58 nV/rtHz | ss_hot |
| ota1 | HD3, 0.6 V differential peak, 1 MHz | <= -70 dBc | -60.2 dBc | ss_hot |
| ota2 | loop-gain crossover | >= 400 MHz | 88.1 MHz | ss_hot c2=3.78p |
| ota2 | phase margin | >= 55 deg | 58.6 deg | ff_cold c2=3.78p |
| ota2 | DC loop gain | >= 45 dB | 43.7 dB | ss_hot |
| ota2 | supply current | <= 0.8 mA | 0.773 mA | ff_hot |
| ota2 | common-mode loop phase margin | >= 45 deg | 67.8 deg | ff_cold c2=3.78p |
| ota2 | 50 mV CM step to 1 % | <= 20 ns | 136 ns | ss_hot c2=3.78p |
| ota2 | output CM from VCM | +-30 mV | -2.0 mV | ss_hot |
| ota2 | least Vds - Vdsat, ss_cold | >= 50 mV | 54.9 mV | ss_cold |
| ota5 | loop-gain crossover | >= 600 MHz | 193 MHz | ff_hot |
| ota5 | phase margin | >= 55 deg | 27.6 deg | ss_cold |
| ota5 | swing margin, +-0.37 V a side, ss_cold | >= 0 mV | 3.9 mV | ss_cold |
| ota5 | supply current | <= 1.2 mA | 1.13 mA | ff_hot |
| ota5 | common-mode loop phase margin | >= 45 deg | 101.6 deg | ff_hot |
| ota5 | 50 mV CM step to 1 % | <= 20 ns | 148 ns | ss_hot |
| ota5 | output CM from VCM | +-30 mV | -14.7 mV | ss_hot |
| ota5 | least Vds - Vdsat, ss_cold | >= 50 mV | 59.4 mV | ss_cold |

The cells' areas in that run are 154,530 um2 for ota1, 112,560 um2 for ota2 and 120,370 um2 for ota5; the MIM arrays with their dummy rings take most of it.
ota2 meets its phase margin, current, common-mode and saturation rows after extraction; its gated crossover and its DC gain miss, the second because the sizing pass traded gain for phase margin and current.
ota5 loses most of its phase margin in extraction, which still needs a look at the wiring capacitance on its first-stage outputs.
The ota5 figures above load it with the flash's input as 7 x 20 fF a side.
The bench now loads it with 340 fF a side, the limit of the flash_cin row of signoff/comparator.toml, which the extracted flash meets at every corner (docs/datasheets/flash.md).
With that load, `signoff sim signoff/ota.toml ota5` on 2026-12-21, on the working tree that became commit eca0784, reads a crossover of 191.6 MHz at ff_hot (191.6 to 258.9 MHz), a phase margin of 25.5 deg at ss_cold, a CM step of 148 ns at ss_hot, 1.13 mA and margins of 3.9 mV (swing) and 59.4 mV (saturation), so the rows that miss still miss by about as much.
The CM step rows miss for the reason given under the benches: the loop settles in nanoseconds to about a millivolt, and the rest creeps with the input common-mode network.

The RC extraction at tt (`signoff sim signoff/ota.toml ota1 ota2 ota5 --corner tt -D extraction=rc` at 2503f74 on 2026-12-20) differs from the C extraction of the run above as the table shows, so the C figures are not a bound on the RC ones.

| figure at tt | C extraction | RC extraction |
|---|---|---|
| ota2 crossover, c2 = 1.35 pF | 172.5 MHz | 191.9 MHz |
| ota2 phase margin, c2 = 3.78 pF | 64.2 deg | 62.5 deg |
| ota2 supply current | 0.660 mA | 0.654 mA |
| ota5 crossover | 231.9 MHz | 240.3 MHz |
| ota5 phase margin | 45.6 deg | 38.8 deg |

The RC bench of ota1 at tt did not finish within its 10 minutes (it reached the CM-step transient), which is why the rows run on the C extraction.

## Open items

The rows that miss stand in signoff/pending with their worst figures.
The finding on the gates goes with the plan's third review (R3.2 in doc/design_review.rst): sized by the rule at ss_cold they load each output with about the capacitance they switch, and with them this design's crossovers fall to about a quarter of the targets.
comp_cap_removed cannot be judged while ota1_pm misses.
