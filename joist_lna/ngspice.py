"""Batch ngspice runs and the tables they write."""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np


class SimulationError(RuntimeError):
    pass


def exit_code(call):
    """0 when call() ran, or 1 after printing the error of a failed run or a value out of its bounds."""
    try:
        call()
    except (SimulationError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


# Lines that make a run worthless; a failed measure is among them, because
# ngspice keeps the old value of a measure that found nothing. A singular
# matrix met during gmin or source stepping is not, because ngspice goes on to
# the next stepping method and aborts the analysis only if that fails too.
FATAL = re.compile(
    r"^\s*(error\b|fatal\b)|error:|simulation\(s\) aborted|timestep too small|"
    r"no such vector|unable to open|iteration limit reached|failed!|cannot open|"
    r"is not a valid .* line|undefined parameter|too (few|many) parameters|"
    r"could not find a valid modelname|unknown subckt|"
    # a resistor model's warning of a voltage or current density outside its range
    r"is greater than specified by (vmax|jmax)",
    re.I | re.M,
)


# the last line of every log that run() writes, for the CPU-time record
CPU_LINE = "ngspice cpu seconds:"


def run(deck_text, folder, name="run", timeout=1800, outputs=()):
    """Run one deck in batch mode in folder and return its log text.

    Files named in outputs are removed first and must exist afterwards, so a
    table left by an earlier run is never read as this run's result. A deck
    with seed marks first runs its power-up seed (see seeded).
    """
    if SEED_MARK in deck_text:
        deck_text = seeded(deck_text, folder, name, timeout)
    return _run(deck_text, folder, name, timeout, outputs)


def _run(deck_text, folder, name, timeout, outputs):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    env = dict(os.environ, OMP_NUM_THREADS="1")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        # ngspice prints its notes on stderr, so both streams go to one line-buffered pipe, which keeps
        # each note beside the command that caused it
        done = subprocess.run(["stdbuf", "-oL", "-eL", "ngspice", "-b", deck.name], cwd=folder, env=env,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=timeout)
    except FileNotFoundError as error:
        raise SimulationError("stdbuf or ngspice is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"ngspice ran past {timeout} s on {deck}") from error
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    text = done.stdout
    if done.returncode == 127:
        raise SimulationError(f"ngspice is not on PATH: {text.strip()[:200]}")
    log.write_text(text + f"\n{CPU_LINE} {cpu:.2f}\n")
    bad = [line.strip() for line in text.splitlines() if FATAL.search(line)]
    if done.returncode != 0 or bad:
        raise SimulationError(f"ngspice failed on {deck} (exit {done.returncode}): " + "; ".join(bad[:3]))
    missing = [output for output in outputs if not (folder / output).is_file()]
    if missing:
        raise SimulationError(f"ngspice wrote no {', '.join(missing)} from {deck}")
    return text


# Operating points seeded from a power-up
#
# ngspice solves every operating point from zero. The direct Newton iteration
# fails on these circuits, and in the gmin stepping that follows the iterates
# of a failed step run off to 1e10 V, because the PSP devices carry no voltage
# limiting; each r3_cmc resistor then prints a vmax warning, though no solved
# point comes near its range. A transient power-up never takes such steps, so a
# deck marks each operating point that it solves, a seed deck powers the
# circuit up at each mark and writes its node voltages, and these go back into
# the deck as nodesets, from which the operating point converges directly.
#
# A mark is a control line '*seed vdd=V temp=T' with further parameters of the
# deck as name=value, such as code=8. It stands for the lines that set these
# conditions: an alterparam of each parameter, reset and option temp. '*seed
# zero ...' sets the same conditions with every nodeset at 0 V, for a transient
# that starts unpowered. The supply source is SEED_SUPPLY with the value {vdd};
# every other source must follow the supply node, be a voltage source set to
# {vdd} (which the seed ramps with the supply) or be fixed, so that the
# power-up ramps the whole circuit.
SEED_MARK = "*seed"
SEED_SUPPLY = "vsup"
SEED_RAMP = 10e-9
SEED_TIME = 3e-6
SEED_STEP = 10e-9
_WAVEFORM = re.compile(r"\s(sin|pulse|pwl|exp|sffm|am)\s*\([^()]*\)", re.I)
_SEED_NAME = re.compile(r"^[a-z_][a-z0-9_]*$", re.I)


def seed_mark(vdd, temp, code=None, zero=False, params=None):
    """The control line that sets these conditions and solves them from a seed, or from 0 V with zero."""
    words = [SEED_MARK] + (["zero"] if zero else []) + ([f"code={code}"] if code is not None else [])
    words += [f"{name}={value:g}" for name, value in (params or {}).items()]
    return " ".join(words + [f"vdd={vdd:g}", f"temp={temp:g}"])


def seed_points(control):
    """The marks of a control section in order, each a dict of its conditions and whether it is zero."""
    points = []
    for line in control.splitlines():
        words = line.split()
        if not words or words[0] != SEED_MARK:
            if line.strip().startswith(SEED_MARK):
                raise SimulationError(f"not a seed mark: {line.strip()!r}")
            continue
        zero = len(words) > 1 and words[1] == "zero"
        try:
            conditions = dict(word.split("=", 1) for word in words[1 + zero:])
        except ValueError as error:
            raise SimulationError(f"not a seed mark: {line.strip()!r}") from error
        if not all(_SEED_NAME.match(name) for name in conditions) or not {"vdd", "temp"} <= set(conditions):
            raise SimulationError(f"a seed mark needs vdd and temp, and parameter names: {line.strip()!r}")
        for key, value in conditions.items():
            try:
                float(value)
            except ValueError as error:
                raise SimulationError(f"seed mark {key} is not a number: {value!r}") from error
        points.append(dict(conditions, zero=zero))
    return points


def _setting(point, nodesets=()):
    names = [name for name in point if name not in ("temp", "zero")]
    return ([f"alterparam {name} = {point[name]}" for name in names]
            + [*nodesets, "reset", f"option temp = {point['temp']}"])


def seed_deck(netlist, points, name, only=None):
    """The netlist with its supply ramped from zero, and a control section that powers it up at each point
    that is not zero, or at those whose index is in only."""
    supply = re.compile(rf"(?im)^({SEED_SUPPLY}\s+\S+\s+\S+)\s+(dc\s+)?\{{vdd\}}\s*$")
    if len(supply.findall(netlist)) != 1:
        raise SimulationError(f"a seeded deck needs one line '{SEED_SUPPLY} node node {{vdd}}'")
    # Tones and other waveforms would hold the seed's steps to picoseconds; the
    # seed wants the DC state, so every source keeps its dc value alone. Then
    # the supply, and every other voltage source set to {vdd}, ramp together.
    held = "\n".join(_WAVEFORM.sub("", line) if line[:1].lower() in ("v", "i") else line
                     for line in netlist.splitlines()) + "\n"
    ramped = re.sub(r"(?im)^(v\S*\s+\S+\s+\S+)\s+(dc\s+)?\{vdd\}\s*$",
                    rf"\1 dc 0 pwl(0 0 {SEED_RAMP:g} {{vdd}})", held)
    lines = ["set filetype=ascii"]
    for index, point in enumerate(points):
        if point["zero"] or (only is not None and index not in only):
            continue
        # Only the last steps are kept, which holds the raw file to a few points.
        lines += _setting(point) + [f"tran {SEED_STEP:g} {SEED_TIME:g} {SEED_TIME - 2 * SEED_STEP:g} {SEED_STEP:g}",
                                    f"write {name}_seed{index}.raw"]
    return ramped + ".control\n" + "\n".join(lines) + "\n.endc\n.end\n"


def read_raw(path):
    """(variables, values) of a real ngspice raw file, ascii or binary: [(name, kind)] and an array of
    shape (points, variables). An operating point's plot has no scale, so its first variable is a node."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} was not written")
    data = path.read_bytes()
    binary = data.find(b"\nBinary:\n")
    values_at = data.find(b"\nValues:\n")
    if binary < 0 and values_at < 0:
        raise SimulationError(f"{path} is not an ngspice raw file")
    cut = binary if binary >= 0 and (values_at < 0 or binary < values_at) else values_at
    header = data[:cut].decode(errors="replace").splitlines()
    fields = {}
    for line in header:
        name, _, value = line.partition(":")
        fields.setdefault(name.strip(), value.strip())
    try:
        count = int(fields["No. Variables"])
        first = header.index("Variables:") + 1
    except (KeyError, ValueError) as error:
        raise SimulationError(f"{path} is not an ngspice raw file") from error
    if "complex" in fields.get("Flags", ""):
        raise SimulationError(f"{path} holds complex data")
    variables = [line.split() for line in header[first:first + count]]
    if count < 1 or len(variables) != count or any(len(words) < 3 for words in variables):
        raise SimulationError(f"{path}: its list of {count} variables is cut short")
    if cut == binary:
        body = data[cut + len(b"\nBinary:\n"):]
        numbers = np.frombuffer(body[:len(body) // 8 * 8], dtype="<f8")
    else:
        words = [line.split()[-1] for line in data[cut + len(b"\nValues:\n"):].decode().splitlines()
                 if line.split()]
        try:
            numbers = np.array([float(word) for word in words])
        except ValueError as error:
            raise SimulationError(f"{path}: not a number among its values") from error
    if len(numbers) < count or len(numbers) % count:
        raise SimulationError(f"{path} holds no whole point of {count} variables")
    return [(words[1], words[2]) for words in variables], numbers.reshape(-1, count)


def node_voltages(path):
    """{node: array over the points} of a raw file, without the scale and device-internal nodes."""
    return voltages_of(*read_raw(path), path)


def voltages_of(variables, values, path):
    """{node: array over the points} of what read_raw gave for path, without the scale and internal nodes."""
    voltages = {}
    for index, (label, kind) in enumerate(variables):
        if kind != "voltage" or "#" in label:
            continue
        node = re.sub(r"^v\((.*)\)$", r"\1", label)
        if not np.all(np.isfinite(values[:, index])):
            raise SimulationError(f"{path}: {node} is not finite")
        voltages[node] = values[:, index]
    if not voltages:
        raise SimulationError(f"{path} holds no node voltage")
    return voltages


def final_voltages(path):
    """{node: voltage} at the last point of a raw file, without the scale and device-internal nodes."""
    return {node: float(wave[-1]) for node, wave in node_voltages(path).items()}


def seed_chain(points):
    """{mark: the mark before it} for each mark that differs from the one before only by one step of code.

    Such a mark takes the operating point of the mark before it as its seed,
    in place of a power-up of its own. One code step moves every current by a
    few percent, and the operating point then converges directly.
    """
    chain = {}
    for index in range(1, len(points)):
        point, before = points[index], points[index - 1]
        if point["zero"] or before["zero"] or "code" not in point or "code" not in before:
            continue
        rest = {key: value for key, value in point.items() if key != "code"}
        if rest == {key: value for key, value in before.items() if key != "code"} \
                and abs(float(point["code"]) - float(before["code"])) == 1:
            chain[index] = index - 1
    return chain


def nodeset_lines(nodes):
    """The nodeset on every node, each set through its own parameter."""
    return "".join(f".param ns{number} = 0\n.nodeset v({node})={{ns{number}}}\n" for number, node in enumerate(nodes))


def chain_deck(netlist, points, chain, nodes, seeds, name):
    """A deck that solves each chained mark from the operating point of the mark before it.

    Each operating point follows an echo 'chain_mark N', so a note of gmin or
    source stepping in the log can be traced to its mark.
    """
    lines = ["set filetype=ascii"]
    for index, point in enumerate(points):
        if index in chain:
            # the values are taken while the plot of the operating point before is current
            lines += [f"let keep{number} = v({node})" for number, node in enumerate(nodes)]
            lines += _setting(point, [f"alterparam ns{number} = $&keep{number}" for number in range(len(nodes))])
            lines += [f"echo {CHAIN_MARK} {index}", "op", f"write {name}_seed{index}.raw"]
        elif index + 1 in chain:
            lines += _setting(point, [f"alterparam ns{number} = {seeds[index][node]:.15g}"
                                      for number, node in enumerate(nodes)]) + [f"echo {CHAIN_MARK} {index}", "op"]
    return netlist + nodeset_lines(nodes) + ".control\n" + "\n".join(lines) + "\n.endc\n.end\n"


CHAIN_MARK = "chain_mark"
STEPPING = re.compile(r"gmin stepping|source stepping", re.I)


def stepped(log):
    """The first mark of a chain deck's log whose operating point fell back to gmin or source stepping, or None."""
    mark = None
    for line in log.splitlines():
        words = line.split()
        if words[:1] == [CHAIN_MARK] and len(words) == 2:
            mark = int(words[1])
        elif STEPPING.search(line):
            if mark is None:
                raise SimulationError("a chain deck stepped before its first operating point")
            return mark
    return None


def after(chain, mark):
    """The marks chained, one after the other, behind mark."""
    found, index = [], mark + 1
    while index in chain:
        found.append(index)
        index += 1
    return found


def solve_chain(netlist, points, chain, nodes, seeds, folder, name, timeout):
    """Seeds of the chained marks, from operating points one code step apart.

    A mark whose operating point still falls back to stepping is powered up
    instead, and the chain starts again from it; a head that steps fails.
    """
    remaining, attempt = dict(chain), 0
    while remaining:
        raws = {index: f"{name}_seed{index}.raw" for index in remaining}
        suffix = f"_{attempt}" if attempt else ""
        try:
            log = _run(chain_deck(netlist, points, remaining, nodes, seeds, name), folder,
                       f"{name}_chain{suffix}", timeout, list(raws.values()))
            failed = stepped(log)
        except SimulationError:
            # A failed chain, such as a vmax warning met while stepping, is
            # traced to the mark that stepped; failing that, every mark left
            # is powered up.
            written = Path(folder) / f"{name}_chain{suffix}.log"
            if not written.is_file():
                raise
            failed = stepped(written.read_text())
            if failed is None:
                _run(seed_deck(netlist, points, name, only=set(remaining)), folder, f"{name}_seed_again{suffix}",
                     timeout, list(raws.values()))
                seeds.update((index, final_voltages(Path(folder) / raw)) for index, raw in raws.items())
                return
        if failed is not None and failed not in remaining:
            raise SimulationError(f"the operating point of mark {failed} stepped from its power-up seed")
        redo = [] if failed is None else [failed] + after(remaining, failed)
        for index, raw in raws.items():
            if index not in redo:
                seeds[index] = final_voltages(Path(folder) / raw)
        if failed is None:
            break
        _run(seed_deck(netlist, points, name, only={failed}), folder, f"{name}_seed_again{suffix}", timeout,
             [raws[failed]])
        seeds[failed] = final_voltages(Path(folder) / raws[failed])
        remaining = {index: remaining[index] for index in redo[1:]}
        attempt += 1


def seeded(deck_text, folder, name, timeout=1800):
    """The deck with a nodeset on every node, set at each mark to the node voltages of its power-up seed,
    or of the operating point of the mark before it where only the code moved by one step."""
    parts = re.split(r"(?im)^\.control\s*$", deck_text, maxsplit=1)
    if len(parts) != 2:
        raise SimulationError("a seeded deck needs a .control section")
    netlist, control = parts
    points = seed_points(control)
    powered = [index for index, point in enumerate(points) if not point["zero"]]
    if not powered:
        raise SimulationError("a seeded deck needs a mark that is not zero")
    chain = seed_chain(points)
    heads = [index for index in powered if index not in chain]
    raws = [f"{name}_seed{index}.raw" for index in heads]
    _run(seed_deck(netlist, points, name, only=set(heads)), folder, f"{name}_seed", timeout, raws)
    seeds = {index: final_voltages(Path(folder) / raw) for index, raw in zip(heads, raws)}
    # ngspice turns the word 'probe' in a dot line into 'save', so a node named
    # with it takes no nodeset; the loop probes' nodes hang on a 0 V source from
    # a gate that has one.
    nodes = [node for node in sorted(seeds[heads[0]]) if "probe" not in node.lower()]
    if chain:
        solve_chain(netlist, points, chain, nodes, seeds, folder, name, timeout)
    for index in powered:
        if sorted(seeds[index]) != sorted(seeds[heads[0]]):
            raise SimulationError(f"the seed of mark {index} holds other nodes than the first")

    lines, index = [], 0
    for line in control.splitlines():
        if line.split()[:1] == [SEED_MARK]:
            values = seeds.get(index)
            lines += _setting(points[index], [f"alterparam ns{number} = {values[node] if values else 0.0:.15g}"
                                              for number, node in enumerate(nodes)])
            index += 1
        else:
            lines.append(line)
    return netlist + nodeset_lines(nodes) + ".control\n" + "\n".join(lines) + "\n"


def read_table(path, columns):
    """Read a wrdata file of `columns` data vectors as an array of shape (rows, columns).

    wrdata writes a scale column before each vector, so a file of n vectors
    has 2n numbers a row, or 3n for complex data. Only the data columns are
    returned, as complex numbers where the file is complex.
    """
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} was not written")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            rows.append([float(word) for word in words])
        except ValueError as error:
            raise SimulationError(f"{path}:{number}: not a row of numbers: {line[:60]!r}") from error
    if not rows:
        raise SimulationError(f"{path} holds no data")
    width = {len(row) for row in rows}
    if len(width) != 1:
        raise SimulationError(f"{path}: rows of different lengths {sorted(width)}")
    data = np.array(rows)
    if data.shape[1] == 2 * columns:
        step = 2
        values = data[:, 1::2]
    elif data.shape[1] == 3 * columns:
        step = 3
        values = data[:, 1::3] + 1j * data[:, 2::3]
    else:
        raise SimulationError(f"{path}: {data.shape[1]} numbers a row, not a table of {columns} vectors")

    # Six numbers a row fit three real vectors and two complex ones alike;
    # only the repeated scale column tells them apart.
    scales = data[:, ::step]
    if not np.allclose(scales, scales[:, :1], rtol=1e-9, atol=0):
        raise SimulationError(f"{path}: scale columns disagree, not a table of {columns} "
                              f"{'complex' if step == 3 else 'real'} vectors")
    if not np.all(np.isfinite(values)):
        raise SimulationError(f"{path}: holds a value that is not finite")
    return data[:, 0], values


def printed(text, name):
    """The last value that a deck printed as 'name = number'."""
    found = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", text)
    if not found:
        raise SimulationError(f"the run printed no value of {name}")
    return float(found[-1])


def logged_figures(log, names):
    """{name: value} of the figures 'name = number' that a bench printed in its log; each name exactly once."""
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


def record_exit(write, output):
    """0 after write() has written a record to output, or 1 after printing why it could not."""
    try:
        write()
    except (ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"written: {output}")
    return 0

