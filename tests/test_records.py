import json
import math
from pathlib import Path

import numpy as np
import pytest

from joist_lna import ngspice, records
from joist_lna.records import RecordError

CASES = Path(__file__).parent / "cases"
BOLTZMANN = 1.380649e-23


# noise table of known shares

KNOWN_GROUPS = {"source": 25.0, "m2": 12.0, "rl1": 10.0, "m1": 9.0, "buffer": 8.5, "filter": 8.0, "rl2": 6.0,
                "other": 5.0, "m3": 4.0, "r3": 3.5, "feeds": 3.0, "spirals": 2.5, "bias": 2.0, "m2c": 1.5}


def test_known_table():
    point = records.breakdown(CASES / "noise_known.raw", 3.1e9)
    assert list(point["groups"]) == list(KNOWN_GROUPS)
    for key, share in KNOWN_GROUPS.items():
        assert point["groups"][key] == pytest.approx(share, abs=1e-9)
    assert sum(point["groups"].values()) == pytest.approx(100, abs=1e-9)
    assert point["nf_db"] == pytest.approx(10 * math.log10(4), abs=1e-6)


def test_devices_are_summed_by_instance():
    devices = records.breakdown(CASES / "noise_known.raw", 3.1e9)["devices"]
    assert list(devices)[:3] == ["rs", "xdut.xcore.xcs.xm2", "xdut.xcore.xcg.xrl1"]
    assert devices["xfilt.xl1"] == pytest.approx(6.0, abs=1e-9)
    assert devices["xdut.xcore.xcg.xm1"] == pytest.approx(9.0, abs=1e-9)


def test_parts_of_a_device_are_not_counted_again():
    _, names, values = records.read_raw(CASES / "noise_known.raw")
    devices, total = records.device_noise(names, values[0])
    assert total == pytest.approx(1e-16, rel=1e-12)
    assert "rs_thermal" not in devices and "rs" in devices
    assert devices["xdut.xcore.xcg.xm1.nsg13_lv_nmos"] == pytest.approx(9e-18, rel=1e-12)


def test_output_noise_twice_the_devices():
    with pytest.raises(RecordError, match=r"add up to 25\.000%"):
        records.breakdown(CASES / "noise_doubled.raw", 3.1e9)


def test_noise_figure_disagrees_with_the_source_share():
    with pytest.raises(RecordError, match="from the source's share"):
        records.breakdown(CASES / "noise_nf_off.raw", 3.1e9)


def test_shares_in_either_order():
    devices = {"rs": 3.0, "xdut.xcore.xcs.xm2c.nsg13_lv_nmos": 1.0, "xdut.xcore.xcs.xm2.nsg13_lv_nmos": 4.0}
    groups = records.GROUPS[:1] + tuple(group for group in records.GROUPS if group[0] in ("m2", "m2c"))
    forward = records.shares(devices, 8.0, groups)
    backward = records.shares(dict(reversed(devices.items())), 8.0, groups)
    assert list(forward.items()) == list(backward.items())
    assert forward == pytest.approx({"m2": 50.0, "source": 37.5, "m2c": 12.5, "other": 0.0})


@pytest.mark.parametrize("path, group", [
    ("rs", "source"), ("rt0", "other"), ("xfilt.xc2.r1", "filter"), ("xdown.xl3.r2", "filter"),
    ("xdut.xcore.xcs.xm2.nsg13_lv_nmos", "m2"), ("xdut.xcore.xcs.xm2c.nsg13_lv_nmos", "m2c"),
    ("xdut.xcore.xcg.xm1.nsg13_lv_nmos", "m1"), ("xdut.xbias.xm1rep.nsg13_lv_nmos", "bias"),
    ("xdut.xcore.xcs.xrl2b.nr1", "rl2"), ("xdut.xcore.xcs.xrb2.nr1", "feeds"), ("xdut.xbuf.xrp.nr1", "buffer"),
    ("xdut.xse2.r1", "spirals"), ("xdut.xmim.xc1.r1", "other"),
])
def test_groups(path, group):
    assert records.group_of(path) == group


def test_overlapping_groups():
    groups = (("m2", "M2", ("xdut.xcore.xcs.xm2",)), ("core", "core", ("xdut.xcore*",)))
    with pytest.raises(RecordError, match="falls in the groups m2, core"):
        records.group_of("xdut.xcore.xcs.xm2.nsg13_lv_nmos", groups)


def test_instance_of_a_vector():
    assert records.instance("onoise_rs") == "rs"
    assert records.instance("onoise_r1") == "r1"
    assert records.instance("onoise_r.xfilt.xl1.r1") == "xfilt.xl1.r1"
    assert records.instance("onoise_n.xdut.xbuf.xmp.nsg13_lv_nmos") == "xdut.xbuf.xmp.nsg13_lv_nmos"


# noise inputs that must fail

def test_device_missing():
    with pytest.raises(RecordError, match="no noise from m2c"):
        records.breakdown(CASES / "noise_no_m2c.raw", 3.1e9)


def test_garbled_raw():
    with pytest.raises(RecordError, match="not a number"):
        records.read_raw(CASES / "noise_garbled.raw")


def test_raw_cut_short():
    with pytest.raises(RecordError, match="values, not 1 points"):
        records.read_raw(CASES / "noise_short.raw")


def test_raw_missing(tmp_path):
    with pytest.raises(RecordError, match="was not written"):
        records.read_raw(tmp_path / "noise_3g1.raw")


def test_plot_that_is_not_the_spectrum():
    with pytest.raises(RecordError, match="not the noise spectrum"):
        records.breakdown(CASES / "noise_integrated.raw", 3.1e9)


def test_frequency_not_in_the_file():
    with pytest.raises(RecordError, match="0 points at 6.5e"):
        records.breakdown(CASES / "noise_known.raw", 6.5e9)


def test_noise_figure_of_the_source_share():
    # the source share and the input-referred noise, both at twice the source noise
    inoise = math.sqrt(2 * 4 * BOLTZMANN * 290 * 50)
    assert 10 * math.log10(100 / 50) == pytest.approx(float(records.measure.noise_figure_db(inoise)), abs=1e-6)


# core transistors read from the netlist

def layout_of(name):
    return records.device_layout((CASES / name).read_text())


def test_fingers_grouped_by_their_nets():
    layout, summary = layout_of("core_fingers.spice")
    assert {name: (group["fingers"], group["swapped"]) for name, group in summary.items()} == {
        "m1": (2, 1), "m3": (3, 2), "m2": (3, 1), "m2c": (2, 1)}
    fingers = dict(layout)
    assert fingers["m3"] == [("xdut.xcore.x2", "nmos"), ("xdut.xcore.x3", "nmos"), ("xdut.xcore.x4", "nmos")]
    assert fingers["m2"][2] == ("xdut.xcore.x7", "nmos")
    assert fingers["bleed"] == [("xdut.xbias.xpbleed", "pmos")]
    assert [name for name, _ in layout] == list(records.DEVICE_NAMES)


def test_schematic_core_gives_one_device_a_group():
    layout, summary = layout_of("core_schematic.spice")
    fingers = dict(layout)
    assert fingers["m1"] == [("xdut.xcore.xcg.xm1", "nmos")]
    assert fingers["m2c"] == [("xdut.xcore.xcs.xm2c", "nmos")]
    assert all(group["fingers"] == 1 and group["swapped"] == 0 for group in summary.values())


def test_ground_is_not_renamed_in_a_subcircuit():
    text = ".subckt lna_core d1 rfin\nxcg d1 rfin cg\n.ends\n.subckt cg d s\nxm1 d g s 0 sg13_lv_nmos w=2u\n.ends\n"
    found = records.transistors(records.read_cells(text), "lna_core")
    assert found == [records.Transistor("xcg.xm1", "nmos", "d1", "xcg_g", "rfin")]
    text = text.replace("xm1 d g s 0", "xm1 d g 0 0")
    assert records.transistors(records.read_cells(text), "lna_core")[0].source == "0"


def test_group_missing_from_the_netlist():
    with pytest.raises(RecordError, match="no transistor of m3 in lna_core"):
        layout_of("core_no_m3.spice")


def test_finger_on_no_group():
    with pytest.raises(RecordError, match="x6 on vss, xcs_g2, d2 falls in no group"):
        layout_of("core_stray_finger.spice")


def test_finger_in_two_groups():
    found = records.transistors(records.read_cells((CASES / "core_fingers.spice").read_text()), "lna_core")
    groups = records.CORE_GROUPS + (("m2r", "vss", "xcs_g2", "bleed", "M2 named the other way round"),)
    with pytest.raises(RecordError, match="x5 falls in the groups m2, m2r"):
        records.group_fingers(found, groups)


def test_netlist_without_the_core():
    text = (CASES / "core_fingers.spice").read_text().replace("lna_core", "lna_top")
    with pytest.raises(RecordError, match="no subcircuit lna_core"):
        records.device_layout(text)


def test_netlist_label():
    assert records.netlist_label((CASES / "core_fingers.spice").read_text()) == "lna_core, extracted by Magic"
    assert records.netlist_label((CASES / "core_schematic.spice").read_text()) == "lna_core"
    with pytest.raises(RecordError, match="no comment line"):
        records.netlist_label(".subckt lna_core a b\n.ends\n")


def test_unreadable_line_in_the_core():
    text = (CASES / "core_fingers.spice").read_text().replace("Cw0 bleed d1", "M9 bleed d1")
    with pytest.raises(RecordError, match="m9 in lna_core is not an instance"):
        records.device_layout(text)


# operating points

ONE_EACH = [(name, [(name, "nmos")]) for name in records.DEVICE_NAMES]


def test_operating_point_of_a_known_table():
    point = records.read_operating_point(CASES / "oppoint_settled.txt", 8, ONE_EACH)
    assert point["supply_ma"] == pytest.approx(15.0)
    m1, m2c = point["devices"]["m1"], point["devices"]["m2c"]
    assert m1 == pytest.approx({"margin_mv": 300.0, "gm_ms": 10.0, "id_ma": 1.0})
    assert m2c == pytest.approx({"margin_mv": 330.0, "gm_ms": 13.0, "id_ma": 1.3})
    assert point["devices"]["bleed"]["margin_mv"] == pytest.approx(380.0)


def finger_table(path, fingers):
    """A wrdata table over the last 110 ns before the reading of the supply (10 mA) and fingers of (vds, vdss, gm, ids), held."""
    time = np.linspace(records.READ_AT - 110e-9, records.READ_AT, 23)
    columns = [np.full_like(time, 10e-3)] + [np.full_like(time, value) for finger in fingers for value in finger]
    np.savetxt(path, np.column_stack([part for column in columns for part in (time, column)]))
    return path


def test_fingers_summed_and_least_margin(tmp_path):
    fingers = [(0.5, 0.2, 2e-3, 0.2e-3), (0.5, 0.25, 3e-3, 0.3e-3), (0.5, 0.1, 5e-3, 0.5e-3)]
    layout = [("m2", [(f"xdut.xcore.x{index}", "nmos") for index in range(3)])]
    point = records.read_operating_point(finger_table(tmp_path / "op.txt", fingers), 8, layout)
    assert point["devices"]["m2"] == pytest.approx({"margin_mv": 250.0, "gm_ms": 10.0, "id_ma": 1.0})


def test_fingers_that_disagree_on_vds(tmp_path):
    fingers = [(0.5, 0.2, 2e-3, 0.2e-3), (-0.5, 0.2, 2e-3, 0.2e-3)]
    layout = [("m1", [("xdut.xcore.x0", "nmos"), ("xdut.xcore.x1", "nmos")])]
    with pytest.raises(RecordError, match="fingers of m1 differ by 1000.00 mV in VDS"):
        records.read_operating_point(finger_table(tmp_path / "op.txt", fingers), 8, layout)


def test_operating_point_still_moving():
    with pytest.raises(RecordError, match="margin of m2c moved 5.00 mV"):
        records.read_operating_point(CASES / "oppoint_drifting.txt", 8, ONE_EACH)


def test_operating_point_table_of_wrong_width():
    with pytest.raises(ngspice.SimulationError, match="not a table of 37 vectors"):
        records.read_operating_point(CASES / "wrong_width.txt", 8, ONE_EACH)


def test_reading_at_the_end():
    end = records.READ_AT
    time = np.linspace(0, end, 501)
    wave = np.column_stack([np.minimum(time / (end - 50e-9), 1), 2 * np.ones_like(time)])
    final, change = records.reading(time, wave)
    assert final == pytest.approx([1, 2])
    assert change == pytest.approx([50e-9 / (end - 50e-9), 0], abs=1e-9)


def test_reading_of_a_short_run():
    time = np.linspace(0, 300e-9, 301)
    with pytest.raises(RecordError, match="ends at 3e-07 s"):
        records.reading(time, np.ones_like(time))


def test_least_margin_in_either_order():
    margins = {("m2", 8): -10.0, ("bleed", 0): -20.0, ("m1", 15): 400.0}
    assert records.least_margin(margins) == (-20.0, "bleed", 0)
    assert records.least_margin(dict(reversed(margins.items()))) == (-20.0, "bleed", 0)
    swapped = {("m2", 8): -20.0, ("bleed", 0): -10.0}
    assert records.least_margin(swapped) == (-20.0, "m2", 8)
    assert records.least_margin(dict(reversed(swapped.items()))) == (-20.0, "m2", 8)


def test_least_margin_of_nothing():
    with pytest.raises(RecordError, match="no margins"):
        records.least_margin({})
    with pytest.raises(RecordError, match="is nan"):
        records.least_margin({("m2", 8): float("nan")})


# gm over temperature

def at_temperature(record, temp, factors):
    """A copy of a record at another temperature, every gm scaled by factors[device]."""
    copy = json.loads(json.dumps(record))
    copy["temp"] = temp
    for point in copy["codes"].values():
        for device, values in point["devices"].items():
            values["gm_ms"] *= factors.get(device, 1.0)
    return copy


def tt_record():
    return records.load_record("oppoint", "tt", 27.0, CASES / "records")


def test_changes_of_known_gm():
    reference = tt_record()
    sweep = {27.0: reference, -40.0: at_temperature(reference, -40.0, {"m1": 1.02, "m2": 0.9}),
             120.0: at_temperature(reference, 120.0, {"m1": 0.97, "m3": 1.05})}
    changes = records.gm_over_temperature(sweep)
    assert list(changes) == [0, 8, 15]
    assert changes[8]["m1"][-40.0] == pytest.approx((8.1601193281 * 1.02, 2.0))
    assert changes[8]["m1"][27.0][1] == pytest.approx(0.0)
    assert changes[0]["m2"][-40.0][1] == pytest.approx(-10.0)
    assert changes[15]["m3"][120.0][1] == pytest.approx(5.0)
    assert changes[15]["mp"][120.0][1] == pytest.approx(0.0)
    assert records.largest_change(changes, "m1") == pytest.approx((-3.0, 0, 120.0))
    assert records.largest_change(changes, "m2")[0] == pytest.approx(-10.0)


def test_temperature_missing():
    reference = tt_record()
    with pytest.raises(RecordError, match="no record at 120 C"):
        records.gm_over_temperature({27.0: reference, -40.0: at_temperature(reference, -40.0, {})})


def test_temperatures_with_another_code():
    reference = tt_record()
    other = at_temperature(reference, 120.0, {})
    other["trim_code"] = 7
    with pytest.raises(RecordError, match=r"trimmed codes \[7, 8\]"):
        records.gm_over_temperature({27.0: reference, -40.0: at_temperature(reference, -40.0, {}), 120.0: other})


def test_gm_missing_at_a_code():
    reference = tt_record()
    cold = at_temperature(reference, -40.0, {})
    del cold["codes"]["15"]
    with pytest.raises(RecordError, match="holds no gm of m1 at code 15"):
        records.gm_over_temperature({27.0: reference, -40.0: cold, 120.0: at_temperature(reference, 120.0, {})})


# written records

def write_swept(folder):
    reference = tt_record()
    for temp, factor in ((-40.0, 1.1), (120.0, 0.96)):
        record = at_temperature(reference, temp, {"m1": factor, "m2": factor ** 2})
        (folder / f"oppoint_tt_{records.temperature_tag(temp)}.json").write_text(json.dumps(record))
    (folder / "oppoint_tt_27c.json").write_text(json.dumps(reference))
    (folder / "corners.toml").write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n')


def test_operating_point_record(tmp_path):
    write_swept(tmp_path)
    output = tmp_path / "operating_points.txt"
    records.write_oppoint(*records.load_oppoint(["tt"], ["tt"], tmp_path / "corners.toml", tmp_path),
                          "make oppoint", output)
    text = output.read_text()
    lines = text.splitlines()
    assert lines[0] == "Generated by make oppoint, do not edit."
    assert "--schematic" not in text
    assert "Netlist of the core: lna_core, extracted by Magic" in lines
    assert "m2c                    455.8     120.6    -145.5" in text
    assert "The least margin is -145.5 mV, in m2c at code 15." in text
    assert "m2      100       49        bleed     xcs_g2    vss       canceller" in lines
    start = next(index for index, line in enumerate(lines) if line.startswith("gm (mS), code 8 "))
    assert lines[start].endswith("120 C  -40 C, %  120 C, %")
    assert lines[start + 1].split()[0] == "m1"
    assert lines[start + 1].split()[-2:] == ["+10.0", "-4.0"]
    largest = [line.split() for line in lines if line.startswith(("m1 ", "m3 ", "m2 ")) and line.endswith(("+-2", "+-5"))]
    assert largest == [["m1", "tt", "+10.0", "0", "-40", "+-2"], ["m3", "tt", "+0.0", "0", "-40", "+-2"],
                       ["m2", "tt", "+21.0", "0", "-40", "+-5"]]


def test_noise_record(tmp_path):
    record = {"bench": "noisebreak", "corner": "tt", "vdd": 1.2, "temp": 27.0, "trim_code": 8,
              "points": [records.breakdown(CASES / "noise_known.raw", 3.1e9)]}
    output = tmp_path / "noise_breakdown.txt"
    records.write_noise([record], "make noise-breakdown CORNERS=tt", output)
    lines = output.read_text().splitlines()
    assert lines[0] == "Generated by make noise-breakdown CORNERS=tt, do not edit."
    start = lines.index("3.1 GHz, NF 6.02 dB")
    assert lines[start + 2].split() == ["source", "resistor", "25.0"]
    assert lines[start + 3].split() == ["M2", "12.0"]


def test_record_missing():
    with pytest.raises(RecordError, match="oppoint_ss_hot_120c.json is missing"):
        records.load_record("oppoint", "ss_hot", 120.0, CASES / "records")


def test_swept_temperature_missing(tmp_path):
    write_swept(tmp_path)
    (tmp_path / "oppoint_tt_120c.json").unlink()
    with pytest.raises(RecordError, match="oppoint_tt_120c.json is missing"):
        records.load_oppoint(["tt"], ["tt"], tmp_path / "corners.toml", tmp_path)


def test_corner_not_in_the_configuration(tmp_path):
    write_swept(tmp_path)
    with pytest.raises(RecordError, match="names no corner ss_hot"):
        records.load_oppoint(["tt", "ss_hot"], [], tmp_path / "corners.toml", tmp_path)


def test_corner_temperatures_of_the_project():
    temperatures = records.corner_temperatures(records.bench.ROOT / "signoff" / "lna.toml")
    assert temperatures == {"tt": 27.0, "ss_hot": 120.0, "ff_cold": -40.0, "ss_cold": -40.0}


def test_record_cut_short():
    with pytest.raises(RecordError, match="oppoint_cut_27c.json"):
        records.load_record("oppoint", "cut", 27.0, CASES / "records")


def test_record_of_another_corner():
    with pytest.raises(RecordError, match="holds oppoint at tt"):
        records.load_record("oppoint", "ss_cold", -40.0, CASES / "records")


def test_records_of_two_netlists(tmp_path):
    first = tt_record()
    second = at_temperature(first, 27.0, {})
    second["netlist"] = "lna_core"
    with pytest.raises(RecordError, match="different netlists"):
        records.same_netlist([first, second])


# supply power by block

def point(supply, **currents):
    names = ("m1", "m3", "m2", "bleed", "mp", "mn")
    return {"supply_ma": supply, "devices": {name: {"id_ma": currents.get(name, 0.0)} for name in names}}


def test_block_currents_leave_the_bias_rest():
    blocks = dict(records.block_currents(point(20.0, m1=1.0, m3=2.0, m2=7.0, bleed=3.0, mp=3.5, mn=4.5)))
    assert blocks["buffer, both followers"] == pytest.approx(8.0)
    assert blocks["core, M2 stack through RL2"] == pytest.approx(4.0)
    assert blocks["bias, bleed into M2"] == pytest.approx(3.0)
    assert blocks[records.BIAS_REST] == pytest.approx(2.0)
    assert sum(blocks.values()) == pytest.approx(20.0)


def test_blocks_drawing_more_than_the_supply():
    with pytest.raises(RecordError, match="more than the supply"):
        records.block_currents(point(10.0, m1=1.0, m2=6.0, mp=3.5))


def test_power_table_in_the_record(tmp_path):
    output = tmp_path / "operating_points.txt"
    records.write_oppoint([tt_record()], [], "make oppoint", output)
    lines = output.read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith("Power (mW)"))
    supply = next(line for line in lines[start:] if line.startswith("supply")).split()[1:]
    blocks = [line.rsplit(None, len(supply))[1:] for line in lines[start + 1:start + 7]]
    for column, total in enumerate(supply):
        assert sum(float(row[column]) for row in blocks) == pytest.approx(float(total), abs=0.03)


# mid-scale currents against tt at 27 C

def at_corner(record, corner, temp, factors):
    """A copy of a record at another corner, every ID scaled by factors[device]."""
    copy = json.loads(json.dumps(record))
    copy["corner"], copy["temp"] = corner, temp
    for point in copy["codes"].values():
        for device, values in point["devices"].items():
            values["id_ma"] *= factors.get(device, 1.0)
    return copy


def test_mid_scale_currents_of_known_factors():
    reference = tt_record()
    cold = at_corner(reference, "ss_cold", -40.0, {"m1": 0.9, "m2": 1.2})
    shares = records.mid_scale_currents([reference, cold], reference)
    assert shares["m1"] == {"tt": pytest.approx(100.0), "ss_cold": pytest.approx(90.0)}
    assert shares["m3"]["ss_cold"] == pytest.approx(100.0)
    assert shares["m2"]["ss_cold"] == pytest.approx(120.0)


@pytest.mark.parametrize("shares, expected", [
    ({"ff_cold": 93.0, "ss_hot": 106.0}, ("ff_cold", 93.0)),
    ({"ff_cold": 106.0, "ss_hot": 93.0}, ("ss_hot", 93.0)),
    ({"ff_cold": 96.0, "ss_hot": 106.0}, ("ss_hot", 106.0)),
    ({"ff_cold": 106.0, "ss_hot": 96.0}, ("ff_cold", 106.0)),
])
def test_farthest_corner_in_either_order(shares, expected):
    assert records.farthest_corner(shares) == expected


def test_currents_without_tt_at_27_c():
    reference = tt_record()
    hot = at_corner(reference, "tt", 120.0, {})
    with pytest.raises(RecordError, match="no record of tt at 27 C"):
        records.reference_record([hot, at_corner(reference, "ss_hot", 27.0, {})])


def test_current_missing_at_mid_scale():
    reference = tt_record()
    cold = at_corner(reference, "ss_cold", -40.0, {})
    del cold["codes"]["8"]["devices"]["m3"]
    with pytest.raises(RecordError, match="holds no ID of m3 at code 8"):
        records.mid_scale_currents([reference, cold], reference)


def test_current_table_in_the_record(tmp_path):
    reference = tt_record()
    output = tmp_path / "operating_points.txt"
    records.write_oppoint([reference, at_corner(reference, "ss_cold", -40.0, {"m1": 0.85, "m3": 1.04})], [],
                          "make oppoint", output)
    lines = output.read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith("ID, code 8 (%)"))
    assert lines[start].split()[-4:] == ["tt", "ss_cold", "farthest", "at"]
    assert [line.split() for line in lines[start + 1:start + 4]] == [
        ["m1", "100.0", "85.0", "85.0", "ss_cold"], ["m3", "100.0", "104.0", "104.0", "ss_cold"],
        ["m2", "100.0", "100.0", "100.0", "tt"]]
    assert "(M1 0.810, M3 1.732, M2 7.212 mA)" in " ".join(lines)


# gm1 and gm3 against their aim

def changes_of(cold, hot):
    """changes of m1 at codes 0 and 8, from {code: change in %} at -40 and 120 C."""
    return {code: {"m1": {-40.0: (1.0, cold[code]), 27.0: (1.0, 0.0), 120.0: (1.0, hot[code])}}
            for code in cold}


def test_beyond_aim_of_known_changes():
    rows = records.beyond_aim(changes_of({0: -3.0, 8: 1.0}, {0: 2.5, 8: -1.5}), "m1", 2.0)
    assert rows == [(0, -3.0, -40.0, pytest.approx(1.0)), (8, -1.5, 120.0, 0.0)]


def test_beyond_aim_in_either_order():
    first = records.beyond_aim(changes_of({0: -4.5}, {0: 3.0}), "m1", 2.0)
    second = records.beyond_aim(changes_of({0: 3.0}, {0: -4.5}), "m1", 2.0)
    assert first == [(0, -4.5, -40.0, pytest.approx(2.5))]
    assert second == [(0, -4.5, 120.0, pytest.approx(2.5))]


def test_aim_summary_picks_the_largest_excess_in_either_order():
    rows = [(0, -3.0, -40.0, 1.0), (8, 1.0, 120.0, 0.0), (15, -6.8, 120.0, 4.8)]
    assert records.aim_summary("m1", rows, 2.0) == (
        "gm1 lies beyond +-2% at codes 0 and 15, by up to 4.8% of its 27 C value (code 15, -6.8% at 120 C).")
    swapped = [(0, -6.8, 120.0, 4.8), (8, 1.0, 120.0, 0.0), (15, -3.0, -40.0, 1.0)]
    assert "by up to 4.8% of its 27 C value (code 0, -6.8% at 120 C)" in records.aim_summary("m1", swapped, 2.0)
    assert records.aim_summary("m3", [(0, 1.5, 120.0, 0.0)], 2.0) == "gm3 stays within +-2% at every code shown."


def test_aim_table_in_the_record(tmp_path):
    write_swept(tmp_path)
    output = tmp_path / "operating_points.txt"
    records.write_oppoint(*records.load_oppoint(["tt"], ["tt"], tmp_path / "corners.toml", tmp_path),
                          "make oppoint", output)
    lines = output.read_text().splitlines()
    start = lines.index(next(line for line in lines if line.startswith("against the aim")))
    assert [line.split() for line in lines[start + 1:start + 7]] == [
        ["gm1", "0", "+10.0", "-40", "8.0"], ["gm1", "8", "+10.0", "-40", "8.0"], ["gm1", "15", "+10.0", "-40", "8.0"],
        ["gm3", "0", "+0.0", "-40", "0.0"], ["gm3", "8", "+0.0", "-40", "0.0"], ["gm3", "15", "+0.0", "-40", "0.0"]]
    text = " ".join(lines)
    assert ("gm1 lies beyond +-2% at codes 0, 8 and 15, by up to 8.0% of its 27 C value "
            "(code 0, +10.0% at -40 C).") in text
    assert "gm3 stays within +-2% at every code shown." in text
