# ---------------------------------------------------------------------------
# test_model.py   Model parameters, spreads and a model run
# ---------------------------------------------------------------------------

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import model  # noqa: E402

STAGE = {"q_fire": 108.4e-12, "q_drive": 5.4e-12, "landed": 0.989, "tau": 4.27e-9,
         "iq_vin": 4.5e-6, "iq_vout_stage": 4.5e-6}
SENSE = {"offset_vfb": 0.7e-3, "iq_vout_sense": 4.9e-6, "cout": 5.35e-9}


# ---- Parsing ----

def test_figures_reads_name_value_lines():
    text = "Note: something\nq_fire = 1.08e-10\n  tau   =  4.2e-09 \nbad = 1.2.3\n"
    assert model.figures(text) == {"q_fire": 1.08e-10, "tau": 4.2e-09}


def test_missing_figure_fails():
    with pytest.raises(model.ModelError, match="tau"):
        model.need({"q_fire": 1e-10}, ("q_fire", "tau"), "run")


def test_non_finite_figure_fails():
    with pytest.raises(model.ModelError, match="not finite"):
        model.need({"tau": float("nan")}, ("tau",), "run")


# ---- Parameters ----

def test_parameters_known_answer():
    params = model.parameters(STAGE, SENSE, 3.3)
    assert params["CFLY"] == pytest.approx(108.4e-12 / (2 * 0.9), rel=1e-6)
    assert params["ROUT"] == pytest.approx(4.27e-9 / params["CFLY"], rel=1e-6)
    assert 60 < params["ROUT"] < 80
    assert params["OFFSET"] == pytest.approx(0.7e-3)
    assert params["IQ_VOUT"] == pytest.approx(9.4e-6)


def test_landed_share_outside_range_fails():
    with pytest.raises(model.ModelError, match="landed"):
        model.parameters(dict(STAGE, landed=1.3), SENSE, 3.3)


def test_negative_charge_fails():
    with pytest.raises(model.ModelError, match="charge per fire"):
        model.parameters(dict(STAGE, q_fire=-108e-12), SENSE, 3.3)


def test_input_below_twice_the_trip_fails():
    with pytest.raises(model.ModelError, match="below twice"):
        model.parameters(STAGE, SENSE, 2.3)


# ---- Spreads ----

def test_mismatch_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss_cold\n"
                      ".lib /kit/cornerMOSlv.lib mos_ss\n"
                      ".lib /kit/cornerMOShv.lib mos_ss\n"
                      ".lib /kit/cornerRES.lib res_wcs\n"
                      ".lib /kit/cornerCAP.lib cap_bcs\n"
                      ".lib /kit/cornerDIO.lib dio_ss\n"
                      ".option seed=1 method=gear\n")
    text = open(model.mismatch_header(str(header), str(tmp_path / "out"), 7)).read()
    assert "mos_ss_mismatch" in text and "res_wcs_mismatch" in text
    assert "cap_bcs_mismatch" in text and "dio_ss\n" in text
    assert "seed=7 method=gear" in text and "seed=1" not in text


def test_spread_known_answer():
    assert model.spread([1.0, 2.0, 3.0]) == pytest.approx(1.0)
    with pytest.raises(model.ModelError):
        model.spread([1.0])


def test_draws_repeat_with_their_seed():
    nominal = {"CFLY": 60e-12, "ROUT": 70.0, "OFFSET": 0.0}
    sigmas = {"OFFSET": 2e-3}
    first = model.draws(nominal, sigmas, 200, 1)
    assert first == model.draws(nominal, sigmas, 200, 1)
    offsets = [drawn["OFFSET"] for drawn in first]
    assert abs(sum(offsets) / len(offsets)) < 0.5e-3
    assert model.spread(offsets) == pytest.approx(2e-3, rel=0.2)
    assert all(drawn["CFLY"] == 60e-12 for drawn in first)


# ---- Model run ----

def test_model_regulates_at_one_milliamp(tmp_path):
    params = model.parameters(STAGE, dict(SENSE, offset_vfb=0.0), 3.3)
    binary = model.compile_model(str(tmp_path), params)
    result = model.run_model(binary, str(tmp_path), vin=3.3, iload=1e-3, settle_us=2,
                             stop_us=10)
    assert 1.19 < result["vout_mean"] < 1.215
    # Half the load current from VIN, plus drive and static draw
    assert 500 < result["iin_ua"] < 600
    assert 60 < result["eff_pct"] < 68
    # One fire delivers about 108 pC, so 1 mA takes about one fire in 108 ns
    fires_per_us = result["fires"] / 10.0
    assert 7 < fires_per_us < 12


def test_offset_moves_the_output(tmp_path):
    params = model.parameters(STAGE, dict(SENSE, offset_vfb=8e-3), 3.3)
    binary = model.compile_model(str(tmp_path), params)
    result = model.run_model(binary, str(tmp_path), vin=3.3, iload=1e-3, settle_us=2,
                             stop_us=10)
    assert result["vout_mean"] > 1.205
