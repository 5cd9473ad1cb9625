# CMFB out of range at 1.08 V

## What was seen

With ff devices at 1.08 V and 85 C the filter of the first landing did not work. Every integrator's output common mode sat near 1.0 V, the input pair's drains at 0.45 V with the pair in triode, and the open-loop gain read by the ota testbench fell to 27 dB at mid-swing (`signoff sim signoff/illtrim.toml ota --corner fast_hot --at vdd=1.08`, schematic). The recovery testbench printed out_cm_v of 0.995 to 1.006 V there, and 0.692 to 0.740 V with tt devices at 1.08 V and 27 C (`signoff sim signoff/illtrim.toml recovery --corner fast_hot --at vdd=1.08` and `--corner tt --at vdd=1.08`, schematic).

## Cause

The CMFB's diode on cmc was 1.6/0.5 um, so it needed 0.73 V of source-gate voltage for the error amplifier's 40 uA at ff and 85 C. That put cmc at 0.35 V, below the error amplifier's tail, so the sense-side device went into triode and the vcm side took 17 of the 40 uA. The controlled loads then gave 56 uA, and fixed and controlled loads together no longer exceeded the pair's current. The outputs stayed high, and the high outputs raised the summing nodes and the tail until the pair itself left saturation.

A second, smaller effect set the common mode's spread over the supply. The fixed loads' reference current comes from xm1, whose drain sits at vdd less a PMOS gate voltage, so it carries 5 to 8 % more than the reference diode. The CMFB must take that surplus from the controlled loads, and the error amplifier's 20 uA a side is in weak inversion, where a wider pair adds no gain.

## Fix

The diodes on cmc and dump are 12/1 um in two fingers, and each controlled load is two of them (24/1 um in four fingers), so cmc stays 0.2 V or more above the error amplifier's tail with the outputs at 1.0 V. Fixed loads give 60 uA and controlled loads 40 uA at balance and 80 uA at most, so the loads reach 1.4 times the pair's current. The fixed loads are 36/3 um, wide enough to stay saturated with the 0.42 V that they get at ff, 1.08 V and 85 C. Mirror fingers are as wide as their references, and the fixed-load reference diode is 6.5 um rather than 6 um to take out xm1's surplus.

With the outputs stuck at vdd the sense side carries the whole tail, the controlled loads give their 80 uA and the first stage is pulled up, so the CMFB itself recovers a common mode stuck high. The kick path still covers a common mode stuck low.

## Results

Output common mode on the schematic (`signoff sim signoff/illtrim.toml recovery` and `ota`, each at the corner named):

| corner | recovery out_cm_v (V) | ota stuck_cm_v (V) |
|---|---|---|
| tt | 0.649 | 0.649 |
| slow_cold | 0.651 | 0.657 |
| fast_hot | 0.653 to 0.654 | 0.644 |
| tt, 1.08 V (tt --at vdd=1.08) | 0.660 to 0.661 | 0.662 |
| ff, 1.08 V, 85 C (fast_hot --at vdd=1.08) | 0.674 to 0.677 | 0.668 |
| ss, 1.32 V, -20 C (slow_cold --at vdd=1.32) | 0.628 to 0.631 | 0.632 |
| ss, 1.08 V, 85 C (slow_cold --at temp=85) | 0.667 to 0.670 | 0.669 |

stuck_cm_v is the common mode of an integrator pair 3 us after its outputs were released from vdd (I half) and from 0 V (Q half). The crossings with passives opposite to the devices (ss with bcs, ff with wcs) cannot be reached with `--at`, which moves only the supply and the temperature, and were not run.
