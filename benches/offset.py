import sys

from benches.slicebench import (DECISION_STEP_PS, OPTIONS, STOP_NS, BenchError, Corner, Lane, bisection,
                                bit_of, decide, decision, deck, records, saves, set_code, set_input, simulate)
from gauge.search import T_MAX, T_MIN, TrimSearchError, canonical_code, search

SLICES = 6
CONVERSIONS = 64
UNTRIMMED_LIMIT = 0.1
UNTRIMMED_STEPS = 10
RESIDUAL_LIMIT = 0.02
RESIDUAL_STEPS = 9
REPEAT_TOLERANCE_MV = 0.3

# a decision near the null regenerates slowly, and at ss_cold READY came after 2.2 ns,
# so the decisions whose READY is checked run longer than the bisection steps
DECISION_STOP_NS = 3.5


def lanes_of(corner):
    cm_a, cm_b = corner.decision_modes
    return [Lane(str(k), "A" if k == 1 else "B", cm_a if k == 1 else cm_b) for k in range(1, SLICES + 1)]


def code_sweep(corner, lanes):
    """The tester's linear sweep: every lane at each canonical code from T_MIN to T_MAX, zero input."""
    lines = []
    for t in range(T_MIN, T_MAX + 1):
        for lane in lanes:
            lines += set_code(corner, lane, *canonical_code(t))
        lines += decide(DECISION_STOP_NS, DECISION_STEP_PS)
        for lane in lanes:
            lines += decision(lane, f"t{t}")
    return lines


def count_table(corner, lane, rows):
    """Counts of one slice at every t. A noiseless slice gives the same decision in every
    conversion, so one decision stands for 64 ones or none."""
    table = {}
    for t in range(T_MIN, T_MAX + 1):
        try:
            row = rows[f"t{t}", lane.name]
        except KeyError:
            raise BenchError(f"slice {lane.name}: no decision at t = {t}") from None
        table[t] = CONVERSIONS * bit_of(row, corner, f"slice {lane.name} at t = {t}")
    return table


def untrimmed_and_tables(corner, lanes):
    """Session one: the offset at code 0, then the sweep at zero input."""
    control = [saves(lanes)]
    for lane in lanes:
        control += set_code(corner, lane, 0, 0, 0)
    control += bisection(corner, lanes, -UNTRIMMED_LIMIT, UNTRIMMED_LIMIT, UNTRIMMED_STEPS, "untrimmed",
                         STOP_NS, DECISION_STEP_PS)
    for lane in lanes:
        control += set_input(lane, 0.0)
    control += code_sweep(corner, lanes)
    output = simulate(corner, "offset_search", deck(corner, "offset and tester search", lanes, control, OPTIONS))

    untrimmed = bisected(output, lanes, "untrimmed", UNTRIMMED_LIMIT)
    rows = records(output, "decision")
    tables = {lane.name: count_table(corner, lane, rows) for lane in lanes}
    return untrimmed, tables


def residuals(corner, lanes, chosen, tables):
    """Session two: the same netlist and seed, each slice at its chosen code."""
    control = [saves(lanes)]
    for lane in lanes:
        control += set_code(corner, lane, chosen[lane.name].sign, chosen[lane.name].coarse, chosen[lane.name].fine)
        control += set_input(lane, 0.0)
    control += decide(DECISION_STOP_NS, DECISION_STEP_PS)
    for lane in lanes:
        control += decision(lane, "repeat")
    control += bisection(corner, lanes, -RESIDUAL_LIMIT, RESIDUAL_LIMIT, RESIDUAL_STEPS, "residual",
                         STOP_NS, DECISION_STEP_PS)
    output = simulate(corner, "offset_residual", deck(corner, "offset and tester search", lanes, control, OPTIONS))

    residual = bisected(output, lanes, "residual", RESIDUAL_LIMIT)
    check_repeat(corner, lanes, chosen, tables, records(output, "decision"), residual)
    return residual


def check_repeat(corner, lanes, chosen, tables, rows, residual):
    """The repeated decision shows that the second run drew the same mismatch.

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
    untrimmed, tables = untrimmed_and_tables(corner, lanes)
    try:
        chosen = {lane.name: search(tables[lane.name]) for lane in lanes}
    except TrimSearchError as error:
        raise BenchError(f"tester search: {error}") from None
    residual = residuals(corner, lanes, chosen, tables)

    for lane in lanes:
        n = lane.name
        print(f"untrimmed_{n}_mv = {untrimmed[n]:.3f}")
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
