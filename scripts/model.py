"""Verilog-A channel model: fitted to block simulations, checked against the channel transistors."""

import argparse
import concurrent.futures
import json
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np
from scipy import optimize

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import enc  # noqa: E402
import kitsim  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"
SOURCE = ROOT / "model" / "kaptra_channel.va"
OPENVAF = "openvaf"
WORKERS = 3

Q = enc.Q
SETTINGS = (2, 4, 6, 8)  # peaking-time settings in us, TP1 TP0 = 00 to 11
CDET = 350e-15
CPAD = 170e-15
ILEAK = 10e-12

# Events are 50 ns current pulses with 10 ns edges, so their centre is 30 ns after the start.
PULSE_CENTRE = 30e-9

# PREAMPLIFIER DECK
# Each charge arrives 3 us after its reset opens, from the reset level.
PREAMP_CHARGES = (1640, 22200, 5550, 16650, 11100)
PREAMP_STARTS = (8e-6, 16e-6, 24e-6, 32e-6, 40e-6)

# SHAPER DECK
# Input steps at the 2 us setting, 15 us apart, 50 ns ramps
SHAPER_STARTS = (10e-6, 25e-6, 40e-6, 55e-6, 70e-6)
SHAPER_RAMP = 50e-9

# The shaper fits within 1.4 % rms, so 10 % is a wrong circuit or a wrong sign.
MAX_SHAPER_FIT_ERROR = 0.1

# COMPARED EVENTS
CHECK_CHARGES = (1640, 22200)


class ModelError(RuntimeError):
    pass


# OUTPUT FILES
def read_columns(path, names):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames) by name; complex vectors as complex arrays."""
    path = pathlib.Path(path)
    if not path.exists():
        raise ModelError(f"{path.name}: not written")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise ModelError(f"{path.name}: no data")
    header = lines[0].split()
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise ModelError(f"{path.name}: garbled data ({error})")
    if data.ndim != 2 or data.shape[1] != len(header) or not np.all(np.isfinite(data)):
        raise ModelError(f"{path.name}: garbled data")

    columns = {}
    for name in names:
        where = [k for k, word in enumerate(header) if word.lower() == name.lower()]
        if not where:
            raise ModelError(f"{path.name}: column {name} missing")
        if len(where) == 1:
            columns[name] = data[:, where[0]]
        elif len(where) == 2 and where[1] == where[0] + 1:
            columns[name] = data[:, where[0]] + 1j * data[:, where[1]]
        else:
            raise ModelError(f"{path.name}: column {name} given {len(where)} times")
    scale = columns[names[0]]
    if np.iscomplexobj(scale) or np.any(np.diff(scale) <= 0):
        raise ModelError(f"{path.name}: {names[0]} does not rise")
    return columns


def parse_values(text, names):
    """The numbers printed as 'name = value' for every name asked for."""
    values = {}
    for line in text.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match:
            values[match.group(1).lower()] = match.group(2)
    result = {}
    for name in names:
        if name not in values:
            raise ModelError(f"{name} missing from the simulation output")
        try:
            result[name] = float(values[name])
        except ValueError:
            raise ModelError(f"{name} = {values[name]!r} is not a number")
        if not math.isfinite(result[name]):
            raise ModelError(f"{name} = {values[name]} is not finite")
    return result


# MEASURES
def _line(t, v, low, high):
    window = (t >= low) & (t <= high)
    if np.count_nonzero(window) < 5:
        raise ModelError(f"fewer than 5 samples from {low * 1e6:.3f} to {high * 1e6:.3f} us")
    return np.polyfit(t[window], v[window], 1)


def step_amplitude(t, v, start, before=1e-6, settle=(1e-6, 2.5e-6)):
    """Height and delay of a charge step starting at start, drift removed from both sides.

    The delay is the Elmore delay of the step past the centre of the charge pulse, which is the
    time constant of a single-pole response.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    centre = start + PULSE_CENTRE
    before_line = _line(t, v, start - before, start - 20e-9)
    after_line = _line(t, v, centre + settle[0], centre + settle[1])
    height = np.polyval(after_line, centre) - np.polyval(before_line, centre)
    if not abs(height) > 0:
        raise ModelError(f"no step at {start * 1e6:.3f} us")

    window = (t >= start) & (t <= centre + settle[0])
    share = (v[window] - np.polyval(before_line, t[window])) / height
    delay = np.trapezoid(1 - share, t[window]) - PULSE_CENTRE
    return float(height), float(delay)


def pulse_amplitude(t, v, start, tp):
    """Peak of a shaped pulse above its baseline, extrapolated as a line, and the peak's delay from the event centre."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    centre = start + PULSE_CENTRE
    base = _line(t, v, start - tp, start - 20e-9)
    window = (t >= start) & (t <= start + 3 * tp)
    if np.count_nonzero(window) < 20:
        raise ModelError(f"pulse at {start * 1e6:.3f} us not simulated")
    rise = v[window] - np.polyval(base, t[window])
    k = int(np.argmax(rise))
    if k == 0 or k == rise.size - 1 or rise[k] <= 0:
        raise ModelError(f"no peak after {start * 1e6:.3f} us")

    # parabola through the three samples at the top
    if 0 < k < rise.size - 1:
        y0, y1, y2 = rise[k - 1:k + 2]
        t0, t1, t2 = t[window][k - 1:k + 2]
        coefficients = np.polyfit([t0 - t1, 0.0, t2 - t1], [y0, y1, y2], 2)
        if coefficients[0] < 0:
            offset = -coefficients[1] / (2 * coefficients[0])
            if abs(offset) <= max(t1 - t0, t2 - t1):
                return float(np.polyval(coefficients, offset)), float(t1 + offset - centre)
    return float(rise[k]), float(t[window][k] - centre)


def shaper_response(frequency, gain, tau1, tau2, tau3, delay):
    """G s tau1 / ((1 + s tau1)(1 + s tau2)(1 + s tau3)(1 + s delay))."""
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    return gain * s * tau1 / ((1 + s * tau1) * (1 + s * tau2) * (1 + s * tau3) * (1 + s * delay))


def fit_shaper(frequency, response, tp):
    """Gain, the three time constants and the delay pole that match a measured shaper response.

    The two integrating poles can't be told apart, so tau2 is the longer one.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.size < 20 or response.shape != frequency.shape or not np.all(np.abs(response) > 0):
        raise ModelError("shaper response needs at least 20 points, none of them zero")
    weight = np.sqrt(np.abs(response) / np.max(np.abs(response)))

    def residual(x):
        ratio = shaper_response(frequency, *np.exp(x)) / response
        error = np.log(ratio)
        return np.concatenate([weight * error.real, weight * error.imag])

    # start from an ideal CR-RC2 at the measured peak, with the integrators apart
    tau = tp / 2
    peak = np.max(np.abs(response)) / np.max(np.abs(shaper_response(frequency, 1.0, tau, tau, tau, 0.0)))
    best = None
    for delay in (10e-9, 100e-9):
        start = np.log([peak, tau, 1.3 * tau, 0.7 * tau, delay])
        fit = optimize.least_squares(residual, start, method="lm", x_scale=1.0, max_nfev=4000)
        if best is None or fit.cost < best.cost:
            best = fit
    gain, tau1, tau2, tau3, delay = np.exp(best.x)
    tau2, tau3 = max(tau2, tau3), min(tau2, tau3)
    rms = float(np.sqrt(np.mean(np.abs(np.log(shaper_response(frequency, gain, tau1, tau2, tau3, delay)
                                              / response)) ** 2 * weight ** 2)))
    if rms > MAX_SHAPER_FIT_ERROR:
        raise ModelError(f"no CR-RC2 matches the shaper response at {tp * 1e6:g} us ({100 * rms:.1f} % rms)")
    return {"gain": float(gain), "tau1": float(tau1), "tau2": float(tau2), "tau3": float(tau3),
            "delay": float(delay), "rms_error": rms}


def shaper_noise(frequency, output_density, input_density):
    """White density at the shaper input that gives the same output noise, from .noise spectra in V/sqrt(Hz)."""
    frequency = np.asarray(frequency, dtype=float)
    output_density = np.asarray(output_density, dtype=float)
    input_density = np.asarray(input_density, dtype=float)
    if (frequency.size < 20 or not np.all(output_density > 0) or not np.all(input_density > 0)
            or output_density.shape != frequency.shape or input_density.shape != frequency.shape):
        raise ModelError("shaper noise needs positive spectra of at least 20 points")
    power = np.trapezoid(output_density ** 2, frequency)
    gain = np.trapezoid((output_density / input_density) ** 2, frequency)
    return float(math.sqrt(power / gain))


def input_capacitance(frequency, v_in, v_pa):
    """Total input capacitance and feedback capacitance from IN and PA_OUT for 1 A drawn out of IN.

    The charge balance at IN is j w (C_T V_in - C_f V_pa) = -1.
    """
    omega = 2 * math.pi * np.asarray(frequency, dtype=float)
    v_in = np.asarray(v_in, dtype=complex)
    v_pa = np.asarray(v_pa, dtype=complex)
    if omega.size < 2 or v_in.shape != omega.shape or v_pa.shape != omega.shape:
        raise ModelError("input capacitance needs IN and PA_OUT at two frequencies at least")
    columns = np.stack([1j * omega * v_in, -1j * omega * v_pa], axis=1)
    target = -np.ones(omega.size, dtype=complex)
    matrix = np.concatenate([columns.real, columns.imag])
    rhs = np.concatenate([target.real, target.imag])
    (c_total, c_feedback), *_ = np.linalg.lstsq(matrix, rhs, rcond=None)
    if not (c_total > c_feedback > 0):
        raise ModelError(f"input capacitance {c_total:g} F and feedback {c_feedback:g} F make no preamplifier")
    return float(c_total), float(c_feedback)


def fit_polynomial(charges, amplitudes):
    """Cubic through the origin, amplitude = a1 q + a2 q^2 + a3 q^3, given as a1 and the output
    polynomial y + poly2 y^2 + poly3 y^3 of the linear amplitude y = a1 q."""
    charges = np.asarray(charges, dtype=float)
    amplitudes = np.asarray(amplitudes, dtype=float)
    if charges.size < 4 or amplitudes.shape != charges.shape or np.unique(charges).size < 4:
        raise ModelError("the polynomial needs four different charges at least")
    matrix = np.stack([charges, charges ** 2, charges ** 3], axis=1)
    (a1, a2, a3), *_ = np.linalg.lstsq(matrix, amplitudes, rcond=None)
    if not a1 > 0:
        raise ModelError("amplitude does not rise with charge")
    return {"gain": float(a1), "poly2": float(a2 / a1 ** 2), "poly3": float(a3 / a1 ** 3)}


def line_residuals(charges, amplitudes, full_scale):
    """Residuals from a straight line fitted to amplitude against charge, in % of the line at full scale."""
    charges = np.asarray(charges, dtype=float)
    amplitudes = np.asarray(amplitudes, dtype=float)
    slope, offset = np.polyfit(charges, amplitudes, 1)
    top = slope * full_scale + offset
    return 100 * (amplitudes - slope * charges - offset) / top


def fit_noise(unit_enc, target_enc, fixed_enc):
    """Non-negative power scales p of unit sources with sum p_j unit_j^2 + fixed^2 = target^2, fitted in relative terms."""
    names = list(unit_enc)
    units = np.array([np.asarray(unit_enc[name], dtype=float) for name in names]).T
    target = np.asarray(target_enc, dtype=float)
    fixed = np.asarray(fixed_enc, dtype=float)
    if units.shape[0] != target.size or fixed.shape != target.shape or target.size < len(names):
        raise ModelError("noise fit needs a target at every setting and at least one setting per source")
    if not (np.all(target > 0) and np.all(units > 0)):
        raise ModelError("noise fit needs positive ENC figures")
    matrix = units ** 2 / target[:, None] ** 2
    rhs = (target ** 2 - fixed ** 2) / target ** 2
    scales, _ = optimize.nnls(matrix, rhs)
    return {name: float(scale) for name, scale in zip(names, scales)}


def worst_error(model, transistors):
    """Largest |model - transistors| / transistors in %, with the key it came from."""
    if set(model) != set(transistors) or not model:
        raise ModelError("model and transistors compared on different events")
    errors = {key: 100 * abs(model[key] - transistors[key]) / abs(transistors[key]) for key in transistors}
    key = max(errors, key=errors.get)
    return errors[key], key


# SIMULATION
def event_times(tp):
    """Clamp release, the two events and the stop time of a check run at one setting, in seconds."""
    clamp = 25e-6 + max(10e-6, 3 * tp)
    first = clamp + 6 * tp + 5e-6
    second = first + 8 * tp
    return {"tclamp": clamp, "tev1": first, "tev2": second, "tstop": second + 4 * tp}


def spice_init(folder, osdi=()):
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {kitsim.OSDI / name}" for name in kitsim.OSDI_MODELS]
    lines += [f"osdi {path}" for path in osdi]
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def check_log(output, where):
    for line in output.splitlines():
        lowered = line.lower()
        # A stepping method that fails before another one converges is only a warning. The transient
        # fallback is not an operating point.
        if ("error" in lowered or "transient op" in lowered or "operating point failed" in lowered
                or "could not be simulated" in lowered or "aborted" in lowered
                or "timestep too small" in lowered or "unrecognized" in lowered or "model issue" in lowered):
            raise ModelError(f"ngspice in {where}: {line.strip()}")


def set_param(lines, name, value):
    """The deck's lines with the default of a .param set to value, and whether the deck had one.

    A .param given ahead of the deck's own default would lose to it, because ngspice keeps the last.
    """
    pattern = re.compile(rf"(?<![\w.]){re.escape(name)}\s*=\s*[^\s{{}}]+", re.IGNORECASE)
    result, given = [], False
    for line in lines:
        if line.lower().startswith(".param") and pattern.search(line):
            line = pattern.sub(f"{name}={value:.10g}", line)
            given = True
        result.append(line)
    return result, given


def run_deck(deck, folder, includes=(), params=None, osdi=(), done=None, options=None):
    """Run a deck in folder with lines included after its title line, and return its output."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = pathlib.Path(deck).read_text().splitlines()
    head = [f".include {path}" for path in includes]
    if options:
        head.append(f".options {options}")
    for name, value in (params or {}).items():
        text, given = set_param(text, name, value)
        if not given:
            head.append(f".param {name}={value:.10g}")
    (folder / "run.sp").write_text("\n".join(text[:1] + head + text[1:]) + "\n")
    spice_init(folder, osdi)

    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / "run.log").write_text(output)
    where = folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder
    if result.returncode != 0:
        raise ModelError(f"ngspice stopped with {result.returncode} in {where}")
    check_log(output, where)
    if done and done not in parse_values(output, [done]):
        raise ModelError(f"{pathlib.Path(deck).name} did not finish in {where}")
    return output


def compile_model(folder):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if shutil.which(OPENVAF) is None:
        raise ModelError("openvaf not found")
    target = folder / "kaptra_channel.osdi"
    result = subprocess.run([OPENVAF, str(SOURCE), "-o", str(target)], cwd=folder, capture_output=True, text=True)
    (folder / "openvaf.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not target.exists():
        raise ModelError(f"openvaf failed, see {folder / 'openvaf.log'}")
    return target


def model_card(parameters, path, overrides=None):
    values = dict(parameters)
    values.update(overrides or {})
    lines = [".model kaptra kaptra_channel"]
    lines += [f"+ {name}={value:.10g}" for name, value in values.items()]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")
    return path


# BLOCK FITS
def measure_preamp(folder):
    tran = read_columns(folder / "preamp_tran.txt", ["time", "v(pa_out)"])
    steps = [step_amplitude(tran["time"], tran["v(pa_out)"], start) for start in PREAMP_STARTS]
    heights = np.array([height for height, _ in steps])
    if np.any(heights <= 0):
        raise ModelError("a charge step at PA_OUT does not rise")
    before_first = np.polyval(_line(tran["time"], tran["v(pa_out)"], PREAMP_STARTS[0] - 1e-6,
                                    PREAMP_STARTS[0] - 20e-9), PREAMP_STARTS[0])
    cf = Q * PREAMP_CHARGES[0] / heights[0]

    ac = read_columns(folder / "preamp_ac.txt", ["frequency", "v(in)", "v(pa_out)"])
    c_total, c_feedback = input_capacitance(ac["frequency"], ac["v(in)"], ac["v(pa_out)"])

    noise = read_columns(folder / "preamp_noise.txt", ["frequency", "onoise_spectrum"])
    band = noise["frequency"] <= 100e3
    try:
        spectrum = enc.fit_spectrum(noise["frequency"][band], noise["onoise_spectrum"][band] ** 2)
    except ValueError as error:
        raise ModelError(f"preamplifier noise spectrum: {error}")

    return {
        "level_at_event": float(before_first),
        "heights": heights.tolist(),
        "cf": float(cf),
        "cf_ac": c_feedback,
        "c_total": c_total,
        "cin": c_total - CDET - CPAD - c_feedback,
        "rise": float(np.median([delay for _, delay in steps])),
        "flicker_exponent": spectrum["alpha"],
    }


def measure_shaper(folder):
    fits = {}
    for index, setting in enumerate(SETTINGS):
        ac = read_columns(folder / f"shaper_ac_{index}.txt", ["frequency", "v(out)", "v(x)"])
        fit = fit_shaper(ac["frequency"], ac["v(out)"] / ac["v(x)"], setting * 1e-6)
        noise = read_columns(folder / f"shaper_noise_{index}.txt",
                             ["frequency", "onoise_spectrum", "inoise_spectrum"])
        fit["noise"] = shaper_noise(noise["frequency"], noise["onoise_spectrum"], noise["inoise_spectrum"])
        fits[setting] = fit

    tran = read_columns(folder / "shaper_tran.txt", ["time", "v(out)"])
    before = tran["time"] < SHAPER_STARTS[0]
    fits["baseline"] = float(np.median(tran["v(out)"][before][-20:]))
    fits["peaks"] = [pulse_amplitude(tran["time"], tran["v(out)"], start + SHAPER_RAMP / 2 - PULSE_CENTRE,
                                     2e-6)[0] for start in SHAPER_STARTS]
    return fits


NOISE_FIGURES = [f"{name}_{setting}us_{unit}" for setting in SETTINGS
                 for name, unit in (("enc", "e"), ("tp", "us"), ("out_per_e", "uv"))]


def run_transistors(work, header, netlist):
    """Preamplifier then shaper, beside the channel at every setting and the noise bench."""
    cells = [header, netlist]
    fits = {}

    def blocks():
        folder = work / "preamp"
        run_deck(DECKS / "preamp.sp", folder, cells, done="preamp_done")
        fits["preamp"] = measure_preamp(folder)
        steps = {f"step{k + 1}": height for k, height in enumerate(fits["preamp"]["heights"])}
        steps["vx"] = fits["preamp"]["level_at_event"]
        folder = work / "shaper"
        run_deck(DECKS / "shaper.sp", folder, cells, params=steps, done="shaper_done")
        fits["shaper"] = measure_shaper(folder)

    def channel(index, setting):
        # a hundred steps a peaking time, and the parabola through the top three samples finds the peak
        params = {"tpsel": index, **event_times(setting * 1e-6), "tmax": setting * 1e-8}
        folder = work / f"channel_{setting}us"
        run_deck(DECKS / "channel.sp", folder, cells, params=params, done="pulse_done")
        return read_columns(folder / "pulse.txt", ["time", "v(out)"])

    def noise():
        # The noise bench's operating point can fail with every stepping method at one corner and
        # converge with a smaller pivot threshold, which the bench itself can't take (its transient then
        # stalls at other corners). Such a run is repeated once with pivrel of 1e-5, and says so.
        try:
            output = run_deck(ROOT / "benches" / "noise.sp", work / "noise", cells)
            retried = 0
        except ModelError as error:
            if "operating point" not in str(error).lower() and "transient op" not in str(error).lower():
                raise
            output = run_deck(ROOT / "benches" / "noise.sp", work / "noise_pivrel", cells,
                              options="pivrel=1e-5")
            retried = 1
        return {**parse_values(output, NOISE_FIGURES), "noise_pivot_retry": retried}

    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = {"blocks": pool.submit(blocks), "noise": pool.submit(noise)}
        for index, setting in reversed(list(enumerate(SETTINGS))):
            jobs[setting] = pool.submit(channel, index, setting)
        results = {name: job.result() for name, job in jobs.items()}
    fits["noise_bench"] = results["noise"]
    fits["channel"] = {setting: results[setting] for setting in SETTINGS}
    return fits


def base_parameters(fits, vddd):
    preamp = fits["preamp"]
    shaper = fits["shaper"]
    parameters = {
        "cdet": CDET, "cpad": CPAD, "cin": preamp["cin"], "cf": preamp["cf"],
        "vreset": preamp["level_at_event"], "vlogic": vddd, "flicker_exponent": preamp["flicker_exponent"],
        "baseline": shaper["baseline"],
    }
    for index, setting in enumerate(SETTINGS):
        for name in ("gain", "tau1", "tau2", "tau3"):
            parameters[f"{name}_{index}"] = shaper[setting][name]
        # the preamplifier's rise adds to the shaper's lag
        parameters[f"delay_{index}"] = shaper[setting]["delay"] + preamp["rise"]
        parameters[f"en_shaper_{index}"] = shaper[setting]["noise"]
    poly = fit_polynomial(PREAMP_CHARGES, shaper["peaks"])
    parameters["poly2"] = poly["poly2"]
    parameters["poly3"] = poly["poly3"]
    return parameters


# MODEL RUNS
UNIT_SOURCES = {
    "en_white": 1e-9,        # V/sqrt(Hz)
    "en_flicker": 1e-12,     # V^2/Hz at 1 Hz
    "in_parallel": 1e-15,    # A/sqrt(Hz)
}


def model_enc(folder, osdi, card, corner_params):
    output = run_deck(DECKS / "model_noise.sp", folder, [card], params=corner_params, osdi=[osdi])
    values = parse_values(output, [f"enc_{setting}us_e" for setting in SETTINGS])
    result = [values[f"enc_{setting}us_e"] for setting in SETTINGS]
    if not all(value > 0 for value in result):
        raise ModelError(f"model ENC not positive in {folder}")
    return result


def fit_noise_sources(work, osdi, parameters, target, corner_params):
    """Sizes of the three input noise sources so that the model's .noise ENC meets the transistors' at every setting."""
    silent = {name: 0.0 for name in UNIT_SOURCES}
    quiet_shaper = {f"en_shaper_{k}": 0.0 for k in range(len(SETTINGS))}
    jobs = {"shaper": silent}
    for name, unit in UNIT_SOURCES.items():
        jobs[name] = {**silent, **quiet_shaper, name: unit}

    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {name: pool.submit(model_enc, work / f"unit_{name}", osdi,
                                     model_card(parameters, work / f"unit_{name}.lib", overrides), corner_params)
                   for name, overrides in jobs.items()}
        results = {name: future.result() for name, future in futures.items()}

    scales = fit_noise({name: results[name] for name in UNIT_SOURCES}, target, results["shaper"])
    # en_flicker is a power density, the other two are amplitudes
    return {name: UNIT_SOURCES[name] * (scale if name == "en_flicker" else math.sqrt(scale))
            for name, scale in scales.items()}


def compare_pulses(work, osdi, card, transistor_runs, corner_params):
    """Peak amplitudes of the model and the transistors for every compared charge and setting."""

    def model_run(index, setting):
        params = {**corner_params, "tpsel": index, **event_times(setting * 1e-6)}
        folder = work / f"model_{setting}us"
        run_deck(DECKS / "model_pulse.sp", folder, [card], params=params, osdi=[osdi], done="pulse_done")
        return read_columns(folder / "pulse.txt", ["time", "v(out)"])

    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {setting: pool.submit(model_run, index, setting) for index, setting in enumerate(SETTINGS)}
        model_runs = {setting: future.result() for setting, future in futures.items()}

    rows = []
    for setting in SETTINGS:
        times = event_times(setting * 1e-6)
        for charge, start in zip(CHECK_CHARGES, (times["tev1"], times["tev2"])):
            height, peak = pulse_amplitude(transistor_runs[setting]["time"], transistor_runs[setting]["v(out)"],
                                           start, setting * 1e-6)
            model_height, model_peak = pulse_amplitude(model_runs[setting]["time"], model_runs[setting]["v(out)"],
                                                       start, setting * 1e-6)
            rows.append({"setting_us": setting, "charge_e": charge, "transistor_v": height, "model_v": model_height,
                         "transistor_tp_us": peak * 1e6, "model_tp_us": model_peak * 1e6})
    return rows


# BENCH
def corner_settings():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_VDD",
             "SIGNOFF_VDDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ModelError(f"not run by signoff: {', '.join(missing)} unset")
    settings = {name: os.environ[name] for name in names}
    try:
        settings["vdd"] = float(settings["SIGNOFF_VDD"])
        settings["vddd"] = float(settings["SIGNOFF_VDDD"])
    except ValueError:
        raise ModelError("SIGNOFF_VDD or SIGNOFF_VDDD is not a number")
    return settings


def bench():
    settings = corner_settings()
    work = pathlib.Path(settings["SIGNOFF_DIR"]).resolve()
    header = pathlib.Path(settings["SIGNOFF_HEADER"]).resolve()
    netlist = pathlib.Path(settings["SIGNOFF_NETLIST"]).resolve()
    corner_params = {"vdd": settings["vdd"], "vddd": settings["vddd"]}

    osdi = compile_model(work / "openvaf")
    fits = run_transistors(work, header, netlist)
    parameters = base_parameters(fits, settings["vddd"])
    target = [fits["noise_bench"][f"enc_{setting}us_e"] for setting in SETTINGS]
    parameters.update(fit_noise_sources(work, osdi, parameters, target, corner_params))
    card = model_card(parameters, work / "kaptra_channel.lib")
    noise = model_enc(work / "model_noise", osdi, card, corner_params)
    rows = compare_pulses(work, osdi, card, fits["channel"], corner_params)
    error, worst = worst_error({(row["setting_us"], row["charge_e"]): row["model_v"] for row in rows},
                               {(row["setting_us"], row["charge_e"]): row["transistor_v"] for row in rows})

    record = {"corner": settings["SIGNOFF_CORNER"], "temp": float(settings["SIGNOFF_TEMP"]),
              "parameters": parameters, "preamp": fits["preamp"],
              "shaper_fit_error": {setting: fits["shaper"][setting]["rms_error"] for setting in SETTINGS},
              "shaper_peaks": fits["shaper"]["peaks"], "noise_bench": fits["noise_bench"],
              "transistor_enc": target, "model_enc": noise, "amplitudes": rows}
    (work / "model_fit.json").write_text(json.dumps(record, indent=1))
    print_figures(parameters, fits, rows, target, noise, error, worst)


def print_figures(parameters, fits, rows, target, noise, error, worst):
    preamp = fits["preamp"]
    full_scale = next(row["model_v"] for row in rows if row["setting_us"] == 2 and row["charge_e"] == 22200)
    lines = [
        ("peak_error_pct", error),
        ("full_scale_v", full_scale),
        ("noise_pivot_retry", fits["noise_bench"]["noise_pivot_retry"]),
        ("worst_setting_us", worst[0]),
        ("worst_charge_e", worst[1]),
        ("cf_ff", parameters["cf"] * 1e15),
        ("cf_ac_ff", preamp["cf_ac"] * 1e15),
        ("cin_ff", parameters["cin"] * 1e15),
        ("preamp_rise_ns", preamp["rise"] * 1e9),
        ("vreset_v", parameters["vreset"]),
        ("baseline_v", parameters["baseline"]),
        ("poly2_pct_per_v", parameters["poly2"] * 100),
        ("poly3_pct_per_v2", parameters["poly3"] * 100),
        ("flicker_exponent", parameters["flicker_exponent"]),
        ("en_white_nv", parameters["en_white"] * 1e9),
        ("en_flicker_nv_at_1hz", math.sqrt(parameters["en_flicker"]) * 1e9),
        ("in_parallel_fa", parameters["in_parallel"] * 1e15),
    ]
    for index, setting in enumerate(SETTINGS):
        lines += [
            (f"gain_{setting}us", parameters[f"gain_{index}"]),
            (f"tau1_{setting}us_us", parameters[f"tau1_{index}"] * 1e6),
            (f"tau2_{setting}us_us", parameters[f"tau2_{index}"] * 1e6),
            (f"tau3_{setting}us_us", parameters[f"tau3_{index}"] * 1e6),
            (f"delay_{setting}us_ns", parameters[f"delay_{index}"] * 1e9),
            (f"shaper_fit_error_{setting}us_pct", fits["shaper"][setting]["rms_error"] * 100),
            (f"en_shaper_{setting}us_nv", parameters[f"en_shaper_{index}"] * 1e9),
            (f"enc_transistors_{setting}us_e", target[index]),
            (f"enc_model_{setting}us_e", noise[index]),
        ]
    for row in rows:
        lines.append((f"amp_error_{row['setting_us']}us_{row['charge_e']}e_pct",
                      100 * (row["model_v"] - row["transistor_v"]) / row["transistor_v"]))
    for name, value in lines:
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("command", choices=["bench"])
    parser.parse_args(argv)
    try:
        bench()
    except (ModelError, kitsim.SimulationError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
