import numpy as np
import pytest

from measure import thd

TONE = 2e9


def tone(amplitude, second=0.0, third=0.0):
    time = np.linspace(0, 10e-9, 20001)
    phase = 2 * np.pi * TONE * time
    return time, amplitude * (np.sin(phase) + second * np.sin(2 * phase) + third * np.cos(3 * phase))


def test_known_distortion():
    time, signal = tone(0.2, second=0.01, third=0.01)
    amplitudes = thd.harmonics(time, signal, TONE)
    assert 2 * amplitudes[0] == pytest.approx(0.4, rel=1e-3)
    assert thd.thd_dbc(amplitudes) == pytest.approx(10 * np.log10(2e-4), abs=0.1)


def test_output_level_window(tmp_path):
    for code, amplitude in (("top", 0.2), ("mid", 0.2), ("bottom", 0.3)):
        time, signal = tone(amplitude, second=0.001)
        np.savetxt(tmp_path / f"thd_{code}.txt", np.column_stack([time, signal]))
    with pytest.raises(ValueError, match="bottom"):
        thd.figures(tmp_path, TONE, 0.4, 0.05)
    result = thd.figures(tmp_path, TONE, 0.4, 0.05, codes=("top", "mid"))
    assert result["thd_top_dbc"] == pytest.approx(-60, abs=0.2)


def test_short_or_missing_input_fails(tmp_path):
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(ValueError):
        thd.harmonics(time, np.sin(2 * np.pi * TONE * time), TONE)
    with pytest.raises(ValueError):
        thd.figures(tmp_path, TONE, 0.4, 0.05)
