import numpy as np
import pytest

from addqfe import MeasurementError
from addqfe.closedloop import closed_loop_phase_margin, feedback_admittance
from addqfe.stability import phase_margin

FREQUENCY = np.logspace(3, 9, 961)
BAND = (20e3, 200e3)
CF = 0.6e-12
RF = 1.7e6


def two_pole(dc, first, second):
    s = 2j * np.pi * FREQUENCY
    return dc / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def closed(loop, cf=CF, rf=RF):
    ideal = -1 / (2j * np.pi * FREQUENCY * cf + 1 / rf)
    return ideal * loop / (1 + loop)


@pytest.mark.parametrize("second", [20e6, 60e6, 300e6])
def test_phase_margin_of_known_two_pole_loop(second):
    loop = two_pole(3000, 3e3, second)
    expected = phase_margin(FREQUENCY, loop)
    assert closed_loop_phase_margin(FREQUENCY, closed(loop), BAND) == pytest.approx(expected, abs=1.0)


def test_known_margins_are_told_apart():
    # 55 degrees against 75 degrees: a swapped pole or a factor of 2 in Cf moves the figure far
    low = closed_loop_phase_margin(FREQUENCY, closed(two_pole(3000, 3e3, 12e6)), BAND)
    high = closed_loop_phase_margin(FREQUENCY, closed(two_pole(3000, 3e3, 40e6)), BAND)
    assert low < 60 < 70 < high


def test_feedback_fit_recovers_cf_and_rf():
    capacitance, conductance = feedback_admittance(FREQUENCY, closed(two_pole(3000, 3e3, 60e6)), BAND)
    assert capacitance == pytest.approx(CF, rel=2e-3)
    assert conductance == pytest.approx(1 / RF, rel=0.05)


def test_wrong_band_or_garbled_record_fails():
    z = closed(two_pole(3000, 3e3, 60e6))
    with pytest.raises(MeasurementError):
        closed_loop_phase_margin(FREQUENCY, z, (2e9, 3e9))
    # the output probed with the wrong sign
    with pytest.raises(MeasurementError):
        closed_loop_phase_margin(FREQUENCY, -z, BAND)
    with pytest.raises(MeasurementError):
        closed_loop_phase_margin(FREQUENCY, z[:-1], BAND)
    # a band where the loop gain is already low does not look like one capacitor
    with pytest.raises(MeasurementError):
        closed_loop_phase_margin(FREQUENCY, z, (1e6, 100e6))


def test_margin_ignores_the_phase_below_the_band():
    # a record whose phase below the band is garbled still gives the margin at the crossing
    loop = two_pole(3000, 3e3, 60e6)
    expected = phase_margin(FREQUENCY, loop)
    z = closed(loop)
    low = FREQUENCY < 5e3
    z[low] = z[low] * np.exp(2j * np.pi * 0.45)
    assert closed_loop_phase_margin(FREQUENCY, z, BAND) == pytest.approx(expected, abs=1.0)
