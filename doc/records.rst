Records outside sign-off
========================

Two records are run outside CI: the crossed corners (``make crossed``) and the long mismatch
run of the trim testbench (``make mismatch``). Both simulate the drawn core (the merged netlist
that ``make extracted`` writes) in place of every integrator pair, and the bias and the
comparator from their schematics, as the models configuration does. Nothing in them is locked.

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
     - 54.7 to 57.5
     - 51.8 to 56.1
     - 62.7 to 63.2
     - 55.9 to 58.1
     - 57.7 to 60.7
     - 52.1 to 56.3
   * - gbw_mhz
     - 107.4
     - 104.8
     - 110.1
     - 129.2
     - 89.1
     - 81.3
   * - noise_nv, 100 kHz and 1 MHz (own budget 12)
     - 8.87 to 12.01
     - 10.54 to 13.83
     - 7.59 to 10.32
     - 7.96 to 10.74
     - 10.27 to 13.59
     - 10.76 to 14.62
   * - pm_diff_deg (60)
     - 79.3 to 114.6
     - 69.8 to 112.3
     - 69.8 to 92.6
     - 78.8 to 111.8
     - 72.5 to 117.5
     - 85.4 to 119.5
   * - pm_cm_deg (45)
     - 60.1 to 64.6
     - 56.9 to 62.2
     - 61.7 to 65.5
     - 55.6 to 60.6
     - 62.6 to 66.7
     - 64.0 to 68.6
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
     - 1.54
     - 2.48
   * - out_cm_v (0.6 to 0.7)
     - 0.660 to 0.661
     - 0.674 to 0.677
     - 0.628 to 0.631
     - 0.655
     - 0.647 to 0.648
     - 0.667 to 0.670
   * - code
     - 15
     - 31
     - 3
     - 31
     - 2
     - 1
   * - f3db_mhz (9.6 to 10.4)
     - 10.01 to 10.03
     - 10.25 to 10.28
     - 9.72 to 9.75
     - **10.53 to 10.56**
     - 9.69 to 9.71
     - 9.71 to 9.74
   * - gain_db (7.5 to 8.5)
     - 7.985
     - 7.929
     - 8.071
     - 7.945
     - 8.061
     - 8.004
   * - noise_uvrms (90)
     - 67.5
     - 70.4
     - 64.0
     - 59.1
     - 76.8
     - 80.8

Every run printed its figures. What failed:

* The calibrated cutoff at ss_1v08_cold_bcs, 10.53 to 10.56 MHz, is over the cutoff row's
  10.4 MHz. The error follows the code (design notes, calibrated cutoff of the extracted core),
  and this crossing puts the slowest devices at the highest code of any crossing. It stands
  in the pending list as crossed_cutoff.
* The OTA's own budgets (open-loop gain 60 dB, input noise 12 nV/√Hz) are missed at most
  crossings, as at the locked corners; both stand in the pending list.
* The codes at the wcs crossings are 1 to 3, near the bottom of the bank's range.
* The stability testbench's operating point at ss_1v32_cold converged only through ngspice's
  transient fallback; its margins are those printed from that operating point.

Everything else holds at every crossing: the bias starts, every loop keeps at least 69.8°
differential and 55.6° common-mode margin, the comparator decides within 2.5 ns with an
offset under 0.6 mV, the output common mode stays within 0.628 to 0.677 V, and the passband
gain within 7.93 to 8.07 dB.

The figures come from ``make crossed JOBS=3`` (benches/crossed/corners.toml with the
library, cells and testbenches of signoff/illtrim.toml, ``signoff sim --samples 0``), summed up
by benches/records.py in build/crossed/summary.md.

Mismatch
--------

The trim testbench ran at tt with mismatch seeds 1 to 40, thirty beyond the ten of the
sign-off run. All 40 samples finished.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - cutoff of channel I
     - 9.986 to 10.06 MHz
   * - cutoff of channel Q
     - 10.00 to 10.09 MHz
   * - calibrated code
     - 15 in every sample
   * - image rejection
     - 45.7 to 70.4 dB
   * - samples at 40 dB or more (image_rejection row)
     - 40 of 40
   * - samples at 50 dB or more (stretch row)
     - 29 of 40

The figures come from ``make mismatch JOBS=5`` (``signoff sim signoff/illtrim.toml trim
--corner tt --samples 40``), summed up by benches/records.py in build/mismatch/summary.md.

Both records were made before Rin and Rf of the lossy stage took four times the unit's area
(design review, D15), and neither was repeated after that change. Over the ten sign-off seeds
the change took image rejection from 48.7 to 61.1 dB to 52.8 to 65.6 dB.
