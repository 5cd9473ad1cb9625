Illtrim datasheet
=================

Illtrim is the I/Q anti-aliasing low-pass filter for the baseband of a low-IF TV tuner on IHP
SG13G2. It holds two identical channels, I and Q. Each is a fully differential third-order
Butterworth active-RC filter with a 10 MHz cutoff and 8 dB of passband gain, built as a lossy
integrator followed by a Tow-Thomas biquad. The cutoff is set at power-up by master/slave
tuning. A replica integrator, a comparator and a successive-approximation search find the
capacitor code that sets RC against one period of the 27 MHz clock, and that code is then held
in every capacitor bank of both channels.

Features
--------

* Two matched channels, whose integrators share drawn cores with interleaved capacitor units.
* Fully differential active-RC circuits with two-stage Miller OTAs, for linearity ahead of the
  ADC.
* A 6-bit binary capacitor bank in every integrator, from 33 to 96 units of 35.4 fF.
* A phase-lead resistor in series with every bank, so the response stays within 0.3 dB of the
  ideal Butterworth although the OTAs reach only 8 to 14 times the cutoff.
* Cutoff calibrated once after reset against the clock period, with done and the code brought
  out.
* sg13_lv devices only, rppd resistors and cap_cmim capacitors.

Block diagram
-------------

::

    inp_i/inn_i ──► [lossy int] ──► [TT int A] ──► [TT int B] ──► outp_i/outn_i
    inp_q/inn_q ──► [lossy int] ──► [TT int A] ──► [TT int B] ──► outp_q/outn_q
                    integrator_iq    integrator_iq   integrator_iq
                         ▲ code[5:0] through sg13g2_buf_4 ────────┘
    refp/refn ──► [replica: integrator_iq, 3R, steering] ──► ramp ─┐
    refp/refn ──► [rppd divider, k = 40/42] ────────────► thresh ─►[comparator]──► cmp
    clk, rst_n ──► [illtrim_cal (SystemVerilog)] ◄── cmp ; ──► phases, code_rep, code, done
    [bias: constant-gm + start-up] ──► 10 uA to every integrator half and the comparator

Every integrator pair of the filter is one integrator_iq, whose I half serves channel I and
whose Q half serves channel Q. All time constants use one rppd resistance R of 5 kohm and a
bank that calibrates to about 2.5 pF at tt, less than the ideal 3.18 pF because each OTA's
finite gain-bandwidth adds capacitance (Calibration). The lossy stage has its input resistor and
R across its bank. Tow-Thomas A takes R from the lossy stage and has R across its bank, and
Tow-Thomas B takes R from A, returns to A through a crossed R and has a 4R pad across its
summing nodes. The whole passband gain is set by the lossy
stage's input resistor together with the 50 ohm source.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 30 12 58

   * - pin
     - direction
     - description
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
   * - inp_i, inn_i, inp_q, inn_q
     - in
     - differential inputs, common mode at vcm
   * - outp_i, outn_i, outp_q, outn_q
     - out
     - differential outputs
   * - vcm
     - in
     - common-mode reference
   * - refp, refn
     - in
     - calibration reference
   * - clk
     - in
     - calibration clock
   * - rst_n
     - in
     - asynchronous reset, active low, whose release starts the calibration
   * - done
     - out
     - high once the code is held in the filter banks
   * - code0 to code5
     - out
     - the calibrated code, 0 until done

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 35 30 35

   * - condition
     - value
     - note
   * - supply vdd
     - 1.08 to 1.32 V
     -
   * - temperature
     - -20 to 85 C
     -
   * - vcm
     - 0.65 V
     - from the tuner's reference
   * - refp, refn
     - vcm ± 0.35 V
     - 0.70 V differential, each driven through 50 ohm or less, as in the testbenches. A
       higher source resistance lowers the calibrated cutoff.
   * - clk
     - 27 MHz
     - sets the cutoff through the calibration
   * - source
     - 50 ohm a side
     - counted in the passband gain
   * - load
     - 1 pF a side and 20 kohm differential
     - ADC driver input
   * - full scale
     - 0.8 Vpp differential
     - 0.45 to 0.85 V a side

The figures below are taken at these corners.

.. include:: datasheet/tables.rst
   :start-after: .. begin corners
   :end-before: .. end corners

Electrical characteristics
--------------------------

The table holds every row of the sign-off configuration, with the row's own description and
limit. Min and max are the least and greatest values that the run recorded at any corner or
mismatch sample (both channels and every case), with the place where each occurred. Typ is the
value at tt. The run table gives each bench's netlist, that is which cells were simulated as
extracted from the layout and which from their schematics.

.. include:: datasheet/tables.rst
   :start-after: .. begin run
   :end-before: .. end run

.. include:: datasheet/tables.rst
   :start-after: .. begin characteristics
   :end-before: .. end characteristics

Noise is an estimate from .noise, because ngspice has no periodic noise analysis. The
image-rejection rows take the worst of the mismatch samples, from the AC response of both
channels with each channel driven alone, so the coupling between the channels in the drawn
core is included.

Model
-----

The Python model in model/ predicts the calibrated cutoff from block figures that its testbench
(the model bench) measures at the same corner: the rppd unit, Rin and Rf with their mismatch
over 200 copies, the cap_cmim unit, the drawn bank's feedback capacitance and the summing
node's own capacitance at each of the 64 codes, the replica's steering switch, the OTA's gain
in the ota testbench's own fixture (A0, unity-gain frequency and a second pole or a zero from
the phase at 10 MHz) with its input noise, the phase lead resistor, the comparator's offset and the
bias cell's output current. It runs the search on the replica's
state equations over the bit's clock phases, takes the -3 dB point from the filter's node
equations with a two-pole OTA and the phase lead in each integrator, and compares it with a
transistor calibration and AC run in the same testbench (cutoff_error_pct). It also gives the
error budget line by line, each line as 100 ln of a cutoff ratio so that the decision's offset
and the filter's shift add, the input-referred noise from every resistor and OTA, and image
rejection over 10,000 draws of R and C mismatch.

The OTA and the bank are measured at the bias cell's current of the corner, which runs from
6.8 uA at slow_cold to 15.6 uA at fast_hot. The summing node's capacitance is measured with the
OTA open loop at AC, as it runs in the filter, at 1 MHz and at 100 MHz, which splits it between
the OTA side and the bank side of the phase lead. The model leaves out the OTA's output resistance and the coupling between the
channels, which leaves its cutoff within 0.2 to 0.9 % of the transistors' (model_agreement row).

Calibration
-----------

The replica is an integrator_iq whose I half integrates and whose Q half idles as a matched
dummy. Its 3R input resistors stay on refp and refn at all times. PMOS switches at the summing
nodes steer their current forward, crossed or into vcm, so the reference load never changes.
After one clock period the replica's differential ramp is V_ref·T/(3R·C(code)). The comparator
compares it with a threshold taken from the same reference through an rppd divider
(k = 40/42), so, with refp and refn driven as in Operating conditions, the decision depends
only on RC against the clock period. A ramp above the threshold means that RC is short, and
the bit under trial is kept. The search therefore ends on the largest code whose ramp still
exceeds the threshold.

The threshold lies 23 % above the ideal ramp of a 10 MHz RC. Each filter integrator's OTA
puts vout·s/ωu on its summing node, and every resistor there draws current from it, which adds
about ΣG/ωu of capacitance to the bank. The replica, whose summing node carries only its 3R,
sees little of it, so the decision is set where the filter measures 10 MHz on the extracted
core. The corners then calibrate to 9.94 to 10.00 MHz (trim testbench).

Each bit takes seven clock cycles, and the logic's outputs follow the phases below.

.. list-table::
   :header-rows: 1
   :widths: 14 22 20 44

   * - phase
     - length
     - asserted
     - action
   * - reset
     - one cycle
     - rst_int
     - replica banks shorted, trial code on code_rep
   * - pre-ramp
     - low half of one cycle
     - reverse, steer
     - current crossed, which centres the ramp on vcm
   * - auto-zero
     - one cycle
     - az
     - the comparator's preamplifier samples the replica's start level
   * - integrate
     - one cycle
     - steer
     - current forward for exactly one clock period
   * - share
     - one cycle
     - share
     - threshold capacitors move from thp and thn to vcm
   * - strobe
     - high half of one cycle
     - share, strobe
     - the StrongARM latch fires
   * - decide
     - one cycle
     - share
     - cmp is sampled at the cycle's end

rst_n is released through a two-stage synchroniser. A 64-cycle wait, with az held, covers the
bias's start-up and settles the preamplifier. The six bit trials then run from the MSB down,
and one more cycle loads the code into code0 to code5 and raises done. done therefore rises on
the 109th rising clock edge after reset release, about 4.04 us. Only a clean 1 on cmp
keeps a bit, so an unknown or stuck comparator still ends in done with a defined code. The
filter banks hold code 0 until done, and the replica stays in reset afterwards.

The calibration of the trim bench at each corner gave the codes below. The ramp swing is the
change of the differential ramp from the end of auto-zero to the strobe, as the comparator sees
it, over the six trials.

.. include:: datasheet/tables.rst
   :start-after: .. begin calibration
   :end-before: .. end calibration

Circuits
--------

OTA
~~~

The OTA is a two-stage Miller amplifier. An NMOS input pair drives PMOS first-stage loads. A
fixed part of each load is biased from the reference, and the rest is driven by the CMFB. Each
first-stage node drives a PMOS common-source second stage on a cascoded NMOS sink. A Miller
capacitor with an rppd nulling resistor in series runs from each first-stage node to the
output of its own second stage. The OTA's outputs (drivep, driven) are separate pins of
integrator_iq from the outputs that carry the bank, the CMFB sense and the next stage, which
lets the stability testbench open the loop between them.

.. list-table::
   :header-rows: 1
   :widths: 16 30 54

   * - device
     - size
     - role
   * - xm0
     - NMOS 4/1 um
     - diode for the bias input, reference of every NMOS mirror
   * - xm1, xm2
     - NMOS 4/1 um, PMOS 6.5/3 um
     - copy of the reference into the PMOS diode (pbias) of the fixed loads
   * - xm18, xm19
     - PMOS 6.5/3 um, NMOS 1/4 um
     - cascode bias (cbias) from a long NMOS diode
   * - xm3
     - NMOS 80/1 um, 20 fingers
     - tail, 200 uA
   * - xm4, xm5
     - NMOS 64/1.5 um, 8 fingers
     - input pair
   * - xm6, xm7
     - PMOS 36/3 um, 6 fingers
     - fixed first-stage loads, 60 uA
   * - xm8, xm9
     - PMOS 24/1 um, 4 fingers
     - loads driven by the CMFB on cmc, 40 uA at balance and up to 80 uA
   * - xm10, xm11
     - PMOS 192/0.3 um, 16 fingers
     - second stage, common source
   * - xm12, xm13
     - NMOS 160/1 um, 32 fingers
     - second-stage sinks, 400 uA
   * - xm16, xm17
     - NMOS 80/0.5 um, 8 fingers
     - cascodes on the sinks
   * - xccp, xccn
     - cap_cmim 34.6 um square
     - Miller capacitors, 1.8 pF
   * - xrzp, xrzn
     - rppd 1/4.2 um
     - nulling resistors, 1.2 kohm
   * - xm14, xm15
     - NMOS 2/0.13 um
     - start-up pull-downs on the first-stage nodes, driven by kick

The Miller capacitors and nulling resistors are sized for the drawn core, whose wiring adds
to every output.

CMFB
~~~~

The CMFB senses the output common mode through a pair of rppd resistors, each bypassed by a
small capacitor, and compares it with vcm in an NMOS differential pair. The sense side's
current flows in a PMOS diode on cmc, which the OTA's controlled loads mirror. A common mode
above vcm therefore raises the load current, lifts the first-stage nodes and turns the second
stage down. Fixed and controlled loads together reach 1.4 times the input pair's current, so
the loop keeps its range with the outputs stuck high.

.. list-table::
   :header-rows: 1
   :widths: 16 30 54

   * - device
     - size
     - role
   * - xr1, xr2
     - rppd 0.5/88 um
     - sense resistors from outp and outn to the sense node, 45 kohm
   * - xc1, xc2
     - cap_cmim 8.2 um square
     - bypass across each sense resistor, 100 fF
   * - xm1
     - NMOS 16/1 um, 4 fingers
     - tail, 40 uA from the OTA's reference
   * - xm2
     - NMOS 6/0.5 um
     - error amplifier input on the sense node, drain on cmc
   * - xm3
     - NMOS 6/0.5 um
     - error amplifier input on vcm, drain on dump
   * - xm4
     - PMOS 12/1 um, 2 fingers
     - diode on cmc, half of each controlled load
   * - xm5
     - PMOS 12/1 um, 2 fingers
     - diode on dump, the vcm side's load
   * - xm6
     - PMOS 6/1 um
     - half of the vcm side's current into kick
   * - xm8, xm9
     - PMOS 6/1 um, NMOS 2/1 um
     - half of the sense side's current into an NMOS diode
   * - xm7
     - NMOS 8/1 um, 2 fingers
     - four times that copy, pulling kick down

kick rises when the vcm side carries more than four times the sense side's current, as it does
while the outputs sit far below vcm, and the OTA's pull-downs then bring its first-stage nodes
down. At balance the two sides carry equal currents and kick stays low. This path starts a
filter whose nodes all begin at 0 V, and the replica in reset, where the OTA is a follower.

Bank and bias
~~~~~~~~~~~~~

Each bank holds 33 fixed cap_cmim units of 35.4 fF and 2^k units for bit k. A PMOS switch at
the virtual-ground side connects each bit, and an off bit's free plate is tied to the OTA
output by a transmission gate, so it holds no charge and loads nothing. Because an off plate
sits on the output and an on plate on the summing node, the drawn array keeps every plate's
wiring away from the other plates and from the summing node, behind grounded tracks and
trunks (layout description). The bits then add to within the bank rows' limits (DNL 0.5 LSB,
INL 1 LSB, no falling step) at every corner, as the bank testbench measures on the extracted
core.

An rppd resistor of R/6.75 (13.5/38.4 um) sits between each OTA input and its bank, so the
bank's admittance is sC/(1 + sR_zC). This lead cancels the phase lag of an OTA whose
unity-gain frequency is only 8 to 14 times the cutoff. It is the unit's length at a wider
width, so it follows R, and R_zC follows the calibrated RC.

The ΣG/ωu capacitance differs between the stages, so an OTA slower or faster than typical
would still move the biquad's Q. A pad of 4R across Tow-Thomas B's summing nodes, one rppd of
four unit lengths, brings B's load toward A's. It carries no signal, since both its ends are
virtual grounds. The response then stays within 0.25 dB of the ideal third-order Butterworth
with the same gain and -3 dB point at every corner (shape row, trim testbench).

The bias is a beta multiplier with an rppd resistor and a start-up device. It gives ten separate 10 uA outputs,
one for each integrator half of the filter and the replica, one for the comparator and a
spare.

Layout
------

integrator_iq is drawn by one Magic Tcl script from the kit's device generators. The
capacitor array of the pair's four banks sits in the middle with a ring of dummy units. Rows
of I and Q units alternate, so both channels share one centroid, and each bit's units are
paired through the array's centre. The I half's OTA, CMFB and switches are placed on the left
and the Q half's on the right, as an exact mirror image. Grounded Metal5 lines run between the
rows of bottom plates. The document *Drawn core layout* describes the floorplan, the matching
and the ports.

.. include:: datasheet/tables.rst
   :start-after: .. begin core
   :end-before: .. end core

Curves
------

.. include:: datasheet/tables.rst
   :start-after: .. begin curves
   :end-before: .. end curves

Open items
----------

The items below stand in the sign-off configuration's pending list and are not met or not yet
built. The crossed corners, a 40-sample mismatch run of the trim testbench and the drift over
temperature are recorded in
the document *Records outside sign-off*.

.. include:: datasheet/tables.rst
   :start-after: .. begin pending
   :end-before: .. end pending
