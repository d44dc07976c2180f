import pytest

import core_extracted
from pathlib import Path

CASES = Path(__file__).parent / "cases"


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_fingers_merge_into_tails_with_their_areas():
    text = core_extracted.merged((CASES / "core_extracted_fingers.spice").read_text(), "gt_core", "sg13_lv_nmos", 2)
    tails = [words for words in devices(text) if "w=40u" in words]
    assert len(tails) == 2
    for words in tails:
        assert words[1:5] == ["T", "VTG", "VSS", "VSS"]
        assert "ng=2" in words and "l=0.5u" in words and "pre_layout=0" in words
    areas = sorted(core_extracted.value(word.split("=")[1]) for words in tails for word in words if word.startswith("as="))
    # the turned finger's drain area is the tail's source area
    assert areas == pytest.approx([7.6e-12, 10.6e-12])
    assert "Cw0 T VSS 2.5e-13" in text and "Cw1 C1 X 8.7f" in text
    assert any(words[1:5] == ["C1", "VTG", "X", "VSS"] and "w=1u" in words and "ng=1" in words for words in devices(text))
    assert any("cap_cmim" in words for words in devices(text))


def test_values_keep_their_prefixes():
    assert core_extracted.value("2.5e-13") == pytest.approx(2.5e-13)
    assert core_extracted.value("8.7f") == pytest.approx(8.7e-15)
    assert core_extracted.value("1.2meg") == pytest.approx(1.2e6)
    assert core_extracted.value("20u") == pytest.approx(2e-5)


def test_a_finger_short_of_a_tail_or_a_missing_cell_fails():
    text = (CASES / "core_extracted_fingers.spice").read_text()
    with pytest.raises(ValueError):
        core_extracted.merged(text, "gt_core", "sg13_lv_nmos", 3)
    with pytest.raises(ValueError):
        core_extracted.merged(text, "nocell", "sg13_lv_nmos", 2)
    with pytest.raises(ValueError):
        core_extracted.merged(text.replace("w=20u l=0.5u", "l=0.5u", 1), "gt_core", "sg13_lv_nmos", 2)
    with pytest.raises(ValueError):
        core_extracted.value("twenty")
