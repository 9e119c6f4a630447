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
