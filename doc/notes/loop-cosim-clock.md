# loop: logic clock in the cosimulation

## 1. Failure

With the logic clocked from the clock root (the kit sg13g2_buf_4 on the refbuf output), every loop deck stopped at a reference edge with "timestep too small" on the supply branch. The same decks ran through with the behavioural oscillator removed from the logic's inputs, and with the clock fed from a pulse source (hand runs of the settling deck at the typical corner, schematic).

## 2. Cause

d_cosim advances Icarus to each time point that ngspice accepts and cannot roll it back. An edge taken from a transistor node falls inside a step that ngspice may later reject, so the two simulators disagree on the time of the code change and the time step collapses at the next breakpoint.

## 3. Fix

The logic takes its clock from a bench source on the reference edges, delayed by 200 ps for refbuf, the clock root and the tree. refbuf still drives both sense-amplifier flops and the clock root's input load, so the detector and its timing are unchanged. The logic reads bb and fd on the falling edge, half a period after the flops decide, so the exact insertion delay does not move a decision.

A settling run with that clock still stopped at 11.7 ns, because bb itself reached Icarus inside a step that was later rejected. bb, fd and div_tap are now retimed by XSPICE flops on a sample clock after each reference edge, so Icarus only sees changes at breakpoints of a source, and ngspice's XSPICE truncation tolerance (xtrtol) is set back to 7.

## 4. Still open

The fix is not complete. With the retiming 1 ns after the reference edge, the 64-cycle settling runs at typical and fast stopped at 443.7 and 451.7 ns, at the falling edge of the sample clock, in the cycles where the phase error crossed zero. With the retiming moved to 3 ns, both stopped at 61.5 ns, at a rising edge of the sample clock (loop bench on this revision, typical and fast, schematic). Every stop is "timestep too small" at a source breakpoint, with the step halved to 1.6e-24 s. Two hand runs of the typical settling deck did not help. In one, the logic's clock, the sample clock, reset and hold came from an XSPICE d_source with no analog source behind them, and the run stopped at 10.5 ns at a breakpoint of the reference source. The other added `.options minbreak=1e-14` and stopped at the same 61.5 ns. A third hand run used the same typical settling deck with the logic built by Verilator through vlnggen (-Wno-fatal) in place of Icarus, and it ran all 64 cycles with no step collapse. Its codes were scrambled, because vlnggen reorders the wrapper's four output ports, so that run says nothing about the loop. It does point at the Icarus shim, so the next step is a Verilator wrapper with one output vector. Until one works, the settling run gives no settle_cycles figure, and lock_typical and lock_corners stay pending.
