# bbpd: the bench did not drive the flop as the loop does

## 1. Failure

The bbpd bench put the detector's offset at +1.50, +2.49 and +1.50 ps at typ, slow and fast, while the loop bench's settling runs, whose detector is on transistors, settled at −6.98, −7.70 and −5.11 ps and the whole transistor loop at typ at −4.0 ps (schematic, CI run of commit 0591436). The model and the static_phase_error rows took their offset from the bench.

## 2. Cause

The bench fired one 0.3 ns reference pulse from an operating point, with the output latch set by .ic, and read the sense nodes 0.25 ns after the divided edge, when at slow they had not resolved. Its div125 came from a tspc_div2 stage without the retiming flop, the dummy inverter and their wire loads, so its 10-90 % time at slow was 76.7 ps against the loop's 85.3 ps, and its clock root carried 15 fF in place of the top's 20 fF, the logic's clock buffer and its 30 fF. A running reference at the same skew, the divider's real loads and a late read moved the split at slow by −4.1, −3.4 and +0.6 ps.

The settling deck departed from the loop the other way. Its clock pin had no wire, and its div125 was a tanh edge through 100 Ω, which rises faster through mid-rail than the real stage at the same 10-90 % time. Together they put its split about 2 ps below the detector's in the loop.

## 3. Fix

The bench now holds the divider's last stage with the retiming flop and every load of the divider chain and the analog top, runs a 125 MHz reference with 50 ps edges for two periods at the same skew before the measured edge, and reads bb 3.5 ns after the divided edge. It gives −5.64, −4.33 and −2.99 ps at slow, typ and fast (schematic, nominal devices, working tree of 2026-12-22, `signoff sim` of the bbpd bench with tspc_dffn among its cells). The settling deck gained the loads of the analog top and the divider, and an edge fitted to the real stage's, and settles at −5.78 ps at slow and −5.35 ps at typ. The detector datasheet, sections 4 to 6, gives the runs.
