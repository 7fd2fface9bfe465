#!/usr/bin/env python3
"""Runs a bench deck at corners that sign-off does not list, with the header that sign-off writes."""
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech/ngspice/models"
STDCELLS = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
LEAVES = ["active_inductor", "neg_gm", "dac_array", "dac_conv", "amp_reg", "bias_ref", "limiter", "sf_out"]

# process, supply, temperature, res, cap; hbt and dio follow the process as in sign-off's corners
TYPICAL = dict(process="tt", vdd=1.2, temp=27, res="typ", cap="typ")
SIGNOFF_CORNERS = {
    "tt": TYPICAL,
    "slow": dict(process="ss", vdd=1.08, temp=85, res="wcs", cap="wcs"),
    "fast": dict(process="ff", vdd=1.32, temp=0, res="bcs", cap="bcs"),
    "slow_cold": dict(process="ss", vdd=1.08, temp=0, res="wcs", cap="wcs"),
}

# sign-off's own start-up file: one thread, the kit's compiled models
SPICEINIT = f"""set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi {KIT}/libs.tech/ngspice/osdi/mosvar.osdi
osdi {KIT}/libs.tech/ngspice/osdi/psp103.osdi
osdi {KIT}/libs.tech/ngspice/osdi/psp103_nqs.osdi
osdi {KIT}/libs.tech/ngspice/osdi/r3_cmc.osdi
"""

FAILURE = re.compile(r"^\s*(Error|ERROR)\b|simulation\(s\) aborted|Timestep too small|doAnalyses")


def header(process, vdd, temp, res, cap, seed=1, netlist=ROOT / "build/netlist"):
    hbt = res
    dio = process if process in ("tt", "ss", "ff") else "tt"
    lines = [
        f"* run at {process}, {vdd} V, {temp} C, res {res}, cap {cap}",
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
        f".lib {MODELS}/cornerMOShv.lib mos_{process}",
        f".lib {MODELS}/cornerRES.lib res_{res}",
        f".lib {MODELS}/cornerCAP.lib cap_{cap}",
        f".lib {MODELS}/cornerHBT.lib hbt_{hbt}",
        f".lib {MODELS}/cornerDIO.lib dio_{dio}",
        f".include {MODELS}/sg13g2_bondpad.lib",
        f".option seed={seed} reltol=1e-4 method=gear",
        f".temp {temp}",
        f".param vdd={vdd}",
        f".param vddd={vdd}",
    ]
    lines += [f".include {Path(netlist).resolve()}/{leaf}.spice" for leaf in LEAVES]
    lines.append(f".include {STDCELLS}")
    return "\n".join(lines) + "\n"


def inline(path):
    """The deck's text without its title line, its relative includes made absolute."""
    path = Path(path)
    body = path.read_text().splitlines()[1:]
    out = []
    for line in body:
        found = re.match(r"^\s*\.include\s+(\S+)", line, re.I)
        if found and not Path(found.group(1)).is_absolute():
            line = f".include {(path.parent / found.group(1)).resolve()}"
        out.append(line)
    return "\n".join(out) + "\n"


def write(deck, folder, condition, extra="", netlist=ROOT / "build/netlist"):
    """Writes run.sp in folder: sign-off's header for the condition, then the deck."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = header(**condition, netlist=netlist) + extra + inline(deck)
    (folder / "run.sp").write_text(text)
    (folder / ".spiceinit").write_text(SPICEINIT)
    return folder / "run.sp"


def start(folder):
    """Starts ngspice on folder/run.sp; returns the process, its log going to run.log."""
    log = open(Path(folder) / "run.log", "w")
    return subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)


def failed(folder):
    text = (Path(folder) / "run.log").read_text(errors="replace")
    return [line.strip() for line in text.splitlines() if FAILURE.search(line)]


def figures(folder):
    """name = number lines of the run's log, the last value of each name."""
    found = {}
    for line in (Path(folder) / "run.log").read_text(errors="replace").splitlines():
        match = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return found
