# Illtrim

Illtrim is the I/Q anti-aliasing low-pass filter for the baseband of a low-IF TV tuner on
IHP SG13G2. Each channel is a fully differential third-order Butterworth active-RC filter
with a 10 MHz cutoff and 8 dB of passband gain: a lossy integrator followed by a Tow-Thomas
biquad. Every integrating capacitor is a 6-bit binary bank spanning ±35% around nominal.
At power-up a replica integrator, a comparator and a successive-approximation search in
SystemVerilog find the bank code that sets RC against one period of the 27 MHz clock, and
that code is then held in every bank of both channels. All devices are sg13_lv, resistors
are rppd and capacitors cap_cmim.

```
 inp_i/inn_i ──► [lossy int] ──► [TT int A] ──► [TT int B] ──► outp_i/outn_i
 inp_q/inn_q ──► [lossy int] ──► [TT int A] ──► [TT int B] ──► outp_q/outn_q
                 integrator_iq    integrator_iq   integrator_iq
                      ▲ code[5:0] through sg13g2_buf_4 ────────┘
 refp/refn ──► [replica: integrator_iq, 3R, steering] ──► ramp ─┐
 refp/refn ──► [rppd divider, k = 27/35] ────────────► thresh ─►[comparator]──► cmp
 clk, rst_n ──► [illtrim_cal (SystemVerilog)] ◄── cmp ; ──► phases, code_rep, code, done
 [bias: constant-gm + start-up] ──► 10 uA to every integrator half and the comparator
```

## Results

Every figure below comes from one whole sign-off run, `signoff run signoff/illtrim.toml`
(configuration of kind models), with every block simulated from its schematic with estimated
wire loads. The bench column names the testbench that printed the figure. The corners are tt
(1.2 V, 27 C), slow_cold (ss, 1.08 V, -20 C, resistors and capacitors wcs) and fast_hot (ff,
1.32 V, 85 C, bcs). The mismatch samples run at tt with fixed seeds 1 to 10. Ranges give the
least and greatest of the values that a bench printed (both channels, every case).

| row | limit | tt | slow_cold | fast_hot | tt, 10 mismatch samples | bench | state |
|---|---|---|---|---|---|---|---|
| function_tt | ≥ 4 and ≤ 6 dB | 5.003 |  |  |  | system | met (schematic) |
| function | ≥ 4 and ≤ 6 dB | 5.003 | 5.018 | 4.854 |  | system | met (schematic) |
| cutoff | ≥ 9.6 and ≤ 10.4 MHz | 10.05 | 10.06 | 9.978 |  | trim | met (schematic) |
| cutoff_mismatch | ≥ 9.6 and ≤ 10.4 MHz |  |  |  | 9.819 to 10.16 | trim | met (schematic) |
| cal_cycles | ≥ 6 and ≤ 160 cycles | 109 | 109 | 109 |  | system | met (schematic) |
| gain | ≥ 7.5 and ≤ 8.5 dB | 7.969 | 7.979 | 7.925 |  | trim | met (schematic) |
| noise | ≤ 90 uVrms | 61.89 |  | 65.93 |  | trim | met (schematic) |
| hd3 | ≤ -60 dBc | -67.35 | -61.13 | -69.08 |  | hd3 | met (schematic) |
| image_rejection | ≥ 40 dB |  |  |  | 48.73 to 67.55 | trim | met (schematic) |
| image_rejection_stretch | ≥ 50 dB |  |  |  | 48.73 to 67.55 | trim | stretch, missed |
| power | ≤ 15 mW | 10.23 |  |  |  | system | met (schematic) |
| stability_differential | ≥ 60 deg | 69.58 to 98.73 | 70.83 to 82.33 | 62.39 to 108.6 |  | stability | met (schematic) |
| stability_common_mode | ≥ 45 deg | 67.4 to 73.2 | 69.93 to 73.68 | 62.85 to 70.39 |  | stability | met (schematic) |
| startup | ≥ 0.9 and ≤ 1.1 ratio | 1 | 1 | 1 |  | startup | met (schematic) |
| model_agreement | ≤ 2 % |  |  |  |  | model | pending |
| logic_bench | ≤ 0 count |  |  |  |  | logic | pending |
| logic_reset | ≤ 0 count |  |  |  |  | logic | pending |
| logic_slack | ≥ 0 ns |  |  |  |  | flow | pending |
| logic_routed | ≤ 0 count |  |  |  |  | flow | pending |
| recovery | ≥ 0.6 and ≤ 0.7 V | 0.6586 to 0.6597 | 0.6591 to 0.6604 | 0.6652 to 0.6675 |  | recovery | met (schematic) |

The same run printed, outside any row: the calibrated code (29 at tt, 14 at slow_cold, 49 at
fast_hot, 28 to 31 over the mismatch samples), the power at the other corners (6.20 mW at
slow_cold, 16.8 mW at fast_hot; the limit applies at tt), the hd3 bench's output swing
(0.793 to 0.797 Vpp) and the input pair's tail Vds (219 mV at slow_cold, 286 mV at tt, 362 mV
at fast_hot). The recovery row is the project's own: a filter powered up with every node at
0 V and vcm arriving 1 us after the supply. The image-rejection stretch row (50 dB) is missed by two samples, worst 48.7 dB.
The rows marked pending are listed in `signoff/pending` with the parts not built yet: the
drawn core, the Python model, the logic's bench and flow, three planted faults and the
crossed-corner runs.

Two block figures fall short of their budgets in the plan, though every row is met. The OTA's
open-loop gain is 46 to 47 dB against 60 dB, and its input noise at 100 kHz is 22 nV/√Hz
against 12 nV/√Hz. Both come from development testbenches of one integrator that are not
committed, and no row judges them yet. The passband gain is held at 8 dB by the lossy stage's input resistor,
which is sized for the gain that the OTAs take.

## Use

The project needs the `signoff` command, which is installed on the design machines and in
CI, together with ngspice 45, Icarus Verilog and the IHP SG13G2 PDK under `$PDK_ROOT`. Its
last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is listed in `signoff/pending`.

| command | what it does |
|---|---|
| `make system` | the whole circuit at the typical corner: power-up, calibration, a 10 MHz tone in both channels; prints the code, the calibration cycles, the gain at 10 MHz (`tone_db`) and the power |
| `make check` | the pytest tests of the measurement code, then `signoff run` on every configuration in `signoff/` |
| `make layout` | builds the drawn core, build/layout/integrator_iq.gds, from its Magic script (`make layout-plot` redraws doc/integrator_iq_layout.png) |
| `make crossed` | the crossed corners outside CI: startup, stability, comparator, recovery and trim at six crossings of supply, temperature and passives, summed up in build/crossed/summary.md |
| `make mismatch` | the trim testbench at tt over seeds 1 to 40 (30 beyond sign-off's ten), summed up in build/mismatch/summary.md |

Every command first installs the Python packages that it needs (numpy, scipy, pytest,
matplotlib) and compiles the calibration logic for co-simulation (`make rtl`). `.ci/run` runs
`make check`. Magic, Netgen and KLayout are needed for the drawn core.

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| inp_i, inn_i, inp_q, inn_q | in | differential inputs, common mode at vcm, 50 ohm source a side |
| outp_i, outn_i, outp_q, outn_q | out | differential outputs, 0.8 Vpp full scale, for 1 pF a side and 20 kohm differential |
| vcm | in | 0.65 V common-mode reference |
| refp, refn | in | vcm ± 0.35 V calibration reference |
| clk | in | 27 MHz |
| rst_n | in | asynchronous reset, active low; calibration starts at its release |
| done | out | high once the code is loaded into the filter banks |
| code[5:0] | out | the calibrated code (0 until done) |

## Calibration

The replica's 3R input resistors stay on refp and refn at all times. PMOS switches at the
virtual-ground side steer their current forward, crossed or into vcm, so the reference
load never changes. Each bit takes seven cycles:

| phase | action |
|---|---|
| reset | replica banks shorted, trial code applied to the replica |
| pre-ramp | current crossed for the clock's low half, which centres the ramp on vcm |
| auto-zero | the comparator's preamplifier samples the replica's start level |
| integrate | current forward for exactly one clock period |
| share | threshold capacitors move from thp/thn to vcm |
| strobe | StrongARM latch fires during the clock's high half |
| decide | a 1 (ramp above threshold, RC short) keeps the bit |

The search starts after a 64-cycle wait that covers the bias's start-up, and done rises on
the 109th rising clock edge after reset release. Only a clean 1 on cmp keeps a bit, so an
unknown or stuck comparator still ends in done with a defined code. The filter banks hold
code 0 until done.

## Blocks

| cell | design |
|---|---|
| ota | two-stage Miller, NMOS input pair (64/1.5 um) on a 200 uA tail, PMOS first-stage loads of which 40% are driven by the CMFB (fixed loads 36/3 um), PMOS common-source second stage on cascoded 400 uA NMOS sinks, 1.2 pF Miller capacitors with 1 kohm rppd nulling resistors |
| cmfb | 45 kohm rppd sense pair with bypass capacitors, NMOS differential-pair error amplifier against vcm, 12/1 um diode loads that mirror into the OTA's controlled loads (up to 1.4 times the pair's current with the fixed loads); it also raises kick, which pulls the OTA's first stage down while the output common mode is far below vcm |
| bank | 58 fixed cap_cmim units of 35.4 fF and 2^k units for bit k, PMOS switch at the virtual-ground side scaled with the bit, off bits' free plates tied to the OTA output by a transmission gate |
| integrator_iq | the drawn core: two integrator halves (I and Q), each an ota, a cmfb, two banks and a transmission-gate reset switch across each bank, with the OTA's outputs on drivep/driven beside outp/outn |
| filter_iq | three integrator_iq and the rppd networks of both channels, written once as subcircuits that the stability testbench uses too |
| replica | one integrator_iq (the Q half idles as a dummy), 3 x 5 kohm from each reference, PMOS steering switches with their n-wells on vcm, a 4 + 27 + 4 quarter-unit rppd threshold divider (k = 27/35) |
| comparator | resistor-loaded NMOS preamplifier auto-zeroed through its own drains, an ac-coupled second stage auto-zeroed the same way, 1.44 pF ramp and threshold capacitors, StrongARM latch, SR latch behind equal inverters |
| bias | beta multiplier with a 38/1 um rppd resistor and a start-up device, ten separate 10 uA PMOS outputs |
| illtrim | filter_iq, the tuning section (bias, replica, comparator, buffers and the place of the logic, illtrim_cal) and the kit's code buffers |

The drawn core's floorplan and matching are described in doc/layout.rst.

## Files

| folder | contents |
|---|---|
| cells | one block a file: ota, cmfb, bank, integrator_iq, filter_iq, replica, comparator, bias, illtrim |
| layout | the drawn core's Magic script and its GDS helpers |
| rtl | illtrim_cal.sv, the calibration logic |
| benches | ngspice decks and the Python measurement code; cosim holds the logic's co-simulation wrapper, crossed the crossed corners |
| signoff | the two sign-off configurations (illtrim, kind models; integrator_iq, kind analog), their locked limits and the pending list |
| tests | pytest tests, their inputs (cases) and planted faults (faults) |
| doc | the design review, the layout description and the design notes |
