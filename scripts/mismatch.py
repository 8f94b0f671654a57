"""Writes doc/mismatch.md from the mismatch samples of the last signoff run of signoff/kaptra.toml."""

import argparse
import datetime
import pathlib
import sys

import numpy as np

from crossings import RecordError, parse_logs

ROOT = pathlib.Path(__file__).resolve().parents[1]
SAMPLES = 30

# FIGURES OF EACH BENCH
OFFSET = ["baseline_mv", "shift_from_vbl_mv"]
WINDOW = ["trip_window_mv", "full_scale_reset_v", "full_scale_trip_v", "top_error_pct"]


def sample_figures(folder, names, samples=SAMPLES):
    """One array per figure, in sample order, from the tt_sample_N folders of one bench."""
    runs = parse_logs(folder)
    labels = [f"tt_sample_{number}" for number in range(1, samples + 1)]
    missing = [label for label in labels if label not in runs]
    if missing:
        raise RecordError(f"{folder}: no log for {', '.join(missing)}")
    figures = {}
    for name in names:
        values = []
        for label in labels:
            if name not in runs[label]:
                raise RecordError(f"{folder}/{label}: {name} not printed")
            values.append(float(runs[label][name]))
        figures[name] = np.array(values)
    return figures


def summary(values):
    """Mean, sample sigma, minimum and maximum."""
    return values.mean(), values.std(ddof=1), values.min(), values.max()


def narrowest(window):
    """Index of the sample with the narrowest trip window."""
    return int(np.argmin(window["trip_window_mv"]))


def write_record(offset, window, path, date):
    worst = narrowest(window)
    lines = [
        "# Mismatch record",
        "",
        f"Written by scripts/mismatch.py (`make mismatch`) from the logs of `signoff run signoff/kaptra.toml`",
        f"of {date}, which runs the offset and window benches at 30 fixed-seed mismatch samples at tt. The",
        "view is the schematic of every block with the extracted preamplifier core. The offset bench gives the",
        "OUT baseline (row baseline_sigma). The window bench gives the trip window VTH - VR with the",
        "comparator's offset, and the shaper output for 22200 e arriving from the reset level and 0.5 us",
        "after the comparator trips (row trip_window_full_scale).",
        "",
        "| figure | mean | sigma | min | max |",
        "|---|---|---|---|---|",
    ]
    for name, values in [*offset.items(), *window.items()]:
        mean, sigma, low, high = summary(values)
        lines.append(f"| {name} | {mean:.4g} | {sigma:.3g} | {low:.4g} | {high:.4g} |")
    lines += [
        "",
        f"The narrowest window is sample {worst + 1}, {window['trip_window_mv'][worst]:.1f} mV. There the",
        f"full scale from the top of the window is {window['full_scale_trip_v'][worst]:.4f} V against",
        f"{window['full_scale_reset_v'][worst]:.4f} V from the reset level, an error of",
        f"{window['top_error_pct'][worst]:.3f} % of full scale.",
        "",
        "| sample | baseline_mv | trip_window_mv | full_scale_reset_v | full_scale_trip_v | top_error_pct |",
        "|---|---|---|---|---|---|",
    ]
    for index in range(len(window["trip_window_mv"])):
        lines.append(
            f"| {index + 1} | {offset['baseline_mv'][index]:.2f} | {window['trip_window_mv'][index]:.2f} | "
            f"{window['full_scale_reset_v'][index]:.4f} | {window['full_scale_trip_v'][index]:.4f} | "
            f"{window['top_error_pct'][index]:.3f} |"
        )
    lines.append("")
    path.write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default=str(ROOT / "build" / "signoff" / "kaptra" / "spec"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "mismatch.md"))
    args = parser.parse_args(argv)

    run = pathlib.Path(args.run)
    first = run / "window" / "tt_sample_1" / "run.log"
    if not first.exists():
        raise RecordError(f"no window run in {run}")
    date = datetime.date.fromtimestamp(first.stat().st_mtime).isoformat()
    offset = sample_figures(run / "offset", OFFSET)
    window = sample_figures(run / "window", WINDOW)
    write_record(offset, window, pathlib.Path(args.out), date)


if __name__ == "__main__":
    sys.exit(main())
