"""Records from the fitted channel model that CI can't afford: ENC per setting and against detector
capacitance, the 64-charge linearity sweep and the pulse shapes."""

import argparse
import concurrent.futures
import datetime
import json
import math
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import budget  # noqa: E402
import enc  # noqa: E402
import kitsim  # noqa: E402
import model  # noqa: E402
from model import ModelError  # noqa: E402

RECORD = model.ROOT / "doc" / "model_record.json"
SWEEP_CHARGES = 64
FULL_SCALE = 22200
SWEEP_EVENT = 10e-6
DETECTOR = (200e-15, 350e-15, 400e-15, 600e-15, 800e-15, 1000e-15)
SHAPE_POINTS = 160


# RUN FOLDER
def read_run(folder):
    """The fit record, the model card and the compiled model of one model bench run."""
    folder = pathlib.Path(folder)
    paths = {"fit": folder / "model_fit.json", "card": folder / "kaptra_channel.lib",
             "osdi": folder / "openvaf" / "kaptra_channel.osdi"}
    for name, path in paths.items():
        if not path.exists():
            raise ModelError(f"{path}: not written, run the model bench first")
    try:
        fit = json.loads(paths["fit"].read_text())
    except json.JSONDecodeError as error:
        raise ModelError(f"{paths['fit']}: garbled ({error})")
    for key in ("corner", "temp", "parameters", "noise_bench", "transistor_enc", "model_enc", "amplitudes"):
        if key not in fit:
            raise ModelError(f"{paths['fit']}: {key} missing")
    return fit, paths


def view(folder):
    """Which netlist the transistor runs used, from the cells that signoff gave them."""
    cells = pathlib.Path(folder) / "cells.spice"
    if not cells.exists():
        raise ModelError(f"{cells}: not written")
    extracted = "pre_layout=0" in cells.read_text()
    return "schematic blocks with the extracted preamp_core" if extracted else "schematic blocks"


# LINEARITY
def sweep_charges():
    return [FULL_SCALE * k / (SWEEP_CHARGES - 1) for k in range(SWEEP_CHARGES)]


def sweep_amplitudes(runs, charges, tp):
    """Peak above the baseline for every charge, and for no charge the output at the smallest one's peak time."""
    amplitudes = {}
    first = None
    for charge in sorted(charges):
        if charge > 0:
            amplitudes[charge], delay = model.pulse_amplitude(runs[charge]["time"], runs[charge]["v(out)"],
                                                              SWEEP_EVENT, tp)
            first = delay if first is None else first
    for charge in charges:
        if charge == 0:
            if first is None:
                raise ModelError("the sweep has no charge above zero")
            run = runs[charge]
            base = np.interp(SWEEP_EVENT - 20e-9, run["time"], run["v(out)"])
            amplitudes[charge] = float(np.interp(SWEEP_EVENT + model.PULSE_CENTRE + first, run["time"],
                                                 run["v(out)"]) - base)
    return [amplitudes[charge] for charge in charges]


def linearity(work, paths, supplies):
    charges = sweep_charges()

    def one(index, charge):
        folder = work / "sweep" / f"q{index:02d}"
        model.run_deck(model.DECKS / "model_sweep.sp", folder, [paths["card"]], osdi=[paths["osdi"]],
                       params={**supplies, "tpsel": 0, "qevent": charge, "tev": SWEEP_EVENT}, done="pulse_done")
        return model.read_columns(folder / "pulse.txt", ["time", "v(out)"])

    with concurrent.futures.ThreadPoolExecutor(max_workers=model.WORKERS) as pool:
        runs = dict(zip(charges, pool.map(one, range(len(charges)), charges)))
    amplitudes = sweep_amplitudes(runs, charges, 2e-6)
    residuals = model.line_residuals(charges, amplitudes, FULL_SCALE)
    return {"charges_e": charges, "amplitudes_v": amplitudes, "residuals_pct": residuals.tolist(),
            "worst_residual_pct": float(np.max(np.abs(residuals)))}


# NOISE
def enc_against_detector(work, paths, parameters, supplies):
    def one(cdet):
        card = model.model_card(parameters, work / f"cdet_{cdet * 1e15:.0f}f.lib", {"cdet": cdet})
        return model.model_enc(work / f"cdet_{cdet * 1e15:.0f}f", paths["osdi"], card, supplies)

    with concurrent.futures.ThreadPoolExecutor(max_workers=model.WORKERS) as pool:
        values = list(pool.map(one, DETECTOR))
    return {"cdet_ff": [cdet * 1e15 for cdet in DETECTOR],
            "enc_e": {str(setting): [row[index] for row in values] for index, setting in enumerate(model.SETTINGS)}}


def budget_enc(corner, temp, noise_bench):
    """The hand budget at each setting's measured peaking time, at the run's corner and temperature."""
    op, spectra = budget.operating_point(corner, temp, model.CDET)
    result = []
    for setting in model.SETTINGS:
        tp = noise_bench[f"tp_{setting}us_us"] * 1e-6
        _, terms = budget.budget(op, spectra, model.CDET, model.ILEAK, tp)
        result.append(enc.enc_total(value for _, value in terms))
    return result


# PULSE SHAPES
def shapes(folder, fit):
    """The 1640 e pulse of the transistors and of the model at every setting, from one peaking time before."""
    result = {}
    for setting in model.SETTINGS:
        tp = setting * 1e-6
        start = model.event_times(tp)["tev1"]
        grid = np.linspace(-tp, 5 * tp, SHAPE_POINTS)
        curves = {}
        for name, run_folder in (("transistors", f"channel_{setting}us"), ("model", f"model_{setting}us")):
            run = model.read_columns(folder / run_folder / "pulse.txt", ["time", "v(out)"])
            base = np.interp(start - 20e-9, run["time"], run["v(out)"])
            curves[name] = (np.interp(start + model.PULSE_CENTRE + grid, run["time"], run["v(out)"]) - base).tolist()
        result[str(setting)] = {"time_us": (grid * 1e6).tolist(), **curves}
    return result


def record(folder, output=RECORD):
    if folder is None:
        raise ModelError("give the model bench's run folder with --run")
    folder = pathlib.Path(folder).resolve()
    fit, paths = read_run(folder)
    work = folder / "record"
    work.mkdir(exist_ok=True)
    parameters = fit["parameters"]
    supplies = {"vdd": kitsim.supply(fit["corner"]), "vddd": parameters["vlogic"]}

    result = {
        "generated_by": "scripts/model_record.py (make model), from one run of the model bench",
        # a clone stamps every file with its own time, so the record carries its date
        "date": datetime.date.fromtimestamp(paths["fit"].stat().st_mtime).isoformat(),
        "corner": fit["corner"],
        "temp": fit["temp"],
        "view": f"model, fitted to {view(folder)}",
        "parameters": parameters,
        "amplitudes": fit["amplitudes"],
        "enc": {
            "settings_us": list(model.SETTINGS),
            "tp_us": [fit["noise_bench"][f"tp_{setting}us_us"] for setting in model.SETTINGS],
            "noise_bench_e": fit["transistor_enc"],
            "model_e": fit["model_enc"],
            "budget_e": budget_enc(fit["corner"], fit["temp"], fit["noise_bench"]),
        },
        "enc_against_detector": enc_against_detector(work, paths, parameters, supplies),
        "linearity_2us": linearity(work, paths, supplies),
        "shapes": shapes(folder, fit),
    }
    pathlib.Path(output).write_text(json.dumps(result, indent=1) + "\n")
    enc_rows = zip(model.SETTINGS, result["enc"]["noise_bench_e"], result["enc"]["model_e"], result["enc"]["budget_e"])
    for setting, bench, fitted, hand in enc_rows:
        print(f"enc_{setting}us: noise bench {bench:.2f} e, model {fitted:.2f} e, budget {hand:.2f} e")
    print(f"worst residual of the 64-charge sweep at 2 us: {result['linearity_2us']['worst_residual_pct']:.3f} %")
    print(f"written to {pathlib.Path(output).relative_to(model.ROOT) if pathlib.Path(output).is_relative_to(model.ROOT) else output}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=pathlib.Path, help="folder of a model bench run")
    parser.add_argument("--out", type=pathlib.Path, default=RECORD)
    args = parser.parse_args(argv)
    try:
        record(args.run, args.out)
    except (ModelError, kitsim.SimulationError, budget.BenchError, ValueError) as error:
        print(f"model record: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
