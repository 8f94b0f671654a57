import numpy as np
import pytest

import gmid_tables


def synthetic_table(path):
    # gm/ID falls linearly with VGS above a peak of 20 at 0.5 V, two lengths
    rows = []
    for length, scale in ((1.0, 1.0), (2.0, 0.5)):
        for vgs in np.arange(0.3, 1.51, 0.01):
            gm_id = 20.0 - max(vgs - 0.5, 0.0) * 15.0 if vgs >= 0.5 else 20.0 - (0.5 - vgs) * 5
            rows.append([length, vgs, scale * vgs * 1e-6, gm_id, 100.0, 1e8, 2e-15, 0.1])
    gmid_tables.write_table(path, np.array(rows))
    return path


def test_lookup_known_answer(tmp_path):
    table = gmid_tables.load_table(synthetic_table(tmp_path / "t.csv"))
    # gm/ID 14 lies at VGS = 0.9 V on the strong side
    assert gmid_tables.lookup(table, 1.0, 14.0, "vgs") == pytest.approx(0.9, abs=1e-6)
    assert gmid_tables.lookup(table, 1.0, 14.0, "id_per_um") == pytest.approx(0.9e-6, rel=1e-3)
    assert gmid_tables.lookup(table, 2.0, 14.0, "id_per_um") == pytest.approx(0.45e-6, rel=1e-3)


def test_lookup_orders_do_not_swap(tmp_path):
    table = gmid_tables.load_table(synthetic_table(tmp_path / "t.csv"))
    weak = gmid_tables.lookup(table, 1.0, 18.0, "vgs")
    strong = gmid_tables.lookup(table, 1.0, 8.0, "vgs")
    assert weak < strong


def test_lookup_refuses_outside_range(tmp_path):
    table = gmid_tables.load_table(synthetic_table(tmp_path / "t.csv"))
    with pytest.raises(ValueError):
        gmid_tables.lookup(table, 1.0, 25.0, "vgs")
    with pytest.raises(ValueError):
        gmid_tables.lookup(table, 3.0, 10.0, "vgs")


def test_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        gmid_tables.load_table(tmp_path / "none.csv")
    bad = tmp_path / "bad.csv"
    bad.write_text("l,vgs\n1,2\n")
    with pytest.raises(ValueError):
        gmid_tables.load_table(bad)


def test_parse_sweep_rejects_wrong_columns(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("0 1 2\n1 2 3\n")
    with pytest.raises(ValueError):
        gmid_tables.parse_sweep(path)


def test_table_rows_derive_gm_id(tmp_path):
    vgs = np.array([0.5, 0.6])
    # columns: ids gm gds cgg vdsat, for a 10 um device
    values = np.array([[1e-6, 20e-6, 1e-8, 1e-14, 0.1], [4e-6, 60e-6, 4e-8, 1e-14, 0.15]])
    rows = gmid_tables.table_rows(vgs, values, 1.0)
    assert rows[:, 3] == pytest.approx([20.0, 15.0])
    assert rows[:, 2] == pytest.approx([1e-7, 4e-7])
    assert rows.shape == (2, len(gmid_tables.COLUMNS))
