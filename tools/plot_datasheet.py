#!/usr/bin/env python3
"""Draws the datasheet's oscillation-frequency curves (doc/dac_curve.png) from the dacsweep runs
that `signoff run` leaves in build/signoff/gyrator_bpf/spec/dacsweep/."""
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build/signoff/gyrator_bpf/spec/dacsweep"
CORNERS = ["fast", "tt", "slow", "slow_cold"]


def curve(log):
    rows = re.findall(r"^code\s+(\d+):\s+([\d.]+) MHz", log.read_text(), re.M)
    if len(rows) != 64:
        sys.exit(f"{log}: {len(rows)} codes, 64 expected")
    return [int(code) for code, _ in rows], [float(frequency) for _, frequency in rows]


def main():
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner in CORNERS:
        axes.plot(*curve(RUNS / corner / "post.log"), label=corner)
    axes.axhline(200, color="grey", linewidth=0.8, linestyle="--")
    axes.set_xlabel("DAC code")
    axes.set_ylabel("oscillation frequency (MHz)")
    axes.set_title("dacsweep, extracted core, nominal devices")
    axes.grid(True, linewidth=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(ROOT / "doc/dac_curve.png")


if __name__ == "__main__":
    main()
