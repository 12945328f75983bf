import pytest

from measure import wiring

NETS = " ".join(wiring.BUDGET)


def netlist(tmp_path, lines):
    path = tmp_path / "core.spice"
    path.write_text(".subckt faiga_core " + NETS + "\n" + "\n".join(lines) + "\n.ends\n")
    return path


def grounded(extra=()):
    return [f"Cg{index} {net} gnd 1f" for index, net in enumerate(wiring.BUDGET)] + list(extra)


def test_totals_and_coupling(tmp_path):
    path = netlist(tmp_path, grounded(["Cx midp midn 0.25f", "Cy midn midp 0.5e-15", "Cz outp vcc 2f"]))
    result = wiring.figures(wiring.capacitors(path))
    assert result["midp_ff"] == pytest.approx(1.75)
    assert result["midn_ff"] == pytest.approx(1.75)
    assert result["midp_midn_ff"] == pytest.approx(0.75)
    assert result["outp_ff"] == pytest.approx(3.0)
    assert result["outp_outn_imbalance_ff"] == pytest.approx(2.0)
    assert result["efp_efn_ff"] == 0.0


def test_imbalance_is_the_same_in_both_orders(tmp_path):
    one = wiring.figures(wiring.capacitors(netlist(tmp_path, grounded(["Ca efp gnd 4f"]))))
    two = wiring.figures(wiring.capacitors(netlist(tmp_path, grounded(["Ca efn gnd 4f"]))))
    assert one["efp_efn_imbalance_ff"] == pytest.approx(4.0)
    assert two["efp_efn_imbalance_ff"] == pytest.approx(4.0)
    assert one["efp_ff"] == pytest.approx(5.0) and two["efn_ff"] == pytest.approx(5.0)


def test_suffixes():
    assert wiring.value("2.5f") == pytest.approx(2.5e-15)
    assert wiring.value("3p") == pytest.approx(3e-12)
    assert wiring.value("1e-15") == pytest.approx(1e-15)


def test_missing_net_fails(tmp_path):
    with pytest.raises(ValueError):
        wiring.figures(wiring.capacitors(netlist(tmp_path, ["Cg midp gnd 1f"])))


def test_garbled_value_and_empty_file_fail(tmp_path):
    with pytest.raises(ValueError):
        wiring.capacitors(netlist(tmp_path, grounded(["Cbad midp gnd lots"])))
    with pytest.raises(ValueError):
        wiring.capacitors(netlist(tmp_path, []))
    with pytest.raises(OSError):
        wiring.capacitors(tmp_path / "absent.spice")
