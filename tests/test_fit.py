import numpy as np
import pytest

from measure import fit


@pytest.fixture
def band():
    return np.logspace(9, np.log10(80e9), 60)


def test_poles_and_delay_of_a_known_section(band):
    response = 3 * fit.second_order(band, 33e9, 0.62, 14e-12)
    f0, q, delay, rms = fit.fit_poles(band, response)
    assert f0 == pytest.approx(33e9, rel=1e-3)
    assert q == pytest.approx(0.62, rel=1e-3)
    assert delay == pytest.approx(14e-12, abs=0.05e-12)
    assert rms < 1e-3


def test_an_inverting_response_keeps_its_delay(band):
    _, _, delay, _ = fit.fit_poles(band, -fit.second_order(band, 25e9, 0.9, 6e-12))
    assert delay == pytest.approx(6e-12, abs=0.05e-12)


def test_pole_fit_refuses_a_short_or_garbled_sweep(band):
    response = fit.second_order(band, 30e9, 0.7, 5e-12)
    with pytest.raises(ValueError):
        fit.fit_poles(band[:5], response[:5])
    response[10] = np.nan
    with pytest.raises(ValueError):
        fit.fit_poles(band, response)
    with pytest.raises(ValueError):
        fit.fit_poles(band[band < 20e9], response[band < 20e9])


def test_thermal_pair_has_its_step_at_dc_only():
    assert abs(fit.thermal(1.0, 0.5, 5e-9)) == pytest.approx(10 ** (0.5 / 20), rel=1e-6)
    assert abs(fit.thermal(1e12, 0.5, 5e-9)) == pytest.approx(1, abs=1e-4)


def step_response(step_db, tau, high, start=0.52e-9):
    time = np.arange(0, 30e-9, 20e-12)
    k = 10 ** (step_db / 20)
    rising = high * (k - (k - 1) * np.exp(-(time - start) / tau))
    return time, np.where(time > start, rising, 0.0)


def test_thermal_tail_of_a_known_step():
    time, response = step_response(0.4, 4e-9, 2.0)
    step_db, tau, high = fit.fit_thermal(time, response, 0.52e-9)
    assert step_db == pytest.approx(0.4, abs=1e-3)
    assert tau == pytest.approx(4e-9, rel=1e-3)
    assert high == pytest.approx(2.0, rel=1e-3)


def test_a_falling_tail_gives_a_negative_step():
    time, response = step_response(-0.3, 6e-9, -1.5)
    step_db, tau, _ = fit.fit_thermal(time, response, 0.52e-9)
    assert step_db == pytest.approx(-0.3, abs=1e-3)
    assert tau == pytest.approx(6e-9, rel=1e-3)


def test_thermal_fit_refuses_a_short_or_garbled_record():
    time, response = step_response(0.4, 4e-9, 2.0)
    with pytest.raises(ValueError):
        fit.fit_thermal(time[:200], response[:200], 0.52e-9)
    response[300] = np.inf
    with pytest.raises(ValueError):
        fit.fit_thermal(time, response, 0.52e-9)
