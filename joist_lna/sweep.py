"""Full-band IIP3 and compression with the model, and a few points of it on transistors."""

import argparse
import math
import sys
import textwrap
from pathlib import Path

import numpy as np

from . import bench, measure, model, ngspice, records

KIND = "sweep"
SPACING_HZ = 100e6
FIRST_TONES = tuple(round(3.1e9 + 0.5e9 * step) for step in range(15)) + (10.4e9,)
CHECKED_TONES = (3.1e9, 6.6e9, 10.4e9)
CHECK_CORNER = "tt"

# With tones on a 100 MHz grid a 10 ns window holds whole periods of both
# tones and the product; 5 ns settles the filter and the model's band shape.
WINDOW = (5e-9, 15e-9)
COMPRESSION_TONES = (3.1e9, 6.5e9, 10.6e9)
LEVELS_DBM = tuple(range(-25, 6))
COMPRESSION_DB = 1.0


def intercepts(setup, deck, check, name, tones, step):
    points = []
    for first in tones:
        second = first + SPACING_HZ
        value = model.intercept(setup, deck, check, f"{name}_{first / 1e8:.0f}", f1=first, f2=second,
                                start=WINDOW[0], stop=WINDOW[1], step=step)
        points.append({"f1_hz": first, "f2_hz": second, "product_hz": 2 * second - first, "iip3_dbm": value})
    return points


def compression_point(levels, gains, drop=COMPRESSION_DB):
    """Input level where the gain first falls `drop` dB under its value at the lowest level."""
    levels = np.asarray(levels, dtype=float)
    gains = np.asarray(gains, dtype=float)
    if levels.ndim != 1 or levels.shape != gains.shape or len(levels) < 2:
        raise ValueError("levels and gains must be matching lists of two or more")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(gains))):
        raise ValueError("a level or gain is not finite")
    if np.any(np.diff(levels) <= 0):
        raise ValueError("levels must rise")
    loss = gains[0] - gains
    past = np.nonzero(loss >= drop)[0]
    if not len(past):
        return None
    index = past[0]
    if index == 0:
        raise ValueError("the gain is already compressed at the lowest level")
    share = (drop - loss[index - 1]) / (loss[index] - loss[index - 1])
    return float(levels[index - 1] + share * (levels[index] - levels[index - 1]))


def compression(setup, params, freq):
    """Gain of one tone stepped in level through the source and filter, and its 1 dB point."""
    prefix, build = model.model_deck(setup, params)[0]
    lines = []
    for index, level in enumerate(LEVELS_DBM):
        amplitude = measure.source_amplitude(level)
        lines += [f"alter @vs[sin] = [ 0 {amplitude:.6g} {freq:.6g} ]", f"tran 2p {WINDOW[1]:.6g} 0 2p",
                  f"wrdata level{index}.txt v(outp) v(outn)"]
    tone = f"vs emf 0 dc 0 sin(0 {measure.source_amplitude(LEVELS_DBM[0]):.6g} {freq:.6g})"
    deck = build(bench.source(setup, tone)) + ".control\n" + prefix + "\n".join(lines) + "\n.endc\n.end\n"
    outputs = [f"level{index}.txt" for index in range(len(LEVELS_DBM))]
    ngspice.run(deck, setup.folder, f"compression_{freq / 1e8:.0f}", outputs=outputs)
    gains = []
    for level, output in zip(LEVELS_DBM, outputs):
        time, values = ngspice.read_table(setup.folder / output, 2)
        amplitude = abs(measure.tone(time, values[:, 0].real - values[:, 1].real, freq, *WINDOW))
        gains.append(20 * math.log10(amplitude / measure.source_amplitude(level)))
    return compression_point(LEVELS_DBM, gains)


def sweep(setup):
    corner = records.corner_name()
    fitted = model.Fitted(setup)
    deck, quiet = model.model_deck(setup, fitted.params)
    points = [dict(point, source="model") for point in intercepts(setup, deck, quiet, "model", FIRST_TONES, "2p")]
    if corner == CHECK_CORNER:
        macro, check = model.macro_deck(setup, fitted.code, fitted.supply)
        points += [dict(point, source=fitted.kind)
                   for point in intercepts(setup, macro, check, "macro", CHECKED_TONES, "1p")]
    compressed = {f"{freq:.0f}": compression(setup, fitted.params, freq) for freq in COMPRESSION_TONES}

    modelled = [point["iip3_dbm"] for point in points if point["source"] == "model"]
    print(f"trim_code = {fitted.code}")
    print(f"model_iip3_min_dbm = {min(modelled):.4f}")
    print(f"model_iip3_max_dbm = {max(modelled):.4f}")
    for freq, level in compressed.items():
        if level is None:
            print(f"model_p1db_{float(freq) / 1e9:g}ghz: no 1 dB compression up to {LEVELS_DBM[-1]} dBm")
        else:
            print(f"model_p1db_{float(freq) / 1e9:g}ghz_dbm = {level:.3f}")
    records.save_record(records.record_name(KIND, corner), {
        "bench": KIND, "corner": corner, "vdd": setup.vdd, "temp": setup.temp, "trim_code": fitted.code,
        "netlist": fitted.kind, "points": points, "compression_dbm": compressed})


SWEEP_TEXT = """\
IIP3 from two tones 100 MHz apart at -30 dBm each, the first stepped across
the band, with the product at 2 f2 - f1, through the board filter and source
as in the linearity row. The model is fitted at each corner from its own block
runs (the model bench's fit), so these figures are the model's. Its
nonlinearity is two memoryless cubic terms, the core's on the sensed pad
voltage (from one tone at 6.5 GHz) and the buffer's on the open-circuit output
(from one tone at 6 GHz). The band shape of IIP3 here therefore follows the
filter and the model's gain, and not any change of the transistors' own
nonlinearity with frequency. The rows marked extracted repeat three points on
the macro with the core as the sign-off netlist gives it, at tt only, as a
check of that simplification.

The 1 dB compression point is the source level at which the gain of one tone
falls 1 dB under its small-signal value, stepped in 1 dB steps from -25 dBm
to +5 dBm and interpolated, with the model alone."""


def write(corners, command, output, table):
    found = records.load_records(KIND, corners, records.RECORDS)
    lines = [f"Generated by {command}, do not edit.",
             f"The target runs signoff sim signoff/lna.toml sweep --corner {','.join(corners)} --samples 0,",
             "then python -m joist_lna.sweep write.", ""]
    for paragraph in SWEEP_TEXT.split("\n\n"):
        lines += textwrap.wrap(" ".join(paragraph.split()), 78) + [""]
    rows = ["# generated by python -m joist_lna.sweep write, do not edit",
            "corner,f1_hz,f2_hz,product_hz,iip3_dbm,source"]
    for record in found:
        lines += [f"Corner {record['corner']} ({records.conditions(record)})", "",
                  "f1 (GHz)  f2 (GHz)  product (GHz)  IIP3 (dBm)  from"]
        for point in record["points"]:
            lines.append(f"{point['f1_hz'] / 1e9:8.2f}  {point['f2_hz'] / 1e9:8.2f}  {point['product_hz'] / 1e9:13.2f}"
                         f"  {point['iip3_dbm']:10.2f}  {point['source']}")
            rows.append(f"{record['corner']},{point['f1_hz']:.6g},{point['f2_hz']:.6g},{point['product_hz']:.6g},"
                        f"{point['iip3_dbm']:.4f},{point['source']}")
        modelled = {point["f1_hz"]: point["iip3_dbm"] for point in record["points"] if point["source"] == "model"}
        checked = [point for point in record["points"] if point["source"] != "model"]
        if checked:
            lines += ["", "Model minus transistors at the checked points:"]
        for point in checked:
            if point["f1_hz"] not in modelled:
                raise ValueError(f"{record['corner']}: no model point at {point['f1_hz']} Hz to check")
            lines.append(f"  f1 = {point['f1_hz'] / 1e9:.2f} GHz: {modelled[point['f1_hz']] - point['iip3_dbm']:+.2f} dB")
        lines += ["", "tone (GHz)  1 dB compression (dBm, model)"]
        for freq, level in record["compression_dbm"].items():
            shown = f"{level:.2f}" if level is not None else f"none up to {LEVELS_DBM[-1]} dBm"
            lines.append(f"{float(freq) / 1e9:10.2f}  {shown}")
        lines.append("")
    Path(output).write_text("\n".join(lines).rstrip() + "\n")
    Path(table).write_text("\n".join(rows) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="joist-lna linearity sweep")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("sweep")
    writer = commands.add_parser("write")
    writer.add_argument("--corners", required=True)
    writer.add_argument("--command", required=True)
    writer.add_argument("--output", required=True)
    writer.add_argument("--table", required=True)
    args = parser.parse_args(argv)
    try:
        if args.command == "sweep":
            sweep(bench.Setup())
        else:
            write(args.corners.split(","), args.command, args.output, args.table)
    except (ngspice.SimulationError, ValueError, records.RecordError, np.linalg.LinAlgError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
