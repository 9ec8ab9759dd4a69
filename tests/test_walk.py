# ============================================================================
# test_walk.py  Crossing times and walk measurement
# ============================================================================

import numpy as np
import pytest

from arosh import walk
from arosh.wrdata import MeasurementError
from conftest import CASES

VDD = 1.8
STEP = 1e-10


def hit_record(delays, period=1e-6, invert=False):
    """SHO and HIT with a HIT rising edge delays[charge] after each injection."""
    time = np.arange(0, period * (len(delays) + 1), STEP)
    sho = np.full(time.size, 0.35)
    hit = np.zeros(time.size)
    injections = []
    for number, (charge, delay) in enumerate(delays):
        instant = period * (number + 0.5)
        injections.append((charge, instant))
        edge = (time >= instant + delay) & (time < instant + delay + 20e-9)
        hit[edge] = VDD
        rise = (time >= instant) & (time < instant + delay)
        sho[rise] = 0.35 + 0.05 * (time[rise] - instant) / delay
        sho[edge] = 0.40
    if invert:
        hit = VDD - hit
    return {"time": time, "hit": hit, "sho": sho}, injections


def test_known_walk():
    table, injections = hit_record([(5.0, 12e-9), (100.0, 3e-9)])
    _, _, delays, spread = walk.measure(table, injections, VDD / 2, 0.375, 200e-9)
    assert delays[5.0] == pytest.approx(12e-9, abs=0.2e-9)
    assert spread == pytest.approx(9e-9, abs=0.2e-9)


@pytest.mark.parametrize("order", [[5.0, 20.0, 100.0], [100.0, 20.0, 5.0], [20.0, 100.0, 5.0]])
def test_worst_in_any_order(order):
    known = {5.0: 11e-9, 20.0: 6e-9, 100.0: 2e-9}
    assert walk.walk({charge: known[charge] for charge in order}) == pytest.approx(9e-9)


@pytest.mark.parametrize("first, second", [(8e-9, 3e-9), (3e-9, 8e-9)])
def test_unequal_pulses_in_both_orders(first, second):
    table, injections = hit_record([(5.0, max(first, second)), (100.0, min(first, second))])
    _, _, _, spread = walk.measure(table, injections, VDD / 2, 0.375, 200e-9)
    assert spread == pytest.approx(5e-9, abs=0.2e-9)


def test_larger_charge_slower_fails():
    with pytest.raises(MeasurementError):
        walk.walk({5.0: 3e-9, 100.0: 9e-9})


def test_swapped_edge_fails():
    table, injections = hit_record([(5.0, 12e-9), (100.0, 3e-9)], invert=True)
    with pytest.raises(MeasurementError):
        walk.measure(table, injections, VDD / 2, 0.375, 200e-9)


def test_missing_crossing_fails():
    table, injections = hit_record([(5.0, 12e-9), (100.0, 3e-9)])
    table["hit"][table["time"] > 1.2e-6] = 0.0
    with pytest.raises(MeasurementError):
        walk.measure(table, injections, VDD / 2, 0.375, 200e-9)


def test_single_charge_fails():
    with pytest.raises(MeasurementError):
        walk.walk({5.0: 3e-9})


def test_main_on_garbled_record_fails(tmp_path, capsys):
    (tmp_path / "walk_wave.txt").write_text((CASES / "garbled_wave.txt").read_text())
    (tmp_path / "walk_setup.txt").write_text("vdd = 1.8\nsho_level_v = 0.362\ninject_5fc_ns = 500\ninject_100fc_ns = 2500\n")
    assert walk.main(["--run-dir", str(tmp_path)]) == 1
    assert "walk_ns" not in capsys.readouterr().out


def test_main_without_setup_fails(tmp_path, capsys):
    assert walk.main(["--run-dir", str(tmp_path)]) == 1


def test_main_prints_walk(tmp_path, capsys):
    table, injections = hit_record([(5.0, 12e-9), (100.0, 3e-9)])
    rows = "\n".join(f"{t:.6e} {h:.6e} {s:.6e}" for t, h, s in zip(table["time"], table["hit"], table["sho"]))
    (tmp_path / "walk_wave.txt").write_text("time hit sho\n" + rows + "\n")
    setup = "vdd = 1.8\nsho_level_v = 0.375\n" + "".join(
        f"inject_{charge:g}fc_ns = {instant * 1e9}\n" for charge, instant in injections)
    (tmp_path / "walk_setup.txt").write_text(setup)
    assert walk.main(["--run-dir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert float(out.split("walk_ns = ")[1].split()[0]) == pytest.approx(9.0, abs=0.2)
