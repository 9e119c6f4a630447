"""Function bench: a 6.5 GHz tone through the whole macro from power-up, read once every node sits at its
DC level.

The DC level of a node is trusted only where the operating point and a long
power-up of the same circuit agree within 1 mV, because either can settle in
a false state or on a plateau. The long power-up is the seed that the runner
makes for the operating point (ngspice.seeded), 3 us at most 10 ns a step.
"""

import math
import re
import sys
from pathlib import Path

import numpy as np

from . import bench, measure, ngspice

TONE = 6.5e9
TONE_START = 800e-9
WINDOW = (TONE_START + 10e-9, TONE_START + 14e-9)
STEP = 2e-12
EMF = 6.325e-3  # -40 dBm available from 50 ohm
RAMP = 10e-9
BAND = 1e-3
NAME = "function"
DC_RAW = "function_dc.raw"
POWERUP_RAW = "function_powerup.raw"
LONG_RAW = f"{NAME}_seed0.raw"
TONE_TABLE = "tone.txt"
NAMED = (("d1", "xdut.d1"), ("d2", "xdut.d2"), ("outp", "outp"), ("outn", "outn"))
CORE_PATH = "xdut.xcore"


def drive():
    return f"""* 50 ohm source through the board filter; the tone starts once the bias has settled
vs emf 0 dc 0 sin(0 {EMF:g} {TONE:g} {TONE_START:g} 0 0)
rs emf src 50
xfilt src rfin board_filter"""


def control(setup):
    """Control lines: the DC level, then the power-up and the tone.

    The power-up runs under nostepsizelimit, so the step grows as the
    truncation error allows. The run stops at the tone's start, writes every
    node there, and resumes with the step held to 2 ps, because resume sets the
    transient up again without that variable.
    """
    code = bench.MID_CODE
    return [
        "set filetype=ascii",
        bench.corner_lines(setup, code).rstrip(), "op", bench.cell_echo(bench.CORNER_CELL, code).rstrip(),
        f"write {DC_RAW}",
        bench.corner_lines(setup, code, zero=True).rstrip(),
        "alter vsup dc = 0", f"alter @vsup[pwl] = [ 0 0 {RAMP:g} {setup.vdd:g} ]",
        "set nostepsizelimit", f"stop when time = {TONE_START:g}", f"tran {STEP:g} {WINDOW[1]:g}",
        "unset nostepsizelimit", "set filetype=binary", f"write {POWERUP_RAW}", "resume",
        f"wrdata {TONE_TABLE} v(rfin) v(outp) v(outn) v(xdut.d1) v(xdut.d2)",
    ]


def deck(setup):
    return (bench.circuit(setup, bench.MID_CODE, drive()) + ".control\n" + "\n".join(control(setup))
            + "\n.endc\n.end\n")


def floating_nodes(netlist, path=CORE_PATH):
    """Nodes of the extracted core that the extraction ties to ground only through an Rfloat resistor.

    These are pieces of conductor with no DC path, such as the bodies of
    resistors, so a power-up leaves them at whatever charge the ramp gave.
    """
    text = Path(netlist).read_text()
    match = re.search(r"(?ims)^\.subckt\s+lna_core\b.*?^\.ends", text)
    if not match:
        return set()
    tied, connected = set(), set()
    for line in match.group(0).splitlines()[1:-1]:
        words = line.split()
        if not words or words[0].startswith(("*", "+")):
            continue
        if words[0].lower().startswith("rfloat"):
            tied.add(words[1])
        elif not words[0].lower().startswith("c"):
            connected.update(word for word in words[1:] if "=" not in word)
    return {f"{path}.{node}".lower() for node in tied - connected}


def settling_time(time, wave, final, band=BAND, until=TONE_START):
    """Last time before `until` at which the wave lies outside final +- band, or the first sample if never.

    A wave still outside the band at the last sample before `until` has not
    settled at all, and gives `until` itself.
    """
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape:
        raise ValueError(f"time and wave differ in shape: {time.shape} and {wave.shape}")
    if not np.all(np.isfinite(wave)) or not math.isfinite(final):
        raise ValueError("the waveform or its final value is not finite")
    before = time <= until
    if not before.any():
        raise ValueError(f"no sample before {until} s")
    outside = np.nonzero(before & (np.abs(wave - final) > band))[0]
    if len(outside) and outside[-1] == np.nonzero(before)[0][-1]:
        return float(until)
    return float(time[outside[-1]]) if len(outside) else float(time[0])


def trusted_levels(dc, long, floating):
    """{node: DC level} where the operating point and the long power-up agree, and the worst (node, volts)."""
    nodes = {node.lower() for node in dc}
    if nodes != {node.lower() for node in long}:
        raise ValueError("the operating point and the long power-up hold different nodes: "
                         + ", ".join(sorted(nodes ^ {node.lower() for node in long})[:5]))
    levels, worst = {}, ("", 0.0)
    for node in sorted(dc):
        if node.lower() in floating:
            continue
        difference = abs(dc[node] - long[node])
        if difference > BAND:
            raise ValueError(f"the operating point and the {ngspice.SEED_TIME * 1e6:g} us power-up put {node} "
                             f"{difference * 1e3:.2f} mV apart, so its DC level is not trusted")
        if difference >= worst[1]:
            worst = (node, difference)
        levels[node] = dc[node]
    if not levels:
        raise ValueError("no node has a trusted DC level")
    return levels, worst


def power_up(path):
    """(time, {node: wave}) of the power-up up to the tone's start."""
    variables, values = ngspice.read_raw(path)
    if variables[0][1] != "time":
        raise ngspice.SimulationError(f"{path} is not a transient")
    time = values[:, 0]
    if not math.isclose(time[-1], TONE_START, rel_tol=0, abs_tol=1e-12):
        raise ngspice.SimulationError(f"the power-up stopped at {time[-1] * 1e9:.3f} ns, not at the tone's start")
    return time, ngspice.voltages_of(variables, values, path)


def judge(time, waves, levels):
    """Every node's offset from its DC level at the tone's start and its settling time; fails past 1 mV."""
    missing = sorted(set(levels) - set(waves))
    if missing:
        raise ValueError(f"the power-up holds no {', '.join(missing[:5])}")
    offsets = {node: abs(waves[node][-1] - level) for node, level in levels.items()}
    settled = {node: settling_time(time, waves[node], level, until=TONE_START) for node, level in levels.items()}
    late = sorted((node for node, offset in offsets.items() if offset > BAND), key=lambda node: -offsets[node])
    if late:
        raise ValueError(f"{len(late)} nodes lie more than {BAND * 1e3:g} mV from their DC level when the tone "
                         f"starts at {TONE_START * 1e9:g} ns, {late[0]} by {offsets[late[0]] * 1e3:.2f} mV")
    return offsets, settled


def tone(folder):
    """(gain in dB, pad tone in V, output common-mode level) from the tone's window."""
    time, values = ngspice.read_table(Path(folder) / TONE_TABLE, 5)
    pad = values[:, 0].real
    output = values[:, 1].real - values[:, 2].real
    amplitudes = [abs(measure.tone(time, wave, TONE, *WINDOW)) for wave in (pad, output)]
    if not min(amplitudes) > 0:
        raise ValueError("no 6.5 GHz tone at the pad or the output")
    late = time >= WINDOW[0]
    common = float(np.mean(values[late, 1].real + values[late, 2].real) / 2)
    return 20 * np.log10(amplitudes[1] / amplitudes[0]), amplitudes[0], common


def report(folder, netlist):
    """Print the bench's figures from the files of a finished run in folder."""
    folder = Path(folder)
    floating = floating_nodes(netlist)
    dc = ngspice.final_voltages(folder / DC_RAW)
    long = ngspice.final_voltages(folder / LONG_RAW)
    levels, (agree_node, agree) = trusted_levels(dc, long, floating)
    time, waves = power_up(folder / POWERUP_RAW)
    offsets, settled = judge(time, waves, levels)
    gain, pad, common = tone(folder)

    print(f"gain_db = {gain:.4f}")
    print(f"pad_tone_mv = {pad * 1e3:.4f}")
    print(f"output_common_v = {common:.4f}")
    print(f"dc_agreement_mv = {agree * 1e3:.4f}")
    print(f"operating point and {ngspice.SEED_TIME * 1e6:g} us power-up farthest apart at {agree_node}")
    worst = max(offsets, key=lambda node: offsets[node])
    print(f"start_offset_mv = {offsets[worst] * 1e3:.4f}")
    print(f"farthest from DC at the tone's start: {worst}")
    for label, node in NAMED:
        print(f"settle_{label}_ns = {settled[node] * 1e9:.2f}")
    slowest = max(settled, key=lambda node: settled[node])
    print(f"settle_worst_ns = {settled[slowest] * 1e9:.2f}")
    print(f"last to settle within {BAND * 1e3:g} mV: {slowest}")
    print(f"nodes judged: {len(levels)}; without a DC path, left out: {len(floating & set(dc))}"
          + "".join(f"\n  no DC path: {node}" for node in sorted(floating & set(dc))))


def run_bench():
    setup = bench.Setup()
    text = ngspice.run(deck(setup), setup.folder, NAME, outputs=(DC_RAW, POWERUP_RAW, TONE_TABLE))
    bench.check_cell(text, setup, corner=[bench.MID_CODE])
    report(setup.folder, setup.netlist)


def main(argv=None):
    return ngspice.exit_code(run_bench)


if __name__ == "__main__":
    sys.exit(main())
