joist-lna datasheet
===================

joist-lna is a low-noise amplifier for 3.1 to 10.6 GHz, built as a hard macro
in IHP SG13G2 on 1.2 V sg13_lv devices. It sits in the receive channel of an
impulse-radar sensor chip, between a single-ended 50 ohm antenna input and a
differential mixer with 150 fF of input capacitance on each side.

The input stage is a common-gate device (M1) whose gate is driven by an
inverting common-source boost amplifier (M3 with R3), so the stage reaches 50
ohm at about half the current that a plain common-gate stage needs. A
common-source stage (M2 under its cascode M2C) senses the same pad voltage and
cancels the channel noise of M1 in the differential output, because its gm is
set near 3/Rs and the loads keep RL1 = 3 RL2. Peaking spirals sit between the
two drains and a pair of source followers, which drive the mixer. A bias block
sets every current from a 100 uA reference and a 4-bit trim code, and a level
loop in it holds the canceller's drain at 0.6 vdd by steering a bleed current
into the cascode source.

The input match is set after production test. The trim code is chosen once
from Re(Zin) at the pad and held on static pins, as described under Trim.

Block diagram
-------------

::

   antenna 50 ohm
        |
   board filter (L1 || C1, C2), bond wire 1 nH
        |
      rfin pad ---- L3 down-bond to ground, C3 MIM, pad capacitance
        |
        +-------------------------+
        |                         |
   lna_cg                     lna_cs
   M1 common gate             M2 canceller, M2C cascode
   M3 and R3 boost            RL2 (3 units)
   RL1 (1 unit)                   |
        | d1                      | d2
   series and shunt spirals   series and shunt spirals
        |                         |
        +------- lna_buf ---------+
                 source followers
                 |            |
               outp         outn   (150 fF mixer input each)

   iref, trim3..trim0 --> lna_bias --> vg1, vg3, vg2, vcas, bleed, buffer bias
                                  <--  d2 (level loop sense)

The drawn core (``lna_core``) contains ``lna_cg`` and ``lna_cs``. The spirals,
the buffer, the bias block and the pad MIM are placed outside it.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 30 44

   * - Pin
     - Direction
     - DC level
     - Where the level comes from
   * - rfin
     - input
     - 0 V
     - The L3 down-bond in the package ties the pad to ground. The M1 source
       current leaves the chip through it (0.72 mA at tt with code 7, in the
       operating-point record), so the down-bond must be present.
   * - outp, outn
     - output
     - 0.29 to 0.35 V common mode
     - The function bench's transient at the mid-scale code, one figure a
       corner in the table below.
   * - iref
     - input
     - 100 uA into the pin
     - The reference current is sunk by diode-connected devices in the bias
       block. The pin voltage is not recorded.
   * - trim3 to trim0
     - input, static
     - 0 V or vdd
     - The code is 8 trim3 + 4 trim2 + 2 trim1 + trim0, and mid-scale is
       code 8 (1000). The benches drive each pin through 1 kohm.
   * - vdd
     - supply
     - 1.2 V
     - Nominal supply. The corners run from 1.14 to 1.26 V.
   * - vss
     - ground
     - 0 V
     -

.. include:: datasheet_tables.rst
   :start-after: .. part pins
   :end-before: .. part trim

Operating conditions
--------------------

The corners below are those of the limits file, and every row holds at all of
them unless the row names fewer. The mismatch row runs 20 fixed-seed samples at
tt.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd (V)
     - Temperature (C)
     - Resistors, capacitors, HBT
   * - tt
     - tt
     - 1.2
     - 27
     - typical
   * - ss_hot
     - ss
     - 1.14
     - 120
     - wcs
   * - ff_cold
     - ff
     - 1.26
     - -40
     - bcs
   * - ss_cold
     - ss
     - 1.14
     - -40
     - wcs

The source is 50 ohm behind the board filter, and each output carries 150 fF
of mixer input. The reference current is 100 uA.

Performance
-----------

Every figure in this section comes from one whole sign-off run of
``signoff/lna.toml``, named in the lead sentence of each table. The netlist
column is read from each bench's ``cells.spice`` in the run folder, whose
header names ``lna_core`` as extracted by Magic and the buffer and bias block
as schematics. The sign-off's own tables call every row "schematic", because
the buffer and bias block have no layout, so we take the label from the run
folder instead. The RF rows are taken at the code that the trim procedure
picks, except the untrimmed S11 row (mid-scale code) and K and \|delta\|
(all 16 codes).

.. include:: datasheet_tables.rst
   :start-after: .. part rows
   :end-before: .. part pins

.. image:: plots/gain.png
   :alt: Voltage gain against frequency at every corner

.. image:: plots/s11.png
   :alt: S11 against frequency at every corner

.. image:: plots/noise_figure.png
   :alt: Noise figure against frequency at every corner

In the same run the worst gain lies between 7.7 and 8.5 GHz at every corner.
The worst noise figure lies at 10.6 GHz at tt, ss_hot and ss_cold, and at 3.1
GHz at ff_cold.

Trim
----

The trim code sets the common-gate and boost currents, and with them Re(Zin)
at the pad. Higher codes give more current and a lower resistance. The code is
picked once, at 27 C and 1.2 V:

1. Drive the pad with a small 6.5 GHz current, with the board filter removed
   and the down-bond in place.
2. Read Re(Zin) at the pad for every code from 0 to 15.
3. Keep the code whose reading is nearest 50 ohm, and hold it on the trim pins
   from then on.

The code is not changed with temperature or supply. The table below gives the
readings at the trim conditions with each corner's process models, and the
last line gives the chosen code's Re(Zin) at the corner itself. For example,
a slow die picks code 7 at 48.5 ohm, and the same code reads 55.1 ohm at
120 C and 1.14 V.

.. include:: datasheet_tables.rst
   :start-after: .. part trim
   :end-before: .. part stability

.. image:: plots/trim.png
   :alt: Re(Zin) at 6.5 GHz against trim code at every corner

Stability
---------

K and \|delta\| are taken on the differential two-port from 0.1 to 20 GHz at
every code. Note that the output port floats between outp and outn, so the
common mode sees only the 150 fF loads. The phase margin of the bias block's
replica loops is in the rows above.

.. include:: datasheet_tables.rst
   :start-after: .. part stability
   :end-before: .. part sweep

Linearity
---------

IIP3 is measured with two tones at 3 and 4 GHz and the product at 5 GHz, at
-30 dBm each, on transistors at every corner (rows above). A full-band sweep
needs too much transient time for the sign-off, so it is run on the
behavioural model by ``make linearity-sweep`` and plotted here when its
results are present.

.. include:: datasheet_tables.rst
   :start-after: .. part sweep
   :end-before: .. part unmet

Noise breakdown
---------------

The noise breakdown record (``doc/noise_breakdown.txt``) is written by ``make
noise-breakdown`` with ``CORNERS=tt,ss_hot``. It runs the schematic netlists at
the trimmed code, because the extracted core's devices are renumbered, and the
schematic core has no wire loads. Its figures therefore read lower than the
sign-off's at the top of the band (4.35 dB at 10.6 GHz at tt, against 5.59 dB
in the sign-off run above).

At tt the source resistor makes 28% of the output noise at 3.1 GHz and 41% at
6.5 GHz. Below the middle of the band the largest device is the canceller M2
(17% at 3.1 GHz), followed by RL1, the bias block's bleed and the boost device
M3. At 6.5 GHz the buffer followers, tails and gate feeds become the largest
group after the source (16%). At 10.6 GHz M1 rises to 11% and the spiral
resistances to 7%.

At ss_hot the source share falls to 22% at 3.1 GHz and 25% at 10.6 GHz, which
gives 6.63 dB and 6.12 dB in the record. The buffer group grows to 26% at 6.5
GHz and M1 to 16% at 10.6 GHz, so these two are where the hot corner loses
most.

Operating points
----------------

The operating-point record (``doc/operating_points.txt``) is written by ``make
oppoint`` on the schematic netlists at every corner. Each device is read 500 ns
after a 10 ns power-up ramp at the trimmed code and at codes 0, 8 and 15. Note
that the schematic core picks code 7 at tt, 6 at ss_hot and ss_cold and 7 at
ff_cold, one code below the extracted core at the last three corners.

At the trimmed code every device stays in saturation. The least margin (VDS -
VDsat) is 10.4 mV in the buffer tails at ss_hot, and the canceller stack keeps
39.8 mV (M2C at ss_hot). At code 15 the canceller stack runs out of headroom.
M2C has 6.4 mV left at tt and leaves saturation at ss_hot (-211.3 mV), because
the bleed runs out of current. No corner of the limits file picks a code above
8.

Power
-----

The power row of the sign-off gives 21.56 mW at tt with the mid-scale code,
from the power bench on the extracted core. The split by block below is from
the operating-point record at tt, code 8, on the schematic netlists, where the
supply reads 21.57 mW. Each block's figure is its drain current from vdd times
1.2 V, and the bias block's share is what the supply draws beyond the core and
the buffer.

.. list-table::
   :header-rows: 1

   * - Block
     - Power (mW)
   * - core, M1 branch
     - 0.94
   * - core, M3 branch
     - 2.08
   * - core, M2 stack through RL2
     - 4.76
   * - bias block, bleed into the M2 stack
     - 4.26
   * - buffer, both followers
     - 8.19
   * - bias block, reference, replicas and level loop with IREF
     - 1.34
   * - supply
     - 21.57

The bleed follows the code, so the trimmed code at tt (code 7) draws 20.36 mW
and code 15 draws 30.07 mW in the same record.

Layout
------

The drawn core measures 136.5 by 103.1 um (0.0141 mm\ :sup:`2`). ``make
layout`` draws it into ``build/gds/lna_core.gds`` with the kit's PCells, and
the figure is the bounding box printed by that build and read back from the
GDS at the commit of these tables. The core is checked by ``signoff run
signoff/lna_core.toml`` (DRC in the kit's deck and LVS against the schematic).
The spirals, the buffer, the bias block and the pad are not drawn yet, and
their wiring is an estimate in ``spice/lna.spice``.

.. image:: lna_core_layout.png
   :alt: Layout of the drawn core

Behavioural model
-----------------

A Verilog-A model of the amplifier (``model/lna.va``) covers gain, match,
noise and a third-order polynomial. The model and its agreement row (gain at
6.5 GHz within 1 dB of the extracted transistors) come from the model bench,
and the full-band IIP3 sweep comes from ``make linearity-sweep``. The
model and its bench are not part of the sign-off run above, so this datasheet
gives no model figures yet. The agreement row stands as not measured.

Unmet rows and open items
-------------------------

.. include:: datasheet_tables.rst
   :start-after: .. part unmet
   :end-before: .. part end
