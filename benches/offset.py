import sys

from benches.slicebench import (DECISION_STEP_PS, PRE_STOP_NS, SESSION_OPTIONS, STEP_PS, STOP_NS, BenchError, Corner,
                                Lane, Session, bisection, bit_of, decide, decision, deck, own_bound, pre_regeneration,
                                records, saves, set_code, set_input, threshold)
from gauge.search import T_MAX, T_MIN, TrimSearchError, canonical_code, search

SLICES = 6
CONVERSIONS = 64
UNTRIMMED_LIMIT = 0.1
UNTRIMMED_STEPS = 10
REPEAT_TOLERANCE_MV = 0.3

# the repeated decision at zero input gives the residual's sign, and the search leaves at most
# about one fine step (3 mV) of residual, so six steps over 5 mV reach the 0.08 mV that nine
# steps over +/-20 mV did
RESIDUAL_LIMIT = 0.005
RESIDUAL_STEPS = 6

GUESS_MV = 2.0
SPREAD_MV = 4.0

# the trim line predicts the null within a code or two, so the decisions that set the count
# table start on the pair of codes around it and walk two codes at a time
WINDOW = 2
WALKS = 8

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
    """WINDOW codes ending at a crossing, kept on the trim line."""
    low = min(max(crossing - WINDOW + 1, T_MIN), T_MAX + 1 - WINDOW)
    return list(range(low, low + WINDOW))


def next_window(decided, move):
    """The codes just below or above those decided so far, kept on the trim line."""
    if move < 0:
        end = min(decided)
        return list(range(max(end - WINDOW, T_MIN), end))
    end = max(decided)
    return list(range(end + 1, min(end + WINDOW, T_MAX) + 1))


def add_decisions(corner, lane, rows, codes, decided):
    """Counts of 64 or 0 from the decisions at zero input on a window of codes."""
    for t in codes:
        try:
            row = rows[f"t{t}", lane.name]
        except KeyError:
            raise BenchError(f"slice {lane.name}: no decision at t = {t}") from None
        decided[t] = CONVERSIONS * bit_of(row, corner, f"slice {lane.name} at t = {t}")


def count_table(decided):
    """Counts from the codes decided so far, which must be a run without gaps, ones below it and
    none above.

    Returns the table, or -1 or +1 when the run misses the crossing and must grow down or up."""
    first, last = min(decided), max(decided)
    if sorted(decided) != list(range(first, last + 1)):
        raise BenchError(f"the decided codes {sorted(decided)} leave a gap")
    if decided[first] == 0 and first > T_MIN:
        return -1
    if decided[last] == CONVERSIONS and last < T_MAX:
        return +1
    table = {t: CONVERSIONS if t < first else 0 for t in range(T_MIN, T_MAX + 1) if not first <= t <= last}
    table.update(decided)
    return table


def session_of(corner, lanes, name, title):
    """One ngspice process for every search on this netlist and draw."""
    return Session(corner, name, deck(corner, title, lanes, [saves(lanes, internal=True)], SESSION_OPTIONS))


def untrimmed_offsets(session, corner, lanes):
    control = []
    for lane in lanes:
        control += set_code(corner, lane, 0, 0, 0)
    control += bisection(corner, lanes, -UNTRIMMED_LIMIT, UNTRIMMED_LIMIT, UNTRIMMED_STEPS, "untrimmed",
                         STOP_NS, DECISION_STEP_PS)
    return bisected(session.run(control), lanes, "untrimmed", -UNTRIMMED_LIMIT, UNTRIMMED_LIMIT)


def transfer_ends(session, corner, lanes, untrimmed):
    """Thresholds at both ends of the trim line from the pre-regeneration differential."""
    control = []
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
    output = session.run(control)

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


def window_decisions(session, corner, lanes, windows):
    """Decisions at zero input, every lane stepping through its own window at once. A lane whose
    window is shorter repeats its last code."""
    control = []
    for lane in lanes:
        control += set_input(lane, 0.0)
    for index in range(max(len(codes) for codes in windows.values())):
        stepping = [lane for lane in lanes if lane.name in windows]
        for lane in stepping:
            codes = windows[lane.name]
            control += set_code(corner, lane, *canonical_code(codes[min(index, len(codes) - 1)]))
        control += decide(DECISION_STOP_NS, DECISION_STEP_PS)
        for lane in stepping:
            codes = windows[lane.name]
            control += decision(lane, f"t{codes[min(index, len(codes) - 1)]}")
    return records(session.run(control), "decision")


def count_tables(session, corner, lanes, untrimmed, ends):
    windows, decided = {}, {lane.name: {} for lane in lanes}
    for lane in lanes:
        line = predicted_thresholds(untrimmed[lane.name], ends[lane.name, T_MIN], ends[lane.name, T_MAX])
        windows[lane.name] = window_at(predicted_crossing(line))
    tables = {}
    for walk in range(WALKS):
        rows = window_decisions(session, corner, lanes, windows)
        moves = {}
        for lane in lanes:
            if lane.name not in windows:
                continue
            add_decisions(corner, lane, rows, windows[lane.name], decided[lane.name])
            found = count_table(decided[lane.name])
            if isinstance(found, dict):
                tables[lane.name] = found
            else:
                moves[lane.name] = found
        if not moves:
            return tables
        windows = {name: next_window(decided[name], move) for name, move in moves.items()}
    raise BenchError(f"slices {', '.join(sorted(moves))}: no crossing found in {WALKS} windows")


def residuals(session, corner, lanes, chosen, tables):
    """Each slice at its chosen code: a decision at zero input, then a bisection on the side of
    the null that it gives."""
    control = []
    for lane in lanes:
        control += set_code(corner, lane, chosen[lane.name].sign, chosen[lane.name].coarse, chosen[lane.name].fine)
        control += set_input(lane, 0.0)
    control += decide(DECISION_STOP_NS, DECISION_STEP_PS)
    for lane in lanes:
        control += decision(lane, "repeat")
    rows = records(session.run(control), "decision")

    low, high = {}, {}
    for lane in lanes:
        try:
            row = rows["repeat", lane.name]
        except KeyError:
            raise BenchError(f"slice {lane.name}: no repeated decision") from None
        # a one at zero input puts the threshold below zero
        ones = bit_of(row, corner, f"slice {lane.name} repeat")
        low[lane.name], high[lane.name] = (-RESIDUAL_LIMIT, 0.0) if ones else (0.0, RESIDUAL_LIMIT)
    control = bisection(corner, lanes, low, high, RESIDUAL_STEPS, "residual", STOP_NS, DECISION_STEP_PS)
    residual = bisected(session.run(control), lanes, "residual", low, high)
    check_repeat(corner, lanes, chosen, tables, rows, residual)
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


def bisected(output, lanes, tag, low, high):
    """Midpoint of each lane's last bracket in mV. A bracket left at an end of the span other
    than zero means the threshold lies outside it."""
    rows = records(output, "bisection")
    found = {}
    for lane in lanes:
        try:
            last_low, last_high = rows[tag, lane.name]
        except KeyError:
            raise BenchError(f"slice {lane.name}: no {tag} bisection result") from None
        start_low, start_high = own_bound(low, lane), own_bound(high, lane)
        margin = (start_high - start_low) * 1e-3
        if (start_low and last_low <= start_low + margin) or (start_high and last_high >= start_high - margin):
            raise BenchError(f"slice {lane.name}: {tag} offset outside {start_low * 1e3:.1f} to "
                             f"{start_high * 1e3:.1f} mV")
        found[lane.name] = (last_low + last_high) / 2 * 1e3
    return found


def main():
    corner = Corner.from_environment()
    lanes = lanes_of(corner)
    with session_of(corner, lanes, "offset", "untrimmed offset, trim search and residual") as session:
        untrimmed = untrimmed_offsets(session, corner, lanes)
        ends = transfer_ends(session, corner, lanes, untrimmed)
        tables = count_tables(session, corner, lanes, untrimmed, ends)
        try:
            chosen = {lane.name: search(tables[lane.name]) for lane in lanes}
        except TrimSearchError as error:
            raise BenchError(f"tester search: {error}") from None
        residual = residuals(session, corner, lanes, chosen, tables)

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
