import pytest

from tsense import codes
from tsense.measure import MeasureError


def test_run_names_split_into_corner_and_rest():
    assert codes.split_run("ss_temp_-20") == ("ss", "temp_-20")
    assert codes.split_run("ff_sample_3") == ("ff", "sample_3")
    assert codes.split_run("tt") == ("tt", "")


def test_empty_folders_fail(tmp_path):
    with pytest.raises(MeasureError):
        codes.sensor_rows(tmp_path)
    with pytest.raises(MeasureError):
        codes.tdl_rows(tmp_path)


def test_supply_is_read_and_a_missing_one_fails(tmp_path):
    run = tmp_path / "tt"
    run.mkdir()
    (run / "header.spice").write_text(".temp 27\n.param vdd=1.78\n")
    assert codes.supply_of(run) == pytest.approx(1.78)
    (run / "header.spice").write_text(".temp 27\n")
    with pytest.raises(MeasureError):
        codes.supply_of(run)


def test_a_tdl_run_without_rawfiles_is_a_row_without_figures_and_fails_the_table(tmp_path, monkeypatch, capsys):
    run = tmp_path / "spec" / "tdl" / "ss_sample_2"
    run.mkdir(parents=True)
    (run / "header.spice").write_text(".param vdd=1.78\n")
    rows = codes.tdl_rows(tmp_path)
    assert rows[0][:3] == ("ss", "2", None)
    assert "missing" in rows[0][3]
    monkeypatch.setattr(codes, "sensor_rows", lambda top: [])
    with pytest.raises(MeasureError, match="1 of 1 tdl runs gave no figure"):
        codes.main([str(tmp_path), str(tmp_path)])
    assert "ss      2        no figure" in capsys.readouterr().out
