"""Drawn core of joist-lna: the kit's PCells, placed and wired with gdstk."""

import math
import os
import sys
from pathlib import Path

import gdstk

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
sys.path += [str(KIT / "python"), str(KIT / "python" / "pycell4klayout-api" / "source" / "python")]
import klayout.db as kdb  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "gds"

# device sizes, as in spice/lna_cg.spice and spice/lna_cs.spice (um)
MOS = {"m1": (40, 20), "m2": (200, 100), "m2c": (200, 100), "m3": (80, 40)}  # w, fingers
LENGTH = 0.13
RL_UNIT = (1.5, 78)  # rsil w, l
R3 = (4, 1.5)  # rppd w, l
RB = (0.5, 19)  # rppd w, l, the three bias feeds
MIM = {"c1": 20, "c2": 36, "c3": 26, "cc": 30}  # square plates

# nets of each MOS: source, gate, drain
NETS = {"m1": ("rfin", "g1", "d1"), "m2": ("vss", "g2", "bleed"),
        "m2c": ("bleed", "vcas", "d2"), "m3": ("vss", "g3", "d3")}
RL_ORDER = ["dummy", "rl2", "rl1", "rl2", "rl2", "dummy"]

LAYER = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "mim": (36, 0),
         "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0),
         "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0),
         "metal5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0)}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1"]
# cut above each metal: layer, size, space, enclosure
CUTS = {"metal1": ("via1", 0.19, 0.29, 0.06), "metal2": ("via2", 0.19, 0.29, 0.06),
        "metal3": ("via3", 0.19, 0.29, 0.06), "metal4": ("via4", 0.19, 0.29, 0.06),
        "metal5": ("topvia1", 0.42, 0.42, 0.42)}
GRID = 0.005
BUS = 0.6  # width of a bus or a gate wire
PITCH = 2.6  # bus to bus
GAP = PITCH - BUS
DROP = 0.6  # width of a drop from a strap to its bus
SLOT = 1.2  # pitch of the drop positions
SPREAD = {"S": 6.0, "D": 6.0, "G": 12.0}  # least distance between two drops of one terminal in a block
PAD_CUT = (0.1, 0.035)  # via enclosure on a resistor pad, 0.26 um high on rsil

top = gdstk.Cell("lna_core")
library = gdstk.Library("lna_core")
cells = {}


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def pcell(kind, **params):
    """One PCell of SG13_dev, generated alone and written as its own GDS cell."""
    name = kind + "_" + "_".join(f"{key}{value}" for key, value in params.items()).replace(".", "p")
    if name in cells:
        return cells[name]
    layout = kdb.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    variant = layout.create_cell(kind, "SG13_dev", {key: (f"{value}u" if key in "wl" else str(value))
                                                    for key, value in params.items()})
    if variant is None:
        raise SystemExit(f"layout: the kit has no PCell {kind}")
    cell = layout.create_cell(name)
    cell.insert(kdb.CellInstArray(variant.cell_index(), kdb.Trans()))
    cell.flatten(True)
    path = OUT / "cells" / f"{name}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    options = kdb.SaveLayoutOptions()
    options.select_cell(cell.cell_index())
    layout.write(str(path), options)
    read = {each.name: each for each in gdstk.read_gds(str(path)).cells}[name]
    library.add(read)
    cells[name] = read
    return read


def boxes(cell, layer, at=(0, 0)):
    """Bounding boxes of a cell's polygons on one layer, moved to `at`."""
    found = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == LAYER[layer]:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append((snap(x0 + at[0]), snap(y0 + at[1]), snap(x1 + at[0]), snap(y1 + at[1])))
    return sorted(found)


def place(cell, x, y):
    (x0, y0), _ = cell.bounding_box()
    origin = (snap(x - x0), snap(y - y0))
    top.add(gdstk.Reference(cell, origin))
    return origin


def extent(cell):
    (x0, y0), (x1, y1) = cell.bounding_box()
    return snap(x1 - x0), snap(y1 - y0)


def rect(layer, box):
    x0, y0, x1, y1 = (snap(value) for value in box)
    layer, datatype = LAYER[layer]
    top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))


def cuts(layer, box, size, space, enclosure):
    """An array of cuts centred in box, at least `enclosure` inside its edges."""
    enclose_x, enclose_y = enclosure if isinstance(enclosure, tuple) else (enclosure, enclosure)
    x0, y0, x1, y1 = box
    spans = []
    for low, high, margin in ((x0, x1, enclose_x), (y0, y1, enclose_y)):
        count = int((high - low - 2 * margin + space + 1e-9) // (size + space))
        while True:
            total = count * size + (count - 1) * space
            start = math.ceil((low + (high - low - total) / 2) / GRID - 1e-6) * GRID
            if count < 1:
                raise SystemExit(f"layout: no room for {layer} in {box}")
            if start + total <= high - margin + 1e-6:
                break
            count -= 1
        spans.append([start + index * (size + space) for index in range(count)])
    for x in spans[0]:
        for y in spans[1]:
            rect(layer, (x, y, x + size, y + size))


def stack(box, low, high, enclosure=None):
    """Metal on every layer from low to high over box, with the vias between."""
    layers = METALS[METALS.index(low):METALS.index(high) + 1]
    for metal in layers:
        rect(metal, box)
    for metal in layers[:-1]:
        cut, side, space, margin = CUTS[metal]
        cuts(cut, box, side, space, margin if enclosure is None or cut == "topvia1" else enclosure)


def pad_stack(pad, high, enclosure):
    """Stack on a resistor's Metal1 pad, with the metals above it grown to a legal area."""
    stack(pad, "metal1", high, enclosure)
    for metal in METALS[1:METALS.index(high) + 1]:
        rect(metal, (pad[0] - 0.15, pad[1] - 0.15, pad[2] + 0.15, pad[3] + 0.15))


def label(net, metal, box):
    layer, _ = LAYER[metal]
    rect(metal, box)
    top.add(gdstk.rectangle(box[:2], box[2:], layer=layer, datatype=2))
    top.add(gdstk.Label(net, ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2), layer=layer, texttype=25))


def mos(device, fingers, x, y, ground=None):
    """A block of `fingers` gates, source on Metal2 low over the fingers, drain on Metal3 high, gate bar above.

    A grounded block has no source strap because its source strips run straight down into the substrate rail.
    """
    width, total = MOS[device]
    finger = width / total
    cell = pcell("nmos", w=f"{fingers * finger:g}", l=LENGTH, ng=fingers)
    at = place(cell, x, y)
    strips = boxes(cell, "metal1", at)
    gates = boxes(cell, "poly", at)
    x0, x1 = at[0], at[0] + extent(cell)[0]
    base = at[1]
    nets = dict(zip("SGD", NETS[device]))
    top_end = gates[0][3]
    straps = {"S": (x0, base + 0.05, x1, base + 0.45),
              "D": (x0, base + finger - 1.0, x1, base + finger - 0.4),
              "G": (gates[0][0] - 0.07, top_end + 0.02, gates[-1][2] + 0.07, top_end + 0.32)}

    # drain strips up to the Metal3 strap
    for strip in strips[1::2]:
        centre = (strip[0] + strip[2]) / 2
        pad = (centre - 0.125, straps["D"][1], centre + 0.125, straps["D"][3])
        for metal, cut in (("metal1", "via1"), ("metal2", "via2")):
            rect(metal, pad)
            cuts(cut, pad, 0.19, 0.29, (0.02, 0.06))
    rect("metal3", straps["D"])

    # source strips onto the Metal2 strap, or down into the rail
    if nets["S"] == "vss":
        rect("metal1", (x0, ground, x1, base - 0.25))
        for strip in strips[0::2]:
            rect("metal1", (strip[0], base - 0.25, strip[2], strip[1] + 0.1))
    else:
        for strip in strips[0::2]:
            centre = (strip[0] + strip[2]) / 2
            pad = (centre - 0.125, straps["S"][1], centre + 0.125, straps["S"][3])
            rect("metal1", pad)
            cuts("via1", pad, 0.19, 0.29, (0.02, 0.06))
        rect("metal2", straps["S"])

    # gate bar over the finger ends, left on Metal1 and tapped where a drop leaves
    rect("poly", (gates[0][0] - 0.12, top_end, gates[-1][2] + 0.12, top_end + 0.34))
    for gate in gates:
        centre = (gate[0] + gate[2]) / 2
        rect("cont", (centre - 0.08, top_end + 0.09, centre + 0.08, top_end + 0.25))
    rect("metal1", straps["G"])
    return {"box": (x0, base - 0.18, x1, top_end + 0.34), "straps": straps, "nets": nets,
            "levels": {"S": "metal2", "D": "metal3", "G": "metal1"}}


def rail(x0, x1, y):
    """Substrate tie under a row, with Metal2 over it."""
    cell = pcell("ptap1", w=f"{snap(x1 - x0):g}", l=1)
    at = place(cell, x0, y)
    strap = (x0, at[1] + 0.1, x1, at[1] + 0.9)
    rect("metal2", strap)
    cuts("via1", (x0 + 0.2, strap[1], x1 - 0.2, strap[3]), 0.19, 0.29, 0.06)
    return strap


def row(blocks, x, y, ground=None):
    """Blocks left to right from x, with their gate fingers starting at y."""
    placed = []
    for device, fingers in blocks:
        block = mos(device, fingers, x, y - 0.18, ground)
        placed.append(block)
        x = block["box"][2] + 1.2
    return placed


def on_slot(x):
    """First drop position at or right of x; every row shares one grid of positions."""
    return snap(math.ceil(x / SLOT - 1e-6) * SLOT)


def taps(blocks, nets):
    """Drop positions of each block for the nets that leave it, cycling through them, spaced by SPREAD."""
    found = []
    for block in blocks:
        leaving = [terminal for terminal in "SDG" if block["nets"][terminal] in nets]
        x0, x1 = block["box"][0], block["box"][2]
        slot = on_slot(x0 + 0.3)
        index = 0
        last = {}
        while slot + DROP <= x1 - 0.3:
            terminal = leaving[index % len(leaving)]
            if slot - last.get(terminal, -SPREAD[terminal]) >= SPREAD[terminal] - 1e-6:
                found.append((block["nets"][terminal], block["straps"][terminal], slot, block["levels"][terminal]))
                last[terminal] = slot
            slot = snap(slot + SLOT)
            index += 1
        if len(last) < len(leaving):
            raise SystemExit("layout: a block is too narrow for its drops")
    return found


def channel(y, order, drops, reach=None, lifted=()):
    """Metal4 buses from y upwards in the given order, joined to their straps by Metal3 drops.

    A lifted net drops on Metal4 to cross another net's drain strap on Metal3, so its bus must come first.
    """
    reach = reach or {}
    buses = {}
    for index, net in enumerate(order):
        low = y + GAP + index * PITCH
        xs = [slot for each, _, slot, _ in drops if each == net] + list(reach.get(net, []))
        buses[net] = (min(xs) - 0.2, low, max(xs) + DROP + 0.2, low + BUS)
    for net, strap, slot, level in drops:
        bus = buses[net]
        foot = (slot, strap[1], slot + DROP, strap[3])
        if level == "metal1":
            rect("metal2", foot)
            cuts("via1", foot, 0.19, 0.29, (0.06, 0.035))
        if level in ("metal1", "metal2"):
            cuts("via2", foot, 0.19, 0.29, (0.06, 0.035))
        metal = "metal4" if net in lifted else "metal3"
        if metal == "metal4":
            rect("metal3", foot)
            cuts("via3", foot, 0.19, 0.29, (0.06, 0.06))
        rect(metal, (slot, min(strap[1], bus[1]), slot + DROP, max(strap[3], bus[3])))
        if metal == "metal3":
            cuts("via3", (slot, bus[1], slot + DROP, bus[3]), 0.19, 0.29, (0.06, 0.06))
    for bus in buses.values():
        rect("metal4", bus)
    return buses, y + len(order) * PITCH + GAP


def riser(bus, x, y1, width=DROP):
    """Metal3 from a bus up (or down) to y1 at x."""
    rect("metal3", (x, min(bus[1], y1), x + width, max(bus[3], y1)))
    cuts("via3", (x, bus[1], x + width, bus[3]), 0.19, 0.29, 0.06)


def resistor(kind, dims, x, y):
    """A resistor PCell with its lower left at (x, y); returns its two Metal1 pads, the lower first."""
    cell = pcell(kind, w=dims[0], l=dims[1])
    at = place(cell, x, y)
    width, height = extent(cell)
    return sorted(boxes(cell, "metal1", at), key=lambda box: box[1]), (x, y, x + width, y + height)


def capacitor(side, x, y):
    """A MIM with its Metal5 plate's lower left at (x, y); returns the MIM, Metal5 and TopMetal1 boxes."""
    cell = pcell("cmim", w=side, l=side)
    at = place(cell, x, y)
    return boxes(cell, "mim", at)[0], boxes(cell, "metal5", at)[0], boxes(cell, "topmetal1", at)[0]


def main():
    finger = {device: width / total for device, (width, total) in MOS.items()}
    if finger["m1"] != finger["m2"]:
        raise SystemExit("layout: M1 and M2 must share one unit finger")
    half, outer = MOS["m1"][1] // 2, MOS["m2"][1] // 4
    if 2 * half != MOS["m1"][1]:
        raise SystemExit("layout: M1 needs an even number of fingers")

    # pad-side MIMs, C2 below C3
    _, c2_plate, c2_top = capacitor(MIM["c2"], 0, 0)
    _, c3_plate, c3_top = capacitor(MIM["c3"], 0, c2_plate[3] + 2.0)
    column = snap(c2_plate[2] + 3.0)
    lane = {"g2": column + 0.4, "g1": column + 2.0}
    inner = snap(column + 3.6)

    # rows and channels, bottom up
    rail_a_y = 0.0
    row_a_y = rail_a_y + 1.0 + 0.8
    pattern = [("m2", outer), ("m1", half), ("m2", MOS["m2"][1] - 2 * outer), ("m1", half), ("m2", outer)]
    row_a = row(pattern, inner, row_a_y, rail_a_y + 0.5)
    channel_a_y = row_a[0]["box"][3] + 0.8 - GAP
    order_a = ["rfin", "g2", "g1", "d1", "bleed"]
    row_b_y = channel_a_y + len(order_a) * PITCH + GAP + 0.8 + 0.18
    row_b = row([("m2c", MOS["m2c"][1])], inner, row_b_y)
    channel_b_y = row_b[0]["box"][3] + 0.8 - GAP
    order_b = ["d2", "vcas"]
    rail_c_y = channel_b_y + len(order_b) * PITCH + GAP + 0.4
    row_c_y = rail_c_y + 1.0 + 0.8
    row_c = row([("m3", MOS["m3"][1])], inner, row_c_y, rail_c_y + 0.5)
    channel_c_y = row_c[0]["box"][3] + 0.8 - GAP
    order_c = ["d3", "g3"]
    channel_c_top = channel_c_y + len(order_c) * PITCH + GAP
    rows_end = max(block["box"][2] for block in row_a + row_b + row_c)

    # ground: rails under rows A and C, joined by a trunk right of the rows
    trunk_x = snap(rows_end + 1.5)
    trunk = (trunk_x, rail_a_y, trunk_x + 2.0, 0)
    rail_a = rail(column, trunk[2], rail_a_y)
    rail(inner, trunk[2], rail_c_y)
    label("vss", "metal2", (column + 0.5, rail_a[1], column + 1.5, rail_a[3]))

    # band above the rows: bias feeds, C1 and R3; CC above them
    feed_y = snap(max(channel_c_top + 0.5, c3_plate[1] + 1.0))
    wires = {"g2": feed_y, "g1": feed_y + PITCH, "g3": feed_y + 2 * PITCH}
    band_y = snap(feed_y + 6.5)
    feeds = {}
    for index, net in enumerate(["g1", "g2", "g3"]):
        feeds[net], _ = resistor("rppd", RB, inner + 0.5 + 2.0 * index, band_y)
    gate_stack_x = snap(feeds["g3"][0][2] + 1.5)
    _, c1_plate, c1_top = capacitor(MIM["c1"], gate_stack_x + 2.0 + 1.2, band_y)
    r3_pads, r3_box = resistor("rppd", R3, c1_plate[2] + 1.5, band_y + 4.0)
    d3_x = on_slot(r3_box[0] + 1.0)
    cc_y = snap(max(c1_plate[3], feeds["g1"][1][3], r3_box[3]) + 4.0)
    cc_x = snap(max(trunk[2] + 0.5 - (MIM["cc"] + 1.2), r3_box[2] + 1.0))
    _, cc_plate, cc_top = capacitor(MIM["cc"], cc_x, cc_y)
    vcas_x = on_slot(max(cc_top[0] + 1.0, r3_box[2] + 1.5))
    trunk = (trunk[0], trunk[1], trunk[2], cc_plate[1] - 1.0)

    # load array, dummies at both ends, with its lower pads level with the d1 bus
    d2_x = snap(trunk[2] + 1.0)
    array_x = snap(d2_x + 0.8 + 1.5)
    d1_bus_y = channel_a_y + GAP + PITCH * order_a.index("d1")
    units = []
    x = array_x
    for kind in RL_ORDER:
        pads, box = resistor("rsil", RL_UNIT, x, d1_bus_y + BUS / 2 - 0.33)
        units.append((kind, pads, box))
        x = box[2] + 1.2
    edge = snap(x - 1.2 + 1.0)

    # channel A: row A up, row B's sources down
    drops_a = [tap for tap in taps(row_a, order_a) + taps(row_b, ["bleed"]) if tap[0] in order_a]
    rl1_pad = next(pads[0] for kind, pads, _ in units if kind == "rl1")
    buses_a, _ = channel(channel_a_y, order_a, drops_a,
                         {"g2": [lane["g2"], c2_plate[2] - 0.8], "g1": [lane["g1"]], "d1": [edge - DROP]},
                         lifted=["rfin"])

    # channel B: M2C drain and gate
    drops_b = [tap for tap in taps(row_b, order_b + ["bleed"]) if tap[0] in order_b]
    buses_b, _ = channel(channel_b_y, order_b, drops_b, {"d2": [d2_x], "vcas": [vcas_x]})

    # channel C: M3 drain and gate
    buses_c, _ = channel(channel_c_y, order_c, taps(row_c, order_c),
                         {"d3": [d3_x], "g3": [feeds["g3"][0][0]]})

    # rfin: C2's top plate out to a stack on the rfin bus, and on to C3's
    bus = buses_a["rfin"]
    landing = (bus[0], bus[1] - 0.6, bus[0] + 2.0, bus[3] + 0.6)
    cuts("via4", (landing[0], bus[1], landing[2], bus[3]), 0.19, 0.29, 0.06)
    rect("metal5", landing)
    cuts("topvia1", landing, 0.42, 0.42, 0.42)
    rect("topmetal1", (c2_top[2] - 2.0, landing[1], landing[2], landing[3]))
    rect("topmetal1", (c2_top[0] + 2.0, c2_top[3] - 2.0, c2_top[0] + 4.0, c3_top[1] + 2.0))
    label("rfin", "topmetal1", (c2_top[0] + 1.0, c2_top[1] + 10.0, c2_top[0] + 3.0, c2_top[1] + 12.0))

    # g2: bus onto C2's bottom plate, and up the lane to its feed
    bus = buses_a["g2"]
    tab = (c2_plate[2] - 0.6, bus[1], c2_plate[2] + 1.2, bus[3])
    rect("metal5", tab)
    cuts("via4", (c2_plate[2] + 0.1, bus[1], tab[2], bus[3]), 0.19, 0.29, 0.06)

    # feeds and gate wires above the rows
    for net in ("g1", "g2"):
        riser(buses_a[net], lane[net], wires[net] + BUS)
        wire = (lane[net], wires[net], feeds[net][0][2] if net == "g2" else gate_stack_x + 2.0, wires[net] + BUS)
        rect("metal4", wire)
        cuts("via3", (lane[net], wire[1], lane[net] + DROP, wire[3]), 0.19, 0.29, 0.06)
        pad = feeds[net][0]
        rect("metal3", (pad[0], wire[1], pad[2], pad[3]))
        pad_stack(pad, "metal3", PAD_CUT)
        cuts("via3", (pad[0], wire[1], pad[2], wire[3]), 0.19, 0.29, (0.06, 0.06))
    pad = feeds["g3"][0]
    g3_x = on_slot(pad[0])
    riser(buses_c["g3"], g3_x, pad[3])
    pad_stack(pad, "metal3", PAD_CUT)
    rect("metal3", (pad[0] - 0.15, pad[1] - 0.15, g3_x + DROP, pad[3] + 0.15))
    wire = (c3_plate[2] - 0.6, wires["g3"], g3_x + DROP, wires["g3"] + BUS)
    rect("metal4", wire)
    cuts("via3", (g3_x, wire[1], g3_x + DROP, wire[3]), 0.19, 0.29, (0.06, 0.06))
    cuts("via4", (c3_plate[2] + 0.1, wire[1], c3_plate[2] + 1.2, wire[3]), 0.19, 0.29, 0.06)
    rect("metal5", (c3_plate[2] - 0.6, wire[1], c3_plate[2] + 1.2, wire[3]))
    for net, pads in feeds.items():
        pad_stack(pads[1], "metal2", PAD_CUT)
        label("v" + net, "metal2", pads[1])

    # g1 onto C1's top plate
    wire = wires["g1"]
    landing = (gate_stack_x, wire, gate_stack_x + 2.0, wire + 2.0)
    stack(landing, "metal4", "topmetal1")
    middle = (c1_top[1] + c1_top[3]) / 2
    rect("topmetal1", (gate_stack_x, wire, gate_stack_x + 2.0, middle + 1.0))
    rect("topmetal1", (gate_stack_x, middle - 1.0, c1_top[0] + 2.0, middle + 1.0))

    # d3: bus up to C1's bottom plate and R3
    bus = buses_c["d3"]
    riser(bus, d3_x, r3_pads[0][3])
    tab_y = band_y + 1.0
    rect("metal5", (c1_plate[2] - 0.6, tab_y, d3_x + 0.8, tab_y + 1.2))
    stack((d3_x, tab_y, d3_x + 0.8, tab_y + 1.2), "metal3", "metal5")
    pad_stack(r3_pads[0], "metal3", PAD_CUT)
    label("vdd", "metal1", r3_pads[1])

    # vcas up to CC's top plate, CC's bottom plate on the trunk
    bus = buses_b["vcas"]
    landing = (vcas_x - 0.6, cc_plate[1] - 3.0, vcas_x + 1.4, cc_plate[1] - 1.0)
    riser(bus, vcas_x, landing[3])
    stack(landing, "metal3", "topmetal1")
    rect("topmetal1", (landing[0], landing[1], landing[2], cc_top[1] + 2.0))
    label("vcas", "topmetal1", landing)
    landing = (trunk[0], trunk[3] - 2.0, trunk[2], trunk[3])
    stack(landing, "metal2", "metal5")
    rect("metal5", (landing[0], landing[1], landing[2], cc_plate[1] + 0.6))

    # load array ends
    rl2 = [pads for kind, pads, _ in units if kind == "rl2"]
    low, high = rl1_pad, next(pads[1] for kind, pads, _ in units if kind == "rl1")
    strap_d2 = (d2_x, units[0][2][1] - 1.6, edge, units[0][2][1] - 0.8)
    strap_top2 = (units[1][2][0], high[3] + 1.0, edge, high[3] + 1.8)
    rect("metal2", strap_d2)
    rect("metal2", strap_top2)
    for pads in rl2:
        for pad, strap in ((pads[0], strap_d2), (pads[1], strap_top2)):
            pad_stack(pad, "metal2", PAD_CUT)
            rect("metal2", (pad[0] + 0.5, min(pad[1], strap[1]), pad[2] - 0.5, max(pad[3], strap[3])))
    pad_stack(low, "metal4", PAD_CUT)
    pad_stack(high, "metal3", PAD_CUT)
    rect("metal3", (high[0], high[1] - 0.37, edge, high[3] + 0.37))
    riser(buses_b["d2"], d2_x, strap_d2[1])
    cuts("via2", (d2_x, strap_d2[1], d2_x + DROP, strap_d2[3]), 0.19, 0.29, 0.06)

    # dummies shorted to ground by Metal1 straps past both ends of the array
    bottom = units[0][2][1] - 3.0
    upper = high[3] + 2.6
    for y in (bottom, upper):
        rect("metal1", (trunk[0], y, units[-1][2][2], y + 0.8))
        cuts("via1", (trunk[0], y, trunk[2], y + 0.8), 0.19, 0.29, 0.06)
    for kind, pads, box in units:
        if kind == "dummy":
            rect("metal1", (pads[0][0] + 0.5, bottom, pads[0][2] - 0.5, pads[0][3]))
            rect("metal1", (pads[1][0] + 0.5, pads[1][1], pads[1][2] - 0.5, upper + 0.8))
    rect("metal2", (trunk[0], trunk[1], trunk[2], upper + 0.8))
    label("d1", "metal4", (edge - 1.0, buses_a["d1"][1], edge, buses_a["d1"][3]))
    label("d2", "metal2", (edge - 1.0, strap_d2[1], edge, strap_d2[3]))
    label("top1", "metal3", (edge - 1.0, high[1] - 0.37, edge, high[3] + 0.37))
    label("top2", "metal2", (edge - 1.0, strap_top2[1], edge, strap_top2[3]))
    bus = buses_a["bleed"]
    label("bleed", "metal4", (bus[2] - 1.0, bus[1], bus[2], bus[3]))

    OUT.mkdir(parents=True, exist_ok=True)
    library.add(top)
    library.write_gds(str(OUT / "lna_core.gds"))
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"layout: build/gds/lna_core.gds, {x1 - x0:.1f} x {y1 - y0:.1f} um")


if __name__ == "__main__":
    main()
