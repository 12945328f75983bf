import numpy as np
import pytest

from measure import codestep

TONE = 1e9
CHANGE = 10e-9


def step(initial_db, tau, before, final=0.4):
    """Tone whose peak-to-peak amplitude is `before` until the change, then final with a decaying dB error."""
    time = np.arange(0, 50e-9, 10e-12)
    after = np.maximum(time - CHANGE, 0)
    amplitude = final * 10 ** (initial_db * np.exp(-after / tau) / 20)
    amplitude = np.where(time < CHANGE, before, amplitude)
    return time, 0.5 * amplitude * np.sin(2 * np.pi * TONE * time)


def write(path, time, signal):
    np.savetxt(path, np.column_stack([time, signal]))


def test_known_error_and_settling():
    # 0.5 dB is crossed at exactly 7 ns, so the period ending at 7 ns is the last one outside
    initial = 0.5 * np.exp(7 / 3)
    time, signal = step(initial, 3e-9, before=6.0)
    result = codestep.direction_figures(time, signal, TONE, CHANGE)
    assert result["error_2ns_db"] == pytest.approx(initial * np.exp(-2 / 3), abs=0.05)
    assert result["settle_ns"] == pytest.approx(7, abs=0.1)
    assert result["final_mvpp"] == pytest.approx(400, rel=0.01)


def test_approach_from_below_is_negative():
    time, signal = step(-4.0, 2e-9, before=0.03)
    result = codestep.direction_figures(time, signal, TONE, CHANGE)
    assert result["error_2ns_db"] == pytest.approx(-4.0 * np.exp(-1), abs=0.05)


def test_curve_meets_the_two_nanosecond_figure():
    time, signal = step(3.0, 4e-9, before=6.0)
    after, error = codestep.error_curve(time, signal, TONE, CHANGE, 0.4)
    assert np.all(np.diff(after) > 0)
    assert after[0] == pytest.approx(0.5e-9)
    assert np.interp(2e-9, after, error) == pytest.approx(3.0 * np.exp(-0.5), abs=0.05)
    assert abs(error[-1]) < 0.02


@pytest.mark.parametrize("slow", ["down", "up"])
def test_directions_keep_their_own_figures(tmp_path, slow):
    for direction in ("down", "up"):
        tau = 5e-9 if direction == slow else 1e-9
        write(tmp_path / f"codestep_{direction}.txt", *step(2.0, tau, before=1.0))
    result = codestep.figures(tmp_path, TONE, CHANGE)
    fast = "up" if slow == "down" else "down"
    assert result[f"{slow}_settle_ns"] > 5
    assert result[f"{fast}_settle_ns"] < 2
    assert result[f"{slow}_error_2ns_db"] == pytest.approx(2.0 * np.exp(-0.4), abs=0.05)


def test_missing_garbled_or_unsettled_input_fails(tmp_path):
    with pytest.raises(ValueError):
        codestep.figures(tmp_path, TONE, CHANGE)
    time, signal = step(2.0, 1e-9, before=1.0)
    write(tmp_path / "codestep_down.txt", time, signal)
    rows = (tmp_path / "codestep_down.txt").read_text().splitlines()
    rows[300] = "3.0e-9 --"
    (tmp_path / "codestep_up.txt").write_text("\n".join(rows) + "\n")
    with pytest.raises(ValueError):
        codestep.figures(tmp_path, TONE, CHANGE)
    time, signal = step(6.0, 40e-9, before=1.0)
    with pytest.raises(ValueError):
        codestep.direction_figures(time, signal, TONE, CHANGE)
    with pytest.raises(ValueError):
        codestep.direction_figures(time, np.zeros_like(time), TONE, CHANGE)
