#!/usr/bin/env python3
"""Start-up time, envelope ripple and code-step response from the startup bench's runs."""
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# Windows after enable. The noise is cut 0.8 us after enable: amp_ripple_noise_pct is read on the
# 200 ns before the cut, and amp_ripple_pct on the last 300 ns of the 1.5 us start, which begins
# 400 ns after the cut. The cut leaves the envelope where the noise had moved it; at code 0 at
# slow_cold (signoff sim of startup, extracted core) the loop took about 330 ns after the cut to
# pull it back within 1 %.
SETTLED = (1.2e-6, 1.5e-6)
NOISY = (0.6e-6, 0.8e-6)

# Code step from 31 to 32 at STEP, noise cut at 0.4 us; the final value is the mean of the last 100 ns.
STEP = 0.7e-6
STEP_END = 1.0e-6
BAND_PCT = 2.0

REF_PERIOD = 25e-9


def start_wait(path=ROOT / "rtl" / "cal_ctrl.sv"):
    """cal_ctrl's wait from the enable to its first count window, in seconds."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no such file")
    found = re.search(r"parameter\s+int\s+START_CYCLES\s*=\s*(\d+)", path.read_text())
    if not found:
        raise measure.MeasureError(f"{path}: no START_CYCLES")
    return int(found.group(1)) * REF_PERIOD


def both_codes(low, high, wait):
    """Figures of the runs at codes 0 and 63 (each as figures() gives them), the worst of the two
    where a row judges one."""
    return {
        "t_code0_ns": low[0] * 1e9,
        "t_code63_ns": high[0] * 1e9,
        "start_wait_margin_ns": (wait - max(low[0], high[0])) * 1e9,
        "amp_ripple_pct": max(low[1], high[1]),
        "amp_ripple_noise_pct": max(low[2], high[2]),
        "amp_code0_mv": low[3] * 1e3,
        "amp_code63_mv": high[3] * 1e3,
    }


def one_code(path):
    return figures(measure.read_wrdata(path, columns=("time", "v(oscclk)", "v(negen)", "v(xdut.tp)", "v(xdut.tn)"),
                                       min_rows=1000))


def figures(data):
    """Start-up time, quiet and noisy envelope ripple, and mean quiet amplitude a side of one run."""
    t = data["time"]
    supply = data["v(negen)"].max()
    enable = measure.crossings(t, data["v(negen)"], supply / 2, "rise")
    if len(enable) != 1:
        raise measure.MeasureError(f"{len(enable)} enable edges, one expected")
    tank = data["v(xdut.tp)"] - data["v(xdut.tn)"]
    amplitudes, ripple = measure.envelope_ripple(t, tank, enable[0] + SETTLED[0], enable[0] + SETTLED[1])
    _, noisy = measure.envelope_ripple(t, tank, enable[0] + NOISY[0], enable[0] + NOISY[1])

    # The settled amplitude is half the mean peak-to-peak of the noiseless cycles that amp_stable
    # reads, so the noise's own wander of the envelope does not move the 90 % level.
    settled = amplitudes.mean() / 2
    start = measure.start_time(t, tank, data["v(oscclk)"], enable[0], settled, supply)
    return start, ripple, noisy, amplitudes.mean() / 4


def step_response(t, tank, step=STEP, end=STEP_END):
    """Largest envelope excursion after the step in % of the final amplitude, and the time from the
    step until the envelope stays within BAND_PCT of it."""
    cycles, times = measure.cycle_amplitudes(t, tank, step - 100e-9, end)
    final = cycles[times > end - 100e-9].mean()
    after = times > step
    deviation = np.abs(cycles[after] / final - 1) * 100
    outside = np.nonzero(deviation > BAND_PCT)[0]
    settle = times[after][outside[-1]] - step if len(outside) else 0.0
    if len(outside) and times[after][outside[-1]] > end - 100e-9:
        raise measure.MeasureError("the envelope has not settled by the end of the record")
    return float(deviation.max()), float(settle), float(final / 4)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    low = one_code(folder / "startup0.txt")
    high = one_code(folder / "startup63.txt")
    data = measure.read_wrdata(folder / "startupstep.txt", columns=("time", "v(xdut.tp)", "v(xdut.tn)"),
                               min_rows=1000)
    overshoot, settle, final = step_response(data["time"], data["v(xdut.tp)"] - data["v(xdut.tn)"])
    for name, value in both_codes(low, high, start_wait()).items():
        print(f"{name} = {value:.4g}")
    print(f"step_overshoot_pct = {overshoot:.4g}")
    print(f"step_settle_ns = {settle * 1e9:.4g}")
    print(f"amp_code32_mv = {final * 1e3:.4g}")


if __name__ == "__main__":
    main()
