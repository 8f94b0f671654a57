import math
import pathlib

import numpy as np
import pytest

import budget
import enc
import kitsim

CASES = pathlib.Path(__file__).parent / "cases" / "budget_netlist"
TP = 6e-6


def quiet(f):
    return np.zeros_like(np.asarray(f, dtype=float))


def white(density):
    return lambda f: density ** 2 * np.ones_like(np.asarray(f, dtype=float))


def operating_point(**changes):
    # 2 nV/sqrt(Hz) white at the input and every other source silent. The sink sits on 2 kohm
    # (0.18 V at 90 uA) with (gm + gmb) R = 3, G1 = 8 and G2 = 8.4 exactly, and the op-amps are ideal.
    gm = 1.5e-3
    op = {
        "input_gm": gm, "input_sid": (2e-9 * gm) ** 2, "input_sfl": 0.0, "input_cgg": 300e-15,
        "input_ids": 80e-6, "input_gds": 1.5e-6, "input_cgd": 0.0, "input_cgdol": 30e-15, "input_cjd": 0.0,
        "sink_gm": 1.2e-3, "sink_gmb": 0.3e-3, "sink_sid": 0.0, "sink_sfl": 0.0, "sink_ids": 90e-6,
        "sink_gds": 8e-6, "sink_cdd": 0.0, "sink_cgdol": 0.0, "sink_cjd": 0.0,
        "cascode_gm": 200e-6, "cascode_gmb": 50e-6, "cascode_sid": 0.0, "cascode_sfl": 0.0, "cascode_cjs": 0.0,
        "load_gm": 50e-6, "load_sid": 0.0, "load_sfl": 0.0, "load_ids": 10e-6,
        "alpha_p": 1.15, "alpha_n": 1.0, "v_degeneration": 0.18, "temp_k": 243.15, "cf": 50e-15,
        "R1": 125e3, "R2": 1e6, "R3": 1e6 / 8.4, "R4": 1e6, "opamp_unity_hz": 1e15,
        "vbl_source_gm": 0.0, "vbl_diode_gm": 30e-6, "vbl_capacitance": 0.0, "leakage": [],
    }
    op.update(changes)
    return op


def spectra(**changes):
    result = {"vbnf": quiet, "vcnf": quiet, "iref": quiet, "vbl": quiet,
              "opamp": {"coefficient": 0.0, "alpha": 1.0, "white": 0.0},
              "input_model": quiet, "sink_model": quiet, "cascode_model": quiet, "load_model": quiet}
    result.update(changes)
    return result


def terms_of(op=None, noise=None, cdet=350e-15, ileak=10e-12, tp=TP):
    _, terms = budget.budget(op or operating_point(), noise or spectra(), cdet, ileak, tp)
    return dict(terms)


# PREAMPLIFIER
def test_total_capacitance_adds_detector_pad_wire_feedback_and_gate():
    c_total, _ = budget.budget(operating_point(), spectra(), 350e-15, 10e-12, TP)
    assert c_total == pytest.approx(880e-15)


def test_white_series_term_known_answer():
    # sqrt(0.853 * (2 nV)^2 * (880 fF)^2 / 6 us) / q
    expected = math.sqrt(0.8531 * 4e-18 * (880e-15) ** 2 / 6e-6) / enc.Q
    assert terms_of()["input PMOS, channel thermal"] == pytest.approx(expected, rel=2e-3)
    assert expected == pytest.approx(4.14, abs=0.02)


def test_degeneration_divides_sink_noise():
    noisy = {"sink_sid": (4e-12) ** 2}
    plain = terms_of(operating_point(v_degeneration=0.0, **noisy))
    degenerated = terms_of(operating_point(**noisy))

    # (gm + gmb) R = 1.5 mS * 2 kohm = 3, so the sink's current noise falls by 4
    ratio = plain["fold sink NMOS, thermal and 1/f"] / degenerated["fold sink NMOS, thermal and 1/f"]
    assert ratio == pytest.approx(4.0, rel=1e-3)
    assert "fold sink source resistor, thermal" in degenerated
    assert "fold sink source resistor, thermal" not in plain


# FOLD NODE
# T_f = 0.8 (gm3 / (gm3 + gmb3)) times Cgd/Cf + C_total/Cf Y_f/gm1
#     = 30/50 + 17.6 * (1.5 uS + 8 uS / 4) / 1.5 mS = 0.6 + 0.041067 = 0.641067 for a fold voltage,
# and sqrt(F_v / 6 us) Cf / q = 377.08 * 3.1207e5 per volt of white noise at PA_OUT.
def test_cascode_gate_known_answer():
    # 10 nV at VCNF is 0.8 * 0.641067 * 10 nV = 5.1285 nV at PA_OUT
    terms = terms_of(noise=spectra(vcnf=white(10e-9)))
    assert terms["cascode gate VCNF, filter and bias"] == pytest.approx(0.6035, rel=5e-3)


def test_cascode_own_noise_known_answer():
    # 4 pA over gm3 + gmb3 = 250 uS is 16 nV at the fold node, 10.257 nV at PA_OUT
    terms = terms_of(operating_point(cascode_sid=(4e-12) ** 2))
    assert terms["fold cascode NMOS, thermal and 1/f"] == pytest.approx(1.2070, rel=5e-3)


def test_load_known_answer():
    # 2 pA into GAIN: 17.6 / 1.5 mS at the gate plus 0.641067 / 250 uS through the fold node,
    # 2 pA * (11733.3 + 2564.3) ohm = 28.595 nV at PA_OUT
    terms = terms_of(operating_point(load_sid=(2e-12) ** 2))
    assert terms["PMOS load, thermal and 1/f"] == pytest.approx(3.3648, rel=5e-3)


# BIAS LINES
def test_sink_gate_known_answer():
    # 1.2 mS / 4 / 1.5 mS = 0.2, so 10 nV at VBNF is 2 nV at the gate, as in the white series test
    terms = terms_of(noise=spectra(vbnf=white(10e-9)))
    assert terms["sink gate VBNF, filter and bias"] == pytest.approx(4.14, abs=0.02)


def test_load_gate_known_answer():
    # 20 nV at VBP is 1 pA in the 50 uS load, 14.2976 nV at PA_OUT
    terms = terms_of(noise=spectra(iref=white(20e-9)))
    assert terms["load gate VBP, bias and through VBL"] == pytest.approx(1.6824, rel=5e-3)


def test_load_gate_path_through_vbl_has_the_opposite_sign():
    # With gm_p / g_n = 50 uS * 14297.6 ohm = 0.71488 the two paths cancel in band and leave
    # 0.71488 / (G1 G2) = 0.010638 of the 20 nV flat at PA_OUT over the 100 MHz band:
    # 20 nV * 0.010638 * sqrt(1e8) * 3.1207e5 / 0.27067 = 2.453 e
    op = operating_point(vbl_source_gm=0.71488 * 30e-6)
    terms = terms_of(op, spectra(iref=white(20e-9)))
    assert terms["load gate VBP, bias and through VBL"] == pytest.approx(2.453, rel=5e-3)


# SHAPER
def test_r1_known_answer():
    # 4 k T R1 = 4 * 1.380649e-23 * 243.15 * 125e3 = 1.6786e-15 V^2/Hz in series with PA_OUT,
    # sqrt(1.6786e-15 * 0.8531 / 6 us) * 50 fF / q = 4.82 e, and 8.35 e at 2 us
    assert terms_of()["shaper R1, thermal"] == pytest.approx(4.82, abs=0.01)
    assert terms_of(tp=2e-6)["shaper R1, thermal"] == pytest.approx(8.35, abs=0.01)


def test_r2_known_answer():
    # i Z1 at PA_OUT weighs 4kT R1 / G1 by 1 / (1 + u^2)^2, whose integral is pi / 4:
    # sqrt(1.6786e-15 / (4 * 8 * 6 us)) / 0.27067 * 3.1207e5 = 3.409 e, 5.905 e at 2 us
    assert terms_of()["shaper R2, thermal"] == pytest.approx(3.409, rel=2e-3)
    assert terms_of(tp=2e-6)["shaper R2, thermal"] == pytest.approx(5.905, rel=2e-3)


def test_r3_and_r4_known_answer():
    # R3 over H1 weighs 4kT R3 / G1^2 by 1 / (1 + u^2), integral pi / 2:
    # 4kT R3 = 1.5986e-15, sqrt(1.5986e-15 / (2 * 64 * 6 us)) / 0.27067 * 3.1207e5 = 1.663 e.
    # R4 = G2 R3 gives the same divided by sqrt(8.4).
    terms = terms_of()
    assert terms["shaper R3, thermal"] == pytest.approx(1.663, rel=2e-3)
    assert terms["shaper R4, thermal"] == pytest.approx(0.5738, rel=2e-3)
    assert terms_of(tp=2e-6)["shaper R3, thermal"] == pytest.approx(2.881, rel=2e-3)


def test_first_opamp_known_answer():
    # W (1 + H1) / H1 = W + 1 / (G1 (1 + s tau)), whose square integrates to
    # pi (1/16 + 1/(4 G1) + 1/(2 G1^2)) = pi * 0.1015625, so 10 nV gives
    # sqrt(1e-16 * 0.1015625 / 6 us) / 0.27067 * 3.1207e5 = 1.500 e
    noise = spectra(opamp={"coefficient": 0.0, "alpha": 1.0, "white": 1e-16})
    assert terms_of(noise=noise)["shaper op-amp 1, input noise"] == pytest.approx(1.500, rel=2e-3)
    assert terms_of(noise=noise, tp=2e-6)["shaper op-amp 1, input noise"] == pytest.approx(2.598, rel=2e-3)


def test_second_opamp_known_answer():
    # W (1 + H2) / (H1 H2) = 1/(G1 G2) + 1/(G1 (1 + s tau)). With ideal op-amps the flat part runs to
    # 100 MHz: 1e8 / 67.2^2 = 22144, the second part 1 / (2 G1^2 tp) = 1302.1 and the cross term
    # 1 / (G1^2 G2 tp) = 310.0, so 10 nV gives sqrt(1e-16 * 23756) / 0.27067 * 3.1207e5 = 1.777 e
    noise = spectra(opamp={"coefficient": 0.0, "alpha": 1.0, "white": 1e-16})
    assert terms_of(noise=noise)["shaper op-amp 2, input noise"] == pytest.approx(1.777, rel=2e-3)

    # the op-amp's own loop cuts the flat part at its unity-gain frequency
    limited = terms_of(operating_point(opamp_unity_hz=17e6), noise)
    assert limited["shaper op-amp 2, input noise"] < 1.0


def test_second_opamp_transfer_at_one_over_tau():
    # at s tau = j: H1 = G1 / 2 = 4, H2 = 4.2 (1 - j), |(1 + H2) / (H1 H2)|^2 = (6.684 / 23.759)^2
    op = operating_point()
    _, second = budget.refer_opamps(op, 3e-6, lambda f: 1.0)
    assert second(1 / (2 * math.pi * 3e-6)) == pytest.approx(0.07915, rel=1e-3)


def test_vbl_share_at_one_over_tau():
    # |1 - H1 H2| / |H1 H2| = |-15.8 + 16.8 j| / |16.8 - 16.8 j| = 0.97069
    share = budget.vbl_share(operating_point(), 3e-6, 1 / (2 * math.pi * 3e-6))
    assert abs(share) == pytest.approx(0.97069, rel=1e-4)


def test_vbl_known_answer():
    # 20 nV with a pole at 1 MHz: W / (H1 H2) - W = 1/(G1 G2) - W, whose cross term integrates to 0,
    # 1e6 * pi / 2 / 67.2^2 = 173.9 and 1 / (16 tp) = 10416.7, so
    # sqrt(4e-16 * 10590.6) / 0.27067 * 3.1207e5 = 2.373 e
    noise = spectra(vbl=lambda f: 4e-16 / (1 + (np.asarray(f) / 1e6) ** 2))
    assert terms_of(noise=noise)["baseline reference VBL, own devices"] == pytest.approx(2.373, rel=5e-3)


def test_model_sources_are_read_at_pa_out():
    # 10 nV white at PA_OUT: 10 nV * 377.08 * 3.1207e5 = 1.1767 e
    terms = terms_of(noise=spectra(input_model=white(10e-9)))
    assert terms["input PMOS, induced gate and parasitic R"] == pytest.approx(1.1767, rel=2e-3)


# LEAKAGE
def test_leakage_term_known_answer():
    assert terms_of()["detector leakage, shot"] == pytest.approx(21.9, abs=0.1)
    assert terms_of(ileak=40e-12)["detector leakage, shot"] == pytest.approx(43.8, abs=0.2)


def test_every_leakage_path_makes_its_own_shot_noise():
    # 40 fA out and 10 fA in through the switch are 50 fA of shot noise, never the 30 fA net:
    # 21.89 e * sqrt(50 fA / 10 pA) = 1.548 e, and 20 fA of dummy junction gives 0.979 e
    leakage = [("reset switch XMSW", "drain junction", 40e-15), ("reset switch XMSW", "channel", -10e-15),
               ("dummy switch XMDM", "drain junction", 20e-15)]
    terms = terms_of(operating_point(leakage=leakage))
    assert terms["reset switch XMSW leakage, shot"] == pytest.approx(1.548, abs=0.005)
    assert terms["dummy switch XMDM leakage, shot"] == pytest.approx(0.979, abs=0.005)


def test_missing_operating_point_field_fails():
    op = operating_point()
    del op["input_gm"]
    with pytest.raises(KeyError):
        budget.budget(op, spectra(), 350e-15, 10e-12, TP)
    op = operating_point()
    del op["cascode_gmb"]
    with pytest.raises(KeyError):
        budget.budget(op, spectra(), 350e-15, 10e-12, TP)


def test_missing_spectrum_fails():
    noise = spectra()
    del noise["vbl"]
    with pytest.raises(KeyError):
        budget.budget(operating_point(), noise, 350e-15, 10e-12, TP)


# NETLIST
def test_devices_found_by_topology_in_any_order():
    devices = budget.find_devices(CASES)
    assert devices["input"] == "n.xcore.xm1.nsg13_hv_pmos"
    assert devices["sink"] == "n.xcore.xm2.nsg13_hv_nmos"
    assert devices["cascode"] == "n.xcore.xm3.nsg13_hv_nmos"
    assert devices["load"] == "n.xcore.xm4.nsg13_hv_pmos"
    assert devices["switch"] == "n.xcore.xmsw.nsg13_hv_pmos"
    assert devices["degeneration"] == "v(xcore.degen)"
    assert devices["feedback"] == ["c.xcore.xcf1.c1"]


def test_leakage_paths_into_in():
    leakage = {device["name"]: dict(device["currents"]) for device in budget.find_devices(CASES)["leakage"]}
    assert set(leakage) == {"reset switch XMSW", "dummy switch XMDM", "input PMOS XM1"}
    assert set(leakage["reset switch XMSW"]) == {"ids", "ijd", "igidl", "igd"}
    assert set(leakage["dummy switch XMDM"]) == {"ijd", "ijs", "igidl", "igisl", "igd", "igs"}
    assert set(leakage["input PMOS XM1"]) == {"igd", "igs", "igb"}


def test_shaper_and_vbl_devices_found_by_topology():
    resistors = budget.find_shaper_resistors(CASES)
    assert resistors["R1"] == {"w": "0.5u", "l": "245.9u"}
    assert resistors["R2"] == {"w": "0.5u", "l": "1968.9u"}
    assert resistors["R3"] == {"w": "0.5u", "l": "234.1u"}
    assert resistors["R4"] == {"w": "0.5u", "l": "1968.9u"}
    vbl = budget.find_vbl_devices(CASES)
    assert vbl == {"source": "n.xvbl.xmp.nsg13_hv_pmos", "diode": "n.xvbl.xmn.nsg13_hv_nmos",
                   "capacitor": "c.xvbl.xcb.c1"}


def test_missing_or_garbled_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        budget.find_devices(tmp_path)
    (tmp_path / "preamp_core.spice").write_text(".subckt preamp_core IN OUT\nXM1 A B C D sg13_hv_nmos w=1u l=1u\n.ends\n")
    with pytest.raises(ValueError):
        budget.find_devices(tmp_path)
    (tmp_path / "shaper1.spice").write_text(".subckt shaper1 X SUM OUT\nXR1 X SUM VSS rppd w=1u l=1u\n.ends\n")
    with pytest.raises(ValueError):
        budget.find_shaper_resistors(tmp_path)


# OPERATING POINT OUTPUT
def reference_output():
    devices = budget.find_devices(CASES)
    lines = [f"v({node}) = 1.0" for node in budget.NODES] + ["v(xcore.degen) = 0.18"]
    lines += [f"i(v{name}) = 1e-7" for name in ("R1", "R2", "R3", "R4")]
    lines += [f"@{unit}[capacitance] = 2.95e-15" for unit in devices["feedback"]]
    for role, fields in budget.MOS_FIELDS.items():
        lines += [f"@{devices[role]}[{field}] = 1e-6" for field in fields]
    for device in devices["leakage"]:
        lines += [f"@{device['path']}[{field}] = 1e-19" for field, _ in device["currents"]]
    return devices, lines


def exponents(input_value="1.152", sink_value="1"):
    return ["flicker exponent input", " PSP103VA", f"        efo  {input_value}", "flicker exponent sink",
            f"        efo  {sink_value}", "flicker exponent end"]


def test_reference_output_parsed_by_name():
    devices, lines = reference_output()
    resistors = budget.find_shaper_resistors(CASES)
    op = budget.parse_reference("\n".join(list(reversed(lines)) + exponents()), devices, resistors, "slow_hot", -30.0)
    assert op["R1"] == pytest.approx(1e5)
    assert op["cf"] == pytest.approx(2.95e-15)
    assert op["vdd"] == 3.0
    assert op["alpha_n"] == pytest.approx(1.0)
    assert len(op["leakage"]) == 13


@pytest.mark.parametrize("broken", ["drop", "garble", "nan"])
def test_operating_point_field_absent_or_garbled_fails(broken):
    devices, lines = reference_output()
    resistors = budget.find_shaper_resistors(CASES)
    target = next(k for k, line in enumerate(lines) if line.startswith("@n.xcore.xm3.nsg13_hv_nmos[gmb]"))
    if broken == "drop":
        del lines[target]
    else:
        lines[target] = lines[target].split("=")[0] + ("= 1.0e-0x5" if broken == "garble" else "= nan")
    with pytest.raises(kitsim.SimulationError):
        budget.parse_reference("\n".join(lines + exponents()), devices, resistors, "tt", -30.0)


@pytest.mark.parametrize("block", [exponents()[:4] + exponents()[5:], exponents(sink_value="1,0")])
def test_missing_or_garbled_flicker_exponent_fails(block):
    devices, lines = reference_output()
    with pytest.raises(kitsim.SimulationError):
        budget.parse_reference("\n".join(lines + block), devices, budget.find_shaper_resistors(CASES), "tt", -30.0)


# NOISE VECTORS
def test_spectrum_file_read_as_squared_density(tmp_path):
    frequency = np.logspace(0, 8, 161)
    np.savetxt(tmp_path / "vbl.txt", np.column_stack([frequency, np.full(frequency.size, 3e-9)]))
    read, density = budget.read_spectrum(tmp_path / "vbl.txt")
    assert read == pytest.approx(frequency)
    assert density == pytest.approx(np.full(frequency.size, 9e-18))


def test_missing_or_garbled_noise_vector_fails(tmp_path):
    with pytest.raises(kitsim.SimulationError):
        budget.read_spectrum(tmp_path / "vbnf.txt")
    (tmp_path / "garbled.txt").write_text("1 2e-9\n10 x\n")
    with pytest.raises(kitsim.SimulationError):
        budget.read_spectrum(tmp_path / "garbled.txt")
    frequency = np.logspace(0, 8, 161)
    np.savetxt(tmp_path / "short.txt", np.column_stack([frequency, frequency, frequency]))
    with pytest.raises(kitsim.SimulationError):
        budget.read_spectrum(tmp_path / "short.txt", count=2)


def test_unity_gain_of_one_pole():
    frequency = np.logspace(0, 8, 161)
    gain = 1e5 / np.sqrt(1 + (frequency / 170.0) ** 2)
    assert budget.unity_gain(frequency, np.ones_like(frequency), gain ** 2) == pytest.approx(17e6, rel=1e-3)
    with pytest.raises(kitsim.SimulationError):
        budget.unity_gain(frequency, np.ones_like(frequency), np.full(frequency.size, 4.0))


# BENCH OUTPUT
def bench_line(corner, temp, order, scale=1.0):
    figures = {}
    for setting in order:
        figures[f"noise_{setting}us_uv"] = 1600 * scale
        figures[f"out_per_e_{setting}us_uv"] = 56.0 + setting / 10
        figures[f"tp_{setting}us_us"] = setting * 0.98 * scale
        figures[f"enc_{setting}us_e"] = 27.0 + setting * scale
    body = ", ".join(f"{name}={value:g}" for name, value in figures.items())
    return f"noise {corner} temp={temp}: base=0.931..0.932, peak_at=1.2e-05..1.8e-05, {body}"


def bench_text():
    return "\n".join([
        bench_line("tt", -30, (6, 4, 2, 8)),
        bench_line("tt", 40, (8, 2, 6, 4), scale=1.01),
        bench_line("slow", -30, (2, 4, 6, 8), scale=1.02),
        "row enc_6us, met on the schematic: 33.0 e rms (at most 40) at tt temp=-30",
    ])


def test_bench_figures_read_by_name_and_temperature():
    cold = budget.parse_bench(bench_text(), "tt", -30.0)
    hot = budget.parse_bench(bench_text(), "tt", 40.0)
    slow = budget.parse_bench(bench_text(), "slow", -30.0)
    assert cold[6] == {"tp_us": pytest.approx(5.88), "enc_e": pytest.approx(33.0), "gain_uv": pytest.approx(56.6)}
    assert cold[2]["enc_e"] == pytest.approx(29.0)
    assert hot[6]["tp_us"] == pytest.approx(5.88 * 1.01)
    assert hot[8]["enc_e"] == pytest.approx(27.0 + 8 * 1.01)
    assert slow[4]["enc_e"] == pytest.approx(27.0 + 4 * 1.02)


def test_bench_missing_figure_fails():
    text = bench_text().replace("enc_4us_e=31, ", "")
    assert "enc_4us_e" not in text.splitlines()[0]
    with pytest.raises(budget.BenchError):
        budget.parse_bench(text, "tt", -30.0)
    budget.parse_bench(text, "tt", 40.0)


@pytest.mark.parametrize("garbled", ["enc_6us_e=3.3.0", "enc_6us_e=nan", "enc_6us_e=-1", "enc_6us_e=0"])
def test_bench_garbled_figure_fails(garbled):
    text = bench_text().replace("enc_6us_e=33", garbled, 1)
    with pytest.raises(budget.BenchError):
        budget.parse_bench(text, "tt", -30.0)


def test_bench_missing_temperature_or_corner_fails():
    with pytest.raises(budget.BenchError):
        budget.parse_bench(bench_text(), "tt", 27.0)
    with pytest.raises(budget.BenchError):
        budget.parse_bench(bench_text(), "fast", -30.0)
    with pytest.raises(budget.BenchError):
        budget.parse_bench("", "tt", -30.0)


def test_bench_repeated_or_conflicting_figure_fails():
    with pytest.raises(budget.BenchError):
        budget.parse_bench(bench_text() + "\n" + bench_line("tt", -30, (2, 4, 6, 8)), "tt", -30.0)
    text = bench_text().replace("enc_6us_e=33", "enc_6us_e=33, enc_6us_e=34", 1)
    with pytest.raises(budget.BenchError):
        budget.parse_bench(text, "tt", -30.0)


def test_bench_failed_peaking_measure_fails():
    text = bench_text().replace("tp_8us_us=7.84", "tp_8us_us=19.955", 1)
    with pytest.raises(budget.BenchError):
        budget.parse_bench(text, "tt", -30.0)


# CORNERS
@pytest.mark.parametrize("corner, mos, res, vdd", [
    ("tt", "mos_tt", "res_typ", 3.3), ("slow", "mos_ss", "res_wcs", 3.0), ("fast", "mos_ff", "res_bcs", 3.6),
    ("slow_hot", "mos_ss", "res_wcs", 3.0), ("fast_cold", "mos_ff", "res_bcs", 3.6),
])
def test_corner_models_and_supply(corner, mos, res, vdd):
    header = kitsim.header(corner, -30.0)
    assert f"cornerMOShv.lib {mos}" in header
    assert f"cornerRES.lib {res}" in header
    assert f".param vdd={vdd}" in header
    assert ".temp -30.0" in header
    assert kitsim.supply(corner) == vdd
    with pytest.raises(ValueError):
        kitsim.header("typical")
