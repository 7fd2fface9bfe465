#!/usr/bin/env python3
"""cal_ctrl through the stock OpenROAD flow on ihp-sg13g2, then timed one corner at a time."""
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_DIR = ROOT / "flow"
CONFIG = FLOW_DIR / "config.mk"
SDC = FLOW_DIR / "cal_ctrl.sdc"
STA_SCRIPT = FLOW_DIR / "sta.tcl"

NUM_CORES = 2
CORNERS = ("slow", "fast")
OSC_CLOCK = "osc_clk"

# Rows of report_cell_usage that hold no logic
PHYSICAL_ONLY = ("Fill cell", "Tap cell", "Endcap cell")


class FlowError(RuntimeError):
    pass


# Report parsing

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def route_violations(log):
    """Violations left by the last detailed-routing pass in the flow's 5_2_route log."""
    lines = re.findall(r"^.*Number of violations.*$", log, re.M)
    if not lines:
        raise FlowError("the route log has no violation count")
    counts = []
    for line in lines:
        match = re.fullmatch(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*", line)
        if not match:
            raise FlowError(f"unreadable violation count '{line.strip()}'")
        counts.append(int(match.group(1)))
    return counts[-1]


def worst_slack(log, kind):
    """Worst slack of one kind from one STA log: max (setup), min (hold), recovery or removal."""
    found = re.findall(rf"^worst slack {kind}\s+(\S+)\s*$", log, re.M)
    if len(found) != 1:
        raise FlowError(f"expected one 'worst slack {kind}' line, found {len(found)}")
    if not re.fullmatch(NUMBER, found[0]):
        raise FlowError(f"unreadable worst slack {kind} '{found[0]}'")
    return float(found[0])


def clock_period(log, name):
    """A clock's period in ns from report_clock_properties."""
    table = re.search(r"^Clock\s+Period\s+Waveform\s*\n-+\n", log, re.M)
    if not table:
        raise FlowError("the STA log has no clock table")
    row = re.compile(rf"(\S+)\s+({NUMBER})(?:\s+{NUMBER})+\s*")
    for line in log[table.end():].splitlines():
        match = row.fullmatch(line)
        if not match:
            break
        if match.group(1) == name:
            period = float(match.group(2))
            if period <= 0:
                raise FlowError(f"clock {name} has a period of {period}")
            return period
    raise FlowError(f"clock {name} is not in the clock table")


def cell_usage(log):
    """Cell count and area (um^2) from report_cell_usage, fill cells left out."""
    table = re.search(r"^Cell type report:\s+Count\s+Area\s*\n((?:[ \t]+\S.*\n?)+)", log, re.M)
    if not table:
        raise FlowError("the STA log has no cell usage table")
    rows = {}
    for line in table.group(1).splitlines():
        match = re.fullmatch(rf"\s+(\S.*?)\s+(\d+)\s+({NUMBER})\s*", line)
        if not match:
            raise FlowError(f"unreadable cell usage line '{line.strip()}'")
        rows[match.group(1)] = (int(match.group(2)), float(match.group(3)))
    if "Total" not in rows:
        raise FlowError("the cell usage table has no total")
    count, area = rows["Total"]
    for name in PHYSICAL_ONLY:
        if name in rows:
            count -= rows[name][0]
            area -= rows[name][1]
    if count <= 0 or area <= 0:
        raise FlowError(f"the cell usage table leaves {count} cells of {area} um^2")
    return count, area


def figures(route_log, sta_logs):
    """The printed figures from the route log and the STA log of every corner."""
    if not sta_logs:
        raise FlowError("no corner was timed")
    values = {
        "setup_slack_ns": min(worst_slack(log, "max") for log in sta_logs.values()),
        "hold_slack_ns": min(worst_slack(log, "min") for log in sta_logs.values()),
        "recovery_slack_ns": min(worst_slack(log, "recovery") for log in sta_logs.values()),
        "removal_slack_ns": min(worst_slack(log, "removal") for log in sta_logs.values()),
        "route_violations": route_violations(route_log),
    }

    periods = {clock_period(log, OSC_CLOCK) for log in sta_logs.values()}
    usage = {cell_usage(log) for log in sta_logs.values()}
    if len(periods) != 1 or len(usage) != 1:
        raise FlowError("the corners disagree on the clock or the cells")
    values["osc_clock_mhz"] = 1e3 / periods.pop()
    values["cell_count"], values["cell_area_um2"] = usage.pop()
    return values


# Runs

def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at OpenROAD-flow-scripts' flow folder")
    return Path(home)


def make(home, work, targets, log):
    command = ["make", "--no-print-directory", "-C", str(home), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"NUM_CORES={NUM_CORES}", *targets]
    # Yosys's abc can hang with TERM unset and a long TMPDIR, as a sign-off run may give it
    environment = dict(os.environ, TMPDIR="/tmp")
    with open(log, "w") as out:
        done = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=environment)
    if done.returncode != 0:
        raise FlowError(f"'make {' '.join(targets)}' failed, see {log}")


def flow_variables(home, work, names):
    command = ["make", "--no-print-directory", "-C", str(home), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", *(f"print-{name}" for name in names)]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise FlowError(f"the flow's variables could not be read: {done.stderr.strip()}")
    values = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(":")
        values[name.strip()] = value.split()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowError(f"the flow leaves {', '.join(missing)} empty")
    return values


def time_corner(libs, results, log):
    environment = dict(os.environ,
                       CAL_STA_LIBS=" ".join(libs),
                       CAL_STA_ODB=str(results / "6_final.odb"),
                       CAL_STA_SPEF=str(results / "6_final.spef"),
                       CAL_STA_SDC=str(SDC))
    command = ["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1", str(STA_SCRIPT)]
    with open(log, "w") as out:
        done = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=environment)
    text = Path(log).read_text()
    if done.returncode != 0 or re.search(r"^\[?(ERROR|Error)", text, re.M):
        raise FlowError(f"the timing run failed, see {log}")

    # A warning while reading means a library, the SDC or the parasitics did not load as meant
    if re.search(r"^\[?(WARNING|Warning)", text, re.M):
        raise FlowError(f"the timing run warned, see {log}")
    return text


def run(folder):
    home = flow_home()

    # A stale work folder would let make skip every step
    work = (folder / "orfs").resolve()
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    make(home, work, ["finish"], folder / "flow.log")

    names = ["RESULTS_DIR", "LOG_DIR", "CORNERS"] + [f"{corner.upper()}_LIB_FILES" for corner in CORNERS]
    variables = flow_variables(home, work, names)
    if tuple(variables["CORNERS"]) != CORNERS:
        raise FlowError(f"the flow ran corners {' '.join(variables['CORNERS'])}, not {' '.join(CORNERS)}")
    results = Path(variables["RESULTS_DIR"][0])
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"the flow wrote no {name}")
    route_log = Path(variables["LOG_DIR"][0]) / "5_2_route.log"
    if not route_log.is_file():
        raise FlowError(f"no detailed-routing log at {route_log}")

    sta_logs = {}
    for corner in CORNERS:
        libs = variables[f"{corner.upper()}_LIB_FILES"]
        sta_logs[corner] = time_corner(libs, results, folder / f"sta_{corner}.log")

    return figures(route_log.read_text(), sta_logs)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", help="run folder (default: $SIGNOFF_DIR)")
    folder = parser.parse_args().folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("flow: give a run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2

    try:
        values = run(Path(folder))
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
