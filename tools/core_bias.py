#!/usr/bin/env python3
"""Writes the corner parameters cal_* of signoff/core.toml from the core_bias design bench, one
operating point of the whole bandpass a corner."""
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff/core.toml"
NAMES = ("cal_j1", "cal_j1c", "cal_j2", "cal_vbp", "cal_pu", "cal_sx", "cal_deg")


def bias_at(corner):
    out = ROOT / "build/core_bias" / corner
    subprocess.run(["signoff", "sim", "benches/crossings.toml", "core_bias", "--corner", corner, "--out", str(out)],
                   cwd=ROOT, check=True)
    log = (out / "spec/core_bias" / corner / "run.log").read_text()
    values = {}
    for name in NAMES:
        found = re.findall(rf"^{name}\s*=\s*(\S+)", log, re.M)
        if not found:
            sys.exit(f"core_bias: no {name} at {corner}")
        values[name] = float(found[-1])
    return values


def main():
    text = CONFIG.read_text()
    corners = re.findall(r'^\[\[corner\]\]\nname = "(\w+)"', text, re.M)
    if not corners:
        sys.exit("core_bias: no corners in signoff/core.toml")
    for corner in corners:
        values = bias_at(corner)
        line = "params = {" + ", ".join(f"{name} = {values[name]:.4g}" for name in NAMES) + "}"
        pattern = re.compile(rf'(^\[\[corner\]\]\nname = "{corner}"\n(?:(?!\[\[).*\n)*?)params = \{{.*\}}$', re.M)
        text, count = pattern.subn(lambda match: match.group(1) + line, text)
        if count != 1:
            sys.exit(f"core_bias: no params line under corner {corner}")
    CONFIG.write_text(text)


if __name__ == "__main__":
    main()
