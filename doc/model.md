# Sampled loop model

## 1. Design

The sampled loop model steps the whole loop once per reference cycle, as section 5 of "Architecture of the 4 GHz standing-wave clock generator" lays out. The oscillator, the divider and the detector are a few equations (model/sampled_loop.py with the band table of model/oscillator_model.py). They close around model/controller.py and model/monitors.py, a bit-exact transcription of clockgen_ctrl and its blocks in rtl/. Each cycle the model samples the detector at reference edge n, hands bb, fd and the divided-edge count to the controller, and advances to edge n + 1 with the codes that the controller returns.

The oscillator phase φ is counted in oscillator periods, and div125 rises wherever φ crosses a multiple of 32. The codes c[n] held through cycle n take over from c[n − 1] at d·T after reference edge n, where T is the reference period and d the logic's output delay as a fraction of it. Cycle n therefore runs in two segments.

```
f(c, n)    = F(c) · (1 + δ + κ·n)
φ(nT + t)  = φ[n] + f(c[n−1], n) · t                                 for 0 ≤ t < d·T
φ(nT + t)  = φ[n] + f(c[n−1], n) · d·T + f(c[n], n) · (t − d·T)      for d·T ≤ t ≤ T
```

Here δ is a static frequency error and κ a drift per cycle, which the start grid and the band-edge drift use. With the codes held, each divided edge follows the last by 32 periods, t_div[k+1] = t_div[k] + 32 / f. Across a code change the edge time solves φ = 32k over the two segments. The phase error e[n] = t_div[n] − nT is the time from reference edge n to the nearest div125 rising edge, within half a divided period.

A change of wire count does not act with the fine and proportional codes. The oscillator keeps the old wire count at the new fine and proportional codes until τ_c (more strips closed) or τ_o (fewer strips closed) after the codes change, and the cycle in which that falls runs in one more segment. A delay may reach past the next reference edge, and then the old band holds through whole cycles. A band change that takes effect before one still pending cancels the later one. The band in force b_eff and the frequency follow as below.

```
b_eff(t)   = b[n−1] until d·T + τ after edge n, then b[n]      τ = τ_c when b[n] > b[n−1], else τ_o
f(t)       = F(b_eff(t), c_f, c_p) · (1 + δ + κ·n)
```

The divided edge integrates f over each segment, so a band step delayed by τ moves every later divided edge by τ · (F_new − F_mixed) / F_new, where F_mixed is the old band at the new codes. At a band step the word is recentred by about one band step, so F_mixed lies about one band step from the target and each nanosecond of delay adds about 12 ps to the phase error.

F follows the LC law of each band, f = 1 / (2π √(L_b (C_b + c_f ΔC_f + c_p ΔC_p))). It makes 1/f² linear in both codes, so one band needs only its frequencies F0[b] and F255[b] at fine codes 0 and 255 with 16 proportional half-units on, and all bands share the ratio r of a proportional half-unit to a fine unit.

```
1 / F(b, c_f, c_p)²  = 1 / F0[b]² + (1 / F255[b]² − 1 / F0[b]²) · (c_f + r·(c_p − 16)) / 255
```

The detector outputs and the count of the frequency monitor follow from the phase at edge n. The detector offset is t_os, v_bb and v_fd are independent Gaussian detector noise of rms σ with a fixed seed, and t_rt is the retime delay.

```
bb[n]         = 1 when e[n] − t_os + v_bb[n] < 0                   (divided edge early, oscillator fast)
fd[n]         = div125q at nT + t_os − v_fd[n], with div125q = div125 delayed by 8 periods + t_rt
div_count[n]  = div125 rising edges from edge 0 to the falling clock edge at nT + T/2
```

fd is low at lock and changes where e − t_os crosses −2 ns − t_rt or +2 ns − t_rt, so the model's slip window is 4 ns wide at 4 GHz and t_rt places it. div_count feeds the frequency monitor's Gray counter, whose first synchroniser flop samples on the falling clock edge.

The controller captures bb and fd at the falling clock edge and returns the codes that hold from the next rising edge, so a decision at edge n sets c[n + 1]. It holds freq_detect, loop_filter with its four states, band_search, lock_detect, sigma_delta, freq_monitor, runlength_monitor and regfile. tests/test_controller.py compares it with the RTL in Icarus cycle by cycle, a test not run for this document. A run starts at the edge that loads the presets, which comes four reference edges after reset release (two synchroniser flops, the enable cycle and the load cycle). The cold starts keep the registers' reset values, as a chip does from power-up: the band steps and FINE_GAIN of the present typical table (design review R55). The start grid and the band-edge drift write the 14 band-step registers and the fine-gain register from the corner's own band table, and the cold starts with register errors write the corner's values scaled by the error.

## 2. Parameters

The model bench (benches/model_bench.py) measures the parameters in its own ngspice runs at each corner and then runs the model with them in the same command. The band table comes from the oscillator bench's 30 band decks (b00_c000 to b14_c255, one per wire count and end of the fine range, 2.5 ps step), and the three gain runs are that bench's gain decks, which hold the preset band at fine code 128, at 144, and at 144 with 32 proportional half-units (1.25 ps step). Each deck holds its codes from the operating point and is read over 10 to 12 ns, once the tank has settled, as the oscillator bench reads it (section 8 of "Standing-wave oscillator"). The bench writes the same band decks as the oscillator bench, on the cells of its netlist that they reach, and the same detector, divider and shift decks as the loop bench, so in a sign-off run each runs once at a corner: the bench that reaches a deck second links the first one's files and log into its own folder (benches/shared_runs.py), leaves a file NAME.shared beside them that names the run they came from, and counts no CPU for it in model.cpu_band_s, model.cpu_detector_s, model.cpu_divider_s and model.cpu_shift_s. The gain decks are the bench's own in a sign-off run, since the osc bench there runs the band decks alone. Run alone, as under `signoff sim ... model`, the bench runs every deck itself. The bench runs at niceness 10 and the band decks at 15, so that its own decks are over before the last band deck, and its sensitivity, pair and divider noise runs start as soon as their block runs are done. The model runs, the drift sweep, the jitter run and the cold starts with register errors then run side by side, each in its own process with its own seeds. Before commit 82625e1 the gain runs were decks of this bench's own at a 2.5 ps step, which the figures below still hold. The detector run is the bbpd deck, one run at the corner. The divider run drives the chain at 4.0 GHz and gives the early and late boundaries of e at which fd flips. The model keeps its window 4 ns wide and centres it on the measured one, t_rt = −(early + late) / 2. The output delay is not measured by any run of this bench. It is estimated at each corner (output_delay_estimate) as the latest clock-to-code delay of the logic's timing check, read from benches/logic_delay.toml (doc/logic.md, section 6.1), plus the path from the reference at the flops to the bank gates beyond the logic, which the loop bench's transistor runs of revision 6cd7983 measured as 0.128, 0.176 and 0.104 ns at typ, slow and fast (their model output delay less their 1 ns logic delay, doc/loop.md section 6). On commit 7bb42f0 that gives 0.049, 0.075 and 0.035 of a cycle. Before revision 4 of the logic it was one estimate of 0.133 of a cycle (1.06 ns) at every corner, which the tables below still hold. Detector noise is 0 in the runs of section 3. The jitter run of section 5 sets it from the noise of the detector, the reference buffer and the divider chain and from an assumed reference floor.

The scalar parameters are listed below, all from `signoff sim signoff/clockgen.toml model --corner C` on the schematic, on the working tree of 2026-12-23 with fine units 0.15 µm long. The fine and proportional units are those of the gain runs at the preset. The model takes only their ratio and draws the size of a fine unit from the band table, which gives 0.610 MHz at the target in band 7 at typ.

| Parameter | Symbol | Run | typ | slow | fast |
|---|---|---|---|---|---|
| Reference period | T | fixed | 8 ns | 8 ns | 8 ns |
| Preset frequency, wire count 7, fine 128 | | gain | 4.0000 GHz | 3.9929 GHz | 3.9386 GHz |
| Fine unit at the preset | | gain | 0.6098 MHz | 0.5541 MHz | 0.6715 MHz |
| Proportional half-unit at the preset | | gain | 0.2968 MHz | 0.2682 MHz | 0.3216 MHz |
| Proportional-to-fine ratio | r | gain | 0.4867 | 0.4840 | 0.4789 |
| Detector offset | t_os | detector | 1.44 ps | 3.26 ps | 2.02 ps |
| fd boundaries, early and late | | divider | −1983.5, +2086.7 ps | −1964.0, +2133.6 ps | −1980.4, +2066.7 ps |
| Retime delay | t_rt | divider | −51.6 ps | −84.8 ps | −43.2 ps |
| Output delay | d | not measured | 0.125 | 0.194 | 0.084 |
| Detector noise, runs of section 3 | σ | none | 0 | 0 | 0 |
| Detector noise, jitter run (model.detector_sigma_ps) | σ | edge, divider, divider_wave, divider_noise | section 5.2 | section 5.2 | section 5.2 |
| Band and fine code nearest 4 GHz | | band table | 7, 128 | 7, 140 | 8, 126 |
| FINE_GAIN of the corner's band table | | band table | 3279 | 3583 | 2865 |
| Band switch delay, closing (model.switch_close_step_ns) | τ_c | band_switch | 3.42 ns | 4.72 ns | 2.38 ns |
| Band switch delay, opening (model.switch_open_step_ns) | τ_o | band_switch | 4.51 ns | 5.04 ns | 4.48 ns |

The bench does not print the band and fine code nearest 4 GHz and the corner's FINE_GAIN. They follow from its printed band table through model/oscillator_model.py, as the model computes them in the run. The measured fd window is 4.05 to 4.10 ns wide against the model's 4 ns. The band-step registers written equal their reset values at typ and differ from them by up to 19 units at slow and 13 at fast. The module's own typical set (TYPICAL in model/sampled_loop.py), which the known-answer tests use, carries t_rt = −42 ps from the divider chain's lag instead of the bench's −51.6 ps.

The band switch delays are the phase-equivalent steps of the switching deck (section 7.8 of "Standing-wave oscillator"), not its times to settle within one fine unit, because the divided edge depends on the integral of the frequency and the settling time is set by a tail of a few units that lasts tens of nanoseconds. Their figures come from the model bench runs of the table above. The loop bench measures no band switch delay, because its runs never leave the preset band, and its model keeps τ_c = τ_o = 0.

The band table at each corner is given below in GHz, from the band runs of the same commands.

| Wire count | typ, code 0 | typ, code 255 | slow, code 0 | slow, code 255 | fast, code 0 | fast, code 255 |
|---|---|---|---|---|---|---|
| 0 | 3.5763 | 3.6634 | 3.6877 | 3.7685 | 3.3694 | 3.4582 |
| 1 | 3.6313 | 3.7242 | 3.7386 | 3.8240 | 3.4245 | 3.5172 |
| 2 | 3.6939 | 3.7934 | 3.7990 | 3.8878 | 3.4855 | 3.5853 |
| 3 | 3.7437 | 3.8468 | 3.8477 | 3.9385 | 3.5333 | 3.6361 |
| 4 | 3.7986 | 3.9055 | 3.9027 | 4.0082 | 3.5852 | 3.6918 |
| 5 | 3.8445 | 3.9535 | 3.9501 | 4.0581 | 3.6284 | 3.7379 |
| 6 | 3.8939 | 4.0042 | 4.0012 | 4.1110 | 3.6742 | 3.7870 |
| 7 | 3.9406 | 4.0594 | 4.0481 | 4.1596 | 3.7195 | 3.8355 |
| 8 | 3.9909 | 4.1129 | 4.0987 | 4.2115 | 3.7682 | 3.8876 |
| 9 | 4.0348 | 4.1589 | 4.1419 | 4.2552 | 3.8121 | 3.9339 |
| 10 | 4.0812 | 4.2075 | 4.1878 | 4.3010 | 3.8584 | 3.9824 |
| 11 | 4.1285 | 4.2565 | 4.2328 | 4.3482 | 3.9072 | 4.0330 |
| 12 | 4.1784 | 4.3081 | 4.2804 | 4.3954 | 3.9586 | 4.0888 |
| 13 | 4.2250 | 4.3563 | 4.3240 | 4.4382 | 4.0075 | 4.1397 |
| 14 | 4.2737 | 4.4058 | 4.3695 | 4.4955 | 4.0587 | 4.1932 |

## 3. Runs and results

The cold start runs 240 cases, every one of the 15 bands at fine code 128 with 16 start phases. Phase k puts the first divided edge (k/16 − 1/2)·T from the load edge, −4 to +3.5 ns in steps of 0.5 ns, wrapped into half a divided period of that band. The logic starts cold in the frequency state and runs 2,500 cycles (20 µs). Each case is judged as the cold_start row describes, by the time from reset release to the first edge after which the mean of |e − t_os| over 32 reference cycles stays under 5 ps to the end of the run. A case that never gets there counts as the run's 20 µs, a lower bound that fails the row's 10 µs, and model.coldstart_unsettled counts such cases. Before commit abb975d such a case failed the bench, which left the row without a value: in the CI run of commit c0245c2 the fault fine_unit_half_width (every fine unit at half its width) stranded 9 of 240 starts at typ, and the fault check found no row failing.

The fault check plants fine_unit_half_width (every fine unit at half its width, so that gaps open between the bands) and judges it at band_overlap_cold, from one run of the osc bench, the ring and the band decks, at the slow, cold crossing. Judged at cold_start it reran this bench at three corners, about five hours of CPU in a sign-off run. With that fault planted in a copy, this bench at typ printed model.coldstart_us = 14.544 µs, over the row's 10 µs, with no start unsettled (`signoff sim signoff/clockgen.toml model --corner typ` on the working tree of 2026-12-23, commit 82625e1 with the patch applied, schematic, model); the run without it printed 8.568 µs.

The cold start of the row starts from the reset registers. Beside it the bench runs the same starts with FINE_GAIN 35 % above and below the corner's own gain, with every band step 20 % above and below the corner's own, and with the four combinations of the two, eight phases a band (120 starts) for each, in a process pool. For each it prints the worst start, the count of starts over 10 µs (model.coldstart_gain_p35_over and the like), the count never settled and the count that set cal_fail, and the sums model.coldstart_errors_unsettled and model.coldstart_errors_cal_fail. These figures hold no row. They show that the frequency state converges across the registers' errors, as section 2 of the architecture asks.

The start grid runs 102 warm starts in acquisition from the codes nearest 4 GHz at that corner. The start error is +20 or −20 ps, the detector offset 0, +2 or −2 ps in place of the measured one, and the start frequency error −1 to +1 fine unit in steps of 1/8, each run for 1,000 cycles at the corner's output delay d (0.133 in the tables below). A case settles at the first cycle after which e stays within 5 ps of its mean over cycles 104 to 127. The first form judged cycles 40 to 63, which left a case settling after 40 cycles without a figure (doc/notes/model-grid-window.md). It passes when it settles within 40 cycles, the gear shifts to tracking and lock is never lost. The 40 cycles are those of the transistor lock rows (lock_typical, lock_corners). No row holds the grid itself.

The band-edge drift runs 28 cases, each of the 14 band edges in both directions. A case starts on target with no phase error, in acquisition and 12 fine units inside the band-search threshold, at code 228 below an upward step or 27 above a downward one. The oscillator then drifts by 2·10⁻⁷ of its frequency a cycle (about 100 kHz per µs) in the sense that drives the integral word across the threshold, for 16,000 cycles. The figure is the largest |e| from the band step to the return of lock. A case that takes no step is a miss. The bench lists every case with its time to tracking and to lock, and prints model.drift_not_relocked, the count of cases that never lock again or raise a monitor flag. That count was added after the runs of this section. A rerun at typ with it gave 0 and the same cold-start, grid and drift figures; slow and fast were not rerun, so the table below gives their worst case only.

The drift sweep (drift_sweep in model/sampled_loop.py) tests the band-step learning of design review R32 and R42. The loop starts locked at code 64 of band 0 with the band-step registers at their reset values (the typical table), holds for 2,048 cycles, and the target then drifts at a quarter of the tracking gear's slew (1/256 fine unit a cycle in the band whose unit is the smallest part of its frequency) up to code 192 of band 14, holds 2,048 cycles, and drifts back. Each edge is crossed once up with its reset register (the first crossing) and once down with the register learned on the way up (the second). For each crossing the bench prints the peak |e − t_os| and the cycles with lock low, from its first step over that edge to the first step over the next (model.drift_first_eKK_peak_ps, model.drift_first_eKK_unlocked_cycles, and the same for second), the worst of each crossing, and model.drift_second_over_budget, the count of second crossings at 30 ps or more, the architecture's budget for a learned step; a miss of the budget is printed and fails nothing. A crossing that takes no step gives no figure; the bench prints it and counts such groups in model.drift_sweep_unmeasured, and they void no row's figure, because with a core whose bands leave gaps, as under the fault fine_unit_half_width, the sweep cannot cross every edge. The sweep keeps every register's reset value, FINE_GAIN included. A band step in tracking is learned only when the loop is back in tracking within 126 cycles of the step, so that the 64-cycle window ends within 190 cycles (design review R63), and while it is learned the acquisition integral steps 1/2 unit. Earlier results are in doc/notes/model-drift-learning.md and doc/notes/logic-learning-drop.md.

The results at typ (tt, 1.20 V, 27 °C), slow (ss, 1.14 V, 125 °C) and fast (ff, 1.26 V, −40 °C) are given below, from `signoff sim signoff/clockgen.toml model` on the working tree of 2026-12-23 at the three corners, with the core of 0.15 µm fine units, the present typical table and its reset registers. Every figure comes from the model with its parameters measured on the schematic at the same corner. The output delay is the timing check's latest clock-to-code delay from the clk port with its estimated clock tree plus the gate path of the loop bench (section 2), 0.125, 0.194 and 0.084 of a cycle.

| Figure (model) | Limit | typ | slow | fast |
| --- | --- | --- | --- | --- |
| Cold start from the reset registers, worst of 240 (model.coldstart_us) | 10 µs (cold_start) | 8.568 µs | 6.616 µs | 5.536 µs |
| Worst cold start |  | band 13, start −1500 ps: locked at 8.568 us in band 7 | band 1, start 0 ps: locked at 6.616 us in band 7 | band 2, start +2500 ps: locked at 5.536 us in band 7 |
| Worst with FINE_GAIN +35 % / −35 % |  | 5.200 / 9.952 µs | 6.632 / 6.928 µs | 4.792 / 6.904 µs |
| Worst with the steps +20 % / −20 % |  | 6.136 / 5.488 µs | 7.504 / 7.064 µs | 5.632 / 5.520 µs |
| Worst with FINE_GAIN +35 % and the steps +20 % / −20 % |  | 5.768 / 6.176 µs | 6.936 / 6.600 µs | 5.344 / 5.424 µs |
| Worst with FINE_GAIN −35 % and the steps +20 % / −20 % |  | 7.288 / 8.392 µs | 8.416 / 10.040 µs | 6.144 / 6.264 µs |
| Starts over 10 µs with register errors, of 8 × 120 |  | 0 | 2 (FINE_GAIN −35 %, steps −20 %) | 0 |
| Starts never settled, and with cal_fail, with register errors |  | 0, 0 | 0, 0 | 0, 0 |
| Start grid, slowest settling (model.grid_worst_cycles) | 40 cycles (grid rule) | 31 | 37 | 34 |
| Start grid, failed cases (model.grid_failed) | 0 (grid rule) | 0 of 102 | 0 of 102 | 0 of 102 |
| Band-edge drift, largest \|e\| (model.drift_worst_ps) | none | 80.2 ps | 78.0 ps | 96.4 ps |
| Drift sweep, largest peak of the first crossings | none | 61.3 ps | 257.3 ps | 189.4 ps |
| Drift sweep, largest peak of the second crossings | 30 ps (budget) | 79.1 ps (edge 1) | 333.0 ps (edge 1) | 87.0 ps (edge 1) |
| Drift sweep, second crossings over 30 ps |  | 14 | 14 | 14 |
| Learned bits at the turn |  | 0x3fff | 0x3ffd | 0x3fff |
| Random jitter (model.rj_ps, estimate) | 1.5 ps (random_jitter) | 0.783 ps | 0.745 ps | 0.830 ps |

cold_start is met at every corner from the reset registers, with 1.4 µs of margin at typ. With the registers off by ±35 % and ±20 %, every start settles and none sets cal_fail. Starts over 10 µs come only at slow with FINE_GAIN 35 % low and the steps 20 % low, two of 120. The start grid meets its rule at every corner.

The drift sweep misses the 30 ps budget at every edge and corner, because the model steps the band with the switching deck's measured delay while the fine word recentres at once (drift_budget in signoff/pending). At slow, edge 1, whose reset register lies 19 units over the slow table's step, stays out of lock for 159 cycles on its first crossing, past the learning's deadline, and is not learned, so its second crossing peaks at 333.0 ps with 202 cycles out of lock.

With the delayed band step the model's cold start is little changed, but every band step taken in tracking costs tens of picoseconds of phase, since the recentred word runs in the old band until the switch acts. The table below compares the model runs of the model bench at typ with and without the band switch delays, on two parameter sets. The first is that of the sign-off run of 0591436 (core with the strip ends resting at vdd, delays of 9.38 ns opening and 6.99 ns closing from the switching deck on that core). The second is that of `signoff sim signoff/clockgen.toml model --corner typ` on the working tree of 2026-12-22 at 21:24 (core with the mid-rail rest, delays of 4.53 ns opening and 3.44 ns closing). All figures are from the model.

| Parameter set | Band delays, opening and closing | coldstart_us | drift_worst_ps | drift_first_peak_ps | drift_second_peak_ps | drift_second_over_budget |
|---|---|---|---|---|---|---|
| 0591436 | none (CI) | 7.888 | 15.6 | 11.3 | 17.7 | 0 |
| 0591436 | 9.38, 6.99 ns | 7.744 | 128.5 | 99.1 | 130.6 | 14 |
| Mid-rail core | none | 7.112 | 14.8 | 1397 | 1247 | 5 |
| Mid-rail core | 4.53, 3.44 ns | 7.096 | 84.4 | 1416 | 1266 | 14 |

The sweep's peaks of over a nanosecond on the mid-rail core come from its band table and not from the delay. Its steps at edges 0 to 5 (140, 152, 115, 114, 111 and 124 units) lie up to 40 units from the reset values of the band-step registers, and edges 0 to 5 were not learned.

## 4. Known-answer tests

The tests below check the model and the bench's measurements. `python3 -m pytest -q tests/test_sampled_loop.py tests/test_oscillator_model.py tests/test_model_bench.py tests/test_phase_noise.py` from the project root passed 542 tests (377, 55, 57 and 53) in 36 s, with no listed miss. tests/test_sampled_loop.py uses the typical band table and the module's typical parameters, not those of a bench run.

| File | Checks |
|---|---|
| test_sampled_loop.py | bb and fd in each quadrant and with offsets of ±2 ps, the fd boundaries at ±2 ns − t_rt for t_rt of 0 and ±42 ps, and bb = 1 with the chance Φ(−1) = 0.159 held 1σ late |
| | div125 edges at 3 and 7 ns from −1 ns, div_count up to the falling clock edge, and 1,029 or 1,018 edges in 1,024 cycles at ±0.5 % |
| | 32 periods between divided edges with codes jumping by up to a band at d = 0, 0.133 and 0.6, the phase step weighted by 1 − d and d within 0.05 ps, a hand-worked two-segment case at d = 0.25 (−17.3401 and −13.7816 ps) and the phase step of 37.0 ps a cycle in band 8 at code 60 |
| | the bang-bang limit cycle of 4D + 2 cycles and (2D + 1) steps for latencies D of 1 and 2, the centre at offsets of ±10 ps, and a linear PI loop against the step response of the control library (0, −0.16, −0.32, −0.408 ps) |
| | the lock edge of cold_start (edges 113 and 154), the worst in both orders, and failures on missing, garbled or unknown parameters and codes |
| | the start grid case by case at d = 0 (102) and at d = 0.133 with offsets up to ±4 ps (170), six cold starts and two band-edge drifts |
| test_oscillator_model.py | the LC law at 1 nH and 1 pF (5.0329 GHz), the fit against a table of known L and C, the inverse of the law, band 7 holding 4 GHz at code 130.44, a unit of 0.4656 MHz, band steps that recentre within 3 units, FINE_GAIN 4295, and failures on garbled tables and codes |
| test_model_bench.py | the band table, the code gains (0.4758 and 0.2259 MHz), the retiming delays with unequal rise and fall, the fd boundaries, one ngspice run per folder, the figures' units, the worst in both orders, the mapping of the measured set (t_rt = −27.7 ps from −2011.6 and +2067.0 ps) and a failure or miss for each absent or garbled input |
| | the noise decks filled, the ISF deck without kicks unless given and with the tank's AC run, the kick plan walking each train round the cycle at 248.4 and 251.8 ps with no kick corner on the step grid, a late settling and a short run refused, 10.0 fC in each kick's trapezoid, both ISFs of two synthetic runs given back (20 sin 2πx and 5 + 2 cos 4πx fs/fC), and a DC term of 3 % of the fundamental, a missing run and a garbled run refused, bias points bracketed for compose, the p − n sweep read with p and n, appended noise sweeps split and refused when unequal or missing, 4kT·Re(Y) of 1.8 Ω (9.596·10⁻¹¹ A/√Hz at 27 °C) and a missing corner temperature refused, the reference floor (0.4502 ps a cycle at −150 dBc/Hz) and a short jitter run with every share present and the IP's own jitter below the total by about the floor's share |
| | the divider's cells read from the netlist with each node once, their held copies, the nets of each stage in the wave deck, the edge path walked back from a synthetic div125 edge through 21 nodes, a falling div125 and a broken path refused, and the edge noise of 2·10⁻²³ A²/Hz on 20 fF over 60 ps at 10 mV/ps (122.5 fs, 50 fs when 1 mS holds the node) |
| test_phase_noise.py | the rms jitter of L(f) = −110 dBc/Hz · (1 MHz/f)² from 10 kHz to 62.5 MHz against its closed form (1.7794 ps at 4 GHz), a four times higher lower edge halving it, a tone of 0.8 ps in the Welch integral, and 64 sequences of a known 1/f² spectrum within 3 % of their closed form from 10 kHz, where the former segment of 2^14 cycles gave 0.888 and is now refused |
| | crossings of a sine, an odd ISF of a kicked sine against its unkicked run given back with a zero DC term, a slow fifth of each step read with a lag that lowers the fundamental by 8 % and keeps the even terms small with the lead kicks, the sign of a delay and of the charge, swapped runs, an unsettled period, a period still moving at the next kick and runs that differ before the first kick refused, a decaying period settled at τ ln 8, a DC term and a second harmonic refused in both orders, and failures on a flat wave, short, garbled and misordered inputs |
| | W + K/f fitted exactly, the differential and common-mode noise of flat ISFs from uncorrelated p and n, a current common to p and n reaching only the common mode (and the other ISF when the two are swapped), an odd ISF cancelling even flicker, the cross term held to its bound, 4kT·Re(Y) with a refused non-positive Re(Y), L(f) of a known random walk falling 6.02 dB an octave, edge jitter of flat and 1/f densities, slopes of a known ramp and a refused wrong edge |
| | white and 1/f sequences at their level, a random walk of S·T/2 a cycle, the linearised loop against a time-domain run within 10 %, each oscillator source named in the loop's shares with a negative part kept negative, and the sampled loop delayed by each cycle's noise, in both signs, with failures on short or garbled sequences |
| test_band_switch.py | a tank frequency stepping at 7.3 and 14.6 ns given back within one period by the settle time and within one time step by the phase-equivalent step, a 6 ns ramp given back at its middle, ends clearing with the later of two unequal ends in both orders, a closing switch held by its gate, a whole synthetic run with both switches 3 ns late, and failures on nan, windows out of order, too few periods, a run cut short, a missing file and a missing fine unit |
| | the delayed band step moving the divided edge by τ·(F_new − F_mixed)/F_new for both directions and for delays of 3 to 11.3 ns, each delay acting only in its own direction, a step taken back before it lands, 32 periods of the band in force between divided edges with a delay of 1.4 cycles, and failures on a negative, too long or nan delay |

## 5. Random jitter

### 5.1 Method

Random jitter is an estimate from simulated sensitivities and device noise. A jitter run that stops, for instance when the loop leaves the tracking gear, prints no rj_ figure, so the random_jitter rows are judged unmeasured and fail while the bench's cold start and grid keep their figures (doc/notes/model-jitter-run-stop.md). ngspice has no periodic noise analysis and its devices are silent in a transient, so the model bench measures the oscillator's impulse sensitivity functions (ISF) and the divider's switching slopes in transients, the device noise in .noise runs at bias points, and combines them in the model. Every run below is part of `signoff sim signoff/clockgen.toml model --corner C` on the schematic, in the same command as the band table.

The ISF run (benches/osc_isf.sp) holds the oscillator at wire count 7, fine code 128 and 16 proportional half-units, with its drivers and next stages as in the oscillator bench, at a 1.25 ps step. The bench runs the deck twice from the same start kick. The first run has no kicks and lasts 26.96 ns. Its period must hold within a band of 0.05 ps from one rising crossing of p − n to the end of the run, and that crossing must come by 7.5 ns. The second run places charge kicks of 10.0 fC at chosen phases of the first run's crossings from the next whole cycle on, a kick every three cycles and a phase step more, so each train walks once round the cycle. The differential train goes into p and out of n at 12 phases, (k + 0.5)/12 of a cycle after a rising crossing, and the common-mode train goes into p and into n together at 8 phases. Each train starts with two lead kicks at its last two phases, which the fit leaves out, and the run ends four cycles after the last kick.

Each crossing of the kicked run is compared with the same crossing of the first run. A kick's delay is the change of that difference over the kick, read at the last rising and falling crossings 10 ps or more before the next kick. The delay per kick charge against the phase of the kick, from a rising crossing of the kicked run, is fitted with three harmonics for the differential train and two for the common mode. These are h(x) and h_c(x) in s/C, where 1 s/C is 1 fs of delay per fC. The analysis fails when the two runs differ by more than 1 fs before the first kick, when the first run's period moves by more than 0.05 ps from the period before the first kick to the end of the kicked run, or when the kicked run's last period before a kick lies more than 0.05 ps from the first run's.

The core is symmetric under the exchange of p and n with half a period, which makes h(x) odd, with no DC term and no even harmonic. The DC term and each even harmonic must lie within 2 % of the fundamental, or the analysis fails and the model gets no ISF. The ring's 1.8 Ω passes 80 to 140 times more noise current across p and n at low frequencies than at the oscillation frequency (typ and fast), so a DC term at the bound passes about a tenth of the tank noise that the fundamental passes.

The core noise run (benches/osc_pair_noise.sp) holds p and n of swo_core at 16 points along one cycle of the first ISF run, before the first kick, through 1 mΩ sensing resistors without noise, and runs .noise from 1 kHz to 40 GHz at each point. Each point gives the short-circuit noise current at p, at n and of i_p − i_n, each fitted below 1 GHz as W + K/f. From these follow the differential current i_d = (i_p − i_n)/2, the common-mode current i_c = (i_p + i_n)/2 and their cross density, so a source that reaches p and n alike (the footer, or a current-limiting device in series with the pair) is weighted by h_c and not by h.

The tank's noise is 4kT·Re(Y) of the loaded tank across p and n, at the corner's temperature. Y comes from an AC run of the ISF deck with the pair disabled, from 1 MHz to 40 GHz, so it holds the ring, the pass gates, the banks and the next stages.

The oscillator's time deviation x then follows a rate density S(f) = S_w + C/f, and L(f) = (2π f₀)² S(f) / (2πf)² / 2.

```
S_w  = mean over the cycle of [ h² S_dd + h_c² S_cc + 2 h h_c S_dc ]  +  Σ_k |h_k|² 4kT Re Y(k f₀)
C    = ( mean of h √K_dd )²  +  ( mean of h_c √K_cc )²
```

The white parts add in power over the cycle, with the tank's stationary noise weighted by the differential ISF's power at each harmonic k. The flicker of each mode is taken as one source modulated along the cycle, so its upconversion follows the DC value of that mode's effective ISF, and the two modes' flicker are taken as independent. The common-mode part of S_w holds the cross term, so it is signed, and only the sum must be positive.

The divider's share is the timing noise of the div125 rising edge that the detector samples. The divider wave run (benches/divider_wave.sp) drives the chain as the divider bench does, with 0.8 V differential peak at 4 GHz through 200 Ω a side, at a 1.25 ps step, and writes every node of cml_div2 and the four tspc_div2 stages. From the last div125 rising edge the bench walks back through the chain. In each TSPC stage the edge passes b, state, mid and q, and in the CML stage sq − sqb, gb, b1, b2 and out, and each stage starts at the crossing of its clock. The divider edge noise run (benches/divider_edge_noise.sp) takes a copy of each stage with every inner node brought out as a port, and holds every node at its value in the wave run at the moment one path node crosses. That node is held through 1 mΩ without noise, so .noise gives the short-circuit noise current W of the devices on it. With every other node held, an AC run at 1 GHz gives its capacitance C and conductance G. A port also drives the next stage, which the copy leaves out, so C is the larger of that value and the held devices' current over the node's slope. The crossing moves by

```
σ_node² = min( W τ / (2 C²),  W / (4 G C) ) / slope²,    τ = ΔV / slope
```

where ΔV is the distance that the node travelled to its crossing. The nodes add in power along the path, and the divided edge carries white timing noise of that total into the model at the detector.

The detector and the reference buffer add white timing noise at the detector input. The edge noise run (benches/edge_noise.sp) holds sa_flop in evaluation with both data pins at half the supply and takes its input-referred density at the data pin. Only its white level above 1 GHz is used, because the latch held at balance has little gain at low frequencies, which the clocked flop never sees. That level is integrated to 1/(2 t_e), where t_e is the 20 to 80 % edge time of div125 in the divider run, and divided by the div125 slope at half the supply. refbuf is set to its trip point to 1 µV, with its detector and logic loads. Its input-referred density is fitted below 1 GHz as W + K/f, integrated from 10 kHz to 1/(2 t_e) of the reference edge at its input, and divided by that slope. The reference generator is not part of the IP. Its floor is an assumed −150 dBc/Hz at 125 MHz, white up to half the reference rate.

The sampled model then runs 2,048 + 131,072 cycles from the codes nearest 4 GHz, with the corner's parameters, seed 7 for the detector and seed 8 for the oscillator. The oscillator takes a delay each cycle drawn from S(f) (a random walk of the period and flicker FM), and the detector takes Gaussian noise of the root sum of squares of the detector-side sources. The run must stay in the tracking gear after the first 2,048 cycles. model.rj_ps is the root of the integral of the Welch spectrum of e from 10 kHz to 62.5 MHz. The Welch segments are 65,536 cycles long (Hann window, linear trend removed), so the bins lie 1.9 kHz apart, and the density is interpolated to the band's exact edges. model.rj_ip_ps is the same run without the reference floor, with the same seeds. It is the IP's own jitter, because the floor is an assumption and not a simulation.

The share of each source comes from the loop linearised at the same corner. The detector becomes a gain of √(2/π)/σ, with σ the rms at the detector in the sampled run, the codes answer one cycle later after the output delay, and the tracking gear's steps are one proportional half-unit and 1/64 of a fine unit a decision. model.rj_dither_ps is what the sampled run holds beyond the root sum of squares of the linear shares. It is the loop's own quantisation (the bang-bang limit cycle and the sigma-delta dither) with the noise present.

### 5.2 Results

The estimate at typ (tt, 1.20 V, 27 °C), slow (ss, 1.14 V, 125 °C) and fast (ff, 1.26 V, −40 °C) is given below. Every figure comes from the model, with its sensitivities and noise measured on the schematic at the same corner, in `MODEL_BENCH_WORKERS=3 signoff sim signoff/clockgen.toml model --corner C` for C = typ, slow and fast, on the working tree of 2026-12-23, with fine units 0.15 µm long. The core of that tree is current-limited, with its source's mirror behind an RC low-pass (section 6 of "Standing-wave oscillator"), and its strip ends rest at mid-rail (section 6.1 there). The model bench of that tree also runs the band-switching deck.

The jitter and its shares by source are given below.

| Figure (model, estimate) | Limit | typ | slow | fast |
| --- | --- | --- | --- | --- |
| Random jitter, every source (model.rj_ps) | 1.5 ps (random_jitter), 1.2 ps (stretch) | 0.783 ps | 0.745 ps | 0.830 ps |
| The IP's own jitter, without the assumed floor (model.rj_ip_ps) |  | 0.729 ps | 0.707 ps | 0.773 ps |
| Oscillator core, differential mode (model.rj_osc_core_ps) |  | 0.041 ps | 0.039 ps | 0.044 ps |
| Oscillator core, common mode (model.rj_osc_cm_ps) |  | 0.029 ps | 0.007 ps | 0.044 ps |
| Tank, 4kT·Re(Y) (model.rj_osc_tank_ps) |  | 0.018 ps | 0.025 ps | 0.015 ps |
| Oscillator, all three (model.rj_osc_ps) |  | 0.053 ps | 0.047 ps | 0.064 ps |
| Detector (model.rj_bbpd_ps) |  | 0.040 ps | 0.078 ps | 0.024 ps |
| Reference buffer (model.rj_ref_ps) |  | 0.022 ps | 0.030 ps | 0.017 ps |
| Divider chain (model.rj_div_ps) |  | 0.268 ps | 0.321 ps | 0.202 ps |
| Reference floor, assumed (model.rj_refsrc_ps) |  | 0.363 ps | 0.325 ps | 0.412 ps |
| Root sum of squares of the shares (model.rj_linear_ps) |  | 0.457 ps | 0.467 ps | 0.465 ps |
| Loop quantisation with the noise present (model.rj_dither_ps) |  | 0.636 ps | 0.580 ps | 0.688 ps |

random_jitter and its stretch row are met at every corner on this estimate, the worst being 0.830 ps at fast, and the IP's own jitter is 0.707 to 0.773 ps. The loop's own quantisation, the assumed reference floor and the divider chain are the largest terms, and the quantisation grew with the fine unit, which the 0.15 µm units made about 1.3 times larger. The oscillator's share is 0.047 to 0.064 ps. Its free-running noise at 1 MHz is −112.1 dBc/Hz at typ, where the earlier kick run gave −97.3 dBc/Hz through a differential ISF with a DC term of −24.6 fs/fC. That run kicked the tank 2 ns after the start, while its period was still settling, and fitted one period to every window (doc/notes/model-isf-settling.md). The differential ISF's DC term is now 0.2 % of its fundamental or less, and the tank gives 8 to 28 % of the oscillator's white noise.

The oscillator's noise, its ISFs and the detector gain behind those shares are given below.

| Figure (model, estimate) | typ | slow | fast |
| --- | --- | --- | --- |
| Oscillator, free running, at 1 MHz (model.osc_pn_1mhz_dbc) | -112.6 dBc/Hz | -117.7 dBc/Hz | -109.5 dBc/Hz |
| Oscillator, free running, at 10 MHz (model.osc_pn_10mhz_dbc) | -137.0 dBc/Hz | -138.0 dBc/Hz | -135.6 dBc/Hz |
| 1/f³ corner of the oscillator (model.osc_flicker_corner_khz) | 2367 kHz | 102 kHz | 5215 kHz |
| Tank share of the oscillator's white noise (model.osc_tank_share) | 14.8 % | 27.8 % | 8.6 % |
| Common-mode share of its white noise (model.osc_cm_share) | 9.4 % | 0.7 % | 15.8 % |
| Common-mode share of its flicker (model.osc_flicker_cm_share) | 100.0 % | 100.0 % | 100.0 % |
| First run's period settled within 0.05 ps (model.isf_settled_ns) | 5.49 ns | 5.25 ns | 3.01 ns |
| Differential ISF, fundamental (model.isf_h1_fs_per_fc) | 22.03 fs/fC | 22.45 fs/fC | 23.24 fs/fC |
| Differential ISF, DC term (model.isf_dc_fs_per_fc) | -0.017 fs/fC | -0.028 fs/fC | -0.041 fs/fC |
| Differential ISF, second harmonic (model.isf_h2_fs_per_fc) | 0.070 fs/fC | 0.078 fs/fC | 0.118 fs/fC |
| Differential ISF, third harmonic (model.isf_h3_fs_per_fc) | 2.62 fs/fC | 1.70 fs/fC | 3.46 fs/fC |
| Largest even term over the fundamental, bound 2 % (model.isf_even_ratio) | 0.32 % | 0.35 % | 0.51 % |
| Differential ISF, fit residual (model.isf_residual_fs_per_fc) | 0.138 fs/fC | 0.483 fs/fC | 0.131 fs/fC |
| Common-mode ISF, DC term (model.isf_cm_dc_fs_per_fc) | 6.75 fs/fC | 1.88 fs/fC | 10.20 fs/fC |
| Common-mode ISF, second harmonic (model.isf_cm_h2_fs_per_fc) | 2.10 fs/fC | 0.75 fs/fC | 3.27 fs/fC |
| Detector gain of the linearised loop (model.bb_gain_per_ps) | 0.83 /ps | 0.81 /ps | 0.82 /ps |
| CPU of the two ISF runs (model.cpu_isf_s + model.cpu_isf_kick_s) | 507 s | 509 s | 494 s |
| CPU of the whole bench (model.cpu_total_s) | 3331 s | 3353 s | 3401 s |

The flicker of the differential mode reaches the tank through the DC value of h·√K, which the odd ISF holds near zero, so the common mode carries all of the oscillator's flicker. The whole bench's CPU includes the band-switching run (229, 279 and 282 s at typ, slow and fast).

The plot below (doc/plots/phase_noise.png) was made from the phase_noise.csv of the typ sign-off run of revision e32ed77 by model/plot_phase_noise.py, the second step of `make jitter-plot`. It gives each share as phase noise of the 4 GHz output, with the free-running oscillator and the sampled loop's Welch spectrum in log-spaced bins. A share with a negative density is not drawn. The plot was not drawn again from the runs above, so its oscillator curves follow the earlier ISF with its DC term of −24.6 fs/fC.

![Phase noise by source, estimate at typ](plots/phase_noise.png)

### 5.3 What the estimate leaves out

A kick's delay has a slow part, with a time constant of about 1.7 ns at typ, that is not over at the next kick three cycles later. In a scratch run at typ it was a fifth of a 20 fC kick's delay at one phase and a fiftieth at another. Its rest is read with the next kick, so every reading lags. With a fifth of every step arriving that way, the known-answer test reads the fundamental 8 % low and keeps the DC term and second harmonic under 1 % of it. The readings are not corrected for it.

The tank's noise takes 4kT·Re(Y) for every loss of the loaded tank at the corner's temperature, so the channels of the pass gates, the banks and the next stages' input devices count as resistors. The pair is disabled in that run, so the banks sit at the rail and not at the tank voltage, and they are counted a second time in the core run. Only the differential port is taken, and the tank's common-mode noise is left out. The ring's resistors are silent in any .noise run, because their values depend on temper, which is why the tank's share comes from the AC run.

The white noise of the core is taken as flat at every harmonic of the ISF, from its fit below 1 GHz. The flicker of the two modes is taken as independent, and each mode's flicker counts its NMOS and PMOS as one modulated source.

The divider's share is the q path of each stage and the CML stage's out path. div125_b comes through its own qb path, and the detector decides between the two, so the estimate counts the q path alone. tspc_dffn is left out, because fd stays low at lock. Only the white part of the divider's noise is taken, over the time each node takes to reach its crossing. The held copy treats every other node as an AC ground, so the capacitance of a node coupled to a floating node (sq through 150 fF to ga) is counted in full. The chain is driven by a sine of 0.8 V differential peak through 200 Ω a side, as in the divider bench, and not by the tank.

The detector's density is that of the latch held at balance, integrated over the div125 edge's bandwidth, and its low-frequency part is left out as above. The output delay that the dither share depends on is the pre-layout estimate of section 2, and no run of this bench measures it.

## 6. What is not modelled yet

model_agreement, the comparison of the model with the transistor loop on the same 20 ps reference phase step, is not built, and no figure of this document has been checked against a transistor loop. The runs of section 3 stay noiseless, and only the jitter run of section 5 carries noise.

Three approximations remain. The output delay is a pre-layout estimate that no run of this bench measures, and the model applies it alike to the fine and proportional codes. The slip window is held at 4 ns, against the 4.05 to 4.11 ns measured. The band-step and fine-gain registers are written from each corner's table, whereas the logic comes out of reset with the values of the typical table.

The band step follows the switching deck's phase-equivalent delay, but not the shape of the transition. The frequency reaches the new band over a few nanoseconds, and the opened strip's ends then move it by a few fine units for tens of nanoseconds, which the loop meets as a slow drift. The logic bench's model (TYPICAL in model/sampled_loop.py) keeps the band step at once.
