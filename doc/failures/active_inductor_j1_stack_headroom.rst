active_inductor: J1C leaves saturation at code 63
=================================================

fmode's smallest headroom margin_mv (vds - vdsat over M1, M2, J1C and J2 of both inductors at codes
0, 32 and 63) read -35.7 mV at slow and -7.7 mV at fast in the CI run of 8acb9cc. Printing each
device of the same deck (extracted core of b536aa7) shows that it is J1C at code 63 at both
corners. At slow J1C reads +30, +4 and -36 mV at codes 0, 32 and 63, while J1 under it reads -43,
-8 and +26 mV. M1, M2 and J2 keep 62 mV or more.

The stack has no room to spare. n1 sits at M1's Vgs, 0.28 V at code 0 and about 0.39 V at code 63
at slow, and J1 and J1C need about 0.30 and 0.40 V there. j1c, a diode (MD3) fed from the DAC,
rises faster with the code than M1's Vgs does, so J1 gets the room at the top codes and J1C at the
bottom ones.

First attempts, on the schematic at slow (operating points of design decks derived from fmode):

1. MD3 widened to 3u/2u to lower j1c: J1C keeps 38 mV or more at every code, but J1 falls to
   -89, -70 and -49 mV.
2. J1, J1C, MD1, MD1C and the neg_gm tails TA and CA at twice their width, so the mirror ratios
   hold and the density halves: the stack gains 20 to 60 mV in all, and MD3 then sets the split
   (2u/2u: J1 -1 to +106 mV, J1C +7 to -58 mV; 4u/2u: J1 -72 to -13 mV, J1C +76 to +64 mV).
3. As 2 with MD3 at 8u/2u: J1C +134 mV and more, J1 -134 mV and less, and M1 moves 7 % between
   the modes.

At the trim code the J1 cascode gives only 1.8 of g(n1)'s 10.2 uS at slow
(``calib_ratio_tails_triode.rst``), and 8.5 uS are M2's drain conductance.

Longer M2 and a single J1
-------------------------

Two more levers were run in design decks: the schematic with the wiring of the extracted core of
64c1c98 added as lumped capacitors (62 fF on each tank node, 32.5 fF on n1, 7.5 fF on J1's drain,
29 and 26 fF on sa and sb). On the design as it stood these decks read the filter-mode centre within
0.5 % of fmode at tt and g(n1) 8.3 to 9.8 uS at code 32 (the replica sum that fmode prints).

.. list-table:: Design decks, code 32 unless noted
   :header-rows: 1

   * - Attempt
     - g(n1) (uS)
     - Smallest margin (mV)
     - Q at code 32
   * - as it stood, M2 20u/0.3u
     - 8.3 (slow), 8.8 (tt)
     - -36 (J1C, slow, code 63)
     - 3.0 (slow), 3.1 (tt)
   * - 4. M2 24u/0.5u, tank cmim 23.5u
     - 6.1 (slow), 6.4 (tt)
     - -37 (J1C, slow, code 63)
     - 3.7 (slow), 3.9 (tt)
   * - 4. M2 40u/0.8u, tank cmim 22u
     - 4.9 (slow), 5.1 (tt)
     - -36 (J1C, slow, code 63)
     - 7.5 (slow), 10.2 (tt)
   * - 5. J1 one 36u/4u device on a line of its own, no J1C
     - 13.6 (slow), 15.0 (tt), 16.9 (fast)
     - +61 (J2, slow, code 63); J1 +130 or more
     - 2.6 (slow), 2.7 (tt)

A longer M2 does lower g(n1), but its gate capacitance hangs on the tank and its delay lifts Q:
at 0.8u Q runs to 7 and more. A single J1 frees the stack, but at 0.28 to 0.4 V an NMOS of this kit
keeps a drain conductance of 4 uS or more even at 8u length (one device at 19 uA, slow, swept in
length and width), so g(n1) rose by half. Neither lever alone meets the aims.

Fix
---

The kept design makes room for the cascode instead. M1 is 10u/0.2u: the short channel's higher
threshold lifts n1 by about 0.1 V at every code while gm1 stays, and its gate capacitance falls, so
the n1 cmim grows to 7.2u x 7.2u. The j1 family (J1, J1C, MD1, MD1C, TA, CA) runs at half its former
density, J1C and MD1C at 1u like J1, and MD3 (5.5u/4u) is fed Ib plus a constant 1.75 units (MC5),
which places J1's drain between the two saturation edges at every corner and code. The j2 family
(J2, MD2, MC2, MC3, PA) is twice as wide, and vbp rises to about 0.14 V, so that M2 stays saturated
over the higher n1 while J2 and the neg_gm sources keep their headroom. M2 is 32u/0.5u, which cuts
its drain conductance by about a third without the lag of longer devices, and the tank cmim is
22.2u x 22.2u to hold the frequency plan with M2's larger gate.

fmode on the extracted core then reads, against the CI run of 64c1c98:

.. list-table:: fmode, extracted core, signoff sim at each corner on f0ec020
   :header-rows: 1

   * - Corner
     - margin_mv, before / after
     - gn1_us, before / after
     - m1_shift_pct, before / after
   * - tt
     - 2.0 / 47.3
     - 8.2 / 7.9
     - 2.04 / 1.86
   * - slow
     - -35.7 / 38.5
     - 10.2 / 10.1
     - 1.05 / 0.95
   * - fast
     - -7.7 / 46.1
     - 7.3 / 6.6
     - 2.47 / 2.72
   * - slow_cold
     - – / 27.3
     - 9.4 / 11.1
     - 4.09 / 2.11

margin_mv now covers J1 as well as J1C, M1, M2 and J2, and holds 27 mV or more at every corner.
g(n1) stays over 6 uS except at fast. With vbp near 0.17 V it read 5.9 to 9.3 uS, but the tank
then sat higher at slow, where the PMOS sources of neg_gm gave 1 to 2 % less than the tails and the
ratio at the kept code at slow fell 0.75 % under tt's (fmode and model bench, extracted core of an
intermediate build that was not committed).
vbp was kept at the level that holds the ratio (``neg_gm_tail_balance.rst``), and gn1-loss stays
in signoff/pending with the figures above.

The model bench (same commit, every corner) reads the oscillation-to-filter ratio at the kept codes
as 0.9766, 0.9781, 0.9800 and 0.9753 at tt, slow, fast and slow_cold, within 0.34 % of tt's, and
within 0.94 % of it at codes 0, 32 and 63; the CI run of 64c1c98 read about 0.3 % and 0.7 %. The
target counts follow tt's ratio at code 32, 0.9767: 313 for 64 cycles and 1250 for 256. With them
calib at tt kept code 32 (198.8 MHz, 0.6 % low, ratio 0.978, done after 11.44 us), and the model
bench kept codes 32, 42, 22 and 43 with centre errors of 0.58, 0.51, 0.29 and 0.28 %.
