neg_gm: M1's current follows the tails' imbalance in calibration
=================================================================

fmode's m1_shift_pct is 0.58 % at tt, 0.49 % at fast, 1.06 % at slow and 2.58 % at slow_cold (CI
run of 8acb9cc), against the plan's 0.5 %. The tank is a low impedance at DC, so whatever a PMOS
source and its NMOS tail fail to cancel flows through M1. The operating points bear that out to a
few nanoamperes (schematic, design deck derived from fmode):

.. list-table::
   :header-rows: 1

   * - Corner, code
     - Sources (uA)
     - Tails (uA)
     - M1 moves (uA)
     - Device out of saturation in calibration
   * - slow, 0
     - 16.46
     - 16.33
     - +0.14
     - TA (-45 mV)
   * - slow, 32
     - 38.63
     - 38.37
     - +0.27
     - QA (-96 mV), CA (-61 mV), TA (-16 mV)
   * - slow, 63
     - 78.84
     - 79.89
     - -1.04
     - QA (-198 mV), CA (-135 mV), PA (-50 mV), TA (-9 mV)
   * - slow_cold, 0
     - 12.30
     - 11.90
     - +0.40
     - TA (-55 mV)

Each source and tail copies its reference at the reference's drain voltage only while its cascode
is saturated. Where a cascode or the device under it is in triode, the copy depends on the tank's
DC level, and the P and N sides do not follow it alike. The headroom that is missing is the same as
in ``calib_ratio_tails_triode.rst``.

Attempts, M1's move at codes 0, 32 and 63 at slow (schematic):

1. The tails and sources at two thirds of their width: +0.34, +0.24 and -1.08 %. The imbalance at
   code 63 stays about 1 uA because the density, and with it the triode, is unchanged.
2. The NMOS mirror family (MD1, MD1C, J1, J1C, TA, CA) at twice its width: 0.16, 0.33 and
   1.25 % (magnitudes, as fmode prints them). With MD3 at 4u/2u as well: 0.67, 0.46 and 2.56 %.
3. MD3 alone at 3u/2u, which lowers j1c and with it TA's drain: +1.87, +1.49 and -0.98 %.

No attempt brings every code under 0.5 %, and the tails cannot carry less current (two units
gave no start-up at code 63 at slow, ``neg_gm_two_unit_tails.rst``). m1-shift stays in
signoff/pending.

The ratio fix of ``calib_ratio_tails_triode.rst`` turned QA into a switch, so PA now copies its
reference at the tank's drain voltage. At 18u it gave 2 to 8 % more than the tails, and M1 moved
1.6 to 6.1 % (operating points on the schematic, all four corners), so it is 17.55u, 2.5 % under three units, which centres
the balance at mid codes. Turning the tail cascodes CA and CB into switches as well was tried and
dropped: TA at the pair's source voltage then gave 1 to 20 % more than the sources,
and M1 moved up to 17 %. fmode on the
extracted core (CI run of 64c1c98) then reads:

.. list-table:: M1's move between the modes (%)
   :header-rows: 1

   * - Corner
     - Code 0
     - Code 32
     - Code 63
   * - tt
     - 2.04
     - 0.34
     - 0.46
   * - slow
     - 1.05
     - 0.18
     - 0.42
   * - slow_cold
     - 4.09
     - 1.25
     - 0.41
   * - fast
     - 2.47
     - 0.65
     - 0.48

At code 63 every corner is now under 0.5 %, and at code 32 two of four. At code 0 the sources give
more than the tails, where TA is in triode (-36 to -55 mV, operating points on the schematic)
and PA is saturated.
The ratio, which this figure was meant to protect, stays within 0.7 % of tt at codes 0, 32 and 63
at every corner. m1-shift stays in signoff/pending with these figures.

The headroom change of ``active_inductor_j1_stack_headroom.rst`` doubled the width of both families
and raised the tank by about 50 mV. With PA at three j2 units and CA at 0.5u, the tails then gave
0.8 to 1.4 % more than the sources at codes 32 and 42 at slow and the sources 0.4 to 2 % more than
the tails at the other corners (operating points, design decks with lumped wiring). The
calibration ran M1 about 2 % lower at slow than at tt, and the model bench read the ratio at the
kept code at slow 0.75 % under tt's. Two changes moved the corners together: CA now has MD1C's
length (1u), so TA's drain sits at MD1's, and vbp came down to about 0.14 V. PA was then trimmed to
35.6u, 1 % under three units. fmode on the extracted core of f0ec020 reads:

.. list-table:: M1's move between the modes, largest of codes 0, 32 and 63 (%)
   :header-rows: 1

   * - Corner
     - CI run of 64c1c98
     - Now
   * - tt
     - 2.04
     - 1.86
   * - slow
     - 1.05
     - 0.95
   * - slow_cold
     - 4.09
     - 2.11
   * - fast
     - 2.47
     - 2.72

The largest moves are still at code 0, where the cascode CA sits just out of saturation in
calibration (-8 to -12 mV at tt and slow_cold, with TA at +19 to +43 mV; design decks). m1-shift
stays in signoff/pending.
