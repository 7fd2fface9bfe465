bias_dac: the tuning range does not follow the corners
======================================================

The plan assumes the oscillation frequency at one code moves by about 1.35 from the slow to the fast
corner. On the schematic, in the CI run of 7773e57, the dacsweep bench gives 92.9 to 215.3 MHz at slow, 120.6 to 304.5 MHz at
tt and 154.0 to 409.7 MHz at fast: 1.66 times from slow to fast at code 0 and 1.90 times at code 63.
The top of the range misses the 250 MHz limit at slow and slow_cold, and passes the 400 MHz ceiling
at fast. Since 250 MHz at slow would need at most 1.6 times to stay under 400 MHz at fast, no shift
of the range alone meets both rows.

Operating points of the whole circuit at slow, fast and with one factor moved from tt (design decks,
schematic of d47c23f) separate the causes. The reference itself behaves: its unit current follows
UT/R within about 7 % over the corners, and at tt the converter's exponent stays at 2.22 to 2.28 UT from 0 to
85 C. Two mirrors in dac_conv do not:

- MB had its drain on j2, 0.4 to 0.5 V above MA's, so drain-induced barrier lowering gave Ib = 2.2
  times I0 at code 0 at slow and 2.8 times at fast. This alone made code 0 move 1.26 times in current
  where the reference moved 0.99 times.
- MR3 copied the unit current with its drain at pu, far above MR2's, and gave 5 % more than MR2 at
  slow and 20 % more at fast. A longer MR2 and MR3 (16u/8u) left this at 5 % and 15 %, so it is
  drain-induced lowering of the barrier in the cascode-free pair, not channel-length modulation.

MA, MB, MR2 and MR3 now sit under cascodes whose gate vc is a diode fed from pbias. MR2C and MR3C
are 2 um long, since with 0.5 um cascodes the difference was still 7 % at fast. In the same design
decks the filter-mode centre (AC) then moves 1.39 times from slow to fast at code 0 and 1.43 times at
code 63, and Ib at code 0 is within 2 % between slow and fast.

The one-factor table of d47c23f (doc/spread.md) agrees: the supply alone moved code 63 by 1.24 and
the process by 1.18, while temperature moved it by 1.07.

With these cascodes, I0 raised to about 3.5 uA, RX at 3.3 kOhm and the J1 cascode (e2e40f3), the
spread deck (schematic) gives 96.8, 167.2 and 256.0 MHz at codes 0, 32 and 63 at slow, 114.4, 202.8
and 313.2 MHz at tt, 99.9, 176.1 and 269.9 MHz at slow_cold, and 135.1, 239.3 and 374.2 MHz at
fast: 1.40 times from slow to fast at code 0
and 1.46 times at code 63, with a span of 2.65 to 2.77. dacsweep has not been run on this design. Code 63 at slow is 4 MHz under the 260 MHz
aimed at, and a 5 % higher I0 should close it while code 63 at fast stays near 385 MHz. The rest of
the spread is the kit's passives, the reference's unit current at ss and ff, and the gyrator's
moderate inversion.
