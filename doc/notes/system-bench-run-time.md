# System testbench run time

The first system testbench ran `tran 0.2n 6.5u`. At tt it had not finished after the 20 minutes allowed, so no figure was printed. The trim testbench's calibration transient, which holds only the bias, the replica, the comparator and the logic, took 9 minutes for 6 us with the same step and wrote 36,900 time points.

The 0.2 ns step was the maximum step, not a need of the circuit. The clock edges, the bridge events and the comparator's regeneration already force short steps where they are needed, and the ramp and the 10 MHz tone are smooth. With a 1 ns maximum step the calibration transient wrote 14,400 points in 3.7 minutes and found the same code (29 at tt). The system testbench then finished in 11.7 minutes at tt (6 us), and the calibration transient was cut to 5.3 us because done rises near 5.04 us.

The clock also had an edge exactly at the end of the supply ramp, where rst_n is released, so the cycle count depended on which of the two crossed half of vdd first. The clock now starts a quarter period late.

## Runs

The times and counts come from `signoff sim signoff/illtrim.toml system --corner tt` and `signoff sim signoff/illtrim.toml trim --corner tt`, and from a plain ngspice run of the calibration deck that the trim testbench wrote.

## On the extracted core

With the drawn core in place of every integrator pair, the system testbench ran past 25 minutes at tt both with Magic's netlist (560 MOS fingers and 1,805 wiring capacitors a core) and with one whose fingers were merged (191 instances), and both runs were stopped. Both had used the same CPU time by then, so the devices were not what cost the time. A 0.4 us cut of the same deck showed where it went: 664 time points in 118 s, of which 62 s were spent factoring the matrix, which the wiring capacitors fill in for ngspice's default sparse solver. With `.option klu` the same cut took 34 s (2.3 s factoring) on the merged netlist and 94 s on Magic's own.

The sign-off configuration now adds klu to its ngspice options and simulates the merged netlist (`make extracted`; the layout notes describe it). The whole system testbench then took 1,034 s at tt and 1,066 s at slow_cold, with up to five other simulations sharing the machine. Those runs had the drawing before the grid's inner columns were removed; the Miller capacitors and the finger counts were as now. ngspice runs its noise analysis only with the sparse solver, so the ota and trim testbenches switch to it just before their noise runs.

The cut's figures come from plain ngspice runs of the 6 us deck that `signoff sim signoff/illtrim.toml system --corner tt` wrote, with its transient cut to 0.4 us and `rusage all` added; the whole runs' times are the wall times of `signoff sim signoff/illtrim.toml system --corner tt` and `--corner slow_cold` with the merged netlist and klu.
