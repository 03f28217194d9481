import numpy as np

from . import MeasurementError
from .pulse import peak


def undershoot(t, v, base, sign, start):
    """Largest excursion past the baseline after the peak, in percent of the peak; 0 if none."""
    t_peak, height = peak(t, v, base, sign, start)
    after = t > t_peak
    if not np.any(after):
        raise MeasurementError("no record after the peak")
    beyond = np.max(-sign * (v[after] - base))
    return max(0.0, float(beyond)) / height * 100.0


def recovery(t, v, base, sign, start, fraction=0.05, settled=0.5e-6):
    """Time from `start` until the output stays within `fraction` of the peak around the baseline.

    The record must end with at least `settled` seconds inside the band, so
    that a pulse still moving at the end is not taken as recovered.
    """
    _, height = peak(t, v, base, sign, start)
    outside = np.flatnonzero((t >= start) & (np.abs(v - base) > fraction * height))
    if outside.size == 0:
        raise MeasurementError("the pulse never leaves the band")
    last = int(outside[-1])
    if last + 1 >= t.size or t[-1] - t[last] < settled:
        raise MeasurementError("the record ends before the output has settled")
    level = fraction * height
    d0, d1 = abs(v[last] - base), abs(v[last + 1] - base)
    t_back = t[last] + (d0 - level) * (t[last + 1] - t[last]) / (d0 - d1)
    return float(t_back - start)
