# model: ISF window with a single crossing

## 1. Failure

At the fast corner the model bench stopped with "window 34 after kick 33 holds 1 crossings", in the common-mode kick train (signoff sim model, schematic, fast).

## 2. Cause

Each kick's phase is read from 0.5 ns after the kick up to the next one, 262.9 ps later. At fast the preset band runs at 3.776 GHz, so half a period is 132 ps and that window holds one or two crossings of p − n. The fit refused any window with fewer than two, a rule that the twenty kicks of the differential train had met by chance.

## 3. Fix

The fit shares one period and one offset of the falling crossings among all windows, so a single crossing fixes a window's offset. A window now fails only when it holds no crossing, and tests/test_phase_noise.py checks both cases with windows of 130 and 50 ps.
