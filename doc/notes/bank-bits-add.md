# A bank whose bits add

The first drawn array put units of both banks and of every bit side by side in each row, and each row's Metal3 tracks ran plate beside plate, with bit 5's track next to the output's. An off bit's plates sit on the output and an on bit's on the summing node, so every coupling between two plates, or between a plate and the summing node, joined the feedback capacitance only while the two differed. The bank testbench measured a DNL of 11 to 15 LSB, an INL of 12 to 17 LSB and 2 to 14 falling steps a bank over the corners, with the step from code 31 to 32 at 12.7 to 16.1 units. Summed over the extracted netlist, bank p's plate 5 carried 344 fF to outn and 165 fF to plate 4 in the I half.

## Fix

Each row now holds one bank, and the banks alternate from row pair to row pair, so a row's tracks are its bank's output, summing node and plates only. A grounded track parts every two of them, except the output and the summing node, whose coupling is a fixed part of the feedback capacitance. The spine has a grounded trunk between every two array nets, except each output beside its own summing node. The plates' tracks run from bit 0 to bit 5, so bit 5's stubs are the ones that cross the other plates' tracks. The centre row pair holds both banks, with fixed units and bit 0 only. The common centroid of I and Q and of every bit is kept, and LVS, DRC and the layout fault are unchanged in kind.

| attempt | change | result |
|---|---|---|
| 1 | one bank a row, grounded tracks between every two at the old 0.42 um pitch | plate 5 of bank n carried 466 fF to vss, against 42 fF before, which loads the output at code 0 and the summing node at code 63 |
| 2 | as 1, tracks at 0.6 um, output and summing node side by side | 292 fF to vss; the bank with its plates ordered from bit 5 down had the larger error at the 31 to 32 carry |
| 3 | as 2, plates of both banks from bit 0 to bit 5 | DNL 0.28 to 0.36 LSB, INL 0.42 to 0.62 LSB, no falling step |
| 4 | as 3, plates from bit 5 to bit 0 | DNL 0.53 to 0.55 LSB at tt |

The figures of attempts 1 and 2 are sums of the coupling capacitors in the netlist of `make extracted`. Attempt 3 is the drawing as committed, measured by `signoff sim signoff/illtrim.toml bank --corner tt,slow_cold,fast_hot` (configuration illtrim, kind models, extracted core). Attempt 4 is the same bench at tt on a drawing with the plate order reversed, which was not kept.

## The code centred

Wiring on the summing nodes and the old array's plate couplings had moved the extracted core's codes to 15 at tt and 3 at slow_cold. The redrawn array also lost most of that coupling, which lowered every code's capacitance. The fixed part went from 58 to 48 units a bank to bring tt near mid-range, and each bank keeps 10 of its 121 places as grounded dummies. The trim testbench then calibrates to 30 at tt, 16 at slow_cold and 48 at fast_hot, with the cutoff at 10.04, 9.75 and 10.18 MHz (`signoff sim signoff/illtrim.toml trim --samples 0` at each corner, extracted core).

The grounded tracks add capacitance to the summing nodes. The input-referred noise at tt rose from 66.4 to 68.2 uVrms in the same trim runs, and the extracted core keeps 66.8 degrees of differential phase margin at fast_hot (`signoff sim signoff/integrator_iq.toml stability --corner fast_hot`, configuration integrator_iq, kind analog), against 68.0 before.

## The 33-unit fixed part

With the phase lead the fixed part went from 48 to 33 units a bank. An odd count cannot be built from point-symmetric pairs alone, so the centre pair nearest bit 0 gives one unit to each bank, as bit 0 does, and bank n's own nearest pair holds two dummies. The array deals its outer pairs by quota, and a tie first went to the fixed part ahead of the dummies: the step from code 31 to 32 then fell to 0.51 units and DNL rose to 0.49 LSB at fast_hot. With the dummies on the outermost pairs instead, DNL reached 0.62 LSB. A tie now goes to the bits, then the dummies, then the fixed part, which gives DNL 0.25 to 0.36 LSB and INL 0.38 to 0.48 LSB over the corners (bank testbench, whole sign-off run of signoff/illtrim.toml). The first two figures are from the bank testbench at fast_hot on drawings that were not kept.
