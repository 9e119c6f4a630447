# joist-lna

joist-lna is an open hard macro: a 3.1 to 10.6 GHz ultra-wideband low-noise
amplifier for the receive channel of an impulse-radar sensor chip, in IHP
SG13G2 on 1.2 V sg13_lv devices. A gm-boosted common-gate stage matches the
50 ohm antenna, a common-source stage cancels the common-gate channel noise and
makes the output differential, and source followers drive the mixer. A 4-bit
trim of the bias sets Re(Zin) at the pad after production test. A level loop in
the bias block holds the CS drain at 0.6 vdd by steering a bleed current into
the cascode source, so the canceller keeps its headroom over the whole rsil
range.

```
 50 ohm -- L1||C1 -- C2 -- bond wire 1 nH --+-- rfin pad --------------------------+
         (board filter, Q = 30)             |  L3 down-bond, pad MIM, 50 fF pad   |
                                            |                                     |
              +-----------------------------+---------+                           |
              | lna_core (drawn)                      |  d1  spirals   +---------+  outp -- 150 fF
              |  lna_cg: M1 common gate, M3 boost, R3  |-------------->| lna_buf |
              |  lna_cs: M2 canceller + cascode        |-------------->|followers|  outn -- 150 fF
              |  loads RL1 : RL2 = 3 : 1 (rsil units)  |  d2  spirals   +---------+
              +-------------------^--------------------+  (b2: 100 fF MIM)
                                  | vg1 vg3 vg2 vcas, bleed (cascode source), d2 sensed
  IREF 100 uA --------------> lna_bias <-------- trim3..trim0 (static pins)
```

## Results

Figures from `signoff run signoff/lna.toml` in `.ci/run` on a clean clone of commit
8059a93 (the same figures as the run of 3a3d059), on the drawn core: the core is
extracted by Magic (capacitance only) and the buffer and bias block are
simulated from their schematics. The sign-off prints these rows as "on the
schematic" because the buffer and bias stay schematic. RF figures are taken at
the code that the trim procedure picks at 27 C and 1.2 V (code 8 at tt, 10 at
ss_hot and ss_cold, 6 at ff_cold), held at the corner. Rows that are missed
stand in `signoff/pending` with their reason.

| Figure | Limit | tt | ss_hot | ff_cold | ss_cold | Bench |
|---|---|---|---|---|---|---|
| Voltage gain, pad to differential output, 3.1 to 10.6 GHz (worst) | at least 12 dB | 12.57 | **10.82** | 13.55 | 12.34 | sparams |
| Tone gain at 6.5 GHz from power-up, mid-scale code | at least 12 dB | 13.26 | **10.42** | 15.87 | 12.22 | function |
| S11 after trim, 3.1 to 10.6 GHz (worst) | at most -8 dB | -10.80 | -11.31 | -10.37 | -10.56 | sparams |
| S11 at mid-scale code (printed) | at most -8 dB | -10.80 | -10.27 | -10.23 | -9.82 | sparams |
| Noise figure, 3.1 to 10.6 GHz (worst) | at most 5.5 dB | **5.71** | **7.27** | 4.86 | 4.91 | noise |
| Noise figure, 20 mismatch samples at tt (worst) | at most 5.5 dB | **5.77** | | | | noise |
| IIP3, tones at 3 and 4 GHz, product at 5 GHz | at least -10 dBm | 0.85 | -0.99 | 1.84 | -0.60 | linearity |
| Re(Zin) at the pad at 6.5 GHz, after trim | 45 to 55 ohm | 50.43 | 50.15 | 49.84 | 52.06 | trim |
| Supply power with IREF, mid-scale code | at most 24 mW | 20.53 | | | | power |
| Rollett K, 0.1 to 20 GHz, all 16 codes (least) | above 1 | 8.02 | 11.39 | 6.09 | 7.94 | sparams |
| Rollett \|delta\|, 0.1 to 20 GHz, all 16 codes (most) | below 1 | 0.570 | 0.599 | 0.552 | 0.578 | sparams |
| Phase margin of the bias loops, codes 0, 8 and 15 (least) | at least 45 deg | 66.5 | 68.9 | 60.9 | 67.0 | loops |
| Bias currents after a 10 ns and a 1 ms supply ramp at codes 0, 8 and 15 (farthest from DC) | 95 to 105% | 100.02 | 99.99 | 100.01 | 100.00 | startup |
| Model against the macro, gain at 6.5 GHz (model / extracted, dB) | within 1 dB | 12.92 / 13.27 | 11.18 / 11.31 | 14.45 / 14.78 | 12.87 / 13.21 | model |

The ff process at 120 C and 1.14 V, a crossing of the specification's ranges,
is kept as two rows of the project's own: Re(Zin) after trim reads 51.24 ohm
and the tone gain 13.00 dB there. The gain and noise-figure rows also miss at
that crossing. At code 6, which the trim procedure picks on the ff process, and
with the bcs passives, the least gain in band is 11.43 dB at 8.3 GHz and the
worst NF is 6.88 dB at 3.1 GHz (`signoff sim signoff/lna.toml sparams --corner
ff_cold --at temp=120 --at vdd=1.14 --samples 0`, and the same with noise, at
a1894d9 with the core extracted).

The startup row is also the project's own. The power row is averaged 250 to 300
ns after the supply ramp, while the supply current still rises, so it reads
low. The operating-point record (`make oppoint` at a1894d9) gives 21.39 mW at
tt and code 8 at 1000 ns, still within the 24 mW limit (pending
`power-settling`).

The bias block holds gm over temperature: a constant-gm cell against rppd
(with 9% of its resistor in rhigh) sets the temperature slope of the trimmed
currents. The cell sits under cascodes with a wide-swing pMOS mirror, so its
current moves at most 0.86% from 1.14 to 1.26 V (`make cell-states`), and the
match holds at every corner and at the crossing. At ss_hot the gain still
misses on bandwidth, with rsil at 1.47 times nominal, and the NF misses at tt
and ss_hot. Both rows also miss at the crossing, as above. They are on the
pending list with their analysis in `doc/design_notes.rst`.

The function bench powers the macro up from 0 V and checks every node against
its DC level before the tone starts at 800 ns: the DC level is the operating
point where it agrees with a 3 us power-up within 1 mV, and every node must lie
within 1 mV of it at the tone's start. The slowest node settles at 317 to
494 ns at the corners and at 445 ns at the crossing, against an aim of 300 ns
that stays on the pending list. The tone runs at 2 ps steps from its start
only, which reads the gain to within 0.0001 dB of a run at 2 ps throughout
(design notes, "CI time").

The worst NF lies at 3.1 GHz at tt, ff_cold and ss_cold and at 10.6 GHz at
ss_hot. The mismatch row ran all 20 samples, all of which read above 5.5 dB
(5.63 to 5.77 dB). The stretch NF of 4.5 dB is missed at every corner and the
stretch IIP3 of -5 dBm is met. The constant-gm cell's own positive loop stays
at or below -4.6 dB at every frequency (loops bench). The model row compares
the Verilog-A model, fitted in the same run, with the assembled macro; the gap
is 0.13 to 0.35 dB. Both planted circuit faults (the buffer's coupling MIMs
drawn a tenth of their area, and the M2 replica loop's compensation MIM a
hundredth) are caught, by function_typical and bias_loop_stability. The
`.ci/run` of 3a3d059 took 13 minutes 45 s on 8 cores, against the
specification's aim of 30 (`make cpu-time` tabulates its CPU time by bench and
corner in `doc/cpu_time.txt`). That of 8059a93, with the same decks, took 33
minutes 37 s, because this machine ran them about 2.5 times slower (188.7
minutes of ngspice CPU against 75.9), and it stays on the pending list
(`ci-time`). No deck whose results the benches read holds a resistor vmax or
jmax warning, which would fail the run. The chain decks that seed the sparams
bench's sweep of the codes at ff_cold (in both configurations) stepped at one
code and printed such warnings; that code was then seeded from a power-up of
its own, as the design notes describe ("CI time"). The datasheet
(`doc/datasheet.rst`) takes its tables from the same run and gives the
conditions of use, among them the IREF source and the supply and ground that
the macro needs.

`signoff run signoff/lna_core.toml` signs off the drawn core alone: DRC clean
in the kit's deck, LVS matched (16 devices, 12 ports), the planted layout fault
caught by LVS, and the gain row with the core extracted and the buffer and
bias schematic (the same figures as the gain row above). The core measures
136.5 by 103.1 um.

![Drawn core](doc/lna_core_layout.png)

## Set-up

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3
and the sign-off command `signoff`, which is installed on the machine and
judges the design. Only `SIGNOFF PASS`, the last line of `signoff run`, is
signed off; `SIGNOFF OPEN` means that everything missed is on the pending list.

    make          # the venv, the drawn core, and the benches of the main rows at tt
    make test     # runs the tests, then signoff run on signoff/lna_core.toml and signoff/lna.toml

`make` runs `signoff sim signoff/lna.toml function power trim sparams noise
linearity --corner tt --samples 0`, which prints every figure of those benches
at tt and judges each row that uses them there. `--corner tt` also moves the
two crossing rows (zin_trimmed_fast_hot and function_fast_hot, meant for the
ff process at 120 C and 1.14 V) to the tt process at 120 C and 1.14 V. On a
clean clone with 8 cores it takes about 3 minutes, the venv and the layout
included (2 min 33 s at d2dae80).
`make` stops with a non-zero exit while a row that it runs is missed, and
today two rows are missed there: noise_figure (5.71 dB at tt against 5.5 dB)
and function_fast_hot, whose tone gain reads 11.66 dB on the tt process at
120 C and 1.14 V. That is the bandwidth miss of the gain and function rows at
ss_hot, where rsil is hot too.

`make layout` draws the core into `build/gds/lna_core.gds` with the kit's PCells
(through `$PYTHON_EXE`, which has the klayout module) and gdstk, and
`make layout-png` redraws `doc/lna_core_layout.png`. `make sparams`,
`make noise`, `make linearity`, `make trim` and `make loops` run one bench at
tt. Every bench that starts from an operating point (function, bias, trim,
sparams, noise, linearity, yin, model, sweep, loops, oppoint, noisebreak and
nodegain) reads the current
of the constant-gm cell after each operating point, at 27 C and 1.2 V where
the trim conditions are set and at the corner otherwise, and fails when it
lies outside the right state's band for that process and temperature, because
a self-biased cell can also settle in a false state such as zero current. The
bands in `joist_lna/cell.py` are typed in from the cell-state record and
widened by 20% for mismatch. `make cell-states` writes that record to
`doc/cell_states.txt`: with the loop broken at the gate of the cell's pMOS
mirror and that gate swept, it lists every DC state of the cell at each
process, at -40, 27 and 120 C and at 1.14, 1.2 and 1.26 V.
`make oppoint` writes the operating points of the core devices to
`doc/operating_points.txt`. It reads the extracted core, whose finger devices
it groups by their nets, at every corner, and at -40, 27 and 120 C on the tt
and ss processes with gm at each. `make noise-breakdown` (with
`CORNERS=tt,ss_hot` by default) writes the share of each device in the output
noise to `doc/noise_breakdown.txt`, and still runs on the schematics.
`make startup` writes the start-up record of the bias block to
`doc/startup.txt`. `make node-gain` writes the gain from the pad to d1, d2,
b1 - b2 and the output at seven frequencies, with the followers' own gain, at
every corner and its trimmed code to `doc/node_gain.txt`. `make yin` records
the core admittance at the pad at every corner, and
`make filter` fits the board filter to it and writes `spice/board.spice` and
`spice/input_mim.spice`. `make gmid` writes the gm/ID tables to `build/gmid/`.

The behavioural model `model/lna.va` is compiled by `make model` with OpenVAF
into `build/model/lna.osdi` (never committed; `make test` builds it). Its
parameters come from the `model` bench, which runs the trim search and then
simulates the blocks apart at the corner: the core with its spirals, pad and
bias at the trimmed code (input admittance, the open-circuit transfer to each
buffer input and the impedance behind it, output noise, a stepped tone for the
cubic) and the buffer alone into the 150 fF loads (gain, pole, input
admittance, noise, its own cubic). `joist_lna/fit.py` fits the poles, zeros
and cubics, and the bench then runs the model in ngspice beside the assembled
macro. Its `gain_error_db` checks that the blocks, characterised apart, compose
into the assembled circuit; it is not an independent prediction, because the
core's own transfer is one of the fitted inputs. Run it with
`signoff sim signoff/lna.toml model --corner tt`; the fitted parameters go to
`build/model/params_CORNER.json`. `make linearity-sweep` fits the model at every
corner and steps two tones 100 MHz apart across the band, with three points
repeated on transistors at tt, and writes `doc/linearity_sweep.txt` and
`doc/linearity_sweep.csv`.

`make cpu-time` adds up the CPU time of every ngspice run of the last whole
sign-off run into `doc/cpu_time.txt`, a table of each bench at each corner.

`make datasheet` reads the last whole sign-off run in `build/signoff/lna` and
the sweep, and writes `doc/datasheet_tables.rst` and the plots in `doc/plots/`
for `doc/datasheet.rst`. It does not start a run itself.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one block a file (`lna_cg`, `lna_cs`, `lna_core`, `lna_buf`, `lna_bias`), the macro `lna.spice` with the estimates of the wiring outside the core, the lumped passives and spirals, and the generated filter |
| layout/ | the gdstk script of the core and the picture script |
| benches/ | plain ngspice decks (power, and the rsil unit's capacitance) |
| model/ | the Verilog-A model |
| joist_lna/ | measurement code, the trim procedure and command benches (the function, bias, startup and node-gain benches among them), the ngspice runner that solves each operating point from a power-up seed, the bias loop probe, the design records, the filter fit, the model's fit and bench, the linearity sweep, the datasheet generator, gm/ID tables |
| tests/ | pytest, with the inputs the tests write in tests/cases/ and the planted layout and circuit faults in tests/faults/ |
| signoff/ | `lna.toml` and `lna_core.toml`, the copies of the locked limits, the pending list |
| doc/ | datasheet with its generated tables and plots, design review, design notes, the design records, the linearity sweep, the filter fit report and the layout picture |
