import numpy as np
from scipy import signal as dsp

from measure.tone import uniform_step


def density(time, record, frequency, band, segment, min_segments=8):
    """One-sided noise density in V/rtHz, Welch with a Hann window, averaged over frequency +- band/2."""
    step = uniform_step(time)
    record = np.asarray(record, float)
    if record.shape != np.shape(time) or not np.all(np.isfinite(record)):
        raise ValueError("the record does not match its time points or is not finite")
    length = int(round(segment / step))
    if length < 16 or record.size < length * (min_segments + 1) // 2:
        raise ValueError(f"the record is too short for {min_segments} segments of {segment:g} s")
    bins, power = dsp.welch(record, fs=1 / step, window="hann", nperseg=length, noverlap=length // 2,
                            detrend="constant", scaling="density", return_onesided=True)
    inside = np.abs(bins - frequency) <= band / 2
    if not np.any(inside) or frequency + band / 2 > bins[-1] or frequency - band / 2 <= 0:
        raise ValueError("the band lies outside the record's spectrum or holds no bin")
    return float(np.sqrt(np.mean(power[inside])))
