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


def fitted_gain(vdiff, codes, vref, bits=6, minimum_points=8, minimum_span_lsb=8.0):
    """Slope of code against input in ideal codes per LSB, by least squares.

    Only codes clear of both ends take part, since a clipped code says nothing of the slope.
    """
    vdiff = np.asarray(vdiff, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if vdiff.shape != codes.shape or vdiff.ndim != 1:
        raise ValueError("one code for each sampled input")
    if not (np.all(np.isfinite(vdiff)) and np.all(np.isfinite(codes))):
        raise ValueError("record holds non-finite values")
    if vref <= 0:
        raise ValueError(f"vref must be positive: {vref}")

    lsb = 2 * vref / 2 ** bits
    inside = (codes > 0) & (codes < 2 ** bits - 1)
    x = vdiff[inside] / lsb
    y = codes[inside]
    if x.size < minimum_points:
        raise ValueError(f"{x.size} unclipped codes, at least {minimum_points} needed for a gain fit")
    if np.ptp(x) < minimum_span_lsb:
        raise ValueError(f"input spans {np.ptp(x):.2f} LSB, at least {minimum_span_lsb} needed for a gain fit")

    slope, intercept = np.polyfit(x, y, 1)
    return float(slope)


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


def threshold_code(bits_before, slice_number, bits=6):
    """Code of a conversion whose slice k came late: the bits decided before it, a 1 in its
    place and 0 in every later place."""
    if not 1 <= slice_number <= bits:
        raise ValueError(f"slice {slice_number} is outside 1 to {bits}")
    if len(bits_before) != slice_number - 1:
        raise ValueError(f"slice {slice_number} needs {slice_number - 1} bits before it, got {len(bits_before)}")
    code = 0
    for bit in bits_before:
        if bit not in (0, 1):
            raise ValueError(f"bit {bit!r} is not 0 or 1")
        code = (code << 1) | bit
    return ((code << 1) | 1) << (bits - slice_number)


def late_code_error(word, threshold, above):
    """Code error of a conversion whose slice sits within an LSB of its threshold.

    The true code is the threshold code above the threshold and one less below it. A register
    that takes the decisions in time gives one of the two, and a late conversion gives the
    threshold code.
    """
    truth = threshold if above else threshold - 1
    return abs(word - truth)


def rise_delays(time, clock, signal, vdd):
    """Delay from each falling CLK edge to the first rise of signal through vdd/2 before the next
    falling edge. Every complete window must hold a rise."""
    falls = crossings(time, clock, vdd / 2, -1)
    rises = crossings(time, signal, vdd / 2, 1)
    delays = []
    for start, stop in zip(falls[:-1], falls[1:]):
        inside = rises[(rises > start) & (rises < stop)]
        if not len(inside):
            raise WaveformError(f"window at {start:.4g} s: no rising edge")
        delays.append(inside[0] - start)
    if not delays:
        raise WaveformError("no complete conversion window")
    return np.array(delays)
