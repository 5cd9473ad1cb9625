# Image rejection against the 50 dB stretch row

## What was seen

Over seeds 1 to 10 at tt the extracted core gave 48.7 to 61.1 dB at 1.75 MHz, and two samples missed the 50 dB stretch row. Over seeds 1 to 40 (`make mismatch`) the worst was 45.7 dB, with 11 of 40 samples under 50 dB. In the worst samples the channels' gains at 100 kHz differed by about 1 %, while their cutoffs agreed, since both channels share one code.

## Sizing from the model

The model's image-rejection statistics (10,000 draws of R and C mismatch at code 15) show where the gain error comes from. The table takes the parameters.json that the model bench wrote at tt in the whole sign-off run of signoff/illtrim.toml, and runs `model.illtrim.image_rejection` on it, once with every sigma as measured and once with Rin and Rf scaled back to the unit's area (sigma doubled), then with one element's mismatch taken away at a time.

| case | yield at 50 dB |
|---|---|
| Rin and Rf at the unit's area | 0.848 |
| the same, Rin without mismatch | 0.941 |
| the same, Rf without mismatch | 0.881 |
| the same, R2 of Tow-Thomas A without mismatch | 0.889 |
| the same, the crossed R back to A without mismatch | 0.895 |
| the same, RQ, R3 or a bank without mismatch | 0.849 |
| Rin and Rf at four times the unit's area (as drawn) | 0.942 |
| Rin and Rf at nine times | 0.961 |
| as drawn, with every other resistor at four times | 0.996 |

The banks hardly count, because a bank of 70 or more units averages its units' mismatch. Rin and Rf set each channel's passband gain, so they were the ones enlarged.

## Change

Rin is now 4 x 28.9 um and Rf 4 x 76.8 um, four times the area at the same resistance. Seeds 1 to 10 at tt (`signoff sim signoff/illtrim.toml trim --corner tt --samples 10`, extracted core) then gave 52.8 to 65.6 dB, so the stretch row is met on the sign-off samples. The passband gain moved from 8.02 to 8.04 to 8.10 dB and the cutoff stayed at 10.00 to 10.07 MHz. The 40-seed record was not repeated after the change.

The model's figures leave out OTA mismatch and the coupling between the channels, which the transistor runs include, so its yield is an upper bound: at the unit's area it foresaw about 34 of 40 samples at 50 dB where the extracted core gave 29.
