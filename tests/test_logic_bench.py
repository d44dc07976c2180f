from pathlib import Path

import pytest

import logic_bench

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"


def test_figure_reads_the_count():
    text = "FAIL something\nchecks = 968\nfailures = 3\n"
    assert logic_bench.figure(text, "failures") == 3
    assert logic_bench.figure("unknown_outputs = 0\n", "unknown_outputs") == 0


@pytest.mark.parametrize("text", ["", "failures = \n", "failures = x\n", "failures = -1\n", "failures = 1\nfailures = 0\n",
                                  "failures = 2.5\n", "unknown_outputs = 0\n"])
def test_figure_refuses_garbled_output(text):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.figure(text, "failures")


def test_clean_logic_passes(capsys):
    assert logic_bench.main(["--build", str(ROOT / "build" / "test_logic" / "clean")]) == 0
    assert capsys.readouterr().out.split("\n")[:2] == ["failures = 0", "unknown_outputs = 0"]


def test_missing_source_fails(tmp_path):
    assert logic_bench.main(["--rtl", str(tmp_path), "--build", str(tmp_path / "build")]) == 1


def test_logic_without_band_ports_fails(tmp_path):
    (tmp_path / "gt_cal.sv").write_text((CASES / "gt_cal_without_band.sv").read_text())
    assert logic_bench.main(["--rtl", str(tmp_path), "--build", str(tmp_path / "build")]) == 1
