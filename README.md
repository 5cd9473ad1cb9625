# Illtrim

Illtrim is the I/Q anti-aliasing low-pass filter for the baseband of a low-IF TV tuner on
IHP SG13G2. Each channel is a fully differential third-order Butterworth active-RC filter
with a 10 MHz cutoff and 8 dB of passband gain: a lossy integrator followed by a Tow-Thomas
biquad. Every integrating capacitor is a 6-bit binary bank of 33 to 96 units, with an rppd
phase-lead resistor in series that cancels the OTAs' excess phase.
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
 refp/refn ──► [rppd divider, k = 40/42] ────────────► thresh ─►[comparator]──► cmp
 clk, rst_n ──► [illtrim_cal (SystemVerilog)] ◄── cmp ; ──► phases, code_rep, code, done
 [bias: constant-gm + start-up] ──► 10 uA to every integrator half and the comparator
```

## Results

The figures below come from a whole sign-off run of `signoff run signoff/illtrim.toml`
(configuration of kind models), the run from which `make datasheet` made the datasheet,
doc/datasheet.rst, which gives every row with its corner and netlist. Every integrator pair is
the drawn core, integrator_iq, as Magic extracts it with its wiring capacitance (`make
extracted`), so every figure of a testbench that holds an integrator pair is an extracted
figure. The bias, the comparator and the kit's logic cells are simulated from their
schematics, so signoff calls a row "met on the schematic" wherever a testbench holds one of
them. The logic and flow rows involve no analog netlist. The corners are tt (1.2 V, 27 C),
slow_cold (ss, 1.08 V, -20 C, resistors and capacitors wcs) and fast_hot (ff, 1.32 V, 85 C,
bcs). Mismatch samples run at tt with seeds 1 to 10. Ranges give the least and greatest values
that a bench printed (both channels, every case). The run ended SIGNOFF OPEN with every failed
item in `signoff/pending`, and its three planted faults were caught.

| row | limit | tt | slow_cold | fast_hot | tt, 10 samples | bench | state |
|---|---|---|---|---|---|---|---|
| function | ≥ 4 and ≤ 6 dB | 4.936 to 4.953 | 4.98 to 4.997 | 4.891 to 4.906 |  | system | met |
| cutoff | ≥ 9.6 and ≤ 10.4 MHz | 9.944 to 9.957 | 9.986 to 9.997 | 9.946 to 9.96 |  | trim | met |
| cutoff_mismatch | ≥ 9.6 and ≤ 10.4 MHz |  |  |  | 9.868 to 10.12 | trim | met |
| cal_cycles | ≥ 6 and ≤ 160 cycles | 109 | 109 | 109 |  | system | met |
| gain | ≥ 7.5 and ≤ 8.5 dB | 8.053 | 8.046 | 8.021 |  | trim | met |
| noise | ≤ 90 uVrms | 65.54 to 65.55 |  | 67.61 to 67.63 |  | trim | met |
| hd3 (codes 0 and 63) | ≤ -60 dBc | -78.69 to -77.75 | -71.54 to -71.04 | -69.02 to -68.86 |  | hd3 | met |
| image_rejection | ≥ 40 dB |  |  |  | 51.02 to 69.76 | trim | met |
| image_rejection_stretch | ≥ 50 dB |  |  |  | 51.02 to 69.76 | trim | stretch, met |
| power | ≤ 15 mW | 11.32 |  |  |  | system | met |
| stability_differential | ≥ 60 deg | 67.61 to 109.3 | 67.82 to 112.8 | 64.75 to 109.0 |  | stability | met |
| stability_common_mode | ≥ 45 deg | 59.13 to 63.73 | 64.4 to 68.53 | 54.11 to 59.87 |  | stability | met |
| startup | ≥ 0.9 and ≤ 1.1 ratio | 1 | 1 | 1 |  | startup | met |
| model_agreement | ≤ 2 % | 0.591 to 0.721 | 0.612 to 0.716 | 0.0183 to 0.159 |  | model | met |
| logic_bench | 0 failures | 0 |  |  |  | logic | met |
| logic_reset | 0 unknown outputs | 0 |  |  |  | logic | met |
| logic_slack | ≥ 0 ns | 0.121 to 4.854 |  |  |  | flow | met |
| logic_routed | 0 violations | 0 |  |  |  | flow | met |
| recovery (own) | ≥ 0.6 and ≤ 0.7 V | 0.649 | 0.651 | 0.653 to 0.654 |  | recovery | met |
| ota_gain (own) | ≥ 60 dB | 58.85 to 60.16 | 57.12 to 58.88 | 55.51 to 58.95 |  | ota | missed, pending |
| ota_noise (own) | ≤ 12 nV/√Hz | 10.39 to 11.78 | 9.957 to 10.91 | 11.39 to 13.56 |  | ota | missed, pending |
| ota_start (own) | ≥ 0.6 and ≤ 0.7 V | 0.649 | 0.651 | 0.654 |  | ota | met |
| code (own) | ≥ 4 and ≤ 59 | 29 | 17 | 44 |  | trim | met |
| code_tt (own) | ≥ 26 and ≤ 38 | 29 |  |  |  | trim | met |
| spur (own) | ≤ -60 dBc | -78.69 to -77.75 | -71.04 to -69.91 | -69.02 to -68.86 |  | hd3 | met |
| bank_dnl (own) | ≤ 0.5 LSB | 0.281 to 0.318 | 0.255 to 0.279 | 0.312 to 0.356 |  | bank | met |
| bank_inl (own) | ≤ 1 LSB | 0.419 to 0.437 | 0.382 to 0.401 | 0.461 to 0.48 |  | bank | met |
| bank_falls (own) | 0 | 0 | 0 | 0 |  | bank | met |
| shape (own) | ≤ 0.3 dB | 0.104 | 0.241 to 0.242 | 0.225 |  | trim | met |
| cutoff_calibrated (own) | ≥ 9.75 and ≤ 10.25 MHz | 9.944 to 9.957 | 9.986 to 9.997 | 9.946 to 9.96 |  | trim | met |
| cutoff_calibrated_mismatch (own) | ≥ 9.75 and ≤ 10.25 MHz |  |  |  | 9.868 to 10.12 | trim | met |
| comparator_offset (own) | ≥ -3 and ≤ 3 mV | 0.21 | 0.522 | 0.151 |  | comparator | met |
| comparator_offset_mismatch (own) | sigma ≤ 0.54 mV |  |  |  | 0.467 | comparator | met |
| comparator_speed (own) | ≤ 18.5 ns | 1.595 | 1.899 | 1.567 |  | comparator | met |

The logic rows run once, with no analog corner: the logic bench in Icarus (376 cases around
the calibration model, and the reset test), and the flow bench through OpenROAD at the kit's
slow and fast Liberty corners with a 5 % derate. The same run printed the power at the other
corners (6.35 mW at slow_cold, 19.8 mW at fast_hot, where the limit does not apply). The model
bench's own figures (its predicted code, noise and image-rejection yield, and its cutoff
budget) are in the command log of each of its runs. Every OTA fixture, the ota testbench's and
the model bench's, takes its current from the bias cell as the filter does (6.84, 10.26 and
15.6 uA at slow_cold, tt and fast_hot). The drawn core measures 131,745 um² and carries
12.7 pF of wiring capacitance, with 65.0 degrees of core_stability at fast_hot (the run of
signoff/integrator_iq.toml beside the run above, which ended SIGNOFF PASS).

Outside CI, the crossed corners, 40 mismatch samples and the drift over temperature ran on
the same design (Records outside sign-off). Every crossing calibrates to 9.901 to 10.06 MHz at
codes 16 to 45, with the response within 0.274 dB of the ideal. The 40 samples calibrate to
codes 28 and 29, with the cutoff at 9.868 to 10.17 MHz and image rejection at 51.0 to
71.0 dB. A code found at one end of the temperature range and held at the other moves the
cutoff 1.94 to 1.99 %, 0.15 to 0.21 % beyond rppd's own drift. Every missed row is listed in
`signoff/pending`.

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
| `make extracted` | extracts the drawn core with `signoff extract`, merges its parallel fingers and folds each poly resistor's body onto the resistor's ends (layout/extracted_netlist.py), writing build/extracted/integrator_iq.merged.spice, the netlist that the models configuration simulates in place of every integrator pair |
| `make crossed` | the crossed corners outside CI: startup, ota, stability, comparator, recovery and trim at six crossings of supply, temperature and passives, summed up in build/crossed/summary.md and recorded in doc/records.rst |
| `make mismatch` | the trim testbench at tt over seeds 1 to 40 (30 beyond sign-off's ten), summed up in build/mismatch/summary.md and recorded in doc/records.rst |
| `make drift` | the trim testbench at tt and 1.2 V with typical passives at -20 C and at 85 C, then again with the code found at each end forced at the other (`--code N`), summed up in build/drift/summary.md against rppd's 170 ppm/K and recorded in doc/records.rst |
| `make flow` | the calibration logic through the stock OpenROAD flow on ihp-sg13g2 (flow/run.py), with its work in build/flow; the flow bench of the sign-off run does the same |
| `make datasheet` | the datasheet's plots and tables (doc/datasheet/) from the folder of a whole sign-off run, build/signoff/illtrim by default |

Every command first installs the Python packages that it needs (numpy, scipy, pytest,
matplotlib) and compiles the calibration logic for co-simulation (`make rtl`). `.ci/run` runs
`make check`. Magic, Netgen and KLayout are needed for the drawn core, Yosys, OpenROAD and
OpenROAD-flow-scripts (`$FLOW_HOME`) for the logic's flow.

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| inp_i, inn_i, inp_q, inn_q | in | differential inputs, common mode at vcm, 50 ohm source a side |
| outp_i, outn_i, outp_q, outn_q | out | differential outputs, 0.8 Vpp full scale, for 1 pF a side and 20 kohm differential |
| vcm | in | 0.65 V common-mode reference |
| refp, refn | in | vcm ± 0.35 V calibration reference, 50 ohm source a side |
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
| ota | two-stage Miller, NMOS input pair (64/1.5 um) on a 200 uA tail, PMOS first-stage loads of which 40% are driven by the CMFB (fixed loads 36/3 um), PMOS common-source second stage on cascoded 400 uA NMOS sinks, 1.8 pF Miller capacitors with 1.2 kohm rppd nulling resistors, sized for the drawn core's wiring |
| cmfb | 45 kohm rppd sense pair with 100 fF bypass capacitors, NMOS differential-pair error amplifier against vcm, 12/1 um diode loads that mirror into the OTA's controlled loads (up to 1.4 times the pair's current with the fixed loads); it also raises kick, which pulls the OTA's first stage down while the output common mode is far below vcm |
| bank | 33 fixed cap_cmim units of 35.4 fF and 2^k units for bit k, PMOS switch at the virtual-ground side scaled with the bit (12 um fingers from bit 2, as drawn), off bits' free plates tied to the OTA output by a transmission gate |
| integrator_iq | the drawn core: two integrator halves (I and Q), each an ota, a cmfb, two banks, a 13.5/38.4 um rppd lead resistor (R/6.75) between each OTA input and its bank, and a transmission-gate reset switch from each OTA input to its output, with the OTA's outputs on drivep/driven beside outp/outn |
| filter_iq | three integrator_iq and the rppd networks of both channels, written once as subcircuits that the stability testbench uses too; the lossy stage's Rin and Rf have four times the unit's area for image rejection, and a 4R pad across Tow-Thomas B's summing nodes brings its ΣG/ωu load toward A's |
| replica | one integrator_iq (the Q half idles as a dummy), 3 x 5 kohm from each reference, PMOS steering switches with their n-wells on vcm, an rppd threshold divider of a quarter-length unit, ten units and a quarter-length unit (k = 40/42) |
| comparator | resistor-loaded NMOS preamplifier auto-zeroed through its own drains, an ac-coupled second stage auto-zeroed the same way, 1.44 pF ramp and threshold capacitors, StrongARM latch, SR latch behind equal inverters |
| bias | beta multiplier with a 38/1 um rppd resistor and a start-up device, ten separate 10 uA PMOS outputs |
| illtrim | filter_iq, the tuning section (bias, replica, comparator, buffers and the place of the logic, illtrim_cal) and the kit's code buffers |

The drawn core's floorplan and matching are described in doc/layout.rst.

## Files

| folder | contents |
|---|---|
| cells | one block a file: ota, cmfb, bank, integrator_iq, filter_iq, replica, comparator, bias, illtrim |
| layout | the drawn core's Magic script, its GDS helpers and the step that prepares its extracted netlist (fingers merged, resistor bodies folded) |
| rtl | illtrim_cal.sv, the calibration logic |
| model | the Python model: replica ramp and search, the filter's node equations, noise, cutoff budget and image-rejection statistics |
| flow | the logic's OpenROAD flow: its configuration, constraints and run script |
| benches | ngspice decks, command benches (trim, model_agreement, logic) and the Python measurement code; cosim holds the logic's co-simulation wrapper, logic its Icarus testbenches, crossed the crossed corners |
| signoff | the two sign-off configurations (illtrim, kind models; integrator_iq, kind analog), their locked limits and the pending list |
| tests | pytest tests, their inputs (cases) and planted faults (faults) |
| doc | the datasheet (datasheet.rst, with its generator and generated plots and tables), the design review, the layout description, the records of the crossed corners and the long mismatch run (records.rst) and the design notes |
