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
