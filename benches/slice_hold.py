import math
import sys

import numpy as np

from benches.slicebench import OPTIONS, TAPS, TOP_PLATE, TRIM_BITS, BenchError, Corner, code_bits, ladder_lines, simulate
from benches.train import GATES, board
from gauge.waveform import WaveformError, column, read_wrdata, sample

CODES = ((0, 7, 7), (1, 7, 7), (0, 0, 0))
# the extracted slice reaches its decided state only in the transient, not at the operating
# point, and its gate nodes were still 1 to 5 mV off at 2 ns; the kick waits ten time constants
KICK_NS = 30.0
KICK_V = 0.2
KICK_EDGE_NS = 0.1
STOP_NS = 100.0
DECIDED_INPUT = 0.02
HIGH_LEVEL = 0.5
LOW_LEVEL = 0.15
SETTLED = 0.1


def tap_of(code, gate):
    """Ladder tap that a trim gate takes at a code; sign 0 puts the high tap on the n side."""
    sign, coarse, fine = code
    offset = coarse if gate[1] == "c" else fine
    high = (gate[2] == "n") == (sign == 0)
    return 7 + offset if high else 7 - offset


def decay_time(time, value, kick):
    """Time constant of the recovery after a kick at time kick, from the log slope between
    HIGH_LEVEL and LOW_LEVEL of the peak deviation from the final value."""
    if len(time) < 10 or time[0] >= kick or time[-1] <= kick:
        raise BenchError("the record does not span the kick")
    final = float(np.mean(value[time >= time[-1] - 1e-9]))
    before = float(sample(time, value, kick - 0.05e-9))
    after = time >= kick
    deviation = value[after] - final
    times = time[after]
    peak_index = int(np.argmax(np.abs(deviation)))
    peak = deviation[peak_index]
    if abs(peak) < 1e-4:
        raise BenchError("the kick did not move the node")
    if abs(before - final) > SETTLED * abs(peak):
        raise BenchError(f"the node did not settle back within the record ({(before - final) * 1e3:.2f} mV off)")
    tail_time, tail = times[peak_index:], deviation[peak_index:] / peak

    def first_below(level):
        index = np.nonzero(tail <= level)[0]
        if not len(index) or index[0] == 0:
            raise BenchError(f"the recovery never fell to {level:.0%} of the kick")
        k = index[0]
        return tail_time[k - 1] + (level - tail[k - 1]) * (tail_time[k] - tail_time[k - 1]) / (tail[k] - tail[k - 1])

    return (first_below(LOW_LEVEL) - first_below(HIGH_LEVEL)) / math.log(HIGH_LEVEL / LOW_LEVEL)


def instances(corner):
    """Every code in both windows, once decided and once in reset."""
    cm_a, cm_b = corner.decision_modes
    found = []
    for window, cm in (("a", cm_a), ("b", cm_b)):
        for index, code in enumerate(CODES):
            for state in ("decided", "reset"):
                found.append((f"{window}{index}{state[0]}", window, cm, code, state))
    return found


def hold_deck(corner):
    lines = ["* hold time constant of the trim gates", f".include {corner.header}", f".include {corner.netlist}",
             f".option {OPTIONS}", ""] + board(corner) + [""] + ladder_lines(corner) + [
        "",
        "* clocks held, one net decided and one in reset",
        f"vclk clks 0 {corner.vdd}",
        f"rclk clks clk {corner.rsrc}",
        "vrst rsts 0 0",
        f"rrst rsts rst {corner.rsrc}",
        "",
        "* kicks, up on the decided slices and down on the reset ones, so each tap takes",
        "* about as much charge back as it gives",
        f"vkup kups 0 pulse(0 {KICK_V} {KICK_NS}n {KICK_EDGE_NS}n {KICK_EDGE_NS}n 1 2)",
        f"rkup kups kup {corner.rsrc}",
        f"vkdn kdns 0 pulse({KICK_V} 0 {KICK_NS}n {KICK_EDGE_NS}n {KICK_EDGE_NS}n 1 2)",
        f"rkdn kdns kdn {corner.rsrc}",
    ]
    nodes = []
    for name, window, cm, code, state in instances(corner):
        clock, kick = ("clk", "kup") if state == "decided" else ("rst", "kdn")
        differential = DECIDED_INPUT if state == "decided" else 0.0
        taps = " ".join(f"lad{window}{k}" for k in range(TAPS - 1, -1, -1))
        trims = " ".join(f"t{name}_{bit}" for bit in range(TRIM_BITS - 1, -1, -1))
        lines += [
            "",
            f"* {state} slice, window {window.upper()}, code {code}",
            f"vinp{name} inp{name}s 0 {cm + differential / 2}",
            f"vinn{name} inn{name}s 0 {cm - differential / 2}",
            f"rinp{name} inp{name}s vtp{name} {corner.rsrc}",
            f"rinn{name} inn{name}s vtn{name} {corner.rsrc}",
            f"xchp{name} vtp{name} 0 {TOP_PLATE}",
            f"xchn{name} vtn{name} 0 {TOP_PLATE}",
        ]
        for bit, value in zip(range(TRIM_BITS - 1, -1, -1), code_bits(*code)):
            lines += [f"vt{name}_{bit} t{name}_{bit}s 0 {corner.vdd * value}",
                      f"rt{name}_{bit} t{name}_{bit}s t{name}_{bit} {corner.rsrc}"]
        lines += [
            f"xs{name} vtp{name} vtn{name} {clock} {clock} ready{name} swp{name} swn{name} bit{name} {trims} {taps} "
            f"top vdd 0 sar_slice",
            f"cswp{name} swp{name} 0 30f",
            f"cswn{name} swn{name} 0 30f",
            f"cbit{name} bit{name} 0 12f",
            f"crdy{name} ready{name} 0 3f",
            "* the kick capacitors join the flattened gate nodes, and add to the capacitance they measure",
        ]
        for gate in GATES:
            lines.append(f"xck{name}{gate} xs{name}.{gate} {kick} sky130_fd_pr__cap_mim_m3_1 w=2 l=2")
            nodes.append((name, gate))

    control = ["save " + " ".join(f"xs{name}.{gate}" for name, gate in nodes)
               + " " + " ".join(f"swp{name} swn{name} ready{name}" for name, *_ in instances(corner)),
               f"tran 0.1n {STOP_NS + KICK_NS}n"]
    names = []
    for name, gate in nodes:
        control.append(f"let {gate}{name} = v(xs{name}.{gate})")
        names.append(f"{gate}{name}")
    for name, *_ in instances(corner):
        control += [f"let swp{name} = v(swp{name})", f"let swn{name} = v(swn{name})", f"let ready{name} = v(ready{name})"]
        names += [f"swp{name}", f"swn{name}", f"ready{name}"]
    control += ["set wr_singlescale", "set wr_vecnames", "wrdata slice_hold.dat " + " ".join(names)]
    return "\n".join(lines) + "\n\n.control\noption noinit\n" + "\n".join(control) + "\n.endc\n.end\n"


def check_state(data, name, state, vdd):
    """A decided slice must hold its decision and READY, a reset one must hold both outputs low."""
    time = column(data, "time")
    at = time[-1]
    swp, swn, ready = (float(sample(time, column(data, f"{net}{name}"), at)) for net in ("swp", "swn", "ready"))
    if state == "decided" and (abs(swp - swn) < vdd / 2 or ready < vdd / 2):
        raise BenchError(f"slice {name} did not decide from its operating point")
    if state == "reset" and (max(swp, swn) > vdd / 4 or ready > vdd / 4):
        raise BenchError(f"slice {name} is not in reset")


def main():
    corner = Corner.from_environment()
    simulate(corner, "slice_hold", hold_deck(corner))
    try:
        data = read_wrdata(corner.folder / "slice_hold.dat")
        time = column(data, "time")
        worst_of = {}
        for name, window, _, code, state in instances(corner):
            check_state(data, name, state, corner.vdd)
            for gate in GATES:
                tau = decay_time(time, column(data, f"{gate}{name}"), KICK_NS * 1e-9 + KICK_EDGE_NS * 0.5e-9)
                key = f"{window}{tap_of(code, gate)}"
                worst_of[key] = max(worst_of.get(key, 0.0), tau)
    except WaveformError as error:
        raise BenchError(str(error)) from None

    for key in sorted(worst_of, key=lambda key: (key[0], int(key[1:]))):
        print(f"tau_{key}_ns = {worst_of[key] * 1e9:.3f}")
    print(f"hold_tau_ns = {max(worst_of.values()) * 1e9:.3f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"slice_hold: {error}", file=sys.stderr)
        sys.exit(1)
