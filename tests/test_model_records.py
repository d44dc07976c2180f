import csv
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import oscillator, params  # noqa: E402

import model_records  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_a_failed_corner_is_written_as_failed(tmp_path, monkeypatch):
    monkeypatch.setattr(model_records, "CALIBRATION_SAMPLES", 3)
    model = oscillator.Model(params.load(CASES / "model_params_small.json"))
    models = {corner: model for corner in model_records.CORNERS if corner != "ss_hot"}
    rows = model_records.calibration_record(models, {"ss_hot": "the model bench failed"}, tmp_path)
    with (tmp_path / "calibration.csv").open() as handle:
        written = list(csv.reader(line for line in handle if not line.startswith("#")))
    assert written[0] == ["corner", "sample", "code", "swing_error_pct", "cycles"]
    assert ["ss_hot", "", "failed", "", ""] in written
    assert len(rows) == 4 * 4 + 1
    assert all(int(row[4]) == 7 for row in rows if row[2] != "failed")


def test_a_corner_without_its_parameters_fails(tmp_path):
    try:
        model_records.load_corner(tmp_path, "tt")
    except params.ParameterError:
        return
    raise AssertionError("a corner without its parameter file was read")


def test_the_rejection_record_holds_one_number_a_quantity(tmp_path, monkeypatch):
    monkeypatch.setattr(model_records, "REJECTION_DRAWS", 300)
    model = oscillator.Model(params.load(CASES / "model_params_small.json"))
    _, summary = model_records.rejection_record(model, 16, tmp_path)
    lines = [line for line in (tmp_path / "rejection.csv").read_text().splitlines() if not line.startswith("#")]
    assert lines[0] == "quantity,value"
    values = dict(line.split(",") for line in lines[1:])
    assert set(values) == {"draws", "median_db", "p1_db", "yield_15db", "yield_25db", "code"}
    assert float(values["draws"]) == 300
    assert float(values["p1_db"]) <= float(values["median_db"])
    assert 0 <= float(values["yield_25db"]) <= float(values["yield_15db"]) <= 1
