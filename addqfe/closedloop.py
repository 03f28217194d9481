import numpy as np

from . import MeasurementError


def feedback_admittance(frequency, transimpedance, band):
    """Cf and Gf of the feedback network behind a closed-loop transimpedance.

    Over `band` the loop gain is taken as an integrator, T = w_u / (j w), so
    -1 / Z = (j w Cf + Gf) (1 + j w / w_u). Its real part, Gf - w^2 Cf / w_u,
    gives Gf and w_u, and its imaginary part over w, Cf + Gf / w_u, then gives
    Cf. Without that correction Gf shows up in Cf by about Gf / (w_u Cf).
    """
    frequency = np.asarray(frequency, dtype=float)
    z = np.asarray(transimpedance, dtype=complex)
    if frequency.shape != z.shape:
        raise MeasurementError("the transimpedance record is unpaired")
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < 5:
        raise MeasurementError(f"fewer than 5 points between {band[0]:g} and {band[1]:g} Hz")
    if np.any(z[inside] == 0):
        raise MeasurementError("zero transimpedance in the fitting band")
    admittance = -1 / z[inside]
    omega = 2 * np.pi * frequency[inside]
    apparent = admittance.imag / omega
    if np.mean(apparent) <= 0:
        raise MeasurementError("the feedback is not capacitive in the band")
    if np.ptp(apparent) / np.mean(apparent) > 0.05:
        raise MeasurementError(f"the feedback capacitance varies by {np.ptp(apparent) / np.mean(apparent):.1%} over the band")
    slope, conductance = np.polyfit(omega**2, admittance.real, 1)
    mixed = max(-slope, 0.0) * conductance
    root = np.mean(apparent) ** 2 - 4 * mixed
    if root < 0:
        raise MeasurementError("the band does not fit a capacitor with an integrating loop")
    capacitance = (np.mean(apparent) + np.sqrt(root)) / 2
    return float(capacitance), float(conductance)


def loop_from_transimpedance(frequency, transimpedance, band):
    """Loop gain T from the closed-loop transimpedance Z = Z_ideal T / (1 + T)."""
    frequency = np.asarray(frequency, dtype=float)
    capacitance, conductance = feedback_admittance(frequency, transimpedance, band)
    ideal = -1 / (2j * np.pi * frequency * capacitance + conductance)
    ratio = np.asarray(transimpedance, dtype=complex) / ideal
    if np.any(ratio == 1):
        raise MeasurementError("the transimpedance equals the ideal one, so the loop gain is unbounded")
    return ratio / (1 - ratio)


def closed_loop_phase_margin(frequency, transimpedance, band):
    """Phase margin of the rebuilt loop at its first fall through one.

    The angle is read at the crossing itself and wrapped, because the rebuilt
    loop's phase below the fitting band is not a loop phase and an unwrap from
    there can add a whole turn.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop = loop_from_transimpedance(frequency, transimpedance, band)
    magnitude = np.abs(loop)
    above = frequency >= band[0]
    if not np.any(magnitude[above] > 1):
        raise MeasurementError("the loop gain is not above one in the fitting band")
    start = int(np.flatnonzero(above)[0])
    falls = np.flatnonzero((magnitude[start:-1] > 1) & (magnitude[start + 1 :] <= 1))
    if falls.size == 0:
        raise MeasurementError("the loop gain never falls through one")
    index = start + int(falls[0])
    m0, m1 = np.log(magnitude[index]), np.log(magnitude[index + 1])
    share = m0 / (m0 - m1)
    step = np.angle(loop[index + 1] / loop[index])
    angle = np.angle(loop[index]) + share * step
    return float(180.0 + np.degrees(np.angle(np.exp(1j * angle))))
