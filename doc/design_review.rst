Design review
=============

The plan was reviewed twice before the circuits were drawn up, by readers who
had only the requirements and the plan. The first whole circuit and the plan
for the corners and the layout were reviewed the same way afterwards. Each
finding below is a case that failed, with the change it caused and the run
that shows whether the change holds. The results of the runs marked "corner
work" in the first two tables are in the table after the review of the first
whole circuit.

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
     - A configuration of kind analog for lna_core (DRC, LVS, extraction and
       the gain row with the core extracted), and every row of the macro
       simulates the extraction.
     - ``signoff run signoff/lna_core.toml``: DRC and LVS pass, the gain row
       misses at ss_hot and is pending.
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

Review of the first whole circuit
---------------------------------

A reader who had no part in the design ran an independent deck of the macro
at tt and ss_hot with the trimmed code, and read the landed netlists, benches
and sign-off set-up. Each finding below names the run that now covers it and
what that run gave.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Run and result
   * - L1
     - At ss_hot and the trimmed code the CS cascode is in triode (M2C at
       -151 mV of VDS - VDsat, d2 at 0.374 V), which costs about 1.1 dB of
       gain and 1 dB of NF at 10.6 GHz.
     - high
     - A level loop holds d2 at 0.6 vdd by steering a bleed into the cascode
       source, so the drop across RL2 no longer follows rsil or the code.
     - ``make oppoint`` (schematic): M2C +40 mV at ss_hot and the trimmed code 6,
       -19 mV at code 8. On the extracted core at code 7, d2 sits at 0.59 V
       against its 0.66 V target, because the bleed reaches its current limit.
       A 250 um bleed holds the target but costs 0.07 dB of NF at tt and
       0.25 dB at ss_hot (scratch run), so it was not kept.
   * - L2
     - With the code held from 27 C, gm2 falls 17% at ss_hot, so the CG noise
       returns and the gain falls at every frequency.
     - high
     - Tried, not kept: raising the M2 current by 20% at ss_hot moved the NF
       at 3.1 GHz by 0.02 dB and the worst gain by 0.2 dB, because the loss
       there came from the cascode in triode (L1) and the bandwidth (L3). A
       sloped reference for all trimmed currents is recorded in the design
       notes.
     - ``make oppoint``: gm2 at the trimmed code is 57.6 mS at tt and 47.9 mS
       at ss_hot. ``make noise-breakdown``: M2 is 17.0% of the output noise
       at 3.1 GHz and tt, 17.6% at ss_hot (schematic core). Open, with the ss_hot rows.
   * - L3
     - The bandwidth collapses at ss_hot (15.1 dB at 3.1 GHz, 10.2 dB at
       10.6 GHz), because the peaking was chosen at tt.
     - high
     - Shunt spirals swept at ss_hot with the spiral capacitance in place,
       stronger followers, the CS series network balanced by 100 fF at b2.
     - gain row on the extracted core: 14.36 dB at ff_cold, 10.24 dB at
       ss_hot, missed and pending.
   * - L4
     - NF is worst at 3.1 GHz, with 0.12 dB of margin at tt, and only a
       scratch breakdown existed.
     - high
     - A kept noise breakdown by device at 3.1, 6.5 and 10.6 GHz.
     - ``make noise-breakdown``: at 3.1 GHz and tt the source is 28.2% of the
       output noise, M2 17.0%, the filter 9.9%, the buffer 9.4%, RL1 8.4%,
       the bias block (mostly the bleed) 7.5% (schematic core). NF row on the
       extraction: 5.59 dB at tt and 7.58 dB at ss_hot, missed and pending.
   * - L5
     - The spiral models carry no capacitance.
     - medium
     - Every spiral is the ``spiral`` model with 33 fF sqrt(L/1 nH) to the
       substrate from a footprint estimate written beside it.
     - gain row at ss_hot with the estimate in place (see L3).
   * - L6
     - The pending reasons for gain and M2 headroom named the wrong causes.
     - low
     - Reasons rewritten from the runs.
     - signoff/pending.
   * - L7
     - Power-up is not settled when the function tone starts.
     - medium
     - The tone starts at 350 ns, and the function bench prints the settling
       time of d1, d2 and both outputs and fails when one settles after the
       tone starts.
     - function bench: the slowest node settles at 224 ns at tt, 245 ns at
       ss_hot, 212 ns at ff_cold and 256 ns at ss_cold.

The first review's runs that belong to the corner work:

.. list-table::
   :header-rows: 1
   :widths: 10 45 45

   * - #
     - Run
     - Result
   * - 3
     - noise breakdown at 3.1 GHz and ss_hot
     - NF 6.63 dB at 3.1 GHz on the schematic, source 21.7%, M2 17.6%,
       buffer 13.7% (``make noise-breakdown``); 7.58 dB at 10.6 GHz on the
       extraction.
   * - 7
     - trim bench at ss_hot, code below 15
     - code 7 on the extracted core (6 on the schematic), Re(Zin) 55.13 ohm,
       missed and pending.
   * - 8
     - gain row at ff_cold and ss_hot
     - 14.36 dB at ff_cold, 10.24 dB at ss_hot on the extraction.
   * - 9
     - operating point at ss_hot, code 15, with M2's VDS
     - ``bias`` bench at ss_hot, code 15: the CS stack is 152 mV out of
       saturation (bleed out of current). Slow dies pick codes 6 to 8.

Review of the corner-closure and layout plan
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Run and result
   * - P1
     - Deleting the core's wire estimates once it is drawn would also delete
       the only estimate of the wiring outside it.
     - high
     - The outside wiring (pad to core, d1 and d2 to the spirals, the spirals
       to the buffer, top1, top2 and the bleed line) is estimated on the
       macro's nets in ``spice/lna.spice`` from a floorplan written beside it.
       The filter and pad MIM are refitted to the extracted core's Yin.
     - ``make yin`` on the extraction: pad node 0.494 pF at tt.
       ``make filter``: worst S11 -10.65 dB over pad readings of 45 to
       55 ohm. Gain and NF at ss_hot on the extraction: 10.24 dB and
       7.58 dB, pending. The rsil bodies, which the extraction leaves out,
       are estimated on the load ends.
   * - P2
     - The core's own configuration lists lna_core alone, so its gain bench
       would find no buffer or bias.
     - medium
     - The bench takes ``--schematic lna_buf,lna_bias`` and prints "core
       extracted, buffer and bias schematic".
     - ``signoff run signoff/lna_core.toml``: 12.55 dB at tt, 10.24 dB at
       ss_hot (pending), 14.36 and 13.57 dB at ff_cold and ss_cold.
   * - P3
     - The replica loops close inside lna_bias, so a plain deck cannot break
       them.
     - medium
     - ``loops`` is a command bench that probes each loop in its own copy of
       the bias netlist, and the level loop is one more entry.
     - bias_loop_stability row: 66.0 degrees at least (ff_cold), met at every
       corner; the level loop alone has about 90 degrees.
   * - P4
     - Once the core is drawn, a fault patched into its schematic is never
       simulated.
     - high
     - Core faults patch the layout script and rebuild with ``make layout``.
     - layout fault of ``signoff/lna_core.toml``. The two circuit faults of
       ``signoff/lna.toml`` sit in the buffer and bias schematics and are
       caught by function_typical and bias_loop_stability; the buffer fault
       moves the model bench's own gain at 6.5 GHz from 12.79 to 8.00 dB at
       tt while model_agreement stays met (0.23 dB), as the finding expected.
   * - P5
     - Swapping identical load units changes nothing, so it catches nothing.
     - medium
     - The layout fault leaves the last RL2 unit unconnected.
     - fault ``rl2_unit_open``: caught by LVS in ``signoff run
       signoff/lna_core.toml``.

Review of the drawn and modelled macro
--------------------------------------

A reader ran the macro with the extracted core at tt and ss_hot beside the
sign-off and a set of one-change runs at code 7. The findings and the runs
that now cover them are below. E2, E5 and the second half of E6 belong to the
noise and layout work that follows, and stand on the pending list until then.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Run and result
   * - E1
     - The rsil body capacitance was counted twice, once by the kit's card
       and once by estimates on the load ends.
     - high
     - The four estimates and their pending row are gone.
     - ``signoff sim signoff/lna.toml rsil_unit --corner tt``: 7.21 fF from
       the driven end to bn. NF on the extracted core with the bias of the
       time: 5.59 to 5.48 dB at tt and 7.58 to 7.23 dB at ss_hot.
   * - E2
     - The follower feed is in triode and the buffer tails are as noisy as
       the followers.
     - high
     - Open, with the noise work (pending row ``buffer-bias``).
     - not run yet
   * - E3
     - At ss_hot the level loop ran at its limit at the trimmed code and
       M2C left saturation at code 8, while the loops bench passed.
     - high
     - The bleed is driven through mirrors down to a 0.1 V gate and is
       180 um at L = 0.13 um; vcas sits one M2C VGS above 0.34 vdd. The
       loops bench fails the level loop when d2 sits more than 5 mV under its
       target.
     - ``make oppoint`` on the extracted core: M2 and M2C keep 102 mV or more
       at codes 0, 8, the trimmed code and 15 at every corner. The loops
       bench fails the old bias at ss_hot, code 8 (0.558 V against 0.684 V).
       The NF cost of the stronger bleed is in the design notes.
   * - E4
     - The trim pins had no pulls, so an open pin left the code undefined.
     - medium
     - Weak pulls make an open pin read code 8.
     - ``signoff sim signoff/lna.toml bias``: ``open_pins_error_pct`` below
       6e-5 % at every corner, 54.6% with the pulls taken out.
   * - E5
     - The core's wiring is not sized for its currents.
     - high
     - Open, with the redrawn core (pending row ``core-current-density``).
     - not run yet
   * - E6
     - The records ran on the schematic core.
     - medium
     - The operating-point record reads the extracted core, its fingers
       grouped by their nets, and names the netlist. The noise breakdown
       still runs on the schematic (pending row ``noise-breakdown-extracted``).
     - ``make oppoint`` (``doc/operating_points.txt``).
   * - E7
     - Re(Zin) rose 15% from 27 C to 120 C with the code held.
     - high
     - A constant-gm cell against rppd and a translinear ratio stage after
       the trim mirror hold gm over temperature.
     - zin_trimmed at the sign-off run of f4f6615: 50.36, 52.59, 48.47 and
       55.92 ohm at tt, ss_hot, ff_cold and ss_cold, and 52.54 ohm at the
       ff, 120 C, 1.14 V crossing. ss_cold misses because the cell current
       follows the supply (three attempts in the design notes).
   * - E8
     - The kit's rfmode=1 puts 41 ohm at a 100-finger gate, and rfmode=0
       about 0.5 ohm whatever the size.
     - low
     - rfmode=0 is kept. The gate resistance of each device is estimated
       from its drawn fingers (M1 2.6, M3 1.3, M2 and M2C 0.5 ohm), and no
       resistor is placed.
     - A scratch run of the schematic core with the excess in series with
       the gates: worst NF at tt 5.487 to 5.505 dB.

Review of the worst-corner plan
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Run and result
   * - W1
     - The NF budget started from tt although the ss process already misses
       at 27 C.
     - high
     - The budget is set on the ss process at 27 C and 1.14 V, per frequency.
     - Open, with the noise work.
   * - W2
     - A quiet bleed and quiet tails cannot be sized at 1.14 V with the hot
       currents.
     - high
     - They are to carry signal. The present bleed is sized for headroom
       and costs NF (design notes).
     - Open, with the noise work.
   * - W3
     - A mirror cannot copy a constant-gm cell into a trimmed current, the
       cell has a zero-current state, and the match needs gm1 and gm3 within
       2%.
     - high
     - IREF, then the trim mirror, then a ratio stage that multiplies by the
       cell current over IREF. The cell has a start-up device, and its loop
       and the ratio stage's loops are in the loops bench.
     - startup row: 100.0% after a 10 ns and a 1 ms ramp at every corner,
       start-up device at most 3 nA. bias_loop_stability: 47.0 degrees at
       least, cell loop gain at most -5.4 dB. ``make oppoint``: gm1 and gm3
       within 3.8% at code 8, 6.8% at code 15 (aim 2%), gm2 within 4.5%.
   * - W4
     - Failing a loop that sits at a limit would fail the idle bleed, and
       the straps were to be sized at the wrong corner.
     - high
     - Only a bleed at full drive with d2 below its target fails. The strap
       sizing is open with the redrawn core.
     - loops bench: the level loop holds or idles at codes 0, 8 and 15 at
       every corner.
   * - W5
     - The work was too long for one order, and the crossing was to be run
       once and dropped.
     - high
     - The work is split in three. The ff, 120 C, 1.14 V crossing is kept as
       the rows zin_trimmed_fast_hot and function_fast_hot.
     - 52.54 ohm and 12.78 dB at the sign-off run of f4f6615.

Review of the slope stage
-------------------------

A reader ran a clean clone's CI, an independent deck of the macro with the
extracted core, the node gains from the pad at every corner, a noise breakdown
of the extracted netlist and a 1.5 us power-up at ss_cold. The gains, the
power-up and the CI time were taken up by the next pieces of work, and each
row gives the run that answers it or the pending row that keeps it open.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Run and result
   * - S1
     - About 10 dB lie between the ideal gain and the output: the CS path
       trails the CG path at 0.5 GHz, the networks droop 3.7 dB to 8 GHz at
       tt and the followers lose 2.8 to 5.0 dB.
     - high
     - A gain budget by stage and a node-gain record (``make node-gain``,
       ``doc/node_gain.txt``), which the noise work and the redrawn core
       meet.
     - Record made at b884f60 on the extracted core at the trimmed codes. At
       0.5 GHz d2 trails d1 by 1.2 to 2.5 dB, b1 - b2 droops from 19.91 dB at
       0.5 GHz to 16.25 dB at 8 GHz at tt and from 21.69 to 15.06 dB at
       ss_hot, d1 falls to -27.2 dB at 8 GHz at tt, and the followers lose
       2.76 to 4.96 dB from 3.1 to 10.6 GHz at the four corners, against
       2.5 dB. The budget stays open (pending ``gain-by-stage``).
   * - S2
     - d2 sits 25 mV low from 300 to 620 ns at ss_cold, so the function row
       there is read off its operating point.
     - high
     - The function bench judges every node against a DC level that the
       operating point and a 3 us power-up agree on within 1 mV, and fails
       when a node lies more than 1 mV from it at the tone's start. The slow
       node at ss_cold is the level amplifier's output, which slews from vdd
       on 3.7 pF before the bleed turns on. The tone starts at 800 ns (design
       notes, "Bias settling against DC").
     - Clean-clone run of 3a3d059: every node within 0.01 mV of its DC level
       at the tone's start at every corner and the crossing; the slowest node
       settles at 377, 464, 317 and 494 ns at tt, ss_hot, ff_cold and ss_cold
       and 445 ns at the crossing; tone gain 12.22 dB at ss_cold. The aim of
       300 ns stays open (pending ``power-up-settling``).
   * - S3
     - CI takes about 70 minutes, most of it in the function bench.
     - high
     - 2 ps steps only from the tone's start, the gain checked against a
       2 ps run, and trim searches seeded along a chain of codes (design
       notes, "CI time").
     - Closed: the clean-clone ``.ci/run`` of d2dae80 took 14 min 24 s on 8
       cores and that of 3a3d059 13 min 45 s. Against a 2 ps run the tone
       gain differs by 0.00017 dB (tt, tone at 300 ns) and by less than
       0.0001 dB (tt, tone at 800 ns). ``make cpu-time`` gives 75.9 minutes of
       ngspice CPU over the benches of the run of 3a3d059
       (``doc/cpu_time.txt``).
   * - S4
     - The tone gain at the mid-scale code at ss_hot fell from 11.13 to
       10.00 dB, because the plain cell loses about 7.5% at 1.14 V on the ss
       process.
     - high
     - The cell under cascodes with a wide-swing pMOS mirror (design notes,
       "Cell under cascodes"). The mid-scale currents at every corner against
       tt at 27 C are in the operating-point record.
     - ``make cell-states``: the cell moves at most 0.86% from 1.14 to
       1.26 V at every process and temperature. In the clean-clone run of
       f8aa3e2 the mid-scale tone gain reads 10.20 dB at ss_hot (still
       missed, on bandwidth) and 12.14 dB at ss_cold, and Re(Zin) after trim
       51.26 to 53.10 ohm at the corners and 52.97 ohm at the crossing.
   * - S5
     - The bleed is the largest noise source after M2 on the extracted core,
       and the followers and tails are 26% at 6.5 GHz at ss_hot.
     - high
     - A bleed quiet in band and a quieter buffer.
     - Open (pending ``bleed-noise``, ``buffer-bias``).
   * - S6
     - xrcas and xrcastop were reported outside the rppd model's vmax.
     - medium
     - No solved point comes near the model's vmax of 9.9e9 V: a lone rppd
       with every terminal driven warns only with its ends above 1e10 V. The
       warnings came from the iterates of failed gmin steps, which options
       and fixed nodesets only moved. Every operating point is now solved
       from nodesets at the last point of a transient power-up, and a vmax
       or jmax line fails the run (design notes, "Resistor vmax warnings in
       the bench logs").
     - Closed: ``signoff sim signoff/lna.toml BENCH --corner tt --samples 0``
       of every command bench, and trim at ss_cold and its crossing, left no
       warning and no gmin step in any log; the clean-clone run is in the
       README.
   * - S7
     - The slope stage's cell loop had 47.0 degrees at ff_cold, code 15.
     - medium
     - A zero resistor in series with the cell loop's capacitor (design
       notes, "Slope cell loop margin at code 15"). Every bias loop has 55
       degrees or more at every corner and code (the locked limit stays 45).
     - ``signoff sim signoff/lna.toml loops --corner
       tt,ss_hot,ff_cold,ss_cold``: least margin 66.4, 68.9, 62.6 and
       65.7 degrees, and the constant-gm cell's positive loop at most
       -4.6 dB at every frequency.
   * - S8
     - The extracted core holds 27 fF from the bleed node to d2 across M2C.
     - low
     - The redrawn core.
     - Open (pending ``bleed-d2-capacitance``).

Review of the slope-stage plan
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Run and result
   * - R1
     - A false operating point passes the start-up row: the row had only a
       lower bound, the ramps ran at mid-scale only, and every RF bench
       starts from a bare operating point.
     - high
     - The cell-state record lists every state of the cell from a sweep
       broken at its mirror. Every bench that starts from an operating point
       checks the cell current after each operating point against the right
       state's band from that record (``joist_lna/cell.py``). The startup row
       is bounded at 95 and 105% at codes 0, 8 and 15 after both ramps, and
       its DC reference is checked against the same band. The function
       bench checks every node against a DC level that its operating point
       and a 3 us power-up agree on.
     - ``make cell-states``: one state at every process, temperature and
       supply. startup row: 99.99 to 100.02% at every corner in the
       clean-clone run of f8aa3e2. Function bench: every node within 1 mV of
       its DC level at the tone's start at every corner and the crossing
       (clean-clone run of 3a3d059); the operating point and the power-up
       agree to better than 0.001 mV on every node with a DC path.
   * - R2
     - A bleed gated from rfin would break the canceller.
     - high
     - No signal on the bleed's gate. The bleed is to be made quiet in band.
     - Open (pending ``bleed-noise``).
   * - R3
     - The bias bench checks a fixed list of devices and retypes a 48/40 um
       buffer.
     - high
     - The bias bench runs the whole macro (extracted core, lna_buf) and reads
       VDS - VDsat of every MOS of lna_bias from the netlist at codes 0, 8 and
       15, with a table of named exceptions (unit switches, off units, the
       translinear tail and follower sinks in triode, the start-up devices,
       the level amplifier while the bleed idles, the trim-pin pulls).
     - ``signoff sim signoff/lna.toml bias --corner
       tt,ss_hot,ff_cold,ss_cold --samples 0`` reads all 173 devices. After
       the translinear loop's change xrb and xrbc are saturated everywhere;
       so is the level amplifier's tail on a diode of its own; the misses
       left are xpfollower (-85.6 mV at ss_hot), xpcas, xncascode, xm2rep and
       xshift2 at ss_hot, code 15, and xcn2 at ff_cold (design notes, "Bias
       bench on the whole macro"; pending ``bias-saturation``,
       ``bias-m2-headroom``, ``buffer-bias``).
   * - R4
     - A tail driven from the opposite input adds about 120 fF to b1 or b2.
     - high
     - Every gate added there is costed in gain first.
     - Open (pending ``buffer-bias``).
   * - R5
     - CI under 35 minutes is looser than the specification's aim of 30.
     - medium
     - At most 30 minutes on 8 cores, with a table of CPU time per bench and
       corner (``make cpu-time``, design notes, "CI time").
     - Closed: the clean-clone ``.ci/run`` of d2dae80 took 14 min 24 s on 8
       cores and that of 3a3d059 13 min 45 s. Against a 2 ps run the tone
       gain differs by 0.00017 dB (tt, tone at 300 ns) and by less than
       0.0001 dB (tt, tone at 800 ns). ``make cpu-time`` gives 75.9 minutes of
       ngspice CPU over the benches of the run of 3a3d059
       (``doc/cpu_time.txt``).

Review of the documents
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Run and result
   * - D1
     - The datasheet gave an earlier run, and no document stated the IREF
       source, the decoupling, the model-only compression or the crossing's
       gain and NF misses.
     - medium
     - Datasheet and README state them.
     - Tables from the clean-clone run of 8059a93.
