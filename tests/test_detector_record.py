import pytest

import detector_record
from detector_record import RecordError, parse_figures, render_table, replace_section

CASE = "tests/cases/detector_sim.log"
DOC = "# gt_detector\n\nText.\n\n<!-- detector corners begin -->\nstale table\n<!-- detector corners end -->\n\nMore.\n"


def test_parse_known_values():
    with open(CASE) as handle:
        corners = parse_figures(handle.read(), "detector")
    assert set(corners) == {"tt", "ss_cold"}
    assert float(corners["tt"]["trip_mv"]) == pytest.approx(308.5)
    assert float(corners["ss_cold"]["trip_error_pct_105_95"]) == pytest.approx(-0.2)
    assert float(corners["tt"]["balance_v"]) == pytest.approx(0.38)


def test_parse_ignores_other_benches():
    text = "dac_step tt: tau_ns=0.4\ndetector tt: trip_mv=300\n"
    assert parse_figures(text, "detector") == {"tt": {"trip_mv": "300"}}
    assert parse_figures(text, "dac_step") == {"tt": {"tau_ns": "0.4"}}


@pytest.mark.parametrize("body", ["trip_mv 300", "trip_mv=300, =4"])
def test_parse_garbled_fails(body):
    with pytest.raises(RecordError):
        parse_figures(f"detector tt: {body}\n", "detector")


@pytest.mark.parametrize("value", ["abc", "nan", "inf", "0.29..0.31"])
def test_table_rejects_non_numbers(value):
    corners = parse_figures(f"detector tt: trip_mv={value}\n", "detector")
    with pytest.raises(RecordError):
        render_table(corners, ["tt"], ["trip_mv"])


def test_table_ignores_ranges_it_does_not_use():
    corners = parse_figures("detector tt: dmean=-0.02..0.02, trip_mv=301.5\n", "detector")
    assert render_table(corners, ["tt"], ["trip_mv"]).splitlines()[2] == "| trip_mv | 301.5 |"


def test_table_keeps_corner_order_and_values():
    corners = {"tt": {"a": "1.0", "b": "2.0"}, "ff_hot": {"a": "-3.0", "b": "4.0"}}
    table = render_table(corners, ["ff_hot", "tt"], ["b", "a"]).splitlines()
    assert table[0] == "| Figure | ff_hot | tt |"
    assert table[2] == "| b | 4 | 2 |"
    assert table[3] == "| a | -3 | 1 |"


def test_table_missing_corner_or_figure_fails():
    corners = {"tt": {"a": "1.0"}}
    with pytest.raises(RecordError):
        render_table(corners, ["tt", "ss_hot"], ["a"])
    with pytest.raises(RecordError):
        render_table(corners, ["tt"], ["a", "b"])


def test_replace_section():
    result = replace_section(DOC, "detector corners", "| new |")
    assert "stale table" not in result
    assert "<!-- detector corners begin -->\n| new |\n<!-- detector corners end -->" in result
    assert result.endswith("More.\n")


def test_replace_section_without_markers_fails():
    with pytest.raises(RecordError):
        replace_section("# gt_detector\n", "detector corners", "| new |")


def test_main_from_log_writes_doc(tmp_path):
    doc = tmp_path / "gt_detector.md"
    doc.write_text(DOC)
    status = detector_record.main(["--log", CASE, "--doc", str(doc), "--corners", "tt,ss_cold"],
                                  names=detector_record.DETECTOR_FIGURES)
    assert status == 0
    text = doc.read_text()
    assert "| trip_mv | 308.5 | 301 |" in text
    assert "| det_rep_settle_rise_ns | 0.8 | 0.9 |" in text
    assert "stale table" not in text


def test_main_missing_log_fails(tmp_path):
    doc = tmp_path / "gt_detector.md"
    doc.write_text(DOC)
    with pytest.raises(OSError):
        detector_record.main(["--log", str(tmp_path / "absent.log"), "--doc", str(doc)],
                             names=detector_record.DETECTOR_FIGURES)


def test_main_missing_corner_fails(tmp_path):
    doc = tmp_path / "gt_detector.md"
    doc.write_text(DOC)
    with pytest.raises(RecordError):
        detector_record.main(["--log", CASE, "--doc", str(doc)], names=detector_record.DETECTOR_FIGURES)
    assert doc.read_text() == DOC
