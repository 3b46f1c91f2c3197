# Cosimulation port width

## Failure

A first wrapper of clockgen_ctrl for ngspice d_cosim carried all 99 outputs in one vector. With Icarus as the simulator (simulation="ivlng"), ngspice 45 stopped making progress at the first time step and never finished. Scratch runs of a small module showed the same with a 33-bit or 40-bit output port, while an 8-bit and a 32-bit port gave correct values. The logic later moved to Verilator, whose shim in ngspice also reads each port through a 32-bit mask. A Verilator build of a wrapper with output ports of 32, 32, 32 and 3 bits then scrambled the codes in the loop decks.

## Cause

Both shims keep one 32-bit word per port, so bits beyond the 32nd of a port cannot be carried. vlnggen lists the ports in the order of the C++ header that Verilator writes, and that header places ports of narrower storage first. A scratch build of a module with ports o3[31:0], o2[31:0] and o0[2:0] listed them as o0, o3, o2.

## Fix

The wrapper, rtl/clockgen_cosim.v, keeps one input vector (now 20 bits) and cuts the output vector observed[127:0] into four ports of exactly 32 bits, so their order is the declaration order. The low 26 bits are spare and held low. Node k of the output list is observed[127 - k]. tests/test_cosim.py runs tests/cases/cosim_order.sp, which loads asymmetric presets through the built library, and checks every one of the 128 output lines in order, the reset values and the sign of the first correction.
