import math
import os
import resource

import numpy as np

from benches.slicebench import OPTIONS, TAPS, TRIM_BITS, BenchError, ladder_lines, simulate
from gauge.waveform import WaveformError, column, crossings, read_wrdata, sample
from model import HALVES, SWITCHING, Cdac, Sampler, printed_values
from model.figures import RIPPLE_HZ, RIPPLE_VPP

LEVEL_DBFS = -1.0
PERIOD_NS = 25.0
EDGE_NS = 0.3

# half charges: one bit input rises every EVENT_NS, the charge is taken over the window after it
EVENT_NS = 5.0
FIRST_EVENT_NS = 2.0
CHARGE_LEAD_NS = 0.5

# top-plate capacitance at 1 MHz, where the 1 Gohm bias resistors and the off switches are negligible
AC_HZ = 1e6
BIAS_OHM = 1e9

# sampler record: one warm-up conversion, then the held values 6 ns after each TRK edge
SAMPLER_WARMUP = 1
SAMPLER_COUNT = 20
HELD_AFTER_NS = 6.0
LAG_ITERATIONS = 8
SAMPLER_STEP_PS = 100


def supplies(corner, ripple=False):
    wave = f" sin({corner.vdd} {RIPPLE_VPP / 2} {RIPPLE_HZ})" if ripple else ""
    return [
        "* supplies through the package",
        f"vddb vddb 0 dc {corner.vdd}{wave}",
        f"rpkgd vddb vddp {corner.rpkg}",
        f"lpkgd vddp vdd {corner.lpkg}",
        f"vrefb vrefb 0 {corner.vref}",
        f"rpkgr vrefb vrefp {corner.rpkg}",
        f"lpkgr vrefp vref {corner.lpkg}",
        "xdec vdd vref 0 sar_decap",
    ]


def plain_deck(corner, title, lines, control, options=OPTIONS):
    return (f"* {title}\n.include {corner.header}\n.include {corner.netlist}\n.option {options}\n\n"
            + "\n".join(lines) + "\n\n.control\noption noinit\n" + "\n".join(control) + "\n.endc\n.end\n")


def bit_inputs(corner, times):
    """SWP1..5 and SWN1..5 through rsrc, each rising at its time and falling at its reset."""
    lines = ["* bit inputs as the slices drive them"]
    for name, (rise, fall) in times.items():
        lines += [f"v{name} {name}s 0 pwl(0 0 {rise}n 0 {rise + EDGE_NS}n {corner.vdd} {fall}n {corner.vdd} "
                  f"{fall + EDGE_NS}n 0)",
                  f"r{name} {name}s {name} {corner.rsrc}"]
    return lines


def charge_events():
    """Each bit input's rise time, the SWP inputs first, then every input reset, then SWN."""
    events = {}
    clock = FIRST_EVENT_NS
    for side in ("swp", "swn"):
        for k in range(1, 6):
            events[f"{side}{k}"] = clock
            clock += EVENT_NS
        clock += EVENT_NS
    return events, clock


def half_charges(corner, tag):
    """Charge into each held top plate when each bit input rises, from sar_cdac alone."""
    events, stop = charge_events()
    resets = {"swp": events["swn1"] - EVENT_NS, "swn": stop - EVENT_NS}
    times = {name: (rise, resets[name[:3]]) for name, rise in events.items()}
    lines = supplies(corner) + [
        "", "* top plates held at the input common mode",
        f"vhp vtp 0 {corner.vcm}",
        f"vhn vtn 0 {corner.vcm}",
        "", "* test mode off",
        "vcal cals 0 0",
        f"rcal cals cal {corner.rsrc}",
        "",
    ] + bit_inputs(corner, times) + [
        "", "xdac vtp vtn swp5 swp4 swp3 swp2 swp1 swn5 swn4 swn3 swn2 swn1 cal vref vdd 0 sar_cdac"]
    control = ["save i(vhp) i(vhn)", f"tran 20p {stop}n"]
    for name, rise in events.items():
        start, end = rise - CHARGE_LEAD_NS, rise + EVENT_NS - CHARGE_LEAD_NS
        for plate in ("p", "n"):
            control += [f"meas tran q{plate}_{name} integ i(vh{plate}) from={start}n to={end}n",
                        f'echo "q{plate}_{name} = $&q{plate}_{name}"']
    output = simulate(corner, f"cdac_charge_{tag}", plain_deck(corner, "cdac half charges", lines, control))
    return printed_values(output, [f"q{plate}_{name}" for name in events for plate in "pn"])


def halves_of(charges, vref):
    """Each half's effective capacitance from the charges of the switching table."""
    halves = {}
    for k, outcomes in SWITCHING.items():
        for bit, moves in outcomes.items():
            pin = f"swp{k}" if bit else f"swn{k}"
            for name, direction in moves:
                plate = name[0]
                halves[name] = charges[f"q{plate}_{pin}"] / (direction * vref)
    return halves


def slice_instances(corner):
    """Six slices on the top plates, in reset, at trim code 0, loaded as in sar_core."""
    lines = ["* six slices in reset at code 0", "vconv convs 0 0", f"rconv convs conv {corner.rsrc}",
             "vtrim trims 0 0", f"rtrim trims trim {corner.rsrc}"]
    for k in range(1, 7):
        window = "a" if k == 1 else "b"
        fire = "conv" if k == 1 else f"ready{k - 1}"
        taps = " ".join(f"lad{window}{j}" for j in range(TAPS - 1, -1, -1))
        trims = " ".join(["trim"] * TRIM_BITS)
        lines += [f"xs{k} vtp vtn {fire} conv ready{k} swp{k} swn{k} bit{k} {trims} {taps} top vdd 0 sar_slice",
                  f"cbit{k} bit{k} 0 12f", f"crdy{k} ready{k} 0 3f"]
    lines += ["cswp6 swp6 0 30f", "cswn6 swn6 0 30f"]
    return lines


def top_plate_capacitance(corner):
    """Nodal capacitance matrix of VTP and VTN at both decision common modes, by .ac.

    The sampler is held open, the short is off, the slices are in reset and every bottom plate
    sits at its reset level."""
    lines = supplies(corner) + [""] + ladder_lines(corner) + [
        "", "* sampler open, its inputs at vcm through the source resistance",
        f"vinp inps 0 {corner.vcm}", f"vinn inns 0 {corner.vcm}",
        f"rinp inps inp {corner.rsrc}", f"rinn inns inn {corner.rsrc}",
        "vtrk trks 0 0", f"rtrk trks trk {corner.rsrc}",
        "xsmp inp inn vtp vtn trk vdd 0 sar_sample",
        "", "* cdac at reset, test-mode short off",
        "vlow lows 0 0", f"rlow lows low {corner.rsrc}", "vcal cals 0 0", f"rcal cals cal {corner.rsrc}",
        "xdac vtp vtn low low low low low low low low low low cal vref vdd 0 sar_cdac",
        "xsht vtp vtn cal vdd 0 sar_short",
        "", "* top plates biased through 1 Gohm, current injected on one at a time",
        f"vbias bias 0 {corner.vcm}",
        f"rbp vtp bias {BIAS_OHM:g}", f"rbn vtn bias {BIAS_OHM:g}",
        "iap 0 vtp dc 0 ac 1", "ian 0 vtn dc 0 ac 0",
        "",
    ] + slice_instances(corner)
    control = []
    for mode, cm in zip("ab", corner.decision_modes):
        control.append(f"alter vbias dc={cm}")
        for plate, other in (("p", "n"), ("n", "p")):
            control += [f"alter @ia{plate}[acmag]=1", f"alter @ia{other}[acmag]=0",
                        f"ac lin 1 {AC_HZ:g} {AC_HZ:g}"]
            for node in ("p", "n"):
                name = f"z{node}{plate}_{mode}"
                control += [f"let {name} = v(vt{node})", f"let {name}_re = real({name})",
                            f"let {name}_im = imag({name})",
                            f'echo "{name}_re = $&{name}_re"', f'echo "{name}_im = $&{name}_im"']
    output = simulate(corner, "top_plates", plain_deck(corner, "top-plate capacitance", lines, control))
    names = [f"z{node}{plate}_{mode}_{part}" for mode in "ab" for plate in "pn" for node in "pn"
             for part in ("re", "im")]
    values = printed_values(output, names)
    matrices = {}
    for mode in "ab":
        impedance = np.array([[complex(values[f"z{node}{plate}_{mode}_re"], values[f"z{node}{plate}_{mode}_im"])
                               for plate in "pn"] for node in "pn"])
        matrices[mode] = np.linalg.inv(impedance).imag / (2 * math.pi * AC_HZ)
    return matrices


def parasitics(matrix, halves):
    """Cp of each plate (everything on it but its own halves) and the cross capacitance."""
    cross = -(matrix[0, 1] + matrix[1, 0]) / 2
    own = {side: sum(value for name, value in halves.items() if name[0] == side) for side in "pn"}
    return matrix[0, 0] - own["p"], matrix[1, 1] - own["n"], cross


def corner_temperature(environ=os.environ):
    try:
        return float(environ["SIGNOFF_TEMP"])
    except KeyError:
        raise BenchError("SIGNOFF_TEMP is not set; run the bench through signoff") from None


def sampler_lines(corner, frequency, ripple):
    amplitude = corner.vref * 10 ** (LEVEL_DBFS / 20)
    return supplies(corner, ripple) + [
        "", "* differential sine at -1 dBFS through the source resistance",
        f"vsp vsp 0 dc {corner.vcm} sin({corner.vcm} {amplitude / 2} {frequency})",
        f"vsn vsn 0 dc {corner.vcm} sin({corner.vcm} {-amplitude / 2} {frequency})",
        f"rsp vsp inp {corner.rsrc}", f"rsn vsn inn {corner.rsrc}",
        "", "* clock through the clock generator, tracking ends at every falling edge",
        f"vclk clks 0 pulse(0 {corner.vdd} {PERIOD_NS / 2}n {EDGE_NS}n {EDGE_NS}n {PERIOD_NS / 2 - EDGE_NS}n "
        f"{PERIOD_NS}n)",
        f"rclk clks clk {corner.rsrc}",
        "xclk clk trk conv ckreg vdd 0 sar_clkgen",
        "cconv conv 0 40f", "cckreg ckreg 0 15f",
        "", "* cdac held at reset, test-mode short off",
        "vlow lows 0 0", f"rlow lows low {corner.rsrc}", "vcal cals 0 0", f"rcal cals cal {corner.rsrc}",
        "xsmp inp inn vtp vtn trk vdd 0 sar_sample",
        "xdac vtp vtn low low low low low low low low low low cal vref vdd 0 sar_cdac",
        "xsht vtp vtn cal vdd 0 sar_short",
        "", "* six comparator input gates on each plate",
    ] + [f"xg{side}{k} 0 vt{side} 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58"
         for side in "pn" for k in range(1, 7)], amplitude


def sampler_record(corner, frequency, ripple, tag):
    lines, amplitude = sampler_lines(corner, frequency, ripple)
    stop = PERIOD_NS * (SAMPLER_WARMUP + SAMPLER_COUNT + 1) + HELD_AFTER_NS + 1
    control = ["save trk vtp vtn", f"tran 20p {stop}n 0 {SAMPLER_STEP_PS}p", "let trk = v(trk)",
               "let held = v(vtp) - v(vtn)", "set wr_singlescale", "set wr_vecnames",
               f"wrdata sampler_{tag}.dat trk held"]
    simulate(corner, f"sampler_{tag}", plain_deck(corner, "sampler tracking", lines, control))
    try:
        data = read_wrdata(corner.folder / f"sampler_{tag}.dat")
        time_axis = column(data, "time")
        edges = crossings(time_axis, column(data, "trk"), corner.vdd / 2, -1)
        if len(edges) < SAMPLER_WARMUP + SAMPLER_COUNT:
            raise BenchError(f"sampler run: {len(edges)} sampling edges, need {SAMPLER_WARMUP + SAMPLER_COUNT}")
        instants = edges[SAMPLER_WARMUP:SAMPLER_WARMUP + SAMPLER_COUNT]
        held = sample(time_axis, column(data, "held"), instants + HELD_AFTER_NS * 1e-9)
    except WaveformError as error:
        raise BenchError(f"sampler run: {error}") from None
    return instants, held, amplitude


def fit_sampler(instants, held, amplitude, frequency, ripple):
    """Sampler terms by least squares on the held values.

    The lag starts from the phase of the fundamental and is refined by the derivative term of
    the source, which the polynomial and ripple terms would otherwise bias."""
    omega = 2 * math.pi * frequency
    basis = np.column_stack([np.ones_like(instants), np.cos(omega * instants), np.sin(omega * instants)])
    (_, cosine, sine), *_ = np.linalg.lstsq(basis, held, rcond=None)
    lag = math.atan2(-cosine, sine) / omega
    board = RIPPLE_VPP / 2 * np.sin(2 * math.pi * RIPPLE_HZ * instants) if ripple else np.zeros_like(instants)
    for _ in range(LAG_ITERATIONS):
        source = amplitude * np.sin(omega * (instants - lag))
        slope = amplitude * omega * np.cos(omega * (instants - lag))
        columns = [np.ones_like(source), source, source ** 2, source ** 3, slope]
        if ripple:
            columns += [board, source * board]
        solution, *_ = np.linalg.lstsq(np.column_stack(columns), held, rcond=None)
        lag -= solution[4] / solution[1]
    source = amplitude * np.sin(omega * (instants - lag))
    columns = [np.ones_like(source), source, source ** 2, source ** 3] + ([board, source * board] if ripple else [])
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), held, rcond=None)
    offset, gain, square, cube = solution[:4]
    coupling, mixing = (solution[4], solution[5] / gain) if ripple else (0.0, 0.0)
    model = Sampler(gain=float(gain), lag=float(lag), offset=float(offset), square=float(square), cube=float(cube),
                    coupling=float(coupling), mixing=float(mixing))
    residue = held - model.hold(source, board)
    return model, float(np.sqrt(np.mean(residue ** 2)))


def measure_sampler(corner, frequency, ripple, tag):
    instants, held, amplitude = sampler_record(corner, frequency, ripple, tag)
    return fit_sampler(instants, held, amplitude, frequency, ripple)


def cdac_of(corner, charges, parasitic):
    halves = halves_of(charges, corner.vref)
    return Cdac(corner.vref, halves, *parasitic)


def mean_parasitics(matrices, halves):
    found = [parasitics(matrix, halves) for matrix in matrices.values()]
    return tuple(float(np.mean(values)) for values in zip(*found))


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def print_cdac(tag, cdac, nominal=None):
    """Each half against the mean unit, or against the nominal half for a mismatch draw."""
    if nominal is None:
        spread = cdac.unit_spread()
        print(f"{tag} halves (deviation from the mean unit, %): "
              + " ".join(f"{name} {100 * spread[name]:+.3f}" for name in HALVES))
    else:
        spread = {name: cdac.halves[name] / nominal.halves[name] - 1 for name in HALVES}
        print(f"{tag} halves (drawn against nominal, %): "
              + " ".join(f"{name} {100 * spread[name]:+.3f}" for name in HALVES))
    print(f"{tag}_half_spread_pct = {100 * float(np.std(list(spread.values()))):.4f}")
    print(f"{tag}_parasitic_p_ff = {cdac.parasitic_p * 1e15:.2f}")
    print(f"{tag}_parasitic_n_ff = {cdac.parasitic_n * 1e15:.2f}")
    print(f"{tag}_gain = {cdac.gain():.5f}")
