# model: charge kicks of zero width

## 1. Failure

The first ISF run read the first kick at 76 s/C, against 15 s/C or less for the other 19, and the fit of four harmonics left a residual larger than the ISF itself (13.1 s/C rms against 12.4 s/C). The period after the first kick was 1.2 ps longer than the others, where every later kick moved it by under 0.3 ps (typical corner, schematic, scratch run of benches/osc_isf.sp with the kicks three periods apart).

## 2. Cause

The kicks came from one PULSE source with a width of 0, which ngspice reads as the default width, the whole run. After its first rise the source held 4 mA across the tank to the end. The same source on a 1 pF capacitor delivered 387 fC by 2.1 ns and about 4 pC in every later nanosecond.

## 3. Fix

The pulse has a width of 1.0001 ps between rises and falls of 4.0003 ps, 20.0 fC a kick, which the capacitor check confirmed (20.0, 40.0, 60.0 and 79.9 fC after the first four kicks). In the corrected run the period after a kick settles within one period, so the kicks come three periods and about a twentieth of one apart, and each kick's phase is read from 0.5 ns after it to the next kick.
