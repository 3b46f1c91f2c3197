# Closed loop

## 1. Design

The loop is judged in two runs at every corner, because the whole transistor loop needs over 200,000 time steps for 64 reference cycles at the 2.5 ps step, far over 30 minutes a corner. Both runs are made by one command bench, benches/loop.py, with its decks built in benches/loopdeck.py. The whole transistor loop at typical is a separate make target, described in doc/loop_full.md.

The runs of the bench are listed below.

| Run | Analog blocks | Logic | Start | Figures |
|---|---|---|---|---|
| survey | swo with cml_div2, one tspc_div2, rx_amp, bias | codes from sources | bands 3, 7, 11 and 14 at fine 128, one run each | preset band |
| fit | as survey | codes from sources | preset band, fine 96 with the proportional code 16, 24 and 16 again, fine 160, fine 111 | fine, unit and proportional gain, code feedthrough |
| open | every block on transistors | cosimulated, loop held open | preset band, fine 128, six cycles after the lead-in | frequency at fine 128, refbuf delay, div125 edge, div125q lag |
| open at the preset | as open | as open | preset codes, six cycles after the lead-in | frequency at the preset, divided edges and their drift, the preset's delay change, the transistor run held open |
| settling | refbuf, both sa_flop, clock-root and tap loads on transistors; oscillator and dividers behavioural | cosimulated | preset codes, acquisition gear, 20 ps of phase error | settle_cycles |
| transistor | every block on transistors | cosimulated, acquisition gear held | in lock at the preset codes, 3 ps or 0.85 of an acquisition step above the detector offset, reference 20 ps later at cycle 1 and 20 ps earlier at cycle 9 | start drift and error, count of 32, sign of each correction, logic output delay, power, step response |
| model detector, divider and shift | refbuf and both sa_flop; the divider chain; the last divider stage with both sa_flop | none | the model bench's decks | detector offset, fd window and kickback of the model |

Each surveyed band starts from its own operating point, because a band switch needs several nanoseconds to close and a band stepped within one transient was read before it had arrived (doc/notes/osc-band-switch-settling.md). The open runs hold six divided cycles. With the current-limited core and four cycles, the divider's delay still changed by 0.43, 0.87 and 0.32 ps in the last period at slow, typ and fast (loop bench, open runs at revision 5ffc8c0, schematic), shrinking by about 0.4 a cycle, so two more periods were added. The survey picks the preset band, whose frequency at fine code 128 lies nearest 4.000 GHz on straight lines through the four measured bands, because corner spread moves the bands by several steps. The fit and open runs then go side by side. The preset fine code is the one that puts the open-loop frequency, measured in the loop deck itself, on 4.000 GHz with the fitted fine gain. The open run at the preset codes goes next, beside the settling run and then the model's three decks, because the transistor run aims its start at the detector offset of the detector deck. The transistor run follows alone. The survey and fit runs hold their first setting 6 ns before the first window, because the tank's frequency settles over about 6 ns after the start, while the current source's gate recovers (doc/notes/loop-fit-start.md). Every run uses trapezoidal integration with one maximum step of 2.5 ps, so the tank's numerical frequency error is the same in the presets, the fits and the loop runs and cancels in the start frequency.

## 2. Settling run

The behavioural oscillator integrates its frequency into a phase node, one volt a divided cycle, from the logic's binary fine and proportional codes. Its frequency is the open-loop frequency at fine code 128 plus the fitted gains times the code offsets. div125, div125_b, div125q and div125q_b are tanh-shaped edges of that phase with the 10 to 90 % time and the div125q lag measured in the open run, and each drives its flop pin through 100 ohm. The logic's tap buffer and its dummy load div125 and div125_b as in the divider.

The run starts the loop at the preset codes with the divided edge 20 ps late at the first active reference edge and runs 64 cycles. The edge reaches the flop's pin 3 to 5 ps later than the phase node, so the first error printed is 23 to 25 ps. settle_cycles is the first cycle after which the phase error stays within 5 ps of the mean of the last 24 cycles, which must all hold that.

## 3. Transistor run

The deck holds clockgen_analog (swo, divider, refbuf, both sa_flop, rx_amp into 100 fF and bias), the clock root with its 30 fF load and the cosimulated logic. The logic drives the core's control pins, whose first stages are kit standard-cell inverters. No behavioural block is in the deck.

The run repeats the start-up of the open run at the preset codes with the loop held open, so its deck is the same as that run's until the release. It starts on the first divided edge of that run, more than 9 ns after the lead-in, whose period holds 32 tank periods within 0.3 ps, because the divider's delay keeps growing for two to three divided cycles after the tank starts. The reference edges are placed, earlier by the measured refbuf delay, so that the first phase error e[0], the divided edge less the reference's crossing at the flops, is aimed above the detector offset of the bench's own detector deck by 3 ps or 0.85 of one acquisition step, whichever is less. Both runs therefore decide bb = 0 at the first edge, as long as the loop's own offset lies within 1 ps of the deck's and the first error within 1 ps of its aim. The margin lies inside one acquisition step, the phase that the proportional code's acquisition step of 8 half-units moves in one cycle, as the loop's own dither in lock would. With the bank rail that step fell to 2.92, 2.55 and 3.24 ps at typ, slow and fast (sign-off run of commit e752baa), under a fixed 3 ps margin at typ and slow, where that run stopped; the margin now follows the step and must stay over the 2 ps of the two tolerances. With the first decision of the other sign, the later reference's step reverses the codes at once. The drift is judged at the start edge of the open run at the preset codes, because in the transistor run the aligned reference's kickback moves the divided edges by up to 0.5 ps; the transistor run's own figure is printed beside it (loop.closed_drift_ps). The loop is released in the acquisition gear, the reference steps 20 ps later at cycle 1 and 20 ps earlier at cycle 9, and the run lasts 17 cycles. The acquisition gear is held because one tracking step corrects only about 0.4 ps a cycle, which cannot tell a dead or reversed loop from a working one over eight cycles.

The run must meet the start and sign conditions below, or the bench fails.

| Condition | Rule |
|---|---|
| Start drift | both divided periods before the first step within 0.3 ps of 32 tank periods |
| Start margin | 3 ps or 0.85 of one acquisition step, whichever is less, from the fitted proportional gain, over 2 ps |
| Start error | e[0] within 1 ps of its aim, the detector offset plus the margin |
| Pre-step decisions | the transistor run and the model take the same decision at every edge before the first step |
| Count | 32 tank cycles in every divided period |
| Decision | bb of the step edge itself is 1 for the later reference and 0 for the earlier |
| Code move | the codes of the three cycles after the step lie on the step's side of the preset and have not moved back from the step cycle's own codes |
| Recovery | e moves back toward zero over the six cycles after the step |

In acquisition the proportional code follows the latest decision and the integral is held until the first sign change, so the codes do not move at a step whose decision repeats the one before it. One of the two steps always follows a decision of the other sign, and a loop frozen after its first cycle fails one of the two (doc/notes/loop-step-sign.md). The bench prints the aimed and reached first error (loop.start_aim_ps and loop.start_error_ps), the start drift, the margin and the acquisition step, each run's decisions before the step (loop.pre_step_transistor_decision_0 and loop.pre_step_model_decision_0), and the first cycle of the 17 at which the two runs decide apart, with each run's decision there (loop.parting_cycle, loop.parting_transistor_decision and loop.parting_model_decision, all −1 when they never part).

The logic's output delay is measured in the same run, from each rising edge of the clock root to the first change of the proportional bank's gates (propb15 or propb16 inside the core) within half a cycle, and its median is printed as loop.logic_delay_ns. The same delay from the reference crossing at the flops sets the model's output delay.

## 4. Model agreement

The bench runs the sampled model of doc/model.md beside the transistor run. It is the model of the model rows: the band table, loop parameters and controller that benches/model_bench.py builds through model_inputs and loop_settings, with the registers at their reset values and warm_start high as in the decks. The preset band follows the LC law through the frequency of the last divided period that the open run at the preset codes holds after the start edge (loop.settled_f_ghz), with the fitted gain of whole segments, and the other bands keep its shape, scaled by the survey. The tank still speeds up over the open run's window, and its mean frequency from 18 ns left the model's held-open slip 0.47 ps a cycle longer than the transistors' at typ, which moved the model's later decisions a cycle earlier. The detector offset, fd window and kickback come from the model bench's detector, divider and shift decks at the same corner, which run once in a sign-off run for both benches, so that the bench that reaches them second reads the first one's files (benches/shared_runs.py). The code feedthrough comes from the two open runs and the output delay from the transistor run. With a preset within 4 units of code 128 the feedthrough would come from the fit run's step over whole segments, which none of the three corners needs. The model starts from the preset codes with the transistor run's first phase error and meets the same two reference steps. Its oscillator follows the transistors' held-open path: in each cycle it runs at the relative frequency above its band table that makes it slip as the open run at the preset codes does in the same cycle, the last slip held (loop.oscillator_path). The tank still settles over the first divided periods after the start edge: on the core with 0.15 µm units its held-open period grows by 1.5 ps over the four periods after the start edge at slow and by 2.1 ps at fast, and a model held at its settled frequency from the first cycle met its later decisions with its e several picoseconds away from the transistors'.

Each run's correction is its e less the e that the same run would have with the loop held open, that is its first error, the slips of its cycles at the preset codes and the reference steps. The model's slips come from its band table on that path, so held open they equal the transistors'. The transistors' slips come cycle by cycle from the divided periods that follow the start edge in the open run at the preset codes, and the last of them is held for the later cycles. The mismatch over a step is the rms over the eight cycles from that step of the model's correction less the transistors', over the rms of the transistors' correction. It is printed for the later reference's step (cycles 1 to 8, loop.step_later_mismatch_pct) and for the earlier reference's (cycles 9 to 16, loop.step_earlier_mismatch_pct), and loop.step_mismatch_pct, the row's figure, is the worse of the two. Beside each, the bench prints for both runs the peak |e|, the recovery slope (the least-squares slope of the correction over the eight cycles) and the first cycle after the step whose correction has moved 1 ps toward undoing it.

The second window follows the first step's recovery, so it starts from whatever codes that recovery left in each run. Both runs start from the same codes and first error and must take the same decisions before the first step, so a difference in the second window is the loop's own and counts as well.

The held-open run is taken from the open run at the preset codes, whose deck is the transistor run's until the release. The period that ends at the start edge is not used alone, because it carries the divider's start drift and the tank still speeds up for a few cycles after it. In the CI run of commit 0591436 at typ (schematic) that period exceeded 8 ns by 0.42 ps, and the three periods after it fell short by 0.27, 0.51 and 0.59 ps, so one period held for every cycle left about 1 ps a cycle in the transistors' correction. The open run already holds three to four divided periods after the start edge at every corner. The same typical deck, run on to 176.5 ns past the transistor run's end outside the bench (working tree of 2026-12-22, schematic), took 1,055 s of CPU against 392 s, which would add a quarter to the bench's 2,430 s. Its periods settled 0.63 to 0.64 ps short of 8 ns from the fourth period after the start edge on, so holding the third period leaves 0.19 ps in the held-open error by cycle 8 and 0.54 ps by cycle 16, where the one period at the start edge left 7.9 and 16.3 ps. The bench therefore takes the periods the open run holds and holds the last one beyond them. Both slips are printed, the one period at the start edge (loop.start_period_slip_ps) and the mean of the slips taken (loop.held_open_slip_ps), with the last slip and the count of periods taken cycle by cycle, and beside them the band table's slip at the preset (loop.model_slip_ps) and the mean of the model's held-open slips on its path (loop.model_held_open_slip_ps). The CPU of the bench is unchanged.

The shift deck drives one last divider stage (tspc_div2 with the tap buffer, its dummy, the retiming flop and the wire loads of the divider) from a 250 MHz source through a kit inverter, and the reference through 50 ohm into refbuf, both sa_flop and the clock root, as in the analog top. Its reference edges lead the divided edge by −50 to +50 ps, one lead a divided cycle, after two cycles 2 ns behind that give the undisturbed crossing. A last cycle 2 ns behind must return within 0.05 ps. The sampled model adds the shift at each cycle's lead to the error it reports, holding the end values beyond ±50 ps, and leaves the decision alone. A code change moves every later divided edge by the code feedthrough times the fine units of the change, a proportional half-unit counting half a unit. The feedthrough is the preset's delay change, the divided edge's shift at the start edge between the two open runs less the tank's, over the fine units from code 128 to the preset (doc/notes/loop-preset-delay.md). The fit run also prints the tank's phase step and the CML stage's delay change a fine unit where its codes change. Its windows begin 1.5 ns after each change, and at slow they gave 0.55 and −0.15 ps a unit for the proportional rise and fall and 0.03 ps a unit over whole segments. They are printed, and only the segment figure can serve, as the fallback above.

## 5. Bench settings

The sequencer needs five reference edges after reset before the loop runs. The lead-in edges are 2 ns apart, which takes it there in 10 ns instead of 40. The logic's osc_en starts the core at 7.5 ns, and a 2 mA current kick of 30 ps across the tank half a nanosecond later starts the oscillation, as in the oscillator bench. The open run measures the tank frequency from 18 ns, after the tank has settled from the 130 MHz excess that it shows while its amplitude builds at slow. Both open runs last four cycles after the lead-in so that they hold the transistor run's start edge (doc/notes/loop-start-drift.md).

The logic is built by Verilator and runs through d_cosim with the output delay of the logic's timing check at the corner, the latest clock-to-code delay of any line from the clk port with an estimated clock tree (1.376, 0.872 and 0.571 ns at slow, typ and fast on commit c65eaa8, read from benches/logic_delay.toml; doc/logic.md, section 6.1; 0.421, 0.266 and 0.179 ns from the flops' clock pins with ideal clocks before, on commit 746b777), moved 1.5 ps above it as the source corners are moved off the step grid (doc/notes/loop-cosim-delay.md, doc/notes/loop-settle-delay-slow.md). Its warm_start input is tied high in every deck, so the loop starts from the preset codes in acquisition and never enters the frequency state, and its register block is left idle with the band steps and fine gain at their reset values. The delay is pre-layout with an estimated clock tree, and the flow's routed figures replace it. With the tree's delay the loop bench at typ (`signoff sim signoff/clockgen.toml loop --corner typ` on the working tree of 2026-12-22, logic of this revision but for the rules of the frequency state and the slew's way, which a warm start in acquisition does not reach) settled in 23 cycles, drew 19.21 mW and gave model_agreement 140.8 %. Before revision 4 of the logic the decks held one estimate of 1 ns at every corner, which the results of section 6 still hold (doc/notes/loop-gear-shift.md). The transistor run measures the delay that results in the deck, with the dac_bridge edges and the core's driver inverters. It is clocked from the clock root, and bb, fd and div_tap reach it through adc_bridge with no retiming. Every corner of a bench source is moved off the 2.5 ps step grid by its own fraction of a step, because a step that lands within rounding of a corner has stopped ngspice. Every transistor deck sets a 1 G shunt on every node, holds the loop open through a source of the same form and seeds the CML divider's toggle with one master wire load 10 % heavier, as the divider bench does. doc/notes/loop-cosim-clock.md, doc/notes/loop-bench-start.md and doc/notes/loop-slow-operating-point.md give the failures behind these settings.

## 6. Results

The figures below come from the loop bench at each corner, `signoff sim signoff/clockgen.toml loop --corner C` at revision 6cd7983 (schematic), run side by side, before revision 4 of the loop logic and with the decks' logic delay of 1 ns. With revision 4 and the timing check's delay, the CI run of commit c0245c2 gave settle_cycles 26 and 21, power 17.69 and 21.46 mW, step_mismatch_pct 66.4 and 47.7 % and a logic delay from the clock root of 0.476 and 0.214 ns at slow and fast; its typical settling run stopped at a source corner, which the nudge of doc/notes/loop-cosim-delay.md mends. The CI run of commit abb975d gave the same figures at slow and fast (settle_cycles 25 and 21), and its typical settling run started from a lead-in decision and did not settle within its 64 cycles (doc/notes/loop-settle-release.md). The core there has its filtered source mirror, and the fit and survey runs their 6 ns lead. The settling run gives lock_typical and lock_corners, and the transistor run power and the agreement.

On the present core, with fine units 0.15 µm long, the CI run on a fresh clone of commit aa1e267 gave settle_cycles 26, 20 and 22, power 19.44, 17.88 and 21.68 mW and step_mismatch_pct 29.23, 31.77 and 43.61 % at typ, slow and fast (schematic; transistor run and model for the last). The tables below were not taken again from that run.

| Figure | typ | slow | fast |
|---|---|---|---|
| Preset band, fine code | 6, 196 | 7, 107 | 8, 88 |
| Fit: fine unit, proportional half-unit (MHz) | 0.460, 0.225 | 0.422, 0.209 | 0.536, 0.250 |
| Start frequency error, open run at the preset (fine units) | 0.13 | 0.42 | 1.34 |
| settle_cycles (limit 40) | 22 | 25 | 23 |
| Final mean of e, settling run (ps) | -6.71 | -7.69 | -5.01 |
| Start edge after the last lead-in edge (ns) | 22.30 | 25.37 | 20.56 |
| Start drift, open run at the preset, and in the transistor run (ps) | 0.192, 0.181 | 0.089, 0.092 | 0.026, 0.035 |
| First phase error e[0] (ps) | -0.49 | -0.48 | -0.49 |
| Tank cycles in every divided period | 32 | 32 | 32 |
| Logic output delay, clock root to bank gates (ns) | 1.042 | 1.055 | 1.035 |
| Model output delay (cycles) | 0.141 | 0.147 | 0.138 |
| Model detector offset, bbpd deck (ps) | 1.50 | 2.49 | 1.50 |
| Power, transistor run (mW) | 19.21 | 17.69 | 21.46 |
| step_mismatch_pct, later reference (limit 20) | 141.3 | 68.0 | 49.7 |
| Same over the earlier reference's step (%) | 76.1 | 36.0 | 18.7 |

lock_typical, lock_corners and power are met at every corner. The open runs at the preset start within 1.4 fine units of 4.000 GHz, and the tank no longer creeps after the open run's window opens (doc/notes/loop-tank-creep.md). Every transistor run passes its sign check: the step edge's decision has the step's sign and the codes move 8.5 units against it.

At revision 6cd7983 model_agreement was missed at every corner. Its later reference's step is compared in the table below.

| Figure | typ | slow | fast |
|---|---|---|---|
| e at the step (ps) | -20.90 | -21.02 | -22.09 |
| Code move from the step cycle (fine units) | -8.5 | -8.5 | -8.5 |
| Recovery over six cycles (ps) | 12.82 | 11.53 | 9.74 |
| Peak \|e\| (ps), transistors and model | 23.68, 20.61 | 23.14, 20.81 | 26.30, 21.93 |
| Recovery slope (ps a cycle), transistors and model | 2.37, 3.50 | 2.76, 3.23 | 3.75, 3.90 |
| First cycle that answers the step, transistors and model | 4, 1 | 3, 1 | 3, 1 |

At every corner the transistor run decides bb = 0 at its first edge, with e[0] = −0.49 ps, while the model, with the bbpd deck's offset of +1.50 to +2.49 ps, decides 1. The two loops then meet the step with their codes 16 half-units apart (the transistors' proportional code at 24, the model's at 8), and the corrections differ by 3 to 6 ps from the step on. From the third cycle after the step the slopes of the two corrections agree (3.41 and 3.60 ps a cycle at typ, cycles 3 to 8), as doc/plots/step_response_typ.png shows; it was made from the typ records by `python3 model/plot_lock.py RUN doc/plots/lock_transient.png doc/plots/step_response_typ.png`. The settling runs settle to a mean e of −6.71, −7.69 and −5.01 ps, where the bbpd deck puts the detector's offset at +1.50, +2.49 and +1.50 ps, which is the same difference (doc/notes/loop-detector-offset.md). That detector deck was replaced by the one that drives the flop as the loop does (doc/detector.md, section 4), and on the present core the settling runs settle within 0.7 ps of its offset at slow and fast (+2.89 and +1.33 ps against +3.26 and +2.02 ps) and at typ within 0.1 ps (+1.41 against +1.44 ps).

On the present core the loop bench at each corner on commit afa21bc (`signoff sim signoff/clockgen.toml loop --corner C`, schematic) gave 29.23, 31.77 and 43.61 % at typ, slow and fast before the model followed the held-open path, and runs at commits 9cc407c and a7372c4 showed that the core with 0.15 µm units moved the slow and fast figures (doc/notes/loop-agreement-settling-tank.md). With the model on the held-open path (section 4), the same records give the figures below; the transistor runs do not depend on the model. The loop bench on commit 8808131 at slow and fast printed the same slow and fast figures.

| Figure | typ | slow | fast |
|---|---|---|---|
| Detector offset, detector deck, and settling run's final mean (ps) | 1.44, 1.41 | 3.26, 2.89 | 2.02, 1.33 |
| Held-open slips after the start edge, first four (ps) | −1.77, −0.68, −0.11, +0.17 | −1.03, −0.23, +0.23, +0.48 | −1.98, −0.76, −0.21, +0.02 |
| step_later_mismatch_pct, step_earlier_mismatch_pct | 16.56, 29.23 | 16.35, 11.76 | 12.56, 43.61 |
| step_mismatch_pct (limit 20) | 29.23 | 16.35 | 43.61 |
| First cycle at which the decisions part, transistors and model there | 7: 1, 0 | none | 15: 1, 0 |

model_agreement is met at slow and missed at typ and fast. At every corner the transistors' correction trails the model's by about 2 ps over the two cycles after the codes fall at the step, and at fast they then answer the proportional code more strongly than the fit's unit gives; the failure note has the cycles and the attempts.

The attempts on model_agreement are recorded below. The rule changed twice, so only the last six rows score the same figure.

| Attempt | Revision | Form | typ | slow | fast |
|---|---|---|---|---|---|
| Sums of \|e\| over eight cycles, model run free | a4872cb | former rule | 53.0 | 47.2 | 22.2 |
| The model taking the transistor run's decisions before the step | a4872cb records | former rule, dropped by design review R35 | 7.7 | 13.0 | 19.8 |
| Corrections cycle by cycle, voltage-limited core | 871fb3a, 197e48b | present rule | | 26.06, 43.86 | |
| Current-limited core, tank creeping after the start | 4472c04 | present rule | 170.5 | 140.4 | 79.9 |
| Filtered source mirror, fit lead | 6cd7983 | present rule | 141.3 | 68.0 | 49.7 |
| Start 3 ps above the detector deck's offset, held-open run cycle by cycle, worst of both steps | 64c755a with the working tree of 2026-12-22 | present rule | 71.5 | | |
| As above, model anchored on the settled period | 64c755a with the working tree of 2026-12-22 | present rule | 134.2 | | |
| Model on the transistors' held-open path, core with 0.15 µm units | 8808131 on the records of commit afa21bc | present rule | 29.23 | 16.35 | 43.61 |
| As above, proportional unit read settled by the oscillator bench | the same records | present rule, not kept | | | 35.36 |
| As above (path), codes acting 0.15 of a cycle later | the same records | present rule, not kept | 19.35 | 13.42 | 46.97 |

The loop bench with the rules of sections 3 and 4 was run at typ, `signoff sim -j 2 signoff/clockgen.toml loop --corner typ` on commit 64c755a with benches/loop.py and benches/loopdeck.py of the working tree of 2026-12-22 (schematic). Its figures are given below. An earlier run of the same tree, with the model still anchored on the open run's mean frequency from 18 ns (model slip −0.119 ps), gave the same transistor records and 1.23 and 71.53 %.

| Figure | typ |
|---|---|
| Detector offset, detector deck (ps) | 1.50 |
| First error e[0], aimed and reached (ps) | 4.50, 4.50 |
| Start drift, open run at the preset and transistor run (ps) | 0.196, 0.186 |
| Acquisition step in one cycle (ps) | 3.60 |
| Decision before the step, transistors and model | 0, 0 |
| Slip, one period at the start edge and mean of the slips taken (ps) | 0.419, −0.567 |
| Slips taken cycle by cycle, the last held (ps) | −0.272, −0.511, −0.592 |
| Model's held-open slip (ps) | −0.592 |
| step_later_mismatch_pct | 1.21 |
| step_earlier_mismatch_pct | 134.24 |
| step_mismatch_pct, the worse (limit 20) | 134.24 |
| settle_cycles, settling run | 23 |
| Power, transistor run (mW) | 19.21 |

Both runs decided bb = 0 before the step, and their corrections after the later reference's step agree within 1.21 %, with e within 0.6 ps of each other up to cycle 8. The transistors turned to bb = 0 at cycle 7 (e = −2.99 ps), which places their threshold between −7.01 and −2.99 ps. The model, with the detector deck's offset of +1.50 ps, turned only at cycle 9, at the earlier reference's step itself, so it met that step two cycles behind the transistors. Passed again through the same measurement with the model's offset set to the settling run's final mean of −6.97 ps, the same records give 1.21 and 2.18 %, and so does every offset tried from −6 to −3.2 ps (−6, −5, −4 and −3.2), while −7.5 and −2.5 ps give 69.4 and 71.5 % over the earlier step. The transistor run at that offset would start about 8.5 ps lower, so these figures show the size of the remaining difference and are not the row's. That detector deck has since been replaced (above).

The CPU time of each run of revision 6cd7983 is given below in seconds. The three corners ran side by side with other benches on the machine's eight cores. The two typical runs of the working tree of 2026-12-22 above hold the same runs over the same spans as before and took 2,312 and 2,525 s in all (the second: survey 172, fit 111, open 419, open at the preset 405, settling 246, model decks 143, transistor 1,029), against 2,430 s in the CI run of commit 0591436, with other benches on the machine. Each took 43 minutes on two cores. The model decks now run after the settling run, beside the open run at the preset, and the transistor run runs alone.

| Run | typ | slow | fast |
|---|---|---|---|
| survey, four runs | 166 | 172 | 179 |
| fit | 104 | 107 | 110 |
| open at fine code 128 | 350 | 348 | 354 |
| open at the preset | 309 | 316 | 312 |
| settling | 220 | 231 | 209 |
| transistor | 826 | 816 | 834 |
| model detector, divider and shift decks | 120 | 130 | 117 |
| Total | 2,094 | 2,120 | 2,115 |

The survey frequencies at fine code 128 are given below.

| Corner | Band 3 (GHz) | Band 7 (GHz) | Band 11 (GHz) | Band 14 (GHz) | Preset band |
|---|---|---|---|---|---|
| typ | 3.824 | 4.026 | 4.226 | 4.383 | 6 |
| slow | 3.836 | 4.014 | 4.201 | 4.346 | 7 |
| fast | 3.763 | 3.972 | 4.178 | 4.340 | 8 |

The lock transient of the typical settling run is plotted in doc/plots/lock_transient.png, made by model/plot_lock.py from the same typ records, as the second step of `make loop` does.
