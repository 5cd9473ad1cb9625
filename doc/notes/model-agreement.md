# Model against the transistors

The model bench (benches/model_agreement.py) measures R, the unit C and their mismatch, the drawn bank at every code, the replica's steering switch, the OTA in the ota testbench's own fixture and the comparator's offset at each corner. The bank's two figures per code come from the bank testbench's own deck (benches/bank.sp), so the model and the bank rows read one measurement: the feedback capacitance of the sump/outn bank (bank_f, the off-diagonal term of the node equations) and the sump node's own capacitance (bank_node_f, the diagonal term). The model then searches the code on the replica's state equations and takes the cutoff at that code from the filter's node equations with the fitted OTA in each integrator. The bench compares it with a transistor calibration and AC run of the same corner. The model_agreement row allows 2 %.

## Summing node

In the differential half circuit a bank with feedback capacitance C_fb to its own output and C_x to the other output puts s (C_fb + C_x) x - s (C_fb - C_x) u on its summing node x. The summing node also carries its plates and wiring to ground, its coupling to the other summing node and the OTA's input. The redrawn array's grounded tracks and trunks raised the summing node's capacitance to ground, and every plate that is on brings its own share, so the diagonal is now well above the bank's feedback capacitance.

The bank testbench measures the diagonal on a second integrator_iq fed from two spare outputs of the bias cell. Its summing nodes are driven in antiphase through large capacitors, its outputs are held at AC ground, and the OTA's drive pins reach the outputs only through 1 kH inductors. The OTA then runs open loop at AC and its drive pins swing -A times the input, as in the filter, while at DC the inductors close the loop and the CMFB senses what the OTA drives. The diagonal is the imaginary part of the summing-node current over its drive at 1 MHz.

| corner | summing node, codes 0 to 63 | beyond the bank | at the calibrated code |
|---|---|---|---|
| tt | 3.03 to 6.53 pF | 1.05 to 2.28 pF | 1.86 pF (code 30) |
| slow_cold | 3.15 to 6.86 pF | 1.00 to 2.23 pF | 1.32 pF (code 16) |
| fast_hot | 2.92 to 6.20 pF | 1.10 to 2.34 pF | 1.79 pF (code 48) |

The figures are those of the model bench at commit 2b5a8de (`signoff sim signoff/illtrim.toml model --corner tt,slow_cold,fast_hot --samples 0`, extracted core). The diagonal is a capacitance. The same deck at 10 MHz reads within 17 fF (0.6 %) of 1 MHz at every code and corner, and at tt the real part of the current stays below 2.5 % of the imaginary part at codes 0, 30 and 63 at both frequencies (hand runs of the deck, not kept).

With the drive pins joined to held outputs instead, as in attempt 2, the same node at tt and code 30 reads 5.69 pF at 1 MHz and 5.02 pF at 10 MHz, against 4.94 and 4.93 pF open loop. A held output leaves the first stage free to swing, which multiplies the input pair's gate-drain capacitance, and that share falls with frequency. In closed-loop use the first stage barely moves, and the reverse transfer from the drive pins to the summing node cancels the held share.

## Phase lead

The drawn core will carry a fixed rppd resistor R_z between each summing node and the plates of its bank, so the bank's plates and their tracks (and the bank's reset switch, as planned) sit on a node of their own behind R_z. In the half circuit the summing node x keeps its own part c_gate (the OTA's input and its wiring), and the plates' node carries c + c_bank, with c_bank = c_node - c_gate. Eliminating the plates' node gives the bank's branch s (c + c_bank) x / (1 + s tau) - s c u / (1 + s tau) with tau = R_z (c + c_bank), and s c_gate stays on the diagonal. The model writes this branch into every stage's node equations and into the replica's state equations. Each lead pair's thermal noise reaches x as a current of 2 · 4kT R_z |s (c + c_bank) / (1 + s tau)|². Without a phase lead the equations are those of the section above, bit for bit.

The bench reads the phase lead's geometry from cells/integrator_iq.sp (xrleadp), as it reads every other device's, and measures the kit's device at that geometry, nominal and as 200 mismatch copies. The split comes from the bank deck's second core, which reads each summing node at 1 MHz and at 100 MHz. Behind the phase lead the node reads c_gate + C_t / (1 + (w R_z C_t)²) with C_t = c + c_bank, so the fall between the two frequencies gives C_t, and the bench then takes the bank's feedback capacitance and the node's total back to zero frequency. At 100 MHz the phase lead hides most of the bank side, so the result depends little on R_z. Without a phase lead the same node falls by 14 to 92 fF from 1 to 100 MHz at tt, rising with the code (model bench at commit 635cc98).

The split was tried on a copy of the extracted core from the tt run of the model bench at commit 51bbcbe, in which a w=16u l=38.4u rppd (628 ohm) joins each summing node to the bank's plates, switches and reset switch while the tracks stay on the summing node. The filter and the calibration were run by hand at code 30 with that core (runs not kept).

| tt, code 30 | transistors | model, split from a probe | model, split fitted at 100 MHz |
|---|---|---|---|
| cutoff | 8.756 MHz | 8.732 MHz (-0.27 %) | 8.690 MHz (-0.75 %) |
| shape | 0.098 dB | 0.061 dB | 0.073 dB |
| noise | 62.6 uVrms | 61.3 uVrms | 61.1 uVrms |
| replica ramp against no lead, six trials | -0.17 to -0.20 % | -0.17 to -0.20 % | -0.18 to -0.20 % |

The probe is a 0 V source between the phase lead and the plates. The fitted c_gate (1.13 to 1.23 pF over the codes) reads 0.05 to 0.11 pF below the probed one, because the bit switches add their on-resistance to the phase lead (the probed tau / C_t is 639 to 679 ohm at 3.2 MHz). A fit at 20 MHz read 0.2 pF low and put the cutoff 1.35 % below the transistors', since the fall there is small against the OTA side's own.

The phase lead lowers the replica's ramp because the summing node rises by about the reference current times R_z as the window opens, before the OTA answers, and the current through the 3R falls with it. With R_z = R/8 and c_gate = 0.3 pF on the parameters of the last whole sign-off run the model gives 0.19 to 0.30 % at the three corners, which moves no code.

## Attempts

| attempt | change | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| 1 | bank as a line through codes 0 and 63 | missed (model code two above the transistors') | not run | not run |
| 2 | bank at every code with the Q half driven, summing node's capacitance in the node equations | missed, model several percent high | not run | not run |
| 3 | bank at every code with the Q half held, no summing node capacitance | 0.29 to 0.49 % | 0.15 to 0.41 % | 2.37 to 2.67 % |
| 4 | as 3, OTA fitted with 2.5 kohm a side of extra load | worse at every corner | | |
| 5 | as 3, OTA fixture and bank run at the bias cell's current of the corner | 0.15 to 0.36 % | 0.12 to 0.15 % | 0.45 to 0.76 % |
| 5, redrawn array | as 5, on the array with one bank a row and grounded tracks | 2.76 to 2.79 % | 1.65 % | 2.6 to 3.6 % |
| 6 | summing node's own capacitance per code on the diagonal of every stage and in the replica | 2.24 to 2.27 % | 2.66 to 2.71 % | 0.47 to 0.53 % |
| 7 | as 6, the OTA's phase advance fitted as a zero | 1.16 to 1.20 % | 1.41 to 1.45 % | 0.20 to 0.26 % |
| 8 | as 7, with the phase lead in the node equations and the replica (none drawn yet) | 1.17 to 1.20 % | not run | not run |

Attempt 3 is the figure of the whole sign-off run of signoff/illtrim.toml at commit b403b2f (`signoff run`, extracted core). Attempt 5 met the row in the whole sign-off run that README quotes. On the redrawn array the same model missed it: the tt figure is the model bench at commit 24db928 (`signoff sim signoff/illtrim.toml model --corner tt --samples 0`), and the slow_cold and fast_hot figures are those of the whole sign-off run of the redrawn array. Attempt 6 is the model bench at commit a26e30f, and attempt 7 the model bench at commit 2b5a8de, both with the command of the table above. Attempt 8 is the model bench at tt at commit 635cc98 (`signoff sim signoff/illtrim.toml model --corner tt --samples 0`). Attempts 1, 2 and 4 were evaluated with versions of the bench or the model that were not kept, and they are recorded here by their outcome only.

## What was found

- The drawn bank's bits did not add on the first array (the step from code 31 to 32 was 13.21 units at tt), so the bench measures every code. With the Q half driven while the I half was measured, the coupling between the halves' summing nodes lowered each code's capacitance, so the Q half is held.
- The corner-dependent part of the first miss came from the bias. The OTA fixture now takes its current from the bias cell itself (6.84 uA at slow_cold, 10.26 uA at tt, 15.6 uA at fast_hot), in the ota testbench and the model bench alike, and so does the bank deck.
- The redrawn array left the model 2.8 % low at tt, about as much as the extra summing-node capacitance moves it. The full diagonal then took the model 2.2 to 2.7 % high at tt and slow_cold (attempt 6), which showed a second error that had offset the missing diagonal before.
- The OTA's gain in its fixture leads the fitted one-pole response by about 1.7° at 10 MHz (-87.65° against -89.38° at tt in the model bench), from the nulling resistor's zero. The fit now keeps a real part of 1/A above 1/A0 as a zero (331 MHz at tt, 310 MHz at slow_cold, 415 MHz at fast_hot), in the filter and in the replica (attempt 7).
- The replica's ramp moves by less than 0.02 % with the summing node's capacitance, because the charge on it returns once the OTA settles. The replica still carries it, since the state equations take it at no cost and it is the same drawn core.
- In the transistor calibration the replica's ramp (ramp_swing_v) stays 0.8 to 1.0 % below the model's at every trial at tt (model bench at commit 2b5a8de), and an earlier check found the current in the three units as the model has it. The summing node's capacitance does not explain it (above), and the cause was not found. At the three corners the model's code equals the transistors' at tt and slow_cold and lies one above at fast_hot.
- What remains is the OTA's output resistance under the filter's resistor loads. The drawn core's two-port, measured by hand at the calibrated code of each corner with the model bench's corner header and netlist and solved in the node equations with the filter's resistors and output load (runs not kept), gives 10.040 MHz at tt, 9.748 MHz at slow_cold and 10.179 MHz at fast_hot, against the transistors' 10.036 to 10.039, 9.748 to 9.752 and 10.180 to 10.186 MHz. With the resistors taken off the OTA outputs the same two-port gives 10.133, 9.890 and 10.257 MHz, 0.8 to 1.5 % higher, which is the model's present offset. The output resistance is about 236 ohm at tt, 283 ohm at slow_cold and 198 ohm at fast_hot at 10 MHz.

## Other model figures

The model's input-referred noise (model_noise_uvrms) is 67.3 uVrms at tt, 65.9 uVrms at slow_cold and 69.2 uVrms at fast_hot (model bench at commit 2b5a8de), against 68.2, 66.7 and 70.0 uVrms from the trim testbench at the same commit (`signoff sim signoff/illtrim.toml trim --corner tt,slow_cold,fast_hot --samples 0`), so the model reads 1.1 to 1.3 % low. The OTA's density is fitted as a white floor and a 1/f corner on the ota fixture's 100 kHz and 1 MHz values. The fixture's quiet integrator holds code 0 with a noiseless 100 kohm across each bank, and its summing node's own capacitance raises the noise gain to about 1.35 at 1 MHz and 1.5 at 10 MHz, so the bench refers the fixture's output noise to the OTA's input through that loop before the fit. Without that step the model read 80.5 uVrms at tt with the diagonal in place (model bench at commit 05d42f9). Its image rejection counts R and C mismatch only. With R_z = R/8 the phase lead pairs' own noise is about 2 % of the output noise power at tt and code 30.

## Response shape

model_shape_db is the largest departure of the model's channel at its code from the third-order Butterworth with the same gain at 100 kHz and the same -3 dB point, from 0.1 MHz to that point. The function shape_db in benches/measure.py does the same on a transistor response, and the model bench prints it as shape_db for both channels. Without a phase lead the model reads 1.30 dB and the transistors 1.28 dB at tt (model bench at commit 635cc98).

## Cutoff budget

The model prints its cutoff budget line by line, in percent of 10 MHz. Random parts are 2000 draws from seed 1, and a random line spans its mean ± 3 sigma.

| line | parts |
|---|---|
| code step | from the decision, 3k / (2 pi T), to one step above it at the code of an ideal search, and where that code lies |
| random, 3 sigma | comparator offset after auto-zero (the measured offset as the mean, and as sigma the bound of the comparator's mismatch row), replica OTA offset over V_ref, replica against filter R and C, kT/C and 3R noise |
| systematic, replica against filter | replica OTA gain and GBW, the filter's OTAs and lead against ideal OTAs without a phase lead, their product after calibration, steering switch resistance |
| window, divider, reference, charge injection | divider mismatch from the divider's units, counted in quarter lengths (DIVIDER_UNITS); window width and charge injection are not in the model, and the reference cancels against k V_ref |
| sum | the lines' lows and highs added, against ±4 % (specification) and ±2.5 % (project) |

The OTA's offset sigma comes from the ota fixture's quiet integrator with the kit's mismatch models over seeds 1 to 10, both halves, whose output follows the offset at DC (0.79 mV at tt, model bench at commit 635cc98).

Every line is 100 ln of a cutoff ratio, so the decision's offset and the filter's shift add up to the model's own calibrated cutoff. With the design as built (lead R/6.75, a 4R pad across Tow-Thomas B's summing nodes, k = 40/42), the model bench of the whole sign-off run of signoff/illtrim.toml gives:

| corner | code | cutoff | shape | code step | systematic | random, 3 sigma | sum |
|---|---|---|---|---|---|---|---|
| tt | 29 | 10.016 MHz | 0.130 dB | +20.52 to +22.03 % | -21.43 % | -0.60 to +0.65 % | -1.55 to +1.29 % |
| slow_cold | 18 | 9.925 MHz | 0.184 dB | +20.52 to +22.11 % | -21.54 % | -0.54 to +0.69 % | -1.60 to +1.31 % |
| fast_hot | 44 | 9.962 MHz | 0.265 dB | +20.52 to +21.69 % | -21.66 % | -0.61 to +0.65 % | -1.78 to +0.73 % |

model_agreement reads 0.59 to 0.72 % at tt, 0.61 to 0.72 % at slow_cold and 0.02 to 0.16 % at fast_hot, and the model's noise stands 2.5 to 2.6 % above the trim testbench's (67.2, 66.6 and 69.4 against 65.5, 64.9 and 67.6 uVrms). The random line's sigma, about 0.2 % at tt, agrees with the 40-sample record, in which 5 samples cross the decision that lies about 0.23 % under code 29's ramp (Records outside sign-off, Mismatch).
