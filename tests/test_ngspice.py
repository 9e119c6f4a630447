from pathlib import Path

import numpy as np
import pytest

from joist_lna import ngspice
from joist_lna.ngspice import SimulationError

CASES = Path(__file__).parent / "cases"

DIVIDER = """* resistive divider, ac and op
v1 in 0 dc 1 ac 1
r1 in out 3k
r2 out 0 1k
.control
op
print v(out)
ac lin 3 1e6 3e6
wrdata divider.txt v(in) v(out)
.endc
.end
"""


def test_run_and_read_complex_table(tmp_path):
    log = ngspice.run(DIVIDER, tmp_path, "divider", outputs=["divider.txt"])
    assert ngspice.printed(log, "v(out)") == pytest.approx(0.25)

    freq, values = ngspice.read_table(tmp_path / "divider.txt", 2)
    assert freq == pytest.approx([1e6, 2e6, 3e6])
    assert values.shape == (3, 2)
    assert np.iscomplexobj(values)
    assert values[:, 0] == pytest.approx([1, 1, 1])
    assert values[:, 1] == pytest.approx([0.25, 0.25, 0.25])


def test_real_table_of_three_vectors(tmp_path):
    path = tmp_path / "three.txt"
    path.write_text("0 1 0 2 0 3\n1 4 1 5 1 6\n")
    scale, values = ngspice.read_table(path, 3)
    assert scale == pytest.approx([0, 1])
    assert values == pytest.approx(np.array([[1, 2, 3], [4, 5, 6]]))


def test_missing_table(tmp_path):
    with pytest.raises(SimulationError, match="not written"):
        ngspice.read_table(tmp_path / "absent.txt", 1)


def test_run_that_writes_no_table(tmp_path):
    deck = DIVIDER.replace("wrdata divider.txt", "print")
    with pytest.raises(SimulationError, match="wrote no divider.txt"):
        ngspice.run(deck, tmp_path, "divider", outputs=["divider.txt"])


def test_stale_table_is_removed(tmp_path):
    (tmp_path / "divider.txt").write_text("1 2\n")
    deck = DIVIDER.replace("wrdata divider.txt", "print")
    with pytest.raises(SimulationError):
        ngspice.run(deck, tmp_path, "divider", outputs=["divider.txt"])
    assert not (tmp_path / "divider.txt").exists()


def test_garbled_line():
    with pytest.raises(SimulationError, match=":2: not a row of numbers"):
        ngspice.read_table(CASES / "garbled.txt", 2)


def test_table_of_wrong_width():
    with pytest.raises(SimulationError, match="5 numbers a row"):
        ngspice.read_table(CASES / "wrong_width.txt", 2)


def test_ragged_table():
    with pytest.raises(SimulationError, match="different lengths"):
        ngspice.read_table(CASES / "ragged.txt", 2)


def test_complex_table_read_as_real():
    freq, values = ngspice.read_table(CASES / "complex_pair.txt", 2)
    assert values[:, 1] == pytest.approx([0.4 - 0.02j, 0.3 - 0.04j])
    with pytest.raises(SimulationError, match="scale columns disagree"):
        ngspice.read_table(CASES / "complex_pair.txt", 3)


def test_value_that_is_not_finite():
    with pytest.raises(SimulationError, match="not finite"):
        ngspice.read_table(CASES / "not_finite.txt", 1)


def test_deck_with_error(tmp_path):
    with pytest.raises(SimulationError, match="unknown subckt"):
        ngspice.run((CASES / "error_deck.sp").read_text(), tmp_path, "error_deck")


def test_invalid_instance_line(tmp_path):
    deck = DIVIDER.replace("r2 out 0 1k", "r2 out 0")
    with pytest.raises(SimulationError, match="not a valid"):
        ngspice.run(deck, tmp_path, "divider")


def test_missing_vector(tmp_path):
    deck = DIVIDER.replace("v(in) v(out)", "v(in) v(nowhere)")
    with pytest.raises(SimulationError, match="no such vector"):
        ngspice.run(deck, tmp_path, "divider")


def test_value_not_printed():
    with pytest.raises(SimulationError, match="no value of gain"):
        ngspice.printed("v(out) = 2.5e-01\n", "gain")


# operating points seeded from a power-up

def test_a_resistor_range_warning_fails_the_run(tmp_path):
    deck = DIVIDER.replace("op\n", "op\necho OSDI(debug) n.xr1.nr1: WARNING: V(i1,c) voltage is greater than "
                                   "specified by vmax\n")
    with pytest.raises(SimulationError, match="vmax"):
        ngspice.run(deck, tmp_path, "divider", outputs=["divider.txt"])
    deck = DIVIDER.replace("op\n", "op\necho WARNING: Irb current density is greater than specified by jmax\n")
    with pytest.raises(SimulationError, match="jmax"):
        ngspice.run(deck, tmp_path, "divider", outputs=["divider.txt"])


def test_seed_marks_are_read_in_order():
    control = "\n".join([ngspice.seed_mark(1.2, 27, 8), "op",
                         ngspice.seed_mark(1.14, -40, 3, zero=True, params={"open": 1}), "tran 1n 10n"])
    assert ngspice.seed_points(control) == [
        {"code": "8", "vdd": "1.2", "temp": "27", "zero": False},
        {"code": "3", "open": "1", "vdd": "1.14", "temp": "-40", "zero": True}]


@pytest.mark.parametrize("line", ["*seed", "*seed code=8", "*seed vdd=1.2", "*seed vdd=x temp=27",
                                  "*seed vdd=1.2 temp=27 code", "*seed vdd=1.2 temp=27 a.b=1", "*seedy vdd=1 temp=2"])
def test_a_bad_seed_mark_fails(line):
    with pytest.raises(SimulationError):
        ngspice.seed_points(line + "\nop\n")


DIODE = """* diode fed from a supply that the seed ramps
.param vdd=1 code=1
vsup vdd 0 {vdd}
r1 vdd a {1k*code}
d1 a 0 dmod
.model dmod d is=1e-14
.control
*seed code=1 vdd=1 temp=27
op
print v(a)
*seed code=2 vdd=2 temp=27
op
print v(a)
.endc
.end
"""


def test_seeded_deck_holds_the_power_up_as_nodesets(tmp_path):
    text = ngspice.seeded(DIODE, tmp_path, "diode")
    assert (tmp_path / "diode_seed.log").is_file()
    assert ".nodeset v(a)={ns0}" in text and ".nodeset v(vdd)={ns1}" in text
    control = text.split(".control\n", 1)[1].splitlines()
    first = control.index("alterparam code = 2")
    assert control[first:first + 6][:2] == ["alterparam code = 2", "alterparam vdd = 2"]
    name, value = control[first + 2].rsplit(" = ", 1)
    assert name == "alterparam ns0" and 0.6 < float(value) < 0.7 and control[first + 3] == "alterparam ns1 = 2"
    assert control[first + 4:first + 6] == ["reset", "option temp = 27"]
    assert "*seed" not in text.split(".control\n", 1)[1]


def test_seeded_run_solves_each_mark(tmp_path):
    log = ngspice.run(DIODE, tmp_path, "diode")
    values = [float(value) for value in __import__("re").findall(r"(?m)^v\(a\) = (\S+)", log)]
    assert len(values) == 2 and 0.5 < values[0] < values[1] < 0.7
    assert "gmin" not in log.lower()


def test_zero_mark_sets_every_nodeset_to_zero(tmp_path):
    deck = DIODE.replace("*seed code=2 vdd=2 temp=27", "*seed zero code=2 vdd=2 temp=27")
    control = ngspice.seeded(deck, tmp_path, "diode").split(".control\n", 1)[1].splitlines()
    assert "alterparam ns0 = 0" in control and "alterparam ns1 = 0" in control
    assert not (tmp_path / "diode_seed1.raw").exists()


def test_seeded_deck_needs_its_supply_line(tmp_path):
    with pytest.raises(SimulationError, match="vsup"):
        ngspice.seeded(DIODE.replace("vsup vdd 0 {vdd}", "vsup vdd 0 1"), tmp_path, "diode")
    with pytest.raises(SimulationError, match="not zero"):
        ngspice.seeded(DIODE.replace("*seed code", "*seed zero code"), tmp_path, "diode")


def test_final_voltages_of_a_raw_file(tmp_path):
    raw = tmp_path / "seed.raw"
    raw.write_text("Title: t\nNo. Variables: 4\nNo. Points: 2\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\n"
                   "\t2\tx.n#int\tvoltage\n\t3\ti(vsup)\tcurrent\nValues:\n 0\t0\n\t0.1\n\t0\n\t0\n"
                   " 1\t1e-6\n\t0.65\n\t0.3\n\t-1e-3\n")
    assert ngspice.final_voltages(raw) == {"a": 0.65}
    raw.write_text(raw.read_text().replace("0.65", "nan"))
    with pytest.raises(SimulationError, match="not finite"):
        ngspice.final_voltages(raw)
    raw.write_text("garbage\n")
    with pytest.raises(SimulationError, match="not an ngspice raw"):
        ngspice.final_voltages(raw)
    with pytest.raises(SimulationError, match="not written"):
        ngspice.final_voltages(tmp_path / "absent.raw")


def test_seed_holds_every_other_source_at_its_dc_value():
    netlist = ("* tones\nvsup vdd 0 {vdd}\nvs1 emf mid dc 0 sin(0 0.01 3G)\n"
               "vin2 sin2 0 dc 0 ac 0 sin(0 0.1 1G 0 0 180)\nr1 emf 0 1k\n")
    deck = ngspice.seed_deck(netlist, [{"vdd": "1.2", "temp": "27", "zero": False}], "tones")
    assert "vsup vdd 0 dc 0 pwl(0 0 1e-08 {vdd})" in deck
    assert "vs1 emf mid dc 0\n" in deck and "vin2 sin2 0 dc 0 ac 0\n" in deck and "r1 emf 0 1k\n" in deck


def test_seed_ramps_every_voltage_source_set_to_the_supply():
    netlist = "* held gate\nvsup vdd 0 {vdd}\nvbreak vdd gate dc {vdd}\nvfixed fixed 0 dc 0.7\n"
    deck = ngspice.seed_deck(netlist, [{"vdd": "1.2", "temp": "27", "zero": False}], "held")
    assert "vsup vdd 0 dc 0 pwl(0 0 1e-08 {vdd})" in deck
    assert "vbreak vdd gate dc 0 pwl(0 0 1e-08 {vdd})" in deck and "vfixed fixed 0 dc 0.7\n" in deck


CHAINED = DIODE.replace("*seed code=2 vdd=2 temp=27\nop\nprint v(a)\n",
                        "*seed code=2 vdd=1 temp=27\nop\nprint v(a)\n*seed code=3 vdd=1 temp=27\nop\nprint v(a)\n"
                        "*seed code=5 vdd=1 temp=27\nop\nprint v(a)\n")


def test_marks_one_code_step_apart_are_chained():
    points = ngspice.seed_points(CHAINED.split(".control\n", 1)[1])
    assert ngspice.seed_chain(points) == {1: 0, 2: 1}
    zero = [dict(point, zero=(index == 1)) for index, point in enumerate(points)]
    assert ngspice.seed_chain(zero) == {}
    other = [dict(point, vdd="2") if index == 2 else point for index, point in enumerate(points)]
    assert ngspice.seed_chain(other) == {1: 0}


def test_chained_marks_take_the_operating_point_before_them(tmp_path):
    log = ngspice.run(CHAINED, tmp_path, "diode")
    assert (tmp_path / "diode_chain.log").is_file() and not (tmp_path / "diode_seed_again.log").exists()
    assert [path.name for path in sorted(tmp_path.glob("diode_seed*.raw"))] == [
        "diode_seed0.raw", "diode_seed1.raw", "diode_seed2.raw", "diode_seed3.raw"]
    chain = (tmp_path / "diode_chain.sp").read_text()
    assert "let keep0 = v(a)" in chain and "alterparam ns0 = $&keep0" in chain
    seed = (tmp_path / "diode_seed.sp").read_text()
    assert seed.count("\ntran ") == 2
    values = [float(value) for value in __import__("re").findall(r"(?m)^v\(a\) = (\S+)", log)]
    assert len(values) == 4 and values[0] > values[1] > values[2] > values[3] > 0.5
    assert "gmin" not in log.lower()
    # the chained seed is the operating point itself
    assert ngspice.final_voltages(tmp_path / "diode_seed2.raw")["a"] == pytest.approx(values[2], rel=1e-3)


def test_a_chain_that_fails_is_powered_up_again(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "chain_deck", lambda *args: "* broken\nxnothing a b nosuch\n.end\n")
    ngspice.run(CHAINED, tmp_path, "diode")
    assert (tmp_path / "diode_seed_again.log").is_file()
    assert (tmp_path / "diode_seed_again.sp").read_text().count("\ntran ") == 2


def test_stepping_is_traced_to_its_mark():
    log = "chain_mark 3\nNote: Starting dynamic gmin stepping\nchain_mark 4\n"
    assert ngspice.stepped(log) == 3
    assert ngspice.stepped("chain_mark 3\nchain_mark 4\nNote: Starting source stepping\n") == 4
    assert ngspice.stepped("chain_mark 3\n") is None
    with pytest.raises(SimulationError, match="before its first"):
        ngspice.stepped("Note: Starting dynamic gmin stepping\nchain_mark 3\n")
    assert ngspice.after({1: 0, 2: 1, 3: 2, 6: 5}, 1) == [2, 3]
    assert ngspice.after({1: 0, 2: 1, 3: 2, 6: 5}, 3) == []


def test_a_mark_that_steps_is_powered_up_and_the_chain_goes_on(tmp_path, monkeypatch):
    points = [{"code": str(code), "vdd": "1", "temp": "27", "zero": False} for code in range(5)]
    chain = ngspice.seed_chain(points)
    calls = []

    def fake_run(deck, folder, name, timeout, outputs):
        calls.append((name, sorted(outputs)))
        for output in outputs:
            (Path(folder) / output).write_text("No. Variables: 1\nNo. Points: 1\nVariables:\n\t0\tv(a)\tvoltage\n"
                                               f"Values:\n 0\t{len(calls)}\n")
        # the first chain steps at mark 2
        return "chain_mark 0\nchain_mark 1\nchain_mark 2\nNote: Starting dynamic gmin stepping\n" \
            if name == "d_chain" else ""

    monkeypatch.setattr(ngspice, "_run", fake_run)
    seeds = {0: {"a": 0.0}}
    ngspice.solve_chain("* net\nvsup vdd 0 {vdd}\n", points, chain, ["a"], seeds, tmp_path, "d", 10)
    assert [name for name, _ in calls] == ["d_chain", "d_seed_again", "d_chain_1"]
    assert calls[1][1] == ["d_seed2.raw"] and calls[2][1] == ["d_seed3.raw", "d_seed4.raw"]
    assert seeds[1] == {"a": 1.0} and seeds[2] == {"a": 2.0} and seeds[4] == {"a": 3.0}
