import pytest

from joist_lna import bench, cell, ngspice

ENVIRON = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "core.spice", "SIGNOFF_DIR": ".",
           "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27", "SIGNOFF_PROCESS": "tt"}


def includes(deck):
    return [line.split('"')[1].rsplit("/", 1)[-1] for line in deck.splitlines() if line.startswith(".include")]


def test_schematic_blocks_come_between_the_netlist_and_the_macro():
    setup = bench.Setup(ENVIRON, schematic=["lna_buf", "lna_bias"])
    deck = bench.circuit(setup, 8, bench.TRIM_DRIVE)
    assert includes(deck)[:5] == ["header.spice", "core.spice", "lna_buf.spice", "lna_bias.spice", "lna.spice"]
    assert all(path.is_file() for path in setup.schematic)


def test_without_the_option_the_netlist_holds_every_block():
    deck = bench.circuit(bench.Setup(ENVIRON), 8, bench.TRIM_DRIVE)
    assert includes(deck)[:3] == ["header.spice", "core.spice", "lna.spice"]


@pytest.fixture
def recorded(monkeypatch):
    for name, value in ENVIRON.items():
        monkeypatch.setenv(name, value)
    seen = []
    monkeypatch.setitem(bench.BENCHES, "sparams", seen.append)
    return seen


def test_figures_are_labelled(recorded, capsys):
    assert bench.main(["sparams", "--schematic", "lna_buf,lna_bias"]) == 0
    assert capsys.readouterr().out == "figures: core extracted, buffer and bias schematic\n"
    assert [path.name for path in recorded[0].schematic] == ["lna_buf.spice", "lna_bias.spice"]


def test_no_label_without_the_option(recorded, capsys):
    assert bench.main(["sparams"]) == 0
    assert capsys.readouterr().out == ""
    assert recorded[0].schematic == []


@pytest.mark.parametrize("text", ["lna_core", "lna_buf,lna_filter", ","])
def test_other_blocks_are_refused(recorded, text):
    with pytest.raises(SystemExit) as error:
        bench.main(["sparams", "--schematic", text])
    assert error.value.code == 2
    assert recorded == []


def test_same_die_takes_the_solver_tolerance_and_catches_another_code():
    log = "supply_at_trim 8 0.0178807\nsupply_at_trim 9 0.0184000\n"
    bench.same_die(log, 8, 0.0178806)
    with pytest.raises(ngspice.SimulationError):
        bench.same_die(log, 9, 0.0178806)
    with pytest.raises(ngspice.SimulationError):
        bench.same_die(log, 7, 0.0178806)


def test_trim_writes_every_reading_and_marks_the_code(tmp_path, monkeypatch, capsys):
    found = {code: 80.0 - 3.0 * code for code in bench.CODES}
    monkeypatch.setattr(bench, "search", lambda setup: (10, found, 0.0178806))
    monkeypatch.setattr(cell, "RIGHT_STATE_UA", {("tt", 27.0): (24.0, 28.0)})
    monkeypatch.setattr(ngspice, "run", lambda *args, **kwargs:
                        "supply_at_trim 10 0.0178807\ncell_at_trim 10 2.6e-05\ncell_at_corner 10 2.6e-05\n"
                        "corner_zin 52.5 -4.25\n")
    bench.trim(bench.Setup(ENVIRON | {"SIGNOFF_DIR": str(tmp_path)}))
    assert "trim_code = 10" in capsys.readouterr().out
    lines = (tmp_path / "trim_readings.csv").read_text().splitlines()
    assert lines[0] == "code,zin_re_ohm,chosen"
    assert lines[1:3] == ["0,80.0000,0", "1,77.0000,0"]
    assert lines[11] == "10,50.0000,1"
    assert sum(line.endswith(",1") for line in lines[1:]) == 1 and len(lines) == 17


def test_trim_fails_without_the_cell_echo_at_the_corner(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "search", lambda setup: (10, {}, 0.0178806))
    monkeypatch.setattr(cell, "RIGHT_STATE_UA", {("tt", 27.0): (24.0, 28.0)})
    monkeypatch.setattr(ngspice, "run", lambda *args, **kwargs:
                        "supply_at_trim 10 0.0178807\ncell_at_trim 10 2.6e-05\ncorner_zin 52.5 -4.25\n")
    with pytest.raises(ngspice.SimulationError, match="cell_at_corner"):
        bench.trim(bench.Setup(ENVIRON | {"SIGNOFF_DIR": str(tmp_path)}))
    assert not (tmp_path / "trim_readings.csv").exists()


def test_a_bench_needs_the_process():
    with pytest.raises(SystemExit, match="SIGNOFF_PROCESS"):
        bench.Setup({name: value for name, value in ENVIRON.items() if name != "SIGNOFF_PROCESS"})


@pytest.mark.parametrize("points", [0, 1, 2])
def test_the_noise_spectrum_is_found_after_any_number_of_operating_points(tmp_path, points):
    deck = ("* divider\nvs in 0 dc 1 ac 1\nr1 in out 1k\nc1 out 0 1p\nr2 out 0 1k\n.control\n" + "op\n" * points
            + f"noise v(out) vs lin 3 1G 3G\n{bench.NOISE_SPECTRUM}\nwrdata spectrum.txt onoise_spectrum\n"
            ".endc\n.end\n")
    ngspice.run(deck, tmp_path, "divider", outputs=["spectrum.txt"])
    freq, values = ngspice.read_table(tmp_path / "spectrum.txt", 1)
    assert list(freq) == [1e9, 2e9, 3e9]
