import numpy as np
import pytest

from measure import ac


def pole(frequency, corner):
    return 1 / (1 + 1j * frequency / corner)


@pytest.fixture
def sweep():
    return np.logspace(7, 11, 801)


def test_gain_of_a_known_amplifier(sweep):
    assert ac.gain_db(sweep, 2 * pole(sweep, 10e9)) == pytest.approx(6.0206 - 0.0432, abs=0.01)


def test_bandwidth_of_a_single_pole(sweep):
    reference = np.abs(pole(1e9, 10e9)) ** 2
    expected = 10e9 * np.sqrt(1 / (reference * 10 ** -0.3) - 1)
    assert ac.bandwidth(sweep, pole(sweep, 10e9)) == pytest.approx(expected, rel=0.01)


def test_bandwidth_fails_when_the_gain_never_drops(sweep):
    with pytest.raises(ValueError):
        ac.bandwidth(sweep, pole(sweep, 1e12))


def test_delay_is_positive_for_a_lagging_response(sweep):
    delay = ac.group_delay(sweep, np.exp(-2j * np.pi * sweep * 10e-12))
    assert np.allclose(delay, 10e-12, rtol=1e-3)


def test_group_delay_variation_of_a_single_pole(sweep):
    omega = 2 * np.pi * 10e9
    delay = lambda f: (1 / omega) / (1 + (f / 10e9) ** 2)
    expected = delay(0.3e9) - delay(20e9)
    assert ac.group_delay_variation(sweep, pole(sweep, 10e9)) == pytest.approx(expected, rel=0.02)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(ValueError):
        ac.figures(tmp_path)
    (tmp_path / "ac_top.txt").write_text("1e7 1 0\n2e7 nan 0\n" * 10)
    with pytest.raises(ValueError):
        ac.figures(tmp_path, codes=("top",))
