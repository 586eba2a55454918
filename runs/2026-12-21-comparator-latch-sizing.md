# Comparator latch sizing for the decision time at ss_cold

The first build of the compact latch (commit eca0784's layout with the loads of 5 units and buffers of 2 nmos fingers) read 1.43 ns for the 2 mV decision at ss_cold, top threshold, on benches/comparator.sp with its former current-source preset, against the limit of 1.2 ns.
To find what sets it, each variant below was generated in a copy of magic/ (`FL_CELLS=comparator` into a scratch build), checked with `signoff run --only drawn` of a configuration holding the comparator alone (DRC, LVS and the C extraction passed for every variant), and simulated with an ngspice -b deck outside the benches on that extraction, on 2026-12-21.
The deck runs at ss_cold (mos_ss, res_wcs, cap_wcs, 1.08 V, -40 C) at the top threshold with the bench's bias and clock.
It finds the threshold by 12 halvings from +-20 mV, read 3.4 ns into each transient, then presets the output latch by rail switches that open at 0.5 ns and reads CK rising to Q or QB rising through VDD/2 with the input 2 mV past that threshold, for both senses.

| variant (changes from the first build) | threshold | 2 mV decision, both senses |
|---|---|---|
| none | 1.30 mV | 1.394, 1.398 ns |
| buffer nmos 1 finger | 1.30 mV | 1.339, 1.340 ns |
| buffer nmos 1 finger, clock 4 fingers | 1.33 mV | 1.295, 1.297 ns |
| buffer nmos 1 finger, loads of 4 units | 2.31 mV | 1.035, 1.035 ns |
| buffer nmos 1 finger, loads of 4 units, clock 4 fingers | 2.37 mV | 1.008, 1.008 ns |
| buffer nmos 1 finger, loads of 3 units, clock 4 fingers | 2.42 mV | 0.957, 0.958 ns |
| buffer nmos 1 finger, cross-coupled nmos 3 fingers, clock 4 fingers | 1.36 mV | 1.414, 1.419 ns |

In the first build the clock's edge took about 0.73 ns to bring OA to VDD/2, the buffer about 0.36 ns more and the NOR latch about 0.3 ns (the same deck's crossing times of OA, SA and Q).
Most of the first part is the input pair pulling DA from VDD to about VDD - Vtn with its gates at the preamp's output, 0.34 V under VDD with 5 units of load.
The loads of 4 units raise that output by 70 mV and gain more than any of the latch's own sizes, so they were adopted with the one-finger buffer nmos; the clock stayed at 2 fingers, as 4 would add 4 um of gate and 1.3 fF of wiring to each comparator's clock input for 27 ps.
The threshold of 2.31 mV with 4 units was traced to PA carrying 5 fF more wiring than PB (39.7 against 34.8 fF): 5 fF added to PB in the same netlist moved it to 0.005 mV.
Commit 307c535 evens the two (40.6 and 39.7 fF), and the same deck then reads 0.57 mV and 1.030, 1.031 ns.
