import math
import resource
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benches.offset import count_tables, lanes_of, transfer_ends, untrimmed_offsets
from benches.slicebench import TRIM_BITS, BenchError, Corner, code_bits, simulate
from gauge.search import CONVERSIONS, T_MAX, T_MIN, canonical_code
from gauge.waveform import WaveformError, column, crossings, read_wrdata, sample

ROOT = Path(__file__).resolve().parent.parent
SEQUENCER = ROOT / "rtl" / "sar_testseq.sv"
CORE = ROOT / "cells" / "sar_core.sp"
BOARD = ROOT / "benches" / "board.inc"

SLICES = 6
DISCARDED = 2
SCAN_CLOCKS = 7

PERIOD_NS = 25.0
EDGE_NS = 0.3
CODE_STEP_NS = 1.0
HOLD_WAIT_NS = 50.0
READ_DELAY_NS = 2.0
DOUT_LEAD_NS = 2.0

BRIDGE_DELAY_PS = 50
SEQUENCER_DELAY_PS = 300
BRIDGE_LOAD_F = 1e-15
TRUNCATION_TOLERANCE = 30

RECORD = "testmode.dat"


@dataclass(frozen=True)
class Plan:
    crossing: int
    t: int
    predicted: int

    @property
    def null(self):
        return self.crossing - 0.5


@dataclass(frozen=True)
class Timing:
    start_edge: float
    done_edge: float
    scan_rise: float
    stop: float

    @classmethod
    def of_sequence(cls):
        start_edge = math.ceil((CODE_STEP_NS + EDGE_NS + HOLD_WAIT_NS) / PERIOD_NS) * PERIOD_NS
        done_edge = start_edge + (DISCARDED + CONVERSIONS) * PERIOD_NS
        last_scan_edge = done_edge + SCAN_CLOCKS * PERIOD_NS
        return cls(start_edge=start_edge, done_edge=done_edge, scan_rise=done_edge + PERIOD_NS / 2,
                   stop=last_scan_edge + READ_DELAY_NS + 1.0)


def crossing(table):
    """First code of a slice table with no ones. The table must run 64 below it and 0 above."""
    try:
        counts = [table[t] for t in range(T_MIN, T_MAX + 1)]
    except (KeyError, TypeError):
        raise BenchError("slice table does not hold every code of the trim line") from None
    if any(count not in (0, CONVERSIONS) for count in counts):
        raise BenchError(f"slice table holds counts other than 0 and {CONVERSIONS}")
    ones = sum(1 for count in counts if count == CONVERSIONS)
    if counts != [CONVERSIONS] * ones + [0] * (len(counts) - ones):
        raise BenchError("slice table is not monotonic along the trim line")
    if ones == 0 or ones == len(counts):
        raise BenchError("slice table never crosses")
    return T_MIN + ones


def choose_codes(tables):
    """Slices 1, 3 and 5 one fine step above their null, 2, 4 and 6 one step below.

    The null lies between the last code with 64 ones and the first with none, so the codes
    taken are the next ones out from that pair, each at least one fine step clear of it."""
    names = sorted(tables, key=int)
    if len(names) != SLICES:
        raise BenchError(f"{len(names)} slice tables, expected {SLICES}")
    plans = {}
    for index, name in enumerate(names):
        first_zero = crossing(tables[name])
        t = first_zero + 1 if index % 2 == 0 else first_zero - 2
        if not T_MIN <= t <= T_MAX:
            raise BenchError(f"slice {name}: code t = {t} is off the trim line")
        plans[name] = Plan(crossing=first_zero, t=t, predicted=tables[name][t])
    return plans


def count_errors(scanned, predicted):
    if len(scanned) != SLICES or len(predicted) != SLICES:
        raise BenchError(f"{len(scanned)} scanned and {len(predicted)} predicted counts, expected {SLICES}")
    return sum(1 for got, wanted in zip(scanned, predicted) if got != wanted)


def levels(data, name, times, vdd):
    """Logic levels of a column; a level near half supply is an error."""
    value = sample(column(data, "time"), column(data, name), times)
    undecided = np.abs(value - vdd / 2) < 0.3 * vdd
    if np.any(undecided):
        raise BenchError(f"{name} undecided at {np.asarray(times)[np.argmax(undecided)] * 1e9:.2f} ns")
    return (value > vdd / 2).astype(int)


def first_rise(data, name, vdd):
    rises = crossings(column(data, "time"), column(data, name), vdd / 2, +1)
    if not len(rises):
        raise BenchError(f"{name} never rose")
    return rises[0]


def scanned_counts(data, vdd):
    """Counts shifted out of the scan lanes, MSB first, read after each scan clock."""
    done = first_rise(data, "done", vdd)
    scan = first_rise(data, "scan", vdd)
    if scan < done:
        raise BenchError("scan_en rose before done")
    clock = crossings(column(data, "time"), column(data, "clk"), vdd / 2, +1)
    edges = clock[clock > scan][:SCAN_CLOCKS]
    if len(edges) < SCAN_CLOCKS:
        raise BenchError(f"{len(edges)} scan clocks in the record, need {SCAN_CLOCKS}")
    reads = edges + READ_DELAY_NS * 1e-9
    if reads[-1] > column(data, "time")[-1]:
        raise BenchError("the record ends before the last scan bit")

    counts = []
    for lane in range(SLICES):
        name = f"lane{lane}"
        if levels(data, name, [scan], vdd)[0]:
            raise BenchError(f"{name} is not at its reset level before the scan")
        value = int("".join(str(bit) for bit in levels(data, name, reads, vdd)), 2)
        if value > CONVERSIONS:
            raise BenchError(f"{name} shifted out {value}, more than {CONVERSIONS}: the lane did not shift")
        counts.append(value)
    return counts


def dout_counts(data, vdd):
    """Ones of each DOUT bit at the clock edges where the sequencer counts, taken from the record."""
    cal = first_rise(data, "cal", vdd)
    clock = crossings(column(data, "time"), column(data, "clk"), vdd / 2, +1)
    edges = clock[clock > cal][DISCARDED:DISCARDED + CONVERSIONS]
    if len(edges) < CONVERSIONS:
        raise BenchError(f"{len(edges)} counted clock edges after cal rose, need {CONVERSIONS}")
    reads = edges - DOUT_LEAD_NS * 1e-9
    return [int(levels(data, f"dout{SLICES - 1 - lane}", reads, vdd).sum()) for lane in range(SLICES)]


def fire_differentials(data, vdd):
    """Largest |VTP - VTN| at the rising FIRE edges of each slice while CAL is high, in mV."""
    time_axis = column(data, "time")
    rise = first_rise(data, "cal", vdd)
    falls = crossings(time_axis, column(data, "cal"), vdd / 2, -1)
    falls = falls[falls > rise]
    if not len(falls):
        raise BenchError("cal never fell")
    worst = []
    for k in range(1, SLICES + 1):
        edges = crossings(time_axis, column(data, f"fire{k}"), vdd / 2, +1)
        edges = edges[(edges > rise) & (edges < falls[0])]
        if len(edges) != DISCARDED + CONVERSIONS:
            raise BenchError(f"slice {k} fired {len(edges)} times in test mode, "
                             f"expected {DISCARDED + CONVERSIONS}")
        worst.append(float(np.max(np.abs(sample(time_axis, column(data, "vd"), edges)))) * 1e3)
    return worst


def trim_sources(corner, plans):
    lines = ["* trim pins, stepped from code 0 to the chosen codes"]
    for name in sorted(plans, key=int):
        bits = code_bits(*canonical_code(plans[name].t))
        for bit, value in zip(range(TRIM_BITS - 1, -1, -1), bits):
            node = f"t{name}_{bit}"
            if value:
                source = f"pwl(0 0 {CODE_STEP_NS}n 0 {CODE_STEP_NS + EDGE_NS}n {corner.vdd})"
            else:
                source = "0"
            lines += [f"v{node} {node}s 0 {source}", f"r{node} {node}s {node} {corner.rsrc}"]
    return lines


def tester_sources(corner, timing):
    vdd = corner.vdd
    half = PERIOD_NS / 2

    def step(name, rise, fall=None):
        points = f"0 0 {rise}n 0 {rise + EDGE_NS}n {vdd}"
        if fall is not None:
            points += f" {fall}n {vdd} {fall + EDGE_NS}n 0"
        return f"v{name} {name} 0 pwl({points})"

    return [
        "* tester pins, each changed half a period away from the clock edge that takes it",
        step("rst_n", half),
        step("start", timing.start_edge - half, timing.start_edge + half),
        step("scan", timing.scan_rise),
    ]


def sequencer_lines(corner, vvp):
    vdd = corner.vdd
    douts = " ".join(f"dout{bit}" for bit in range(SLICES - 1, -1, -1))
    digital_douts = " ".join(f"dout{bit}_d" for bit in range(SLICES - 1, -1, -1))
    lanes = " ".join(f"lane{lane}" for lane in range(SLICES - 1, -1, -1))
    digital_lanes = " ".join(f"lane{lane}_d" for lane in range(SLICES - 1, -1, -1))
    return [
        "* sar_testseq; vector ports are listed msb first, inputs and outputs in module order",
        f"ain [clk rst_n start {douts} scan] [clk_d rst_n_d start_d {digital_douts} scan_d] sense",
        f"aseq [clk_d rst_n_d start_d {digital_douts} scan_d] [cal_d busy_d done_d {digital_lanes}] sequencer",
        "acal [cal_d] [cal_a] drive",
        f"aobs [busy_d done_d {digital_lanes}] [busy done {lanes}] drive",
        f".model sense adc_bridge(in_low={vdd / 2} in_high={vdd / 2} "
        f"rise_delay={BRIDGE_DELAY_PS}p fall_delay={BRIDGE_DELAY_PS}p)",
        f'.model sequencer d_cosim simulation="ivlng" sim_args=["{vvp}"] delay={SEQUENCER_DELAY_PS}p',
        f".model drive dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} input_load={BRIDGE_LOAD_F} "
        f"t_rise={EDGE_NS}n t_fall={EDGE_NS}n)",
        "",
        "* cal reaches the converter through a kit buffer on the converter's own supply",
        "xcalbuf cal_a 0 0 vdd vdd cal sky130_fd_sc_hd__buf_1",
    ]


def converter_lines():
    trims = "\n".join("+ " + " ".join(f"t{k}_{bit}" for bit in range(TRIM_BITS - 1, -1, -1))
                      for k in range(1, SLICES + 1))
    return [
        "* converter under test",
        "xc inp inn clk cal",
        trims,
        "+ dout5 dout4 dout3 dout2 dout1 dout0 vref vdd 0 sar_core",
    ]


def control_lines(timing):
    fires = ["xc.conv"] + [f"xc.ready{k}" for k in range(1, SLICES)]
    nodes = (["clk", "cal", "done", "scan", "xc.vtp", "xc.vtn"] + fires
             + [f"lane{lane}" for lane in range(SLICES)] + [f"dout{bit}" for bit in range(SLICES)])
    lets = (["let clk = v(clk)", "let cal = v(cal)", "let done = v(done)", "let scan = v(scan)",
             "let vd = v(xc.vtp) - v(xc.vtn)"]
            + [f"let fire{k} = v({node})" for k, node in enumerate(fires, start=1)]
            + [f"let lane{lane} = v(lane{lane})" for lane in range(SLICES)]
            + [f"let dout{bit} = v(dout{bit})" for bit in range(SLICES)])
    columns = (["clk", "cal", "done", "scan", "vd"] + [f"fire{k}" for k in range(1, SLICES + 1)]
               + [f"lane{lane}" for lane in range(SLICES)] + [f"dout{bit}" for bit in range(SLICES)])
    # ngspice lowers trtol to 1 in any deck with XSPICE devices, which more than doubled the time
    # steps of a conversion; xtrtol keeps the value that board.inc sets for every converter deck
    return (
        [".control", "save " + " ".join(f"v({node})" for node in nodes), f"set xtrtol={TRUNCATION_TOLERANCE}",
         f"tran 20p {timing.stop}n 0 50p"]
        + lets
        + ["set wr_singlescale", "set wr_vecnames", f"wrdata {RECORD} " + " ".join(columns), "rusage time",
           ".endc"]
    )


def deck(corner, plans, vvp, timing):
    lines = [
        "* test-mode count of the whole converter with sar_testseq",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {CORE}",
        f".param period={PERIOD_NS}n ripple_on=0",
        f".include {BOARD}",
        "",
        "* inputs held at vcm",
        f"vsp vsp 0 {corner.vcm}",
        f"vsn vsn 0 {corner.vcm}",
        f"rsp vsp inp {corner.rsrc}",
        f"rsn vsn inn {corner.rsrc}",
        "",
    ]
    lines += trim_sources(corner, plans) + [""]
    lines += tester_sources(corner, timing) + [""]
    lines += sequencer_lines(corner, vvp) + [""]
    lines += converter_lines() + [""]
    lines += control_lines(timing) + [".end"]
    return "\n".join(lines) + "\n"


def compile_sequencer(folder):
    folder.mkdir(parents=True, exist_ok=True)
    vvp = folder / "sar_testseq.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(SEQUENCER)], capture_output=True, text=True)
    if result.returncode != 0 or not vvp.exists():
        raise BenchError(f"iverilog failed on {SEQUENCER}: {result.stderr.strip()}")
    return vvp


def child_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    corner = Corner.from_environment()
    timing = Timing.of_sequence()
    wall = time.monotonic()

    # nulls from the slice benches
    lanes = lanes_of(corner)
    untrimmed = untrimmed_offsets(corner, lanes)
    ends = transfer_ends(corner, lanes, untrimmed)
    plans = choose_codes(count_tables(corner, lanes, untrimmed, ends))
    slice_cpu = child_cpu_s()
    for name, plan in sorted(plans.items(), key=lambda item: int(item[0])):
        sign, coarse, fine = canonical_code(plan.t)
        print(f"slice {name}: null between t = {plan.crossing - 1} and {plan.crossing}, "
              f"code t = {plan.t} (sign {sign}, coarse {coarse}, fine {fine}), predicted count {plan.predicted}")
        print(f"null_{name} = {plan.null}")
        print(f"code_{name} = {plan.t}")
        print(f"predicted_{name} = {plan.predicted}")
    sys.stdout.flush()

    # whole converter in test mode
    vvp = compile_sequencer(corner.folder)
    simulate(corner, "testmode", deck(corner, plans, vvp, timing))
    try:
        data = read_wrdata(corner.folder / RECORD)
        scanned = scanned_counts(data, corner.vdd)
        from_dout = dout_counts(data, corner.vdd)
        fire = fire_differentials(data, corner.vdd)
    except WaveformError as error:
        raise BenchError(f"record: {error}") from None

    names = sorted(plans, key=int)
    for lane, name in enumerate(names):
        print(f"scanned_{name} = {scanned[lane]}")
        print(f"dout_count_{name} = {from_dout[lane]}")
        print(f"fire_vd_{name}_mv = {fire[lane]:.4f}")
    print(f"fire_vd_mv = {max(fire):.4f}")
    print(f"slice_cpu_min = {slice_cpu / 60:.1f}")
    print(f"converter_cpu_min = {(child_cpu_s() - slice_cpu) / 60:.1f}")
    print(f"wall_min = {(time.monotonic() - wall) / 60:.1f}")
    print(f"count_errors = {count_errors(scanned, [plans[name].predicted for name in names])}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"testmode: {error}", file=sys.stderr)
        sys.exit(1)
