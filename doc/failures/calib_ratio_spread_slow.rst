calib: the search lands 3.05 % high at slow
===========================================

In the CI run of 7773e57 (schematic) the search kept code 53 at slow, whose filter-mode centre is
206.1 MHz, 3.05 % above 200 MHz; fmode's trim search puts the code nearest 200 MHz at 50. The one
target count assumes the oscillation-to-filter ratio of tt, 0.966; design runs at slow at code 52
gave 191.3 MHz oscillating and 203.5 MHz filtering, about 0.94. In the same CI run M1's current
moves 2.13 % between the modes at slow and 2.80 % at slow_cold, against 0.21 % at tt.

Not fixed yet: main stands in signoff/pending. Whether M1's shift sets the ratio is not measured;
the next step is a run that holds M1's current equal in both modes at slow.

The ratio was then measured at codes 0, 32 and 63 with the spread deck (oscillation) over the AC
peak in filter mode at the same code (design decks, schematic). On d47c23f it read 0.963, 0.966 and
0.958 at tt and 0.963, 0.958 and 0.928 at slow. After the range work of e2e40f3 (J1 cascoded, so g(n1)
is 8.4 uS at the trim code at tt and Qs 15 in fmode) it reads 0.982, 0.980 and 0.956 at tt and 0.980,
0.964 and 0.944 at slow, so slow stays 0.3 %, 1.6 % and 1.2 % under tt. M1 now moves 0.58 % between
the modes at tt and 1.06 % at slow (fmode, schematic). The ratio still falls with the code, because
M2's drain conductance sets g(n1) at the upper codes. A longer M2 is the next step; it was drawn but
not run.
