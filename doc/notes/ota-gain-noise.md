# OTA gain and noise against their budgets

## Design

The OTA keeps its two-stage Miller form. The input pair is 64/1.5 um on a 200 uA tail. Its first-stage loads are 36/3 um fixed devices (60 uA) and 24/1 um devices driven by the CMFB (40 uA at balance). The second stage is a 192/0.3 um PMOS on 400 uA sinks, each sink under a 80/0.5 um NMOS cascode whose gate comes from a quarter-length diode. Compensation is now 1.8 pF with 1.2 kohm of rppd in series, sized on the extracted core (note on the phase margin of the extracted core); the attempts below were made with 1.2 pF and 1 kohm. The OTA and its CMFB are sized for about 1.1 mA.

The ota testbench reads the open-loop gain as the ratio of the output to the summing-node voltage at 1 kHz, in an integrator closed at dc by 100 kohm across each bank and fed through 100 kohm from a differential source that sets the output level. The input noise is the output noise of an integrator whose banks carry noiseless 100 kohm resistors, so the ota is a unity-gain follower and nothing else in the loop adds noise. The gain-bandwidth product is |A|·f at 10 MHz, on the -20 dB/decade slope.

## Results

`signoff sim signoff/illtrim.toml ota` on the schematic:

| corner | a0_db mid-swing | a0_db at 0.45/0.85 V | gbw_mhz | noise_nv at 100 kHz | noise_nv at 1 MHz |
|---|---|---|---|---|---|
| tt | 60.2 | 58.9 | 139 | 11.7 | 8.3 |
| slow_cold | 58.3 | 56.0 | 138 | 10.7 | 7.2 |
| fast_hot | 60.3 | 57.4 | 137 | 13.5 | 10.0 |
| tt, 1.08 V | 57.4 | 54.6 | 138 | 12.0 | 8.3 |
| ff, 1.08 V, 85 C | 56.0 | 51.8 | 135 | 13.8 | 10.0 |
| ss, 1.32 V, -20 C | 63.2 | 62.6 | 141 | 10.3 | 7.1 |
| ss, 1.08 V, 85 C | 56.2 | 52.0 | 104 | 14.5 | 10.1 |

The crossings were run with `--at vdd=` or `--at temp=` on the locked corner of the same devices.

Both budgets are still missed. The gain row (60 dB) is met only at mid-swing at tt and fast_hot, and the worst case is 56.0 dB at the swing ends at slow_cold. The noise row (12 nV/√Hz) is missed at 100 kHz at fast_hot by 1.5 nV/√Hz.

## At the bias cell's current

The ota testbench's fixtures now take their current from the bias cell, one cell to each integrator pair with its eight other outputs on diode loads, as the filter's integrators do. The table is from `signoff sim signoff/illtrim.toml ota` on the extracted core with its resistor bodies folded, against the same testbench fed an ideal 10 uA at commit e8b1c0f.

| corner | bias current | a0_db mid-swing | a0_db at 0.45/0.85 V | gbw_mhz | noise_nv at 100 kHz | noise_nv at 1 MHz |
|---|---|---|---|---|---|---|
| tt | 10.26 uA | 60.16 | 58.85 | 110.5 | 11.79 | 8.78 |
| slow_cold | 6.84 uA | 58.88 | 57.12 | 85.4 | 10.93 | 8.42 |
| fast_hot | 15.6 uA | 58.95 | 55.51 | 137.6 | 13.57 | 9.69 |
| tt, ideal 10 uA | | 60.19 | 58.94 | 108.7 | 11.80 | 8.82 |
| slow_cold, ideal 10 uA | | 58.30 | 56.05 | 107.9 | 10.75 | 7.78 |
| fast_hot, ideal 10 uA | | 60.38 | 57.48 | 106.8 | 13.57 | 10.48 |

The lower current at slow_cold raises the gain by 0.6 to 1.1 dB, and the higher current at fast_hot lowers it by 1.4 to 2.0 dB, so the worst case moves to fast_hot at the swing ends (55.5 dB). The noise at 100 kHz is flicker and hardly moves with the current, and it still misses at fast_hot. At the crossings of `make crossed` (`signoff sim build/crossed/crossed.toml ota`, same feed) the gain falls to 48.6 dB at ff, 1.08 V, 85 C with the outputs at a swing end, and the noise at 100 kHz reaches 14.6 nV/√Hz at ss, 1.08 V, 85 C. The bias currents are bias_current_ua of the model bench.

## Cause

The lv NMOS has a low output resistance, and its intrinsic gain grows only slowly with length, so a first stage built on an NMOS pair stops near 28 dB whatever its loads. A cascode on the pair does not fit, because at ff, 1.08 V and 85 C the pair's tail sits high (vcm less a small gate voltage) while the first-stage node sits low (vdd less the second stage's gate voltage). The second stage then needs more than 32 dB, and its PMOS keeps only 0.23 V at the top of the swing at 1.08 V, where its output resistance drops by half.

The noise at 100 kHz is flicker, from the pair and the controlled loads in about equal parts. The controlled loads cannot be made much longer, because their gates and the CMFB diodes form the pole of the common-mode loop, which must stay near 100 MHz.

## Attempts

Each attempt was judged with the ota testbench at the three corners and the stability testbench (schematic).

1. CMFB diodes and controlled loads widened (the range fix of the note on the CMFB's range). The ota came back to life at ff, 1.08 V and 85 C, but the gain stayed at 43.5 to 47.3 dB at the locked corners and the noise at 17.7 to 21.4 nV/√Hz at 100 kHz.
2. Pair 64/1.5 um, loads 24/3 um fixed and 12/1 um controlled, second stage 256/0.5 um on cascoded 300 uA sinks. The gain reached 60.9 to 61.9 dB at tt, 58.6 to 60.7 dB at slow_cold and 56.7 to 59.5 dB at fast_hot, and the noise 12.5, 11.4 and 14.5 nV/√Hz at 100 kHz. The differential phase margin fell to 27 to 35 deg in the replica's positions at tt and fast_hot, because the second stage's gate and the pair's drains put about 1 pF on the first-stage node.
3. Second stage 192/0.3 um on 400 uA, Miller capacitor 0.8 to 1.2 pF and its resistor tuned at slow_cold and fast_hot. The phase margin came back above 65 deg at every corner with the gain-bandwidth product cut from 275 to 160 MHz. The gain fell to 55.8 to 59.9 dB, since the wider stage-two device of attempt 2 no longer fitted.
4. Fixed loads 36/3 um and controlled loads 24/1 um, with mirror fingers as wide as their references (the design above). This took the noise at 100 kHz to 10.7 to 13.5 nV/√Hz and the gain to 56.0 to 60.3 dB. The Miller capacitor later went from 1.2 to 1.4 pF for the larger comparator load (see the note on the stability testbench), which left gain and noise as they were and took the gain-bandwidth product from 160 to 139 MHz.

A fifth direction, a cross-coupled PMOS pair in the first-stage load that cancels part of its conductance, would add about 6 dB but depends on a ratio of NMOS output conductance to PMOS transconductance that moves by a third over the corners. It has not been tried.

## Passband gain

The lossy stage's input resistor was sized for the first OTA's 47 dB. With the gain above, it is 1902 ohm (w = 2 um, l = 14.45 um), R/2.56 with the 50 ohm source. The trim testbench gave gain_db of 8.018 dB at tt, 8.017 dB at slow_cold and 7.985 dB at fast_hot (`signoff sim signoff/illtrim.toml trim`, schematic, no mismatch samples). With the earlier 1844 ohm it gave 8.278 dB at tt and 8.244 dB at fast_hot on this OTA. Rin and Rf later took four times the area at the same length-to-width ratio (note on image rejection against the 50 dB stretch row), which put the gain at 8.07 dB at tt (trim bench, whole sign-off run quoted in README).

A 1.4 pF Miller capacitor was tried after that on the schematic and was not kept. With 1.2 pF the differential margin is 61.9 deg at fast_hot (replica in reset) and the gain-bandwidth 157 to 160 MHz (`signoff run signoff/illtrim.toml`, schematic). Figures above that name 1.4 pF come from that trial.
