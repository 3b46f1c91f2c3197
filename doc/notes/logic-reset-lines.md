# Control lines unknown at power-up

## Failure

The reset bench (`python3 benches/reset.py`, tests/rtl/tb_reset.sv) counted 77 unknown output bits at 0.001 ns after power-up, every band, fseg, funit and prop line, on the RTL of cb6c319, e859dba and 2929ee8; the row reset_known asks for none. The RTL of 10d73e5 gave 0. The other outputs held their reset values.

## Cause

Revision 4 took the control lines from flops loaded with the next-state codes (R39), reset by `negedge rst_n`. The testbench holds rst_n low from its declaration, with no falling edge at time 0, as a power-up reset does. A flop whose reset process waits for an edge is therefore not reset until the first clock edge, and its line is unknown until then. Before revision 4 the lines were decoded combinationally from codes that followed rst_n as a level.

## Fix

Each line leaves its flop through one gate with rst_n as a level (commit 3c83bfc), as the other outputs already did, so the reset pattern holds from time zero. rst_n changes only at reset, so the gate makes no code between two others and the lines still change once a cycle. The reset bench then gives unknown_outputs = 0 with 64 checks passed. The gate adds to the clock-to-code delay: 0.303 to 0.421 ns at slow, 0.192 to 0.266 ns at typical and 0.130 to 0.179 ns at fast in `make timing` on commit 7bb42f0, against 0.253 to 0.328, 0.159 to 0.208 and 0.108 to 0.141 ns before.
