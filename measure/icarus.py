import shutil
import subprocess
from pathlib import Path

import numpy as np

from measure.data import load_columns

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "model" / "faiga.sv", ROOT / "model" / "drive.sv"]


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise RuntimeError(f"{name} is not on the PATH")
    return path


def compile_model(folder):
    """Builds the drive bench into folder/drive.vvp and returns its path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    executable = folder / "drive.vvp"
    result = subprocess.run(
        [tool("iverilog"), "-g2012", "-o", str(executable), *map(str, SOURCES)],
        capture_output=True, text=True)
    if result.returncode != 0 or not executable.exists():
        raise RuntimeError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return executable


def write_input(path, time, volts):
    """Piecewise-linear differential input for +input."""
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    if time.shape != volts.shape or time.size < 2 or np.any(np.diff(time) <= 0):
        raise ValueError("the input needs two or more points at rising times")
    np.savetxt(path, np.column_stack([time, volts]), fmt="%.12e")


def run(executable, params, out, code, ns, noise=0, seed=1, sample_ps=1.0, from_ns=0.0,
        tone=None, input_file=None, pd_until_ns=None, timeout=300):
    """One drive run; tone is (peak differential volts, GHz). Returns time and vd_out."""
    out = Path(out)
    out.unlink(missing_ok=True)
    arguments = [f"+params={Path(params).resolve()}", f"+out={out.resolve()}", f"+code={code}", f"+ns={ns:.12g}",
                 f"+noise={noise}", f"+seed={seed}", f"+sample_ps={sample_ps:.12g}", f"+from_ns={from_ns:.12g}"]
    if tone is not None:
        arguments += [f"+tone_v={tone[0]:.12g}", f"+tone_ghz={tone[1]:.12g}"]
    if input_file is not None:
        arguments.append(f"+input={Path(input_file).resolve()}")
    if pd_until_ns is not None:
        arguments.append(f"+pd_until_ns={pd_until_ns:.12g}")
    result = subprocess.run([tool("vvp"), "-n", str(executable), *arguments],
                            capture_output=True, text=True, timeout=timeout)
    log = result.stdout + result.stderr
    # vvp exits 0 after some run-time errors, so its log is read as well
    if result.returncode != 0 or "ERROR" in log or "FATAL" in log:
        raise RuntimeError(f"vvp failed with exit code {result.returncode}:\n{log}")
    return load(out)


def load(path):
    """Time and vd_out columns of a drive run."""
    if not Path(path).is_file() or Path(path).stat().st_size == 0:
        raise ValueError(f"{path}: the run wrote no output")
    table = load_columns(path, 2, min_rows=2)
    return table[:, 0], table[:, 1]
