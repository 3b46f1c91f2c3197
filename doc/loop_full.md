# Whole transistor loop

## 1. Run

`make loop-full` runs the whole loop on transistors at the typical corner through `signoff sim benches/loop_full.toml full --corner typ`. It uses the loop bench's band survey, fit and open-loop runs to find the preset codes, then closes the loop for 64 reference cycles at the loop bench's 2.5 ps maximum step, from the preset codes in the acquisition gear with the divided edge 20 ps late. It prints settle_cycles by the same rule as the settling run, the power over the last 24 cycles and the count of tank cycles in every divided period, and writes the lock transient to doc/plots/lock_transient_full.png.

## 2. Cost

The whole transistor deck costs about 27 ms of CPU a time step on one thread. The 64-cycle run with its lead-in, about 530 ns at the 2.5 ps maximum step, took 5,809 s of CPU at typical, and the whole target 109 minutes of wall time with the survey, fit and open-loop runs before it.

## 3. Results

One complete run exists, made by `make loop-full` on revision a04e444 at typical (schematic, every analog block on transistors, the logic cosimulated). That revision measured the open-loop frequency from 10 ns instead of the 18 ns of the loop bench now, which moves the typical preset by less than half a fine unit. Its figures are given below.

| Figure | Value |
|---|---|
| Preset band, fine code | 7, 143 |
| Start frequency error | 0.35 fine units |
| First phase error at the flops | 25.7 ps |
| settle_cycles (limit 40) | 26 |
| Final mean of e | −4.0 ps |
| Shift to tracking | cycle 22 |
| Tank cycles in every divided period | 32 |
| Power over the last 24 cycles | 20.4 mW |
| CPU time of the 64-cycle run | 5,809 s |

The loop is released one cycle after the first aligned reference edge, so the first two phase errors carry no correction. The lock transient is plotted in doc/plots/lock_transient_full.png. The settling run of the loop bench at typical gives 25 cycles from the same preset (doc/loop.md), so the behavioural oscillator and dividers of that run settle within one cycle of the transistors here.
