# model: charge kicks closer than the swing settling

## 1. Failure

The first ISF run placed 20 kicks of 20 fC three oscillator periods apart and read the phase of each kick from the crossings 0.3 ns after it. The fit of four harmonics left a residual as large as the ISF itself (12.5 s/C rms against 12.4 s/C), and the first kick read a delay of 1.5 ps where its neighbours read under 0.3 ps (typical corner, schematic, scratch run of benches/osc_isf.sp).

## 2. Cause

A kick disturbs the swing as well as the phase, and the swing settles over about three periods. The period right after a kick was 0.24 ps long, the next 0.04 ps and the third 0.003 ps, so a window that opens 1.2 periods after the kick misses most of the phase that the swing disturbance still converts. The first kick also came at 1.0 ns, while the period was still settling from the start kick (periods of 249.95 to 251.27 ps before 1.0 ns).

## 3. Fix

The kicks now come four periods plus a twentieth of one apart, from 2.0 ns, and each window opens three periods after its kick and holds the crossings of the fourth period. The window before the first kick opens at 1.2 ns. The run is 22 ns long at the 1.25 ps step, against 16 ns before.
