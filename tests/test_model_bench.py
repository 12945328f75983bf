import numpy as np
import pytest

from measure import model_bench as bench


def test_worst_difference_is_found_in_either_order():
    assert bench.worst_difference([1.0, 2.0, 3.0], [1.1, 2.6, 3.0]) == pytest.approx((0.6, 1))
    assert bench.worst_difference([1.1, 2.6, 3.0], [1.0, 2.0, 3.0]) == pytest.approx((0.6, 1))
    assert bench.worst_difference([0.0, 5.0], [-0.7, 5.2]) == pytest.approx((0.7, 0))


def test_worst_difference_refuses_unpaired_or_missing_gains():
    with pytest.raises(ValueError):
        bench.worst_difference([1.0, 2.0], [1.0])
    with pytest.raises(ValueError):
        bench.worst_difference([1.0, np.nan], [1.0, 2.0])


def test_echoed_values_are_read_by_index_and_field():
    text = "code 0 difference 0.06 level 2.97\ncode 0 gain 0.75\ncode 1 difference -0.01 level 2.98\n"
    assert bench.echoed(text, "code", "difference") == {0: 0.06, 1: -0.01}
    assert bench.echoed(text, "code", "gain") == {0: 0.75}
    with pytest.raises(ValueError):
        bench.complete(bench.echoed(text, "code", "gain"), 2, "gain")


def test_interpolation_follows_a_falling_sweep():
    difference = np.linspace(0.08, -0.2, 15)
    gain = 20 * np.log10(1 + 10 * (1 - np.tanh(difference / 0.05)))
    at = np.array([0.05, -0.013, -0.17])
    expected = 20 * np.log10(1 + 10 * (1 - np.tanh(at / 0.05)))
    assert bench.along(difference, gain, at) == pytest.approx(expected, abs=0.02)
    assert bench.along(difference[::-1], gain[::-1], at) == pytest.approx(expected, abs=0.02)


def test_a_code_outside_the_sweep_fails():
    with pytest.raises(ValueError):
        bench.along([0.0, 0.1, 0.2], [1.0, 2.0, 3.0], [0.25])


def test_noise_is_read_at_ten_gigahertz(tmp_path):
    frequency = np.logspace(9, 11, 21)
    density = 20e-9 * np.sqrt(frequency / 10e9)
    np.savetxt(tmp_path / "noise.txt", np.column_stack([frequency, density]))
    assert bench.noise_at(tmp_path / "noise.txt") == pytest.approx(20e-9, rel=1e-6)
    (tmp_path / "short.txt").write_text("1e9 1e-8\n")
    with pytest.raises(ValueError):
        bench.noise_at(tmp_path / "short.txt")
    with pytest.raises(ValueError):
        bench.noise_at(tmp_path / "missing.txt")


def test_includes_that_the_netlist_defines_are_left_out(tmp_path):
    (tmp_path / "cell.spice").write_text(".subckt cell a b\nr1 a b 1k\n.ends cell\n")
    (tmp_path / "top.spice").write_text(".include cell.spice\n.subckt top a\nxc a 0 cell\n.ends top\n")
    (tmp_path / "deck.sp").write_text("title\n.include top.spice\nv1 a 0 1\n.end\n")
    lines = bench.expand(tmp_path / "deck.sp", {"cell"})
    assert ".subckt top a" in lines and ".subckt cell a b" not in lines and ".end" not in lines
    assert ".subckt cell a b" in bench.expand(tmp_path / "deck.sp", set())


def test_a_deck_takes_its_code_list_and_refuses_a_missing_one(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "DECKS", tmp_path)
    (tmp_path / "codes.sp").write_text("title\n.control\nset codes = ( 0 1 2 )\nforeach code $codes\nend\n.endc\n.end\n")
    (tmp_path / "net.spice").write_text("")
    deck = bench.write_deck("codes", tmp_path, "h.spice", tmp_path / "net.spice", "codes_high", {"codes": [16, 31]})
    assert deck.name == "codes_high.sp"
    assert "set codes = ( 16 31 )" in deck.read_text().splitlines()
    with pytest.raises(ValueError):
        bench.write_deck("codes", tmp_path, "h.spice", tmp_path / "net.spice", "other", {"noise_codes": [0]})
