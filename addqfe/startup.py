import numpy as np

from . import MeasurementError


def supply_ramps(t, vdd, fraction=0.9, off=0.1):
    """Times at which the supply rises through `fraction` of its final value, from a start at 0
    or after falling below `off` of it; a supply that dips and recovers without falling that far
    is not counted as off."""
    final = vdd[-1]
    if final <= 0:
        raise MeasurementError("the supply never rises")
    level = fraction * final
    ramps, down = [], True
    if vdd[0] >= level:
        raise MeasurementError("the supply ramp is not in the record")
    for index in range(1, t.size):
        if down and vdd[index - 1] < level <= vdd[index]:
            v0, v1 = vdd[index - 1], vdd[index]
            ramps.append(float(t[index - 1] + (level - v0) * (t[index] - t[index - 1]) / (v1 - v0)))
            down = False
        elif not down and vdd[index] < off * final:
            down = True
    if down:
        raise MeasurementError("the record ends with the supply off")
    return ramps


def settle_time(t, signals, t_up, tolerance=5e-3, settled=2e-6):
    """Time after `t_up` until every signal stays within `tolerance` of its last value.

    The record must end with at least `settled` seconds inside the band.
    """
    if not signals:
        raise MeasurementError("no signal to judge")
    last_out = t_up
    for name, v in signals.items():
        outside = np.flatnonzero(np.abs(v - v[-1]) > tolerance)
        if outside.size:
            last_out = max(last_out, float(t[min(int(outside[-1]) + 1, t.size - 1)]))
    if t[-1] - last_out < settled:
        raise MeasurementError("the record ends before every signal has settled")
    return last_out - t_up
