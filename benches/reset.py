#!/usr/bin/env python3
"""Reset test of cal_ctrl in Icarus."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from logic import BenchError, report, run_folder, simulate  # noqa: E402

SOURCES = ["rtl/cal_ctrl.sv", "benches/reset_tb.sv"]
SUMMARY = ("unknown_outputs", "checks")


def main(argv):
    try:
        folder = run_folder(argv)
        output = simulate("reset", SOURCES, folder)
        report("reset", output, SUMMARY)
    except (BenchError, OSError) as error:
        print(f"reset: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
