from pathlib import Path

import numpy as np

FIELDS = ("gain", "f0_ghz", "q", "delay_ps", "thermal_db", "thermal_ns", "noise_nv")
SCALARS = ("cm_drop_v", "cm_pd_drop_v", "wake_ns", "overshoot_db")
CODES = 32


def read(path):
    """The model's parameter file as {name: value}, with per-code fields as arrays of 32."""
    text = Path(path).read_text()
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("#") or not line.strip():
            continue
        words = line.split()
        if len(words) != 2:
            raise ValueError(f"{path}:{number}: not a name and a number")
        try:
            value = float(words[1])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number") from None
        if not np.isfinite(value):
            raise ValueError(f"{path}:{number}: not a finite number")
        if words[0] in values:
            raise ValueError(f"{path}:{number}: {words[0]} given twice")
        values[words[0]] = value
    expected = list(SCALARS) + [f"{field}.{code}" for field in FIELDS for code in range(CODES)]
    unknown = set(values) - set(expected)
    missing = [name for name in expected if name not in values]
    if unknown or missing:
        raise ValueError(f"{path}: unknown {sorted(unknown)[:3]}, missing {missing[:3]}")
    result = {name: values[name] for name in SCALARS}
    for field in FIELDS:
        result[field] = np.array([values[f"{field}.{code}"] for code in range(CODES)])
    return result


def title(path):
    """First comment line of a parameter file, which names its generator."""
    first = Path(path).read_text().splitlines()[:1]
    if not first or not first[0].startswith("#"):
        raise ValueError(f"{path}: the first line is not a comment")
    return first[0].lstrip("#").strip()


def response(params, code, frequency):
    """The model's transfer at frequency in Hz: gain, delay, thermal pair and two-pole section."""
    s = 2j * np.pi * np.asarray(frequency, float)
    tau = params["thermal_ns"][code] * 1e-9
    k = 10 ** (params["thermal_db"][code] / 20)
    thermal = (k + s * tau) / (1 + s * tau)
    return params["gain"][code] * np.exp(-s * params["delay_ps"][code] * 1e-12) * thermal * section(params, code, frequency)


def section(params, code, frequency):
    s = 2j * np.pi * np.asarray(frequency, float)
    w0 = 2 * np.pi * params["f0_ghz"][code] * 1e9
    return w0 ** 2 / (s ** 2 + s * w0 / params["q"][code] + w0 ** 2)
