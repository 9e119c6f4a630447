Design review
=============

The plan was reviewed twice before the circuits were drawn up, by readers who
had only the requirements and the plan. Each finding below is a case that
failed on paper, with the change it caused and the run that shows the change
holds. Runs named "at every corner" are part of the corner work and are listed
on the pending list until they pass there.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - The L3 and C3 tank resonates near 5.7 GHz, so it adds about 6 mS at
       6.5 GHz. A 50 ohm core reads 43 ohm at the pad, the trim then pulls the
       core to about 61 ohm, and trimmed S11 lands near -8 dB.
     - high
     - The filter is fitted with the core's own Yin(f) as its load, for pad
       readings from 45 to 55 ohm, with the pad susceptance at 6.5 GHz held
       under 2 mS.
     - ``make filter`` (fit against 45, 50 and 55 ohm readings), the trim and
       sparams benches.
   * - 2
     - With R3 = 400 ohm and about 55 fF on the M1 gate the boost pole sits near
       7 GHz, so Re(Yin) falls across the band and trimmed S11 misses.
     - high
     - gm3 of about 17 mS with R3 near 115 ohm (A = 2), so the boost pole is
       above 20 GHz. Core Re(Yin) was to stay within 5% over the band. It
       rises by 9.5% either side instead, through the CG drain load, and that
       is still open.
     - ``yin`` bench (``core_g_spread_pct``), s11_trimmed row.
   * - 3
     - NF at 3.1 GHz and ss_hot reaches 5.5 to 6.6 dB: a lossy L3 model, boost
       noise leaking where the filter's source impedance leaves 50 ohm, and the
       canceller's gm falling when hot.
     - high
     - Every lumped model holds its Q across the band, L3 is an off-chip
       down-bond with Q = 30, gm3 is raised and the M2 replica follows the
       trimmed reference.
     - noise_figure at ss_hot, with a breakdown of noise contributions at
       3.1 GHz (corner work).
   * - 4
     - Gain taken from the 3-port S-matrix puts 50 ohm on each follower and
       refers to the board-side wave, so a 16.5 dB pad gain reads 7 to 11 dB.
     - high
     - Gain is v(outp,outn)/v(rfin) with only the 150 fF loads. The S-matrix
       serves S11, K and delta alone.
     - ``test_gain_is_voltage_gain_not_s21`` in the measurement tests, and the sparams gain
       against the function gain at 6.5 GHz.
   * - 5
     - Three units in series against three in parallel gives RL1:RL2 = 9:1, so
       cancellation removes only a third of the CG noise.
     - high
     - RL1 is one rsil unit and RL2 three of the same unit in parallel.
     - Schematic now; LVS and noise on the extracted core with the layout.
   * - 6
     - M2's Miller capacitance puts 400 to 860 fF on the pad against the
       582 fF that C3 allows.
     - high
     - M2 is cascoded and sized at gm/ID of 8, and the pad and core are
       budgeted at 0.48 pF.
     - ``yin`` bench (``pad_node_pf``) at every corner.
   * - 7
     - Gin goes roughly as gm to the power 1.7, so a trim of (8 + code)/16
       leaves the pad at 56 to 65 ohm at ss_hot on the top code.
     - high
     - The trim is (3 + code)/11 of mid-scale, 0.27 to 1.64, about 9% a step.
     - trim bench at ss_hot with its code below 15 (corner work).
   * - 8
     - rsil spans 6.02 to 7.98 ohm/sq and 3100 ppm/K, so gain at 10.6 GHz drops
       to 11.9 dB both at ff_cold (low RL1) and at ss_hot (CG pole).
     - high
     - Gain is budgeted at ff_cold and bandwidth at ss_hot. The CG branch
       carries the CS peaking network scaled by N.
     - gain row at ff_cold and ss_hot.
   * - 9
     - With M2 following the trim, RL2 at 1.47 times nominal and 1.35 times the
       current drop 1.1 V of a 1.14 V supply at ss_hot.
     - high
     - A pMOS bleed from the trimmed reference carries a fixed share of M2's
       current.
     - Operating point at ss_hot, code 15, with M2's VDS (corner work).
   * - 10
     - The bias generator needs about 1.3 mA with 1:10 replicas.
     - low
     - Budget 1.3 mA, replicas at 1:20.
     - power row.
   * - 11
     - The mismatch rows were said to run at all four corners.
     - rejected
     - A row with samples and no corners runs at the typical corner alone.
     - none needed

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - The benches picked a new code at every corner, but a shipped part is
       trimmed once at 27 C and its pins then stay put. With a constant IREF,
       gm moves about 20% over temperature and Re(Zin) drifts to about 72 ohm
       hot and 37 ohm cold, outside the range the filter was fitted for.
     - high
     - The trim procedure reads the 16 codes at 27 C and 1.2 V on the corner's
       process and sample, and every bench then holds that code at the
       corner's own temperature and supply. With the code held, Re(Zin) stays
       between 46.0 and 51.3 ohm over the four corners in the trim bench, so
       no temperature slope was added to the reference. The case was not
       re-run at 120 C on a fast process, which no corner holds.
     - trim, sparams and noise at ss_hot, ff_cold and ss_cold.
   * - 2
     - The only configuration is of kind models, so the extracted core is
       never required: an LVS error or 30 fF of wiring on the CG output would
       pass.
     - high
     - A configuration of kind analog for lna_core, with the same corners and
       RF rows on the extracted core, comes with the layout. It is on the
       pending list until it passes.
     - lna_core analog configuration (not built yet).
   * - 3
     - S11 and K were taken with 50 ohm on each follower beside its 150 fF, so
       the output conductance seen through M1 and M2 differs from the real
       load, and the common mode always kept a 25 ohm damping.
     - high
     - S11 comes from the input impedance with only the 150 fF loads. K and
       delta come from a two-port whose output port floats between outp and
       outn, so the common mode sees only the 150 fF loads.
     - sparams bench, and ``test_differential_port_takes_outn_as_minus`` in the measurement
       tests.
