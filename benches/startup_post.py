#!/usr/bin/env python3
"""Start-up time, envelope ripple and code-step response from the startup bench's runs."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

# Windows after enable. The noise is cut at 1.14 us (1.12 us after enable): amp_ripple_noise_pct is
# read on the 300 ns before the cut, past the start-up overshoot, and amp_ripple_pct on the quiet
# continuation from 380 ns after the cut. The cut leaves the envelope where the noise had moved it. At
# code 0 at slow_cold (signoff sim of startup, extracted core) the overshoot had settled 0.7 us after enable,
# and the loop took about 330 ns after the cut to pull the envelope back within 1 %.
SETTLED = (1.5e-6, 1.8e-6)
NOISY = (0.8e-6, 1.1e-6)

# Code step from 31 to 32 at STEP, noise cut at 0.4 us; the final value is the mean of the last 100 ns.
STEP = 0.7e-6
STEP_END = 1.0e-6
BAND_PCT = 2.0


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
    start = measure.time_to_full_swing(t, data["v(oscclk)"], 0.1 * supply, 0.9 * supply, enable[0])
    tank = data["v(xdut.tp)"] - data["v(xdut.tn)"]
    amplitudes, ripple = measure.envelope_ripple(t, tank, enable[0] + SETTLED[0], enable[0] + SETTLED[1])
    _, noisy = measure.envelope_ripple(t, tank, enable[0] + NOISY[0], enable[0] + NOISY[1])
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
    print(f"t_code0_ns = {low[0] * 1e9:.4g}")
    print(f"t_code63_ns = {high[0] * 1e9:.4g}")
    print(f"amp_ripple_pct = {max(low[1], high[1]):.4g}")
    print(f"amp_ripple_noise_pct = {max(low[2], high[2]):.4g}")
    print(f"amp_code0_mv = {low[3] * 1e3:.4g}")
    print(f"amp_code63_mv = {high[3] * 1e3:.4g}")
    print(f"step_overshoot_pct = {overshoot:.4g}")
    print(f"step_settle_ns = {settle * 1e9:.4g}")
    print(f"amp_code32_mv = {final * 1e3:.4g}")


if __name__ == "__main__":
    main()
