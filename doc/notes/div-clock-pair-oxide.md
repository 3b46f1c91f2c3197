# Divider note: clock-pair gate voltage on the tank

## 1. Failure

The oscillator bench's device voltage row (every terminal pair of every sg13_lv device in swo_core and of cml_div2's clock pairs, 1.32 V at most) was missed by the divider's clock pairs at typ and fast. Over every band, |Vgs| reached 1.379, 1.288 and 1.447 V at typ, slow and fast, and |Vgd| 1.336, 1.244 and 1.397 V (`signoff sim signoff/clockgen.toml osc --corner C`, working tree of 2026-12-22, schematic). Every peak came from band 0, which has the largest swing. The gates themselves rose to 1.50, 1.41 and 1.59 V above ground.

## 2. Cause

The clock gates were biased at 0.86 vdd (about 1.03 V at typ), and 150 fF of coupling against about 29 fF on the gate node passed 0.84 of the tank swing (a deck of cml_div2 alone driven by the tank's swing). At fast the gates therefore swung ±0.48 V about 1.08 V. The common source of each pair sits near 0.15 V, because it follows the track and hold nodes below the sense and latch pairs, so the gate peak appeared almost whole as |Vgs|. The 0.86 vdd bias had been chosen for the tail's headroom at the slow, cold crossing. The div bench's 0.4 V per side is below the tank's 0.50 to 0.58 V, so that bench never showed the peak.

## 3. Fix

The coupling capacitor was cut to 51 fF (MIM, 5.8 by 5.8 µm), so that 0.57 of the tank swing reaches the gates, and the clock bias was lowered to 0.77 vdd (top resistor 2.8 kΩ). Lower gate voltage alone cost the tail its headroom. In a first try with 59 fF, an 8 fF shunt MIM, a 0.74 vdd bias and the 6 µm pairs, the slave swing at the cold crossing fell from 0.453 to 0.402 V, div2000 first toggled at 3.38 ns instead of 1.17 ns, and the chain did not divide at 4.6 GHz (`signoff sim signoff/clockgen.toml div --corner slow --at temp=-40 --at vdd=1.14`). A deck of cml_div2 alone showed that a wider tail mirror barely helped (0.395 to 0.410 V), while wider clock pairs brought the swing back. The clock pairs were therefore widened from 6 to 10 µm, which lowers their gate voltage at the tail current and adds enough gate capacitance that no shunt capacitor is needed. The slave swing at the cold crossing is then 0.449 V at 4.6 GHz (0.453 V before), and the range rows read as before: fmax 7.0, 4.95 and 8.0 GHz at typ, slow and fast and 4.95 GHz at the cold crossing, fmin 1.6 GHz everywhere (`signoff sim signoff/clockgen.toml div --corner C`). The delay to div125 moved by at most 5 ps and the idle current rose by at most 16 µA.

The clock pairs' largest terminal voltages over every band are listed below, from the osc bench on the schematic. The old figures come from the working tree of 2026-12-22 before the change, and the new ones from the same tree with this cell (`signoff sim signoff/clockgen.toml osc --corner C`, and `--corner slow --at temp=-40` for the crossing). Gate to bulk is the gate's own voltage above ground, which the row does not read.

| Corner | \|Vgs\| old, new (V) | \|Vgd\| old, new (V) | \|Vds\| old, new (V) | Gate to bulk old, new (V) |
|---|---|---|---|---|
| typ | 1.379, 1.115 | 1.336, 1.083 | 0.441, 0.358 | 1.500, 1.248 |
| slow | 1.288, 1.052 | 1.244, 1.018 | 0.415, 0.359 | 1.407, 1.182 |
| fast | 1.447, 1.157 | 1.397, 1.124 | 0.447, 0.376 | 1.591, 1.305 |
| ss, 1.14 V, −40 °C | not run, 1.101 | not run, 1.076 | not run, 0.373 | not run, 1.195 |

The tank's load moved little. An AC analysis of cml_div2 alone at 4 GHz (schematic, outside the benches) gives 22.1 fF and 21.8 fF a side at typ and fast, against 21.7 and 22.2 fF before, and the parallel resistance rose from about 10 to 16 kΩ. In the osc bench every band edge moved down, by 0.67 to 0.86 MHz at typ, 0.75 to 0.96 MHz at slow and 0.56 to 0.96 MHz at fast (1.0 to 1.8 fine units), and the preset frequency at typ moved from 4.0003 to 3.9996 GHz. The lossiest band's loop gain at slow went from 1.727 to 1.729. The device voltage row still misses at fast, at 1.338 V, on swo_core's proportional varactors (xcprop16p and xcprop16n), which this cell does not reach.
