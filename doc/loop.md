# Closed loop

## 1. Design

The loop is judged in two runs at every corner, because the whole transistor loop needs about 400,000 time steps for 64 reference cycles at the 1.25 ps step, far over 30 minutes a corner. Both runs are made by one command bench, benches/loop.py, with its decks built in benches/loopdeck.py. The whole transistor loop at typical is a separate make target, described in doc/loop_full.md.

| Run | Analog blocks | Logic | Start | Figures |
|---|---|---|---|---|
| survey | swo with cml_div2, one tspc_div2, rx_amp, bias | codes from sources | bands 3, 7, 11 and 14 at fine 128 | preset band |
| fit | as survey | codes from sources | preset band, fine 96 and 160, proportional 16 and 24 | fine and proportional gain |
| open | every block on transistors | cosimulated, loop held open | preset band, fine 128 | frequency at the preset, divided edges, refbuf delay, div125 edge, div125q lag |
| settling | refbuf, both sa_flop, clock-root and tap loads on transistors; oscillator and dividers behavioural | cosimulated | preset codes, acquisition gear, 20 ps of phase error | settle_cycles |
| transistor | every block on transistors | cosimulated, acquisition gear held | in lock at the preset codes, 20 ps reference step at cycle 2 | count of 32, sign of the correction, power, step response |

The survey picks the preset band, whose frequency at fine code 128 lies nearest 4.000 GHz on straight lines through the four measured bands, because corner spread moves the bands by several steps. The fit and open runs then go side by side. The preset fine code is the one that puts the open-loop frequency, measured in the loop deck itself, on 4.000 GHz with the fitted fine gain. The settling and transistor runs follow, also side by side. Every run uses trapezoidal integration with a 1.25 ps maximum step.

## 2. Settling run

The behavioural oscillator integrates its frequency into a phase node, one volt a divided cycle, from the logic's binary fine and proportional codes. Its frequency is the open-loop frequency at fine code 128 plus the fitted gains times the code offsets. div125, div125_b, div125q and div125q_b are tanh-shaped edges of that phase with the 10 to 90 % time and the div125q lag measured in the open run, and each drives its flop pin through 100 ohm. The logic's tap buffer and its dummy load div125 and div125_b as in the divider.

The run starts the loop at the preset codes with the divided edge 20 ps late at the first active reference edge and runs 64 cycles. settle_cycles is the first cycle after which the phase error stays within 5 ps of the mean of the last 24 cycles, which must all hold that.

## 3. Transistor run

The deck holds clockgen_analog (swo, divider, refbuf, both sa_flop, rx_amp into 100 fF and bias), the clock root's input load and the cosimulated logic. The logic drives the core's control pins, whose first stages are kit standard-cell inverters.

The run repeats the open run's start-up with the loop held open, then places the reference edges on the divided edges that the open run predicts, corrected for the preset's frequency shift, releases the loop in the acquisition gear and steps the reference 20 ps later at cycle 2. The bench fails unless every divided period holds 32 tank cycles and the step is corrected in the right direction, with the codes falling and the phase error recovering toward zero. The acquisition gear is held because one tracking step corrects only about 0.4 ps a cycle, which cannot tell a dead or reversed loop from a working one over eight cycles.

## 4. Bench settings

The sequencer needs five reference edges after reset before the loop runs. The lead-in edges are 2 ns apart, which takes it there in 10 ns instead of 40. Every transistor deck sets a 10 G shunt on every node and seeds the CML divider's toggle with one master wire load 10 % heavier, as the divider bench does.

d_cosim cannot roll Icarus back when ngspice rejects a time step. The logic therefore takes its clock from a bench source on the reference edges delayed by 200 ps, and its inputs bb, fd and div_tap are retimed by XSPICE flops 1 ns after each reference edge. refbuf still drives both flops and the clock root's input load. See doc/notes/loop-cosim-clock.md.

## 5. Results

The loop bench does not yet complete at any corner, so no row of the loop has a figure. On this revision, at typical and fast, the band survey, fit and open-loop runs completed and chose band 7 at typical and band 12 at fast, and the settling run stopped with "timestep too small" at 61.5 ns, at an edge of the clock that retimes the logic's inputs (doc/notes/loop-cosim-clock.md). At slow the open-loop run alone took over 35 minutes of CPU. The survey frequencies at fine code 128 are given below (loop bench, survey run, schematic).

| Corner | Band 3 (GHz) | Band 7 (GHz) | Band 11 (GHz) | Band 14 (GHz) | Preset band |
|---|---|---|---|---|---|
| typ | 3.796 | 3.994 | 4.191 | 4.340 | 7 |
| slow | 3.899 | 4.083 | 4.290 | 4.432 | 5 |
| fast | 3.584 | 3.775 | 3.969 | 4.124 | 12 |

An earlier settling deck, which let the logic run through the lead-in, reached 55 cycles at typical and fast before stopping the same way. Its frequency detector read slips from the 2 ns lead-in edges and moved the fine code from the preset 150 to 127, and the loop then walked back at the integral rate. That run is why the loop is now held open through the lead-in. It also showed the codes moving in the direction that corrects the phase error (loop bench, settling run, typical, schematic).
