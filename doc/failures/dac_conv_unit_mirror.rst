dac_conv: a longer unit mirror did not remove its corner error
=============================================================

MR3, which copies the unit current into the unit diode MR4, carried 5 % more than MR2 at slow and
20 % more at fast (operating points at slow and fast, design decks, schematic). Making MR2 and MR3
16u/8u in place of 4u/2u, to cut channel-length modulation, left 5 % and 15 %. The error came
from barrier lowering between a diode at its own gate voltage and a drain near the supply.

Both now work under cascodes on vc (MR2C and MR3C), so their drains sit at one voltage. With 8u/0.5u
cascodes the two still differed by 3 % at slow and 7 % at fast, because the cascodes saw different
drain voltages themselves and MR2 and MR3 run near triode. 16u/2u cascodes bring this to 1 % and 2 %.
