import sys

from benches.slicebench import (BenchError, Corner, Lane, bisection, bit_of, decide, decision, deck, records, saves,
                                set_code, set_input, simulate)
from gauge.search import TrimSearchError, canonical_code, search

SLICES = 6
CONVERSIONS = 64
BISECTION_STEPS = 12
UNTRIMMED_LIMIT = 0.1
RESIDUAL_LIMIT = 0.02


def lanes_of(corner):
    cm_a, cm_b = corner.decision_modes
    return [Lane(str(k), "A" if k == 1 else "B", cm_a if k == 1 else cm_b) for k in range(1, SLICES + 1)]


def untrimmed_and_table(corner, lanes):
    """Session one: the offset at code 0, then one decision at zero input for every t."""
    control = [saves(lanes)]
    for lane in lanes:
        control += set_code(corner, lane, 0, 0, 0)
    control += bisection(corner, lanes, -UNTRIMMED_LIMIT, UNTRIMMED_LIMIT, BISECTION_STEPS, "untrimmed")
    for lane in lanes:
        control += set_input(lane, 0.0)
    for t in range(-35, 36):
        for lane in lanes:
            control += set_code(corner, lane, *canonical_code(t))
        control += decide()
        for lane in lanes:
            control += decision(lane, f"t{t}")
    output = simulate(corner, "offset_search", deck(corner, "offset and tester search", lanes, control))

    untrimmed = bisected(corner, output, lanes, "untrimmed", UNTRIMMED_LIMIT)
    rows = records(output, "decision")
    tables = {}
    for lane in lanes:
        table = {}
        for t in range(-35, 36):
            try:
                row = rows[f"t{t}", lane.name]
            except KeyError:
                raise BenchError(f"slice {lane.name}: no decision at t = {t}") from None
            table[t] = CONVERSIONS * bit_of(row, corner, f"slice {lane.name} at t = {t}")
        tables[lane.name] = table
    return untrimmed, tables


def residuals(corner, lanes, chosen, tables):
    """Session two: the same netlist and seed, each slice at its chosen code."""
    control = [saves(lanes)]
    for lane in lanes:
        control += set_code(corner, lane, chosen[lane.name].sign, chosen[lane.name].coarse, chosen[lane.name].fine)
        control += set_input(lane, 0.0)
    control += decide()
    for lane in lanes:
        control += decision(lane, "repeat")
    control += bisection(corner, lanes, -RESIDUAL_LIMIT, RESIDUAL_LIMIT, BISECTION_STEPS, "residual")
    output = simulate(corner, "offset_residual", deck(corner, "offset and tester search", lanes, control))

    # the repeated decision shows that the second run drew the same mismatch
    rows = records(output, "decision")
    for lane in lanes:
        t = chosen[lane.name].t
        count = CONVERSIONS * bit_of(rows["repeat", lane.name], corner, f"slice {lane.name} repeat")
        if count != tables[lane.name][t]:
            raise BenchError(f"slice {lane.name}: the decision at t = {t} differs between the two runs")
    return bisected(corner, output, lanes, "residual", RESIDUAL_LIMIT)


def bisected(corner, output, lanes, tag, limit):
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
    untrimmed, tables = untrimmed_and_table(corner, lanes)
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
