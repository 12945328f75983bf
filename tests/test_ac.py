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


def high_pass(frequency, corner):
    return 1j * frequency / corner / (1 + 1j * frequency / corner)


def test_loop_delay_of_a_high_pass_at_100_khz():
    frequency = np.logspace(7, np.log10(100e9), 401)
    opened = pole(frequency, 10e9)
    count = np.count_nonzero(frequency <= 8e9)
    delay = ac.loop_delay(frequency, opened * high_pass(frequency, 100e3), frequency[:count], opened[:count])
    assert np.all(np.isnan(delay[count:]))
    omega, corner = 2 * np.pi * 0.3e9, 2 * np.pi * 100e3
    expected = (1 / corner) / (1 + (omega / corner) ** 2)
    assert expected * 1e12 == pytest.approx(0.17684, rel=1e-4)
    assert ac.at_frequency(frequency, delay, 0.3e9) * 1e12 == pytest.approx(expected * 1e12, rel=2e-3)
    reverse = ac.loop_delay(frequency, opened, frequency[:count], (opened * high_pass(frequency, 100e3))[:count])
    assert ac.at_frequency(frequency, reverse, 0.3e9) * 1e12 == pytest.approx(-expected * 1e12, rel=2e-3)


def test_loop_delay_needs_the_closed_sweeps_frequencies():
    frequency = np.logspace(7, 11, 401)
    value = pole(frequency, 10e9)
    with pytest.raises(ValueError):
        ac.loop_delay(frequency, value, frequency[1:200], value[1:200])
    with pytest.raises(ValueError):
        ac.loop_delay(frequency[:200], value[:200], frequency, value)


def test_value_outside_the_known_band_fails():
    frequency = np.logspace(7, 11, 401)
    value = np.where(frequency >= 1e9, 1.0, np.nan)
    with pytest.raises(ValueError):
        ac.at_frequency(frequency, value, 0.3e9)
