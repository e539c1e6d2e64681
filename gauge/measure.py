import numpy as np

from gauge.quantizer import ideal_code
from gauge.waveform import WaveformError, crossings


def code_errors(vdiff, codes, vref, bits=6):
    vdiff = np.asarray(vdiff, dtype=float)
    codes = np.asarray(codes)
    if vdiff.shape != codes.shape or not codes.size:
        raise ValueError("one code for each sampled input")
    return codes - ideal_code(vdiff, vref=vref, bits=bits)


def max_code_error(vdiff, codes, vref, bits=6):
    return int(np.max(np.abs(code_errors(vdiff, codes, vref, bits))))


def mean_power(time, supplies, start, stop):
    """Mean power delivered by bench sources, from (voltage, current) pairs.

    ngspice reports a source's current flowing into its positive terminal, so a source
    that delivers power shows a negative current.
    """
    if not supplies:
        raise ValueError("no supply given")
    if not time[0] <= start < stop <= time[-1]:
        raise WaveformError("power window outside the record")
    grid = np.linspace(start, stop, 20001)
    total = 0.0
    for voltage, current in supplies:
        power = -np.interp(grid, time, voltage) * np.interp(grid, time, current)
        total += np.trapezoid(power, grid) / (stop - start)
    return total


def decision_times(time, clock, positive, negative, vdd):
    """The last slice's decision in every conversion window, and the closing CLK edge.

    A window runs from a falling CLK edge to the next rising one. In each window exactly
    one of the two outputs must rise through vdd/2.
    """
    falls = crossings(time, clock, vdd / 2, -1)
    rises = crossings(time, clock, vdd / 2, 1)
    rise_p = crossings(time, positive, vdd / 2, 1)
    rise_n = crossings(time, negative, vdd / 2, 1)

    decided, closing = [], []
    for start in falls:
        later = rises[rises > start]
        if not len(later):
            break
        stop = later[0]
        in_p = rise_p[(rise_p > start) & (rise_p < stop)]
        in_n = rise_n[(rise_n > start) & (rise_n < stop)]
        if len(in_p) + len(in_n) != 1:
            raise WaveformError(
                f"window at {start:.4g} s: {len(in_p)} positive and {len(in_n)} negative decisions")
        decided.append(in_p[0] if len(in_p) else in_n[0])
        closing.append(stop)
    if not decided:
        raise WaveformError("no complete conversion window")
    return np.array(decided), np.array(closing)


def decision_margins(time, clock, positive, negative, vdd):
    decided, closing = decision_times(time, clock, positive, negative, vdd)
    return closing - decided
