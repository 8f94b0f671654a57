import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "logic"))

import bench_log  # noqa: E402
from bench_log import LogError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "logic"
RTL = CASES / "rtl.log"
GATES = CASES / "gates.log"


def test_known_log():
    results = bench_log.read_log(RTL)
    assert len(results) == 5
    assert [name for name, passed in results.items() if not passed] == [
        "sequencer_request_state_check/blank_latched"]
    assert results["sequencer_trig_window_check/tp00_delay50/open_cycles"]


def test_totals_sum_both_netlists_in_either_order():
    assert bench_log.totals([RTL, GATES]) == (4, 10)
    assert bench_log.totals([GATES, RTL]) == (4, 10)
    assert bench_log.totals([GATES]) == (3, 5)


def test_prints_two_figure_lines(capsys):
    assert bench_log.main([str(RTL), str(GATES)]) == 0
    output = capsys.readouterr()
    assert output.out == "failures = 4\nchecks = 10\n"
    assert output.err.count("FAIL ") == 4


@pytest.mark.parametrize("name, message", [
    ("garbled.log", "unread line"),
    ("cut_off.log", "did not reach its end"),
    ("aborted.log", "unread line 'ABORT"),
    ("wrong_end.log", "END reports 5 checks and 0 failures"),
    ("repeated.log", "appears twice"),
    ("no_window_check.log", "no sequencer_trig_window_check check"),
])
def test_bad_log_fails(name, message):
    with pytest.raises(LogError, match=message):
        bench_log.read_log(CASES / name)


def test_missing_log_fails(tmp_path):
    with pytest.raises(LogError, match="no bench log"):
        bench_log.read_log(tmp_path / "bench_rtl.log")


def test_empty_log_fails(tmp_path):
    empty = tmp_path / "bench_rtl.log"
    empty.write_text("")
    with pytest.raises(LogError, match="did not start"):
        bench_log.read_log(empty)


def test_netlists_must_make_the_same_checks():
    with pytest.raises(LogError, match="differ"):
        bench_log.totals([RTL, CASES / "other_checks.log"])


def test_failed_read_prints_no_figure(tmp_path, capsys):
    assert bench_log.main([str(RTL), str(tmp_path / "bench_gates.log")]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "no bench log" in output.err
