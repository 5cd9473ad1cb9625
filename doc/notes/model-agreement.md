# Model against the transistors

The model bench (benches/model_agreement.py) measures R, the unit C and their mismatch, the drawn bank's capacitance at every code, the replica's steering switch, the OTA in the ota testbench's own fixture and the comparator's offset at each corner. The model then searches the code on the replica's state equations and takes the cutoff at that code from the filter's node equations with a two-pole OTA in each integrator. The bench compares it with a transistor calibration and AC run of the same corner. The model_agreement row allows 2 %.

## Attempts

| attempt | bank in the model | summing node | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| 1 | line through codes 0 and 63 | none | 2.30 to 2.50 % (model code 17, transistors 15) | not run | not run |
| 2 | every code, Q half driven with the I half | 1.9 pF measured, in the node equations | 5.2 to 5.7 % high | not run | not run |
| 3 | every code, Q half held | none | 0.29 to 0.49 % | 0.15 to 0.41 % | 2.37 to 2.67 % low |
| 4 | as 3, OTA fitted with the filter's 2.5 kohm a side as load | none | 1.5 % low | 1.1 % | 3.7 % low |
| 5 | as 3, OTA and bank measured at the bias cell's current of the corner | none | 0.15 to 0.36 % | 0.12 to 0.15 % | 0.45 to 0.76 % |

Attempt 1 ran the bench at tt (`signoff sim` of the model bench, configuration illtrim with the merged extracted core). Attempts 2 and 4 evaluated the model on the parameters that the bench had measured, with the transistor cutoff of the same run; attempt 4's OTA came from the ota fixture with 5 kohm across its outputs, run by hand at each corner. Attempt 3 ran in a whole sign-off run of signoff/illtrim.toml (`signoff run`, extracted core, Rin and Rf at four times the unit's area); an earlier run of the same bench with Rin and Rf at the unit's area gave 0.28 to 0.49, 0.15 to 0.41 and 2.35 to 2.65 %. Attempt 5 is the bench as committed (`signoff sim signoff/illtrim.toml model` at the three corners), and it meets the row; README gives the whole sign-off run's figures.

## What was found

- The drawn bank's bits do not add. Each bit alone adds 3.03 pF over code 0 in all, but all bits together add 2.31 pF (tt). The plates of bits that are off sit on the output and face the plates of bits that are on, which sit on the summing node, so their coupling joins the feedback capacitance only while the two bits differ. The step from code 31 to 32 is 13 units instead of one, from 15 to 16 5.5 units, and the capacitance falls from 47 to 48. A line through two codes missed the code by two at tt (attempt 1), so the bench measures every code.
- With the Q half driven while the I half was measured, the coupling between the halves' summing nodes took 0.5 % off each code. The Q half is now held.
- The summing node carries 1.8 to 1.9 pF at 1 MHz with the outputs held (input pair, switch junctions and plates). In the node equations it moved the cutoff 5 % up (attempt 2). The OTA's gain is measured in its integrator as output over summing node, and near 10 MHz that ratio shows a phase lead that grows at slow_cold, where the transistor filter lags more. The fixture's ratio carries the bank's current into the OTA's output resistance, which a voltage-source OTA cannot separate from the gain. The model leaves the summing node's capacitance out. Whether the fixture's gain already carries its effect was not settled, and with the bias fixed (below) the model agrees without it.
- The replica's ramp in the transistors is 1.3 % below the model's at every trial (a transient of the replica alone at code 15 gave 0.5478 V against 0.5610 V), after the 50 ohm reference sources are counted. The current in the three units matches the model to 0.01 %, so the charge lands on about 1.3 % more capacitance in the ramp than the bank shows at 1 MHz. The cause was not found.

The corner-dependent part of the miss came from the bias. The ota fixture feeds each OTA an ideal 10 uA, while the bias cell gives 6.84 uA at slow_cold, 10.26 uA at tt and 15.6 uA at fast_hot (model bench, one bias output into an OTA's input diode). A two-port of the integrator core, measured by hand with its dc loop closed at each corner's transistor code and an ideal 10 uA, still put the cutoff 2.7 % high at slow_cold and 0.8 % low at fast_hot, which pointed away from the OTA's model and at its bias. The model bench now measures the bias current and runs the OTA fixture and the bank at that current (attempt 5), which leaves the ota testbench itself at its 10 uA. The OTA's unity-gain frequency in the fixture then reads 85 MHz at slow_cold, 110 MHz at tt and 138 MHz at fast_hot, against 107 to 108 MHz at 10 uA.

## Other model figures

The model's input-referred noise is 75.3 uVrms at tt against 66.7 uVrms from the transistors (trim bench), from an OTA density fitted as a white floor and a 1/f corner on the ota fixture's 100 kHz and 1 MHz values. Its image rejection counts R and C mismatch only.
