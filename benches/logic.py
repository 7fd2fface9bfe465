#!/usr/bin/env python3
"""Self-checking bench of cal_ctrl around the real-number model, in Icarus."""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/cal_ctrl.sv", "model/bpf_model.sv", "benches/logic_tb.sv"]
SUMMARY = ("checks", "failures")

FIGURE = re.compile(r"^(\w+) = (.*)$")
ERROR = re.compile(r"^(model|logic|reset) error:")


class BenchError(RuntimeError):
    pass


def run_folder(argv):
    """The run folder: $SIGNOFF_DIR under signoff, else the folder named on the command line."""
    folder = os.environ.get("SIGNOFF_DIR") or (argv[1] if len(argv) > 1 else "")
    if not folder:
        raise BenchError("no run folder: SIGNOFF_DIR is not set and none was given")
    path = Path(folder).resolve()
    path.mkdir(parents=True, exist_ok=True)
    return path


def figures(text, required):
    """The name = number lines of a run, by name. Each required name must be there."""
    found = {}
    for line in text.splitlines():
        if ERROR.match(line):
            raise BenchError(line.strip())
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise BenchError(f"unreadable figure line: {line.strip()}") from None
        if not math.isfinite(number):
            raise BenchError(f"figure is not a number: {line.strip()}")
        if name in found:
            raise BenchError(f"{name} is printed twice")
        found[name] = number
    missing = [name for name in required if name not in found]
    if missing:
        raise BenchError(f"no {', '.join(missing)} in the output")
    return found


def last_lines(text, count=5):
    return " | ".join(line.strip() for line in text.strip().splitlines()[-count:])


def simulate(name, sources, folder, plusargs=()):
    """Compiles the sources from the project's root and runs them in the folder; returns stdout."""
    image = folder / f"{name}.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-o", str(image), *sources], cwd=ROOT,
                           capture_output=True, text=True)
    (folder / f"{name}_compile.log").write_text(built.stdout + built.stderr)
    if built.returncode:
        raise BenchError(f"iverilog failed: {last_lines(built.stderr)}")

    run = subprocess.run(["vvp", "-n", str(image), *plusargs], cwd=folder, capture_output=True,
                         text=True)
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode:
        raise BenchError(f"vvp stopped with status {run.returncode}: {last_lines(run.stdout)}")
    return run.stdout


def report(name, output, required):
    """Prints the failed checks on stderr and the figures on stdout."""
    values = figures(output, required)
    if values["checks"] < 1:
        raise BenchError("no check was made")
    for line in output.splitlines():
        if line.startswith("FAIL "):
            print(f"{name}: {line}", file=sys.stderr)
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in values:
            print(line.strip())


def main(argv):
    try:
        folder = run_folder(argv)
        output = simulate("logic", SOURCES, folder, [f"+curves={folder / 'logic_curves.txt'}"])
        report("logic", output, SUMMARY)
    except (BenchError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
