# Image rejection against the 50 dB stretch row

## What was seen

Over seeds 1 to 10 at tt the extracted core gave 48.7 to 61.1 dB at 1.75 MHz, and two samples missed the 50 dB stretch row. Over seeds 1 to 40 (`make mismatch`) the worst was 45.7 dB, with 11 of 40 samples under 50 dB. In the worst samples the channels' gains at 100 kHz differed by about 1 %, while their cutoffs agreed, since both channels share one code.

## Sizing from the model

The model's image-rejection statistics (10,000 draws of R and C mismatch at the tt parameters of the model bench, code 15) put the 50 dB yield at 0.834 with every resistor at the unit's 2 x 38.4 um and Rin at 2 x 14.45 um. Taking one element's mismatch away at a time showed where it comes from:

| element without mismatch | yield at 50 dB |
|---|---|
| none | 0.834 |
| Rin | 0.933 |
| Rf | 0.870 |
| R2 of Tow-Thomas A | 0.870 |
| the crossed R back to A | 0.879 |
| RQ, R3 or any bank | 0.834 |

The banks hardly count, because a bank of 70 or more units averages its units' mismatch. Rin and Rf set each channel's passband gain, and with four times their area (sigma halved) the yield rises to 0.938; nine times gives 0.959 and every resistor at four times gives 0.994.

## Change

Rin is now 4 x 28.9 um and Rf 4 x 76.8 um, four times the area at the same resistance. Seeds 1 to 10 at tt (`signoff sim signoff/illtrim.toml trim --corner tt --samples 10`, extracted core) then gave 52.8 to 65.6 dB, so the stretch row is met on the sign-off samples. The passband gain moved from 8.02 to 8.04 to 8.10 dB and the cutoff stayed at 10.00 to 10.07 MHz. The 40-seed record was not repeated after the change.

The model's figures leave out OTA mismatch and the coupling between the channels, which the transistor runs include, so its yield is an upper bound: at 0.834 it foresaw 33 of 40 samples at 50 dB where the extracted core gave 29.
