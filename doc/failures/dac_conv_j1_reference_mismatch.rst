dac_conv: the j1 reference's mismatch moves the oscillation-to-filter ratio
===========================================================================

Mismatch seed 7 at tt read an oscillation-to-filter ratio 1.1 to 1.6 % under the nominal one at
codes 0, 32 and 63, where the other seven seeds stayed within 0.9 % (model bench, CI run of 64c1c98,
extracted core). We traced it with ``make mismatch-split`` (``tools/mismatch_split.py``), which
reruns the seed's filter-mode AC and oscillation staircase with the MOS mismatch kept on one block,
or one device, at a time and every other MOS device put back to its nominal threshold and mobility.
The passives keep their mismatch in every run, and the run with no MOS device mismatched shows
their share.

.. list-table:: Seed 7 at tt, ratio moved from the run with no MOS mismatch, codes 0, 32 and 63 (extracted core)
   :header-rows: 1

   * - MOS mismatch kept on
     - Circuit of ca4f967
     - Circuit of f0ec020
   * - every device
     - -1.64, -1.29, -1.15 %
     - -1.48, -1.14, -0.95 %
   * - dac_conv
     - -1.38, -1.02, -0.84 %
     - -1.30, -1.05, -0.83 %
   * - MD1 of dac_conv alone
     - -1.22, -0.94, -0.77 %
     - -1.24, -1.00, -0.80 %
   * - neg_gm
     - -0.33, -0.26, -0.21 %
     - -0.14, -0.11, -0.11 %
   * - every other block
     - within 0.11 %
     - within 0.05 %

The passives moved the ratio by less than 0.01 %. MD1 is the diode of the j1 line, which the
inductors' J1 and the neg_gm tails mirror. The line to the PMOS sources of neg_gm and to J2 comes
from MD2. A threshold error of MD1 therefore scales J1 and the tails against J2 and the sources. In
filter mode that moves gm2 and with it the centre; in calibration the tails' share of the same error
is taken from M1, so the oscillation moves far less. In design decks on the extracted core of
f0ec020 at tt (nominal devices, MD1's threshold shifted by alter), +0.8 mV on MD1 raised the
filter-mode centre by 0.35 % and lowered the oscillation by 0.15 %, a ratio 0.49, 0.41 and 0.33 %
lower at codes 0, 32 and 63. Seed 7 draws +1.91 mV for MD1 (12u/1u, two fingers, one draw), 1.7
times the kit's sigma of 1.13 mV for that area. One sigma of MD1 alone thus spreads the ratio by
about 0.55 to 0.7 % at code 0, which is most of the plan's 1 % budget for the whole spread.

Not fixed. The f0ec020 redesign doubled MD1's width and current for the line's settling, which left
its sigma in current at about the same value. Halving it needs four times the area at the same
current density, so either four times the reference current (about 16 uW at code 32, which the
power row cannot spare) or a longer channel for MD1 together with every mirror of the j1 line (J1
in the drawn core and the neg_gm tails). The lasting fix is to take the PMOS sources of neg_gm from
the tails' own line, so that the line's error scales the tails and their sources alike and leaves M1
alone in both modes. That changes neg_gm, dac_conv and the core's layout, and is listed in
``signoff/pending`` (ratio-spread).
