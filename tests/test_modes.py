import shutil
from pathlib import Path

import numpy as np
import pytest

from addqfe import MeasurementError, post
from shapes import semi_gaussian, triangle, write_record
from test_post import train_record

CASES = Path(__file__).parent / "cases"
VDD = 1.2
CHANGES = (2e-6, 14e-6)
PULSES = ((12e-6, 10e-15), (24e-6, -10e-15))


def mode_trains(folder, droops=None):
    """Every record of the modetrain bench, each train's last pulse lower by its droop in percent."""
    droops = droops or {}
    for label, count in (("25", 5), ("50", 5), ("100", 5), ("25_1mhz", 10)):
        spacing, charge = (1e-6, 20e-15) if label.endswith("1mhz") else (2.5e-6, 63e-15)
        for polarity, sign in (("electrons", -1), ("holes", 1)):
            heights = [0.5] * count
            heights[-1] *= 1 - droops.get((label, polarity), 0.0) / 100
            train_record(folder / f"modetrain_{label}_{polarity}.txt", sign * charge, heights, spacing=spacing)


def test_modetrain_gives_each_mode_its_droop(tmp_path):
    mode_trains(tmp_path, {("25", "holes"): 1.0, ("50", "electrons"): 3.0, ("100", "holes"): 0.5, ("25_1mhz", "electrons"): 2.0})
    figures = post.modetrain(tmp_path)
    assert figures == pytest.approx({"droop_25_pct": 1.0, "droop_50_pct": 3.0, "droop_100_pct": 0.5, "droop_25_1mhz_pct": 2.0}, abs=0.02)


def test_modetrain_takes_the_worse_polarity_in_both_orders(tmp_path):
    for worse in ("electrons", "holes"):
        other = "holes" if worse == "electrons" else "electrons"
        mode_trains(tmp_path, {("50", worse): 4.0, ("50", other): 1.0})
        assert post.modetrain(tmp_path)["droop_50_pct"] == pytest.approx(4.0, abs=0.02)


def test_modetrain_with_a_short_train_or_garbled_record_fails(tmp_path):
    mode_trains(tmp_path)
    train_record(tmp_path / "modetrain_25_1mhz_holes.txt", 20e-15, [0.5] * 5, spacing=1e-6)
    with pytest.raises(MeasurementError, match="expected 10 injections"):
        post.modetrain(tmp_path)
    mode_trains(tmp_path)
    shutil.copy(CASES / "garbled_train.txt", tmp_path / "modetrain_100_electrons.txt")
    assert post.main(["modetrain", str(tmp_path)]) == 1
    (tmp_path / "modetrain_100_electrons.txt").unlink()
    assert post.main(["modetrain", str(tmp_path)]) == 1


def mode_change_record(path, settle=(3e-6, 1e-6), gains=(10e-3 / 1e-15, 10e-3 / 1e-15), swap=False, pins=((1, 0), (0, 0), (1, 1))):
    """Mode pins changed at 2 and 14 us, the output stepping away by 20 mV and coming back linearly
    after `settle` seconds, then a 10 fC pulse of each polarity 10 us after each change."""
    t = np.arange(0, 25e-6, 1e-9)
    vdiff = np.full_like(t, 0.004)
    iin = np.zeros_like(t)
    for change, back in zip(CHANGES, settle):
        # a glitch that returns into the 5 mV band exactly `back` after the change
        ramp = np.clip(1 - (t - change) / (back * 20 / 15), 0, 1) * (t >= change)
        vdiff += 0.02 * ramp
    for (start, charge), gain in zip(PULSES, gains):
        # holes drive outp below outn, a swapped output does the opposite
        sign = (1 if charge < 0 else -1) * (-1 if swap else 1)
        vdiff += sign * semi_gaussian(t, start + 1e-9, 24.5e-9, gain * abs(charge))
        iin += triangle(t, start, 2e-9, charge)
    bounds = (0.0,) + CHANGES + (t[-1] + 1,)
    tp1, tp0 = np.zeros_like(t), np.zeros_like(t)
    for (pin1, pin0), begin, end in zip(pins, bounds[:-1], bounds[1:]):
        inside = (t >= begin) & (t < end)
        tp1[inside], tp0[inside] = pin1 * VDD, pin0 * VDD
    write_record(path, {"time": t, "vdiff": vdiff, "iin": iin, "tp1": tp1, "tp0": tp0, "vdd": np.full_like(t, VDD)})


def test_modechange_of_known_settling_and_gain(tmp_path):
    mode_change_record(tmp_path / "modechange.txt", settle=(3e-6, 1e-6), gains=(10e-3 / 1e-15, 5e-3 / 1e-15))
    figures = post.modechange(tmp_path)
    assert figures["settle_us"] == pytest.approx(3.0, abs=0.01)
    assert figures["gain_after_mv_per_fc"] == pytest.approx([10.0, 5.0], abs=0.01)


def test_modechange_takes_the_slower_change_in_both_orders(tmp_path):
    for settle in ((6e-6, 1e-6), (1e-6, 6e-6)):
        mode_change_record(tmp_path / "modechange.txt", settle=settle)
        assert post.modechange(tmp_path)["settle_us"] == pytest.approx(6.0, abs=0.01)


def test_modechange_that_never_settles_fails(tmp_path):
    mode_change_record(tmp_path / "modechange.txt", settle=(1e-6, 30e-6))
    with pytest.raises(MeasurementError, match="not settled"):
        post.modechange(tmp_path)


def test_modechange_with_a_swapped_output_wrong_pins_or_garbled_record_fails(tmp_path):
    mode_change_record(tmp_path / "modechange.txt", swap=True)
    with pytest.raises(MeasurementError, match="direction"):
        post.modechange(tmp_path)
    mode_change_record(tmp_path / "modechange.txt", pins=((1, 0), (0, 1), (1, 1)))
    with pytest.raises(MeasurementError, match="expected"):
        post.modechange(tmp_path)
    mode_change_record(tmp_path / "modechange.txt", pins=((1, 0), (1, 0), (1, 1)))
    with pytest.raises(MeasurementError, match="mode changes"):
        post.modechange(tmp_path)
    shutil.copy(CASES / "garbled_train.txt", tmp_path / "modechange.txt")
    assert post.main(["modechange", str(tmp_path)]) == 1
    (tmp_path / "modechange.txt").unlink()
    assert post.main(["modechange", str(tmp_path)]) == 1
