limiter: the input capacitance with en low depended on where g1 floated
=======================================================================

With en low nothing held g1, and its leakage level moved with the corner. The limiter
testbench gave cin_off_ff = 3.6 at tt and 7.5 at slow (schematic level). Pulling g1 to
ground instead made it 130 fF, because the tank then saw all of CLIM.

MX1OFF now parks x1 low and g1 follows it through MF1. The testbench gives 5.4 to 5.8 fF
at the four corners, including the 1.5 fF estimate for the bottom plate of CLIM.

Later runs showed that g1 does not follow x1 through MF1, whose gate is on vss, so g1 went on
floating at a leakage level until a keeper was added (``limiter_g1_float.rst``).
