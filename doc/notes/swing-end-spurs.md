# Spurs at full swing

The hd3 testbench drives channel I with a 1 MHz tone at 0.8 Vpp differential output (0.45 to 0.85 V a side) at codes 0 and 63. Its post step prints hd3_dbc and spur_dbc, the largest of the 2nd to 9th harmonics against the fundamental, and names that harmonic in the log. The spur row (own) holds spur_dbc to -60 dBc at every corner. Illtrim architecture (Other budgets) asks for every harmonic at -66 dBc or less at slow_cold, at both codes.

Both figures come from the last three periods of the 4 us transient, resampled at 64 points a period. The 9th harmonic then falls in bin 27, well below the resampled Nyquist bin of 96, and a window of whole periods leaks nothing. On the slow_cold transient, 256 and 1024 points a period and a two-period window gave every harmonic to 0.1 dB, and no bin between the harmonics up to the 10th rose above -165 dBc.

## What was seen

| corner | code | HD2 | HD3 | HD4 | HD5 | HD6 | HD7 | HD8 | HD9 | spur_dbc |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | -109.6 | -79.7 | -143.6 | -98.0 | -149.6 | -119.4 | -157.4 | -117.1 | -79.7 (HD3) |
| tt | 63 | -109.9 | -78.4 | -163.4 | -99.6 | -160.5 | -114.9 | -168.7 | -135.0 | -78.4 (HD3) |
| slow_cold | 0 | -104.6 | -72.2 | -117.9 | -69.1 | -116.9 | -78.6 | -118.2 | -88.5 | -69.1 (HD5) |
| slow_cold | 63 | -104.5 | -71.6 | -140.5 | -95.1 | -160.5 | -116.8 | -167.2 | -136.9 | -71.6 (HD3) |
| fast_hot | 0 | -112.6 | -69.9 | -135.3 | -91.6 | -141.5 | -106.9 | -146.6 | -126.4 | -69.9 (HD3) |
| fast_hot | 63 | -114.3 | -69.7 | -137.6 | -90.8 | -162.9 | -106.0 | -154.0 | -127.0 | -69.7 (HD3) |

All figures are in dBc. Only slow_cold at code 0 has a spur above HD3. There the odd orders fall by about 10 dB an order, where code 63 loses about 21 dB an order, which points to a conductance that switches over the cycle. HD3 is the same at both codes.

## OTA headroom at the peaks

The table gives vds - vdss, PSP's distance from saturation, for the OTA of Tow-Thomas B (the output stage, I half) at slow_cold and code 0. Top and bottom are the peaks of the output on the device's side (outp for xm4, xm6, xm8, xm10, xm12 and xm16), 0.853 V and 0.450 V, and each peak value is averaged where that output lies within 2 mV of its extreme.

| devices | role | mid-swing | top | bottom | gds at the worse peak against mid-swing |
|---|---|---|---|---|---|
| xm10, xm11 | second stage | 301 mV | 91 mV | 510 mV | 2.3 times, top |
| xm16, xm17 | cascodes | 313 mV | 510 mV | 116 mV | 1.23 times, bottom |
| xm12, xm13 | sinks | 92 mV | 98 mV | 84 mV | 1.0 times |
| xm4, xm5 | input pair | 165 mV | 146 mV | 184 mV | 1.02 times, top |
| xm3 | tail | 144 mV | 144 mV | 144 mV | 1.0 times |
| xm6, xm7 | fixed loads | 303 mV | 322 mV | 284 mV | 1.06 times, bottom |
| xm8, xm9 | controlled loads | 376 mV | 395 mV | 357 mV | 1.04 times, bottom |
| cmfb xm2, xm3, xm1 | error pair and tail | 180, 183 and 104 mV | 180, 183 and 104 mV | 180, 183 and 104 mV | 1.0 times |

The OTA of the lossy stage gives the second stage, the cascodes and the sinks within 1 mV of these figures and the pair and loads within 6 mV. Code 63 gives every figure within 1 mV. The kick pull-downs stay off, with kick at 17 mV.

No device leaves saturation. The second-stage PMOS comes nearest, with 91 mV at the top, and it loses about 1 mV for every millivolt that its output rises, so it would leave saturation near 0.94 V a side. The cascodes keep 116 mV at 0.45 V and would leave near 0.33 V. The sinks sit under their cascodes and move only between 84 and 98 mV, so their headroom does not limit the swing.

## Cause

At code 0 every bit is off, and each off bit's free plate is held on the output by its transmission gate alone (0.5/0.13 um NMOS driven by the inverted bit, 1/0.13 um PMOS driven by the bit). At ss, 1.08 V and -20 C the gate's resistance is 41 kohm at 0.45 V, 175 kohm at 0.55 V, 24 kohm at 0.65 V and 4.8 kohm at 0.85 V, because its NMOS fades out above 0.45 V while its PMOS conducts only from about 0.6 V. Each bank's six plates carry 0.94 to 0.95 pF of wiring to vss. Across the dead band a plate therefore follows the output only through the capacitive divider of its units and that wiring, and it is pulled back once the gate conducts again. Plate 5 of bank p departs from the output by -22 to +27 mV over the cycle in the lossy stage and in Tow-Thomas B, and by ±1 mV in Tow-Thomas A, whose output swings less. The plates also carry 94 to 96 fF of wiring coupling to their own bank's summing node, which injects that departure straight into the integrator's feedback, where the loop gain does not reduce it. At code 63 the plates sit on the summing node through the on switches and the gates are off, so nothing departs.

The trials below changed one thing each in a copy of the extracted netlist of the slow_cold run, at code 0.

| trial | HD3 | HD5 | HD7 | HD9 | plate 5 less the output |
|---|---|---|---|---|---|
| as drawn | -72.2 | -69.1 | -78.6 | -88.5 | -22 to +27 mV |
| gates of the transmission gates held at 1.8 V (NMOS) and -0.7 V (PMOS) | -71.8 | -95.2 | -113.1 | -129.9 | ±0.5 mV |
| plate-to-summing-node coupling capacitors left out | -71.5 | -87.7 | -96.1 | -102.0 | -20 to +24 mV |
| off switches' summing-node side moved to a 0.65 V source | -72.2 | -69.2 | -78.6 | -88.6 | -22 to +27 mV |
| off units left out | -68.2 | -60.3 | -69.2 | -69.8 | -51 to +47 mV |

Driving the gates hard brings HD5 to its level at code 63 and HD7 and HD9 within 7 dB of theirs, and removing the coupling to the summing node takes away most of the spur. The off switches' own capacitance to the summing node plays no part. HD3 does not move in any trial, so it comes from elsewhere in the loop.

## What was done

No size was changed. At slow_cold every harmonic is at -69.1 dBc or less at both codes, 3.1 dB inside the -66 dBc budget, and every OTA device keeps at least 84 mV of vds - vdss at the peaks. The limit is the parking transmission gate of the off bits at code 0, not the OTA, so that gate and the plates' coupling to the summing node are what would have to change if the budget tightened.

## Runs

The harmonics come from `signoff sim signoff/illtrim.toml hd3 --corner CORNER --samples 0` at tt, slow_cold and fast_hot (configuration illtrim, kind models, extracted core of `make extracted` on the drawing of commit 9bfe1b5, bias on its schematic). The single harmonics are read from the same runs' hd3.txt with the bench's resampling. The headroom figures come from plain ngspice runs of the deck that the slow_cold run wrote, cut to 2.5 us, with PSP's vsat (vds - vdss) and gds saved for every device of the I half's OTAs and CMFBs, read after 1.5 us. The trials are the same deck at code 0 alone on edited copies of that run's netlist, and their harmonics come from the last period, which gives the as-drawn figures of the 4 us run to 0.1 dB. The gate's resistance comes from a DC sweep of a lone gate at ss, 1.08 V and -20 C with 1 mV across it. The capacitances are sums of the coupling capacitors of the I half in the netlist of `make extracted`.
