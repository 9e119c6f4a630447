"""Bias bench: the trim sweep of the macro, with the saturation margin of every MOS of lna_bias."""

import math
import re
import sys
from collections import namedtuple

from . import bench, cell, ngspice, records

SUPPLIES = (1.14, 1.2, 1.26)
OPEN_DRIVE = 7
JUDGED_CODES = (0, 8, 15)
BIAS = "lna_bias"
FINGERS_A_LINE = 10

# M1, M3 and M2 are the sums of their extracted fingers, grouped by gate and
# diffusion nets as the operating-point record groups them. We read these rather
# than the spirals above M1 and M2, because they read the devices themselves,
# give M3 (which has no spiral) and M2 without adding the bleed back, and fail
# on a finger that falls in no group.
CORE_CURRENTS = {"current1": "m1", "current3": "m3", "current2": "m2"}

# readings of every point
NODES = {
    "bleed": records.device_vector("xdut.xbias.xpbleed", "pmos", "ids"),
    "drain2": "v(xdut.bleed)",
    "output2": "v(xdut.d2)",
    "vcas": "v(xdut.vcas)",
    "vgb": "v(xdut.vgb)",
    "vbt": "v(xdut.vbt)",
    "outp": "v(outp)",
    "outn": "v(outn)",
    "tailp": records.device_vector("xdut.xbuf.xtp", "nmos", "ids"),
    "tailn": records.device_vector("xdut.xbuf.xtn", "nmos", "ids"),
    "followerp": records.device_vector("xdut.xbuf.xmp", "nmos", "ids"),
    "followern": records.device_vector("xdut.xbuf.xmn", "nmos", "ids"),
    "supply": "-i(vsup)",
    "cell": cell.vector(bench.BIAS_PATH),
}
READINGS = tuple(CORE_CURRENTS) + tuple(NODES)

DRIVE = """.param open=0

* quiet 50 ohm source through the board filter
rs src 0 50
xfilt src rfin board_filter"""


# exceptions to saturation

Exemption = namedtuple("Exemption", "devices when reason")

OFF_FLOOR = 10e-9
BLEED_DRIVE = "xpdrive2"

# Where each rule excuses a device:
#   switch  every point, and its gate must sit on vdd or a trim pin
#   triode  every point
#   off     where its own drain current is below OFF_FLOOR
#   idle    where the bleed drive's current is below OFF_FLOOR
#   rail    where the code drives its pin to the pull's own rail
# The start-up sense is excused everywhere, because every point must also show
# the cell in its right state.
EXEMPTIONS = (
    Exemption(tuple("""xsref1 xsref2 xsref3 xsref4 xsref5 xsref6 xsref7 xsref8 xsref9 xsref10 xsref11
                       xsfix1 xsfix2 xsfix3 xsbit0_1 xsbit1_1 xsbit1_2 xsbit2_1 xsbit2_2 xsbit2_3 xsbit2_4
                       xsbit3_1 xsbit3_2 xsbit3_3 xsbit3_4 xsbit3_5 xsbit3_6 xsbit3_7 xsbit3_8
                       xsfixed1 xsfixed2 xsfixed3 xsfixed4 xsshift1 xsshift2 xsshift3 xsshift4
                       xsrefcopy xscascode""".split()), "switch",
              "series switch of an IREF or trim unit, in triode whenever it is on"),
    Exemption(tuple("""xnbit0_1 xnbit1_1 xnbit1_2 xnbit2_1 xnbit2_2 xnbit2_3 xnbit2_4
                       xnbit3_1 xnbit3_2 xnbit3_3 xnbit3_4 xnbit3_5 xnbit3_6 xnbit3_7 xnbit3_8""".split()), "off",
              "trim unit whose switch the code turns off"),
    Exemption(("xrt",), "triode", "tail of the translinear loop, in triode by design, its gate loop_ref set by the tail loop"),
    Exemption(("xnftrim", "xnfcell"), "triode",
              "sink of a gate follower inside a translinear loop, which sets the follower's output whatever the "
              "sink carries, so triode only moves the follower's VGS"),
    Exemption(("xstartsense",), "triode", "start-up sense, ten times its load once the cell runs, so in triode"),
    Exemption(("xstart",), "off", "start-up device, off near 0 V of VGS once the cell runs"),
    Exemption(("xsense", "xptarget"), "idle",
              "level amplifier, railed with its output at vdd while d2 sits above its target and the bleed idles"),
    Exemption(("xnfold",), "off", "diode of the bleed mirror, off with the bleed drive while the bleed idles"),
    Exemption(("xpull3", "xpull2", "xpull1", "xpull0"), "rail",
              "trim pin pull, in triode while a driver holds its pin at the pull's own rail"),
)
RULES = ("switch", "triode", "off", "idle", "rail")
PIN = re.compile(r"trim(\d)$")


def exemption_table(devices, exemptions=EXEMPTIONS):
    """{device: Exemption} of the table, checked against the bias block's devices in the netlist."""
    known = {each.path: each for each in devices}
    if any(row.when == "idle" for row in exemptions) and BLEED_DRIVE not in known:
        raise records.RecordError(f"{BIAS} holds no bleed drive {BLEED_DRIVE}")
    table = {}
    for row in exemptions:
        if row.when not in RULES:
            raise records.RecordError(f"exception {row.reason!r}: no rule {row.when!r}")
        for name in row.devices:
            if name not in known:
                raise records.RecordError(f"the exception table names {name}, which {BIAS} does not hold")
            if name in table:
                raise records.RecordError(f"the exception table names {name} twice")
            device = known[name]
            if row.when == "switch" and not (device.gate == "vdd" or PIN.match(device.gate)):
                raise records.RecordError(f"{name} is listed as a switch, but its gate is on {device.gate}")
            if row.when == "rail" and not PIN.match(device.drain):
                raise records.RecordError(f"{name} is listed as a trim pin pull, but its drain is on {device.drain}")
            table[name] = row
    return table


def excused(device, row, code, values):
    """Whether an exception row holds for a device at a judged code, from that point's readings."""
    if row is None:
        return False
    if row.when in ("switch", "triode"):
        return True
    if row.when == "off":
        return abs(values[f"current:{device.path}"]) < OFF_FLOOR
    if row.when == "idle":
        return abs(values[f"current:{BLEED_DRIVE}"]) < OFF_FLOOR
    bit = (code >> int(PIN.match(device.drain).group(1))) & 1
    return bit == (1 if device.kind == "pmos" else 0)


# netlist

def read_netlist(text):
    """(core finger groups, bias block transistors) of the netlist that the sign-off command wrote."""
    cells = records.read_cells(text)
    grouped = records.group_fingers(records.transistors(cells, records.CORE))
    core = {name: [(f"{records.CORE_PATH}.{each.path}", each.kind)
                   for each in sorted(grouped[group], key=lambda each: each.path)]
            for name, group in CORE_CURRENTS.items()}
    devices = records.transistors(cells, BIAS)
    if not devices:
        raise records.RecordError(f"{BIAS} holds no transistor")
    return core, devices


def margin_vector(device):
    path = f"{bench.BIAS_PATH}.{device.path}"
    return (f"{records.device_vector(path, device.kind, 'vds')}-{records.device_vector(path, device.kind, 'vdss')}",
            records.device_vector(path, device.kind, "ids"))


# deck

def tags():
    return [f"code{code}" for code in bench.CODES] + [f"supply{supply:g}" for supply in SUPPLIES] + ["open"]


def expected(devices):
    """{tag: names} of the readings that every point must echo; margins at the judged codes alone."""
    device_names = [f"{quantity}:{each.path}" for each in devices for quantity in ("margin", "current")]
    return {tag: list(READINGS) + (device_names if tag in {f"code{code}" for code in JUDGED_CODES} else [])
            for tag in tags()}


def point(tag, mark, core, devices=()):
    """Control lines that solve one operating point and give each reading as a line 'reading tag name'
    followed by 'reading = value'."""
    lines = [mark, "op"]
    for name, fingers in core.items():
        lines.append(f"let {name} = 0")
        for start in range(0, len(fingers), FINGERS_A_LINE):
            terms = " + ".join(records.device_vector(path, kind, "ids")
                               for path, kind in fingers[start:start + FINGERS_A_LINE])
            lines.append(f"let {name} = {name} + {terms}")
    vectors = {name: name for name in CORE_CURRENTS} | NODES
    for each in devices:
        vectors[f"margin:{each.path}"], vectors[f"current:{each.path}"] = margin_vector(each)
    for name, vector in vectors.items():
        lines += [f"let reading = {vector}", f"echo reading {tag} {name}", "print reading"]
    return lines


def deck(setup, core, devices):
    # echo gives six digits, so each value follows its name in a print
    lines = ["set numdgt = 12"]
    for code in bench.CODES:
        lines += point(f"code{code}", ngspice.seed_mark(setup.vdd, setup.temp, code, params={"open": 0}), core,
                       devices if code in JUDGED_CODES else ())
    for supply in SUPPLIES:
        lines += point(f"supply{supply:g}", ngspice.seed_mark(supply, setup.temp, bench.MID_CODE, params={"open": 0}),
                       core)
    # Every trim pin is opened, which the pulls must read as code 8. The drivers
    # sit at code 7 behind the open pins, so only the pulls can give code 8.
    lines += point("open", ngspice.seed_mark(setup.vdd, setup.temp, OPEN_DRIVE, params={"open": 1}), core)
    circuit = bench.circuit(setup, bench.MID_CODE, DRIVE, pins="{1k+open*1e15}")
    return circuit + ".control\n" + "\n".join(lines) + "\n.endc\n.end\n"


# readings

def readings(text, wanted):
    """{tag: {name: value}} of the echoed readings; a garbled, repeated or missing value fails."""
    found = {}
    lines = text.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if not words or words[0] != "reading" or (len(words) > 1 and words[1] == "="):
            continue
        after = lines[index + 1].split() if index + 1 < len(lines) else []
        if len(words) != 3 or len(after) != 3 or after[:2] != ["reading", "="]:
            raise ngspice.SimulationError(f"not a reading: {line.strip()!r}")
        try:
            value = float(after[2])
        except ValueError as error:
            raise ngspice.SimulationError(f"not a reading: {line.strip()!r}") from error
        if not math.isfinite(value):
            raise ngspice.SimulationError(f"{words[2]} at {words[1]} reads {after[2]}")
        values = found.setdefault(words[1], {})
        if words[2] in values:
            raise ngspice.SimulationError(f"{words[2]} at {words[1]} is echoed twice")
        values[words[2]] = value
    for tag, names in wanted.items():
        missing = [name for name in names if name not in found.get(tag, {})]
        if missing:
            shown = ", ".join(missing[:5]) + (f" and {len(missing) - 5} more" if len(missing) > 5 else "")
            raise ngspice.SimulationError(f"the run echoed no {shown} at {tag}")
    return found


# figures

def margins(found, devices, exemptions=EXEMPTIONS):
    """[(device, code, margin, current, exception or None)] at the judged codes, in the netlist's order."""
    table = exemption_table(devices, exemptions)
    rows = []
    for each in devices:
        for code in JUDGED_CODES:
            values = found[f"code{code}"]
            margin, current = values[f"margin:{each.path}"], values[f"current:{each.path}"]
            row = table.get(each.path)
            rows.append((each.path, code, margin, current, row if excused(each, row, code, values) else None))
    return rows


def least(rows):
    """{code: (margin, device)} of the least margin outside the exceptions at each judged code, and the
    misses (margin, device, code) below zero."""
    judged = [(margin, device, code) for device, code, margin, _, row in rows if row is None]
    worst = {}
    for code in JUDGED_CODES:
        at_code = [(margin, device) for margin, device, each in judged if each == code]
        if not at_code:
            raise records.RecordError(f"every device is excused at code {code}")
        worst[code] = min(at_code, key=lambda each: each[0])
    return worst, [each for each in judged if each[0] < 0]


def figures(found):
    """The printed figures, in the order of the bench that came before this one."""
    codes = [found[f"code{code}"] for code in bench.CODES]
    for name in CORE_CURRENTS:
        if min(each[name] for each in codes) <= 0 or found["open"][name] <= 0:
            raise ngspice.SimulationError(f"{name} is zero or negative at a code")
    ideal = [(3 + code) / 11 for code in bench.CODES]
    trim_error = max(abs(each[name] / (codes[8][name] * share) - 1)
                     for name in CORE_CURRENTS for each, share in zip(codes, ideal))
    open_error = max(abs(found["open"][name] / codes[8][name] - 1) for name in CORE_CURRENTS)
    cells = [found[f"supply{supply:g}"]["cell"] for supply in SUPPLIES]
    mid = codes[8]
    out = {
        "cell_ua": cells[1] * 1e6,
        "cell_supply_pct": 100 * (max(cells) - min(cells)) / cells[1],
    }
    for name, label in (("current1", "m1"), ("current3", "m3"), ("current2", "m2")):
        for code in JUDGED_CODES:
            out[f"i_{label}_code{code}"] = codes[code][name] * 1e3
    out["trim_error_pct"] = 100 * trim_error
    out["i_bleed_code8"] = codes[8]["bleed"] * 1e3
    out["i_bleed_code15"] = codes[15]["bleed"] * 1e3
    out["bleed_share_pct"] = 100 * codes[8]["bleed"] / codes[8]["current2"]
    for code in JUDGED_CODES:
        out[f"d2_code{code}"] = codes[code]["output2"]
    for code in JUDGED_CODES:
        out[f"m2_vds_code{code}"] = codes[code]["drain2"]
    out["vcas_v"], out["vgb_v"], out["vbt_v"] = mid["vcas"], mid["vgb"], mid["vbt"]
    out["follower_out_v"] = mid["outp"]
    out["follower_out_n_v"] = mid["outn"]
    out["i_tail_ma"] = mid["tailp"] * 1e3
    out["i_tail_n_ma"] = mid["tailn"] * 1e3

    # The bias block's supply current, with IREF and without the bleed, is what
    # the supply gives beyond M1, M3, M2 and the followers. The bleed ends in M2,
    # so M2's current covers it.
    others = sum(mid[name] for name in ("current1", "current3", "current2", "followerp", "followern"))
    out["bias_supply_ma"] = (mid["supply"] - others) * 1e3
    out["i_m1_open"] = found["open"]["current1"] * 1e3
    out["i_m3_open"] = found["open"]["current3"] * 1e3
    out["i_m2_open"] = found["open"]["current2"] * 1e3
    out["open_pins_error_pct"] = 100 * open_error
    return out


def margin_table(rows):
    """Lines of a table of every device's margin (mV) and drain current (uA) at the judged codes."""
    by_device = {}
    for device, code, margin, current, row in rows:
        by_device.setdefault(device, {})[code] = (margin, current, row)
    width = max(len(device) for device in by_device) + 2
    heading = "".join(f"{f'code {code} mV':>12}{'uA':>10}" for code in JUDGED_CODES)
    lines = ["device".ljust(width) + heading + "  exception"]
    for device, values in by_device.items():
        cells, reasons = "", []
        for code in JUDGED_CODES:
            margin, current, row = values[code]
            mark = "*" if row else ("!" if margin < 0 else " ")
            cells += f"{margin * 1e3:11.1f}{mark}{abs(current) * 1e6:10.3f}"
            if row and row.reason not in reasons:
                reasons.append(row.reason)
        lines.append(device.ljust(width) + cells + "  " + "; ".join(reasons))
    return lines


def run(setup):
    core, devices = read_netlist(setup.netlist.read_text())
    exemption_table(devices)
    text = ngspice.run(deck(setup, core, devices), setup.folder, "bias")
    found = readings(text, expected(devices))
    for tag in tags():
        cell.check(found[tag]["cell"], setup.process, setup.temp, f"{tag}, {setup.temp:g} C")
    out = figures(found)
    rows = margins(found, devices)
    worst, misses = least(rows)
    code = min(worst, key=lambda each: worst[each][0])
    out["sat_margin_min_mv"] = worst[code][0] * 1e3
    for each in JUDGED_CODES:
        out[f"sat_margin_code{each}_mv"] = worst[each][0] * 1e3
    out["sat_misses"] = len(misses)
    for name, value in out.items():
        print(f"{name} = {value:.10g}")
    print(f"lowest saturation margin in {worst[code][1]} at code {code}")
    for each in JUDGED_CODES:
        print(f"lowest at code {each}: {worst[each][1]}")
    for margin, device, code in misses:
        print(f"miss: {device} at code {code}, {margin * 1e3:.1f} mV")
    print(f"saturation margin of every MOS of {BIAS}, {len(devices)} devices (* excused, ! out of saturation, "
          f"off below {OFF_FLOOR * 1e9:g} nA)")
    for line in margin_table(rows):
        print(line)


def main(argv=None):
    return ngspice.exit_code(lambda: run(bench.Setup()))


if __name__ == "__main__":
    sys.exit(main())
