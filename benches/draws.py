import dataclasses
import re
from dataclasses import dataclass
from pathlib import Path

from benches import offset
from benches.slicebench import BenchError, records
from gauge.search import TrimSearchError, search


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


@dataclass(frozen=True)
class Draw:
    untrimmed: dict
    ends: dict
    tables: dict
    chosen: dict
    residual: dict
    probed: str = ""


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


def pair_probe(netlist, lanes, prefix=""):
    """Control lines that echo the summed threshold shift drawn for each side of every lane's input
    pair. prefix is the path of the instance that holds the slices."""
    fingers = input_pair(netlist)
    lines = []
    for lane in lanes:
        n = lane.name
        for side in "pn":
            lines.append(f"let drawn{side} = " + " + ".join(f"@m.{prefix}xs{n}.{finger}[delvto]"
                                                           for finger in fingers[side]))
        lines.append(f'echo "pair draw {n} $&drawnp $&drawnn"')
    return lines


def pair_draws(output, lanes):
    rows = records(output, "pair")
    try:
        return {lane.name: tuple(rows["draw", lane.name]) for lane in lanes}
    except KeyError as missing:
        raise BenchError(f"no drawn input pair for lane {missing.args[0][1]}") from None


def differing_draws(first, second, tolerance=1e-9):
    """Lanes whose drawn input-pair shifts differ between two netlists, in volts."""
    if set(first) != set(second):
        raise BenchError(f"the draws cover lanes {sorted(first)} and {sorted(second)}")
    differing = []
    for name in sorted(first, key=str):
        if len(first[name]) != 2 or len(second[name]) != 2:
            raise BenchError(f"lane {name}: a drawn pair needs both sides")
        if any(abs(a - b) > tolerance for a, b in zip(first[name], second[name])):
            differing.append(name)
    return differing


def trimmed_draw(corner, lanes, seed, residuals=offset.residuals, probe=()):
    """Untrimmed offsets, trim transfer ends, count tables, chosen codes and residuals of one
    draw, all in one ngspice process, and the output of the probe lines run after them."""
    with offset.session_of(corner, lanes, "slices", f"trim search of mismatch draw {seed}") as session:
        untrimmed = offset.untrimmed_offsets(session, corner, lanes)
        ends = offset.transfer_ends(session, corner, lanes, untrimmed)
        tables = offset.count_tables(session, corner, lanes, untrimmed, ends)
        try:
            chosen = {lane.name: search(tables[lane.name]) for lane in lanes}
        except TrimSearchError as error:
            raise BenchError(f"seed {seed}: tester search: {error}") from None
        residual = residuals(session, corner, lanes, chosen, tables)
        probed = session.run(list(probe)) if probe else ""
    return Draw(untrimmed, ends, tables, chosen, residual, probed)
