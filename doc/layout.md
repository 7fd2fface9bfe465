# Layout of the resonator core

The core (spice/core.spice: both active inductors, neg_gm and the DAC unit array with its steering
switches) is drawn by one batch Magic run of `layout/core.tcl`. Every transistor and both MIM
capacitors come from the kit's Magic device generators, each transistor in its own guard ring, and
the script adds only metal and vias. `make layout` writes build/layout/core.gds (with core.mag and
the device cells beside it), and `make doc/core_layout.png` draws the picture below from that GDS
with KLayout (`tools/plot_layout.py`).

![core layout](core_layout.png)

## Floorplan

The rows run from top to bottom as follows, each centred on the line between the two halves.

| Row | Contents |
|---|---|
| 1 | the two 7.2u x 7.2u MIM capacitors of n1, one above each inductor |
| 2 | PMOS: J2 and M2 of xlp, PA and QA, QB and PB, M2 and J2 of xln |
| 3 | NMOS: J1, J1C and M1 of xlp, TA, CA, MA, MDEG, MB, CB, TB, M1, J1C and J1 of xln |
| 4 | small devices: the neg_gm cascode gate switches (NG1 to NG3) and the twelve steering switches |
| 5 to 14 | the DAC array, 10 x 10 unit slots |

The tp half sits left of the centre line and the tn half right of it. Devices right of the line
are wired as mirror images of their partners, so the stubs, tracks and columns of tp and tn (and of
xlp_n1 and xln_n1, xlp_dj1 and xln_dj1, sa and sb, ta and tb, pa and pb) have the same lengths.

## Wiring

Above every row runs a channel of horizontal metal3 tracks, one per net. Drain, source and guard
ring contacts rise to the channel above their row on metal2; gates drop from the bottom gate bar to
the channel below on metal4 through a stacked via. A net and its mirror image take neighbouring
tracks. A net that appears in more than one channel, and every port, gets a vertical metal4
column just outside the rows it passes, on the side where most of its pins lie, and each of its
tracks ends on that column with a via3. Port labels sit on metal4 at the top of each column.

The scheme needs no router: the positions of every stub follow from the device cells, which the
script reads back from their .mag files after generation.

## DAC unit array

The 63 units (1u/8u each, one finger per slot) fill the inner 8 x 8 slots of a 10 x 10 array, and
the outer ring holds 36 dummies with every terminal on vdda. The inner slots form 32 pairs that
are point-symmetric about the array's centre. Taken from the outside in, every other pair goes to
bit 5, every other remaining pair to bit 4, and so on, which gives the counts below and places
each bit's centroid on the centre. The innermost pair holds the single bit 0 unit and one more
dummy, so bit 0 alone is off centre, by half a slot.

| Bit | Units | Pairs |
|---|---|---|
| 5 | 32 | 16 |
| 4 | 16 | 8 |
| 3 | 8 | 4 |
| 2 | 4 | 2 |
| 1 | 2 | 1 |
| 0 | 1 | half of the innermost pair |

## Results

All figures are from the CI run of aae8ea1: `signoff run signoff/core.toml` (extracted, parasitics
"c"), which ended `SIGNOFF PASS`, and the core that the same CI run's signoff/gyrator_bpf.toml
extracted for its benches. The per-net wiring is the sum of the extracted capacitances on each net
in that core subcircuit.

| Item | Result |
|---|---|
| Size | 154.1 um x 148.1 um (22,822 um²) |
| DRC, kit KLayout deck | no violation |
| LVS | 69 devices, 42 nets and 25 ports match |
| Wiring capacitance, all nets | 1527.5 fF |
| Wiring on tp / tn | 70.1 fF / 74.4 fF |
| Wiring on xlp_n1 / xln_n1 | 33.4 fF / 35.8 fF |
| Wiring on xlp_dj1 / xln_dj1 | 8.0 fF / 9.1 fF |
| Wiring on sa / sb | 31.0 fF / 27.9 fF |
| core_power, code 32, filter mode, tt | 181.4 uW (at most 450 uW) |
| core_margin, start-up margin at code 63 of the core alone | 2.41, 1.98, 2.72, 2.21 at tt, slow, fast, slow_cold (at least 1.85) |
| latchup_tie, farthest part of N+ outside an N-well from a substrate tie | 3.44 um (at most 20 um) |

The sa and sb loads differ because MDEG sits on the centre line with five drain stripes on sa and
four source stripes on sb. The wiring replaces the estimates that the leaves carried before (10 fF
on t, 4 fF on n1, 8 fF on sa and sb), which were removed from the schematics.

The core_power bench drives the core with voltage sources at the bias voltages of an operating
point of the whole bandpass at tt, code 32, in filter mode, so its row is held at tt only.
core_margin drives the core alone with the top's calibration bias lines at each corner (written into
signoff/core.toml by `make core-bias`), so a lost pair finger or a large added tank capacitance in
the layout breaks it (the comment above the row in signoff/core.toml has the design runs).
latchup_tie is printed by `tools/tie_distance.py` from the drawn GDS.

The comparisons below are of earlier layouts and name their runs.

Filter mode of the whole bandpass at tt, from `signoff sim signoff/gyrator_bpf.toml fmode --corner
tt` on the extracted core and with `--schematic`. The schematic column without wire loads is the
leaves as they are now; the first column is the sign-off run of 7773e57, whose leaves still carried
the estimates.

| Figure | Schematic, estimated wire loads | Schematic, no wire loads | Extracted core |
|---|---|---|---|
| trim_code | 29 | 28 | 37 |
| fc | 199.9 MHz | 200.8 MHz | 199.5 MHz |
| q | 2.598 | 2.610 | 2.444 |
| m1_shift_pct | 0.213 % | 0.213 % | 0.213 % |
| decay_db | 99.11 dB | 98.99 dB | 100.1 dB |
| tail_off_ua | 0.0115 uA | 0.0115 uA | 0.0115 uA |

The power bench on the extracted core at tt (`signoff sim signoff/gyrator_bpf.toml power --corner
tt`) gives 393.6 uW at code 37, against at most 450 uW and 356.1 uW at code 29 on the schematic.

The DAC sweep on the extracted core at tt, without mismatch (`signoff sim
signoff/gyrator_bpf.toml dacsweep --corner tt --samples 0`, 27 minutes), against the schematic
run of 7773e57:

| Figure | Schematic | Extracted core | Limit |
|---|---|---|---|
| fmin_mhz (code 0) | 120.5 | 106.5 | at most 160 |
| fmax_mhz (code 63) | 304.5 | 273.8 | at least 250 |
| step_max_pct | 1.775 | 1.802 | at most 2.5 |
| amp_min_mv / amp_max_mv | 6.477 / 10.76 | 6.235 / 9.854 | 5 to 20 |

The range moves down by about 10 %, so dac_high, already missed at slow and slow_cold on the
schematic, will miss by more there. The other corners were not run on the extraction.

The wiring on n1 and on the tank nodes lowers the frequency at a given code, so the search settles
nine codes above the schematic's. The extracted run took 4.3 minutes on one core. fmode reads the
probed devices through replicas of their sizes (doc/failures/fmode_probes_extracted.rst), so a
resize of M1, M2, J1, J1C, J2 or the neg_gm tails and sources must be copied into
benches/fmode.sp as well. C(n1) for the Qs print is measured on whichever core is simulated, so
the n1 wiring needs no copy.

## Changing a device

Every transistor size is in the `sizes` table at the top of `layout/core.tcl`: total width in um,
length in um and the number of fingers, exactly as the schematic gives W, L and ng. To follow a
resize of an active_inductor or neg_gm device, change its row in that table and run

```
make layout
signoff run signoff/core.toml
```

Rows, channels and columns are placed from the generated cells, so nothing else moves by hand
(the replicas in benches/fmode.sp aside, see above). A
new device needs a line in `sizes`, a line in `instances` (drain, gate, source and body nets) and
its name in one of the rows; a new net needs nothing more.

## Planted fault

`tests/faults/core_column_via.patch` leaves out the via3 where each track meets its column, so
every net that runs in more than one channel falls apart. LVS fails on it (the `[[fault]]` in
signoff/core.toml).
