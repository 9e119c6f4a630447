"""Figures from plain decks' waveform files, run after the deck by the sign-off command."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import measure, ngspice

TONE = 6.5e9
WINDOW = (160e-9, 164e-9)


def function(folder):
    time, values = ngspice.read_table(folder / "tone.txt", 3)
    pad = values[:, 0].real
    output = values[:, 1].real - values[:, 2].real
    amplitudes = [abs(measure.tone(time, wave, TONE, *WINDOW)) for wave in (pad, output)]
    if not min(amplitudes) > 0:
        raise ValueError("no 6.5 GHz tone at the pad or the output")
    print(f"gain_db = {20 * np.log10(amplitudes[1] / amplitudes[0]):.4f}")
    print(f"pad_tone_mv = {amplitudes[0] * 1e3:.4f}")
    late = time >= WINDOW[0]
    print(f"output_common_v = {np.mean(values[late, 1].real + values[late, 2].real) / 2:.4f}")


POSTS = {"function": function}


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
