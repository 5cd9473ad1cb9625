# Calibration threshold

## What was seen

The replica's threshold divider was 1 + 7 + 1 units of the filter's resistor, so k = 7/9 and the comparator decided at a ramp that corresponds to 10.027 MHz. The search keeps the largest code whose ramp still exceeds the threshold, so the cutoff always lands between the decision point and one code step above it. Every part therefore came out high, by 0.27% to 1.66% (1.66% at slow_cold, code 14, where a step is widest), and the step line of the cutoff budget was one-sided.

## Cause

The decision point sat above 10 MHz instead of half a code step below it.

## Fix

The divider is now 4 + 27 + 4 units of a quarter of the filter's resistor (2/9.6 um rppd), so k = 27/35 and the decision sits at 9.945 MHz. The step line becomes -0.55% to +0.83%. The source resistance at thp and thn stays at 4.4 kohm (5 kohm in parallel with 38.75 kohm, against 5 kohm with 40 kohm before), so the comparator's auto-zero settles as before.

| run | code | cutoff (MHz) |
|---|---|---|
| before, k = 7/9 (whole sign-off run, tt) | 29 | 10.05 |
| after, k = 27/35 (trim testbench, tt) | 30 | 9.931 |

## Runs

The figure before the change is the trim row of the whole sign-off run of signoff/illtrim.toml at tt on the schematic. The figure after it comes from `signoff sim signoff/illtrim.toml trim --corner tt --samples 0`, with the comparator as it was before the latch change (see the note on the comparator's latch offset). Both channels printed the same cutoff.
