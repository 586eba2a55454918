# Run: hand analysis figures of the Python and of the Tcl ports, 2026-12-21

On 2026-12-21 the figures that the datasheets take from the hand analysis were computed twice on the same kit files under /opt/pdk: by the Python files of commit 3abee51 (analysis/kitvalues.py, passives.py, pelgrom.py, settle.py), and by the Tcl ports on the working tree (analysis/kitvalues.tcl, passives.tcl, pelgrom.tcl, settle.tcl). Each figure came from a direct call of its proc, run by python3 and by tclsh from the repository's top folder. Both settle command lines, `python3 analysis/settle.py tests/fixtures/x2_node.spice X2 34.3 17.14` and `tclsh analysis/settle.tcl tests/fixtures/x2_node.spice X2 34.3 17.14`, printed the same six lines. The same holds for both pelgrom command lines at nmos 4 1 8 0.082 and pmos 4 1 8 0.145. For every figure below, Python's repr and Tcl's default output of the double were the same string.

| figure | Python | Tcl |
|---|---|---|
| rppd 2/20 um unit, extracted, tt (typ, 27 C), Ohm | 2614.9930 | 2614.9930 |
| rppd 2/20 um unit, extracted, ss_hot (wcs, 85 C), Ohm | 2903.6187 | 2903.6187 |
| rppd 2/20 um unit, extracted, ff_cold (bcs, -40 C), Ohm | 2336.1681 | 2336.1681 |
| rppd 1/5 um unit, schematic, typ, 27 C, Ohm | 1354.5850 | 1354.5850 |
| rppd sigma, 2/20 um, % | 0.26457513 | 0.26457513 |
| rppd sigma, 1/5 um, % | 0.83066239 | 0.83066239 |
| cap_cmim 5 um unit, typ, 27 C, fF | 38.300000 | 38.300000 |
| cap_cmim 5 um unit, wcs, 85 C, fF | 42.059063 | 42.059063 |
| cap_cmim 5 um unit, bcs, -40 C, fF | 34.541977 | 34.541977 |
| cap_cmim sigma, 5 um, % | 0.20000000 | 0.20000000 |
| Pelgrom offset, nmos 4/1 um x 8, Id/gm 0.082 V, mV | 0.98037302 | 0.98037302 |
| Pelgrom offset, pmos 4/1 um x 8, Id/gm 0.145 V, mV | 0.56285890 | 0.56285890 |
| source_sigma_pct, pmos 4/15 um x 12, gm/Id 4.5921, gds/Id 1.0167, cascode 4/1 um x 16, % | 0.056556684 | 0.056556684 |
| settle, X2 of x2_node.spice, c_wiring, fF | 15.000000 | 15.000000 |
| settle, c_junction at 0.55 V reverse bias, fF | 1.2503054 | 1.2503054 |
| settle, c_overlap, fF | 0.86242382 | 0.86242382 |
| settle, c_channel, fF | 1.1391032 | 1.1391032 |
| settle, c_total, fF | 18.251832 | 18.251832 |
| settle, tau at Vsd 34.3 mV, Iu 17.14 uA, ns | 0.036524962 | 0.036524962 |
