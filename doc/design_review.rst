Design review
=============

The plan was reviewed before any circuit was drawn, by reading and hand calculation
only. Each finding below was worked through a concrete failing case, the plan was changed,
and the change is carried by a bench, a row or a test. A second reading of the plan added
F1 and F2. The state column of that first table is taken from the first whole sign-off
run, in which every row ran on the schematic with estimated wire loads.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 20 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - R1
     - The replica OTA's offset lands in the decision at 0.33 % of cutoff per mV, which
       pushes the worst-case stack past 4 %. Replica-to-filter R and C mismatch had no line
       in the budget.
     - serious
     - The comparator samples the replica's start level and decides on the difference
       (correlated double sampling). Both lines were added to the cutoff budget.
     - cutoff row at every corner, cutoff_mismatch row (10 samples)
     - cutoff and cutoff_mismatch met on the schematic

   * - R2
     - Off bank bits parked on vcm hang up to 2.45 pF on each OTA output at code 0, so
       60° of margin costs 1.7 to 2.2 mA an OTA and the power limit is lost.
     - serious
     - An off bit's free plate is tied to the OTA output by a small transmission gate, so
       it holds no charge and loads nothing.
     - stability rows at codes 0 and 63, power row
     - stability rows and power met on the schematic

   * - R3
     - One capacitor a bit in the schematic against unit capacitors in the array fails
       LVS on area and perimeter.
     - serious
     - The bank netlist is written unit by unit: the fixed units and 2^k units for bit k.
     - LVS of integrator_iq in its analog configuration
     - schematic written unit by unit; integrator_iq not drawn yet (pending)

   * - R4
     - At ss, -20 C, 1.08 V the NMOS pair's tail keeps only 0.1 to 0.18 V, so A0 and GBW
       fall at slow_cold.
     - serious
     - Tail budgeted at 0.18 V with the pair near moderate inversion, and its Vds recorded.
     - stability bench (tail_vds_mv), hd3 row at slow_cold
     - tail Vds 219 mV at slow_cold; hd3 met there

   * - R5
     - A ramp from vcm up to 0.54 V differential reaches 0.92 V a side, where the output
       PMOS has 0.16 V at 1.08 V and the lost gain goes straight into the cutoff.
     - serious
     - Current is crossed for half a period before the window, so the ramp is centred on
       vcm and each side stays within 0.15 V of it.
     - cutoff row at slow_cold
     - ramp centred (start level -0.26 V at tt, in a development testbench of the replica that is not committed); cutoff met at slow_cold

   * - R6
     - A start-up figure taken as a ratio to the bias's own operating point passes when
       both sit in the zero-current state.
     - serious
     - The denominator is an operating point with .nodeset on the live state and must
       carry microamps. A second start from the zero-current state is printed too.
     - startup row at every corner, planted fault that disables the start-up device
     - startup met at every corner; the fault is caught at tt and slow_cold, and at fast_hot the core starts from leakage without its start-up device

   * - R7
     - A 24-cycle wait ends before the bias is settled, and a wrong MSB is never recovered.
     - serious
     - 64-cycle wait, and rst_n is released at the end of the supply ramp.
     - function and cal_cycles rows at every corner
     - done on the 109th clock edge at every corner; function met

   * - R8
     - Figures that pass when they cannot be made: infinite image rejection from identical
       channels, a failed crossing that keeps an old value, a cycle count of 0 or 1.
     - serious
     - The trim bench exits non-zero on a missing analysis or crossing and on identical
       I and Q in a mismatch sample; each channel has its own measure; the cycle count is
       given only after the sixth strobe, and its row has a minimum of 6.
     - tests of the measurement code, cal_cycles row
     - tests in place and passing

   * - R9
     - Bridge thresholds at their defaults read a 1.08 V high as unknown, which spreads
       into code and done.
     - minor
     - Bridge thresholds at half of vdd, and the logic takes anything but a clean 1 as 0.
     - logic bench with cmp unknown and stuck (not built yet), logic_reset row
     - thresholds at half of vdd; logic bench pending

   * - R10
     - PMOS switches at ss, -20 C, 1.32 V lose 30 to 40 mV to body effect, so Ron·C_bit
       grows toward 0.5 ns.
     - minor
     - The replica's steering switches have their n-wells on vcm. The bank switches are
       sized at slow_cold.
     - crossed-corner runs outside CI
     - replica switch wells on vcm; at ss 1.32 V -20 C wcs the calibrated cutoff is 9.72 to 9.75 MHz and the loops keep 69.8° (crossed-corner record, Records outside sign-off)

   * - R11
     - With A0 of 55 dB and 400 MHz GBW the lossy stage has 39 dB of loop gain at 1 MHz,
       not 40 dB on every stage.
     - minor
     - A0 of at least 60 dB, and HD3 budgeted stage by stage.
     - hd3 row at every corner
     - hd3 met at every corner, but A0 is 46 to 47 dB, not 60 dB (development testbench, not committed)

   * - R12
     - The noise budget left out half of the biquad's resistor noise.
     - minor
     - Budget raised to 60 and 65 uV, OTA noise held to 12 nV/√Hz from 100 kHz.
     - noise row at typical and hot
     - noise met; OTA input noise is 22 nV/√Hz at 100 kHz (development testbench, not committed), above its 12 nV/√Hz share

   * - R13
     - A 4 mV comparator offset leaves too little room for kT/C and resistor noise.
     - minor
     - Residual offset 3 mV and noise 0.15 % (3σ), with input capacitors of at least 1 pF.
     - cutoff_mismatch row for offset, the model for noise
     - 1.02 pF capacitors in place; the model is not built yet (pending)

   * - F1
     - At slow_cold vcm can arrive after vdd, so every output and summing node starts at
       0 V. The pairs are off, the fixed loads hold the first-stage outputs at vdd and the
       outputs never rise. No bench started from that state.
     - serious
     - The CMFB raises a start-up signal (kick) while the sensed output common mode is far
       below vcm, and the OTA then pulls its first-stage outputs down. A filter is simulated
       from all nodes at 0 V with vcm late.
     - recovery row at every corner (own row)
     - recovery met at every corner

   * - F2
     - The stability bench checked one integrator load, while the same OTA drives 1 pF
       of ADC input and the comparator's capacitors, and the replica's reset state is a
       unity-gain loop of its own.
     - serious
     - The stability bench covers the three filter positions with their real loads and
       the replica in hold and in reset, at codes 0 and 63.
     - stability rows at every corner
     - stability rows met in all ten cases at every corner

Second round
------------

The first landing worked at every locked corner on the schematic. Its netlists, testbenches
and sign-off run were then read against the plan, and the revised plan was read again by
hand calculation. The cases below came out of that reading, and each is carried by the
test or run named beside it. The state column gives what the runs named there printed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 20 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - D1
     - The OTA's open-loop gain was 46 to 47 dB against 60 dB (40.5 dB at the swing ends at
       slow_cold). An input resistor sized for that loss held the passband gain, and HD3 at
       slow_cold was -61.1 dBc, 1.1 dB from its limit before extraction.
     - serious
     - The second stage's sinks are cascoded, the pair is 64/1.5 um and the fixed loads 36/3 um. The lossy stage's input resistor is back to 1902 ohm (R/2.56 with the source).
     - ota rows (own), hd3 row, gain row
     - A0 56.0 to 60.3 dB over the corners (ota bench), under 60 dB at the swing ends and pending; hd3 -73.2 dBc at slow_cold; gain 8.02 to 8.24 dB

   * - D2
     - The differential phase margin was 62.4° at fast_hot with estimated wire loads, so
       extraction was likely to take the 60° row.
     - serious
     - 65° aimed at on the schematic in every position; on the extracted core, 1.8 pF Miller
       capacitors with 1.2 kohm nulling and 100 fF CMFB bypass capacitors, sized for the wiring.
     - stability rows, core_stability row on the extracted pair
     - on the extracted core 68.0° worst differential (fast_hot) and 54.7° worst common mode (fast_hot), stability bench of the integrator_iq configuration; the schematic of the same cells was not rerun against the 65° aim

   * - D3
     - A drawn integrator_iq that joins each OTA output to its banks inside the cell leaves
       no place to open the loop on the extracted core.
     - serious
     - integrator_iq brings the OTA outputs out on drivep/driven beside outp/outn, and
       filter_iq and the replica join them on their instance lines.
     - core_stability row (analog configuration)
     - pins in place; the stability bench drives each half's voltage and current injections in separate ac runs, since one half's injection reached the other's measurement through the drawn coupling; core_stability 68.0 to 114.4° over the corners

   * - D4
     - hd3 ran at code 32 only, while the corners calibrate to 14 and 49.
     - minor
     - hd3 runs at codes 0 and 63, which bracket every calibrated code.
     - hd3 row
     - -79.7 dBc at tt, -73.2 dBc at slow_cold, -70.2 dBc at fast_hot

   * - D5
     - The top cell included the co-simulation wrapper from the benches and a built vvp,
       and its tuning subcircuit shared the logic module's name.
     - minor
     - The tuning section is the subcircuit tuning. The logic's SPICE name is illtrim_cal,
       which a testbench takes from the co-simulation wrapper or from the gate netlist.
     - system and trim testbenches, which include the wrapper themselves
     - done; system and trim met at tt

   * - D6
     - The stability testbench drew its own copy of the lossy stage's network, which went
       stale when the input resistor changed.
     - minor
     - The channel networks are subcircuits that filter_iq and the stability testbench
       both instantiate.
     - stability rows
     - stability rows met at every corner

   * - D7
     - Figures quoted in the README and notes came from testbenches that were not committed.
     - minor
     - The ota, comparator and trim testbenches print A0, GBW, OTA noise, the comparator's
       offset, the ramp's start level and swing and every bit's decision.
     - ota, comparator and trim benches; README table from the sign-off run
     - done for A0, GBW, OTA noise, comparator offset, ramp start and decisions

   * - D8
     - The threshold divider put the decision at 10.027 MHz, so every part landed 0.27 % to
       1.66 % high.
     - serious
     - Divider of 4 + 27 + 4 quarter-length units (k = 27/35), decision at 9.945 MHz.
     - cutoff rows at every corner
     - codes 30, 14 and 49 at tt, slow_cold and fast_hot; cutoff 10.02, 10.05 and 10.11 MHz (trim bench)

   * - D9
     - The cutoff spread over ten samples was about three times what the random lines allow.
       The latch lay outside the auto-zero.
     - serious
     - An ac-coupled second stage, auto-zeroed on its own drains, and a larger latch. A
       comparator testbench measures the offset at the ramp with mismatch.
     - comparator_offset_mismatch row (own), cutoff_mismatch row, mismatch record
     - offset sigma 0.476 mV at tt over ten samples (comparator bench), 0.670 mV at fast_hot; the 30 extra trim samples on the extracted core are not run

   * - D10
     - The trim testbench drove I and Q with one in-phase signal, so coupling between the
       channels cancelled in the image-rejection figure.
     - serious
     - The AC runs once with each channel driven alone, and image rejection comes from the
       whole 2 × 2 response for a quadrature input.
     - image_rejection rows, tests of the measurement code
     - done; tests of the measurement code pass

   * - D11
     - The trim testbench wrote the project's netlists after the sign-off netlist, so a
       schematic could shadow the extracted core.
     - serious
     - The testbench leaves out every subcircuit that the sign-off netlist defines and fails
       when a listed cell is missing there.
     - cutoff and image-rejection rows on the extracted core
     - done; the bench fails on a listed cell missing from the sign-off netlist, and the models configuration lists the drawn core

   * - D12
     - Magic extracts one device a finger, so the extracted system testbench could pass a
       run's 30-minute stop.
     - serious
     - Drawn fingers equal the schematic's, since wider mirror fingers ran the OTA's currents 30 % high; the models configuration simulates Magic's netlist with parallel fingers merged (m) and ngspice's klu solver.
     - CI wall time, system rows at every corner
     - the extracted system testbench took 1,034 s at tt and 1,066 s at slow_cold (signoff sim, with up to five other simulations on the machine); without klu it ran past 25 minutes and was stopped

   * - D13
     - At 1.08 V with ff devices at 85 C the first stage's drains sat at 0.31 V, the loads
       supplied only the pair's current, the outputs stayed near 1.0 V and the filter was
       dead. At tt and 1.08 V the output common mode sat at 0.69 to 0.78 V.
     - serious
     - The CMFB's diodes are 12/1 um and each controlled load two of them, so the loads reach 1.4 times the pair's current and a common mode stuck high recovers through the CMFB itself. The ota bench starts a pair with its outputs stuck at vdd and at 0 V.
     - crossed-corner record; recovery and gain at the crossings
     - at the six crossings (Records outside sign-off) the output common mode stays within 0.628 to 0.677 V, the gain within 7.93 to 8.07 dB and every loop keeps 69.8° differential; the calibrated cutoff misses 10.4 MHz at ss 1.08 V -20 C bcs (10.53 to 10.56 MHz, pending as crossed_cutoff)

   * - D14
     - The drawn bank's bits do not add. Plates of bits that are off sit on the output and
       face plates on the summing node, so the step from code 31 to 32 is 13 units and the
       capacitance falls from 47 to 48. A decision inside that step leaves the cutoff up
       to 14 % high.
     - serious
     - Each array row holds one bank, a grounded track parts every two of its tracks
       (the output and the summing node excepted), and a grounded trunk parts every two
       spine trunks.
     - bank_dnl, bank_inl and bank_falls (own rows, bank testbench, every corner); crossed-corner record
     - DNL 0.28 to 0.36 LSB, INL 0.42 to 0.62 LSB, no falling step at tt, slow_cold and fast_hot (bank testbench); the crossing ss 1.08 V -20 C bcs calibrates to 10.05 to 10.06 MHz (crossed-corner record)

   * - D15
     - Two of ten image-rejection samples missed the 50 dB stretch row, from about 1 %
       of passband gain between the channels.
     - minor
     - Rin and Rf take four times the unit's area at the same resistance, chosen from the
       model's image-rejection statistics.
     - image_rejection and image_rejection_stretch rows (10 samples)
     - 52.8 to 65.6 dB over seeds 1 to 10 at tt (trim bench); the 40-seed record was not repeated

   * - D16
     - The ota testbench and the model's OTA fixture fed each OTA an ideal 10 uA, while the
       bias cell gives 6.84 uA at slow_cold, 10.26 uA at tt and 15.6 uA at fast_hot. The
       model's cutoff then missed the transistors' by 2.4 to 2.7 % at fast_hot.
     - serious
     - The ota testbench and the model bench feed each OTA fixture from the bias cell, as
       the filter is fed.
     - model_agreement row; ota_gain and ota_noise (own rows, pending)
     - model_agreement 0.20 to 1.47 % over the corners (model bench, whole sign-off run); ota_gain 55.5 to 60.2 dB and ota_noise up to 13.6 nV/√Hz at the bias cell's current, both pending

Third round
-----------

The first release was read as built, with its sign-off run, datasheet plots and model, and
the plan for the second release was read against it by hand calculation and the model's own
equations. D17 to D21 are covered by this release, D18 in part, and D25, found after it, by
the datasheet and README. The others stay open for the later parts of the second release.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 20 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - D17
     - The response stands 0.9 to 1.1 dB above the ideal third-order Butterworth near
       7 MHz at every corner, because the OTAs' unity-gain frequency (81 to 129 MHz) is only
       8 to 13 times the cutoff. The calibrated cutoff moves with it, from 9.68 MHz at
       slow_cold to 10.31 MHz at fast_hot.
     - serious
     - A response-shape budget of 0.3 dB and a calibrated-cutoff budget of 2.5 %, met by the
       lead of D18 and a 4R pad across Tow-Thomas B's summing nodes.
     - shape, cutoff_calibrated and cutoff_calibrated_mismatch (own rows, trim testbench);
       crossed-corner record; 40-sample record
     - closed: shape 0.104, 0.242 and 0.225 dB and cutoff 9.944 to 9.997 MHz at tt, slow_cold and fast_hot, 9.868 to 10.12 MHz over seeds 1 to 10 (trim testbench, whole sign-off run); shape up to 0.274 dB and cutoff 9.901 to 10.06 MHz at the six crossings, 9.868 to 10.17 MHz over the 40 samples (Records outside sign-off)

   * - D18
     - A phase lead that removes only the integrators' phase lag uncovers the capacitance
       that finite gain-bandwidth puts on every summing node (ΣG/ωu, up to +36 %) and pulls
       the calibrated cutoff 10 to 16 % low.
     - serious
     - A fixed rppd phase lead sized at tt, the decision moved by the shift measured on the
       extracted core, and less spread of ωu after calibration.
     - cutoff rows with the phase lead in place; model_agreement
     - closed in part: an R/6.75 lead in the drawn core and k = 40/42; model_agreement 0.02 to 0.72 % (model bench, whole sign-off run); ωu's spread is not reduced, and the pad of D17 lowers the filter's sensitivity to it instead (note on the integrators' excess phase)

   * - D19
     - The code is off centre on the extracted core: tt calibrates to 15 of 63 and the wcs
       crossings to 1 to 3, so mismatch or one more wcs corner clips the search at code 0.
     - serious
     - The fixed part is trimmed from 58 to 48 units a bank, and to 33 with the phase lead of D18,
       so tt calibrates near the middle of the range.
     - code and code_tt (own rows, trim testbench); crossed-corner record; 40 samples
     - codes 29 at tt, 17 at slow_cold and 44 at fast_hot (trim testbench, whole sign-off run); 16 to 45 at the six crossings and 28 or 29 in the 40 samples (Records outside sign-off)

   * - D20
     - HD5 is -60.8 dBc at slow_cold and code 0, above HD3 (-68.1 dBc), which points to a
       hard limit at a swing end.
     - minor
     - Every harmonic at -66 dBc or less at slow_cold.
     - spur (own row, hd3 testbench)
     - closed: every harmonic at -69.9 dBc or less at slow_cold and -68.9 dBc or less at every corner (hd3 testbench, whole sign-off run); the spur at code 0 comes from the off bits' transmission gates, and the OTA keeps 91 mV of headroom at the peaks (note on spurs at full swing)

   * - D21
     - The 40 mismatch samples of the first release all calibrated to code 15, inside a
       5.5-unit step, so the replica's random error could not move the code.
     - serious
     - The bank's steps are one unit (D14), and the random line is taken from a run in which
       the code moves.
     - 40-sample record (Records outside sign-off)
     - closed: with the decision moved for the phase lead, 5 of the 40 samples calibrate to code 28 and the rest to 29, which puts the decision's random sigma near 0.2 %, as the model's random line has it (Records outside sign-off, Mismatch)

   * - D22
     - A bit that joins a running integrator arrives empty, so the state is scaled by
       C_kept/C_new, up to 0.14 V across the 31/32 carry.
     - serious
     - A joining bit is armed for one clock with its free plate on vcm.
     - code-change testbench; stability rows in the armed state
     - open

   * - D23
     - Gain-step legs change ΣG on the summing node and with it the ΣG/ωu capacitance, so
       one calibration moves the cutoff +2.6 to +3.7 % at 2 dB and -0.9 to -2.8 % at 20 dB.
     - serious
     - 2 dB in Rin alone, 20 dB split about 12 + 8 dB, and ΣG held constant or a code offset
       a step.
     - cutoff and shape rows at every step and corner
     - open

   * - D24
     - In standby with the 27 MHz clock running, the logic's flops held in reset still draw
       about 22 uA from their clock pins against a 10 uA budget.
     - serious
     - pd gates the clock inside the IP with the kit's clock gate.
     - standby-current testbench on the gate netlist at transistor level
     - open

   * - D25
     - The documents named no source for refp and refn, yet the decision's ratio holds only
       for a stiff reference.
     - minor
     - Operating conditions and the Ports table state the 50 ohm source a side.
     - documents only
     - closed
