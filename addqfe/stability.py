import numpy as np

from . import MeasurementError


def loop_gain(voltage_ratio, current_ratio):
    """Middlebrook's loop gain from the voltage and current injection ratios.

    Both ratios are taken as return over forward with the sign that makes
    them positive at low frequency in a negative-feedback loop.
    """
    tv = np.asarray(voltage_ratio)
    ti = np.asarray(current_ratio)
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(frequency, loop):
    """Phase margin in degrees at the first fall of |loop| through one."""
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop)
    if frequency.size < 5 or frequency.shape != loop.shape:
        raise MeasurementError("the loop-gain record is too short or unpaired")
    magnitude = np.abs(loop)
    if magnitude[0] <= 1:
        raise MeasurementError(f"loop gain {magnitude[0]:.3g} at the lowest frequency is not above one")
    falls = np.flatnonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))
    if falls.size == 0:
        raise MeasurementError("the loop gain never falls through one")
    index = int(falls[0])
    phase = np.unwrap(np.angle(loop))
    phase -= 2 * np.pi * np.round(phase[0] / (2 * np.pi))
    m0, m1 = np.log(magnitude[index]), np.log(magnitude[index + 1])
    share = m0 / (m0 - m1)
    at_unity = phase[index] + share * (phase[index + 1] - phase[index])
    return float(180.0 + np.degrees(at_unity))
