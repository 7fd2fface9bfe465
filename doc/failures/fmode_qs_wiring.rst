fmode: the Qs print added the n1 wiring of an older layout
===========================================================

fmode's qs = w C1 / g(n1) took C1 as the cmim replica, M1's cgg from its replica and a constant
for n1's wiring on the extracted core: 34.8 fF, the xlp_n1 total of the layout of d325881. The
layout of 64c1c98 has 31.2 fF there, so qs read about 3 % high, and every redraw would have needed
the constant copied by hand. The sum also left out the junctions and overlaps of M2 and J1C on n1.

C1 is now measured. After the operating point at the trim code, a unit AC current goes into n1 of
xlp at the filter-mode centre while the tank node and vbp are held at AC ground by two capacitors
that are switched in only for this run, and C1 is the imaginary part of the admittance over w. vbp
is held because the differential signal leaves it still; a current into one side alone moved it
through M2's gate and read about 5 uS of extra loss. The current goes into whichever of the two
names of n1 exists, the schematic's or the extraction's. With vbp held, the real part at 100 MHz
matched the replica sum of g(n1) (8.8 uS at code 32 at tt, design deck on the schematic of
64c1c98 with lumped wiring), so g(n1) stays the replica sum.

On that design deck the measured C1 was 138 fF at code 32 against about 102 fF from the old sum.
On the extracted core of f0ec020 fmode reads c1_ff of 162, 172, 154 and 171 fF at tt, slow, fast
and slow_cold, and qs of 25.6, 21.3, 29.1 and 19.4.
