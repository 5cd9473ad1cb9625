# Phase margin of the extracted core

The core_stability row fails on the extracted integrator_iq. At tt the differential phase margin of the ten cases of the stability testbench is 15.0 to 23.7 degrees, with the unity-gain frequency at 209 to 311 MHz, and three cases (bqb63, hold0, hold63) print a wrapped margin near 380 degrees. The schematic of the same cells gives 77.8 to 112.3 degrees with unity gain at 132 to 173 MHz. The common-mode margin of the extracted core is 41.5 to 58.2 degrees.

The devices as drawn are not the cause. With every wiring capacitor removed from the extracted netlist the margin is 70.7 to 110.8 degrees. The loss comes from the wiring capacitance, which raises the loop gain above 30 MHz (10.6 dB at 100 MHz against 1.3 dB on the schematic) and pushes the crossing out to where the phase has fallen below -160 degrees.

No single group of nets has been found to carry it. Removing only the capacitors that touch the summing nodes gives 19.2 to 41.0 degrees, and removing those of the OTA's and CMFB's inner nets and the drive pins gives 15.7 to 26.0 degrees. Removing those of the bank outputs makes it worse (7.6 to 17.7 degrees), so the 0.96 pF that each output carries to vss is not the cause. A first attempt ordered the lane trunks and channel tracks so that no first-stage node runs beside the other side's output, which brought the cross couplings (drivep_i to firstp, driven_i to firstn) from 12.3 fF to under 0.7 fF. The margin did not move (15.0 to 23.7 degrees, the figures above). The largest remaining couplings sit under the array, where each row's plate, summing and output tracks run beneath the bottom plates: 875 fF between the outputs and the switched plates, 808 fF among the plates and 740 fF between the plates and the summing nodes of one half.

The full extraction also needs ngspice's transient fallback for its operating point, where the schematic and the partial extractions converge directly.

## Attempts

| change | differential margin at tt |
|---|---|
| first drawing, OTA and CMFB sizes of that time | 14.3 to 22.3 degrees |
| lane and track order keeping each first-stage node away from the other side's output, current OTA and CMFB sizes | 15.0 to 23.7 degrees |

## Runs

The margins come from `signoff sim signoff/integrator_iq.toml stability --corner tt --samples 0` (configuration integrator_iq, kind analog, the stability testbench as it stood in the working tree), on the extracted core and with `--schematic`. The runs with capacitors removed are plain ngspice runs of the deck that signoff wrote for the second of those, with the named Cw lines taken out of its cells.spice, measured by benches/stability_post.py. The coupling totals are sums of the Cw lines of that cells.spice for the I half.
