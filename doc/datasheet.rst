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
       current leaves the chip through it (0.74 mA at tt with code 8, in the
       operating-point record), so the down-bond must be present.
   * - outp, outn
     - output
     - 0.29 to 0.35 V common mode
     - The function bench's transient at the mid-scale code, one figure a
       corner in the table below.
   * - iref
     - input
     - 100 uA into the pin
     - Diode-connected devices in the bias block sink the reference, each in
       series with a switch whose gate is vdd. The pin therefore sinks the
       reference only once vdd is up. IREF must come from a source on vdd
       that cannot drive the pin above vdd (a pMOS mirror, for example), and
       must never be applied while vdd is off. The benches draw IREF from
       vdd. The pin voltage is not recorded.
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

The corners below are those of the limits file, and every row applies at all of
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

The specification's ranges also take in the ff process at 120 C and 1.14 V,
which none of these corners holds. Re(Zin) after trim and the tone gain are
run there as rows of the project's own and are met. The gain and
noise-figure rows miss there, as the open items below say.

The source is 50 ohm behind the board filter, and each output carries 150 fF
of mixer input. The reference current is 100 uA.

Every figure is taken with an ideal vdd and vss. The macro holds no
decoupling, and its shunt spirals return to vdd, so vdd and vss carry signal
current. The chip must give the macro a decoupled supply and a low-inductance
ground, and the trim code must be read with both in place. With bond-wire
inductance in vdd and vss and no decoupling, the amplifier is no longer
unconditionally stable and can oscillate.

Performance
-----------

Every figure in this section comes from one whole sign-off run of
``signoff/lna.toml``, named in the first sentence of each table. It is the
clean-clone run of 8059a93 that the README quotes. The tables name the tree at
which they were generated (6ecfc95), whose inputs are those of the run. The
netlist column is read from each bench's ``cells.spice`` in the run folder,
whose header names ``lna_core`` as extracted by Magic and the buffer and bias
block as schematics. The sign-off's own tables call every row "schematic",
because the buffer and bias block have no layout, so we take the label from the
run folder instead. The RF rows are taken at the code that the trim procedure
picks, except the untrimmed S11 row (mid-scale code) and K and \|delta\| (all
16 codes).

.. include:: datasheet_tables.rst
   :start-after: .. part rows
   :end-before: .. part pins

.. image:: plots/gain.png
   :alt: Voltage gain against frequency at every corner

.. image:: plots/s11.png
   :alt: S11 against frequency at every corner

.. image:: plots/noise_figure.png
   :alt: Noise figure against frequency at every corner

In the same run the worst gain lies between 8.0 and 8.8 GHz at every corner.
The worst noise figure lies at 3.1 GHz at tt, ff_cold and ss_cold, and at
10.6 GHz at ss_hot.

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
a slow die picks code 10 at 49.7 ohm, and the same code reads 50.1 ohm at
120 C and 1.14 V and 52.1 ohm at -40 C and 1.14 V.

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
   :end-before: .. part model

Linearity
---------

IIP3 is measured with two tones at 3 and 4 GHz and the product at 5 GHz, at
-30 dBm each, on transistors at every corner (rows above). A sweep across the
whole band needs too much transient time for the sign-off, so ``make
linearity-sweep`` runs it on the behavioural model, fitted at each corner in
the same command, with two tones 100 MHz apart and the first stepped from 3.1
to 10.4 GHz. The figures below are from its run at a1894d9, at the codes of
the sign-off run. The record (``doc/linearity_sweep.txt``) repeats three
points on the transistors at tt. There the model reads 0.3 dB low at 3.3 GHz,
1.5 dB high at 6.8 GHz and 2.9 dB high at 10.6 GHz, where the macro gives
-1.74 dBm. The model's two cubics are taken at mid-band, so it misses the way
the transistors' own nonlinearity grows towards the top of the band. Even so
the macro keeps more than 8 dB over the -10 dBm limit at 10.6 GHz at tt, and
the sign-off rows at 3 to 5 GHz hold at every corner.

.. include:: datasheet_tables.rst
   :start-after: .. part sweep
   :end-before: .. part unmet

The 1 dB compression point of the model, for one tone stepped in 1 dB steps
through the filter (same record):

.. list-table::
   :header-rows: 1

   * - Corner
     - 3.1 GHz (dBm)
     - 6.5 GHz (dBm)
     - 10.6 GHz (dBm)
   * - tt
     - -7.63
     - -7.79
     - -8.15
   * - ss_hot
     - -9.41
     - -9.52
     - -9.54
   * - ff_cold
     - -6.43
     - -7.68
     - -7.67
   * - ss_cold
     - -8.84
     - -9.06
     - -9.61

These are the model's figures, and the model holds no bias shift, because its
cubics are memoryless. On transistors the bias shifts under a large tone and
the part compresses at a lower input level, so the table is no bound for the
part. No bench of the project measures the part's own compression.

Noise breakdown
---------------

The noise breakdown record (``doc/noise_breakdown.txt``) is written by ``make
noise-breakdown`` with ``CORNERS=tt,ss_hot``, and the figures below are from
its run at a1894d9. It runs the schematic netlists, because the extracted
core's devices are renumbered, and the schematic core has no wire loads. The
schematic core picks code 7 at tt and 9 at ss_hot, one code below the
extracted core. Its figures therefore differ from the sign-off's. At tt it
reads 5.78 dB at 3.1 GHz and 4.73 dB at 10.6 GHz, against 5.71 dB and 5.41 dB
in the sign-off run above.

At tt the source resistor makes 26% of the output noise at 3.1 GHz and 38% at
6.5 GHz. At 3.1 GHz the largest device is the canceller M2 (15%), followed by
the bias block's bleed (10%), RL1 and the boost device M3. At 6.5 GHz the
buffer followers, tails and gate feeds are the largest group after the source
(16%). At 10.6 GHz M1 rises to 9% and the spiral resistances to 5%.

At ss_hot the source share falls to 21% at 3.1 GHz and 24% at 10.6 GHz, which
gives 6.74 dB and 6.17 dB in the record. The bleed makes 13% at 3.1 GHz, the
buffer group grows to 24% at 6.5 GHz and M1 to 13% at 10.6 GHz, so these are
where the hot corner loses most.

Operating points
----------------

The operating-point record (``doc/operating_points.txt``) is written by ``make
oppoint``, and the figures below are from its run at a1894d9. It reads the
core as extracted, with the buffer and bias block as schematics, at every
corner. Each device is read 1000 ns after a 10 ns power-up ramp at the trimmed
code and at codes 0, 8 and 15. The trimmed codes are those of the sign-off
run: 8 at tt, 10 at ss_hot and ss_cold, and 6 at ff_cold.

At every corner and at each of these codes the core devices, the followers,
their tails and the bleed stay in saturation. The least margin (VDS - VDsat)
is 10.4 mV, in the buffer tails at ss_hot. The canceller stack keeps 102.5 mV
or more at every code shown, the least in M2C at ss_hot and code 15. The bias
block's own devices are read by the bias bench, and a few of them leave
saturation. They are listed under open items below.

Power
-----

At tt with the mid-scale code the macro draws 17.82 mA, or 21.39 mW, 1000 ns
after the power-up ramp (operating-point record). By then every node is within
1 mV of its DC level, which the function bench reaches by 377 ns at tt in the
sign-off run. The power row of the sign-off
reads less, because its bench averages the supply current from 250 to 300 ns,
before it has settled. The current is still rising there, from 13.75 mA over
150 to 200 ns to 17.11 mA over 250 to 300 ns (``signoff sim signoff/lna.toml
power --corner tt`` at a1894d9). The settled figure is the one to budget for,
and it meets the 24 mW limit too.

The split by block below is from the same record at tt, code 8. Each block's
figure is its drain current from vdd times 1.2 V, and the bias block's share
is what the supply draws beyond the core, the bleed and the buffer.

.. list-table::
   :header-rows: 1

   * - Block
     - Power (mW)
   * - core, M1 branch
     - 0.88
   * - core, M3 branch
     - 1.94
   * - core, M2 stack through RL2
     - 4.56
   * - bias block, bleed into the M2 stack
     - 3.78
   * - buffer, both followers
     - 8.19
   * - bias block, reference, replicas and level loop with IREF
     - 2.04
   * - supply
     - 21.39

The bleed follows the code, so code 0 draws 13.04 mW and code 15 draws
28.78 mW in the same record.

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

The Verilog-A model ``model/lna.va`` stands for the macro at one corner and
one trim code. It has the macro's signal pins (rfin, outp, outn, vdd, vss) and
reads as its equations:

* the input admittance Yin(s) = gin + s cin + (yn0 + yn1 s)/(1 + yd1 s + yd2 s^2),
  which sets the match with the board filter;
* a noise voltage in series with the sensed pad voltage, whose density is a
  white part plus parts rising as f^2 and falling as 1/f^2;
* a cubic term c3 of the sensed pad voltage (the core);
* the open-circuit differential gain, a fixed 100 MHz coupling corner times
  three second-order sections with real coefficients;
* a cubic term c3out of that open-circuit output (the buffer);
* an output resistance rout on each side around the common-mode level vcm,
  which with the 150 fF loads outside gives the buffer's pole, and the supply
  current idd.

OpenVAF compiles it in ``make model``. The ``model`` bench fits it in every
sign-off run at each corner: after the trim search it simulates the core with
its spirals, pad and bias at the trimmed code, and the buffer alone into its
150 fF loads, each through its own drive, and joins the two in Python with the
buffer loading the spirals. The gain sections come from a vector fit of that
joined response from 1 to 16 GHz. The noise source makes up what the joined
blocks add to the model's own noiseless figure, which already carries the
source and the filter. The two cubics come from stepped tones at 6.5 and 6 GHz.

The bench then runs the model in ngspice beside the assembled macro on
transistors, with the core extracted. Its ``gain_error_db`` (the
model_agreement row) checks that the blocks, characterised apart, compose into
the assembled circuit. It is not an independent prediction, because the core's
own transfer is one of the fitted inputs, and a block slip moves the model with
it (the buffer fault of the design notes moves the model's gain too). The table
gives the model's figures beside the macro's from the same run.

.. include:: datasheet_tables.rst
   :start-after: .. part model
   :end-before: .. part sweep

The model follows the gain only from about 1 to 16 GHz, so it is not meant
for K or \|delta\| and says nothing at DC beyond its supply current. Its noise
source is referred for the board filter's source impedance, because the
macro's noise depends on that impedance through the cancellation.

Verification
------------

Every figure in the tables comes from ``signoff run signoff/lna.toml`` on the
tree named in their lead sentences, and ``signoff run signoff/lna_core.toml``
checks the drawn core alone (DRC, LVS, its gain row and a planted layout
fault). The macro's configuration also plants two circuit faults in copies of
the project: the buffer's coupling MIMs drawn a tenth of their area, caught by
function_typical, and the M2 replica loop's compensation MIM drawn a hundredth
of its area, caught by bias_loop_stability. Both were caught in the run above.
The design notes keep each failure met during the design with its cause and
fix, and the attempts at the rows that are still missed.

Unmet rows and open items
-------------------------

.. include:: datasheet_tables.rst
   :start-after: .. part unmet
   :end-before: .. part end
