# ============================================================================
# test_model_bench.py  Parameter fits of the model bench on known signals
# ============================================================================

import math

import numpy as np
import pytest

from arosh import model
from arosh import model_bench as bench
from conftest import CASES


def s_of(frequency):
    return 2j * math.pi * frequency


# ----------------------------------------------------------------------------
# Readers and netlist
# ----------------------------------------------------------------------------

def test_complex_table(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text("frequency v(a) v(a)\n1e3 1.0 -2.0\n1e4 0.5 0.25\n")
    table = bench.read_complex(path)
    assert table["v(a)"][0] == 1 - 2j
    assert table["frequency"][1] == 1e4


def test_garbled_complex_table_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.read_complex(tmp_path / "missing.txt")
    path = tmp_path / "ac.txt"
    path.write_text("frequency v(a) v(b)\n1e3 1.0 -2.0\n1e4 0.5 0.25\n")
    with pytest.raises(bench.BenchError):
        bench.read_complex(path)
    path.write_text((CASES / "garbled_density.txt").read_text())
    with pytest.raises(bench.BenchError):
        bench.read_complex(path)


def test_echoed_value():
    assert bench.echoed("x\nfeedback_f = 4.99e-13\n", "feedback_f") == 4.99e-13
    with pytest.raises(bench.BenchError):
        bench.echoed("feedback_f = nan\n", "feedback_f")
    with pytest.raises(bench.BenchError):
        bench.echoed("input_f = 1\n", "feedback_f")


def test_comparator_devices_of_a_netlist():
    text = (CASES / "disc_netlist.spice").read_text()
    pair, loads = bench.comparator_devices(text)
    assert sorted(device["gate"] for device in pair) == ["inn", "inp"]
    assert {device["name"] for device in loads} == {"x3", "x4", "x5"}
    assert pair[0]["area_um2"] == pytest.approx(8.75 * 1.1)
    assert bench.device_line(text, "arosh_disc", "x3") == ("sky130_fd_pr__nfet_01v8_lvt", "w=0.6 l=0.6")


def test_netlist_without_the_pair_fails():
    text = (CASES / "disc_netlist.spice").read_text().replace(" INN ", " other ")
    with pytest.raises(bench.BenchError):
        bench.comparator_devices(text)


# ----------------------------------------------------------------------------
# CSA
# ----------------------------------------------------------------------------

def csa_record(amplitude_v, ratio, cf, decay_s, arrival_s=100e-9):
    """A step that decays while the copy carries ratio times the reset current."""
    time = np.arange(0, 2e-6, 1e-9)
    after = np.clip(time - arrival_s, 0, None)
    output = np.where(time >= arrival_s, amplitude_v * np.exp(-after / decay_s), 0.0) + 1.0
    reset = np.where(time >= arrival_s, cf * amplitude_v / decay_s * np.exp(-after / decay_s), 0.0)
    return time, output, ratio * reset + 5e-9


def test_csa_step_and_copy_ratio():
    time, output, copy = csa_record(0.02, 8.0, 0.5e-12, 0.4e-6)
    amplitudes, slopes = bench.csa_steps(time, output, copy, [100e-9])
    assert amplitudes[0] == pytest.approx(0.02, rel=1e-3)
    assert 1 / (slopes[0] * 0.5e-12) == pytest.approx(8.0, rel=1e-3)


def test_csa_step_of_wrong_sign_fails():
    time, output, copy = csa_record(0.02, 8.0, 0.5e-12, 0.4e-6)
    with pytest.raises(bench.BenchError):
        bench.csa_steps(time, 2 - output, copy, [100e-9])


def test_swing_fit_recovers_its_coefficients():
    charges = np.array([5, 20, 50, 100]) * 1e-15
    gain = 2e12
    linear = gain * charges
    values = linear * (1 + 0.02 * linear - 0.05 * linear ** 2)
    fitted, coefficients = bench.fit_swing(charges, values)
    assert fitted == pytest.approx(gain, rel=1e-9)
    assert coefficients == pytest.approx([0.02, -0.05], rel=1e-6)


def test_reset_fit_recovers_limit_knee_and_lag():
    time = np.arange(0, 3e-6, 2e-9)
    output = np.where(time >= 100e-9, 0.2 * np.exp(-(time - 100e-9) / 0.6e-6), 0.0)
    target = 120e-9 * np.tanh(output / 0.07)
    current = np.zeros_like(target)
    for index in range(1, time.size):
        current[index] = target[index] + (current[index - 1] - target[index]) * math.exp(-2e-9 / 100e-9)
    limit, knee, lag = bench.fit_reset(time, output, current, np.linspace(0.01, 0.2, 39), np.geomspace(10e-9, 1e-6, 41))
    assert limit == pytest.approx(120e-9, rel=0.03)
    assert knee == pytest.approx(0.07, abs=0.006)
    assert lag == pytest.approx(100e-9, rel=0.1)


def test_csa_ac_fit():
    frequency = np.logspace(2, 9, 71)
    s = s_of(frequency)
    gain = 2e12
    w0 = 2 * math.pi * 150e6
    rise = (1 - 0.3e-9 * s) / (1 + s / (w0 * 0.7) + s * s / w0 ** 2)
    cso = gain * rise / s
    inside = -cso / 5e4
    open_loop, f0, q, zero = bench.fit_csa_ac(frequency, cso, inside, gain)
    assert open_loop == pytest.approx(5e4)
    assert f0 == pytest.approx(150e6, rel=1e-3)
    assert q == pytest.approx(0.7, rel=1e-3)
    assert zero == pytest.approx(-0.3e-9, rel=1e-3)


# ----------------------------------------------------------------------------
# Shaper
# ----------------------------------------------------------------------------

def test_stage1_fit():
    frequency = np.logspace(4, 9, 101)
    s = s_of(frequency)
    lag = model.section_response(s, [model.resonator(170e6, 1.1)])
    response = -2.7 * s * 9e-9 / (1 + s * 9e-9) * lag
    fitted = bench.fit_stage1(frequency, response)
    assert fitted["stage1_gain"] == pytest.approx(2.7, rel=1e-6)
    assert fitted["stage1_tau_s"] == pytest.approx(9e-9, rel=1e-6)
    assert fitted["stage1_lag_f0_hz"] == pytest.approx(170e6, rel=1e-6)
    assert fitted["stage1_lag_q"] == pytest.approx(1.1, rel=1e-6)


def test_stage1_of_wrong_sign_fails():
    frequency = np.logspace(4, 9, 101)
    s = s_of(frequency)
    response = 2.7 * s * 9e-9 / (1 + s * 9e-9) * model.section_response(s, [model.resonator(170e6, 1.1)])
    with pytest.raises(bench.BenchError):
        bench.fit_stage1(frequency, response)


def test_stage2_and_servo_fit():
    frequency = np.logspace(3, 9, 121)
    s = s_of(frequency)
    w = 2 * math.pi * 160e3
    servo = ([1.0, 2 * math.pi * 500e3, 0.0], [1.0, w / 0.35, w * w])
    response = -4.9 * model.section_response(
        s, [model.resonator(16.7e6, 0.59), model.low_pass(0.5e-9), servo])
    stage2, servo_fit = bench.fit_stage2_and_servo(frequency, response)
    assert stage2["stage2_gain"] == pytest.approx(4.9, rel=2e-3)
    assert stage2["stage2_f0_hz"] == pytest.approx(16.7e6, rel=2e-3)
    assert stage2["stage2_q"] == pytest.approx(0.59, rel=5e-3)
    assert stage2["stage2_lag_s"] == pytest.approx(0.5e-9, rel=0.02)
    assert servo_fit["servo_f0_hz"] == pytest.approx(160e3, rel=0.02)
    assert servo_fit["servo_zero_hz"] == pytest.approx(500e3, rel=0.02)
    assert servo_fit["servo_q"] == pytest.approx(0.35, rel=0.02)


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def test_noise_fit_recovers_its_terms():
    frequency = np.logspace(3, 9, 61)
    omega2 = (2 * math.pi * frequency) ** 2
    amplifier, series, flicker, parallel = 8e-12, 4e-19, 1e-13, 5e-25
    gain = 2e12
    shaper_density = gain ** 2 * (1e-40 + 2e-27 / frequency ** 2)
    input_noise = [omega2 * ((detector + amplifier) ** 2 * (series + flicker / frequency) + 1e-40 + 2e-27 / frequency ** 2)
                   + parallel for detector in bench.NOISE_DETECTORS_F]
    transfer = 1 / (1 + (frequency / 1e7) ** 2) ** 3
    fitted = bench.fit_noise(frequency, input_noise, bench.NOISE_DETECTORS_F, shaper_density, gain, transfer)
    assert fitted["amplifier_f"] == pytest.approx(amplifier, rel=1e-3)
    assert fitted["series_v2_hz"] == pytest.approx(series, rel=1e-3)
    assert fitted["flicker_v2"] == pytest.approx(flicker, rel=1e-2)
    assert fitted["parallel_a2_hz"] == pytest.approx(parallel, rel=1e-2)
    assert fitted["shaper_white_c2_hz"] == pytest.approx(1e-40, rel=1e-3)


def test_noise_that_falls_with_the_detector_fails():
    frequency = np.logspace(3, 9, 61)
    omega2 = (2 * math.pi * frequency) ** 2
    input_noise = [omega2 * (detector + 8e-12) ** 2 * 4e-19 for detector in bench.NOISE_DETECTORS_F][::-1]
    with pytest.raises(bench.BenchError):
        bench.fit_noise(frequency, input_noise, bench.NOISE_DETECTORS_F, np.full(61, 1e-17), 2e12, np.ones(61))


# ----------------------------------------------------------------------------
# Comparator
# ----------------------------------------------------------------------------

def trip_record(upper, lower, lifted):
    """A differential ramp through the three trip points, and the output."""
    time = np.linspace(0, 10e-6, 10001)
    differential = np.interp(time, [0, 0.2e-6, 2.6e-6, 5e-6, 5.5e-6, 5.8e-6, 10e-6],
                             [-0.06, -0.06, 0.06, -0.06, 0.15, 0.15, -0.06])
    shift = np.where(time > 5.6e-6, 1.8, 0.0)
    out = np.zeros_like(time)
    state = False
    for index, value in enumerate(differential):
        low = lifted if shift[index] > 0.9 else lower
        state = value >= upper if not state else value > low
        out[index] = 1.8 if state else 0.0
    return time, differential, out, shift


def test_trip_points():
    upper, window, lift, fired = bench.trip_points(*trip_record(0.019, -0.018, 0.033), 1.8)
    assert upper == pytest.approx(0.019, abs=1e-4)
    assert window == pytest.approx(0.037, abs=2e-4)
    assert lift == pytest.approx(0.051, abs=2e-4)
    assert 0.2e-6 < fired < 2.6e-6


def test_comparator_that_never_resets_fails():
    time, differential, out, shift = trip_record(0.019, -0.018, 0.033)
    out[time > 1.5e-6] = 1.8
    with pytest.raises(bench.BenchError):
        bench.trip_points(time, differential, out, shift, 1.8)


def test_delay_fit():
    overdrives = np.array(bench.OVERDRIVES_V)
    floor, charge = bench.fit_delay(overdrives, 2e-9 + 3e-11 / overdrives)
    assert floor == pytest.approx(2e-9, rel=1e-6)
    assert charge == pytest.approx(3e-11, rel=1e-6)
    with pytest.raises(bench.BenchError):
        bench.fit_delay(overdrives, 2e-9 - 3e-11 / overdrives)


# ----------------------------------------------------------------------------
# Model against transistors
# ----------------------------------------------------------------------------

def test_chain_peaks_above_their_local_baseline():
    time = np.arange(0, 2e-6, 0.5e-9)
    sho = np.full(time.size, 0.35)
    for arrival, height in ((100e-9, 0.04), (800e-9, 0.8)):
        after = np.clip(time - arrival, 0, None)
        sho += height * (after / 8e-9) ** 2 / 2 * np.exp(2 - after / 8e-9) / 2
    peaks, instants = bench.chain_peaks(time, sho, [100e-9, 800e-9])
    assert peaks == pytest.approx([0.04, 0.8], rel=1e-3)
    assert instants == pytest.approx([16e-9, 16e-9], abs=0.1e-9)


@pytest.mark.parametrize("model_peaks, worst", [([41.0, 80.0], 2.5), ([40.0, 83.0], 3.75)])
def test_gain_error_takes_the_worst_charge(model_peaks, worst):
    assert bench.gain_error_pct([5, 10], model_peaks, [40.0, 80.0]) == pytest.approx(worst)


def test_gain_error_needs_positive_transistor_peaks():
    with pytest.raises(bench.BenchError):
        bench.gain_error_pct([5, 10], [40.0, 80.0], [40.0, -1.0])


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def test_bench_without_signoff_settings_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    header = tmp_path / "header.spice"
    header.write_text("* empty\n")
    assert bench.main(["--run-dir", str(tmp_path), "--header", str(header), "--netlist", str(header)]) == 1
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert bench.main(["--run-dir", str(tmp_path), "--header", str(tmp_path / "none.spice"),
                       "--netlist", str(header)]) == 1


def test_failed_simulation_raises(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* empty\n")
    runner = bench.Runner(tmp_path / "run", tmp_path, header, header)
    good = runner.run("good", "R1 a 0 1k\nV1 a 0 1\n.control\nop\necho \"current = $&i(v1)\"\n.endc\n")
    assert bench.echoed(good, "current") == pytest.approx(-1e-3)
    with pytest.raises(bench.BenchError):
        runner.run("bad", "R1 a 0 1k\nX1 a b nosuchcell\n.control\nop\n.endc\n")
