import json
import sys

import pytest

import cpu_use

BURN = "import time\nend = time.process_time() + {0}\nwhile time.process_time() < end:\n    pass\n"


def burner(tmp_path, bench, seconds):
    folder = tmp_path / "build" / "signoff" / "demo" / "spec" / bench / "tt"
    folder.mkdir(parents=True)
    return f"cd {folder} && {sys.executable} -c '{BURN.format(seconds)}'"


def measure(tmp_path, first, second):
    script = burner(tmp_path, "short", first) + "\n" + burner(tmp_path, "long", second) + "\n"
    out = tmp_path / "use.json"
    assert cpu_use.run(out, ["bash", "-c", script], period=0.05) == 0
    return json.loads(out.read_text())["cpu_s"]


# KNOWN ANSWERS
@pytest.mark.parametrize("first, second", [(0.5, 1.5), (1.5, 0.5)])
def test_each_bench_gets_its_own_time(tmp_path, first, second):
    cpu = measure(tmp_path, first, second)
    assert cpu["demo short"] == pytest.approx(first, abs=0.2)
    assert cpu["demo long"] == pytest.approx(second, abs=0.2)


def test_labels():
    assert cpu_use.label_of("/w/build/signoff/kaptra/spec/noise/tt", "ngspice") == "kaptra noise"
    assert cpu_use.label_of("/v/build/signoff/kaptra/faults/cut/run/spec/loop/tt", "ngspice") == "kaptra fault cut"
    assert cpu_use.label_of("/w/build/signoff/preamp_core/drc", "klayout") == "preamp_core drc"
    assert cpu_use.label_of("/w", "bash flow/run.sh") == "flow"
    assert cpu_use.label_of("/w", "make check") is None


def test_exit_code_passes_through(tmp_path):
    assert cpu_use.run(tmp_path / "use.json", ["bash", "-c", "exit 3"], period=0.05) == 3


def test_report_orders_by_time(tmp_path):
    path = tmp_path / "use.json"
    path.write_text(json.dumps({"command": ["x"], "exit": 0, "wall_s": 60, "cpu_s": {"a": 10.0, "b": 50.0}}))
    text = cpu_use.report([path])
    assert text.index(" b ") < text.index(" a ")
    assert "1.0 CPU min" in text


# BAD INPUT
def test_missing_command_fails(tmp_path):
    with pytest.raises(cpu_use.UseError):
        cpu_use.run(tmp_path / "use.json", [])
    with pytest.raises(cpu_use.UseError):
        cpu_use.run(tmp_path / "use.json", ["/nonexistent/tool"])


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "use.json"
    path.write_text('{"command": ["x"], "wall_s": 1}')
    with pytest.raises(cpu_use.UseError):
        cpu_use.report([path])
    path.write_text("not json")
    with pytest.raises(cpu_use.UseError):
        cpu_use.report([path])
    with pytest.raises(cpu_use.UseError):
        cpu_use.report([tmp_path / "absent.json"])
    with pytest.raises(cpu_use.UseError):
        cpu_use.report([])


def test_fault_rerun_keeps_its_label():
    rerun = ("/var/tmp/copy/main", "signoff run x.toml --out /w/build/signoff/kaptra/faults/cut/run")
    logic = ("/var/tmp/copy/main", "bash logic/run_bench.sh")
    assert cpu_use.label_of_chain([logic, rerun]) == "kaptra fault cut"
    assert cpu_use.label_of_chain([logic]) == "logic"
    assert cpu_use.label_of_chain([]) is None
