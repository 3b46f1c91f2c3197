# CI: the settled oscillator benches ran a sign-off run past CI's two hours

## Failure

CI on commit 82625e1 stopped at its limit of 7,200 s inside `make signoff`, after the spec group had printed its table and while the fault group still ran. CI on commit 76976d7 had taken 73 minutes for the spec group alone.

## Cause

Since the oscillator bench reads every frequency from a settled tank (doc/oscillator.md, section 8), each band or gain deck holds a code from the operating point for 12 ns, about two minutes of CPU. Three things made a sign-off run too long:

- The model bench ran its own 30 band decks and 3 gain decks at each corner beside the oscillator bench's same decks. At typ on the working tree of 2026-12-23 (`signoff sim signoff/clockgen.toml model --corner typ`, schematic, beside a second model bench) the bench took 6,186 s of CPU (model.cpu_total_s), of which 3,301 s were band decks (model.cpu_band_s) and 363 s gain decks (model.cpu_gain_s). The oscillator bench's 39 decks at typ in a run beside it took 4,810 s, counted as the sum of each deck's wall time.
- The fault fine_unit_half_width was judged at cold_start, so the fault group reran the whole model bench at three corners on the faulted core, about 19,000 s of CPU after the spec group.
- A sign-off run starts its runs in the order of the specification's rows, eight at a time under the Makefile's JOBS. The loop bench, whose corners are chains of runs about half an hour long end to end, comes after the oscillator bench, 32 detector samples, 64 rx samples, the divider and the model bench in that order, so it started late and its chains shared the cores with every other run. Putting its [[bench]] table first changed nothing: in CI on commit af70929 the first runs were still the oscillator bench at three corners and the detector samples, and the loop bench had not started 8 minutes into the sign-off run, when that CI run was stopped.

## Fix

- The oscillator and model benches write the same static decks on the same cells (benches/shared_runs.py). In a sign-off run each deck runs once at a corner, and the second bench links the first one's files. The model bench's gain runs are now the oscillator bench's gain decks, at its 1.25 ps step. Unit tests: tests/test_shared_runs.py.
- The row band_overlap_cold is judged by the bench bands, the oscillator bench's ring and band decks alone (`benches/osc.py --bands`), without its schematic, gain and pushing decks, which no row judges at that crossing.
- The fault fine_unit_half_width is judged at band_overlap_cold, from one run of the bench bands. With the fault planted, the model bench at typ still printed a cold start of 14.544 µs against the row's 10 µs (doc/model.md, section 3).
- The sign-off run holds 16 runs at a time (SIGNOFF_JOBS in the Makefile), so that the loop bench starts once the short samples ahead of it have run, and the oscillator and model benches run at niceness 10, below the loop bench's chains. The oscillator bench runs eight decks at a time, so that the fault group's one run is short.

## After the first fix

A CI run on a fresh clone of commit aa1e267 (`CI=true bash .ci/run` with an empty HOME, on this 8-core machine) passed every check that is not on the pending list, with the fault group 3 of 3, but took 125 min 19 s against CI's 120 minutes:

- packages and the logic build about 3 minutes; pytest 25 minutes beside the sign-off run (1,310 passed, 1 xfailed);
- the spec group 6,770 s, from about 22:51 to 00:44 by the clock of that run. The model bench's band decks all came from the oscillator bench (model.cpu_band_s = 0 at every corner) and the bench took 3,069, 3,057 and 3,083 s of CPU at typ, slow and fast against 6,186 s at typ before. The loop bench started about 10 minutes in, behind the detector and rx samples, and its chains ended about 85 minutes in. The oscillator benches at nice 10 got about 9 % of a core a deck while the loop bench, the samples and pytest ran, and ended last, followed by the model bench's own model runs;
- the fault group 636 s; the timing check 81 s.

The run was 5 minutes over CI's limit, and the CI run of commit 850613c, the same benches, stopped at the limit in the timing check after the sign-off run. The machine was busy for nearly the whole run (922 minutes of user CPU in 125 minutes on 8 cores), so the length is set by the CPU of all runs together, and by a tail: the model benches at the three corners ran their sensitivity deck isf_kick, their pair and divider noise decks and then their model runs one after another for 14 minutes after the last band deck, with five cores idle. Their own decks had run at the same niceness as the band decks and ended with them.

## Second fix

Only repeated runs, budget decks and the order of the work were changed; no deck that a row reads changed, so every row's figure stays as it was.

- The osc bench of the sign-off run runs the ring and its 30 band decks alone (`benches/osc.py --bands`, as the bench bands did), which give every row it judges. Its schematic deck (412 s of CPU at typ), its preset deck at the band table's step and its two pushing decks, which only the budget lines read, run in the whole bench outside CI (`make osc-budget`, benches/osc_budget.toml), and `make crossings` runs that bench at the crossings. The bench bands is gone, and band_overlap_cold and the fault fine_unit_half_width are judged by the osc bench at the slow, cold crossing. The model bench runs its three gain decks itself.
- The loop bench's detector, divider and shift decks are the model bench's own decks and now run once at a corner for both (benches/shared_runs.py), about 300 s of CPU a corner. The store's key leaves out the comments of the included files, since the two benches' netlists differ only in their first comment, and it keeps a deck that measures into its log alone by that log.
- The model bench runs at niceness 10 and the band decks at 15, below it, so that its own decks end before the last band deck, and its sensitivity, pair and divider noise decks start as soon as their block runs are done. After the band table, its model runs, drift sweep and jitter run take a process each beside the cold starts with register errors, which before ran one after another (116, 94, 27 and 268 s of CPU at typ in the CI run of aa1e267).


## After the second fix

A CI run on a fresh clone of commit b7b3b0d (`CI=true bash .ci/run` with an empty HOME, on this 8-core machine, nothing else running) exited 0 in 115 min 54 s, under CI's 120 minutes by about 4 minutes:

- packages and the logic build about half a minute; pytest 18 min 41 s beside the sign-off run (1,312 passed, 1 xfailed);
- the spec group 6,094 s against 6,770 s. Every spec figure of its report equals that of the CI run of aa1e267. The loop bench started 9 minutes in and its chains ended about 91 minutes in; the model benches linked the detector, divider and shift decks from the loop bench (model.cpu_detector_s and model.cpu_shift_s 0 at every corner), read 24 of their 30 band decks from the osc bench and ran 6 themselves, and ended before the last band deck of the slow, cold crossing, with which the spec group ended;
- the fault group 733 s, 3 of 3 passed; the timing check 90 s;
- 895 minutes of user CPU against 922. Eight copies of one band deck of that run (wire count 7, code 255, typ) side by side on the otherwise idle machine took 106 to 127 s of CPU each, and two side by side 86 and 96 s, so a deck costs more CPU the busier the machine is.

The margin is small, and the run is still bound by the CPU of its decks: the band decks (30 at each of four corners and 30 in the fault group) and the loop bench's chains, about 85 minutes of CPU a corner. A cut that would leave more room changes figures and was not made: a longer time step for the band decks with the trapezoidal rule's frequency warping taken out (hand decks of wire counts 1 and 2 at the slow, cold crossing, copied from the CI run of aa1e267: at 4 ps one took 67 s of CPU against 89 s at 2.5 ps, three side by side, and with the warping taken out at both steps the two spans moved by 0.06 and 0.05 MHz and the frequencies by 0.19 to 0.25 MHz). On the 2-core machine the brief mentions, the present benches cannot fit.
