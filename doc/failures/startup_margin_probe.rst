startup: the margin print stopped every run on the extracted core
=================================================================

The startup bench printed the start-up margin at code 63 from the pair's gm and the triode device's
gds, read by device name (@n.xdut.xcore.xneg.xma...). The extracted core is flat and renumbered, so in
the CI run of e79fd9a every startup run ended with "no such device or model name" and startup_low,
startup_high and amp_stable got no figure at any corner.

The print was taken out of the bench. It comes back through replicas of the pair's devices, as
fmode reads the core (``doc/failures/fmode_probes_extracted.rst``). The startup rows have not been
rerun since.
