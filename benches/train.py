import sys
from concurrent.futures import ThreadPoolExecutor

from benches.slicebench import (OPTIONS, STEP_PS, TAPS, TOP_PLATE, TRIM_BITS, BenchError, Corner, Lane, code_bits,
                                ladder_lines, pre_regeneration, records, set_code, set_input, simulate, threshold)
from gauge.waveform import WaveformError, column, crossings, read_wrdata, sample

SLICES = 6
PERIOD_NS = 25.0
START_NS = 2.0
EDGE_NS = 0.3
CHAIN_NS = 11.0

# twelve conversions (300 ns) also cover five hold time constants of up to 60 ns
CONVERSIONS = 12

# near its threshold a slice regenerates slowly, and in a chain every later slice would fire
# late, so the thresholds and gains come from all six slices fired at once
PRE_STOP_NS = 1.5

# the pre-regeneration differential grows tenfold in 40 ps, and two runs solved on different
# time grids differed by up to 2 mV in it at a 10 ps step, so the decisions that are compared
# run on a 1 ps step and the last conversion of each train on breakpoints 2 ps apart
PRE_STEP_PS = 1
TRAIN_STEP_PS = 50
GRID_PS = 2

# inputs move in the middle of the reset half, well clear of both CONV edges
INPUT_LEAD_NS = 6.0
HISTORY_MV = 20.0

GUESS_STEP_MV = 2.3
SPREAD_MV = 4.0
CENTRED_SPREAD_MV = 2.0
GATES = ("gcp", "gcn", "gfp", "gfn")


def lanes_of(corner):
    cm_a, cm_b = corner.decision_modes
    return [Lane(str(k), "A" if k == 1 else "B", cm_a if k == 1 else cm_b) for k in range(1, SLICES + 1)]


def full_code(lane):
    """Full codes with the sign alternating from slice to slice, slice 1 at sign 0."""
    return ((int(lane.name) - 1) % 2, 7, 7)


def steps_of(code):
    sign, coarse, fine = code
    return {"coarse": (sign, coarse - 1, fine), "fine": (sign, coarse, fine - 1)}


def conversion_start(n):
    return (START_NS + n * PERIOD_NS) * 1e-9


def board(corner):
    return [
        "* supplies through the package",
        f"vddb vddb 0 {corner.vdd}",
        f"rpkgd vddb vddp {corner.rpkg}",
        f"lpkgd vddp vdd {corner.lpkg}",
        f"vrefb vrefb 0 {corner.vref}",
        f"rpkgr vrefb vrefp {corner.rpkg}",
        f"lpkgr vrefp vref {corner.lpkg}",
        "* the converter's own decoupling",
        "xdec vdd vref 0 sar_decap",
    ]


def slice_lines(corner, lane, fire, conv, source):
    """One slice at its full code, inputs held on top-plate capacitors, outputs loaded as in sar_core."""
    n = lane.name
    taps = " ".join(f"lad{lane.window.lower()}{k}" for k in range(TAPS - 1, -1, -1))
    trims = " ".join(f"t{n}_{bit}" for bit in range(TRIM_BITS - 1, -1, -1))
    positive, negative = source
    lines = [
        "",
        f"* slice {n}, window {lane.window}",
        f"vinp{n} inp{n}s 0 {positive}",
        f"vinn{n} inn{n}s 0 {negative}",
        f"rinp{n} inp{n}s vtp{n} {corner.rsrc}",
        f"rinn{n} inn{n}s vtn{n} {corner.rsrc}",
        f"xchp{n} vtp{n} 0 {TOP_PLATE}",
        f"xchn{n} vtn{n} 0 {TOP_PLATE}",
    ]
    for bit, value in zip(range(TRIM_BITS - 1, -1, -1), code_bits(*full_code(lane))):
        lines += [f"vt{n}_{bit} t{n}_{bit}s 0 {corner.vdd * value}", f"rt{n}_{bit} t{n}_{bit}s t{n}_{bit} {corner.rsrc}"]
    lines += [
        f"xs{n} vtp{n} vtn{n} {fire} {conv} ready{n} swp{n} swn{n} bit{n} {trims} {taps} top vdd 0 sar_slice",
        "* cdac predriver gates and their wire, flip-flop pin",
        f"xmpn{n} dp{n} swp{n} 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58",
        f"xmpp{n} dp{n} swp{n} vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58",
        f"xmnn{n} dn{n} swn{n} 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58",
        f"xmnp{n} dn{n} swn{n} vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58",
        f"cswp{n} swp{n} 0 10f",
        f"cswn{n} swn{n} 0 10f",
        f"cbit{n} bit{n} 0 12f",
    ]
    return lines


def fire_of(lane):
    return "conv" if lane.name == "1" else f"ready{int(lane.name) - 1}"


def fixture(corner, lanes, sources, chained=True):
    """Six slices with the ladder and its loop, fired in the converter's order from one CONV clock,
    or all from CONV at once."""
    lines = board(corner) + [
        "",
        "* conversion clock through the source resistance",
        f"vconv convs 0 pulse(0 {corner.vdd} {START_NS}n {EDGE_NS}n {EDGE_NS}n {PERIOD_NS / 2 - EDGE_NS}n {PERIOD_NS}n)",
        f"rconv convs conv {corner.rsrc}",
        "",
    ] + ladder_lines(corner)
    for lane in lanes:
        lines += slice_lines(corner, lane, fire_of(lane) if chained else "conv", "conv", sources[lane.name])
    lines += ["", "* last ready into the next fire gate it would drive", f"crdy{lanes[-1].name} ready{lanes[-1].name} 0 3f"]
    if chained:
        lines += ["", "* time grid through the last conversion, a source into an open end", f"vgrid grid 0 {grid()}",
                  "rgrid grid 0 1meg"]
    return "\n".join(lines) + "\n"


def grid():
    start = conversion_start(CONVERSIONS - 1)
    points = ["0 0"]
    for index in range(int(CHAIN_NS * 1e3 / GRID_PS) + 1):
        points.append(f"{start + index * GRID_PS * 1e-12:.6e} {index % 2}u")
    rows = [" ".join(points[k:k + 40]) for k in range(0, len(points), 40)]
    return "pwl(" + "\n+ ".join(rows) + ")"


def deck(corner, title, lanes, sources, control, chained=True):
    return (f"* {title}\n.include {corner.header}\n.include {corner.netlist}\n.option {OPTIONS}\n\n"
            + fixture(corner, lanes, sources, chained=chained)
            + "\n.control\noption noinit\n" + "\n".join(control) + "\n.endc\n.end\n")


def gate_lines(lane, tag):
    """Trim gate voltages at the start of the last run (its operating point)."""
    n = lane.name
    lines = [f"let g{n}_{gate} = v(xs{n}.{gate})[0]" for gate in GATES]
    return lines + [f'echo "gate {tag} {n} ' + " ".join(f"$&g{n}_{gate}" for gate in GATES) + '"']


def saves(lanes):
    nodes = ["conv"]
    for lane in lanes:
        n = lane.name
        nodes += [f"ready{n}", f"swp{n}", f"swn{n}", f"xs{n}.op", f"xs{n}.on"] + [f"xs{n}.{gate}" for gate in GATES]
    return "save " + " ".join(nodes)


def dc_decision(corner, lanes, tag, step_ps):
    lines = [f"tran {step_ps}p {START_NS + PRE_STOP_NS}n"]
    for lane in lanes:
        lines += pre_regeneration(corner, lane, tag) + gate_lines(lane, tag)
    return lines


def far_side(lane):
    """The input point of the two that a code step towards zero correction leaves further from
    the threshold, so that the step decisions stay quick."""
    return "hi" if full_code(lane)[0] == 0 else "lo"


def dc_pass(corner, lanes, centres, spread_mv, step_ps, steps=False):
    """Decisions from the operating point at two inputs around each slice's expected threshold,
    and with steps=True one for each code step at the far input."""
    control = [saves(lanes)]
    for side, offset in (("lo", -spread_mv), ("hi", spread_mv)):
        for lane in lanes:
            control += set_input(lane, (centres[lane.name] + offset) * 1e-3)
        control += dc_decision(corner, lanes, side, step_ps)
    if steps:
        for lane in lanes:
            offset = spread_mv if far_side(lane) == "hi" else -spread_mv
            control += set_input(lane, (centres[lane.name] + offset) * 1e-3)
        for kind in ("coarse", "fine"):
            for lane in lanes:
                control += set_code(corner, lane, *steps_of(full_code(lane))[kind])
            control += dc_decision(corner, lanes, kind, step_ps)
    return control


def row(rows, tag, lane, what):
    try:
        return rows[tag, lane.name]
    except KeyError:
        raise BenchError(f"slice {lane.name}: no {what} record for {tag}") from None


def centred(output, lanes, centres, spread_mv):
    """Threshold in mV and pre-regeneration gain for every slice, from a two-point pass."""
    rows = records(output, "pre")
    found = {}
    for lane in lanes:
        low, high = row(rows, "lo", lane, "pre-regeneration"), row(rows, "hi", lane, "pre-regeneration")
        centre = centres[lane.name]
        found[lane.name] = (threshold(low, high, centre - spread_mv, centre + spread_mv),
                            gain(low, high, (centre - spread_mv) * 1e-3, (centre + spread_mv) * 1e-3))
    return found


def gain(low_row, high_row, input_low, input_high):
    """Pre-regeneration differential per volt of input. It is negative, because the side whose
    input is higher falls first."""
    (low,), (high,) = low_row, high_row
    if abs(low) > 1e8 or abs(high) > 1e8:
        raise BenchError("the pre-regeneration point was not reached")
    if input_high == input_low:
        raise BenchError("the two inputs are equal")
    if high == low:
        raise BenchError("the pre-regeneration differential does not move with the input")
    return (high - low) / (input_high - input_low)


def differentials(gates):
    """Coarse and fine trim differentials (p gate less n gate) from gcp, gcn, gfp, gfn."""
    if len(gates) != len(GATES):
        raise BenchError(f"{len(gates)} gate values, expected {len(GATES)}")
    gcp, gcn, gfp, gfn = gates
    return gcp - gcn, gfp - gfn


def trim_gain(base_pre, step_pre, base_differential, step_differential, pre_gain):
    """Threshold shift per volt of trim-gate differential, from one code step at a fixed input."""
    moved = step_differential - base_differential
    if abs(moved) < 1e-4:
        raise BenchError("the code step did not move the trim gates")
    if abs(base_pre) > 1e8 or abs(step_pre) > 1e8:
        raise BenchError("the pre-regeneration point was not reached")
    return -(step_pre - base_pre) / (pre_gain * moved)


def drift(gains, dc, last):
    """Threshold shift in volts from the trim gates' move, referred by the slice's own trim gains."""
    coarse_gain, fine_gain = gains
    (coarse_dc, fine_dc), (coarse_last, fine_last) = differentials(dc), differentials(last)
    return coarse_gain * (coarse_last - coarse_dc) + fine_gain * (fine_last - fine_dc)


def memory(after_one, after_zero, pre_gain):
    """Threshold after a 1 less the threshold after a 0, in volts, from the pre-regeneration
    differentials at one input. Near the threshold the differential is pre_gain times the input
    less the threshold."""
    if pre_gain == 0:
        raise BenchError("the pre-regeneration gain is zero")
    return -(after_one - after_zero) / pre_gain


def worst(values):
    """The entry of largest magnitude, as (key, value)."""
    if not values:
        raise BenchError("nothing to pick the worst from")
    return max(values.items(), key=lambda item: (abs(item[1]), item[0]))


def history_source(lane, level_mv, last_mv):
    """Inputs at level_mv for every conversion but the last, then at last_mv."""
    step = conversion_start(CONVERSIONS - 1) - INPUT_LEAD_NS * 1e-9
    sides = []
    for polarity in (1, -1):
        first = lane.cm + polarity * level_mv * 1e-3 / 2
        last = lane.cm + polarity * last_mv * 1e-3 / 2
        sides.append(f"pwl(0 {first:.7f} {step:.4e} {first:.7f} {step + EDGE_NS * 1e-9:.4e} {last:.7f})")
    return tuple(sides)


def train_control(corner, lanes, name):
    keep_from = conversion_start(CONVERSIONS - 2) - 1e-9
    stop = conversion_start(CONVERSIONS - 1) + CHAIN_NS * 1e-9
    control = [saves(lanes), "op"]
    for lane in lanes:
        n = lane.name
        control += [f"let g{n}_{gate} = v(xs{n}.{gate})" for gate in GATES]
        control.append(f'echo "gate dc {n} ' + " ".join(f"$&g{n}_{gate}" for gate in GATES) + '"')
    control.append(f"tran {TRAIN_STEP_PS}p {stop:.4e} {keep_from:.4e}")
    names = ["conv"]
    for lane in lanes:
        n = lane.name
        control += [f"let fire{n} = v({fire_of(lane)})", f"let swp{n} = v(swp{n})", f"let swn{n} = v(swn{n})",
                    f"let op{n} = v(xs{n}.op)", f"let on{n} = v(xs{n}.on)"]
        control += [f"let {gate}{n} = v(xs{n}.{gate})" for gate in GATES]
        names += [f"fire{n}", f"swp{n}", f"swn{n}", f"op{n}", f"on{n}"] + [f"{gate}{n}" for gate in GATES]
    control += ["let conv = v(conv)", "set wr_singlescale", "set wr_vecnames", f"wrdata {name}.dat " + " ".join(names)]
    return control


def last_decision(data, lane, vdd):
    """Trim gates at the slice's last FIRE edge, the pre-regeneration differential of that
    decision, and the decision of the conversion before it."""
    n = lane.name
    time = column(data, "time")
    before, last = conversion_start(CONVERSIONS - 2), conversion_start(CONVERSIONS - 1)

    fires = crossings(time, column(data, f"fire{n}"), vdd / 2, 1)
    fires = fires[fires > last - EDGE_NS * 1e-9]
    if not len(fires):
        raise BenchError(f"slice {n} never fired in the last conversion")
    gates = [float(sample(time, column(data, f"{gate}{n}"), fires[0])) for gate in GATES]

    mean = (column(data, f"op{n}") + column(data, f"on{n}")) / 2
    falls = crossings(time, mean, vdd - 0.3, -1)
    falls = falls[falls > fires[0]]
    if not len(falls):
        raise BenchError(f"slice {n} did not reach the pre-regeneration point in the last conversion")
    pre = float(sample(time, column(data, f"op{n}") - column(data, f"on{n}"), falls[0]))

    settled = before + (PERIOD_NS / 2 - 0.5) * 1e-9
    previous = float(sample(time, column(data, f"swp{n}") - column(data, f"swn{n}"), settled))
    if abs(previous) < vdd / 2:
        raise BenchError(f"slice {n} had not decided before the reset of conversion {CONVERSIONS - 1}")
    return gates, pre, 1 if previous > 0 else 0


def run_train(corner, lanes, found, history):
    """One train with a history of ones or of zeros, the last conversion at each slice's far
    input, which is the same in both histories."""
    name = f"train_{history}"
    level = HISTORY_MV if history == "ones" else -HISTORY_MV
    sources = {}
    for lane in lanes:
        centre, last = found[lane.name][0], found[lane.name][2]
        sources[lane.name] = history_source(lane, centre + level, last)
    output = simulate(corner, name, deck(corner, f"trim in operation, a history of {history}", lanes, sources,
                                         train_control(corner, lanes, name)))
    try:
        data = read_wrdata(corner.folder / f"{name}.dat")
        decisions = {lane.name: last_decision(data, lane, corner.vdd) for lane in lanes}
    except WaveformError as error:
        raise BenchError(f"{name}: {error}") from None
    return records(output, "gate"), decisions


def thresholds_and_gains(corner, lanes):
    """Each slice's threshold, pre-regeneration gain and trim gains, from its operating point."""
    still = {lane.name: (lane.cm, lane.cm) for lane in lanes}
    guess = {lane.name: GUESS_STEP_MV * 35 * (1 if full_code(lane)[0] == 0 else -1) for lane in lanes}
    text = deck(corner, "trim thresholds, first pass", lanes, still, dc_pass(corner, lanes, guess, SPREAD_MV, STEP_PS),
                chained=False)
    first = {name: value for name, (value, _) in centred(simulate(corner, "train_guess", text), lanes, guess, SPREAD_MV).items()}

    text = deck(corner, "trim thresholds and gains, centred pass", lanes, still,
                dc_pass(corner, lanes, first, CENTRED_SPREAD_MV, PRE_STEP_PS, steps=True), chained=False)
    output = simulate(corner, "train_centred", text)
    found = centred(output, lanes, first, CENTRED_SPREAD_MV)
    pres, gates = records(output, "pre"), records(output, "gate")

    result = {}
    for lane in lanes:
        n = lane.name
        threshold_mv, pre_gain = found[n]
        side = far_side(lane)
        far_mv = first[n] + (CENTRED_SPREAD_MV if side == "hi" else -CENTRED_SPREAD_MV)
        base_pre, base = row(pres, side, lane, "pre-regeneration")[0], differentials(row(gates, side, lane, "gate"))
        per_volt = []
        for index, kind in enumerate(("coarse", "fine")):
            moved = differentials(row(gates, kind, lane, "gate"))
            per_volt.append(trim_gain(base_pre, row(pres, kind, lane, "pre-regeneration")[0], base[index], moved[index],
                                      pre_gain))
        result[n] = (threshold_mv, pre_gain, far_mv, tuple(per_volt))
        print(f"threshold_{n}_mv = {threshold_mv:.3f}")
        print(f"pre_gain_{n} = {pre_gain:.3f}")
        print(f"trim_gain_{n}_coarse = {per_volt[0]:.4f}")
        print(f"trim_gain_{n}_fine = {per_volt[1]:.4f}")
    return result


def main():
    corner = Corner.from_environment()
    lanes = lanes_of(corner)
    found = thresholds_and_gains(corner, lanes)

    # the two histories are independent runs, so they share two cores
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = dict(zip(("ones", "zeros"), pool.map(lambda history: run_train(corner, lanes, found, history),
                                                    ("ones", "zeros"))))

    drifts, memories = {}, {}
    for lane in lanes:
        n = lane.name
        for history, expected in (("ones", 1), ("zeros", 0)):
            dc_rows, decisions = runs[history]
            gates_last, _, previous = decisions[n]
            if previous != expected:
                raise BenchError(f"slice {n}: the history of {history} decided {previous} before the last conversion")
            drifts[n, history] = drift(found[n][3], row(dc_rows, "dc", lane, "gate"), gates_last) * 1e3
            print(f"drift_{n}_{history}_mv = {drifts[n, history]:+.4f}")
        memories[n] = memory(runs["ones"][1][n][1], runs["zeros"][1][n][1], found[n][1]) * 1e3
        print(f"memory_{n}_mv = {memories[n]:+.4f}")

    print(f"drift_mv = {abs(worst(drifts)[1]):.4f}")
    print(f"memory_mv = {abs(worst(memories)[1]):.4f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"train: {error}", file=sys.stderr)
        sys.exit(1)
