import json

import numpy as np
import pytest

import model
import model_record
from model import ModelError
from test_model import cr_rc2


def test_sweep_charges():
    charges = model_record.sweep_charges()
    assert len(charges) == 64
    assert charges[0] == 0 and charges[-1] == 22200
    assert np.allclose(np.diff(charges), 22200 / 63)


def test_sweep_amplitudes_with_no_charge():
    t = np.arange(0, 30e-6, 10e-9)
    # 55.7 uV/e, with a 1 mV offset on the run of no charge that the baseline takes off
    runs = {charge: {"time": t, "v(out)": 0.9 + (charge == 0) * 1e-3 + cr_rc2(t, model_record.SWEEP_EVENT, 55.7e-6 * charge)}
            for charge in (0.0, 1000.0, 3000.0)}
    amplitudes = model_record.sweep_amplitudes(runs, [0.0, 3000.0, 1000.0], 2e-6)
    assert amplitudes[0] == pytest.approx(0, abs=1e-7)
    assert amplitudes[1] == pytest.approx(3000 * 55.7e-6, rel=1e-3)
    assert amplitudes[2] == pytest.approx(1000 * 55.7e-6, rel=1e-3)


def test_sweep_amplitudes_no_charge_alone():
    t = np.arange(0, 30e-6, 10e-9)
    with pytest.raises(ModelError):
        model_record.sweep_amplitudes({0.0: {"time": t, "v(out)": 0.9 + 0 * t}}, [0.0], 2e-6)


def test_read_run_missing(tmp_path):
    with pytest.raises(ModelError):
        model_record.read_run(tmp_path)


def test_read_run_garbled(tmp_path):
    (tmp_path / "openvaf").mkdir()
    (tmp_path / "openvaf" / "kaptra_channel.osdi").write_text("")
    (tmp_path / "kaptra_channel.lib").write_text(".model kaptra kaptra_channel\n")
    (tmp_path / "model_fit.json").write_text("{\"corner\": \"tt\",")
    with pytest.raises(ModelError):
        model_record.read_run(tmp_path)
    (tmp_path / "model_fit.json").write_text(json.dumps({"corner": "tt", "temp": 27}))
    with pytest.raises(ModelError):
        model_record.read_run(tmp_path)


def test_view(tmp_path):
    with pytest.raises(ModelError):
        model_record.view(tmp_path)
    (tmp_path / "cells.spice").write_text("X0 a b c d sg13_hv_pmos w=1u l=1u pre_layout=0\n")
    assert "extracted" in model_record.view(tmp_path)
    (tmp_path / "cells.spice").write_text("XM1 a b c d sg13_hv_pmos w=1u l=1u\n")
    assert "extracted" not in model_record.view(tmp_path)
