import numpy as np
import pytest

from addqfe import MeasurementError
from addqfe.noise import ELECTRON, enc, rms
from addqfe.stability import loop_gain, phase_margin
from addqfe.startup import settle_time, supply_ramps


def test_rms_and_enc_of_white_noise():
    frequency = np.logspace(0, 6, 601)
    density = np.full_like(frequency, 10e-9)
    assert rms(frequency, density) == pytest.approx(10e-9 * np.sqrt(1e6 - 1), rel=1e-6)
    gain = 10e-3 / 1e-15
    assert enc(frequency, density, gain) == pytest.approx(10e-6 / (gain * ELECTRON), rel=1e-3)
    assert enc(frequency, 2 * density, gain) == pytest.approx(2 * enc(frequency, density, gain))


def test_enc_rejects_bad_input():
    with pytest.raises(MeasurementError):
        enc(np.logspace(0, 6, 5), np.ones(5), 1.0)
    with pytest.raises(MeasurementError):
        enc(np.logspace(0, 6, 50), np.ones(50), 0.0)


def two_pole(frequency, dc, first, second):
    s = 2j * np.pi * frequency
    return dc / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def test_phase_margin_of_two_pole_loop():
    frequency = np.logspace(2, 10, 4001)
    loop = two_pole(frequency, 1000, 1e4, 1e7)
    magnitude = np.abs(loop)
    unity = frequency[np.argmin(np.abs(magnitude - 1))]
    expected = 180 - np.degrees(np.arctan(unity / 1e4) + np.arctan(unity / 1e7))
    assert phase_margin(frequency, loop) == pytest.approx(expected, abs=0.5)
    assert 50 < expected < 60
    assert phase_margin(frequency, two_pole(frequency, 1000, 1e4, 1e9)) > 80


def test_loop_gain_of_ideal_voltage_loop():
    tv = np.array([100.0 + 0j, 3 - 4j])
    assert np.allclose(loop_gain(tv, np.full(2, 1e12)), tv, rtol=1e-9)
    # a loop whose return node is as stiff as its forward node splits the gain evenly
    t = 70.0
    assert loop_gain(2 * t + 1, 2 * t + 1) == pytest.approx(t)


def test_phase_margin_needs_a_crossing():
    frequency = np.logspace(2, 4, 50)
    with pytest.raises(MeasurementError):
        phase_margin(frequency, np.full(50, 10.0))
    with pytest.raises(MeasurementError):
        phase_margin(frequency, np.full(50, 0.5))


def test_settle_time_of_known_exponential():
    t = np.arange(0, 30e-6, 10e-9)
    vdd = np.clip(t / 1e-6, 0, 1) * 1.2
    (t_up,) = supply_ramps(t, vdd)
    assert t_up == pytest.approx(0.9e-6, abs=1e-9)
    pre = 0.35 + 0.5 * np.exp(-np.clip(t - 1e-6, 0, None) / 2e-6)
    expected = 1e-6 + 2e-6 * np.log(0.5 / 5e-3) - t_up
    fast = np.full_like(t, 0.6)
    for order in ({"pre": pre, "outp": fast}, {"outp": fast, "pre": pre}):
        assert settle_time(t, order, t_up) == pytest.approx(expected, abs=20e-9)


def test_settle_time_needs_a_settled_record():
    t = np.arange(0, 10e-6, 10e-9)
    ramp = t * 1e5
    with pytest.raises(MeasurementError):
        settle_time(t, {"pre": ramp}, 1e-6)


def test_supply_ramps_of_a_power_down():
    t = np.arange(0, 60e-6, 10e-9)
    knots = ([0, 1e-6, 40e-6, 41e-6, 46e-6, 47e-6], [0, 1.2, 1.2, 0, 0, 1.2])
    ramps = supply_ramps(t, np.interp(t, *knots))
    assert ramps == pytest.approx([0.9e-6, 46.9e-6], abs=1e-9)
    # a dip to half the supply that recovers is not a power-down
    dip = np.interp(t, [0, 1e-6, 40e-6, 41e-6, 46e-6, 47e-6], [0, 1.2, 1.2, 0.6, 0.6, 1.2])
    assert supply_ramps(t, dip) == pytest.approx([0.9e-6], abs=1e-9)


def test_supply_ramps_need_a_ramp_and_a_supply_at_the_end():
    t = np.arange(0, 60e-6, 10e-9)
    with pytest.raises(MeasurementError):
        supply_ramps(t, np.interp(t, [0, 1e-6, 40e-6, 41e-6], [0, 1.2, 1.2, 0]))
    with pytest.raises(MeasurementError):
        supply_ramps(t, np.full(t.size, 1.2))
    with pytest.raises(MeasurementError):
        supply_ramps(t, np.zeros(t.size))
