import numpy as np
import pytest

from measure import highpass

STEP = 100e-9
START = 300e-9


def record(corner, jump=0.02, baseline=-0.1, stop=4e-6):
    time = np.linspace(0, stop, 4001)
    tau = 1 / (2 * np.pi * corner)
    output = baseline + np.where(time >= STEP, jump * np.exp(-(time - STEP) / tau), 0.0)
    return time, output


def write(folder, code, time, output):
    np.savetxt(folder / f"highpass_{code}.txt", np.column_stack([time, output]))


def test_known_corner_either_sign():
    for jump in (0.02, -0.02):
        time, output = record(50e3, jump=jump)
        tau = highpass.decay_constant(time, output, STEP, START)
        assert highpass.corner_hz(tau) == pytest.approx(50e3, rel=1e-3)


def test_worst_is_the_highest_corner_in_either_order(tmp_path):
    for corners in ((40e3, 90e3), (90e3, 40e3)):
        write(tmp_path, "top", *record(corners[0]))
        write(tmp_path, "bottom", *record(corners[1]))
        result = highpass.figures(tmp_path, STEP, START, codes=("top", "bottom"))
        assert result["corner_top_khz"] == pytest.approx(corners[0] / 1e3, rel=1e-3)
        assert result["corner_khz"] == pytest.approx(90, rel=1e-3)


def test_no_decay_or_missing_input_fails(tmp_path):
    time, output = record(50e3)
    flat = np.where(time >= STEP, output[0] + 0.02, output[0])
    with pytest.raises(ValueError):
        highpass.decay_constant(time, flat, STEP, START)
    growing = output[0] + np.where(time >= STEP, 0.02 * np.exp((time - STEP) / 1e-6), 0.0)
    with pytest.raises(ValueError):
        highpass.decay_constant(time, growing, STEP, START)
    with pytest.raises(ValueError):
        highpass.figures(tmp_path, STEP, START)
    (tmp_path / "highpass_top.txt").write_text("0 0.1\n1e-9 nonsense\n")
    with pytest.raises(ValueError):
        highpass.figures(tmp_path, STEP, START, codes=("top",))
