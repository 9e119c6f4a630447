"""Design records: operating points over the trim codes, and the noise breakdown by device."""

import argparse
import fnmatch
import json
import math
import os
import re
import sys
import textwrap
import tomllib
from collections import namedtuple
from pathlib import Path

import numpy as np

from . import bench, measure, ngspice

RECORDS = bench.ROOT / "build" / "records"

# operating points
OPPOINT_CODES = (0, 8, 15)
RAMP = 10e-9
# Code 0 is still settling at 500 ns (the slope stage's loops start on a few
# microamperes, and the supply moves 0.1 to 0.6 mA from 400 ns at tt), so the
# operating point is read at 1 us.
READ_AT = 1000e-9
SETTLE_WINDOW = 100e-9
SETTLE_MARGIN_MV = 2.0
SETTLE_SUPPLY = 0.01
# Only the end of the transient is written, because the extracted core saves
# over a thousand vectors. The reading starts 10 ns before the settling window.
WRITE_FROM = READ_AT - SETTLE_WINDOW - 10e-9
FINGER_SPREAD_MV = 1.0
QUANTITIES = ("vds", "vdss", "gm", "ids")

# core transistors by drain, gate and source net
CORE = "lna_core"
CORE_PATH = "xdut.xcore"
TRANSISTORS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
GROUND = ("0", "gnd")
CORE_GROUPS = (
    ("m1", "d1", "xcg_g1", "rfin", "common gate"),
    ("m3", "xcg_d3", "xcg_g3", "vss", "boost"),
    ("m2", "bleed", "xcs_g2", "vss", "canceller"),
    ("m2c", "d2", "vcas", "bleed", "cascode of M2"),
)

# buffer and bias devices, schematic in every run
OUTER_DEVICES = (
    ("mp", "xdut.xbuf.xmp", "nmos", "follower, outp"),
    ("mn", "xdut.xbuf.xmn", "nmos", "follower, outn"),
    ("tp", "xdut.xbuf.xtp", "nmos", "tail of mp"),
    ("tn", "xdut.xbuf.xtn", "nmos", "tail of mn"),
    ("bleed", "xdut.xbias.xpbleed", "pmos", "bleed into the CS load"),
)
DEVICE_NAMES = tuple(group[0] for group in CORE_GROUPS) + tuple(device[0] for device in OUTER_DEVICES)

# gm over temperature, with the code held
TEMPERATURES = (-40.0, 27.0, 120.0)
REFERENCE_TEMP = 27.0
TEMPERATURE_DEVICES = ("m1", "m3", "m2", "m2c", "mp", "mn")
TEMPERATURE_AIMS = (("m1", 2.0), ("m3", 2.0), ("m2", 5.0))
HELD_GM = ("m1", "m3")

# mid-scale currents against tt at 27 C
CURRENT_DEVICES = ("m1", "m3", "m2")
REFERENCE_CORNER = "tt"

# Supply current by block. Every core branch runs from vdd through its own load,
# and the bleed ends in the M2 drain, so RL2 carries M2's current less the bleed.
BLOCK_CURRENTS = (
    ("core, M1 branch", ("m1",), ()),
    ("core, M3 branch", ("m3",), ()),
    ("core, M2 stack through RL2", ("m2",), ("bleed",)),
    ("bias, bleed into M2", ("bleed",), ()),
    ("buffer, both followers", ("mp", "mn"), ()),
)
BIAS_REST = "bias, reference and replicas with IREF"

# noise breakdown
NOISE_FREQS = (3.1e9, 6.5e9, 10.6e9)
SPECTRUM_PLOT = "Noise Spectral Density Curves"
SUM_TOLERANCE = 1e-4
NF_TOLERANCE_DB = 0.01
OTHER = "other"
GROUPS = (
    ("source", "source resistor", ("rs",)),
    ("filter", "board filter and down-bond", ("xfilt", "xdown")),
    ("m1", "M1", ("xdut.xcore.xcg.xm1",)),
    ("m3", "M3", ("xdut.xcore.xcg.xm3",)),
    ("r3", "R3", ("xdut.xcore.xcg.xr3",)),
    ("feeds", "bias feed resistors", ("xdut.xcore.xcg.xrb1", "xdut.xcore.xcg.xrb3", "xdut.xcore.xcs.xrb2")),
    ("m2", "M2", ("xdut.xcore.xcs.xm2",)),
    ("m2c", "M2C", ("xdut.xcore.xcs.xm2c",)),
    ("rl1", "RL1", ("xdut.xcore.xcg.xrl1",)),
    ("rl2", "RL2", ("xdut.xcore.xcs.xrl2*",)),
    ("spirals", "spiral resistances", ("xdut.xsh*", "xdut.xse*")),
    ("buffer", "buffer followers, tails and feeds", ("xdut.xbuf.xmp", "xdut.xbuf.xmn", "xdut.xbuf.xtp",
                                                      "xdut.xbuf.xtn", "xdut.xbuf.xrp", "xdut.xbuf.xrn")),
    ("bias", "bias block", ("xdut.xbias",)),
)
GROUP_TITLES = {key: title for key, title, _ in GROUPS} | {OTHER: "other (MIM series resistance, trim pin resistors)"}


class RecordError(ValueError):
    pass


def frequency_tag(freq):
    return f"{freq / 1e9:g}".replace(".", "g")


def corner_name(environ=os.environ):
    name = environ.get("SIGNOFF_CORNER")
    if not name:
        raise RecordError("SIGNOFF_CORNER is not set; run the bench through the sign-off command")
    return name


def temperature_tag(temp):
    return f"{temp:g}c".replace("-", "m").replace(".", "p")


def record_name(kind, corner, temp=None):
    return f"{kind}_{corner}" + ("" if temp is None else f"_{temperature_tag(temp)}")


def save_record(name, content):
    RECORDS.mkdir(parents=True, exist_ok=True)
    path = RECORDS / f"{name}.json"
    path.write_text(json.dumps(content, indent=1) + "\n")
    return path


# transistors of the core, read from the netlist

Transistor = namedtuple("Transistor", "path kind drain gate source")


def logical_lines(text):
    """[(line number, words)] of a netlist in lower case, without comments and with continuations joined."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = re.split(r"(?:^|\s)\$", raw, maxsplit=1)[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise RecordError(f"netlist line {number} continues nothing")
            lines[-1][1].extend(line[1:].split())
        else:
            lines.append((number, line.split()))
    return lines


def read_cells(text):
    """{subcircuit: (ports, [(line number, words)])} of a netlist."""
    cells, name = {}, None
    for number, words in logical_lines(text):
        if words[0] == ".subckt":
            if name is not None or len(words) < 2:
                raise RecordError(f"netlist line {number}: a .subckt inside {name} or without a name")
            name = words[1]
            if name in cells:
                raise RecordError(f"netlist line {number}: {name} is defined twice")
            cells[name] = (plain_words(words[2:]), [])
        elif words[0] == ".ends":
            if name is None:
                raise RecordError(f"netlist line {number}: .ends outside a subcircuit")
            name = None
        elif name is not None:
            cells[name][1].append((number, words))
    if name is not None:
        raise RecordError(f"the netlist ends inside {name}")
    return cells


def plain_words(words):
    """The words before the first parameter."""
    plain = []
    for word in words:
        if "=" in word or word == "params:":
            break
        plain.append(word)
    return plain


def transistors(cells, cell, prefix=(), nets=None):
    """[Transistor] of a subcircuit, flattened through the subcircuits that the netlist defines.

    An inner net of an instance is named instance_net, as Magic names it in a
    flattened extraction, so one set of group nets serves both netlists.
    """
    if cell not in cells:
        raise RecordError(f"the netlist holds no subcircuit {cell}")
    if len(prefix) > 8:
        raise RecordError(f"{cell} is nested too deep at {'.'.join(prefix)}")
    ports, elements = cells[cell]
    nets = {port: port for port in ports} if nets is None else nets

    def outer(net):
        if net in GROUND:
            return net
        return nets.get(net, "_".join(prefix + (net,)))

    found = []
    for number, words in elements:
        name = words[0]
        if name[0] in "crl":
            continue
        if name[0] != "x":
            raise RecordError(f"netlist line {number}: {name} in {cell} is not an instance, resistor or capacitor")
        plain = plain_words(words[1:])
        if len(plain) < 2:
            raise RecordError(f"netlist line {number}: {name} has no nodes")
        nodes, model = plain[:-1], plain[-1]
        if model in TRANSISTORS:
            if len(nodes) != 4:
                raise RecordError(f"netlist line {number}: {name} has {len(nodes)} nodes, not 4")
            found.append(Transistor(".".join(prefix + (name,)), TRANSISTORS[model], *map(outer, nodes[:3])))
        elif model in cells:
            inner = cells[model][0]
            if len(nodes) != len(inner):
                raise RecordError(f"netlist line {number}: {name} has {len(nodes)} nodes, {model} has {len(inner)}")
            found += transistors(cells, model, prefix + (name,), dict(zip(inner, map(outer, nodes))))
    return found


def group_fingers(found, groups=CORE_GROUPS):
    """{group: [Transistor]}, each matched by its gate and by its drain and source taken as a pair."""
    grouped = {name: [] for name, _, _, _, _ in groups}
    for each in found:
        matches = [name for name, drain, gate, source, _ in groups
                   if each.gate == gate and {each.drain, each.source} == {drain, source}]
        if len(matches) > 1:
            raise RecordError(f"{each.path} falls in the groups {', '.join(matches)}")
        if not matches:
            raise RecordError(f"{each.path} on {each.drain}, {each.gate}, {each.source} falls in no group")
        grouped[matches[0]].append(each)
    empty = [name for name, fingers in grouped.items() if not fingers]
    if empty:
        raise RecordError(f"no transistor of {', '.join(empty)} in {CORE}")
    return grouped


def netlist_label(text, cell=CORE):
    """The comment lines that open a cell's part of the netlist, such as 'lna_core, extracted by Magic'."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        words = line.lstrip("*").strip()
        if line.startswith("*") and re.match(rf"{cell}\b", words):
            label = [words]
            for following in lines[index + 1:]:
                if not following.startswith("*"):
                    break
                label.append(following.lstrip("*").strip())
            return "; ".join(part for part in label if part)
    raise RecordError(f"no comment line of the netlist names {cell}")


def device_layout(text, groups=CORE_GROUPS):
    """[(device, [(instance path, kind)])] of every device read, and a summary of the core's groups."""
    grouped = group_fingers(transistors(read_cells(text), CORE), groups)
    layout, summary = [], {}
    for name, drain, gate, source, _ in groups:
        fingers = sorted(grouped[name], key=lambda each: each.path)
        layout.append((name, [(f"{CORE_PATH}.{each.path}", each.kind) for each in fingers]))
        summary[name] = {"fingers": len(fingers), "swapped": sum(each.drain != drain for each in fingers),
                         "nets": [drain, gate, source]}
    layout += [(name, [(path, kind)]) for name, path, kind, _ in OUTER_DEVICES]
    return layout, summary


# operating point after power-up

def device_vector(path, kind, quantity):
    return f"@n.{path}.nsg13_lv_{kind}[{quantity}]"


def power_up(setup, code):
    """Control lines that set a code at the corner and ramp the supply, IREF and trim pins from zero."""
    lines = [bench.corner_lines(setup, code, zero=True).rstrip()]

    # The DC value goes to zero first, because ngspice takes it for the
    # transient's initial point and would start from a powered circuit. IREF
    # and the trim pins follow the supply node.
    lines += ["alter vsup dc = 0", f"alter @vsup[pwl] = [ 0 0 {RAMP:g} {setup.vdd:g} ]"]
    return "\n".join(lines) + "\n"


def reading(time, values, at=READ_AT, window=SETTLE_WINDOW):
    """Values at the end of a transient, which must stop at `at`, and how far each moved over the window before."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if values.ndim == 1:
        values = values[:, None]
    if time.ndim != 1 or len(time) != len(values) or len(time) < 2:
        raise RecordError(f"a transient of {len(time)} points and {len(values)} rows")
    if not math.isclose(time[-1], at, rel_tol=1e-6):
        raise RecordError(f"the transient ends at {time[-1]:.4g} s, not at {at:.4g} s")
    if time[0] > at - window or np.any(np.diff(time) < 0):
        raise RecordError("the transient does not cover the settling window in order")
    if not np.all(np.isfinite(values)):
        raise RecordError("the transient holds a value that is not finite")
    before = np.array([np.interp(at - window, time, column) for column in values.T])
    return values[-1], values[-1] - before


def least_margin(margins):
    """(margin, device, code) of the least of {(device, code): margin}."""
    if not margins:
        raise RecordError("no margins to compare")
    for key, value in margins.items():
        if not math.isfinite(value):
            raise RecordError(f"the margin of {key} is {value}")
    key = min(sorted(margins), key=lambda each: margins[each])
    return margins[key], key[0], key[1]


def saved_vectors(layout):
    return [device_vector(path, kind, quantity) for _, fingers in layout for path, kind in fingers
            for quantity in QUANTITIES]


def operating_point(setup, code, layout):
    table = f"op_code{code}.txt"
    lines = (power_up(setup, code) + f"tran 100p {READ_AT:g} {WRITE_FROM:g} 1n\nlet supply = -i(vsup)\n"
             f"wrdata {table} supply {' '.join(saved_vectors(layout))}\n" + bench.cell_echo(bench.CORNER_CELL, code))
    return lines, table


def read_operating_point(path, code, layout):
    """Supply current and each device's summed gm and drain current and least margin over its fingers.

    The kit's PSP model reports a finger in the direction that it conducts, so
    a finger drawn with drain and source swapped reads as its neighbours do.
    The fingers of one device must agree on VDS, which a reading in the drawn
    direction would break.
    """
    count = sum(len(fingers) for _, fingers in layout)
    time, values = ngspice.read_table(path, 1 + count * len(QUANTITIES))
    final, change = reading(time, values.real)
    supply, supply_change = final[0], change[0]
    if not supply > 0 or abs(supply_change) > SETTLE_SUPPLY * supply:
        raise RecordError(f"code {code}: supply {supply * 1e3:.3f} mA moved {supply_change * 1e3:.3f} mA "
                          f"in the last {SETTLE_WINDOW * 1e9:g} ns")
    devices, column = {}, 1
    for name, fingers in layout:
        width = len(fingers) * len(QUANTITIES)
        vds, vdss, gm, ids = final[column:column + width].reshape(len(fingers), len(QUANTITIES)).T
        moved = change[column:column + width].reshape(len(fingers), len(QUANTITIES))
        column += width
        drift = moved[:, 0] - moved[:, 1]
        worst = int(np.argmax(np.abs(drift)))
        if abs(drift[worst]) * 1e3 > SETTLE_MARGIN_MV:
            raise RecordError(f"code {code}: the margin of {name} moved {drift[worst] * 1e3:.2f} mV "
                              f"in the last {SETTLE_WINDOW * 1e9:g} ns")
        spread = (vds.max() - vds.min()) * 1e3
        if spread > FINGER_SPREAD_MV:
            raise RecordError(f"code {code}: the fingers of {name} differ by {spread:.2f} mV in VDS")
        devices[name] = {"margin_mv": float(np.min(vds - vdss)) * 1e3, "gm_ms": float(np.sum(gm)) * 1e3,
                         "id_ma": float(np.sum(ids)) * 1e3}
    return {"supply_ma": supply * 1e3, "devices": devices}


def block_currents(point):
    """[(block, supply current in mA)] of one code's operating point; the bias block's rest is what is left."""
    current = {name: values["id_ma"] for name, values in point["devices"].items()}
    blocks = [(name, sum(current[each] for each in added) - sum(current[each] for each in taken))
              for name, added, taken in BLOCK_CURRENTS]
    rest = point["supply_ma"] - sum(current for _, current in blocks)
    if rest < 0:
        raise RecordError(f"the blocks draw {point['supply_ma'] - rest:.3f} mA, more than the supply's "
                          f"{point['supply_ma']:.3f} mA")
    return blocks + [(BIAS_REST, rest)]


def oppoint(setup):
    text = setup.netlist.read_text()
    label = netlist_label(text)
    layout, summary = device_layout(text)

    code, found, supply = bench.search(setup)
    codes = sorted(set(OPPOINT_CODES) | {code})
    control, tables = [bench.at_trim(code), f"save vsup#branch {' '.join(saved_vectors(layout))}\n"], {}
    for each in codes:
        lines, tables[each] = operating_point(setup, each, layout)
        control.append(lines)
    deck = bench.circuit(setup, code, "rs src 0 50\nxfilt src rfin board_filter")
    deck += ".control\n" + "".join(control) + ".endc\n.end\n"
    text = ngspice.run(deck, setup.folder, "oppoint", outputs=list(tables.values()))
    bench.checked_run(text, setup, code, supply, corner=codes)

    points = {each: read_operating_point(setup.folder / tables[each], each, layout) for each in codes}
    margins = {(name, each): points[each]["devices"][name]["margin_mv"] for each in codes for name, _ in layout}
    worst, worst_device, worst_code = least_margin(margins)

    print(f"netlist: {label}")
    for name, group in summary.items():
        print(f"{name}: {group['fingers']} fingers, {group['swapped']} drawn with drain and source swapped")
    print(f"trim_code = {code}")
    for each in codes:
        for name, values in points[each]["devices"].items():
            print(f"{name}_vds_margin_code{each}_mv = {values['margin_mv']:.2f}")
            print(f"{name}_gm_code{each}_ms = {values['gm_ms']:.3f}")
            print(f"{name}_id_code{each}_ma = {values['id_ma']:.4f}")
        print(f"supply_code{each}_ma = {points[each]['supply_ma']:.4f}")
    print(f"vds_margin_min_mv = {worst:.2f}")
    print(f"vds_margin_min_code = {worst_code}")
    print(f"least margin: {worst_device} at code {worst_code}")

    corner = corner_name()
    path = save_record(record_name("oppoint", corner, setup.temp), {
        "bench": "oppoint", "corner": corner, "process": os.environ.get("SIGNOFF_PROCESS", ""),
        "vdd": setup.vdd, "temp": setup.temp, "trim_code": code, "netlist": label, "groups": summary,
        "codes": {str(each): points[each] for each in codes},
        "least": {"margin_mv": worst, "device": worst_device, "code": worst_code}})
    print(f"written: {path.relative_to(bench.ROOT)}")


# noise breakdown

def read_raw(path):
    """(plot name, vector names, values of shape (points, vectors)) of an ngspice ASCII raw file of real data."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} was not written")
    lines = path.read_text().splitlines()
    fields = {}
    for line in lines:
        if line in ("Variables:", "Values:"):
            break
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
        start = lines.index("Variables:") + 1
        finish = lines.index("Values:")
    except (KeyError, ValueError) as error:
        raise RecordError(f"{path}: not an ASCII raw file ({error})") from error
    if fields.get("Flags") != "real":
        raise RecordError(f"{path}: flags {fields.get('Flags')!r}, not real data")

    names = []
    for line in lines[start:finish]:
        words = line.split("\t")
        if len(words) < 4 or words[1].strip() != str(len(names)):
            raise RecordError(f"{path}: variable line {line[:60]!r} is out of order")
        names.append(words[2])
    if len(names) != count:
        raise RecordError(f"{path}: {len(names)} variables listed, {count} announced")

    numbers = []
    for line in lines[finish + 1:]:
        words = line.split()
        if not words:
            continue
        if len(words) == 2:
            if int(float(words[0])) != len(numbers) // count:
                raise RecordError(f"{path}: point {words[0]} is out of order")
        elif len(words) != 1:
            raise RecordError(f"{path}: not a value line: {line[:60]!r}")
        try:
            numbers.append(float(words[-1]))
        except ValueError as error:
            raise RecordError(f"{path}: not a number: {words[-1]!r}") from error
    if len(numbers) != count * points:
        raise RecordError(f"{path}: {len(numbers)} values, not {points} points of {count} variables")
    values = np.array(numbers).reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise RecordError(f"{path}: holds a value that is not finite")
    return fields.get("Plotname", ""), names, values


def instance(vector):
    """The instance path of an output noise vector: onoise_n.xdut.xm1.nsg13_lv_nmos gives xdut.xm1.nsg13_lv_nmos."""
    name = vector[len("onoise_"):]
    if len(name) > 2 and name[1] == "." and name[0].isalpha():
        return name[2:]
    return name


def device_noise(names, row):
    """({instance: output noise in V^2/Hz}, total in V^2/Hz) from one point of a noise spectrum plot.

    A device's own vector is the sum of its parts, which ngspice lists
    beside it as the same name plus a suffix (_thermal, _idid, _body ...).
    """
    if len(names) != len(row):
        raise RecordError(f"{len(names)} names for {len(row)} values")
    known = set(names)
    if "onoise_spectrum" not in known:
        raise RecordError("the plot holds no onoise_spectrum")
    total = float(row[names.index("onoise_spectrum")]) ** 2
    devices = {}
    for name, value in zip(names, row):
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        if "_" in name[len("onoise_"):] and name.rsplit("_", 1)[0] in known:
            continue
        path = instance(name)
        if path in devices:
            raise RecordError(f"two noise vectors for {path}")
        devices[path] = float(value) ** 2
    if not devices or not total > 0:
        raise RecordError("the plot holds no device noise")
    summed = sum(devices.values())
    if abs(summed / total - 1) > SUM_TOLERANCE:
        raise RecordError(f"the devices add up to {100 * summed / total:.3f}% of the output noise")
    return devices, total


def group_of(path, groups=GROUPS):
    found = [key for key, _, patterns in groups
             if any(fnmatch.fnmatchcase(path, pattern) or fnmatch.fnmatchcase(path, pattern + ".*")
                    for pattern in patterns)]
    if len(found) > 1:
        raise RecordError(f"{path} falls in the groups {', '.join(found)}")
    return found[0] if found else OTHER


def shares(devices, total, groups=GROUPS):
    """{group: share of the output noise in %}, largest first. Every named group must make noise."""
    grouped = {key: 0.0 for key, _, _ in groups} | {OTHER: 0.0}
    for path, value in devices.items():
        if value < 0:
            raise RecordError(f"{path} makes negative noise")
        grouped[group_of(path, groups)] += 100 * value / total
    silent = [key for key, _, _ in groups if not grouped[key] > 0]
    if silent:
        raise RecordError(f"no noise from {', '.join(silent)}: the instance is missing or silent")
    if abs(sum(grouped.values()) - 100) > 100 * SUM_TOLERANCE:
        raise RecordError(f"the shares add up to {sum(grouped.values()):.3f}%")
    return dict(sorted(grouped.items(), key=lambda item: (-item[1], item[0])))


def breakdown(path, freq):
    """Noise figure, group shares and device shares at one frequency, from a raw file of one noise spectrum."""
    plot, names, values = read_raw(path)
    if plot != SPECTRUM_PLOT:
        raise RecordError(f"{path} holds the plot {plot!r}, not the noise spectrum")
    if names[:1] != ["frequency"] or "inoise_spectrum" not in names:
        raise RecordError(f"{path} holds no frequency or inoise_spectrum")
    rows = np.flatnonzero(np.isclose(values[:, 0], freq, rtol=1e-9, atol=0))
    if len(rows) != 1:
        raise RecordError(f"{path} holds {len(rows)} points at {freq:g} Hz")
    row = values[rows[0]]
    devices, total = device_noise(names, row)
    grouped = shares(devices, total)

    # The source sits at 290 K, so its share alone gives the noise figure too.
    figure = float(measure.noise_figure_db(row[names.index("inoise_spectrum")]))
    from_share = 10 * math.log10(100 / grouped["source"])
    if abs(figure - from_share) > NF_TOLERANCE_DB:
        raise RecordError(f"NF {figure:.3f} dB from inoise but {from_share:.3f} dB from the source's share")
    owners = {}
    for path, value in devices.items():
        owner = path.rsplit(".", 1)[0]
        owners[owner] = owners.get(owner, 0.0) + 100 * value / total
    return {"freq_hz": freq, "nf_db": figure, "groups": grouped,
            "devices": dict(sorted(owners.items(), key=lambda item: (-item[1], item[0])))}


def noisebreak(setup):
    code, found, supply = bench.search(setup)
    control = [bench.at_trim(code), bench.at_corner(setup, code), "set filetype=ascii\n"]
    files = []

    # The trailing 1 (points per summary) makes ngspice keep every device's
    # contribution. A run of one point makes no integrated plot, so its
    # spectrum stays the current plot.
    for freq in NOISE_FREQS:
        files.append(f"noise_{frequency_tag(freq)}.raw")
        control.append(f"noise v(outp,outn) vs lin 1 {freq:g} {freq:g} 1\nwrite {files[-1]} all\n")
    deck = bench.circuit(setup, code, bench.source(setup, "vs emf 0 dc 0 ac 1"))
    deck += ".control\n" + "".join(control) + ".endc\n.end\n"
    text = ngspice.run(deck, setup.folder, "noisebreak", outputs=files)
    bench.checked_run(text, setup, code, supply)
    points = [breakdown(setup.folder / name, freq) for name, freq in zip(files, NOISE_FREQS)]

    print(f"trim_code = {code}")
    for point in points:
        tag = frequency_tag(point["freq_hz"])
        print(f"nf_{tag}_db = {point['nf_db']:.4f}")
        for key, share in point["groups"].items():
            print(f"share_{key}_{tag}_pct = {share:.3f}")

    corner = corner_name()
    path = save_record(record_name("noisebreak", corner), {
        "bench": "noisebreak", "corner": corner, "vdd": setup.vdd, "temp": setup.temp, "trim_code": code,
        "points": points})
    print(f"written: {path.relative_to(bench.ROOT)}")


# written records

def load_record(kind, corner, temp=None, folder=RECORDS):
    path = Path(folder) / f"{record_name(kind, corner, temp)}.json"
    where = corner if temp is None else f"{corner} and {temp:g} C"
    if not path.is_file():
        raise RecordError(f"{path} is missing; run the {kind} bench at {where} first")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise RecordError(f"{path}: {error}") from error
    if (record.get("bench") != kind or record.get("corner") != corner
            or (temp is not None and record.get("temp") != temp)):
        raise RecordError(f"{path} holds {record.get('bench')} at {record.get('corner')}, {record.get('temp')} C")
    return record


def load_records(kind, corners, folder=RECORDS):
    return [load_record(kind, corner, None, folder) for corner in corners]


def corner_temperatures(config):
    """{corner: temperature} from the [[corner]] tables of a sign-off configuration and the files it includes."""
    path = Path(config)
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    try:
        content = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise RecordError(f"{path}: {error}") from error
    temperatures = {corner["name"]: float(corner["temp"]) for corner in content.get("corner", [])}
    included = content.get("include", [])
    for each in [included] if isinstance(included, str) else included:
        temperatures |= corner_temperatures(bench.ROOT / each)
    return temperatures


def conditions(record):
    return f"{record['vdd']:g} V, {record['temp']:g} C, trim code {record['trim_code']}"


def table(heading, rows, width=None):
    """Plain text columns: the first left-aligned, the others right-aligned, or all left-aligned to width."""
    first = max(len(heading[0]), *(len(row[0]) for row in rows)) + 2
    if width:
        return ["".join(cell.ljust(width if index else 8) for index, cell in enumerate(row)).rstrip()
                for row in [heading] + rows]
    return [row[0].ljust(first) + "".join(cell.rjust(10) for cell in row[1:]) for row in [heading] + rows]


def device_value(record, code, device, key, name):
    try:
        value = float(record["codes"][str(code)]["devices"][device][key])
    except (KeyError, TypeError, ValueError) as error:
        raise RecordError(f"the record at {record.get('corner')}, {record.get('temp')} C holds no {name} of "
                          f"{device} at code {code}") from error
    if not math.isfinite(value):
        raise RecordError(f"the {name} of {device} at code {code} is {value}")
    return value


def gm_of(record, code, device):
    return device_value(record, code, device, "gm_ms", "gm")


def gm_over_temperature(records, codes=OPPOINT_CODES, devices=TEMPERATURE_DEVICES, temperatures=TEMPERATURES):
    """{code: {device: {temp: (gm in mS, change from 27 C in %)}}} of one process, from {temp: record}.

    Every record must hold the same trimmed code, because the code is picked
    at 27 C and 1.2 V whatever the temperature of the run.
    """
    missing = [temp for temp in temperatures if temp not in records]
    if missing:
        raise RecordError(f"no record at {', '.join(f'{temp:g}' for temp in missing)} C")
    if REFERENCE_TEMP not in temperatures:
        raise RecordError(f"the temperatures leave out {REFERENCE_TEMP:g} C")
    trimmed = {records[temp]["trim_code"] for temp in temperatures}
    if len(trimmed) != 1:
        raise RecordError(f"the records hold the trimmed codes {sorted(trimmed)}, not one")
    changes = {}
    for code in codes:
        changes[code] = {}
        for device in devices:
            reference = gm_of(records[REFERENCE_TEMP], code, device)
            if not reference > 0:
                raise RecordError(f"the gm of {device} at code {code} and {REFERENCE_TEMP:g} C is {reference}")
            changes[code][device] = {}
            for temp in temperatures:
                value = gm_of(records[temp], code, device)
                changes[code][device][temp] = (value, 100 * (value / reference - 1))
    return changes


def largest_change(changes, device):
    """(change in %, code, temperature) of the largest change of a device's gm from 27 C."""
    found = [(rows[device][temp][1], code, temp) for code, rows in changes.items()
             for temp in rows[device] if temp != REFERENCE_TEMP]
    if not found:
        raise RecordError(f"no change of {device} to compare")
    return max(sorted(found, key=lambda each: (each[1], each[2])), key=lambda each: abs(each[0]))


def beyond_aim(changes, device, aim):
    """[(code, change in %, temperature, excess over the aim in %)] of a device's larger change at each code."""
    rows = []
    for code, devices in changes.items():
        found = [(devices[device][temp][1], temp) for temp in sorted(devices[device]) if temp != REFERENCE_TEMP]
        if not found:
            raise RecordError(f"no change of {device} at code {code} to compare")
        change, temp = max(found, key=lambda each: abs(each[0]))
        rows.append((code, change, temp, max(0.0, abs(change) - aim)))
    return rows


def current_of(record, code, device):
    return device_value(record, code, device, "id_ma", "ID")


def reference_record(records, corner=REFERENCE_CORNER, temp=REFERENCE_TEMP):
    """The record of the typical corner at 27 C among records."""
    for record in records:
        if record.get("corner") == corner and record.get("temp") == temp:
            return record
    raise RecordError(f"no record of {corner} at {temp:g} C to compare the currents with")


def mid_scale_currents(records, reference, code=bench.MID_CODE, devices=CURRENT_DEVICES):
    """{device: {corner: ID at the code in % of the reference's}}."""
    shares = {}
    for device in devices:
        base = current_of(reference, code, device)
        if not base > 0:
            raise RecordError(f"the ID of {device} at code {code} at {reference['corner']} is {base}")
        shares[device] = {record["corner"]: 100 * current_of(record, code, device) / base for record in records}
    return shares


def farthest_corner(shares):
    """(corner, share) of the share farthest from 100%; of two as far, the first corner given."""
    if not shares:
        raise RecordError("no corners to compare")
    corner = max(shares, key=lambda each: abs(shares[each] - 100))
    return corner, shares[corner]


OPPOINT_TEXT = """\
These are the operating points of the macro after power-up. The supply, IREF
and trim pins ramp from zero in {ramp:g} ns, as in the power bench, and every
device's own operating values are read from the transient at {read:g} ns. A run
fails if a margin still moved more than {settle:g} mV over the last {window:g}
ns. The trim procedure picks the code at 27 C and 1.2 V, and the code is then
held at the corner. Codes 0, 8 and 15 are shown beside it.

The core is read from the netlist that every sign-off row simulates, its Magic
extraction, with the buffer and the bias block from their schematics. The
extraction holds one device per 2 um finger and numbers the fingers anew, so
the bench finds the fingers of each core transistor by their nets in the
netlist (table below). Drain and source are matched as a pair, because a
finger can be drawn either way round. A transistor's gm and ID are summed over
its fingers, and its margin is the least over its fingers. The kit's PSP model
reports each finger in the direction in which it conducts, so a swapped finger
reads like its neighbours, and a run fails if the fingers of one transistor
differ by more than {spread:g} mV in VDS. A finger that matches no transistor
or two of them, or a transistor without fingers, also fails the run. The
buffer and bias devices are read by their schematic names. The extraction adds capacitance
alone, so at a given code the DC values are those of the schematic core. The
trimmed code can differ from the schematic's, because the trim search reads
Re(Zin) with the extracted loads.

The margin is VDS - VDsat, and a negative margin means that the device has left
saturation. The supply current is drawn from vdd with IREF included.

The supply power by block is each block's drain current from vdd times the
supply voltage. The bias block's bleed is listed apart, because it flows into
the cascode source of the core, so the M2 stack line is M2's current less the
bleed. The last line but one is the supply current left over, which is the
bias block's reference, replicas and level loop with IREF.
"""

TEMPERATURE_TEXT = """\
The bias is meant to hold gm over temperature. The same bench is run at -40,
27 and 120 C on the tt process at 1.2 V and on the ss process at 1.14 V (the
ss_hot corner, with its wcs passives, at each temperature). The code picked at
27 C and 1.2 V is held, and codes 0, 8 and 15 are shown. The change is the
gm's change from 27 C. The aims are a change within {aims}. After each
process a table gives, for gm1 and gm3 at each code, the larger change of the
two temperatures and how far it lies beyond the aim (0.0 within it). The last
table gives the largest change of each device over the codes and temperatures
shown.
"""

CURRENT_TEXT = """\
The drain currents of M1, M3 and M2 at the mid-scale code ({code}) are given
below at every corner, in percent of those at {corner} and {temp:g} C ({base}
mA). The last columns give the share farthest from 100% and its corner.
"""


NOISE_TEXT = """\
This is the output noise of v(outp,outn) by device, from a .noise run of the
macro at the trimmed code. The source is 50 ohm held at 290 K behind the board
filter, as in the noise bench. The trim procedure picks the code at 27 C and
1.2 V, and the code is then held at the corner. A share is the device's own
output noise power over the total, so the shares add up to 100%.

The source's share gives the noise figure too (NF = 100% / share), and a run
fails if that differs from the NF of the input-referred noise by more than
{tolerance:g} dB. The board filter group contains the loss resistances of L1,
C1, C2, the bond wire and the L3 down-bond. The bias feed resistors are RB1,
RB3 and RB2 of the core, and the buffer group contains its followers, tails and
gate feeds. Devices are named as in the schematic, so the bench runs on the
schematic netlists (signoff sim --schematic) because an extracted core is
renumbered. The core's schematic has no wire loads, because the drawn core
replaced them, so these shares differ from those of the extracted sign-off
runs. The buffer, the bias block and the wiring outside the core carry
estimated loads.
"""


def wrap(text):
    lines = []
    for paragraph in text.split("\n\n"):
        lines += textwrap.wrap(" ".join(paragraph.split()), 78) + [""]
    return lines


def preamble(kind, records, command, text):
    corners = ",".join(record["corner"] for record in records)
    lines = [f"Generated by {command}, do not edit.",
             f"The target runs signoff sim signoff/lna.toml {kind} --corner {corners} --samples 0 --schematic,",
             f"then python -m joist_lna.records write {kind}.", ""]
    return lines + wrap(text)


def same_netlist(records):
    """The netlist label and the core's groups, which every record must share."""
    labels = {record.get("netlist") for record in records}
    groups = {json.dumps(record.get("groups"), sort_keys=True) for record in records}
    if len(labels) != 1 or len(groups) != 1 or None in labels:
        raise RecordError(f"the records read different netlists: {sorted(map(str, labels))}")
    return records[0]["netlist"], records[0]["groups"]


def oppoint_tables(record):
    codes = sorted(record["codes"], key=int)
    heading = [f"code {each}{'*' if int(each) == record['trim_code'] else ''}" for each in codes]
    lines = [f"Corner {record['corner']} ({conditions(record)})", ""]
    for title, key, digits in (("VDS - VDsat (mV)", "margin_mv", 1), ("gm (mS)", "gm_ms", 2),
                               ("ID (mA)", "id_ma", 3)):
        rows = [[name] + [f"{record['codes'][each]['devices'][name][key]:.{digits}f}" for each in codes]
                for name in DEVICE_NAMES]
        if key == "id_ma":
            rows.append(["supply"] + [f"{record['codes'][each]['supply_ma']:.3f}" for each in codes])
        lines += table([title] + heading, rows) + [""]
    powers = {each: block_currents(record["codes"][each]) for each in codes}
    rows = [[name] + [f"{powers[each][index][1] * record['vdd']:.2f}" for each in codes]
            for index, (name, _) in enumerate(powers[codes[0]])]
    rows.append(["supply"] + [f"{record['codes'][each]['supply_ma'] * record['vdd']:.2f}" for each in codes])
    lines += table(["Power (mW)"] + heading, rows) + [""]
    least = record["least"]
    return lines + [f"The least margin is {least['margin_mv']:.1f} mV, in {least['device']} at code {least['code']}.", ""]


def temperature_tables(title, records):
    changes = gm_over_temperature(records)
    reference = records[REFERENCE_TEMP]
    lines = [f"gm over temperature, {title} at {reference['vdd']:g} V, trimmed code {reference['trim_code']}", ""]
    heading = [f"{temp:g} C" for temp in TEMPERATURES]
    heading += [f"{temp:g} C, %" for temp in TEMPERATURES if temp != REFERENCE_TEMP]
    for code, rows in changes.items():
        body = [[device] + [f"{rows[device][temp][0]:.2f}" for temp in TEMPERATURES]
                + [f"{rows[device][temp][1]:+.1f}" for temp in TEMPERATURES if temp != REFERENCE_TEMP]
                for device in TEMPERATURE_DEVICES]
        lines += table([f"gm (mS), code {code}"] + heading, body) + [""]
    return lines, changes


def current_tables(records, reference):
    shares = mid_scale_currents(records, reference)
    corners = [record["corner"] for record in records]
    base = ", ".join(f"{device.upper()} {current_of(reference, bench.MID_CODE, device):.3f}"
                     for device in CURRENT_DEVICES)
    lines = wrap(CURRENT_TEXT.format(code=bench.MID_CODE, corner=reference["corner"], temp=reference["temp"],
                                     base=base))
    rows = []
    for device in CURRENT_DEVICES:
        corner, share = farthest_corner(shares[device])
        rows.append([device] + [f"{shares[device][each]:.1f}" for each in corners] + [f"{share:.1f}", corner])
    heading = [f"ID, code {bench.MID_CODE} (%)"] + corners + ["farthest", "at"]
    return lines + table(heading, rows) + [""]


def aim_summary(device, rows, aim):
    """A sentence on how far a device's gm lies beyond its aim, from the rows of beyond_aim."""
    name = f"g{device}"
    over = [row for row in rows if row[3] > 0]
    if not over:
        return f"{name} stays within +-{aim:g}% at every code shown."
    code, change, temp, excess = max(over, key=lambda row: row[3])
    codes = [str(row[0]) for row in over]
    listed = codes[0] if len(codes) == 1 else ", ".join(codes[:-1]) + f" and {codes[-1]}"
    return (f"{name} lies beyond +-{aim:g}% at code{'s' if len(codes) > 1 else ''} {listed}, by up to "
            f"{excess:.1f}% of its 27 C value (code {code}, {change:+.1f}% at {temp:g} C).")


def aim_tables(changes):
    rows, words = [], []
    for device in HELD_GM:
        aim = dict(TEMPERATURE_AIMS)[device]
        found = beyond_aim(changes, device, aim)
        rows += [[f"g{device}", str(code), f"{change:+.1f}", f"{temp:g}", f"{excess:.1f}"]
                 for code, change, temp, excess in found]
        words.append(aim_summary(device, found, aim))
    lines = table(["against the aim", "code", "change, %", "temp, C", "beyond, %"], rows) + [""]
    return lines + wrap(" ".join(words))


def aims_text(aims=TEMPERATURE_AIMS):
    """'+-2% for M1 and M3 and within +-5% for M2' of [(device, aim in %)]."""
    by_aim = {}
    for device, aim in aims:
        by_aim.setdefault(aim, []).append(device.upper())
    return " and within ".join(f"+-{aim:g}% for {' and '.join(devices)}" for aim, devices in by_aim.items())


def how_made(command, records, processes):
    swept = [each[REFERENCE_TEMP]["corner"] for _, each in processes]
    rest = [record["corner"] for record in records if record["corner"] not in swept]
    run = "signoff sim signoff/lna.toml oppoint --samples 0"
    lines = [f"Generated by {command}, do not edit.", "The target runs"]
    if rest:
        lines += [f"  {run} --corner {','.join(rest)}"]
    if swept:
        lines += [f"  {run} --corner {','.join(swept)} --at temp={','.join(f'{temp:g}' for temp in TEMPERATURES)}"]
    lines += ["then python -m joist_lna.records write oppoint."]
    if swept:
        run = "the last run" if rest else "that run"
        if len(swept) > 1:
            lines += [f"The corners {' and '.join(swept)} are taken from {run}, at their own temperatures."]
        else:
            lines += [f"The corner {swept[0]} is taken from {run}, at its own temperature."]
    return lines + [""]


def write_oppoint(records, processes, command, output):
    """The record of the corners, then gm over temperature for each of [(title, {temp: record})]."""
    by_temperature = [record for _, each in processes for record in each.values()]
    label, groups = same_netlist(records + by_temperature)
    lines = how_made(command, records, processes) + [f"Netlist of the core: {label}", ""]
    lines += wrap(OPPOINT_TEXT.format(ramp=RAMP * 1e9, read=READ_AT * 1e9, settle=SETTLE_MARGIN_MV,
                                      window=SETTLE_WINDOW * 1e9, spread=FINGER_SPREAD_MV))
    rows = [[name, str(groups[name]["fingers"]), str(groups[name]["swapped"]), *groups[name]["nets"], role]
            for name, _, _, _, role in CORE_GROUPS]
    lines += table(["device", "fingers", "swapped", "drain", "gate", "source", "role"], rows, width=10) + [""]
    rows = [[name, path, role] for name, path, _, role in OUTER_DEVICES]
    lines += table(["device", "instance", "role"], rows, width=22) + [""]
    for record in records:
        lines += oppoint_tables(record)
    lines += current_tables(records, reference_record(records + by_temperature))

    if not processes:
        Path(output).write_text("\n".join(lines).rstrip() + "\n")
        return
    lines += wrap(TEMPERATURE_TEXT.format(aims=aims_text()))
    largest = []
    for title, each in processes:
        text, changes = temperature_tables(title, each)
        lines += text + aim_tables(changes)
        for device, aim in TEMPERATURE_AIMS:
            change, code, temp = largest_change(changes, device)
            largest.append([device, title.split()[0], f"{change:+.1f}", str(code), f"{temp:g}", f"+-{aim:g}"])
    lines += table(["largest change", "process", "change, %", "code", "temp, C", "aim, %"], largest) + [""]
    Path(output).write_text("\n".join(lines).rstrip() + "\n")


def write_noise(records, command, output, shown=5):
    lines = preamble("noisebreak", records, command, NOISE_TEXT.format(tolerance=NF_TOLERANCE_DB))
    for record in records:
        lines += [f"Corner {record['corner']} ({conditions(record)})", ""]
        for point in record["points"]:
            lines.append(f"{point['freq_hz'] / 1e9:g} GHz, NF {point['nf_db']:.2f} dB")
            rows = [[GROUP_TITLES[key], f"{share:.1f}"] for key, share in point["groups"].items()]
            lines += table(["group", "share (%)"], rows) + [""]
            rows = [[name, f"{share:.1f}"] for name, share in list(point["devices"].items())[:shown]]
            lines += table([f"largest {shown} devices", "share (%)"], rows) + [""]
    Path(output).write_text("\n".join(lines).rstrip() + "\n")


def load_oppoint(corners, swept, config, folder=RECORDS):
    """The corners' records at their own temperatures, and [(process title, {temp: record})] of the swept corners."""
    temperatures = corner_temperatures(config)
    unknown = [corner for corner in corners + swept if corner not in temperatures]
    if unknown:
        raise RecordError(f"{config} names no corner {', '.join(unknown)}")
    records = [load_record("oppoint", corner, temperatures[corner], folder) for corner in corners]
    processes = []
    for corner in swept:
        each = {temp: load_record("oppoint", corner, temp, folder) for temp in TEMPERATURES}
        reference = each[REFERENCE_TEMP]
        processes.append((f"{reference.get('process') or corner} process (corner {corner})", each))
    return records, processes


BENCHES = {"oppoint": oppoint, "noisebreak": noisebreak}


def main(argv=None):
    parser = argparse.ArgumentParser(description="joist-lna design records")
    commands = parser.add_subparsers(dest="action", required=True)
    for name in BENCHES:
        commands.add_parser(name, help=f"the {name} command bench, run by the sign-off command")
    writer = commands.add_parser("write", help="write a record from the benches' results at some corners")
    writer.add_argument("kind", choices=sorted(BENCHES))
    writer.add_argument("--corners", required=True)
    writer.add_argument("--temperatures", default="", help="corners also run at -40, 27 and 120 C (oppoint)")
    writer.add_argument("--config", default=str(bench.ROOT / "signoff" / "lna.toml"),
                        help="the configuration that gives each corner's temperature (oppoint)")
    writer.add_argument("--command", required=True, help="the command that made the record, for its first line")
    writer.add_argument("--output", required=True)
    args = parser.parse_args(argv)
    try:
        if args.action == "write":
            corners = [corner for corner in args.corners.split(",") if corner]
            if args.kind == "oppoint":
                swept = [corner for corner in args.temperatures.split(",") if corner]
                write_oppoint(*load_oppoint(corners, swept, args.config), args.command, args.output)
            else:
                write_noise(load_records(args.kind, corners), args.command, args.output)
            print(f"written: {args.output}")
        else:
            BENCHES[args.action](bench.Setup())
    except (ngspice.SimulationError, ValueError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
