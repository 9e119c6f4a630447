"""The constant-gm cell's right state, as limits that every bench starting from an operating point checks.

Benches share no results, so the right state's current is written here from the
cell-state record (`make cell-states`, doc/cell_states.txt): for each process
and temperature, the least and the most cell current of the right state over
the supply range. A bench whose operating point puts the cell outside that band,
widened by MISMATCH for the fixed-seed mismatch samples, has solved a false
state and fails.
"""

import math
import os

# Right state's cell current (uA) at 1.14 to 1.26 V, typed in from the cell-state record
# (`make cell-states`), which lists no other state at any of these points.
RIGHT_STATE_UA = {
    ("tt", -40.0): (88.116, 88.808),
    ("tt", 27.0): (96.281, 96.974),
    ("tt", 120.0): (114.250, 115.170),
    ("ss", -40.0): (73.928, 74.442),
    ("ss", 27.0): (81.205, 81.769),
    ("ss", 120.0): (97.160, 97.998),
    ("ff", -40.0): (104.210, 105.110),
    ("ff", 27.0): (113.680, 114.500),
    ("ff", 120.0): (134.730, 135.760),
}
MISMATCH = 0.20  # 20 mismatch samples at tt spread the 27 C current from -13.6% to +9.2%

# the cell's reference device inside the bias block, whose drain current is the cell current
DEVICE = "xcn1"
KIND = "nsg13_lv_nmos"


class CellStateError(ValueError):
    pass


def vector(path="xdut.xbias"):
    """The ngspice vector of the cell current for the bias instance at path."""
    return f"@n.{path}.{DEVICE}.{KIND}[ids]"


def between(cold, hot, share):
    # Equal ends are returned as they are, so that an open bound (inf) stays open.
    return cold if cold == hot else cold + share * (hot - cold)


def band(process, temp, states=None, mismatch=None):
    """(low, high) cell current in amperes that the right state can take at this process and temperature.

    Between the recorded temperatures the band is interpolated linearly; outside
    them there is no record, which is an error.
    """
    states = RIGHT_STATE_UA if states is None else states
    mismatch = MISMATCH if mismatch is None else mismatch
    if not isinstance(temp, (int, float)) or not math.isfinite(temp):
        raise CellStateError(f"temperature {temp!r} is not a number")
    points = sorted((each_temp, limits) for (each_process, each_temp), limits in states.items()
                    if each_process == process)
    if not points:
        raise CellStateError(f"the cell-state record has no process {process!r}")
    for each_temp, (low, high) in points:
        if not (math.isfinite(low) and 0 <= low < high):
            raise CellStateError(f"the cell-state record of {process} at {each_temp:g} C holds the band "
                                 f"{low!r} to {high!r} uA")
    if not points[0][0] <= temp <= points[-1][0]:
        raise CellStateError(f"the cell-state record of {process} covers {points[0][0]:g} to {points[-1][0]:g} C, "
                             f"not {temp:g} C")

    for (cold, cold_limits), (hot, hot_limits) in zip(points, points[1:] + points[-1:]):
        if cold <= temp <= hot:
            share = 0.0 if hot == cold else (temp - cold) / (hot - cold)
            low = between(cold_limits[0], hot_limits[0], share)
            high = between(cold_limits[1], hot_limits[1], share)
            return low * (1 - mismatch) * 1e-6, high * (1 + mismatch) * 1e-6
    raise CellStateError(f"no band for {process} at {temp:g} C")


def check(current, process, temp, where="the operating point", states=None):
    """Raise CellStateError unless the cell current lies in the right state's band."""
    if isinstance(current, bool) or not isinstance(current, (int, float)) or not math.isfinite(current):
        raise CellStateError(f"cell current at {where} is not a number: {current!r}")
    low, high = band(process, temp, states)
    if not low <= current <= high:
        raise CellStateError(f"cell current {current * 1e6:.4g} uA at {where} lies outside the right state's "
                             f"{low * 1e6:.4g} to {high * 1e6:.4g} uA ({process}, {temp:g} C): a false state")


def process(environ=os.environ):
    """The corner's process as the sign-off command names it (tt, ss or ff)."""
    name = environ.get("SIGNOFF_PROCESS", "")
    if not name:
        raise CellStateError("SIGNOFF_PROCESS is not set; run the bench through the sign-off command")
    return name
