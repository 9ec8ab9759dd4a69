# ============================================================================
# test_plots.py  Threshold crossing used by the datasheet curves
# ============================================================================

import numpy as np
import pytest

from arosh.plots import first_crossing
from arosh.wrdata import MeasurementError


def test_crossing_of_a_ramp():
    time = np.linspace(0, 10, 11)
    assert first_crossing(time, 2 * time, 5) == pytest.approx(2.5)


def test_first_of_two_crossings():
    time = np.linspace(0, 10, 101)
    signal = np.sin(time)
    assert first_crossing(time, signal, 0.5) == pytest.approx(np.arcsin(0.5), abs=1e-3)


def test_falling_signal_has_no_crossing():
    time = np.linspace(0, 10, 11)
    with pytest.raises(MeasurementError):
        first_crossing(time, -time, 1)


def test_signal_already_above_fails():
    time = np.linspace(0, 10, 11)
    with pytest.raises(MeasurementError):
        first_crossing(time, time + 5, 1)
