# osc: band steps off the lumped model

## 1. Failure

Strip lengths solved for steps of 1.2 % in a lumped model of the ring stepped by 1.22 to 1.78 % on the schematic at typ (`signoff sim signoff/clockgen.toml osc --corner typ`, scratch run at commit 012c2e0). Steps from wire count 0 to 4 were 1.55 to 1.78 %, above the budget of 1.4 %, and the steps above them 1.22 to 1.38 %. The same core at the slow corner stepped by 1.11 to 1.35 % and at the fast corner by 1.17 to 2.10 %.

## 2. Cause

The lumped model is the generated ring with the switches' on-resistance and off capacitance and a fixed load of 2.0 pF across p and n. It reproduced the earlier core's steps within 0.05 % per step, but the new core's current-limited pair, its smaller swing and its larger switches load the ring differently, most of all for the first four strips. A first pass of the model that solved each strip in turn also left the later strips at their starting length, and their open capacitance moved the earlier steps to between 1.08 and 1.51 %, so the model's lengths come from three passes over all strips.

## 3. Fix

Each strip's measured step over the model's gave a ratio (1.29 to 1.48 for strips 0 to 3, 1.02 to 1.14 for the rest), and the model was asked for 1.2 % over that ratio, again in three passes. The first four strips shortened from 0.345 to 0.725 mm to 0.26 to 0.485 mm. Section 7 of the oscillator datasheet gives the steps that resulted.
