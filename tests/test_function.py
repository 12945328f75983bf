import numpy as np
import pytest

from measure import function

WINDOW_A = (1e-9, 6e-9)
WINDOW_B = (8e-9, 13e-9)


def pattern(seed=7):
    generator = np.random.default_rng(seed)
    symbols = generator.choice([-3.0, -1.0, 1.0, 3.0], size=400)
    time = np.arange(0, 14e-9, 0.5e-12)
    return time, 0.01 * symbols[(time / 40e-12).astype(int)]


def response(time, source, first, second, delay=17e-12):
    delayed = np.interp(time - delay, time, source)
    return np.where(time < 7e-9, first, second) * delayed


def test_known_range(tmp_path):
    time, source = pattern()
    output = response(time, source, 10.0, 0.5)
    np.savetxt(tmp_path / "function.txt", np.column_stack([time, source, time, output]))
    result = function.figures(tmp_path, WINDOW_A, WINDOW_B)
    assert result["range_db"] == pytest.approx(26.02, abs=0.05)
    assert result["delay_top_ps"] == pytest.approx(17, abs=1)


def test_windows_in_the_other_order_give_the_negative_range(tmp_path):
    time, source = pattern()
    output = response(time, source, 10.0, 0.5)
    np.savetxt(tmp_path / "function.txt", np.column_stack([time, source, time, output]))
    assert function.figures(tmp_path, WINDOW_B, WINDOW_A)["range_db"] == pytest.approx(-26.02, abs=0.05)


def test_inverted_output_fails(tmp_path):
    time, source = pattern()
    output = response(time, source, -10.0, 0.5)
    np.savetxt(tmp_path / "function.txt", np.column_stack([time, source, time, output]))
    with pytest.raises(ValueError):
        function.figures(tmp_path, WINDOW_A, WINDOW_B)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError):
        function.figures(tmp_path, WINDOW_A, WINDOW_B)
