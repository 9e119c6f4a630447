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
