import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

CONFIG = "flow/config.mk"
DESIGN = "sar_testseq"
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")
THREADS = 2
AGREEMENT_NS = 0.005


class FlowError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"missing report {path}: {error.strerror}") from None


def corner_slacks(text):
    """Worst slack of every corner and path delay in the corner report, over its path groups."""
    slacks = {}
    section = None
    for line in text.splitlines():
        line = line.strip()
        header = re.fullmatch(r"corner (\S+) path_delay (max|min)", line)
        if header:
            section = (header[1], header[2])
            if section in slacks:
                raise FlowError(f"corner {section[0]} {section[1]} is reported twice")
            slacks[section] = None
            continue
        if not line or line.startswith("-") or line.split() == ["Group", "Slack"]:
            continue
        fields = line.split()
        if section is None or len(fields) != 2:
            raise FlowError(f"unexpected line in the corner report: {line!r}")
        try:
            value = float(fields[1])
        except ValueError:
            raise FlowError(f"unreadable slack in the corner report: {line!r}") from None
        if value != value or abs(value) == float("inf"):
            raise FlowError(f"slack {fields[1]} in the corner report")
        previous = slacks[section]
        slacks[section] = value if previous is None else min(previous, value)

    for corner in CORNERS:
        for delay in ("max", "min"):
            if slacks.get((corner, delay)) is None:
                raise FlowError(f"no {delay} slack at corner {corner} in the corner report")
    extra = {corner for corner, _ in slacks} - set(CORNERS)
    if extra:
        raise FlowError(f"unknown corners in the corner report: {', '.join(sorted(extra))}")
    return slacks


def worst(slacks, delay):
    """Smallest slack of one path delay over the corners, with its corner."""
    corner = min(CORNERS, key=lambda name: slacks[(name, delay)])
    return slacks[(corner, delay)], corner


def metric(text, key, kind=float):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"unreadable metrics: {error}") from None
    if not isinstance(metrics, dict) or key not in metrics:
        raise FlowError(f"metric {key} is missing")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or (kind is int and value != int(value)):
        raise FlowError(f"metric {key} is {value!r}")
    return kind(value)


def drc_count(text):
    match = re.fullmatch(r"\s*(\d+)\s*", text)
    if not match:
        raise FlowError(f"unreadable DRC count {text[:40]!r}")
    return int(match[1])


def figures(work):
    """Violations and worst slacks of a finished run under work (ORFS's WORK_HOME)."""
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"

    route = read_text(logs / "5_2_route.json")
    violations = (
        metric(route, "detailedroute__route__drc_errors", int)
        + metric(route, "detailedroute__antenna__violating__nets", int)
        + drc_count(read_text(reports / "6_drc_count.rpt"))
    )

    slacks = corner_slacks(read_text(reports / "6_corners.rpt"))
    setup, setup_corner = worst(slacks, "max")
    hold, hold_corner = worst(slacks, "min")

    # the corner report comes from a hook in the final step, so it must agree with the flow's own totals
    final = read_text(logs / "6_report.json")
    for name, value, key in (("setup", setup, "finish__timing__setup__ws"), ("hold", hold, "finish__timing__hold__ws")):
        total = metric(final, key)
        if abs(total - value) > AGREEMENT_NS:
            raise FlowError(f"worst {name} slack {value} of the corner report differs from {key} = {total}")

    cells = metric(final, "finish__design__instance__count", int)
    area = metric(final, "finish__design__instance__area")
    return {
        "violations": violations,
        "setup": (setup, setup_corner),
        "hold": (hold, hold_corner),
        "slacks": slacks,
        "cells": cells,
        "area": area,
    }


def drc_deck(folder):
    """Run-time copy of the platform's KLayout deck on one thread."""
    deck = Path(os.environ["FLOW_HOME"]) / "platforms" / PLATFORM / "drc" / f"{PLATFORM}.lydrc"
    text, replaced = re.subn(r"^threads\(\d+\)", "threads(1)", read_text(deck), flags=re.M)
    if replaced != 1:
        raise FlowError(f"{deck} does not set its threads once")
    copy = folder / deck.name
    copy.write_text(text)
    return copy


def run_flow(folder):
    # start clean, because make would keep the reports of an earlier run
    work = folder / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    if "FLOW_HOME" not in os.environ:
        raise FlowError("FLOW_HOME is not set")
    command = [
        "make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"),
        f"DESIGN_CONFIG={Path(CONFIG).resolve()}",
        f"WORK_HOME={work}",
        f"NUM_CORES={THREADS}",
        f"KLAYOUT_DRC_FILE={drc_deck(folder)}",
        "finish", "drc",
    ]
    # yosys-abc can hang under a long TMPDIR
    environment = dict(os.environ, TMPDIR="/tmp")
    with open(folder / "flow.log", "w") as log:
        finished = subprocess.run(command, cwd=work, env=environment, stdout=log, stderr=subprocess.STDOUT)
    if finished.returncode != 0:
        raise FlowError(f"the flow exited with {finished.returncode}; see {folder / 'flow.log'}")
    return work


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/flow/run")).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    start = time.monotonic()
    try:
        result = figures(run_flow(folder))
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)

    for corner in CORNERS:
        print(f"corner {corner}: setup slack {result['slacks'][(corner, 'max')]:.3f} ns, "
              f"hold slack {result['slacks'][(corner, 'min')]:.3f} ns")
    print(f"routed sequencer: {result['cells']} cells, {result['area']:.1f} um2 of cells")
    print(f"flow time: {wall:.0f} s wall, {usage.ru_utime + usage.ru_stime:.0f} s CPU")
    print(f"violations = {result['violations']}")
    print(f"setup_slack_ns = {result['setup'][0]:.4f}")
    print(f"hold_slack_ns = {result['hold'][0]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
