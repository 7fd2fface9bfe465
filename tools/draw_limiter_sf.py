#!/usr/bin/env python3
"""Types out xschem/limiter.sch, limiter_input.sch and sf_out.sch from the device tables below.

The schematics are generated: change a device here and run `python3 tools/draw_limiter_sf.py xschem`."""
import sys

from xschem_sheet import Sheet, place, symbol

GENERATOR = "tools/draw_limiter_sf.py"


def limiter(path, dummy=False):
    """The limiter, or with dummy its input side alone: the same load on the tank node and no
    rail-to-rail stages."""
    s = Sheet()
    ports = [("ipin", "in"), ("ipin", "en")] + ([] if dummy else [("opin", "out")])
    s.pins(-400, -400, ports + [("iopin", "vdda"), ("iopin", "vss")])
    N = lambda *a: (lambda name, x, y, *r: s.mos("nmos", name, x, y, *r), a)
    P = lambda *a: (lambda name, x, y, *r: s.mos("pmos", name, x, y, *r), a)
    C = lambda *a: (s.cmim, a)
    R = lambda *a: (s.rppd, a)
    W = lambda *a: (s.cpara, a)
    place(s, 0, -400, "Enable and local reference", [
        N("MEN", "enb", "en", "vss", "vss", "0.3u", "0.13u", 1, "en inverter"),
        P("MEP", "enb", "en", "vdda", "vdda", "0.6u", "0.13u", 1, "en inverter"),
        P("MPB", "pb", "pb", "vdda", "vdda", "2u", "0.5u", 1, "reference diode, about 8 uA at tt"),
        R("RB", "pb", "rbn", "140e-6", "73k: Iref = (vdda - Vsg)/RB"),
        N("MBS", "rbn", "en", "vss", "vss", "0.5u", "0.13u", 1, "opens the reference when off"),
        P("MPU", "pb", "en", "vdda", "vdda", "0.3u", "0.13u", 1, "pb to vdda: every mirror off"),
        P("MPN", "nb", "pb", "vdda", "vdda", "0.5u", "0.5u", 1, "a quarter of Iref for the tail"),
        N("MNB", "nb", "nb", "vss", "vss", "0.5u", "0.5u", 1, "tail reference diode"),
        P("MPVC", "vc", "pb", "vdda", "vdda", "0.5u", "0.5u", 1, "a quarter of Iref for vc"),
        N("MNVC", "vc", "vc", "vss", "vss", "0.15u", "3u", 1, "long diode: vc 0.15 V above MN1C's Vgs"),
    ])
    place(s, 0, 100, "Input stage: AC-coupled, cascoded, self-biased", [
        C("CLIM", "g1", "in", "11.5e-6", "200 fF, bottom plate on the tank"),
        W("CWIN", "in", "1.5f", "bottom plate of CLIM"),
        W("CWG1", "g1", "0.5f", "wire"),
        P("MP1", "x1", "pb", "vdda", "vdda", "4u", "0.5u", 1, "load, 2 Iref (17 uA at tt)"),
        N("MN1C", "x1", "vc", "k1", "vss", "2u", "0.13u", 2, "cascode keeps Miller off g1"),
        N("MN1", "k1", "g1", "vss", "vss", "2u", "0.13u", 2, "input, near weak inversion"),
        P("MF1", "g1", "vss", "x1", "x1", "0.15u", "4u", 1, "self-bias: Vsg = Vgs of MN1"),
        N("MX1OFF", "x1", "enb", "vss", "vss", "0.15u", "0.13u", 1, "parks x1 low when off"),
        W("CWX1", "x1", "0.5f", "wire"),
    ])
    place(s, 0, 600, "Second stage: x1 against g1", [
        N("MN2A", "x2", "x1", "t2", "vss", "1u", "0.13u", 1, "pair, matched to MN2B"),
        N("MN2B", "d2", "g1", "t2", "vss", "1u", "0.13u", 1, "pair, matched to MN2A"),
        N("MT2", "t2", "nb", "vss", "vss", "5u", "0.5u", 1, "tail, triode at Vds near 40 mV: 9 to 18 uA"),
        P("MP2B", "d2", "d2", "vdda", "vdda", "1u", "0.26u", 1, "mirror diode"),
        P("MP2A", "x2", "d2", "vdda", "vdda", "1u", "0.26u", 1, "mirror output"),
        W("CWX2", "x2", "0.5f", "wire"),
    ])
    if not dummy:
        rail_stages(s, N, P, C, W)
    pulse = [
        P("MCD", "cd", "pb", "vdda", "vdda", "1u", "0.5u", 1, "charges CCD with Iref/2"),
        C("CCD", "cd", "vss", "11.5e-6", "200 fF: pulse of 22 to 44 ns"),
        N("MRD", "cd", "enb", "vss", "vss", "0.3u", "0.13u", 1, "clears CCD when off"),
        N("MIAN", "cdb", "cd", "vss", "vss", "0.3u", "0.13u", 1, "threshold"),
        P("MIAP", "cdb", "cd", "vdda", "vdda", "0.6u", "0.13u", 1, "threshold"),
        N("MPNA", "pn", "en", "np", "vss", "0.3u", "0.13u", 1, "NAND"),
        N("MPNB", "np", "cdb", "vss", "vss", "0.3u", "0.13u", 1, "NAND"),
        P("MPNC", "pn", "en", "vdda", "vdda", "0.3u", "0.13u", 1, "NAND"),
        P("MPND", "pn", "cdb", "vdda", "vdda", "0.3u", "0.13u", 1, "NAND"),
        N("MPIN", "p", "pn", "vss", "vss", "0.3u", "0.13u", 1, "pulse"),
        P("MPIP", "p", "pn", "vdda", "vdda", "0.6u", "0.13u", 1, "pulse"),
        N("MS1N", "x1", "p", "g1", "vss", "0.3u", "0.13u", 1, "shorts x1 to g1"),
        P("MS1P", "g1", "pn", "x1", "vdda", "0.3u", "0.13u", 1, "shorts x1 to g1"),
    ]
    if not dummy:
        pulse += [
            N("MS3N", "q3", "p", "g3", "vss", "0.3u", "0.13u", 1, "shorts q3 to g3"),
            P("MS3P", "g3", "pn", "q3", "vdda", "0.3u", "0.13u", 1, "shorts q3 to g3"),
        ]
    place(s, 1900, -400, "Start-up pulse: closes the bias loops for about 25 ns", pulse)
    place(s, 1900, 400, "g1 keeper when off", [
        P("MHP", "hold", "en", "vdda", "vdda", "0.15u", "40u", 1, "70 to 230 nA when off"),
        N("MHD", "hold", "hold", "vss", "vss", "16u", "0.5u", 1, "sets MH1 in weak inversion"),
        N("MHO", "hold", "en", "vss", "vss", "0.15u", "0.13u", 1, "MH1 off when on"),
        N("MH1", "g1", "hold", "x1", "vss", "0.15u", "1u", 1, "g1 to x1: 4 to 140 MOhm"),
    ])
    s.write(path, GENERATOR)


def rail_stages(s, N, P, C, W):
    place(s, 0, 1000, "Third stage: starved inverter biased from its replica", [
        P("MSW", "vsw", "pb", "vdda", "vdda", "4u", "0.5u", 1, "rail source: caps the third stage at 2 Iref"),
        C("CSW", "vsw", "vss", "12e-6", "216 fF rail decoupling"),
        C("C3", "g3", "x2", "4.5e-6", "30 fF, ten times the gate load"),
        P("MR3P", "g3", "vss", "q3", "q3", "0.15u", "1u", 1, "bias from the replica, high side"),
        N("MR3N", "q3", "vdda", "g3", "vss", "0.15u", "1u", 1, "bias from the replica, low side"),
        N("MN3R", "q3", "q3", "vss", "vss", "0.5u", "0.13u", 1, "replica of MN3"),
        P("MP3R", "q3", "q3", "vsw", "vsw", "1u", "0.13u", 1, "replica of MP3"),
        N("MN3", "x3", "g3", "vss", "vss", "0.5u", "0.13u", 1, "inverter"),
        P("MP3", "x3", "g3", "vsw", "vsw", "1u", "0.13u", 1, "inverter"),
    ])
    place(s, 0, 1500, "Output: NAND with en, then the driver", [
        N("MN4A", "x4", "x3", "n4", "vss", "0.6u", "0.13u", 1, "NAND"),
        N("MN4B", "n4", "en", "vss", "vss", "0.6u", "0.13u", 1, "NAND: x4 high when off"),
        P("MP4A", "x4", "x3", "vdda", "vdda", "0.6u", "0.13u", 1, "NAND"),
        P("MP4B", "x4", "en", "vdda", "vdda", "0.6u", "0.13u", 1, "NAND"),
        N("MN5", "out", "x4", "vss", "vss", "0.6u", "0.13u", 1, "drives a buf_1 and 5 fF"),
        P("MP5", "out", "x4", "vdda", "vdda", "1.2u", "0.13u", 1, "drives a buf_1 and 5 fF"),
        W("CWOUT", "out", "1f", "wire"),
    ])


def sf_out(path):
    s = Sheet()
    s.pins(-400, -400, [("ipin", "in"), ("opin", "out"), ("ipin", "nbias"), ("iopin", "vdda"), ("iopin", "vss")])
    N = lambda *a: (lambda name, x, y, *r: s.mos("nmos", name, x, y, *r), a)
    P = lambda *a: (lambda name, x, y, *r: s.mos("pmos", name, x, y, *r), a)
    C = lambda *a: (s.cmim, a)
    R = lambda *a: (s.rppd, a)
    W = lambda *a: (s.cpara, a)
    place(s, 0, -400, "Follower", [
        C("CS", "g", "in", "22e-6", "730 fF, bottom plate on the tank"),
        W("CWIN", "in", "4f", "bottom plate of CS"),
        N("MSF", "vdda", "g", "out", "vss", "20u", "0.13u", 4, "follower, 5u fingers"),
        N("MSK", "out", "nbf", "vss", "vss", "32u", "2u", 8, "sink, eight units (40 uA)"),
        W("CWOUT", "out", "2f", "wire"),
        R("RN", "nbias", "nbf", "96e-6", "50k: with MSK's gate, 5 MHz filter"),
    ])
    place(s, 0, 100, "Gate bias: replica follower over a headroom resistor", [
        N("MU", "pd", "nbf", "vss", "vss", "4u", "2u", 1, "one unit (5 uA)"),
        P("MPD", "pd", "pd", "vdda", "vdda", "8u", "2u", 1, "mirror diode"),
        P("MPM", "vb", "pd", "vdda", "vdda", "8u", "2u", 1, "pushes 5 uA into the replica"),
        N("MR", "vb", "vb", "vr", "vss", "5u", "0.13u", 1, "replica of one MSF finger"),
        R("RH", "vr", "vss", "120e-6", "62k: about 0.3 V for the sink"),
        C("CB", "vb", "vss", "12e-6", "216 fF keeps replica noise off g"),
        R("RG", "vb", "g", "96e-6", "50k: corner near 2 MHz with CS"),
    ])
    s.write(path, GENERATOR)


if __name__ == "__main__":
    out = sys.argv[1]
    limiter(f"{out}/limiter.sch")
    limiter(f"{out}/limiter_input.sch", dummy=True)
    symbol(f"{out}/limiter_input.sym", [("in", "in"), ("en", "in")], [], GENERATOR)
    sf_out(f"{out}/sf_out.sch")
