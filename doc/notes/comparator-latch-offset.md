# Comparator latch offset

## What was seen

Over the ten mismatch samples of the whole sign-off run the calibrated code moved from 28 to 31 and the cutoff from 9.82 to 10.16 MHz, about three times the spread that the random lines of the cutoff budget allow. The comparator testbench, which finds the comparator's offset at the ramp by bisection over one bit trial, put the comparator as it had landed at 0.18 mV at tt without mismatch and at -9.59 to 7.63 mV over its mismatch samples, a sigma of 5.95 mV, which is 1.1% of the 0.54 V ramp. Two of the ten samples stopped with a time step too small, so the sigma is over eight.

## Cause

The preamplifier's gain was only 4.7 (a 10 mV step of the ramp gave 4.62 mV at its input and 21.7 mV at its output), and the ramp and threshold capacitors pass 0.46 of the ramp to its input. The StrongARM latch's offset therefore reached the ramp at 0.47 mV for every mV at the latch input. The latch's devices were small: with the kit's threshold mismatch of 3.9 mV um over the square root of the gate area, the 1/0.13 um cross-coupled NMOS pair alone carries 15 mV of offset and the 4/0.25 um input pair 5.5 mV. Shifting one device's gate by 5 mV moved the offset at the ramp as follows.

| device | ramp offset per mV |
|---|---|
| latch input pair | 0.47 |
| latch cross-coupled NMOS | 0.27 |
| latch cross-coupled PMOS | 0.06 |
| preamplifier pair (left by the auto-zero as Vos/(1 + A)) | 0.37 |

The preamplifier's gain cannot grow much on its own. It is gm times the load, the load's drop is held near 0.38 V by the headroom at slow_cold, and the pair is already near weak inversion.

## Attempts

| # | change | offset sigma at the ramp, tt |
|---|---|---|
| 0 | as landed | 5.95 mV (8 samples) |
| 1 | latch alone enlarged (input pair 16/0.5 um, cross-coupled NMOS 4/1 um, PMOS 4/0.5 um) | sensitivities 0.48, 0.50 and 0.24 mV/mV, about 1.75 mV by hand, not run with mismatch |
| 2 | second stage, ac-coupled and auto-zeroed on its own drains (40 uA tail, 20/0.5 um pair, 19 kohm loads), latch input pair 32/0.5 um, cross-coupled NMOS 4/1 um and PMOS 4/0.5 um | 0.571 mV (10 samples) |
| 3 | as 2 with the second stage's pair at 40/0.5 um and the cross-coupled devices at 8/1 um and 8/0.5 um | 0.585 mV (10 samples) |
| 4 | as 2 with the ramp and threshold capacitors at 31 um square (1.44 pF), the latch input pair at 64/0.5 um and the cross-coupled NMOS at 8/1 um | 0.476 mV (10 samples) |

A wider preamplifier pair (80/0.4 um) was also tried before attempt 1. Its gain rose to 5.3, but the input fraction fell from 0.46 to 0.42, so the latch's sensitivity did not move.

In attempt 2 the first stage's offset is stored on the coupling capacitors and drops out (0.012 mV/mV). The second stage's pair reaches the ramp at 0.098 mV/mV, the latch input pair at 0.15 mV/mV (16/0.5 um) and the cross-coupled NMOS at 0.084 mV/mV. The offset at tt without mismatch is 0.454 mV and the latch resolves an input 0.1% of the ramp above its offset in 1.43 ns, against 18.5 ns of strobe. Attempt 3 bought nothing measurable and was not kept.

One term lies outside the comparator's gain: a mismatch between a ramp capacitor and its threshold capacitor scales the threshold directly. Making one ramp capacitor 0.1% larger moved the offset by 0.26 mV, so the kit's 1% over the square root of the area (0.038% for a 26 um square) gives about 0.2 mV of sigma on its own.

The auto-zero switches add a second term that the gain does not divide. The kit draws each device's length with an absolute sigma of 2 nm, which is 1.5% of a 0.13 um switch, and the switch's channel charge follows it onto the floating input when auto-zero ends. Lengthening one first-stage switch by 2 nm moved the offset at the ramp by 0.088 mV, so the pair gives about 0.12 mV. Both this term and the capacitor term fall as the sampling capacitors grow.

Attempt 4 therefore enlarges the sampling capacitors together with the two latch devices that were left at their attempt 2 sizes. A 37 um square (2.05 pF) was tried first and dropped. With the threshold on its 4.4 kohm source, the auto-zero at slow_cold then left a residue several times larger than with 1.02 pF when the inputs entered auto-zero away from their sampled level, as they do after a trial whose ramp missed the threshold. The 31 um square about halves that residue against 2.05 pF, though it is still several times the residue with 1.02 pF, so a larger capacitor needs the threshold's source resistance lowered first. Each side of the ramp now drives 1.44 pF while auto-zero holds the comparator's input and about 0.75 pF in series with the threshold capacitor during integration (1.02 pF and 0.54 pF before), so the replica's load grows by the same ratio. The comparator's bias currents are unchanged, and the larger latch adds only switching charge at the strobe.

## State

With attempt 4 the comparator testbench gives the following (`signoff sim signoff/illtrim.toml comparator --corner tt,slow_cold,fast_hot --samples 10`, schematic).

| corner | offset at the ramp | latch resolution |
|---|---|---|
| tt | 0.151 mV | 1.60 ns |
| slow_cold | 0.425 mV | 1.90 ns |
| fast_hot | 0.083 mV | 1.57 ns |
| tt, seeds 1 to 10 | -0.708 to 0.767 mV, sigma 0.476 mV | 1.58 to 1.60 ns |
| slow_cold, seeds 1 to 10 | -0.161 to 1.118 mV, sigma 0.404 mV | 1.89 to 1.92 ns |
| fast_hot, seeds 1 to 10 | -1.440 to 0.698 mV, sigma 0.670 mV | 1.56 to 1.58 ns |

The comparator_offset_mismatch row (0.54 mV, 0.1% of the ramp) is met at tt and slow_cold but missed at fast_hot by 24%. The mismatch samples of attempt 2 never finished at fast_hot, so it is not known whether that corner was worse before. The likely cause is lower gain in both stages there, because the loads are resistors with a fixed drop and gm over the current falls as the temperature rises. Ten samples estimate a sigma to within about a quarter, so the tt margin of 12% is thin as well. The next steps are more gain in the second stage, held over temperature, and a first-stage auto-zero switch with less channel charge.

## Runs

Attempts 0, 2 and 3 are `signoff sim` runs of the comparator testbench at tt with 10 mismatch samples (seeds 1 to 10), made with a development configuration that held the same testbench, cells, spice options and rows as signoff/illtrim.toml does now. Attempt 2 was repeated with signoff/illtrim.toml itself and gave the same offsets sample by sample. Attempt 4 is the run in the State section, made with signoff/illtrim.toml. The sensitivities and the preamplifier gain come from plain ngspice runs at tt of decks written by that testbench, with a 5 mV source in series with one gate, one capacitor made 0.1% larger or one switch made 2 nm longer. The auto-zero check of the 2.05 pF and 1.44 pF capacitors used the slow_cold deck of the same testbench with the previous bit's share and reset, and a ramp that had ended 35% above the threshold, placed ahead of the auto-zero. Those runs are not committed.
