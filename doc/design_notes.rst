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

Spirals without capacitance
---------------------------

The spiral models had no capacitance, so the CG output looked faster than it
can be. A 4.5 nH spiral at Q = 10 is about 150 um across and carries tens of
fF to the substrate.

Fix: every spiral is now the ``spiral`` model of ``spice/passives.spice``, with
33 fF sqrt(L/1 nH) to the substrate split between its ends, a footprint
estimate written beside the model. With the first circuit unchanged, this
alone took the worst gain at tt from 14.12 to 12.57 dB and the NF at 3.1 GHz
from 5.38 to 5.86 dB (scratch runs of the sparams and noise bench code at
code 8, not kept).

CS cascode in triode at ss_hot
------------------------------

At ss_hot the trimmed code left d2 at 0.374 V, M2C at -151 mV of VDS - VDsat
and M2 at +3 mV (``make oppoint``, first circuit). The bleed carried a fixed
share of the M2 current, while RL2 is 1.47 times nominal there, so RL2 still
dropped 0.76 V of a 1.14 V supply.

Cause: a fixed share cannot serve both ends. The drop across RL2 must stay
between about 0.3 V (the bleed's own headroom) and 0.52 V (the CS stack's) at
every corner, and RL2 spans a factor of 2.2 between ff_cold and ss_hot.

Fix: a level loop in the bias block senses d2 and drives the bleed so that d2
sits at 0.6 vdd whatever RL2 and the code do. Forcing the bleed as an ideal
current in a scratch deck first showed the value of the fix at ss_hot: 10.6 GHz
gain from 6.9 to 9.5 dB and NF at 3.1 GHz from 6.39 to 5.96 dB. The loop's
phase margin is in the ``loops`` bench (loop ``level``, about 90 degrees at
12 MHz at tt, code 8).

Bleed capacitance on d2
-----------------------

The first level loop drove an 80 um pMOS bleed straight into d2. The worst gain
at tt fell from 12.9 dB with an ideal bleed to 11.2 dB, and ss_hot was short of
bleed current with the gate at its 0.2 V floor (scratch runs at code 8).

Cause: the bleed's drain capacitance, near 100 fF, sat on d2 and slowed the CS
branch against the CG branch, which breaks both the gain sum and the noise
cancellation at the top of the band.

Fix: the bleed now feeds the node between M2 and its cascode (port ``bleed`` of
the core), where 1/gm of M2C makes the extra capacitance harmless, and it is
150 um at L = 0.3 um, so it has the current at ss_hot with 0.8 V across it.

Follower loss at the top of the band
------------------------------------

The 48 um followers at 2.3 mA lost 2.1 dB at 3.1 GHz and 3.7 dB at 10.6 GHz from
gate to output into 150 fF, more than the whole gain margin at ss_hot.

Fix: 64 um followers at 3.4 mA (gm 24 mS at tt) on 80 um tails at L = 0.26 um,
0.45 pF coupling capacitors, and the follower replica at the new current
density. Supply power at tt rose from 18.6 to 21.5 mW. Smaller followers at a
higher current density were tried (32 and 40 um) and gave less gain at ss_hot,
because the follower's own pole into 150 fF, not its input capacitance, sets
the loss.

Unbalanced series networks
--------------------------

With series spirals of 4.5 nH and 1.5 nH the NF at 3.1 GHz and tt rose from
5.11 dB (no series spirals) to 5.69 dB (scratch runs at code 8).

Cause: ZL1 = 3 ZL2 must hold for the networks as the followers see them. The
series spirals scale 3:1, but both far ends carry the same follower input, so
the CS network had a third of the capacitance it needed at b2, the two paths
parted in phase at the band edges, and the M1 and boost noise no longer
cancelled.

Fix: 100 fF of MIM at b2 (``xcb2`` in ``spice/lna.spice``), which brought the NF
back to 5.45 dB with the gain at tt still 14.2 dB. Without series spirals the
worst gain at ss_hot was 9.5 dB at best over shunt spirals of 0.6 to 2.2 nH.

Bias not settled when the tone starts
-------------------------------------

The function bench's tone started at 150 ns, and d2 was still 130 mV from its
settled level then (new bias, tt).

Cause: the level loop and the replica loops start from zero with the supply,
and their capacitors are slewed by tens of microamperes.

Fix: the tone now starts at 350 ns, and the bench prints the last moment at
which d1, d2 and both outputs were more than 1 mV from their settled level. It
fails when any of them settles after the tone starts. At tt the slowest node
settles at 242 ns (outn).

Re(Zin) at ss_hot regressed
---------------------------

With the new core the trim bench at ss_hot reads 59.5 ohm (code 6, 52.0 ohm at
27 C), where the first circuit read 51.2 ohm.

Cause: with the code held, Re(Zin) rises by about 15% from 27 C to 120 C in the
new core and by 6% in the first one. The first circuit's small rise came from
its cascode in triode at ss_hot, whose low output resistance loaded the pad.

Attempts, each in a scratch run of the trim bench code at ss_hot and ss_cold:
a reference current rising about 0.15% a kelvin for the trimmed units (56.3 ohm
at ss_hot, but ss_cold rose from 48.4 to 55.2 ohm); a cascode on M1 (56.2 ohm);
the smaller followers of the first circuit (55.2 ohm). None is kept, and the
row is on the pending list.

Wiring capacitance of the first drawn core
------------------------------------------

The first extraction of the drawn core put 171 fF on rfin, g1, g2 and g3
together, 67 fF on d2 and 121 fF on the cascode node. The pad node rose from
0.45 to 0.53 pF, the filter fit reached only -9.16 dB of S11, and the NF at
3.1 GHz and tt rose to 6.29 dB (``signoff sim signoff/lna.toml noise``).

Cause: in every MOS block the source, drain and gate straps ran side by side
on Metal2 over the fingers, 0.3 um apart, and the channel buses crossed them.
The gate nets sit behind 0.6 to 2 pF of coupling MIM, so their capacitance
lands on the pad almost whole.

Fix: drain straps on Metal3 clear of the gate bar, grounded sources straight
into the substrate rail, gate taps only where a drop leaves, and narrower buses
at a wider pitch. The four pad-side nets now carry 121 fF, d2 45 fF and the
cascode node 80 fF (``signoff extract signoff/lna_core.toml``), and the pad
node is 0.49 pF.

Filter fit and the noise at 3.1 GHz
-----------------------------------

The filter fit minimises the worst S11 over pad readings of 45, 50 and 55 ohm
and has no noise model. With the pad susceptance held to half of its 2 mS
limit, its optimum on the extracted core gave 5.81 dB of NF at 3.1 GHz and tt.
Letting the susceptance reach 1.9 mS gave both a better S11 (-10.7 dB) and
5.48 dB. The trim reads Re(Zin) at 6.5 GHz, and 1.9 mS against 20 mS of
conductance moves that reading by 0.9%.

Crossings
---------

Each block's shortest bench (bias, trim, function) ran once, outside CI, at
the crossings that the specification's ranges allow, with the core extracted
and the pad-side layout of the first drawn core (``signoff sim`` on a scratch
configuration with three extra corners).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Function gain
     - Trimmed Re(Zin)
     - Bias bench
   * - ff, 120 C, 1.14 V
     - 11.87 dB, missed
     - 55.5 ohm, missed
     - d2 held at code 8; at code 15 M2C is 134 mV out of saturation
   * - ss with bcs passives, 27 C, 1.2 V
     - 13.94 dB
     - 50.1 ohm
     - trim error 5.6%
   * - ff with wcs passives, 27 C, 1.2 V
     - 14.30 dB
     - 51.8 ohm
     - trim error 2.9%

Fast and hot at low supply misses the same two rows as ss_hot, for the same
reason: with the code held from 27 C the gain and the match drift with
temperature. It is on the pending list beside the ss_hot rows. The two
crossings of process against passives work, so no fifth corner was added.

Resistor bodies counted twice
-----------------------------

The load units' body capacitance was first taken to be missing from the
extraction, because Magic puts each rsil body on a floating net of its own
with about 17 fF to substrate, and 8.5, 8.5, 25.5 and 25.5 fF were added on
d1, top1, d2 and top2 in ``spice/lna.spice``. That cost the NF at tt 0.37 dB.

Cause: the kit's rsil card (r3_cmc with ca and cp) already carries the body,
split between the two ends and the bn terminal, and the extraction ties bn to
vss. A lone 1.5 by 78 um unit, driven at one end with the other end and bn at
AC ground, reads 7.21 fF from the driven end to bn and 365.2 ohm at 6.5 GHz
(``signoff sim signoff/lna.toml rsil_unit --corner tt``). The floating body
nets touch nothing.

Fix: the four estimates are gone. The worst NF on the extracted core, with the
bias of the time, fell from 5.59 to 5.48 dB at tt and from 7.58 to 7.23 dB
at ss_hot (``signoff sim signoff/lna.toml noise --corner tt,ss_hot``).

Supply check between decks too tight
------------------------------------

One mismatch sample of the noise bench failed because its supply current at
the trim conditions read 0.0178806 A in the search and 0.0178807 A in the noise
deck, 6 parts in a million apart, against a tolerance of 1 part in a million.

Cause: two decks with different drives solve the same operating point only to
ngspice's reltol of 1e-4.

Fix: the check now allows 1e-4. A code step moves the supply by a few percent,
so another code or sample still fails it (``test_same_die_takes_the_solver_tolerance_and_catches_another_code``).

Load unit head current
----------------------

Each rsil unit ends in one bar contact and a Metal1 pad 1.46 um wide. At ff_cold
the level loop holds the drop across RL2 at 0.4 vdd while RL2 is 0.68 times
nominal, so each RL2 unit carries about 2 mA, where the pad's rating of 1 mA/um
at 105 C allows about 1.5 mA. This is on the pending list.

Gate resistance of the drawn devices
------------------------------------

The kit's MOS card runs with ``rfmode=0``, which leaves about 0.5 ohm at the
gate whatever the size. Its ``rfmode=1`` does not divide the gate resistance
among the fingers (41 ohm on a 200 um, 100-finger device), so we keep
``rfmode=0`` and estimate each RF device's gate from its drawn fingers. Every
finger of the core is 2 um wide at L = 0.13 um and is contacted at one end into
the Metal1 gate bar. The kit's models give no sheet resistance for the
silicided gate, so we take the 7 ohm/sq of rsil, which is silicided poly too.
A finger is then 108 ohm, or 36 ohm seen from its contacted end, plus 15 ohm
for its contact (Magic's extraction rules).

.. list-table::
   :header-rows: 1

   * - Device
     - Fingers
     - Gate resistance
     - Above the model's 0.5 ohm
   * - M1
     - 20
     - 2.6 ohm
     - 2.1 ohm
   * - M3
     - 40
     - 1.3 ohm
     - 0.8 ohm
   * - M2
     - 100
     - 0.5 ohm
     - 0.0 ohm
   * - M2C
     - 100
     - 0.5 ohm
     - 0.0 ohm, and its gate is AC ground through 1.35 pF

The Metal1 gate bar adds well under 0.2 ohm, because it is tapped every 12 um
at most. In a scratch copy of the schematic core with 2.2, 0.9 and 0.1 ohm in
series with the gates of M1, M3 and M2, the worst NF at tt rose from 5.487 to
5.505 dB, at 3.1 GHz (``signoff sim signoff/lna.toml noise --corner tt
--schematic``). That is 0.4% of F - 1, less than the spread of one mismatch
sample, so no resistor is placed. The gates of the drawn core are inner nets of
the extraction, so a resistor there would also need a port of its own.

Laplace filters in OpenVAF
--------------------------

The first build of the model gave a band shape of zero and then NaN at the
operating point. OpenVAF compiles ``laplace_nd`` but evaluates only a strictly
proper transfer with a non-zero top coefficient in its denominator. A
numerator as high as the denominator loses its top term (``{1, 0, 1e-22}`` over
``{1, 2e-11, 1e-21}`` gave the response of ``{1}``), so ``s/(s + a)`` gave
nothing, and a denominator whose top coefficient is zero gives NaN. These were
single-filter decks against the response worked out in Python.

Fix: every section in ``model/lna.va`` is written as its direct part plus a
strictly proper rest, and the section coefficients default to an identity with
non-zero tops. The model's AC response now equals the fitted sections to the
printed digits.

Model IIP3 from the core alone
------------------------------

With the cubic taken from the core alone (a 6.5 GHz tone stepped at the pad,
read at b1 - b2), the model gave IIP3 = 4.57 dBm at tt against 0.88 dBm on the
extracted macro (``signoff sim signoff/lna.toml model --corner tt``). Two-tone
scratch decks on the bench's split netlist at tt gave 4.0 dBm at b1 - b2 with
the buffer parted and 4.9 dBm joined, so the followers set the macro's IIP3.

Fix: the buffer gets its own cubic from a 6 GHz tone stepped at its inputs in
the same transient, referred to the model's open-circuit output (``c3out``).
The model then gives 1.41 dBm against 0.88 dBm at tt (same bench).

Gain fit band
-------------

Six poles fitted from 0.5 to 20 GHz left 0.7 dB of error inside the band at tt
(the fit repeated in a scratch script on the block runs of the model bench at tt),
because the open-circuit gain (the load pole divided out) has a sharp peak
near 11 to 12 GHz and falls by 20 dB above it. Fitted from 1 to 16 GHz the same
six poles follow it within 0.11 dB from 3.1 to 10.6 GHz.

Match and gain drifting with temperature
----------------------------------------

With the code held from 27 C, Re(Zin) rose about 15% from 27 C to 120 C on the
extracted core (55.13 ohm at ss_hot against 48.47 ohm at 27 C at code 7,
``signoff sim signoff/lna.toml trim --corner ss_hot``), and gm fell 11 to 20%
in M1, M3, M2 and M2C (``make oppoint``: M1 -13.9% and M2 -14.6% at tt and
code 15, M2 -20.0% on the ss process).

Cause: IREF is flat over temperature, and the trim mirror copied it, so every
trimmed current was flat too while gm at a fixed current follows the
mobility.

Fix: a slope stage after the trim mirror. A constant-gm cell against rppd
(``xcn1``, ``xcn2`` with K = 4 and ``xrcell``) runs at the current density of
M1, and a translinear loop of four nMOS in weak inversion (``xra`` to ``xrd``)
multiplies the trimmed current by the cell current over a copy of IREF. The
code and IREF set the level at 27 C and the cell sets only the slope. The
output is mirrored up to the current of ``xpdiode`` and feeds the M1, M3 and M2
replicas and the shifter sinks. The followers keep their flat bias. The cell
current rises 18.5% at 120 C and falls 9.1% at -40 C against 27 C.

Translinear loop off by a factor of two
---------------------------------------

The first translinear loop gave 1.4 to 2.4 times the product it should have
(scratch deck of the loop alone at tt).

Cause: at L = 0.5 um and even at 2 um the lv nMOS carries about 25% more
current at 0.7 V of VDS than at 0.2 V, and the four devices of the loop sat at
drain voltages that differed by several hundred millivolts.

Fix: each loop device sits under a narrow cascode with its gate on the IREF
gate, and source followers (``xftrim``, ``xfcell``) drive the gates of the two
diode devices, so the four drains sit near 0.2 V.

Bias settled late
-----------------

With the slope stage in place the function bench first read -23 dB at tt.

Cause: the feeds load the slope stage's output with about 8 pF, which a
loop current of 9 uA slewed far too slowly, and the loop nodes themselves were
charged by 1.7 uA.

Fix: the loop's output is mirrored up to the mid-scale current of ``xpdiode``
(100 uA) before it drives the feeds, and the loop capacitors go to vdd, so
they start the loop with the supply instead of holding it off. The function
bench then read 13.26 dB at tt (``signoff sim signoff/lna.toml function
--corner tt``). Code 0 still settles slowly, so the operating-point record now
reads at 1 us.

Cell stuck after a fast ramp at ss_cold
---------------------------------------

The constant-gm cell has a second state with no current. A start-up device
between the IREF gate and the cell's gate left the cell at 0.014% of its
current at ss_cold after the 10 ns ramp (``signoff sim signoff/lna.toml
startup --corner ss_cold``).

Cause: at ss and -40 C both the start-up device and the cell sat in weak
inversion and passed a few nanoamperes, a second stable point.

Fix: the start-up device (``xstart``) is driven from a node that a 2 uA pMOS
load lifts while a sense copy of the cell current (``xstartsense``) is small,
and it pulls the cell's pMOS gate down. Once the cell runs the sense copy
holds it off. The startup row reads the cell, M1, M3 and M2 currents 2 us
after a 10 ns and a 1 ms ramp at every corner, and ``make startup`` writes
``doc/startup.txt``.

Level loop out of bleed at ss_hot
---------------------------------

On the extracted core at ss_hot, d2 read 0.594 V against its 0.684 V target
at code 7 and 0.558 V at code 8, and M2C was 20 mV out of saturation at
code 8. The loops bench passed, because it took a loop without a crossover as
idle.

Cause: the level amplifier's output cannot fall far below its tail, which
left the bleed gate at about 0.2 V and the 150 um bleed short of current once
M2 drew more than RL2 could carry. vcas sat a fixed rppd drop above an M2C
VGS, so M2 got its VDS and M2C the rest, which was too little at ss_hot.

Fix: the amplifier drives the bleed through a pMOS stage and two mirrors
(``xpdrive2``, ``xnfold`` and ``xnmirror``, then ``xpdrive`` into ``xpbleed``),
whose diode reaches a 0.1 V gate, and the bleed is 180 um at L = 0.13 um, the
smallest that holds d2 at code 15 and 120 C with 1.3 times the currents. vcas
is one M2C VGS above 0.34 vdd from a stiff rppd divider, so M2 and M2C share
the 0.6 vdd that the level loop leaves them. The loops bench now fails the
level loop when d2 sits more than 5 mV under its target (bleed at full drive)
and passes an idle bleed with d2 above it. With the old bias the new check
fails at ss_hot code 8 (0.558 V against 0.684 V, bleed at 4.42 mA).

A first version drove an nMOS stage from the amplifier's output and latched
at ff_cold, code 0: a high d2 raised the tail and turned the bleed on, which
held d2 at vdd. The drive now starts on the side that rises when d2 is high,
so a high d2 turns the bleed off. A 2 kohm filter at the bleed gate left the
level loop 8 to 13 degrees of margin, and was replaced by a zero resistor
(``xrzero``) at the dominant-pole capacitor.

The wider, shorter bleed has more gm at the same current, and its noise
raised the NF at tt by 0.15 dB and at ss_hot by 0.33 dB (``signoff sim
signoff/lna.toml noise --corner tt,ss_hot``, with the rsil body estimates
then still in place). The bleed has to carry signal to be quiet, and that is
the next step for the noise.

Open trim pins
--------------

The trim pins reached only the gates of the switch devices, so an open pin
left the code undefined. Weak pulls inside lna_bias now make an open pin read
the mid-scale code 8: a 10 nA pMOS copy of the untrimmed mirror on trim3 and
0.3 uA nMOS copies of IREF on the others. The bias bench's ``open_pins_error_pct``
compares the currents with all four pins open against code 8 and reads below
6e-5 % at every corner, and 54.6% with the pulls taken out (``signoff sim
signoff/lna.toml bias``).

Cell current following the supply
---------------------------------

With the slope stage, Re(Zin) at ss_cold reads 55.92 ohm at code 10 against
51.01 ohm at 27 C and 1.2 V (``signoff sim signoff/lna.toml trim --corner
ss_cold``), above the specification's 55 ohm. ss_hot reads 52.59 ohm and the
ff, 120 C, 1.14 V crossing 52.54 ohm.

Cause: the trim is picked at 1.2 V and every slow and hot corner runs at
1.14 V. The drain of ``xcn2`` follows vdd, and DIBL at L = 0.13 um moves the
cell current 4.6% between 1.14 and 1.2 V (a deck of the cell alone at tt), so
the slope stage's output at code 8 falls 7.5% at 1.14 V on the ss process.
The cell also takes 9.1% off at -40 C, about 5% more than gm at a fixed
current gains on the ss process.

Attempts, each on the extracted core at ss_cold with this design:

1. The slope stage as built: 55.92 ohm.
2. Both halves of the cell under cascodes from one IREF-fed gate, with the
   pMOS pair at L = 2 um. A deck of the cell alone moved 1.3% between 1.14 and
   1.2 V at the three processes, but in the macro the operating point settled
   in a state with the cell's gate at 0.29 V, and the trim picked code 15 and
   read 18.26 ohm at ss_cold (``signoff sim signoff/lna.toml trim``). Not
   kept.
3. A share of the cell resistor in rsil, to take the slope down: with 5.5% of
   the resistance in rsil, ss_cold read 55.56 ohm and ss_hot 53.33 ohm, and
   with 9%, 55.32 and 53.76 ohm (``signoff sim signoff/lna.toml trim`` on
   scratch copies). The hot corners rise as fast as ss_cold falls. Not kept.

4. The cell under cascodes, below, which meets the row.

Cell under cascodes
-------------------

Fix for the section above: both halves of the constant-gm cell now sit under
cascodes. ``xcn1c`` and ``xcn2c`` (L = 1 um) hold the drains of the nMOS pair
near 0.3 V whatever vdd does, and the pMOS half is a wide-swing cascode mirror
(``xcp1c``, ``xcp2c``), so ``xcp1`` and ``xcp2`` share one VDS. The cascode
gates come from an IREF unit (``cell_vcp`` one diode below vdd, ``cell_vcn``
from a long nMOS diode near its zero-temperature-coefficient point), so they
carry none of the cell's current and add no loop to it. Cascoding one half at a
time was not enough in a scratch deck of the cell alone: the nMOS cascodes with
a plain pMOS mirror left 2.5 to 3.3% over 1.14 to 1.26 V, and a cascode on
``xcp1`` alone with a generated gate left up to 1.7% hot, because the gate
generator follows vdd less exactly than the wide-swing mirror needs.

The cell also grew to four times its area (``xcn1`` 4 um, ``xcn2`` 16 um, the
rppd 4 um wide), because 20 mismatch samples at tt spread the cell current of
the 1 um pair from 21.2 to 32.9 uA against 25.0 uA nominal (``signoff sim
signoff/lna.toml cellstates --corner tt --samples 20``). The cell now draws
about 100 uA and ``xpcell`` copies 1:32 of it, the same current as before. The
same 20 samples now spread the cell from -13.6% to +9.2% at 27 C (with the
rhigh tilt below), and the right state's band that the benches check is
widened by 20% for them.

Results (``make cell-states``, ``doc/cell_states.txt``): the cell current
moves at most 0.86% from 1.14 to 1.26 V at every process and at -40, 27 and
120 C, and the sweep broken at the mirror finds one state at every point, with
the start-up device and without it. Without the start-up device the cell still
has no state at zero current, because the leakage of ``xcp1`` is multiplied by
K in weak inversion. The start-up device stays, since that leakage would take
milliseconds to start the cell. The bias bench at ss_cold gives the M1 feed at
code 8 3.3% lower at 1.14 V than at 1.2 V, against 7.0% with the plain cell;
the rest is channel-length modulation in ``xptrim`` and ``xpcell``, whose
drains sit at fixed voltages (2.3% each in a dump of the bias bench's
operating point).

Re(Zin) after trim on the extracted core (``signoff sim signoff/lna.toml trim
--corner tt,ss_hot,ff_cold,ss_cold``, with the cell at four times its area and
the right-state checks in place): 50.40 ohm at tt, 51.27 at ss_hot, 49.53 at
ff_cold and 50.75 at ss_cold, and 53.84 ohm at the ff, 120 C, 1.14 V crossing.
The trim picks the same codes as before (8, 10, 6 and 10).

The cascoded cell's current has a smaller temperature slope than the plain
cell's. On the ss process at 1.2 V it moves +15.5% at 120 C and -6.2% at -40 C
against 27 C (cell-state record), where the plain cell moved +20.3% and -10.1%
in a scratch deck of the cell alone, because the pair no longer sees the DIBL
offset between a diode at 0.65 V and a drain near 0.5 V.

Cell slope too shallow for M1
-----------------------------

With the cascoded cell the operating-point record (``make oppoint``, pure
rppd in the cell) gave gm1 at tt, code 8, +3.4% at -40 C and -5.6% at 120 C
against 27 C, and -8.5% at code 15, 120 C, while code 0 stayed within 0.3%.

Cause: the cascoded cell holds the gm of its own pair at about 0.3 V of VDS and
25 uA/um, and its current rises 15% from 27 to 120 C. M1 at codes 8 and 15 sits
at a higher overdrive and VDS, where gm at a fixed current falls faster with
temperature, so it needs a steeper current slope than the cell gives.

Fix: part of the cell resistor is rhigh (``xrtilt``, -2300 ppm/K), which
steepens the cell's slope. We tried two shares on the extracted core
(``signoff sim signoff/lna.toml trim --corner tt,ss_hot,ff_cold,ss_cold``):

.. list-table::
   :header-rows: 1

   * - rhigh share
     - Cell at 120 and -40 C, tt (%)
     - Re(Zin) tt, ss_hot, ff_cold, ss_cold (ohm)
     - ff, 120 C, 1.14 V (ohm)
   * - none
     - +15.0, -6.1
     - 50.40, 51.27, 49.53, 50.75
     - 53.84
   * - 15%
     - +21.0, -9.7
     - 51.20, 51.12, 50.36, 53.96
     - 51.80
   * - 9% (kept)
     - +18.7, -8.4
     - 51.26, 51.45, 50.49, 53.10
     - 52.97

A steeper slope helps the hot corners and hurts ss_cold, so the kept share
balances ss_cold against the hot crossing. The record of ``signoff sim
signoff/lna.toml oppoint --corner tt,ss_hot --at temp=-40,27,120`` with the
kept share gives, as change from 27 C at -40 and 120 C:

.. list-table::
   :header-rows: 1

   * - Device
     - tt, code 0
     - tt, code 8
     - tt, code 15
     - ss, code 0
     - ss, code 8
     - ss, code 15
   * - gm1 (%)
     - -1.7, +1.8
     - +1.9, -3.8
     - +3.0, -7.0
     - -2.3, +2.5
     - +0.4, -2.0
     - +1.3, -4.8
   * - gm3 (%)
     - -2.5, +3.4
     - +0.4, -1.5
     - +1.1, -4.0
     - -3.1, +4.1
     - -1.0, +0.4
     - -0.5, -1.7
   * - gm2 (%)
     - -0.6, +2.0
     - -1.3, -1.0
     - -0.0, -3.6
     - -2.0, +3.0
     - -2.9, +1.2
     - -1.7, -1.4

The 2% aim for gm1 and gm3 is missed by up to 5.0% (gm1, tt, code 15,
120 C), by 1.8% for gm1 at tt, code 8, and by 2.1% for gm3 at code 0 on the ss
process. One cell sets one slope for every code, while the density of M1 and
M3 moves by a factor of six from code 0 to code 15 and their gm follows
another slope at each density, so the misses at codes 0 and 15 have opposite
signs and a steeper or shallower cell only moves them from one end to the
other. gm2 stays within its 5% aim everywhere. Re(Zin), the figure that the
aim serves, stays within 3.1 ohm of 50 ohm at every corner and the crossing.

Gain at the cold corners
------------------------

With gm held, the gain at ss_cold fell from 13.57 to 11.71 dB on the extracted
core (``signoff run signoff/lna_core.toml``), and at ff_cold from 14.36 to
13.77 dB.

Cause: with the input matched, the gain from the pad is about 2 RL1/Rs
whatever gm does, and rsil loses about 20% from 27 C to -40 C. The flat bias
hid this, because its gm rose 10 to 15% when cold and the match moved to 45
ohm. Holding the match holds the gain to the loads' own slope. At ss_hot the
same slope raises RL, which helps the gain at low frequencies but slows the
drain nodes.

This is not fixed here. The peaking networks are to be tuned with the gain at
every corner in the objective, and loads with a lower temperature slope are
the other way.

gm over temperature against its aims
------------------------------------

The operating-point record (``make oppoint``, on the extracted core, code held
from 27 C) gives the change of gm from 27 C at -40 and 120 C. At code 8, M1
stays within 3.5% and M3 within 1.2% on the tt process, and M1 within 1.2% on
the ss process. At codes 0 and 15 the change reaches 6.8% for M1 (tt, code 15,
120 C) and 5.1% for M3 (ss, code 0, 120 C), against an aim of 2%. M2 stays
within 4.5% everywhere, inside its 5% aim. Two things miss the aim: the cell
runs at the density of M1 at mid-scale, so M1 at codes 0 and 15 sits nearer
weak and strong inversion than the cell and follows another slope, and the
translinear loop itself is about 4% off at 120 C at codes 0 and 15, where its
devices reach moderate inversion. The same code dependence raises the bias
bench's trim error to 10 to 14%, which moves the size of a trim step but not
the code that the trim picks. M2C's gm moves 22 to 25% because the level loop
moves M2's current between the bleed and the cascode, which is intended.

Bias still settling when the tone starts
----------------------------------------

In the sign-off run of f4f6615 the function bench at ss_hot printed a settling
time of 350.00 ns for d2, the moment the tone started, and passed.

Cause: the settling time is the last sample outside 1 mV before the tone, so a
node still moving at the tone read as settled just before it. The slope stage
and the mirror-driven bleed settle more slowly than the old bias.

Fix: a node still outside 1 mV at the last sample before the tone now reads
as not settled, which fails the bench, and the tone starts at 450 ns.

Slope cell loop margin at code 15
---------------------------------

The loops bench read 47.03 degrees at ff_cold in loop ``slope_cell`` at code
15 (62.40 at code 0), and 55.64 degrees at tt, against our aim of 55 degrees
(``signoff sim signoff/lna.toml loops --corner ff_cold``).

Cause: the tail loop and the cell loop share loop_source. Above the tail
loop's crossover, loop_source is held only by the conductance of ``xrb`` and
the tail, so ``xrc`` is degenerated and the cell loop loses gain, with a
pole-zero pair near the tail loop's crossover. The tail ``xrt`` sits in
triode, and its gm grows with its VDS. At code 15 the larger trimmed current
lifts loop_trim and with it loop_source (23 mV at code 0, 68 mV at code 15 at
ff_cold), so the tail loop's crossover moves from 3.1 MHz at code 0 to
11.5 MHz at code 15, right under the cell loop's own 13 MHz. The degeneration
is larger there too, because the tail's output conductance falls from 299 uS
to 52 uS, and ``xrc`` keeps 0.56 of its gm instead of 0.75. The cell loop lost
about 15 degrees at its crossover between code 0 and code 15.

A tail loop capacitor four times larger (4 pF) moved the pair well below the
cell loop's crossover and gave 61 degrees at ff_cold, but the power bench at
tt then read 10.67 mA at 250 to 300 ns against 17.69 mA, because loop_ref
slews from vdd on a few microamperes at power-up.

Fix: a 5.3 kohm rppd (``xzcell``) in series with the cell loop's capacitor
puts a zero near 30 MHz, which brings back the phase at the crossover. The
loop gain above the zero stays below unity, since gm of ``xrc`` times 5.3 kohm
is about 0.8. Nothing moves at DC. The least margin of each corner at codes 0,
8 and 15, ``signoff sim signoff/lna.toml loops --corner X --samples 0``:

.. list-table::
   :header-rows: 1

   * - Corner
     - Before
     - After
   * - tt
     - 55.64 (slope_cell, code 15)
     - 66.47 (vg2, code 8)
   * - ss_hot
     - 65.57 (slope_cell, code 15)
     - 68.92 (vg2, code 8)
   * - ff_cold
     - 47.03 (slope_cell, code 15)
     - 62.43 (slope_trim, code 15)
   * - ss_cold
     - 59.97 (level, code 8)
     - 59.97 (level, code 8)

The cell loop itself now reads 65.80 degrees or more (ff_cold, code 15), and
the tail loop gained 3 to 6 degrees at codes 8 and 15. The bias bench prints
the same figures before and after at all four corners, the startup bench at tt
and ss_cold reads 100% as before, and the power bench at tt reads 21.22 mW
against 21.23 mW. The supply current in the first 200 ns after the ramp is up
to 2.2 mA lower, and from 350 ns on it agrees with the old circuit within 0.01%
(a scratch copy of the power deck run to 600 ns), so the function tone at
450 ns still starts on settled bias.

Resistor vmax warnings in the bench logs
----------------------------------------

Many bench logs hold lines such as ``OSDI(debug) n.xdut.xbias.xrcas.nr1:
WARNING: V(i1,c) voltage is greater than specified by vmax``, and a few the
jmax warning of ``xrs1``. The kit's r3_cmc model warns when the voltage of a
resistor end against its bn terminal exceeds vmax, or its current density
exceeds jmax. The rppd and rsil cards set neither, so the model's defaults of
9.9e9 V and 100 A/um apply, and no solved point of this design comes near
them.

A lone rppd (w = 1 um, l = 16 um) with a source on each end and on bn gives no
warning at 0.8, 0.6 and 0 V, at 1.2, 0 and 0 V, at 1.2, 1.2 and -1.2 V, at
0, 0 and 1.2 V, nor with both ends at 9e9 V. With both ends at 1.1e10 V it
warns on every load. The warnings in the benches therefore come from Newton
iterates, not from the solved points. With ``set ngdebug`` in the bias deck,
every warning falls inside a dynamic gmin step that fails ("Further gmin
increment"), at a diagonal gmin of about 6e-7 S, and the step is then retried
from the last good point. The count also moves with unrelated changes: the
bias bench at tt had none before the zero resistor of the slope cell loop was
added and 27 after it, while every figure agreed to nine digits.

Every operating point in these decks goes through dynamic gmin stepping,
because the direct Newton iteration from zero does not converge. The PSP
models carry no voltage limiting, so a failed step can run far. The steps fail
where the path of the gmin stepping folds. Solving the bias deck at code 0
with a fixed shunt (``gshunt``) on every node shows where: with 3e-7 S on
every node, loop_ref sits at 1.16 V, loop_trim at 0.10 V and trim_drain at
0.57 V; with 1e-7 S they read 0.52, 0.17 and 0.70 V, against 0.44, 0.19 and
0.73 V without a shunt. The slope stage runs on a few microamperes (0.72 uA in
``xptrim`` at code 0), which a shunt of a few hundred nanosiemens on each node
takes away, so the translinear loop switches on only late in the stepping.

Options do not remove the failed steps, they only move the warnings. On the
bias deck at tt (27 warnings and 99 failed steps in its 19 operating points)
we tried itl1 = 1000 (27), itl2 = 20, 200 and 1000 (44, 53 and 71),
gminfactor = 3, 2, 1.5 and 1.2 (4, 27, 32 and 2, with 17 failed steps still at
1.2), gminsteps = 0, which goes to source stepping (107), gminsteps = 20 (99),
gshunt = 1e-12 and 1e-9 (66 and 98) and pivrel = 0.1 (7). A transient
operating point (``optran`` with a 2 us supply ramp over 20 us) gave no
warning but a wrong point (M1 current 0.06 mA against 0.23 to 1.21 mA).
Nodesets on every node at the exact solution of code 0 let the direct
iteration converge at that code, as do seven of them (iref, start_gate,
trim_drain, vg1, vg2, cell_drain and loop_ref). Rounded to 10 mV they do not,
and the full set from code 0 still leaves 16 of the 19 operating points to
gmin stepping. Fixed nodesets are therefore no cure across codes and corners.

The warnings stand at one corner each (``signoff sim signoff/lna.toml BENCH
--corner tt,ss_cold --samples 0``) as follows.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
   * - bias (plain deck)
     - 30
     - 120
   * - loops
     - 0
     - 697 (748 at ff_cold, 34 at ss_hot)
   * - trim (trim_search.log, trim.log)
     - 384, 156
     - 88, 2
   * - sparams (trim_search.log, sparams.log)
     - 384, 260
     - 88, 911
   * - yin (trim_search.log, yin.log)
     - 384, 0
     - 88, 8
   * - noise (trim_search.log, noise.log)
     - 384, 8
     - 88, 10
   * - linearity (trim_search.log, linearity.log)
     - 384, 0
     - 88, 30
   * - oppoint (trim_search.log, oppoint.log)
     - 384, 4
     - 88, 6
   * - power, startup
     - 0
     - 0

Three further attempts, run on the bias deck and the trim search at tt,
ff_cold and ss_cold, and the fix:

* The slope stage at eight times its currents (every device of the
  translinear loop and its capacitors at m = 8, so that its branches carry
  5 to 31 uA): the bias deck at tt went from 261 to 164 warnings, and every
  operating point still went through gmin stepping. The slope stage is one of
  several places where the stepping folds, so the currents stay as they are.
* Each operating point as the last point of a DC sweep of the supply from
  0 V, with IREF and the trim pins made to follow the supply node: the bias
  deck at tt gave no warning, but the trim search at ff_cold gave 80 (code 4,
  where the step from 0 to 12 mV fails) and the bias deck 5 in other sweeps,
  and 300 steps instead of 100 still left 3 at ff_cold. Near 0 V every device
  is far below threshold, and a step of a few millivolts is a large one.
* A transient power-up (the supply ramped in 10 ns, IREF and the trim pins
  following it, 1 us at steps of at most 10 ns) never went through gmin
  stepping and gave no warning at any of the four corners, and nodesets on
  every node at its last point let the operating point that follows converge
  directly: ff_cold code 9 and ss_cold codes 0 and 8 read Re(Zin) of 42.2472,
  112.81 and 56.8865 ohm, as the plain trim search did. The capacitors of
  each node keep a transient step small where the DC Newton step is not.

The fix is the last of these, with the power-up run for 3 us: after 1 us the
bias bench at ss_cold left code 7 unsettled, so that its operating point fell
back to gmin stepping and printed 6 warnings, while seeds of 2 and 3 us let it
converge directly. The longer seed costs little, because the steps after the
ramp are long (the whole bias bench at ss_cold took 42, 43 and 51 s with seeds
of 1, 2 and 3 us).

Every deck that solves an operating point now
marks it with a line ``*seed code=C vdd=V temp=T``. The project's ngspice runner
(``joist_lna/ngspice.py``) first runs a seed deck that powers the circuit up at
each mark and writes its node voltages, then runs the deck with a nodeset on
every node whose value each mark sets before its reset. A transient that starts
unpowered (the operating-point record's power-up, the startup bench's ramps)
takes a mark with every nodeset at 0 V. In the benches, IREF is a source
controlled by the supply node (100 uA at vdd) and the trim pins are sources of
the supply node times their bit, so the ramp of the supply ramps them too; at
any solved point they are the same ideal sources as before. The bias and
startup benches became command benches for this, because a plain deck cannot
take nodesets from its own run. A log line with a vmax or jmax warning now
fails the run, the seed run's included.

With 1 us seeds, ``signoff sim signoff/lna.toml BENCH --corner tt --samples 0``
gave no warning and no gmin stepping in any log of the benches trim, sparams,
noise, linearity, yin, loops, bias, startup, model, oppoint, noisebreak and
cellstates (the cell-state record's sweeps without the start-up device still
stepped at a few points, without a warning), and sparams, noise, loops and
startup did the same at ss_hot, ff_cold and ss_cold. With 3 us seeds, trim,
startup, loops, linearity, model and bias at tt, ss_hot, ff_cold and ss_cold,
trim at each corner's 120 C and 1.14 V crossing, and noise at tt with its 20
mismatch samples left none in any of their logs either. Every figure came out
as in the clean-clone run of f8aa3e2: zin_trimmed 51.26, 51.45, 50.49 and
53.10 ohm and 52.97 ohm at the ff crossing, IIP3 0.93, -0.91, 2.02 and -0.51
dBm, the least loop margin 62.6 degrees (ff_cold), startup 99.994 to 100.02%,
and the bias bench to seven digits of the plain deck at tt (cell_supply_pct
0.71646).

The cell-state record then failed at tt on jmax warnings of xrs1. Its sweeps
started with the mirror's gate at vdd, where the broken cell is off and its
nodes hang on leakage, so the 3 us seed was far from that state at the first
point of the sweeps without the start-up device, and those points fell back to
gmin stepping. Each sweep now starts with the gate at 0 V, where the cell runs
hard and the seed settles, and walks down to vdd; the break source is set to
{vdd}, which the seed ramps with the supply (a fixed {vdd} source held the
gate below 0 V while the supply ramped, and the seed's first point stepped at
ss_hot and ss_cold). ``signoff sim signoff/lna.toml cellstates --corner
tt,ss_hot,ff_cold,ss_cold --samples 0`` then left no warning and no gmin step
in any of its 20 logs, and ``make cell-states`` wrote the record again: every
state reads as before to 0.01 uA, the least current of the 120 C right state
at tt 114.257 against 114.251 uA. The seeds cost 1 to 3 s a mark, which the direct convergence pays
back: the loops bench at tt took 23 s against 45 s before.

Bias settling against DC
------------------------

A 1.5 us power-up of the macro at ss_cold showed d2 about 25 mV below its DC
level from 300 to 620 ns, while the function bench passed. The bench judged
each node against the mean of its own tone window, so a plateau that lasted
through the window looked settled.

The function bench now judges every node against its DC level. The DC level
is the operating point at the corner and mid-scale code, and it is trusted
only where that point and a 3 us power-up of the same circuit agree within
1 mV: the operating point is solved from the nodesets of that power-up, so the
two part wherever the power-up has not reached DC. The bench then powers the
macro up from 0 V and fails when any node lies more than 1 mV from its DC level
at the tone's start. Ten nodes of the extracted core are left out, each
listed in the log. They are the bodies of the core's resistors (the six rsil
units, the three gate resistors and R3), which Magic extracts as nets of their
own with only capacitance on them, tied to ground through 1e15 ohm. The kit's
resistor cards already carry that capacitance, and such a net has no DC level:
the operating point puts it at 0 V and the ramp leaves it wherever its
capacitive divider puts it (up to 0.40 V at tt).

With the tone at 400 ns this failed at two corners (``signoff sim
signoff/lna.toml function --samples 0``, run folder ``build/scratch/fn1``):

- ss_cold: 17 nodes, the bleed gate 297 mV from DC and d2 58 mV below it.
- ss_hot: 14 nodes, b1 and d1 2.95 mV below DC.

Cause at ss_cold: at this corner the bleed runs at mid-scale, and the level
loop reaches its operating point from the idle side. The M2 replica loop brings
vg2 up only at 150 to 175 ns, d2 then falls to 0.633 V, 51 mV below its target
of 0.6 vdd, and the level amplifier's output has to slew from vdd to 0.75 V on
its 3.7 pF (``xco``) before the bleed turns on. With an input error of 51 mV the
amplifier gives that capacitor about 7 uA, so the output takes from 227 to
450 ns, and d2 settles at 560 ns after one overshoot. Cause at ss_hot: after
the level loop has settled at 300 ns, the slope stage's translinear loops
creep the last few millivolts, and d1 and b1 reach 1 mV only at 438 ns.

Fix: the tone starts at 800 ns. The step grows freely during the power-up and
is held to 2 ps only from the tone's start (section "CI time"), so the longer
power-up costs little. Settling times within 1 mV, the slowest node of each
run, first with the bias as it was (f4f27a8, ``signoff sim signoff/lna.toml
function --samples 0`` into ``build/scratch/fn800``) and then in the
clean-clone sign-off run of 3a3d059, after the translinear loop's and the
level amplifier's changes (section "Bias bench on the whole macro"):

.. list-table::
   :header-rows: 1

   * - Corner
     - f4f27a8: slowest node, settled at (ns)
     - 3a3d059: slowest node, settled at (ns)
     - 3a3d059: tone gain (dB)
   * - tt
     - b1, 303
     - bleed gate, 377
     - 13.260
   * - ss_hot
     - b1, 438
     - b1, 464
     - 10.419
   * - ff_cold
     - outp, 214
     - bleed gate, 317
     - 15.867
   * - ss_cold
     - b2, 560
     - outn, 494
     - 12.222
   * - ff, 120 C, 1.14 V
     - b1, 363
     - b1, 445
     - 12.997

Every node lies within 0.01 mV of its DC level at the tone's start, and the
operating point and the 3 us power-up agree to better than 0.001 mV on every
node with a DC path. The aim of 300 ns is missed at every corner. One attempt:

1. ``xco`` from 3.7 to 1.8 pF, for twice the slew of the level amplifier's
   output (scratch runs with the tone at 1.5 us, bias of f4f27a8): ss_cold
   settled at 526 ns against 556 ns, ss_hot at 432 ns, and the level loop's
   margin fell to 37.0 degrees at ff_cold (``loops`` at every corner), below
   the locked 45. Not kept.

The level loop reaches its operating point by slewing from the idle side,
because the same loop leaves the bleed idle at other codes and corners, and
the slope stage's loops run on a few microamperes in weak inversion. Both are
reworked with the bleed in the noise work. With the power-up judged against
DC, the ss_cold tone gain read 12.05 dB (f4f27a8) against the 12.14 dB that
the old bench read off its DC level.

Bias bench on the whole macro
-----------------------------

The bias bench used to retype a 48/40 um buffer and a stand-in core around
lna_bias and read a fixed list of 26 devices. It now runs the macro itself
(the extracted core, lna_buf and lna_bias) and reads VDS - VDsat of every MOS
that the netlist gives for lna_bias, 173 devices, at codes 0, 8 and 15. M1, M3
and M2 are the sums of their extracted fingers grouped by gate net. The
exceptions are one table in ``joist_lna/biasbench.py``, each with its rule:
the series switches of the IREF and trim units (their gates on vdd or a trim
pin), trim units whose switch is off (below 10 nA), the translinear tail xrt,
the start-up sense and start-up device, the level amplifier and the bleed
mirror's diode while the bleed idles, the trim-pin pulls where a driver holds
the pin at their own rail, and the follower sinks xnftrim and xnfcell.

The follower sinks were drawn to be in triode only when hot, but the bench
put them 101 and 105 mV into triode at tt, code 0. Each feeds a gate follower
inside a translinear loop, which sets the follower's output whatever the sink
carries, so triode only moves the follower's VGS; they are listed as triode by
design. ``trim_error_pct`` reads 21.4% at tt against 10.2% with the stand-ins,
because the core's drains now move with the load where the stand-ins held
them at 1.0 V; its worst point is M1 at code 0.

The bench also found xrb at code 15 (down to -7.7 mV at ff_cold) and its
cascode xrbc at ss_hot (-90 mV at code 15) out of saturation. Both sit between
loop_ref and loop_source, and the tail xrt, drawn wide to keep loop_ref below
0.9 V, held loop_ref at only 0.36 V when hot.

Fix: xrbc and xrcc four times wider (8 um), for about 50 mV less VGS under
xrb and xrc, and xrt from 4 to 1.25 um wide, which lifts loop_ref. With xrt at
1 um by 4 um loop_ref rose so far that xpref, the PMOS feeding it, left
saturation at every corner (-161 mV at ss_hot) and the trim error rose to
132%; at 1 um by 1 um xpref still missed at ss_hot, code 0 (-13 mV). At
1.25 um xrb keeps 48 mV or more and xrbc 35 mV or more at every corner and
code, xpref 102 mV or more, and the trim error moves from 28.0 to 30.1% at
ss_hot (scratch runs of ``signoff sim signoff/lna.toml bias --corner
tt,ss_hot,ff_cold,ss_cold --samples 0``).

The level amplifier's tail was two IREF units, which sat 53 to 97 mV in
triode at ss_hot and up to 20 mV at ss_cold, because the pair's sources sit
near 0.28 V when hot and an IREF unit (1 um by 2 um at 9 uA) needs about
0.37 V there. Fix: the tail mirrors a diode of its own, 8 um by 1 um twice,
eight times less dense than a unit and fed by two fingers of the untrimmed
PMOS mirror, so it carries the same 18 uA. It keeps 85 mV or more at every
corner and code, and the level loop's least margin is 60.9 degrees at ff_cold,
code 15 (``signoff sim signoff/lna.toml bias loops startup --corner
tt,ss_hot,ff_cold,ss_cold --samples 0``).

Still out of saturation after these changes, at codes 0, 8 and 15:

.. list-table::
   :header-rows: 1

   * - Device
     - Role
     - Least margin (mV)
   * - xpfollower
     - feed of the follower replica
     - -11.3 at tt, -85.6 at ss_hot, -42.3 at ss_cold
   * - xpcas
     - feed of the cascode replica; vcas sits 70 to 120 mV under vdd at the
       slow corners
     - -35.2 at ss_hot, -31.0 at ss_cold
   * - xncascode
     - IREF unit under the cell's cascode bias
     - -28.7 at ss_hot
   * - xm2rep, xshift2
     - M2 replica and its shifter
     - -15.9 and -19.9 at ss_hot, code 15
   * - xcn2
     - the constant-gm cell's wide device
     - -20.3 at ff_cold

Attempts at xcn2, whose VDS at ff_cold is 0.128 V under a cascode gate at
0.54 V (scratch runs of the bias bench at every corner):

1. The cascode gate's diode ``xnvcn`` at 2 by 10 um, against 2 by 6 um: xcn2
   keeps 55 mV at ff_cold and that corner has no miss, but xpvcn, the PMOS
   that feeds the diode, leaves saturation at ss_hot (-40 mV), and the cell
   current moves 1.01% from 1.14 to 1.26 V at ss_hot against 0.86%. Not kept.
2. ``xnvcn`` at 1 by 8 um: xcn1c and xcn2c leave saturation at ss_hot (-78 and
   -75 mV) and the cell moves 2.9% over the supply there. Not kept.

The cell's cascode bias leaves its IREF unit xncascode 0.35 V at ss_hot. The
rows stay on the pending list with the follower feed, which the buffer's
rework takes up.

CI time
-------

A clean-clone ``.ci/run`` took 64 minutes on 8 cores (a09680a). The
function bench cost about 19 minutes of CPU at each corner, because it ran
the whole macro at 2 ps steps over 464 ns, and it ran six times (four corners,
the crossing and the buffer fault). The trim search cost about 110 s in every
bench that repeats it, most of it in sixteen power-up seeds of 3 us, one a
code. Two changes bring CI under the specification's aim of 30 minutes.

The function bench runs its power-up with ngspice's ``nostepsizelimit`` set,
so the step grows as far as the truncation error allows (466 points for the
first 300 ns at tt). A ``stop when`` at the tone's start pauses the run, the
bench writes every node there, unsets the variable and resumes. ngspice sets
the transient up again on ``resume``, so from the tone's start the step is
held to 2 ps. Against a run at 2 ps throughout, with the same tone and window:

.. list-table::
   :header-rows: 1

   * - Run
     - 2 ps throughout (dB)
     - 2 ps from the tone (dB)
     - Difference (dB)
   * - tt, tone at 300 ns (scratch runs in ``/work``)
     - 13.13953
     - 13.13970
     - 0.00017
   * - tt, tone at 800 ns, the bias of f4f27a8 (scratch runs in ``/work``)
     - 13.1263
     - 13.1263
     - below 0.0001

The same pair at ss_hot was not finished: the run at 2 ps throughout keeps
every node at 400,000 time points and was killed for want of memory.

Marks one code step apart are seeded from the operating point of the mark
before them, in one deck that solves each in turn (``ngspice.solve_chain``).
One code step moves every current by a few percent, and the operating point
converges directly from its neighbour. At a few codes it still falls back to
gmin stepping (code 5 to 6 of one mismatch sample at tt, codes 7 to 9 of the
corner sweep at ss_cold); the cause was not looked into. The chain deck echoes each mark before its
operating point, so the stepping note is traced to that mark, which is then
powered up like a head of a chain, and the chain starts again from it. A
chain deck that stops on a vmax warning met while stepping is traced the
same way (mismatch samples 13 and 20 of the run of d2dae80, and the corner
sweep of sparams at ff_cold in the run of 3a3d059). The
trim search at tt went from 115 s of seeds to 9 s of one power-up and 19 s of
chain, and its readings equal those of the power-up seeds to 1e-5 ohm
(``build/scratch/chain1``: code 8 and 51.26 ohm at tt, code 10 and 53.102 ohm
at ss_cold, and the crossing as before).

Each ngspice run of the project's runner writes its CPU time as the last line
of its log, and ``make cpu-time`` adds them up over the last sign-off run:

.. literalinclude:: cpu_time.txt
   :language: text

The clean-clone ``.ci/run`` of d2dae80 took 14 min 24 s on 8 cores, with
79.8 minutes of user CPU, and that of 3a3d059 13 min 45 s with 76.7 minutes,
against 63 min 47 s for a09680a. The table above is from the run of 3a3d059. The power bench is
a plain deck that the sign-off command runs, and takes a few seconds. CI installs nothing large, so on 8 cores its time is about the
CPU time over 8, plus the tail of the longest benches (the model bench at
about 5 minutes a corner) and the two planted faults, which run after the
spec check.

Power read before the supply settles
------------------------------------

The power row read 20.53 mW at tt where the operating-point record, read at
1000 ns, gives 21.39 mW at the same code. The power bench averages the supply
from 250 to 300 ns after a 10 ns ramp, and the current is still rising there
(13.75 mA over 150 to 200 ns, 17.11 mA over 250 to 300 ns and 17.82 mA at
1000 ns, ``signoff sim signoff/lna.toml power --corner tt`` and ``make
oppoint`` at a1894d9). The macro has not settled by then. In the sign-off
run its slowest node comes within 1 mV of DC at 377 ns at tt ("Bias settling
against DC"), and the function bench waits for it while the power deck does
not. The fix is to read the supply after every node has settled, and it stays open
(pending ``power-settling``). Both figures meet the 24 mW limit.

Recorded runs of the review findings
------------------------------------

These runs were made on the first whole circuit, at tt, with the corner
figures from the same commands at the other corners. The runs of the later
reviews are in the design review.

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

At code 15 the CS stack is short of headroom on slow dies. The bias bench
gives -209 mV at ss_hot (in the level shifter of the M2 replica) and -41 mV at
ss_cold (M2C), and the operating-point record gives M2C at -211 mV at ss_hot. The bleed runs out of
current with its gate at the level loop's 0.2 V floor, and M2 then draws
12.7 mA, 1.64 times mid-scale, through a stack that has 0.6 vdd to work in.
The trim picks codes 6 to 8 on a slow die at 27 C (``trim`` at ss_hot and
ss_cold, and the mismatch samples at tt), so no corner of the limits file runs
at code 15. Attempts:

1. A fixed share of the M2 current as bleed (the first circuit): M2C in triode
   already at the trimmed code at ss_hot (-151 mV).
2. The level loop with a 150 um bleed (the present design): every device in
   saturation at the trimmed code at every corner, code 15 as above.
3. The bleed widened to 200 um (scratch copy, ``signoff sim signoff/lna.toml
   bias --corner ss_hot,ss_cold`` and ``noise --corner tt,ss_hot``): the
   least margin at ss_hot went from -209 to -149 mV, still in the M2 replica's
   level shifter, ss_cold stayed at -41 mV in M2C, and the NF rose from 5.59 to
   5.63 dB at tt and from 7.58 to 7.71 dB at ss_hot. Not kept.

4. The level loop drives a 180 um bleed at L = 0.13 um through mirrors that
   reach a 0.1 V gate, and vcas sits one M2C VGS above 0.34 vdd (the present
   design, section "Level loop out of bleed at ss_hot"). On the extracted core
   M2 and M2C now keep 102 mV or more at codes 0, 8 and 15 at every corner
   (``make oppoint``). The bias block's own devices still leave saturation at
   the slow corners in the bias bench, which now reads every device of the
   block: xpcas at -35.2 mV at ss_hot and -31.0 mV at ss_cold at every code,
   and the M2 replica and its shifter at ss_hot, code 15 (section "Bias bench
   on the whole macro"), so the item stays open.

Attempts at missed limits
-------------------------

Gain at ss_hot, worst over the band, against 12 dB:

1. First whole circuit, schematic: 10.18 dB at 10.6 GHz.
2. Level loop, stronger followers and shunt spirals swept from 0.6 to 2.2 nH
   without series spirals: 9.5 dB at best (scratch runs at code 8).
3. Series networks restored and balanced by ``xcb2``: 12.11 dB at code 8 in a
   scratch run, 10.83 dB at the trimmed code 6 (``signoff sim``, schematic).
4. Core drawn and extracted, loads of 366 ohm: 10.33 dB at the trimmed code 7
   (``signoff run signoff/lna.toml``), the best figure on the extraction, and
   10.24 dB with the rsil bodies put back.

Noise figure at ss_hot against 5.5 dB: 7.47 dB in the first circuit, 6.39 dB
at code 8 after the level loop and the balanced networks (scratch), 6.47 dB at
the trimmed code on the schematic, and 7.26 dB (at 10.6 GHz) on the extracted
core, 7.58 dB with the rsil bodies put back. A 20% higher M2 current at ss_hot
moved the NF at 3.1 GHz by 0.02 dB.

Noise figure at tt against 5.5 dB, on the extracted core at the trimmed code 7
(``signoff sim signoff/lna.toml noise --corner tt``):

1. First drawn core: 6.29 dB.
2. Wiring reworked: 5.81 dB.
3. Filter fitted with up to 1.8 mS of pad susceptance: 5.60 dB.
4. Load units from 273 to 366 ohm: 5.51 dB. The gain at tt fell from 12.90 to
   12.64 dB, and the bleed carries more current, so its noise rose from 4.9% to
   7.2% of the output noise at 3.1 GHz.
5. Filter fitted with up to 1.9 mS: 5.48 dB. A bleed with 115 ohm of source
   degeneration gave 0.1 dB less at tt in a scratch run, but ran out of
   current at ss_hot.
6. With the rsil bodies put back: 5.85 dB, and after the shunt spirals were
   swept again and the filter refitted, 5.59 dB at 10.6 GHz, the current
   figure. The 20 mismatch samples at tt read 5.38 to 5.69 dB.

The function row at ss_hot (tone gain at 6.5 GHz and code 8, from power-up)
was met by the first circuit and reads 11.13 dB now. It follows the sparams
gain at 6.5 GHz, so the gain attempts above are its attempts too. The NF over
the 20 mismatch samples at tt follows the typical NF, which misses; 11 of the
20 samples read above 5.5 dB, the worst 5.69 dB.

Re(Zin) at ss_hot against 45 to 55 ohm: 59.5 ohm on the schematic of the new
core, and the three attempts in the section above (56.3, 56.2 and 55.2 ohm).
On the extracted core it reads 55.1 ohm.

Noise figure at tt against the stretch row of 4.5 dB: the three attempts on
the first circuit (5.26, 5.18 and 5.38 dB) and the attempts above. It stays
missed.

Planted faults
--------------

The faults check of ``signoff/lna.toml`` plants two slips from
``tests/faults`` in a copy of the project. Both sit in blocks that are still
simulated from their schematics, so the patches need no build. A fault is
caught only when an item goes from pass to fail, and the items of the spec
check are whole rows, so we aimed both at rows that pass at every corner. The
gain, function, noise_figure and zin_trimmed rows already miss at ss_hot and
could catch nothing.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Row
     - Clean
     - With the fault
   * - ``buffer_mim_tenth``
     - Both coupling MIMs of the buffer (``xcp``, ``xcn``) drawn 5.4 um
       square in place of 17 um, a tenth of the area.
     - function_typical
     - 13.73 dB at tt
     - 8.22 dB at tt
   * - ``bias_m2_loop_cap``
     - The compensation MIM of the M2 replica loop (``xc2``) drawn 4 um square
       in place of 40 um, a hundredth of the area.
     - bias_loop_stability
     - 65.97 to 68.97 degrees
     - 13.13 to 26.63 degrees

The small buffer MIM forms a divider with the follower gate and its wire load,
so the buffer alone into 150 fF falls from a gain of 0.757 to 0.411. The model
bench, run once at tt on a copy with the patch applied (``signoff sim
signoff/lna.toml model --corner tt``), prints the model's own gain at 6.5 GHz
as 8.00 dB against 12.79 dB clean, and the extracted macro reads 8.23 dB. Its
model_agreement figure stays at 0.23 dB, because the refitted model follows
the faulty block, which is why the fault is aimed at function_typical.

With the small ``xc2`` the vg2 loop crosses over at 0.52 to 1.02 GHz at codes 8
and 15, against 26 to 128 MHz clean, close to the shifter pole. The least
margin is then in vg2 at code 8 or 15: 16.16 degrees at tt, 26.63 at ss_hot,
13.13 at ff_cold and 16.89 at ss_cold.

Each patch was first tried on a scratch copy of the project with
``signoff sim signoff/lna.toml function --corner tt --samples 0`` (736 s, two
runs sharing the machine) and ``signoff sim signoff/lna.toml loops --corner
tt,ss_hot,ff_cold,ss_cold --samples 0 -j 2`` (17 s). The clean figures come
from the same commands on the project. ``signoff run signoff/lna.toml --only
spec,faults -j 2`` then took 2987 s. The spec check ran clean in 2383 s, so
the faults check compared against it, and the faults check took 603 s and
reported both faults caught.
