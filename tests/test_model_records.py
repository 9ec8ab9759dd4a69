# ============================================================================
# test_model_records.py  Threshold-scan and pile-up records of the model
# ============================================================================

import math

import numpy as np
import pytest

from arosh import model_records as records
from arosh.wrdata import MeasurementError
from conftest import CASES
from test_model import simple_parameters


def test_fifty_percent_of_a_falling_curve():
    thresholds = np.linspace(-10, 10, 201)
    probability = 1 / (1 + np.exp((thresholds - 2.5) / 1.0))
    assert records.fifty_percent(thresholds, probability) == pytest.approx(2.5, abs=1e-3)


def test_curve_that_never_falls_fails():
    with pytest.raises(MeasurementError):
        records.fifty_percent(np.linspace(0, 1, 11), np.ones(11))


def test_s_curves_centre_on_the_peak():
    parameters = simple_parameters()
    noise, spread, curves = records.s_curves(parameters, np.arange(-30, 60, 0.1), (2, 5))
    assert spread == pytest.approx(math.hypot(noise, 0.003))
    for height, single, wide in curves.values():
        centre = records.fifty_percent(np.arange(-30, 60, 0.1), single)
        assert centre == pytest.approx((height - 0.019) * 1e3, abs=0.05)
        assert records.fifty_percent(np.arange(-30, 60, 0.1), wide) == pytest.approx(centre, abs=0.05)
    assert curves[5][0] == pytest.approx(2.5 * curves[2][0], rel=1e-3)


def test_csa_offset_carries_the_mean_current():
    csa = simple_parameters()["csa"]
    csa.update(reset_limit_a=100e-9, reset_knee_v=0.1)
    assert records.csa_offset(1e6, 50, csa) == pytest.approx(0.1 * math.atanh(0.5))
    assert records.csa_offset(3e6, 50, csa) is None


def test_pileup_above_the_reset_limit_is_saturated():
    parameters = simple_parameters()
    parameters["csa"].update(reset_limit_a=100e-9)
    assert records.pileup(parameters, 50, 3e6, np.zeros(10)) is None


def quiet_reset_parameters():
    """A reset whose limit is far above the mean current and whose
    transconductance is too small to touch a pulse."""
    parameters = simple_parameters()
    parameters["csa"].update(reset_limit_a=1e-6, reset_knee_v=1e3)
    return parameters


def test_pileup_of_a_slow_train_loses_nothing():
    parameters = quiet_reset_parameters()
    response = records.pulse_response(20, parameters, length_s=2e-6)
    efficiency, shift = records.pileup(parameters, 20, 1e3, response, pulses=50)
    assert efficiency == 1.0
    assert shift == pytest.approx(0.0, abs=1e-6)


def test_pileup_follows_the_dead_time():
    """Without a servo tail the channel is dead for the pulse above its
    release level plus the re-arm delay, so the efficiency is about
    1 / (1 + rate * dead time)."""
    parameters = quiet_reset_parameters()
    response = records.pulse_response(20, parameters, length_s=2e-6)
    step = records.PILEUP_STEP_S
    release = records.model.THRESHOLD_V - 0.037 + 0.051
    above = np.flatnonzero(response >= records.model.THRESHOLD_V)
    below = np.flatnonzero(response[above[0]:] < release)
    dead = below[0] * step + records.model.rearm_delay(parameters["sequencer"], release_phase=0.5)
    rate = 1e6
    efficiency, _ = records.pileup(parameters, 20, rate, response, pulses=2000)
    assert efficiency == pytest.approx(1 / (1 + rate * dead), abs=0.03)


def test_records_of_a_garbled_parameter_file_fail(tmp_path):
    out = tmp_path / "model_records.rst"
    assert records.main(["--parameters", str(CASES / "garbled_parameters.json"), "--out", str(out)]) == 1
    assert "were not made" in out.read_text()


def test_records_of_a_failed_run_fail(tmp_path):
    out = tmp_path / "model_records.rst"
    assert records.main(["--parameters", str(tmp_path / "none.json"), "--status", "2", "--out", str(out)]) == 1
    assert "exited with 2" in out.read_text()
