import math

import numpy as np
import pytest

import tables


def test_rows_reads_fields():
    text = "noise\nROW npn 27 0.9 0.85 0.0005 0.012 13.0\nROW npn 27 0.9 0.90 0.0014 0.018 16.5\n"
    data = tables.rows(text, "npn", 6)
    assert data.shape == (2, 6)
    assert data[1, 3] == pytest.approx(0.0014)


@pytest.mark.parametrize("text", ["", "ROW npn 27 0.9 0.85\n", "ROW npn 27 0.9 0.85 x 0.012 13.0\n", "ROW other 1 2 3 4 5 6\n"])
def test_rows_refuses_garbled_text(text):
    with pytest.raises(tables.TableError):
        tables.rows(text, "npn", 6)


def test_measures():
    text = "a_rise              =  3.000000e-11 targ=  1e-9 trig=  9.7e-10\nb = 2\n"
    assert tables.measures(text, ["a_rise"]) == {"a_rise": pytest.approx(30e-12)}
    with pytest.raises(tables.TableError):
        tables.measures(text, ["c"])
    with pytest.raises(tables.TableError):
        tables.measures(text + "b = 3\n", ["b"])


def test_columns_reads_wrdata(tmp_path):
    sweep = np.linspace(0, 1.2, 25)
    data = np.column_stack([sweep, 2 * sweep, sweep, 3 * sweep])
    path = tmp_path / "sweep.txt"
    np.savetxt(path, data)
    x, (first, second) = tables.columns(path, 2)
    assert np.allclose(x, sweep) and np.allclose(first, 2 * sweep) and np.allclose(second, 3 * sweep)


@pytest.mark.parametrize("content", ["", "not a number\n" * 20, "1 2 3\n" * 20, "1 2 3 nan\n" * 20])
def test_columns_refuses_garbled_file(tmp_path, content):
    path = tmp_path / "sweep.txt"
    path.write_text(content)
    with pytest.raises(tables.TableError):
        tables.columns(path, 2)


def test_columns_refuses_missing_file(tmp_path):
    with pytest.raises(tables.TableError):
        tables.columns(tmp_path / "absent.txt", 2)


def test_transit_frequency():
    found = tables.transit_frequency(20e9, np.array([10.0, -15.0, 1.5]))
    assert found[0] == pytest.approx(200e9)
    assert found[1] == pytest.approx(300e9)
    assert math.isnan(found[2])


def test_inversion_level_recovers_ekv_curve():
    level = np.logspace(-3, 2, 400)
    slope = 1 / (1.3 * 0.02585)
    ratio = slope * 2 / (1 + np.sqrt(1 + 4 * level))
    found = tables.inversion_level(ratio)
    for target in (0.1, 1.0, 10.0):
        index = np.argmin(abs(level - target))
        assert found[index] == pytest.approx(level[index], rel=0.03)


def test_inversion_level_needs_positive_values():
    with pytest.raises(tables.TableError):
        tables.inversion_level([0.0, -1.0])


def test_resample_interpolates_in_log():
    assert tables.resample([10.0], [1.0, 100.0], [0.0, 2.0])[0] == pytest.approx(1.0)
    assert math.isnan(tables.resample([1000.0], [1.0, 100.0], [0.0, 2.0])[0])
    with pytest.raises(tables.TableError):
        tables.resample([10.0], [1.0, 100.0, 50.0], [0.0, 2.0, 1.0])


def delay_text(rise, fall):
    return "\n".join(f"{cell}_rise = {rise}\n{cell}_fall = {fall}" for cell in tables.DELAY_CELLS)


def test_delay_table_keeps_each_edge():
    first = tables.delay_table("tt", delay_text(30e-12, 50e-12))[0]
    assert (first["rise_ps"], first["fall_ps"], first["mean_ps"]) == pytest.approx((30, 50, 40))
    second = tables.delay_table("tt", delay_text(50e-12, 30e-12))[0]
    assert (second["rise_ps"], second["fall_ps"]) == pytest.approx((50, 30))


def test_delay_table_refuses_implausible_delay():
    with pytest.raises(tables.TableError):
        tables.delay_table("tt", delay_text(-3e-12, 30e-12))
    with pytest.raises(tables.TableError):
        tables.delay_table("tt", "sg13g2_inv_1_rise = 3e-11\n")


def test_npn_table_and_peak_in_both_orders():
    text = "ROW npn 27 0.9 0.85 0.0005 0.012 13.0\nROW npn 27 0.9 0.90 0.0014 0.018 16.5\n"
    table = tables.npn_table(text)
    assert table[1]["ic_ma"] == pytest.approx(1.4)
    assert table[1]["jc_ma_um2"] == pytest.approx(1.4 / tables.NPN_EMITTER_UM2)
    assert table[1]["ft_ghz"] == pytest.approx(330)
    assert tables.peak_ft(table, 27, 0.9)["ic_ma"] == pytest.approx(1.4)
    assert tables.peak_ft(table[::-1], 27, 0.9)["ic_ma"] == pytest.approx(1.4)
    with pytest.raises(tables.TableError):
        tables.peak_ft(table, 85, 0.9)


def test_mos_table_on_ekv_sweep(tmp_path):
    level = np.logspace(-3, 2.5, 300)
    slope = 1 / (1.3 * 0.02585)
    ratio = slope * 2 / (1 + np.sqrt(1 + 4 * level))
    current = 2e-6 * level
    vgs = np.linspace(0.1, 1.2, len(level))
    columns = [vgs, current, vgs, ratio * current, vgs, np.full_like(vgs, 0.1), vgs, np.full_like(vgs, 5e9)]
    path = tmp_path / "nmos.txt"
    np.savetxt(path, np.column_stack(columns))
    row = next(row for row in tables.mos_table("nmos", 0.5, path) if row["inversion"] == 1)
    assert row["gm_id_per_v"] == pytest.approx(slope * 2 / (1 + math.sqrt(5)), rel=0.03)
    assert row["id_w_ua_um"] == pytest.approx(2e-6 * 1e6 / tables.MOS_WIDTH_UM, rel=0.03)
    assert row["ft_ghz"] == pytest.approx(5) and row["vdsat_mv"] == pytest.approx(100)
