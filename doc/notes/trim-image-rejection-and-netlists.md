# Trim testbench: image rejection and netlists

## Image rejection from an in-phase drive

### What was seen

The trim testbench drove I and Q with one in-phase signal and took image rejection from the ratio of the two channels' responses. Any coupling between the channels adds the same term to both outputs and cancels in that ratio, so the coupling between interleaved I and Q bank units of the drawn core could never lower the figure.

### Fix

The AC analysis now runs twice, once with I driven alone and once with Q driven alone, which gives the whole 2 x 2 response at 1.75 MHz with the crosstalk terms. For a quadrature tone (Q = +sin or -sin) the wanted and image sidebands of the complex output are

|h_ii + h_qq + js(h_qi - h_iq)| and |h_ii - h_qq - js(h_iq + h_qi)|, s = +1 or -1,

where h_ab is output a for input b. The figure is the worse of the two sidebands, so it does not depend on which channel is called I. The measurement's tests check 1% of crosstalk each way (40.00 dB), a 1% gain error (46.06 dB), a 1 degree phase error (41.18 dB), the worse sideband with I and Q swapped, and a time-domain quadrature tone through four filters.

| run | samples | image rejection at 1.75 MHz |
|---|---|---|
| in-phase drive (whole sign-off run, tt) | seeds 1 to 10 | 48.73 to 67.55 dB |
| 2 x 2 response (`make mismatch MISMATCH_SAMPLES=3`, tt) | seeds 1 to 3 | 51.06 to 60.19 dB |

The two rows come from different circuits (the second has the new threshold divider and comparator), so they do not compare the methods. The schematic couples the channels only through the shared supply, bias and vcm, and the crosstalk terms are expected to matter only on the extracted core.

## Netlists written by the testbench

### What was seen

The testbench wrote cells/illtrim.sp with all its includes after $SIGNOFF_NETLIST. Once integrator_iq is drawn and listed with its layout, every deck would hold two integrator_iq subcircuits, so either the schematic would shadow the extracted core (the cutoff row met on the schematic while labelled extracted) or ngspice would refuse the deck. The testbench also fell back to a fixed kit path when PDK_ROOT was unset.

### Fix

The testbench takes its cell list as arguments, the same list as the `cell` key of its entry in signoff/illtrim.toml, and fails when $SIGNOFF_NETLIST does not define every one of them. When it writes the project's own netlists it leaves out every subcircuit that $SIGNOFF_NETLIST defines, so each listed cell, and a drawn core in particular, is simulated from signoff's netlist alone. It fails when PDK_ROOT is unset. With the change the trim testbench at tt found code 30 and 9.931 MHz in both channels (`signoff sim signoff/illtrim.toml trim --corner tt --samples 0`).
