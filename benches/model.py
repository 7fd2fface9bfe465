#!/usr/bin/env python3
"""The real-number model at one corner or sample, built from transistor runs of the whole bandpass."""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import model_curves  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# Target count of a 256-cycle window: 200 MHz x 0.9752 / 40 MHz x 256 = 1248.3 (calib's TARGET of 312
# for 64 cycles, with the ratio at tt without mismatch at code 32, where tt trims, model bench at the
# 150 ps step ceiling)
TARGET = 1248

MODEL_CODES = (0, 9, 18, 27, 36, 45, 54, 63)
PROBE_CODES = (4, 31, 58)

# Staircase timing. In a design run of this staircase with 300 ns slots (tt, f3cc9c6, extracted
# core), code 0 read from 0.7 us on was within 0.015 % of its frequency just before 1 us, and after
# each step of 9 codes the frequency read from 80 to 120 ns after the edge was within 0.05 % of the
# slot's last 100 ns. Every code is read over a window of the same length, ending GUARD before the
# next edge.
START = 0.8e-6
SLOT = 130e-9
SETTLE = 80e-9
GUARD = 2e-9

# The staircase runs at the step ceiling of calib's loop, so that the ratio behind the target count
# carries the same trapezoidal-rule error as the count the search makes on transistors (dacsweep's
# comment has the figures).
STEP_CEILING = "150p"

# Filter-mode sweep, wide enough for the -3 dB points of every code at every corner. At 100 points a
# decade the centre and Q of all 64 codes lie within 0.008 and 0.014 % of those at 500 (model_match
# at the four corners, extracted core, the same sweeps thinned); at 50 the Q moved by up to 0.16 %.
SWEEP = "dec 100 50meg 600meg"

FAILURE = re.compile(r"^\s*(Error|ERROR)\b|simulation\(s\) aborted|Timestep too small|doAnalyses"
                     r"|Unable to open input file")


class ModelError(RuntimeError):
    pass


def code_pins(schedule):
    """PWL sources that step the code pins at each slot edge, 100 ps edges through 100 Ohm."""
    lines = []
    for bit in range(6):
        points = [(0.0, schedule[0][0] >> bit & 1)]
        for (before, _, _), (after, start, _) in zip(schedule, schedule[1:]):
            if (before ^ after) >> bit & 1:
                points += [(start, before >> bit & 1), (start + 100e-12, after >> bit & 1)]
        pwl = " ".join(f"{time:.7g} {{vddd*{level}}}" for time, level in points)
        lines += [f"vb{bit} s{bit} 0 pwl({pwl})", f"rb{bit} s{bit} c{bit} 100"]
    return "\n".join(lines) + "\n"


def decks(codes, filter_codes=range(model_curves.CODES)):
    header = Path(os.environ["SIGNOFF_HEADER"])
    cells = Path(os.environ["SIGNOFF_NETLIST"])
    stdcells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

    # The cells must come first: dut_env.inc includes spice/core.spice, which defines core again,
    # and ngspice keeps the first definition, the extracted one.
    common = f".include {header}\n.include {cells}\n.include {stdcells}\n"

    # Filter mode at every code, the code pins altered between runs. Each sweep's operating point
    # takes most of its time, and direct Newton iteration never finds it here, even in 1000
    # iterations, so noopiter goes straight to gmin stepping: 232 in place of 327 iterations a code,
    # with the same centre and Q to 1e-8 (design deck of codes 0 to 3 at tt, extracted core).
    sweeps = ["set wr_singlescale", "set wr_vecnames", "let high = vddd_level"]
    for code in filter_codes:
        sweeps += [f"alter vc{bit} dc = {'high' if code >> bit & 1 else '0'}" for bit in range(6)]
        sweeps += [f"ac {SWEEP}", "let mag = abs(v(outp) - v(outn))", f"wrdata ac{code:02d}.txt mag",
                   "destroy all"]
    filter_deck = (f"* filter mode at every code\n{common}.include {ROOT}/benches/filter_env.inc\n"
                   ".option noopiter\n.csparam vddd_level={vddd}\n"
                   ".control\n" + "\n".join(sweeps) + "\n.endc\n.end\n")

    schedule = model_curves.staircase(codes, START, SLOT)
    stop = schedule[-1][2]
    oscillation_deck = (f"* oscillation at codes {' '.join(map(str, codes))}\n{common}"
                        f".include {ROOT}/benches/model_staircase.inc\n{code_pins(schedule)}"
                        ".control\nsave v(xdut.tp) v(xdut.tn)\n"
                        f"tran {STEP_CEILING} {stop:.7g} 0 {STEP_CEILING}\n"
                        "set wr_singlescale\nset wr_vecnames\n"
                        "wrdata staircase.txt v(xdut.tp) v(xdut.tn)\n.endc\n.end\n")
    return filter_deck, oscillation_deck, schedule


def simulate(name, body, folder):
    deck = folder / f"{name}.sp"
    deck.write_text(body)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line.strip() for line in log.splitlines() if FAILURE.search(line)]
    if done.returncode or bad:
        raise ModelError(f"{name}: ngspice failed: {'; '.join(bad[:3]) or done.returncode}")


def filter_curves(folder):
    centres, qs = [], []
    for code in range(model_curves.CODES):
        centre, q = model_curves.peak_and_q(*model_curves.read_sweep(folder / f"ac{code:02d}.txt"))
        centres.append(centre)
        qs.append(q)
    return centres, qs


def oscillation(folder, schedule):
    data = measure.read_wrdata(folder / "staircase.txt", columns=("time", "v(xdut.tp)", "v(xdut.tn)"),
                               min_rows=1000)
    t = data["time"]
    if t[-1] < schedule[-1][2] * (1 - 1e-6):
        raise ModelError(f"the transient ended at {t[-1]:.4g} s, before {schedule[-1][2]:.4g} s")
    tank = data["v(xdut.tp)"] - data["v(xdut.tn)"]
    return model_curves.staircase_frequencies(t, tank, schedule, SETTLE, GUARD)


def run_model(folder, curves, probes):
    image = folder / "model.vvp"
    sources = ["rtl/cal_ctrl.sv", "model/bpf_model.sv", "model/model_tb.sv"]
    built = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + sources, cwd=ROOT, capture_output=True,
                           text=True)
    if built.returncode:
        raise ModelError(f"iverilog failed: {(built.stdout + built.stderr).strip()[:500]}")
    arguments = [f"+curves={curves}", f"+target={TARGET}", "+win_long=1"]
    arguments += [f"+probe{index}={code}" for index, code in enumerate(probes)]
    ran = subprocess.run(["vvp", "-n", str(image)] + arguments, cwd=folder, capture_output=True, text=True)
    (folder / "model.log").write_text(ran.stdout + ran.stderr)
    names = ["code", "done", "fail", "centre_mhz", "q", "search_us"] + [f"fosc_mhz_{code}" for code in probes]
    figures = model_curves.read_figures(ran.stdout, names)
    if ran.returncode:
        raise ModelError(f"the model exited with status {ran.returncode}")
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--match", action="store_true",
                        help="also step three codes outside the model's eight and compare the model there")
    match = parser.parse_args().match
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    probes = PROBE_CODES if match else ()
    codes = tuple(sorted(MODEL_CODES + probes))
    filter_deck, oscillation_deck, schedule = decks(codes)
    simulate("filter", filter_deck, folder)
    simulate("staircase", oscillation_deck, folder)

    # curves
    centres, qs = filter_curves(folder)
    fosc = oscillation(folder, schedule)
    measured = [fosc[code] / centres[code] for code in MODEL_CODES]
    ratios = model_curves.ratio_curve(MODEL_CODES, measured)
    curves = folder / "curves.txt"
    model_curves.write_curves(curves, centres, qs, ratios)

    figures = run_model(folder, curves, probes)
    if not figures["done"] and not figures["fail"]:
        raise ModelError("the model's search ended with neither done nor fail")

    print(f"code = {int(figures['code'])}")
    print(f"done = {int(figures['done'])}")
    print(f"fail = {int(figures['fail'])}")
    print(f"centre_mhz = {figures['centre_mhz']:.6g}")
    print(f"q = {figures['q']:.4g}")
    print(f"search_us = {figures['search_us']:.4g}")
    print(f"centre_err_pct = {model_curves.centre_error(figures['centre_mhz'] * 1e6):.4g}")
    for code in (0, 32, 63):
        print(f"ratio_{code} = {ratios[code]:.5g}")
    if match:
        model = {code: figures[f"fosc_mhz_{code}"] * 1e6 for code in probes}
        errors, worst = model_curves.frequency_errors(model, {code: fosc[code] for code in probes})
        for code in probes:
            print(f"fosc_tran_mhz_{code} = {fosc[code] / 1e6:.6g}")
            print(f"fosc_model_mhz_{code} = {model[code] / 1e6:.6g}")
            print(f"fosc_err_pct_{code} = {errors[code]:.4g}")
        print(f"fosc_err_pct = {worst:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (ModelError, measure.MeasureError, KeyError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
