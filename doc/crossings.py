"""Writes doc/crossings.rst from the log and row table of a `make crossings` run."""
import re
import sys
from pathlib import Path

FIGURES = re.compile(r"^(?P<bench>[\w.]+) (?P<corner>[\w.]+): (?P<figures>.+)$")
PAIR = re.compile(r"([\w.]+)=(\S+?)(?:,|$)")
CELL_EDGE = re.compile(r"(?<!\\)\|")


def printed_figures(log_text):
    """Every 'bench corner: name=value, ...' line, keyed by (bench, corner)."""
    found = {}
    for line in log_text.splitlines():
        match = FIGURES.match(line.strip())
        if not match or "=" not in match["figures"]:
            continue
        pairs = PAIR.findall(match["figures"].replace(", ", ","))
        if not pairs:
            raise ValueError(f"unreadable figures line: {line.strip()}")
        found[match["bench"], match["corner"]] = pairs
    return found


def row_table(markdown):
    """Rows of signoff's table.md as lists of cells, header first."""
    rows = []
    for line in markdown.splitlines():
        line = line.strip()
        if not line.startswith("|") or set(line) <= set("|-"):
            continue
        rows.append([cell.strip() for cell in CELL_EDGE.split(line[1:-1])])
    if not rows:
        raise ValueError("the row table is empty")
    return rows


def list_table(rows, indent="   "):
    lines = [".. list-table::", f"{indent}:header-rows: 1", ""]
    for row in rows:
        lines.append(f"{indent}* - {row[0] or ' '}")
        lines += [f"{indent}  - {cell or ' '}" for cell in row[1:]]
    return lines


def document(command, date, corners, log_text, table_text, missing, benches=()):
    figures = printed_figures(log_text)
    if not figures:
        raise ValueError("the log holds no figures")
    lines = [
        "Crossings",
        "=========",
        "",
        "The locked corners put slow process at low supply and cold, and fast process at high supply and hot."
        " The crossings below are the other ends of the specification's supply (1.62 to 1.98 V), temperature"
        " (-40 to 85 C) and passive ranges. They are run outside CI on the schematic, and every figure is kept,"
        " failures too.",
        "",
        f"This file is written by ``doc/crossings.py`` from the run ``{command}`` of {date}.",
        "",
        "Corners: " + ", ".join(corners) + ".",
        "",
        "Benches: " + ", ".join(benches) + "." if benches else "Benches: every bench that printed below.",
        "",
        "Rows",
        "----",
        "",
        "The status column is signoff's own judgement of each row against the locked limits, over the crossings only.",
        "",
    ]
    lines += list_table(row_table(table_text))
    lines += ["", "Printed figures", "---------------", ""]
    for (bench, corner), pairs in sorted(figures.items()):
        text = ", ".join(f"{name} = {value}" for name, value in pairs)
        lines.append(f"``{bench}`` at {corner}")
        lines.append(f"   {text}")
        lines.append("")
    if missing:
        lines += ["Runs that printed nothing", "-------------------------", ""]
        lines += [f"* ``{bench}`` at {corner}" for bench, corner in missing]
        lines.append("")
    return "\n".join(lines).rstrip() + "\n"


def main(argv):
    if len(argv) != 6:
        raise SystemExit("usage: crossings.py LOG TABLE DATE BENCHES CORNERS")
    log_path, table_path, date, benches, corners = argv[1:]
    log_text = Path(log_path).read_text()
    table_text = Path(table_path).read_text()
    benches, corners = benches.split(","), corners.split(",")
    figures = printed_figures(log_text)
    missing = [(bench, corner) for bench in benches for corner in corners if (bench, corner) not in figures]
    command = f"make crossings CROSSING_BENCHES=\"{' '.join(benches)}\""
    sys.stdout.write(document(command, date, corners, log_text, table_text, missing, benches))


if __name__ == "__main__":
    main(sys.argv)
