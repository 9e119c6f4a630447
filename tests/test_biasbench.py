import re
from pathlib import Path

import pytest

from joist_lna import bench, biasbench, records
from joist_lna.ngspice import SimulationError
from joist_lna.records import RecordError, Transistor

CASES = Path(__file__).resolve().parent / "cases"
BIAS_SCHEMATIC = bench.ROOT / "spice" / "lna_bias.spice"


class Corner:
    header, vdd, temp, schematic = "header.spice", 1.14, 120.0, ()

    def __init__(self, netlist="cells.spice"):
        self.netlist = netlist


def netlist(extra=""):
    """The core's test fingers with the bias block's schematic, as the sign-off command joins them."""
    bias = BIAS_SCHEMATIC.read_text()
    if extra:
        bias = bias.replace(".ends lna_bias", f"{extra}\n.ends lna_bias")
    return (CASES / "core_fingers.spice").read_text() + "\n" + bias


def fake_log(devices, change=None, values=None):
    """Echoed readings of every point, each current scaling with the code as the trim does."""
    lines = []
    for tag, names in biasbench.expected(devices).items():
        code = int(tag[4:]) if tag.startswith("code") else 8
        point = {name: 1e-3 * (3 + code) / 11 for name in biasbench.READINGS}
        point["cell"] = 96e-6 * (1.01 if tag == "supply1.26" else 1.0)
        point.update({name: 0.05 + code * 1e-3 for name in names if name.startswith("margin:")})
        point.update({name: 5e-6 for name in names if name.startswith("current:")})
        point.update((values or {}).get(tag, {}))
        for name in names:
            lines += [f"reading {tag} {name}", f"reading = {point[name]:.9e}"]
    text = "\n".join(lines) + "\n"
    return change(text) if change else text


# netlist

def test_core_fingers_and_every_bias_device_from_the_netlist():
    core, devices = biasbench.read_netlist(netlist())
    assert {name: len(fingers) for name, fingers in core.items()} == {"current1": 2, "current3": 3, "current2": 3}
    assert core["current3"][0] == ("xdut.xcore.x2", "nmos")
    assert len(devices) == len(re.findall(r"(?m)^x\S+ .* sg13_lv_[np]mos ", BIAS_SCHEMATIC.read_text()))
    kinds = {each.path: each.kind for each in devices}
    assert kinds["xpfollower"] == "pmos" and kinds["xpcas"] == "pmos" and kinds["xcn1"] == "nmos"


def test_device_added_later_is_read():
    _, devices = biasbench.read_netlist(netlist("xnew extra vg1 vss vss sg13_lv_nmos w=1u l=1u ng=1"))
    assert devices[-1] == Transistor("xnew", "nmos", "extra", "vg1", "vss")
    names = biasbench.expected(devices)
    assert "margin:xnew" in names["code0"] and "current:xnew" in names["code15"]
    assert "margin:xnew" not in names["code7"] and "margin:xnew" not in names["open"]


def test_netlist_without_the_bias_block():
    text = netlist().replace(".subckt lna_bias", ".subckt lna_other").replace(".ends lna_bias", ".ends lna_other")
    with pytest.raises(RecordError, match="no subcircuit lna_bias"):
        biasbench.read_netlist(text)


# exceptions

def test_exception_table_matches_the_schematic():
    _, devices = biasbench.read_netlist(netlist())
    table = biasbench.exemption_table(devices)
    assert "xpfollower" not in table and "xpcas" not in table and "xrb" not in table
    assert table["xrt"].when == "triode" and table["xnftrim"].when == "triode"
    switches = [name for name, row in table.items() if row.when == "switch"]
    assert len(switches) == 11 + 3 + 15 + 4 + 4 + 2


@pytest.mark.parametrize("rows, message", [
    ((biasbench.Exemption(("xnothere",), "triode", "reason"),), "names xnothere, which lna_bias does not hold"),
    ((biasbench.Exemption(("xrt",), "triode", "a"), biasbench.Exemption(("xrt",), "off", "b")), "xrt twice"),
    ((biasbench.Exemption(("xpcas",), "switch", "reason"),), "xpcas is listed as a switch, but its gate is on"),
    ((biasbench.Exemption(("xpcas",), "rail", "reason"),), "xpcas is listed as a trim pin pull"),
    ((biasbench.Exemption(("xpcas",), "sometimes", "reason"),), "no rule 'sometimes'"),
])
def test_bad_exception_table_fails(rows, message):
    _, devices = biasbench.read_netlist(netlist())
    with pytest.raises(RecordError, match=message):
        biasbench.exemption_table(devices, rows)


def test_rules_of_the_exceptions():
    pull_up = Transistor("xpull3", "pmos", "trim3", "untrimmed", "vdd")
    pull_down = Transistor("xpull0", "nmos", "trim0", "iref", "vss")
    unit = Transistor("xnbit0_1", "nmos", "bit0_1_tap", "iref", "vss")
    sense = Transistor("xsense", "nmos", "sense_mirror", "sense", "tail_level")
    row = {rule: biasbench.Exemption((), rule, "reason") for rule in biasbench.RULES}
    assert [biasbench.excused(pull_up, row["rail"], code, {}) for code in (0, 8, 15)] == [False, True, True]
    assert [biasbench.excused(pull_down, row["rail"], code, {}) for code in (0, 8, 15)] == [True, True, False]
    assert biasbench.excused(unit, row["off"], 0, {"current:xnbit0_1": 9e-9})
    assert not biasbench.excused(unit, row["off"], 0, {"current:xnbit0_1": 11e-9})
    assert biasbench.excused(sense, row["idle"], 0, {"current:xpdrive2": -1e-12})
    assert not biasbench.excused(sense, row["idle"], 8, {"current:xpdrive2": 2e-6})
    assert biasbench.excused(unit, row["triode"], 8, {}) and not biasbench.excused(unit, None, 8, {})


# deck

def test_every_point_is_a_seeded_operating_point(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(netlist())
    core, devices = biasbench.read_netlist(path.read_text())
    deck = biasbench.deck(Corner(path), core, devices)
    control = deck.split(".control\n", 1)[1].splitlines()
    marks = [line for line in control if line.startswith("*seed")]
    assert marks[0] == "*seed code=0 open=0 vdd=1.14 temp=120"
    assert marks[16:] == ["*seed code=8 open=0 vdd=1.14 temp=120", "*seed code=8 open=0 vdd=1.2 temp=120",
                          "*seed code=8 open=0 vdd=1.26 temp=120", "*seed code=7 open=1 vdd=1.14 temp=120"]
    assert all(control[control.index(mark) + 1] == "op" for mark in set(marks))
    assert "xdut rfin outp outn iref trim3 trim2 trim1 trim0 vdd 0 lna" in deck
    assert "rt3 tsrc3 trim3 {1k+open*1e15}" in deck and ".param open=0" in deck
    assert "rs src 0 50\nxfilt src rfin board_filter" in deck
    assert "let current3 = current3 + @n.xdut.xcore.x2.nsg13_lv_nmos[ids] + @n.xdut.xcore.x3" in deck
    margin = "let reading = @n.xdut.xbias.xpfollower.nsg13_lv_pmos[vds]-@n.xdut.xbias.xpfollower.nsg13_lv_pmos[vdss]"
    assert deck.count(margin) == len(biasbench.JUDGED_CODES)


# readings

DEVICES = [Transistor("xpcas", "pmos", "vcas", "untrimmed", "vdd"),
           Transistor("xrt", "nmos", "loop_source", "loop_ref", "vss"),
           Transistor("xpdrive2", "pmos", "fold", "level_out", "vdd")]
SHORT_TABLE = (biasbench.Exemption(("xrt",), "triode", "in triode"),)


@pytest.mark.parametrize("change", [lambda text: text.replace("reading = ", "reading = x", 1),
                                    lambda text: text.replace("reading code3 vcas\n", "reading code3 vcas extra\n"),
                                    lambda text: text.replace("reading open cell\nreading", "reading open cell\nread"),
                                    lambda text: text.replace("reading = 9.6", "reading = nan", 1)])
def test_garbled_reading_fails(change):
    with pytest.raises(SimulationError):
        biasbench.readings(fake_log(DEVICES, change), biasbench.expected(DEVICES))


def test_missing_or_repeated_reading_fails():
    text = fake_log(DEVICES)
    wanted = biasbench.expected(DEVICES)
    with pytest.raises(SimulationError, match="no vcas at open"):
        biasbench.readings(re.sub(r"reading open vcas\nreading = \S+\n", "", text), wanted)
    with pytest.raises(SimulationError, match="no margin:xpcas at code15"):
        biasbench.readings(re.sub(r"reading code15 margin:xpcas\nreading = \S+\n", "", text), wanted)
    with pytest.raises(SimulationError, match="twice"):
        biasbench.readings(text + "reading open vcas\nreading = 1\n", wanted)


# figures

def test_figures_from_the_readings():
    values = {"code8": {"supply": 20e-3, "followerp": 3e-3, "followern": 3e-3}}
    out = biasbench.figures(biasbench.readings(fake_log(DEVICES, values=values), biasbench.expected(DEVICES)))
    assert out["cell_supply_pct"] == pytest.approx(1.0)
    assert out["trim_error_pct"] == pytest.approx(0, abs=1e-6)
    assert out["i_m1_code15"] == pytest.approx(18 / 11)
    assert out["bleed_share_pct"] == pytest.approx(100)
    assert out["bias_supply_ma"] == pytest.approx(20 - 6 - 3)
    assert out["open_pins_error_pct"] == pytest.approx(0, abs=1e-6)


def test_trim_error_is_the_farthest_code():
    values = {"code0": {"current3": 1.1e-3 * 3 / 11}}
    out = biasbench.figures(biasbench.readings(fake_log(DEVICES, values=values), biasbench.expected(DEVICES)))
    assert out["trim_error_pct"] == pytest.approx(10)


def test_least_margin_outside_the_exceptions():
    values = {f"code{code}": {"margin:xpdrive2": 0.4} for code in biasbench.JUDGED_CODES}
    values["code15"].update({"margin:xpcas": -0.035, "margin:xrt": -0.2})
    values["code0"]["margin:xrt"] = -0.3
    found = biasbench.readings(fake_log(DEVICES, values=values), biasbench.expected(DEVICES))
    rows = biasbench.margins(found, DEVICES, SHORT_TABLE)
    worst, misses = biasbench.least(rows)
    assert worst[15] == (pytest.approx(-0.035), "xpcas")
    assert worst[0] == (pytest.approx(0.05), "xpcas")
    assert misses == [(pytest.approx(-0.035), "xpcas", 15)]
    table = biasbench.margin_table(rows)
    assert table[0].split()[:3] == ["device", "code", "0"]
    assert re.match(r"xrt +-300\.0\* +5\.000 .* in triode$", table[2])
    assert re.match(r"xpcas +50\.0 +5\.000 +58\.0 +5\.000 +-35\.0! +5\.000 *$", table[1])


def test_every_device_excused_fails():
    found = biasbench.readings(fake_log(DEVICES), biasbench.expected(DEVICES))
    every = (biasbench.Exemption(("xpcas", "xrt", "xpdrive2"), "triode", "in triode"),)
    with pytest.raises(RecordError, match="excused at code 0"):
        biasbench.least(biasbench.margins(found, DEVICES, every))
