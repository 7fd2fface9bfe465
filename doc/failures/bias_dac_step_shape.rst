bias_dac: the largest frequency step, from the converter's shape and its carries
==============================================================================

dac_step (dacsweep's step_max_pct, at most 2.5 %) read 2.12 % at tt and 2.33 % at slow_cold in the
CI run of 64c1c98, and 2.07 to 2.24 % over the eight seeds, against a mean step of about 1.6 %.
The step at tt fell from about 2.0 % at the lowest codes to 1.3 % at code 60, and every step that
clears bit 0 into a higher bit stood above its neighbours: 1.99 against 1.75 % from code 1 to 2,
2.12 % from 3 to 4, 2.05 % from 15 to 16 (dacsweep, tt, extracted core, rerun on ca4f967).

Two causes were separated.

The shape is static. The filter-mode centre from AC at all 64 codes (design deck: schematic with
the extracted wiring of 64c1c98 as lumped capacitors) falls smoothly from a 1.98 % step at code 0
to 1.30 % at code 62 with no sign of a carry. Of that fall, the converter gives about a factor of
0.82: its output current steps 2.82 % at code 0 and 2.32 % at code 62, because MB moves from weak
into moderate inversion. The gyrator gives the rest, as gm1 and gm2 grow more slowly than their
currents.

The carries are dynamic. At DC the voltage on sx steps 0.85 mV at every code within 0.5 %. In a
filter-mode transient with the code stepped every 80 ns like dacsweep's, j2 was still 35 % of a
step away from its final value 24 ns after the edge, where dacsweep starts to read, and j1 more
(the j2 diode at Ib drives the gates of both J2s and both PAs, about 20 ns). Each steering
switch's gate edge also kicks charge into sx: a bit that turns on pulls sx down, one that turns off
pushes it up. At a carry more switches turn off than on, so the slow lines start ahead and the step
reads large, and a step that only sets bit 0 reads small. Averaged over dacsweep's window the j1
and j2 currents misread the step by -5 to +6 % of itself, carries high (same design deck).

Fix:

- The steering switches are 0.7u wide for every bit (they were 1u to 4u). 0.7u is the narrowest
  that the core's wiring scheme draws without DRC errors; at 0.3u and 0.5u it left metal2 notches.
- MB is twice MA, so the j2 diode carries 2 Ib and settles about twice as fast for Ib more current.
  The j1 reference stays at Ib: at 2 Ib as well the filter-mode power reached 439 uW at tt against
  450 uW (power bench, an intermediate build that was not committed); it is now 423 uW.
- An NMOS copy of half a unit (MP, cascoded by MPC) adds a constant pedestal to the j2 diode,
  which lifts code 0 and evens out the low codes' steps.
- MF returns 1/24 of the j2 diode's current into sx. The loop gain of this positive feedback
  grows with Ib, to about a fifth at code 63 (sx steps 0.79 mV at code 0 and 0.95 mV at code 62, design deck at tt), so the exponent grows with the code against the
  gyrator's compression. The loop gain depends only on Ib over the unit current and on RX times
  the unit current over UT, which the PTAT reference holds at every corner.
- RX is 5.5u long (about 2.9 kOhm), which sets the span.

In the design deck the misread steps fell to -4 to +4 % of a step, and the static steps at tt to
1.55 to 1.60 %.

.. list-table:: dacsweep, extracted core, signoff sim on f0ec020
   :header-rows: 1

   * - Corner
     - step_max_pct (step_code), before
     - step_max_pct (step_code), now
     - fmin_mhz / fmax_mhz, now
   * - tt
     - 2.121 (3)
     - 1.741 (47)
     - 118.1 / 319.5
   * - slow
     - 2.133
     - 1.807 (31)
     - 102.4 / 268.0
   * - fast
     - 2.036
     - 1.735 (59)
     - 138.8 / 381.1
   * - slow_cold
     - 2.332 (15)
     - 1.889 (31)
     - 101.3 / 264.9

Over the eight mismatch seeds at tt (same commit) step_max_pct reads 1.75 to 1.98 %, fmin_mhz 116.9
to 120.8 and fmax_mhz 312.9 to 335.3.

The carries still read 0.15 to 0.35 % above their neighbours in the oscillating bench, and the step
after each large carry reads about as much under (at slow_cold 1.89 % from code 31 to 32, then
1.15 %), so the frequency at a carry code is still read before it has settled. The design decks
trace part of this to the bias lines; the rest, presumably in the loop around the tank, was not
run down. The worst step keeps 0.2 % or more to the 2.1 % aimed at.
