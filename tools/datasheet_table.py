#!/usr/bin/env python3
"""Prints the table of rows for the README and the datasheet from a sign-off run's values.csv.

    python3 tools/datasheet_table.py build/signoff/gyrator_bpf/spec/values.csv [--status]

Limits come from signoff/gyrator_bpf.toml and the files it includes. The margin is the distance of
the worst reading from its limit, positive when the row is met. With --status, the README's form:
met or missed in place of the margin and the source."""
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "slow", "fast", "slow_cold"]

# Where each bench's figures come from
SOURCES = {
    "model": "model, curves from the extracted core",
    "model_match": "model against the extracted core",
    "logic": "RTL and model, Icarus",
    "reset": "RTL, Icarus",
    "flow": "routed cal_ctrl, OpenROAD",
}
SYSTEM = "extracted core, schematic blocks"


def rows(config):
    data = tomllib.loads(config.read_text())
    found = []
    for include in [data.get("include", [])] if isinstance(data.get("include"), str) else data.get("include", []):
        found += rows(ROOT / include)
    return found + data.get("spec", [])


def number(text):
    return f"{float(text):.4g}"


def main():
    values = {}
    with open(sys.argv[1], newline="") as handle:
        for record in csv.DictReader(handle):
            values.setdefault(record["row"], []).append((record["where"], float(record["value"])))

    status = "--status" in sys.argv[2:]
    if status:
        print("| Row | Limit | tt | slow | fast | slow_cold | Mismatch, 8 seeds at tt | Status |")
        print("|---|---|---|---|---|---|---|---|")
    else:
        print("| Row | Limit | tt | slow | fast | slow_cold | Mismatch, 8 seeds at tt | Margin | Source |")
        print("|---|---|---|---|---|---|---|---|---|")
    for spec in rows(ROOT / "signoff/gyrator_bpf.toml"):
        name = spec["name"]
        unit = spec.get("unit", "")
        limit = " ".join(part for part in (
            f"≥ {spec['min']:g} {unit}".strip() if "min" in spec else "",
            f"≤ {spec['max']:g} {unit}".strip() if "max" in spec else "") if part)
        readings = values.get(name, [])
        if not readings:
            print(f"| {name} | {limit} | – | – | – | – | – | not measured |" + ("" if status else " – |"))
            continue
        cells = []
        for corner in CORNERS:
            at = [value for where, value in readings if where == corner]
            cells.append(number(at[0]) if at else "–")
        seeds = [value for where, value in readings if where not in CORNERS]
        spread = f"{number(min(seeds))} to {number(max(seeds))}" if seeds else "–"
        every = [value for _, value in readings]
        margins = []
        if "max" in spec:
            margins.append(spec["max"] - max(every))
        if "min" in spec:
            margins.append(min(every) - spec["min"])
        margin = f"{number(min(margins))} {unit}".strip()
        if spec.get("stretch"):
            margin += " (stretch)"
        source = SOURCES.get(spec["figure"].split(".")[0], SYSTEM)
        if status:
            verdict = "met" if min(margins) >= 0 else "missed"
            if spec.get("stretch"):
                verdict += " (stretch)"
            print(f"| {name} | {limit} | {' | '.join(cells)} | {spread} | {verdict} |")
        else:
            print(f"| {name} | {limit} | {' | '.join(cells)} | {spread} | {margin} | {source} |")


if __name__ == "__main__":
    main()
