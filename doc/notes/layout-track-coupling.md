# Coupling between the array's tracks

The first complete drawing of integrator_iq passed DRC and LVS, but its extracted netlist put 354 fF between outn_i and outp_i and 281 fF between sump_i and sumn_i, with the Q half alike. Against a 3.18 pF bank, a capacitor between the two inputs lowers the differential feedback factor by several percent, and one between the two outputs adds to the OTA's differential load.

The cause was the order of the Metal3 tracks under each array row and of the spine trunks. outn and outp took the first two tracks of every row, and the remaining nets followed in alphabetical order, which put sumn next to sump. The spine had the same neighbours at a 0.6 um pitch over its 370 um length.

The tracks and trunks then followed one order: sump, bank p's plates, outn, a grounded track, outp, bank n's plates, sumn. The grounded track in each row is tied to the Metal5 grid over the dummy column, and the spine pitch went from 0.6 to 1.0 um. The same extraction then gave 16 fF between outn_i and outp_i and 13 fF between sump_i and sumn_i. The couplings that remain large are those of each bank's own nets (outn_i to sump_i 73 fF, outp_i to sumn_i 101 fF), which sit in parallel with the bank and move only the calibrated code.

Each output still carries about 0.96 pF to vss, mostly between the bottom plates and the grounded grid. This load is not in the schematic, and the core_stability row judges its effect.

The array has since been redrawn with one bank a row and a grounded track or trunk between every two array nets, except each output beside its own summing node (note on a bank whose bits add).

## Runs

All figures are sums of the coupling capacitors between each pair of nets in the netlist written by `signoff run signoff/integrator_iq.toml --only drc,lvs,pex` (configuration integrator_iq, kind analog, parasitics "c"), before and after the change.
