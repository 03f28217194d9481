import shutil
from pathlib import Path

import numpy as np
import pytest

from addqfe import MeasurementError
from addqfe import post
from addqfe.waveform import read_table
from shapes import one_percent_time, semi_gaussian, triangle, write_record

CASES = Path(__file__).parent / "cases"
T = np.arange(0, 2e-6, 0.5e-9)
TAU = 24.5e-9


def channel_record(path, charge, gain=10e-3 / 1e-15, offset=0.004, tau=TAU, start=100e-9):
    # holes drive outp below outn
    sign = -1 if charge > 0 else 1
    vdiff = offset + sign * semi_gaussian(T, start + 1e-9, tau, gain * abs(charge))
    write_record(path, {"time": T, "vdiff": vdiff, "iin": triangle(T, start, 2e-9, charge)})


def test_pulse_figures_of_known_records(tmp_path):
    channel_record(tmp_path / "pulse_holes.txt", 10e-15)
    channel_record(tmp_path / "pulse_electrons.txt", -10e-15, gain=9e-3 / 1e-15, tau=2 * TAU)
    figures = post.pulse(tmp_path)
    assert figures["gain_pos_mv_per_fc"] == pytest.approx(10.0, rel=2e-3)
    assert figures["gain_neg_mv_per_fc"] == pytest.approx(9.0, rel=2e-3)
    assert figures["peaking_pos_ns"] == pytest.approx(one_percent_time(TAU) * 1e9, abs=0.3)
    assert figures["peaking_neg_ns"] == pytest.approx(one_percent_time(2 * TAU) * 1e9, abs=0.3)
    assert figures["offset_holes_mv"] == pytest.approx(4.0, abs=1e-6)


def test_pulse_with_swapped_output_fails(tmp_path):
    channel_record(tmp_path / "pulse_holes.txt", 10e-15)
    channel_record(tmp_path / "pulse_electrons.txt", -10e-15)
    table = read_table(tmp_path / "pulse_holes.txt", ("vdiff", "iin"))
    write_record(tmp_path / "pulse_holes.txt", {"time": T, "vdiff": 2 * 0.004 - table["vdiff"], "iin": table["iin"]})
    with pytest.raises(MeasurementError):
        post.pulse(tmp_path)


def test_pulse_with_swapped_records_fails(tmp_path):
    channel_record(tmp_path / "pulse_holes.txt", -10e-15)
    channel_record(tmp_path / "pulse_electrons.txt", 10e-15)
    with pytest.raises(MeasurementError):
        post.pulse(tmp_path)


def test_tail_takes_the_worse_polarity_in_both_orders(tmp_path):
    slow = 3 * TAU
    for first, second in ((TAU, slow), (slow, TAU)):
        channel_record(tmp_path / "tail_holes.txt", 63e-15, gain=5e-3 / 1e-15, tau=first)
        channel_record(tmp_path / "tail_electrons.txt", -63e-15, gain=5e-3 / 1e-15, tau=second)
        figures = post.tail(tmp_path)
        x = np.linspace(3, 20, 200001)
        level = (x / 3) ** 3 * np.exp(3 - x)
        expected = x[np.flatnonzero(level > 0.05)[-1]] * slow + 1e-9
        assert figures["recovery_us"] == pytest.approx(expected * 1e6, abs=2e-3)
        assert figures["undershoot_pct"] == pytest.approx(0.0, abs=1e-9)


def test_linearity_of_known_compression(tmp_path):
    t = np.arange(0, 3.2e-6, 0.5e-9)
    for polarity, sign in (("holes", 1), ("electrons", -1)):
        charges = np.array([2, 5, 10, 20, 40, 63]) * 1e-15
        starts = 100e-9 + np.arange(6) * 500e-9
        heights = 10e-3 / 1e-15 * charges * (1 - 0.002e15 * charges)
        vdiff = np.zeros_like(t)
        iin = np.zeros_like(t)
        for start, charge, height in zip(starts, charges, heights):
            vdiff += -sign * semi_gaussian(t, start + 1e-9, TAU, height)
            iin += triangle(t, start, 2e-9, sign * charge)
        write_record(tmp_path / f"linearity_{polarity}.txt", {"time": t, "vdiff": vdiff, "iin": iin})
    slope, offset = np.polyfit(charges, heights, 1)
    expected = np.max(np.abs(heights - slope * charges - offset)) / (slope * 63e-15 + offset) * 100
    assert post.linearity(tmp_path)["error_pct"] == pytest.approx(expected, rel=0.02)
    assert expected > 1


def test_tpcharge_of_known_codes(tmp_path):
    lines = ["* polarity code charge"]
    for code in range(64):
        wobble = 0.3 if code in (0, 63) else -0.3 if code in (31, 32) else 0.0
        lines.append(f"0 {code} {(1.01 * code + 0.2 + wobble) * 1e-15:.6e}")
        lines.append(f"1 {code} {-(0.99 * code + 0.1) * 1e-15:.6e}")
    (tmp_path / "tpcharge.txt").write_text("\n".join(lines))
    assert post.tpcharge(tmp_path)["residual_fc"] == pytest.approx(0.3, abs=1e-4)


def test_tpcharge_with_swapped_polarity_fails(tmp_path):
    lines = [f"{pol} {code} {(1 if pol else -1) * code * 1e-15:.6e}" for pol in (0, 1) for code in range(64)]
    (tmp_path / "tpcharge.txt").write_text("\n".join(lines))
    with pytest.raises(MeasurementError):
        post.tpcharge(tmp_path)


def test_garbled_and_missing_records_fail(tmp_path):
    shutil.copy(CASES / "garbled_pulse.txt", tmp_path / "pulse_holes.txt")
    channel_record(tmp_path / "pulse_electrons.txt", -10e-15)
    with pytest.raises(MeasurementError, match="unparsed"):
        post.pulse(tmp_path)
    assert post.main(["pulse", str(tmp_path)]) == 1
    assert post.main(["tail", str(tmp_path)]) == 1
    (tmp_path / "tpcharge.txt").write_text("0 12 banana\n")
    assert post.main(["tpcharge", str(tmp_path)]) == 1


def test_function_error_of_known_pulses(tmp_path):
    vdd = np.full_like(T, 1.2)
    fire = np.where((T > 200e-9) & (T < 700e-9), 1.2, 0) + np.where(T > 1200e-9, 1.2, 0)
    pol = np.where(T < 1000e-9, 1.2, 0.0)
    vdiff = semi_gaussian(T, 200e-9, TAU, 0.38) - semi_gaussian(T, 1200e-9, TAU, 0.41)
    write_record(tmp_path / "function.txt", {"time": T, "vdiff": vdiff, "fire": fire, "pol": pol, "vdd": vdd})
    assert post.function(tmp_path)["error_pct"] == pytest.approx(5.0, abs=0.05)
    write_record(tmp_path / "function.txt", {"time": T, "vdiff": -vdiff, "fire": fire, "pol": pol, "vdd": vdd})
    with pytest.raises(MeasurementError):
        post.function(tmp_path)


def test_stability_of_known_loops(tmp_path):
    frequency = np.logspace(2, 10, 2001)
    s = 2j * np.pi * frequency
    loop = 1000 / ((1 + s / (2 * np.pi * 1e4)) * (1 + s / (2 * np.pi * 1e7)))
    # voltage-driven loop: the forward node draws no current
    for name in post.STABILITY_LOOPS:
        vb = np.ones_like(loop)
        write_record(tmp_path / f"loop_{name}_v.txt", {"frequency": frequency, "va": -loop.real, "va ": -loop.imag, "vb": vb.real, "vb ": vb.imag})
        ivt = np.full_like(loop, 1e6 / (1 + 1e6))
        write_record(tmp_path / f"loop_{name}_i.txt", {"frequency": frequency, "ivt": ivt.real, "ivt ": ivt.imag})
    figures = post.stability(tmp_path)
    assert figures["preamp_pm_deg"] == pytest.approx(51.9, abs=1.0)
    assert len(figures) == 6


def test_missing_record_fails(tmp_path):
    assert post.main(["startup", str(tmp_path)]) == 1
    assert post.main(["nobench", str(tmp_path)]) == 2
