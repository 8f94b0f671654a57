import math
import shutil

import numpy as np
import pytest

import enc
import model
from model import ModelError

CASES = model.ROOT / "tests" / "cases" / "model"
TAU = 1e-6


# KNOWN PULSES
def cr_rc2(t, start, height, tau=TAU):
    """CR-RC2 response to a charge arriving at the pulse centre, peak = height at 2 tau."""
    x = np.clip(t - start - model.PULSE_CENTRE, 0, None) / tau
    return height * x ** 2 * np.exp(-x) / (4 * math.exp(-2))


def test_pulse_amplitude_on_drift():
    t = np.arange(0, 40e-6, 10e-9)
    start = 10e-6
    v = 0.9 + 2e3 * t + cr_rc2(t, start, 0.5)
    height, peak = model.pulse_amplitude(t, v, start, 2e-6)
    # the drift adds its own slope times the peak time to the top, which the baseline line takes off
    assert height == pytest.approx(0.5, rel=2e-3)
    assert peak == pytest.approx(2 * TAU, abs=20e-9)


def test_pulse_amplitude_negative_pulse():
    t = np.arange(0, 40e-6, 10e-9)
    v = 0.9 - cr_rc2(t, 10e-6, 0.5)
    with pytest.raises(ModelError):
        model.pulse_amplitude(t, v, 10e-6, 2e-6)


def test_pulse_amplitude_not_simulated():
    t = np.arange(0, 12e-6, 10e-9)
    with pytest.raises(ModelError):
        model.pulse_amplitude(t, 0.9 + 0 * t, 20e-6, 2e-6)


def test_step_amplitude():
    t = np.arange(0, 10e-6, 5e-9)
    start = 4e-6
    centre = start + model.PULSE_CENTRE
    rise = 20e-9
    step = np.where(t > centre, 1 - np.exp(-(t - centre) / rise), 0)
    v = 2.0 + 1e3 * t + 5.25e-3 * step
    height, delay = model.step_amplitude(t, v, start)
    assert height == pytest.approx(5.25e-3, rel=1e-3)
    assert delay == pytest.approx(rise, abs=3e-9)


def test_step_amplitude_falling():
    t = np.arange(0, 10e-6, 5e-9)
    v = 2.0 - 5e-3 * (t > 4.03e-6)
    height, _ = model.step_amplitude(t, v, 4e-6)
    assert height == pytest.approx(-5e-3, rel=1e-3)


# SHAPER FIT
FREQUENCY = np.logspace(3, 7.5, 91)


def test_fit_shaper_known_response():
    known = {"gain": 64.7, "tau1": 0.95e-6, "tau2": 1.2e-6, "tau3": 0.8e-6, "delay": 40e-9}
    response = model.shaper_response(FREQUENCY, *known.values())
    fit = model.fit_shaper(FREQUENCY, response, 2e-6)
    for name, value in known.items():
        assert fit[name] == pytest.approx(value, rel=0.01), name
    assert fit["rms_error"] < 1e-4


def test_fit_shaper_inverted_response():
    response = -model.shaper_response(FREQUENCY, 64.7, 1e-6, 1e-6, 1e-6, 40e-9)
    with pytest.raises(ModelError):
        model.fit_shaper(FREQUENCY, response, 2e-6)


def test_fit_shaper_short_response():
    with pytest.raises(ModelError):
        model.fit_shaper(FREQUENCY[:10], model.shaper_response(FREQUENCY[:10], 1, 1e-6, 1e-6, 1e-6, 0), 2e-6)


def test_shaper_noise_flat_ratio():
    input_density = np.full(FREQUENCY.size, 80e-9)
    output_density = np.abs(model.shaper_response(FREQUENCY, 65, 1e-6, 1e-6, 1e-6, 30e-9)) * 80e-9
    assert model.shaper_noise(FREQUENCY, output_density, input_density) == pytest.approx(80e-9, rel=1e-6)
    with pytest.raises(ModelError):
        model.shaper_noise(FREQUENCY, -output_density, input_density)


# PREAMPLIFIER
def test_input_capacitance():
    frequency = np.logspace(5, 6.5, 31)
    omega = 2 * math.pi * frequency
    c_total, c_feedback = 950e-15, 50e-15
    gain = 2000.0 / (1 + 1j * frequency / 1e3)
    # IN moves by -v_pa / gain, and j w (C_T v_in - C_f v_pa) = -1
    v_pa = 1 / (1j * omega * (c_feedback + c_total / gain))
    v_in = -v_pa / gain
    assert model.input_capacitance(frequency, v_in, v_pa) == pytest.approx((c_total, c_feedback), rel=1e-6)
    with pytest.raises(ModelError):
        model.input_capacitance(frequency, -v_in, -v_pa)


# LINEARITY
def test_fit_polynomial():
    charges = np.array(model.PREAMP_CHARGES, dtype=float)
    a1 = 5.4e-5
    y = a1 * charges
    amplitudes = y - 0.02 * y ** 2 + 0.004 * y ** 3
    fit = model.fit_polynomial(charges, amplitudes)
    assert fit["gain"] == pytest.approx(a1, rel=1e-9)
    assert fit["poly2"] == pytest.approx(-0.02, rel=1e-6)
    assert fit["poly3"] == pytest.approx(0.004, rel=1e-6)


def test_fit_polynomial_falling():
    charges = np.array(model.PREAMP_CHARGES, dtype=float)
    with pytest.raises(ModelError):
        model.fit_polynomial(charges, -5e-5 * charges)
    with pytest.raises(ModelError):
        model.fit_polynomial(charges[:3], 5e-5 * charges[:3])


def test_line_residuals():
    charges = np.linspace(0, 22200, 64)
    amplitudes = 5e-5 * charges + 0.9
    amplitudes[10] += 0.011
    residuals = model.line_residuals(charges, amplitudes, 22200)
    assert np.argmax(np.abs(residuals)) == 10
    # a lone step d at x_k leaves d (1 - h_kk) after the fit, h_kk = 1 / n + (x_k - mean)^2 / sum (x - mean)^2
    spread = charges - charges.mean()
    leverage = 1 / charges.size + spread[10] ** 2 / np.sum(spread ** 2)
    top = 5e-5 * 22200 + 0.9 + 0.011 / charges.size
    assert residuals[10] == pytest.approx(100 * 0.011 * (1 - leverage) / top, rel=0.01)


# NOISE FIT
def test_fit_noise_known_scales():
    units = {"white": [20.0, 14.1, 11.5, 10.0], "flicker": [5.0, 5.0, 5.0, 5.0], "parallel": [2.0, 2.8, 3.5, 4.0]}
    fixed = np.array([3.0, 3.0, 3.0, 3.0])
    scales = {"white": 2.0, "flicker": 0.5, "parallel": 4.0}
    target = np.sqrt(sum(scales[name] * np.array(values) ** 2 for name, values in units.items()) + fixed ** 2)
    fit = model.fit_noise(units, target, fixed)
    for name, value in scales.items():
        assert fit[name] == pytest.approx(value, rel=1e-6), name


def test_fit_noise_missing_setting():
    with pytest.raises(ModelError):
        model.fit_noise({"white": [1.0, 2.0]}, [1.0, 2.0, 3.0], [0.0, 0.0, 0.0])


# COMPARISON
def test_worst_error_both_orders():
    transistors = {"a": 1.0, "b": 2.0}
    assert model.worst_error({"a": 1.01, "b": 2.1}, transistors) == (pytest.approx(5.0), "b")
    assert model.worst_error({"a": 0.9, "b": 2.02}, transistors) == (pytest.approx(10.0), "a")
    with pytest.raises(ModelError):
        model.worst_error({"a": 1.0}, transistors)


# SIMULATION OUTPUT
def test_read_columns():
    columns = model.read_columns(CASES / "ac.txt", ["frequency", "v(out)"])
    assert columns["v(out)"][1] == pytest.approx(2 - 0.5j)
    assert columns["frequency"][2] == 1e5


@pytest.mark.parametrize("name", ["garbled.txt", "empty.txt", "falling.txt"])
def test_read_columns_bad(name):
    with pytest.raises(ModelError):
        model.read_columns(CASES / name, ["time", "v(out)"])


def test_read_columns_missing(tmp_path):
    with pytest.raises(ModelError):
        model.read_columns(tmp_path / "pulse.txt", ["time", "v(out)"])
    with pytest.raises(ModelError):
        model.read_columns(CASES / "ac.txt", ["frequency", "v(pa_out)"])


def test_parse_values():
    assert model.parse_values("a = 1.5\nb = -2e-3\n", ["a", "b"]) == {"a": 1.5, "b": -2e-3}
    with pytest.raises(ModelError):
        model.parse_values("a = 1.5\n", ["a", "b"])
    with pytest.raises(ModelError):
        model.parse_values("a = nan\n", ["a"])
    with pytest.raises(ModelError):
        model.parse_values("a = 1.5x\n", ["a"])


def test_failed_simulation(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("broken deck\nR1 a 0 1k\nX1 a nothere\n.control\ntran 1n 10n\n.endc\n.end\n")
    with pytest.raises(ModelError):
        model.run_deck(deck, tmp_path / "run", done="pulse_done")


def test_bench_outside_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(ModelError):
        model.corner_settings()


# THE MODEL ITSELF
KNOWN_CARD = {
    "cdet": 350e-15, "cpad": 170e-15, "cin": 380e-15, "cf": 50e-15, "vreset": 2.5, "vlogic": 1.2,
    "baseline": 0.9, "poly2": 0.0, "poly3": 0.0, "en_white": 0.0, "en_flicker": 0.0, "in_parallel": 0.0,
    **{f"{name}_{index}": value for index in range(4)
       for name, value in (("gain", 60.0), ("tau1", (index + 1) * TAU), ("tau2", (index + 1) * TAU),
                           ("tau3", (index + 1) * TAU), ("delay", 1e-9), ("en_shaper", 0.0))},
}


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    if shutil.which("openvaf") is None or shutil.which("ngspice") is None:
        pytest.fail("openvaf and ngspice are needed to run the model")
    return model.compile_model(tmp_path_factory.mktemp("openvaf"))


def run_pulse(compiled, folder, overrides, setting=2):
    card = model.model_card(KNOWN_CARD, folder / "card.lib", overrides)
    index = model.SETTINGS.index(setting)
    times = model.event_times(setting * 1e-6)
    model.run_deck(model.DECKS / "model_pulse.sp", folder / "run", [card], done="pulse_done", osdi=[compiled],
                   params={"vdd": 3.3, "vddd": 1.2, "tpsel": index, **times})
    run = model.read_columns(folder / "run" / "pulse.txt", ["time", "v(out)"])
    return [model.pulse_amplitude(run["time"], run["v(out)"], times[event], setting * 1e-6)
            for event in ("tev1", "tev2")]


def test_model_charge_gain(compiled, tmp_path):
    (small, small_peak), (large, _) = run_pulse(compiled, tmp_path, {}, setting=4)
    # Q / Cf G n^n e^-n / n! for n = 2, peaking at 2 tau
    expected = 1640 * enc.Q / 50e-15 * 60.0 * enc.PEAK
    assert small == pytest.approx(expected, rel=0.005)
    assert large == pytest.approx(expected * 22200 / 1640, rel=0.005)
    assert small_peak == pytest.approx(4e-6, rel=0.02)


def test_model_polynomial(compiled, tmp_path):
    (small, _), (large, _) = run_pulse(compiled, tmp_path, {"poly2": -0.05})
    y = 22200 * enc.Q / 50e-15 * 60.0 * enc.PEAK
    # the peak of y - 0.05 y^2 is the polynomial of the linear peak
    assert large == pytest.approx(y - 0.05 * y ** 2, rel=0.005)


def test_model_series_noise(compiled, tmp_path):
    density = 5e-9
    card = model.model_card(KNOWN_CARD, tmp_path / "card.lib", {"en_white": density})
    values = model.model_enc(tmp_path / "noise", compiled, card, {"vdd": 3.3, "vddd": 1.2})
    # ENC = sqrt(F_v / tp) en C_total, with C_total = Cdet + Cpad + Cin + Cf
    c_total = 350e-15 + 170e-15 + 380e-15 + 50e-15
    for setting, value in zip(model.SETTINGS, values):
        assert value == pytest.approx(enc.enc_white_series(density, c_total, setting * 1e-6), rel=0.03), setting


def test_model_parallel_noise(compiled, tmp_path):
    current = 10e-12
    card = model.model_card(KNOWN_CARD, tmp_path / "card.lib", {"in_parallel": math.sqrt(2 * enc.Q * current)})
    values = model.model_enc(tmp_path / "noise", compiled, card, {"vdd": 3.3, "vddd": 1.2})
    for setting, value in zip(model.SETTINGS, values):
        assert value == pytest.approx(enc.enc_shot(current, setting * 1e-6), rel=0.03), setting


def test_set_param_replaces_the_default():
    lines = ["title", ".param tpsel=0 vx=2.0 steps=0", ".param avx=3", "V1 a 0 {vx}"]
    result, given = model.set_param(lines, "vx", 2.55)
    assert given
    # ngspice keeps the last definition, so the deck's own line must carry the value
    assert result == ["title", ".param tpsel=0 vx=2.55 steps=0", ".param avx=3", "V1 a 0 {vx}"]
    assert model.set_param(lines, "tp", 1.0) == (lines, False)
