limiter: g1 floated on leakage in filter mode, so the op fell back at slow_cold
================================================================================

At slow_cold ngspice's first operating point failed gmin and source stepping and fell back to its
transient op in fmode, noise and thd, and at 6 of the 64 codes of the model bench's filter-mode
AC. The deck reduced to the top at slow_cold with filter_env's sources, one op per code, showed the
same count (codes 0, 8, 32, 53, 55 and 57 in filter mode, none in calibration). Dynamic gmin
stepping got down to 1e-12 and failed only on the last step without gmin.

The node is g1, the input gate of the limiter and of its dummy on tn. With en low, MX1OFF parks x1
at ground, but MF1 has its gate on vss, so it is off with both ends near ground and g1 does not
follow x1. Nothing else conducts there: MS1N and MS1P are open, and the gate current of MS1P (pn
at vdda, about 40 fA) pulls g1 up against the leakage of MF1 and MS1N. The DC conductance at g1 was
4.3e-12 S (AC at 1 uHz, code 40), about gmin, and g1 sat at 24 mV at tt, 39 mV at fast and 0.1 to
0.32 V at slow_cold. The transient op does not settle it either, because the time constant is
close to a millisecond.

A 1 TOhm resistor from g1 to ground, in the limiter or in the dummy, made all 64 ops converge. The
same resistor on g3, q3 and vsw gave 17 fallbacks, and on the neg_gm sources sa and sb it gave 5.
At 100 TOhm there were still 6. Two plain switches were tried and dropped. A switch from g1 to x1
puts CLIM on the tank through its own resistance, and an ideal 100 kOhm there took 1.7 % off the
filter Q. A switch across CLIM holds g1 at the tank's level, where MF1 conducts 80 nA into x1 and
the filter centre moved down by 0.19 %.

Fix: with en low a weak-inversion keeper MH1 (0.15u x 1u) ties g1 to x1. Its gate hold comes from
the diode MHD, fed 70 to 230 nA through MHP, and MHO grounds hold with en high, so MH1 is off in
calibration. The keeper gives g1 7 nS at slow_cold and 220 nS at fast, and g1 now sits within
25 uV of x1. At code 38 at slow_cold the filter centre moved by one step of the 27.5 kHz grid
(201.23 to 201.21 MHz) and Q from 3.1031 to 3.1030. All 64 filter-mode ops at slow_cold converge
without the fallback (design deck of the top, extracted core of b536aa7 with the keeper added).

The keeper's bias is the limiter's whole current in filter mode now: the limiter bench
(`signoff sim`, schematic limiter, netlists of 64c1c98) reads i_off_na 143 nA at tt and 228 nA at
fast, against 0.14 and 1.08 nA before (b536aa7). The bench's first cycles at fast start from a
different g1, so its hi and lo spans widen (hi from 0.86 V), but t_valid_ns is unchanged at
35.7 ns.
