"""Figures from plain decks' waveform files, run after the deck by the sign-off command."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from . import cell, measure, ngspice, startup as startup_record

TONE = 6.5e9
TONE_START = 450e-9
WINDOW = (460e-9, 464e-9)
SETTLE_BAND = 1e-3


def settling_time(time, wave, final, band=SETTLE_BAND, until=TONE_START):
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


def function(folder):
    time, values = ngspice.read_table(folder / "tone.txt", 5)
    pad = values[:, 0].real
    output = values[:, 1].real - values[:, 2].real
    amplitudes = [abs(measure.tone(time, wave, TONE, *WINDOW)) for wave in (pad, output)]
    if not min(amplitudes) > 0:
        raise ValueError("no 6.5 GHz tone at the pad or the output")
    print(f"gain_db = {20 * np.log10(amplitudes[1] / amplitudes[0]):.4f}")
    print(f"pad_tone_mv = {amplitudes[0] * 1e3:.4f}")
    late = time >= WINDOW[0]
    print(f"output_common_v = {np.mean(values[late, 1].real + values[late, 2].real) / 2:.4f}")

    # The tone is small and averages out over whole periods, so the window's mean is the settled level.
    window = (time >= WINDOW[0]) & (time <= WINDOW[1])
    settled = []
    for name, column in (("d1", 3), ("d2", 4), ("outp", 1), ("outn", 2)):
        wave = values[:, column].real
        moment = settling_time(time, wave, float(np.mean(wave[window])))
        settled.append(moment)
        print(f"settle_{name}_ns = {moment * 1e9:.2f}")
    if max(settled) >= TONE_START:
        raise ValueError(f"the bias has not settled to {SETTLE_BAND * 1e3:.0f} mV when the tone starts at "
                         f"{TONE_START * 1e9:.0f} ns")


def startup(folder, environ=os.environ):
    found = startup_record.figures(Path(folder) / "run.log")

    # A false operating point would make a good ramp read far from 100%, or a stuck ramp read 100%.
    process = cell.process(environ)
    try:
        temp = float(environ.get("SIGNOFF_TEMP", ""))
    except ValueError as error:
        raise ValueError(f"SIGNOFF_TEMP is not a temperature: {environ.get('SIGNOFF_TEMP')!r}") from error
    for code in startup_record.CODES:
        cell.check(found[startup_record.cell_name(code)] * 1e-6, process, temp, f"DC at code {code}")

    name, value = startup_record.farthest({each: found[each] for each in startup_record.READINGS})
    print(f"startup_worst_pct = {value:.4f}")
    print(f"farthest from DC: {startup_record.describe(name)}")


POSTS = {"function": function, "startup": startup}


def main(argv=None):
    parser = argparse.ArgumentParser(description="post-processing of plain decks")
    parser.add_argument("bench", choices=sorted(POSTS))
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        POSTS[args.bench](folder)
    except (ngspice.SimulationError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
