import numpy as np
import pytest

from measure import loopgain

FREQUENCY = np.logspace(2, 9, 701)


def two_pole(gain, first, second):
    s = 1j * FREQUENCY
    return gain / ((1 + s / first) * (1 + s / second))


def write(folder, code, loop):
    np.savetxt(folder / f"loop_{code}.txt", np.column_stack([FREQUENCY, loop.real, loop.imag]))


def test_known_integrator_margin():
    # 1000 at dc, poles at 100 Hz and 10 MHz: unity near 100 kHz, margin 90 - atan(0.01)
    unity, margin = loopgain.crossover(FREQUENCY, two_pole(1000, 100, 10e6))
    assert unity == pytest.approx(100e3, rel=0.01)
    assert margin == pytest.approx(90 - np.degrees(np.arctan(0.01)), abs=0.1)


def test_close_second_pole_lowers_the_margin():
    unity, margin = loopgain.crossover(FREQUENCY, two_pole(1e4, 10, 150e3))
    expected = 180 - np.degrees(np.arctan(unity / 10)) - np.degrees(np.arctan(unity / 150e3))
    assert abs(two_pole(1e4, 10, 150e3)[np.argmin(abs(FREQUENCY - unity))]) == pytest.approx(1, rel=0.02)
    assert margin == pytest.approx(expected, abs=0.2)
    assert 40 < margin < 70


def test_worst_margin_in_either_order(tmp_path):
    for pair in (((1000, 100, 10e6), (1000, 100, 200e3)), ((1000, 100, 200e3), (1000, 100, 10e6))):
        write(tmp_path, "top", two_pole(*pair[0]))
        write(tmp_path, "bottom", two_pole(*pair[1]))
        result = loopgain.figures(tmp_path)
        margins = [result["pm_top_deg"], result["pm_bottom_deg"]]
        assert result["pm_deg"] == pytest.approx(min(margins))
        assert max(margins) - min(margins) > 20


def test_positive_feedback_or_missing_input_fails(tmp_path):
    with pytest.raises(ValueError):
        loopgain.crossover(FREQUENCY, -two_pole(1000, 100, 10e6))
    with pytest.raises(ValueError):
        loopgain.crossover(FREQUENCY, two_pole(0.5, 100, 10e6))
    with pytest.raises(ValueError):
        loopgain.figures(tmp_path)
    (tmp_path / "loop_top.txt").write_text("1 2\n3 4\n")
    with pytest.raises(ValueError):
        loopgain.figures(tmp_path, codes=("top",))
