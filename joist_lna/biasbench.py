"""Bias bench: the trim sweep of lna_bias with stand-in core devices, from operating points seeded by a power-up.

Each operating point of the deck carries a seed mark, so ngspice solves it from
the node voltages of a power-up (ngspice.seeded) rather than by gmin stepping.
The deck echoes its readings, and the figures are worked out here.
"""

import math
import sys

from . import bench, cell, ngspice

SUPPLIES = (1.14, 1.2, 1.26)
OPEN_DRIVE = 7

# devices that must stay saturated at every code; xbias.xpfollower is left out
# because it leaves saturation where vgb rests just below vdd
NMOS = ("xm1", "xm3", "xm2", "xm2c", "xfollower", "xtail", "xbias.xm1rep", "xbias.xm3rep", "xbias.xm2rep",
        "xbias.xm2crep", "xbias.xnfix1", "xbias.xnfixed1", "xbias.xnshift1", "xbias.xnsink1", "xbias.xtailrep",
        "xbias.xcasrep", "xbias.xfolrep")
PMOS = ("xbias.xpfeed1", "xbias.xpfeed3", "xbias.xpfeed2", "xbias.xshift1", "xbias.xshift3", "xbias.xshift2",
        "xbias.xpbleed", "xbias.xptail", "xbias.xpcas")

CIRCUIT = """* joist-lna bias bench: trim sweep with stand-in core devices
.include "{header}"
.include "{netlist}"
.param code=8 open=0

* IREF and the trim pins follow the supply node, so that the power-up seed
* ramps them with it; at vdd they hold their set values
{supply}
vsense vdd vdd_bias 0

* trim pins through 1 kohm as in the macro's benches; open lifts them off their drivers
{trims}

xbias iref trim3 trim2 trim1 trim0 vg1 vg3 vg2 vcas output2 bleed vgb vbt vdd_bias 0 lna_bias

* common gate
rgate1 vg1 gate1 10k
xm1 drain1 gate1 source1 0 sg13_lv_nmos w=40u l=0.13u ng=20
rsource1 source1 0 0.55
vdrain1 drain1 0 1.0

* boost
rgate3 vg3 gate3 10k
xm3 drain3 gate3 0 0 sg13_lv_nmos w=80u l=0.13u ng=40
vdrain3 drain3 0 1.0

* canceller, its cascode and the RL2 units, with the bleed into the cascode source
rgate2 vg2 gate2 10k
xm2 drain2 gate2 source2 0 sg13_lv_nmos w=200u l=0.13u ng=100
vsource2 source2 0 0
xm2c output2 vcas drain2 0 sg13_lv_nmos w=200u l=0.13u ng=100
vload2 vdd load2 0
xrl2a load2 output2 0 rsil w=1.5u l=78u b=0
xrl2b load2 output2 0 rsil w=1.5u l=78u b=0
xrl2c load2 output2 0 rsil w=1.5u l=78u b=0
vbleed bleed drain2 0

* one follower with its tail
rgatef vgb gatef 10k
vfollower vdd drainf 0
xfollower drainf gatef out 0 sg13_lv_nmos w=48u l=0.13u ng=24
rgatet vbt gatet 10k
xtail out gatet 0 0 sg13_lv_nmos w=40u l=0.26u ng=20
"""

READINGS = {
    "current1": "-i(vdrain1)", "current3": "-i(vdrain3)", "current2": "i(vsource2)", "bleed": "i(vbleed)",
    "drain2": "v(drain2)", "output2": "v(output2)", "supply": "i(vsense)", "vcas": "v(vcas)", "vgb": "v(vgb)",
    "vbt": "v(vbt)", "out": "v(out)", "tail": "i(vfollower)", "cell": cell.vector("xbias"),
}


MARGINS = {f"margin:{device}": f"@n.{device}.nsg13_lv_{kind}[vds]-@n.{device}.nsg13_lv_{kind}[vdss]"
           for kind, devices in (("nmos", NMOS), ("pmos", PMOS)) for device in devices}


def circuit(setup):
    return CIRCUIT.format(header=setup.header, netlist=setup.netlist, supply=bench.supply_lines(),
                          trims=bench.trim_pins("{1k+open*1e15}"))


def point(tag, vdd, temp, code, opened=0):
    """Control lines that solve one operating point and give each reading as a line 'reading tag name'
    followed by 'reading = value'."""
    lines = [ngspice.seed_mark(vdd, temp, code, params={"open": opened}), "op"]
    # echo gives six digits, so each value follows its name in a print
    lines.append("set numdgt = 12")
    for name, vector in {**READINGS, **MARGINS}.items():
        lines += [f"let reading = {vector}", f"echo reading {tag} {name}", "print reading"]
    return lines


def deck(setup):
    lines = []
    for code in bench.CODES:
        lines += point(f"code{code}", setup.vdd, setup.temp, code)
    for supply in SUPPLIES:
        lines += point(f"supply{supply:g}", supply, setup.temp, bench.MID_CODE)
    # every trim pin open, which the pulls must read as code 8; the drivers sit
    # at code 7 behind the open pins, so only the pulls can give code 8
    lines += point("open", setup.vdd, setup.temp, OPEN_DRIVE, opened=1)
    return circuit(setup) + ".control\n" + "\n".join(lines) + "\n.endc\n.end\n"


def readings(text):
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
        words.append(after[2])
        try:
            value = float(words[3])
        except ValueError as error:
            raise ngspice.SimulationError(f"not a reading: {line.strip()!r}") from error
        if not math.isfinite(value):
            raise ngspice.SimulationError(f"{words[2]} at {words[1]} reads {words[3]}")
        values = found.setdefault(words[1], {})
        if words[2] in values:
            raise ngspice.SimulationError(f"{words[2]} at {words[1]} is echoed twice")
        values[words[2]] = value
    expected = [f"code{code}" for code in bench.CODES] + [f"supply{supply:g}" for supply in SUPPLIES] + ["open"]
    for tag in expected:
        missing = set(READINGS) - set(found.get(tag, {}))
        if missing:
            raise ngspice.SimulationError(f"the run echoed no {', '.join(sorted(missing))} at {tag}")
    return found


def figures(found):
    """The printed figures, in the order of the bias deck that came before this bench."""
    codes = [found[f"code{code}"] for code in bench.CODES]
    for name in ("current1", "current3", "current2"):
        if min(each[name] for each in codes) <= 0 or found["open"][name] <= 0:
            raise ngspice.SimulationError(f"{name} is zero or negative at a code")
    ideal = [(3 + code) / 11 for code in bench.CODES]
    trim_error = max(abs(each[name] / (codes[8][name] * share) - 1)
                     for name in ("current1", "current3", "current2") for each, share in zip(codes, ideal))
    open_error = max(abs(found["open"][name] / codes[8][name] - 1) for name in ("current1", "current3", "current2"))
    margins = [(value, name.split(":", 1)[1], code) for code, each in enumerate(codes)
               for name, value in each.items() if name.startswith("margin:")]
    worst, worst_device, worst_code = min(margins)
    cells = [found[f"supply{supply:g}"]["cell"] for supply in SUPPLIES]
    mid = codes[8]
    out = {
        "cell_ua": cells[1] * 1e6,
        "cell_supply_pct": 100 * (max(cells) - min(cells)) / cells[1],
    }
    for name, label in (("current1", "m1"), ("current3", "m3"), ("current2", "m2")):
        for code in (0, 8, 15):
            out[f"i_{label}_code{code}"] = codes[code][name] * 1e3
    out["trim_error_pct"] = 100 * trim_error
    out["i_bleed_code8"] = codes[8]["bleed"] * 1e3
    out["i_bleed_code15"] = codes[15]["bleed"] * 1e3
    out["bleed_share_pct"] = 100 * codes[8]["bleed"] / codes[8]["current2"]
    for code in (0, 8, 15):
        out[f"d2_code{code}"] = codes[code]["output2"]
    for code in (0, 8, 15):
        out[f"m2_vds_code{code}"] = codes[code]["drain2"]
    out["vcas_v"], out["vgb_v"], out["vbt_v"] = mid["vcas"], mid["vgb"], mid["vbt"]
    out["follower_out_v"] = mid["out"]
    out["i_tail_ma"] = mid["tail"] * 1e3
    out["bias_supply_ma"] = (mid["supply"] + bench.IREF - mid["bleed"]) * 1e3
    out["sat_margin_min_mv"] = worst * 1e3
    out["i_m1_open"] = found["open"]["current1"] * 1e3
    out["i_m3_open"] = found["open"]["current3"] * 1e3
    out["i_m2_open"] = found["open"]["current2"] * 1e3
    out["open_pins_error_pct"] = 100 * open_error
    return out, (worst_device, worst_code)


def run(setup):
    text = ngspice.run(deck(setup), setup.folder, "bias")
    found = readings(text)
    for code in bench.CODES:
        cell.check(found[f"code{code}"]["cell"], setup.process, setup.temp,
                   f"code {code}, {setup.temp:g} C and {setup.vdd:g} V")
    out, (device, code) = figures(found)
    for name, value in out.items():
        print(f"{name} = {value:.10g}")
    print(f"lowest saturation margin in {device} at code {code}")


def main(argv=None):
    return ngspice.exit_code(lambda: run(bench.Setup()))


if __name__ == "__main__":
    sys.exit(main())
