# Gyrator-C bandpass, 200 MHz: datasheet

The figures on this page come from the CI run of 852f03d named in the README, with the resonator
core extracted from its layout and the other blocks schematic, except the curve, which names its
own run.

## Function

A second-order differential bandpass centred at 200 MHz, Q 2.86 to 3.10 over the four corners
(fmode, extracted core), for the IF path of a
low-power receiver on IHP SG13G2. The inductor of the tank is a gyrator-C active inductor, so the
centre moves with process, supply and temperature; a start-up search centres it:

1. After reset, or on a rising `cal_start`, cal_ctrl raises `neg_en` and `lim_en`. The input
   switches open, the negative conductance and the amplitude regulator turn on, and the resonator
   grows from its own noise to about 10 mV a side.
2. After 32 reference cycles, the limited oscillation on `osc_clk` is counted over 64 cycles of the
   40 MHz reference (256 with `win_long`) at each trial code of a successive approximation, with
   4 reference cycles of settling after each code change. The nearer of the result and its upper
   neighbour is kept.
3. `neg_en` and `lim_en` fall, the oscillator stops, and the filter runs at the kept code. `done`
   rises; `fail` rises instead, with the code back at 32, when a count is under a quarter of the
   target, when the kept count is more than one step from the target, when the two final counts
   disagree, or when the reference stops.

The target count is one constant for every corner and chip: 200 MHz times the
oscillation-to-filter ratio at tt (0.980, from design runs at tt on the schematic after the n1
cascode; calib reads 0.981 at its kept code on the extracted core), over 40 MHz, times the window
length: 314 for 64 cycles.

## Pins of `gyrator_bpf`

| Pin | Dir | Level | Function |
|---|---|---|---|
| vdda | supply | 1.2 V | analog supply |
| vddd | supply | 1.2 V | supply of the kit buffers between cal_ctrl and the analog blocks |
| vss | supply | 0 V | ground |
| inp, inn | in | AC-coupled | differential input, driven from 100 Ohm a side |
| outp, outn | out | AC-coupled | differential output from source followers, 100 fF load a side |
| code5..code0 | in | vddd | bias DAC code from cal_ctrl |
| neg_en | in | vddd | calibration: negative conductance, regulator and preamplifier on, input switches open |
| lim_en | in | vddd | limiter on |
| osc_clk | out | vddd | limited oscillation, to cal_ctrl's counter |

## Pins of `cal_ctrl`

| Pin | Dir | Function |
|---|---|---|
| clk_ref | in | 40 MHz reference |
| rst_n | in | asynchronous reset, starts a search on release |
| cal_start | in | a rising edge starts a new search |
| osc_clk | in | from the bandpass |
| win_long | in | 256-cycle windows (the model's) in place of 64 |
| target[11:0] | in | target count of one window |
| code[5:0], neg_en, lim_en | out | to the bandpass |
| done, fail | out | end of the search |

## Curves

![Oscillation frequency against DAC code at four corners](dac_curve.png)

Oscillation frequency against code, from the dacsweep bench (extracted core, nominal devices) at the
four corners of the CI run of 852f03d, drawn by `tools/plot_datasheet.py` from that run's logs. The
range is 114.9 to 315.5 MHz at tt, 98.5 to 260.5 MHz at slow, 133.8 to 372.1 MHz at fast and 101.7
to 274.9 MHz at slow_cold. The transient reads these about 0.1 % low at 180 MHz and 0.24 % low at
275 MHz (step error, `doc/failures/noise_breakpoints.rst`).

## Known limits

See the README's lists: the oscillation-to-filter ratio still moves 2.2 % from tt to slow, so the
centre after the search at slow lands at 1.45 % or at the 3 % limit depending on the code kept, and
M1's current moves up to 2.6 % between the modes at slow_cold.
