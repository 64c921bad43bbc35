import shutil
import sys
import warnings
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import channel  # noqa: E402
import vectfit  # noqa: E402

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice not installed")

SWEEP = vectfit.ac_sweep(20e6, 10e9, 150)
# Largest error of any of the 36 S-parameters from 20 MHz to 10 GHz, as a fraction of full scale.
# A fit of 2 real and 8 complex poles lands near 0.003.
TOLERANCE = 0.01


@pytest.fixture(scope="module")
def section():
    return channel.fit()


@pytest.fixture(scope="module")
def ladder(section, tmp_path_factory):
    return vectfit.ladder_s(section, tmp_path_factory.mktemp("ladder"), SWEEP)


@pytest.fixture(scope="module")
def fitted(section, ladder):
    frequency, s = ladder
    delay = vectfit.fastest_delay(section)
    with warnings.catch_warnings():
        warnings.simplefilter("ignore")
        return vectfit.vector_fit(frequency, s, delay, real_poles=2, complex_poles=8), delay


def test_ladder_s_matches_the_distributed_line(section, ladder):
    frequency, s = ladder
    for k in (10, 60, 140):
        through, fext, next_ = channel.s_parameters(section, frequency[k])
        assert s[k, 4, 1] == pytest.approx(through, abs=0.005)
        assert s[k, 3, 1] == pytest.approx(fext, abs=0.005)
        assert s[k, 0, 1] == pytest.approx(next_, abs=0.005)


def test_ladder_is_reciprocal_and_symmetric(ladder):
    _, s = ladder
    assert np.allclose(s, s.transpose(0, 2, 1), atol=1e-6)
    assert np.allclose(s[:, 3, 1], s[:, 5, 1], atol=1e-6)


def test_delay_is_below_the_victim_group_delay(section, ladder):
    frequency, s = ladder
    phase = np.unwrap(np.angle(s[:20, 4, 1]))
    group = -np.polyfit(2 * np.pi * frequency[:20], phase, 1)[0]
    delay = vectfit.fastest_delay(section)
    assert 0.3 * group < delay < group


def test_with_delay_is_undone_by_its_negative(ladder):
    frequency, s = ladder
    there = vectfit.with_delay(frequency, s, 40e-12)
    assert np.allclose(vectfit.with_delay(frequency, there, -40e-12), s)
    assert np.allclose(there[:, 0, 1], s[:, 0, 1])
    assert not np.allclose(there[:, 4, 1], s[:, 4, 1])


def test_vector_fit_with_the_delay_put_back(ladder, fitted):
    frequency, s = ladder
    fit, delay = fitted
    error = np.abs(vectfit.fitted_s(fit, frequency, delay) - s).max()
    print(f"vector fit: largest |dS| {error:.4f} over 20 MHz to 10 GHz")
    assert error < TOLERANCE
    # the same fit without the delay put back is far off, so the line matters
    assert np.abs(vectfit.fitted_s(fit, frequency, 0.0) - s).max() > 5 * TOLERANCE


def test_spice_equivalent_matches_the_ladder_ac(ladder, fitted, tmp_path):
    frequency, s = ladder
    fit, delay = fitted
    spice_frequency, spice_s = vectfit.fitted_network_s(fit, delay, tmp_path, SWEEP)
    assert np.allclose(spice_frequency, frequency)
    error = np.abs(spice_s - s).max()
    print(f"fitted subcircuit with ideal lines: largest |dS| {error:.4f} against the ladder's .ac")
    assert error < TOLERANCE
    assert 20 * np.log10(abs(spice_s[np.argmin(abs(frequency - 0.8e9)), 4, 1])) == pytest.approx(-2.5, abs=0.1)
