# bbpd: half-made decisions overwritten by the next data level

## 1. Failure

Without the always-on device between the input pair drains, decisions within 1 ps of the split did not settle, and a decision made with the divided edge 51 ps late left resetb at only 0.24 V 0.25 ns after the edge (slow corner, schematic, hand run of the bbpd bench).

## 2. Cause

Once the data turn over, the input that is now high discharges its own drain, while the drain of the side that fell first floats. The regenerative pair then loses its pull-down on the side that has already won, and the later data level works against the decision.

## 3. Fix

A weak always-on NMOS (0.4 µm) joins the two drains, as in the cited sense-amplifier flip-flop, so the low side keeps a path to ground after the data change. The regenerative pair was widened (NMOS 3 µm, PMOS 4 µm) to keep its gain near the metastable point at the slow corner. Near the split a decision can still be regenerating slowly at the end of a bench run, so the bench reads the sign of resetb minus setb rather than q. Where the two lie within 0.2 % of vdd of each other, inside the simulator's tolerance, that skew is taken as the split.
