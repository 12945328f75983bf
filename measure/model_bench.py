import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

from measure import icarus, psd, settle, tone
from measure.data import load_columns, load_waves, print_figures
from measure.fit import fit_poles, fit_thermal, second_order, thermal

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
CODES = range(32)
SWEEP_POINTS = 27
STEP_POINTS = (1, 6, 12, 18)
STEP_START = 0.52e-9
RELEASE = 2e-9
NOISE_AT = 10e9
TONE_V = 0.01
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|"
                        r"no such command|is not a valid|undefined parameter|unable to open", re.I)


def subcircuits(path):
    return set(re.findall(r"(?im)^\.subckt\s+(\S+)", Path(path).read_text()))


def expand(path, defined):
    """Deck lines with includes written out, except circuit files whose subcircuits the netlist defines."""
    lines = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            target = (Path(path).parent / words[1].strip("\"'")).resolve()
            names = subcircuits(target)
            if names and names <= defined:
                continue
            lines += expand(target, defined)
        elif words and words[0].lower() == ".end":
            continue
        else:
            lines.append(line)
    return lines


def write_deck(name, folder, header, netlist, tag=None, lists=None):
    """The deck written out for one run; lists replaces the deck's 'set NAME = ( ... )' lines."""
    body = expand(DECKS / f"{name}.sp", subcircuits(netlist))
    for variable, values in (lists or {}).items():
        pattern = re.compile(rf"^set {variable} = \(.*\)$")
        hits = [index for index, line in enumerate(body) if pattern.match(line)]
        if len(hits) != 1:
            raise ValueError(f"{name}.sp: expected one list {variable}, found {len(hits)}")
        body[hits[0]] = f"set {variable} = ( {' '.join(str(value) for value in values)} )"
    text = [body[0], f".include {header}", f".include {netlist}", *body[1:], ".end"]
    deck = Path(folder) / f"{tag or name}.sp"
    deck.write_text("\n".join(text) + "\n")
    return deck


def simulate(*decks):
    """Runs the decks side by side, each in one ngspice process; any error line or a failed run raises."""
    runs = []
    for deck in decks:
        # stderr goes to its own file, because its notes can land in the middle of an echoed line
        out, err = open(deck.with_suffix(".log"), "w"), open(deck.with_suffix(".err"), "w")
        runs.append((deck, subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=out, stderr=err),
                     out, err))
    texts, failures = [], []
    for deck, run, out, err in runs:
        code = run.wait()
        out.close()
        err.close()
        text = deck.with_suffix(".log").read_text()
        errors = [line for line in (text + deck.with_suffix(".err").read_text()).splitlines()
                  if ERROR_LINE.search(line)]
        if code != 0 or errors:
            failures.append(f"{deck.name} failed: {(errors or ['exit code %d' % code])[:3]}")
        texts.append(text)
    if failures:
        raise RuntimeError("; ".join(failures))
    return "\n".join(texts)


def echoed(text, key, field):
    """{index: value} of the lines 'key INDEX ... field VALUE' that a deck echoed."""
    found = {}
    for match in re.finditer(rf"(?m)^{key} (\d+) .*?\b{field} (\S+)", text):
        found[int(match[1])] = float(match[2])
    return found


def complete(values, count, what):
    if sorted(values) != list(range(count)) or not np.all(np.isfinite(list(values.values()))):
        raise ValueError(f"{what}: expected {count} finite values, found {len(values)}")
    return np.array([values[index] for index in range(count)])


def load_sweep_ac(path):
    """Frequency and the complex vin, vbuf and vout of one sweep point."""
    table = load_columns(path, 9)
    vectors = [table[:, 3 * index + 1] + 1j * table[:, 3 * index + 2] for index in range(3)]
    return table[:, 0], vectors


def noise_at(path, frequency=NOISE_AT):
    table = load_columns(path, 2, min_rows=3)
    if not table[0, 0] <= frequency <= table[-1, 0]:
        raise ValueError(f"{path}: {frequency:g} Hz lies outside the noise sweep")
    return float(np.exp(np.interp(np.log(frequency), np.log(table[:, 0]), np.log(table[:, 1]))))


def sweep(folder, text):
    """Per sweep point: control difference, 1 GHz gain of buffer and core, and the fitted poles."""
    difference = complete(echoed(text, "point", "difference"), SWEEP_POINTS, "sweep difference")
    gain_db, f0, q, delay = [], [], [], []
    for point in range(SWEEP_POINTS):
        frequency, (vin, vbuf, vout) = load_sweep_ac(folder / f"ac_{point}.txt")
        if not np.isclose(frequency[0], 1e9):
            raise ValueError("the sweep's AC does not start at 1 GHz")
        buffer_gain = vbuf / vin
        core_gain = vout / vbuf
        response = buffer_gain * core_gain
        gain_db.append(20 * np.log10(abs(response[0])))
        pole, quality, lag, _ = fit_poles(frequency, response)
        f0.append(pole)
        q.append(quality)
        delay.append(lag)
    return difference, np.array(gain_db), np.array(f0), np.array(q), np.array(delay)


def tails(folder, difference):
    """Thermal step and time constant at the step points, by their control difference."""
    points, steps, taus = [], [], []
    for point in STEP_POINTS:
        time, (vin, vout) = load_waves(folder / f"step_{point}.txt", 2)
        step_db, tau, _ = fit_thermal(time, vout / max(abs(vin[-1]), 1e-12), STEP_START)
        points.append(difference[point])
        steps.append(step_db)
        taus.append(tau)
    return np.array(points), np.array(steps), np.array(taus)


def along(x, y, at):
    """Monotone interpolation of y against x, which may run either way; no extrapolation."""
    order = np.argsort(x)
    x, y = np.asarray(x)[order], np.asarray(y)[order]
    if np.any(np.diff(x) <= 0):
        raise ValueError("control difference repeats within the sweep")
    at = np.asarray(at)
    if at.min() < x[0] or at.max() > x[-1]:
        raise ValueError("a code's control difference lies outside the sweep")
    return PchipInterpolator(x, y)(at)


def clamp_along(x, y, at):
    """Linear interpolation held at the ends, for the few thermal points."""
    order = np.argsort(x)
    return np.interp(at, np.asarray(x)[order], np.asarray(y)[order])


def parameters(folder, blocks_text, vdd):
    """Model parameters composed from the block runs."""
    difference = complete(echoed(blocks_text, "code", "difference"), 32, "code difference")
    level = complete(echoed(blocks_text, "code", "level"), 32, "code level")
    sweep_difference, sweep_gain, sweep_f0, sweep_q, sweep_delay = sweep(folder, blocks_text)
    gain_db = along(sweep_difference, sweep_gain, difference)
    f0 = along(sweep_difference, sweep_f0, difference)
    q = along(sweep_difference, sweep_q, difference)
    delay = along(sweep_difference, sweep_delay, difference)
    tail_difference, tail_step, tail_tau = tails(folder, sweep_difference)
    step_db = clamp_along(tail_difference, tail_step, difference)
    tau = clamp_along(tail_difference, tail_tau, difference)

    time, (vout, common) = load_waves(folder / "wakeup.txt", 2)
    wake, _ = settle.settle_time(time, vout, 1e9, RELEASE)
    overshoot = max(settle.overshoot(time, vout, 1e9, RELEASE), 0.0)
    asleep = float(np.interp(RELEASE - 1e-9, time, common))

    values = {"cm_drop_v": vdd - float(level.mean()), "cm_pd_drop_v": vdd - asleep,
              "wake_ns": wake * 1e9, "overshoot_db": overshoot}
    per_code = {}
    for code in CODES:
        shape = second_order(1e9, f0[code], q[code], delay[code]) * thermal(1e9, step_db[code], tau[code])
        noise = noise_at(folder / f"noise_{code}.txt")
        per_code[code] = {
            "gain": 10 ** (gain_db[code] / 20) / abs(shape),
            "f0_ghz": f0[code] / 1e9,
            "q": q[code],
            "delay_ps": delay[code] * 1e12,
            "thermal_db": step_db[code],
            "thermal_ns": tau[code] * 1e9,
            "noise_nv": noise / abs(second_order(NOISE_AT, f0[code], q[code], 0.0)) * 1e9,
        }
    return values, per_code, gain_db, difference


def write_parameters(path, values, per_code, source):
    lines = [f"# written by python3 -m measure.model_bench, {source}"]
    lines += [f"{name} {value:.6g}" for name, value in values.items()]
    for code, entries in per_code.items():
        lines += [f"{name}.{code} {value:.6g}" for name, value in entries.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def worst_difference(model_db, macro_db):
    """Largest absolute gain difference and the code where it falls."""
    model_db, macro_db = np.asarray(model_db, float), np.asarray(macro_db, float)
    if model_db.shape != macro_db.shape or model_db.size == 0 or not np.all(np.isfinite(model_db - macro_db)):
        raise ValueError("model and macro gains do not pair up")
    error = np.abs(model_db - macro_db)
    code = int(np.argmax(error))
    return float(error[code]), code


def model_gains(executable, params, folder):
    """Gain in dB of the model at 1 GHz at every code, noise off."""
    gains = []
    for code in CODES:
        time, output = icarus.run(executable, params, folder / "tone.txt", code, ns=6, sample_ps=1.0, from_ns=2,
                                  tone=(TONE_V, 1.0))
        gains.append(20 * np.log10(abs(tone.amplitude(time, output, 1e9)) / TONE_V))
    return np.array(gains)


def model_noise(executable, params, folder, code):
    """Output noise density of the model at 10 GHz with no input, fixed seed."""
    time, output = icarus.run(executable, params, folder / "noise.txt", code, ns=82, noise=1, seed=1,
                              sample_ps=1.0, from_ns=1)
    return psd.density(time, output, NOISE_AT, band=4e9, segment=1e-9)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")

    # the block and macro runs go side by side, each code list in two halves
    low, high = list(CODES[:16]), list(CODES[16:])
    blocks = [write_deck("codes", folder, header, netlist, "codes_low", {"codes": low}),
              write_deck("codes", folder, header, netlist, "codes_high", {"codes": high}),
              write_deck("sweep", folder, header, netlist), write_deck("steps", folder, header, netlist),
              write_deck("wake", folder, header, netlist)]
    macro = [write_deck("macro", folder, header, netlist, "macro_low", {"codes": low, "noise_codes": [0]}),
             write_deck("macro", folder, header, netlist, "macro_high", {"codes": high, "noise_codes": [31]})]
    text = simulate(*blocks, *macro)
    values, per_code, composed_db, difference = parameters(folder, text, vdd)
    write_parameters(folder / "faiga.params", values, per_code, f"model bench at {corner}")
    macro_db = 20 * np.log10(complete(echoed(text, "code", "gain"), 32, "macro gain"))

    executable = icarus.compile_model(folder / "model")
    params = folder / "faiga.params"
    model_db = model_gains(executable, params, folder / "model")

    figures = {}
    figures["gain_error_db"], figures["gain_error_code"] = worst_difference(model_db, macro_db)
    figures["composed_error_db"], figures["composed_error_code"] = worst_difference(composed_db, macro_db)
    figures["difference_bottom_mv"] = difference[0] * 1e3
    figures["difference_top_mv"] = difference[31] * 1e3
    figures["wake_ns"] = values["wake_ns"]
    figures["overshoot_db"] = values["overshoot_db"]
    figures["noise_macro_bottom_nv"] = noise_at(folder / "noise_macro_0.txt") * 1e9
    figures["noise_macro_top_nv"] = noise_at(folder / "noise_macro_31.txt") * 1e9
    figures["noise_model_bottom_nv"] = model_noise(executable, params, folder / "model", 0) * 1e9
    figures["noise_model_top_nv"] = model_noise(executable, params, folder / "model", 31) * 1e9
    np.savetxt(folder / "gain_codes.txt", np.column_stack([list(CODES), macro_db, model_db, composed_db]),
               header="code macro_db model_db composed_db", fmt="%.6g")
    print_figures(figures)


if __name__ == "__main__":
    sys.exit(main())
