import dataclasses
import math
import os
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

from benches.offset import (CONVERSIONS, REPEAT_TOLERANCE_MV, bisected, count_tables, lanes_of, transfer_ends,
                            untrimmed_offsets)
from benches.slicebench import (DECISION_STEP_PS, OPTIONS, STOP_NS, TAPS, TRIM_BITS, BenchError, Corner, Lane,
                                bisection, deck, ladder_lines, saves, set_code, simulate)
from gauge.search import T_MAX, T_MIN, TrimSearchError, search
from gauge.spectrum import sndr_db
from gauge.waveform import WaveformError, column, crossings, read_wrdata, sample
from model import HALVES, SWITCHING, Cdac, Converter, ModelError, Sampler, Slices, printed_values
from model.converter import BOLTZMANN
from model.figures import RECORD, RIPPLE_HZ, RIPPLE_VPP, SAMPLE_RATE, SIGNAL_BIN, linearity_figures, sine_record

SEEDS = (11, 12)
NOISE_SEED = 5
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

# the tester search leaves at most one fine step (2.7 mV at most) of residual, so the residual
# bisection spans +/-3.2 mV in four steps (0.4 mV)
RESIDUAL_LIMIT = 0.0032
RESIDUAL_STEPS = 4

# one drawn finger of the input pair, for the .noise run of its channel noise
PAIR_FINGER = "sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26"
NOISE_HZ = 1e9


def draw_header(corner, seed):
    """The corner's header with the kit's mismatch on and a fixed seed.

    ngspice keeps the first seed option it reads and the last definition of a parameter, so the
    seed goes before the header and MC_MM_SWITCH after it."""
    corner.folder.mkdir(parents=True, exist_ok=True)
    path = corner.folder / f"header_seed{seed}.spice"
    path.write_text(f"* mismatch draw, seed {seed}\n.option seed={seed}\n.include {corner.header}\n"
                    ".param MC_MM_SWITCH=1\n")
    return path


def draw_corner(corner, seed):
    return dataclasses.replace(corner, header=draw_header(corner, seed), folder=corner.folder / f"seed{seed}")


def residuals(corner, lanes, chosen, tables):
    """Residual offset of every slice at its chosen code, by bisection on decisions.

    It must agree in sign with the decision that the count table holds at that code, which
    also shows that this run drew the same mismatch."""
    control = [saves(lanes)]
    for lane in lanes:
        code = chosen[lane.name]
        control += set_code(corner, lane, code.sign, code.coarse, code.fine)
    control += bisection(corner, lanes, -RESIDUAL_LIMIT, RESIDUAL_LIMIT, RESIDUAL_STEPS, "residual", STOP_NS,
                         DECISION_STEP_PS)
    output = simulate(corner, "residual", deck(corner, "residual offset", lanes, control, OPTIONS))
    residual = bisected(output, lanes, "residual", RESIDUAL_LIMIT)
    for lane in lanes:
        n = lane.name
        ones = tables[n][chosen[n].t] == CONVERSIONS
        if (residual[n] > 0) == ones and abs(residual[n]) > REPEAT_TOLERANCE_MV:
            raise BenchError(f"slice {n}: residual {residual[n]:.3f} mV disagrees with the count table at "
                             f"t = {chosen[n].t}")
    return residual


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


def input_pair(netlist):
    """Device paths of the input pair's fingers in sar_slice, by side, from the netlist."""
    text = Path(netlist).read_text()
    body = re.search(r"^\.subckt\s+sar_slice\s.*?^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise BenchError(f"{netlist} holds no sar_slice")
    fingers = {"p": [], "n": []}
    for line in body.group(0).splitlines():
        words = line.split()
        if len(words) < 6 or words[0][0] not in "xX" or not words[5].startswith("sky130_fd_pr__nfet"):
            continue
        drain, gate, source = (word.lower() for word in words[1:4])
        for side, inner in (("p", "xp"), ("n", "xn")):
            if gate == f"vt{side}" and {drain, source} == {inner, "tail"}:
                fingers[side].append(f"{words[0].lower()}.m{words[5].lower()}")
    if not fingers["p"] or len(fingers["p"]) != len(fingers["n"]):
        raise BenchError(f"input pair of sar_slice not found in {netlist}: {fingers}")
    return fingers


def excess_noise_factors(corner, lanes):
    """gamma of the input pair, from a .noise run of one finger at each lane's common mode.

    The finger sits as in integration: source on the discharged tail, drain at the middle of its
    fall to the pre-regeneration point. A 1 ohm transresistance on a series 0 V source gives the
    drain current noise as a voltage, and its density at 1 GHz, above the flicker corner, is
    4 k T gamma gm. The run has no KLU, which breaks .noise."""
    lines = [f"* input-pair channel noise\n.include {corner.header}\n"]
    control = ["op"]
    for lane in lanes:
        n = lane.name
        lines += [f"vg{n} g{n} 0 dc {lane.cm} ac 1",
                  f"vd{n} dd{n} 0 dc {corner.vdd - 0.15:.4f}",
                  f"vsense{n} dd{n} d{n} 0",
                  f"xm{n} d{n} g{n} 0 0 {PAIR_FINGER}",
                  f"hsense{n} out{n} 0 vsense{n} 1"]
        control += [f"let gm{n} = @m.xm{n}.msky130_fd_pr__nfet_01v8_lvt[gm]", f'echo "gm_{n} = $&gm{n}"']
    for number, lane in enumerate(lanes):
        n = lane.name
        control += [f"noise v(out{n}) vg{n} dec 10 1e6 1e10",
                    f"setplot noise{2 * number + 1}",
                    "let index = length(frequency) - 1",
                    "while frequency[index] > " + f"{NOISE_HZ:g}",
                    "let index = index - 1",
                    "end",
                    "let density = onoise_spectrum[index] ^ 2",
                    f'echo "drain_noise_{n} = $&density"',
                    "setplot const"]
    text = "\n".join(lines) + "\n.control\n" + "\n".join(control) + "\n.endc\n.end\n"
    output = simulate(corner, "pair_noise", text)
    values = printed_values(output, [f"{kind}_{lane.name}" for lane in lanes for kind in ("gm", "drain_noise")])
    kt = BOLTZMANN * (corner_temperature() + 273.15)
    factors = {}
    for lane in lanes:
        n = lane.name
        if values[f"gm_{n}"] <= 0 or values[f"drain_noise_{n}"] <= 0:
            raise BenchError(f"lane {n}: no gm or no drain noise in the .noise run")
        factors[n] = values[f"drain_noise_{n}"] / (4 * kt * values[f"gm_{n}"])
    return factors


def comparator_noise(corner, lanes):
    """Input-referred rms noise of each lane's decision, an estimate.

    During integration each side's drain current noise (one-sided density 4 k T gamma gm) is
    integrated on the drain nodes along with the signal, so the input-referred variance is
    4 k T gamma / G, with G the time integral of one side's gm from the clock edge to the
    pre-regeneration point. gm comes from a transient of one decision at zero input, because at
    the slice's operating point with the clock held high the input pair sits in triode at a few
    microamperes, and gamma from the .noise run of excess_noise_factors."""
    gamma = excess_noise_factors(corner, lanes)
    fingers = input_pair(corner.netlist)
    saved = ["conv"]
    control = []
    for lane in lanes:
        n = lane.name
        saved += [f"xs{n}.op", f"xs{n}.on"]
        for side in "pn":
            paths = [f"@m.xs{n}.{finger}[gm]" for finger in fingers[side]]
            saved += paths
            control.append(f"let gm{side}{n} = " + " + ".join(paths))
    control = ["save " + " ".join(saved), "tran 10p 2n"] + control
    half = corner.vdd / 2
    for lane in lanes:
        n = lane.name
        control += [f"let cm{n} = (v(xs{n}.op) + v(xs{n}.on)) / 2",
                    f"meas tran fire{n} when v(conv)={half} rise=1",
                    f"meas tran pre{n} when cm{n}={corner.vdd - 0.3:.4f} fall=1",
                    f"meas tran gp{n} integ gmp{n} from=$&fire{n} to=$&pre{n}",
                    f"meas tran gn{n} integ gmn{n} from=$&fire{n} to=$&pre{n}",
                    f"let int{n} = pre{n} - fire{n}",
                    f'echo "integration_{n} = $&int{n}"',
                    f'echo "gm_integral_p_{n} = $&gp{n}"',
                    f'echo "gm_integral_n_{n} = $&gn{n}"']
    output = simulate(corner, "noise", deck(corner, "comparator noise estimate", lanes, control, OPTIONS))
    names = [f"{kind}_{lane.name}" for lane in lanes for kind in ("integration", "gm_integral_p", "gm_integral_n")]
    values = printed_values(output, names)
    kt = BOLTZMANN * (corner_temperature() + 273.15)
    noise = {}
    for lane in lanes:
        n = lane.name
        if not 0 < values[f"integration_{n}"] < 2e-9:
            raise BenchError(f"lane {n}: no pre-regeneration point within the run")
        integral = (values[f"gm_integral_p_{n}"] + values[f"gm_integral_n_{n}"]) / 2
        if integral <= 0:
            raise BenchError(f"lane {n}: the input pair carried no gm during integration")
        noise[n] = math.sqrt(4 * kt * gamma[n] / integral)
        values[f"gamma_{n}"] = gamma[n]
    return noise, values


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


def worst_figures(results):
    """Lowest SNDR, largest DNL and largest INL over the draws, and the draw with that SNDR."""
    if not results:
        raise BenchError("no mismatch draw was converted")
    reported = min(range(len(results)), key=lambda index: results[index][0])
    return (results[reported][0], max(result[1] for result in results), max(result[2] for result in results),
            reported)


def main():
    started = time.time()
    corner = Corner.from_environment()
    lanes = lanes_of(corner)
    temperature = corner_temperature() + 273.15
    cm_a, cm_b = corner.decision_modes
    noise_lanes = [Lane("a", "A", cm_a), Lane("b", "B", cm_b)]

    # nominal blocks
    nominal = half_charges(corner, "nominal")
    parasitic = mean_parasitics(top_plate_capacitance(corner), halves_of(nominal, corner.vref))
    nominal_cdac = cdac_of(corner, nominal, parasitic)
    print_cdac("nominal", nominal_cdac)
    noise, integration = comparator_noise(corner, noise_lanes)
    for lane in noise_lanes:
        window = integration[f"integration_{lane.name}"] * 1e12
        print(f"comparator noise at {lane.cm:.2f} V, an estimate over {window:.0f} ps of integration, "
              f"gamma {integration[f'gamma_{lane.name}']:.2f} from .noise")
        print(f"noise_estimate_{lane.name}_uv = {noise[lane.name] * 1e6:.1f}")
    frequency = SIGNAL_BIN / RECORD * SAMPLE_RATE
    sampler, residue = measure_sampler(corner, frequency, True, "ripple")
    print(f"sampler_gain = {sampler.gain:.5f}")
    print(f"sampler_lag_ps = {sampler.lag * 1e12:.1f}")
    print(f"sampler_offset_mv = {sampler.offset * 1e3:.3f}")
    print(f"sampler_square_per_v = {sampler.square:.5f}")
    print(f"sampler_cube_per_v2 = {sampler.cube:.5f}")
    print(f"supply_coupling = {sampler.coupling:.5f}")
    print(f"supply_mixing_per_v = {sampler.mixing:.5f}")
    print(f"sampler_fit_residue_mv = {residue * 1e3:.4f}")
    slice_noise = tuple(noise["a"] if k == 1 else noise["b"] for k in range(1, 7))

    # mismatch draws
    results, recorded = [], []
    for seed in SEEDS:
        drawn = draw_corner(corner, seed)
        untrimmed = untrimmed_offsets(drawn, lanes)
        ends = transfer_ends(drawn, lanes, untrimmed)
        tables = count_tables(drawn, lanes, untrimmed, ends)
        try:
            chosen = {lane.name: search(tables[lane.name]) for lane in lanes}
        except TrimSearchError as error:
            raise BenchError(f"seed {seed}: tester search: {error}") from None
        residual = residuals(drawn, lanes, chosen, tables)
        cdac = cdac_of(drawn, half_charges(drawn, f"seed{seed}"), parasitic)

        converter = Converter(cdac, Slices(tuple(residual[lane.name] * 1e-3 for lane in lanes), slice_noise),
                              sampler, temperature)
        codes = sine_record(converter, rng=np.random.default_rng(NOISE_SEED))
        figure = sndr_db(codes, SIGNAL_BIN)
        dnl, inl = linearity_figures(converter)
        results.append((figure, dnl, inl))
        recorded.append(codes)

        print(f"seed {seed}: untrimmed, t, residual by slice")
        for lane in lanes:
            n = lane.name
            print(f"seed{seed}_untrimmed_{n}_mv = {untrimmed[n]:.3f}")
            print(f"seed{seed}_step_{n}_mv = {(ends[n, T_MAX] - ends[n, T_MIN]) / (T_MAX - T_MIN):.4f}")
            print(f"seed{seed}_t_{n} = {chosen[n].t}")
            print(f"seed{seed}_residual_{n}_mv = {residual[n]:.3f}")
        print_cdac(f"seed{seed}", cdac, nominal_cdac)
        print(f"seed{seed}_ktc_uv = {converter.ktc_rms() * 1e6:.1f}")
        print(f"seed{seed}_sndr_db = {figure:.3f}")
        print(f"seed{seed}_dnl_lsb = {dnl:.4f}")
        print(f"seed{seed}_inl_lsb = {inl:.4f}")

    print("worst over the draws; DNL and INL by the histogram of a noiseless ramp, INL against the end points")
    worst_sndr, worst_dnl, worst_inl, reported = worst_figures(results)
    (corner.folder / "model_codes.txt").write_text("".join(f"{code}\n" for code in recorded[reported]))
    print(f"codes of seed {SEEDS[reported]} in model_codes.txt")
    print(f"sndr_db = {worst_sndr:.3f}")
    print(f"dnl_lsb = {worst_dnl:.4f}")
    print(f"inl_lsb = {worst_inl:.4f}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    print(f"wall_s = {time.time() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
