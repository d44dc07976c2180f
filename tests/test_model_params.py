import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import blocks, oscillator, params  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_a_complete_file_loads():
    data = params.load(CASES / "model_params_small.json")
    assert data["ring_codes"] == [0, 31]


def test_a_garbled_file_fails():
    with pytest.raises(params.ParameterError, match="not JSON"):
        params.load(CASES / "model_params_garbled.json")


def test_a_missing_parameter_fails():
    with pytest.raises(params.ParameterError, match="detector_swing_v"):
        params.load(CASES / "model_params_missing.json")


def test_a_text_value_fails():
    with pytest.raises(params.ParameterError, match="tail_a"):
        params.load(CASES / "model_params_text_value.json")


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(params.ParameterError):
        params.load(tmp_path / "model_parameters.json")


def test_a_short_sweep_fails(tmp_path):
    data = json.loads((CASES / "model_params_small.json").read_text())
    data["ring_loop"][1] = data["ring_loop"][1][:2]
    path = tmp_path / "short.json"
    path.write_text(json.dumps(data))
    with pytest.raises(params.ParameterError, match="ring_loop"):
        params.load(path)


def test_wrdata_columns_are_read_as_complex(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text("1e9 0.5 -0.25 1e9 2 0\n2e9 0.25 0.5 2e9 1 1\n")
    freq, (first, second) = blocks.read_columns(path, 2)
    assert list(freq) == [1e9, 2e9]
    assert first[1] == 0.25 + 0.5j
    assert second[0] == 2


@pytest.mark.parametrize("text, vectors", [("1e9 0.5 -0.25\n2e9 0.25\n", 1), ("1e9 0.5 nan\n2e9 0.25 0.5\n", 1),
                                           ("1e9 0.5 0.1\n", 1), ("1e9 0.5 x\n2e9 1 1\n", 1),
                                           ("1e9 1 1 2e9 1 1\n2e9 1 1 3e9 1 1\n", 2)])
def test_garbled_wrdata_fails(tmp_path, text, vectors):
    path = tmp_path / "ac.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        blocks.read_columns(path, vectors)


def test_the_small_case_gives_its_ring_and_detector_figures():
    model = oscillator.Model(params.load(CASES / "model_params_small.json"))
    assert model.ring.frequency(0) == pytest.approx(40e9)
    assert model.ring.loop_gain(31) == pytest.approx(4.0)
    assert model.ring.coupling(0) == pytest.approx(1.1)
    assert model.ring.tail_current(31) == pytest.approx(0.030)
    assert model.detector_slope == pytest.approx(0.075 / 0.08)
    assert model.trip == pytest.approx(0.36 + 0.04 / (0.075 / 0.08))
