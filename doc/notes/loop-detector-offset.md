# loop: the model's detector offset differs from the loop's

## 1. Failure

With the model of the model rows and corrections compared cycle by cycle, model_agreement missed at slow with step_mismatch_pct = 43.86 % (loop bench at slow, revision 197e48b, schematic, records passed again through the measurement of revision 6cc545e). The transistor run started with e[0] = −0.92 ps and decided bb = 0 at its first edge. The model, whose detector offset is the bbpd deck's +2.22 ps, decided bb = 1, so the two loops met the 20 ps step with their codes 8 half-units apart.

## 2. Cause

The detector's offset in the loop is not the bbpd deck's. The settling run, which has refbuf and both sa_flop on transistors with the clock root and tap loads, settles to a final mean of −4.07 ps at slow, and the transistor run's first decision agrees with an offset below −0.92 ps. The former bench's records show the same difference at every corner (final means of −1.8, −4.0 and −0.1 ps against offsets of 3.44, 2.22 and 3.64 ps). Where it comes from (the clock pin's load and edge in the loop against the bbpd deck's, the reference pulse width, or the divided edge's shape) is not settled.

## 3. Fix

None is in place. The row's figure keeps the model bench's offset, as the model rows use it. Passed through the same measurement with the model's offset set to the settling run's final mean, the slow records give 1.91 % and 2.13 % for the two steps, so the rest of the model follows the transistors. The bbpd deck, or the offset that the model takes from it, must be brought to the detector as the loop drives it.

## 4. Later change

The transistor run no longer starts 0.5 ps behind the divided edge, between the two thresholds. Its first error is aimed 3 ps above the offset of the bench's own detector deck, from which the model takes its offset too, so both runs decide bb = 0 at the first edge as long as the loop's offset lies within 1 ps of the deck's and the first error within 1 ps of its aim. Both runs' decisions before the step are printed, and the bench fails when they differ (doc/loop.md, section 3). The margin keeps the first decision common to both runs, but a deck offset far from the loop's still moves every later zero crossing of the model, so the deck must still be brought to the loop's offset.
