import re
from pathlib import Path

import numpy as np

from . import MeasurementError

UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}


def read_vcd(path, names):
    """Value changes of one-bit signals in a VCD file, as {name: (times in s, values)}.

    Values are the characters of the file (0, 1, x, z). A signal in `names`
    that the file does not declare stops the read.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such record")
    text = path.read_text(errors="replace")
    header, separator, body = text.partition("$enddefinitions")
    if not separator:
        raise MeasurementError(f"{path}: no $enddefinitions")

    match = re.search(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end", header)
    if not match:
        raise MeasurementError(f"{path}: no timescale")
    unit = int(match.group(1)) * UNITS[match.group(2)]
    codes = {}
    for code, name in re.findall(r"\$var\s+\w+\s+1\s+(\S+)\s+(\S+)(?:\s+\[\d+\])?\s+\$end", header):
        codes[code] = name
    missing = [name for name in names if name not in codes.values()]
    if missing:
        raise MeasurementError(f"{path}: no signal {', '.join(missing)}")

    changes = {name: ([], []) for name in names}
    now = None
    for word in body.split():
        if word.startswith("$"):
            continue
        if word.startswith("#"):
            try:
                time = int(word[1:])
            except ValueError:
                raise MeasurementError(f"{path}: unparsed time {word!r}") from None
            if now is not None and time < now:
                raise MeasurementError(f"{path}: time goes back at {word!r}")
            now = time
            continue
        if word[0] not in "01xXzZ" or word[1:] not in codes:
            raise MeasurementError(f"{path}: unparsed change {word!r}")
        name = codes[word[1:]]
        if name in changes:
            changes[name][0].append(0 if now is None else now)
            changes[name][1].append(word[0].lower())
    return {name: (np.array(times, dtype=float) * unit, values) for name, (times, values) in changes.items()}


def rising_edges(times, values):
    """Times at which a signal goes from 0 to 1."""
    return np.array([times[i] for i in range(1, len(values)) if values[i - 1] == "0" and values[i] == "1"])
