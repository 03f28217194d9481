import numpy as np
from scipy.integrate import trapezoid

from . import MeasurementError

ELECTRON = 1.602176634e-19


def rms(frequency, density):
    """Root of the integrated squared noise density (V/sqrt(Hz)) over the record."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.abs(np.asarray(density))
    if frequency.size < 10 or frequency.shape != density.shape:
        raise MeasurementError("the noise record is too short or unpaired")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasurementError("frequencies must be positive and rising")
    return float(np.sqrt(trapezoid(density**2, frequency)))


def enc(frequency, density, gain):
    """Equivalent noise charge in electrons, from the output noise and the peak gain in V per coulomb."""
    if not gain > 0:
        raise MeasurementError(f"gain must be positive, got {gain}")
    return rms(frequency, density) / (gain * ELECTRON)
