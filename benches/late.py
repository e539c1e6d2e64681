import sys

from benches.agreement import buffer_model
from benches.model import cpu_seconds
from benches.slicebench import (OPTIONS, TAPS, TRIM_BITS, BenchError, Corner, Lane, bisection, ladder_lines,
                                neighbour_includes, records, simulate)
from gauge.measure import late_code_error, threshold_code

PERIOD_NS = 25.0
FALL_NS = 2.0
RISE_NS = FALL_NS + PERIOD_NS / 2
DECIDED_NS = RISE_NS - 0.1
READ_NS = RISE_NS + 3.6
STOP_NS = READ_NS + 0.1
HELD_V = 0.1

SEARCH_STOP_NS = 7.5
SPAN_V = 32e-3
STEPS = 12
OFFSETS_V = (2e-3, 5e-5)
DOUT = ("d5", "d4", "d3", "d2", "d1", "d0")


def fixture(corner, swept):
    """Clock generator, output register and slices 1 and 2, each slice's input held on a
    top-plate capacitor. The slice not swept holds HELD_V, so it decides 1 early.

    The register's bits after the swept slice come from that slice's SWN: a residue next to the
    threshold leaves 0 in every later place after a 1 and 1 after a 0, so the register's word
    is the converter's code. A slice that never decides leaves them at 0."""
    cm_a, cm_b = corner.decision_modes
    lines = [
        "* supplies through the package",
        f"vddb vddb 0 {corner.vdd}",
        f"rpkgd vddb vddp {corner.rpkg}",
        f"lpkgd vddp vdd {corner.lpkg}",
        f"vrefb vrefb 0 {corner.vref}",
        f"rpkgr vrefb vrefp {corner.rpkg}",
        f"lpkgr vrefp vref {corner.lpkg}",
        "* on-chip decoupling, a share of sar_decap",
        "xcdd vdd 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50",
        "xcdr vref 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50",
        "",
        "* bench clock, tracking until it falls, one conversion",
        f"vclk clks 0 pulse({corner.vdd} 0 {FALL_NS}n 300p 300p {PERIOD_NS / 2 - 0.3}n {PERIOD_NS}n)",
        f"rclk clks clk {corner.rsrc}",
        "xclk clk trk conv ckreg deadline early vdd 0 sar_clkgen",
        "* sampler switch gates on trk, and the conv gates of slices 3 to 6",
        "xltn trkb trk 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58",
        "xltp trkb trk vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58",
        "xlcn convb conv 0 0 sky130_fd_pr__nfet_01v8 w=10.08 l=0.15 ad=2.92 as=2.92 pd=20.74 ps=20.74",
        "xlcp convb conv vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.4 ps=7.4",
        "",
        "* trim code 0, test mode off",
        "vlo los 0 0",
        f"rlo los lo {corner.rsrc}",
        "",
    ] + ladder_lines(corner)

    for n, window, cm, fire in (("1", "a", cm_a, "conv"), ("2", "b", cm_b, "ready1")):
        held = 0.0 if n == swept else HELD_V
        taps = " ".join(f"lad{window}{k}" for k in range(TAPS - 1, -1, -1))
        trims = " ".join(["lo"] * TRIM_BITS)
        lines += [
            "",
            f"* slice {n}, window {window.upper()}, input held as on the cdac top plates",
            f"vcmp{n} cmp{n} 0 {cm}",
            f"vcmn{n} cmn{n} 0 {cm}",
            f"vinp{n} inp{n}s cmp{n} {held / 2}",
            f"vinn{n} inn{n}s cmn{n} {-held / 2}",
            f"rinp{n} inp{n}s vtp{n} {corner.rsrc}",
            f"rinn{n} inn{n}s vtn{n} {corner.rsrc}",
            f"xchp{n} vtp{n} 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=32",
            f"xchn{n} vtn{n} 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=32",
            f"xs{n} vtp{n} vtn{n} {fire} conv ready{n} swp{n} swn{n} bit{n} {trims} {taps} top vdd 0 sar_slice",
            "* cdac predriver inputs and their wire, bit wire to the register",
            f"cswp{n} swp{n} 0 30f",
            f"cswn{n} swn{n} 0 30f",
            f"cbit{n} bit{n} 0 8f",
            "* fire wire, wire between slices and the route to the register",
            f"crdy{n} ready{n} 0 15.7f",
        ]
    later = f"swn{swept}"
    bit2 = "swn1" if swept == "1" else "bit2"
    lines += [
        "* slice 3's fire gates on ready2",
        "xfp3 fire3b ready2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26",
        "xfn3 fire3b ready2 fire3m 0 sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62",
        "xfk3 fire3m conv 0 0 sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62",
        "",
        "* output register; slices 3 to 6 are taken to decide with slice 2",
        f"xreg {later} {later} {later} {later} {bit2} bit1 ready2 ready2 ready2 ready2 ready2 ready1 lo",
        "+ deadline early ckreg d5 d4 d3 d2 d1 d0 vdd 0 sar_outreg",
    ]
    lines += [f"xb{k} {net} 0 0 vdd vdd q{k} sky130_fd_sc_hd__buf_1" for k, net in enumerate(DOUT)]
    return "\n".join(lines) + "\n"


def deck(corner, title, swept, control):
    return (
        f"* {title}\n"
        f".include {corner.header}\n"
        f".include {corner.netlist}\n"
        + neighbour_includes(corner.netlist)
        + buffer_model(corner.netlist, corner.folder)
        + f".option {OPTIONS}\n\n"
        + fixture(corner, swept)
        + "\n.control\noption noinit\n"
        + "save time clk early deadline ckreg swp1 swn1 ready1 swp2 swn2 ready2 xreg.late "
        + " ".join(DOUT) + "\n"
        + "\n".join(control) + "\n.endc\n.end\n"
    )


def record(corner, swept, tag):
    """One conversion: crossing times from the falling CLK edge, the decision just before the
    rising edge, the register's late flag and its outputs after the register edge.

    The run keeps the search's 50 ps step: with a 10 ps step the threshold moved by about 50 uV,
    and a point outside the bracket decided the other way."""
    half = corner.vdd / 2
    lines = [f"tran 50p {STOP_NS}n", f"meas tran tfall when v(clk)={half} fall=1"]
    names = []
    for net in ("early", "deadline", "ready1", "ready2"):
        lines += [f"let t{net} = -1", f"meas tran t{net} when v({net})={half} rise=1",
                  f"let r{net} = t{net} - tfall"]
        names.append(f"r{net}")
    lines += [f"meas tran tck when v(ckreg)={half} rise=1", "let rck = tck - tfall",
              f"let split = v(swp{swept}) - v(swn{swept})", f"meas tran dec find split at={DECIDED_NS}n",
              f"meas tran late find v(xreg.late) at={READ_NS}n"]
    names += ["rck", "dec", "late"]
    for net in DOUT:
        lines.append(f"meas tran v{net} find v({net}) at={READ_NS}n")
        names.append(f"v{net}")
    return lines + [f'echo "point {tag} {swept} $shift ' + " ".join(f"$&{name}" for name in names) + '"']


def control_lines(corner, swept):
    lane = Lane(swept, "", 0.0)
    lines = bisection(corner, [lane], -SPAN_V / 2, SPAN_V / 2, STEPS, "search", stop_ns=SEARCH_STOP_NS)

    # offsets from the middle of the bracket, then the bracket's own ends
    # string variables outlive the plot of each run, vectors do not
    lines += [f"let middle = ($lo{swept} + $hi{swept}) / 2", "set middle = $&middle"]
    points = [sign * value for value in OFFSETS_V for sign in (1, -1)]
    for index, offset in enumerate(points):
        lines += [f"set shift = {offset:.6g}", "let value = ($middle + $shift) / 2",
                  f"alter vinp{swept} dc = $&value", "let value = -value", f"alter vinn{swept} dc = $&value"]
        lines += record(corner, swept, f"o{index}")
    for tag, end in (("lo", f"$lo{swept}"), ("hi", f"$hi{swept}")):
        lines += [f"let shift = {end} - $middle", "set shift = $&shift", f"let value = {end} / 2",
                  f"alter vinp{swept} dc = $&value", "let value = -value", f"alter vinn{swept} dc = $&value"]
        lines += record(corner, swept, tag)
    return lines


def bracket(output, tag, swept):
    found = records(output, "bisection")
    if (tag, swept) not in found:
        raise BenchError(f"no {tag} bisection record for slice {swept}")
    low, high = found[tag, swept]
    return low, high


def word_of(levels, vdd):
    word = 0
    for level in levels:
        if abs(level - vdd / 2) < 0.3 * vdd:
            raise BenchError(f"register output undecided at {level:.3f} V")
        word = (word << 1) | int(level > vdd / 2)
    return word


def points_of(corner, output, swept):
    rows = [(tag, values) for (tag, lane), values in records(output, "point").items() if lane == swept]
    if len(rows) != 2 * len(OFFSETS_V) + 2:
        raise BenchError(f"slice {swept}: {len(rows)} sweep points, expected {2 * len(OFFSETS_V) + 2}")
    points = []
    for tag, values in rows:
        if len(values) != 8 + len(DOUT):
            raise BenchError(f"slice {swept} point {tag}: {len(values)} values")
        offset, early, deadline, ready1, ready2, ckreg, decision, late = values[:8]
        if early < 0 or deadline < 0 or ckreg < 0:
            raise BenchError(f"slice {swept} point {tag}: a clock edge is missing")
        points.append(dict(tag=tag, offset=offset, early=early, deadline=deadline, ready1=ready1,
                           ready2=ready2, ckreg=ckreg, decision=decision, late=late > corner.vdd / 2,
                           word=word_of(values[8:], corner.vdd)))
    return points


def errors(points, swept):
    """Code error of every point against the swept slice's threshold code."""
    threshold = threshold_code([] if swept == "1" else [1], int(swept))
    return [late_code_error(point["word"], threshold, point["offset"] > 0) for point in points]


def main():
    corner = Corner.from_environment()
    worst = 0
    latest = 0.0
    past_early = past_deadline = 0
    summary = []
    for swept in ("1", "2"):
        text = deck(corner, f"late: slice {swept} across its threshold", swept, control_lines(corner, swept))
        output = simulate(corner, f"late{swept}", text)
        low, high = bracket(output, "search", swept)
        points = points_of(corner, output, swept)
        found = errors(points, swept)

        for point, error in zip(points, found):
            ready = point[f"ready{swept}"]
            print(f"slice {swept} {point['tag']:>3} offset {point['offset']:+.3e} V ready "
                  + (f"{ready * 1e9:6.3f}" if ready > 0 else "  none") + " ns, slice 2 ready "
                  + (f"{point['ready2'] * 1e9:6.3f}" if point["ready2"] > 0 else "  none")
                  + f" ns, late {int(point['late'])}, code {point['word']:2d}, error {error}")
            if point["ready2"] < 0 or point["ready2"] > point["deadline"]:
                past_deadline += 1
            elif point[f"ready{swept}"] > point["early"]:
                past_early += 1
            if not point["late"] and point["ready2"] > 0:
                latest = max(latest, point["ready2"])
        worst = max(worst, max(found))
        summary.append(f"slice {swept}: threshold {(low + high) / 2 * 1e3:.4f} mV, bracket {(high - low) * 1e6:.3f} uV")

    print("\n".join(summary))
    print(f"early_ns = {points[0]['early'] * 1e9:.4f}")
    print(f"deadline_ns = {points[0]['deadline'] * 1e9:.4f}")
    print(f"ckreg_ns = {points[0]['ckreg'] * 1e9:.4f}")
    print(f"latest_capture_ns = {latest * 1e9:.4f}")
    print(f"past_early = {past_early}")
    print(f"past_deadline = {past_deadline}")
    print(f"max_error_lsb = {worst}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        sys.exit(f"late: {error}")
