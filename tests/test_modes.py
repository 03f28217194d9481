from pathlib import Path

import numpy as np
import pytest

from addqfe import MeasurementError, post
from addqfe.noise import ELECTRON
from shapes import one_percent_time, semi_gaussian, triangle, write_record

CASES = Path(__file__).parent / "cases"
T = np.arange(0, 3e-6, 0.5e-9)


def channel_record(path, charge, gain=10e-3 / 1e-15, tau=8e-9, offset=0.002, undershoot=0.0, start=100e-9):
    # holes drive outp below outn; the undershoot is a slow tail of the opposite sign
    sign = -1 if charge > 0 else 1
    height = gain * abs(charge)
    pulse = semi_gaussian(T, start + 1e-9, tau, height)
    tail = semi_gaussian(T, start + 1e-9, 10 * tau, height * undershoot / 100, order=1)
    write_record(path, {"time": T, "vdiff": offset + sign * (pulse - tail), "iin": triangle(T, start, 2e-9, charge)})


def noise_record(path, density=100e-9):
    frequency = np.logspace(3, 9, 121)
    write_record(path, {"frequency": frequency, "onoise": np.full_like(frequency, density)})


def modes_records(folder, taus=None, slow=None):
    for mode in ("25", "50", "100"):
        tau = (taus or {}).get(mode, int(mode) * 1e-9 / 3)
        channel_record(folder / f"modes_{mode}_pulse_holes.txt", 10e-15, tau=tau)
        channel_record(folder / f"modes_{mode}_pulse_electrons.txt", -10e-15, gain=9e-3 / 1e-15, tau=tau)
        noise_record(folder / f"modes_{mode}_noise.txt")
        shoot = {"holes": 0.0, "electrons": 0.0}
        if slow:
            shoot[slow] = 3.0
        channel_record(folder / f"modes_{mode}_tail_holes.txt", 63e-15, gain=5e-3 / 1e-15, tau=tau, undershoot=shoot["holes"])
        channel_record(
            folder / f"modes_{mode}_tail_electrons.txt", -63e-15, gain=5e-3 / 1e-15, tau=tau, undershoot=shoot["electrons"]
        )


def test_modes_figures_of_known_records(tmp_path):
    modes_records(tmp_path, taus={"25": 5e-9, "100": 20e-9})
    figures = post.modes(tmp_path)
    assert figures["gain_pos_25_mv_per_fc"] == pytest.approx(10.0, rel=2e-3)
    assert figures["gain_neg_25_mv_per_fc"] == pytest.approx(9.0, rel=2e-3)
    assert figures["peaking_pos_25_ns"] == pytest.approx(one_percent_time(5e-9) * 1e9, abs=0.3)
    assert figures["peaking_neg_100_ns"] == pytest.approx(one_percent_time(20e-9) * 1e9, abs=0.3)
    expected = 100e-9 * np.sqrt(1e9 - 1e3) / (9e-3 / 1e-15 * ELECTRON)
    assert figures["enc_50_e"] == pytest.approx(expected, rel=2e-3)
    assert figures["offset_100_mv"] == pytest.approx(2.0, abs=1e-6)
    assert figures["undershoot_25_pct"] == pytest.approx(0, abs=1e-9)


def test_modes_take_the_worse_tail_in_both_orders(tmp_path):
    found = []
    for slow in ("holes", "electrons"):
        modes_records(tmp_path, slow=slow)
        found.append(post.modes(tmp_path)["undershoot_50_pct"])
    assert found[0] == pytest.approx(found[1], rel=1e-6)
    assert 1.5 < found[0] < 3.0


def test_modes_with_swapped_polarity_fails(tmp_path):
    modes_records(tmp_path)
    channel_record(tmp_path / "modes_50_pulse_holes.txt", -10e-15)
    with pytest.raises(MeasurementError):
        post.modes(tmp_path)


def test_modes_with_missing_or_garbled_record_fails(tmp_path):
    modes_records(tmp_path)
    (tmp_path / "modes_100_noise.txt").unlink()
    with pytest.raises(MeasurementError):
        post.modes(tmp_path)
    modes_records(tmp_path)
    (tmp_path / "modes_25_tail_holes.txt").write_text((CASES / "garbled_pulse.txt").read_text())
    with pytest.raises(MeasurementError):
        post.modes(tmp_path)


def tail100_records(folder, slow):
    for charge, fc in (("10fc", 10e-15), ("63fc", 63e-15)):
        for polarity, sign in (("holes", 1), ("electrons", -1)):
            tau = 30e-9 if polarity == slow else 20e-9
            channel_record(folder / f"tail100_{charge}_{polarity}.txt", sign * fc, tau=tau)


def test_tail100_takes_the_slower_polarity_in_both_orders(tmp_path):
    x = np.linspace(3, 20, 200001)
    level = (x / 3) ** 3 * np.exp(3 - x)
    expected = (x[np.flatnonzero(level > 0.05)[-1]] * 30e-9 + 1e-9) * 1e6
    for slow in ("holes", "electrons"):
        tail100_records(tmp_path, slow)
        figures = post.tail100(tmp_path)
        assert figures["recovery_63fc_us"] == pytest.approx(expected, abs=2e-3)
        assert figures["recovery_10fc_us"] == pytest.approx(expected, abs=2e-3)
        assert figures["undershoot_10fc_pct"] == pytest.approx(0, abs=1e-9)


def test_tail100_with_missing_record_fails(tmp_path):
    tail100_records(tmp_path, "holes")
    (tmp_path / "tail100_63fc_electrons.txt").unlink()
    with pytest.raises(MeasurementError):
        post.tail100(tmp_path)
