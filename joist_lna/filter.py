"""Input filter: synthesis from the Chebyshev prototype and a fit against the core's own Yin.

The synthesis gives the textbook starting point. The fit then moves the board
parts, the trace, the down-bond and the pad MIM so that S11 stays under the
target for pad readings of 45 to 55 ohm, and writes the board and MIM netlists.
"""

import argparse
import csv
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy import optimize

BAND_HZ = (3.1e9, 10.6e9)
TRIM_HZ = 6.5e9
SOURCE_OHM = 50.0
PROTOTYPE = (1.5963, 1.0967, 1.5963, 1.0)
RIPPLE_DB = 0.5
BOND_WIRE_H = 1e-9
OFF_CHIP_Q = 30.0
PAD_READINGS_OHM = (45.0, 50.0, 55.0)
S11_TARGET_DB = -10.0
SUSCEPTANCE_LIMIT_S = 2e-3
MIM_MIN_F = 0.1e-12
YIN_HEADER = ("freq_hz", "re_y_s", "im_y_s")

# cap_cmim at cap_typ, from the kit's capacitor model
CMIM_AREA_F_PER_UM2 = 1.5e-15
CMIM_PERIMETER_F_PER_UM = 40e-18
GRID_UM = 0.005

# fit variables: L1, C1, C2, trace (nH and pF), L3, MIM
NAMES = ("l1", "c1", "c2", "trace", "l3", "mim")
UNITS = np.array([1e-9, 1e-12, 1e-12, 1e-9, 1e-9, 1e-12])
BOUNDS = ((0.2, 10.0), (0.05, 5.0), (0.05, 5.0), (0.0, 3.0), (0.2, 10.0), (MIM_MIN_F / 1e-12, 3.0))
FIT_ITERATIONS = 300

# The fit keeps the pad susceptance within this share of its limit. The fit has
# no noise model, and a share near 1 lets it settle where the NF at 3.1 GHz is
# lowest (0.3 dB lower than at half the limit on the extracted core).
SUSCEPTANCE_MARGIN = 0.95


class FilterError(ValueError):
    pass


# lumped Q models, same formulas as spice/passives.spice

def _band_sums(band=BAND_HZ):
    w1, w2 = (2 * math.pi * f for f in band)
    return w1 + w2, w1 * w2


def inductor_resistances(l, q, band=BAND_HZ):
    """Series and parallel resistance that hold Q = q at both band edges."""
    wsum, wprod = _band_sums(band)
    rpar = q * l * wsum
    kser = l * wprod / (q * wsum)
    rser = 2 * kser / (1 + math.sqrt(1 + 4 * kser / rpar))
    return rser, rpar


def capacitor_resistances(c, q, band=BAND_HZ):
    wsum, wprod = _band_sums(band)
    rpar = q * wsum / (c * wprod)
    kser = 1 / (c * q * wsum)
    rser = 2 * kser / (1 + math.sqrt(1 + 4 * kser / rpar))
    return rser, rpar


def inductor_admittance(freq, l, q=None):
    w = 2 * np.pi * np.asarray(freq, dtype=float)
    if q is None:
        return 1 / (1j * w * l)
    rser, rpar = inductor_resistances(l, q)
    return 1 / (rser + 1j * w * l) + 1 / rpar


def capacitor_admittance(freq, c, q=None):
    w = 2 * np.pi * np.asarray(freq, dtype=float)
    if q is None:
        return 1j * w * c
    rser, rpar = capacitor_resistances(c, q)
    return 1 / (rser + 1 / (1j * w * c)) + 1 / rpar


def quality(admittance):
    return np.abs(admittance.imag) / admittance.real


# synthesis

@dataclass
class Synthesis:
    f0_hz: float
    bandwidth_hz: float
    l1: float
    c1: float
    l2: float
    c2: float
    l3: float
    c3: float
    load_ohm: float


def synthesis(series_inductance=BOND_WIRE_H, f0_hz=None, band=BAND_HZ, source_ohm=SOURCE_OHM,
              prototype=PROTOTYPE):
    """Shunt, series, shunt band-pass with the series inductor fixed.

    The fixed series inductor sets the bandwidth, so the band is wider than the
    specified one when the bond wire is shorter than the textbook series arm.
    The centre defaults to the geometric mean of the band edges.
    """
    g1, g2, g3, g4 = prototype
    bandwidth = g2 * source_ohm / series_inductance
    if f0_hz is None:
        f0_hz = math.sqrt(band[0] * band[1])
    w0 = 2 * math.pi * f0_hz
    c1 = g1 / (source_ohm * bandwidth)
    c3 = g3 / (source_ohm * bandwidth)
    return Synthesis(
        f0_hz=f0_hz,
        bandwidth_hz=bandwidth / (2 * math.pi),
        l1=1 / (w0 ** 2 * c1),
        c1=c1,
        l2=series_inductance,
        c2=1 / (w0 ** 2 * series_inductance),
        l3=1 / (w0 ** 2 * c3),
        c3=c3,
        load_ohm=source_ohm * g4,
    )


def ripple_reflection_db(ripple_db=RIPPLE_DB):
    """|S11| of a lossless filter at its ripple peaks."""
    return 10 * math.log10(1 - 10 ** (-ripple_db / 10))


# network

def source_impedance_s11(freq, l1, c1, c2, series_l, pad_admittance, q=None):
    """S11 at the 50 ohm source with the filter ending in pad_admittance."""
    z = 1 / pad_admittance
    z = z + 1 / inductor_admittance(freq, series_l, q) + 1 / capacitor_admittance(freq, c2, q)
    y = 1 / z + inductor_admittance(freq, l1, q) + capacitor_admittance(freq, c1, q)
    zin = 1 / y
    return (zin - SOURCE_OHM) / (zin + SOURCE_OHM)


def ideal_filter_s11(freq, parts):
    pad = 1 / parts.load_ohm + inductor_admittance(freq, parts.l3) + capacitor_admittance(freq, parts.c3)
    return source_impedance_s11(freq, parts.l1, parts.c1, parts.c2, parts.l2, pad)


def db(value):
    return 20 * np.log10(np.maximum(np.abs(value), 1e-15))


# Yin file

def read_yin(path):
    """Frequency and complex admittance from a freq_hz,re_y_s,im_y_s file."""
    path = Path(path)
    if not path.is_file():
        raise FilterError(f"{path}: no such Yin file")
    with path.open(newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or tuple(word.strip() for word in rows[0]) != YIN_HEADER:
        raise FilterError(f"{path}:1: header is not {','.join(YIN_HEADER)}")
    values = []
    for number, row in enumerate(rows[1:], 2):
        if not row or all(not word.strip() for word in row):
            continue
        if len(row) != 3:
            raise FilterError(f"{path}:{number}: expected 3 columns, got {len(row)}")
        try:
            values.append([float(word) for word in row])
        except ValueError as error:
            raise FilterError(f"{path}:{number}: not a row of numbers: {','.join(row)[:60]!r}") from error
    if len(values) < 2:
        raise FilterError(f"{path}: fewer than two data rows")
    data = np.array(values)
    if not np.all(np.isfinite(data)):
        raise FilterError(f"{path}: holds a value that is not finite")
    freq = data[:, 0]
    if np.any(np.diff(freq) <= 0):
        raise FilterError(f"{path}: frequencies do not rise")
    if freq[0] > BAND_HZ[0] or freq[-1] < BAND_HZ[1]:
        raise FilterError(f"{path}: covers {freq[0]:.4g} to {freq[-1]:.4g} Hz, not the band")
    return freq, data[:, 1] + 1j * data[:, 2]


def write_yin(path, freq, yin):
    with Path(path).open("w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(YIN_HEADER)
        for f, y in zip(freq, yin):
            writer.writerow([f"{f:.6e}", f"{y.real:.9e}", f"{y.imag:.9e}"])


# MIM sizing

def mim_side_um(capacitance):
    """Side of a square cap_cmim plate on the grid, nearest to capacitance."""
    a, p = CMIM_AREA_F_PER_UM2, 4 * CMIM_PERIMETER_F_PER_UM
    side = (-p + math.sqrt(p * p + 4 * a * capacitance)) / (2 * a)
    return round(side / GRID_UM) * GRID_UM


def mim_capacitance(width_um, length_um):
    return (CMIM_AREA_F_PER_UM2 * width_um * length_um
            + CMIM_PERIMETER_F_PER_UM * 2 * (width_um + length_um))


# fit

@dataclass
class Fit:
    l1: float
    c1: float
    c2: float
    trace: float
    l3: float
    mim: float
    worst_s11_db: dict
    pad_susceptance_s: float
    pad_readings_ohm: dict
    conductance_scale: dict
    met: bool
    iterations: int
    message: str
    mim_side_um: float = 0.0
    mim_drawn: float = 0.0
    start: dict = field(default_factory=dict)

    @property
    def worst_db(self):
        return max(self.worst_s11_db.values())


class _Problem:
    def __init__(self, freq, yin, readings, q):
        band = (freq >= BAND_HZ[0]) & (freq <= BAND_HZ[1])
        self.freq = np.union1d(np.linspace(*BAND_HZ, 76), freq[band])
        self.yin = np.interp(self.freq, freq, yin.real) + 1j * np.interp(self.freq, freq, yin.imag)
        self.yin_trim = complex(np.interp(TRIM_HZ, freq, yin.real), np.interp(TRIM_HZ, freq, yin.imag))
        if self.yin_trim.real <= 0:
            raise FilterError("core conductance at 6.5 GHz is not positive")
        self.readings = readings
        self.q = q

    def tank(self, freq, l3, mim):
        return inductor_admittance(freq, l3, self.q) + capacitor_admittance(freq, mim)

    def susceptance(self, x):
        l3, mim = x[4] * UNITS[4], x[5] * UNITS[5]
        return (self.tank(TRIM_HZ, l3, mim) + self.yin_trim).imag

    def scales(self, x):
        """Core conductance scale that gives each pad reading at 6.5 GHz."""
        l3, mim = x[4] * UNITS[4], x[5] * UNITS[5]
        fixed = self.tank(TRIM_HZ, l3, mim) + 1j * self.yin_trim.imag
        result = []
        for reading in self.readings:
            b = fixed.imag
            root = max(1 / reading ** 2 - 4 * b * b, 0.0)
            g = (1 / reading + math.sqrt(root)) / 2
            result.append((g - fixed.real) / self.yin_trim.real)
        return np.array(result)

    def s11(self, x):
        l1, c1, c2, trace, l3, mim = x * UNITS
        tank = self.tank(self.freq, l3, mim)
        out = []
        for scale in self.scales(x):
            pad = tank + scale * self.yin.real + 1j * self.yin.imag
            out.append(source_impedance_s11(self.freq, l1, c1, c2, BOND_WIRE_H + trace, pad, self.q))
        return np.array(out)

    def s11_db(self, x):
        return db(self.s11(x))


def fit(freq, yin, readings=PAD_READINGS_OHM, q=OFF_CHIP_Q, iterations=FIT_ITERATIONS):
    """Fit the filter to the core admittance yin(freq) and return a Fit."""
    freq = np.asarray(freq, dtype=float)
    yin = np.asarray(yin, dtype=complex)
    problem = _Problem(freq, yin, tuple(readings), q)
    limit_ms = SUSCEPTANCE_LIMIT_S * SUSCEPTANCE_MARGIN * 1e3

    # textbook start, with the core capacitance taken out of C3
    parts = synthesis()
    core_c = problem.yin_trim.imag / (2 * math.pi * TRIM_HZ)
    start = np.array([parts.l1, parts.c1, parts.c2, 0.0, parts.l3, max(parts.c3 - core_c, MIM_MIN_F)]) / UNITS
    start = np.clip(start, [b[0] for b in BOUNDS], [b[1] for b in BOUNDS])

    # minimax as a bound on every S11 point
    def objective(z):
        return z[-1]

    def objective_gradient(z):
        gradient = np.zeros_like(z)
        gradient[-1] = 1.0
        return gradient

    constraints = [
        {"type": "ineq", "fun": lambda z: z[-1] - problem.s11_db(z[:-1]).ravel()},
        {"type": "ineq", "fun": lambda z: np.array([limit_ms - 1e3 * problem.susceptance(z[:-1]),
                                                    limit_ms + 1e3 * problem.susceptance(z[:-1])])},
    ]
    z0 = np.append(start, problem.s11_db(start).max())
    solution = optimize.minimize(
        objective, z0, jac=objective_gradient, method="SLSQP",
        bounds=list(BOUNDS) + [(-60.0, 20.0)], constraints=constraints,
        options={"maxiter": iterations, "ftol": 1e-6},
    )
    x = np.clip(solution.x[:-1], [b[0] for b in BOUNDS], [b[1] for b in BOUNDS])

    s11 = problem.s11_db(x)
    worst = {reading: float(s11[index].max()) for index, reading in enumerate(problem.readings)}
    susceptance = float(problem.susceptance(x))
    scales = problem.scales(x)
    l1, c1, c2, trace, l3, mim = (float(value) for value in x * UNITS)
    tank = problem.tank(TRIM_HZ, l3, mim)
    pad_readings = {}
    for reading, scale in zip(problem.readings, scales):
        pad = tank + scale * problem.yin_trim.real + 1j * problem.yin_trim.imag
        pad_readings[reading] = float((1 / pad).real)
    if np.any(scales <= 0):
        raise FilterError("the fit needs a negative core conductance")
    side = mim_side_um(mim)
    met = max(worst.values()) <= S11_TARGET_DB and abs(susceptance) < SUSCEPTANCE_LIMIT_S
    return Fit(
        l1=l1, c1=c1, c2=c2, trace=trace, l3=l3, mim=mim,
        worst_s11_db=worst,
        pad_susceptance_s=susceptance,
        pad_readings_ohm=pad_readings,
        conductance_scale=dict(zip(problem.readings, (float(s) for s in scales))),
        met=bool(met),
        iterations=int(solution.nit),
        message=str(solution.message),
        mim_side_um=side,
        mim_drawn=mim_capacitance(side, side),
        start=dict(zip(NAMES, (float(value) for value in start * UNITS))),
    )


# netlists and report

def board_netlist(result, command, yin_path):
    return f"""* generated by {command}, do not edit
* fitted against Yin from {yin_path}

.subckt board_filter src pad
xl1 src 0 ind_q l={result.l1:.5g} q={OFF_CHIP_Q:g}
xc1 src 0 cap_q c={result.c1:.5g} q={OFF_CHIP_Q:g}
xc2 src mid cap_q c={result.c2:.5g} q={OFF_CHIP_Q:g}
* bond wire of {BOND_WIRE_H * 1e9:g} nH plus {result.trace * 1e9:.4f} nH of board trace
xl2 mid pad ind_q l={BOND_WIRE_H + result.trace:.5g} q={OFF_CHIP_Q:g}
.ends board_filter

.subckt downbond pad
xl3 pad 0 ind_q l={result.l3:.5g} q={OFF_CHIP_Q:g}
.ends downbond
"""


def mim_netlist(result, command, yin_path):
    side = f"{result.mim_side_um:.3f}u"
    return f"""* generated by {command}, do not edit
* fitted against Yin from {yin_path}, {result.mim_drawn * 1e15:.1f} fF at cap_typ

.subckt lna_pad_mim plus minus
xc1 plus minus cap_cmim w={side} l={side}
.ends lna_pad_mim
"""


def report(result, yin_path):
    lines = [
        f"Yin file          {yin_path}",
        f"L1                {result.l1 * 1e9:.4f} nH",
        f"C1                {result.c1 * 1e12:.4f} pF",
        f"C2                {result.c2 * 1e12:.4f} pF",
        f"trace             {result.trace * 1e9:.4f} nH (plus {BOND_WIRE_H * 1e9:g} nH bond wire)",
        f"L3                {result.l3 * 1e9:.4f} nH",
        f"MIM               {result.mim * 1e12:.4f} pF, cap_cmim {result.mim_side_um:.3f} um square, "
        f"{result.mim_drawn * 1e12:.4f} pF drawn",
    ]
    for reading, worst in result.worst_s11_db.items():
        lines.append(f"worst S11 {reading:g} ohm  {worst:.2f} dB "
                     f"(pad reads {result.pad_readings_ohm[reading]:.2f} ohm, "
                     f"core conductance x{result.conductance_scale[reading]:.4f})")
    lines.append(f"pad B at 6.5 GHz  {result.pad_susceptance_s * 1e3:.3f} mS")
    lines.append(f"fit               {result.iterations} iterations, {result.message}")
    if result.met:
        lines.append(f"targets met: S11 <= {S11_TARGET_DB:g} dB, |B| < {SUSCEPTANCE_LIMIT_S * 1e3:g} mS")
    else:
        lines.append(f"TARGET NOT MET: best worst-case S11 is {result.worst_db:.2f} dB against {S11_TARGET_DB:g} dB, "
                     f"|B| {abs(result.pad_susceptance_s) * 1e3:.3f} mS against {SUSCEPTANCE_LIMIT_S * 1e3:g} mS")
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    parser = argparse.ArgumentParser(prog="python -m joist_lna.filter",
                                     description="Fit the input filter to the core's Yin.")
    parser.add_argument("--yin", required=True, help="CSV of freq_hz,re_y_s,im_y_s at the rfin pin")
    parser.add_argument("--out-board", default="spice/board.spice")
    parser.add_argument("--out-mim", default="spice/input_mim.spice")
    parser.add_argument("--report")
    args = parser.parse_args(argv)

    try:
        freq, yin = read_yin(args.yin)
        result = fit(freq, yin)
    except FilterError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    command = " ".join(["python -m joist_lna.filter"] + argv)
    Path(args.out_board).write_text(board_netlist(result, command, args.yin))
    Path(args.out_mim).write_text(mim_netlist(result, command, args.yin))
    text = report(result, args.yin)
    if args.report:
        Path(args.report).write_text(f"generated by {command}\n{text}")
    print(text, end="")
    return 0 if result.met else 1


if __name__ == "__main__":
    sys.exit(main())
