# OTA start-up in the replica's reset phase

## What was seen

The first start-up device was a weak NOR on the two OTA outputs that pulled the first-stage nodes down while both outputs sat below an NMOS threshold. A Tow-Thomas pair started cleanly from all nodes at 0 V, but the replica integrator in reset (banks shorted, so the OTA is a follower with 1.5 pF a side) settled with both outputs at 0.31 V (tt), 0.39 V (slow_cold) and 0.23 V (fast_hot), the NOR half on and the input pair off (tail at 25 to 44 mV).

## Cause

In a follower the input pair sees the outputs. The NOR releases near one NMOS threshold, where the pair still carries almost nothing, so the pull-down settles at its own trip point and holds the OTA there. A threshold derived from a gate voltage cannot sit both above the pair's turn-on and below the 0.65 V common mode at every corner.

## Fix

The start-up now reads the CMFB error amplifier. A PMOS copy of the vcm-side current is compared with four times an NMOS copy of the sense-side current, and the resulting node (kick) drives a pull-down on each first-stage node. With the outputs far below vcm the sense side carries nothing, so kick rises whatever the bias level. At balance the two sides carry the same current and kick sits at 11 to 26 mV. A first version compared the vcm side against a fixed fraction of the tail instead, and failed at slow_cold because the CMFB tail itself leaves saturation there.

## Result

Replica in reset, vdd ramped over 1 us, vcm ramped in from 2 to 3 us, all nodes from 0 V, 10 us run. Final outputs: 0.659 V (tt), 0.669 V (slow_cold), 0.657 V (fast_hot). A Tow-Thomas pair under the same conditions ends within 2 mV of the same levels at every corner, with the outputs crossing 0.5 V at 2.3 to 2.4 us.

## Runs

The start-up figures come from development transients of a Tow-Thomas pair and of the replica integrator in reset, run in plain ngspice at each corner and not committed. The committed recovery testbench covers the filter case in the whole sign-off run.

## Outputs stuck high

A common mode stuck near vdd is left to the CMFB, since kick can only pull the first stage down. With the outputs high the error amplifier's sense side takes its whole tail, and the controlled loads then give 1.4 times the pair's current and pull the first stage up. At ff, 1.08 V and 85 C the first CMFB could not do this (see the note on the CMFB's range). The ota testbench now releases one integrator pair from outputs at vdd (I half) and at 0 V (Q half) and prints stuck_cm_v 3 us later. It printed 0.649 V at tt, 0.657 V at slow_cold, 0.644 V at fast_hot, 0.668 V at ff, 1.08 V and 85 C and 0.632 V at ss, 1.32 V and -20 C (`signoff sim signoff/illtrim.toml ota` at each corner, with `--at vdd=1.08` or `--at vdd=1.32` for the last two, schematic).
