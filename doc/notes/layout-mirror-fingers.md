# Finger widths of the drawn current mirrors

The first extracted integrator_iq settled with its outputs at 0.73 to 0.75 V where the schematic gives 0.649 V, and its operating point needed ngspice's transient fallback. The common-mode feedback was at the end of its range: the sense side took the whole CMFB tail and the controlled loads were fully on, yet the first stage sat 23 mV lower than on the schematic.

The cause was the mirrors' finger widths. The drawing had used fewer, wider fingers than the schematic to keep the extracted netlist small: the tail as 8 fingers of 10 um and the sinks as 16 of 10 um against the 4 um reference, the CMFB tail as 2 of 8 um, the fixed loads as 3 of 12 um and the controlled loads as 2 of 12 um against 6.5 um and 6 um diodes. In the extracted operating point each 10 um finger of the tail and sinks carried 27 to 31 % more current a micron than the 4 um reference (31.8 to 32.8 uA against 10 uA), so the extracted tail carried 262 uA instead of 194 uA, the sinks 509 uA instead of 400 uA and the CMFB tail 48 uA instead of 40 uA. The pair's larger current then outran the loads.

Every drawn finger count now equals the schematic's ng, so each mirror's fingers are as wide as its reference's. The two sinks take a row each and the second stage a row of its own, so that no row is wider than before, and the area went from 136,380 to 127,110 um². For the bank's switches and the reset switch, where no ratio depends on the finger width, the schematic now takes the drawn fingers (12 um for bits 2 to 5, one 8 um finger for the reset PMOS) instead.

With this change the extracted outputs sit at 0.6488 V against the schematic's 0.6488 V, and the operating point of the stability testbench converges without the transient fallback: the deck at tt now runs in about 3 minutes instead of 20.

## Runs

The operating points are from plain ngspice runs of the stability deck that `signoff sim signoff/integrator_iq.toml stability --corner tt --samples 0` wrote, cut to the lossy0 and hold0 cases, with `print all` after `op`, on the extracted netlist and on the schematic cells; the device currents are `@n.*.nsg13_lv_nmos[ids]` of the same runs.
