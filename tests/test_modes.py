import shutil
from pathlib import Path

import numpy as np
import pytest

from addqfe import MeasurementError, post
from addqfe.noise import ELECTRON
from shapes import one_percent_time, semi_gaussian, triangle, write_record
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
