import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from joist_lna import bench, nodegain

LOG = Path(__file__).resolve().parent / "cases" / "nodegain" / "tt_command.log"


def edited_log(tmp_path, edit):
    log = tmp_path / "command.log"
    log.write_text(edit(LOG.read_text()))
    return log


def run_folder(tmp_path, logs):
    for corner, text in logs.items():
        folder = tmp_path / "spec" / "nodegain" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(text)
    return tmp_path


def made_up_log(code, vdd, temp, gain):
    lines = [f"trim_code = {code}", f"corner_vdd_v = {vdd}", f"corner_temp_c = {temp}"]
    lines += [f"{name} = {gain(name)}" for name in nodegain.NAMES[3:]]
    return "\n".join(lines) + "\n"


# figure names

@pytest.mark.parametrize("freq, tag", [(0.5e9, "0g5"), (3.1e9, "3g1"), (5e9, "5g"), (10.6e9, "10g6")])
def test_frequency_tags(freq, tag):
    assert nodegain.frequency_tag(freq) == tag


def test_every_stage_at_every_frequency():
    assert len(nodegain.NAMES) == 3 + 5 * 7
    assert "d1_3g1_db" in nodegain.NAMES and "followers_10g6_db" in nodegain.NAMES


# printed figures

def test_figures_of_a_log():
    found = nodegain.figures(LOG)
    assert found["trim_code"] == 8
    assert found["d1_3g1_db"] == pytest.approx(11.334)
    assert found["followers_8g_db"] == pytest.approx(-3.6399)
    assert len(found) == len(nodegain.NAMES)


def test_missing_figure_fails(tmp_path):
    log = edited_log(tmp_path, lambda text: text.replace("d2_9g5_db = -12.7121\n", ""))
    with pytest.raises(ValueError, match="lacks d2_9g5_db"):
        nodegain.figures(log)


def test_garbled_figure_fails(tmp_path):
    log = edited_log(tmp_path, lambda text: text.replace("out_6g5_db = 13.1381", "out_6g5_db = 13.13x"))
    with pytest.raises(ValueError, match="out_6g5_db is not a number"):
        nodegain.figures(log)


def test_figure_not_finite_fails(tmp_path):
    log = edited_log(tmp_path, lambda text: text.replace("b1b2_5g_db = 17.3619", "b1b2_5g_db = nan"))
    with pytest.raises(ValueError, match="b1b2_5g_db is nan"):
        nodegain.figures(log)


def test_figure_printed_twice_fails(tmp_path):
    log = edited_log(tmp_path, lambda text: text + "d1_0g5_db = 14.5\n")
    with pytest.raises(ValueError, match="printed twice"):
        nodegain.figures(log)


def test_code_that_is_not_a_code_fails(tmp_path):
    log = edited_log(tmp_path, lambda text: text.replace("trim_code = 8", "trim_code = 8.5"))
    with pytest.raises(ValueError, match="not a code"):
        nodegain.figures(log)


def test_missing_log_fails(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        nodegain.figures(tmp_path / "command.log")


# gain arithmetic

def test_gains_of_made_up_voltages():
    # pad, d1, d2, b1, b2, outp, outn
    voltages = np.array([[0.5, 1.0, -0.5j, 1.5, -0.5, 0.75, -0.25],
                         [1j, 10j, 1.0, 2.0, 2.0 - 1j, 0.5j, 0.0]])
    gains = nodegain.gains_db(voltages)
    assert gains["d1"] == pytest.approx([20 * math.log10(2), 20])
    assert gains["d2"] == pytest.approx([0, 0], abs=1e-12)
    assert gains["b1b2"] == pytest.approx([20 * math.log10(4), 0], abs=1e-12)
    assert gains["out"] == pytest.approx([20 * math.log10(2), 20 * math.log10(0.5)])
    assert gains["followers"] == pytest.approx([20 * math.log10(0.5), 20 * math.log10(0.5)])
    assert nodegain.ratios(voltages)["followers"][1] == pytest.approx(0.5j / 1j)


def test_followers_are_output_over_b1_minus_b2():
    rng = np.random.default_rng(7)
    voltages = rng.normal(size=(5, 7)) + 1j * rng.normal(size=(5, 7))
    gains = nodegain.gains_db(voltages)
    assert gains["followers"] == pytest.approx(gains["out"] - gains["b1b2"])


def test_gains_without_a_reference_fail():
    with pytest.raises(ValueError, match="zero"):
        nodegain.gains_db(np.array([[0, 1, 1, 1, 0, 1, 0]], dtype=complex))
    with pytest.raises(ValueError, match="zero"):
        nodegain.gains_db(np.array([[1, 1, 1, 1, 1, 1, 0]], dtype=complex))
    with pytest.raises(ValueError, match="not finite"):
        nodegain.gains_db(np.array([[1, np.nan, 1, 1, 0, 1, 0]], dtype=complex))
    with pytest.raises(ValueError, match="7 node voltages"):
        nodegain.gains_db(np.ones((2, 6), dtype=complex))


def test_sweep_points_picked():
    freq = np.linspace(0.5e9, 10.6e9, 102)
    values = np.column_stack([freq, -freq])
    picked = nodegain.pick(freq, values)
    assert picked[:, 0] == pytest.approx(nodegain.FREQUENCIES)


def test_frequency_off_the_sweep_fails():
    freq = np.linspace(0.5e9, 10.6e9, 51)
    with pytest.raises(ValueError, match="no point at 3.1 GHz"):
        nodegain.pick(freq, np.zeros((51, 7)))


# record

def test_record_of_two_corners(tmp_path):
    run = run_folder(tmp_path / "run", {
        "tt": LOG.read_text(),
        "ss_hot": made_up_log(10, 1.14, 120, lambda name: -1.25 if name.startswith("followers") else 12.25)})
    output = tmp_path / "node_gain.txt"
    nodegain.write(run, ["tt", "ss_hot"], "make node-gain", output, made_from="abc1234")
    text = output.read_text()
    lines = text.splitlines()
    assert lines[0] == "Generated by make node-gain, do not edit."
    assert lines[1] == "It ran these at commit abc1234:"
    assert lines[3] == "    signoff sim signoff/lna.toml nodegain --corner tt,ss_hot \\"
    assert "Corner tt (1.20 V, 27 C), trimmed code 8, gains in dB" in lines
    assert "Corner ss_hot (1.14 V, 120 C), trimmed code 10, gains in dB" in lines
    assert "    8.0     -27.31       0.54      16.11      12.47      -3.64" in lines
    assert "   10.6      12.25      12.25      12.25      12.25      -1.25" in lines
    assert "tt          -2.88 at 3.1 GHz     -4.21 at 10.6 GHz    6 of 6" in lines
    assert "ss_hot      -1.25 at 3.1 GHz      -1.25 at 3.1 GHz    0 of 6" in lines
    assert max(len(line) for line in lines if not line.startswith("    ")) <= 78


def test_followers_outside_the_window():
    found = {nodegain.figure_name("followers", freq): -1.0 for freq in nodegain.FREQUENCIES}
    found["followers_0g5_db"] = -9.0
    found["followers_6g5_db"] = -2.51
    found["followers_10g6_db"] = 2.6
    assert nodegain.followers_outside(found) == [(6.5e9, -2.51), (10.6e9, 2.6)]


def test_record_with_a_corner_missing_fails(tmp_path):
    run = run_folder(tmp_path / "run", {"tt": LOG.read_text()})
    output = tmp_path / "node_gain.txt"
    with pytest.raises(ValueError, match="ss_hot.*missing"):
        nodegain.write(run, ["tt", "ss_hot"], "make node-gain", output, made_from="abc1234")
    assert not output.exists()
    assert nodegain.main(["write", "--run", str(run), "--corners", "tt,ss_hot", "--command", "make node-gain",
                          "--output", str(output)]) == 1


def test_wrap_keeps_differences_and_units_whole():
    text = "x" * 72 + " b1 - b2 and " + "y" * 62 + " 6.5 GHz"
    assert nodegain.wrap(text) == ["x" * 72, "b1 - b2 and " + "y" * 62, "6.5 GHz"]


def test_commit_names_uncommitted_changes(tmp_path):
    def git(*words):
        subprocess.run(["git", *words], cwd=tmp_path, check=True, capture_output=True)

    git("init", "-q")
    (tmp_path / "deck.sp").write_text("* deck\n")
    git("add", "deck.sp")
    git("-c", "user.name=test", "-c", "user.email=test@example.com", "commit", "-q", "-m", "deck")
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=tmp_path, capture_output=True,
                          text=True).stdout.strip()
    (tmp_path / "scratch.txt").write_text("untracked\n")
    assert bench.commit(tmp_path) == head
    (tmp_path / "deck.sp").write_text("* deck, changed\n")
    assert bench.commit(tmp_path) == f"{head} plus uncommitted changes"


def test_commit_outside_a_repository_fails(tmp_path):
    with pytest.raises(ValueError, match="rev-parse"):
        bench.commit(tmp_path)
