# loop: logic clock in the cosimulation

## 1. Failure

With the logic clocked from the clock root (the kit sg13g2_buf_4 on the refbuf output), every loop deck stopped at a reference edge with "timestep too small" on the supply branch. The same decks ran through with the behavioural oscillator removed from the logic's inputs, and with the clock fed from a pulse source (hand runs of the settling deck at the typical corner, schematic).

## 2. Cause

d_cosim advances Icarus to each time point that ngspice accepts and cannot roll it back. An edge taken from a transistor node falls inside a step that ngspice may later reject, so the two simulators disagree on the time of the code change and the time step collapses at the next breakpoint.

## 3. Fix

The logic takes its clock from a bench source on the reference edges, delayed by 200 ps for refbuf, the clock root and the tree. refbuf still drives both sense-amplifier flops and the clock root's input load, so the detector and its timing are unchanged. The logic reads bb and fd on the falling edge, half a period after the flops decide, so the exact insertion delay does not move a decision.

A settling run with that clock still stopped at 11.7 ns, because bb itself reached Icarus inside a step that was later rejected. bb, fd and div_tap are now retimed by XSPICE flops on a sample clock 1 ns after each reference edge, so Icarus only sees changes at breakpoints of a source. The flops resolve within 0.4 ns at the slow corner and the logic reads them 3 ns after the retiming.
