#!/usr/bin/env python3
"""Filter-mode power of the whole IP: the bandpass on transistors and cal_ctrl at rest."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "power.sp"
TESTBENCH = ROOT / "benches" / "power_tb.sv"

sys.path.insert(0, str(ROOT / "flow"))
import flow  # noqa: E402

LIBERTY_KINDS = {"tt": "typ", "ss": "slow", "ff": "fast"}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FAILURE = re.compile(r"^\s*(Error|ERROR)\b|simulation\(s\) aborted|Timestep too small|doAnalyses"
                     r"|Unable to open input file")


class PowerError(RuntimeError):
    pass


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


def run(command, folder, log):
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / log).write_text(done.stdout + done.stderr)
    if done.returncode:
        tail = " | ".join((done.stdout + done.stderr).strip().splitlines()[-3:])
        raise PowerError(f"{Path(command[0]).name} failed, see {log}: {tail}")
    return done.stdout


# Analog part

def deck_text(header, cells):
    """power.sp behind sign-off's header and cells; its own includes made absolute."""
    lines = DECK.read_text().splitlines()
    body = [re.sub(r"^\.include\s+(\S+)", lambda match: f".include {ROOT / 'benches' / match.group(1)}",
                   line) for line in lines[1:]]
    stdcells = pdk_root() / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    # The cells come first: dut_env.inc defines core again, and ngspice keeps the first definition.
    return "\n".join([f"* {lines[0]}", f".include {header}", f".include {cells}",
                      f".include {stdcells}", *body, ".end", ""])


def deck_figures(log):
    """pa_uw, pd_uw and trim_code from the deck's log, each printed once."""
    bad = [line.strip() for line in log.splitlines() if FAILURE.search(line)]
    if bad:
        raise PowerError(f"ngspice failed: {'; '.join(bad[:3])}")
    values = {}
    for name in ("pa_uw", "pd_uw", "trim_code"):
        found = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", log, re.M)
        if len(found) != 1:
            raise PowerError(f"expected one {name} in the deck's log, found {len(found)}")
        if not re.fullmatch(NUMBER, found[0]):
            raise PowerError(f"unreadable {name} '{found[0]}'")
        values[name] = float(found[0])
    return values


def analog_power(folder):
    header = os.environ.get("SIGNOFF_HEADER")
    cells = os.environ.get("SIGNOFF_NETLIST")
    if not header or not cells:
        raise PowerError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    (folder / "power.sp").write_text(deck_text(header, cells))
    return deck_figures(run(["ngspice", "-b", "power.sp"], folder, "power.log"))


# Logic part

def liberty_for(process, vdd):
    """The kit's standard-cell Liberty for a process corner at the corner's supply."""
    kind = LIBERTY_KINDS.get(process)
    if kind is None:
        raise PowerError(f"no Liberty for process {process}")
    volts = f"{float(vdd):.2f}".replace(".", "p")
    found = sorted((pdk_root() / "libs.ref/sg13g2_stdcell/lib").glob(f"sg13g2_stdcell_{kind}_{volts}V_*.lib"))
    if len(found) != 1:
        raise PowerError(f"expected one {kind} Liberty at {volts}V, found {len(found)}")
    return found[0]


def groups(text):
    """Every brace group of a Liberty text as [name, header start, open, close, parent index]."""
    found = []
    stack = []
    for match in re.finditer(r'/\*[\s\S]*?\*/|"(?:[^"\\]|\\[\s\S])*"|(\w+)\s*\([^()]*\)\s*\{|\{|\}', text):
        token = match.group(0)
        if token.startswith(('"', "/*")):
            continue
        if token == "}":
            if not stack:
                raise PowerError("unbalanced braces in the Liberty")
            found[stack.pop()][3] = match.end()
            continue
        found.append([match.group(1) or "", match.start(), match.end(), None, stack[-1] if stack else None])
        stack.append(len(found) - 1)
    if stack:
        raise PowerError("unbalanced braces in the Liberty")
    return found


def own_text(text, group, children):
    """A group's body without its child groups."""
    parts = []
    position = group[2]
    for child in children:
        parts.append(text[position:child[1]])
        position = child[3]
    parts.append(text[position:group[3] - 1])
    return "".join(parts)


def drop_default_input_power(text):
    """Drops an input pin's internal_power groups without 'when' where it has conditional ones.

    OpenSTA adds every internal_power group of an input pin, so a default group beside the
    conditional ones, as the kit's flops have on CLK, would count the pin's power twice.
    """
    found = groups(text)
    children = {index: [] for index in range(len(found))}
    for index, group in enumerate(found):
        if group[4] is not None:
            children[group[4]].append(index)

    def body(index):
        return own_text(text, found[index], [found[child] for child in children[index]])

    dropped = []
    for index, group in enumerate(found):
        if group[0] != "pin" or not re.search(r"\bdirection\s*:\s*\"?input\"?\s*;", body(index)):
            continue
        powers = [child for child in children[index] if found[child][0] == "internal_power"]
        conditional = [child for child in powers if re.search(r"\bwhen\s*:", body(child))]
        if conditional and len(conditional) < len(powers):
            dropped += [found[child] for child in powers if child not in conditional]

    parts = []
    position = 0
    for power in sorted(dropped, key=lambda group: group[1]):
        parts.append(text[position:power[1]])
        position = power[3]
    parts.append(text[position:])
    return "".join(parts), len(dropped)


def total_power(report):
    """The total of report_power, in W."""
    rows = re.findall(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+[\d.]+%\s*$",
                      report, re.M)
    if len(rows) != 1:
        raise PowerError(f"expected one total row in the power report, found {len(rows)}")
    internal, switching, leakage, total = (float(value) for value in rows[0])
    if abs(internal + switching + leakage - total) > 1e-3 * abs(total):
        raise PowerError("the power report's total is not the sum of its parts")
    return total


def idle_vcd(folder, netlist, liberty):
    """Simulates the cell netlist at rest and returns its VCD."""
    # Yosys gives every cell of the netlist a model from its Liberty function; the testbench
    # models the clock gate, whose statetable it cannot read.
    run(["yosys", "-q", "-l", "model.log", "-p",
         f"read_liberty -ignore_miss_func {liberty}; read_verilog {netlist}; hierarchy -top cal_ctrl; "
         "write_verilog -noattr cells_model.v"], folder, "model_stdout.log")
    run(["iverilog", "-g2012", "-o", "idle.vvp", "cells_model.v", str(TESTBENCH)], folder, "idle_compile.log")
    output = run(["vvp", "-n", "idle.vvp", "+vcd=idle.vcd"], folder, "idle.log")
    if re.search(r"^power error:", output, re.M) or not re.search(r"^window_ns = ", output, re.M):
        raise PowerError("the idle run did not reach rest, see idle.log")
    return folder / "idle.vcd"


def openroad(folder, name, text):
    script = folder / f"{name}.tcl"
    script.write_text(text)
    output = run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1", str(script)],
                 folder, f"{name}.log")
    if re.search(r"^\[?(ERROR|Error|WARNING|Warning)", output, re.M):
        raise PowerError(f"{name} warned or failed, see {name}.log")
    return output


def logic_power(folder, liberty):
    """cal_ctrl at rest, clk_ref at 40 MHz, in uW: the stock flow to its clock tree, Icarus
    activity, OpenROAD power with placement parasitics."""
    home = flow.flow_home()
    work = folder / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir()
    try:
        flow.make(home, work, ["cts"], folder / "flow.log")
        variables = flow.flow_variables(home, work, ["RESULTS_DIR", "PLATFORM_DIR"])
    except flow.FlowError as error:
        raise PowerError(str(error)) from None
    database = Path(variables["RESULTS_DIR"][0]) / "4_cts.odb"
    rc_script = Path(variables["PLATFORM_DIR"][0]) / "setRC.tcl"
    for path in (database, rc_script):
        if not path.is_file():
            raise PowerError(f"no {path}")

    netlist = folder / "cal_ctrl_cts.v"
    openroad(folder, "write_netlist", f"read_db {database}\nwrite_verilog {netlist}\n")
    vcd = idle_vcd(folder, netlist, liberty)

    design = (f"read_db {database}\nset_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]\n"
              f"source {rc_script}\nestimate_parasitics -placement\n")
    return power_at_rest(folder, liberty, design, vcd) * 1e6


def power_at_rest(folder, liberty, design, vcd, period_ns=25.0):
    """report_power's total in W for a design read by the given commands and a VCD of it at rest.

    clk_ref is the only clock: osc_clk as a clock would give its pins the clock's own activity,
    where at rest it does not toggle.
    """
    text, dropped = drop_default_input_power(liberty.read_text())
    if dropped == 0:
        raise PowerError(f"no default internal power group was found in {liberty.name}")
    power_liberty = folder / liberty.name
    power_liberty.write_text(text)

    report = openroad(folder, "logic_power", f"read_liberty {power_liberty}\n{design}"
                      f"create_clock -name clk_ref -period {period_ns:g} [get_ports clk_ref]\n"
                      "set_propagated_clock [all_clocks]\n"
                      f"read_vcd -scope power_tb/dut {vcd}\n"
                      "report_activity_annotation\nreport_power -digits 6\n")
    unannotated = re.findall(r"^unannotated\s+(\d+)\s*$", report, re.M)
    if unannotated != ["0"]:
        raise PowerError("the VCD does not cover every pin, see logic_power.log")
    return total_power(report)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        process = os.environ.get("SIGNOFF_PROCESS", "")
        vdd = os.environ.get("SIGNOFF_VDD", "")
        if not process or not vdd:
            raise PowerError("SIGNOFF_PROCESS and SIGNOFF_VDD must be set")
        liberty = liberty_for(process, vdd)
        analog = analog_power(folder)
        logic = logic_power(folder, liberty)
    except (PowerError, OSError) as error:
        print(f"power: {error}", file=sys.stderr)
        return 1

    print(f"p_uw counts vdda and vddd of the bandpass at its trimmed code (ngspice) and cal_ctrl at "
          f"rest with clk_ref at 40 MHz (the stock flow to its clock tree, {liberty.name})")
    print(f"trim_code = {analog['trim_code']:.0f}")
    print(f"pa_uw = {analog['pa_uw']:.6g}")
    print(f"pd_uw = {analog['pd_uw']:.6g}")
    print(f"logic_uw = {logic:.6g}")
    print(f"p_uw = {analog['pa_uw'] + analog['pd_uw'] + logic:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
