import datetime

import pytest

from measure import plots

TODAY = datetime.date.today().isoformat()

CORE = ".subckt faiga_core vcc gnd bufp bufn outp outn vcas vctrl vcas2 vbn\nX0 a b c d sg13_hv_nmos\n{wire}.ends\n"
OTHER = ".subckt faiga_dac vcc gnd\nCw0 a gnd 1f\n.ends\n"


def signoff_folder(root, wire, report):
    folder = root / "faiga" / "spec" / "ac" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log.cmd").write_text("ngspice -b run.sp\n")
    (folder / "run.log").write_text("vn_in_nv = 3.4\n")
    (folder / "cells.spice").write_text(OTHER + CORE.format(wire=wire))
    if report:
        (root / "faiga" / "report.json").write_text("{}\n")
    return folder


@pytest.mark.parametrize(
    "wire, report, expected",
    [
        ("Cw0 basen efcol 1.7e-16\n", True, f"signoff run {TODAY}, tt, extracted core"),
        ("", True, f"signoff run {TODAY}, tt, schematic"),
        ("Cw0 basen efcol 1.7e-16\n", False, f"signoff sim {TODAY}, tt, extracted core"),
    ],
)
def test_signoff_runs_are_named(tmp_path, wire, report, expected):
    assert plots.source(signoff_folder(tmp_path, wire, report)) == expected


def test_block_run_is_the_schematic(tmp_path):
    folder = tmp_path / "codestep" / "slow_hot"
    folder.mkdir(parents=True)
    (folder / "figures.txt").write_text("emf_amplitude = 0.03\n")
    (folder / "run.log").write_text("emf_amplitude = 0.03\n")
    (folder / "run.sp").write_text("* codestep at slow_hot\n.include /work/circuits/faiga.spice\n")
    assert plots.source(folder) == f"run_block.sh {TODAY}, slow_hot, schematic core"


def test_unknown_or_incomplete_folder_fails(tmp_path):
    with pytest.raises(ValueError):
        plots.source(tmp_path)
    folder = signoff_folder(tmp_path, "", True)
    (folder / "cells.spice").write_text(OTHER)
    with pytest.raises(ValueError):
        plots.source(folder)
    (folder / "cells.spice").unlink()
    with pytest.raises(ValueError):
        plots.source(folder)
    (folder / "run.log").unlink()
    with pytest.raises(ValueError):
        plots.source(folder)
