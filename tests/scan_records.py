import numpy as np

VDD = 1.8
EDGE = 0.3e-9
START, STOP = 1725e-9, 1905e-9


def wave(changes, initial):
    """Breakpoints of a signal that ramps to each (time, level) over EDGE."""
    points = [(START, initial)]
    level = initial
    for at, new in changes:
        if new != level:
            points += [(at, level), (at + EDGE, new)]
            level = new
    return points


def clock():
    changes = []
    for n in range(69, 77):
        changes += [(n * 25e-9, VDD), (n * 25e-9 + 12.5e-9, 0.0)]
    return wave([c for c in changes if c[0] >= START], 0.0)


def lane(value, stuck=None):
    changes = []
    for j in range(7):
        at = (70 + j) * 25e-9 + 0.5e-9
        bit = (value >> (6 - j)) & 1 if stuck is None else stuck
        changes.append((at, VDD * bit))
    return wave(changes, 0.0)


def write(folder, name, signals, stop=STOP, garble=False):
    times = sorted({t for points in signals.values() for t, _ in points} | {START, stop})
    times = [t for t in times if t <= stop]
    columns = {"time": times}
    for key, points in signals.items():
        t, v = zip(*points + [(10.0, points[-1][1])])
        columns[key] = np.interp(times, t, v)
    names = list(columns)
    lines = [" ".join(names)]
    for row in range(len(times)):
        lines.append(" ".join(f"{columns[n][row]:.6e}" for n in names))
    if garble:
        lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "x", 3)
    (folder / name).write_text("\n".join(lines) + "\n")


def signals(values, done=True, stuck_lane=None):
    out = {"clk": clock(),
           "done": wave([(1725.4e-9, VDD)], 0.0) if done else wave([], 0.0),
           "scan": wave([(1737.5e-9, VDD)], 0.0)}
    for k, value in enumerate(values):
        out[f"lane{k}"] = lane(value, 1 if k == stuck_lane else None)
    return out


KNOWN = [64, 37, 5, 0, 18, 63]


def write_records(folder):
    """The scan of KNOWN as the testmode bench saves it, and four bad copies."""
    write(folder, "testmode_scan.dat", signals(KNOWN))
    write(folder, "testmode_scan_unshifted.dat", signals(KNOWN, stuck_lane=2))
    write(folder, "testmode_scan_no_done.dat", signals(KNOWN, done=False))
    write(folder, "testmode_scan_truncated.dat", signals(KNOWN), stop=1860e-9)
    write(folder, "testmode_scan_garbled.dat", signals(KNOWN), garble=True)
    return folder
