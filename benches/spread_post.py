#!/usr/bin/env python3
"""Oscillation frequency and swing at codes 0, 32 and 63 of the spread bench."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

CODES = (0, 32, 63)
WINDOW = (600e-9, 898e-9)


def one_code(path):
    """Frequency over the window, the drift between its halves in percent, and the swing a side."""
    data = measure.read_wrdata(path, columns=("time", "v(xdut.tp)", "v(xdut.tn)"), min_rows=1000)
    t, tank = data["time"], data["v(xdut.tp)"] - data["v(xdut.tn)"]
    middle = sum(WINDOW) / 2
    whole = measure.frequency(t, tank, 0.0, *WINDOW)
    early = measure.frequency(t, tank, 0.0, WINDOW[0], middle)
    late = measure.frequency(t, tank, 0.0, middle, WINDOW[1])
    cycles, _ = measure.envelope_ripple(t, tank, *WINDOW)
    return whole, abs(late / early - 1) * 100, cycles.mean() / 4


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    results = {code: one_code(folder / f"spread{code}.txt") for code in CODES}
    for code, (frequency, drift, swing) in results.items():
        print(f"f{code}_mhz = {frequency / 1e6:.5g}")
        print(f"drift{code}_pct = {drift:.3g}")
        print(f"amp{code}_mv = {swing * 1e3:.4g}")
    print(f"span = {results[63][0] / results[0][0]:.4g}")


if __name__ == "__main__":
    main()
