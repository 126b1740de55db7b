import pytest

from storvga import runfiles
from storvga.measure import MeasureError


def test_tagged_rows_reads_numbers_in_order():
    text = "x = 1\nsweep: 0 0.0 42.5\nother\nsweep: 1 0.075 42.4\n"
    assert runfiles.tagged_rows(text, "sweep:", 3) == [[0, 0.0, 42.5], [1, 0.075, 42.4]]


def test_tagged_rows_rejects_garbled_lines():
    with pytest.raises(MeasureError):
        runfiles.tagged_rows("sweep: 0 42.5\n", "sweep:", 3)
    with pytest.raises(MeasureError):
        runfiles.tagged_rows("sweep: 0 x 42.5\n", "sweep:", 3)


def test_missing_files_fail(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasureError):
        runfiles.run_folder()
    with pytest.raises(MeasureError):
        runfiles.run_log(str(tmp_path))
    with pytest.raises(MeasureError):
        runfiles.columns(str(tmp_path / "none.txt"), 2)


def test_columns_checks_the_count(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text("0 1 2\n1 2 3\n")
    time, value, other = runfiles.columns(str(path), 3)
    assert list(value) == [1, 2]
    with pytest.raises(MeasureError):
        runfiles.columns(str(path), 2)


def test_figures_reads_both_logs(tmp_path):
    (tmp_path / "run.log").write_text("gain_db = 41.5\nfast1_held = 1.79 at= 2e-6\nnote: x = y\n")
    (tmp_path / "post.log").write_text("fall_min_db = -0.02\n")
    assert runfiles.figures(str(tmp_path)) == {"gain_db": 41.5, "fall_min_db": -0.02}


def test_figures_fail_on_missing_logs_or_disagreement(tmp_path):
    with pytest.raises(MeasureError):
        runfiles.figures(str(tmp_path))
    (tmp_path / "run.log").write_text("gain_db = 41.5\n")
    (tmp_path / "post.log").write_text("gain_db = 14.5\n")
    with pytest.raises(MeasureError):
        runfiles.figures(str(tmp_path))
