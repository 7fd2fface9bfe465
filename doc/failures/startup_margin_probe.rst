startup: the margin print stopped every run on the extracted core
=================================================================

The startup bench printed the start-up margin at code 63 from the pair's gm and the triode device's
gds, read by device name (@n.xdut.xcore.xneg.xma...). The extracted core is flat and renumbered, so in
the CI run of e79fd9a every startup run ended with "no such device or model name" and startup_low,
startup_high and amp_stable got no figure at any corner.

The print was taken out of the bench. It comes back through replicas of the pair's devices, as
fmode reads the core (``doc/failures/fmode_probes_extracted.rst``).

The bench now prints the margin again without naming a core device. Before the first transient it
raises the enables, sets code 63 and takes the operating point, where the regulator holds the
triode gate at its no-signal level. Replicas of XMA and XMDEG are then set to the terminal voltages
of the pair, whose source nodes are read under both names as in fmode, and they give the pair's
differential conductance with its degeneration, body effect and own gds. An AC run with inoise's
1 A across the tank gives Re(Y) where Im(Y) crosses zero, which is the tank's loss less the pair.
``margin63`` is the pair's conductance over that loss, and both are printed in uS (``gpair_us``,
``gloss_us``). The enables and the code are restored with a reset before the transients.

In ``signoff sim signoff/gyrator_bpf.toml startup --corner slow --samples 0`` on the extracted core
the bench printed margin63 = 1.37, with gpair_us = 555 and gloss_us = 405 at 260 MHz. The same run
gave t_code63_ns = 243.2 and amp_ripple_pct = 0.69. The same command on the deck without the
margin print gave the same transient figures.
