import math
from pathlib import Path

import numpy as np

from . import MeasurementError


def read_table(path, columns):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of numpy arrays keyed by the names in `columns`, plus the
    scale under its own name. Complex vectors come as two columns of the same
    name (real, imaginary) and are returned as complex arrays.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such record")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasurementError(f"{path}: record has {len(lines)} lines")
    names = lines[0].split()
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise MeasurementError(f"{path}: unparsed line ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasurementError(f"{path}: rows do not match the header {names}")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: record holds nan or inf")

    table = {names[0]: data[:, 0]}
    index = 1
    while index < len(names):
        name = names[index]
        if index + 1 < len(names) and names[index + 1] == name:
            table[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            table[name] = data[:, index]
            index += 1
    missing = [name for name in columns if name not in table]
    if missing:
        raise MeasurementError(f"{path}: missing {', '.join(missing)}")
    scale = table[names[0]]
    if np.any(np.diff(scale) <= 0):
        raise MeasurementError(f"{path}: {names[0]} does not increase")
    return table


def figure_line(name, value):
    if value is None or not math.isfinite(value):
        raise MeasurementError(f"{name}: no finite value")
    return f"{name} = {value:.6g}"
