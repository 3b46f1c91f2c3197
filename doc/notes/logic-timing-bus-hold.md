# Hold from the bus inputs with the estimated clock tree

## Failure

With the estimated clock tree in the pre-layout timing check, hold failed at every corner on the path from the hold_acquisition port to its port register: −0.680, −0.356 and −0.162 ns at slow, typ and fast (`python3 benches/timing.py` on the RTL of the working tree of 2026-12-22).

## Cause

The minimum input delay of the APB, preset and hold inputs, 0.2 ns, counted from the ideal edge at the clk port, while the capturing flops see the edge through the tree, about 0.9 ns later at slow. That race does not exist for a bus launched by the SoC's flops on the same reference clock, whose own tree delays their launch.

## Fix

The bus inputs' delays now count from a leaf of the block's own tree (set_input_delay -reference_pin at a register's clock pin), as for a bus from flops on a tree of the same depth. Hold then passes at every corner: +0.134 ns at slow and +0.122 ns at fast, where a flop-to-flop path is the worst. The decisions bb and fd keep their delay from the port, because their flops are clocked by the clock root itself. The routed flow will give the real figures.
