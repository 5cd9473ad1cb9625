Drawn core layout
=================

integrator_iq is drawn by one Magic Tcl script, ``layout/integrator_iq.tcl``, from the
kit's device generators (sg13_lv_nmos, sg13_lv_pmos, cap_cmim and rppd). The script places
the generated devices and draws every wire itself. The capacitor array sits in the middle,
the I half of the circuit on its left and the Q half on its right, drawn as an exact mirror
image about the array's centre line.

.. image:: integrator_iq_layout.png
   :width: 60 %

Floorplan
---------

From the array outwards, each half contains:

* the spine, a column of Metal4 trunks that carries the half's 16 array nets (the bank nodes
  banksump and banksumn, outp, outn and the six switched plates of each bank) with grounded
  trunks between them;
* the circuit block, rows of devices stacked from the top of the array downwards: the CMFB
  bypass capacitors and sense resistors, the CMFB transistors, the OTA's first-stage loads,
  its second stage, the phase lead resistors, the input pair, the reset switch, the OTA's bias and
  tail, the two output sinks in a row each, the cascodes, its nulling resistors and Miller
  capacitors, then the switches of bank p and bank n;
* the lane, a column of Metal4 trunks for every net that joins two rows or leaves the half.

Below everything a channel of Metal3 tracks joins the two halves' shared nets (vss, vdd,
vcm, rst and b0 to b5).

Every row follows one pattern. Transistor rows carry their well tap on top, the devices with
their diffusions aligned, and a channel of Metal3 tracks (one a net) below. Each device
terminal drops a Metal4 stub into the channel: the gate from a Metal1 bar stacked up beside
the device, source and drain from two Metal3 straps under the fingers. A net that stays in
one row never leaves its channel. A net of two rows reaches a lane trunk, and an array net
climbs to Metal5 at the right end of the channel and crosses to its spine trunk.

Capacitor array
---------------

The 484 places of the pair (four banks of 121, cap_cmim of 4.805 um, which the generator
draws 4.81 um square) form one array of 11 columns and 44 rows, surrounded by a ring of
dummy units. Each bank uses 96 of its places (33 fixed units and 2^k units for bit k) and
leaves 25 as dummies. The pitch is 6.81 um across and 8.12 um up. Each unit's top plate
leaves upwards on TopMetal1 to a landing on Metal5, and its bottom plate has a Metal5 tab
beside it, each with a Via4 down to a Metal4 stub. The stubs run down to the row's tracks on
Metal3, which lie under the bottom plates and run to the spine of that row's channel.

Rows alternate I, Q, Q, I, so both channels share one centroid at the array's centre. Within a
channel, cells pair up through the centre (row r with row 43 - r, column c with column 10 - c),
and the two units of each pair belong to the same bank and bit. Each row holds one bank, and
the banks alternate from row pair to row pair. The centre row pair holds both banks, split
about the centre column, with fixed units only and bit 0 of bank p and of bank n in the two
centre cells. Pairs alone cannot make an odd fixed part, so the pair that lies next to bank p's
bit 0 gives one unit to each bank, as bit 0 does, and the pair next to bank n's bit 0 holds two
dummies. Each bank then has 9 fixed units in the centre rows. In each bank the other pairs are
taken from the centre outwards and dealt to the bits, the fixed part and the dummies in
proportion to their size, so each of them spreads from the centre to the edge. A pair that two
of them claim alike goes to the bit, then to the dummies, then to the fixed part. With the
fixed part ahead of the dummies, the step from code 31 to 32 fell to 0.51 units at fast_hot
(DNL 0.49 LSB), and with the dummies on the outermost pairs to 0.38 units (DNL 0.62 LSB), in
the bank testbench at fast_hot on the extracted core. Q rows repeat the pattern of their
neighbouring I rows, so each I unit has its Q counterpart one row away.

An off bit's plates sit on the output, and an on bit's on the bank node. Any coupling
between the wiring of two plates, or between a plate and the bank node, therefore joins
the feedback capacitance only while the two differ, and the bits stop adding. The array is
routed so that no plate's wiring runs beside another's:

* Each row's tracks begin with the bank's output and bank node side by side, since their
  coupling is a fixed part of the feedback capacitance. A grounded track then parts every
  two nets, and the plates follow from bit 0 to bit 5.
* The spine carries each half's two outputs and two bank nodes first, each output beside
  its own bank node, then the twelve plates. A grounded trunk parts every other two
  neighbours.
* Grounded tracks run from the spine's outer edge to the far side of the array. They are
  tied to every grounded spine trunk that they cross and to the grid over the dummy column.

Bit 5's plates take the lowest track, so their stubs are the ones that cross the other
plates' tracks. On the drawing with 48 fixed units, the order reversed gave a DNL of 0.53 to
0.55 LSB at tt, against 0.32 with the order as drawn (``signoff sim signoff/illtrim.toml bank
--corner tt``, extracted core; design notes).

The bank testbench gives the following on the extracted core as drawn now (``signoff sim
signoff/illtrim.toml bank --corner CORNER --samples 0``, configuration illtrim, both banks of
the I half). The worst step is the carry from code 31 to 32 in bank n at every corner, and in
bank p the step from code 23 to 24 at tt and fast_hot.

.. list-table:: Bank linearity
   :header-rows: 1

   * - corner
     - DNL (LSB)
     - INL (LSB)
     - falling steps
   * - tt
     - 0.282 to 0.320
     - 0.416 to 0.434
     - 0
   * - slow_cold
     - 0.282 to 0.283
     - 0.422 to 0.501
     - 0
   * - fast_hot
     - 0.313 to 0.358
     - 0.458 to 0.478
     - 0

A grounded Metal5 line runs between every two rows of bottom plates, so the plates of the I
and Q rows are separated by grounded metal where the rows meet, and a column at each outer
edge of the array joins the lines. Dummies have both plates on this grid.

Lead resistors
--------------

Each half carries two rppd resistors of 13.5 by 38.4 um, one in series with each bank between
the OTA's input (sump, sumn) and the bank node (banksump, banksumn). 6.75 unit widths at the
unit's length make them R/6.75 at every corner. At 16 um wide they read 628 ohm at tt, 686 ohm
at slow_cold and 572 ohm at fast_hot, R/7.96 against 4,997, 5,456 and 4,549 ohm for the unit
(operating points of a lone resistor in ngspice with each corner's resistor model and
temperature), and the width was then cut to 13.5 um to balance the response shape between
slow_cold and fast_hot (note on the integrators' excess phase). With the phase lead
resistance Rz, a bank of capacitance C has the admittance sC/(1 + sRzC), and its phase lead
cancels the lag of the OTA. The width is the one parameter ``lead`` at the top of the script.

The resistors have a row of their own between the OTA's second stage and its input pair, and
the reset switch sits under the pair. The OTA's input therefore needs only a short lane trunk
and four short channel tracks, and the spine trunk and the array's tracks hang on the bank
node. Each OTA input carries 33 to 42 fF of wiring to vss (89 to 111 fF in all) and each bank
node 157 to 165 fF (448 to 460 fF in all), in the netlist of the run named under Devices. At 16 um wide each resistor's body carried 57 fF to vss, which the folding step below
splits between its two ends. At 13.5 um that figure scales with the area and was not read
again.

The reset switch joins each OTA input to its output, as it did before the phase lead. Across the
bank alone it put the phase lead into the OTA's unity-gain loop during reset, and reset0 read 53.3
degrees at fast_hot against the 60 of core_stability (``signoff run
signoff/integrator_iq.toml``). The bank then empties through the phase lead, with a time constant
of 2.3 ns at tt and 2.8 ns at slow_cold against the clock period of 37 ns.

Devices
-------

Every drawn finger count equals the schematic's ``ng``, and every size and finger count is a
parameter at the top of the script. A current mirror's fingers are as wide as its reference's:
in the first drawing, with fewer and wider fingers, the 10 um fingers of the OTA's tail and
sinks carried 27 to 31 % more current a micron than the 4 um reference (design notes). The OTA's input pair is split into two halves a side and placed A B B A between two
dummies. The bank switches are scaled with their bit, in 12 um fingers from bit 2 upwards,
which the schematic takes as drawn.

.. list-table:: Device counts
   :header-rows: 1

   * - device
     - schematic (both halves)
     - extracted netlist
   * - MOS
     - 190 (556 gate fingers)
     - 560 (4 of them the pair's dummies, every terminal on vss)
   * - cap_cmim
     - 392
     - 606 (214 dummy units with both plates on vss)
   * - rppd
     - 12
     - 40 (each sense resistor drawn as 8 segments in series)

The extracted counts are from the netlist written by ``signoff run signoff/integrator_iq.toml``
(configuration integrator_iq, kind analog, capacitance-only extraction) for the drawing as
committed, which ended SIGNOFF PASS. In that run netgen matched the circuits uniquely (262
devices on each side after it combined parallel devices), the cell measured
integrator_iq.area_um2 = 131,745 and the extracted wiring held 12.69 pF
(integrator_iq.wiring_fF). The cell is 2.2 um wider than with 48 fixed units, for the lane
trunks of sump and sumn.

Magic writes one device a gate finger. For the filter's testbenches, ``make extracted`` runs
``signoff extract`` and ``layout/extracted_netlist.py``, which joins the fingers that stand in
parallel into one instance of one finger with ``m`` the count and the fingers' mean junction
areas and perimeters, and keeps every wiring capacitor. The 560 fingers become 191 instances.
``m`` keeps the fingers' junction perimeter where ``ng`` would hand the device model one
finger's gate-edge perimeter; tests/test_extracted_netlist.py checks in ngspice that a merged
device has its fingers' drain capacitance.

Magic also writes the body of each rppd segment as a net of its own, which carries wiring
capacitance but no device terminal, and the extraction ties each such net to ground through
1e15 ohm. The same step folds every body's capacitance onto its segment's two ends, half on
each, and stops on a floating net that is the body of no single segment. All 40 segments have
their body folded. signoff/illtrim.toml names this netlist as the
core's ``extracted``; signoff/integrator_iq.toml simulates Magic's own.

Ports
-----

Every port is labelled in the top cell on metal drawn there.

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - place
   * - outp_i, outn_i (and _q)
     - Metal4
     - top end of the spine trunk
   * - sump_i, sumn_i, drivep_i, driven_i, ibias_i (and _q)
     - Metal4
     - top end of the lane trunk
   * - vdd, vss, vcm, rst, b0 to b5
     - Metal3
     - bottom channel, at the array's centre line

drivep and driven are the OTA's own outputs and are separate nets from outp and outn in the
layout, as in the schematic. The level above joins them.

Build
-----

The layout is built by::

    magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/integrator_iq.tcl

which writes ``build/layout/integrator_iq.gds`` (``LAYOUT_OUT`` moves the folder). Magic
writes rppd without EXTBlock (111/0), so the script ends by running ``layout/extblock.py``
under ``$PYTHON_EXE``, which adds EXTBlock over each rppd's pSD area as the kit's own rppd
PCell draws it. The picture above is made by::

    $PYTHON_EXE layout/plot.py build/layout/integrator_iq.gds doc/integrator_iq_layout.png

Limitations
-----------

Each output carries 0.32 to 0.34 pF of wiring to vss and the CMFB's sense node 17 fF. Each
bank's plates carry another 0.92 to 1.00 pF to vss, which loads the output while their bit is
off and the bank node while it is on (sums of the wiring capacitors in the netlist of the same
run).
The grid's columns stand only at the array's two outer edges: with a column beside every
unit, 0.2 um from the bottom plates, each output carried 0.96 pF. The OTA's 1.8 pF Miller capacitors,
1.2 kohm nulling resistors and 100 fF CMFB bypass capacitors were sized on the first drawing,
and on this one the core_stability row reads 65.0° at fast_hot (reset0) in the same run; the
design notes record the runs.

The top plates of vertically adjacent I and Q rows face each other on TopMetal1, where the
1.64 um width and spacing rules leave no room for a grounded line between them. Their
coupling appears in the extracted netlist, and the image-rejection rows read it from there.

The circuit rows reach nearly to the bottom of the array, so another row would make the cell
taller.
