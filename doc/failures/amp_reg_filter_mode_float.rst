amp_reg: nodes held only by leakage in filter mode
==================================================

For noise at slow_cold (signoff sim, schematic, after the preamplifier change) ngspice's first
operating point failed gmin and source stepping and fell back to a transient one. The deck
reduced to the top with filter_env's sources and one op converged with amp_reg cut out and failed
with it in. In filter mode the tails of amp_reg are off, and cs, cq, om, sao, sbo, vbm and vbs sat
at whatever the leakage of off devices gave (cs between 0.56 and 0.67 V from one run to the next).
The 7773e57 circuit had the same nodes. A 1 GOhm resistor from any one of cs, cq, sao or om to vss
was enough to make that op converge, which shows how weakly these nodes were held.

First try: switches on cs, cq (PMOS to vdda), om (PMOS to vdda), sao and vbs (NMOS to vss). Filter
mode at codes 0 and 32 at slow_cold still fell back, with vbm left at 0.9 mV. A switch on vbm
was added. In design runs of the top (op at codes 0, 13, 29, 32, 48, 53 and 63, both modes, two
input environments, four corners, schematic) two ops of the 28 at slow_cold (one in each
environment) still fall back; the other 110 of 112 converge by gmin stepping.
