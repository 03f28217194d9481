import numpy as np
from scipy.optimize import brentq


def semi_gaussian(t, start, tau, height, order=3):
    """CR-RC^order pulse of peak `height` at start + order * tau."""
    x = np.clip((t - start) / tau, 0, None)
    return height * (x / order) ** order * np.exp(order - x)


def one_percent_time(tau, order=3):
    """Exact time from 1% of the peak to the peak of semi_gaussian."""
    shape = lambda x: (x / order) ** order * np.exp(order - x) - 0.01
    return (order - brentq(shape, 1e-6, order)) * tau


def rise_of_decaying_step(rise, decay):
    """10 to 90% time of (1 - exp(-t/rise)) exp(-t/decay), from a fine grid."""
    t = np.linspace(0, 20 * rise, 400001)
    edge = (1 - np.exp(-t / rise)) * np.exp(-t / decay)
    top = np.argmax(edge)
    levels = np.interp([0.1 * edge[top], 0.9 * edge[top]], edge[: top + 1], t[: top + 1])
    return levels[1] - levels[0]


def triangle(t, start, base, charge):
    """Current pulse of `base` width holding `charge`."""
    top = 2 * charge / base
    rise = np.clip((t - start) / (base / 2), 0, 1)
    fall = np.clip((start + base - t) / (base / 2), 0, 1)
    return top * np.minimum(rise, fall)


def write_record(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" " + " ".join(names) + "\n")
        np.savetxt(handle, data, fmt="%.10e")
