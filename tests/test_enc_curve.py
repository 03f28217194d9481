import numpy as np
import pytest

from addqfe import enc_curve
from addqfe.noise import ELECTRON
from shapes import semi_gaussian, triangle, write_record

T = np.arange(0, 1e-6, 0.5e-9)


def records(folder, gain=10e-3 / 1e-15, density=20e-9, charge=-1e-15):
    # electrons (negative charge) drive outp above outn
    vdiff = 0.002 + semi_gaussian(T, 101e-9, 24.5e-9, gain * abs(charge)) * (1 if charge < 0 else -1)
    write_record(folder / "enc_pulse.txt", {"time": T, "vdiff": vdiff, "iin": triangle(T, 100e-9, 2e-9, charge)})
    frequency = np.logspace(3, 9, 121)
    write_record(folder / "enc_noise.txt", {"frequency": frequency, "onoise": np.full_like(frequency, density)})


def test_enc_of_known_noise_and_gain(tmp_path, capsys):
    records(tmp_path)
    expected = 20e-9 * np.sqrt(1e9 - 1e3) / (10e-3 / 1e-15 * ELECTRON)
    assert enc_curve.enc_cdet(tmp_path) == pytest.approx(expected, rel=2e-3)
    records(tmp_path, gain=5e-3 / 1e-15)
    assert enc_curve.enc_cdet(tmp_path) == pytest.approx(2 * expected, rel=2e-3)
    assert enc_curve.main([str(tmp_path)]) == 0
    assert capsys.readouterr().out.startswith("enc_e = ")


def test_missing_or_garbled_record_fails(tmp_path):
    assert enc_curve.main([str(tmp_path)]) == 1
    records(tmp_path)
    (tmp_path / "enc_noise.txt").write_text(" frequency onoise\n 1e3 2e-8\n 1e4 nope\n 1e5 2e-8\n")
    assert enc_curve.main([str(tmp_path)]) == 1
