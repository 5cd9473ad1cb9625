# Passband gain below 8 dB

## What was seen

With the lossy stage's input resistor at R/2.51 (1947 ohm plus the 50 ohm source), the trim testbench measured 7.543 dB at tt, 7.551 dB at slow_cold and 7.500 dB at fast_hot (gain row, whole sign-off run of signoff/illtrim.toml on the schematic). An earlier `signoff sim signoff/illtrim.toml trim --corner tt` with its 10 mismatch samples gave 7.472 to 7.573 dB over the samples. The limit is 8 dB ±0.5 dB, so fast_hot sat on the edge.

## Cause

The OTA's open-loop gain is 46 to 47 dB against the 60 dB budget (see the note on OTA gain and noise). The lossy stage has a noise gain of 3.5 and Tow-Thomas A of 3, so each loses 1.3 to 1.6 % of its gain, and the 20 kohm load with the CMFB's sense resistors on Tow-Thomas B takes a little more. In all 4.8 % (0.43 dB) is lost at tt.

## Attempts

1. Input resistor cut to 1844 ohm (w = 2 um, l = 14.0 um), so the passband gain is R/2.64 with the source and the loss is restored at tt. The cutoff does not move, because the input resistor sets no pole. Whole sign-off run after the change: 7.969 dB at tt, 7.979 dB at slow_cold and 7.925 dB at fast_hot, and the 10 MHz tone of the system testbench moved from 4.44 to 4.62 dB to 4.85 to 5.02 dB.

2. With the reworked OTA (open-loop gain 56.0 to 60.3 dB, ota bench), the resistor went back to 1902 ohm (w = 2 um, l = 14.45 um), R/2.56 with the source. The whole sign-off run of signoff/illtrim.toml then gave 8.018 dB at tt, 8.017 dB at slow_cold and 7.985 dB at fast_hot (trim bench, schematic).

The lasting fix is the OTA's open-loop gain. With 60 dB the loss falls to about 1 %, and the input resistor goes back toward R/2.51.
