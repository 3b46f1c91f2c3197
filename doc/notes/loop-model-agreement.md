# loop: model step response decided by the first two decisions

## 1. Failure

The loop bench compares the sum of |e| over the eight cycles from the 20 ps reference step of its transistor run with the same sum from the sampled model. Run free from the transistor run's first phase error, the model differed from the transistors by 53.0 % at typical, 47.2 % at slow and 22.2 % at fast against the limit of 20 %. The transistor records were those of the loop bench at revision a4872cb (schematic), and the model was given the loop bench's own oscillator fit with the detector offset and fd window of the model bench's decks at each corner (3.21, 0.65 and 3.73 ps).

## 2. Cause

The transistor run starts in lock, with the first phase error 2.3 ps at typical and 0.3 ps at slow. Both lie within about a picosecond of the detector's offset, and the offset that decides bb in the loop is not exactly the one of the bbpd deck. At typical the transistors decided bb = 0 at the first two edges and raised the codes by 4 units, while the model, with its offset of 3.21 ps, decided bb = 1 and lowered them. The step then met a loop moving the other way in each run, and the two sums differed by half.

## 3. Fix

Before the step, the model now takes the transistor run's own decisions, read from bb as the logic captures it half a cycle after each reference edge (the wave bb_at_logic of the transistor deck). Both runs reach the step from the same codes, and from the step on the model decides on its own. The same records then give 7.7 % at typical and 13.0 % at slow.

At fast the figure stayed at 22.2 %, because the transistors recovered 3.3 ps a cycle after the step and the model 4.1 ps. The fit run now also measures 15 single fine units within one segment, so the model takes the units by their own gain. The rerun at fast (`signoff sim signoff/clockgen.toml loop --corner fast`, schematic) gave a unit gain of 0.513 MHz against 0.506 MHz a unit over whole segments, and step_mismatch_pct = 19.8 %. The rest of the difference at fast is a frequency error of the model at the preset fine code 95, about 0.5 MHz, which comes from extrapolating the open run's frequency at code 128 over 33 codes. At typical and slow the first cycle after a code change also moved the transistor's phase by about 1.5 ps less than the model's. This note first put that down to the oscillator following the codes later than the model's output delay, but the tank's period follows the codes at that delay within 0.1 ps. The difference is the step of the tank's phase at a code change (code feedthrough, +0.84 ps for a rise of 4 units and −1.31 ps for a fall of 8.5 in the transistor runs of design review finding R47) and the detector's kickback on div125 (bbpd-kickback).

## 4. Later change

The model no longer takes the transistor run's decisions. The agreement figure now compares each run's correction, its e less the e of the same run held open, with the model of the model rows (the band table, loop parameters and controller of the model bench). The closed run starts 0.5 ps behind lock, and the step comes at the second edge. Both runs decide the first edge on their own, which at slow exposed a detector offset in the loop about 6 ps below the bbpd deck's (loop-detector-offset). The model carries the kickback measured by the shift deck, the feedthrough measured in the fit run and the output delay measured in the closed run (doc/loop.md, section 4).

