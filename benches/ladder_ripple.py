import sys

from benches.slicebench import (OPTIONS, PRE_STOP_NS, STEP_PS, TAPS, BenchError, Corner, Lane, decide, deck,
                                pre_regeneration, records, set_code, set_input, simulate)
from benches.train import differentials, trim_gain
from benches.trim_ripple import (CENTRED_SPREAD_MV, ac_control, centred, gate_lines, phasors, ripple_source,
                                 save_line, threshold_ripple, two_points)

SLICES = 6
FULL = 7
GUESS_STEP_MV = 2.3
SPREAD_MV = 4.0

# at full code both pairs span the window's end taps; a gate differential further than this
# from them means the code or the tap switches are not what the figure assumes
SPAN_TOLERANCE = 0.05


def load_lanes(corner):
    """The six slices as the converter loads the ladder: slice 1 on window A, the rest on B."""
    cm_a, cm_b = corner.decision_modes
    return [Lane(str(k), "A" if k == 1 else "B", cm_a if k == 1 else cm_b) for k in range(1, SLICES + 1)]


def gain_lanes(corner):
    """One slice for each window and sign, named window then sign."""
    cm_a, cm_b = corner.decision_modes
    return [Lane(f"{window.lower()}{sign}", window, cm) for window, cm in (("A", cm_a), ("B", cm_b)) for sign in (0, 1)]


def full_code(lane):
    """Full code, sign from the lane name for the gain slices and alternating for the load."""
    sign = int(lane.name[1]) if lane.name[0] in "ab" else (int(lane.name) - 1) % 2
    return sign, FULL, FULL


def steps_of(code):
    """One coarse step and four fine steps towards zero correction. Four fine steps move the
    threshold about as far as one coarse step, well clear of the scatter of the pre-regeneration
    differential from one run to the next."""
    sign, coarse, fine = code
    return {"coarse": (sign, coarse - 1, fine), "fine": (sign, coarse, fine - 4)}


def near_side(lane):
    """The input point of the two that lies towards zero correction, where the stepped codes
    move the threshold."""
    return "lo" if full_code(lane)[0] == 0 else "hi"


def gate_phasor(dc, ac, window, differential):
    """Phasor of a full-code gate differential (p gate less n gate), from the window's end taps.
    Its orientation comes from the differential's DC value, which must span the two end taps."""
    span = dc[window, TAPS - 1] - dc[window, 0]
    if span <= 0:
        raise BenchError(f"window {window.upper()} runs downwards")
    if abs(abs(differential) - span) > SPAN_TOLERANCE * span:
        raise BenchError(f"a full-code differential of {differential * 1e3:.2f} mV does not span window "
                         f"{window.upper()} ({span * 1e3:.2f} mV)")
    orientation = 1 if differential > 0 else -1
    return orientation * (ac[window, TAPS - 1] - ac[window, 0])


def worst(values):
    if not values:
        raise BenchError("nothing to pick the worst from")
    return max(values.items(), key=lambda item: (item[1], item[0]))


def trim_gains(corner, lanes):
    """Coarse and fine trim gains of each lane at its full code, one code step each, at an input
    next to its threshold, and the full-code gate differentials."""
    setup = [save_line(lanes)]
    for lane in lanes:
        setup += set_code(corner, lane, *full_code(lane))
    guess = {lane.name: GUESS_STEP_MV * (4 * FULL + FULL) * (1 if full_code(lane)[0] == 0 else -1) for lane in lanes}
    output = simulate(corner, "ladder_ripple_guess",
                      deck(corner, "trim gains at full code, first pass", lanes,
                           setup + two_points(corner, lanes, guess, SPREAD_MV), OPTIONS))
    first = {name: value for name, (value, _) in centred(records(output, "pre"), lanes, guess, SPREAD_MV).items()}

    control = setup + two_points(corner, lanes, first, CENTRED_SPREAD_MV)
    for lane in lanes:
        offset = -CENTRED_SPREAD_MV if near_side(lane) == "lo" else CENTRED_SPREAD_MV
        control += set_input(lane, (first[lane.name] + offset) * 1e-3)
    for kind in ("coarse", "fine"):
        for lane in lanes:
            control += set_code(corner, lane, *steps_of(full_code(lane))[kind])
        control += decide(PRE_STOP_NS, STEP_PS)
        for lane in lanes:
            control += pre_regeneration(corner, lane, kind)
        control += gate_lines(lanes, kind)
    output = simulate(corner, "ladder_ripple_gains",
                      deck(corner, "trim gains at full code, centred pass and code steps", lanes, control, OPTIONS))
    pres, gates = records(output, "pre"), records(output, "gate")
    found = centred(pres, lanes, first, CENTRED_SPREAD_MV)

    result = {}
    for lane in lanes:
        n = lane.name
        try:
            side = near_side(lane)
            base_pre, base = pres[side, n][0], differentials(gates[side, n])
            per_volt = tuple(trim_gain(base_pre, pres[kind, n][0], base[index], differentials(gates[kind, n])[index],
                                       found[n][1])
                             for index, kind in enumerate(("coarse", "fine")))
        except KeyError:
            raise BenchError(f"lane {n}: no record of a code step") from None
        result[n] = per_volt, base
        print(f"threshold_{n}_mv = {found[n][0]:.3f}")
        print(f"trim_gain_{n}_coarse = {per_volt[0]:.4f}")
        print(f"trim_gain_{n}_fine = {per_volt[1]:.4f}")
    return result


def main():
    corner = Corner.from_environment()
    vpp, hz = ripple_source()

    # ripple on the taps, with the six slices loading the ladder as in the converter
    lanes = load_lanes(corner)
    output = simulate(corner, "ladder_ripple_ac",
                      deck(corner, "ladder ripple from the board supply", lanes,
                           ac_control(corner, lanes, hz, {lane.name: full_code(lane) for lane in lanes}), OPTIONS))
    dc, ac = phasors(output)
    print(f"vdd_mvpp = {vpp * abs(ac['vdd']) * 1e3:.3f}")
    print(f"top_mvpp = {vpp * abs(ac['top']) * 1e3:.3f}")
    for window in "ab":
        taps = " ".join(f"{vpp * abs(ac[window, k]) * 1e3:.3f}" for k in range(TAPS))
        print(f"window {window.upper()} taps 0 to 14, mVpp: {taps}")
        print(f"span_{window}_mvpp = {vpp * abs(ac[window, TAPS - 1] - ac[window, 0]) * 1e3:.3f}")

    # trim gains, then each window and sign at full code
    ripples = {}
    for name, (gains, differential) in trim_gains(corner, gain_lanes(corner)).items():
        window = name[0]
        waves = tuple(gate_phasor(dc, ac, window, value) for value in differential)
        ripples[name] = threshold_ripple(gains, waves, vpp) * 1e3
        print(f"threshold_{name}_mvpp = {ripples[name]:.4f}")
    name, value = worst(ripples)
    print(f"worst window {name[0].upper()}, sign {name[1]}")
    print(f"threshold_mvpp = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"ladder_ripple: {error}", file=sys.stderr)
        sys.exit(1)
