import os

import pytest

from rovant import runcost
from rovant.ngspice import MeasurementError


def run_folder(path, start, stop, middle=()):
    os.makedirs(path / "deck", exist_ok=True)
    files = [(path / "run.sp", start), (path / "deck" / "run.log", stop)]
    files += [(path / f"part{k}.txt", t) for k, t in enumerate(middle)]
    for name, t in files:
        name.write_text("x")
        os.utime(name, (t, t))


def test_a_run_lasts_from_its_first_file_to_its_last(tmp_path):
    run_folder(tmp_path / "run", 1000.0, 1600.0, middle=(1200.0,))
    assert runcost.run_seconds(tmp_path / "run") == pytest.approx(600.0)


def test_benches_add_their_runs_in_either_order(tmp_path):
    spec = tmp_path / "rovant" / "spec"
    run_folder(spec / "dout" / "tt_dl_0", 0.0, 300.0)
    run_folder(spec / "dout" / "tt_dl_5n", 100.0, 250.0)
    run_folder(spec / "noise" / "tt", 0.0, 700.0)
    found = runcost.bench_seconds(spec)
    assert found == {"dout": (2, pytest.approx(450.0)), "noise": (1, pytest.approx(700.0))}


def test_faults_are_rows_of_their_own(tmp_path):
    folder = tmp_path / "rovant"
    run_folder(folder / "spec" / "dout" / "tt", 0.0, 10.0)
    run_folder(folder / "faults" / "vcm" / "run" / "spec" / "model_inl" / "tt", 0.0, 700.0)
    run_folder(folder / "faults" / "vcm" / "run" / "spec" / "model_inl" / "fast_hot", 0.0, 650.0)
    rows = runcost.configuration_seconds(folder)
    assert rows == [("dout", 1, pytest.approx(10.0)), ("fault vcm", 2, pytest.approx(1350.0))]
    assert "| rovant | total | 3 | 1360 |" in runcost.table([folder])


def test_a_missing_folder_or_an_unfinished_run_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no run folder"):
        runcost.bench_seconds(tmp_path / "absent")
    (tmp_path / "spec" / "dout" / "tt").mkdir(parents=True)
    (tmp_path / "spec" / "dout" / "tt" / "run.sp").write_text("x")
    with pytest.raises(MeasurementError, match="not a finished run"):
        runcost.bench_seconds(tmp_path / "spec")
    with pytest.raises(MeasurementError, match="no bench"):
        (tmp_path / "empty").mkdir()
        runcost.bench_seconds(tmp_path / "empty")
