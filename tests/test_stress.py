import numpy as np
import pytest

from measure import stress

NETLIST = """
.subckt pair vcc gnd a b
XQ1 vcc a e1 gnd npn13G2 Nx=10 ; follower
XQ2 vcc b e2 gnd npn13G2
+ Nx=4
XM1 e1 vb gnd gnd sg13_hv_nmos w=1u l=0.5u
.ends pair
xdut vcc 0 in1 in2 pair
"""


def write_raw(path, names, table):
    header = "Title: test\nPlotname: Transient Analysis\nFlags: real\n"
    header += f"No. Variables: {len(names)}\nNo. Points: {table.shape[0]}\nVariables:\n"
    header += "".join(f"\t{index}\t{name}\tvoltage\n" for index, name in enumerate(names))
    path.write_bytes(header.encode() + b"Binary:\n" + table.astype("<f8").tobytes())


def case(tmp_path, first, second):
    (tmp_path / "run.sp").write_text(NETLIST)
    names = ["time", "v(vcc)", "v(xdut.e1)", "v(xdut.e2)"]
    table = np.array([[0, 3.3, 3.3 - first, 3.3 - second], [1e-9, 3.0, 3.0 - first / 2, 3.0 - second / 2]])
    write_raw(tmp_path / "stress.raw", names, table)
    return stress.vce_max([tmp_path / "run.sp"], tmp_path / "stress.raw")


@pytest.mark.parametrize("first, second, where", [(1.2, 1.5, "xdut.xq2"), (1.5, 1.2, "xdut.xq1")])
def test_largest_vce_in_either_order(tmp_path, first, second, where):
    peaks = case(tmp_path, first, second)
    assert peaks[0][0] == pytest.approx(1.5)
    assert peaks[0][1] == where
    assert len(peaks) == 2


def test_missing_node_fails(tmp_path):
    (tmp_path / "run.sp").write_text(NETLIST)
    write_raw(tmp_path / "stress.raw", ["time", "v(vcc)"], np.zeros((2, 2)))
    with pytest.raises(ValueError, match="xdut.e1"):
        stress.vce_max([tmp_path / "run.sp"], tmp_path / "stress.raw")


def test_garbled_raw_fails(tmp_path):
    (tmp_path / "run.sp").write_text(NETLIST)
    (tmp_path / "stress.raw").write_bytes(b"Title: x\nBinary:\n\x00\x01")
    with pytest.raises(ValueError):
        stress.vce_max([tmp_path / "run.sp"], tmp_path / "stress.raw")
