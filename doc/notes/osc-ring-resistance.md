# osc: ring Q above its row once the cross-section was solved

## 1. Failure

With R and L taken from a filament solution of the cross-section at 4 GHz, the ring of the earlier geometry (TopMetal2 conductors 28 µm wide and 28 µm apart, a 4.0 mm perimeter, strips of 0.255 to 0.7825 mm) gave a ring Q of 13.99 against the 10 to 12 row. Its bands also left a gap between wire counts 1 and 2 (band_cover_low 3.940 GHz, band_overlap −8.5 %), and band 7 at fine code 128 ran at 4.236 GHz (typical corner, schematic, `signoff sim signoff/clockgen.toml osc --corner typ`).

## 2. Cause

The typed ladder put each conductor's current into one skin depth on its lower face, 0.93 Ω/mm. With the strips open and the shield slotted, nothing beneath the ring carries image current, so the solved current flows on both faces and crowds toward the edges. That gives 0.692 Ω/mm, and the loop inductance is 0.766 nH/mm against the 0.836 nH/mm of the geometric-mean-distance estimate. Q therefore rose, and the ring's inductance fell by 8 %, which moved every band up. The solved lane resistance is 6 to 7.5 Ω/mm rather than 11.6 Ω/mm, so the outer-lane strips 0 and 1 became stronger and their steps grew to 2.4 and 2.9 %.

The typed lanes were also 1.4 µm apart, under the kit's TopMetal1 minimum space of 1.64 µm (rule TM1.b).

## 3. Fix

The conductors were brought to 18 µm apart, which lowers the loop inductance and adds proximity loss (solved Q 11.45 with no lane beneath, 10.73 with every lane open beneath it). The conductors stay 28 µm wide. The lanes were set to the TopMetal1 minimum space (2.59 µm wide, 1.64 µm apart). The perimeter was set to 4.81 mm, where the ring alone with strips 0 to 6 shorted has the same susceptance at 4 GHz as the typed ladder (−44.5 mS), found by AC runs of the ring alone in the form of the oscillator bench's ring deck. The strip lengths were then scaled so that the ring-alone step estimate, times the ratio of bench step to estimate found in the first run, came near 0.8 % for the lowest strips and 1.2 % for the highest, with every strip at or under 0.8 mm.

The two runs are listed below. Both are typical corner, schematic, `signoff sim signoff/clockgen.toml osc --corner typ`.

| Run | Conductor space | Perimeter | Strip lengths (mm) | ring_q | cover_min_ghz | cover_max_ghz | overlap_min_pct | Band 7, code 128 |
|---|---|---|---|---|---|---|---|---|
| 1 | 28 µm | 4.00 mm | 0.255, 0.280, 0.365, 0.435, 0.5025, 0.630, 0.7825 | 13.99 | 3.940 | 4.636 | −8.5 | 4.236 GHz |
| 2 | 18 µm | 4.81 mm | 0.115, 0.250, 0.280, 0.435, 0.560, 0.745, 0.800 | 11.51 | 3.727 | 4.359 | 56.2 | 4.002 GHz |

The second run meets all four rows at the typical corner, and the same ring meets the three band rows at slow and fast (section 5 of the oscillator datasheet). Its band steps run from 0.57 to 1.29 %, so the smallest steps (wire counts 0 to 2 and 12 to 14) lie under the 1.0 % budget line, while the fine span over the largest step rose to 1.84.
