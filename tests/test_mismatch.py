import numpy as np
import pytest

import mismatch
from crossings import RecordError

WINDOWS = [205.0, 196.5, 212.0]
TOP_ERRORS = [0.05, 0.15, 0.02]
BASELINES = [920.0, 940.0, 900.0]


def write_runs(folder, rows):
    for number, text in enumerate(rows, start=1):
        run = folder / f"tt_sample_{number}"
        run.mkdir(parents=True)
        (run / "run.log").write_text("Doing analysis at TEMP = 27.000000\n" + text)


def window_logs(folder, windows=WINDOWS, errors=TOP_ERRORS):
    write_runs(folder, [
        f"trip_window_mv = {window}\nfull_scale_reset_v = 1.2\nfull_scale_trip_v = {1.2 * (1 - error / 100)}\n"
        f"top_error_pct = {error}\n"
        for window, error in zip(windows, errors)
    ])


def offset_logs(folder):
    write_runs(folder, [f"baseline_mv = {value}\nshift_from_vbl_mv = {value - 909}\n" for value in BASELINES])


def test_known_statistics(tmp_path):
    offset_logs(tmp_path / "offset")
    figures = mismatch.sample_figures(tmp_path / "offset", mismatch.OFFSET, samples=3)
    mean, sigma, low, high = mismatch.summary(figures["baseline_mv"])
    assert mean == pytest.approx(920.0)
    assert sigma == pytest.approx(20.0)
    assert (low, high) == (900.0, 940.0)


def test_narrowest_window_in_both_orders(tmp_path):
    window_logs(tmp_path / "a")
    figures = mismatch.sample_figures(tmp_path / "a", mismatch.WINDOW, samples=3)
    assert mismatch.narrowest(figures) == 1
    assert figures["top_error_pct"][mismatch.narrowest(figures)] == pytest.approx(0.15)

    window_logs(tmp_path / "b", WINDOWS[::-1], TOP_ERRORS[::-1])
    figures = mismatch.sample_figures(tmp_path / "b", mismatch.WINDOW, samples=3)
    assert mismatch.narrowest(figures) == 1
    assert figures["trip_window_mv"][2] == pytest.approx(205.0)


def test_record_names_the_narrowest_sample(tmp_path):
    offset_logs(tmp_path / "offset")
    window_logs(tmp_path / "window")
    offset = mismatch.sample_figures(tmp_path / "offset", mismatch.OFFSET, samples=3)
    window = mismatch.sample_figures(tmp_path / "window", mismatch.WINDOW, samples=3)
    record = tmp_path / "mismatch.md"
    mismatch.write_record(offset, window, record, "2026-01-01")
    text = record.read_text()
    assert "The narrowest window is sample 2, 196.5 mV" in text
    assert "an error of\n0.150 % of full scale" in text
    assert np.isclose(window["full_scale_trip_v"][1], 1.1982)


def test_missing_sample_fails(tmp_path):
    window_logs(tmp_path / "window")
    with pytest.raises(RecordError):
        mismatch.sample_figures(tmp_path / "window", mismatch.WINDOW, samples=4)


def test_garbled_figure_fails(tmp_path):
    write_runs(tmp_path / "window", ["trip_window_mv = 205\nfull_scale_reset_v = 1.2\nfull_scale_trip_v = 1.19\n"
                                     "top_error_pct = nan\n"])
    with pytest.raises(RecordError):
        mismatch.sample_figures(tmp_path / "window", mismatch.WINDOW, samples=1)


def test_empty_run_fails(tmp_path):
    (tmp_path / "window").mkdir()
    with pytest.raises(RecordError):
        mismatch.sample_figures(tmp_path / "window", mismatch.WINDOW, samples=1)
