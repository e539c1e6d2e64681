import numpy as np

from gauge.spectrum import tone_dbfs


def ideal_code(vdiff, vref=0.8, bits=6):
    value = np.asarray(vdiff, dtype=float)
    if not np.all(np.isfinite(value)):
        raise ValueError("input holds non-finite values")
    if vref <= 0:
        raise ValueError(f"vref must be positive: {vref}")

    # scale to the full range first, so the code edges fall on exact binary fractions
    levels = 2 ** bits
    code = np.floor((value + vref) / (2 * vref) * levels)
    code = np.clip(code, 0, levels - 1).astype(int)
    return int(code) if code.ndim == 0 else code


def quiet_phase(n=64, signal_bin=7, level_dbfs=-1.0, bins=(2, 5, 12), limit_dbfs=-52.0, bits=6, steps=360):
    if steps < 1:
        raise ValueError("at least one phase step")
    vref = 0.8
    amplitude = vref * 10 ** (level_dbfs / 20)
    samples = np.arange(n)
    best = None
    for step in range(steps):
        phase = 360.0 * step / steps
        vdiff = amplitude * np.sin(2 * np.pi * signal_bin * samples / n + np.radians(phase))
        worst = tone_dbfs(ideal_code(vdiff, vref, bits), bins, bits)
        if best is None or worst < best[1]:
            best = (phase, worst)
    if best[1] > limit_dbfs:
        raise ValueError(f"no phase leaves bins {tuple(bins)} below {limit_dbfs} dBFS (best {best[1]:.1f} dBFS at {best[0]:g} deg)")
    return best
