# Phase margin of the extracted core

The core_stability row failed on the first extracted integrator_iq. At tt the differential phase margin of the ten cases of the stability testbench was 15.0 to 23.7 degrees, with the unity-gain frequency at 209 to 311 MHz, and three cases (bqb63, hold0, hold63) printed a wrapped margin near 380 degrees. The schematic of the same cells gave 77.8 to 112.3 degrees with unity gain at 132 to 173 MHz, and the extracted core's common-mode margin was 41.5 to 58.2 degrees.

With every wiring capacitor removed from the extracted netlist the margin was 70.7 to 110.8 degrees, so the wiring capacitance carried the loss, but no single group of nets did. Removing only the capacitors that touch the summing nodes gave 19.2 to 41.0 degrees; removing those of the OTA's and CMFB's inner nets and the drive pins gave 15.7 to 26.0 degrees; removing those of the bank outputs made it worse (7.6 to 17.7 degrees). Keeping each first-stage node away from the other side's output brought the cross couplings (drivep_i to firstp, driven_i to firstn) from 12.3 fF to under 0.7 fF, and the margin did not move. The extraction also needed ngspice's transient fallback for its operating point.

## Cause: the measurement, then the wiring on the outputs and the sense node

Most of the loss was in the testbench, not in the circuit. The testbench drove the voltage injection in the I half and the current injection in the Q half of one integrator_iq in the same ac run, and formed the loop gain from both as if the halves were alike and apart. The drawn halves are coupled (15 fF between sump_i and sump_q, 8 fF between their largest plates). Through that coupling each half's injection reached the other's measurement. With only the 90 capacitors between the halves removed, the same deck gave 92.7, 70.7 and 44.7 degrees (lossy0 differential, hold0 differential, lossy0 common mode) in place of 17.9, 21.5 and 33.7. The testbench now makes two ac runs for each half, one with that half's voltage source alone and one with its current source alone, every other source off. The post step forms Middlebrook's loop gain from the two runs and prints a margin for each half. The phase-margin code now fails on a phase above zero at the crossing, where it had printed the 380-degree margins.

The rest was the mirrors' finger widths (layout-mirror-fingers note in this folder). Then the wiring left a real loss. Each output carries 0.96 pF to vss, which lowers the output pole and costs about 6 degrees of differential margin. The sense node carries 44 fF against the 50 fF bypass capacitors, and the cmc node 79 fF; together they cost about 10 degrees of common-mode margin. The Miller capacitors are now 1.8 pF (34.6 um) with 1.2 kohm nulling resistors (4.2 um), and the CMFB's bypass capacitors are 100 fF (8.2 um).

## Attempts

| change | differential margin at tt | common-mode margin at tt |
|---|---|---|
| first drawing, OTA and CMFB sizes of that time | 14.3 to 22.3 degrees | not recorded |
| lane and track order keeping each first-stage node away from the other side's output, current OTA and CMFB sizes | 15.0 to 23.7 degrees | 41.5 to 58.2 degrees |
| separate voltage and current injections for each half; drawn fingers equal to the schematic's | 61.2 to 94.6 degrees | 41.5 to 45.8 degrees |
| 1.8 pF Miller capacitors, 1.2 kohm nulling, 100 fF CMFB bypass | 77.3 to 112.8 degrees | 58.5 to 63.0 degrees |
| the Metal5 grid's columns only at the array's two outer edges (each output 0.65 pF to vss instead of 0.96 pF) | 78.8 to 114.4 degrees | 58.9 to 63.4 degrees |

With the last change the extracted core gives 73.7 to 98.7 degrees differential and 64.0 to 67.9 common mode at slow_cold, and 68.0 to 112.3 and 54.7 to 59.9 at fast_hot. A 1.5 pF Miller capacitor on the same drawing gave 60.6 degrees at fast_hot, too little to leave room for mismatch, and moved the calibrated cutoff up (note on the calibrated cutoff of the extracted core).

The sizes were chosen from a grid of plain ngspice runs of the lossy0, hold0 and reset0 cases, cut from the deck that signoff wrote, with the Miller capacitor at 28.3, 31.6, 33 and 34.6 um, the nulling resistor at 3.6, 4.2, 4.5 and 4.8 um and the bypass at 5.8, 8.2 and 11.6 um, at tt, fast_hot and slow_cold. reset0 at fast_hot was the worst case throughout. The margins in that grid were read at the first frequency point under unity gain, so they run about 2 degrees under the post step's.

## Runs

The margins of the last three rows come from `signoff sim signoff/integrator_iq.toml stability --corner CORNER --samples 0` for tt, slow_cold and fast_hot (configuration integrator_iq, kind analog, the committed stability testbench), on the extracted core. The margins of the first two rows come from `signoff sim signoff/integrator_iq.toml stability --corner tt --samples 0` (configuration integrator_iq, kind analog, the stability testbench as it stood in the working tree), on the extracted core and with `--schematic`. The runs with capacitors removed are plain ngspice runs of the deck that signoff wrote for the second of those, with the named Cw lines taken out of its cells.spice, measured by benches/stability_post.py. The coupling totals are sums of the Cw lines of that cells.spice for the I half.
