# osc: bank units over their rating at fast

## 1. Failure

With the open strips at rest near mid-rail, the core's largest terminal voltage at fast is no longer at a switch but at the capacitor units of the banks. `signoff sim signoff/clockgen.toml osc --corner fast` (schematic, working tree of 2026-12-22) reads |Vgs| and |Vgd| up to 1.338 V on the proportional units (xcprop16p to xcprop31n) in the low and middle bands (largest in wire count 2), against the 1.32 V of the device's rating. The same units read 1.263 V at typ and stay under 1.18 V at slow.

## 2. Cause

A unit that is on has its gate at its driver's high level, vdd or a few millivolts over it from the tank's ripple, and its channel on p or n. The current-limited pair swings each tank node about a common mode near 0.53 V by about 0.59 V at fast in the low bands, so p and n reach about −0.06 V once a cycle, and the oxide sees vdd plus that. At fast vdd is 1.26 V, so the rating leaves 60 mV below ground. The fine segments' drivers carry the same sum as |Vds|, up to 1.29 V.

## 3. Fix tried

A narrower footer (200 µm against 500 µm), meant to lift the common mode by its drop, deepened the tank's lowest point from −0.091 to −0.104 V at fast in wire count 0 (scratch deck of the band deck, whole transient after the kick), because the footer node then swings more at twice the oscillation frequency. The footer stays at 500 µm. A lower swing at fast would take the start-up swing at slow below its budget, and a narrower pair would lower the start-up gain, which already misses its budget. The remaining choices are a gate-high level for the units below vdd or a higher tank common mode, and both move the fine and proportional gains.

## 4. Fix

The drivers of the fine segments, the fine units and the proportional units run from a rail of their own, vbank, which an rppd divider (0.5 × 2 µm over 0.5 × 40 µm, about 1.2 and 21 kΩ, 55 µA) holds about 5.4 % under vdd. A 9.6 pF MIM capacitor on vbank takes the charge of a switching segment. An operating point of the divider alone gives vbank 1.136, 1.080 and 1.191 V at typ, slow and fast, so a unit that is on has its gate 60 to 69 mV lower than before. The band drivers stay on vdd.

The lower gate does cost capacitance, because a unit that is on is not in strong inversion over the whole cycle. At fast the tank's peak of about 1.13 V comes within 60 mV of the gate. With the units as they were (fixed load trimmed to 20.68 µm at typ and slow, left at 20.45 µm at fast), the fine span fell by 10.7 % at typ, 11.3 % at slow and 9.9 % at fast, and the band overlap at typ from 38.5 to 31.5 %. The units were therefore widened by about the same tenth, the fine unit from 1.75 to 1.95 µm and the proportional unit from 0.82 to 0.92 µm, with their junction areas and perimeters scaled to the width. Their added off-state capacitance moved the fixed load from 20.45 to 18.77 µm (0.63 to 0.53 pF), which puts band 7 at fine code 128 on 3.9998 GHz at typ.

The figures below compare the core before the fix, the lower gate alone and the fix, each from the oscillator bench at each corner. The unit column is the largest |Vgs| or |Vgd| of any fine segment, fine unit or proportional unit.

| Figure | Corner | Before | Lower gate alone | Fix |
| --- | --- | --- | --- | --- |
| device_v_core_max (V) | typ | 1.263 | 1.222 | 1.222 |
| device_v_core_max (V) | slow | 1.176 | 1.156 | 1.156 |
| device_v_core_max (V) | fast | 1.338 | 1.293 | 1.295 |
| Bank units, largest (V) | typ | 1.263 | – | 1.190 |
| Bank units, largest (V) | slow | 1.165 | – | 1.098 |
| Bank units, largest (V) | fast | 1.338 | – | 1.260 |
| preset_2500fs_ghz | typ | 3.9996 | 3.9999 | 3.9998 |
| fine_unit_mhz | typ / slow / fast | 0.678 / 0.521 / 0.579 | 0.626 / 0.467 / 0.525 | 0.673 / 0.507 / 0.579 |
| prop_unit_mhz | typ / slow / fast | 0.299 / 0.248 / 0.227 | 0.267 / 0.218 / 0.196 | 0.287 / 0.238 / 0.217 |
| fine_span_mhz | typ / slow / fast | 96.6 / 82.1 / 107.6 | 86.3 / 72.8 / 96.9 | 96.2 / 80.9 / 108.8 |
| span_over_step_min | typ / slow / fast | 1.49 / 1.32 / 1.49 | 1.33 / 1.17 / 1.34 | 1.48 / 1.28 / 1.51 |
| Band steps (%) | typ | 1.26 to 1.78 | 1.26 to 1.78 | 1.26 to 1.78 |
| Band steps (%) | slow / fast | 1.06 to 1.61 / 1.25 to 2.01 | 1.06 to 1.61 / 1.25 to 2.01 | 1.06 to 1.62 / 1.26 to 2.01 |
| overlap_min_pct | typ / slow / fast | 38.5 / 40.0 / 36.5 | 31.5 / 33.6 / 29.9 | 38.0 / 38.9 / 37.0 |
| loop_gain_lossiest | slow | 1.73 | 1.74 | 1.74 |
| swing_min_v | slow | 0.829 | – | 0.830 |
| pushing_mhz_per_v | typ / slow / fast | −272 / −271 / −277 | – | −278 / −277 / −282 |
| power_core_mw | typ | 11.14 | 11.21 | 11.21 |

With the fix the band table at typ moved by at most 2.6 MHz at code 0 and 0.5 MHz at code 255 in every band, and no band step by more than 0.01 %. The lower gate alone ran its fast corner with the fixed load at 20.45 µm, so its preset at fast is not comparable.

The largest core figure at fast is now 1.295 V, |Vds| of a segment driver's PMOS (xdrv_fseg7), which the bench still reads against vdd. Against vbank it is about 1.23 V, so the figure is an upper bound on those 63 PMOS devices until the bench's device list names vbank as their supply. The next is |Vgd| of a segment driver's NMOS at 1.291 V, whose input sits at vdd while its output rings 31 mV below ground. The units themselves reach 1.260 V.

No crossing was run. The tank's lowest point deepens as the devices get faster and colder, from −0.029 V at slow (125 °C) to −0.064 V at typ and −0.075 V at fast (−40 °C), and vbank is highest at the highest supply, so the fast corner (ff, 1.26 V, −40 °C) is taken as the units' worst case. The units keep 60 mV to the rating there, enough for the code step from 0 to 255 that the bench leaves out, which pulls the tank about 30 mV further below ground.

## 5. Remaining

The device_voltage row is still missed at typ and fast, at 1.379 and 1.448 V, by cml_div2's clock pairs, which this fix does not touch. span_over_step_min at slow fell from 1.32 to 1.28, and the proportional unit from 0.48 to 0.47 of the fine unit at slow, both already misses. The fixed load now holds 0.53 pF, which leaves less to trim out for a wider pair.

## 6. Runs

Every figure comes from the schematic, working tree of 2026-12-22, made by `signoff sim signoff/clockgen.toml osc --corner C` at typ, slow and fast, before the fix, with the lower gate alone and with the fix. The fixed load was trimmed on scratch decks of the bench's gain deck (band 7, fine code 128, 2.5 ps maximum step, the preset window only), which reproduced the bench's preset of the core before the fix to 0.1 MHz (3.99955 GHz). The divider's levels come from an operating point of the two rppd alone in each corner's header.
