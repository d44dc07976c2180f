import pytest

import sweep_table

LOG = "f3_ghz = {f3}\np3_dbm = -5\np1_dbm = -70\nh1_rejection_db = 65\nswing_mv = {swing}\npower_mw = 44\ntail_vds_mv = 430\n"


def point(root, name, f3=124.5, swing=430):
    folder = root / name
    folder.mkdir()
    (folder / "post.log").write_text(LOG.format(f3=f3, swing=swing))


def test_rows_sorted_by_corner_then_code(tmp_path):
    point(tmp_path, "ff_cold_code_31.0", f3=132.9)
    point(tmp_path, "tt_code_16.0", swing=431)
    point(tmp_path, "tt_code_0.0", swing=290)
    rows = sweep_table.collect(tmp_path)
    assert [(corner, code) for corner, code, _ in rows] == [("tt", 0), ("tt", 16), ("ff_cold", 31)]
    assert rows[0][2]["swing_mv"] == 290
    assert "| ff_cold | 31 | 132.9 |" in sweep_table.table(rows)


def test_garbled_or_short_log_fails(tmp_path):
    folder = tmp_path / "tt_code_16.0"
    folder.mkdir()
    (folder / "post.log").write_text("f3_ghz = 124\nswing_mv = 430\n")
    with pytest.raises(ValueError):
        sweep_table.collect(tmp_path)
    (folder / "post.log").write_text("f3_ghz 124\n")
    with pytest.raises(ValueError):
        sweep_table.collect(tmp_path)


def test_empty_folder_fails(tmp_path):
    with pytest.raises(ValueError):
        sweep_table.collect(tmp_path)
