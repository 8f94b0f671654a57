"""Runs each block's shortest bench at the crossings of the specification's ranges and writes doc/crossings.md."""

import argparse
import datetime
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = "crossings/kaptra_crossings.toml"

CROSSING_CORNERS = ["fast_low", "ss_bcs", "ff_wcs", "sf", "fs", "vdd_high_vddd_low", "vdd_low_vddd_high"]

# FIGURES SHOWN FOR EACH BENCH
FIGURES = {
    "loop": ["gain_db", "pm_deg", "pm_reset_deg"],
    "shaper_loop": ["pm1_deg", "pm2_deg", "pm1_clamp_deg"],
    "peaking": ["tp_2us_us", "tp_8us_us"],
    "power": ["total_mw"],
    "startup": ["settle_us", "baseline_error_mv"],
    "recovery": ["baseline_error_mv", "excursion_mv", "blank_margin_us"],
    "linearity": ["nonlinearity_pct", "full_scale_v", "full_scale_8us_v"],
    "channel": ["resets", "leakage_measured_pa", "event_before_mv", "event_after_mv", "event_shift_pct", "fault_v"],
    "overload": ["trips", "fault_seen", "run_us"],
    "tp_change": ["open_excursion_mv", "amp_after_change_pct", "tp_after_change_pct"],
}

# CASES
# Each case is a title, a bench, its corners, the --at settings of signoff sim and a note for the record.
CASES = [
    ("Crossing corners", bench, CROSSING_CORNERS, [], "")
    for bench in ("loop", "shaper_loop", "peaking", "power", "startup", "recovery", "linearity", "channel",
                  "tp_change")
] + [
    ("VDDD ramped alone, VDD on from the start", "startup", ["tt", "slow", "fast"], ["vdd_start=1"], ""),
    ("VDD ramped alone, VDDD on from the start", "startup", ["tt", "slow", "fast"], ["vddd_start=1"], ""),
    ("Detector leakage 0, 1 nA and 10 nA", "overload", ["tt", "slow", "fast"], ["ileak=0,1n,10n"],
     "The rows overload_fault and overload_quiet are defined at 1 nA and at 10 and 100 pA, so their "
     "verdicts below judge these leakages against the other limit. FAULT is expected at 1 and 10 nA, "
     "and no trip at 0."),
    ("No detector leakage", "channel", ["tt"], ["ileak=0"],
     "Without leakage PA_OUT never reaches VTH, so the bench's trip and after-reset events do not "
     "happen and its figures are not formed. The run shows that no reset occurs by itself."),
    ("Ten times full scale (222000 e) as the first event", "channel", ["tt", "slow", "fast"],
     ["qevent1=222000"],
     "The first event is ten times full scale, so event_shift_pct and leakage_measured_pa, which take "
     "that event as their reference, do not apply. event_after_mv, the 5.9 keV event 30 us after the "
     "reset that the overload caused, is the figure to compare with the nominal runs."),
]


class RecordError(RuntimeError):
    pass


def parse_output(text, bench):
    """Figures of each run and the row lines that signoff sim printed for one bench."""
    runs = {}
    rows = []
    for line in text.splitlines():
        match = re.match(rf"^{re.escape(bench)} (\S+(?: \S+=\S+)*): (.*)$", line)
        if match:
            label, rest = match.groups()
            figures = {}
            for item in rest.split(", "):
                pair = re.match(r"^([A-Za-z_][\w]*)=(\S+)$", item.strip())
                if pair:
                    figures[pair.group(1)] = pair.group(2)
            runs[label] = figures if figures else {"error": rest.strip()}
        elif line.startswith("row "):
            rows.append(line[4:].strip())
    if not runs:
        raise RecordError(f"no run of {bench} found in the output")
    return runs, rows


def parse_logs(folder):
    """Figures echoed as 'name = value' in each run folder's log, keyed by the folder's name."""
    runs = {}
    for log in sorted(pathlib.Path(folder).glob("*/run.log")):
        figures = {}
        for line in log.read_text(errors="replace").splitlines():
            match = re.match(r"^([A-Za-z_]\w*) = ([-+]?[0-9.]+(?:[eE][-+]?\d+)?)\s*$", line)
            if match:
                figures[match.group(1)] = match.group(2)
        runs[log.parent.name] = figures
    if not runs:
        raise RecordError(f"no run log in {folder}")
    return runs


def run_case(bench, corners, settings, jobs):
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners), "-j", str(jobs)]
    for setting in settings:
        command += ["--at", setting]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=7200)
    text = result.stdout + result.stderr
    if result.returncode not in (0, 1):
        raise RecordError(f"{' '.join(command)} exited with {result.returncode}:\n{text[-2000:]}")
    return " ".join(command), text


def cell(figures, name):
    if "error" in figures:
        return "no figure"
    return figures.get(name, "none")


def write_record(results, path, date):
    lines = [
        "# Crossing runs",
        "",
        f"Written by scripts/crossings.py (`make crossings`) from the runs of {date}, on the schematic of every",
        "block and the extracted preamplifier core. Each table gives the command, the figures that each run",
        "printed, and the verdicts that signoff sim printed for the specification's rows. A miss stays in the",
        "record. These runs are outside CI.",
        "",
        "The crossing corners are fast_low (ff, bcs, 3.0 V, 1.08 V, +40 C), ss_bcs (ss, bcs, 3.0 V, 1.08 V,",
        "-40 C), ff_wcs (ff, wcs, 3.6 V, 1.32 V, +40 C), sf and fs (typical passives, 3.3 V, 1.2 V, 27 C),",
        "vdd_high_vddd_low (ss, wcs, 3.6 V, 1.08 V, -40 C) and vdd_low_vddd_high (ff, bcs, 3.0 V, 1.32 V, +40 C),",
        "in crossings/kaptra_crossings.toml.",
        "",
    ]
    for title, bench, command, runs, rows, note in results:
        names = FIGURES[bench]
        lines += [f"## {title}: {bench}", "", f"`{command}`", ""]
        if note:
            lines += [note, ""]
        lines.append("| run | " + " | ".join(names) + " |")
        lines.append("|---|" + "---|" * len(names))
        for label, figures in runs.items():
            lines.append(f"| {label} | " + " | ".join(cell(figures, name) for name in names) + " |")
        errors = [f"- {label}: {figures['error']}" for label, figures in runs.items() if "error" in figures]
        if errors:
            lines += ["", "Runs that gave no figure:", ""] + errors
        if rows:
            lines += ["", "Rows:", ""] + [f"- {row}" for row in rows]
        lines.append("")
    path.write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "doc" / "crossings.md"))
    parser.add_argument("--jobs", type=int, default=6)
    args = parser.parse_args(argv)

    results = []
    for title, bench, corners, settings, note in CASES:
        command, text = run_case(bench, corners, settings, args.jobs)
        printed, rows = parse_output(text, bench)
        logged = parse_logs(ROOT / "build" / "signoff" / f"{pathlib.Path(CONFIG).stem}.sim.{bench}" / "spec" / bench)
        runs = {}
        for label, figures in printed.items():
            folder = re.sub(r"[ =]", "_", label)
            runs[label] = figures if "error" in figures else {**figures, **logged.get(folder, {})}
        results.append((title, bench, command, runs, rows, note))
        print(f"{title}: {bench}, {len(runs)} runs", flush=True)
    write_record(results, pathlib.Path(args.out), datetime.date.today().isoformat())


if __name__ == "__main__":
    sys.exit(main())
