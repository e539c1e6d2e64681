import sys

from benches.slicebench import (DECISION_STEP_PS, OPTIONS, PRE_STOP_NS, STEP_PS, STOP_NS, BenchError, Corner, Lane,
                                bisection, bit_of, decide, decision, deck, pre_regeneration, records, saves, set_code,
                                set_input, simulate, threshold)
from gauge.search import T_MAX, T_MIN, TrimSearchError, canonical_code, search

SLICES = 6
CONVERSIONS = 64
UNTRIMMED_LIMIT = 0.1
UNTRIMMED_STEPS = 10
RESIDUAL_LIMIT = 0.02
RESIDUAL_STEPS = 9
REPEAT_TOLERANCE_MV = 0.3

GUESS_MV = 2.0
SPREAD_MV = 4.0
WINDOW = 4
WALKS = 6

# a decision near the null regenerates slowly: on the extracted slice at ss_cold the latch's
# time constant near its trip point is about 0.34 ns, and a decision 0.2 mV from the null
# raised READY 3.6 ns after fire. The decisions that set the count table therefore run to 5.5 ns,
# and count by SWP against SWN, as the output register does at the end of the conversion
DECISION_STOP_NS = 5.5


def lanes_of(corner):
    cm_a, cm_b = corner.decision_modes
    return [Lane(str(k), "A" if k == 1 else "B", cm_a if k == 1 else cm_b) for k in range(1, SLICES + 1)]


def predicted_thresholds(untrimmed, lowest, highest):
    """Threshold at every t, straight lines from t = 0 to each end of the trim line."""
    table = {}
    for t in range(T_MIN, T_MAX + 1):
        end = highest if t > 0 else lowest
        table[t] = untrimmed + (end - untrimmed) * abs(t) / T_MAX
    return table


def predicted_crossing(thresholds):
    """First t whose threshold is at or above zero, where a zero input stops giving ones."""
    for t in range(T_MIN, T_MAX + 1):
        if thresholds[t] >= 0:
            return t
    return T_MAX + 1


def window_at(crossing):
    """WINDOW codes around a crossing, kept on the trim line."""
    low = min(max(crossing - WINDOW // 2, T_MIN), T_MAX + 1 - WINDOW)
    return list(range(low, low + WINDOW))


def next_window(codes, move):
    """The window one step down or up the line, sharing its end code with the last one, so a
    null between two windows is bracketed by the next."""
    return window_at(codes[0] + WINDOW // 2 + move * (WINDOW - 1))


def count_table(corner, lane, rows, codes):
    """Counts from decisions at zero input on a window of codes, ones below it and none above.

    Returns the table, or -1 or +1 when the window misses the crossing and must move down or up."""
    decided = {}
    for t in codes:
        try:
            row = rows[f"t{t}", lane.name]
        except KeyError:
            raise BenchError(f"slice {lane.name}: no decision at t = {t}") from None
        decided[t] = CONVERSIONS * bit_of(row, corner, f"slice {lane.name} at t = {t}")
    first, last = codes[0], codes[-1]
    if decided[first] == 0 and first > T_MIN:
        return -1
    if decided[last] == CONVERSIONS and last < T_MAX:
        return +1
    table = {t: CONVERSIONS if t < first else 0 for t in range(T_MIN, T_MAX + 1) if not first <= t <= last}
    table.update(decided)
    return table


def untrimmed_offsets(corner, lanes):
    control = [saves(lanes)]
    for lane in lanes:
        control += set_code(corner, lane, 0, 0, 0)
    control += bisection(corner, lanes, -UNTRIMMED_LIMIT, UNTRIMMED_LIMIT, UNTRIMMED_STEPS, "untrimmed",
                         STOP_NS, DECISION_STEP_PS)
    output = simulate(corner, "offset_untrimmed", deck(corner, "untrimmed offset", lanes, control, OPTIONS))
    return bisected(output, lanes, "untrimmed", UNTRIMMED_LIMIT)


def transfer_ends(corner, lanes, untrimmed):
    """Thresholds at both ends of the trim line from the pre-regeneration differential."""
    control = [saves(lanes, internal=True)]
    centres = {}
    for t in (T_MIN, T_MAX):
        for lane in lanes:
            control += set_code(corner, lane, *canonical_code(t))
            centres[lane.name, t] = untrimmed[lane.name] + GUESS_MV * t
        for side, offset in (("lo", -SPREAD_MV), ("hi", SPREAD_MV)):
            for lane in lanes:
                control += set_input(lane, (centres[lane.name, t] + offset) * 1e-3)
            control += decide(PRE_STOP_NS, STEP_PS)
            for lane in lanes:
                control += pre_regeneration(corner, lane, f"t{t}_{side}")
    output = simulate(corner, "offset_transfer", deck(corner, "trim transfer ends", lanes, control, OPTIONS))

    rows = records(output, "pre")
    ends = {}
    for lane in lanes:
        for t in (T_MIN, T_MAX):
            try:
                low, high = rows[f"t{t}_lo", lane.name], rows[f"t{t}_hi", lane.name]
            except KeyError:
                raise BenchError(f"slice {lane.name}: no pre-regeneration record at t = {t}") from None
            centre = centres[lane.name, t]
            ends[lane.name, t] = threshold(low, high, centre - SPREAD_MV, centre + SPREAD_MV)
    return ends


def window_decisions(corner, lanes, windows):
    """Decisions at zero input, every lane stepping through its own window at once."""
    control = [saves(lanes)]
    for lane in lanes:
        control += set_input(lane, 0.0)
    for index in range(WINDOW):
        for lane in lanes:
            control += set_code(corner, lane, *canonical_code(windows[lane.name][index]))
        control += decide(DECISION_STOP_NS, DECISION_STEP_PS)
        for lane in lanes:
            control += decision(lane, f"t{windows[lane.name][index]}")
    output = simulate(corner, "offset_window", deck(corner, "decisions around the predicted null", lanes, control,
                                                    OPTIONS))
    return records(output, "decision")


def count_tables(corner, lanes, untrimmed, ends):
    windows = {}
    for lane in lanes:
        line = predicted_thresholds(untrimmed[lane.name], ends[lane.name, T_MIN], ends[lane.name, T_MAX])
        windows[lane.name] = window_at(predicted_crossing(line))
    tables = {}
    for walk in range(WALKS):
        rows = window_decisions(corner, lanes, windows)
        moves = {}
        for lane in lanes:
            found = count_table(corner, lane, rows, windows[lane.name])
            if isinstance(found, dict):
                tables[lane.name] = found
            else:
                moves[lane.name] = found
        if not moves:
            return tables
        for name, move in moves.items():
            tables.pop(name, None)
            windows[name] = next_window(windows[name], move)
    raise BenchError(f"slices {', '.join(sorted(moves))}: no crossing found in {WALKS} windows")


def residuals(corner, lanes, chosen, tables):
    """The same netlist and seed, each slice at its chosen code."""
    control = [saves(lanes)]
    for lane in lanes:
        control += set_code(corner, lane, chosen[lane.name].sign, chosen[lane.name].coarse, chosen[lane.name].fine)
        control += set_input(lane, 0.0)
    control += decide(DECISION_STOP_NS, DECISION_STEP_PS)
    for lane in lanes:
        control += decision(lane, "repeat")
    control += bisection(corner, lanes, -RESIDUAL_LIMIT, RESIDUAL_LIMIT, RESIDUAL_STEPS, "residual",
                         STOP_NS, DECISION_STEP_PS)
    output = simulate(corner, "offset_residual", deck(corner, "residual offset", lanes, control, OPTIONS))

    residual = bisected(output, lanes, "residual", RESIDUAL_LIMIT)
    check_repeat(corner, lanes, chosen, tables, records(output, "decision"), residual)
    return residual


def check_repeat(corner, lanes, chosen, tables, rows, residual):
    """The repeated decision shows that the later run drew the same mismatch.

    A slice whose chosen code sits within a fraction of a millivolt of its null can decide
    either way after another history of decisions, so a differing repeat is accepted only
    that close to the null."""
    for lane in lanes:
        t = chosen[lane.name].t
        try:
            row = rows["repeat", lane.name]
        except KeyError:
            raise BenchError(f"slice {lane.name}: no repeated decision") from None
        repeated = CONVERSIONS * bit_of(row, corner, f"slice {lane.name} repeat")
        if repeated != tables[lane.name][t] and abs(residual[lane.name]) > REPEAT_TOLERANCE_MV:
            raise BenchError(f"slice {lane.name}: the decision at t = {t} differs between the two runs "
                             f"with {residual[lane.name]:.3f} mV of residual offset")


def bisected(output, lanes, tag, limit):
    rows = records(output, "bisection")
    found = {}
    for lane in lanes:
        try:
            low, high = rows[tag, lane.name]
        except KeyError:
            raise BenchError(f"slice {lane.name}: no {tag} bisection result") from None
        if low <= -limit * 0.999 or high >= limit * 0.999:
            raise BenchError(f"slice {lane.name}: {tag} offset outside +/-{limit * 1e3:.0f} mV")
        found[lane.name] = (low + high) / 2 * 1e3
    return found


def main():
    corner = Corner.from_environment()
    lanes = lanes_of(corner)
    untrimmed = untrimmed_offsets(corner, lanes)
    ends = transfer_ends(corner, lanes, untrimmed)
    tables = count_tables(corner, lanes, untrimmed, ends)
    try:
        chosen = {lane.name: search(tables[lane.name]) for lane in lanes}
    except TrimSearchError as error:
        raise BenchError(f"tester search: {error}") from None
    residual = residuals(corner, lanes, chosen, tables)

    for lane in lanes:
        n = lane.name
        print(f"untrimmed_{n}_mv = {untrimmed[n]:.3f}")
        print(f"step_{n}_mv = {(ends[n, T_MAX] - ends[n, T_MIN]) / (T_MAX - T_MIN):.4f}")
        print(f"t_{n} = {chosen[n].t}")
        print(f"residual_{n}_mv = {residual[n]:.3f}")
    print(f"untrimmed_mv = {max(abs(value) for value in untrimmed.values()):.3f}")
    print(f"residual_mv = {max(abs(value) for value in residual.values()):.3f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"offset: {error}", file=sys.stderr)
        sys.exit(1)
