#!/usr/bin/env python3
"""Minutes of every bench run of a sign-off run, from its run folders, as a Markdown table.

    python3 tools/bench_times.py build/signoff/gyrator_bpf > doc/bench_times.md

A run starts when sign-off writes its command line (run.log.cmd or command.log.cmd) and ends with
the last file written in its folder. Mismatch samples are summarised by their longest run. A second
table adds up every run of each bench, samples included: the CPU-minutes of the spec stage, one
thread a run."""
import re
import sys
from pathlib import Path


def minutes(folder):
    start = [path.stat().st_mtime for path in folder.glob("*.log.cmd")]
    if not start:
        return None
    end = max(path.stat().st_mtime for path in folder.iterdir() if path.is_file())
    return (end - min(start)) / 60


def main():
    run = Path(sys.argv[1])
    table = {}
    corners = []
    totals = {}
    for folder in sorted((run / "spec").glob("*/*")):
        if not folder.is_dir():
            continue
        bench = folder.parent.name
        found = re.match(r"^(.*?)(_sample_\d+)?$", folder.name)
        corner = found.group(1) + (" samples" if found.group(2) else "")
        value = minutes(folder)
        if value is None:
            continue
        if corner not in corners:
            corners.append(corner)
        cell = table.setdefault(bench, {})
        cell[corner] = max(cell.get(corner, 0), value)
        runs, spent = totals.get(bench, (0, 0.0))
        totals[bench] = (runs + 1, spent + value)
    if not table:
        sys.exit(f"bench_times: no run folders under {run}/spec")

    print("| Bench | " + " | ".join(corners) + " |")
    print("|---|" + "---|" * len(corners))
    for bench, cell in table.items():
        print(f"| {bench} | " + " | ".join(f"{cell[corner]:.1f}" if corner in cell else "–" for corner in corners) + " |")

    print()
    print("| Bench | Runs | CPU-minutes |")
    print("|---|---|---|")
    for bench, (runs, spent) in totals.items():
        print(f"| {bench} | {runs} | {spent:.1f} |")
    print(f"| all | {sum(runs for runs, _ in totals.values())} | {sum(spent for _, spent in totals.values()):.1f} |")


if __name__ == "__main__":
    main()
