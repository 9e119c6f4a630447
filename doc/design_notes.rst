Design notes
============

Each entry is a failure met while designing, with its cause and the fix. Attempts
at a limit that is still missed are recorded at the end with their figures.

Gate capacitance three times the table's
----------------------------------------

The first gm/ID tables took Cgg from PSP's own ``cgg`` operating-point value and
gave an fT of 88 GHz at gm/ID = 10 and L = 0.13 um. The first core, sized from
them (M2 at 288 um), read 0.66 of the pad voltage on the M2 gate through a 1 pF
coupling capacitor, and the gate took 365 fF in an AC run where the table
promised 107 fF.

Cause: PSP's ``cgg`` is the intrinsic part only. The kit's subcircuit adds the
overlap and fringe capacitance outside it, which more than triples the gate
load of a short device.

Fix: the tables now take Cgg as gm/(2 pi fug), which gives fT = 26 GHz at
gm/ID = 10 and 37 GHz at gm/ID = 8. Every branch on the pad costs gm/(2 pi fT)
of pad capacitance whatever its coupling capacitor, so the 100 mS of M1, M2 and
M3 together needed fT above 33 GHz to stay inside the 0.48 pF pad budget. M2 and
M3 moved to gm/ID of about 8 (M2 200 um at 7.5 mA) and their coupling
capacitors to 2 pF and 1 pF, eight times the gate they drive.

Replica bias bent by DIBL
-------------------------

The first bias generator set vg1, vg3 and vg2 from plain diode-connected
replicas at 1:20. In a scratch bench with stand-in core devices, the core
currents then missed (3 + code)/11 by +22% at code 0 and -5% at code 15 at tt.

Cause: a diode replica runs at VDS = VGS, about 0.55 V, while M1 and M3 sit
near 1.0 V. At L = 0.13 um the drain voltage moves the threshold enough to
bend the trim.

Fix: a small pMOS shifter holds each of the M1 and M3 replica drains 0.2 V
below VDD and drives the replica gate, and the M2 replica sits under its own
copy of the cascode, so that it copies the VDS of M2. The worst trim error in
the bias bench (``signoff sim signoff/lna.toml bias``) is now 2.9% at tt, 1.3%
at ss_hot, 4.5% at ff_cold and 2.0% at ss_cold, after the start-up fix below
moved the shifter bias. The three loops were
checked for phase margin (61 degrees or more, crossovers from 12 to 146 MHz)
in a scratch deck that broke each loop at its replica gate. That deck was not
kept, so the loop stability is on the pending list.

Slow power-up of the bias
-------------------------

The first power bench read 5.6 mA of supply current 150 ns after the ramp and
15.5 mA at 300 ns, and the function bench, whose tone started at 100 ns, read
-33 dB.

Cause: the gate line of the replica shifters carried 1.35 pF to VDD and was
pulled down by one 4.7 uA sink unit, so it took about 150 ns to slew 0.5 V.
vg3 and vg2 stayed near ground until it arrived.

Fix: four sink units on that line, the shifter diode four times wider to keep
its current density, and 0.6 pF in place of 1.35 pF. The supply current now
settles within 1.5% by 150 ns (power bench, ``supply_start_ma`` against
``supply_ma``), and the function tone starts at 150 ns.

CG output too slow for the buffer
---------------------------------

With only shunt peaking and 120 um followers, the gain from the pad fell from
13.2 dB at 3.1 GHz to 5.6 dB at 10.6 GHz, in a scratch sparams run with ideal
bias voltages in place of the bias block.

Cause: the follower's Cgd and its partly bootstrapped Cgs loaded the 275 ohm
CG output with about 60 fF through the coupling capacitor, which put the pole
near 5 GHz.

Fix: followers cut to 48 um, and a series spiral between each drain and its
buffer input (1.5 nH on the CS side, 4.5 nH on the CG side) with 1.1 nH and
3.3 nH of shunt peaking. The spirals keep ZL1 = 3 ZL2. A scratch AC sweep of
the series and shunt spirals at 0.3 to 1.5 nH and 0.3 to 1.1 nH, with ideal
bias, picked the flattest pair.

Temperature lost at reset
-------------------------

The trim search first read Re(Zin) at the corner's own temperature, although
its deck set 27 C.

Cause: ngspice's reset reloads the deck, with the header's .temp, so an
``option temp`` given before the reset is lost.

Fix: every control block sets ``option temp`` again after each reset. Each
RF bench also repeats the operating point of its code at the trim conditions
and compares the supply current with the search's, so a deck that simulated
another sample or code fails.

Operating point only by stepping
--------------------------------

With the bias loops in place, the operating point converges through gmin or
source stepping at every code, and on some corners ngspice prints a singular
matrix warning before source stepping succeeds. The measurement runner first
took that warning as a failed run.

Fix: the runner now fails on an aborted analysis or an iteration limit, and
no longer on an intermediate singular matrix. A cleaner start for the
stepping (node sets on the bias lines) is still to be tried.

Recorded runs of the review findings
------------------------------------

These runs were made at tt with the design as committed. The corner figures
are from the same commands at the other corners.

.. list-table::
   :header-rows: 1

   * - Finding
     - Run
     - Result
   * - 1, filter against 45 and 55 ohm
     - ``make filter``
     - Worst S11 -10.20 dB at 45 and 55 ohm and -10.37 dB at 50 ohm, pad
       susceptance 1.0 mS at 6.5 GHz (``doc/filter_fit.txt``).
   * - 2, core Yin flatness
     - ``make yin``, ``core_g_spread_pct``
     - Re(Yin) rises from 18.1 mS at 3.1 GHz to 21.9 mS at 10.6 GHz, 9.5%
       either side of its mid value at tt (11.1% at ss_hot, 10.2% at ff_cold,
       7.6% at ss_cold). This misses the 5% aim at every corner. The CG input
       resistance goes as (1 + ZL/ro)/gm, and ZL falls above 8 GHz, so
       Re(Yin) rises there. The fitted filter still holds S11 to -10.2 dB.
   * - 4, gain from node voltages
     - ``test_gain_is_voltage_gain_not_s21``, sparams and function at tt
     - The sparams gain at 6.5 GHz is 16.16 dB and the function tone gain
       16.04 dB.
   * - 6, pad-node capacitance
     - ``make yin``, ``pad_node_pf``
     - 0.467 pF at tt, 0.470 at ss_hot, 0.455 at ff_cold and 0.454 at ss_cold,
       against 0.48 pF.

Open at the corners
-------------------

At code 15 the bias bench leaves a device out of saturation at every corner:
M2 (0.25 V of VDS, 23 mV short at tt, 19 mV at ff_cold) or the M2 replica's
shifter (68 mV short at ss_hot, 41 mV at ss_cold). A code that high is picked
only at slow corners, where the CS output has the least headroom, so this
belongs with review finding 9 and the bleed share.

Attempts at missed limits
-------------------------

Noise figure at tt against the stretch row of 4.5 dB, at 3.1 GHz where it is
worst (``signoff sim signoff/lna.toml noise --corner tt``):

1. First whole circuit: 5.26 dB. A per-device breakdown of ngspice's .noise
   at 3.1 GHz, in a scratch copy of the noise deck, gave the source 28% of
   the output noise, M2 15%, RL1 13%, the boost (M3 and R3) 9%, the buffer
   13% and the filter's own losses about 10%. The same breakdown on the
   current design gives the source 27% at 3.1 GHz and 41% at 6.1 GHz, so the
   band edge is about 1.8 dB worse than mid-band.
2. Buffer tails at L = 0.6 um to cut their noise current: 5.18 dB, but the
   worst-case gain fell from 14.35 to 13.85 dB. Not kept.
3. Wire and MIM bottom-plate estimates made consistent (1% of each MIM on its
   bottom plate, 5 to 25 fF a net): 5.38 dB, which is the current figure.

Gain at ss_hot (``sparams``): 10.4 dB at 10.6 GHz in the first run and 10.2 dB
now, against 12 dB. Noise figure at ss_hot (``noise``): 7.40 dB first and
7.47 dB now, against 5.5 dB. Both are corner work and have had no attempt of
their own yet.
