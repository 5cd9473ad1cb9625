# Model against the transistors

The model bench (benches/model_agreement.py) measures R, the unit C and their mismatch, the drawn bank's capacitance at every code, the replica's steering switch, the OTA in the ota testbench's own fixture and the comparator's offset at each corner. The bank's capacitance is that of the sump/outn bank, taken from the bank testbench's own deck (benches/bank.sp), so the model and the bank rows read one measurement. The model then searches the code on the replica's state equations and takes the cutoff at that code from the filter's node equations with a two-pole OTA in each integrator. The bench compares it with a transistor calibration and AC run of the same corner. The model_agreement row allows 2 %.

## Attempts

| attempt | change | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| 1 | bank as a line through codes 0 and 63 | missed (model code two above the transistors') | not run | not run |
| 2 | bank at every code with the Q half driven, summing node's capacitance in the node equations | missed, model several percent high | not run | not run |
| 3 | bank at every code with the Q half held, no summing node capacitance | 0.29 to 0.49 % | 0.15 to 0.41 % | 2.37 to 2.67 % |
| 4 | as 3, OTA fitted with 2.5 kohm a side of extra load | worse at every corner | | |
| 5 | as 3, OTA fixture and bank run at the bias cell's current of the corner | 0.15 to 0.36 % | 0.12 to 0.15 % | 0.45 to 0.76 % |

Attempt 3 is the figure of the whole sign-off run of signoff/illtrim.toml at commit b403b2f (`signoff run`, extracted core). Attempt 5 is the model bench as committed, in the whole sign-off run that README quotes, which meets the row. Attempts 1, 2 and 4 were evaluated with versions of the bench or the model that were not kept, and they are recorded here by their outcome only.

## What was found

- The drawn bank's bits do not add. The plates of bits that are off sit on the output and face the plates of bits that are on, which sit on the summing node, so their coupling joins the feedback capacitance only while the two bits differ. The model bench prints the bank's steps at the bit boundaries: at tt the step from code 15 to 16 is 5.46 units, from 31 to 32 13.21 units, and from 47 to 48 -0.48 units, where one unit is expected. A line through two codes therefore missed the code (attempt 1), and the bench measures every code.
- With the Q half driven while the I half was measured, the coupling between the halves' summing nodes lowered each code's capacitance. The Q half is now held.
- The summing node's own capacitance (input pair, switch junctions and plates), measured with the outputs held, moved the model's cutoff well above the transistors' (attempt 2). The OTA's gain is measured in its integrator as output over summing node, and that ratio may already carry part of this loading, which a voltage-source OTA cannot separate. The model leaves the summing node's capacitance out, and with the bias fixed (below) it agrees without it.
- In the trim testbench's calibration the replica's ramp (ramp_swing_v) stays somewhat below the model's at every trial, and the current in the three units matches the model, so the charge lands on slightly more capacitance in the ramp than the bank shows at 1 MHz. The cause was not found, and at the three corners the model's code still equals the transistors'.
- The corner-dependent part of the miss came from the bias. The ota fixture feeds each OTA an ideal 10 uA, while the bias cell gives 6.84 uA at slow_cold, 10.26 uA at tt and 15.6 uA at fast_hot (bias_current_ua of the model bench). A two-port of the integrator core measured by hand at 10 uA still missed the transistors at slow_cold and fast_hot in opposite directions, which pointed at the bias. The model bench then ran the OTA fixture and the bank at the measured current (attempt 5), while the ota testbench kept its 10 uA. The fixture has since taken its current from the bias cell itself, in the ota testbench and the model bench alike, and only the bank deck is fed the measured current. The OTA's unity-gain frequency in the fixture then reads 85 MHz at slow_cold, 110 MHz at tt and 138 MHz at fast_hot (ota_gbw_mhz of the model bench).

## Other model figures

The model's input-referred noise (model_noise_uvrms) is 74.7 uVrms at tt in the whole sign-off run, against 66.4 uVrms from the transistors (trim bench, same run), from an OTA density fitted as a white floor and a 1/f corner on the ota fixture's 100 kHz and 1 MHz values. Its image rejection counts R and C mismatch only.
