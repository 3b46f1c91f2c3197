# model: ISF kicks on a tank still settling

## 1. Failure

The differential ISF of the model bench had DC terms of −24.6, −4.4 and +33.6 fs/fC at typ, slow and fast, with fit residuals of 15.1, 12.3 and 3.8 fs/fC, where the core's symmetry under the exchange of p and n with half a period makes that ISF odd and its DC term zero. The model passed the ring's 1.8 Ω low-frequency noise through the DC term, which gave 75 % of the oscillator's white noise and −97.3 dBc/Hz at 1 MHz at typ (signoff sim model, schematic, all three corners, CI of 8524e29).

## 2. Cause

The kicks began 2 ns after the start kick. A run of benches/osc_isf.sp without kicks (typical corner, schematic, scratch run) shows the period still at 248.83 ps at 2 ns, 248.42 ps at 5.5 ns and 248.355 ps from 12 ns on, falling by a factor of about 0.86 a cycle (a time constant of about 1.7 ns). The fit shared one period among all windows, so it took that drift as a delay of every kick. A single kick of 20 fC at 8 ns, read against the run without kicks, delayed the crossings by 164 fs in its own cycle, 212 fs two cycles later and 263 fs after 6 ns. The same slow mode therefore carries up to a fifth of a kick's delay, and a window read from 0.5 ns after each kick missed it.

## 3. Fix

The bench runs the deck twice from the same start. The first run has no kicks, and its period must hold within a band of 0.05 ps from some rising crossing before 7.5 ns to the end of the run. On the netlist of that sign-off run the crossing came at 6.20, 5.97 and 2.23 ns at typ, slow and fast (scratch runs). The kicks of the second run are placed at chosen phases of that run's crossings from there on, and each kick's delay is read against the first run at the last crossings before the next kick. The analysis fails when the two runs differ before the first kick, when the period without kicks moves by more than 0.05 ps from the first kick to the end, or when the kicked period is more than 0.05 ps off at the next kick. Kicks of 20 fC three cycles apart left it 0.054 ps off at fast, so the kicks carry 10 fC. The slow mode's rest at the next kick is read with that kick, and two lead kicks at the last phases of each train, which the fit leaves out, give the first readings the same share. The differential ISF's DC term and second harmonic must lie within 2 % of its fundamental. With the fix (signoff sim model on the working tree of 22 December 2026, schematic), the DC term is −0.017, −0.030 and −0.040 fs/fC at typ, slow and fast against fundamentals of 22.2 to 23.6 fs/fC, the largest even term is 0.52 % of the fundamental, and the oscillator gives −112.1 dBc/Hz at 1 MHz at typ with 15 % of its white noise from the tank.
