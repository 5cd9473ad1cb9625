Records outside sign-off
========================

Three records are run outside CI: the crossed corners (``make crossed``), the long mismatch
run of the trim testbench (``make mismatch``) and the drift of the calibrated cutoff over
temperature (``make drift``). Each simulates the drawn core (the netlist that ``make extracted``
writes) in place of every integrator pair, and the bias and the comparator from their
schematics, as the models configuration does. Nothing in them is locked. The records below
were made on the drawn core with its lead resistors (R/6.75) and 33 fixed units a bank, with
the 4R pad across Tow-Thomas B's summing nodes and the threshold divider at k = 40/42.

Crossed corners
---------------

The locked corners put 1.08 V only with ss devices at -20 C. The crossings below are the
other ends of the specification's ranges: slow and cold at the high supply, fast and hot at
the low supply, and the passives against the transistors.

.. list-table::
   :header-rows: 1

   * - crossing
     - process
     - vdd (V)
     - temp (C)
     - res, cap
   * - tt_1v08
     - tt
     - 1.08
     - 27
     - typ, typ
   * - ff_1v08_hot
     - ff
     - 1.08
     - 85
     - bcs, bcs
   * - ss_1v32_cold
     - ss
     - 1.32
     - -20
     - wcs, wcs
   * - ss_1v08_cold_bcs
     - ss
     - 1.08
     - -20
     - bcs, bcs
   * - ff_1v32_hot_wcs
     - ff
     - 1.32
     - 85
     - wcs, wcs
   * - ss_1v08_hot
     - ss
     - 1.08
     - 85
     - wcs, wcs

Each block's shortest testbench ran once at each crossing: startup (bias), ota (the OTA in
its integrator), stability (every integrator position), comparator, recovery (the filter's
output common mode after a start from 0 V) and trim (calibration, then the filter's response
and noise at the code found). Ranges give the least and greatest values that a testbench
printed over both channels and every case.

.. list-table::
   :header-rows: 1

   * - figure (row's limit)
     - tt_1v08
     - ff_1v08_hot
     - ss_1v32_cold
     - ss_1v08_cold_bcs
     - ff_1v32_hot_wcs
     - ss_1v08_hot
   * - iref_ratio (0.9 to 1.1)
     - 1.000
     - 1
     - 1
     - 1.000
     - 1.000
     - 1
   * - a0_db (own budget 60)
     - 54.8 to 57.5
     - 48.6 to 54.9
     - 62.9 to 63.4
     - 56.2 to 58.2
     - 56.9 to 60.4
     - 51.7 to 56.1
   * - gbw_mhz
     - 106.0
     - 129.2
     - 92.96
     - 121.5
     - 98.14
     - 83.47
   * - noise_nv, 100 kHz and 1 MHz (own budget 12)
     - 10.52 to 12
     - 11.56 to 13.83
     - 9.621 to 10.38
     - 9.307 to 10.76
     - 12.03 to 13.55
     - 12.65 to 14.58
   * - pm_diff_deg (60)
     - 68.1 to 109.2
     - 63.7 to 109.8
     - 60.4 to 112.9
     - 69.1 to 107.0
     - 67.5 to 111.8
     - 74.1 to 113.1
   * - pm_cm_deg (45)
     - 60.3 to 64.9
     - 57 to 62.1
     - 62.1 to 66.2
     - 56.1 to 61
     - 62.4 to 66.9
     - 64.4 to 69.1
   * - offset_mv (±3)
     - 0.454
     - 0.269
     - 0.356
     - 0.688
     - 0.112
     - 0.337
   * - decide_ns (18.5)
     - 1.89
     - 2.04
     - 1.29
     - 1.92
     - 1.55
     - 2.48
   * - out_cm_v (0.6 to 0.7)
     - 0.660 to 0.661
     - 0.674 to 0.677
     - 0.628 to 0.631
     - 0.655
     - 0.647 to 0.648
     - 0.667 to 0.670
   * - code (own rows 4 to 59)
     - 29
     - 43
     - 17
     - 45
     - 17
     - 16
   * - f3db_mhz (9.6 to 10.4; own rows 9.75 to 10.25)
     - 9.952 to 9.964
     - 10.05 to 10.06
     - 9.901 to 9.911
     - 9.935 to 9.952
     - 9.91 to 9.919
     - 9.969 to 9.974
   * - shape_db (own row 0.3)
     - 0.075
     - 0.175 to 0.176
     - 0.070 to 0.071
     - 0.178
     - 0.100
     - 0.272 to 0.274
   * - gain_db (7.5 to 8.5)
     - 8.016
     - 7.958
     - 8.106
     - 7.984
     - 8.089
     - 8.025
   * - noise_uvrms (90)
     - 66.4
     - 68.9
     - 62.7
     - 57.5
     - 75.5
     - 79.5


Every run printed its figures, and every row of the specification that the testbenches carry
holds at every crossing, as do the own rows on the code, the calibrated cutoff and the
response shape. The calibrated cutoff stays within 9.901 to 10.06 MHz, the codes within 16
to 45 and the shape within 0.274 dB (ss_1v08_hot, where the OTA is slowest). Every loop keeps
at least 60.4° differential (ss_1v32_cold) and 56.1° common-mode margin, the output common
mode stays within 0.628 to 0.677 V and the passband gain within 7.96 to 8.11 dB.

The OTA's own budgets (open-loop gain 60 dB, input noise 12 nV/√Hz) are missed at most
crossings, as at the locked corners, now with each OTA fed from the bias cell. The lowest
gain, 48.6 dB, is at ff_1v08_hot with the outputs at a swing end. Both stand in the pending
list.

The figures come from ``make crossed`` (benches/crossed/corners.toml with the library, cells
and testbenches of signoff/illtrim.toml, ``signoff sim --samples 0 -j 2``), summed up by
benches/records.py in build/crossed/summary.md. The drawing of the third attempt in the note on
the integrators' excess phase (lead R/6.75, no pad, k = 44/48) gave 9.835 to 10.07 MHz and a
shape of 0.33 dB at ss_1v08_hot in the same record's trim testbench, which missed the shape
row there and led to the pad.

Mismatch
--------

The trim testbench ran at tt with mismatch seeds 1 to 40, thirty beyond the ten of the
sign-off run. All 40 samples finished.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - cutoff of channel I
     - 9.868 to 10.15 MHz
   * - cutoff of channel Q
     - 9.890 to 10.17 MHz
   * - calibrated code
     - 29 in 35 samples, 28 in 5
   * - cutoff at code 29, mean and sigma over both channels
     - 9.942 MHz, 0.25 %
   * - cutoff at code 28, mean and sigma over both channels
     - 10.114 MHz, 0.24 %
   * - image rejection
     - 51.0 to 71.0 dB
   * - samples at 40 dB or more (image_rejection row)
     - 40 of 40
   * - samples at 50 dB or more (stretch row)
     - 40 of 40

Every sample meets the calibrated-cutoff rows (9.75 to 10.25 MHz). The code now moves: the
typical corner's decision lies about 0.23 % of the ramp under code 29's, from the ramps of the
bit trials and the comparator's effective threshold in the whole sign-off run, and 5 of 40
samples cross it. That makes the decision's random sigma about 0.2 %, which the model's random
line (3 sigma of -0.60 to +0.65 % at tt, model bench of the whole sign-off run) agrees with.
Within one code the cutoff spreads by 0.25 % (sigma), which is the filter's own R and C
against the replica's.

The figures come from ``make mismatch JOBS=6`` (``signoff sim signoff/illtrim.toml trim
--corner tt --samples 40``), summed up by benches/records.py in build/mismatch/summary.md. The
per-code figures are taken from the same run's command logs.

Drift
-----

The code found at one end of the temperature range is held at the other (tt devices, 1.2 V,
typical passives), with the trim testbench's code forced. rppd's 170 ppm/K alone moves the
cutoff by 1.785 % over the 105 K between the ends.

.. list-table::
   :header-rows: 1

   * - found at
     - held at
     - code
     - cutoff found (MHz)
     - cutoff held (MHz)
     - move
     - beyond rppd
   * - -20 C
     - 85 C
     - 29
     - 10.020 to 10.033
     - 9.826 to 9.838
     - -1.94 to -1.95 %
     - 0.15 to 0.16 %
   * - 85 C
     - -20 C
     - 28
     - 9.991 to 9.999
     - 10.189 to 10.199
     - +1.99 %
     - 0.20 to 0.21 %

The calibration follows temperature by one code (29 at -20 C, 28 at 85 C). A held code moves
the cutoff 0.15 to 0.21 % more than rppd alone would, so the architecture's drift budget
(rppd's 170 ppm/K and no more) is missed by that much. On the drawing without the pad (third
attempt of the note on the integrators' excess phase) the same record gave 0.04 to 0.07 %, and
on the 48-unit core without the phase lead 0.29 to 0.35 %. The figures come from ``make drift``,
summed up by benches/records.py in build/drift/summary.md.
