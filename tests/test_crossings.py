import pytest

import crossings

OUTPUT = """\
overload tt ileak=10p: trips=1, fault_peak=0, fault_seen=0, run_us=178.62
overload tt ileak=1n: trips=4, fault_peak=1.2, fault_seen=1, run_us=103.62
overload slow ileak=1n: ngspice: Error: TSTOP is invalid, must be greater than zero.; see build/run.log
row overload_fault, met on the schematic: 1 0 or 1 (at least 1) at tt ileak=1n
row overload_quiet, missed on the schematic: 1 0 or 1 (at most 0) at tt ileak=1n
Not a sign-off. Schematic of bias; runs in build/signoff
"""


def test_runs_and_rows_known_answer():
    runs, rows = crossings.parse_output(OUTPUT, "overload")
    assert runs["tt ileak=10p"]["fault_seen"] == "0"
    assert runs["tt ileak=1n"]["fault_seen"] == "1"
    assert runs["tt ileak=1n"]["trips"] == "4"
    assert "error" in runs["slow ileak=1n"]
    assert rows[0].startswith("overload_fault, met")
    assert rows[1].startswith("overload_quiet, missed")


def test_other_bench_lines_are_not_taken():
    runs, _ = crossings.parse_output(OUTPUT + "channel tt: resets=2\n", "overload")
    assert all("resets" not in figures for figures in runs.values())


def test_range_is_kept_as_printed():
    runs, _ = crossings.parse_output("peaking fs: tpk=0.0001..0.0002, tp_2us_us=1.99\n", "peaking")
    assert runs["fs"]["tpk"] == "0.0001..0.0002"
    assert crossings.cell(runs["fs"], "tp_2us_us") == "1.99"
    assert crossings.cell(runs["fs"], "tp_8us_us") == "none"


def test_missing_or_garbled_output_fails():
    with pytest.raises(crossings.RecordError):
        crossings.parse_output("", "overload")
    with pytest.raises(crossings.RecordError):
        crossings.parse_output("SIGNOFF ERROR: the topics are block\n", "overload")


def test_logged_figures_by_folder(tmp_path):
    for folder, text in (("tt_ileak_1n", "trips = 4\nfault_seen = 1\n"),
                         ("slow_ileak_1n", "trips = 6\nfault_peak          =  1.2e+00 at=  1.0e-04\n")):
        (tmp_path / folder).mkdir()
        (tmp_path / folder / "run.log").write_text(text)
    runs = crossings.parse_logs(tmp_path)
    assert runs["tt_ileak_1n"] == {"trips": "4", "fault_seen": "1"}
    assert runs["slow_ileak_1n"] == {"trips": "6"}


def test_missing_logs_fail(tmp_path):
    with pytest.raises(crossings.RecordError):
        crossings.parse_logs(tmp_path)
