import sys

from benches.slicebench import (OPTIONS, SESSION_OPTIONS, STEP_PS, TAPS, TRIM_BITS, BenchError, Corner, Lane, Session,
                                code_bits, ladder_lines, pre_regeneration, records, set_code, set_input, simulate,
                                threshold)
from gauge.waveform import WaveformError, column, crossings, read_wrdata, sample

SLICES = 6
PERIOD_NS = 25.0
START_NS = 2.0
EDGE_NS = 0.3
CHAIN_NS = 11.0

# six conversions (150 ns) cover fifteen hold time constants of the 10 ns goal. In a 12-conversion
# train at tt the trim gates of the slice with the largest drift moved 11 uV after the sixth
CONVERSIONS = 6

# near its threshold a slice regenerates slowly, and in a chain every later slice would fire
# late, so the thresholds and gains come from all six slices fired at once
PRE_STOP_NS = 1.5

# the pre-regeneration differential grows tenfold in 40 ps, and two runs solved on different
# time grids differed by up to 2 mV in it at a 10 ps step, so the decisions that are compared
# run on a 1 ps step. They start 0.3 ns after their operating point and stop just past the
# latest pre-regeneration point of a first pass on a 10 ps step. The two trains run as two copies
# of the fixture in one circuit, on one time grid with breakpoints 2 ps apart through the last
# conversion, and their last decisions are compared point for point.
PRE_STEP_PS = 1
DC_START_NS = 0.3
CROSSING_MARGIN_NS = 0.1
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
    """One slice at its full code, inputs held on top-plate capacitors, outputs loaded as in sar_core.
    Without a source the inputs inp{n}s and inn{n}s are the caller's."""
    n = lane.name
    taps = " ".join(f"lad{lane.window.lower()}{k}" for k in range(TAPS - 1, -1, -1))
    trims = " ".join(f"t{n}_{bit}" for bit in range(TRIM_BITS - 1, -1, -1))
    lines = ["", f"* slice {n}, window {lane.window}"]
    if source is not None:
        positive, negative = source
        lines += [f"vinp{n} inp{n}s 0 {positive}", f"vinn{n} inn{n}s 0 {negative}"]
    lines += [
        f"rinp{n} inp{n}s vtp{n} {corner.rsrc}",
        f"rinn{n} inn{n}s vtn{n} {corner.rsrc}",
        f"xchp{n} vtp{n} 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=32",
        f"xchn{n} vtn{n} 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=32",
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


def fixture(corner, lanes, sources, chained=True, start_ns=START_NS):
    """Six slices with the ladder and its loop, fired in the converter's order from one CONV clock,
    or all from CONV at once. With sources None the slice inputs are left as pins."""
    lines = board(corner) + [
        "",
        "* conversion clock through the source resistance",
        f"vconv convs 0 pulse(0 {corner.vdd} {start_ns}n {EDGE_NS}n {EDGE_NS}n {PERIOD_NS / 2 - EDGE_NS}n {PERIOD_NS}n)",
        f"rconv convs conv {corner.rsrc}",
        "",
    ] + ladder_lines(corner)
    for lane in lanes:
        source = None if sources is None else sources[lane.name]
        lines += slice_lines(corner, lane, fire_of(lane) if chained else "conv", "conv", source)
    lines += ["", "* last ready into the next fire gate it would drive", f"crdy{lanes[-1].name} ready{lanes[-1].name} 0 3f"]
    return "\n".join(lines) + "\n"


def pins(lanes):
    return " ".join(f"inp{lane.name}s inn{lane.name}s" for lane in lanes)


def train_fixture(corner, lanes, histories):
    """One copy of the chained fixture for each history, each with its own supplies, clock and
    ladder, as instances of one subcircuit."""
    text = f".subckt train_copy {pins(lanes)}\n" + fixture(corner, lanes, None) + ".ends train_copy\n\n"
    text += "\n".join(grid()) + "\n"
    for history, sources in histories.items():
        text += f"\n* the history of {history}\n"
        text += f"x{history} " + " ".join(f"inp{lane.name}s_{history} inn{lane.name}s_{history}" for lane in lanes)
        text += " train_copy\n"
        for lane in lanes:
            positive, negative = sources[lane.name]
            text += f"vinp{lane.name}_{history} inp{lane.name}s_{history} 0 {positive}\n"
            text += f"vinn{lane.name}_{history} inn{lane.name}s_{history} 0 {negative}\n"
    return text


def grid():
    """Breakpoints GRID_PS apart through the last conversion, a source into an open end."""
    start = conversion_start(CONVERSIONS - 1)
    points = ["0 0"] + [f"{start + index * GRID_PS * 1e-12:.6e} {index % 2}u"
                        for index in range(int(CHAIN_NS * 1e3 / GRID_PS) + 1)]
    rows = [" ".join(points[k:k + 40]) for k in range(0, len(points), 40)]
    return ["* time grid through the last conversion, a source into an open end",
            "vgrid grid 0 pwl(" + "\n+ ".join(rows) + ")", "rgrid grid 0 1meg"]


def deck(corner, title, text, control, options=OPTIONS):
    return (f"* {title}\n.include {corner.header}\n.include {corner.netlist}\n.option {options}\n\n" + text
            + "\n.control\noption noinit\n" + "\n".join(control) + "\n.endc\n.end\n")


def dc_deck(corner, lanes):
    still = {lane.name: (lane.cm, lane.cm) for lane in lanes}
    return deck(corner, "trim thresholds and gains", fixture(corner, lanes, still, chained=False, start_ns=DC_START_NS),
                [saves(lanes)], SESSION_OPTIONS)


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


def crossing_lines(corner, lane, tag):
    """Time of the pre-regeneration point, after pre_regeneration has defined the mean."""
    n = lane.name
    return [f"let w{n} = 1", f"meas tran w{n} when cm{n}={corner.vdd - 0.3:.4f} fall=1", f'echo "cross {tag} {n} $&w{n}"']


def dc_decision(corner, lanes, tag, step_ps, stop_ns):
    lines = [f"tran {step_ps}p {stop_ns:.4f}n"]
    for lane in lanes:
        lines += pre_regeneration(corner, lane, tag) + crossing_lines(corner, lane, tag) + gate_lines(lane, tag)
    return lines


def far_side(lane):
    """The input point of the two that a code step towards zero correction leaves further from
    the threshold, so that the step decisions stay quick."""
    return "hi" if full_code(lane)[0] == 0 else "lo"


def dc_pass(corner, lanes, centres, spread_mv, step_ps, stop_ns, steps=False):
    """Decisions from the operating point at two inputs around each slice's expected threshold,
    and with steps=True one for each code step at the far input."""
    control = []
    for side, offset in (("lo", -spread_mv), ("hi", spread_mv)):
        for lane in lanes:
            control += set_input(lane, (centres[lane.name] + offset) * 1e-3)
        control += dc_decision(corner, lanes, side, step_ps, stop_ns)
    if steps:
        for lane in lanes:
            offset = spread_mv if far_side(lane) == "hi" else -spread_mv
            control += set_input(lane, (centres[lane.name] + offset) * 1e-3)
        for kind in ("coarse", "fine"):
            for lane in lanes:
                control += set_code(corner, lane, *steps_of(full_code(lane))[kind])
            control += dc_decision(corner, lanes, kind, step_ps, stop_ns)
    return control


def latest_crossing(output, lanes, stop_ns):
    """Latest pre-regeneration point of a pass in ns. Every slice must have reached it in every
    decision of the pass, after the CONV edge and before the end of the run."""
    times = records(output, "cross")
    tags = {tag for tag, _ in times}
    missing = [(tag, lane.name) for tag in tags for lane in lanes if (tag, lane.name) not in times]
    if not times or missing:
        raise BenchError(f"no pre-regeneration time recorded for {missing[0] if missing else 'any slice'}")
    for (tag, name), (value,) in times.items():
        if not DC_START_NS * 1e-9 < value < stop_ns * 1e-9:
            raise BenchError(f"slice {name} ({tag}): no pre-regeneration point within the run")
    return max(value for (value,) in times.values()) * 1e9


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


def copy_nodes(lane, history):
    n = lane.name
    inner = [f"ready{n}", f"swp{n}", f"swn{n}", f"xs{n}.op", f"xs{n}.on"] + [f"xs{n}.{gate}" for gate in GATES]
    return [f"x{history}.{node}" for node in inner] + [f"x{history}.{fire_of(lane)}"]


def train_control(corner, lanes, name, histories):
    keep_from = conversion_start(CONVERSIONS - 2) - 1e-9
    stop = conversion_start(CONVERSIONS - 1) + CHAIN_NS * 1e-9
    nodes = dict.fromkeys(node for history in histories for lane in lanes for node in copy_nodes(lane, history))
    control = ["save " + " ".join(nodes), "op"]
    for history in histories:
        for lane in lanes:
            n = lane.name
            control += [f"let g{n}_{gate} = v(x{history}.xs{n}.{gate})" for gate in GATES]
            control.append(f'echo "gate dc_{history} {n} ' + " ".join(f"$&g{n}_{gate}" for gate in GATES) + '"')
    control.append(f"tran {TRAIN_STEP_PS}p {stop:.4e} {keep_from:.4e}")
    names = []
    for history in histories:
        for lane in lanes:
            n, x = lane.name, f"x{history}"
            columns = {f"fire{n}": f"{x}.{fire_of(lane)}", f"swp{n}": f"{x}.swp{n}", f"swn{n}": f"{x}.swn{n}",
                       f"op{n}": f"{x}.xs{n}.op", f"on{n}": f"{x}.xs{n}.on"}
            columns.update({f"{gate}{n}": f"{x}.xs{n}.{gate}" for gate in GATES})
            for column, node in columns.items():
                control.append(f"let {column}_{history} = v({node})")
                names.append(f"{column}_{history}")
    control += ["set wr_singlescale", "set wr_vecnames", f"wrdata {name}.dat " + " ".join(names)]
    return control


def last_decision(data, lane, vdd, suffix=""):
    """Trim gates at the slice's last FIRE edge, the pre-regeneration differential of that
    decision, and the decision of the conversion before it."""
    n = lane.name
    time = column(data, "time")
    before, last = conversion_start(CONVERSIONS - 2), conversion_start(CONVERSIONS - 1)

    fires = crossings(time, column(data, f"fire{n}{suffix}"), vdd / 2, 1)
    fires = fires[fires > last - EDGE_NS * 1e-9]
    if not len(fires):
        raise BenchError(f"slice {n} never fired in the last conversion")
    gates = [float(sample(time, column(data, f"{gate}{n}{suffix}"), fires[0])) for gate in GATES]

    mean = (column(data, f"op{n}{suffix}") + column(data, f"on{n}{suffix}")) / 2
    falls = crossings(time, mean, vdd - 0.3, -1)
    falls = falls[falls > fires[0]]
    if not len(falls):
        raise BenchError(f"slice {n} did not reach the pre-regeneration point in the last conversion")
    pre = float(sample(time, column(data, f"op{n}{suffix}") - column(data, f"on{n}{suffix}"), falls[0]))

    settled = before + (PERIOD_NS / 2 - 0.5) * 1e-9
    previous = float(sample(time, column(data, f"swp{n}{suffix}") - column(data, f"swn{n}{suffix}"), settled))
    if abs(previous) < vdd / 2:
        raise BenchError(f"slice {n} had not decided before the reset of conversion {CONVERSIONS - 1}")
    return gates, pre, 1 if previous > 0 else 0


def run_trains(corner, lanes, found):
    """Both trains in one circuit, a history of ones and one of zeros, the last conversion at each
    slice's far input, which is the same in both histories."""
    name = "train"
    histories = {}
    for history in ("ones", "zeros"):
        level = HISTORY_MV if history == "ones" else -HISTORY_MV
        histories[history] = {lane.name: history_source(lane, found[lane.name][0] + level, found[lane.name][2])
                              for lane in lanes}
    text = train_fixture(corner, lanes, histories)
    output = simulate(corner, name, deck(corner, "trim in operation, histories of ones and of zeros", text,
                                         train_control(corner, lanes, name, histories)))
    try:
        data = read_wrdata(corner.folder / f"{name}.dat")
        decisions = {(lane.name, history): last_decision(data, lane, corner.vdd, f"_{history}")
                     for lane in lanes for history in histories}
    except WaveformError as error:
        raise BenchError(f"{name}: {error}") from None
    return records(output, "gate"), decisions


def thresholds_and_gains(corner, lanes):
    """Each slice's threshold, pre-regeneration gain and trim gains, from its operating point."""
    guess = {lane.name: GUESS_STEP_MV * 35 * (1 if full_code(lane)[0] == 0 else -1) for lane in lanes}
    with Session(corner, "train_dc", dc_deck(corner, lanes)) as session:
        stop_ns = DC_START_NS + PRE_STOP_NS
        output = session.run(dc_pass(corner, lanes, guess, SPREAD_MV, STEP_PS, stop_ns))
        latest = latest_crossing(output, lanes, stop_ns)
        first = {name: value for name, (value, _) in centred(output, lanes, guess, SPREAD_MV).items()}

        # the centred pass ends just past the first pass's latest pre-regeneration point
        stop_ns = latest + CROSSING_MARGIN_NS
        output = session.run(dc_pass(corner, lanes, first, CENTRED_SPREAD_MV, PRE_STEP_PS, stop_ns, steps=True))
    latest_crossing(output, lanes, stop_ns)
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
    dc_rows, decisions = run_trains(corner, lanes, found)

    drifts, memories = {}, {}
    for lane in lanes:
        n = lane.name
        for history, expected in (("ones", 1), ("zeros", 0)):
            gates_last, _, previous = decisions[n, history]
            if previous != expected:
                raise BenchError(f"slice {n}: the history of {history} decided {previous} before the last conversion")
            drifts[n, history] = drift(found[n][3], row(dc_rows, f"dc_{history}", lane, "gate"), gates_last) * 1e3
            print(f"drift_{n}_{history}_mv = {drifts[n, history]:+.4f}")
        memories[n] = memory(decisions[n, "ones"][1], decisions[n, "zeros"][1], found[n][1]) * 1e3
        print(f"memory_{n}_mv = {memories[n]:+.4f}")

    print(f"drift_mv = {abs(worst(drifts)[1]):.4f}")
    print(f"memory_mv = {abs(worst(memories)[1]):.4f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"train: {error}", file=sys.stderr)
        sys.exit(1)
