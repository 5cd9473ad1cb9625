# Integrators' excess phase, the phase-lead resistor and the pad

Each integrator's OTA reaches only 85 to 138 MHz of unity-gain frequency (model bench fit at slow_cold and fast_hot, whole sign-off run), 8 to 14 times the cutoff. Its input then carries vout·s/ωu, which adds two errors. Every resistor on the summing node draws current from it, which adds ΣG/ωu of capacitance (about a third of the bank in the lossy stage). The second-order term is a phase lag, which raises the biquad's Q. Before the change the trim testbench read the response 1.28, 1.51 and 0.99 dB above the ideal third-order Butterworth near 7.5 MHz at tt, slow_cold and fast_hot, and the calibrated cutoff 10.04, 9.75 and 10.18 MHz (whole sign-off run of signoff/illtrim.toml on the 48-unit core). The replica's slow ramp sees neither error, so the cutoff moved with ωu after calibration.

## Fix

An rppd resistor is placed in series with each bank, between the OTA input (port sump or sumn) and the bank's own net (banksump, banksumn). The bank's admittance becomes sC/(1 + sR_zC), a phase lead that cancels the lag. The resistor is the unit's length at a wider width, so it follows R over process and temperature, and R_zC follows the calibrated RC. The resistor sits on the summing side, so the bank's tracks and plates are behind it and the OTA input keeps about 0.1 pF of its own wiring.

The phase lead uncovers the ΣG/ωu capacitance, and that capacitance differs between the stages (3.6G, 3G and G on the lossy stage, Tow-Thomas A and Tow-Thomas B). A slow OTA then lengthens A's time constant more than B's, which raises the biquad's Q, and a fast one lowers it. A pad across Tow-Thomas B's summing nodes, one rppd of four unit lengths (2R from each node to the common mode), brings B's load to 1.5G. It carries no signal, since both its ends are virtual grounds, and it adds 2 to 3 uVrms of noise.

The filter then runs about 19 % below the replica's ideal decision, so the threshold divider moved from k = 27/35 to 40/42 (a quarter-length unit, ten filter units and a quarter-length unit), and the bank's fixed part from 48 to 33 units, which keeps tt near the middle of the code range.

The bank reset switch stays between the OTA input and the output. Across the bank alone, it put the phase lead into the OTA's unity-gain loop during reset, and the reset case at fast_hot kept 53.3 degrees of margin against 65.6 with the switch at the input (core stability deck of signoff/integrator_iq.toml, cut down to the reset cases, runs not kept). The bank still empties through the phase lead in 2 to 3 ns.

## Attempts

| attempt | lead | pad across B | k | code tt / slow_cold / fast_hot | cutoff (MHz) | shape_db |
|---|---|---|---|---|---|---|
| 1 | R/8 (w = 16 um) | none | 27/35 | 46 at tt | 8.49 to 8.50 at tt | 0.11 at tt |
| 2 | R/8 | none | 34/38 | 34 / 21 / 49 | 9.954 to 9.959 / 9.992 to 10.004 / 9.953 to 9.970 | 0.125 / 0.426 / 0.117 |
| 3 | R/6.75 (w = 13.5 um) | none | 44/48 | 32 / 19 / 47 | 9.978 to 9.981 / 10.08 to 10.09 / 9.808 to 9.827 | 0.088 / 0.288 / 0.251 |
| 4 | R/6.75 | 2R | 92/94 | 27 / 16 / 41 | 9.887 to 9.898 / 9.728 to 9.734 / 10.044 to 10.059 | 0.105 / 0.165 / 0.216 |
| 5 | R/6.75 | 4R | 44/46 | 28 / 17 / 43 | 10.11 to 10.12 / 9.986 to 9.996 / 10.043 to 10.061 | 0.092 / 0.240 / 0.222 |
| 6 | R/6.75 | 4R | 40/42 | 29 / 17 / 44 | 9.944 to 9.957 / 9.986 to 9.997 / 9.946 to 9.960 | 0.104 / 0.242 / 0.225 |

Every figure comes from the trim testbench on the extracted core with the 33-unit fixed part (`signoff sim signoff/illtrim.toml trim --samples 0`, configuration illtrim, and for attempts 3 and 6 the whole sign-off run). Attempt 1 ran at tt only.
- Attempt 2 missed the shape row at slow_cold, where the response stood 0.43 dB high near 7.9 MHz while fast_hot fell 0.12 dB low.
- Attempt 3 took more lead, which met the shape row at the three corners with 0.012 dB to spare at slow_cold. The crossing ss 1.08 V 85 C then read 0.33 dB (`make crossed` on that drawing), and the cutoff spread 2.8 % between slow_cold and fast_hot.
- Attempt 4 padded B with R a side. It halved the shape's spread but reversed the cutoff's, and slow_cold calibrated to 9.73 MHz, under the 9.75 MHz row.
- Attempts 5 and 6 use half that pad. Attempt 6 moves the decision down to the middle of the code steps, and it is the design as committed. Its pad was first four unit resistors in series, which gave the same corner figures within 0.001 MHz and 0.002 dB, but it stopped the mismatch samples (note on nodesets between resistor bodies), so it is now one device.

k was moved each time by the shift that the previous run measured, with the ramp of each bit trial from the calibration log and the comparator's effective threshold, which lay 2.5 to 4.7 mV under k·V_ref.

## What is left

The remaining spread over the corners comes from the spread of ωu after calibration. The model's calibrated channel (model/illtrim.py) on the model bench's parameters of the whole sign-off run gives a shape of 0.184 dB at slow_cold and 0.265 dB at fast_hot, and 0.125 and 0.123 dB with only the OTA's GBW set to tt's 110.5 MHz, against 0.130 dB at tt. The OTA's gm follows the bias cell's rppd resistor and its Miller capacitor is cap_cmim, so ωu follows 1/(R·C_unit) over process. After calibration R·C_bank is fixed, so ωu·RC_bank goes as the number of units that the code holds, 50 at slow_cold against 77 at fast_hot.

Neither way of reducing that spread in the plan was built:
- A Miller capacitor switched with the code would have to follow every bit. One that follows the top bits alone steps at the carries, and the filter's cutoff would step with it while the replica's ramp does not. A capacitor that follows the whole code and keeps today's 1.8 pF at fast_hot's code holds 33/77 of it at code 0, and the stability testbench judges code 0 at fast_hot, where the margin is now about 65 degrees.
- More GBW at the same current needs a smaller Miller capacitor and an output pole moved up by cutting the output's wiring. Each output of the extracted core carries 0.34 pF of wiring to ground (netlist of `make extracted`), beside the second stage's drains, the bank's plates and the next stage's load, which cannot move the pole by the 1.6 times between slow_cold's ωu and fast_hot's.

The pad lowers the filter's sensitivity to ωu instead, and the shape and calibrated-cutoff rows are met at the three corners with it.
