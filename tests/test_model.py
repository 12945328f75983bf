from pathlib import Path

import numpy as np
import pytest

from measure import icarus, model, psd, settle, tone

PARAMS = Path(__file__).parent / "cases" / "model.params"


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    return icarus.compile_model(tmp_path_factory.mktemp("model"))


@pytest.fixture(scope="module")
def values():
    return model.read(PARAMS)


def test_formula_known_points(values):
    code = 7
    f0 = values["f0_ghz"][code] * 1e9
    assert model.section(values, code, f0) == pytest.approx(-1j * values["q"][code])
    low = model.response(values, code, 1e3)
    assert abs(low) == pytest.approx(values["gain"][code] * 10 ** (values["thermal_db"][code] / 20), rel=1e-6)
    corner = 1 / (2 * np.pi * values["thermal_ns"][code] * 1e-9)
    k = 10 ** (values["thermal_db"][code] / 20)
    thermal = model.response(values, code, corner) / model.section(values, code, corner) / values["gain"][code]
    assert abs(thermal) == pytest.approx(np.sqrt((k ** 2 + 1) / 2), rel=1e-9)


def tone_run(bench, tmp_path, code, frequency, ns=12):
    time, output = icarus.run(bench, PARAMS, tmp_path / "tone.txt", code, ns, tone=(0.01, frequency / 1e9),
                              sample_ps=0.5, from_ns=2)
    return tone.gain_phase(time, 0.01 * np.sin(2 * np.pi * frequency * time), output, frequency)


@pytest.mark.parametrize("code", [31, 0])
def test_gain_at_1ghz_follows_the_formula(bench, values, tmp_path, code):
    gain, _ = tone_run(bench, tmp_path, code, 1e9)
    assert gain == pytest.approx(20 * np.log10(abs(model.response(values, code, 1e9))), abs=0.05)


@pytest.mark.parametrize("frequency", [1e9, 10e9, 20e9])
def test_gain_and_phase_follow_the_formula(bench, values, tmp_path, frequency):
    gain, phase = tone_run(bench, tmp_path, 16, frequency)
    expected = model.response(values, 16, frequency)
    assert gain == pytest.approx(20 * np.log10(abs(expected)), abs=0.05)
    assert (phase - np.degrees(np.angle(expected)) + 180) % 360 - 180 == pytest.approx(0, abs=1)


def test_long_step_shows_the_thermal_tail(bench, values, tmp_path):
    source = tmp_path / "step.txt"
    icarus.write_input(source, [0, 1e-9, 1.01e-9, 1], [0, 0, 1e-3, 1e-3])
    time, output = icarus.run(bench, PARAMS, tmp_path / "step_out.txt", 16, 41, sample_ps=10, input_file=source)
    gain, k = values["gain"][16], 10 ** (values["thermal_db"][16] / 20)
    tau = values["thermal_ns"][16] * 1e-9
    start = 1.005e-9 + values["delay_ps"][16] * 1e-12
    for at in (1.3e-9, 6e-9, 16e-9, 40e-9):
        expected = gain * (1 + (k - 1) * (1 - np.exp(-(at - start) / tau)))
        assert np.interp(at, time, output) / 1e-3 == pytest.approx(expected, rel=2e-3)
    settled_db = 20 * np.log10(np.interp(40e-9, time, output) / 1e-3 / gain)
    assert settled_db == pytest.approx(values["thermal_db"][16], abs=0.01)


def test_output_noise_density_at_10ghz(bench, values, tmp_path):
    code = 31
    time, output = icarus.run(bench, PARAMS, tmp_path / "noise.txt", code, 100, noise=1, seed=2,
                              sample_ps=0.5, from_ns=1)
    expected = values["noise_nv"][code] * 1e-9 * abs(model.section(values, code, 10e9))
    assert psd.density(time, output, 10e9, 4e9, 1e-9) == pytest.approx(expected, rel=0.1)


def test_noise_off_and_power_down_are_silent(bench, tmp_path):
    _, output = icarus.run(bench, PARAMS, tmp_path / "quiet.txt", 31, 3, noise=0)
    assert np.all(output == 0)
    _, output = icarus.run(bench, PARAMS, tmp_path / "down.txt", 31, 3, noise=1, pd_until_ns=5)
    assert np.all(output == 0)


def test_wake_up_reads_back_with_the_bench_measurement(bench, values, tmp_path):
    time, output = icarus.run(bench, PARAMS, tmp_path / "wake.txt", 0, 200, tone=(0.2, 1), sample_ps=5,
                              pd_until_ns=20)
    settle_time, _ = settle.settle_time(time, output, 1e9, 20e-9)
    assert settle_time * 1e9 == pytest.approx(values["wake_ns"], abs=1)
    assert settle.overshoot(time, output, 1e9, 20e-9) == pytest.approx(values["overshoot_db"], abs=0.002)
    assert np.all(output[time < 20e-9] == 0)


def edited(tmp_path, change):
    lines = PARAMS.read_text().splitlines()
    path = tmp_path / "edited.params"
    path.write_text("\n".join(change(lines)) + "\n")
    return path


@pytest.mark.parametrize("change", [
    lambda lines: [line for line in lines if not line.startswith("q.7 ")],
    lambda lines: [line for line in lines if not line.startswith("wake_ns ")],
    lambda lines: lines + ["gain.32 1.0"],
    lambda lines: lines + ["gain.3 1.0"],
    lambda lines: [line.replace("f0_ghz.5 ", "f0_ghz.5 3x") for line in lines],
    lambda lines: [line + " 2" if line.startswith("noise_nv.9 ") else line for line in lines],
], ids=["missing code key", "missing scalar", "unknown key", "twice", "garbled number", "extra word"])
def test_bad_parameter_files_fail(bench, tmp_path, change):
    params = edited(tmp_path, change)
    with pytest.raises(ValueError):
        model.read(params)
    with pytest.raises(RuntimeError, match="FATAL"):
        icarus.run(bench, params, tmp_path / "out.txt", 31, 1)


def test_empty_or_garbled_output_fails(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text("")
    with pytest.raises(ValueError):
        icarus.load(path)
    path.write_text("0.0 0.0\n1e-12 0.5\n2e-12 x\n")
    with pytest.raises(ValueError):
        icarus.load(path)
    path.write_text("0.0 0.0\n1e-12 0.5\n")
    assert icarus.load(path)[1][1] == 0.5


def test_missing_file_tool_or_finite_output_fails(bench, tmp_path, monkeypatch):
    with pytest.raises(RuntimeError, match="cannot open"):
        icarus.run(bench, tmp_path / "absent.params", tmp_path / "out.txt", 31, 1)
    source = tmp_path / "huge.txt"
    icarus.write_input(source, [0, 1e-9], [0, 1e308])
    with pytest.raises(RuntimeError, match="finite"):
        icarus.run(bench, PARAMS, tmp_path / "out.txt", 31, 1, input_file=source)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RuntimeError, match="iverilog"):
        icarus.compile_model(tmp_path / "again")
