# Kit device cells in the drawn core

Two defects of the kit's Magic generators showed up in the first DRC and LVS runs of integrator_iq.

With its gate via on (viagate 100), the MOS generator puts a Metal2 pad over the whole gate contact. On devices with a long gate (L = 1 um, one finger) that pad reaches over the source and drain stripes and stands 0.15 um from them, against 0.21 um (M2.b). The script now asks for no gate via, extends the generator's Metal1 gate bar beside the device and stacks Via1 to Via3 there.

Magic writes rppd with its pSD but without EXTBlock (111/0), and LVS then found no rppd in the layout (0 against 8 in the schematic). The build script ends with `layout/extblock.py`, which adds EXTBlock over each rppd cell's pSD, the area that the kit's own rppd PCell covers. LVS then matched every resistor.

## Runs

`signoff run signoff/integrator_iq.toml --only drc,lvs` (configuration integrator_iq, kind analog) before and after each change.
