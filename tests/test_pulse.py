import numpy as np
import pytest

from addqfe import MeasurementError
from addqfe.pulse import baseline, flatness, gain, peak, peaking_time, rise_time
from addqfe.tail import recovery, undershoot
from shapes import one_percent_time, rise_of_decaying_step, semi_gaussian

T = np.arange(0, 1.5e-6, 0.5e-9)
START = 100e-9
TAU = 24.5e-9


def test_peak_and_peaking_time_of_known_pulse():
    v = 0.02 + semi_gaussian(T, START, TAU, 0.1)
    base = baseline(T, v, START)
    t_peak, height = peak(T, v, base, 1, START)
    assert t_peak == pytest.approx(START + 3 * TAU, abs=0.2e-9)
    assert height == pytest.approx(0.1, rel=1e-3)
    assert peaking_time(T, v, base, 1, START) == pytest.approx(one_percent_time(TAU), abs=0.3e-9)


def test_negative_pulse_and_gain():
    v = -semi_gaussian(T, START, TAU, 0.1)
    assert gain(T, v, 0.0, -1, START, 10e-15) == pytest.approx(0.1 / 10e-15, rel=1e-3)
    assert gain(T, v, 0.0, -1, START, -10e-15) == pytest.approx(0.1 / 10e-15, rel=1e-3)


def test_peaking_time_tells_a_factor_of_two():
    slow = semi_gaussian(T, START, 2 * TAU, 0.1)
    assert peaking_time(T, slow, 0.0, 1, START) == pytest.approx(one_percent_time(2 * TAU), abs=0.5e-9)
    assert peaking_time(T, slow, 0.0, 1, START) > 1.9 * one_percent_time(TAU)


def test_peaking_is_taken_on_the_rising_edge():
    v = semi_gaussian(T, START, TAU, 0.1)
    late = peaking_time(T, v, 0.0, 1, START)
    assert 60e-9 < late < 75e-9


def test_swapped_sign_fails():
    v = semi_gaussian(T, START, TAU, 0.1)
    with pytest.raises(MeasurementError):
        peak(T, v, 0.0, -1, START)


def test_undershoot_and_recovery_of_known_tail():
    main = semi_gaussian(T, START, TAU, 0.1)
    dip = np.where(T > 400e-9, -0.0015 * np.exp(-(T - 400e-9) / 200e-9) * (1 - np.exp(-(T - 400e-9) / 20e-9)), 0)
    v = main + dip
    shoot = undershoot(T, v, 0.0, 1, START)
    assert 0.9 < shoot < 1.5
    assert undershoot(T, main, 0.0, 1, START) == 0.0
    # 5% of the peak is crossed on the falling edge of the main pulse
    x = np.linspace(3, 20, 200001)
    fall = 3 * TAU + 0
    level = (x / 3) ** 3 * np.exp(3 - x)
    expected = x[np.flatnonzero(level > 0.05)[-1]] * TAU
    assert recovery(T, main, 0.0, 1, START) == pytest.approx(expected, abs=1e-9)
    assert fall < expected


def test_recovery_needs_a_settled_record():
    v = semi_gaussian(T, START, TAU, 0.1) + np.where(T > 1.3e-6, 0.02, 0)
    with pytest.raises(MeasurementError):
        recovery(T, v, 0.0, 1, START)


def test_baseline_needs_samples():
    with pytest.raises(MeasurementError):
        baseline(T, T, 0.0)


def test_rise_time_of_known_edge():
    after = np.clip(T - START, 0, None)
    edge = 0.1 * (1 - np.exp(-after / 3e-9)) * np.exp(-after / 1e-6)
    expected = rise_of_decaying_step(3e-9, 1e-6)
    assert rise_time(T, edge, 0.0, 1, START) == pytest.approx(expected, abs=0.1e-9)
    assert rise_time(T, -edge, 0.0, -1, START) == pytest.approx(expected, abs=0.1e-9)
    with pytest.raises(MeasurementError):
        rise_time(T, edge, 0.0, -1, START)


def test_flatness_signs_follow_the_order():
    assert flatness((1.0, 70e-9), (0.97, 72e-9)) == pytest.approx((-3.0, 2e-9))
    assert flatness((0.97, 72e-9), (1.0, 70e-9)) == pytest.approx((100 * (1 / 0.97 - 1), -2e-9))
    with pytest.raises(MeasurementError):
        flatness((0.0, 70e-9), (1.0, 70e-9))
