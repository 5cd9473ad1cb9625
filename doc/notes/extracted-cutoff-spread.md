# Calibrated cutoff on the extracted core

On the schematic with 1.2 pF Miller capacitors the calibrated cutoff was 10.02, 10.05 and 10.12 MHz at tt, slow_cold and fast_hot. The extracted core needs larger Miller capacitors for its phase margin (note on the phase margin of the extracted core), and with them the calibrated cutoff moves and spreads over the corners:

| core | Miller capacitor | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| schematic | 1.2 pF | 10.02 | 10.05 | 10.12 |
| schematic | 1.8 pF | not run | 9.53 | 9.97 |
| extracted | 1.5 pF | 10.22 to 10.24 | 9.95 to 9.98 | 10.40 to 10.43 |
| extracted | 1.8 pF | 10.05 to 10.07 | 9.70 to 9.73 | 10.29 to 10.32 |
| extracted, grid columns at the array's edges only | 1.8 pF | 10.04 to 10.06 | 9.69 to 9.71 | 10.28 to 10.31 |

(MHz, both channels where two figures are given.) The replica measures 3R·C with a ramp that lasts microseconds, while the filter sets its cutoff at 10 MHz, where the OTA's finite bandwidth and the wiring on the summing nodes and outputs act. A larger Miller capacitor lowers the filter's cutoff against the replica's measure, and more at slow_cold than at fast_hot. The extraction raises it by 2 to 3 %.

The crossed corners show that the error follows the code rather than the devices. On the extracted core with 1.8 pF the calibrated cutoff was 9.69 to 9.75 MHz at codes 1 to 3 (slow_cold, ss 1.08 V 85 C wcs, ss 1.32 V -20 C wcs, ff 1.32 V 85 C wcs), 10.01 to 10.07 MHz at code 15 (tt, tt 1.08 V) and 10.25 to 10.31 MHz at code 31 (fast_hot, ff 1.08 V 85 C), but 10.53 to 10.56 MHz at code 31 with ss devices at 1.08 V and -20 C (bcs), which misses the 10.4 MHz limit. The schematic with 1.8 pF has the same slope (9.53 MHz at code 14, 9.97 MHz at code 48), and with 1.2 pF it had none (10.05 MHz at code 14, 10.12 MHz at code 49). A larger Miller capacitor lowers the OTA's unity gain, and the feedback factor of each integrator at high frequency grows with the code, so the filter's excess phase, which the replica's slow ramp does not see, changes with the code; the slowest devices add most to it.

The model bench later measured the drawn bank's feedback capacitance at every code (note on the model against the transistors) and found a cause in the bank itself. Its bits do not add: the plates of bits that are off are parked on the output and face the plates of bits that are on, which sit on the summing node, so their coupling joins the feedback capacitance only while the two bits differ. At tt the step from code 15 to 16 is 5.5 units and the step from 31 to 32 is 13 units instead of one, and the capacitance falls from 47 to 48. The search keeps the largest code whose ramp clears the threshold, so a decision point inside the 31 to 32 step leaves the cutoff up to 14 % high. Code 31 at fast_hot (10.28 to 10.31 MHz) and at the crossing ss 1.08 V -20 C bcs (10.53 to 10.56 MHz) sit just under that step. The cure lies in the array (grounded metal between plates of different bits, or off plates parked away from the summing node's plates). The array has since been redrawn with one bank a row and grounded tracks between the plates (note on a bank whose bits add), and that crossing now calibrates to 10.05 to 10.06 MHz at code 50 (`make crossed`).

Before that was known, the spread was taken for the OTA's excess phase, and one attempt at a smaller Miller capacitor (1.5 pF) moved every corner up by about 1.5 % and put fast_hot over 10.4 MHz, while its extracted phase margin at fast_hot fell to 60.6 degrees. The core keeps 1.8 pF, which leaves about 0.9 % between the corners' cutoff and the row's 9.6 and 10.4 MHz.

The code also moved: 15 at tt and 3 at slow_cold on the extracted core, against 30 and 14 on the schematic, because the wiring between the summing nodes, the plates and the outputs (about 0.3 to 0.4 pF a bank) adds to every code's capacitance. The bank's range still holds every corner and crossing, with little room at the low end: the wcs crossings calibrate to codes 1 to 3.

## Runs

The last row is the cutoff row of the whole sign-off run in the clean-clone CI. The crossed-corner figures are f3db_mhz of the trim testbench in `make crossed` (benches/crossed/corners.toml, the library and benches of signoff/illtrim.toml, the merged netlist of the drawn core). Every other figure is f3db_mhz of `signoff sim signoff/illtrim.toml trim --corner CORNER --samples 0` (configuration illtrim, kind models; the extracted rows on the merged netlist of the drawn core, the schematic rows with `--schematic`), with the cells as described in each row.
