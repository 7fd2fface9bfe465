Core layout: device cells placed away from their wiring
========================================================

The first LVS runs of the core found the ports shorted to the substrate, and then sx shorted to
vss. Two things were wrong in ``layout/core.tcl``. ``getcell`` places a generated device by its
FIXED_BBOX, which leaves out the wells, while the script had computed the stubs from the full
extent of the paint, so the drain and source vias landed on the gate bars. Then Magic writes some
device cells with ``magscale 1 2``, in half the units of the others, and the script read every
.mag in hundredths of a micron, so the vias of the single-finger switches landed twice as far
from the centre as their stripes.

Cells are now placed by their origin (``getcell CELL child 0 0 parent X Y``), and the reader takes
its unit from the magscale line.
