"""Gain from the pad to each stage at the trimmed code, and its record for doc/."""

import argparse
import math
import re
import sys
import textwrap
from pathlib import Path

import numpy as np

from . import bench, ngspice

FREQUENCIES = (0.5e9, 3.1e9, 5e9, 6.5e9, 8e9, 9.5e9, 10.6e9)
STAGES = (("d1", "d1"), ("d2", "d2"), ("b1b2", "b1 - b2"), ("out", "output"), ("followers", "followers"))
NODES = ("rfin", "xdut.d1", "xdut.d2", "xdut.b1", "xdut.b2", "outp", "outn")
CONDITIONS = ("corner_vdd_v", "corner_temp_c")

# Steps of 100 MHz from 0.5 to 10.6 GHz land on every frequency of the record.
SWEEP = "lin 102 0.5G 10.6G"
SWEEP_TOLERANCE = 1e-6

FOLLOWER_BAND = (3.1e9, 10.6e9)
FOLLOWER_LIMIT_DB = 2.5

# The pad is fed through the board filter, which only sets the level there,
# because every figure is a ratio to v(rfin).
DRIVE = """ipad 0 src dc 0 ac 1
xfilt src rfin board_filter"""


def frequency_tag(freq):
    """'6g5' of 6.5 GHz and '5g' of 5 GHz."""
    whole, tenth = divmod(round(freq / 1e8), 10)
    return f"{whole}g{tenth}" if tenth else f"{whole}g"


def figure_name(stage, freq):
    return f"{stage}_{frequency_tag(freq)}_db"


NAMES = ("trim_code",) + CONDITIONS + tuple(
    figure_name(stage, freq) for freq in FREQUENCIES for stage, _ in STAGES)


def ratios(voltages):
    """Complex ratios of each stage to the pad, from the node voltages in the order of NODES."""
    voltages = np.asarray(voltages)
    if voltages.ndim != 2 or voltages.shape[1] != len(NODES):
        raise ValueError(f"expected {len(NODES)} node voltages a row, got shape {voltages.shape}")
    if not np.all(np.isfinite(voltages)):
        raise ValueError("a node voltage is not finite")
    pad, d1, d2, b1, b2, outp, outn = voltages.T
    if np.any(pad == 0) or np.any(b1 == b2):
        raise ValueError("the pad or b1 - b2 is zero, so a ratio has no value")
    return {"d1": d1 / pad, "d2": d2 / pad, "b1b2": (b1 - b2) / pad, "out": (outp - outn) / pad,
            "followers": (outp - outn) / (b1 - b2)}


def gains_db(voltages):
    return {stage: 20 * np.log10(np.abs(ratio)) for stage, ratio in ratios(voltages).items()}


def pick(freq, values, wanted=FREQUENCIES):
    """The rows of a sweep at the wanted frequencies; a frequency off the sweep's grid fails."""
    freq = np.asarray(freq, dtype=float)
    rows = []
    for each in wanted:
        index = int(np.argmin(np.abs(freq - each)))
        if not math.isclose(freq[index], each, rel_tol=SWEEP_TOLERANCE):
            raise ValueError(f"the sweep holds no point at {each / 1e9:g} GHz")
        rows.append(index)
    return np.asarray(values)[rows]


# bench

def run_bench(setup):
    code, _, supply = bench.search(setup)
    deck = bench.circuit(setup, code, DRIVE) + f""".control
{bench.at_trim(code)}{bench.at_corner(setup, code)}
ac {SWEEP}
wrdata nodes.txt {' '.join(f'v({node})' for node in NODES)}
.endc
.end
"""
    text = ngspice.run(deck, setup.folder, "nodegain", outputs=["nodes.txt"])
    bench.checked_run(text, setup, code, supply)
    freq, values = ngspice.read_table(setup.folder / "nodes.txt", len(NODES))
    if not np.iscomplexobj(values):
        raise ngspice.SimulationError("nodes.txt holds real values, not an AC sweep")
    voltages = pick(freq, values)
    found = ratios(voltages)
    gains = gains_db(voltages)

    # complex ratios at the record's frequencies
    columns = [np.asarray(FREQUENCIES)]
    header = ["freq_hz"]
    for stage, _ in STAGES:
        columns += [found[stage].real, found[stage].imag]
        header += [f"{stage}_re", f"{stage}_im"]
    np.savetxt(setup.folder / "node_gain.csv", np.column_stack(columns), delimiter=",", header=",".join(header),
               comments="", fmt="%.9e")

    print(f"trim_code = {code}")
    print(f"corner_vdd_v = {setup.vdd:g}")
    print(f"corner_temp_c = {setup.temp:g}")
    for index, freq in enumerate(FREQUENCIES):
        for stage, _ in STAGES:
            print(f"{figure_name(stage, freq)} = {gains[stage][index]:.4f}")


# record

def figures(log, names=NAMES):
    """{name: value} of the figures that the bench printed in its log; each name exactly once."""
    found = ngspice.logged_figures(log, names)
    path = Path(log)
    if found["trim_code"] != int(found["trim_code"]) or int(found["trim_code"]) not in bench.CODES:
        raise ValueError(f"{path}: trim_code {found['trim_code']:g} is not a code")
    return found


def log_path(run, corner):
    # the sign-off command keeps a command bench's output in command.log
    return Path(run) / "spec" / "nodegain" / corner / "command.log"


IN_BAND = tuple(freq for freq in FREQUENCIES if FOLLOWER_BAND[0] <= freq <= FOLLOWER_BAND[1])


def followers_outside(found, limit=FOLLOWER_LIMIT_DB):
    """[(freq, gain)] of the followers' gains in the band that lie more than limit dB from unity."""
    return [(freq, found[figure_name("followers", freq)]) for freq in IN_BAND
            if abs(found[figure_name("followers", freq)]) > limit]


TEXT = """The gm-boosted common-gate stage (M1 with M3) drives d1 and the common-source
noise canceller (M2 under M2C) drives d2. The series spirals xse1 and xse2
carry them to b1 and b2, the gates of the source followers of the buffer,
whose outputs outp and outn drive the mixer. This record gives the gain from
the pad (rfin) to each of these nodes, as the start of a gain budget by stage.

Each figure is the ratio of a node voltage to the pad voltage in an AC
analysis, in dB, at the code that the trim search picks for that die at 27 C
and 1.2 V, solved at the corner. The core is the extracted one, the mixer
loads of 150 fF are on outp and outn, and the board filter and down-bond are
in place at the pad. The circuit is driven through the filter into the pad
alone, so the ratios do not depend on the source or on the filter. The column
b1 - b2 is the differential voltage at the follower gates, output is
outp - outn, and followers is output over b1 - b2. The budget holds the
followers within 2.5 dB of unity from 3.1 to 10.6 GHz.

The gain to d1 and to d2 each falls deeply at one frequency in the band, where
the series spiral from that drain (xse1 or xse2) resonates with the
capacitance at its far end (the follower gate, and at b2 the 100 fF MIM as
well). The drain is then nearly shorted while the follower gate peaks, so
b1 - b2 is the node to budget, not either drain."""


def corner_table(corner, found):
    lines = [f"Corner {corner} ({found['corner_vdd_v']:.2f} V, {found['corner_temp_c']:.0f} C), "
             f"trimmed code {found['trim_code']:.0f}, gains in dB", ""]
    lines.append("f (GHz)" + "".join(title.rjust(11) for _, title in STAGES))
    for freq in FREQUENCIES:
        lines.append(f"{freq / 1e9:7.1f}" + "".join(f"{found[figure_name(stage, freq)]:.2f}".rjust(11)
                                                    for stage, _ in STAGES))
    return lines + [""]


def follower_summary(columns):
    """One row a corner: the followers' in-band gains nearest and farthest from unity, and how many miss."""
    title = (f"Followers from 3.1 to 10.6 GHz in dB, and how many of the {len(IN_BAND)} frequencies lie more than "
             f"{FOLLOWER_LIMIT_DB:g} dB from unity")
    heading = "Corner".ljust(10) + "nearest 0 dB".rjust(18) + "farthest from 0 dB".rjust(22) + "outside".rjust(10)
    lines = wrap(title) + ["", heading]
    for corner, found in columns.items():
        gains = {freq: found[figure_name("followers", freq)] for freq in IN_BAND}
        nearest = min(gains, key=lambda freq: abs(gains[freq]))
        farthest = max(gains, key=lambda freq: abs(gains[freq]))
        lines.append(corner.ljust(10) + f"{gains[nearest]:.2f} at {nearest / 1e9:g} GHz".rjust(18)
                     + f"{gains[farthest]:.2f} at {farthest / 1e9:g} GHz".rjust(22)
                     + f"{len(followers_outside(found))} of {len(IN_BAND)}".rjust(10))
    return lines


def wrap(text):
    # No-break spaces hold a difference such as b1 - b2, and a number with its unit, on one line.
    joined = re.sub(r"(\d) (GHz|dB|fF|V|C)\b", "\\1\xa0\\2", " ".join(text.split()).replace(" - ", "\xa0-\xa0"))
    return [line.replace("\xa0", " ") for line in textwrap.wrap(joined, 78)]


def write(run, corners, command, output, made_from=None):
    if not corners:
        raise ValueError("no corner to write")
    columns = {corner: figures(log_path(run, corner)) for corner in corners}
    made_from = bench.commit() if made_from is None else made_from
    lines = [f"Generated by {command}, do not edit.", f"It ran these at commit {made_from}:", "",
             f"    signoff sim signoff/lna.toml nodegain --corner {','.join(corners)} \\",
             f"        --samples 0 --out {run}",
             f"    python -m joist_lna.nodegain write --run {run}", ""]
    for paragraph in TEXT.split("\n\n"):
        lines += wrap(paragraph) + [""]
    for corner in corners:
        lines += corner_table(corner, columns[corner])
    lines += follower_summary(columns)
    Path(output).write_text("\n".join(lines) + "\n")


def main(argv=None):
    if argv is None:
        argv = sys.argv[1:]
    if argv[:1] == ["bench"]:
        return ngspice.exit_code(lambda: run_bench(bench.Setup()))
    parser = argparse.ArgumentParser(description="joist-lna gain by stage")
    commands = parser.add_subparsers(dest="action", required=True)
    writer = commands.add_parser("write")
    writer.add_argument("--run", required=True, help="the folder given to signoff sim --out")
    writer.add_argument("--corners", required=True)
    writer.add_argument("--command", required=True, help="the command that made the record, for its first line")
    writer.add_argument("--output", required=True)
    args = parser.parse_args(argv)
    corners = [corner for corner in args.corners.split(",") if corner]
    return ngspice.record_exit(lambda: write(args.run, corners, args.command, args.output), args.output)


if __name__ == "__main__":
    sys.exit(main())
