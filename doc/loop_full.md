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

## 4. Second run, beside the detector bench

`make loop-full` was run again at typical on a copy of the working tree of 2026-12-22 (schematic, every analog block on transistors, the logic cosimulated), with the core's open strips at mid-rail and the sense amplifier's former tail of 8 µm, before the bank rail and the wider tail came in. Its settled mean is set beside the detector bench and the settling run below, both run on the same detector.

| Figure | Value |
|---|---|
| Preset band, fine code | 7, 129 |
| Start frequency error | −0.07 fine units |
| First phase error at the flops | 20.0 ps |
| settle_cycles (limit 40) | 30 |
| Final mean of e, whole transistor loop | −5.16 ps |
| Final mean of e, settling run of the loop bench | −5.35 ps |
| Detector bench offset, six halvings / finer search | −4.33 / −4.78 ps |
| Tank cycles in every divided period | 32 |
| Power over the last 24 cycles | 19.34 mW |
| CPU time of the 64-cycle run | 3,548 s |

The three agree within 0.83 ps, and the finer search within 0.38 ps of the whole loop, so the detector bench stands for the detector in the loop at typical. The lock transient of this run is plotted in doc/plots/lock_transient_full.png.
