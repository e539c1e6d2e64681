import dataclasses
import math
import re
import sys
import time
from pathlib import Path

import numpy as np

from benches.blockruns import (cdac_of, corner_temperature, cpu_seconds, half_charges, halves_of, mean_parasitics,
                               measure_sampler, print_cdac, top_plate_capacitance)
from benches.offset import (CONVERSIONS, REPEAT_TOLERANCE_MV, bisected, count_tables, lanes_of, transfer_ends,
                            untrimmed_offsets)
from benches.slicebench import (DECISION_STEP_PS, OPTIONS, STOP_NS, BenchError, Corner, Lane, bisection, deck, saves,
                                set_code, simulate)
from gauge.search import T_MAX, T_MIN, TrimSearchError, search
from gauge.spectrum import sndr_db
from model import Converter, ModelError, Slices, printed_values
from model.converter import BOLTZMANN
from model.figures import RECORD, SAMPLE_RATE, SIGNAL_BIN, linearity_figures, sine_record

SEEDS = (11, 12)
NOISE_SEED = 5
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
