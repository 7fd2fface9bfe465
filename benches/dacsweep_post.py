#!/usr/bin/env python3
"""Frequency and amplitude at each code of the dacsweep bench."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

TSTART = 1e-6
SLOT = 84e-9

# Each code's frequency is read from FREQUENCY_FROM after its step and its amplitude from
# AMPLITUDE_FROM, both to 2 ns before the next step. After the carry from 31 to 32 the frequency
# overshoots and settles for about 60 ns: read from 36 ns it comes 0.11 % high at slow_cold and 0.05 %
# at tt, where 80 ns slots read from 24 ns had it 0.30 and 0.15 % high (settle bench, extracted
# core). The lowest code runs at 98.6 MHz at slow, and the windows must hold four periods for the
# frequency and five for the amplitude, which they do down to 87 and 86 MHz.
FREQUENCY_FROM = 36e-9
AMPLITUDE_FROM = 24e-9


def per_code(t, tank):
    """Frequency and amplitude a side of each code, read after the regulator has followed the step."""
    frequencies, amplitudes = [], []
    for code in range(64):
        begin = TSTART + code * SLOT
        end = begin + SLOT - 2e-9
        frequencies.append(measure.frequency(t, tank, 0.0, begin + FREQUENCY_FROM, end))
        cycles, _ = measure.envelope_ripple(t, tank, begin + AMPLITUDE_FROM, end)
        amplitudes.append(cycles.mean() / 4)
    return frequencies, amplitudes


def main():
    data = measure.read_wrdata(Path(os.environ.get("SIGNOFF_DIR", ".")) / "dacsweep.txt",
                               columns=("time", "v(xdut.tp)", "v(xdut.tn)"), min_rows=10000)
    frequencies, amplitudes = per_code(data["time"], data["v(xdut.tp)"] - data["v(xdut.tn)"])
    step, index = measure.largest_step(frequencies)

    print(f"fmin_mhz = {min(frequencies) / 1e6:.5g}")
    print(f"fmax_mhz = {max(frequencies) / 1e6:.5g}")
    print(f"step_max_pct = {step:.4g}")
    print(f"step_code = {index}")
    print(f"amp_min_mv = {min(amplitudes) * 1e3:.4g}")
    print(f"amp_max_mv = {max(amplitudes) * 1e3:.4g}")
    for code, (frequency, amplitude) in enumerate(zip(frequencies, amplitudes)):
        print(f"code {code:2d}: {frequency / 1e6:8.3f} MHz, {amplitude * 1e3:6.2f} mV a side")


if __name__ == "__main__":
    main()
