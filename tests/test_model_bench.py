import os
from pathlib import Path

import pytest

import model_bench


def test_echoed_lines_are_read():
    log = "noise\nMODEL op 3 0.0152 0.401 0.87\nMODEL op 4 0.0160 0.401 0.87\n"
    assert model_bench.echoed(log, "op", 4) == [[3, 0.0152, 0.401, 0.87], [4, 0.0160, 0.401, 0.87]]


@pytest.mark.parametrize("log", ["", "MODEL op 3 0.0152 0.401\n", "MODEL op 3 0.0152 x 0.87\n"])
def test_garbled_or_absent_echo_fails(log):
    with pytest.raises((model_bench.BenchError, ValueError)):
        model_bench.echoed(log, "op", 4)


def test_a_bench_without_its_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main() == 1
    assert "environment" in capsys.readouterr().err


def test_a_missing_header_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert model_bench.main() == 1
    assert "missing" in capsys.readouterr().err


def test_every_template_field_is_filled(tmp_path):
    setup = {"header": tmp_path / "h", "netlist": tmp_path / "n", "stdcell": tmp_path / "s"}
    text = model_bench.fill("combiner_ac.sp", setup, CODE=16)
    assert "@" not in text
    with pytest.raises(model_bench.BenchError):
        model_bench.fill("combiner_ac.sp", setup)


def tiny_setup(tmp_path):
    return {"folder": tmp_path, "osdi": Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"}


def test_a_deck_runs_on_one_thread(tmp_path):
    folder, log = model_bench.run_deck(tiny_setup(tmp_path), "divider",
                                       "divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\n"
                                       "echo \"MODEL b $&v(b)\"\n.endc\n.end\n")
    assert "set num_threads=1" in (folder / ".spiceinit").read_text().splitlines()
    assert model_bench.echoed(log, "b", 1) == [[0.5]]


def test_a_failing_deck_stops_the_bench(tmp_path):
    with pytest.raises(model_bench.BenchError):
        model_bench.run_deck(tiny_setup(tmp_path), "broken", "broken\nv1 a 0 1\nxmissing a 0 nosuchcell\n.op\n.end\n")
