neg_gm: tails at two units had no start-up margin
=================================================

The tails and PMOS sources were cut from four units of the j lines to two, so that they carry about
50 uA a side at code 63 where the raised range puts Ib near 28 uA. The start-up margin (the pair's
conductance -1/(2/gm + 1/g(deg)) over the conductance the tank needs where its susceptance is zero,
operating point in calibration before any swing) then read 0.76 at code 63 at slow, where the first
cut read 1.22 (design decks, schematic). Widening the degeneration device MDEG from 16u to 32u
raised it to 1.03.

Code 0 was worse. The spread deck at slow (schematic, design build) saw the kicked oscillation at
code 0 die away from 7.9 mV to 1.5 mV a side in 900 ns, and the margin at code 0 read 0.99: 11 uA a
side gives the pair only about 260 uS in weak inversion, against the tank's 134 uS differential.

The tails are now three units (about 16 uA at code 0 and 80 uA at code 63 at slow), which gives a
margin of 1.37 at code 0 at slow. MDEG stays at 32u. The current at code 63 is over the 50 uA first
aimed at, because the tails follow Ib, which spans about five times over the codes.
