import os
import re
import sys
import time
from pathlib import Path

from benches.blockruns import (cdac_of, corner_temperature, cpu_seconds, half_charges, halves_of, mean_parasitics,
                               measure_sampler, print_cdac, top_plate_capacitance)
from benches.offset import lanes_of, untrimmed_offsets
from benches.slicebench import BenchError, Corner, simulate
from gauge.spectrum import sndr_db
from gauge.waveform import WaveformError, column, conversions, read_wrdata, sample
from model import Converter, ModelError, Slices

ROOT = Path(__file__).resolve().parent.parent
POINTS = 64
SIGNAL_BIN = 29
SKIP = 2
SAMPLE_RATE = 40e6
FREQUENCY = SIGNAL_BIN / POINTS * SAMPLE_RATE
LEVEL = 10 ** (-1 / 20)
STOP_NS = 1676
BUFFER = "sky130_fd_sc_hd__buf_1"


def buffer_model(netlist, folder):
    """The kit's output buffer for the DOUT loads, unless the netlist already holds it."""
    if re.search(rf"^\.subckt\s+{BUFFER}\s", Path(netlist).read_text(), re.M | re.I):
        return ""
    try:
        library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    except KeyError:
        raise BenchError("PDK_ROOT is not set") from None
    text = library.read_text()
    found = re.search(rf"^\.subckt\s+{BUFFER}\s.*?^\.ends", text, re.M | re.S | re.I)
    if not found:
        raise BenchError(f"{library} holds no {BUFFER}")
    path = folder / f"{BUFFER}.spice"
    path.write_text(found.group(0) + "\n")
    return f".include {path}\n"


def converter_deck(corner):
    corner.folder.mkdir(parents=True, exist_ok=True)
    vectors = ["clk", "trk", "vsp", "vsn"] + [f"dout{bit}" for bit in range(6)]
    return (
        f"* agreement: whole converter, {SKIP} + {POINTS} conversions of an {FREQUENCY / 1e6:g} MHz sine at -1 dBFS\n"
        f".include {corner.header}\n"
        f".include {corner.netlist}\n"
        + buffer_model(corner.netlist, corner.folder)
        + f".include {ROOT / 'cells/sar_core.sp'}\n"
        f".include {ROOT / 'benches/board.inc'}\n"
        f".include {ROOT / 'benches/dut.inc'}\n\n"
        f".param period=25n fin={FREQUENCY:g} amp={{{corner.vref}*{LEVEL:.6f}}} phase=0 ripple_on=0\n\n"
        "* differential sine around vcm through the source resistance\n"
        "vsp vsp 0 dc {vcm} sin({vcm} {amp/2} {fin} {period/2} 0 {phase})\n"
        "vsn vsn 0 dc {vcm} sin({vcm} {-amp/2} {fin} {period/2} 0 {phase})\n"
        "rsp vsp inp {rsrc}\n"
        "rsn vsn inn {rsrc}\n\n"
        ".control\n"
        "save v(clk) v(xc.trk) v(vsp) v(vsn) " + " ".join(f"v(dout{bit})" for bit in range(6)) + "\n"
        f"tran 20p {STOP_NS}n 0 50p\n"
        "let trk = v(xc.trk)\n"
        + "".join(f"let {name} = v({name})\n" for name in vectors if name != "trk")
        + "set wr_singlescale\nset wr_vecnames\n"
        f"wrdata agreement.dat {' '.join(vectors)}\n"
        ".endc\n.end\n"
    )


def transistor_record(corner):
    simulate(corner, "agreement", converter_deck(corner))
    try:
        data = read_wrdata(corner.folder / "agreement.dat")
        instants, _, codes = conversions(data, corner.vdd, SKIP, POINTS)
    except WaveformError as error:
        raise BenchError(f"converter run: {error}") from None
    return data, instants, codes


def main():
    started = time.time()
    corner = Corner.from_environment()
    lanes = lanes_of(corner)

    data, instants, codes = transistor_record(corner)
    transistors = sndr_db(codes, SIGNAL_BIN)

    # blocks at code 0, mismatch off, as the converter runs
    untrimmed = untrimmed_offsets(corner, lanes)
    charges = half_charges(corner, "nominal")
    parasitic = mean_parasitics(top_plate_capacitance(corner), halves_of(charges, corner.vref))
    cdac = cdac_of(corner, charges, parasitic)
    sampler, residue = measure_sampler(corner, FREQUENCY, False, "plain")

    # the same source, read one sampler lag before each sampling instant, noise terms off
    try:
        emf = column(data, "vsp") - column(data, "vsn")
        source = sample(column(data, "time"), emf, instants - sampler.lag)
    except WaveformError as error:
        raise BenchError(f"converter run: {error}") from None
    converter = Converter(cdac, Slices(tuple(untrimmed[lane.name] * 1e-3 for lane in lanes)), sampler,
                          corner_temperature() + 273.15)
    model_codes = converter.convert(converter.sample(source))
    modelled = sndr_db(model_codes, SIGNAL_BIN)

    print("codes " + " ".join(str(code) for code in codes))
    print("model " + " ".join(str(code) for code in model_codes))
    for lane in lanes:
        print(f"untrimmed_{lane.name}_mv = {untrimmed[lane.name]:.3f}")
    print_cdac("nominal", cdac)
    print(f"sampler_gain = {sampler.gain:.5f}")
    print(f"sampler_lag_ps = {sampler.lag * 1e12:.1f}")
    print(f"sampler_fit_residue_mv = {residue * 1e3:.4f}")
    print(f"differing_codes = {int((codes != model_codes).sum())}")
    print(f"transistor_sndr_db = {transistors:.3f}")
    print(f"model_sndr_db = {modelled:.3f}")
    print(f"delta_db = {abs(modelled - transistors):.3f}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    print(f"wall_s = {time.time() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ModelError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        sys.exit(1)
