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

Attempts, on the schematic at slow (operating points of design decks derived from fmode):

1. MD3 widened to 3u/2u to lower j1c: J1C keeps 38 mV or more at every code, but J1 falls to
   -89, -70 and -49 mV.
2. J1, J1C, MD1, MD1C and the neg_gm tails TA and CA at twice their width, so the mirror ratios
   hold and the density halves: the stack gains 20 to 60 mV in all, and MD3 then sets the split
   (2u/2u: J1 -1 to +106 mV, J1C +7 to -58 mV; 4u/2u: J1 -72 to -13 mV, J1C +76 to +64 mV).
3. As 2 with MD3 at 8u/2u: J1C +134 mV and more, J1 -134 mV and less, and M1 moves 7 % between
   the modes.

At the trim code the J1 cascode gives only 1.8 of g(n1)'s 10.2 uS at slow
(``calib_ratio_tails_triode.rst``). Keeping J1C saturated by putting J1 into triode raises g(n1)
(9.4 uS at attempt 2 with MD3 at 4u/2u, against 7.9 uS, schematic at the trim code), and with MD3
alone (attempt 1) the model bench's ratio at slow did not improve. The design is left as it is, and
margin_mv stays in signoff/pending (m1-shift) with its figures.
