# loop: model_agreement lost at slow and fast with the 0.15 µm units

## 1. Failure

model_agreement held at slow (15.4 %) and fast (18.1 %) on the core with 0.13 µm fine units (sign-off run of commit e752baa) and missed there on the core with 0.15 µm units: 31.77 and 43.61 % in the CI run on a fresh clone of commit aa1e267 (loop bench, transistor run and model, schematic). Typ was already missed (29.23 %).

## 2. Which change moved it

Between the two runs the start margin became 0.85 of the acquisition step (commit 9cc407c), the oscillator and model benches began to read settled and the core took 0.15 µm units with the MIM load at 18.08 µm (commits a968840 and a7372c4), the reset registers were regenerated (df783d6) and the d_cosim delay's nudge doubled (ad01adf). The loop bench was run at each commit below with `signoff sim signoff/clockgen.toml loop --corner C` on a clone of that commit (schematic, 2026-12-24).

| Commit | slow (%) | fast (%) |
|---|---|---|
| 9cc407c, start margin only | 15.46 (later step) | 18.22 (earlier step) |
| a7372c4, 0.15 µm units and MIM load | 31.74 (earlier step) | 43.96 (earlier step) |
| afa21bc, the core of a7372c4 with the later registers and nudge | 31.77 (earlier step) | 43.61 (earlier step) |

The core change moved both figures. The registers and the nudge moved them by under 0.4 %, and the start margin not at all. The earlier reference's step, cycles 9 to 16, carries the miss at both corners. The detector is not the cause here: the settling runs settle at +2.89 and +1.33 ps at slow and fast, within 0.7 ps of the detector deck's +3.26 and +2.02 ps, and both runs decide alike at every edge before the step.

## 3. Slow: the tank still settling after the start edge

Held open at the preset codes, the new core's tank still settles over the four divided periods after the start edge: at slow its periods differ from 8 ns by −1.03, −0.23, +0.23 and +0.48 ps (old core −0.88, −0.42, −0.16 and −0.01 ps), at fast by −1.98 to +0.12 ps. The held-open correction took each run's own slips, but the model's oscillator ran at its band table's frequency from the first cycle, so its e lay 2.5 ps above the transistors' by cycle 3 at slow (1.4 ps on the old core). At cycle 7 the transistors decided 1 at e = +1.48 ps and the model 0 at +5.23 ps, and the second window began from codes apart.

Fix: the model's oscillator follows the transistors' held-open path, cycle by cycle (doc/loop.md, section 4). The slow records of the loop bench on commit afa21bc, passed again through the measurement of commit 8808131, give 16.35 and 11.76 % for the two steps, with both runs' decisions equal at all 17 cycles. The loop bench run on commit 8808131 at slow and fast gave the same figures, 16.35 % at slow with no parting decision and 43.61 % at fast with the runs parting at cycle 15 (transistors 1, model 0), and the model's held-open slips equal the transistors' (mean +0.325 and −0.094 ps). Typ, from its records passed through the same measurement, stays at 29.23 % (16.56 % for the later step).

## 4. Fast and typ: the transistors answer the codes late and then more strongly

At fast both runs decide alike up to cycle 14 and hold the same codes, yet the corrections part. After the codes fall by 8.5 units at cycle 2, the transistors' correction trails the model's by 2.2 ps over cycles 2 and 3, at every corner and on the old core too (2.0 ps at fast on 9cc407c). From cycle 9 on, with the proportional code 8 to 10 half-units above its centre, the transistors recover 1.1 to 1.8 ps a cycle faster than the model, as a proportional unit about 1.24 times the fit's would give; the oscillator bench reads the settled unit at 0.322 MHz at fast, against the 0.260 MHz of the loop bench's fit, whose windows open 1.5 ns after each change. At typ the same trail of about 2 ps leaves the transistors' e at −0.21 ps at cycle 7, where they decide 1 and the model, at +1.43 ps, 0.

Attempts at fast on the present core, each run on the records of the loop bench on commit afa21bc (fast, and typ and slow where given) through the bench's measurement:

| Attempt | fast (%) | typ (%) | slow (%) | Kept |
|---|---|---|---|---|
| Model on the transistors' held-open path | 12.56, 43.61 | 16.56, 29.23 | 16.35, 11.76 | yes |
| As above, with the proportional unit of the oscillator bench read settled (0.322 MHz at fast, 1.24 times the fit's) | 23.65, 35.36 | | | no: one corner, a figure from another bench's band and code |
| As above (path), with the codes acting 0.15 of a cycle later than the measured output delay | 9.88, 46.97 | 12.17, 19.35 | 12.12, 13.42 | no: no run measures such a lag, and it worsens fast |

fast stays missed after these three, at 43.61 % on the kept form. The open fix is a model of the tank's answer to a code change in time, measured from the fit run over longer holds, which this note leaves for the next attempt.
