calib: the ratio at slow falls with the tails out of saturation
================================================================

The oscillation-to-filter ratio at slow falls away from tt's above about code 18 (model bench,
extracted core, runs of b536aa7: 0.978 at code 18, 0.971 at 27 and 0.959 at 41, where tt reads
0.982, 0.981 and 0.976). We split it into its linear parts with design decks derived from fmode on
the extracted core of b536aa7: the filter-mode AC peak (fpk), the zero of the tank's reactance
between tp and tn in filter mode (fz0), and the same zero at the calibration operating point with
each of the four switched parts turned on alone or left out (the neg_gm tails and sources, amp_reg,
the input switches, the limiter).

.. list-table:: Code 32, extracted core, linear AC at the operating point of each mode
   :header-rows: 1

   * - Corner
     - fz0 / fpk (loss at n1)
     - All switched parts on
     - Tails and sources, taken out of that
   * - tt
     - 0.9926
     - -1.45 %
     - -0.31 %
   * - slow
     - 0.9916
     - -2.76 %
     - -1.66 %
   * - slow_cold
     - 0.9923
     - -1.33 %
     - -0.19 %
   * - fast
     - 0.9930
     - -1.51 %
     - -0.37 %

The loss at n1 lowers the ratio by 0.7 to 1.1 % at every corner and code, and moves by at most
0.3 % between corners, so g(n1) does not set the spread. Of g(n1) itself, 8.5 of 10.2 uS at slow are
M2's drain conductance and 1.8 uS the J1 cascode. The spread comes from the tails and PMOS sources of
neg_gm. In calibration at code 32 at slow the cascodes are out of saturation (CA -61 mV and QA
-96 mV from vds - vdsat, TA -16 mV; operating points, schematic), where at slow_cold they sit at
the edge (-2 mV). A cascode in triode hangs its channel capacitance on the tank (QA) or on the
pair's source (CA), and only in calibration. At code 63 the tails' part is -2.9 to -3.6 % at tt,
slow and slow_cold, and at slow and slow_cold both cascodes are out of saturation there, which is
why the ratio falls with the code at every corner.

The headroom is not there at 1.08 V. The tank sits at 0.64 V at code 32 and 0.69 V at code 63
(n1 at M1's Vgs plus M2's), which leaves 0.44 and 0.39 V for a PMOS source and its cascode carrying
38 and 79 uA, and the tails cannot be made smaller because two DAC units instead of three gave no
start-up at code 63 at slow (``neg_gm_two_unit_tails.rst``).

Attempts, each a model bench at slow on the schematic (ratio at codes 0, 32 and 63, against 0.975,
0.959 and 0.938 for the schematic as it stands):

1. J1C kept in saturation by a wider MD3 (3u/2u), which lowers j1c: 0.974, 0.958 and 0.936. J1
   goes into triode instead and g(n1) rises.
2. Tails and sources at two thirds of their width (about 53 uA a side at code 63, the plan's
   figure): 0.978, 0.950 and 0.946. The density is unchanged, so the cascodes stay in triode.
3. Both: 0.977, 0.961 and 0.944.

Two more were run as linear AC on design decks. Keeping the preamplifier's first stage biased in
filter mode removes its input capacitance from the switched parts and lifts the calibration term at
code 32 by 1.0 to 1.3 % at tt, slow and slow_cold and by 0.2 % at fast, but leaves slow 1.0 % under
tt (extracted core). Moving the tail and source switches to the rails, with the current sources on
the tank and pair nodes, brought the spread of the code-32 term over the corners from 1.5 to 0.8 %
but moved the code-0 term from about -1 % to -5.1 to -7.4 %, 2.3 % apart (schematic). Neither was
kept.

Fix: the PMOS cascode was the larger part, so QA and QB are no longer cascodes but switches,
18u/0.13u with their gates on enb, hard on in calibration. A switch in deep triode has nearly the
same channel capacitance at every corner, where a cascode on the edge of saturation does not. PA
then works at the tank's drain voltage like J2, and its output conductance gives about 2.5 % more
current than its reference at mid codes, so PA is 17.55u instead of 18u. The cascode gate switches
PG1 to PG3 went with it, and so did the j2c line into the core. The NMOS tails keep their cascodes
(CA at -61 mV at code 32 at slow matters far less, by the linear runs).

The model bench on the extracted core (CI run of 64c1c98) then reads:

.. list-table::
   :header-rows: 1

   * - Corner
     - Ratio at codes 0, 32, 63
     - Ratio at fmode's trim code
   * - tt
     - 0.980, 0.973, 0.970
     - 0.973 (code 29)
   * - slow
     - 0.975, 0.972, 0.971
     - 0.971 (code 40)
   * - slow_cold
     - 0.986, 0.977, 0.972
     - 0.976 (code 37)
   * - fast
     - 0.983, 0.973, 0.969
     - 0.976 (code 20)

At codes 0, 32 and 63 every corner is within 0.7 % of tt, and where the corners trim within 0.3 %.
The ratio at tt fell from 0.980 to 0.973, so the target counts are now 311 (64 cycles) and 1245
(256 cycles). With them the model bench keeps codes 29, 40, 37 and 20 and reads centre errors of
0.38, 0.59, 0.29 and 0.69 % at tt, slow, slow_cold and fast, where the slow corner read 1.47 %
before. M1's move between the modes grew instead (``neg_gm_tail_balance.rst``).

In the CI run of 64c1c98 calib kept codes 29, 40, 20 and 37 with ratios of 0.974, 0.971, 0.976 and
0.976 and main at 0.4, 0.6, 0.7 and 0.3 %. Over the eight mismatch seeds at tt the model bench
reads the ratio within 0.9 % of the nominal one for seven seeds, but seed 7 is 1.1 to 1.6 % under
it at codes 0, 32 and 63 and its centre error is 2.10 %, where the same seeds read 0.04 to 1.02 %
in the run of 8acb9cc. Which device's mismatch moves seed 7 has not been run down; ratio-spread
stays in signoff/pending for it.
