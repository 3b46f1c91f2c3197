# Cosimulation port width

## Failure

A first wrapper of clockgen_ctrl for ngspice d_cosim carried all 99 outputs in one vector. With Icarus as the simulator (simulation="ivlng"), ngspice 45 stopped making progress at the first time step and never finished. Scratch runs of a small module showed the same with a 33-bit or 40-bit output port, while an 8-bit and a 32-bit port gave correct values.

## Cause

The Icarus shim of d_cosim keeps one 32-bit value word per port and shifts single bits into it. Bits beyond the 32nd of a port cannot be carried.

## Fix

The wrapper's output is kept as one logical vector, observed[98:0], and is split into four ports of 32, 32, 32 and 3 bits, declared in order from the most significant slice. The shim numbers nodes across ports in declaration order with the most significant bit of each port first, so node k of the output list is still observed[98 - k]. The input vector has 27 bits and needs no split. tests/test_cosim.py fails on a hang, since this fault shows as one.
