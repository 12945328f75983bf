import numpy as np
import pytest
import skrf

from measure import return_loss

FREQUENCY = np.logspace(7, 11, 41)


def write_code(path, sdd11, sdd22, frequency=FREQUENCY):
    mixed = np.zeros((len(frequency), 4, 4), dtype=complex)
    mixed[:, 0, 0] = sdd11
    mixed[:, 1, 1] = sdd22
    mixed[:, 1, 0] = 2.0
    mixed[:, 0, 1] = 0.01
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=mixed, z0=[100, 100, 25, 25])
    network.gmm2se(p=2, z0_se=50)
    columns = []
    for index in range(16):
        row, column = divmod(index, 4)
        columns += [frequency, network.s[:, row, column].real, network.s[:, row, column].imag]
    np.savetxt(path, np.column_stack(columns))


def rising(frequency=FREQUENCY):
    """|S| rising 10 dB a decade from -30 dB at 1 GHz."""
    return 10 ** ((-30 + 10 * np.log10(frequency / 1e9)) / 20)


def test_band_edge_is_interpolated_and_higher_frequencies_ignored():
    value, at = return_loss.worst(FREQUENCY, 20 * np.log10(rising()))
    assert value == pytest.approx(-30 + 10 * np.log10(20), abs=1e-6)
    assert at == 20e9


def test_known_reflections(tmp_path):
    sdd11 = np.full(len(FREQUENCY), 0.1)
    sdd11[np.argmin(np.abs(FREQUENCY - 1e10))] = 0.2
    sdd11[FREQUENCY > 3e10] = 0.7
    for code in (31, 16, 0):
        write_code(tmp_path / f"sp_{code:02d}.txt", sdd11, rising())
    result = return_loss.figures(tmp_path)
    assert result["sdd11_top_db"] == pytest.approx(20 * np.log10(0.2), abs=1e-6)
    assert result["sdd11_worst_ghz"] == pytest.approx(10, rel=1e-6)
    assert result["sdd22_bottom_db"] == pytest.approx(-30 + 10 * np.log10(20), abs=1e-6)


@pytest.mark.parametrize("worse", [31, 0])
def test_worst_code_is_reported(tmp_path, worse):
    for code in (31, 16, 0):
        level = 0.9 if code == worse else 0.5
        write_code(tmp_path / f"sp_{code:02d}.txt", np.full(len(FREQUENCY), 0.1), np.full(len(FREQUENCY), level))
    result = return_loss.figures(tmp_path)
    assert result["sdd22_worst_code"] == worse
    assert result["sdd22_worst_db"] == pytest.approx(20 * np.log10(0.9), abs=1e-6)
    assert result["sdd11_worst_db"] == pytest.approx(-20, abs=1e-6)


def test_missing_code_or_short_sweep_fails(tmp_path):
    for code in (31, 16):
        write_code(tmp_path / f"sp_{code:02d}.txt", np.full(len(FREQUENCY), 0.1), rising())
    with pytest.raises(ValueError):
        return_loss.figures(tmp_path)
    short = np.logspace(7, 10, 31)
    write_code(tmp_path / "sp_00.txt", np.full(len(short), 0.1), rising(short), frequency=short)
    with pytest.raises(ValueError):
        return_loss.figures(tmp_path)
