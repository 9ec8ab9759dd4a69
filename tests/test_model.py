# ============================================================================
# test_model.py  Channel model against signals of known answer
# ============================================================================

import json
import math

import numpy as np
import pytest

from arosh import model
from conftest import CASES

TAU = 10e-9


def simple_parameters():
    """A channel whose shaper is CR-RC^2 with equal time constants (the real
    pole and a critically damped pair), a fast CSA of 0.5 pF and no reset, so
    the gain is G1 G2 2 e^-2 / Cf. The lags are short against tau."""
    w0 = 1 / TAU
    return {
        "csa": {"feedback_f": 0.5e-12, "drawn_f": 0.5e-12, "open_loop_gain": 1e12, "detector_f": 30e-12,
                "rise_f0_hz": 3e9, "rise_q": 0.5, "rise_zero_s": 0.0, "reset_limit_a": 1e-18,
                "reset_knee_v": 0.1, "reset_lag_s": 1e-7, "pole_zero_ratio": 0.0, "swing": [0.0, 0.0]},
        "shaper": {"input_f": 4e-12, "stage1_gain": 2.0, "stage1_tau_s": TAU, "stage1_lag_f0_hz": 3e9,
                   "stage1_lag_q": 0.5, "stage2_gain": 5.0, "stage2_f0_hz": w0 / (2 * math.pi), "stage2_q": 0.5,
                   "stage2_lag_s": 0.05e-9, "servo_zero_hz": 0.0, "servo_f0_hz": 1e-3, "servo_q": 0.5,
                   "swing": [0.0, 0.0]},
        "noise": {"series_v2_hz": 1e-18, "flicker_v2": 1e-12, "parallel_a2_hz": 1e-26, "amplifier_f": 8e-12,
                  "shaper_white_c2_hz": 0.0, "shaper_flicker_c2": 0.0, "shaper_parallel_c2hz": 0.0},
        "comparator": {"upper_trip_v": 0.019, "window_v": 0.037, "lift_v": 0.051, "offset_sigma_v": 0.003,
                       "delay_floor_s": 2e-9, "delay_charge_vs": 3e-11},
        "sequencer": {"clock_hz": 100e6, "cfg_fast": 200, "cfg_settle": 100, "cfg_lockout": 10,
                      "sync_cycles": 2, "rearm_cycles": 4},
    }


CR_RC2_PEAK = 2 * math.exp(-2)


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

def test_parameters_round_trip(tmp_path):
    path = tmp_path / "parameters.json"
    model.save_parameters(path, simple_parameters())
    assert model.load_parameters(path)["shaper"]["stage2_gain"] == 5.0


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.load_parameters(tmp_path / "parameters.json")


def test_garbled_parameter_file_fails():
    with pytest.raises(model.ModelError):
        model.load_parameters(CASES / "garbled_parameters.json")


@pytest.mark.parametrize("block, name, value", [
    ("csa", "feedback_f", None), ("shaper", "stage1_tau_s", "8n"), ("noise", "series_v2_hz", float("nan")),
    ("comparator", "window_v", True), ("csa", "swing", [0.1, "x"])])
def test_bad_parameter_fails(tmp_path, block, name, value):
    parameters = simple_parameters()
    if value is None:
        del parameters[block][name]
    else:
        parameters[block][name] = value
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(parameters, allow_nan=True))
    with pytest.raises(model.ModelError):
        model.load_parameters(path)


# ----------------------------------------------------------------------------
# Linear sections and peaks
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [2, 4])
def test_cr_rc_n_step_response(order):
    """A step into CR-(RC)^n peaks at n tau with n^n e^-n / n!."""
    time = np.arange(0, 20 * TAU, 0.05e-9)
    sections = [([TAU, 0.0], [TAU, 1.0])] + [model.low_pass(TAU)] * order
    height, instant = model.peak(time, model.filter_sections(np.ones(time.size), 0.05e-9, sections))
    assert height == pytest.approx(order ** order * math.exp(-order) / math.factorial(order), rel=2e-3)
    assert instant == pytest.approx(order * TAU, rel=1e-2)


def test_peak_refines_between_samples():
    time = np.linspace(0, 1, 11)
    height, instant = model.peak(time, 1 - (time - 0.43) ** 2)
    assert instant == pytest.approx(0.43, abs=1e-9)
    assert height == pytest.approx(1.0, abs=1e-9)


def test_peak_at_the_edge_fails():
    with pytest.raises(model.MeasurementError):
        model.peak(np.arange(5.0), np.arange(5.0))


def test_resonator_has_unity_dc_gain_and_q_at_f0():
    response = model.section_response(2j * math.pi * np.array([1.0, 1e6]), [model.resonator(1e6, 2.0)])
    assert abs(response[0]) == pytest.approx(1.0, rel=1e-6)
    assert abs(response[1]) == pytest.approx(2.0, rel=1e-6)


# ----------------------------------------------------------------------------
# CSA
# ----------------------------------------------------------------------------

def test_charge_gain_with_finite_loop_gain():
    gain = model.csa_charge_gain(0.5e-12, 1e4, 30e-12)
    assert gain == pytest.approx(1 / (0.5e-12 * (1 + 30.5 / 5000)), rel=1e-12)
    assert model.csa_charge_gain(0.5e-12, 1e4, 100e-12) < gain


def test_feedback_capacitance_inverts_the_charge_gain():
    gain = model.csa_charge_gain(0.5e-12, 2e4, 30e-12)
    assert model.feedback_capacitance(gain, 2e4, 30e-12) == pytest.approx(0.5e-12, rel=1e-9)


def test_reset_current_saturates_at_its_limit():
    assert model.reset_current(1.0, 120e-9, 0.07) == pytest.approx(120e-9, rel=1e-6)
    assert model.reset_current(-0.001, 120e-9, 0.07) == pytest.approx(-120e-9 * 0.001 / 0.07, rel=1e-3)


def test_csa_step_and_reset_decay():
    """Without lag the small-signal output decays with Cf Vk / Ilim."""
    csa = simple_parameters()["csa"]
    csa.update(reset_limit_a=100e-9, reset_knee_v=0.1, reset_lag_s=1e-12, rise_f0_hz=100e6)
    decay = model.reset_decay_time(1 / csa["feedback_f"], csa["reset_limit_a"], csa["reset_knee_v"])
    assert decay == pytest.approx(0.5e-6)
    step = 1e-9
    time = np.arange(0, 3e-6, step)
    output, reset = model.csa_response(model.detector_current(time, 1e-15), step, csa)
    assert output[int(10e-9 / step)] == pytest.approx(2e-3, rel=0.03)
    assert output[int((decay + 1e-9) / step)] == pytest.approx(2e-3 / math.e, rel=0.02)
    assert reset[int(10e-9 / step)] > 0


def test_csa_swing_compresses_with_a_negative_coefficient():
    assert model.swing([0.2], [-0.05])[0] == pytest.approx(0.2 * (1 - 0.01))
    assert model.swing([0.2], [0.05, 0.1])[0] == pytest.approx(0.2 * (1 + 0.01 + 0.004))


# ----------------------------------------------------------------------------
# Shaper and channel
# ----------------------------------------------------------------------------

def test_shaper_step_gain_of_cr_rc2():
    shaper = simple_parameters()["shaper"]
    assert model.shaper_step_gain(shaper) == pytest.approx(10 * CR_RC2_PEAK, rel=5e-3)
    assert model.shaper_peaking_time(shaper) == pytest.approx(2 * TAU, rel=0.02)


def test_shaper_output_rises_for_a_rising_cso():
    shaper = simple_parameters()["shaper"]
    time = np.arange(0, 200e-9, 0.05e-9)
    step = model.filter_sections(np.ones(time.size), 0.05e-9, model.shaper_step_sections(shaper))
    assert step.max() > 0 and step.min() > -1e-3 * step.max()
    shaper["stage2_gain"] = -5.0
    step = model.filter_sections(np.ones(time.size), 0.05e-9, model.shaper_step_sections(shaper))
    assert step.min() < 0 and step.max() < 1e-3 * -step.min()


def test_channel_gain_and_peaking_time():
    parameters = simple_parameters()
    expected = 1 / 0.5e-12 * 10 * CR_RC2_PEAK * 1e-15 * 1e3
    assert model.charge_gain(parameters) == pytest.approx(expected, rel=5e-3)
    # The 2 ns pulse adds half its width
    assert model.peaking_time(parameters) == pytest.approx(2 * TAU + 1e-9, rel=0.02)


def test_pole_zero_copy_cancels_the_reset():
    parameters = simple_parameters()
    csa = parameters["csa"]
    csa.update(reset_limit_a=100e-9, reset_knee_v=0.1, reset_lag_s=50e-9)
    csa["pole_zero_ratio"] = parameters["shaper"]["input_f"] / csa["feedback_f"]
    time, cancelled = model.channel_pulse(20, parameters)
    csa["pole_zero_ratio"] = 0.0
    _, uncancelled = model.channel_pulse(20, parameters)
    clean = model.charge_gain(simple_parameters()) * 20e-3
    assert model.peak(time, cancelled)[0] == pytest.approx(clean, rel=5e-3)
    assert np.min(uncancelled[time > 100e-9]) < -0.005 * clean
    assert np.min(cancelled[time > 100e-9]) > -0.001 * clean


def test_nonlinearity_of_a_parabola():
    """y = x + c x^2 on 0 to X: the best line misses by c X^2 / 6 at the ends."""
    charges = np.linspace(0, 100, 2001)
    c = 1e-3
    peaks = charges + c * charges ** 2
    expected = 100 * c * 100 ** 2 / 6 / (100 + c * 100 ** 2)
    assert model.nonlinearity_pct(charges, peaks) == pytest.approx(expected, rel=0.01)


def test_model_nonlinearity_follows_the_swing():
    """A shaper swing y (1 - 0.05 y) gives the parabola's nonlinearity."""
    parameters = simple_parameters()
    assert model.integral_nonlinearity(parameters) < 0.01
    parameters["shaper"]["swing"] = [-0.05, 0.0]
    charges = np.linspace(0, 100, 21)
    linear = model.charge_gain(simple_parameters()) * 1e-3 * charges
    peaks = linear * (1 - 0.05 * linear)
    line = np.polyval(np.polyfit(charges, peaks, 1), charges)
    expected = 100 * np.max(np.abs(peaks - line)) / peaks[-1]
    assert model.integral_nonlinearity(parameters) == pytest.approx(expected, rel=0.03)


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def cr_rc_transfer(frequency):
    """Response to one coulomb of CR-RC with equal tau, peak 1 at tau."""
    s = 2j * math.pi * frequency
    return math.e * TAU / (1 + s * TAU) ** 2


def test_weighting_integrals_of_cr_rc():
    frequency = np.logspace(0, 12, 6001)
    series, flicker, parallel = model.weighting_integrals(frequency, cr_rc_transfer(frequency), 1.0)
    assert series == pytest.approx(math.e ** 2 / (8 * TAU), rel=0.01)
    assert flicker == pytest.approx(math.e ** 2 / 2, rel=0.01)
    assert parallel == pytest.approx(math.e ** 2 * TAU / 8, rel=0.01)


def test_weighting_integrals_scale_with_the_peak():
    frequency = np.logspace(0, 12, 6001)
    once = model.weighting_integrals(frequency, cr_rc_transfer(frequency), 1.0)
    twice = model.weighting_integrals(frequency, cr_rc_transfer(frequency), 2.0)
    assert twice[0] == pytest.approx(once[0] / 4)


def test_weighting_integrals_need_rising_frequency():
    with pytest.raises(model.ModelError):
        model.weighting_integrals(np.array([1e6, 1e5, 1e7]), np.ones(3), 1.0)


def test_enc_of_series_noise_in_the_cr_rc2_channel():
    """The channel's charge response is tau / (1 + s tau)^3 over its peak
    2 e^-2, whose series weight is 1 / (32 tau peak^2)."""
    parameters = simple_parameters()
    noise = parameters["noise"]
    noise.update(flicker_v2=0.0, parallel_a2_hz=0.0)
    total = 30e-12 + noise["amplifier_f"]
    series_weight = 1 / (32 * TAU * CR_RC2_PEAK ** 2)
    expected = math.sqrt(noise["series_v2_hz"] * total ** 2 * series_weight) / model.ELECTRON_C
    assert model.enc_terms(parameters)["series"] == pytest.approx(expected, rel=0.03)
    assert model.enc_electrons(parameters, 60e-12) > model.enc_electrons(parameters)


# ----------------------------------------------------------------------------
# Comparator
# ----------------------------------------------------------------------------

def test_comparator_delay_law():
    assert model.comparator_delay(0.01, 2e-9, 3e-11) == pytest.approx(5e-9)
    assert model.comparator_delay(0.005, 2e-9, 3e-11) == pytest.approx(8e-9)
    with pytest.raises(model.ModelError):
        model.comparator_delay(-0.01, 2e-9, 3e-11)


def test_hit_time_of_a_step_is_the_delay_law():
    time = np.arange(0, 100e-9, 0.01e-9)
    signal = np.where(time >= 20e-9, 0.05, 0.0)
    crossing, hit = model.hit_time(time, signal, 0.03, 2e-9, 3e-11)
    assert crossing == pytest.approx(20e-9, abs=0.02e-9)
    assert hit - crossing == pytest.approx(model.comparator_delay(0.02, 2e-9, 3e-11), abs=0.05e-9)


def test_hit_time_of_a_ramp():
    """Above the level a ramp of slope S integrates to S t^2 / 2."""
    time = np.arange(0, 100e-9, 0.01e-9)
    slope = 1e7
    crossing, hit = model.hit_time(time, slope * time, 0.1, 1e-9, 2e-11)
    assert crossing == pytest.approx(10e-9, abs=1e-12)
    assert hit == pytest.approx(10e-9 + math.sqrt(2 * 2e-11 / slope) + 1e-9, abs=0.02e-9)


def test_hit_time_without_a_crossing_fails():
    time = np.arange(0, 100e-9, 1e-9)
    with pytest.raises(model.ModelError):
        model.hit_time(time, np.full(time.size, 0.01), 0.02, 1e-9, 1e-11)


def test_pelgrom_offset_adds_in_quadrature():
    assert model.pelgrom_offset([1, 1, 0.5], [3e-3, 4e-3, 2e-3]) == pytest.approx(math.sqrt(9 + 16 + 1) * 1e-3)
    with pytest.raises(model.ModelError):
        model.pelgrom_offset([1], [1e-3, 2e-3])


def test_hit_probability_is_the_normal_integral():
    assert model.hit_probability(0.012, 0.012, 0.001) == pytest.approx(0.5)
    assert model.hit_probability(0.013, 0.012, 0.001) == pytest.approx(0.841345, abs=1e-5)
    assert model.hit_probability(0.011, 0.012, 0.001) == pytest.approx(0.158655, abs=1e-5)


def test_walk_is_positive_and_follows_the_delay_law():
    parameters = simple_parameters()
    slow = model.walk(parameters)
    assert slow > 0
    parameters["comparator"]["delay_charge_vs"] *= 4
    assert model.walk(parameters) > slow


# ----------------------------------------------------------------------------
# Sequencer
# ----------------------------------------------------------------------------

def test_wakeup_timeline_of_the_defaults():
    sequencer = simple_parameters()["sequencer"]
    events = model.wakeup_timeline(sequencer)
    assert events["fast_csa_off"] == pytest.approx(2.03e-6)
    assert events["fast_shaper_off"] == pytest.approx(3.03e-6)
    assert events["gate"] == pytest.approx(4.07e-6)
    assert model.wakeup_timeline(sequencer, release_phase=0.3)["gate"] == pytest.approx(4.063e-6)


def test_wakeup_follows_the_configuration():
    sequencer = dict(simple_parameters()["sequencer"], cfg_fast=100, cfg_settle=50)
    assert model.wakeup_timeline(sequencer)["gate"] == pytest.approx((1 + 2 + 100 + 50 + 50 + 4) * 10e-9)


def test_rearm_delay():
    sequencer = simple_parameters()["sequencer"]
    assert model.rearm_delay(sequencer) == pytest.approx(170e-9)
    assert model.rearm_delay(dict(sequencer, cfg_lockout=20)) == pytest.approx(270e-9)
