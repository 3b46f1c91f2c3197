# loop: the preset moved the divided edge less than the tank

## 1. Failure

With the later start, the closed run at slow started 6.18 ps from lock against the limit of 1 ps (loop bench at slow, schematic, its records replayed through the bench's own measurement after a divider-deck stop). Its reference edges had been placed on the open run's divided edge at fine code 128, moved by the preset's frequency shift of 12.4 MHz (31 units) over the 34 ns from the preset load, 106.5 ps in all.

## 2. Cause

The tank itself moved as predicted: at the start edge its crossings came 106.6 ps earlier than in the open run. The divided edge came only 99.9 ps earlier, so the divider's delay behind the tank had grown by 6.7 ps with the code, about 0.21 ps a fine unit. The fit run, which steps the codes on the oscillator with the CML stage and one TSPC stage, shows no such change at the CML stage's output within its windows, so no oscillator run could predict it.

## 3. Fix

A second open run holds the preset codes, beside the settling run, and the closed run, whose deck is the same until the release, starts on its divided edges. The two open runs give the preset's delay change at the start edge, which the bench prints (loop.preset_delay_ps), and its value a fine unit is the code feedthrough of the model. The second open run adds one open run's CPU to the bench.
