# bbpd: start state of the last divider stage

## 1. Failure

The bench first assumed that the first rising clock edge of tspc_div2 makes div125 rise. From its operating point tspc_div2 holds div125 high with the clock low and with the clock high (slow corner, schematic), so the first edge made div125 fall. A short preamble pulse (0.2 ns high, 0.2 ns low) left div125 half way, because at the slow corner the stage needs about 0.5 ns to complete a toggle.

## 2. Fix

The bench reads div125 at the operating point with the clock low, then with the clock high. It measures the first rising clock edge, or a rising edge after one falling edge, or, where both start states hold div125 high, a rising edge after one whole preamble pulse of 0.35 ns high and 0.38 ns low. It checks that div125 lay below a tenth of vdd just before the measured clock edge and fails otherwise.

A later tspc_div2 schematic takes about 0.46 ns from the clock edge to div125 at the slow corner. The first run had placed the reference 0.15 ns after the measured clock edge and then saw div125 arrive late, so it now places the reference 0.6 ns after that edge.
