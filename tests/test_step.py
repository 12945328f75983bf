import numpy as np
import pytest
from scipy import signal

from measure import ac, step

NS = 1e-9


def record(numerator, denominator, length=41.0, spacing=0.005, edge=0.5, rise=0.02):
    """Step response of a filter given in nanoseconds, sampled as ngspice writes it.

    The filter runs on a 0.5 ps grid, and the record keeps every tenth point plus a
    few finer ones after each corner of the source's ramp.
    """
    fine = np.arange(0, round(length / 0.0005)) * 0.0005
    source = np.clip((fine - edge) / rise, 0, 1) * 1e-3
    _, output, _ = signal.lsim((numerator, denominator), source, fine)
    keep = np.zeros(fine.size, dtype=bool)
    keep[:: round(spacing / 0.0005)] = True
    for corner in (edge, edge + rise):
        keep[np.round((corner + np.array([0.0005, 0.0015, 0.0035])) / 0.0005).astype(int)] = True
    return fine[keep] * NS, source[keep], output[keep]


def trapezoidal_record(numerator, denominator, length=41.0, spacing=0.01, edge=0.51, width=0.02):
    """Step response of a filter given in nanoseconds, as the trapezoidal rule makes it at one fixed step."""
    time = np.arange(round(length / spacing) + 1) * spacing
    source = 0.5e-3 * (1 + np.tanh((time - edge) / width))
    system = signal.cont2discrete((numerator, denominator), spacing, method="bilinear")
    _, output = signal.dlsim(system, source)
    return time * NS, source, output[:, 0]


def response(numerator, denominator, frequency):
    _, value = signal.freqs(numerator, denominator, 2 * np.pi * frequency * NS)
    return value


def closed_pole(frequency, corner):
    return 1 / (2 * np.pi * corner) / (1 + (frequency / corner) ** 2)


def closed_second_order(frequency, natural, quality):
    w, w0 = 2 * np.pi * frequency, 2 * np.pi * natural
    return (w0 / quality) * (w0**2 + w**2) / ((w0**2 - w**2) ** 2 + (w * w0 / quality) ** 2)


def doublet(pole, zero):
    """Slow pole-zero pair as self-heating makes it, times a fast pole at 20 GHz."""
    wp, wz, wf = (2 * np.pi * value * NS for value in (pole, zero, 20e9))
    return np.polymul([1 / wz, 1], [1]), np.polymul([1 / wp, 1], [1 / wf, 1])


@pytest.fixture
def sweep():
    return np.logspace(7, np.log10(5e9), 301)


def step_delay(sweep, numerator, denominator):
    time, source, output = record(numerator, denominator)
    return ac.step_delay(sweep, time, source, output)


def test_single_pole(sweep):
    corner = 1e9
    tau = 1 / (2 * np.pi * corner * NS)
    delay = step_delay(sweep, [1], [tau, 1])
    expected = closed_pole(sweep, corner)
    assert expected[0] == pytest.approx(159.15e-12, rel=1e-3)
    band = sweep <= 3e9
    assert np.max(np.abs(delay[band] - expected[band])) < 0.02e-12


def test_second_order_section(sweep):
    w0 = 2 * np.pi * 2e9 * NS
    delay = step_delay(sweep, [w0**2], [1, w0 / 0.7, w0**2])
    expected = closed_second_order(sweep, 2e9, 0.7)
    band = sweep <= 3e9
    assert np.max(np.abs(delay[band] - expected[band])) < 0.05e-12


def test_thermal_doublet(sweep):
    numerator, denominator = doublet(30e6, 31.3e6)
    delay = step_delay(sweep, numerator, denominator)
    expected = (
        closed_pole(sweep, 30e6) - closed_pole(sweep, 31.3e6) + closed_pole(sweep, 20e9)
    )
    at = np.argmin(np.abs(sweep - 0.3e9))
    assert expected[at] < closed_pole(sweep[at], 20e9) - 1e-12
    band = sweep >= 0.1e9
    assert np.max(np.abs(delay[band] - expected[band])) < 0.02e-12


def test_low_frequency_gain(sweep):
    numerator, denominator = doublet(30e6, 31.3e6)
    time, source, output = record(numerator, denominator)
    value = step.transfer(time, source, output, [0.0, 3e6, 1e9])
    assert abs(value[0]) == pytest.approx(1.0, abs=1e-4)
    exact = response(numerator, denominator, np.array([3e6, 1e9]))
    assert np.allclose(value[1:], exact, rtol=1e-4)


def test_unsettled_record_fails():
    time, source, output = record(*doublet(30e6, 31.3e6), length=12.0)
    with pytest.raises(ValueError, match="still moves"):
        step.transfer(time, source, output, [1e9])


def test_slow_tail_fails():
    time, source, output = record([1], [0.1, 1])
    output = output + 5e-6 * (1 - np.exp(-time / 60e-9))
    with pytest.raises(ValueError, match="still moves"):
        step.transfer(time, source, output, [1e9])


def test_rounded_flat_end_is_settled():
    time, source, output = record([1], [0.1, 1])
    end = np.clip(time / time[-1] - 0.4, 0, None)
    source = source + 1e-10 * end - 4.4e-17 * end**2
    assert step.settling_tail(time, source) == (0.0, 0.0)
    assert abs(step.transfer(time, source, output, [1e9])[0] - response([1], [0.1, 1], 1e9)) < 1e-3


def pole_and_high_pass(corner, loop, thermal=None):
    """A pole at `corner`, a first-order high-pass at `loop`, and a thermal doublet if given."""
    fast = 1 / (2 * np.pi * corner * NS)
    numerator, denominator = [1], [fast, 1]
    if loop is not None:
        slow = 1 / (2 * np.pi * loop * NS)
        numerator, denominator = [slow, 0], np.polymul(denominator, [slow, 1])
    if thermal is not None:
        pole, zero = (1 / (2 * np.pi * value * NS) for value in thermal)
        numerator, denominator = np.polymul(numerator, [zero, 1]), np.polymul(denominator, [pole, 1])
    return numerator, denominator


@pytest.mark.parametrize("thermal", [None, (30e6, 31.3e6), (31.3e6, 30e6)])
def test_drooping_record(thermal):
    sweep = np.logspace(8, np.log10(6e9), 201)
    numerator, denominator = pole_and_high_pass(10e9, 10e3, thermal)
    time, source, output = trapezoidal_record(numerator, denominator)
    settled = trapezoidal_record(*pole_and_high_pass(10e9, None, thermal))[2]
    assert 0.002 < 1 - output[-1] / settled[-1] < 0.005
    expected = ac.group_delay(sweep, response(numerator, denominator, sweep))
    delay = ac.step_delay(sweep, time, source, output, trapezoidal=True, high_pass=True)
    band = sweep >= 0.3e9
    assert np.max(np.abs(delay[band] - expected[band])) < 0.01e-12
    at = step.trapezoidal_frequency(time, source, sweep)
    cut = step.derivative_spectrum(time, output, at, tails=[]) / step.derivative_spectrum(time, source, at)
    assert np.max(np.abs(ac.group_delay(sweep, cut)[band] - expected[band])) > 0.3e-12


def test_droop_tail_of_a_known_high_pass():
    time, source, output = trapezoidal_record(*pole_and_high_pass(10e9, 10e3))
    (remaining, constant), (settling, _), = step.droop_tail(time, output)[0]
    assert constant == pytest.approx(1 / (2 * np.pi * 10e3), rel=1e-3)
    assert remaining == pytest.approx(-output[-1], rel=1e-6)
    assert abs(settling) < 1e-9
    with pytest.raises(ValueError, match="still moves"):
        step.transfer(time, source, output, [1e9])


def test_droop_tail_of_a_settled_record_is_none():
    time, source, output = trapezoidal_record([1], [0.1, 1])
    (remaining, constant), _ = step.droop_tail(time, output)[0]
    assert (remaining, constant) == (0.0, 0.0)
    assert step.transfer(time, source, output, [1e9], high_pass=True) == pytest.approx(
        step.transfer(time, source, output, [1e9]), rel=1e-6
    )


def test_rising_or_fast_droop_fails():
    time, source, output = trapezoidal_record(*pole_and_high_pass(10e9, 10e3))
    with pytest.raises(ValueError, match="away from zero"):
        step.transfer(time, source, output + 1e-4 * output.max() * time / NS, [1e9], high_pass=True)
    time, source, output = trapezoidal_record(*pole_and_high_pass(10e9, 1e6))
    with pytest.raises(ValueError, match="droops by more"):
        step.transfer(time, source, output, [1e9], high_pass=True)


def test_record_without_step_fails():
    time, source, output = record([1], [0.1, 1])
    with pytest.raises(ValueError, match="no step"):
        step.transfer(time, np.zeros_like(source), output, [1e9])


def test_slow_edge_fails():
    time, source, output = record([1], [0.1, 1], rise=2.0)
    with pytest.raises(ValueError, match="too slow"):
        step.transfer(time, source, output, [1e9])


def test_trapezoidal_record_at_its_warped_frequencies():
    sweep = np.logspace(7, 10, 301)
    w0 = 2 * np.pi * 5e9 * NS
    numerator, denominator = [w0**2], [1, w0 / 0.7, w0**2]
    time, source, output = trapezoidal_record(numerator, denominator)
    expected = ac.group_delay(sweep, response(numerator, denominator, sweep))
    band = (sweep >= 0.3e9) & (sweep <= 7.5e9)
    warped = ac.step_delay(sweep, time, source, output, trapezoidal=True)
    assert np.max(np.abs(warped[band] - expected[band])) < 1e-16
    assert np.max(np.abs(expected[band] - closed_second_order(sweep[band], 5e9, 0.7))) < 0.01e-12
    plain = ac.step_delay(sweep, time, source, output)
    at = np.argmin(np.abs(sweep - 6e9))
    assert plain[at] - expected[at] > 0.5e-12


def test_trapezoidal_frequency_of_a_known_step():
    time = np.arange(4101) * 10e-12
    source = np.where(time > 0.5e-9, 1e-3, 0.0)
    value = step.trapezoidal_frequency(time, source, [0.0, 1 / (np.pi * 10e-12), 6e9])
    assert value[0] == 0.0
    assert value[1] == pytest.approx(25e9, rel=1e-9)
    assert value[2] == pytest.approx(5.9304e9, rel=1e-4)


def test_trapezoidal_record_with_an_odd_step_fails():
    time, source, output = trapezoidal_record([1], [0.1, 1])
    keep = np.arange(time.size) != 2000
    with pytest.raises(ValueError, match="varies"):
        step.trapezoidal_frequency(time[keep], source[keep], [1e9])
    with pytest.raises(ValueError, match="no step"):
        step.trapezoidal_frequency(time, np.zeros_like(source), [1e9])


def test_splice_takes_each_side():
    frequency = np.logspace(9, 10, 101)
    delay_ac = np.full(101, 10e-12)
    delay_step = np.where(frequency <= 5e9, 12e-12, np.nan)
    spliced = ac.splice(frequency, delay_ac, delay_step, at=3e9)
    assert np.all(spliced[frequency < 3e9] == 12e-12)
    assert np.all(spliced[frequency >= 3e9] == 10e-12)
    assert ac.spread(np.logspace(8, 11, 301), np.where(np.logspace(8, 11, 301) < 3e9, 12e-12, 10e-12)) * 1e12 == pytest.approx(2)


def test_splice_at_six_gigahertz():
    frequency = np.logspace(9, 10, 101)
    delay_step = np.where(frequency <= 8e9, 12e-12, np.nan)
    spliced = ac.splice(frequency, np.full(101, 10e-12), delay_step)
    assert np.all(spliced[frequency < 6e9] == 12e-12)
    assert np.all(spliced[frequency >= 6e9] == 10e-12)


def test_splice_fails_short_of_the_splice():
    frequency = np.logspace(9, 10, 101)
    delay_step = np.where(frequency <= 2.5e9, 12e-12, np.nan)
    with pytest.raises(ValueError):
        ac.splice(frequency, np.full(101, 10e-12), delay_step)
    delay_step = np.where(frequency <= 5.5e9, 12e-12, np.nan)
    with pytest.raises(ValueError):
        ac.splice(frequency, np.full(101, 10e-12), delay_step)


def test_overlap_is_the_largest_difference_in_band():
    frequency = np.logspace(9, 10, 101)
    delay_ac = np.full(101, 10e-12)
    delay_step = 10e-12 + 0.2e-12 * (frequency / 2e9) ** -2
    delay_step[frequency > 5e9] = np.nan
    first = frequency[frequency >= 2e9][0]
    expected = 0.2e-12 * (first / 2e9) ** -2
    assert ac.overlap(frequency, delay_ac, delay_step, 2e9, 3e9) * 1e12 == pytest.approx(expected * 1e12, rel=1e-9)
    assert ac.overlap(frequency, delay_step, delay_ac, 2e9, 3e9) * 1e12 == pytest.approx(expected * 1e12, rel=1e-9)
    delay_step[frequency < 1.5e9] += 1e-12
    assert ac.overlap(frequency, delay_ac, delay_step, 2e9, 3e9) * 1e12 == pytest.approx(expected * 1e12, rel=1e-9)


def test_overlap_of_the_thermal_error_from_five_to_six_gigahertz():
    """AC's inverted thermal pair, 2·ε·ωp/ω² with ε = 7.8% and the pole at 30 MHz."""
    frequency = np.logspace(9, 10, 101)
    delay_step = np.where(frequency <= 8e9, 10e-12, np.nan)
    delay_ac = 10e-12 + 2 * 0.078 * 30e6 / (2 * np.pi * frequency**2)
    first = frequency[frequency >= 5e9][0]
    expected = 2 * 0.078 * 30e6 / (2 * np.pi * first**2)
    assert expected * 1e12 == pytest.approx(0.0298, rel=0.01)
    assert ac.overlap(frequency, delay_ac, delay_step) * 1e12 == pytest.approx(expected * 1e12, rel=1e-9)
    assert ac.overlap(frequency, delay_step, delay_ac) * 1e12 == pytest.approx(expected * 1e12, rel=1e-9)
    delay_ac[frequency < 4.5e9] += 1e-12
    delay_ac[frequency > 6.5e9] += 1e-12
    assert ac.overlap(frequency, delay_ac, delay_step) * 1e12 == pytest.approx(expected * 1e12, rel=1e-9)


def band_edges(start=0.3e9, stop=20e9):
    """First and last frequency of the written sweep inside the group-delay band."""
    frequency = np.logspace(7, 11, 401)
    band = frequency[(frequency >= start) & (frequency <= stop)]
    return band[0], band[-1]


def high_pass(frequency, corner):
    return 1j * frequency / corner / (1 + 1j * frequency / corner)


def write_code(folder, code, lag, loop=None):
    """AC and step files of a 10 GHz pole, the AC lagging the step's by `lag` seconds.

    With a loop corner both carry a first-order high-pass there.
    """
    tau = 1 / (2 * np.pi * 10e9 * NS)
    frequency = np.logspace(7, 11, 401)
    value = response([1], [tau, 1], frequency) * np.exp(-2j * np.pi * frequency * lag)
    numerator, denominator = [1], [tau, 1]
    if loop is not None:
        value = value * high_pass(frequency, loop)
        slow = 1 / (2 * np.pi * loop * NS)
        numerator, denominator = [slow, 0], np.polymul([tau, 1], [slow, 1])
    np.savetxt(folder / f"ac_{code}.txt", np.column_stack([frequency, value.real, value.imag]))
    time, source, output = trapezoidal_record(numerator, denominator)
    np.savetxt(folder / f"step_{code}.txt", np.column_stack([time, source, time, output]))


@pytest.mark.parametrize("lags", [(0.03e-12, 0.08e-12), (0.08e-12, 0.03e-12)])
def test_figures_pick_the_worst_overlap(tmp_path, lags):
    for code, lag in zip(("top", "bottom"), lags):
        write_code(tmp_path, code, lag)
    result = ac.figures(tmp_path, codes=("top", "bottom"))
    assert result["gd_overlap_top_ps"] == pytest.approx(lags[0] * 1e12, abs=0.005)
    assert result["gd_overlap_bottom_ps"] == pytest.approx(lags[1] * 1e12, abs=0.005)
    assert result["gd_overlap_ps"] == pytest.approx(0.08, abs=0.005)
    edges = band_edges()
    expected = (closed_pole(edges[0], 10e9) - closed_pole(edges[1], 10e9) - lags[0]) * 1e12
    assert result["gd_var_top_ps"] == pytest.approx(expected, abs=0.01)
    assert result["lf_step_top_db"] == pytest.approx(-20 * np.log10(np.abs(1 / (1 + 0.1j))), abs=0.01)
    saved = np.loadtxt(tmp_path / "group_delay_top.txt")
    assert saved.shape == (401, 2)
    below = saved[:, 0] < 3e9
    assert np.allclose(saved[below, 1], closed_pole(saved[below, 0], 10e9), atol=0.02e-12)


@pytest.mark.parametrize("loop", [10e3, 22e3, 100e3])
def test_figures_with_the_loop_closed(tmp_path, loop):
    write_code(tmp_path, "top", 0.03e-12, loop=loop)
    result = ac.figures(tmp_path, codes=("top",))
    assert closed_pole(0.3e9, 100e3) * 1e12 == pytest.approx(0.17684, rel=1e-4)
    edges = band_edges()
    expected = (closed_pole(edges[0], 10e9) + closed_pole(edges[0], loop) - closed_pole(edges[1], 10e9) - 0.03e-12) * 1e12
    assert result["gd_var_top_ps"] == pytest.approx(expected, abs=0.015)
    assert result["gd_overlap_top_ps"] == pytest.approx(0.03, abs=0.005)
    low = np.abs(high_pass(1e6, loop) / (high_pass(1e9, loop) / (1 + 0.1j)))
    assert result["lf_step_top_db"] == pytest.approx(20 * np.log10(low), abs=0.005)
    saved = np.loadtxt(tmp_path / "group_delay_top.txt")
    band = (saved[:, 0] >= 0.3e9) & (saved[:, 0] < 6e9)
    exact = closed_pole(saved[band, 0], 10e9) + closed_pole(saved[band, 0], loop)
    assert np.max(np.abs(saved[band, 1] - exact)) < 0.015e-12


def test_missing_step_file_fails(tmp_path):
    write_code(tmp_path, "top", 0.0)
    (tmp_path / "step_top.txt").unlink()
    with pytest.raises(ValueError):
        ac.figures(tmp_path, codes=("top",))


def test_garbled_step_file_fails(tmp_path):
    write_code(tmp_path, "top", 0.0)
    table = np.loadtxt(tmp_path / "step_top.txt")
    np.savetxt(tmp_path / "step_top.txt", table[:, :3])
    with pytest.raises(ValueError):
        ac.figures(tmp_path, codes=("top",))
    table[100, 3] = np.nan
    np.savetxt(tmp_path / "step_top.txt", table)
    with pytest.raises(ValueError):
        ac.figures(tmp_path, codes=("top",))
