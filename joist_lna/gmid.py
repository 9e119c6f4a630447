"""gm/ID, current density and fT tables of the sg13_lv devices, swept in ngspice.

Run through the sign-off command's gmid bench, which hands over the corner's
model header in SIGNOFF_HEADER; the tables land in build/gmid/<corner>/.
"""

import argparse
import os
from pathlib import Path

import numpy as np

from . import ngspice

LENGTHS_UM = (0.13, 0.2, 0.5)
WIDTH_UM = 10.0
FINGERS = 10
VDS = 0.6
COLUMNS = ("vgs", "id_a", "gm_s", "gds_s", "cgg_f", "ft_hz")


def deck(header, device, length_um):
    sign = -1 if device == "pmos" else 1
    inner = f"n.xm.nsg13_lv_{device}"
    params = " ".join(f"@{inner}[{name}]" for name in ("ids", "gm", "gds", "fug"))
    return f"""* gm/ID sweep of sg13_lv_{device}, L = {length_um} um
.include "{header}"
vd d 0 {sign * VDS}
vg g 0 0
xm d g 0 0 sg13_lv_{device} w={WIDTH_UM}u l={length_um}u ng={FINGERS}
.control
save {params}
dc vg 0 {sign * 1.2} {sign * 0.01}
wrdata sweep.txt {params}
.endc
.end
"""


def sweep(header, device, length_um, folder):
    folder = Path(folder)
    ngspice.run(deck(header, device, length_um), folder, f"{device}_{length_um}")
    vgs, values = ngspice.read_table(folder / "sweep.txt", 4)
    ids, gm, gds, ft = np.abs(values.real).T
    # PSP's own cgg leaves out the extrinsic overlap and fringe, which more than
    # triple the gate load of a short device, so take Cgg from its unity-gain frequency.
    cgg = gm / (2 * np.pi * ft)
    return np.column_stack([np.abs(vgs), ids, gm, gds, cgg, ft])


def derived(table):
    """gm/ID (1/V), ID/W (A/um), fT (Hz) and gm/gds for each row of a sweep."""
    vgs, ids, gm, gds, cgg, ft = table.T
    return {"vgs": vgs, "gm_id": gm / ids, "id_w": ids / WIDTH_UM,
            "ft": ft, "gm_gds": gm / gds, "cgg_w": cgg / WIDTH_UM}


def at_gm_id(table, gm_id):
    """Interpolate the derived figures at one gm/ID, on the strong-inversion side of the peak."""
    figures = derived(table)
    keep = figures["vgs"] > figures["vgs"][np.argmax(figures["gm_id"])]
    order = np.argsort(figures["gm_id"][keep])
    return {name: float(np.interp(gm_id, figures["gm_id"][keep][order], values[keep][order]))
            for name, values in figures.items()}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--out", default=None)
    args = parser.parse_args()
    if not args.header:
        raise SystemExit("gmid: no model header (SIGNOFF_HEADER is unset)")
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    out = Path(args.out or f"build/gmid/{corner}")
    out.mkdir(parents=True, exist_ok=True)
    work = Path(os.environ.get("SIGNOFF_DIR", out))
    for device in ("nmos", "pmos"):
        for length in LENGTHS_UM:
            table = sweep(args.header, device, length, work)
            name = f"{device}_l{length:g}".replace(".", "p")
            np.savetxt(out / f"{name}.csv", table, delimiter=",", header=",".join(COLUMNS), comments="")
            for gm_id in (6, 8, 10, 12, 15):
                point = at_gm_id(table, gm_id)
                print(f"{name}_gmid{gm_id}: vgs {point['vgs']:.3f} V, ID/W {point['id_w'] * 1e6:.2f} uA/um, "
                      f"fT {point['ft'] / 1e9:.1f} GHz, gm/gds {point['gm_gds']:.1f}, Cgg/W {point['cgg_w'] * 1e15:.3f} fF/um")


if __name__ == "__main__":
    main()
