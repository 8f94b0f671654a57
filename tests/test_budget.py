import math
import pathlib

import pytest

import budget
import enc

CASES = pathlib.Path(__file__).parent / "cases" / "budget_netlist"


def operating_point(**changes):
    # 2 nV/sqrt(Hz) white at the input, no 1/f, no sink noise, no leakage through the hold inductor
    gm = 1.5e-3
    op = {
        "input_gm": gm, "input_sid": (2e-9 * gm) ** 2, "input_sfl": 0.0, "input_cgg": 300e-15,
        "input_ids": 80e-6,
        "sink_gm": 1e-3, "sink_sid": 0.0, "sink_sfl": 0.0, "sink_ids": 90e-6, "sink_cgg": 1e-12,
        "alpha_p": 1.15, "alpha_n": 1.0, "i_hold": 0.0, "v_degeneration": 0.0,
        "temp_k": 243.15,
    }
    op.update(changes)
    return op


def terms_of(op, cdet=350e-15, ileak=10e-12, tp=6e-6):
    c_total, terms = budget.budget(op, cdet, ileak, tp)
    return c_total, dict(terms)


# TERMS
def test_total_capacitance_adds_detector_pad_wire_load_and_gate():
    c_total, _ = terms_of(operating_point())
    assert c_total == pytest.approx(880e-15)


def test_white_series_term_known_answer():
    _, terms = terms_of(operating_point())
    # sqrt(0.853 * (2 nV)^2 * (880 fF)^2 / 6 us) / q
    expected = math.sqrt(0.8531 * 4e-18 * (880e-15) ** 2 / 6e-6) / enc.Q
    assert terms["input PMOS, channel thermal"] == pytest.approx(expected, rel=2e-3)
    assert expected == pytest.approx(4.14, abs=0.02)


def test_leakage_term_known_answer():
    _, terms = terms_of(operating_point())
    assert terms["detector leakage, shot"] == pytest.approx(21.9, abs=0.1)
    _, terms = terms_of(operating_point(), ileak=40e-12)
    assert terms["detector leakage, shot"] == pytest.approx(43.8, abs=0.2)


def test_hold_current_counts_both_signs():
    _, up = terms_of(operating_point(i_hold=10e-15))
    _, down = terms_of(operating_point(i_hold=-10e-15))
    assert up["reset switch and input leakage, shot"] == pytest.approx(enc.enc_shot(10e-15, 6e-6), rel=1e-6)
    assert down["reset switch and input leakage, shot"] == pytest.approx(up["reset switch and input leakage, shot"])


def test_degeneration_divides_sink_noise():
    plain = operating_point(sink_sid=(4e-12) ** 2)
    # 90 uA through 2 kohm is 0.18 V, gm R = 2, so the sink's current noise falls by 3
    degenerated = operating_point(sink_sid=(4e-12) ** 2, v_degeneration=0.18)
    _, first = terms_of(plain)
    _, second = terms_of(degenerated)
    ratio = first["fold sink NMOS, thermal and 1/f"] / second["fold sink NMOS, thermal and 1/f"]
    assert ratio == pytest.approx(3.0, rel=1e-3)
    assert "fold sink source resistor, thermal" in second
    assert "fold sink source resistor, thermal" not in first


def test_missing_operating_point_field_fails():
    op = operating_point()
    del op["input_gm"]
    with pytest.raises(KeyError):
        budget.budget(op, 350e-15, 10e-12, 6e-6)


# NETLIST
def test_devices_found_by_topology_in_any_order():
    devices = budget.find_devices(CASES)
    assert devices["input"] == "n.xcore.xm1.nsg13_hv_pmos"
    assert devices["sink"] == "n.xcore.xm2.nsg13_hv_nmos"
    assert devices["load"] == "n.xcore.xm4.nsg13_hv_pmos"
    assert devices["switch"] == "n.xcore.xmsw.nsg13_hv_pmos"
    assert devices["degeneration"] == "v(xcore.degen)"


def test_missing_or_garbled_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        budget.find_devices(tmp_path)
    (tmp_path / "preamp_core.spice").write_text(".subckt preamp_core IN OUT\nXM1 A B C D sg13_hv_nmos w=1u l=1u\n.ends\n")
    with pytest.raises(ValueError):
        budget.find_devices(tmp_path)
