import shutil
from pathlib import Path

import numpy as np
import pytest

from addqfe import MeasurementError
from addqfe import mismatch
from shapes import semi_gaussian, triangle, write_record

CASES = Path(__file__).parent / "cases"
T = np.arange(0, 1e-6, 0.5e-9)


def sample(folder, offset):
    folder.mkdir()
    for name, charge in (("holes", 10e-15), ("electrons", -10e-15)):
        sign = -1 if charge > 0 else 1
        vdiff = offset + sign * semi_gaussian(T, 101e-9, 24.5e-9, 0.1)
        pre = 0.34 + sign * semi_gaussian(T, 101e-9, 1e-9, 0.017)
        columns = {"time": T, "vdiff": vdiff, "iin": triangle(T, 100e-9, 2e-9, charge), "pre": pre}
        write_record(folder / f"pulse_{name}.txt", columns)
    return folder


def test_mean_and_sigma_of_known_values():
    mean, sigma = mismatch.mean_sigma([1.0, 2.0, 3.0, 6.0])
    assert mean == pytest.approx(3.0)
    assert sigma == pytest.approx(np.sqrt(14 / 3))
    assert mismatch.mean_sigma([6.0, 3.0, 2.0, 1.0]) == pytest.approx((mean, sigma))


def test_offsets_of_known_samples_in_sample_order(tmp_path):
    folders = [sample(tmp_path / f"tt_sample_{number}", offset) for number, offset in ((10, 0.004), (2, -0.012), (1, 0.002))]
    values = mismatch.offsets(folders)
    assert [name for name, _ in values] == ["tt_sample_1", "tt_sample_2", "tt_sample_10"]
    assert [value for _, value in values] == pytest.approx([2.0, -12.0, 4.0], abs=1e-6)
    assert mismatch.main([str(folder) for folder in folders]) == 0


def test_report_lines(tmp_path, capsys):
    folders = [sample(tmp_path / f"tt_sample_{number}", offset) for number, offset in ((1, 0.003), (2, -0.005))]
    assert mismatch.main([str(folder) for folder in folders]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "samples = 2" in lines
    assert "offset_mean_mv = -1" in lines
    assert any(line.startswith("offset_sigma_mv = 5.65") for line in lines)


def test_single_sample_fails():
    with pytest.raises(MeasurementError):
        mismatch.mean_sigma([4.0])
    with pytest.raises(MeasurementError):
        mismatch.mean_sigma([4.0, float("nan")])


def test_missing_and_garbled_samples_fail(tmp_path):
    good = sample(tmp_path / "tt_sample_1", 0.001)
    assert mismatch.main([str(good), str(tmp_path / "tt_sample_2")]) == 1
    garbled = sample(tmp_path / "tt_sample_3", 0.001)
    shutil.copy(CASES / "garbled_pulse.txt", garbled / "pulse_holes.txt")
    assert mismatch.main([str(good), str(garbled)]) == 1
    assert mismatch.main([str(good), str(tmp_path / "tt_sample_1")]) == 1
    assert mismatch.main([]) == 2
