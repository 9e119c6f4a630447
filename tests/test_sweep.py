from types import SimpleNamespace

from joist_lna import model, records, sweep


def test_the_sweep_record_is_written_where_the_writer_reads_it(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setattr(records, "RECORDS", tmp_path)
    fitted = SimpleNamespace(code=8, kind="extracted", params={}, supply=0.018)
    monkeypatch.setattr(model, "Fitted", lambda setup: fitted)
    monkeypatch.setattr(sweep, "intercepts", lambda setup, deck, check, name, tones, step: [
        {"f1_hz": tone, "f2_hz": tone + sweep.SPACING_HZ, "product_hz": tone + 2 * sweep.SPACING_HZ,
         "iip3_dbm": -1.0} for tone in tones])
    monkeypatch.setattr(sweep, "compression", lambda setup, params, freq: -12.5)
    sweep.sweep(SimpleNamespace(vdd=1.2, temp=27.0))

    record, = records.load_records(sweep.KIND, ["tt"], tmp_path)
    assert record["trim_code"] == 8 and record["netlist"] == "extracted"
    assert [point["source"] for point in record["points"]].count("extracted") == len(sweep.CHECKED_TONES)
    assert set(record["compression_dbm"].values()) == {-12.5}
