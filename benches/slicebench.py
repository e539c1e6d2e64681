import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

TRIM_BITS = 7
TAPS = 15
STOP_NS = 2.2
PRE_STOP_NS = 1.8
STEP_PS = 10

# a 50 ps step at reltol 1e-4 lands within 0.1 mV of a 5 ps step at the default reltol,
# where a 10 ps step at the default reltol missed by up to 2.2 mV
DECISION_STEP_PS = 50
OPTIONS = "reltol=1e-4 klu"

CONV_DELAY_NS = 0.3
EDGE_NS = 0.3

# one side of the cdac, 62 units of about 57 fF
TOP_PLATE = "sky130_fd_pr__cap_mim_m3_1 w=42 l=42"

CELLS = Path(__file__).resolve().parent.parent / "cells"
LADDER_CELLS = ("sar_ladder", "sar_ladref")


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    header: Path
    netlist: Path
    folder: Path
    vdd: float
    vref: float
    vcm: float
    rsrc: float
    rpkg: float
    lpkg: float

    @classmethod
    def from_environment(cls, environ=os.environ):
        try:
            return cls(
                header=Path(environ["SIGNOFF_HEADER"]),
                netlist=Path(environ["SIGNOFF_NETLIST"]),
                folder=Path(environ["SIGNOFF_DIR"]),
                vdd=float(environ["SIGNOFF_VDD"]),
                vref=float(environ["SIGNOFF_VREF"]),
                vcm=float(environ["SIGNOFF_VCM"]),
                rsrc=float(environ["SIGNOFF_RSRC"]),
                rpkg=float(environ["SIGNOFF_RPKG"]),
                lpkg=float(environ["SIGNOFF_LPKG"]),
            )
        except KeyError as missing:
            raise BenchError(f"{missing.args[0]} is not set; run the bench through signoff") from None

    @property
    def decision_modes(self):
        """Common modes of decision 1 (window A) and decisions 2 to 6 (window B)."""
        return self.vcm, self.vcm + self.vref / 4


@dataclass(frozen=True)
class Lane:
    name: str
    window: str
    cm: float


def code_bits(sign, coarse, fine):
    word = (sign << 6) | (coarse << 3) | fine
    return [(word >> bit) & 1 for bit in range(TRIM_BITS - 1, -1, -1)]


def ladder_lines(corner):
    """The ladder and its reference loop, fed from nets vdd, vref and 0, with the window taps on
    lada14..lada0 and ladb14..ladb0, the string top on top (where each slice's TW goes) and the
    held tap on sense. Supplies and decoupling are the caller's."""
    return [
        "* calibration ladder and its reference loop, every slice's tap-switch well TW on top",
        "xlad " + " ".join(f"lada{k}" for k in range(TAPS - 1, -1, -1)) + " "
        + " ".join(f"ladb{k}" for k in range(TAPS - 1, -1, -1)) + " top sense 0 sar_ladder",
        "xref vref sense top vdd 0 sar_ladref",
    ]


def fixture(corner, lanes):
    """Board supplies, the shared ladder and one loaded slice for each lane."""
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
        "* conversion clock, every slice fires from it",
        f"vconv convs 0 pulse(0 {corner.vdd} {CONV_DELAY_NS}n {EDGE_NS}n {EDGE_NS}n 20n 40n)",
        f"rconv convs conv {corner.rsrc}",
        "",
    ] + ladder_lines(corner)
    for lane in lanes:
        n = lane.name
        taps = " ".join(f"lad{lane.window.lower()}{k}" for k in range(TAPS - 1, -1, -1))
        trims = " ".join(f"t{n}_{bit}" for bit in range(TRIM_BITS - 1, -1, -1))
        lines += [
            "",
            f"* lane {n}, window {lane.window}, inputs held as on the cdac top plates",
            f"vinp{n} inp{n}s 0 {lane.cm}",
            f"vinn{n} inn{n}s 0 {lane.cm}",
            f"rinp{n} inp{n}s vtp{n} {corner.rsrc}",
            f"rinn{n} inn{n}s vtn{n} {corner.rsrc}",
            f"xchp{n} vtp{n} 0 {TOP_PLATE}",
            f"xchn{n} vtn{n} 0 {TOP_PLATE}",
        ]
        for bit in range(TRIM_BITS - 1, -1, -1):
            lines += [f"vt{n}_{bit} t{n}_{bit}s 0 0", f"rt{n}_{bit} t{n}_{bit}s t{n}_{bit} {corner.rsrc}"]
        lines += [
            f"xs{n} vtp{n} vtn{n} conv conv ready{n} swp{n} swn{n} bit{n} {trims} {taps} top vdd 0 sar_slice",
            "* cdac predriver input and its wire, flip-flop pin and its wire, next fire gate",
            f"cswp{n} swp{n} 0 30f",
            f"cswn{n} swn{n} 0 30f",
            f"cbit{n} bit{n} 0 12f",
            f"crdy{n} ready{n} 0 3f",
        ]
    return "\n".join(lines) + "\n"


def set_code(corner, lane, sign, coarse, fine):
    return [f"alter vt{lane.name}_{bit} dc={corner.vdd * value}"
            for bit, value in zip(range(TRIM_BITS - 1, -1, -1), code_bits(sign, coarse, fine))]


def set_input(lane, differential):
    return [f"alter vinp{lane.name} dc={lane.cm + differential / 2:.7f}",
            f"alter vinn{lane.name} dc={lane.cm - differential / 2:.7f}"]


def decide(stop_ns=STOP_NS, step_ps=DECISION_STEP_PS):
    return [f"tran {step_ps}p {stop_ns}n"]


def decision(lane, tag):
    """Echo 1 when SWP ends above SWN, that is BIT = 1, and the ready level."""
    n = lane.name
    return [
        f"let last = length(time) - 1",
        f"let d{n} = v(swp{n})[last] - v(swn{n})[last]",
        f"let r{n} = v(ready{n})[last]",
        f'echo "decision {tag} {n} $&d{n} $&r{n}"',
    ]


def pre_regeneration(corner, lane, tag):
    """Differential of the regeneration nodes when their mean has fallen 0.3 V."""
    n = lane.name
    return [
        f"let cm{n} = (v(xs{n}.op) + v(xs{n}.on)) / 2",
        f"let df{n} = v(xs{n}.op) - v(xs{n}.on)",
        f"let q{n} = 1e9",
        f"meas tran q{n} find df{n} when cm{n}={corner.vdd - 0.3:.4f} fall=1",
        f'echo "pre {tag} {n} $&q{n}"',
    ]


def bisection(corner, lanes, low, high, steps, tag, stop_ns=STOP_NS, step_ps=DECISION_STEP_PS):
    """Threshold of VTP - VTN for every lane at once, by bisection on real decisions."""
    lines = []
    for lane in lanes:
        lines += [f"set lo{lane.name} = {low}", f"set hi{lane.name} = {high}"]
    for step in range(steps):
        for lane in lanes:
            n = lane.name
            lines += [
                f"let mid{n} = ($lo{n} + $hi{n}) / 2",
                f"let vp{n} = {lane.cm} + mid{n} / 2",
                f"let vn{n} = {lane.cm} - mid{n} / 2",
                f"alter vinp{n} dc = $&vp{n}",
                f"alter vinn{n} dc = $&vn{n}",
                f"set mid{n} = $&mid{n}",
            ]
        lines += decide(stop_ns, step_ps)
        lines.append("let last = length(time) - 1")
        for lane in lanes:
            n = lane.name
            lines += [
                f"let d{n} = v(swp{n})[last] - v(swn{n})[last]",
                f"if d{n} > 0",
                f"set hi{n} = $mid{n}",
                "else",
                f"set lo{n} = $mid{n}",
                "end",
            ]
    for lane in lanes:
        n = lane.name
        lines.append(f'echo "bisection {tag} {n} $lo{n} $hi{n}"')
    return lines


def saves(lanes, internal=False):
    nodes = ["time"]
    for lane in lanes:
        n = lane.name
        nodes += [f"swp{n}", f"swn{n}", f"ready{n}"]
        if internal:
            nodes += [f"xs{n}.op", f"xs{n}.on"]
    return "save " + " ".join(nodes)


def neighbour_includes(netlist):
    """Schematics of the ladder cells that the netlist lacks. The drawn slice's own
    configuration lists the slice alone, and the ladder is its fixture there."""
    text = Path(netlist).read_text().lower()
    return "".join(f".include {CELLS / (cell + '.sp')}\n" for cell in LADDER_CELLS
                   if f".subckt {cell}" not in text)


def deck(corner, title, lanes, control, options=""):
    return (
        f"* {title}\n"
        f".include {corner.header}\n"
        f".include {corner.netlist}\n"
        + neighbour_includes(corner.netlist)
        + (f".option {options}\n" if options else "")
        + "\n" + fixture(corner, lanes)
        + "\n.control\noption noinit\n" + "\n".join(control) + "\n.endc\n.end\n"
    )


def simulate(corner, name, text):
    """Run one ngspice deck in the corner's folder and return its log."""
    corner.folder.mkdir(parents=True, exist_ok=True)
    path = corner.folder / f"{name}.sp"
    log = corner.folder / f"{name}.log"
    path.write_text(text)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=corner.folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {path} (exit {result.returncode}), see {log}")
    fatal = [line for line in output.splitlines()
             if re.search(r"^\s*(error|fatal)|simulation\(s\) aborted|timestep too small", line, re.I)
             and "measure" not in line.lower()]
    if fatal:
        raise BenchError(f"{path}: {fatal[0].strip()}")
    return output


def records(output, kind):
    """Rows echoed as 'kind tag lane value ...', keyed by (tag, lane)."""
    rows = {}
    for line in output.splitlines():
        words = line.split()
        if len(words) >= 4 and words[0] == kind:
            try:
                rows[(words[1], words[2])] = [float(word) for word in words[3:]]
            except ValueError:
                raise BenchError(f"unreadable {kind} row: {line.strip()}") from None
    return rows


def bit_of(row, corner, where):
    """The decision as the output register takes it: SWP against SWN at the end of the run.

    READY is not required: after a decision within a fraction of a millivolt of the null, which
    regenerates slowly, it rises up to a ready delay later, and the register samples BIT only at
    the end of the conversion."""
    difference, _ready = row
    if abs(difference) < corner.vdd / 2:
        raise BenchError(f"{where}: SWP and SWN are not apart at the end of the decision")
    return 1 if difference > 0 else 0


def threshold(zero_row, one_row, input_low, input_high):
    """Input where the pre-regeneration differential crosses zero, from two points."""
    (low,), (high,) = zero_row, one_row
    if abs(low) > 1e8 or abs(high) > 1e8:
        raise BenchError("the pre-regeneration point was not reached")
    if high == low:
        raise BenchError("the pre-regeneration differential does not move with the input")
    return input_low - low * (input_high - input_low) / (high - low)
