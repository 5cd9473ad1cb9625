# Stability testbench

## Design

The stability testbench opens each OTA between its drive pins and its output net, which integrator_iq brings out separately, and injects there (Middlebrook), on the p side alone. Each case is one integrator_iq. Four ac runs cover every case: the I half's voltage source alone, its current source alone, then the same for the Q half, with every other source off. The post step forms each half's loop gain from its two runs. The p and n sides are alike, so p minus n gives the differential loop gain and p plus n the common-mode one.

The first version drove the I half's voltage source and the Q half's current source in one ac run and took the halves as alike and apart. On the drawn core the halves are coupled, and that version printed margins near 20 degrees for a core whose real margin was above 60 (note on the phase margin of the extracted core).

The networks are the filter's own. filter_iq.sp holds the lossy network, the two Tow-Thomas networks and the crossed feedback as subcircuits, and filter_iq and the testbench both instantiate them. A position's load is the next network with its far end on vcm, which stands for the next virtual ground. Tow-Thomas B drives the adc_load of benches/loads.sp. The replica cases carry the steering switches' drains on the summing nodes and the comparator's 1.44 pF ramp capacitors on the outputs. vcm and the bias currents are ideal, so no case disturbs another.

The testbench names only its own nets, so it runs unchanged on the extracted integrator_iq.

## Convergence and run time

The first version set .nodeset values on about 40 inner nets of every case, fitted to the first OTA's operating points, and would not serve an extracted core. With the nodesets gone, Newton failed at slow_cold, gmin and source stepping failed for the ten cases together, and ngspice fell back to a transient operating point after about 7 minutes. Each case alone converged by gmin stepping. The testbench now sets rshunt = 10 Gohm and itl1 = 500, and Newton converges directly at all three corners with no stepping. The 10 Gohm shunts are 10^5 times smaller than the 100 kohm dc paths across the banks and move no margin. A run took 23 to 30 s a corner through `signoff sim` with one ac run; with four it takes about 34 s at tt on the schematic and 3 minutes on the extracted core.

The input pair's tail voltage (tail_vds_mv) is no longer printed, because it is an inner net that the extracted core does not name.

## Results

These figures are from the schematic with the OTA of that time, before the core was drawn; the extracted core's are in the note on its phase margin. `signoff sim signoff/illtrim.toml stability` on the schematic, least values over the cases, codes 0 and 63:

| corner | pm_diff_deg | worst case | pm_cm_deg | loop unity (diff) |
|---|---|---|---|---|
| tt | 79.8 | replica in reset, code 0 | 56.5 | 115 to 151 MHz |
| slow_cold | 77.7 | replica in reset, code 63 | 61.1 | 161 to 263 MHz |
| fast_hot | 68.2 | replica in reset, code 0 | 52.8 | 88 to 137 MHz |

The least common-mode margin is Tow-Thomas B's at code 0 at every corner, with the loop's unity gain near 22 MHz.

The margin to the 65 deg schematic budget is smallest in the replica's reset case at fast_hot. The comparator's ramp capacitors grew from 1.02 to 1.44 pF, which took that case from 65.9 to 61.9 deg with a 1.2 pF Miller capacitor, and a 1.4 pF capacitor was tried after that. The OTA now has 1.8 pF, sized on the extracted core. The nulling resistor sets the balance between slow_cold and fast_hot. With 1.1 kohm (l = 4.0 um) in place of 1 kohm and the 1.2 pF capacitor, fast_hot rose from 61.9 to 63.0 deg while slow_cold fell from 72.6 to 66.4 deg, each case run on its own.

A 1.4 pF Miller capacitor was tried after that on the schematic and was not kept. With 1.2 pF the differential margin is 61.9 deg at fast_hot (replica in reset) and the gain-bandwidth 157 to 160 MHz (`signoff run signoff/illtrim.toml`, schematic). Figures above that name 1.4 pF come from that trial.
