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

# The swing overshoots after the enable before the regulator pulls it in
# (doc/failures/amp_reg_start_overshoot.rst). start_decay is the middle of the last cycle before the
# noise cut whose amplitude exceeds OVERSHOOT_TIMES the settled one; twice lies above the noise's own
# wander of the envelope (amp_ripple_noise_pct, up to 89 % peak to peak in the CI run of aae8ea1).
OVERSHOOT_TIMES = 2.0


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


def start_overshoot(data):
    """Largest cycle amplitude from the enable to the noise cut over the settled amplitude, and the
    time from the enable to the middle of the last cycle in that stretch above OVERSHOOT_TIMES the
    settled one (zero when there is none)."""
    t = data["time"]
    supply = data["v(negen)"].max()
    enable = measure.crossings(t, data["v(negen)"], supply / 2, "rise")
    if len(enable) != 1:
        raise measure.MeasureError(f"{len(enable)} enable edges, one expected")
    tank = data["v(xdut.tp)"] - data["v(xdut.tn)"]
    settled, _ = measure.envelope_ripple(t, tank, enable[0] + SETTLED[0], enable[0] + SETTLED[1])
    cycles, times = measure.cycle_amplitudes(t, tank, enable[0], enable[0] + NOISY[1])
    above = times[cycles > OVERSHOOT_TIMES * settled.mean()]
    decay = float(above.max() - enable[0]) if len(above) else 0.0
    return float(cycles.max() / settled.mean()), decay


def overshoot_figures(low, high, wait):
    """start_peak_x and start_decay_ns at codes 0 and 63 (each as start_overshoot() gives them), and
    what the later of the two decays leaves of the start wait."""
    return {
        "start_peak_x0": low[0],
        "start_peak_x63": high[0],
        "start_decay_ns0": low[1] * 1e9,
        "start_decay_ns63": high[1] * 1e9,
        "start_decay_margin_ns": (wait - max(low[1], high[1])) * 1e9,
    }


def read_code(path):
    return measure.read_wrdata(path, columns=("time", "v(oscclk)", "v(negen)", "v(xdut.tp)", "v(xdut.tn)"),
                               min_rows=1000)


def one_code(path):
    return figures(read_code(path))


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
    records = [read_code(folder / name) for name in ("startup0.txt", "startup63.txt")]
    low, high = (figures(data) for data in records)
    data = measure.read_wrdata(folder / "startupstep.txt", columns=("time", "v(xdut.tp)", "v(xdut.tn)"),
                               min_rows=1000)
    overshoot, settle, final = step_response(data["time"], data["v(xdut.tp)"] - data["v(xdut.tn)"])
    for name, value in both_codes(low, high, start_wait()).items():
        print(f"{name} = {value:.4g}")
    for name, value in overshoot_figures(*(start_overshoot(data) for data in records), start_wait()).items():
        print(f"{name} = {value:.4g}")
    print(f"step_overshoot_pct = {overshoot:.4g}")
    print(f"step_settle_ns = {settle * 1e9:.4g}")
    print(f"amp_code32_mv = {final * 1e3:.4g}")


if __name__ == "__main__":
    main()
