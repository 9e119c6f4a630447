"""Cell-state record: every DC state of the constant-gm cell, found with its loop broken at the pMOS mirror.

The gate of xcp1 is parted from cell_top and driven from vdd by a swept source,
and cell_top answers through the rest of the loop. Every DC solution of the
closed cell is a point where the answer equals the drive, so the crossings of
the sweep list every state. The sweep runs once with the start-up device in
place and once with its gate held at vss.
"""

import argparse
import re
import sys
import textwrap
from pathlib import Path

import numpy as np

from . import bench, cell, ngspice, records

BIAS = "lna_bias"
MIRROR = "xcp1"
MIRROR_NET = "cell_top"
START = "xstart"
START_NET = "start_gate"
TEMPERATURES = (-40.0, 27.0, 120.0)
SUPPLIES = (1.14, 1.2, 1.26)
STEP = 2e-3
KIND = "cellstates"


def broken(netlist, start=True):
    """The bias netlist with xcp1's gate on a node of its own, driven by vbreak from vdd.

    Without start, the start-up device's gate goes to vss."""
    lines = netlist.splitlines()
    inside, done = False, set()
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == BIAS:
            inside = True
            continue
        if inside and words[0].lower() == ".ends":
            # At vdd the mirror's gate sits at 0 V and the cell runs hard, a state
            # that the power-up seed reaches in microseconds; with the gate at vdd
            # the nodes hang on leakage and settle in milliseconds.
            lines.insert(index, "vbreak vdd cell_break dc {vdd}")
            inside = False
            done.add(".ends")
            break
        if inside and words[0].lower() in (MIRROR, START):
            if len(words) < 5 or line.lstrip().startswith("+") or (index + 1 < len(lines)
                                                                  and lines[index + 1].lstrip().startswith("+")):
                raise ValueError(f"{words[0]} is not a one-line four-terminal instance")
            expected = MIRROR_NET if words[0].lower() == MIRROR else START_NET
            if words[2] != expected:
                raise ValueError(f"the gate of {words[0]} is {words[2]}, not {expected}")
            if words[0].lower() == MIRROR:
                words[2] = "cell_break"
            elif not start:
                words[2] = "vss"
            lines[index] = " ".join(words)
            done.add(words[0].lower())
    missing = {MIRROR, START, ".ends"} - done
    if missing:
        raise ValueError(f"the {BIAS} netlist lacks {', '.join(sorted(missing))}")
    return "\n".join(lines) + "\n"


def crossings(drive, answer, current):
    """States of a loop broken at one node: (drive, current, loop gain) where answer equals drive.

    The loop gain is the slope of the answer against the drive; a state with a gain
    below 1 is stable. A sweep that touches zero at a sample counts that sample once.
    """
    drive, answer, current = (np.asarray(each, dtype=float) for each in (drive, answer, current))
    if drive.ndim != 1 or len(drive) < 3 or answer.shape != drive.shape or current.shape != drive.shape:
        raise ValueError("the sweep's vectors differ in length or are too short")
    if not (np.all(np.isfinite(drive)) and np.all(np.isfinite(answer)) and np.all(np.isfinite(current))):
        raise ValueError("the sweep holds a value that is not finite")
    if not np.all(np.diff(drive) > 0):
        raise ValueError("the drive does not rise monotonically")
    error = answer - drive
    states = []
    index = 0
    while index < len(drive) - 1:
        low, high = error[index], error[index + 1]
        if low == 0 or low * high < 0:
            share = 0.0 if low == 0 else low / (low - high)
            at = drive[index] + share * (drive[index + 1] - drive[index])
            flowing = current[index] + share * (current[index + 1] - current[index])
            gain = (answer[index + 1] - answer[index]) / (drive[index + 1] - drive[index])
            states.append((float(at), float(flowing), float(gain)))
            index += 2 if high == 0 else 1
        else:
            index += 1
    if error[-1] == 0:
        slope = (answer[-1] - answer[-2]) / (drive[-1] - drive[-2])
        states.append((float(drive[-1]), float(current[-1]), float(slope)))
    return states


def deck(setup, netlist):
    sweeps = []
    for temp in TEMPERATURES:
        for supply in SUPPLIES:
            tag = f"{records.temperature_tag(temp)}_{int(round(supply * 100))}"
            # The first point of each sweep, with the mirror's gate at 0 V, solves
            # from the nodesets of a power-up seed, and the sweep walks down from it.
            sweeps += [ngspice.seed_mark(supply, temp),
                       f"save v(vdd) v(xbias.cell_top) {cell.vector('xbias')}",
                       f"dc v.xbias.vbreak {supply} 0 {-STEP}",
                       f"wrdata sweep_{tag}.txt v(vdd) v(xbias.cell_top) {cell.vector('xbias')}"]
    return f"""* joist-lna cell states
.include "{setup.header}"
{netlist}
xbias iref 0 0 0 vdd vg1 vg3 vg2 vcas sense bleed vgb vbt vdd 0 {BIAS}
{bench.supply_lines()}
vsense sense 0 dc 0.7
vbleed bleed 0 dc 0.35
.control
{chr(10).join(sweeps)}
.endc
.end
"""


def run(setup):
    netlist = setup.netlist.read_text()
    record = {"bench": KIND, "corner": records.corner_name(), "process": cell.process(), "states": []}
    for start in (True, False):
        name = "with_start" if start else "without_start"
        folder = setup.folder / name
        outputs = [f"sweep_{records.temperature_tag(temp)}_{int(round(supply * 100))}.txt"
                   for temp in TEMPERATURES for supply in SUPPLIES]
        ngspice.run(deck(setup, broken(netlist, start)), folder, "states", outputs=outputs)
        for temp in TEMPERATURES:
            for supply in SUPPLIES:
                drive, values = ngspice.read_table(folder / f"sweep_{records.temperature_tag(temp)}_{int(round(supply * 100))}.txt", 3)
                # the sweep walks down from the mirror's gate at 0 V; the states are read upwards
                drive, values = drive[::-1], values[::-1]
                answer = values[:, 0].real - values[:, 1].real
                found = crossings(drive, answer, values[:, 2].real)
                record["states"].append({"start": start, "temp": temp, "vdd": supply,
                                         "answer_at_zero": float(answer[0]),
                                         "found": [{"vsg": at, "cell_ua": flowing * 1e6, "loop_gain": gain}
                                                   for at, flowing, gain in found]})
    return record


def right_state(entry):
    """The stable state with the largest current, which the start-up must leave alone."""
    stable = [state for state in entry["found"] if state["loop_gain"] < 1]
    if not stable:
        raise ValueError(f"no stable state at {entry['temp']:g} C and {entry['vdd']:g} V")
    return max(stable, key=lambda state: state["cell_ua"])


def summary(record):
    """Figures of one corner's record."""
    with_start = [entry for entry in record["states"] if entry["start"]]
    without = [entry for entry in record["states"] if not entry["start"]]
    figures = {"states_with_startup_max": max(len(entry["found"]) for entry in with_start),
               "states_with_startup_min": min(len(entry["found"]) for entry in with_start),
               "states_without_startup_max": max(len(entry["found"]) for entry in without)}
    for temp in TEMPERATURES:
        currents = [right_state(entry)["cell_ua"] for entry in with_start if entry["temp"] == temp]
        tag = records.temperature_tag(temp)
        figures[f"right_{tag}_min_ua"] = min(currents)
        figures[f"right_{tag}_max_ua"] = max(currents)
        figures[f"right_{tag}_supply_pct"] = 100 * (max(currents) - min(currents)) / currents[SUPPLIES.index(1.2)]
    return figures


def bench_main():
    setup = bench.Setup()
    record = run(setup)
    # a mismatch sample runs in a folder of its own name, which keeps its record apart from the corner's
    records.save_record(f"{KIND}_{setup.folder.name}", record)
    figures = summary(record)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    if figures["states_with_startup_max"] != 1 or figures["states_with_startup_min"] != 1:
        raise ngspice.SimulationError("the cell keeps more than one state, or none, with its start-up in place")


TEXT = """A self-biased cell such as the constant-gm cell of the bias block can
have more than one DC state. The record breaks the loop at the gate of xcp1,
drives that gate from vdd with a swept source in {step:g} mV steps, and lists
every point where cell_top answers with the same source-gate voltage: these
are all the DC states of the closed cell. The sweep runs with the start-up
device in place and with its gate held at vss, at -40, 27 and 120 C and at
1.14, 1.2 and 1.26 V for each process, so every corner and the ff, 120 C,
1.14 V crossing is a point of the grid. A loop gain below 1 marks a stable
state. The right state is the stable one with the largest current; its band
over the supply, widened by {mismatch:g}% for mismatch, is the limit that every
bench starting from an operating point checks. The last column gives the
source-gate voltage that cell_top answers with when the drive is zero: where
it is above zero, the cell has no zero-current state, because the leakage of
xcp1 comes back multiplied by K."""


def write(corners, command, output):
    loaded = {corner: records.load_record(KIND, corner) for corner in corners}
    lines = [f"Cell states of the bias block, written by `{command}`.", "",
             textwrap.fill(TEXT.format(step=STEP * 1e3, mismatch=cell.MISMATCH * 100).replace("\n", " "), 78), ""]
    for corner, record in loaded.items():
        lines += [f"{corner} ({record['process']} process)", ""]
        lines.append(f"{'start-up':<9}{'temp C':>7}{'vdd V':>7}  states (VSG mV, cell uA, loop gain); answer at zero drive")
        for entry in record["states"]:
            found = "; ".join(f"{state['vsg'] * 1e3:.1f}, {state['cell_ua']:.4g}, {state['loop_gain']:.2f}"
                              for state in entry["found"]) or "none"
            lines.append(f"{'on' if entry['start'] else 'off':<9}{entry['temp']:>7g}{entry['vdd']:>7g}  {found}; "
                         f"{entry['answer_at_zero'] * 1e3:.1f} mV")
        figures = summary(record)
        lines += ["", "Right state against the supply, 1.14 to 1.26 V:", ""]
        for temp in TEMPERATURES:
            tag = records.temperature_tag(temp)
            lines.append(f"  {temp:>5g} C  {figures[f'right_{tag}_min_ua']:.3f} to {figures[f'right_{tag}_max_ua']:.3f} uA,"
                         f" span {figures[f'right_{tag}_supply_pct']:.2f}% of the 1.2 V value")
        lines.append("")
    Path(output).write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(description="cell-state record of the bias block")
    commands = parser.add_subparsers(dest="action", required=True)
    commands.add_parser("bench", help="the cellstates command bench, run by the sign-off command")
    writer = commands.add_parser("write", help="write the record from the benches' results")
    writer.add_argument("--corners", required=True)
    writer.add_argument("--command", required=True)
    writer.add_argument("--output", required=True)
    args = parser.parse_args(argv)
    try:
        if args.action == "write":
            write([corner for corner in args.corners.split(",") if corner], args.command, args.output)
            print(f"written: {args.output}")
        else:
            bench_main()
    except (ngspice.SimulationError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
