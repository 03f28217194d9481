"""Spread of the resting offset over the mismatch samples of a pulse bench run.

    python3 -m addqfe.mismatch SAMPLE_FOLDER...

Each folder holds the records of one sample. The offset of every sample is
printed, then the count, mean and standard deviation; a folder that cannot
give its offset stops the script with exit status 1.
"""
import re
import sys
from pathlib import Path

import numpy as np

from . import MeasurementError
from .post import pulse
from .waveform import figure_line


def mean_sigma(values):
    """Mean and sample standard deviation."""
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise MeasurementError(f"a spread needs at least 2 samples, got {values.size}")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("a sample is not finite")
    return float(np.mean(values)), float(np.std(values, ddof=1))


def sample_number(folder):
    match = re.search(r"(\d+)$", Path(folder).name)
    if not match:
        raise MeasurementError(f"{folder}: no sample number in the folder name")
    return int(match[1])


def offsets(folders):
    """Resting offset in mV of each sample folder, in sample order."""
    ordered = sorted(folders, key=sample_number)
    numbers = [sample_number(folder) for folder in ordered]
    if len(set(numbers)) != len(numbers):
        raise MeasurementError("two folders carry the same sample number")
    return [(Path(folder).name, pulse(folder)["offset_holes_mv"]) for folder in ordered]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        print("usage: python3 -m addqfe.mismatch SAMPLE_FOLDER...", file=sys.stderr)
        return 2
    try:
        samples = offsets(argv)
        mean, sigma = mean_sigma([value for _, value in samples])
        lines = [f"{name} {value:.4g}" for name, value in samples]
        lines += [f"samples = {len(samples)}", figure_line("offset_mean_mv", mean), figure_line("offset_sigma_mv", sigma)]
    except MeasurementError as error:
        print(f"addqfe.mismatch: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
