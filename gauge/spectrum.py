import math

import numpy as np

FLOOR_DBFS = -300.0


def _record(codes, bits):
    record = np.asarray(codes, dtype=float)
    if record.ndim != 1:
        raise ValueError("a record is one-dimensional")
    if record.size < 8:
        raise ValueError(f"record of {record.size} points is too short (at least 8)")
    if not np.all(np.isfinite(record)):
        raise ValueError("record holds non-finite values")
    top = 2 ** bits - 1
    if record.min() < 0 or record.max() > top:
        raise ValueError(f"record holds codes outside 0 .. {top}")
    return record


def _power(record):
    # one-sided mean-square power per bin; the Nyquist bin of an even record is not doubled
    n = record.size
    spectrum = np.fft.rfft(record - record.mean())
    power = np.abs(spectrum) ** 2 / n ** 2
    power[1:] *= 2
    if n % 2 == 0:
        power[-1] /= 2
    power[0] = 0.0
    return power


def _full_scale(bits):
    return (2 ** (bits - 1)) ** 2 / 2


def spectrum_dbfs(codes, bits=6):
    power = _power(_record(codes, bits)) / _full_scale(bits)
    with np.errstate(divide="ignore"):
        level = 10 * np.log10(power)
    return np.maximum(level, FLOOR_DBFS)


def _fold(index, n):
    if isinstance(index, bool) or not isinstance(index, (int, np.integer)):
        raise ValueError(f"bin must be an integer: {index!r}")
    index = int(index) % n
    return n - index if index > n // 2 else index


def sndr_db(codes, signal_bin, bits=6):
    record = _record(codes, bits)
    n = record.size
    if isinstance(signal_bin, bool) or not isinstance(signal_bin, (int, np.integer)):
        raise ValueError(f"signal bin must be an integer: {signal_bin!r}")
    if not 0 < signal_bin <= n // 2:
        raise ValueError(f"signal bin {signal_bin} outside 1 .. {n // 2}")
    power = _power(record)
    signal = power[signal_bin]
    error = power[1:].sum() - signal
    if signal <= 0:
        raise ValueError("no power in the signal bin")
    if error <= 0:
        return math.inf
    return float(10 * math.log10(signal / error))


def tone_dbfs(codes, bins, bits=6):
    record = _record(codes, bits)
    n = record.size
    folded = [_fold(index, n) for index in bins]
    if not folded:
        raise ValueError("no bins named")
    if 0 in folded:
        raise ValueError("a named bin folds onto DC, which is removed")
    level = spectrum_dbfs(record, bits)
    return float(max(level[index] for index in folded))
