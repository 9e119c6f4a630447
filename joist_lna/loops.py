"""Command bench: phase margin of the bias block's replica loops."""

import argparse
import copy
import math
import re
import sys
from collections import namedtuple

import numpy as np

from . import bench, ngspice

# loop name and the replica instance of lna_bias whose gate closes it
LOOPS = {
    "vg1": "xm1rep",
    "vg3": "xm3rep",
    "vg2": "xm2rep",
    "level": "xpbleed",
    "slope_tail": "xrt",
    "slope_trim": "xftrim",
    "slope_cell": "xfcell",
}

# The constant-gm cell is a positive feedback loop whose gain must stay below
# unity at every frequency, so it is judged by its largest gain, not a margin.
CELL_LOOPS = {"cell": "xcp1"}
CELL_GAIN_MAX_DB = -2.0

# The level loop turns its bleed off at low codes and at the cold corners, where
# M2 alone leaves d2 above its target; it is then idle, not unstable, and has no
# crossover. With d2 below its target it has run out of bleed, which fails.
LEVEL = "level"
LEVEL_SENSE = "d2"  # the macro's net that the level loop holds, inside xdut
LEVEL_TARGET = "level"  # its target inside the bias instance
LEVEL_TOLERANCE = 5e-3
CODES = (0, 8, 15)
SWEEP = "dec 40 1 10G"
BIAS_CELL = "lna_bias"
BIAS_PATH = "xdut.xbias"  # the bias instance in the bench circuit, xdut of bench.circuit and xbias of lna
LOADS = ("lna_core", "lna_buf")
MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}

Margin = namedtuple("Margin", "degrees crossover_hz dc_gain_db")
Peak = namedtuple("Peak", "gain_db freq_hz dc_gain_db")
LevelPoint = namedtuple("LevelPoint", "d2 target bleed")


# probe insertion

def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subckt_names(text):
    return {match.lower() for match in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}


def probe_lines(name, gate):
    return [f"vprobe_{name} probe_{name} {gate} dc 0 ac 0", f"iprobe_{name} 0 probe_{name} dc 0 ac 0"]


def probe(netlist, loops=LOOPS, cell=BIAS_CELL):
    """The netlist with every loop broken at its replica's gate by a probe.

    The probe of loop NAME is a 0 V source vprobe_NAME from the new gate node
    probe_NAME (positive) to the net that drove the gate, and a current source
    iprobe_NAME into probe_NAME. Both are zero at DC, so the operating point
    stays as it was.
    """
    lines = logical_lines(netlist)
    starts = [index for index, line in enumerate(lines)
              if re.match(rf"\s*\.subckt\s+{re.escape(cell)}\s", line + " ", re.I)]
    if len(starts) != 1:
        raise ValueError(f"the netlist defines {cell} {len(starts)} times, not once")
    start = starts[0]
    end = next((index for index in range(start + 1, len(lines))
                if re.match(r"\s*\.ends\b", lines[index], re.I)), None)
    if end is None:
        raise ValueError(f"the definition of {cell} has no .ends")
    body = range(start + 1, end)
    words_of = {index: lines[index].split("$")[0].split() for index in body}

    probes = {}
    for name, instance in loops.items():
        found = [index for index in body if words_of[index][:1] and words_of[index][0].lower() == instance.lower()]
        if len(found) != 1:
            raise ValueError(f"{cell} holds {len(found)} instances named {instance}, not one")
        index = found[0]
        words = words_of[index]
        count = next((position for position, word in enumerate(words) if "=" in word), len(words)) - 1
        model = words[count].lower() if count > 0 else ""
        if model not in MOS_MODELS or count != 5:
            raise ValueError(f"{instance} in {cell} is not a four-terminal MOS instance, so its gate is not found: "
                             f"{lines[index].strip()!r}")
        gate, node = words[2], f"probe_{name}"
        taken = {word.lower() for each in body for word in words_of[each]}
        if {node, f"vprobe_{name}", f"iprobe_{name}"} & taken:
            raise ValueError(f"{cell} already uses the probe names of loop {name}")
        words[2] = node
        probes[index] = [" ".join(words), *probe_lines(name, gate)]

    out = []
    for index, line in enumerate(lines):
        out += probes.get(index, [line])
    return "\n".join(out) + "\n"


# loop gain and margin

def loop_gain(gate_voltage, probe_current):
    """Return ratio T of a loop from the two runs of its probe, Middlebrook's double injection.

    gate_voltage is v(probe_NAME) with 1 V in vprobe_NAME, and probe_current is
    i(vprobe_NAME), the current towards the driving net, with 1 A in iprobe_NAME.
    T is the negative of the gain around the loop, so a negative feedback loop
    has T real and positive at DC.
    """
    gate_voltage = np.asarray(gate_voltage, dtype=complex)
    probe_current = np.asarray(probe_current, dtype=complex)
    with np.errstate(divide="ignore", invalid="ignore"):
        voltage_ratio = 1 / gate_voltage - 1
        current_ratio = probe_current / (1 - probe_current)
        return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def checked(freq, gain):
    """Frequency and loop gain as arrays, after checking that they fit together and are finite."""
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freq.ndim != 1 or freq.shape != gain.shape or len(freq) < 2:
        raise ValueError(f"frequency and loop gain differ in shape or are too short: {freq.shape} and {gain.shape}")
    if not np.all(np.isfinite(freq)) or freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise ValueError("the frequencies are not positive and rising")
    if not np.all(np.isfinite(gain)) or np.any(gain == 0):
        raise ValueError("the loop gain holds a value that is zero or not finite")
    return freq, gain


def margin(freq, gain):
    """Margin of a return ratio T: 180 degrees plus the phase of T at its least stable unity crossing.

    The phase is unwrapped from the lowest frequency, where it must lie within
    90 degrees of zero, and magnitude and phase are interpolated on a log
    frequency axis.
    """
    freq, gain = checked(freq, gain)

    magnitude = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * np.round(phase[0] / 360)
    if abs(phase[0]) > 90:
        raise ValueError(f"the loop feeds back positively at {freq[0]:.4g} Hz (phase {phase[0]:.1f} deg)")
    if magnitude[0] <= 0:
        raise ValueError(f"the loop gain is {magnitude[0]:.2f} dB at {freq[0]:.4g} Hz, so it never crosses unity")
    if magnitude[-1] >= 0:
        raise ValueError(f"the loop gain is still {magnitude[-1]:.2f} dB at {freq[-1]:.4g} Hz, no unity crossing")

    log_freq = np.log10(freq)
    above = magnitude > 0
    worst = None
    for index in np.nonzero(above[:-1] != above[1:])[0]:
        fraction = magnitude[index] / (magnitude[index] - magnitude[index + 1])
        crossover = 10 ** (log_freq[index] + fraction * (log_freq[index + 1] - log_freq[index]))
        degrees = 180 + phase[index] + fraction * (phase[index + 1] - phase[index])
        if worst is None or degrees < worst[0]:
            worst = (float(degrees), float(crossover))
    return Margin(worst[0], worst[1], float(magnitude[0]))


def peak(freq, gain):
    """Largest magnitude of the return ratio T of a positive feedback loop.

    Such a loop has T real and negative at the lowest frequency, where its
    phase must lie within 90 degrees of 180.
    """
    freq, gain = checked(freq, gain)
    phase = math.degrees(np.angle(gain[0]))
    if abs(phase) < 90:
        raise ValueError(f"the loop feeds back negatively at {freq[0]:.4g} Hz (phase {phase:.1f} deg)")
    magnitude = 20 * np.log10(np.abs(gain))
    index = int(np.argmax(magnitude))
    return Peak(float(magnitude[index]), float(freq[index]), float(magnitude[0]))


def least(margins):
    """(key, Margin) of the smallest phase margin in {key: Margin}."""
    if not margins:
        raise ValueError("no loop margins to compare")
    for key, each in margins.items():
        if not math.isfinite(each.degrees):
            raise ValueError(f"the margin of {key} is {each.degrees}")
    key = min(margins, key=lambda each: margins[each].degrees)
    return key, margins[key]


def read_loop(folder, name, code):
    """Frequency and return ratio of one loop at one code, from the tables of its two runs."""
    freq, voltage = ngspice.read_table(folder / f"{name}_code{code}_voltage.txt", 1)
    current_freq, current = ngspice.read_table(folder / f"{name}_code{code}_current.txt", 1)
    if not (np.iscomplexobj(voltage) and np.iscomplexobj(current)):
        raise ngspice.SimulationError(f"loop {name} at code {code}: the probe tables are not complex AC data")
    if freq.shape != current_freq.shape or not np.allclose(freq, current_freq, rtol=1e-9, atol=0):
        raise ngspice.SimulationError(f"loop {name} at code {code}: the two probe runs have different frequencies")
    return freq, loop_gain(voltage[:, 0], current[:, 0])


# operating point of the level loop

def level_lines(code, path=BIAS_PATH, loops=LOOPS):
    """Control lines that print d2, its target and the bleed current at one code's operating point."""
    top = path.rsplit(".", 1)[0]
    bleed = f"@n.{path}.{loops[LEVEL]}.nsg13_lv_pmos[ids]"
    return ["op", f"echo level_point {code} $&v({top}.{LEVEL_SENSE}) $&v({path}.{LEVEL_TARGET}) $&{bleed}"]


def level_points(text, codes=CODES):
    """{code: LevelPoint} from the level_point lines of a run's log, one for each code."""
    points = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "level_point":
            continue
        try:
            code, values = int(words[1]), [float(word) for word in words[2:]]
        except (IndexError, ValueError) as error:
            raise ngspice.SimulationError(f"not a level point: {line.strip()!r}") from error
        if len(values) != 3 or not all(math.isfinite(value) for value in values):
            raise ngspice.SimulationError(f"not a level point: {line.strip()!r}")
        if code in points:
            raise ngspice.SimulationError(f"the level point of code {code} is printed twice")
        points[code] = LevelPoint(values[0], values[1], abs(values[2]))
    missing = [code for code in codes if code not in points]
    if missing:
        raise ngspice.SimulationError(f"no level point printed for code {', '.join(map(str, missing))}")
    return points


def judge_level(point, freq, gain, tolerance=LEVEL_TOLERANCE):
    """("held", Margin) or ("idle", loop gain in dB at the lowest frequency) of the level loop.

    A d2 more than tolerance under its target means that the bleed is at full
    drive and the loop has lost its target, which raises ValueError.
    """
    if point.d2 < point.target - tolerance:
        raise ValueError(f"d2 is {point.d2:.4f} V against its target of {point.target:.4f} V with the bleed "
                         f"at {point.bleed * 1e3:.3f} mA, so the bleed has run out of current")
    gain = np.asarray(gain, dtype=complex)
    if np.all(np.abs(gain) < 1):
        return "idle", float(20 * np.log10(np.abs(gain[0])))
    return "held", margin(freq, gain)


# bench

def probe_runs(name, code, path=BIAS_PATH, sweep=SWEEP):
    """Control lines of the two AC runs of one probe, inside the instance path or at the top level."""
    if path:
        source, injection, gate = f"v.{path}.vprobe_{name}", f"i.{path}.iprobe_{name}", f"{path}.probe_{name}"
    else:
        source, injection, gate = f"vprobe_{name}", f"iprobe_{name}", f"probe_{name}"
    stem = f"{name}_code{code}"
    return [f"alter {source} ac = 1", f"alter {injection} ac = 0", f"ac {sweep}",
            f"wrdata {stem}_voltage.txt v({gate})",
            f"alter {source} ac = 0", f"alter {injection} ac = 1", f"ac {sweep}",
            f"wrdata {stem}_current.txt i({source})",
            f"alter {injection} ac = 0"]


def control(setup, loops=LOOPS, codes=CODES):
    lines = []
    for code in codes:
        lines.append(bench.corner_lines(setup, code).rstrip())
        lines += level_lines(code)
        lines.append(bench.cell_echo(bench.CORNER_CELL, code, BIAS_PATH).rstrip())
        for name in loops:
            lines += probe_runs(name, code)
    return ".control\n" + "\n".join(lines) + "\n.endc\n.end\n"


def phase_margins(setup):
    netlist = setup.netlist.read_text()
    probed = copy.copy(setup)
    probed.netlist = setup.folder / f"{BIAS_CELL}_probed.spice"
    probed.folder.mkdir(parents=True, exist_ok=True)
    every = LOOPS | CELL_LOOPS
    probed.netlist.write_text(probe(netlist, every))

    # The core and buffer come from spice/ unless the sign-off netlist already holds them.
    defined = subckt_names(netlist)
    loads = "".join(f'.include "{bench.ROOT}/spice/{cell}.spice"\n' for cell in LOADS if cell not in defined)
    deck = bench.circuit(probed, bench.MID_CODE, loads + bench.source(setup, "vs emf 0 dc 0 ac 0")) + control(setup, every)
    outputs = [f"{name}_code{code}_{run}.txt" for code in CODES for name in every for run in ("voltage", "current")]
    text = ngspice.run(deck, setup.folder, "loops", outputs=outputs)
    bench.check_cell(text, setup, corner=CODES)
    points = level_points(text)

    margins, idle, peaks, failures = {}, {}, {}, []
    for code in CODES:
        for name in CELL_LOOPS:
            try:
                peaks[name, code] = peak(*read_loop(setup.folder, name, code))
            except (ValueError, ngspice.SimulationError) as error:
                failures.append(f"loop {name} at code {code}: {error}")
                continue
            if peaks[name, code].gain_db > CELL_GAIN_MAX_DB:
                failures.append(f"loop {name} at code {code} reaches {peaks[name, code].gain_db:.2f} dB, "
                                f"above {CELL_GAIN_MAX_DB} dB")
        for name in LOOPS:
            try:
                freq, gain = read_loop(setup.folder, name, code)
                if name != LEVEL:
                    margins[name, code] = margin(freq, gain)
                    continue
                state, value = judge_level(points[code], freq, gain)
                if state == "idle":
                    idle[name, code] = value
                else:
                    margins[name, code] = value
            except (ValueError, ngspice.SimulationError) as error:
                failures.append(f"loop {name} at code {code}: {error}")
    if LEVEL in LOOPS and all((LEVEL, code) in idle for code in CODES):
        failures.append(f"loop {LEVEL} is idle at every code, so its margin was never measured")
    for (name, code), each in peaks.items():
        print(f"gain_max_{name}_code{code}_db = {each.gain_db:.2f}")
        print(f"gain_max_{name}_code{code}_mhz = {each.freq_hz / 1e6:.4g}")
    if peaks:
        print(f"cell_loop_gain_max_db = {max(each.gain_db for each in peaks.values()):.2f}")
    if failures:
        raise ngspice.SimulationError("; ".join(failures))

    (name, code), worst = least(margins)
    print(f"phase_margin_min_deg = {worst.degrees:.2f}")
    print(f"least margin in loop {name} at code {code}")
    for (name, code), each in margins.items():
        print(f"pm_{name}_code{code}_deg = {each.degrees:.2f}")
        print(f"crossover_{name}_code{code}_mhz = {each.crossover_hz / 1e6:.3f}")
        print(f"dc_gain_{name}_code{code}_db = {each.dc_gain_db:.2f}")
    for (name, code), gain_db in idle.items():
        print(f"loop {name} idle at code {code}, loop gain below unity at every frequency ({gain_db:.2f} dB at the lowest)")
    for code, point in points.items():
        print(f"d2_code{code}_v = {point.d2:.4f}")
        print(f"d2_target_code{code}_v = {point.target:.4f}")
        print(f"bleed_code{code}_ma = {point.bleed * 1e3:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="phase margin of the joist-lna bias loops")
    parser.parse_args(argv)
    try:
        phase_margins(bench.Setup())
    except (ngspice.SimulationError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
