"""Command benches: the trim search and the RF figures taken at the trimmed code.

The sign-off command runs each bench once a corner and sample, with the model
header and the cell netlists in SIGNOFF_HEADER and SIGNOFF_NETLIST. Every
bench repeats the trim search, because benches share no results.
"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import cell, measure, ngspice

ROOT = Path(__file__).resolve().parent.parent
CODES = range(16)
MID_CODE = 8
TRIM_FREQ = 6.5e9
TRIM_TEMP = 27.0
TRIM_VDD = 1.2
IREF = 100e-6
MIXER_LOAD = 150e-15
PIN_DBM = -30.0
SAME_DIE_TOLERANCE = 1e-4
SWEEP = "lin 200 0.1G 20G"
NOISE_SWEEP = "lin 76 3.1G 10.6G"

# ngspice names a plot from one counter that steps on each name clash, so the
# spectrum of a noise sweep is noise1 or noise2 depending on the operating
# points before it. A sweep leaves its integrated plot current, with the
# spectrum just before it.
NOISE_SPECTRUM = "setplot previous"


class Setup:
    """What the sign-off command hands a command bench, from the environment."""

    def __init__(self, environ=os.environ, schematic=()):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP",
                                     "SIGNOFF_PROCESS") if not environ.get(name)]
        if missing:
            raise SystemExit(f"bench: {', '.join(missing)} not set; run it through the sign-off command")
        self.header = Path(environ["SIGNOFF_HEADER"]).resolve()
        self.netlist = Path(environ["SIGNOFF_NETLIST"]).resolve()
        self.folder = Path(environ["SIGNOFF_DIR"]).resolve()
        self.vdd = float(environ["SIGNOFF_VDD"])
        self.temp = float(environ["SIGNOFF_TEMP"])
        self.process = cell.process(environ)
        self.schematic = [ROOT / "spice" / f"{block}.spice" for block in schematic]


def commit(root=ROOT):
    """The short commit of the worktree, with a note when tracked files differ from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
    if head.returncode != 0 or not head.stdout.strip():
        raise ValueError(f"git rev-parse failed in {root}: {head.stderr.strip()}")
    status = subprocess.run(["git", "status", "--porcelain"], cwd=root, capture_output=True, text=True)
    if status.returncode != 0:
        raise ValueError(f"git status failed in {root}: {status.stderr.strip()}")
    changed = [line for line in status.stdout.splitlines() if line and not line.startswith("??")]
    return head.stdout.strip() + (" plus uncommitted changes" if changed else "")


MACRO = ROOT / "spice" / "lna.spice"
DUT = "xdut rfin outp outn iref trim3 trim2 trim1 trim0 vdd 0 lna"
BIAS_PATH = "xdut.xbias"


def supply_lines():
    """The supply, and IREF from a source that follows the supply node, so that a power-up seed ramps it."""
    return f"vsup vdd 0 {{vdd}}\ngiref vdd iref vdd 0 {{{IREF}/vdd}}"


def trim_pins(resistance="1k"):
    """Each trim pin through a resistor from a source of the supply node times its bit of the parameter code."""
    return "\n".join(f"et{bit} tsrc{bit} 0 vdd 0 {{floor(code/{2 ** bit})-2*floor(code/{2 ** (bit + 1)})}}\n"
                     f"rt{bit} tsrc{bit} trim{bit} {resistance}" for bit in range(4))


def circuit(setup, code, drive, macro=MACRO, dut=DUT, pad="rfin", pins="1k"):
    """The macro in its bench: supply, IREF, trim pins through pins ohms, mixer loads, down-bond and the drive."""
    blocks = "".join(f'.include "{path}"\n' for path in setup.schematic)
    return f"""* joist-lna bench
.include "{setup.header}"
.include "{setup.netlist}"
{blocks}.include "{macro}"
.include "{ROOT}/spice/input_mim.spice"
.include "{ROOT}/spice/board.spice"
.param code={code}

* device under test first, so that every deck draws the same mismatch sample
{dut}

* supply, reference and trim pins; IREF and the pins follow the supply node,
* so that a power-up seed ramps them with it, and equal their set values at vdd
{supply_lines()}
{trim_pins(pins)}

* mixer input and package
cmixp outp 0 {MIXER_LOAD}
cmixn outn 0 {MIXER_LOAD}
xdown {pad} downbond

{drive}
"""


TRIM_DRIVE = "ipad 0 rfin dc 0 ac 1"


TRIM_CELL = "cell_at_trim"
CORNER_CELL = "cell_at_corner"


def cell_echo(tag, code, path=BIAS_PATH):
    """Control lines that echo the cell current of the last solution as 'tag code value'."""
    return f"let cell_current = {cell.vector(path)}\necho {tag} {code} $&cell_current\n"


def at_trim(code):
    """Control lines that set a code at the trim conditions, 27 C and 1.2 V, and print the supply and cell currents."""
    return (f"{ngspice.seed_mark(TRIM_VDD, TRIM_TEMP, code)}\n"
            f"op\nlet supply = -i(vsup)\necho supply_at_trim {code} $&supply\n" + cell_echo(TRIM_CELL, code))


def echoed(text, tag):
    """{code: value} of the lines 'tag code value' that a deck echoed."""
    values = {}
    for code, value in re.findall(rf"(?m)^{tag}\s+(\d+)\s+(\S+)\s*$", text):
        try:
            values[int(code)] = float(value)
        except ValueError as error:
            raise ngspice.SimulationError(f"{tag} of code {code} is not a number: {value!r}") from error
    return values


def search(setup):
    """The trim procedure: Re(Zin) at the pad, board removed, for every code; the code nearest 50 ohm."""
    lines = []
    for code in CODES:
        lines += [at_trim(code).rstrip(), f"ac lin 1 {TRIM_FREQ} {TRIM_FREQ}",
                  "let zre = real(v(rfin))", f"echo trim_reading {code} $&zre"]
    deck = circuit(setup, MID_CODE, TRIM_DRIVE) + ".control\n" + "\n".join(lines) + "\n.endc\n.end\n"
    text = ngspice.run(deck, setup.folder, "trim_search")
    check_cell(text, setup, trim=CODES)
    found, supplies = echoed(text, "trim_reading"), echoed(text, "supply_at_trim")
    if sorted(found) != list(CODES) or sorted(supplies) != list(CODES):
        raise ngspice.SimulationError(f"the trim search read codes {sorted(found)}, not all 16")
    code = measure.pick_trim(found)
    return code, found, supplies[code]


def same_die(text, code, supply):
    """A later deck reads the supply current at the trim conditions again, which shows that
    it simulated the same sample and code as the search."""
    # Two decks solve the same operating point only to ngspice's reltol of 1e-4,
    # while a code step moves the supply by a few percent.
    again = echoed(text, "supply_at_trim").get(code)
    if again is None or not math.isclose(supply, again, rel_tol=SAME_DIE_TOLERANCE):
        raise ngspice.SimulationError(f"code {code} drew {supply} A in the search and {again} A later")


def corner_lines(setup, code, zero=False):
    """The control line that sets a code at the corner, with the nodesets of its power-up seed or, with zero,
    at 0 V for a transient that starts unpowered. The temperature is set after the reset, which reloads the
    header's."""
    return ngspice.seed_mark(setup.vdd, setup.temp, code, zero) + "\n"


def at_corner(setup, code):
    """Control lines that set a code at the corner, solve its operating point and echo the cell current.

    The ac, noise and tran analyses that follow solve the operating point again
    from the same start, so they land in the state whose current is echoed here.
    """
    return corner_lines(setup, code) + "op\n" + cell_echo(CORNER_CELL, code)


def cell_readings(text, tag):
    """{code: cell current} of the lines 'tag code value' of a log; a garbled or repeated line fails."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        try:
            if len(words) != 3:
                raise ValueError(line)
            code, value = int(words[1]), float(words[2])
        except ValueError as error:
            raise ngspice.SimulationError(f"not a cell current: {line.strip()!r}") from error
        if not math.isfinite(value):
            raise ngspice.SimulationError(f"the cell current of code {code} reads {words[2]}")
        if code in found:
            raise ngspice.SimulationError(f"{tag} of code {code} is echoed twice")
        found[code] = value
    return found


def check_cell(text, setup, trim=(), corner=(), states=None):
    """Check the cell current after every operating point of a run against the right state's band.

    trim holds the codes that the run solved at the trim conditions and corner
    those it solved at the corner, and each must be echoed exactly once.
    """
    for tag, codes, temp, conditions in ((TRIM_CELL, trim, TRIM_TEMP, f"{TRIM_TEMP:g} C and {TRIM_VDD:g} V"),
                                         (CORNER_CELL, corner, setup.temp, f"{setup.temp:g} C and {setup.vdd:g} V")):
        found = cell_readings(text, tag)
        if sorted(found) != sorted(set(codes)):
            raise ngspice.SimulationError(f"the run echoed {tag} for codes {sorted(found)}, "
                                          f"not for {sorted(set(codes))}")
        for code in sorted(found):
            cell.check(found[code], setup.process, temp, f"code {code}, {conditions}", states)


def checked_run(text, setup, code, supply, corner=None):
    """A run at the trimmed code: the same die as the trim search, and the cell in its right state.

    corner holds the codes solved at the corner, the trimmed code alone by default.
    """
    same_die(text, code, supply)
    check_cell(text, setup, trim=[code], corner=[code] if corner is None else corner)


def trim(setup):
    code, found, supply = search(setup)
    deck = circuit(setup, code, TRIM_DRIVE) + f""".control
{at_trim(code)}{at_corner(setup, code)}
ac lin 1 {TRIM_FREQ} {TRIM_FREQ}
let zre = real(v(rfin))
let zim = imag(v(rfin))
echo corner_zin $&zre $&zim
.endc
.end
"""
    text = ngspice.run(deck, setup.folder, "trim")
    checked_run(text, setup, code, supply)
    match = re.search(r"(?m)^corner_zin\s+(\S+)\s+(\S+)\s*$", text)
    if not match:
        raise ngspice.SimulationError("the trim bench printed no Re(Zin) at the corner")
    print(f"trim_code = {code}")
    print(f"zin_re_ohm = {float(match[1]):.4f}")
    print(f"zin_im_ohm = {float(match[2]):.4f}")
    print(f"zin_re_code{code}_27c = {found[code]:.4f}")

    # every code at the trim conditions, for the datasheet
    rows = [f"{each},{found[each]:.4f},{int(each == code)}" for each in CODES]
    (setup.folder / "trim_readings.csv").write_text("code,zin_re_ohm,chosen\n" + "\n".join(rows) + "\n")


SPARAM_DRIVE = """i1 0 src dc 0 ac 0
i2 0 outp dc 0 ac 0
i3 0 outn dc 0 ac 0
xfilt src rfin board_filter"""


def sparams(setup):
    code, found, supply = search(setup)
    lines = [at_trim(code).rstrip()]
    for each in CODES:
        lines.append(at_corner(setup, each).rstrip())
        for port in (1, 2, 3):
            lines += [f"alter i{other} ac = {1 if other == port else 0}" for other in (1, 2, 3)]
            lines += [f"ac {SWEEP}",
                      f"wrdata z_code{each}_port{port}.txt v(src) v(outp) v(outn) v(rfin)"]
    deck = circuit(setup, code, SPARAM_DRIVE) + ".control\n" + "\n".join(lines) + "\n.endc\n.end\n"
    outputs = [f"z_code{each}_port{port}.txt" for each in CODES for port in (1, 2, 3)]
    text = ngspice.run(deck, setup.folder, "sparams", outputs=outputs)
    checked_run(text, setup, code, supply, corner=CODES)

    matrices = {}
    for each in CODES:
        columns = [ngspice.read_table(setup.folder / f"z_code{each}_port{port}.txt", 4) for port in (1, 2, 3)]
        freq = columns[0][0]
        for other_freq, _ in columns[1:]:
            if not np.allclose(freq, other_freq):
                raise ngspice.SimulationError("the three port sweeps have different frequencies")
        z3 = np.stack([values[:, :3] for _, values in columns], axis=2)  # row: node, column: driven port
        matrices[each] = (freq, z3, columns[0][1][:, 3])

    freq, z3, pad = matrices[code]
    gain = measure.gain_db(z3[:, 1, 0] - z3[:, 2, 0], pad)
    gain_min, gain_at = measure.worst_min(freq, gain)
    s11_max, s11_at = measure.worst_max(freq, measure.s11_db(z3[:, 0, 0]))
    mid_freq, mid_z3, _ = matrices[MID_CODE]
    s11_mid, s11_mid_at = measure.worst_max(mid_freq, measure.s11_db(mid_z3[:, 0, 0]))
    k_min, k_at, delta_max, delta_at = math.inf, None, -math.inf, None
    for each in CODES:
        each_freq, each_z3, _ = matrices[each]
        k, delta = measure.rollett(measure.differential_two_port(each_z3))
        low, low_at = measure.worst_min(each_freq, k, band=None)
        high, high_at = measure.worst_max(each_freq, delta, band=None)
        if low < k_min:
            k_min, k_at = low, (each, low_at)
        if high > delta_max:
            delta_max, delta_at = high, (each, high_at)
    np.savetxt(setup.folder / "sparams_trimmed.csv",
               np.column_stack([freq, gain, measure.s11_db(z3[:, 0, 0])]),
               delimiter=",", header="freq_hz,gain_db,s11_db", comments="")

    print(f"trim_code = {code}")
    print(f"gain_min_db = {gain_min:.4f}")
    print(f"gain_min_at_ghz = {gain_at / 1e9:.3f}")
    print(f"gain_at_6g5_db = {float(np.interp(6.5e9, freq, gain)):.4f}")
    print(f"s11_max_db = {s11_max:.4f}")
    print(f"s11_max_at_ghz = {s11_at / 1e9:.3f}")
    print(f"s11_untrimmed_max_db = {s11_mid:.4f}")
    print(f"rollett_k_min = {k_min:.4f}")
    print(f"rollett_k_min_code = {k_at[0]}")
    print(f"rollett_k_min_at_ghz = {k_at[1] / 1e9:.3f}")
    print(f"delta_max = {delta_max:.4f}")
    print(f"delta_max_code = {delta_at[0]}")


def source(setup, generator):
    # The source resistor is held at 290 K through dtemp, which ngspice adds to the circuit's temperature.
    return f"""{generator}
rs emf src 50 dtemp={290.0 - 273.15 - setup.temp:.4f}
xfilt src rfin board_filter"""


def noise(setup):
    code, found, supply = search(setup)
    deck = circuit(setup, code, source(setup, "vs emf 0 dc 0 ac 1")) + f""".control
{at_trim(code)}{at_corner(setup, code)}
noise v(outp,outn) vs {NOISE_SWEEP}
{NOISE_SPECTRUM}
wrdata noise.txt inoise_spectrum
.endc
.end
"""
    text = ngspice.run(deck, setup.folder, "noise", outputs=["noise.txt"])
    checked_run(text, setup, code, supply)
    freq, values = ngspice.read_table(setup.folder / "noise.txt", 1)
    figure = measure.noise_figure_db(values[:, 0].real)
    worst, worst_at = measure.worst_max(freq, figure)
    np.savetxt(setup.folder / "noise.csv", np.column_stack([freq, figure]), delimiter=",",
               header="freq_hz,nf_db", comments="")
    print(f"trim_code = {code}")
    print(f"nf_max_db = {worst:.4f}")
    print(f"nf_max_at_ghz = {worst_at / 1e9:.3f}")
    print(f"nf_min_db = {measure.worst_min(freq, figure)[0]:.4f}")


def linearity(setup):
    code, found, supply = search(setup)
    amplitude = measure.source_amplitude(PIN_DBM)
    tones = f"vs1 emf mid dc 0 sin(0 {amplitude:.6g} 3G)\nvs2 mid 0 dc 0 sin(0 {amplitude:.6g} 4G)"
    deck = circuit(setup, code, source(setup, tones)) + f""".control
{at_trim(code)}{at_corner(setup, code)}
tran 1p 8n 0 1p
wrdata tones.txt v(outp) v(outn)
.endc
.end
"""
    text = ngspice.run(deck, setup.folder, "linearity", outputs=["tones.txt"])
    checked_run(text, setup, code, supply)
    time, values = ngspice.read_table(setup.folder / "tones.txt", 2)
    output = values[:, 0].real - values[:, 1].real
    print(f"trim_code = {code}")
    print(f"iip3_dbm = {measure.iip3_dbm(time, output, PIN_DBM):.4f}")


YIN_DRIVE = """ipad 0 rfin dc 0 ac 1
xmimref mimref 0 lna_pad_mim
rmimref mimref 0 1g
imim 0 mimref dc 0 ac 0
xdownref downref downbond
idown 0 downref dc 0 ac 0"""


def yin(setup):
    """Recorded run: the core's admittance at the pad, for the filter fit and the pad budget.

    The pad is read with the down-bond and the C3 MIM in place, as the trim reads it, and
    the admittance of a second copy of each is then taken out.
    """
    code, found, supply = search(setup)
    deck = circuit(setup, code, YIN_DRIVE) + f""".control
{at_trim(code)}{at_corner(setup, code)}
ac {SWEEP}
wrdata pad.txt v(rfin)
alter ipad ac = 0
alter imim ac = 1
ac {SWEEP}
wrdata mim.txt v(mimref)
alter imim ac = 0
alter idown ac = 1
ac {SWEEP}
wrdata down.txt v(downref)
.endc
.end
"""
    text = ngspice.run(deck, setup.folder, "yin", outputs=["pad.txt", "mim.txt", "down.txt"])
    checked_run(text, setup, code, supply)
    freq, pad = ngspice.read_table(setup.folder / "pad.txt", 1)
    _, mim = ngspice.read_table(setup.folder / "mim.txt", 1)
    _, down = ngspice.read_table(setup.folder / "down.txt", 1)
    omega = 2 * np.pi * freq
    mim_y = 1 / mim[:, 0] - 1e-9
    core = 1 / pad[:, 0] - mim_y - 1 / down[:, 0]
    out = ROOT / "build" / "yin"
    out.mkdir(parents=True, exist_ok=True)
    name = os.environ.get("SIGNOFF_CORNER", "corner")
    path = out / f"core_yin_{name}.csv"
    np.savetxt(path, np.column_stack([freq, core.real, core.imag]), delimiter=",",
               header="freq_hz,re_y_s,im_y_s", comments="", fmt="%.9e")
    band = (freq >= measure.BAND[0] * (1 - 1e-9)) & (freq <= measure.BAND[1] * (1 + 1e-9))
    conductance = core.real[band]
    capacitance = core.imag / omega
    pad_susceptance = (1 / pad[:, 0]).imag
    print(f"trim_code = {code}")
    print(f"core_g_6g5_ms = {np.interp(6.5e9, freq, core.real) * 1e3:.4f}")
    # half the in-band range of Re(Yin), as a share of its mid value
    print(f"core_g_spread_pct = {100 * (conductance.max() - conductance.min()) / (conductance.max() + conductance.min()):.3f}")
    print(f"pad_node_pf = {np.interp(6.5e9, freq, capacitance) * 1e12:.4f}")
    print(f"mim_pf = {np.interp(6.5e9, freq, mim_y.imag / omega) * 1e12:.4f}")
    print(f"pad_susceptance_6g5_ms = {np.interp(6.5e9, freq, pad_susceptance) * 1e3:.4f}")
    print(f"written: {path.relative_to(ROOT)}")


BENCHES = {"yin": yin, "trim": trim, "sparams": sparams, "noise": noise, "linearity": linearity}
BLOCKS = {"lna_buf": "buffer", "lna_bias": "bias"}


def blocks(text):
    """Blocks named in --schematic, which the bench takes from their schematics."""
    names = [name for name in text.split(",") if name]
    unknown = [name for name in names if name not in BLOCKS]
    if unknown or not names:
        raise argparse.ArgumentTypeError(f"not a block outside the core: {text!r}")
    return names


def main(argv=None):
    parser = argparse.ArgumentParser(description="joist-lna command benches")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--schematic", type=blocks, default=[],
                        help="blocks simulated from their schematics, when the netlist holds only the core")
    args = parser.parse_args(argv)
    if args.schematic:
        print(f"figures: core extracted, {' and '.join(BLOCKS[name] for name in args.schematic)} schematic")
    try:
        BENCHES[args.bench](Setup(schematic=args.schematic))
    except (ngspice.SimulationError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
