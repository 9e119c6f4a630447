"""Datasheet tables and plots from a sign-off output folder."""

import argparse
import csv
import datetime
import hashlib
import json
import math
import re
import subprocess
import sys
import textwrap
import tomllib
from pathlib import Path

import numpy as np

from . import bench, measure, ngspice

ROOT = bench.ROOT
RUN = ROOT / "build" / "signoff" / "lna"
CONFIG = ROOT / "signoff" / "lna.toml"
PENDING = ROOT / "signoff" / "pending"
SWEEP = ROOT / "doc" / "linearity_sweep.csv"
PLOTS = ROOT / "doc" / "plots"
TABLES = ROOT / "doc" / "datasheet_tables.rst"
COMMAND = "make datasheet"

BLOCKS = {"lna_core": "core", "lna_buf": "buffer", "lna_bias": "bias"}
LOGS = ("command.log", "post.log", "run.log")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TRIM_HEADER = ["code", "zin_re_ohm", "chosen"]
SWEEP_HEADER = ["corner", "f1_hz", "f2_hz", "product_hz", "iip3_dbm", "source"]
SWEEP_SOURCES = ("model", "extracted", "schematic")
PARTS = ("rows", "pins", "trim", "stability", "model", "sweep", "unmet")

# 640 x 400 pixels
FIGURE_SIZE = (6.4, 4.0)
DPI = 100


class DatasheetError(ValueError):
    pass


# reading the run

def need(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    return path


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {text}")
    return value


def read_csv(path, header, comments=False):
    """[(where, {column: text})] of a CSV file whose first line must be exactly header.

    With comments, leading lines that start with # (a generator's note) come first.
    """
    path = need(path)
    with path.open(newline="") as stream:
        lines = list(csv.reader(stream))
    skipped = 0
    while comments and skipped < len(lines) and lines[skipped][:1] and lines[skipped][0].startswith("#"):
        skipped += 1
    lines = lines[skipped:]
    if not lines or lines[0] != header:
        found = ",".join(lines[0]) if lines else "nothing"
        raise DatasheetError(f"{path}: the first line is {found!r}, not {','.join(header)!r}")
    rows = []
    for index, line in enumerate(lines[1:], start=2 + skipped):
        if len(line) != len(header):
            raise DatasheetError(f"{path} line {index}: {len(line)} fields, not {len(header)}")
        rows.append((f"{path} line {index}", dict(zip(header, line))))
    if not rows:
        raise DatasheetError(f"{path} holds no rows")
    return rows


def read_values(path):
    """{(row, where): value} of the sign-off's values.csv."""
    values = {}
    for where, row in read_csv(path, VALUES_HEADER):
        key = (row["row"], row["where"])
        if key in values:
            raise DatasheetError(f"{where}: {key[0]} at {key[1]} twice")
        values[key] = number(row["value"], where)
    return values


def read_curve(path, header):
    """{column: array} of a table that a bench wrote with numpy, at least two rows."""
    rows = read_csv(path, header)
    if len(rows) < 2:
        raise DatasheetError(f"{path}: one row is not a curve")
    return {name: np.array([number(row[name], where) for where, row in rows]) for name in header}


def printed(folder, name):
    """Every number that a bench printed as 'name = number' in the logs of its run folder."""
    values = []
    for log in LOGS:
        path = Path(folder) / log
        if path.is_file():
            pattern = rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)"
            values += [number(text, f"{path}: {name}") for text in re.findall(pattern, path.read_text())]
    return values


def once(folder, name):
    found = printed(folder, name)
    if len(found) != 1:
        raise DatasheetError(f"{folder} printed {name} {len(found)} times, not once")
    return found[0]


def errors(folder):
    path = Path(folder) / "command.log"
    if not path.is_file():
        return []
    return [line.strip() for line in path.read_text().splitlines() if line.strip().lower().startswith("error")]


def joined(words):
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def netlist_label(path):
    """What a run simulated, from the comment line that its cells.spice puts above each cell."""
    lines = need(path).read_text().splitlines()
    extracted, schematic = [], []
    for comment, line in zip(lines, lines[1:]):
        words = line.split()
        if len(words) < 2 or words[0].lower() != ".subckt" or not comment.startswith("*"):
            continue
        name, _, note = comment.lstrip("* ").partition(",")
        if name.strip() != words[1]:
            continue
        block = BLOCKS.get(words[1], words[1])
        (extracted if "extracted" in note else schematic).append(block)
    if not extracted and not schematic:
        raise DatasheetError(f"{path} names no cell above its subcircuits")
    label = []
    if extracted:
        label.append(f"extracted {joined(extracted)}")
    if schematic:
        label.append(f"{joined(schematic)} schematic")
    return ", ".join(label)


def read_trim_readings(path):
    """({code: Re(Zin) in ohm at the trim conditions}, chosen code) of a trim_readings.csv."""
    readings, chosen = {}, []
    for where, row in read_csv(path, TRIM_HEADER):
        try:
            code = int(row["code"])
        except ValueError:
            raise DatasheetError(f"{where}: code {row['code']!r}") from None
        if code in readings:
            raise DatasheetError(f"{where}: code {code} twice")
        readings[code] = number(row["zin_re_ohm"], where)
        if row["chosen"] not in ("0", "1"):
            raise DatasheetError(f"{where}: chosen is {row['chosen']!r}, not 0 or 1")
        if row["chosen"] == "1":
            chosen.append(code)
    if sorted(readings) != list(bench.CODES):
        raise DatasheetError(f"{path} holds codes {sorted(readings)}, not 0 to 15")
    if len(chosen) != 1:
        raise DatasheetError(f"{path} marks {len(chosen)} codes as chosen")
    return readings, chosen[0]


def read_trim(folder):
    """Readings, chosen code and the file read, for one corner's trim run.

    A run made before the trim bench wrote trim_readings.csv still has the same
    readings as echo lines in the search's log, so those are read instead.
    """
    folder = Path(folder)
    table = folder / "trim_readings.csv"
    if table.is_file():
        readings, chosen = read_trim_readings(table)
    else:
        log = need(folder / "trim_search.log")
        try:
            readings = bench.echoed(log.read_text(), "trim_reading")
        except ngspice.SimulationError as error:
            raise DatasheetError(f"{log}: {error}") from None
        if sorted(readings) != list(bench.CODES):
            raise DatasheetError(f"{log} holds codes {sorted(readings)}, not 0 to 15")
        table, chosen = log, None
    picked = measure.pick_trim(readings)
    codes = printed(folder, "trim_code")
    if len(codes) != 1:
        raise DatasheetError(f"{folder} printed {len(codes)} trim codes, not one")
    if int(codes[0]) != picked or chosen not in (None, picked):
        raise DatasheetError(f"{folder}: code {picked} is nearest 50 ohm, but the bench printed code "
                             f"{int(codes[0])} and the table marks {chosen}")
    return readings, picked, table.name


def read_sweep(path, corners):
    """{(corner, source): (product Hz, IIP3 dBm) sorted by frequency} of the linearity sweep."""
    points = {}
    for where, row in read_csv(path, SWEEP_HEADER, comments=True):
        if row["corner"] not in corners:
            raise DatasheetError(f"{where}: corner {row['corner']!r} is not in the limits file")
        if row["source"] not in SWEEP_SOURCES:
            raise DatasheetError(f"{where}: source {row['source']!r}, not {' or '.join(SWEEP_SOURCES)}")
        for column in ("f1_hz", "f2_hz"):
            number(row[column], where)
        point = (number(row["product_hz"], where), number(row["iip3_dbm"], where))
        points.setdefault((row["corner"], row["source"]), []).append(point)
    return {key: tuple(np.array(column) for column in zip(*sorted(value))) for key, value in points.items()}


def read_pending(path):
    """{key: reason} of the pending list."""
    rows = {}
    for index, line in enumerate(need(path).read_text().splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        if not reason.strip() or key in rows:
            raise DatasheetError(f"{path} line {index}: {'no reason' if not reason.strip() else 'key twice'}")
        rows[key] = reason.strip()
    return rows


def load_limits(config, root=ROOT):
    """(configuration name, corners, spec rows) of a configuration and the limits file it includes."""
    config = need(config)
    try:
        settings = tomllib.loads(config.read_text())
        limits_path = need(Path(root) / settings["include"])
        limits = tomllib.loads(limits_path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{config} or its limits: {error}") from None
    except KeyError:
        raise DatasheetError(f"{config} includes no limits file") from None
    corners, specs = limits.get("corner", []), limits.get("spec", [])
    if not corners or not specs:
        raise DatasheetError(f"{limits_path} holds {len(corners)} corners and {len(specs)} rows")
    return settings.get("name", config.stem), corners, specs


# the run's identity

def describe(root=ROOT):
    done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=root, capture_output=True, text=True)
    if done.returncode or not done.stdout.strip():
        raise DatasheetError(f"git describe failed in {root}: {done.stderr.strip()}")
    return done.stdout.strip()


def changed_inputs(report, root=ROOT):
    """(inputs that differ from the tree, GDS inputs not compared) of report.json's recorded hashes."""
    differ, skipped = [], []
    for name, digest in sorted(report.get("inputs", {}).items()):
        path = Path(root) / name
        if name.endswith(".gds"):
            skipped.append(name)
        elif not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            differ.append(name)
    return differ, skipped


class Run:
    def __init__(self, folder, config, root=ROOT):
        self.folder = Path(folder)
        self.spec = self.folder / "spec"
        report = need(self.folder / "report.json")
        try:
            self.report = json.loads(report.read_text())
        except ValueError as error:
            raise DatasheetError(f"{report}: {error}") from None
        self.name, self.corners, self.specs = load_limits(config, root)
        self.config = display(config, root)
        self.tree = describe()
        stamp = datetime.datetime.fromtimestamp(report.stat().st_mtime, datetime.timezone.utc)
        self.time = stamp.strftime("%Y-%m-%d %H:%M UTC")
        self.differ, self.skipped = changed_inputs(self.report, root)
        self.values = read_values(self.spec / "values.csv")

    @property
    def label(self):
        return f"{self.config}, tree {self.tree}, report of {self.time}"

    def bench_folder(self, bench_name, corner):
        folder = self.spec / bench_name / corner
        if not folder.is_dir():
            raise DatasheetError(f"{folder} is missing: no {bench_name} run at {corner}")
        return folder


# judging the rows

def judge(spec, value):
    """(margin, met): the distance inside the nearer limit, negative outside it."""
    margins = []
    if "min" in spec:
        margins.append(value - spec["min"])
    if "max" in spec:
        margins.append(spec["max"] - value)
    if not margins:
        raise DatasheetError(f"row {spec['name']} has no limit")
    margin = min(margins)
    return margin, margin >= 0


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}{unit}"
    if "min" in spec:
        return f"at least {spec['min']:g}{unit}"
    return f"at most {spec['max']:g}{unit}"


def entry(spec, corner, value, netlist, note="", state=None, lost=0):
    margin, met = judge(spec, value) if value is not None else (None, False)
    state = state or ("met" if met else "missed")
    result = f"stretch {state}" if spec.get("stretch") and value is not None else state
    return {"corner": corner, "value": value, "margin": margin, "state": state, "result": result,
            "netlist": netlist, "note": note, "lost": lost}


def spec_corners(spec, corners):
    names = [corner["name"] for corner in corners]
    chosen = spec.get("corners", names)
    unknown = [name for name in chosen if name not in names]
    if unknown:
        raise DatasheetError(f"row {spec['name']} runs at {', '.join(unknown)}, which the limits file lacks")
    if spec.get("samples") and "corners" not in spec:
        chosen = [corner["name"] for corner in corners if corner.get("process") == "tt"]
        if not chosen:
            raise DatasheetError(f"row {spec['name']} has samples but the limits file has no typical corner")
    return chosen


def plain_entries(run, spec, pending):
    """One entry a corner, each value from values.csv and checked against what the bench printed."""
    bench_name, _, figure = spec["figure"].partition(".")
    corners = spec_corners(spec, run.corners)
    present = [corner for corner in corners if (spec["name"], corner) in run.values]
    if not present:
        key = f"{run.name}:spec:{spec['name']}"
        if key not in pending:
            raise DatasheetError(f"row {spec['name']} is absent from values.csv and not on the pending list")
        return [entry(spec, ", ".join(corners), None, "none", pending[key], "not measured")]
    if present != corners:
        missing = [corner for corner in corners if corner not in present]
        raise DatasheetError(f"row {spec['name']} has no value at {', '.join(missing)} in values.csv")

    entries = []
    for corner in corners:
        value = run.values[(spec["name"], corner)]
        folder = run.bench_folder(bench_name, corner)
        if not any(math.isclose(value, each, rel_tol=1e-6, abs_tol=1e-9) for each in printed(folder, figure)):
            raise DatasheetError(f"{folder} printed no {figure} = {value:g}, the value of {spec['name']} "
                                 f"in values.csv")
        label = netlist_label(folder / "cells.spice")
        if bench_name == "model":
            label = f"model against the macro with {label}"
        entries.append(entry(spec, corner, value, label))
    return entries


def sample_entries(run, spec):
    """One entry a corner for a mismatch row: the worst sample, how many are over and which gave no value."""
    bench_name, _, figure = spec["figure"].partition(".")
    entries = []
    for corner in spec_corners(spec, run.corners):
        read, lost, labels = {}, {}, set()
        for sample in range(1, spec["samples"] + 1):
            folder = run.bench_folder(bench_name, f"{corner}_sample_{sample}")
            labels.add(netlist_label(folder / "cells.spice"))
            if not any((folder / log).is_file() for log in LOGS):
                raise DatasheetError(f"{folder} holds no log ({', '.join(LOGS)})")
            values = printed(folder, figure)
            if len(values) > 1:
                raise DatasheetError(f"{folder} printed {figure} {len(values)} times")
            if values:
                read[sample] = values[0]
            else:
                lost[sample] = (errors(folder) or ["no value and no error line in its log"])[0]
        if not read:
            raise DatasheetError(f"no sample of {spec['name']} at {corner} gave a value")
        worst = min(read, key=lambda sample: judge(spec, read[sample])[0])
        over = [sample for sample in read if not judge(spec, read[sample])[1]]
        note = f"{len(over)} of {len(read)} read samples outside, worst is sample {worst}"
        if lost:
            note += "; " + "; ".join(f"sample {sample} gave no value ({text})" for sample, text in lost.items())
        state = "not measured" if lost and not over else None
        entries.append(entry(spec, f"{corner}, {spec['samples']} samples", read[worst], joined(sorted(labels)),
                             note, state, len(lost)))

        # the sign-off writes a mismatch row only when every sample ran
        listed = [value for (name, _), value in run.values.items() if name == spec["name"]]
        if listed and not any(math.isclose(value, read[worst], rel_tol=1e-6) for value in listed):
            raise DatasheetError(f"values.csv gives {spec['name']} as {listed}, the samples' worst is {read[worst]}")
        if not listed and not lost:
            raise DatasheetError(f"row {spec['name']} is absent from values.csv although every sample ran")
    return entries


def verdict(entries):
    states = {each["state"] for each in entries}
    for state in ("missed", "not measured"):
        if state in states:
            return state
    return "met"


def check_report(run, rows):
    """The sign-off's own verdict on each row must agree with the one read here."""
    items = {item["name"]: item for item in run.report.get("checks", {}).get("spec", {}).get("items", [])}
    notes = " ".join(run.report.get("checks", {}).get("spec", {}).get("notes", []))
    for spec, entries in rows:
        ours = verdict(entries)
        if spec.get("stretch"):
            match = re.search(rf"stretch row {re.escape(spec['name'])}, (met|missed)\b", notes)
            if not match or (ours == "not measured") or match[1] != ours:
                raise DatasheetError(f"stretch row {spec['name']} reads {ours} here and "
                                     f"{match[1] if match else 'nothing'} in report.json")
            continue
        item = items.get(spec["name"])
        if item is None:
            raise DatasheetError(f"report.json has no item for row {spec['name']}")
        agree = {"pass": ours == "met", "fail": ours != "met",
                 "error": any(each["lost"] or each["state"] == "not measured" for each in entries)}
        if not agree.get(item["status"], False):
            raise DatasheetError(f"row {spec['name']} reads {ours} here and {item['status']} in report.json")


def spec_rows(run, pending):
    rows = []
    for spec in run.specs:
        entries = sample_entries(run, spec) if spec.get("samples") else plain_entries(run, spec, pending)
        rows.append((spec, entries))
    check_report(run, rows)
    return rows


# reStructuredText

def escape(text):
    return re.sub(r"([\\*|`_])", r"\\\1", str(text))


def list_table(heading, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    lines.append("")
    for row in [heading] + rows:
        for index, cell in enumerate(row):
            lines.append(f"   {'* -' if index == 0 else '  -'} {escape(cell)}".rstrip())
    return lines + [""]


def figure_text(value, spec):
    return "none" if value is None else f"{value:.{2 if spec.get('unit') else 3}f}"


def rows_part(run, rows):
    body = [f"Every row of the limits file at every corner it runs at, from the sign-off run "
            f"({escape(run.label)}). The margin is the distance inside the nearer limit, and it is "
            f"negative where the row is missed. A stretch row gates nothing.", ""]
    table, notes = [], []
    for spec, entries in rows:
        for index, each in enumerate(entries):
            table.append([spec.get("about", spec["name"]) if index == 0 else "", each["corner"], limit_text(spec),
                          figure_text(each["value"], spec), figure_text(each["margin"], spec), each["result"],
                          each["netlist"]])
            if each["note"]:
                notes.append(f"{spec['name']} at {each['corner']}: {each['note']}.")
    body += list_table(["Row", "Corner", "Limit", "Value", "Margin", "Result", "Netlist"], table,
                       widths=[30, 12, 12, 8, 8, 10, 20])
    if notes:
        body += [f"- {escape(note)}" for note in notes] + [""]
    return body


def pins_part(run):
    table = []
    for corner in [corner["name"] for corner in run.corners]:
        folder = run.bench_folder("function", corner)
        levels = printed(folder, "output_common_v")
        if len(levels) != 1:
            raise DatasheetError(f"{folder} printed output_common_v {len(levels)} times, not once")
        table.append([corner, f"{levels[0]:.3f}", netlist_label(folder / "cells.spice")])
    return ([f"Output common-mode level of outp and outn at the mid-scale code, from the function bench's "
             f"transient in the sign-off run ({escape(run.label)}).", ""]
            + list_table(["Corner", "outp, outn (V)", "Netlist"], table))


def held(run, corners):
    """Re(Zin) of the chosen code at each corner itself, the trimmed row's values."""
    missing = [name for name in corners if ("zin_trimmed", name) not in run.values]
    if missing:
        raise DatasheetError(f"values.csv lacks zin_trimmed at {', '.join(missing)}")
    return [run.values[("zin_trimmed", name)] for name in corners]


def trim_part(run, trims):
    names = list(trims)
    table = []
    for code in bench.CODES:
        table.append([str(code)] + [f"{trims[name][0][code]:.2f}{' (chosen)' if code == trims[name][1] else ''}"
                                    for name in names])
    table.append(["held at the corner"] + [f"{value:.2f}" for value in held(run, names)])
    sources = sorted({trims[name][2] for name in names})
    body = [f"Re(Zin) at the pad at 6.5 GHz in ohm, read at 27 C and 1.2 V for every code with each corner's "
            f"process, and the chosen code's Re(Zin) held at the corner itself, from the sign-off run "
            f"({escape(run.label)}).", ""]
    if sources != ["trim_readings.csv"]:
        old = [name for name in names if trims[name][2] != "trim_readings.csv"]
        body += [f"The readings at {escape(', '.join(old))} were read from the echo lines of the trim search's log, "
                 f"because that run's trim bench wrote no trim_readings.csv.", ""]
    return body + list_table(["Code"] + names, table)


def stability_part(run):
    table = []
    for corner in [corner["name"] for corner in run.corners]:
        folder = run.bench_folder("sparams", corner)
        cells = [corner]
        for row, figure, extra in (("rollett_k", "rollett_k_min", ("rollett_k_min_code", "rollett_k_min_at_ghz")),
                                   ("rollett_delta", "delta_max", ("delta_max_code",))):
            value = run.values.get((row, corner))
            if value is None:
                raise DatasheetError(f"values.csv lacks {row} at {corner}")
            if not any(math.isclose(value, each, rel_tol=1e-6) for each in printed(folder, figure)):
                raise DatasheetError(f"{folder} printed no {figure} = {value:g}")
            cells.append(f"{value:.3f}")
            for name in extra:
                cells.append(f"{once(folder, name):g}")
        table.append(cells + [netlist_label(folder / "cells.spice")])
    return ([f"Least Rollett K and most \\|delta\\| from 0.1 to 20 GHz over all 16 codes, from the sign-off run "
             f"({escape(run.label)}).", ""]
            + list_table(["Corner", "K", "at code", "at GHz", "|delta|", "at code", "Netlist"], table))


def unmet_part(run, rows, pending):
    body = [f"Rows missed or not measured in the sign-off run ({escape(run.label)}), with the reason that the "
            f"pending list gives.", ""]
    table = []
    for spec, entries in rows:
        if spec.get("stretch"):
            continue
        ours = verdict(entries)
        if ours == "met":
            continue
        key = f"{run.name}:spec:{spec['name']}"
        if key not in pending:
            raise DatasheetError(f"row {spec['name']} is {ours} and not on the pending list")
        table.append([spec["name"], ours, pending[key]])
    body += list_table(["Row", "Result", "Reason"], table, widths=[20, 12, 68]) if table else ["None.", ""]
    stretch = [f"{spec['name']} ({', '.join(each['corner'] for each in entries if each['state'] == 'missed')})"
               for spec, entries in rows if spec.get("stretch") and verdict(entries) == "missed"]
    if stretch:
        body += [f"Stretch rows missed: {escape(', '.join(stretch))}.", ""]
    rest = [[key, reason] for key, reason in pending.items() if not key.startswith(f"{run.name}:spec:")]
    if rest:
        body += ["Other open items on the pending list:", ""] + list_table(["Item", "Reason"], rest, widths=[25, 75])
    return body


MODEL_FIGURES = (
    ("Gain at 6.5 GHz (dB)", "gain_db"),
    ("Worst gain, 3.1 to 10.6 GHz (dB)", "gain_min_db"),
    ("Worst S11 after trim (dB)", "s11_max_db"),
    ("NF at 3.1 GHz (dB)", "nf_3g1_db"),
    ("NF at 10.6 GHz (dB)", "nf_10g6_db"),
    ("IIP3, 3 and 4 GHz tones (dBm)", "iip3_dbm"),
)


def model_part(run, pending):
    """The model bench's own figures beside the macro's at every corner."""
    corners = [corner["name"] for corner in run.corners]
    key = f"{run.name}:spec:model_agreement"
    if not (run.spec / "model").is_dir() and key in pending:
        return [f"The model bench did not run in this sign-off run, so there are no model figures here "
                f"(pending: {escape(pending[key])}).", ""]
    columns, table, errors_row, composed_row = ["Figure"], [], ["Gain error at 6.5 GHz (dB)"], \
        ["Blocks joined, gain at 6.5 GHz (dB)"]
    folders = {}
    for corner in corners:
        folder = run.bench_folder("model", corner)
        label = netlist_label(folder / "cells.spice")
        kind = "extracted" if label.startswith("extracted") else "schematic"
        folders[corner] = (folder, kind)
        columns += [f"{corner} model", f"{corner} {kind}"]
    for title, figure in MODEL_FIGURES:
        cells = [title]
        for corner in corners:
            folder, kind = folders[corner]
            cells += [f"{once(folder, f'model_{figure}'):.2f}", f"{once(folder, f'{kind}_{figure}'):.2f}"]
        table.append(cells)
    for corner in corners:
        folder, _ = folders[corner]
        value = run.values.get(("model_agreement", corner))
        error = once(folder, "gain_error_db")
        if value is None or not math.isclose(value, error, rel_tol=1e-6):
            raise DatasheetError(f"values.csv gives model_agreement {value} at {corner}, the bench printed {error}")
        errors_row += [f"{error:.2f}", ""]
        composed_row += ["", f"{once(folder, 'composed_gain_db'):.2f}"]
    table += [composed_row, errors_row]
    return ([f"The model bench's figures at every corner, from the sign-off run ({escape(run.label)}). Each model "
             f"column is the Verilog-A model fitted in that run at that corner, and each macro column is the "
             f"assembled macro on transistors with its netlist as named. The joined-blocks line is the composition "
             f"of the block runs before the fit.", ""]
            + list_table(columns, table))


def sweep_part(sweep, made):
    if made is None:
        return [f"The IIP3 sweep plot was not made, because {escape(Path(sweep).name)} was absent when these "
                f"tables were generated.", ""]
    return [f".. image:: plots/{made.name}", "   :alt: IIP3 against the product frequency", ""]


def tables_text(run, rows, trims, pending, sweep, made, folder_name):
    differ = (f"Of the inputs that report.json records, {', '.join(run.differ)} differ from this tree"
              if run.differ else "Every input that report.json records matches this tree")
    skipped = (f", and {', '.join(run.skipped)} is not compared because a GDS file carries its write time"
               if run.skipped else "")
    header = (f"Generated by {COMMAND} (python -m joist_lna.datasheet) from the sign-off run of {run.config} in "
              f"{folder_name}, do not edit. The run is named by git describe --always --dirty of the tree at "
              f"generation ({run.tree}) and by the time its report.json was written ({run.time}). {differ}{skipped}. "
              f"The run's verdict was SIGNOFF {run.report.get('verdict', 'unknown')}.")
    lines = textwrap.wrap(header, 100, initial_indent=".. ", subsequent_indent="   ") + [""]
    parts = {"rows": rows_part(run, rows), "pins": pins_part(run), "trim": trim_part(run, trims),
             "stability": stability_part(run), "model": model_part(run, pending), "sweep": sweep_part(sweep, made),
             "unmet": unmet_part(run, rows, pending)}
    for name in PARTS:
        lines += [f".. part {name}", ""] + parts[name]
    return "\n".join(lines + [".. part end", ""])


# plots

def new_figure(title, label):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=FIGURE_SIZE, dpi=DPI)
    axes.set_title(f"{title}\n{label}", fontsize=9)
    axes.grid(True, linewidth=0.4, alpha=0.5)
    return figure, axes


def save(figure, path):
    import matplotlib.pyplot as plt
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, pil_kwargs={"optimize": True})
    plt.close(figure)
    return path


def band_plot(run, curves, column, title, ylabel, limits, path):
    figure, axes = new_figure(title, run.label)
    axes.axvspan(measure.BAND[0] / 1e9, measure.BAND[1] / 1e9, color="0.93", zorder=0)
    for corner, curve in curves.items():
        axes.plot(curve["freq_hz"] / 1e9, curve[column], linewidth=1.2, label=corner)
    for value, style, text in limits:
        axes.axhline(value, color="black", linestyle=style, linewidth=0.8, label=text)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel(ylabel)
    axes.legend(fontsize=8, ncol=2)
    return save(figure, path)


def trim_plot(run, trims, path):
    figure, axes = new_figure("Re(Zin) at the pad at 6.5 GHz, read at 27 C and 1.2 V", run.label)

    # Corners of one process read the same at the trim conditions, so each has its own dash.
    values = held(run, list(trims))
    for (name, (readings, chosen, _)), dash, value in zip(trims.items(), ("-", "--", "-.", ":") * len(trims), values):
        line, = axes.plot(list(readings), list(readings.values()), marker=".", linestyle=dash, linewidth=1.0,
                          label=name)
        axes.plot([chosen], [readings[chosen]], marker="o", markersize=8, fillstyle="none", color=line.get_color())
        axes.plot([chosen], [value], marker="x", markersize=7, color=line.get_color())
    axes.axhspan(45, 55, color="0.9", zorder=0, label="45 to 55 ohm")
    axes.axhline(50, color="black", linewidth=0.6)
    axes.set_xlabel("Trim code (circle: chosen, cross: held at the corner)")
    axes.set_ylabel("Re(Zin) (ohm)")
    axes.set_xticks(list(bench.CODES))
    axes.legend(fontsize=8)
    return save(figure, path)


def sweep_plot(run, sweep, label, path):
    figure, axes = new_figure("IIP3 against the intermodulation product frequency", label)
    colours = {}
    for (corner, source), (freq, iip3) in sorted(sweep.items()):
        style = {"linestyle": "-", "marker": "."} if source == "model" else {"linestyle": "none", "marker": "o",
                                                                             "fillstyle": "none"}
        line, = axes.plot(freq / 1e9, iip3, color=colours.get(corner), label=f"{corner}, {source}", **style)
        colours.setdefault(corner, line.get_color())
    axes.axhline(-10, color="black", linestyle="--", linewidth=0.8, label="limit -10 dBm")
    axes.axhline(-5, color="black", linestyle=":", linewidth=0.8, label="stretch -5 dBm")
    axes.set_xlabel("Product frequency (GHz)")
    axes.set_ylabel("IIP3 (dBm)")
    axes.legend(fontsize=7, ncol=2)
    return save(figure, path)


def sweep_label(path, root=ROOT):
    """The sweep file and the commit that last changed it."""
    done = subprocess.run(["git", "log", "-1", "--format=%h", "--", str(path)], cwd=root, capture_output=True,
                          text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--", str(path)], cwd=root, capture_output=True,
                           text=True)
    commit = done.stdout.strip() if done.returncode == 0 and done.stdout.strip() else "no commit"
    if dirty.stdout.strip():
        commit += ", changed since"
    return f"make linearity-sweep, {Path(path).name} at {commit}"


def corner_curves(run, bench_name, name, header):
    return {corner["name"]: read_curve(run.bench_folder(bench_name, corner["name"]) / name, header)
            for corner in run.corners}


# the command

def generate(folder=RUN, config=CONFIG, pending=PENDING, sweep=SWEEP, plots=PLOTS, tables=TABLES, root=ROOT):
    """Write the plots and the tables; returns the paths written."""
    run = Run(folder, config, root)
    waiting = read_pending(pending)
    rows = spec_rows(run, waiting)
    trims = {corner["name"]: read_trim(run.bench_folder("trim", corner["name"])) for corner in run.corners}
    sparams = corner_curves(run, "sparams", "sparams_trimmed.csv", ["freq_hz", "gain_db", "s11_db"])
    noise = corner_curves(run, "noise", "noise.csv", ["freq_hz", "nf_db"])
    sweep_points = read_sweep(sweep, {corner["name"] for corner in run.corners}) if Path(sweep).is_file() else None

    plots = Path(plots)
    plots.mkdir(parents=True, exist_ok=True)
    written = [
        band_plot(run, sparams, "gain_db", "Voltage gain, pad to differential output, at the trimmed code",
                  "Gain (dB)", [(12, "--", "limit 12 dB")], plots / "gain.png"),
        band_plot(run, sparams, "s11_db", "S11 at the trimmed code", "S11 (dB)", [(-8, "--", "limit -8 dB")],
                  plots / "s11.png"),
        band_plot(run, noise, "nf_db", "Noise figure at the trimmed code", "NF (dB)",
                  [(5.5, "--", "limit 5.5 dB"), (4.5, ":", "stretch 4.5 dB")], plots / "noise_figure.png"),
        trim_plot(run, trims, plots / "trim.png"),
    ]
    made = None
    if sweep_points is None:
        print(f"not made: {display(plots / 'iip3_sweep.png', root)}, because {display(sweep, root)} is absent")
    else:
        made = sweep_plot(run, sweep_points, sweep_label(sweep), plots / "iip3_sweep.png")
        written.append(made)

    tables = Path(tables)
    tables.write_text(tables_text(run, rows, trims, waiting, sweep, made, display(folder, root)))
    return written + [tables]


def display(path, root):
    path = Path(path).resolve()
    return str(path.relative_to(Path(root).resolve())) if path.is_relative_to(Path(root).resolve()) else str(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="joist-lna datasheet tables and plots from a sign-off run")
    parser.add_argument("folder", nargs="?", default=RUN, type=Path, help="the sign-off output folder")
    parser.add_argument("--config", default=CONFIG, type=Path)
    parser.add_argument("--pending", default=PENDING, type=Path)
    parser.add_argument("--sweep", default=SWEEP, type=Path)
    parser.add_argument("--plots", default=PLOTS, type=Path)
    parser.add_argument("--tables", default=TABLES, type=Path)
    args = parser.parse_args(argv)
    try:
        written = generate(args.folder, args.config, args.pending, args.sweep, args.plots, args.tables)
    except (DatasheetError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"written: {display(path, ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
