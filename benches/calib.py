#!/usr/bin/env python3
"""The whole loop at one corner: the search on transistors with cal_ctrl co-simulated, then the
filter-mode centre at the code it kept."""
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# Target count of a 64-cycle window: 200 MHz times the oscillation-to-filter ratio at tt, without
# mismatch, over 40 MHz, times 64. The ratio, 0.9752, is the model bench's at code 32, where tt
# trims (extracted core, 150 ps step ceiling). The same constant serves every corner and sample.
TARGET = 312

LOOP_TIME = "25u"

# The loop deck alone runs at reltol 1e-3 and with the trapezoidal rule at a 150 ps step ceiling,
# later .options overriding sign-off's 1e-4 and gear. Over 1.5 us of the loop at fast, 1e-3 took 39%
# less time and moved the oscillation frequency 0.015%. The trapezoidal rule's error is measured in
# dacsweep's comment, and the model bench's staircase, whose ratio gives TARGET, runs at the same
# ceiling. At fast, 150 ps in place of 100 ps kept code 20 and read the ratio 0.14% lower with 30%
# fewer timepoints (doc/bench_times.md).
LOOP_RELTOL = "1e-3"
LOOP_METHOD = "trap"
LOOP_CEILING = "150p"

# Any XSPICE instance makes ngspice cut its step at the buffers' edges, which at the default chgtol of
# 1e-14 C cost the loop deck about 50 % more timepoints than the same deck without the logic.
# 1e-13 C brings it back to the step ceiling (doc/bench_times.md).
LOOP_CHGTOL = "1e-13"

# The tank noise starts the oscillation and is cut at NOISE_END, 440 ns after neg_en rises (60 ns),
# and the search goes on noiseless. The slowest start-up of the startup bench is 360 ns (code 63 at
# slow_cold, extracted core), and cal_ctrl opens its first window 800 ns after neg_en. trrandom sets a
# breakpoint at every sample even at zero gain, so the cut also moves its next sample past the run
# (doc/failures/noise_breakpoints.rst). Counting on the noiseless oscillation leaves out the count's
# jitter from the noise; startup prints the noise-on envelope variation beside amp_stable.
NOISE_END = "0.5u"


REF_PERIOD = 25e-9
WINDOW_CYCLES = 64


class CalibError(RuntimeError):
    pass


def oscillation_at(folder, code):
    """Oscillation frequency over the last count window that the search held at code.

    The window is taken as the 64 reference cycles that end two cycles before the code changed, which
    is where cal_ctrl counts.
    """
    data = measure.read_wrdata(folder / "loop.txt", columns=("code_word", "v(negen)", "tank"))
    t = data["time"]
    word = np.where(data["v(negen)"] > 0.6, np.rint(data["code_word"]).astype(int), -1)
    held = [(start, end) for start, end, value in measure.held_intervals(t, word) if value == code]
    if not held:
        raise CalibError(f"the search never held code {code} while oscillating")
    start, end = held[-1]
    window = (end - (WINDOW_CYCLES + 2) * REF_PERIOD, end - 2 * REF_PERIOD)
    if window[0] < start:
        raise CalibError(f"code {code} was held for {(end - start) * 1e9:.0f} ns, shorter than a count window")
    return measure.frequency(t, data["tank"], 0.0, *window)


FAILURE = re.compile(r"^\s*(Error|ERROR)\b|simulation\(s\) aborted|Timestep too small|doAnalyses"
                     r"|Unable to open input file|mismatched XSPICE/co-simulator")
STOP = re.compile(r"^\s*\d+\s*:\s*condition met: stop\b")
INTERRUPTED = re.compile(r"^\s*(tran )?simulation interrupted\s*$")


def failures(log):
    """The lines of an ngspice log that show a failed simulation.

    A transient halted by a met 'stop when' condition prints 'tran simulation interrupted' (after a
    blank line) below a 'doAnalyses:' line that repeats the last message of the operating-point
    search, whatever it was. A resumed transient halted again prints 'simulation interrupted' below
    'doAnalyses: pause requested'. Such a pair, and only right after a met condition, is the expected
    halt of the loop deck; every other 'doAnalyses:' line is a failure.
    """
    lines = log.splitlines()
    bad = []
    stopped = False
    for index, line in enumerate(lines):
        if STOP.search(line):
            stopped = True
            continue
        if not FAILURE.search(line):
            continue
        following = next((later for later in lines[index + 1:] if later.strip()), "")
        if stopped and line.lstrip().startswith("doAnalyses:") and INTERRUPTED.search(following):
            stopped = False
            continue
        bad.append(line.strip())
    return bad


def simulate(name, body, folder):
    deck = folder / f"{name}.sp"
    deck.write_text(body)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = failures(log)
    if done.returncode or bad:
        raise CalibError(f"{name}: ngspice failed: {'; '.join(bad[:3]) or done.returncode}")
    return log


def value(log, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)", log, re.M)
    if not found:
        raise CalibError(f"no {name} in the log")
    return float(found[-1])


def decks(folder):
    header = Path(os.environ["SIGNOFF_HEADER"])
    cells = Path(os.environ["SIGNOFF_NETLIST"])
    stdcells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

    # ngspice lowers the case of sim_args, so the logic's image is linked beside the deck
    image = folder / "cal_ctrl.vvp"
    image.unlink(missing_ok=True)
    image.symlink_to(ROOT / "build/rtl/cal_ctrl.vvp")
    logic = (ROOT / "benches/cal_ctrl.inc").read_text().replace("$ROOT/build/rtl/cal_ctrl.vvp", "cal_ctrl.vvp")
    (folder / "cal_ctrl.inc").write_text(logic)

    common = f".include {header}\n.include {cells}\n.include {stdcells}\n"

    # The noise is sized in a deck of its own: an analysis run before the transient would leave the
    # co-simulation with no ports.
    sizing = (f"* tank noise at code 32\n{common}.param code=32\n.include {ROOT}/benches/osc_env.inc\n"
              f".include {ROOT}/benches/static_code.inc\nvneg negen 0 0\nvlim limen 0 0\n"
              f".include {ROOT}/benches/noise_size.inc\n.end\n")
    # A .param line after the includes sets the value: ngspice keeps the last definition.
    loop = (f"* calibration loop\n{common}"
            f".include {ROOT}/benches/calib_loop.inc\n.include cal_ctrl.inc\n"
            f".param target={TARGET}\n.param sigma=SIGMA\n"
            f".option reltol={LOOP_RELTOL} method={LOOP_METHOD} chgtol={LOOP_CHGTOL}\n"
            ".control\n"
            "* only what the search and its read-out need: the whole circuit over 25 us fills memory\n"
            "save v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(negen) v(done) v(fail) v(xdut.tp) v(xdut.tn)\n"
            f"stop when time gt {NOISE_END}\n"
            f"tran {LOOP_CEILING} {LOOP_TIME} 0 {LOOP_CEILING}\n"
            "alter gnoise gain = 0\n"
            "alter @vnoise[trrandom] = [ 2 1 0 0 0 ]\n"
            "* delete all clears the met stop; the search's own stops are set again\n"
            "delete all\n"
            "stop when v(done) gt 0.6\n"
            "stop when v(fail) gt 0.6\n"
            "resume\n"
            "set wr_singlescale\nset wr_vecnames\n"
            "let code_word = 0 * time\n"
            + "".join(f"let code_word = code_word + {1 << bit} * (v(c{bit}) gt 0.6)\n" for bit in range(6))
            + "let tank = v(xdut.tp) - v(xdut.tn)\n"
            "wrdata loop.txt code_word v(negen) tank\n"
            "let last = length(time) - 1\n"
            "let code = code_word[$&last]\n"
            "let done_level = v(done)[$&last] gt 0.6\n"
            "let fail_level = v(fail)[$&last] gt 0.6\n"
            "let t_done_us = time[$&last] * 1e6\n"
            "print code done_level fail_level t_done_us\n"
            ".endc\n.end\n")
    return common, sizing, loop


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    common, sizing, loop = decks(folder)
    log = simulate("sizing", sizing, folder)
    sigma = value(log, "noise_sigma_na") * 1e-9
    print(f"noise_pa = {value(log, 'noise_pa'):.4g}")
    log = simulate("loop", loop.replace("SIGMA", f"{sigma:.4e}"), folder)
    code, done, fail = int(value(log, "code")), value(log, "done_level"), value(log, "fail_level")
    print(f"code = {code}")
    print(f"done = {int(done)}")
    print(f"fail = {int(fail)}")
    print(f"t_done_us = {value(log, 't_done_us'):.4g}")
    # A search that never ended has no code to judge. One that ended with fail still has its kept
    # code measured, and the row search_fail judges the flag.
    if not done and not fail:
        raise CalibError("the search ended with neither done nor fail within the loop time")

    # filter mode at the kept code and its neighbour
    centres = {}
    gain = None
    for trial in (code, code + 1 if code < 63 else code - 1):
        ac = (f"* filter mode at code {trial}\n{common}.include {ROOT}/benches/filter_env.inc\n"
              f".param code={trial}\n.include {ROOT}/benches/centre.inc\n")
        if trial == code:
            ac += f".include {ROOT}/benches/response.inc\n"
        ac += ".end\n"
        log = simulate(f"ac{trial}", ac, folder)
        centres[trial] = value(log, "fc_mhz")
        if trial == code:
            gain = value(log, "gain_db")
    centre = centres[code]
    oscillation = oscillation_at(folder, code) / 1e6
    neighbour = [frequency for trial, frequency in centres.items() if trial != code][0]
    print(f"fc_mhz = {centre:.5g}")
    print(f"step_pct = {abs(neighbour / centre - 1) * 100:.4g}")
    print(f"fosc_mhz = {oscillation:.5g}")
    print(f"ratio = {oscillation / centre:.5g}")
    print(f"centre_err_pct = {abs(centre / 200 - 1) * 100:.4g}")
    # passband gain from the source EMF to the loaded output, for the datasheet
    print(f"gain_db = {gain:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (CalibError, measure.MeasureError, KeyError, OSError) as error:
        print(f"calib: {error}", file=sys.stderr)
        sys.exit(1)
