Records outside sign-off
========================

Three records are run outside CI: the crossed corners (``make crossed``), the long mismatch
run of the trim testbench (``make mismatch``) and the drift of the calibrated cutoff over
temperature (``make drift``). Each simulates the drawn core (the netlist that ``make extracted``
writes) in place of every integrator pair, and the bias and the comparator from their
schematics, as the models configuration does. Nothing in them is locked. The records below
were made on the array with one bank a row and 48 fixed units a bank.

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
     - 1.000
     - 1.000
     - 1.000
     - 1.000
     - 1.000
   * - a0_db (own budget 60)
     - 54.8 to 57.5
     - **48.6 to 54.9**
     - 62.9 to 63.4
     - 56.2 to 58.2
     - 56.9 to 60.4
     - 51.7 to 56.2
   * - gbw_mhz
     - 105.9
     - 129.0
     - 93.0
     - 121.3
     - 98.1
     - 83.5
   * - noise_nv, 100 kHz and 1 MHz (own budget 12)
     - 9.11 to 11.99
     - 10.17 to 13.82
     - 8.19 to 10.37
     - 8.16 to 10.76
     - 10.28 to 13.54
     - 10.93 to 14.58
   * - pm_diff_deg (60)
     - 78.2 to 117.9
     - 67.8 to 114.4
     - 79.5 to 109.6
     - 81.4 to 115.2
     - 72.1 to 120.4
     - 83.5 to 121.8
   * - pm_cm_deg (45)
     - 59.0 to 64.0
     - 55.8 to 61.5
     - 60.6 to 65.2
     - 54.7 to 60.2
     - 61.4 to 66.1
     - 63.0 to 68.2
   * - offset_mv (±3)
     - 0.376
     - 0.190
     - 0.298
     - 0.562
     - 0.054
     - 0.259
   * - decide_ns (18.5)
     - 1.89
     - 2.03
     - 1.30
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
     - 30
     - 48
     - 16
     - 50
     - 15
     - 14
   * - f3db_mhz (9.6 to 10.4)
     - 10.01 to 10.02
     - 10.14 to 10.15
     - 9.750 to 9.755
     - 10.05 to 10.06
     - 9.897 to 9.900
     - 9.839 to 9.845
   * - gain_db (7.5 to 8.5)
     - 8.033
     - 7.978
     - 8.117
     - 8.001
     - 8.103
     - 8.045
   * - noise_uvrms (90)
     - 69.1
     - 71.2
     - 64.5
     - 59.6
     - 78.5
     - 82.7

Every run printed its figures, and every row of the specification that the testbenches carry
holds at every crossing. The calibrated cutoff stays within 9.75 to 10.15 MHz, the codes
within 14 to 50, every loop keeps at least 67.8° differential and 54.7° common-mode margin,
the output common mode stays within 0.628 to 0.677 V and the passband gain within 7.98 to
8.12 dB. The crossing ss 1.08 V -20 C with bcs passives, which calibrated to 10.53 to
10.56 MHz on the first drawing, now gives 10.05 to 10.06 MHz at code 50.

The OTA's own budgets (open-loop gain 60 dB, input noise 12 nV/√Hz) are missed at most
crossings, as at the locked corners, now with each OTA fed from the bias cell. The lowest
gain, 48.6 dB, is at ff_1v08_hot with the outputs at a swing end. Both stand in the pending
list.

The figures come from ``make crossed`` (benches/crossed/corners.toml with the library, cells
and testbenches of signoff/illtrim.toml, ``signoff sim --samples 0 -j 2``), summed up by
benches/records.py in build/crossed/summary.md.

Mismatch
--------

The trim testbench ran at tt with mismatch seeds 1 to 40, thirty beyond the ten of the
sign-off run. All 40 samples finished.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - cutoff of channel I
     - 9.991 to 10.05 MHz
   * - cutoff of channel Q
     - 9.983 to 10.06 MHz
   * - calibrated code
     - 30 in every sample
   * - replica's ramp at trial code 30 (kept in every sample)
     - 0.5375 to 0.5399 V, sigma 0.14 %
   * - replica's ramp at trial code 31 (dropped in every sample)
     - 0.5303 to 0.5333 V, sigma 0.14 %
   * - image rejection
     - 50.2 to 74.2 dB
   * - samples at 40 dB or more (image_rejection row)
     - 40 of 40
   * - samples at 50 dB or more (stretch row)
     - 40 of 40

All 40 samples still calibrate to one code. The bank's steps are now one unit, and one code
step moves the ramp by 1.30 %, while the replica's random error moves it by 0.14 % (sigma),
so the decision point, which lies between 0.5333 and 0.5375 V, is never crossed. The run
therefore shows the replica's random error through the ramp rather than through the code.
The cutoff's spread over the samples (9.983 to 10.06 MHz) is that of the filter's own R and C
against the replica's.

The figures come from ``make mismatch JOBS=4`` (``signoff sim signoff/illtrim.toml trim
--corner tt --samples 40``), summed up by benches/records.py in build/mismatch/summary.md. The
ramp figures are the fifth and sixth ramp_swing_v lines of each sample's command log in the
same run.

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
     - 30
     - 10.117 to 10.121
     - 9.907 to 9.910
     - -2.07 to -2.08 %
     - 0.29 to 0.30 %
   * - 85 C
     - -20 C
     - 29
     - 10.003 to 10.009
     - 10.216 to 10.223
     - +2.12 to +2.14 %
     - 0.34 to 0.35 %

The calibration follows temperature by one code (30 at -20 C, 29 at 85 C). A held code moves
the cutoff about 0.3 % more than rppd alone would, so the architecture's drift budget
(rppd's 170 ppm/K and no more) is missed by that much. The cause of the rest was not
examined. The figures come from ``make drift``, summed up by
benches/records.py in build/drift/summary.md.
