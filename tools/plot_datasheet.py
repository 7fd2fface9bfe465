#!/usr/bin/env python3
"""Draws the datasheet's curves from the run folders that `signoff run` leaves in
build/signoff/gyrator_bpf/spec/: doc/dac_curve.png (dacsweep), doc/model_curves.png (the model
bench's curve files) and doc/response.png (calib's filter response at the code it kept)."""
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "build/signoff/gyrator_bpf/spec"
CORNERS = ["fast", "tt", "slow", "slow_cold"]


def dacsweep_curve(log):
    rows = re.findall(r"^code\s+(\d+):\s+([\d.]+) MHz", log.read_text(), re.M)
    if len(rows) != 64:
        sys.exit(f"{log}: {len(rows)} codes, 64 expected")
    return [int(code) for code, _ in rows], [float(frequency) for _, frequency in rows]


def model_curve(path):
    rows = [line.split() for line in path.read_text().splitlines()]
    if len(rows) != 64 or any(len(row) != 4 for row in rows):
        sys.exit(f"{path}: 64 lines of four fields expected")
    codes = [int(row[0]) for row in rows]
    centres = [float(row[1]) / 1e6 for row in rows]
    oscillations = [float(row[1]) * float(row[3]) / 1e6 for row in rows]
    return codes, centres, oscillations


def response(folder):
    files = sorted(folder.glob("response.txt"))
    codes = re.findall(r"^code\s*=\s*(\d+)", (folder / "command.log").read_text(), re.M)
    if not files or not codes:
        sys.exit(f"{folder}: no response.txt or no kept code")
    rows = [line.split() for line in files[0].read_text().splitlines() if line.strip()]
    return [float(row[0]) / 1e6 for row in rows], [float(row[1]) for row in rows], int(codes[-1])


def save(figure, axes, name):
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / name)


def main():
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner in CORNERS:
        axes.plot(*dacsweep_curve(SPEC / "dacsweep" / corner / "post.log"), label=corner)
    axes.axhline(200, color="grey", linewidth=0.8, linestyle="--")
    axes.set_xlabel("DAC code")
    axes.set_ylabel("oscillation frequency (MHz)")
    axes.set_title("dacsweep, extracted core, nominal devices")
    save(figure, axes, "dac_curve.png")

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner in CORNERS:
        codes, centres, oscillations = model_curve(SPEC / "model" / corner / "curves.txt")
        line, = axes.plot(codes, centres, label=f"{corner} filter centre")
        axes.plot(codes, oscillations, color=line.get_color(), linestyle=":", label=f"{corner} oscillation")
    axes.axhline(200, color="grey", linewidth=0.8, linestyle="--")
    axes.set_xlabel("DAC code")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title("model bench curves, extracted core, nominal devices")
    save(figure, axes, "model_curves.png")

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner in CORNERS:
        frequencies, gains, code = response(SPEC / "calib" / corner)
        axes.plot(frequencies, gains, label=f"{corner}, code {code}")
    axes.axvline(200, color="grey", linewidth=0.8, linestyle="--")
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("differential gain (dB)")
    axes.set_title("filter mode at the code the search kept (calib), extracted core")
    save(figure, axes, "response.png")


if __name__ == "__main__":
    main()
