# Whole transistor loop

## 1. Run

`make loop-full` runs the whole loop on transistors at the typical corner through `signoff sim benches/loop_full.toml full --corner typ`. It uses the loop bench's band survey, fit and open-loop runs to find the preset codes, then closes the loop for 64 reference cycles at the loop bench's 2.5 ps maximum step, from the preset codes in the acquisition gear with the divided edge 20 ps late. It prints settle_cycles by the same rule as the settling run, the power over the last 24 cycles and the count of tank cycles in every divided period, and writes the lock transient to doc/plots/lock_transient_full.png.

## 2. Cost

The whole transistor deck costs about 22 ms of CPU a time step on one thread (the loop bench's open-loop run at typical, 19,816 steps in 432 s, schematic). The 64-cycle run with its lead-in needs about 430,000 steps, so about 2.6 hours of CPU.

## 3. Results

No complete run exists yet. The target was started twice at typical on this machine, on revisions 62d1345 and 89446fe. The first run was stopped to take up fixes of the loop decks, and the second was stopped after 40 minutes, during its closed-loop run, to free a core for the corner runs of the loop bench. Neither printed a figure, so no settle_cycles, power or CPU time of the whole loop is recorded here.
