import numpy as np
import pytest
import skrf

from measure import mu

FREQUENCY = np.linspace(1e7, 1e11, 11)


def two_port(s11, s12, s21, s22):
    s = np.zeros((len(FREQUENCY), 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1] = s11, s12, s21, s22
    return s


def test_matched_attenuator():
    value, k, delta = mu.mu_factor(two_port(0, 0.5, 0.5, 0))
    assert np.allclose(value, 4.0)
    assert np.allclose(delta, 0.25)


def test_reflection_gain_at_the_output_is_unstable():
    value, _, _ = mu.mu_factor(two_port(0, 0.01, 3.0, 1.1))
    assert np.all(value < 1)


def single_ended(s22_dd):
    mixed = np.zeros((len(FREQUENCY), 4, 4), dtype=complex)
    mixed[:, 1, 0] = 2.0
    mixed[:, 0, 1] = 0.01
    mixed[:, 1, 1] = s22_dd
    network = skrf.Network(frequency=skrf.Frequency.from_f(FREQUENCY, unit="hz"), s=mixed, z0=[100, 100, 25, 25])
    network.gmm2se(p=2, z0_se=50)
    assert np.allclose(network.z0, 50)
    return network.s


def write(path, s):
    columns = []
    for index in range(16):
        row, column = divmod(index, 4)
        columns += [FREQUENCY, s[:, row, column].real, s[:, row, column].imag]
    np.savetxt(path, np.column_stack(columns))


def test_differential_block_is_recovered():
    dd = mu.differential(FREQUENCY, single_ended(0.3))
    assert np.allclose(dd[:, 1, 0], 2.0)
    assert np.allclose(dd[:, 1, 1], 0.3)


@pytest.mark.parametrize("worse", [0, 1])
def test_least_mu_over_codes(tmp_path, worse):
    for code in (0, 1):
        write(tmp_path / f"sp_{code:02d}.txt", single_ended(0.9 if code == worse else 0.2))
    result = mu.figures(tmp_path, codes=(0, 1))
    assert result["code_at_mu_min"] == worse
    assert result["mu_min"] == pytest.approx(1 / (0.9 + 0.02), rel=1e-3)


def test_missing_or_short_file_fails(tmp_path):
    with pytest.raises(ValueError):
        mu.figures(tmp_path, codes=(0,))
    (tmp_path / "sp_00.txt").write_text("1 2 3\n")
    with pytest.raises(ValueError):
        mu.figures(tmp_path, codes=(0,))
