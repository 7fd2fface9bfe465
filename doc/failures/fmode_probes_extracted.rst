fmode: device probes fail on the extracted core
===============================================

With core given its layout in signoff/gyrator_bpf.toml, ``signoff sim signoff/gyrator_bpf.toml
fmode --corner tt`` ran the trim, the AC centre and the ring-downs, then stopped with "no such
device or model name n.xdut.xcore.xlp.xm1.nsg13_lv_nmos". The deck reads M1's current, the
saturation margins and the tail currents from device probes inside xcore, but the extracted core
is flat and its devices are numbered by the extraction (each finger of M1 is its own device).
An ngspice error voids the run, so q, stable and tails_off get no figure on the extraction.

Each probed device now has a replica of its size in the deck, outside the circuit, and after each
operating point the replica's sources are set to the device's terminal voltages and a second
operating point reads the replica. The inner nets that this needs (n1 of both inductors and the
neg_gm tail and source nodes) are extracted as xcore.xlp_n1 rather than xcore.xlp.n1, and a probe
of the missing name is an error too, so each is read through two voltage-controlled sources in
series, one per name, the missing name being a spare node tied to 0 V by 1 Tohm. At tt the
schematic gives the same m1_shift_pct (0.213 %) and tail_off_ua (0.0115 uA) as the device probes
did, and the extracted core runs to the end.
