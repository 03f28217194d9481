import numpy as np

from . import MeasurementError


def baseline(t, v, before):
    """Mean of the record ahead of `before`."""
    quiet = t < before
    if np.count_nonzero(quiet) < 3:
        raise MeasurementError(f"fewer than 3 samples before {before:g} s for the baseline")
    return float(np.mean(v[quiet]))


def peak(t, v, base, sign, start):
    """Time and height of the pulse's peak after `start`, in the direction `sign` (+1 or -1).

    The height is measured from `base` and refined by a parabola through the
    three samples around the largest one.
    """
    if sign not in (1, -1):
        raise MeasurementError(f"sign must be +1 or -1, not {sign}")
    after = np.flatnonzero(t >= start)
    if after.size < 3:
        raise MeasurementError(f"fewer than 3 samples after {start:g} s")
    height = sign * (v[after] - base)
    top = int(np.argmax(height))
    if height[top] <= 0:
        raise MeasurementError("no pulse in the expected direction")
    if top == 0 or top == after.size - 1:
        raise MeasurementError("the peak lies at the edge of the record")
    left, middle, right = height[top - 1 : top + 2]
    times = t[after][top - 1 : top + 2]
    curvature = left - 2 * middle + right
    if curvature >= 0 or not np.isclose(times[1] - times[0], times[2] - times[1], rtol=1e-3):
        return float(times[1]), float(middle)
    offset = 0.5 * (left - right) / curvature
    step = times[1] - times[0]
    return float(times[1] + offset * step), float(middle - 0.25 * (left - right) * offset)


def crossing_before(t, v, base, sign, t_peak, level):
    """Last time before `t_peak` at which the pulse rises through `level` above `base`."""
    height = sign * (v - base)
    before = np.flatnonzero(t <= t_peak)
    below = before[height[before] < level]
    if below.size == 0:
        raise MeasurementError("the pulse never sits below its threshold before the peak")
    index = int(below[-1])
    if index + 1 >= t.size:
        raise MeasurementError("no sample after the threshold")
    h0, h1 = height[index], height[index + 1]
    return float(t[index] + (level - h0) * (t[index + 1] - t[index]) / (h1 - h0))


def peaking_time(t, v, base, sign, start, fraction=0.01):
    """Time from `fraction` of the peak to the peak."""
    t_peak, height = peak(t, v, base, sign, start)
    t_start = crossing_before(t, v, base, sign, t_peak, fraction * height)
    if t_start < start:
        raise MeasurementError("the pulse starts before the injection")
    return t_peak - t_start


def gain(t, v, base, sign, start, charge):
    """Peak height over charge, as a magnitude."""
    if charge == 0:
        raise MeasurementError("zero charge")
    _, height = peak(t, v, base, sign, start)
    return height / abs(charge)


def rise_time(t, v, base, sign, start, low=0.1, high=0.9):
    """Time from `low` to `high` of the peak on the pulse's leading edge."""
    if not 0 < low < high < 1:
        raise MeasurementError(f"levels must satisfy 0 < low < high < 1, not {low} and {high}")
    t_peak, height = peak(t, v, base, sign, start)
    t_low = crossing_before(t, v, base, sign, t_peak, low * height)
    t_high = crossing_before(t, v, base, sign, t_peak, high * height)
    if t_low < start:
        raise MeasurementError("the pulse starts before the injection")
    return t_high - t_low


def flatness(reference, other):
    """Signed change of gain in percent and of peaking time in seconds, each pair (gain, peaking)."""
    (gain_ref, peaking_ref), (gain_other, peaking_other) = reference, other
    if not gain_ref > 0 or not gain_other > 0:
        raise MeasurementError("gains must be positive")
    return (gain_other / gain_ref - 1) * 100, peaking_other - peaking_ref
