"""Startup bench and record: bias currents after a fast and a slow supply ramp against their DC values at
codes 0, 8 and 15, and the bench's figures at each corner written as a table for doc/."""

import argparse
import math
import os
import re
import sys
import textwrap
from pathlib import Path

from . import bench, cell, ngspice

CODES = (0, 8, 15)
DEVICES = (("cell", "cell"), ("m1", "M1"), ("m3", "M3 replica"), ("m2", "M2"))
RAMPS = (("fast", "10 ns"), ("slow", "1 ms"))
READINGS = tuple(f"{device}_{speed}_code{code}_pct" for code in CODES for speed, _ in RAMPS for device, _ in DEVICES)


def cell_name(code):
    return f"cell_code{code}_ua"


def code_figures(code):
    """[(name, title, digits)] that the deck prints at one code."""
    rows = [(cell_name(code), "cell current at DC (uA)", 2),
            (f"start_leak_code{code}_pct", "start-up device at DC (% of cell)", 5)]
    rows += [(f"{device}_{speed}_code{code}_pct", f"{title}, {ramp} ramp (% of DC)", 2)
             for speed, ramp in RAMPS for device, title in DEVICES]
    rows += [(f"start_{speed}_code{code}_na", f"start-up device, {ramp} ramp (nA)", 3) for speed, ramp in RAMPS]
    return rows


FIGURES = tuple(row for code in CODES for row in code_figures(code))

TEXT = """A self-biased cell can hold a zero-current state. The cell-state record finds
none in the cascoded constant-gm cell of the bias block, because the leakage
of its pMOS mirror starts it, but that would take milliseconds, so its
start-up device (xstart) pulls the cell's pMOS gate down while a sense copy of
the cell current (xstartsense) is smaller than a 2 uA pMOS load, and is held off
once the cell runs. The startup bench ramps the supply, IREF and the trim pins
together at codes 0, 8 and 15, once in 10 ns and once in 1 ms, and reads each
current 2 us after the end of the ramp against the DC operating point at the
same code. M1 and M2 are read at the spirals above them and M3 at its replica,
because the extracted core is renumbered. The start-up device's current is
given at DC as a share of the cell current, and after each ramp.

The DC cell current at each code must lie in the right state's band, so that
a false operating point can never be the reference. The row takes the reading
farthest from 100% over the devices, codes and ramps, and holds it between 95
and 105%."""


def figures(log, names=tuple(name for name, _, _ in FIGURES)):
    """{name: value} of the figures that the startup deck printed in its log; each name exactly once."""
    path = Path(log)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    wanted = set(names)
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.match(r"^(\w+)\s*=\s*(.*?)\s*$", line)
        if not match or match.group(1) not in wanted:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError as error:
            raise ValueError(f"{path}: {name} is not a number: {text!r}") from error
        if not math.isfinite(value):
            raise ValueError(f"{path}: {name} is {value}")
        if name in found:
            raise ValueError(f"{path}: {name} is printed twice")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"{path} lacks {', '.join(missing)}")
    return found


def farthest(readings):
    """(name, value) of the reading farthest from 100%; of two as far, the first name in order."""
    if not readings:
        raise ValueError("no readings to compare")
    for name, value in readings.items():
        if not math.isfinite(value):
            raise ValueError(f"{name} is {value}")
    name = max(sorted(readings), key=lambda each: abs(readings[each] - 100))
    return name, readings[name]


def describe(name):
    """'M2 after the 1 ms ramp at code 15' of a reading's name."""
    match = re.fullmatch(r"(\w+?)_(fast|slow)_code(\d+)_pct", name)
    if not match:
        raise ValueError(f"{name} is not a reading")
    device, speed, code = match.groups()
    return f"{dict(DEVICES)[device]} after the {dict(RAMPS)[speed]} ramp at code {code}"


def check(folder, environ=os.environ):
    """Print the row's figure from a run's log, after checking each code's DC cell current against its state."""
    found = figures(Path(folder) / "run.log")

    # A false operating point would make a good ramp read far from 100%, or a stuck ramp read 100%.
    process = cell.process(environ)
    try:
        temp = float(environ.get("SIGNOFF_TEMP", ""))
    except ValueError as error:
        raise ValueError(f"SIGNOFF_TEMP is not a temperature: {environ.get('SIGNOFF_TEMP')!r}") from error
    for code in CODES:
        cell.check(found[cell_name(code)] * 1e-6, process, temp, f"DC at code {code}")

    name, value = farthest({each: found[each] for each in READINGS})
    print(f"startup_worst_pct = {value:.4f}")
    print(f"farthest from DC: {describe(name)}")


def write(run, corners, command, output):
    columns = {corner: figures(Path(run) / "spec" / "startup" / corner / "run.log") for corner in corners}
    worst = {corner: farthest({name: columns[corner][name] for name in READINGS}) for corner in corners}
    lines = [f"Generated by {command}, do not edit.",
             f"The target runs signoff sim signoff/lna.toml startup --corner {','.join(corners)} --samples 0,",
             "then python -m joist_lna.startup.", ""]
    for paragraph in TEXT.split("\n\n"):
        lines += textwrap.wrap(" ".join(paragraph.split()), 78) + [""]
    width = max(len(title) for _, title, _ in FIGURES) + 2
    heading = "".join(corner.rjust(12) for corner in corners)
    for code in CODES:
        lines.append(f"Code {code}".ljust(width) + heading)
        for name, title, digits in code_figures(code):
            lines.append(title.ljust(width)
                         + "".join(f"{columns[corner][name]:.{digits}f}".rjust(12) for corner in corners))
        lines.append("")
    values = "".join(f"{worst[corner][1]:.2f}".rjust(12) for corner in corners)
    lines.append("farthest from DC (%)".ljust(width) + values)
    lines.append("")
    lines += [f"At {corner} the farthest is {describe(worst[corner][0])}." for corner in corners]
    Path(output).write_text("\n".join(lines) + "\n")


# bench

CIRCUIT = """* joist-lna start-up: bias currents after a fast and a slow supply ramp against their DC values
.include "{header}"
.include "{netlist}"
.include "{root}/spice/lna.spice"
.include "{root}/spice/input_mim.spice"
.include "{root}/spice/board.spice"
.param code=8

xdut rfin outp outn iref trim3 trim2 trim1 trim0 vdd 0 lna

* IREF and the trim pins follow the supply node, so they ramp with it
{supply}
{trims}

* quiet 50 ohm source through the board filter
rs src 0 50
xfilt src rfin board_filter
xdown rfin downbond

cmixp outp 0 150f
cmixn outn 0 150f
"""

# M1 and M2 are read at the spirals above them, because the extracted core is
# renumbered, and M3 at its replica in the bias block.
M1 = "i(l.xdut.xsh1.xl.l1)"
M2 = "i(l.xdut.xsh2.xl.l1)"
BLEED = "@n.xdut.xbias.xpbleed.nsg13_lv_pmos[ids]"
CELL = "@n.xdut.xbias.xcn1.nsg13_lv_nmos[ids]"
START = "@n.xdut.xbias.xstart.nsg13_lv_nmos[ids]"
M3 = "@n.xdut.xbias.xm3rep.nsg13_lv_nmos[ids]"

# Each reading is taken 2 us after the end of its ramp. The steps of 5 ns and
# 5 us only cap the step size, and the start-up itself is resolved by the
# truncation error control (1 ns and 1 us read the same to 0.003% at tt and
# ss_cold).
RAMP_RUNS = (("fast", 1e-8, "tran 5n 2.02u", 2.01e-6), ("slow", 1e-3, "tran 5u 1.003m", 1.002e-3))


def code_lines(setup, code):
    """Control lines of one code: its DC values from a seeded operating point, then both ramps from zero."""
    # A reset forgets the saved vectors, so they follow each mark.
    saved = f"save vdd {M1} {M2} {BLEED} {CELL} {START} {M3}"
    lines = [ngspice.seed_mark(setup.vdd, setup.temp, code), saved, "op",
             f"let cell_now = {CELL}", f"let m1_now = abs({M1})", f"let m3_now = {M3}",
             f"let m2_now = abs({M2}) + {BLEED}", f"let start_now = {START}",
             # the DC values go to the const plot, so they outlast the transients
             "set dcplot = $curplot", "setplot const"]
    lines += [f"let {name}_dc = {{$dcplot}}.{name}_now" for name in ("cell", "m1", "m3", "m2")]
    lines += ["let value = cell_dc * 1e6", f'echo "{cell_name(code)} = $&value"',
             "let value = 100 * abs({$dcplot}.start_now) / cell_dc", f'echo "start_leak_code{code}_pct = $&value"',
             # The transients start unpowered, from nodesets at 0 V.
             ngspice.seed_mark(setup.vdd, setup.temp, code, zero=True), saved, "alter vsup dc = 0"]
    for speed, ramp, analysis, read in RAMP_RUNS:
        lines += [f"alter @vsup[pwl] = [ 0 0 {ramp:g} {setup.vdd:g} ]", analysis,
                  f"meas tran cell_read find {CELL} at={read:g}", f"meas tran start_read find {START} at={read:g}",
                  f"meas tran m1_read find {M1} at={read:g}", f"meas tran m3_read find {M3} at={read:g}",
                  f"meas tran m2_read find {M2} at={read:g}", f"meas tran bleed_read find {BLEED} at={read:g}",
                  "let cell_pct = 100 * cell_read / cell_dc", "let m1_pct = 100 * abs(m1_read) / m1_dc",
                  "let m3_pct = 100 * m3_read / m3_dc",
                  "let m2_pct = 100 * (abs(m2_read) + bleed_read) / m2_dc", "let start_na = start_read * 1e9"]
        lines += [f'echo "{device}_{speed}_code{code}_pct = $&{device}_pct"' for device, _ in DEVICES]
        lines += [f'echo "start_{speed}_code{code}_na = $&start_na"', "setplot const"]
    return lines


def deck(setup):
    control = [line for code in CODES for line in code_lines(setup, code)]
    return (CIRCUIT.format(header=setup.header, netlist=setup.netlist, root=bench.ROOT, supply=bench.supply_lines(),
                           trims=bench.trim_pins())
            + ".control\n" + "\n".join(control) + "\n.endc\n.end\n")


def run_bench():
    setup = bench.Setup()
    ngspice.run(deck(setup), setup.folder, "run")
    check(setup.folder)


def main(argv=None):
    if argv is None:
        argv = sys.argv[1:]
    if argv[:1] == ["bench"]:
        return ngspice.exit_code(run_bench)
    parser = argparse.ArgumentParser(description="joist-lna start-up record")
    parser.add_argument("--run", required=True, help="the folder given to signoff sim --out")
    parser.add_argument("--corners", required=True)
    parser.add_argument("--command", required=True, help="the command that made the record, for its first line")
    parser.add_argument("--output", required=True)
    args = parser.parse_args(argv)
    try:
        write(args.run, [corner for corner in args.corners.split(",") if corner], args.command, args.output)
    except (ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"written: {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
