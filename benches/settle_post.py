#!/usr/bin/env python3
"""Settling of the oscillation frequency after the enable and after the code step of the settle bench."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dacsweep_post  # noqa: E402
import measure  # noqa: E402

TON = 20e-9
TSTEP = 1e-6
BAND = 0.05  # percent of the settled frequency

# Starts of dacsweep read windows tried after a step, each ending where dacsweep's does
READ_FROM = (24e-9, 32e-9, 36e-9, 40e-9, 48e-9)


def settle_time(rising, begin, end, band):
    """Time from begin to the first cycle after which every cycle up to end lies within band
    percent of the mean frequency of the last 100 ns before end. That mean must agree with the
    100 ns before it within half the band."""
    def mean(begin, end):
        edges = rising[(rising > begin) & (rising <= end)]
        if len(edges) < 4:
            raise measure.MeasureError(f"fewer than 4 cycles between {begin} and {end}")
        return (len(edges) - 1) / (edges[-1] - edges[0])

    settled = mean(end - 100e-9, end)
    if abs(mean(end - 200e-9, end - 100e-9) / settled - 1) * 100 > band / 2:
        raise measure.MeasureError("the frequency still drifts at the end of the record")
    edges = rising[(rising >= begin) & (rising <= end)]
    error = np.abs(1 / np.diff(edges) / settled - 1) * 100
    outside = np.nonzero(error > band)[0]
    if len(outside) == 0:
        return 0.0, settled
    if outside[-1] + 1 >= len(edges) - 1:
        raise measure.MeasureError("the frequency has not settled by the end of the record")
    return float(edges[outside[-1] + 1] - begin), settled


def read_error(rising, step, begin, end, settled):
    """Mean frequency of the cycles from begin to end after step, in percent from settled."""
    edges = rising[(rising >= step + begin) & (rising <= step + end)]
    if len(edges) < 4:
        raise measure.MeasureError(f"fewer than 4 cycles between {begin} and {end} after the step")
    return ((len(edges) - 1) / (edges[-1] - edges[0]) / settled - 1) * 100


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    for name, step_from in (("carry", 31), ("first", 32)):
        data = measure.read_wrdata(folder / f"settle{step_from}.txt",
                                   columns=("time", "v(xdut.tp)", "v(xdut.tn)"), min_rows=1000)
        t = data["time"]
        rising = measure.crossings(t, data["v(xdut.tp)"] - data["v(xdut.tn)"], 0.0, "rise")
        start, before = settle_time(rising, TON, TSTEP, BAND)
        step, after = settle_time(rising, TSTEP, t[-1], BAND)
        print(f"{name}_f_from_mhz = {before / 1e6:.5g}")
        print(f"{name}_f_to_mhz = {after / 1e6:.5g}")
        print(f"{name}_t_start_settle_ns = {start * 1e9:.4g}")
        print(f"{name}_t_step_settle_ns = {step * 1e9:.4g}")
        for begin in READ_FROM:
            error = read_error(rising, TSTEP, begin, dacsweep_post.SLOT - 2e-9, after)
            print(f"{name}_read{begin * 1e9:.0f}_pct = {error:.4g}")


if __name__ == "__main__":
    main()
