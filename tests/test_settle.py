import numpy as np
import pytest

from measure import settle

TONE = 1e9
RELEASE = 5e-9


def wake(tau):
    time = np.arange(0, 200e-9, 10e-12)
    growth = np.where(time > RELEASE, 1 - np.exp(-(time - RELEASE) / tau), 0.0)
    return time, 0.1 * growth * np.sin(2 * np.pi * TONE * time)


def test_known_time_constant():
    time, signal = wake(10e-9)
    expected = 10e-9 * np.log(1 / (1 - 10 ** (-0.5 / 20)))
    value, final = settle.settle_time(time, signal, TONE, RELEASE)
    assert value == pytest.approx(expected, abs=1.5e-9)
    assert final == pytest.approx(0.2, rel=0.01)


@pytest.mark.parametrize("slow", ["top", "bottom"])
def test_longest_code_is_reported(tmp_path, slow):
    for code in ("top", "mid", "bottom"):
        time, signal = wake(20e-9 if code == slow else 5e-9)
        np.savetxt(tmp_path / f"wakeup_{code}.txt", np.column_stack([time, signal]))
    result = settle.figures(tmp_path, TONE, RELEASE)
    assert result["settle_ns"] == pytest.approx(result[f"settle_{slow}_ns"])
    assert result["settle_ns"] > 50


def test_unsettled_or_missing_input_fails(tmp_path):
    time, signal = wake(80e-9)
    with pytest.raises(ValueError):
        settle.settle_time(time, signal, TONE, RELEASE)
    with pytest.raises(ValueError):
        settle.figures(tmp_path, TONE, RELEASE)


def stepped(levels):
    """Tone whose peak-to-peak amplitude steps through (amplitude, until) pairs after the release."""
    time = np.arange(0, 200e-9, 10e-12)
    amplitude = np.zeros_like(time)
    start = RELEASE
    for value, until in levels:
        amplitude[(time >= start) & (time < until)] = value
        start = until
    return time, 0.5 * amplitude * np.sin(2 * np.pi * TONE * time)


def test_overshoot_known_answer():
    time, signal = stepped([(1.5, 35e-9), (1.0, 1.0)])
    assert settle.overshoot(time, signal, TONE, RELEASE) == pytest.approx(20 * np.log10(1.5), abs=0.02)


def test_approach_from_below_is_negative():
    # the last ten whole periods, from 189 to 199 ns, make the final amplitude
    time, signal = stepped([(0.8, 189e-9), (1.0, 1.0)])
    assert settle.overshoot(time, signal, TONE, RELEASE) == pytest.approx(20 * np.log10(0.8), abs=0.02)
    time, signal = wake(10e-9)
    assert settle.overshoot(time, signal, TONE, RELEASE) < 0


@pytest.mark.parametrize("high", ["top", "bottom"])
def test_largest_overshoot_is_reported(tmp_path, high):
    for code in ("top", "mid", "bottom"):
        peak = 2.0 if code == high else 1.2
        time, signal = stepped([(peak, 30e-9), (1.0, 1.0)])
        np.savetxt(tmp_path / f"wakeup_{code}.txt", np.column_stack([time, signal]))
    result = settle.figures(tmp_path, TONE, RELEASE)
    assert result["overshoot_db"] == pytest.approx(20 * np.log10(2.0), abs=0.02)
    assert result["overshoot_db"] == result[f"overshoot_{high}_db"]


def test_garbled_or_silent_input_fails(tmp_path):
    time, signal = stepped([(1.0, 1.0)])
    rows = [f"{t:.6e} {v:.6e}" for t, v in zip(time, signal)]
    rows[500] = "1.2e-9 nan?"
    for code in ("top", "mid", "bottom"):
        (tmp_path / f"wakeup_{code}.txt").write_text("\n".join(rows) + "\n")
    with pytest.raises(ValueError):
        settle.figures(tmp_path, TONE, RELEASE)
    with pytest.raises(ValueError):
        settle.overshoot(time, np.zeros_like(time), TONE, RELEASE)
