# ============================================================================
# test_enc.py  ENC measurement against a CR-RC shaper
# ============================================================================

import math

import numpy as np
import pytest

from arosh import enc
from arosh.wrdata import MeasurementError
from conftest import CASES

# CR-RC shaper behind an ideal charge amplifier
SERIES_NOISE = 1.0e-9      # V/sqrt(Hz), white, at the amplifier input
DETECTOR_C   = 30e-12
FEEDBACK_C   = 0.5e-12
TAU          = 25e-9
CHARGE_FC    = 1.0
INJECT_NS    = 100.0


def known_enc():
    """ENC^2 = en^2 C^2 e^2 / (8 tau) / q^2 for CR-RC with equal time constants."""
    return SERIES_NOISE * DETECTOR_C * math.e / math.sqrt(8 * TAU) / enc.ELECTRON_C


def write_run(folder, peak_scale=1.0, density_scale=1.0):
    frequency = np.logspace(3, 9, 121)
    x = 2 * np.pi * frequency * TAU
    shaper_v2 = x**2 / (1 + x**2) ** 2
    density = (SERIES_NOISE * DETECTOR_C / FEEDBACK_C) ** 2 * shaper_v2 * density_scale
    rows = "\n".join(f"{f:.8e} {d:.8e} {d:.8e}" for f, d in zip(frequency, density))
    (folder / "noise_density.txt").write_text(
        "frequency onoise_spectrum onoise.m.xcsa.xm1.msky130_fd_pr__pfet_01v8\n" + rows + "\n")

    time = np.linspace(0, 400e-9, 4001)
    step = CHARGE_FC * 1e-15 / FEEDBACK_C
    after = np.clip(time - INJECT_NS * 1e-9, 0, None)
    signal = 0.35 + peak_scale * step * (after / TAU) * np.exp(-after / TAU)
    rows = "\n".join(f"{t:.8e} {v:.10e}" for t, v in zip(time, signal))
    (folder / "noise_pulse.txt").write_text("time v(sho)\n" + rows + "\n")
    (folder / "noise_setup.txt").write_text(f"charge_fc = {CHARGE_FC}\ninject_ns = {INJECT_NS}\n")


def test_cr_rc_within_five_percent(tmp_path):
    write_run(tmp_path)
    value, total_v2, _, shares = enc.measure(tmp_path, CHARGE_FC, INJECT_NS * 1e-9)
    assert value == pytest.approx(known_enc(), rel=0.05)
    assert shares == {"xcsa.xm1": pytest.approx(total_v2)}


@pytest.mark.parametrize("peak_scale, density_scale", [(0.5, 1.0), (2.0, 1.0), (1.0, 4.0), (1.0, 0.25)])
def test_factor_of_two_is_caught(tmp_path, peak_scale, density_scale):
    write_run(tmp_path, peak_scale, density_scale)
    value, _, _, _ = enc.measure(tmp_path, CHARGE_FC, INJECT_NS * 1e-9)
    assert value != pytest.approx(known_enc(), rel=0.05)
    assert value / known_enc() == pytest.approx(math.sqrt(density_scale) / peak_scale, rel=0.01)


def test_density_integral_of_flat_spectrum():
    frequency = np.logspace(3, 9, 61)
    assert enc.integrate_density(frequency, np.full(61, 2.0)) == pytest.approx(2.0 * (1e9 - 1e3), rel=1e-3)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        enc.measure(tmp_path, CHARGE_FC, INJECT_NS * 1e-9)


def test_garbled_density_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "noise_density.txt").write_text((CASES / "garbled_density.txt").read_text())
    with pytest.raises(MeasurementError):
        enc.measure(tmp_path, CHARGE_FC, INJECT_NS * 1e-9)


def test_pulse_without_time_fails(tmp_path):
    write_run(tmp_path)
    pulse = tmp_path / "noise_pulse.txt"
    pulse.write_text(pulse.read_text().replace("time v(sho)", "t v(sho)", 1))
    with pytest.raises(MeasurementError):
        enc.measure(tmp_path, CHARGE_FC, INJECT_NS * 1e-9)


def test_pulse_without_peak_fails(tmp_path):
    write_run(tmp_path, peak_scale=-1.0)
    with pytest.raises(MeasurementError):
        enc.measure(tmp_path, CHARGE_FC, INJECT_NS * 1e-9)


def test_main_exits_nonzero_without_data(tmp_path, capsys):
    assert enc.main(["--run-dir", str(tmp_path)]) == 1
    assert "enc_e" not in capsys.readouterr().out


def test_main_prints_estimate(tmp_path, capsys):
    write_run(tmp_path)
    assert enc.main(["--run-dir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "estimate from .noise" in out
    printed = float(out.split("enc_e = ")[1].split()[0])
    assert printed == pytest.approx(known_enc(), rel=0.05)


def add_columns(folder, columns):
    """Appends per-device density columns, each a multiple of the total."""
    path = folder / "noise_density.txt"
    lines = path.read_text().splitlines()
    header = lines[0] + " " + " ".join(columns)
    rows = []
    for line in lines[1:]:
        fields = line.split()
        total = float(fields[1])
        rows.append(line + " " + " ".join(f"{total * scale:.8e}" for scale in columns.values()))
    path.write_text("\n".join([header] + rows) + "\n")


def test_kit_resistor_body_and_head_are_one_share(tmp_path):
    write_run(tmp_path)
    add_columns(tmp_path, {
        "onoise_r.xcsa.xrs1.rbody": 0.25,
        "onoise_r.xcsa.xrs1.rbody_thermal": 0.2,
        "onoise_r.xcsa.xrs1.rbody_1overf": 0.05,
        "onoise_r.xcsa.xrs1.rhead": 0.05,
        "onoise_r.xcsa.xrs1.rhead_thermal": 0.05,
        "onoise_r.xcsa.xrs1.rhead_1overf": 0.0,
        "onoise_r.xcsa.rplain": 0.1,
        "onoise.m.xcsa.xm1.msky130_fd_pr__pfet_01v8.1overf": 0.3,
        "onoise.m.xcsa.xm1.msky130_fd_pr__pfet_01v8.rbdb": 0.01,
    })
    _, total_v2, _, shares = enc.measure(tmp_path, CHARGE_FC, INJECT_NS * 1e-9)
    assert set(shares) == {"xcsa.xm1", "xcsa.xrs1", "xcsa.rplain"}
    assert shares["xcsa.xrs1"] == pytest.approx(0.30 * total_v2, rel=1e-6)
    assert shares["xcsa.rplain"] == pytest.approx(0.10 * total_v2, rel=1e-6)


def test_group_share_sums_its_devices(tmp_path):
    write_run(tmp_path)
    add_columns(tmp_path, {
        "onoise.m.xsh.xservo.xma.msky130_fd_pr__pfet_01v8": 0.2,
        "onoise_r.xsh.xservo.xr1.rbody": 0.1,
        "onoise.m.xsh.xservoless.xmb.msky130_fd_pr__pfet_01v8": 0.4,
    })
    _, total_v2, _, shares = enc.measure(tmp_path, CHARGE_FC, INJECT_NS * 1e-9)
    groups = enc.group_shares(shares, {"servo": "xsh.xservo", "csa": "xcsa"})
    assert groups["servo"] == pytest.approx(0.3 * total_v2, rel=1e-6)
    assert groups["csa"] == pytest.approx(total_v2, rel=1e-6)


def test_empty_group_fails(tmp_path):
    write_run(tmp_path)
    _, _, _, shares = enc.measure(tmp_path, CHARGE_FC, INJECT_NS * 1e-9)
    with pytest.raises(MeasurementError):
        enc.group_shares(shares, {"servo": "xsh.xservo"})


def test_unknown_noise_column_fails(tmp_path):
    write_run(tmp_path)
    add_columns(tmp_path, {"onoise.q.xbjt.q1": 0.1})
    with pytest.raises(MeasurementError):
        enc.measure(tmp_path, CHARGE_FC, INJECT_NS * 1e-9)


def test_main_prints_group_share(tmp_path, capsys):
    write_run(tmp_path)
    assert enc.main(["--run-dir", str(tmp_path), "--group", "csa=xcsa"]) == 0
    out = capsys.readouterr().out
    assert float(out.split("share_csa_pct = ")[1].split()[0]) == pytest.approx(100, rel=1e-3)


def test_main_rejects_garbled_group(tmp_path, capsys):
    write_run(tmp_path)
    assert enc.main(["--run-dir", str(tmp_path), "--group", "csa"]) == 1
