# Loop logic

## 1. Design

The loop logic is clockgen_ctrl, clocked by the buffered 125 MHz reference. It decodes the two sense-amp decisions (bb and fd) and runs the bang-bang loop in four states (frequency, slew, acquisition and tracking). It searches the band with one step register per band edge, jumps several bands at once when a slip interval implies it, learns each edge's step in tracking and dithers the integral word's fraction in half-units on the proportional bank. A frequency monitor and a run-length monitor watch the loop, and an APB register block gives access to the step registers, the fine gain and the status. The codes leave as thermometer lines, in which a logic 1 always raises the oscillator frequency.

The decisions are captured on the falling edge of clk, half a reference period after the detector sampled them, because the logic's clock tree delay would otherwise race the sense-amp outputs. Codes change on the next rising edge, so the loop latency is one reference cycle. Half a period is too short for a decision to pass through adders at the slow corner, so the loop filter computes the next state once for each of the four possible captured (bb, fd) pairs from registered state, with every candidate word and its fine and proportional lines decoded ahead, and the captured pair only selects one candidate at the flop inputs. Every control line leaves the logic from a flop loaded with the next-state code, so the banks see one change a cycle at one clock-to-output delay. No arithmetic wider than an adder sits in one cycle. The slip-interval quotient takes ten cycles in a restoring divider of two bits a cycle, the mean at the gear shift takes three division stages after its registered sum, and the word's threshold flags are registered with the word. The hold inputs are registered at the port and act one cycle after they are asserted. rst_n is asserted asynchronously from power-up and released through a two-flop synchroniser, and every output holds its reset value while rst_n is low.

The logic has two clocks. clk, the reference, clocks everything but the frequency monitor's counter, which counts div_tap (div125 through its tap buffer, 125 MHz at lock and asynchronous to clk). That counter's Gray word crosses into the clk domain through a two-flop synchroniser, so the crossing needs only a bounded delay and no hold check. The decision capture and the synchroniser's first stage, 15 flops in all, use the falling edge of clk.

The modules are listed below, one file each in rtl/. Every module is SystemVerilog except the cosimulation wrapper, which is Verilog.

| Module | Parent | Function |
|---|---|---|
| clockgen_ctrl | | Top level, reset synchroniser, registered holds, control-line flops, outputs held in reset |
| sequencer | clockgen_ctrl | Start-up order of osc_en, preset load and loop run |
| freq_detect | clockgen_ctrl | Falling-edge capture of bb and fd, quadrant slip decode |
| loop_filter | clockgen_ctrl | Loop states, integral word, proportional code, slip quotient, slew offset, mean at the shift |
| lock_detect | loop_filter | Lock status and loss of lock |
| band_search | clockgen_ctrl | Wire count, band steps and multi-band jumps, step learning, calibration-failure flag |
| sigma_delta | clockgen_ctrl | First-order half-unit dither of the word's fraction |
| freq_monitor | clockgen_ctrl | Divided edges counted over windows of 1,024 reference cycles |
| runlength_monitor | clockgen_ctrl | Longest run and sign changes of the decisions over windows of 256 cycles |
| regfile | clockgen_ctrl | APB register block, band-step and fine-gain registers, learned bits, sticky flags |
| therm_decode | clockgen_ctrl | Next-state binary codes to band, fseg, funit and prop lines |
| clockgen_cosim | | Vector wrapper for ngspice d_cosim, built by Verilator (not synthesised) |

## 2. Ports

The ports of clockgen_ctrl are given in the table below. The state, status and binary code outputs are for probing and for the loop benches.

| Port | Direction | Width | Description |
|---|---|---|---|
| clk | in | 1 | Buffered reference clock, 125 MHz |
| rst_n | in | 1 | Reset, active low, asynchronous, asserted from power-up |
| bb | in | 1 | Decision of the bb flop, 1 when the divided edge came early |
| fd | in | 1 | Decision of the fd flop (div125q sampled by the reference) |
| div_tap | in | 1 | div125 through its tap buffer, counted by the frequency monitor |
| preset_band | in | 4 | Wire count loaded at start-up, limited to 14 |
| preset_fine | in | 8 | Fine code loaded at start-up |
| warm_start | in | 1 | 1 starts the loop in acquisition, 0 in the frequency state |
| hold_acquisition | in | 1 | Forces the acquisition state, from the edge after the one that registers it |
| hold_open | in | 1 | Freezes every code and state at its present value, from the edge after the one that registers it |
| psel | in | 1 | APB select |
| penable | in | 1 | APB enable, high in the access phase |
| pwrite | in | 1 | APB write |
| paddr | in | 6 | APB register index (not a byte address) |
| pwdata | in | 16 | APB write data |
| prdata | out | 16 | APB read data, 0 outside a read access phase |
| band | out | 14 | Band wires, thermometer of the wire count |
| fseg | out | 15 | Fine segments of 16 units |
| funit | out | 16 | Single fine units |
| prop | out | 32 | Proportional half-units |
| osc_en | out | 1 | Oscillator enable |
| state | out | 2 | Loop state, 0 frequency, 1 slew, 2 acquisition, 3 tracking |
| gear | out | 1 | 1 in tracking |
| lock | out | 1 | Lock status |
| cal_fail | out | 1 | Calibration failure, held until reset |
| freq_flag | out | 1 | Sticky frequency-monitor flag (STATUS bit 8) |
| wire_count | out | 4 | Binary wire count, 0 to 14 |
| fine_code | out | 8 | Binary fine code, 0 to 255 |
| prop_code | out | 6 | Binary proportional code with its dither, 8 to 26 |

## 3. Operation

### 3.1 Detector decode

The pair (bb, fd) is a Gray-coded quadrant of the divided phase. With x the time of the reference edge after the div125 rising edge, modulo 8 ns, the quadrants are as follows.

| x (ns) | bb | fd |
|---|---|---|
| 0 to 2 | 1 | 0 |
| 2 to 4 | 1 | 1 |
| 4 to 6 | 0 | 1 |
| 6 to 8 | 0 | 0 |

A step forward through 10, 11, 01, 00 means the divided edge arrives earlier every cycle, so the oscillator is fast. freq_detect reports a slip only on an fd transition between adjacent quadrants, with bb unchanged. The slip is +1 when the oscillator is slow (11 to 10, 00 to 01) and -1 when it is fast (10 to 11, 01 to 00). The bb-only boundary at x = 0 is the lock point, where bb dithers every cycle, and is never counted. A jump across two quadrants gives no slip. Any change of fd is also reported as fd_toggle, which breaks the quiet count of section 3.4.

The decode compares quadrants only while the loop runs. A quadrant read while hold_open is set, or before the sequencer runs the loop, is never taken as the previous one, because the divided phase then moves freely. The first update after a hold or a load therefore reports neither a slip nor fd_toggle.

An unknown (x or z) bb or fd at a falling clock edge while rst_n is high is reported by a simulation-only block with $error("unknown decision input ..."). The codes would otherwise read it as 0.

### 3.2 Loop states

The integral word has 8 integer and 6 fraction bits, in fine units, and saturates at 0 and 255 63/64. fine_code is its integer part, plus the slew offset in the slew state. The proportional code is 16 plus or minus the proportional step, in half-units of the 32-line bank, with the dither of section 3.6 added. A decision bb = 1 lowers both paths, and bb = 0 raises both. The loop runs in the four states below.

| State | Entered | Integral path | Proportional step | Fine offset | Left |
|---|---|---|---|---|---|
| 0 frequency | Load with warm_start 0; from acquisition after 64 cycles at a rail, on two slips of one direction, on a band step (except over a learned edge with lock held) or with fd high before the first sign change after a slew; slew after 511 cycles | Held. Twelve cycles after a slip of the same direction as the one before, the slip-interval correction, as band steps and a remainder | 8 | 0 | After 128 slip-free cycles with no quotient or jump pending and the integer part within 15 to 240 (or anywhere in an end band), to slew. On hold_acquisition, to acquisition. |
| 1 slew | Frequency; acquisition on a band step over a learned edge with lock held, or when fd is high before the first sign change of an acquisition not entered from a slew | Frozen | 0 | 48 units against bb, clipped to the room left, from the cycle after a band step | On a change of bb while fd is low, or on hold_acquisition, to acquisition. After 511 cycles, to frequency. |
| 2 acquisition | Load with warm_start 1, slew, or tracking | bb step 1/4 unit, held through the pull-in after a slew or a warm start while runs stay at 10 or shorter, and 1/2 unit while lock is held through a step over a learned edge or while a step is being learned | 8 | 0 | By the shift rule to tracking. To frequency or slew as listed in those rows. |
| 3 tracking | Acquisition, by the shift rule | Held on the shift edge and the three after it, mean loaded on the fourth edge after the shift, then bb step 4/64 unit on the six edges after the load and 1/64 unit afterwards | 3 from the shift edge to the sixth edge after the mean's load, then 1 | 0 | On loss of lock, a band step or hold_acquisition, to acquisition. |

**Frequency state.** Two slips of one direction are one slip period (4 ns of divided phase) apart, so the frequency error is one slip period over the n cycles between them. The bb integral is held in this state, because through the first half of every crossing it would drive the word away from the target, which biased the slip interval so that even the true gain corrected about 1.75 times the error and a gain 30 % high hunted for ever (doc/notes/logic-cold-start-registers.md). At a slip of the same direction as the previous one, with no quotient or jump pending, the divider is loaded with 64 × FINE_GAIN and n, and ten cycles later it holds the quotient in 1/64 unit, rounded down and saturated at 2^18 − 1. FINE_GAIN is one slip period in fine unit-cycles (reset value 3,681, so one fine unit of frequency error moves the divided phase 1.087 ps a reference cycle). On the eleventh edge after the slip band search takes the quotient in the slip's direction (section 3.5), and on the twelfth it steps a band or lands. While what is left covers the step register of the next band edge, the wire count steps one band every other cycle and the step is taken off what is left. A quotient that covers the next edge's step is a multi-band jump, and the jump takes three quarters of it while that still covers the step, because its gain carries the errors of both registers (up to 1.7 with FINE_GAIN 35 % and the steps 20 % off the corner's). The rest, capped at 64 units, then goes into the integral word. That edge is where the correction reaches the bank. The slip before it was timed at the old frequency, so it clears the previous slip's direction and the next slip only restarts the interval. A slip of the other direction, a slip while a quotient or a jump is pending and the first slip after entry also only restart the interval. The cycle count saturates at 4,095. Leaving the frequency state drops a pending quotient or jump. The state ends after 128 slip-free cycles with nothing pending and no band step on that edge, which bounds the residual error to about 33 units at the reset gain, and only with the word inside the band-search thresholds. In an end band (wire count 0 or 14) the word may end anywhere, the rails included, because the band cannot be left past the end, a target near the end of the range sits outside the thresholds, and with the integral held only a slip would move a word off a rail. The slew after the exit always has at least 33 units of room in its way (slew state below), because a slew with less room stalls against the residual error that the exit lets through.

**Slew state.** The frequency state always ends in the slew, and with the phase already near lock the slew ends on the next change of bb. The integral word is frozen and the proportional code sits at 16 plus its dither. The fine code is offset by 48 units against bb, down when bb is 1, clipped to the room left between the word's integer part and the end of the fine range. Inside the thresholds the room is at least 15 units. The offset follows bb every cycle, so the slew takes the short way to the lock point. At 48 units the phase moves about 45 ps a cycle. Where the short way has less than 33 units of room (EXIT_ROOM), the residual error that the frequency state's exit lets through, the slew takes the long way instead, because it would stall against that error: at slow a slew from a word 27 units above the rail ran for 412 cycles. In an end band the word may sit anywhere inside the rails, and there a short way with less room than the offset would move the phase only by the target's few units from the rail, so the slew takes the long way below 48 units: with 20 units below the word in band 0 and bb at 1, the fine code goes 48 units up. The long way passes the bb change at 4 ns with fd high, which does not end the slew, and from there the offset follows bb in the same direction. A change of bb while fd is low ends the slew, and the offset is removed on that edge. A slew still running after 511 cycles returns to the frequency state.

**Acquisition state.** The integral steps 1/4 unit and the proportional code 8 half-units, both against bb. Acquisition has no frequency term. The slip-interval correction acts in the frequency state only. A slip in acquisition breaks the quiet count, and a second slip of the same direction returns the loop to the frequency state, because the frequency error then outruns the acquisition gear (doc/notes/logic-acquisition-strand.md). The slip history restarts on entry to acquisition. After a slew or a warm start, the integral is held until the first sign change after entry, because the pull-in from a phase error is no frequency error. The hold also ends for good once a run of equal decisions grows past 10 cycles (HOLD_RUN), because a frequency error that outruns the proportional path never changes the sign, and a pull-in from 20 ps with the detector's 8 ps offset limit at 3.4 ps a cycle takes no more than 9. The edge that ends a slew still takes one integral step, and the hold covers the cycles after it. Entry from the frequency state or from tracking has no hold. A word whose integer part sits at 0 or 255 for 64 consecutive cycles in acquisition returns the loop to the frequency state, so a loop can never be stranded in a band that cannot hold the target. A band step taken in acquisition enters the frequency state with the recentred word, because a step register may be a fifth of a band off before it is learned, and acquisition would ring for hundreds of cycles on the residual error. A step over a learned edge with lock held enters the slew instead. A phase beyond 2 ns (fd high) before the first sign change after entry enters the slew, because the proportional path alone pulls a phase in at about 3.8 ps a cycle, or the frequency state when the acquisition followed a slew, which then has not held the phase.

**Holds.** Both hold inputs are registered at the port and act from the edge after the one that samples them. The input hold_acquisition moves the loop to acquisition from any state. In acquisition it clears the quiet count but keeps the first sign change seen, so the integral keeps stepping and the count restarts at the first quiet cycle after release. The input hold_open freezes every register of the loop filter, the band search, the modulator, lock_detect and the run-length monitor, while the detector keeps capturing decisions (section 3.1). The frequency monitor and the register block keep running.

### 3.3 Gains

The gains and limits are parameters of loop_filter with the defaults below. Band search, the sequencer and the monitors have their own parameters, given in their sections.

| Parameter | Default | Unit | Use |
|---|---|---|---|
| ACQUISITION_PROPORTIONAL | 8 | half-unit | Proportional step in the frequency and acquisition states |
| RAMP_PROPORTIONAL | 3 | half-unit | Proportional step in the ramp, from the shift edge to the sixth edge after the mean's load |
| TRACKING_PROPORTIONAL | 1 | half-unit | Proportional step after the ramp |
| RAMP_CYCLES | 8 | cycle | Ramp count that ends the ramp; the count stays 0 until the mean is loaded, is 1 on the load edge and reaches 8 on the seventh edge after it |
| ACQUISITION_INTEGRAL | 16 | 1/64 unit | Integral step in the frequency and acquisition states |
| RAMP_INTEGRAL | 4 | 1/64 unit | Integral step in the ramp cycles after the mean's load |
| TRACKING_INTEGRAL | 1 | 1/64 unit | Integral step after the ramp |
| QUIET_RUN | 5 | cycle | Longest run of equal decisions in a quiet cycle |
| SHIFT_QUIET | 12 | cycle | Quiet cycles before the shift to tracking |
| LOCK_CYCLES | 32 | cycle | Tracking cycles with fd low that set the lock status |
| LOSS_RUN | 32 | cycle | Run of equal decisions that ends tracking |
| HOLD_RUN | 10 | cycle | Longest run of equal decisions through which the pull-in holds the integral |
| SLIP_FREE | 128 | cycle | Slip-free cycles that end the frequency state |
| SLEW_OFFSET | 48 | fine unit | Fine-code offset in the slew state |
| EXIT_ROOM | 33 | fine unit | Least room of the slew's short way outside an end band, the residual error that 128 slip-free cycles let through |
| SLEW_LIMIT | 511 | cycle | Time-out of the slew state |
| RAIL_CYCLES | 64 | cycle | Cycles at a rail in acquisition before the frequency state |
| HIGH_THRESHOLD | 240 | fine unit | Highest integer part with which the frequency state may end |
| LOW_THRESHOLD | 15 | fine unit | Lowest integer part with which the frequency state may end |

### 3.4 Shift rule and lock

A sign change is a cycle whose decision differs from the one before. The first update after a load has no earlier decision and is never a sign change. A cycle is quiet when the run of equal decisions ending in it is 5 or shorter and fd did not change. Quiet cycles are counted only from the first sign change after entry to acquisition. Every entry to the frequency, slew or acquisition state and every band step in acquisition clear the count and the flag that this sign change was seen. After 12 consecutive counted quiet cycles, the loop shifts to tracking at the next quiet cycle that is a sign change.

On the fourth edge after the shift edge the integral word is loaded with the mean of the frequency code held through each cycle of the last two complete runs of decisions, which make one period of the acquisition limit cycle, and the integral is held on the shift edge and the three edges after it. The held code is the integral word plus 32 × (proportional code − 16), in 1/64 unit, dither aside. The word itself is not kept, because at the shift it sits at a peak of the acquisition triangle, up to one fine unit from the target. The registers run_sum and run_cycles hold the sum of the held codes and the cycle count of the present run, and last_run_sum and last_run_cycles those of the run before. At every sign change the present run becomes the previous one, and a new run starts with the code held through that cycle. A run's count stops at 63, and its sum with it. Every cycle the sum over both runs plus half their cycle count N, rounded down, is registered as mean_total (clipped to 0 and 2^18 − 1) with N (limited to 15). A restoring division by N in three registered stages takes 5, 5 and 4 quotient bits of the lower 14 bits of the sum, and a quotient of 2^14 or more shows as the upper 4 bits of the sum reaching N. This gives the sum over N rounded to the nearest 1/64 unit, clipped to the word range when it is loaded. Both runs are quiet at the shift, so N is at most 10, and a sum of 2^18 or more over at most 15 cycles lies beyond the word range anyway.

The proportional step is 3 from the shift edge to the sixth edge after the mean's load, 11 edges in all, and 1 afterwards. The integral step is 4/64 unit on the six edges after the load and 1/64 unit afterwards. The ramp is counted from the load so that the wait for the mean takes none of its integral steps: counted from the shift edge, it left a case of the model's start grid out of lock (doc/notes/logic-timing-paths.md).

The quiet count saturates at 32 and serves the shift only. The lock status needs 32 consecutive cycles with fd low whose registered state is tracking, so with fd low it is set on the 32nd edge after the shift. Quiet cycles are not asked for, because a steady drift that the tracking gear follows makes runs longer than the quiet run and would keep the status clear, and a run of 32 already ends tracking. The status stays set through later noisy cycles and is cleared when the loop leaves tracking, except through a band step over a learned edge (section 3.5), after which it holds until the loop is back in tracking. A separate flag, lock_seen, is set with the first lock after a load and kept until the next load. Band search reads it.

Loss of lock is a run of 32 equal decisions in tracking or a flag of the frequency monitor in tracking. It returns the loop to acquisition with the wire count kept, and sets the sticky loss bit of STATUS.

### 3.5 Band search

Band search runs in every state while the loop runs. When the integer part of the integral word is above 240, or below 15, for 16 consecutive cycles (PERSIST_CYCLES), the wire count steps by one, up when the word is high. On the same edge the integral word moves by the step register of the band edge crossed, down after a step up and up after a step down, which keeps the frequency continuous. The register BAND_STEP_k holds the recentre in fine units for a step between wire counts k and k + 1, so a step up from wire count k uses BAND_STEP_k and a step down from k uses BAND_STEP_(k−1). The 14 registers are reset from the typical band table (section 4.1). The word moves by the recentre alone, and the bb integral step of that edge is left out. The count waits at 16 while a jump runs and on the edge at which a quotient is ready, and steps once the jump is over. It does not wait while the quotient is computed, so a threshold run can step a band in the ten cycles before the quotient lands; the slip interval then restarts at that landing (R43).

The frequency state's jump (section 3.2) uses the same registers. A jump alternates two cycles: one compares what is left of the quotient with the step register of the next edge in the slip's direction and registers the result, and the next steps one band and takes that step off when it was covered, and otherwise ends the jump with the rest into the word. A jump step leaves the word alone, because the quotient already counts the steps. A start nine bands from its target therefore crosses them in eighteen cycles instead of nine dwells. The threshold run reads the word's high and low flags, registered with the word from the candidate that the loop filter chose.

A band step taken in tracking returns the loop to acquisition with the recentred word. In acquisition a step enters the frequency state, or the slew after a step over a learned edge with lock held, and the frequency state is not left on the edge of a step. The threshold run also counts in the slew, whose word is frozen, so a slew with the word beyond a threshold steps a band after 16 cycles.

A step is refused when it would pass either end of the range (wire count 14 up, or 0 down), when cal_fail is set, and before the first lock since the load (lock_seen low) when it would reverse a step that was itself a reversal. A refused step holds the band and leaves the word unmoved. A multi-band jump can overshoot by one band, so its first step back is legitimate, and a target in a gap between bands is still flagged after one bounce. The reversal sets cal_fail, which stays set until the next reset and blocks every later step. A refusal at an end of the range sets no flag, because the word visits the rail on its way to a target that the end band can hold. Instead cal_fail is set after 2,048 cycles in an end band outside tracking (END_CYCLES), so a target beyond the range is still flagged. The count runs only while acquisition is not held, and keeps its value through a hold, because a held loop cannot reach tracking (doc/notes/logic-end-band-hold.md). A word that runs on to a rail in acquisition returns the loop to the frequency state after 64 cycles. With thresholds of 15 and 240, a recentre of 15 to 225 units cannot lead straight into a step back, and the register block clips every step to that range.

Each step register is learned on chip. A single-band step taken by the threshold rule in tracking with the lock status set starts learning its edge. The step keeps the word's sum over the 16 cycles of the threshold run. Once the loop is back in tracking with the mean loaded, the word is summed over 64 cycles (LEARN_CYCLES). The difference of the two means, before minus after for a step up, rounded to a fine unit, is written to that edge's BAND_STEP register, whose bit in LEARNED is set, but only when the sums of the window's two halves agree within one unit and the value lies within 15 to 225. Otherwise nothing is written and the learning ends. A slew or frequency state between the step and the return to tracking leaves the learning open, so an edge whose register throws the loop out of lock is still learned once the loop is back in tracking. A drop out of tracking while the word is summed restarts the sum, and the learning stays open while a new window can still end within 190 cycles of the step (LEARN_DEADLINE), that is, while no more than 126 cycles have passed. Past that, a drop or a window not yet begun ends the learning, because a drift that goes on through a long drop would be written as part of the step (doc/notes/logic-learning-drop.md). Another band step abandons it. A band step over an edge in any other state clears that edge's learned bit, because an unsettled word gives a step up to 17 units wrong, and a register write of BAND_STEP_k clears bit k. A step in tracking with the lock status set over a learned edge keeps the status set through the acquisition that follows, because such a step lands within a few picoseconds of the lock point. One register serves both directions of an edge, and where the two directions differ (by up to 11 units at slow, doc/notes/model-drift-learning.md) the step lands with that much frequency error, so while the status is held the acquisition integral steps 1/2 unit instead of 1/4. It does so too while a step is being learned, so that a step whose register is up to about 20 units off is back in tracking before the deadline.

The parameters of band_search are given below.

| Parameter | Default | Unit | Use |
|---|---|---|---|
| HIGH_THRESHOLD | 240 | fine unit | Integer part above which the word steps up |
| LOW_THRESHOLD | 15 | fine unit | Integer part below which the word steps down |
| PERSIST_CYCLES | 16 | cycle | Cycles beyond a threshold before a step |
| WIRE_MAX | 14 | band | Highest wire count |
| END_CYCLES | 2,048 | cycle | Cycles in an end band outside tracking before cal_fail |
| LEARN_CYCLES | 64 | cycle | Tracking cycles whose mean word learns a step |
| LEARN_DEADLINE | 190 | cycle | Latest end of the learning window after the step |
| CORRECTION_CAP | 64 | fine unit | Largest rest of a quotient put into the word |
| STEP_MIN, STEP_MAX | 15, 225 | fine unit | Range of a learned step |

### 3.6 Dither and thermometer lines

The modulator dithers the word's fraction onto the proportional bank in half-units. Bit 5 of the word (half a fine unit) adds one half-unit directly, and the 5-bit remainder in bits 4 to 0 is added to a 5-bit accumulator every enabled cycle, whose carry adds one more half-unit on the same edge. The dither is therefore 0, 1 or 2 half-units, and its mean over 32 cycles equals the fraction exactly, two half-units making one fine unit. With the proportional steps of section 3.3, prop_code stays from 8 to 26, inside the 32-line bank. A load clears the accumulator.

The decoder turns the wire count into band[13:0] (wire_count ones), the fine code into fseg[14:0] (code/16 ones) and funit[15:0] (code modulo 16 ones), and the proportional code into prop[31:0] (prop_code ones). The decoder works on the next-state codes, the same values that the registers take on the edge, and every line is a flop. The lines therefore change once a cycle, all at one clock-to-output delay, and never pass through intermediate codes. The line flops are reset asynchronously by rst_n itself to the lines of wire count 7, fine code 128 and proportional code 16, and each line leaves its flop through one gate with rst_n as a level, so the reset pattern holds from power-up before any edge of rst_n (doc/notes/logic-reset-lines.md). rst_n changes only at reset, so the gate makes no intermediate code.

### 3.7 Monitors

The frequency monitor counts div_tap rising edges with a 12-bit counter in the divided domain, whose Gray code comes straight from flops. Two flops synchronise the Gray word to clk, the first on the falling edge and the second on the rising edge, because at lock the divided edge sits near the rising reference edge. Windows of 1,024 reference cycles run only in tracking. The window restarts every cycle the loop is out of tracking, so the first window begins at the edge that enters tracking and no window spans a state change. At each window end the count of divided edges is published in FREQ_COUNT, and a count 3 or more away from 1,024 gives a one-cycle flag. The flag ends tracking (section 3.4) and sets the sticky freq_flag, and FREQ_FLAGS counts it on the next edge, saturating at 65,535. The synchronised Gray word is decoded to binary by a parallel exclusive-or.

The run-length monitor follows the captured decisions while the loop runs, over windows of 256 reference cycles. It tracks the present run of equal decisions (saturating at 63), the window's longest run and its sign changes (saturating at 511). At each window end it publishes RUN_MAX, RUN_CHANGES and the slewing bit, which is set when the longest run reached 16. A run that crosses a window boundary counts at its whole length in the new window. The monitor only reports and does not act on the loop.

The monitors' parameters are given below.

| Module | Parameter | Default | Use |
|---|---|---|---|
| freq_monitor | WINDOW_CYCLES | 1,024 | Reference cycles a window |
| freq_monitor | EXPECTED | 1,024 | Divided edges expected in a window |
| freq_monitor | TOLERANCE | 3 | Distance from EXPECTED that flags a window |
| runlength_monitor | WINDOW_CYCLES | 256 | Reference cycles a window |
| runlength_monitor | SLEW_RUN | 16 | Longest run that sets the slewing bit |

### 3.8 Start-up and reset

While rst_n is low every output holds its reset value from time zero and before any clock edge, combinationally from rst_n as a level, and the control lines' flops are also reset asynchronously. The values are osc_en 0, state 0 (frequency), gear 0, lock 0, cal_fail 0, freq_flag 0, wire_count 7, fine_code 128, prop_code 16 and prdata 0, and the thermometer lines follow from the codes. Every flop is cleared asynchronously through the synchroniser, whose output falls with rst_n, and the codes keep their reset values until the load.

The synchronised reset is released on the second rising edge after rst_n rises. osc_en rises on the third edge, the presets load on the fourth and the loop updates from the fifth. The load takes the state from warm_start, acquisition when it is 1 and frequency when it is 0. warm_start 1 is the loop benches' start from preset codes near lock, and warm_start 0 the cold start. The lock figures of the loop bench hold for a loop started with the oscillator already running at the preset codes and the divider running. From a warm start at reset the oscillator starts one cycle before the presets load, runs at the reset codes until then and is still settling when the loop starts, and at slow the first decision meets div125q at its power-up level, which the logic takes for a phase beyond 2 ns. The sequencer parameter START_CYCLES (default 1) is the number of cycles spent in its start state, the first of which loads the presets. The register block leaves reset with the synchroniser, so a write in the first two cycles after rst_n rises is lost. Its registers are reset but not loaded, and a write before the load takes effect for the whole run.

### 3.9 Departures from the architecture

Findings R13 to R15, R17, R24 to R28, R31 to R34, R38 to R44, R49, R55, R56, R58 to R60 and R63 of the design review are answered by the rules of this section as sections 2 and 3 of "Architecture of the 4 GHz standing-wave clock generator", revision 5, state them, and R16 by sections 3.1 and 3.8. R12 and some rules of section 2 are built with the changes below. Each row gives the reason that the design review, the failure notes or the RTL comments give, and where none is recorded it gives what the rule does.

| Rule | Architecture | RTL | Reason |
|---|---|---|---|
| Quiet cycle | No run of equal decisions over 4 | Runs of up to 5 | With the codes taking effect 1.06 ns after the reference edge, a wound-up integral gave a limit cycle with runs of 3 and 5, and every run of 5 restarted the count (case L1 of the design review, section 4, and "loop: gear shift at the peak of the acquisition triangle") |
| Integral in the pull-in | Held until the first sign change, or until a run longer than a start-range phase error gives, about 8 cycles | Held after a slew or a warm start, until the first sign change or a run of more than 10 | The end of a slew leaves a phase error but no frequency error, and so does the benches' warm start from preset codes near lock. A 20 ps step with the detector's offset took a run of 9 in the model of the loop bench's step run, and 20 ps plus the 8 ps offset limit at 3.4 ps a cycle gives 9, so a run of 8 would end the hold inside a legitimate pull-in. |
| Word at the shift | Mean of the word at the last two sign changes | Mean of the held code, word plus proportional share, over the last two complete runs | Keeps the share of the frequency carried by an unequal limit cycle (case L1) |
| Slip quotient | Computed ahead in a short pipeline | A restoring divider of two quotient bits a cycle, loaded at the slip, whose quotient band search takes on the eleventh edge after it | At four bits a cycle the divider step missed the slow corner's setup by 4.9 ns in the timing check (doc/notes/logic-timing-paths.md). The slip-interval restart at the landing (R43) makes the delay harmless. |
| Mean at the shift | Over two cycles | Loaded on the fourth edge after the shift edge, the integral held on the shift edge and the three after it, and the ramp counted from the load | A division of 9 bits a cycle missed the slow corner's setup by 3.2 ns in the timing check (doc/notes/logic-timing-paths.md), so the sum is registered and divided in three stages after the shift, whose decision selects it |
| End of the frequency state in an end band | Anywhere in the end band | Anywhere in the end band, the rails included | With the integral held in the frequency state only a slip moves a word off a rail, and a target at code 5 of band 0 left at the rail by a correction waited there until the end-band time-out set cal_fail (range_end_band0_code5 on the RTL of commit e1ceeb3). Before the integral was held, a word at a rail meant that the band could not hold the target, and the state ended only from 1 to 254. |
| Slew way | Always the short way, with at least 15 units of room inside the thresholds, and the frequency state left with fd high only when the slew has 33 units of room | The long way when the short way's room is under 33 units, or under the 48-unit offset in an end band, so the slew always has 33 units of room | A word 27 units above the rail at slow stalled a slew against the residual error for 412 cycles, and a word at the high threshold with bb low held a fast start in the frequency state for 2,000 cycles under the exit rule (doc/notes/logic-cold-start-registers.md). In an end band: The end band's rule of R33 lets the word end anywhere inside the rails, and a short way toward a target at code 5 of band 0 moved the phase about 4.7 ps a cycle: the logic bench's case range_end_band0_code5 settled 12.0 us after reset release (`signoff sim signoff/clockgen.toml logic` on commit c648b88), against 10 us. With the long way it settles at cycle 851 (6.8 us) in the same bench on this revision. |
| Acquisition after a step in tracking | The acquisition of any band step in tracking | The integral step doubled to 1/2 unit while lock is held through a step over a learned edge, and while the step's edge is being learned | One register serves both directions, and the slow table's steps over edge 3 differ by 11.2 units, so the step down with the register learned on the way up landed 8 units off and peaked at 49.4 ps in the model's drift sweep at slow (commit 7bb42f0) against the 30 ps budget; with the doubled step every second crossing at slow peaked at 18.4 ps or less (commit 0d7e1f7; doc/notes/model-drift-learning.md). While an edge is learned, the loop must be back in tracking within 126 cycles of the step for the window to end by the deadline (section 3.5), and at the quarter step the acquisition after a step 17 to 21 units off at slow rang for 165 to 271 cycles. Four times the step lost lock after the shift in the drift sweep (doc/notes/logic-learning-drop.md). |
| Slew end | A change of bb while fd is low | The same, or a time-out of 511 cycles to the frequency state | No reason is recorded. The full offset moves the phase about 23 ns in 511 cycles, nearly three divided periods against at most 4 ns on the short way, so the time-out ends only a slew that is not closing. |
| Recentre on a band step | The word recentres by the step | The word moves by the recentre alone, without that edge's bb integral step | The move then equals the band-step register exactly, as tb_band_search checks |
| End of the frequency state | To slew when fd is high, to acquisition when fd is low | Always to slew | With fd low the phase can still lie near 2 ns, which acquisition rang out over hundreds of cycles (case L5 of the design review, "loop: cold start slowed by the phase left after a band step") |
| Jump | One band a cycle while the quotient covers the next step | One band every other cycle | The comparison of what is left with the next edge's step register is registered, so that it has a cycle of its own apart from the step and the candidates of section 1 |
| Band step in acquisition | The word recentres and acquisition goes on | The frequency state with the recentred word, or the slew after a step over a learned edge with lock held | The recentre keeps the frequency only as well as the step register, up to a fifth of a band off before it is learned, and acquisition rang on a residual of 38 units for 850 cycles at slow; the phase could also be 2 to 3 ns off (case L5). The frequency state measures both. |
| Phase beyond 2 ns in acquisition | No rule | Slew when fd is high before the first sign change after entry, or the frequency state when the acquisition followed a slew | A loss of lock can leave the phase beyond 2 ns (case L5). After a slew that did not hold the phase the error is one of frequency, and slew and acquisition otherwise alternated for ever with a target beyond the range (doc/notes/logic-acquisition-strand.md). |
| Slips in acquisition | No rule | Two slips of one direction return the loop to the frequency state | A frequency error of 750 ps a cycle after a loss of lock changed the decisions' sign every few cycles, so the word never sat at a rail and the loop stayed in acquisition (doc/notes/logic-acquisition-strand.md) |

## 4. Registers

### 4.1 APB register map

The register block is an APB subset synchronous to clk, with no wait states. A transfer is a setup phase and an access phase. A write takes effect at the rising edge that ends its access phase, and read data is valid during the access phase and 0 at every other time. paddr is a register index. Reads of an unmapped index return 0, and writes to an unmapped index or to a read-only register are ignored. The map is given below.

| Index | Name | Access | Bits | Reset value |
|---|---|---|---|---|
| 0x00 | STATUS | RO, W1C | [1:0] state, [2] lock, [3] cal_fail, [7:4] wire_count, [8] freq_flag (sticky), [9] slewing, [10] clip (sticky), [11] loss (sticky) | 0x0070 |
| 0x01 | FINE_GAIN | RW | [12:0] one slip period (4 ns) in fine unit-cycles | 3,280 (0x0CD0) |
| 0x02 | CODES | RO | [7:0] fine_code, [13:8] prop_code | 0x1080 |
| 0x03 | FREQ_COUNT | RO | [11:0] divided edges in the last complete monitor window | 0 |
| 0x04 | FREQ_FLAGS | RO | [15:0] windows flagged since the load, saturating | 0 |
| 0x05 | RUN_MAX | RO | [5:0] longest run in the last run-length window, [6] slewing | 0 |
| 0x06 | RUN_CHANGES | RO | [8:0] sign changes in the last run-length window | 0 |
| 0x07 | LEARNED | RO | [13:0] bit k set when BAND_STEP_k holds a learned step | 0 |
| 0x10 + k, k = 0 to 13 | BAND_STEP_k | RW | [7:0] recentre in fine units for a step between wire counts k and k + 1, written by learning too | 120, 133, 103, 103, 101, 109, 95, 98, 87, 84, 80, 84, 77, 78 |

Writing 1 to bit 8, 10 or 11 of STATUS clears that flag, and the other bits of a STATUS write are ignored. A flag raised in the same cycle as a write that clears it stays set, so no event is lost. The freq_flag bit is also the freq_flag output.

A write to FINE_GAIN outside 1,024 to 8,191, or to a BAND_STEP register outside 15 to 225, is clipped to the nearer end of its range and sets the clip flag. The whole 16-bit word is compared, so a value beyond a field's width clips to the top rather than wrapping. The loop reads FINE_GAIN and the step registers directly, so a write acts from the next cycle. A write of BAND_STEP_k clears bit k of LEARNED, and wins over a learned step written on the same edge.

### 4.2 Internal state

The state of the loop logic is held in the registers below. Each register takes its reset value in reset and its load value, where one is given, on the load edge. Sums count in 1/64 fine unit.

| Register | Module | Width | Reset value | Load value |
|---|---|---|---|---|
| reset_stages | clockgen_ctrl | 2 | 0 | |
| hold_open_q, hold_acquisition_q | clockgen_ctrl | 1 each | 0 | follow the ports |
| band, fseg, funit, prop | clockgen_ctrl | 14, 15, 16, 32, reset by rst_n | lines of 7, 128 and 16 | lines of the loaded codes |
| state, wait_count | sequencer | 2, 4 | idle, 0 | |
| decision, fd_state, captured | freq_detect | 1 each, falling edge | 0 | kept |
| bb_previous, fd_previous, primed | freq_detect | 1 each | 0 | follow the capture, primed 0 |
| integral_word | loop_filter | 14 | 128.0 | preset_fine.0 |
| prop_base | loop_filter | 6 | 16 | 16 |
| fine_offset | loop_filter | 7, signed | 0 | 0 |
| state | loop_filter | 2 | frequency | from warm_start |
| decision_previous | loop_filter | 1 | 0 | kept |
| run_length | loop_filter | 6 | 0 | 0 |
| quiet_count | loop_filter | 6 | 0 | 0 |
| counting | loop_filter | 1 | 0 | 0 |
| ramp_count | loop_filter | 4 | 0 | 0 |
| holding | loop_filter | 1 | 0 | 1 |
| after_slew | loop_filter | 1 | 0 | 0 |
| rail_count | loop_filter | 7 | 0 | 0 |
| slew_count | loop_filter | 9 | 0 | 0 |
| since_slip | loop_filter | 12 | 0 | 0 |
| last_slip | loop_filter | 2, signed | 0 | 0 |
| slip_free | loop_filter | 8 | 0 | 0 |
| run_sum, last_run_sum | loop_filter | 22 each, signed | 0 | 0 |
| run_cycles, last_run_cycles | loop_filter | 6 each | 0 | 0 |
| dividing, divide_count | loop_filter | 1, 4 | 0 | 0 |
| dividend, divisor, remainder, quotient_bits, quotient_up | loop_filter | 20, 13, 13, 20, 1 | 0 | kept |
| mean_count | loop_filter | 3 | 0 | 0 |
| mean_total, mean_period | loop_filter | 18, 4 | 0, 1 | kept |
| mean_first, mean_second (overflow, partial remainder, quotient bits, divisor) | loop_filter | 1, 4, 14, 4 each | 0 | kept |
| mean_word | loop_filter | 14 | 0 | kept |
| word_high, word_low, word_rail | loop_filter | 1 each | 0 | from the preset |
| lock, lock_seen, lock_hold | lock_detect | 1 each | 0 | 0 |
| lock_count | lock_detect | 6 | 0 | 0 |
| wire_count | band_search | 4 | 7 | preset_band, at most 14 |
| persist_count, persist_sum | band_search | 5, 18 | 0 | 0 |
| direction_up, stepped, last_up, last_reversal | band_search | 1 each | 0 | 0 |
| cal_fail | band_search | 1 | 0 | 0 |
| jump_active, jump_acting, jump_covers, jump_budget, jump_direction | band_search | 1, 1, 1, 18, 1 | 0 | 0 |
| learning, learn_count | band_search | 1, 7 | 0 | 0 |
| learn_age, learn_first | band_search | 8, 20 | 0 | kept |
| learn_up, learn_index, learn_before, learn_sum | band_search | 1, 4, 20, 20 | 0 | kept |
| end_count | band_search | 12 | 0 | 0 |
| accumulator | sigma_delta | 5 | 0 | 0 |
| div_binary, div_gray | freq_monitor | 12 each, div_tap domain | 0 | kept |
| gray_first, gray_second | freq_monitor | 12 each, falling and rising edge | 0 | kept |
| window_cycle, window_start | freq_monitor | 10, 12 | 0 | 0, synchronised count |
| count, flag, flag_count | freq_monitor | 12, 1, 16 | 0 | 0 |
| decision_previous | runlength_monitor | 1 | 0 | kept |
| run_length, window_max, window_changes, window_cycle | runlength_monitor | 6, 6, 9, 8 | 0 | 0 |
| run_max, changes, slewing | runlength_monitor | 6, 9, 1 | 0 | 0 |
| fine_gain | regfile | 13 | 3,280 | kept |
| band_steps | regfile | 14 × 8 | band table | kept |
| learned | regfile | 14 | 0 | kept |
| freq_flag, clip_flag, loss_flag | regfile | 1 each | 0 | kept |

## 5. Cosimulation

rtl/clockgen_cosim.v wraps clockgen_ctrl for ngspice's d_cosim model. It is built by Verilator through ngspice's vlnggen into build/rtl/clockgen_cosim.so. Its input is one vector, stimulus[19:0]. Its output is one logical vector, observed[127:0], carried in four ports of 32 bits (observed_3 to observed_0, most significant slice first). The d_cosim shim masks each port with a 32-bit word, and ports of unequal width come out of the build sorted by width, so every port has the full 32 bits. The low 26 bits (observed[25:0]) are spare and held low. Node k of the d_cosim input list is stimulus[19 − k], and node k of the output list is observed[127 − k], so the most significant bit comes first. The register block is left idle in the wrapper, so the band steps and the fine gain keep their reset values.

The input vector is laid out as follows.

| d_cosim input node | stimulus bits | Signal |
|---|---|---|
| 0 | 19 | clk |
| 1 | 18 | rst_n |
| 2 | 17 | bb |
| 3 | 16 | fd |
| 4 | 15 | div_tap |
| 5 to 8 | 14 to 11 | preset_band[3:0] |
| 9 to 16 | 10 to 3 | preset_fine[7:0] |
| 17 | 2 | warm_start |
| 18 | 1 | hold_acquisition |
| 19 | 0 | hold_open |

The output vector is laid out as follows.

| d_cosim output node | observed bits | Signal | Port |
|---|---|---|---|
| 0 to 13 | 127 to 114 | band[13:0] | observed_3 |
| 14 to 28 | 113 to 99 | fseg[14:0] | observed_3 |
| 29 to 31 | 98 to 96 | funit[15:13] | observed_3 |
| 32 to 44 | 95 to 83 | funit[12:0] | observed_2 |
| 45 to 63 | 82 to 64 | prop[31:13] | observed_2 |
| 64 to 76 | 63 to 51 | prop[12:0] | observed_1 |
| 77 | 50 | osc_en | observed_1 |
| 78 | 49 | gear | observed_1 |
| 79 | 48 | lock | observed_1 |
| 80 | 47 | cal_fail | observed_1 |
| 81 to 84 | 46 to 43 | wire_count[3:0] | observed_1 |
| 85 to 92 | 42 to 35 | fine_code[7:0] | observed_1 |
| 93 to 95 | 34 to 32 | prop_code[5:3] | observed_1 |
| 96 to 98 | 31 to 29 | prop_code[2:0] | observed_0 |
| 99 to 100 | 28 to 27 | state[1:0] | observed_0 |
| 101 | 26 | freq_flag | observed_0 |
| 102 to 127 | 25 to 0 | spare, low | observed_0 |

The library is loaded by a model line of the form below, with the library copied into the simulator's working folder. The output list has all 128 nodes, the spare ones included. The bridges need explicit delays and loads, because XSPICE bridges default to 1 ns. The loop decks add a d_cosim delay at each corner, the latest clock-to-code delay of the timing check of section 6.1 from the clk port with its estimated clock tree (1.376, 0.872 and 0.571 ns at slow, typical and fast, read from benches/logic_delay.toml) moved 1.5 ps above it (doc/notes/loop-cosim-delay.md, doc/notes/loop-settle-delay-slow.md), until the flow's routed figures replace it (doc/loop.md). Before the clock tree was estimated (R57) the delays were 0.421, 0.266 and 0.179 ns.

```
acontrol [<20 input nodes, clk first>] [<128 output nodes, band13 first>] clockgen
.model clockgen d_cosim(simulation="./clockgen_cosim.so")
.model to_logic adc_bridge(in_low=0.5 in_high=0.7 rise_delay=10p fall_delay=10p)
.model from_logic dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2}
+                            input_load=1f t_rise=20p t_fall=20p)
```

tests/cases/cosim_order.sp is a complete example. It loads preset band 5 and preset fine code 166 with a cold start.

## 6. Build and verification

### 6.1 Logic and model

The make fragment rtl/rtl.mk provides two targets, both writing to the folder RTL_BUILD (default build/rtl). `make rtl` builds clockgen_cosim.so with `ngspice -- vlnggen -Wno-fatal --top-module clockgen_cosim`. vlnggen reports a failed build only in its log (vlnggen.log), so the target fails when no library is written. `make rtl-synth` reads the sources with yosys's built-in read_slang, runs `synth -top clockgen_ctrl` and prints the cell count.

model/controller.py and model/monitors.py are a bit-exact Python transcription of clockgen_ctrl. tests/test_controller.py compares the codes, state, flags, integral word and the 14 band-step registers of model/controller.py with those of the RTL in Icarus (bench tests/rtl/tb_stream.sv) cycle by cycle. It runs a cold-start stream through all four states at three presets, a structured stream at seven presets, random streams of 4,000 cycles at three presets, a random stream of 12,000 cycles, two shifts whose mean is clipped at the ends of the word range, and streams of the revision-4 rules: a learned step, a multi-band jump, a gap flagged by a reversal of a reversal (with acquisition held, so that the word moves between steps), an end band's time-out, the time-out gated by a held acquisition and an entry into the top band. Two closed-loop streams of 14,000 and 15,500 cycles come from the sampled loop around the transcription at the typical corner, cold from the reset registers, over random segments of frequency offset and drift (fixed seeds 7 and 9), and are replayed into the RTL. Between them they step bands up and down, jump three bands in the frequency state, learn two edges, drop out of tracking 50 times and end in cal_fail, and the test fails if a stream stops visiting any of these. tests/test_monitors.py compares model/monitors.py with the monitors and the register block in the same way, on 30,000, 6,000 and 5,000 cycles.

The results below come from the runs named in each row on the RTL of commit c65eaa8, on yosys 0.69, Icarus Verilog 13.0, Verilator 5.046, ngspice 45 and pytest 9.2. They are results of the logic and its Python model alone. No schematic or extracted run is among them.

| Check | Run | Result |
|---|---|---|
| Unit benches of every module (thermometer decode, dither, slips, band steps and the frequency state after them, the frequency state's held integral, quotient and three-quarter jump, slew, shift and mean, lock 32 cycles after the shift, loss of lock, register block and reset values of the present typical table) | `python3 -m pytest -q tests/test_rtl.py tests/test_monitors.py` | 36 passed |
| Transcription against RTL, cycle by cycle, with the closed-loop streams and the held end band | `python3 -m pytest -q tests/test_controller.py` | 45 passed |

The pre-layout timing of clockgen_ctrl is given below, from `make timing` (`python3 benches/timing.py`) on the RTL with the reset values of the present typical table (working tree of 2026-12-23). The figures come from a pre-layout netlist with an estimated clock tree, not from an extracted layout. Yosys maps the logic with the typical Liberty to 11,881 cells and 845 flops in 143,987 µm², with ABC's delay target at 3 ns, under the 8 ns period, because ABC sees the typical library's delays. With the target at the period, a change of the reset constants alone moved the setup slack at slow from 0.377 to 0.201 ns and then to −0.056 ns through other mappings of the same logic, always on the slip quotient's division steps (loop_filter.remainder). OpenSTA times the netlist at each corner with a 5 % derate, 10 fF on every output and a buffer tree of fanout 8 on every data net over 16 loads. Each clock gets an estimated tree of sg13g2_buf_8 at fanout 8, driven from its port through a buf_4 driving cell and propagated, with an estimated wire capacitance on each tree net and no wire resistance. The clk tree has 4 levels, 119 buffers and 822 sinks, with one inverter cloned for each falling-edge flop, and the div_tap tree 2 levels, 4 buffers and 23 sinks. The input delay is 0.3 ns on bb and fd from the clk port, and 0.2 to 2.0 ns on the APB, preset and hold inputs from a leaf of the tree, as for a bus from flops on a tree of the same depth (doc/notes/logic-timing-bus-hold.md). The clk to div_tap crossing is bounded at 4 ns each way with no hold check. Setup, hold, recovery and removal slack are positive at every corner, so the check passes. The clock-to-code range from the clk port is written to benches/logic_delay.toml, which the loop decks and the model bench read (section 5).

| Figure | slow | typ | fast |
|---|---|---|---|
| Setup slack (ns) | 0.520 | 1.777 | 2.515 |
| Hold slack (ns) | 0.135 | 0.160 | 0.122 |
| clk latency at the flops (ns) | 0.891 to 0.941 | 0.566 to 0.593 | 0.368 to 0.392 |
| clk skew (ns) | 0.049 | 0.026 | 0.023 |
| clk port to band, fseg, funit and prop (ns) | 1.129 to 1.375 | 0.713 to 0.871 | 0.465 to 0.571 |

The estimated tree is balanced, so its skew lies well under the routed flow's 0.24 and 0.11 ns at slow and fast (tool notes, section 5), and hold between flops is optimistic by about that difference until the flow's routed figures replace these.

The cells and area of each block come from a second mapping in the same run that keeps the hierarchy, so nothing is optimised across a block boundary, and its total exceeds that of the flat netlist. Each block includes its submodules (loop_filter includes lock_detect and its therm_decode instances). The four candidate next states of the loop filter, with the lines of each decoded ahead, take most of the cells.

| Block | Cells | Area (µm²) |
|---|---|---|
| loop_filter | 8,391 | 99,404.3 |
| band_search | 1,702 | 22,628.4 |
| regfile | 1,015 | 14,981.0 |
| clockgen_ctrl, top-level logic | 372 | 8,302.7 |
| freq_monitor | 356 | 7,319.3 |
| runlength_monitor | 243 | 4,091.3 |
| therm_decode | 115 | 909.0 |
| sigma_delta | 40 | 600.6 |
| sequencer | 25 | 464.5 |
| freq_detect | 18 | 406.4 |
| Total | 12,277 | 159,107.5 |

Before revision 4's timing changes (commit 9805605, RTL of cb6c319) the check with ideal clocks gave -6.211, -2.407 and -0.266 ns of setup slack; doc/notes/logic-timing-paths.md gives the paths and the changes.

### 6.2 Logic bench

The logic bench (benches/logic.py, cases in benches/logic_cases.py) runs clockgen_ctrl in Icarus under cocotb, closed around the analog side of the sampled model (doc/model.md) one reference cycle at a time. Each cycle it drives bb and fd from the model's sample, toggles div_tap at the model's divided edges and reads every output after the rising edge. The Python transcription is stepped with the same inputs, and any difference in the codes, state, lock, cal_fail or freq_flag ends the case as a failure, as does an unknown output. Every case starts from reset with the outputs checked before the first edge. Every cold start (the cold, rail, slew-clip, slip, gap, range and multi-band cases) starts from the reset registers, as the chip does, and nothing is written to BAND_STEP or FINE_GAIN before it. The warm starts write the band steps of the model's table and FINE_GAIN over APB, except the learned-step case, which keeps the reset registers. Register reads through APB are compared with the transcription's.

The cases and their results are listed below, from `signoff sim signoff/clockgen.toml logic` on the working tree of 2026-12-23, logic and model only, with the present typical band table and reset registers unless a row names another. A cold start passes when the mean of |e − offset| over 32 cycles settles under 5 ps within 10 µs of reset release (cycle 1,246 from the load).

| Cases | Checks | Result |
|---|---|---|
| 6 cold starts from bands 0, 3, 7, 11 and 14 at several phases | Lock within 10 µs, codes equal every cycle | All pass, settled at cycles 184 to 520 |
| rail_high, rail_low | Start with the word at 236 and 19 | Both pass, settled at cycles 279 and 273 |
| slew_clip_high, slew_clip_low | Starts at codes 210 and 40 of band 7 with the target at 230 and 25 (found by a scan of the logic bench over presets, targets and start phases), whose slews are clipped at the ends of the fine range | Both pass, settled at cycles 587 and 342 |
| 8 slip cases, 0.1, 0.5, 1 and 4 % fast and slow | Slips in the direction of the offset, corrections of the right sign, lock | All pass |
| 28 drift cases, every band edge up and down | Band step, recentre from the step register, lock again | All pass, largest \|e\| 19.6 ps |
| gap | 20-unit gap above the target band, reset registers: cal_fail set within 1,250 cycles of the load and the band held | Pass, cal_fail at cycle 146 |
| range_high, range_low | Oscillator 11.5 % slow (target 0.9 % above band 14) and 13.5 % fast (0.4 % below band 0): cal_fail, band held at the end | Both pass, cal_fail at cycles 2,076 and 2,119 |
| range_end_band0_code5, range_end_band0_code250, range_end_band14_code5, range_end_band14_code250 | Cold starts from band 2 (or 12) to codes 5 and 250 of band 0 (or 14): settled within 10 µs, lock, cal_fail low, the last band holding the target inside its thresholds, or inside the rails in an end band | All pass, settled at cycles 369 to 691 |
| range_beyond_band0_codem20 and the three like it | Targets 20 and 60 codes below band 0 and at codes 275 and 320 of band 14: cal_fail, band held at the end | All pass, cal_fail at cycles 2,075 to 2,080 |
| multiband_band0_to_10_spacing0p8 and the five like it | Cold starts from band 0 and band 14 to code 130 of band 10 and band 4, band spacings 0.8, 1.0 and 1.2 times the typical table, reset registers: settled within 10 µs, lock, cal_fail low | All pass, worst settled at cycle 872 |
| lock_under_drift_up, lock_under_drift_down | Warm start, oscillator drifting 1/128 fine unit a cycle (half the tracking slew) for 4,000 cycles from the shift: lock within 64 cycles of the shift and never low after, no cycle out of tracking | Both pass, lock 32 cycles after the shift, largest \|e\| 6.7 and 6.9 ps |
| pull_in_reference_step_up, pull_in_reference_step_down | Warm start with 20 ps of error on the side the step drives further from lock, reference 0.2 % faster or slower from cycle 2: bb unchanged until the integral word first moves, which must be by cycle 11 (HOLD_RUN + 1 from the load); largest \|e\| after the step at most 450 ps; fd low in every cycle; lock, never low after | Both pass, word first moves at cycle 11, largest \|e\| 316.8 and 325.4 ps, lock at cycles 176 and 178 |
| learned_step_edge5 | Band table of the slow corner, reset registers. Warm start 3 units under the high threshold of band 5, then a drift of 1/256 unit a cycle over edge 5 in tracking and back: LEARNED bit 5 set, BAND_STEP_5 within 3 units of the table's step up (118), lock never low from the second step, its peak \|e\| under 30 ps | Pass, BAND_STEP_5 reads 118, peaks 56.1 and 14.0 ps, 85 and 0 cycles out of lock |
| monitor_fast, monitor_slow | 0.5 % offset one cycle after a window opens, loop held open | Flag after 1,024 cycles |
| monitor_fast_late, monitor_slow_late | The same offset 540 cycles into a window | Flag after 1,509 cycles |
| offset_closed_fast, offset_closed_slow | The same offset with the loop closed: lock again, no flag | Lock lost after 33 and 32 cycles, back after 600 and 560, no flag |
| locked_run | 100,003 cycles in lock with 1 ps rms detector noise, every window read over APB | 98 windows of 1,024 counts, no flag |

The figures printed are logic.failures = 0, logic.noband_flagged = 1, logic.monitor_detect_cycles = 1,509 (limit 2,048) and logic.monitor_false_flags = 0, over 75 cases and 232,344 cycles in 262 s of CPU, with logic.range_end_flags = 0, logic.range_beyond_flagged = 4, logic.multiband_worst_settle_cycles = 872, logic.drift_lock_low_cycles = 0, logic.pull_in_fd_high_cycles = 0 and logic.learned_second_peak_ps = 13.99. The monitor can only flag an offset that the loop fails to correct, so the detection cases hold the loop open ("logic: the frequency monitor never flags an offset that the loop corrects").

Several cases rest on the band table, and were set again for the present one. The range_low offset is 13.5 % fast, because 13 % put the target at code 3 of band 0, inside the range. The slew_clip_low start moved from code 45 to code 40, because from 45 the slew no longer reached the rail. The learned-step case takes edge 5 of the present slow table, whose step, 119 units, lies 10 above its reset register, the largest such difference of the table. Edges 0 to 3 of that table lie 16 to 19 units under their reset registers instead. The pull-in cases bound the cycle at which the integral first moves and the peak |e| (R58). With HOLD_RUN set to 20 in a copy of loop_filter and of its transcription, both failed on an earlier table: the word first moved at cycle 21, and the largest |e| was 552.9 and 481.7 ps (logic bench on a copy of the working tree of 2026-12-22).

The logic fault of signoff/clockgen.toml, tests/faults/slip_decode_sign.patch, swaps the sign of the slip where the loop filter decodes it, in a copy. Before revision 4 the fault swapped it in freq_detect, and the bench then gave logic.failures = 13, every cold start and slip case among them. Revision 4 decodes the slip in the loop filter for each candidate pair of decisions, and freq_detect's own decode, which its unit bench still checks, no longer drives the loop, so the CI run of commit c0245c2 found the old fault with no effect (all 75 cases passed); the patch now plants it in the loop filter. Run by hand with the patch on a copy of the RTL of commit e7a40d1, the bench gave logic.failures = 27 and logic.noband_flagged = 0.
