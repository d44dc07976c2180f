import os

import pytest

import bench_times


def run_folder(root, bench, point, seconds, log="ngspice output\n"):
    folder = root / "spec" / bench / point
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("* deck\n")
    (folder / "run.log").write_text(log)
    os.utime(folder / "run.sp", (1000, 1000))
    os.utime(folder / "run.log", (1000 + seconds, 1000 + seconds))


def test_known_times(tmp_path):
    run_folder(tmp_path, "cal", "tt", 1800)
    run_folder(tmp_path, "startup", "ss_cold", 240, "Total analysis time (seconds) = 231.5\n")
    found = {(bench, point): (wall, analysis) for bench, point, wall, analysis in bench_times.runs(tmp_path)}
    assert found[("cal", "tt")] == (1800, None)
    assert found[("startup", "ss_cold")] == (240, 231.5)


def test_missing_log_fails(tmp_path):
    run_folder(tmp_path, "cal", "tt", 10)
    (tmp_path / "spec" / "cal" / "tt" / "run.log").unlink()
    with pytest.raises(ValueError):
        bench_times.runs(tmp_path)


def test_empty_folder_fails(tmp_path):
    with pytest.raises(ValueError):
        bench_times.runs(tmp_path)
