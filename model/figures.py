import math

import numpy as np

from gauge.spectrum import sndr_db
from model.converter import BITS, ModelError

SAMPLE_RATE = 40e6
RECORD = 4096
SIGNAL_BIN = 1983
LEVEL_DBFS = -1.0
RIPPLE_VPP = 0.03
RIPPLE_HZ = 3.125e6
RAMP_POINTS_PER_LSB = 4096
RAMP_REACH = 1.25


def sine_record(converter, points=RECORD, signal_bin=SIGNAL_BIN, level_dbfs=LEVEL_DBFS, ripple_vpp=RIPPLE_VPP,
                ripple_hz=RIPPLE_HZ, rng=None, sample_rate=SAMPLE_RATE, phase=0.3):
    """Codes of a coherent sine record at the given level, with the supply ripple on.

    rng switches on kT/C and comparator noise; None gives the noiseless converter."""
    if math.gcd(signal_bin, points) != 1:
        raise ModelError(f"bin {signal_bin} is not coherent with {points} points")
    amplitude = converter.cdac.vref * 10 ** (level_dbfs / 20)
    times = np.arange(points) / sample_rate
    source = amplitude * np.sin(2 * np.pi * signal_bin * np.arange(points) / points + phase)
    ripple = ripple_vpp / 2 * np.sin(2 * np.pi * ripple_hz * times)
    return converter.convert(converter.sample(source, ripple, rng), rng)


def sndr(converter, rng=None, **record):
    signal_bin = record.get("signal_bin", SIGNAL_BIN)
    return sndr_db(sine_record(converter, rng=rng, **record), signal_bin, BITS)


def linearity(converter, points_per_lsb=RAMP_POINTS_PER_LSB):
    """DNL and INL of the noiseless converter by the histogram of a uniform ramp.

    The ramp runs a quarter of the ideal full scale past each end. DNL is each code's count over the mean
    count of codes 1 to 62; INL is the sum of DNL up to the code's lower edge, against the line
    through the first and last transitions. Codes 0 and 63 are left out."""
    levels = 2 ** BITS
    reach = RAMP_REACH * converter.cdac.vref
    points = int(round(2 * reach / (2 * converter.cdac.vref / levels) * points_per_lsb))
    ramp = np.linspace(-reach, reach, points, endpoint=False)
    codes = converter.convert(ramp)
    counts = np.bincount(codes, minlength=levels).astype(float)
    inner = counts[1:levels - 1]
    if np.any(counts[[0, levels - 1]] == 0):
        raise ModelError("the ramp does not reach both end codes")
    dnl = inner / inner.mean() - 1
    inl = np.concatenate(([0.0], np.cumsum(dnl)[:-1]))
    return dnl, inl


def linearity_figures(converter, **ramp):
    dnl, inl = linearity(converter, **ramp)
    return float(np.max(np.abs(dnl))), float(np.max(np.abs(inl)))
