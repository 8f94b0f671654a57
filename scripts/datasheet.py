"""Writes doc/datasheet.md and its plots from the last sign-off run and the project's records."""

import argparse
import ast
import csv
import datetime
import json
import math
import os
import pathlib
import re
import sys
import tomllib

import numpy as np

from crossings import CROSSING_CORNERS, RecordError, parse_logs
import mismatch

ROOT = pathlib.Path(__file__).resolve().parents[1]
RUN = ROOT / "build" / "signoff" / "kaptra"
DOC = ROOT / "doc"
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MIM_RULES = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc" / "rule_decks" / "beol" / "6_11_mim.drc"

ELECTRON = 1.602176634e-19
CLOCK_HZ = 10e6
SYNCHRONISER_CYCLES = 3  # two flip-flops, then DELAY starts at the third edge
CORNERS = ["tt", "slow", "fast", "slow_hot", "fast_cold"]
SETTINGS_US = [2, 4, 6, 8]
EVENT_E = 1640  # 5.9 keV, as the benches take it
MODEL_RECORD = DOC / "model_record.json"

# VIEW OF EACH BENCH
# The benches that hold the channel simulate the extracted preamplifier core with schematic blocks around it.
VIEWS = {
    "noise": "extracted core", "linearity": "extracted core", "peaking": "extracted core",
    "loop": "extracted core", "recovery": "extracted core", "offset": "extracted core",
    "power": "extracted core", "startup": "extracted core", "channel": "extracted core",
    "tp_change": "extracted core", "overload": "extracted core", "window": "extracted core",
    "shaper_loop": "schematic", "model": "model against extracted core",
    "logic": "RTL and gate level", "flow": "routed sequencer",
    "release": "extracted core", "event_channel": "extracted core", "threshold_leakage": "extracted core",
    "thr_dac": "schematic", "event_threshold": "schematic", "trim": "schematic", "peak_hold": "schematic",
    "logic_slips": "RTL, Icarus",
}
ROW_VIEWS = {"model_full_scale": "model, fitted to the blocks with the extracted core"}
# Bench conditions that a row's figure holds only under, written beside the row's name.
ROW_CONDITIONS = {
    "startup": "10 us supply ramp to baseline within 2 mV, RST_N released 10 us after the ramp",
}


# SIGN-OFF VALUES
def read_values(path):
    """Rows of spec/values.csv as dicts with a float value; a missing file or a garbled row fails."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing: run signoff run signoff/kaptra.toml first")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise RecordError(f"{path}: header is not row,where,value,unit,...")
        entries = []
        for line, record in enumerate(reader, start=2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise RecordError(f"{path}:{line}: value {record['value']!r} is not a number") from None
            if not record["row"] or not record["where"]:
                raise RecordError(f"{path}:{line}: row or place missing")
            entries.append({"row": record["row"], "where": record["where"], "value": value,
                            "unit": record["unit"]})
    if not entries:
        raise RecordError(f"{path} holds no figures")
    return entries


def corner_of(where):
    return re.split(r"[ ,]", where, maxsplit=1)[0]


def worst(entries, low=None, high=None):
    """The entry with the least margin to its limits."""
    if not entries:
        raise RecordError("no figure to judge")
    if low is None and high is None:
        raise RecordError("a row without limits")

    def margin(entry):
        margins = []
        if low is not None:
            margins.append(entry["value"] - low)
        if high is not None:
            margins.append(high - entry["value"])
        return min(margins)

    return min(entries, key=margin)


def read_rows():
    """Every [[spec]] row of the locked limits and of the project's configuration."""
    rows = {}
    for path in (ROOT / "signoff" / "kaptra.limits.toml", ROOT / "signoff" / "kaptra.toml"):
        config = tomllib.loads(path.read_text())
        for spec in config.get("spec", []):
            rows[spec["name"]] = spec
    return rows


def read_pending(path=ROOT / "signoff" / "pending"):
    pending = {}
    for line in pathlib.Path(path).read_text().splitlines():
        if line.strip():
            key, _, reason = line.partition(" ")
            pending[key] = reason.strip()
    return pending


def limit_text(spec):
    unit = spec.get("unit", "")
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g} {unit}"
    if "min" in spec:
        return f"≥ {spec['min']:g} {unit}"
    return f"≤ {spec['max']:g} {unit}"


def number(value):
    if value == 0:
        return "0"
    magnitude = abs(value)
    if magnitude >= 100:
        return f"{value:.1f}"
    if magnitude >= 1:
        return f"{value:.3g}" if magnitude < 10 else f"{value:.1f}"
    return f"{value:.3f}" if magnitude >= 0.01 else f"{value:.2g}"


def results_table(values, rows, pending):
    lines = ["| row | limit | tt | slow | fast | slow_hot | fast_cold | view |",
             "|---|---|---|---|---|---|---|---|"]
    for name, spec in rows.items():
        entries = [entry for entry in values if entry["row"] == name]
        cells = []
        for corner in CORNERS:
            here = [entry for entry in entries if corner_of(entry["where"]) == corner]
            if not here:
                cells.append("")
                continue
            chosen = worst(here, spec.get("min"), spec.get("max"))
            low_ok = "min" not in spec or chosen["value"] >= spec["min"]
            high_ok = "max" not in spec or chosen["value"] <= spec["max"]
            text = number(chosen["value"])
            cells.append(text if low_ok and high_ok else f"**{text}**")
        bench = spec["figure"].split(".")[0]
        view = ROW_VIEWS.get(name, VIEWS.get(bench, ""))
        if not entries:
            cells = ["not measured"] + [""] * 4
        label = name + (f": {ROW_CONDITIONS[name]}" if name in ROW_CONDITIONS else "")
        label += " (stretch)" if spec.get("stretch") else ""
        if f"kaptra:spec:{name}" in pending:
            label += " (pending)"
        lines.append(f"| {label} | {limit_text(spec)} | " + " | ".join(cells) + f" | {view} |")
    return lines


# SEQUENCE SETTINGS AND LEAKAGE LIMIT
def sequence_cycles(path=ROOT / "benches" / "lib" / "sequence_settings.spice"):
    """DELAY, HOLD, CLAMP and BLANK in cycles for each peaking time, from the bench's settings."""
    text = pathlib.Path(path).read_text()
    formulas = {}
    for name in ("ndelay", "nhold", "nclamp", "nblank"):
        match = re.search(rf"\b{name}=(\{{[^}}]*\}}|[0-9.]+)", text)
        if not match:
            raise RecordError(f"{path}: {name} not found")
        formulas[name] = match.group(1).strip("{}")
    cycles = {}
    for tp_us in SETTINGS_US:
        cycles[tp_us] = {name[1:]: int(evaluate(formula, tp_us)) for name, formula in formulas.items()}
    return cycles


def evaluate(formula, tp_us):
    tree = ast.parse(formula, mode="eval")
    allowed = (ast.Expression, ast.BinOp, ast.Constant, ast.Name, ast.Call, ast.Load,
               ast.Mult, ast.Add, ast.Sub, ast.Div)
    names = {"tp_us": tp_us, "ceil": math.ceil, "floor": math.floor}
    for node in ast.walk(tree):
        if not isinstance(node, allowed) or (isinstance(node, ast.Name) and node.id not in names):
            raise RecordError(f"unexpected expression {formula!r}")
    return eval(compile(tree, "<setting>", "eval"), {"__builtins__": {}}, names)


def interval_limits(path=ROOT / "rtl" / "reset_sequencer.sv"):
    """Interval limit L in cycles for each peaking time, from the RTL's case table."""
    text = pathlib.Path(path).read_text()
    found = dict(re.findall(r"2'b(\d\d):\s+limit = 12'd(\d+);", text))
    default = re.search(r"default:\s+limit = 12'd(\d+);", text)
    if len(found) != 3 or not default:
        raise RecordError(f"{path}: interval limit table not found")
    codes = {"00": 2, "01": 4, "10": 6}
    limits = {codes[code]: int(value) for code, value in found.items()}
    limits[8] = int(default.group(1))
    return limits


def dead_time_s(cycles):
    return (SYNCHRONISER_CYCLES + cycles["delay"] + cycles["hold"] + cycles["clamp"] + cycles["blank"]) / CLOCK_HZ


def reset_rate(ileak, rate_cps, event_e, window_e):
    """Resets per second from leakage and events that fill the trip window."""
    return (ileak / ELECTRON + rate_cps * event_e) / window_e


def dead_fraction(ileak, rate_cps, event_e, window_e, dead_s):
    return reset_rate(ileak, rate_cps, event_e, window_e) * dead_s


def leakage_limit(window_e, limit_s, drift_start_s):
    """Leakage at which the trip interval, drift plus the reset up to the switch opening, equals L."""
    if limit_s <= drift_start_s:
        raise RecordError("interval limit shorter than the reset")
    return window_e * ELECTRON / (limit_s - drift_start_s)


# AREA
def clipping_leakage(top_v, baseline_v, full_scale_v, slope_v_per_a, baseline_leakage):
    """Leakage at which a full-scale event from OUT's baseline reaches the top of OUT's range."""
    if slope_v_per_a <= 0:
        raise RecordError("the baseline does not rise with leakage")
    return baseline_leakage + (top_v - baseline_v - full_scale_v) / slope_v_per_a


def event_dead_time_s(tp_s, settle_cycles, clear_cycles, ack_s, peak_found_s):
    """Trigger to ARMED for one event: the peak, its detection and the synchronisers, SETTLE, the ADC's
    ACK latency, CLEAR and the synchroniser of ACK."""
    synchroniser_s = 2 / CLOCK_HZ
    return (tp_s + peak_found_s + synchroniser_s + settle_cycles / CLOCK_HZ + ack_s + synchroniser_s
            + clear_cycles / CLOCK_HZ)


def post_figures(folder, name="post.log"):
    """Figures printed as 'name = value' in the log of that name in each run folder, keyed by the folder's name."""
    runs = {}
    for log in sorted(pathlib.Path(folder).glob(f"*/{name}")):
        found = re.findall(r"^([A-Za-z_]\w*) = ([-+]?[0-9.]+(?:[eE][-+]?\d+)?)\s*$", log.read_text(errors="replace"),
                           flags=re.MULTILINE)
        runs[log.parent.name] = dict(found)
    if not runs:
        raise RecordError(f"no {name} in {folder}")
    return runs


def measured(log, name):
    """The value of a .meas result as ngspice prints it ('name = value from= ... to= ...')."""
    log = pathlib.Path(log)
    if not log.is_file():
        raise RecordError(f"{log} is missing")
    found = re.findall(rf"^{name}\s+=\s+([-+]?[0-9.]+(?:[eE][-+]?\d+)?)(?:\s|$)", log.read_text(errors="replace"),
                       flags=re.MULTILINE)
    if not found:
        raise RecordError(f"{log} holds no measure {name}")
    return float(found[-1])


def mim_rule_um2(path=MIM_RULES):
    text = pathlib.Path(path).read_text() if pathlib.Path(path).is_file() else ""
    match = re.search(r"MIM\.gR: Max\. recommended total MIM area per chip \(µm²\) is ([0-9.]+)", text)
    if not match:
        raise RecordError(f"MIM.gR not found in {path}")
    return float(match.group(1))


def subcircuits(folder=ROOT / "circuits"):
    """Instances of each subcircuit: (cell, parameters) for every X line."""
    cells = {}
    for path in sorted(pathlib.Path(folder).glob("*.spice")):
        current = None
        for line in path.read_text().splitlines():
            line = line.split(";")[0].strip()
            if line.lower().startswith(".subckt"):
                current = line.split()[1].lower()
                cells[current] = []
            elif line.lower().startswith(".ends"):
                current = None
            elif current and line[:1].lower() == "x":
                words = line.split()
                names = [word for word in words[1:] if "=" not in word]
                parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
                cells[current].append((names[-1].lower(), parameters))
    return cells


def length_um(text):
    match = re.fullmatch(r"([0-9.]+)u", text)
    if not match:
        raise RecordError(f"cap_cmim size {text!r} is not in um")
    return float(match.group(1))


def mim_area_um2(cells, top):
    """Drawn MIM area of one instance of top, summed through the hierarchy."""
    if top not in cells:
        raise RecordError(f"no subcircuit {top}")
    area = 0.0
    for cell, parameters in cells[top]:
        if cell == "cap_cmim":
            area += length_um(parameters["w"]) * length_um(parameters["l"])
        elif cell in cells:
            area += mim_area_um2(cells, cell)
    return area


def gds_size_um(path):
    import klayout.db as db

    if not pathlib.Path(path).is_file():
        raise RecordError(f"{path} is missing: run make layout first")
    layout = db.Layout()
    layout.read(str(path))
    box = layout.top_cell().dbbox()
    return box.width(), box.height()


# PLOTS
def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def save(plt, figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def plot_noise(enc, path):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(5, 3.2))
    for corner, marker in (("tt", "o"), ("slow", "s"), ("fast", "^")):
        axis.plot(SETTINGS_US, [enc[corner][tp] for tp in SETTINGS_US], marker=marker, label=f"{corner}, -30 C")
    axis.set_xlabel("peaking time (us)")
    axis.set_ylabel("ENC (e rms), .noise")
    axis.set_xticks(SETTINGS_US)
    axis.legend()
    axis.grid(True, alpha=0.3)
    save(plt, figure, path)


def plot_dead_time(curves, path):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(5, 3.2))
    for tp, (rates, fractions) in curves.items():
        axis.loglog(rates, np.array(fractions) * 100, label=f"{tp} us")
    axis.set_xlabel("5.9 keV count rate (counts/s)")
    axis.set_ylabel("reset dead time (%)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend()
    save(plt, figure, path)


def plot_model_noise(record, path):
    plt = pyplot()
    enc = record["enc"]
    detector = record["enc_against_detector"]
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2))
    left.plot(enc["settings_us"], enc["noise_bench_e"], "o-", label=".noise, transistors")
    left.plot(enc["settings_us"], enc["budget_e"], "s--", label="budget")
    left.plot(enc["settings_us"], enc["model_e"], "x:", label="model")
    left.set_xlabel("peaking time (us)")
    left.set_ylabel("ENC (e rms)")
    left.set_xticks(enc["settings_us"])
    left.legend()
    for setting, values in detector["enc_e"].items():
        right.plot(detector["cdet_ff"], values, marker="o", label=f"{setting} us")
    right.set_xlabel("detector capacitance (fF)")
    right.set_ylabel("ENC (e rms), model")
    right.legend()
    for axis in (left, right):
        axis.grid(True, alpha=0.3)
    save(plt, figure, path)


def plot_linearity(sweep, path):
    plt = pyplot()
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 4.2), sharex=True)
    charges = np.array(sweep["charges_e"]) / 1e3
    top.plot(charges, sweep["amplitudes_v"], ".")
    top.set_ylabel("peak at OUT (V)")
    bottom.plot(charges, sweep["residuals_pct"], ".-")
    bottom.set_xlabel("charge (ke)")
    bottom.set_ylabel("residual (% of FS)")
    for axis in (top, bottom):
        axis.grid(True, alpha=0.3)
    save(plt, figure, path)


def plot_pulses(shapes, path):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(5, 3.2))
    for setting, curves in shapes.items():
        line, = axis.plot(curves["time_us"], np.array(curves["transistors"]) * 1e3, label=f"{setting} us")
        axis.plot(curves["time_us"], np.array(curves["model"]) * 1e3, ":", color=line.get_color())
    axis.set_xlabel("time from the event (us)")
    axis.set_ylabel("OUT above baseline (mV)")
    axis.set_title("1640 e, transistors (solid) and model (dotted)", fontsize=9)
    axis.grid(True, alpha=0.3)
    axis.legend()
    save(plt, figure, path)


def read_model_record(path=MODEL_RECORD):
    record = load_json(path)
    for key in ("date", "corner", "temp", "view", "parameters", "amplitudes", "enc", "enc_against_detector",
                "linearity_2us", "shapes"):
        if key not in record:
            raise RecordError(f"{path}: {key} missing")
    sweep = record["linearity_2us"]
    if len(sweep["charges_e"]) != 64 or len(sweep["amplitudes_v"]) != 64 or len(sweep["residuals_pct"]) != 64:
        raise RecordError(f"{path}: the linearity sweep does not hold 64 charges")
    for name in ("noise_bench_e", "model_e", "budget_e", "tp_us"):
        if len(record["enc"][name]) != len(SETTINGS_US):
            raise RecordError(f"{path}: {name} does not hold the four settings")
    return record


# DOCUMENT
def load_json(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing: run make model first")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise RecordError(f"{path}: {error}") from None


def figure_of(runs, run, name):
    if run not in runs:
        raise RecordError(f"no run {run} in the sign-off logs")
    if name not in runs[run]:
        raise RecordError(f"run {run} printed no {name}")
    return float(runs[run][name])


def command_figures(folder):
    """Figures that a command bench printed in its command.log, keyed by the run folder's name."""
    return post_figures(folder, "command.log")


def crossing_misses(path=DOC / "crossings.md"):
    text = pathlib.Path(path).read_text()
    verdicts = re.findall(r"^- (\w+), (met|missed)[^:]*: (.*)$", text, flags=re.MULTILINE)
    if not verdicts:
        raise RecordError(f"{path}: no row verdicts")
    corners = tuple(f" at {corner}" for corner in CROSSING_CORNERS)
    return len(verdicts), [(row, detail) for row, verdict, detail in verdicts
                           if verdict == "missed" and any(corner in detail for corner in corners)]


def build(run=RUN, out=DOC):
    spec = run / "spec"
    values = read_values(spec / "values.csv")
    report = load_json(run / "report.json")
    date = datetime.date.fromtimestamp((spec / "values.csv").stat().st_mtime).isoformat()
    rows = read_rows()
    pending = read_pending()
    offset = mismatch.sample_figures(spec / "offset", mismatch.OFFSET)
    window = mismatch.sample_figures(spec / "window", mismatch.WINDOW + ["pa_uv_per_e"])
    noise = parse_logs(spec / "noise")
    power = parse_logs(spec / "power")
    flow = command_figures(spec / "flow")
    flow_run = next(iter(flow))
    model = command_figures(spec / "model")
    record = read_model_record()
    record_source = (f"model record of {record['date']} at {record['corner']} and {record['temp']:g} C, "
                     f"{record['view']}, from `make model` into doc/model_record.json")
    cycles = sequence_cycles()
    limits = interval_limits()
    crossing_rows, crossing_missed = crossing_misses()
    source = f"sign-off run of {date}"

    # CHARGE SCALE
    volts_per_e = float(np.mean(window["pa_uv_per_e"])) * 1e-6
    window_v = float(np.mean(window["trip_window_mv"])) / 1e3
    window_e = window_v / volts_per_e
    event_e = EVENT_E

    lines = [
        "# Kaptra datasheet",
        "",
        "Kaptra is a charge-sensitive readout channel for silicon drift detector X-ray spectroscopy on IHP "
        "SG13G2. A folded-cascode preamplifier with a PMOS input integrates the anode charge on a MIM "
        "feedback capacitor and is reset by a PMOS switch when its output drifts past a threshold. Two "
        "active-RC stages shape the step into a CR-RC² pulse of 2, 4, 6 or 8 us peaking time. The reset "
        "sequencer runs on sg13g2_stdcell at 1.2 V and a 10 MHz clock.",
        "",
        f"This file is generated by scripts/datasheet.py (`make datasheet`). Its figures come from the {source} "
        f"(`signoff run signoff/kaptra.toml`, verdict {report['verdict']}), from the mismatch samples of the same "
        "sign-off run (doc/mismatch.md) and from the crossing runs (doc/crossings.md). Each figure names its "
        "view: the extracted preamplifier core with schematic blocks around it, the schematic, the gate-level "
        "sequencer or its routed layout, or the Verilog-A channel model. The model's figures that CI does not "
        f"run come from the {record_source}.",
        "",
    ]

    # PORTS
    baseline = offset["baseline_mv"]
    full_scale_tt = [entry["value"] for entry in values if entry["row"] == "full_scale" and entry["where"] == "tt"]
    if not full_scale_tt:
        raise RecordError("full_scale at tt missing from values.csv")
    lines += [
        "## Ports and levels",
        "",
        "| port | direction | level | function |",
        "|---|---|---|---|",
        "| IN | in | analog, at the reset level VR | detector anode |",
        f"| OUT | out | baseline {baseline.mean():.0f} mV mean, {baseline.std(ddof=1):.1f} mV sigma at 10 pA; "
        f"+{full_scale_tt[0]:.3f} V for 22200 e at 2 us | shaper output, rated for 2 pF |",
        "| PA_OUT | out | analog | preamplifier output, monitor, 50 fF |",
        "| CAL | in | rests at 1.2 V, falls to 0 V | test charge through Cinj on the falling edge |",
        "| IREF | in | 5 uA sink | reference current |",
        "| TP[1:0] | in | 1.2 V | peaking time 2, 4, 6, 8 us (00 to 11), applied by the sequencer in CLAMP |",
        "| CLK, RST_N, RESET_REQ | in | 1.2 V | 10 MHz clock, reset (held low for at least 10 us after VDD, VDDD "
        "and IREF have reached their levels), reset request |",
        "| DELAY[7:0], HOLD[7:0], CLAMP[7:0], BLANK[9:0] | in | 1.2 V static | sequence lengths in clock cycles |",
        "| TRIG_SEL | in | 1.2 V static | 0: the channel's discriminator triggers, 1: TRIG_IN does |",
        "| TRIG_IN, TRIG | in, out | 1.2 V | outside trigger, and the selected trigger gated by the reset sequence |",
        "| THR[6:0] | in | 1.2 V static | threshold above OUT's sampled baseline, code × 2 mV at tt |",
        "| PH_OUT | out | analog, 0.85 to 2.4 V | held amplitude, baseline included, for a 5 pF ADC input |",
        "| PEAK, ACK | out, in | 1.2 V | PH_OUT has settled on a held amplitude; the ADC has read it |",
        "| PILEUP | out | 1.2 V | the held amplitude holds more than one event |",
        "| SETTLE[3:0], CLEAR[3:0], HELD_MAX[7:0] | in | 1.2 V static | PEAK after SETTLE × 4 cycles, follow for "
        "CLEAR × 4 cycles after the hold, longest hold HELD_MAX × 16 cycles |",
        "| BUSY, FAULT | out | 1.2 V | sequence in progress; reset that did not clear the trip, or leakage overload |",
        "| VDD, VDDD, VSS | | 3.3 V, 1.2 V, 0 V | supplies |",
        "",
        f"OUT levels are tt figures of the {source} with the extracted core: the baseline over the 30 mismatch "
        "samples of the offset bench and the full-scale step of the linearity bench.",
        "",
    ]

    # RESULTS
    lines += [
        "## Results at five corners",
        "",
        "The worst figure at each corner, with misses in bold. The ENC rows run at tt, slow and fast at their "
        "own temperatures and are ngspice .noise estimates. The corners are tt (3.3 V, 1.2 V, 27 C), slow (ss, "
        "wcs, 3.0 V, 1.08 V, -40 C), fast (ff, bcs, 3.6 V, 1.32 V, +40 C), slow_hot (as slow at +40 C) and "
        "fast_cold (as fast at -40 C). signoff labels every channel row \"on the schematic\", because the "
        "channel is not extracted as a whole. A row marked pending stands in signoff/pending.",
        "",
    ]
    lines += results_table(values, rows, pending)
    lines += [""]

    # NOISE
    enc = {corner: {tp: figure_of(noise, f"{corner}_temp_-30", f"enc_{tp}us_e") for tp in SETTINGS_US}
           for corner in ("tt", "slow", "fast")}
    hot = {tp: figure_of(noise, "tt_temp_40", f"enc_{tp}us_e") for tp in SETTINGS_US}
    plot_noise(enc, out / "datasheet_noise.png")
    lines += [
        "## Noise",
        "",
        f"ENC from the noise bench of the {source} (extracted core), with 350 fF of detector, 170 fF of pad and "
        "the shot noise of 10 pA. These are ngspice .noise estimates just after a reset. `make budget` "
        "compares them term by term with the ENC budget.",
        "",
        "| peaking time | tt, -30 C | slow, -30 C | fast, -30 C | tt, +40 C |",
        "|---|---|---|---|---|",
    ]
    for tp in SETTINGS_US:
        lines.append(f"| {tp} us | {enc['tt'][tp]:.1f} | {enc['slow'][tp]:.1f} | {enc['fast'][tp]:.1f} | "
                     f"{hot[tp]:.1f} |")
    lines += ["", "![ENC against peaking time](datasheet_noise.png)", ""]
    enc_record = record["enc"]
    plot_model_noise(record, out / "datasheet_model_noise.png")
    lines += [
        f"The {record_source}, sets the ENC of the noise bench "
        "beside the hand budget of `make budget` (schematic operating point, at the measured peaking time) "
        "and the model's own .noise, whose noise sources are fitted to the noise bench.",
        "",
        "| peaking time | measured tp | .noise, transistors | budget | model |",
        "|---|---|---|---|---|",
    ]
    for index, tp in enumerate(SETTINGS_US):
        lines.append(f"| {tp} us | {enc_record['tp_us'][index]:.3f} us | {enc_record['noise_bench_e'][index]:.1f} e | "
                     f"{enc_record['budget_e'][index]:.1f} e | {enc_record['model_e'][index]:.1f} e |")
    detector = record["enc_against_detector"]
    lines += [
        "",
        "Against detector capacitance, from the model at the same corner (pad 170 fF, leakage shot noise of "
        "10 pA):",
        "",
        "| detector | " + " | ".join(f"{tp} us" for tp in SETTINGS_US) + " |",
        "|---|" + "---|" * len(SETTINGS_US),
    ]
    for index, cdet in enumerate(detector["cdet_ff"]):
        lines.append(f"| {cdet:.0f} fF | " + " | ".join(f"{detector['enc_e'][str(tp)][index]:.1f} e"
                                                      for tp in SETTINGS_US) + " |")
    lines += ["", "![ENC from the model, against peaking time and detector capacitance](datasheet_model_noise.png)",
              ""]

    # LINEARITY
    nonlinearity = worst([entry for entry in values if entry["row"] == "nonlinearity"], None, 1.0)
    lines += [
        "## Linearity",
        "",
        f"The linearity bench, with charges from the reset level and from the top of the trip window at 2 us, "
        f"gives at most {nonlinearity['value']:.3f} % of full scale from the fitted line, at "
        f"{nonlinearity['where']} (extracted core).",
        "",
    ]
    sweep = record["linearity_2us"]
    plot_linearity(sweep, out / "datasheet_linearity.png")
    lines += [
        f"The 64-charge sweep from 0 to 22200 e at 2 us runs on the model, one charge a run from the reset "
        f"level ({record_source}). Its largest residual from the fitted line is {sweep['worst_residual_pct']:.3f} % "
        f"of full scale. The model's nonlinearity is the cubic fitted to five charges through the preamplifier "
        f"and shaper blocks (poly2 {record['parameters']['poly2'] * 100:.3f} %/V, "
        f"poly3 {record['parameters']['poly3'] * 100:.3f} %/V²). Its charges start from the reset level, so the "
        "sweep leaves out the charge from the top of the trip window that sets the bench's figure above.",
        "",
        "![64-charge sweep and its residuals](datasheet_linearity.png)",
        "",
    ]

    # PULSE SHAPES AND THE MODEL
    plot_pulses(record["shapes"], out / "datasheet_pulses.png")
    parameters = record["parameters"]
    lines += [
        "## Pulse shapes and the channel model",
        "",
        "model/kaptra_channel.va is a continuous-time Verilog-A model for OpenVAF. IN is a virtual ground at "
        "the reset level, Cf integrates the charge, and a CR-RC² with a lag pole for the amplifiers shapes "
        "PA_OUT, followed by a cubic at the output. Series white and 1/f noise act across Cdet + Cpad + Cin + Cf, "
        "a parallel source sits at IN and a white source per setting stands for the shaper. The model bench "
        "(`signoff sim signoff/kaptra.toml model`) fits every parameter to block simulations at the corner in "
        "use and compares the model with the channel transistors on 1640 e and 22200 e at every setting.",
        "",
        f"Parameters from the {record_source}: Cf {parameters['cf'] * 1e15:.2f} fF, "
        f"Cin {parameters['cin'] * 1e15:.0f} fF, reset level {parameters['vreset']:.3f} V, "
        f"baseline {parameters['baseline']:.3f} V, series white {parameters['en_white'] * 1e9:.2f} nV/√Hz, "
        f"1/f {np.sqrt(parameters['en_flicker']) * 1e9:.0f} nV/√Hz at 1 Hz with exponent "
        f"{parameters['flicker_exponent']:.2f}, parallel {parameters['in_parallel'] * 1e15:.2f} fA/√Hz.",
        "",
        "| setting | gain | τ1 | τ2 | τ3 | lag | shaper noise at PA_OUT |",
        "|---|---|---|---|---|---|---|",
    ]
    for index, tp in enumerate(SETTINGS_US):
        lines.append(f"| {tp} us | {parameters[f'gain_{index}']:.2f} | {parameters[f'tau1_{index}'] * 1e6:.3f} us | "
                     f"{parameters[f'tau2_{index}'] * 1e6:.3f} us | {parameters[f'tau3_{index}'] * 1e6:.3f} us | "
                     f"{parameters[f'delay_{index}'] * 1e9:.0f} ns | {parameters[f'en_shaper_{index}'] * 1e9:.0f} nV/√Hz |")
    lines += [
        "",
        f"Model against transistors on peak amplitude, worst of the two charges at the four settings, from the "
        f"model bench of the {source} (blocks with the extracted core):",
        "",
        "| corner | worst error | at | model full scale, 2 us |",
        "|---|---|---|---|",
    ]
    for corner in CORNERS:
        lines.append(f"| {corner} | {figure_of(model, corner, 'peak_error_pct'):.2f} % | "
                     f"{figure_of(model, corner, 'worst_charge_e'):.0f} e, {figure_of(model, corner, 'worst_setting_us'):.0f} us | "
                     f"{figure_of(model, corner, 'full_scale_v'):.3f} V |")
    lines += [
        "",
        "![pulse shapes at the four settings](datasheet_pulses.png)",
        "",
    ]

    # RESET CYCLE AND DEAD TIME
    rates = np.logspace(2, 6, 41)
    curves = {tp: (rates, dead_fraction(10e-12, rates, event_e, window_e, dead_time_s(cycles[tp])))
              for tp in SETTINGS_US}
    plot_dead_time(curves, out / "datasheet_dead_time.png")
    lines += [
        "## Reset cycle and dead time",
        "",
        "A trip passes two synchroniser flip-flops, and DELAY starts at the third clock edge. DELAY lets the "
        "tripping event finish, HOLD closes the reset switch and the stage-1 clamp, CLAMP keeps the clamp "
        "closed after the switch opens, and BLANK keeps TRIG shut until OUT has settled. The settings are "
        "those of the benches (benches/lib/sequence_settings.spice), in 10 MHz cycles.",
        "",
        "| setting | DELAY | HOLD | CLAMP | BLANK | dead time per reset | dead time at 10 pA, no events |",
        "|---|---|---|---|---|---|---|",
    ]
    for tp in SETTINGS_US:
        setting = cycles[tp]
        dead = dead_time_s(setting)
        fraction = dead_fraction(10e-12, 0.0, event_e, window_e, dead)
        lines.append(f"| {tp} us | {setting['delay']} | {setting['hold']} | {setting['clamp']} | "
                     f"{setting['blank']} | {dead * 1e6:.1f} us | {fraction * 100:.2f} % |")
    lines += [
        "",
        f"The trip window is {window_v * 1e3:.1f} mV at PA_OUT (mean of the 30 window samples), or "
        f"{window_e / 1e3:.1f} ke with the preamplifier's {volts_per_e * 1e6:.2f} uV/e from the same samples. Leakage "
        "and events both fill it, so the reset rate is (I/q + rate × N)/window, and the dead time is that "
        "rate times the dead time per reset. The plot takes 10 pA and 5.9 keV events (1640 e). It counts the "
        "reset dead time only, not pile-up in the shaper.",
        "",
        "![reset dead time against count rate](datasheet_dead_time.png)",
        "",
    ]
    for name in ("reset_recovery", "release_excursion_2us", "release_excursion_8us",
                 "release_blank_margin_2us", "release_blank_margin_8us"):
        entries = [entry for entry in values if entry["row"] == name]
        chosen = worst(entries, rows[name].get("min"), rows[name].get("max"))
        lines.append(f"- {rows[name]['about']}: worst {chosen['value']:.3g} {chosen['unit']} at "
                     f"{chosen['where']} ({limit_text(rows[name])}, extracted core).")
    lines += [""]

    # LEAKAGE LIMIT
    lines += [
        "## Leakage limit",
        "",
        "FAULT rises after four trip intervals in a row shorter than the limit L of the applied setting, 70 τ. "
        "The interval is the drift across the window plus the reset up to the opening of the switch "
        "(synchroniser, DELAY and HOLD), so the leakage that sets FAULT is window/(L - reset).",
        "",
        "| setting | L (cycles) | leakage at the limit |",
        "|---|---|---|",
    ]
    for tp in SETTINGS_US:
        setting = cycles[tp]
        reset_s = (SYNCHRONISER_CYCLES + setting["delay"] + setting["hold"]) / CLOCK_HZ
        current = leakage_limit(window_e, limits[tp] / CLOCK_HZ, reset_s)
        lines.append(f"| {tp} us | {limits[tp]} | {current * 1e12:.0f} pA |")
    fault = [entry for entry in values if entry["row"] in ("overload_fault", "overload_quiet")]
    lines += ["", f"The overload bench at 2 us (extracted core) read FAULT at 1 nA and none at 10 and 100 pA at "
              f"every corner ({len(fault)} runs of the {source}), and at 8 us FAULT at 100 pA (overload_fault_8us).", ""]
    base_10 = measured(spec / "release" / "tt" / "run.log", "base")
    base_25 = measured(spec / "release" / "tt_ileak_25p_qover_0" / "run.log", "base")
    slope_8us = (base_25 - base_10) / 15e-12
    linearity = parse_logs(spec / "linearity")
    full_scale = {2: figure_of(linearity, "tt", "full_scale_v"), 8: figure_of(linearity, "tt", "full_scale_8us_v")}
    lines += [
        "OUT's baseline rises with the leakage by G1·G2·τ·I/Cf, which the clamp removes at each reset but which "
        "stays while TRIG is open, so full-scale events clip at the top of OUT's range (2.4 V) above some leakage. "
        f"The release bench's baselines at 8 us and tt give {slope_8us * 1e-9:.2f} mV per pA ({base_10:.3f} V at "
        f"10 pA, {base_25:.3f} V at 25 pA). The 2 us figure scales it with τ.",
        "",
        "| setting | baseline slope | full scale at tt (linearity bench) | clipping from |",
        "|---|---|---|---|",
    ]
    for tp, fs in sorted(full_scale.items()):
        slope = slope_8us * tp / 8
        current = clipping_leakage(2.4, base_10 - (slope_8us - slope) * 10e-12, fs, slope, 10e-12)
        lines.append(f"| {tp} us | {slope * 1e-9:.2f} mV/pA | {fs:.3f} V | {current * 1e12:.0f} pA |")
    lines += [""]

    # EVENT PATH
    event = parse_logs(spec / "event_channel")
    noise_rate = post_figures(spec / "noise")
    settle_cycles = 4 * int(re.search(r"nsettle=(\d+)", (ROOT / "benches/lib/event_rig.spice").read_text()).group(1))
    clear_cycles = 4 * int(re.search(r"nclear=(\d+)", (ROOT / "benches/lib/sequencer_rig.spice").read_text()).group(1))
    lines += [
        "## Event path",
        "",
        "The channel triggers itself with TRIG_SEL at 0. A discriminator compares OUT with VTHR, which a 7-bit DAC "
        "sets THR × 2 mV (at tt) above VBS, the buffered baseline that baseline_sample takes from OUT at the end of "
        "every BLANK and in quiet time. A rising trigger seen while TRIG is open puts the peak detector from follow "
        "into peak mode, its own amplifier finds the zero crossing of dOUT/dt (PEAK_RAW), and the sequencer holds "
        "the amplitude, turns the hold buffer on and raises PEAK SETTLE × 4 cycles later. ACK ends the hold, and "
        "the detector follows OUT again for CLEAR × 4 cycles. doc/sequencer.md gives the states and timing rules.",
        "",
        "| corner | DAC step | DAC span |",
        "|---|---|---|",
    ]
    for corner in CORNERS:
        step = [entry["value"] for entry in values if entry["row"] == "dac_step" and entry["where"] == corner]
        span = [entry["value"] for entry in values if entry["row"] == "dac_span" and entry["where"] == corner]
        if not step or not span:
            raise RecordError(f"dac_step or dac_span missing at {corner}")
        lines.append(f"| {corner} | {step[0]:.3f} mV | {span[0]:.1f} mV |")
    lines += [
        "",
        "Noise triggers. The rate at which noise alone crosses a threshold a above the baseline is f0·exp(-a²/2σ²) "
        "by Rice's formula, with σ the rms noise at OUT and f0 = (∫f²S df / ∫S df)^½ the rate of its upward zero "
        "crossings. The figures below are that estimate from the noise bench's .noise spectrum at OUT (1 Hz to "
        "100 MHz, tt, +40 C, 10 pA) at a threshold of five times σ, not a count of triggers in a transient. The "
        "spectrum keeps a floor from the second shaper op-amp up to its bandwidth, which sets f0, and the "
        "discriminator's own bandwidth and hysteresis are left out, so the estimate errs high.",
        "",
        "| setting | noise at OUT | 5 σ | f0 | noise triggers at 5 σ |",
        "|---|---|---|---|---|",
    ]
    for tp in SETTINGS_US:
        sigma_uv = figure_of(noise, "tt_temp_40", f"noise_{tp}us_uv")
        f0_khz = figure_of(noise_rate, "tt_temp_40", f"zero_crossings_{tp}us_khz")
        rate = figure_of(noise_rate, "tt_temp_40", f"noise_triggers_5sigma_{tp}us_per_s")
        lines.append(f"| {tp} us | {sigma_uv / 1e3:.2f} mV | {5 * sigma_uv / 1e3:.1f} mV | {f0_khz:.0f} kHz | "
                     f"{rate:.2g} per s |")
    lone_mv = figure_of(event, "tt", "lone_5p9_held_mv")
    held_fs = figure_of(event, "tt", "full_scale_held_v")
    lines += [
        "",
        f"In the event_channel bench at 2 us and tt (extracted core, {source}) a lone 5.9 keV event held "
        f"{lone_mv:.2f} mV above the baseline and 22200 e held {held_fs:.3f} V. The rows event_peaks, "
        "event_amplitude, event_below_threshold, event_tail_ignored, pileup_pair, pileup_single and ph_out_settled "
        "give every corner, and the peak_hold bench (schematic, OUT from a CR-RC² source) the held amplitude's "
        "linearity, offset and droop and the walk of the peak-found time.",
        "",
        "Pile-up. PILEUP is set when the peak is found 1.3 times the setting or more after the trigger, or when the "
        "trigger falls and rises again before it. A pair of 5.9 keV events 0.75 of the setting apart is flagged at "
        "tt, slow, fast and slow_hot, and not at fast_cold, where the peaking time is 0.80 of the setting and the "
        "row pileup_pair stays open (doc/design_notes.md). Two events closer than about a tenth of a peaking time "
        "peak as one and are not flagged. That resolution is the architecture's estimate, and no bench measures it.",
        "",
        "Dead time per event. From the trigger, an event takes its peaking time, the peak detector's delay (about "
        "0.3 us at most, peak_hold), two synchroniser cycles, SETTLE, the ADC's ACK latency, one more synchroniser "
        f"and CLEAR. With SETTLE × 4 = {settle_cycles} and CLEAR × 4 = {clear_cycles} cycles, as in the benches:",
        "",
        "| setting | ACK after 1 us | ACK after 5 us | ACK after 20 us |",
        "|---|---|---|---|",
    ]
    for tp in SETTINGS_US:
        cells = [event_dead_time_s(tp * 1e-6, settle_cycles, clear_cycles, ack, 0.3e-6) * 1e6 for ack in (1e-6, 5e-6, 20e-6)]
        lines.append(f"| {tp} us | " + " | ".join(f"{value:.1f} us" for value in cells) + " |")
    lines += ["", "Triggers in HELD and CLEAR are not processed and count as dead time.", ""]

    # POWER
    vdd_ua = figure_of(power, "tt", "vdd_ua")
    vddd_ua = figure_of(power, "tt", "vddd_ua")
    total_mw = figure_of(power, "tt", "total_mw")
    sequencer_uw = figure_of(flow, flow_run, "power_uw")
    held_mw = figure_of(event, "tt", "held_power_mw")
    lines += [
        "## Power",
        "",
        "| supply or block | current | power | source |",
        "|---|---|---|---|",
        f"| VDD, every analog block | {vdd_ua:.1f} uA | {vdd_ua * 3.3e-3:.3f} mW | power bench, tt, extracted core |",
        "| IREF, drawn from VDD on the chip | 5.0 uA | 0.017 mW | bench source |",
        f"| VDDD, comparator output and level shifters | {vddd_ua * 1e3:.2g} nA | below 1 nW | power bench, tt |",
        f"| channel at 3.3 V and 1.2 V | | {total_mw:.3f} mW | row power, {source} |",
        f"| sequencer at 10 MHz | | {sequencer_uw / 1e3:.3f} mW | flow script, typical Liberty, recorded activity |",
        f"| channel with its sequencer | | {total_mw + sequencer_uw / 1e3:.3f} mW | sum |",
        f"| channel with its event path, an amplitude held | | {held_mw:.3f} mW | row held_power, event_channel, tt |",
        f"| the same with its sequencer | | {held_mw + sequencer_uw / 1e3:.3f} mW | sum |",
        "",
        "The power bench runs the channel without its event path, as the specification's idle row is defined. "
        "By the blocks' own benches at tt the event path draws about 22 uA while idle (baseline_sample 5, thr_dac "
        "0.7 at code 4, discriminator 5, peak detector 10.8) and the hold buffer 11.5 uA more while an amplitude "
        "is held.",
        "",
    ]

    # AREA
    cells = subcircuits()
    mim_channel = mim_area_um2(cells, "channel") + mim_area_um2(cells, "event_path")
    mim_core = mim_area_um2(cells, "preamp_core")
    core_width, core_height = gds_size_um(ROOT / "build" / "layout" / "preamp_core.gds")
    rule = mim_rule_um2()
    sequencer_area = figure_of(flow, flow_run, "area_um2")
    lines += [
        "## Area",
        "",
        "| item | area | source |",
        "|---|---|---|",
        f"| preamp_core, drawn | {core_width:.1f} um × {core_height:.1f} um = {core_width * core_height:.0f} um² | "
        "build/layout/preamp_core.gds |",
        f"| MIM in preamp_core | {mim_core:.0f} um² | schematic |",
        f"| MIM in one channel | {mim_channel:.0f} um² | schematic, every cap_cmim of the channel and its event path |",
        f"| sequencer | {sequencer_area:.0f} um² | flow script |",
        "",
        f"The kit's rule MIM.gR recommends at most {rule:.0f} um² of MIM on a chip, so MIM alone allows "
        f"{int(rule // mim_channel)} channels. The shaper blocks are not drawn yet, so no channel area is given.",
        "",
    ]

    # LAYOUT
    lines += ["## Layout", "", "![preamp_core layout](preamp_core_layout.png)", ""]
    if (out / "sequencer_layout.png").is_file():
        lines += ["![routed sequencer](sequencer_layout.png)", ""]

    # MISMATCH AND CROSSINGS
    trip = window["trip_window_mv"]
    lines += [
        "## Mismatch and crossings",
        "",
        f"Over 30 fixed-seed mismatch samples at tt (extracted core, {source}), the trip window is "
        f"{trip.mean():.1f} mV with a sigma of {trip.std(ddof=1):.2f} mV and a range of {trip.min():.1f} to "
        f"{trip.max():.1f} mV, and the full-scale error from the top of the window is at most "
        f"{window['top_error_pct'].max():.3f} % (doc/mismatch.md). doc/crossings.md holds {crossing_rows} row "
        "verdicts from runs at the crossings of the specification's ranges, outside CI. The misses at crossing "
        "corners are listed below. Its runs beyond a row's own conditions (no leakage, ten times full scale) "
        "are explained there.",
        "",
    ]
    for row, detail in crossing_missed:
        lines.append(f"- {row} missed at a crossing: {detail}")
    if crossing_missed:
        lines.append("")

    # OPEN ITEMS
    lines += ["## Open items", "", "Rows and items that signoff/pending lists at the time of writing:", ""]
    lines += [f"- {key}: {reason}" for key, reason in pending.items()] or ["- none"]
    lines += [""]

    (out / "datasheet.md").write_text("\n".join(lines))
    return out / "datasheet.md"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=pathlib.Path, default=RUN, help="signoff build folder of signoff/kaptra.toml")
    parser.add_argument("--out", type=pathlib.Path, default=DOC)
    args = parser.parse_args(argv)
    try:
        path = build(args.run, args.out)
    except (RecordError, KeyError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
