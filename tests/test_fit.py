import numpy as np
import pytest

from addqfe import MeasurementError
from addqfe.fit import fit_residual, linearity_error, worst


def test_fit_residual_of_known_pattern():
    codes = np.arange(64)
    wobble = np.zeros(64)
    wobble[[0, 63]] = 0.3
    wobble[[31, 32]] = -0.3
    assert fit_residual(codes, 1.02 * codes + 0.4 + wobble) == pytest.approx(0.3, abs=1e-9)
    assert fit_residual(codes, -1.02 * codes - 0.4 + 2 * wobble) == pytest.approx(0.6, abs=1e-9)


def test_linearity_error_of_known_bow():
    charges = np.array([2.0, 5, 10, 20, 40, 63])
    peaks = 10 * charges
    assert linearity_error(charges, peaks) == pytest.approx(0.0, abs=1e-9)
    # line 1/3 + q through (1, 1), (2, 3), (3, 3): worst residual 2/3 over 10/3
    assert linearity_error(np.array([1.0, 2, 3]), np.array([1.0, 3, 3])) == pytest.approx(20.0)
    assert linearity_error(np.array([3.0, 2, 1]), np.array([3.0, 3, 1])) == pytest.approx(20.0)


def test_worst_in_both_orders():
    assert worst([1.2, 3.4]) == 3.4
    assert worst([3.4, 1.2]) == 3.4
    assert worst([-5.0, 2.0]) == 5.0
    assert worst([2.0, -5.0]) == 5.0


@pytest.mark.parametrize("values", [[], [1.0, float("nan")]])
def test_worst_rejects_bad_input(values):
    with pytest.raises(MeasurementError):
        worst(values)


def test_fit_rejects_short_or_flat_input():
    with pytest.raises(MeasurementError):
        fit_residual([1, 2], [1, 2])
    with pytest.raises(MeasurementError):
        fit_residual([3, 3, 3], [1, 2, 3])
