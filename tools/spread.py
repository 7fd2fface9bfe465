#!/usr/bin/env python3
"""Oscillation frequency at codes 0, 32 and 63, one corner factor moved at a time, written to doc/spread.md."""
import argparse
import os
import subprocess
import sys
import time
from pathlib import Path

import corner_deck

ROOT = corner_deck.ROOT
DECK = ROOT / "benches/spread.sp"
POST = ROOT / "benches/spread_post.py"
FOLDER = ROOT / "build/spread"

TT = corner_deck.TYPICAL
CONDITIONS = {
    "tt": TT,
    "ss": dict(TT, process="ss"),
    "ff": dict(TT, process="ff"),
    "1.08 V": dict(TT, vdd=1.08),
    "1.32 V": dict(TT, vdd=1.32),
    "0 C": dict(TT, temp=0),
    "85 C": dict(TT, temp=85),
    "res wcs": dict(TT, res="wcs"),
    "res bcs": dict(TT, res="bcs"),
    "cap wcs": dict(TT, cap="wcs"),
    "cap bcs": dict(TT, cap="bcs"),
    "slow": corner_deck.SIGNOFF_CORNERS["slow"],
    "fast": corner_deck.SIGNOFF_CORNERS["fast"],
    "slow_cold": corner_deck.SIGNOFF_CORNERS["slow_cold"],
}


def folder_of(name):
    return FOLDER / name.replace(" ", "_").replace(".", "p")


def finished(name):
    folder = folder_of(name)
    return (folder / "spread63.txt").exists() and not corner_deck.failed(folder)


def minutes_of(name):
    folder = folder_of(name)
    if not finished(name):
        return float("nan")
    return ((folder / "spread63.txt").stat().st_mtime - (folder / "run.sp").stat().st_mtime) / 60


def run_all(names, jobs, netlist, reuse=False):
    """Runs the deck for every condition, at most jobs at a time; returns minutes per condition."""
    waiting = [name for name in names if not (reuse and finished(name))]
    running = {}
    while waiting or running:
        while waiting and len(running) < jobs:
            name = waiting.pop(0)
            folder = folder_of(name)
            corner_deck.write(DECK, folder, CONDITIONS[name], netlist=netlist)
            running[name] = (corner_deck.start(folder), time.monotonic())
            print(f"spread: {name} started", flush=True)
        for name, (process, begun) in list(running.items()):
            if process.poll() is not None:
                del running[name]
                print(f"spread: {name} done in {(time.monotonic() - begun) / 60:.1f} min", flush=True)
        time.sleep(2)


def post(name):
    folder = folder_of(name)
    bad = corner_deck.failed(folder)
    if bad:
        raise RuntimeError(f"{name}: ngspice failed: {bad[0]}")
    done = subprocess.run([sys.executable, str(POST)], capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(folder)))
    (folder / "post.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise RuntimeError(f"{name}: post failed: {done.stderr.strip().splitlines()[-1:]}")
    return parse(done.stdout)


def parse(text):
    values = {}
    for line in text.splitlines():
        name, _, number = line.partition(" = ")
        if number:
            values[name.strip()] = float(number)
    return values


def table(results, minutes):
    tt = results.get("tt")
    lines = ["| Condition | Code 0 (MHz) | Code 32 (MHz) | Code 63 (MHz) | Span 63/0 | Code 0 / tt | Code 63 / tt | Minutes |",
             "|---|---|---|---|---|---|---|---|"]
    for name, values in results.items():
        f0, f32, f63 = values["f0_mhz"], values["f32_mhz"], values["f63_mhz"]
        rel0 = f"{f0 / tt['f0_mhz']:.3f}" if tt else "–"
        rel63 = f"{f63 / tt['f63_mhz']:.3f}" if tt else "–"
        lines.append(f"| {name} | {f0:.1f} | {f32:.1f} | {f63:.1f} | {f63 / f0:.3f} | {rel0} | {rel63} | "
                     f"{minutes.get(name, 0):.1f} |")
    for low, high in (("ss", "ff"), ("1.08 V", "1.32 V"), ("85 C", "0 C"), ("res wcs", "res bcs"),
                      ("cap wcs", "cap bcs"), ("slow", "fast")):
        if low in results and high in results:
            a, b = results[low], results[high]
            lines.append(f"| {high} over {low} | {b['f0_mhz'] / a['f0_mhz']:.3f} | {b['f32_mhz'] / a['f32_mhz']:.3f} | "
                         f"{b['f63_mhz'] / a['f63_mhz']:.3f} | | | | |")
    return "\n".join(lines) + "\n"


def main():
    global FOLDER, DECK
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--only", default="")
    parser.add_argument("--out", default=str(FOLDER / "table.md"))
    parser.add_argument("--netlist", default=str(ROOT / "build/netlist"),
                        help="folder of the leaf netlists, so that a run can go on while the schematics change")
    parser.add_argument("--build", default=str(FOLDER), help="folder of the runs")
    parser.add_argument("--tree", default=str(ROOT),
                        help="folder holding the benches and spice levels, for a copy of an older checkout")
    parser.add_argument("--reuse", action="store_true", help="keep the runs that a folder already holds")
    parser.add_argument("--commit", default="", help="commit the netlists came from, when not the checkout")
    args = parser.parse_args()
    FOLDER = Path(args.build).resolve()
    DECK = Path(args.tree).resolve() / "benches/spread.sp"
    names = [name.strip() for name in args.only.split(",") if name.strip()] or list(CONDITIONS)
    unknown = [name for name in names if name not in CONDITIONS]
    if unknown:
        sys.exit(f"spread: unknown condition {', '.join(unknown)}")

    run_all(names, args.jobs, args.netlist, args.reuse)
    minutes = {name: minutes_of(name) for name in names}
    results = {}
    for name in [name for name in CONDITIONS if name in names]:
        results[name] = post(name)
    text = table(results, minutes)
    commit = args.commit
    if not commit:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "xschem", "spice"],
                               cwd=ROOT, capture_output=True, text=True).stdout.strip()
        if dirty:
            commit += " with local changes"
    note = (f"# Oscillation frequency by corner factor\n\nGenerated by tools/spread.py (make spread) from "
            f"benches/spread.sp on the schematic netlists of commit {commit}. Each condition moves one "
            f"factor from tt (1.2 V, 27 C, typical resistors and capacitors), and slow, fast and slow_cold are "
            f"the sign-off corners. The ratio rows divide the faster condition by the slower one.\n\n")
    skipped = [name for name in CONDITIONS if name not in names]
    if skipped:
        text += f"\nNot run: {', '.join(skipped)}.\n"
    Path(args.out).write_text(note + text)
    print(note + text)


if __name__ == "__main__":
    main()
