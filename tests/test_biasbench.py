import re

import pytest

from joist_lna import bench, biasbench
from joist_lna.ngspice import SimulationError


class Corner:
    header, netlist, vdd, temp = "header.spice", "cells.spice", 1.14, 120.0


def log(change=None):
    lines = []
    tags = [f"code{code}" for code in bench.CODES] + [f"supply{supply:g}" for supply in biasbench.SUPPLIES] + ["open"]
    for tag in tags:
        code = int(tag[4:]) if tag.startswith("code") else 8
        values = {name: 1e-3 * (3 + code) / 11 for name in biasbench.READINGS}
        values["cell"] = 96e-6 * (1.01 if tag == "supply1.26" else 1.0)
        values.update({f"margin:{device}": 0.05 + code * 1e-3 for device in biasbench.NMOS + biasbench.PMOS})
        values["margin:xbias.xpcas"] = 0.02 if code == 15 else 0.05
        for name, value in values.items():
            lines += [f"reading {tag} {name}", f"reading = {value:.9e}"]
    text = "\n".join(lines) + "\n"
    return change(text) if change else text


def test_every_point_is_a_seeded_operating_point():
    deck = biasbench.deck(Corner())
    control = deck.split(".control\n", 1)[1].splitlines()
    marks = [line for line in control if line.startswith("*seed")]
    assert marks[0] == "*seed code=0 open=0 vdd=1.14 temp=120"
    assert marks[16:] == ["*seed code=8 open=0 vdd=1.14 temp=120", "*seed code=8 open=0 vdd=1.2 temp=120",
                          "*seed code=8 open=0 vdd=1.26 temp=120", "*seed code=7 open=1 vdd=1.14 temp=120"]
    assert all(control[control.index(mark) + 1] == "op" for mark in set(marks))
    assert "vsup vdd 0 {vdd}" in deck and "giref vdd iref vdd 0 {0.0001/vdd}" in deck


def test_figures_from_the_readings():
    out, worst = biasbench.figures(biasbench.readings(log()))
    assert out["cell_supply_pct"] == pytest.approx(1.0)
    assert out["trim_error_pct"] == pytest.approx(0, abs=1e-6)
    assert out["i_m1_code15"] == pytest.approx(18 / 11)
    assert out["sat_margin_min_mv"] == pytest.approx(20)
    assert worst == ("xbias.xpcas", 15)


@pytest.mark.parametrize("change", [lambda text: text.replace("reading = ", "reading = x", 1),
                                    lambda text: text.replace("reading code3 vcas\n", "reading code3 vcas extra\n"),
                                    lambda text: text.replace("reading open cell\nreading", "reading open cell\nread"),
                                    lambda text: text.replace("reading = 9.6", "reading = nan", 1)])
def test_garbled_reading_fails(change):
    with pytest.raises(SimulationError):
        biasbench.readings(log(change))


def test_missing_or_repeated_reading_fails():
    text = log()
    with pytest.raises(SimulationError, match="no vcas at open"):
        biasbench.readings(re.sub(r"reading open vcas\nreading = \S+\n", "", text))
    with pytest.raises(SimulationError, match="twice"):
        biasbench.readings(text + "reading open vcas\nreading = 1\n")
