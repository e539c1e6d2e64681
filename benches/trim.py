import sys

from benches.slicebench import (OPTIONS, PRE_STOP_NS, STEP_PS, BenchError, Corner, Lane, bisection, decide, decision, deck, pre_regeneration,
                                records, saves, set_code, set_input, simulate, threshold)

GUESS_MV = 2.0
SPREAD_MV = 4.0
CENTRED_SPREAD_MV = 2.0
CHECK_TOLERANCE_MV = 0.5


def table_codes():
    """Every fine code at coarse 0 and 7, every coarse code at fine 0, and (c, 7) before (c+1, 0)."""
    codes = set()
    for sign in (0, 1):
        for fine in range(8):
            codes.add((sign, 0, fine))
            codes.add((sign, 7, fine))
        for coarse in range(8):
            codes.add((sign, coarse, 0))
            codes.add((sign, coarse, 7))
    codes.discard((1, 0, 0))
    return sorted(codes, key=lambda code: (abs(correction(*code)), code))


def correction(sign, coarse, fine):
    return (4 * coarse + fine) * (1 if sign == 0 else -1)


def canonical(code):
    return (0, 0, 0) if code == (1, 0, 0) else code


def pass_lines(corner, lanes, centres, spread_mv):
    """Two inputs around each code's expected threshold, the differential at each."""
    lines = [saves(lanes, internal=True)]
    for code in table_codes():
        for lane in lanes:
            lines += set_code(corner, lane, *code)
        for side, offset in (("lo", -spread_mv), ("hi", spread_mv)):
            for lane in lanes:
                lines += set_input(lane, (centres[lane.name, code] + offset) * 1e-3)
            lines += decide(PRE_STOP_NS, STEP_PS)
            tag = "{}_{}_{}_{}".format(*code, side)
            for lane in lanes:
                lines += pre_regeneration(corner, lane, tag)
    return lines


def estimates(output, lanes, centres, spread_mv):
    rows = records(output, "pre")
    found = {}
    for code in table_codes():
        for lane in lanes:
            base = "{}_{}_{}".format(*code)
            try:
                low, high = rows[base + "_lo", lane.name], rows[base + "_hi", lane.name]
            except KeyError:
                raise BenchError(f"no pre-regeneration record for code {code} on lane {lane.name}") from None
            centre = centres[lane.name, code]
            found[lane.name, code] = threshold(low, high, centre - spread_mv, centre + spread_mv)
    return found


def fit(estimated, decided):
    """Least-squares line decided = scale * estimated + shift."""
    count = len(estimated)
    mean_x, mean_y = sum(estimated) / count, sum(decided) / count
    spread = sum((x - mean_x) ** 2 for x in estimated)
    if spread == 0:
        raise BenchError("the check codes give one estimate, so no line can be fitted")
    scale = sum((x - mean_x) * (y - mean_y) for x, y in zip(estimated, decided)) / spread
    return scale, mean_y - scale * mean_x


def figures(thresholds, lanes):
    def at(lane, code):
        return thresholds[lane.name, canonical(code)]

    reach, steps, overlaps = [], [], []
    for lane in lanes:
        zero = at(lane, (0, 0, 0))
        reach.append(min(at(lane, (0, 7, 7)) - zero, zero - at(lane, (1, 7, 7))))
        for sign, direction in ((0, 1), (1, -1)):
            for coarse in (0, 7):
                for fine in range(7):
                    steps.append(direction * (at(lane, (sign, coarse, fine + 1)) - at(lane, (sign, coarse, fine))))
            for coarse in range(7):
                overlaps.append(direction * (at(lane, (sign, coarse, 7)) - at(lane, (sign, coarse + 1, 0))))
    return min(reach), min(steps), max(steps), min(overlaps)


def main():
    corner = Corner.from_environment()
    cm_a, cm_b = corner.decision_modes
    lanes = [Lane("a", "A", cm_a), Lane("b", "B", cm_b)]

    # first pass around a guessed step
    guess = {(lane.name, code): GUESS_MV * correction(*code) for lane in lanes for code in table_codes()}
    text = deck(corner, "trim table, first pass", lanes, pass_lines(corner, lanes, guess, SPREAD_MV), OPTIONS)
    first = estimates(simulate(corner, "trim_first", text), lanes, guess, SPREAD_MV)

    # second pass centred on the first estimate, then decisions at three codes
    control = pass_lines(corner, lanes, first, CENTRED_SPREAD_MV)
    checks = [(0, 0, 0), (0, 7, 7), (1, 7, 7)]
    for code in checks:
        for lane in lanes:
            control += set_code(corner, lane, *code)
        low = min(first[lane.name, code] for lane in lanes) - 10
        high = max(first[lane.name, code] for lane in lanes) + 10
        control += bisection(corner, lanes, low * 1e-3, high * 1e-3, 12, "{}_{}_{}".format(*code))
    text = deck(corner, "trim table, centred pass and decision check", lanes, control, OPTIONS)
    output = simulate(corner, "trim_centred", text)
    second = estimates(output, lanes, first, CENTRED_SPREAD_MV)

    found = records(output, "bisection")
    decided = {}
    for code in checks:
        for lane in lanes:
            try:
                low, high = found["{}_{}_{}".format(*code), lane.name]
            except KeyError:
                raise BenchError(f"no bisection record for code {code} on lane {lane.name}") from None
            decided[lane.name, code] = value = (low + high) / 2 * 1e3
            print(f"decided_{lane.name}_t{correction(*code):+d}_mv = {value:.3f}")

    # the estimate runs a few percent wide of the decisions at large codes, so each lane's
    # estimates are mapped onto its decisions by a straight line through the three codes
    table = {}
    worst = 0.0
    for lane in lanes:
        scale, shift = fit([second[lane.name, code] for code in checks], [decided[lane.name, code] for code in checks])
        print(f"estimate_scale_{lane.name} = {scale:.4f}")
        for code in checks:
            worst = max(worst, abs(scale * second[lane.name, code] + shift - decided[lane.name, code]))
        for code in table_codes():
            table[lane.name, code] = scale * second[lane.name, code] + shift
    print(f"estimate_error_mv = {worst:.3f}")

    # transfer for the datasheet's plot
    with open(corner.folder / "trim_transfer.txt", "w") as handle:
        for lane in lanes:
            for code in table_codes():
                handle.write(f"{lane.name} {correction(*code)} {table[lane.name, code]:.4f}\n")

    for lane in lanes:
        print(f"step_{lane.name}_mv = {(table[lane.name, (0, 7, 7)] - table[lane.name, (1, 7, 7)]) / 70:.4f}")
    # the reach comes from real decisions, the steps from the linear estimate
    reach = min(min(decided[lane.name, (0, 7, 7)] - decided[lane.name, (0, 0, 0)],
                    decided[lane.name, (0, 0, 0)] - decided[lane.name, (1, 7, 7)]) for lane in lanes)
    _, step_min, step_max, overlap = figures(table, lanes)
    print(f"range_mv = {reach:.3f}")
    print(f"fine_step_min_mv = {step_min:.4f}")
    print(f"fine_step_max_mv = {step_max:.4f}")
    print(f"overlap_mv = {overlap:.4f}")
    if worst > CHECK_TOLERANCE_MV:
        raise BenchError(f"the corrected estimate misses a real decision by {worst:.2f} mV")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
