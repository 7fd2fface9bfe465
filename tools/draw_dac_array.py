#!/usr/bin/env python3
"""Types out xschem/dac_array.sch and .sym, the DAC's unit current sources and steering switches.

The schematic is generated: change a device here and run `python3 tools/draw_dac_array.py xschem`."""
import sys

from xschem_sheet import Sheet, place, symbol

GENERATOR = "tools/draw_dac_array.py"

# Unit source 1u/8u, long for matching. A bit is one instance of 2^k fingers: the bits mismatch
# independently, and the units of one bit are merged in parallel by extraction anyway.
UNIT_W, UNIT_L = 1, "8u"
# Steering switch width per bit. Narrow, because each switch's gate edge kicks charge into sx; at
# 1u to 4u the kicks made the carries read 0.2 to 0.3 % larger in dacsweep. 0.7u is the narrowest
# that the core's wiring scheme draws clean.
SWITCH_W = {bit: "0.7u" for bit in range(6)}


def dac_array(path):
    s = Sheet()
    bits = range(5, -1, -1)
    ports = [("ipin", f"b{bit}") for bit in bits] + [("ipin", f"b{bit}n") for bit in bits]
    ports += [("ipin", "pu"), ("iopin", "sx"), ("iopin", "vdda"), ("iopin", "vss")]
    s.pins(-400, -400, ports)
    P = lambda *a: (lambda name, x, y, *r: s.mos("pmos", name, x, y, *r), a)

    units = [P(f"MU{bit}", f"u{bit}", "pu", "vdda", "vdda", f"{UNIT_W << bit}u", UNIT_L, 1 << bit,
               f"{1 << bit} units of 0.25 uA") for bit in range(6)]
    place(s, 0, -400, "unit sources", units, per_row=2)

    switches = []
    for bit in range(6):
        width = SWITCH_W[bit]
        switches.append(P(f"MS{bit}A", "sx", f"b{bit}n", f"u{bit}", "vdda", width, "0.13u", 1,
                          f"{width}/0.13u: steers the bit into sx; narrow against its gate's kick into sx"))
        switches.append(P(f"MS{bit}B", "vss", f"b{bit}", f"u{bit}", "vdda", width, "0.13u", 1,
                          f"{width}/0.13u: dumps the bit into vss; as narrow as its partner"))
    place(s, 3000, -400, "steering switches, the narrowest the core's wiring draws", switches, per_row=2)
    s.write(path, GENERATOR)


def dac_array_symbol(path):
    left = [(f"b{bit}", "in") for bit in range(5, -1, -1)] + [(f"b{bit}n", "in") for bit in range(5, -1, -1)]
    symbol(path, left, [("pu", "in"), ("sx", "inout")], GENERATOR)


if __name__ == "__main__":
    dac_array(f"{sys.argv[1]}/dac_array.sch")
    dac_array_symbol(f"{sys.argv[1]}/dac_array.sym")
