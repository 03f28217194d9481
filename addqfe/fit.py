import numpy as np

from . import MeasurementError


def line_residuals(x, y):
    """Least-squares line through (x, y): returns slope, offset and residuals."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.size < 3:
        raise MeasurementError(f"a line fit needs at least 3 paired points, got {x.size} and {y.size}")
    if np.ptp(x) == 0:
        raise MeasurementError("all points at one abscissa")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasurementError("a point is not finite")
    slope, offset = np.polyfit(x, y, 1)
    return float(slope), float(offset), y - (slope * x + offset)


def linearity_error(charges, peaks):
    """Largest deviation of the peaks from their line, over the line's value at the largest charge, in percent."""
    slope, offset, residual = line_residuals(charges, peaks)
    full = slope * np.max(np.abs(charges)) * np.sign(charges[np.argmax(np.abs(charges))]) + offset
    if full == 0:
        raise MeasurementError("the line is zero at full scale")
    return float(np.max(np.abs(residual)) / abs(full) * 100.0)


def fit_residual(codes, charges):
    """Largest residual of a gain and offset fit, in the unit of `charges`."""
    _, _, residual = line_residuals(codes, charges)
    return float(np.max(np.abs(residual)))


def worst(values):
    """The largest of several magnitudes."""
    values = [float(value) for value in values]
    if not values:
        raise MeasurementError("nothing to pick from")
    if not all(np.isfinite(values)):
        raise MeasurementError("a value is not finite")
    return max(abs(value) for value in values)
