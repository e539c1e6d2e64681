import math

import numpy as np


class WaveformError(ValueError):
    pass


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error}") from error
    if len(lines) < 3:
        raise WaveformError(f"{path} holds no waveform")

    names = [name.lower() for name in lines[0]]
    if len(set(names)) != len(names):
        raise WaveformError(f"{path}: repeated column names")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} columns, expected {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError as error:
            raise WaveformError(f"{path}:{number}: {error}") from error
        if not all(math.isfinite(value) for value in row):
            raise WaveformError(f"{path}:{number}: value not finite")
        rows.append(row)

    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) < 0):
        raise WaveformError(f"{path}: time runs backwards")
    return {name: table[:, index] for index, name in enumerate(names)}


def column(data, name):
    key = name.lower()
    if key not in data:
        raise WaveformError(f"no column {name} (have {', '.join(sorted(data))})")
    return data[key]


def crossings(time, value, level, direction):
    """Times where value crosses level, rising (+1) or falling (-1), by linear interpolation."""
    if direction not in (1, -1):
        raise ValueError("direction is +1 or -1")
    above = value > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample(time, value, at):
    at = np.asarray(at, dtype=float)
    if at.size and (at.min() < time[0] or at.max() > time[-1]):
        raise WaveformError("sample time outside the record")
    return np.interp(at, time, value)


def read_codes(data, times, vdd, bits=6):
    """Output words at the given times; DOUT(bits-1) is the MSB. A bit near vdd/2 is an error."""
    codes = np.zeros(len(times), dtype=int)
    for bit in range(bits):
        level = sample(column(data, "time"), column(data, f"dout{bit}"), times)
        undecided = np.abs(level - vdd / 2) < 0.3 * vdd
        if np.any(undecided):
            raise WaveformError(f"dout{bit} undecided at {times[np.argmax(undecided)]:.4g} s")
        codes += (level > vdd / 2).astype(int) << bit
    return codes


def conversions(data, vdd, skip, count):
    """Input sampled at each falling CLK edge and the code read one period later.

    The sample instant is TRK's falling crossing after each falling CLK edge. The code of
    sample n is read at falling CLK edge n + 1, half a period after the register took it.
    """
    time = column(data, "time")
    clock_falls = crossings(time, column(data, "clk"), vdd / 2, -1)
    track_falls = crossings(time, column(data, "trk"), vdd / 2, -1)
    if len(clock_falls) < skip + count + 1:
        raise WaveformError(f"{len(clock_falls)} falling clock edges, need {skip + count + 1}")

    sampled = []
    for edge in clock_falls[skip:skip + count]:
        after = track_falls[track_falls >= edge]
        if not len(after):
            raise WaveformError(f"no TRK edge after the clock edge at {edge:.4g} s")
        sampled.append(after[0])
    sampled = np.array(sampled)

    emf = column(data, "vsp") - column(data, "vsn")
    vdiff = sample(time, emf, sampled)
    codes = read_codes(data, clock_falls[skip + 1:skip + count + 1], vdd)
    return sampled, vdiff, codes
