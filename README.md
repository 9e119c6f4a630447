# joist-lna

joist-lna is an open hard macro: a 3.1 to 10.6 GHz ultra-wideband low-noise
amplifier for the receive channel of an impulse-radar sensor chip, in IHP
SG13G2 on 1.2 V sg13_lv devices. A gm-boosted common-gate stage matches the
50 ohm antenna, a common-source stage cancels the common-gate channel noise and
makes the output differential, and source followers drive the mixer. A 4-bit
trim of the bias sets Re(Zin) at the pad after production test.

```
 50 ohm -- L1||C1 -- C2 -- bond wire 1 nH --+-- rfin pad --------------------------+
         (board filter, Q = 30)             |  L3 down-bond, pad MIM, 50 fF pad   |
                                            |                                     |
              +-----------------------------+---------+                           |
              | lna_core                              |  d1  spirals   +---------+  outp -- 150 fF
              |  lna_cg: M1 common gate, M3 boost, R3  |-------------->| lna_buf |
              |  lna_cs: M2 canceller + cascode        |-------------->|followers|  outn -- 150 fF
              |  loads RL1 : RL2 = 3 : 1 (rsil units)  |  d2  spirals   +---------+
              +-------------------^--------------------+
                                  | vg1 vg3 vg2 vcas, bleed, vgb vbt
  IREF 100 uA --------------> lna_bias <-------- trim3..trim0 (static pins)
```

## Results at the typical corner

Figures from `signoff run signoff/lna.toml` at corner tt (1.2 V, 27 C), on
the schematic with estimated wire loads, at the code that the trim procedure
picked (code 8). The pending list (`signoff/pending`) holds every row that is
not met yet, with its figure.

| Figure | Limit | tt | Bench |
|---|---|---|---|
| Voltage gain, pad to differential output, 3.1 to 10.6 GHz (worst) | at least 12 dB | 14.12 dB | sparams |
| Tone gain at 6.5 GHz from power-up, mid-scale code | at least 12 dB | 16.04 dB | function |
| S11 after trim, 3.1 to 10.6 GHz (worst) | at most -8 dB | -10.39 dB | sparams |
| S11 at mid-scale code (printed) | at most -8 dB | -10.39 dB | sparams |
| Noise figure, 3.1 to 10.6 GHz (worst, at 3.1 GHz) | at most 5.5 dB | 5.38 dB | noise |
| IIP3, tones at 3 and 4 GHz, product at 5 GHz | at least -10 dBm | -1.51 dBm | linearity |
| Re(Zin) at the pad at 6.5 GHz, after trim | 45 to 55 ohm | 51.31 ohm | trim |
| Supply power with IREF, mid-scale code | at most 24 mW | 18.62 mW | power |
| Rollett K, 0.1 to 20 GHz, all 16 codes (least) | above 1 | 13.30 | sparams |
| Rollett \|delta\|, 0.1 to 20 GHz, all 16 codes (most) | below 1 | 0.450 | sparams |

Over the four corners the gain at ss_hot (10.2 dB) and the noise figure at
ss_hot (7.47 dB) are missed, and both stand on the pending list. The stretch
noise figure of 4.5 dB is missed at tt too.

## Set-up

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3
and the sign-off command `signoff`, which is installed on the machine and
judges the design. Only `SIGNOFF PASS`, the last line of `signoff run`, is
signed off; `SIGNOFF OPEN` means that everything missed is on the pending list.

    make          # makes the Python venv and prints the figures of every bench at tt
    make test     # runs the tests and the whole sign-off, signoff run signoff/lna.toml

`make sparams`, `make noise`, `make linearity` and `make trim` run one bench at
tt. `make yin` records the core admittance at the pad at every corner, and
`make filter` fits the board filter to it and writes `spice/board.spice` and
`spice/input_mim.spice`. `make gmid` writes the gm/ID tables to `build/gmid/`.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one block a file (`lna_cg`, `lna_cs`, `lna_core`, `lna_buf`, `lna_bias`), the macro `lna.spice`, the lumped passives and the generated filter |
| benches/ | plain ngspice decks (function, power, bias) |
| joist_lna/ | measurement code, the trim procedure and command benches, the filter fit, gm/ID tables |
| tests/ | pytest, with the inputs the tests write in tests/cases/ |
| signoff/ | `lna.toml`, the copy of the locked limits, the pending list |
| doc/ | design review and design notes |
