"""Command bench: the Verilog-A model fitted from block runs, and its check against the macro."""

import argparse
import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import bench, fit, loops, measure, ngspice

OSDI = bench.ROOT / "build" / "model" / "lna.osdi"
SOURCE = bench.ROOT / "model" / "lna.va"
PARAMS = bench.ROOT / "build" / "model"
MODULE = "joist_lna"

SWEEP = "lin 196 0.5G 20G"
FIT_BAND = (1e9, 16e9)
NOISE_FIT_BAND = (2.5e9, 12e9)
HIGH_PASS_HZ = 100e6
GAIN_POLES = 6
ADMITTANCE_POLES = 2
BUFFER_SOURCE_OHM = 100.0

# Each cubic comes from one tone stepped from well below to about the 1 dB
# compression point: the core's at the pad at 6.5 GHz, the buffer's at its
# inputs at 6 GHz in the same transient, since the two are not joined there.
TONE_HZ = 6.5e9
TONE_EMF = (0.02, 0.08, 0.14, 0.2)
BUFFER_TONE_HZ = 6e9
BUFFER_TONE = (0.1, 0.3, 0.5, 0.7)
TONE_WINDOW = (4e-9, 6e-9)


# netlist of the macro with the buffer parted from its spirals

def split(text):
    """spice/lna.spice as lna_split, whose buffer inputs are ports of their own.

    The spiral ends that fed the buffer become ports too, so a bench can drive
    the buffer alone or load the core, spirals and pad alone, every other line
    being the macro's own.
    """
    lines = loops.logical_lines(text)
    heads = [index for index, line in enumerate(lines) if re.match(r"\s*\.subckt\s+lna\s", line + " ", re.I)]
    if len(heads) != 1:
        raise ValueError(f"the macro netlist defines lna {len(heads)} times, not once")
    head = heads[0]
    end = next((index for index in range(head + 1, len(lines)) if re.match(r"\s*\.ends\b", lines[index], re.I)), None)
    if end is None:
        raise ValueError("the definition of lna has no .ends")
    buffers = [index for index in range(head + 1, end)
               if lines[index].split("$")[0].split()[-1:] == ["lna_buf"]]
    if len(buffers) != 1:
        raise ValueError(f"lna holds {len(buffers)} buffer instances, not one")
    words = lines[buffers[0]].split("$")[0].split()
    if len(words) != 10:
        raise ValueError(f"the buffer instance has {len(words) - 2} nodes, not 8")
    fed = words[1:3]
    lines[buffers[0]] = " ".join([words[0], "bin1", "bin2", *words[3:]])
    head_words = lines[head].split()
    lines[head] = " ".join(["", ".subckt", "lna_split", *head_words[2:], *fed, "bin1", "bin2"]).strip()
    lines[end] = ".ends lna_split"
    return "\n".join(lines[head:end + 1]) + "\n", fed


SPLIT_DUT = "xdut rfin outp outn iref trim3 trim2 trim1 trim0 vdd 0 b1 b2 bin1 bin2 lna_split"


def split_circuit(setup, code, drive):
    text, _ = split(bench.MACRO.read_text())
    setup.folder.mkdir(parents=True, exist_ok=True)
    path = setup.folder / "lna_split.spice"
    path.write_text(text)
    return bench.circuit(setup, code, drive, macro=path, dut=SPLIT_DUT, pad="rfx")


def block_drive(setup):
    return f"""vs emf 0 dc 0 ac 1
rs emf src 50 dtemp={290.0 - 273.15 - setup.temp:.4f}
xfilt src rfx board_filter
vsense rfx rfin dc 0
ib1 0 b1 dc 0 ac 0
ib2 0 b2 dc 0 ac 0
vin1 sin1 0 dc 0 ac 0
vin2 sin2 0 dc 0 ac 0
rin1 sin1 bin1 {BUFFER_SOURCE_OHM} noisy=0
rin2 sin2 bin2 {BUFFER_SOURCE_OHM} noisy=0"""


# block characterisation

def block_ac(setup, code, supply):
    """Core, spirals and pad with the bias at the code, and the buffer alone into 150 fF."""
    steps = [("front.txt", "vs", "v(rfin) i(vsense) v(b1) v(b2)"),
             ("z1.txt", "ib1", "v(b1) v(b2)"),
             ("z2.txt", "ib2", "v(b1) v(b2)"),
             ("buffer1.txt", "vin1", "v(bin1) v(bin2) v(outp) v(outn)"),
             ("buffer2.txt", "vin2", "v(bin1) v(bin2) v(outp) v(outn)")]
    sources = [source for _, source, _ in steps]
    lines = [bench.at_trim(code).rstrip(), bench.at_corner(setup, code).rstrip()]
    for output, driven, vectors in steps:
        lines += [f"alter {source} ac = {1 if source == driven else 0}" for source in sources]
        lines += [f"ac {SWEEP}", f"wrdata {output} {vectors}"]
    deck = split_circuit(setup, code, block_drive(setup)) + ".control\n" + "\n".join(lines) + "\n.endc\n.end\n"
    outputs = [output for output, _, _ in steps]
    checked(setup, code, supply)(ngspice.run(deck, setup.folder, "blocks_ac", outputs=outputs))

    freq, front = ngspice.read_table(setup.folder / "front.txt", 4)
    pad = front[:, 0]
    columns = [ngspice.read_table(setup.folder / name, count) for name, count in
               (("z1.txt", 2), ("z2.txt", 2), ("buffer1.txt", 4), ("buffer2.txt", 4))]
    for other, _ in columns:
        if not np.allclose(other, freq):
            raise ngspice.SimulationError("the block sweeps have different frequencies")
    (_, z1), (_, z2), (_, buffer1), (_, buffer2) = columns

    inputs = np.stack([buffer1[:, :2], buffer2[:, :2]], axis=2)  # row: input node, column: driven side
    responses = np.stack([buffer1[:, 2:], buffer2[:, 2:]], axis=2)
    sources_on = np.broadcast_to(np.eye(2), inputs.shape)
    inverse = np.linalg.inv(inputs)
    return {
        "freq": freq,
        "source_to_pad": pad,
        "yin": front[:, 1] / pad,
        "open": front[:, 2:] / pad[:, None],
        "z": np.stack([z1, z2], axis=2),
        "buffer": responses @ inverse,
        "buffer_y": ((sources_on - inputs) / BUFFER_SOURCE_OHM) @ inverse,
    }


def block_noise(setup, code, supply):
    """Output noise of the core side at b1-b2 and of the buffer alone at its outputs."""
    spectra = {}
    for name, output, source in (("front", "v(b1,b2)", "vs"), ("buffer", "v(outp,outn)", "vin1")):
        deck = split_circuit(setup, code, block_drive(setup)) + f""".control
{bench.at_trim(code)}{bench.at_corner(setup, code)}
noise {output} {source} {SWEEP}
{bench.NOISE_SPECTRUM}
wrdata {name}_noise.txt onoise_spectrum
.endc
.end
"""
        checked(setup, code, supply)(ngspice.run(deck, setup.folder, f"{name}_noise", outputs=[f"{name}_noise.txt"]))
        freq, values = ngspice.read_table(setup.folder / f"{name}_noise.txt", 1)
        spectra[name] = (freq, np.abs(values[:, 0]) ** 2)
    return spectra


def block_tone(setup, code, supply):
    """Fundamentals of the stepped tones: pad and b1-b2 for the core, bin1-bin2 and the outputs for the buffer."""
    lines = [bench.at_trim(code).rstrip(), bench.at_corner(setup, code).rstrip()]
    for index, (emf, differential) in enumerate(zip(TONE_EMF, BUFFER_TONE)):
        half = differential / 2
        lines += [f"alter @vs[sin] = [ 0 {emf} {TONE_HZ} ]",
                  f"alter @vin1[sin] = [ 0 {half} {BUFFER_TONE_HZ} ]",
                  f"alter @vin2[sin] = [ 0 {half} {BUFFER_TONE_HZ} 0 0 180 ]",
                  f"tran 2p {TONE_WINDOW[1]} 0 2p",
                  f"wrdata tone{index}.txt v(rfin) v(b1) v(b2) v(bin1) v(bin2) v(outp) v(outn)"]
    drive = block_drive(setup)
    for old, new in ((" ac 1", f" ac 1 sin(0 {TONE_EMF[0]} {TONE_HZ})"),
                     ("vin1 sin1 0 dc 0 ac 0", f"vin1 sin1 0 dc 0 ac 0 sin(0 {BUFFER_TONE[0] / 2} {BUFFER_TONE_HZ})"),
                     ("vin2 sin2 0 dc 0 ac 0",
                      f"vin2 sin2 0 dc 0 ac 0 sin(0 {BUFFER_TONE[0] / 2} {BUFFER_TONE_HZ} 0 0 180)")):
        if drive.count(old) != 1:
            raise ValueError(f"the block drive holds {old.strip()!r} {drive.count(old)} times")
        drive = drive.replace(old, new)
    deck = split_circuit(setup, code, drive) + ".control\n" + "\n".join(lines) + "\n.endc\n.end\n"
    outputs = [f"tone{index}.txt" for index in range(len(TONE_EMF))]
    checked(setup, code, supply)(ngspice.run(deck, setup.folder, "blocks_tone", outputs=outputs))
    core, buffer = ([], []), ([], [])
    for output in outputs:
        time, values = ngspice.read_table(setup.folder / output, 7)
        wave = values.real
        for (amplitudes, fundamentals), freq, source, sink in (
                (core, TONE_HZ, wave[:, 0], wave[:, 1] - wave[:, 2]),
                (buffer, BUFFER_TONE_HZ, wave[:, 3] - wave[:, 4], wave[:, 5] - wave[:, 6])):
            into = measure.tone(time, source, freq, *TONE_WINDOW)
            out = measure.tone(time, sink, freq, *TONE_WINDOW)
            amplitudes.append(abs(into))
            fundamentals.append(out * abs(into) / into)
    return tuple(np.array(part) for part in core), tuple(np.array(part) for part in buffer)


# composition and fit

def compose(blocks):
    """Pad to differential output with the buffer loading the spirals, as the macro joins them."""
    identity = np.broadcast_to(np.eye(2), blocks["z"].shape)
    joined = np.linalg.solve(identity + blocks["z"] @ blocks["buffer_y"], blocks["open"][:, :, None])
    outputs = blocks["buffer"] @ joined
    return outputs[:, 0, 0] - outputs[:, 1, 0]


def buffer_pole(freq, buffer):
    """Differential gain and pole of the buffer into its loads, from 1/G = (1 + j f/fp) / g0."""
    differential = 0.5 * (buffer[:, 0, 0] - buffer[:, 0, 1] - buffer[:, 1, 0] + buffer[:, 1, 1])
    inverse = 1 / differential
    matrix = np.column_stack([np.ones_like(freq), freq])
    intercept = np.linalg.lstsq(matrix, inverse.real, rcond=None)[0][0]
    slope = np.linalg.lstsq(matrix, inverse.imag, rcond=None)[0][1]
    if not (intercept > 0 and slope > 0):
        raise ValueError("the buffer's response has no single low-pass pole")
    return 1 / intercept, intercept / slope


def in_band(freq, band):
    return (freq >= band[0] * (1 - 1e-9)) & (freq <= band[1] * (1 + 1e-9))


def parameters(blocks, tone, supply, vcm):
    freq = blocks["freq"]
    keep = in_band(freq, FIT_BAND)
    composed = compose(blocks)
    buffer_gain, pole_hz = buffer_pole(freq, blocks["buffer"])
    rout = 1 / (2 * math.pi * pole_hz * bench.MIXER_LOAD)

    # open-circuit gain: the load pole and the fixed coupling corner divided out
    s = 2j * math.pi * freq
    open_circuit = composed * (1 + s * rout * bench.MIXER_LOAD) * (s + 2 * math.pi * HIGH_PASS_HZ) / s
    shape = fit.vector_fit(freq[keep], open_circuit[keep], poles=GAIN_POLES)
    gain, pairs = fit.sections(shape)

    admittance = fit.vector_fit(freq[keep], blocks["yin"][keep], poles=ADMITTANCE_POLES, proportional=True)
    params = {
        "gin": admittance.constant,
        "cin": admittance.proportional / fit.NORM_HZ,
        "gain": gain,
        "fhp": HIGH_PASS_HZ,
        "rout": rout,
        "vcm": vcm,
        "idd": supply,
    }
    params.update(admittance_branch(admittance))
    for index, ((b1, b2), (a1, a2)) in enumerate(pairs, 1):
        params.update({f"b{index}1": b1, f"b{index}2": b2, f"a{index}1": a1, f"a{index}2": a2})

    band = in_band(freq, measure.BAND)
    core_tone, buffer_tone = tone
    a1, params["c3"] = fit.cubic(*core_tone)
    buffer_a1, buffer_c3 = fit.cubic(*buffer_tone)

    # the buffer's cubic referred to the open-circuit output that the model bends
    thevenin = abs(buffer_a1) * abs(1 + 2j * math.pi * BUFFER_TONE_HZ * rout * bench.MIXER_LOAD)
    params["c3out"] = buffer_c3 / thevenin ** 2
    summary = {"buffer_gain": buffer_gain, "buffer_pole_hz": pole_hz, "tone_a1": abs(a1),
               "buffer_tone_a1": abs(buffer_a1), "buffer_c3": buffer_c3,
               "gain_fit_error_db": float(np.max(np.abs(20 * np.log10(np.abs(
                   fit.evaluate_sections(freq[band], gain, pairs) / open_circuit[band])))))}
    return params, composed, summary


def admittance_branch(admittance):
    """The two-pole part of the admittance fit as (yn0 + yn1 s) / (1 + yd1 s + yd2 s^2)."""
    if len(admittance.poles) != 2:
        raise ValueError("the admittance branch needs exactly two poles")
    first, second = admittance.poles * fit.NORM_HZ
    residues = admittance.residues * fit.NORM_HZ
    product = (first * second).real
    total = (first + second).real

    # r1/(s - p1) + r2/(s - p2) = (r1 + r2) s - (r1 p2 + r2 p1), over s^2 - (p1 + p2) s + p1 p2
    numerator_s = (residues[0] + residues[1]).real
    numerator_0 = -(residues[0] * second + residues[1] * first).real
    return {"yn0": numerator_0 / product, "yn1": numerator_s / product,
            "yd1": -total / product, "yd2": 1 / product}


def source_at_pad(blocks):
    """Noise density that the 50 ohm source at 290 K puts on the pad."""
    return 4 * measure.BOLTZMANN * 290.0 * 50.0 * np.abs(blocks["source_to_pad"]) ** 2


def noise_target(blocks, noise, composed):
    """NF of the blocks joined: each block's noise referred to the pad, then to the source."""
    freq = blocks["freq"]
    for name, (noise_freq, _) in noise.items():
        if not np.allclose(noise_freq, freq):
            raise ngspice.SimulationError(f"the {name} noise sweep has other frequencies than the AC sweep")
    front = noise["front"][1] / np.abs(blocks["open"][:, 0] - blocks["open"][:, 1]) ** 2
    buffer = noise["buffer"][1] / np.abs(composed) ** 2
    return (front + buffer) / source_at_pad(blocks)


# the model in its bench

def model_circuit(setup, params, drive):
    values = " ".join(f"{name}={value:.10g}" for name, value in params.items())
    return f"""* joist-lna model bench
.control
pre_osdi {OSDI}
.endc
.include "{setup.header}"
.include "{bench.ROOT}/spice/board.spice"
.model lna_model {MODULE} {values}

nlna rfin outp outn vdd 0 lna_model
vsup vdd 0 {{vdd}}
cmixp outp 0 {bench.MIXER_LOAD}
cmixn outn 0 {bench.MIXER_LOAD}
xdown rfin downbond

{drive}
"""


PORT_DRIVE = "i1 0 src dc 0 ac 1\nxfilt src rfin board_filter"


def response(setup, deck, check, name):
    """Gain, S11 and NF of a deck builder: the macro on transistors or the model."""
    prefix, build = deck
    ac = build(PORT_DRIVE) + f".control\n{prefix}ac {SWEEP}\nwrdata {name}_ac.txt v(src) v(outp) v(outn) v(rfin)\n.endc\n.end\n"
    check(ngspice.run(ac, setup.folder, f"{name}_ac", outputs=[f"{name}_ac.txt"]))
    freq, values = ngspice.read_table(setup.folder / f"{name}_ac.txt", 4)
    gain = measure.gain_db(values[:, 1] - values[:, 2], values[:, 3])
    s11 = measure.s11_db(values[:, 0])

    noise = build(bench.source(setup, "vs emf 0 dc 0 ac 1")) + (
        f".control\n{prefix}noise v(outp,outn) vs {SWEEP}\n{bench.NOISE_SPECTRUM}\n"
        f"wrdata {name}_noise.txt inoise_spectrum\n.endc\n.end\n")
    check(ngspice.run(noise, setup.folder, f"{name}_noise", outputs=[f"{name}_noise.txt"]))
    noise_freq, inoise = ngspice.read_table(setup.folder / f"{name}_noise.txt", 1)
    if not np.allclose(noise_freq, freq):
        raise ngspice.SimulationError(f"{name}: the noise sweep has other frequencies than the AC sweep")
    return {"freq": freq, "gain": gain, "s11": s11, "nf": measure.noise_figure_db(inoise[:, 0].real)}


def intercept(setup, deck, check, name, f1=3e9, f2=4e9, start=4e-9, stop=8e-9, step="1p"):
    """IIP3 from two tones through the source and filter, the product at 2 f2 - f1."""
    prefix, build = deck
    amplitude = measure.source_amplitude(bench.PIN_DBM)
    tones = f"vs1 emf mid dc 0 sin(0 {amplitude:.6g} {f1:.6g})\nvs2 mid 0 dc 0 sin(0 {amplitude:.6g} {f2:.6g})"
    text = build(bench.source(setup, tones)) + (
        f".control\n{prefix}tran {step} {stop:.6g} 0 {step}\nwrdata {name}_tones.txt v(outp) v(outn)\n.endc\n.end\n")
    check(ngspice.run(text, setup.folder, f"{name}_tones", outputs=[f"{name}_tones.txt"]))
    time, values = ngspice.read_table(setup.folder / f"{name}_tones.txt", 2)
    return measure.iip3_dbm(time, values[:, 0].real - values[:, 1].real, bench.PIN_DBM,
                            f1=f1, f2=f2, fim=2 * f2 - f1, start=start, stop=stop)


def checked(setup, code, supply):
    """The check of a macro run, as a function of its log."""
    return lambda text: bench.checked_run(text, setup, code, supply)


def macro_deck(setup, code, supply):
    prefix = bench.at_trim(code) + bench.at_corner(setup, code)
    return (prefix, lambda drive: bench.circuit(setup, code, drive)), checked(setup, code, supply)


def model_deck(setup, params):
    return ("", lambda drive: model_circuit(setup, params, drive)), lambda text: None


def output_level(setup, code, supply):
    """Common-mode level of the outputs and the supply current at the corner."""
    deck = bench.circuit(setup, code, bench.TRIM_DRIVE) + f""".control
{bench.at_trim(code)}{bench.at_corner(setup, code)}let level = (v(outp) + v(outn)) / 2
let current = -i(vsup)
echo output_level $&level $&current
.endc
.end
"""
    text = ngspice.run(deck, setup.folder, "output_level")
    checked(setup, code, supply)(text)
    found = re.search(r"(?m)^output_level\s+(\S+)\s+(\S+)\s*$", text)
    if not found:
        raise ngspice.SimulationError("the operating point printed no output level")
    return float(found[1]), float(found[2])


def netlist_kind(path):
    """'extracted' when the cells hand the core over as a layout extraction, else 'schematic'."""
    text = Path(path).read_text()
    found = re.search(r"(?im)^\*\s*lna_core,\s*extracted\b", text)
    return "extracted" if found else "schematic"


def at(freq, values, target):
    return float(np.interp(target, freq, values))


class Fitted:
    """The trimmed code, the block runs and the model parameters fitted from them."""

    def __init__(self, setup):
        if not OSDI.is_file() or OSDI.stat().st_mtime < SOURCE.stat().st_mtime:
            raise ngspice.SimulationError(
                f"{OSDI} is missing or older than the model; run make model")
        self.code, _, self.supply = bench.search(setup)
        self.kind = netlist_kind(setup.netlist)

        # blocks apart
        self.blocks = block_ac(setup, self.code, self.supply)
        noise = block_noise(setup, self.code, self.supply)
        tone = block_tone(setup, self.code, self.supply)
        vcm, current = output_level(setup, self.code, self.supply)
        self.params, self.composed, self.summary = parameters(self.blocks, tone, current, vcm)

        # noise source: what the joined blocks add to the model's noiseless figure
        quiet = response(setup, *model_deck(setup, self.params), "quiet")
        target = noise_target(self.blocks, noise, self.composed)
        freq = self.blocks["freq"]
        keep = in_band(freq, NOISE_FIT_BAND)
        excess = (target - 10 ** (quiet["nf"] / 10)) * source_at_pad(self.blocks)
        white, rising, falling = fit.noise_shape(freq[keep], excess[keep])
        self.params.update({"noise_white": white, "noise_rising": rising, "noise_falling": falling})
        save(setup, self.params, self.summary, self.code)


def model(setup):
    fitted = Fitted(setup)
    code, supply, kind, params = fitted.code, fitted.supply, fitted.kind, fitted.params
    blocks, composed, summary = fitted.blocks, fitted.composed, fitted.summary

    # the model against the macro
    mine = response(setup, *model_deck(setup, params), "model")
    mine["iip3"] = intercept(setup, *model_deck(setup, params), "model")
    theirs = response(setup, *macro_deck(setup, code, supply), "macro")
    theirs["iip3"] = intercept(setup, *macro_deck(setup, code, supply), "macro")

    freq = mine["freq"]
    model_gain = at(freq, mine["gain"], bench.TRIM_FREQ)
    macro_gain = at(freq, theirs["gain"], bench.TRIM_FREQ)
    print(f"figures: model against the macro with the core {kind}")
    print(f"trim_code = {code}")
    print(f"model_gain_db = {model_gain:.4f}")
    print(f"{kind}_gain_db = {macro_gain:.4f}")
    print(f"composed_gain_db = {at(blocks['freq'], 20 * np.log10(np.abs(composed)), bench.TRIM_FREQ):.4f}")
    print(f"gain_error_db = {abs(model_gain - macro_gain):.4f}")
    print(f"model_gain_min_db = {measure.worst_min(freq, mine['gain'])[0]:.4f}")
    print(f"{kind}_gain_min_db = {measure.worst_min(freq, theirs['gain'])[0]:.4f}")
    print(f"model_s11_max_db = {measure.worst_max(freq, mine['s11'])[0]:.4f}")
    print(f"{kind}_s11_max_db = {measure.worst_max(freq, theirs['s11'])[0]:.4f}")
    for edge, tag in ((3.1e9, "3g1"), (10.6e9, "10g6")):
        print(f"model_nf_{tag}_db = {at(freq, mine['nf'], edge):.4f}")
        print(f"{kind}_nf_{tag}_db = {at(freq, theirs['nf'], edge):.4f}")
    print(f"model_iip3_dbm = {mine['iip3']:.4f}")
    print(f"{kind}_iip3_dbm = {theirs['iip3']:.4f}")
    print(f"buffer_gain = {summary['buffer_gain']:.4f}")
    print(f"buffer_pole_ghz = {summary['buffer_pole_hz'] / 1e9:.3f}")
    print(f"fit_error_db = {summary['gain_fit_error_db']:.4f}")
    print(f"c3_per_v2 = {params['c3']:.4f}")
    print(f"c3out_per_v2 = {params['c3out']:.5f}")
    np.savetxt(setup.folder / "model_vs_macro.csv",
               np.column_stack([freq, mine["gain"], theirs["gain"], mine["s11"], theirs["s11"], mine["nf"], theirs["nf"]]),
               delimiter=",", header=f"freq_hz,model_gain_db,{kind}_gain_db,model_s11_db,{kind}_s11_db,"
               f"model_nf_db,{kind}_nf_db", comments="")


def save(setup, params, summary, code):
    PARAMS.mkdir(parents=True, exist_ok=True)
    corner = os.environ.get("SIGNOFF_CORNER", "corner")
    record = {"corner": corner, "vdd": setup.vdd, "temp": setup.temp, "trim_code": code,
              "params": params, "summary": summary}
    (setup.folder / "model_params.json").write_text(json.dumps(record, indent=1))
    (PARAMS / f"params_{corner}.json").write_text(json.dumps(record, indent=1))


def main(argv=None):
    parser = argparse.ArgumentParser(description="joist-lna model bench")
    parser.parse_args(argv)
    try:
        model(bench.Setup())
    except (ngspice.SimulationError, ValueError, np.linalg.LinAlgError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
