# Operating point of the extracted core

The operating points of the ota testbench, of the trim testbench's AC and noise decks and of the model bench's filter decks began with gmin stepping on the extracted core, and several logged singular-matrix warnings on nets of the core. The nets named were the joints between the 11 um segments of the CMFB sense resistors (net_n92_775_171_86, net_n84_275_160_43), the nulling resistor's node (xi_xota_zn) and the contact node inside a resistor model (x881.nr1#i1). Two causes were found, and only the first was a fault of the netlist.

## Resistor bodies

Magic writes the body of each rppd segment, the region between its two contacts, as a net of its own. That net carries wiring capacitance (1.18 to 1.32 fF to vss for a sense segment, 0.71 fF for a nulling resistor, 33 aF to each of the segment's ends) and no device terminal, so the extraction ties it to ground through 1e15 ohm. The drawn core had 36 such nets, one for each of the 32 sense segments and the 4 nulling resistors.

layout/extracted_netlist.py (`make extracted`) now folds every body's capacitance onto its segment's two ends, half on each, and leaves out the 1e15 ohm ties. A body is found as the net that couples to both ends of one segment. In a chain of segments a body can also couple to both ends of its neighbour, so a body with a single candidate claims it first and is taken out of the others' lists. The step stops on a floating net that fits no segment or fits two alike. The simulated netlist now holds no floating net.

The rppd model carries its own capacitance to its body terminal (1.15 fF for an 11 by 0.5 um segment and 0.76 fF for the 4.2 by 1 um nulling resistor, from an AC run of a lone device at tt), so the folded capacitance to vss counts the segment's substrate capacitance about twice. Before the fold that capacitance hung on a floating net and loaded nothing. The trim testbench's cutoff, gain and noise at tt, slow_cold and fast_hot agree to four digits with the whole sign-off run quoted in README.

## Newton's starting point

The fold did not remove the gmin stepping. The trim testbench's response deck at tt needed it on the extracted core with and without the fold, and on the schematic core, which has no floating net. Newton started from every node at 0 V and did not converge within its 100 iterations. The rppd model keeps a segment's conductance up to hundreds of volts and loses it to velocity saturation only in the kilovolts (DC sweep of a lone 11 by 0.5 um segment at tt). A joint between two segments, or the contact node inside one, is therefore singular only on an iterate far from any operating point, and that is the node that the warning names. The operating point that gmin stepping found equals the one that converges directly to within 6 nV at every node (response deck at tt, plain ngspice run of the deck that the trim testbench wrote).

Each deck now gives Newton a starting point:

- The trim testbench's filter deck sets the twelve integrator outputs to vcm (0.65 V) as nodesets.
- The start-up copy of the ota fixture, which carries only .ic values, gets the same nodesets on its outputs as the other copies. The transient still starts from the .ic values. Its initial transient solution at tt is the same as without the nodesets to every printed digit.
- The ota testbench switches back from the sparse solver to klu for its transient and allows 200 Newton iterations, since with the outputs held at the rails the transient's operating point takes more than 100 at fast_hot.

| deck | tt | slow_cold | fast_hot |
|---|---|---|---|
| ota testbench, before | 3 gmin steppings, 1 singular | 4, 2 | 3, 5 |
| ota testbench, now | none | none | none |
| trim response and noise decks, bodies folded, no nodesets | 1 gmin stepping each | not run | not run |
| trim response and noise decks, now | none | none | none |

## Mismatch samples and the power-up

In the trim testbench's mismatch samples at tt, 7 of the 10 seeds still started the response or noise deck with gmin stepping, with singular-matrix warnings on the same joints. The nodesets hold the outputs at vcm while Newton settles the rest, and an OTA with an offset then drives its first stage to a rail, from which the released iteration diverges. A mismatch sample now first runs the filter deck's operating point with the same corner's libraries less their mismatch sections, and its response and noise decks start from every node of that operating point as nodesets. Seed 9, the hardest, then converged directly in every deck, with the same cutoff, gain and image rejection as the whole sign-off run and in 19 s instead of 43 s (trim.py with the code forced at 30, run by hand on the netlist and header of that run's sample 9).

The calibration deck at slow_cold also started with gmin stepping. Its supply ramp began at 0 V while the references were already up, which left the unpowered replica's nodes (the reset inverter's output xi_rstn among them) to leakage. The references now rise with the supply (benches/power_up.sp, which the system testbench shares), so the first operating point is the all-zero one. The trim testbench at slow_cold then found the same code, 16, and the same cutoff to four digits, with no gmin stepping in any of its decks (`signoff sim signoff/illtrim.toml trim --corner slow_cold --samples 0`).

The comparator testbench, and its copy in the model bench, still start each of their 14 transients with gmin stepping. The comparator is simulated from its schematic, and no singular node is named, so this is not a fault of the extracted core. More Newton iterations did not remove it.

## Runs

The figures before the change come from `signoff sim signoff/illtrim.toml ota --corner tt`, `--corner slow_cold` and `--corner fast_hot` at commit e8b1c0f. The figures after it come from the same commands and from `signoff sim signoff/illtrim.toml trim --corner tt`, and `--corner slow_cold --samples 0` and `--corner fast_hot --samples 0`, on the extracted core with its bodies folded. The trials with other nodesets were plain ngspice runs of the decks that those runs wrote, with the control section cut to `op`.
