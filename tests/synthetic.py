import numpy as np

VDD = 1.8
VREF = 0.8
PERIOD = 25e-9
STEP = 0.05e-9


def ramp_wave(time, edges, levels, rise=0.3e-9):
    """Piecewise-constant levels joined by linear ramps that start at each edge."""
    wave = np.full_like(time, levels[0], dtype=float)
    for edge, before, after in zip(edges, levels[:-1], levels[1:]):
        share = np.clip((time - edge) / rise, 0, 1)
        inside = time >= edge
        wave[inside] = before + (after - before) * share[inside]
    return wave


def clock_edges(periods):
    edges, levels = [], [0.0]
    for n in range(periods):
        edges += [n * PERIOD, n * PERIOD + PERIOD / 2]
        levels += [VDD, 0.0]
    return edges, levels


def converter_record(vdiff_of_time, codes_of_sample, periods, track_delay=0.2e-9,
                     register_delay=0.3e-9):
    """A whole-converter waveform: clock, TRK, source EMF and DOUT bits.

    Sample n is taken at the falling clock edge of period n and its code appears
    register_delay after the next rising edge.
    """
    time = np.arange(0, periods * PERIOD + STEP / 2, STEP)
    edges, levels = clock_edges(periods)
    clock = ramp_wave(time, edges, levels)
    track = ramp_wave(time, [edge + track_delay for edge in edges], levels)
    vdiff = vdiff_of_time(time)

    data = {"time": time, "clk": clock, "trk": track,
            "vsp": 0.9 + vdiff / 2, "vsn": 0.9 - vdiff / 2}
    samples = periods - 1
    codes = [codes_of_sample(n) for n in range(samples)]
    load_times = [(n + 1) * PERIOD + register_delay for n in range(samples)]
    for bit in range(6):
        bit_levels = [0.0] + [VDD * ((code >> bit) & 1) for code in codes]
        data[f"dout{bit}"] = ramp_wave(time, load_times, bit_levels, rise=0.1e-9)
    return data


def write_wrdata(path, data):
    names = list(data)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(data[name] for name in names)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
