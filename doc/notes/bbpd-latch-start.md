# bbpd: output latch at its metastable point after the operating point

## 1. Failure

The operating point left the bb and fd output latches near 0.48 V on both q and qb, and a .nodeset toward q = 0 was not kept (slow corner, schematic). The first decision then started from the metastable point, and the clock-to-output delay could not be measured from a clean edge.

## 2. Fix

The bench holds q at 0 and qb at vdd through .ic during the operating point of every transient, as after a late divided edge, and releases them at time zero. Only the latch is held. The sense amplifier and the divider start from their own operating point.
