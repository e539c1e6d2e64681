import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

DESIGN = ["rtl/sar_testseq.sv"]
TESTBENCHES = {
    "failures": ("sar_testseq_tb", "tests/logic/sar_testseq_tb.sv"),
    "unknown_outputs": ("sar_testseq_reset_tb", "tests/logic/sar_testseq_reset_tb.sv"),
}
SHOWN = ("FAIL", "watchdog", "run ", "the count", "only ")


class LogicError(Exception):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicError(f"{name} is not installed")
    return path


def figure(text, name):
    """The one value that a testbench printed as 'name = N'."""
    values = re.findall(rf"^{name} = (\d+)\s*$", text, re.M)
    if len(values) != 1:
        raise LogicError(f"the testbench printed {len(values)} values of {name}")
    return int(values[0])


def simulate(top, testbench, folder):
    image = folder / f"{top}.vvp"
    command = [tool("iverilog"), "-g2012", "-Wall", "-o", str(image), "-s", top, *DESIGN, testbench]
    compiled = subprocess.run(command, capture_output=True, text=True)
    (folder / f"{top}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.exists():
        raise LogicError(f"iverilog failed:\n{compiled.stderr.strip()}")

    ran = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True)
    (folder / f"{top}.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise LogicError(f"vvp exited with {ran.returncode}:\n{ran.stdout[-2000:]}{ran.stderr[-2000:]}")
    if "$finish called" not in ran.stdout + ran.stderr:
        raise LogicError("the simulation ended before the testbench finished")
    return ran.stdout


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/logic"))
    folder.mkdir(parents=True, exist_ok=True)

    status = 0
    for name, (top, testbench) in TESTBENCHES.items():
        try:
            text = simulate(top, testbench, folder)
            for line in text.splitlines():
                if line.startswith(SHOWN):
                    print(line)
            value = figure(text, name)
        except (LogicError, OSError) as error:
            print(f"{top}: {error}", file=sys.stderr)
            status = 1
            continue
        print(f"{name} = {value}")
    return status


if __name__ == "__main__":
    sys.exit(main())
