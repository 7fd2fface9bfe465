Core layout: a rebuild drew over the last run's cells
======================================================

The first layout fault (the gate via stacks started one level too high) was not caught: LVS still
passed on the patched script. ``load core`` in ``layout/core.tcl`` read build/layout/core.mag from
the previous run, and the generated device cells were read back the same way, so the new paint
landed on top of the old and every missing via was still there. The GDS of the patched build held
exactly as many Via1 shapes as the clean one. Seen in ``signoff run signoff/core.toml`` (faults)
and in ``signoff extract signoff/core.toml core`` after ``make layout`` on the patched copy.

The script now deletes every .mag in build/layout before it draws. After that change the planted
fault (tests/faults/core_column_via.patch) fails LVS as it should.
