# Loop logic

## 1. Design

The loop logic is clockgen_ctrl, a synchronous design clocked by the buffered 125 MHz reference. It decodes the two sense-amp decisions (bb and fd), runs the integral and proportional paths of the bang-bang loop in two gears, searches the band and dithers the integral word's fraction onto one fine unit. Its codes leave as thermometer lines, in which a logic 1 always raises the oscillator frequency. The reset input rst_n is asserted asynchronously and released through a two-flop synchroniser, so every flop is known from the first edge of reset.

The decisions are captured on the falling edge of clk, half a reference period after the detector sampled them, because the logic's clock tree delay would otherwise race the sense-amp outputs. Codes update on the next rising edge, so the loop latency is one reference cycle.

The modules are listed below, one file each in rtl/. Every module is SystemVerilog except the cosimulation wrapper, which is Verilog.

| Module | Function |
|---|---|
| clockgen_ctrl | Top level, reset synchroniser and connections |
| freq_detect | Falling-edge capture of bb and fd, quadrant slip decode |
| loop_filter | Integral word, proportional code, gear, lock, loss of lock and the mean at the shift |
| band_search | Wire count, band step register, calibration-failure flag |
| sigma_delta | First-order modulator from the integral word to the fine code |
| therm_decode | Binary codes to band, fseg, funit and prop lines |
| sequencer | Start-up order of osc_en, preset load and loop run |
| clockgen_cosim | Vector wrapper for ngspice d_cosim, built by Verilator (not synthesised) |

## 2. Ports

The ports of clockgen_ctrl are given in the table below. The status and binary code outputs are for probing and for the register block.

| Port | Direction | Width | Description |
|---|---|---|---|
| clk | in | 1 | Buffered reference clock, 125 MHz |
| rst_n | in | 1 | Reset, active low |
| bb | in | 1 | Decision of the bb flop, 1 when the divided edge came early |
| fd | in | 1 | Decision of the fd flop (div125q sampled by the reference) |
| div_tap | in | 1 | div125 through its tap buffer, reserved for the frequency monitor |
| preset_band | in | 4 | Wire count loaded at start-up, limited to 14 |
| preset_fine | in | 8 | Fine code loaded at start-up |
| band_step_init | in | 8 | Band step in fine units loaded at start-up |
| hold_acquisition | in | 1 | Forces the acquisition gear |
| hold_open | in | 1 | Freezes every code and state at its present value |
| band | out | 14 | Band wires, thermometer of the wire count |
| fseg | out | 15 | Fine segments of 16 units |
| funit | out | 16 | Single fine units |
| prop | out | 32 | Proportional half-units |
| osc_en | out | 1 | Oscillator enable |
| gear | out | 1 | 0 acquisition, 1 tracking |
| lock | out | 1 | Lock status |
| cal_fail | out | 1 | Calibration failure, sticky until reset |
| wire_count | out | 4 | Binary wire count, 0 to 14 |
| fine_code | out | 8 | Binary fine code after the modulator, 0 to 255 |
| prop_code | out | 6 | Binary proportional code, 0 to 32 |

## 3. Operation

### 3.1 Detector decode

The pair (bb, fd) is a Gray-coded quadrant of the divided phase. With x the time of the reference edge after the div125 rising edge, modulo 8 ns, the quadrants are as follows.

| x (ns) | bb | fd |
|---|---|---|
| 0 to 2 | 1 | 0 |
| 2 to 4 | 1 | 1 |
| 4 to 6 | 0 | 1 |
| 6 to 8 | 0 | 0 |

A step forward through 10, 11, 01, 00 means the divided edge arrives earlier every cycle, so the oscillator is fast. freq_detect reports a slip only on an fd transition between adjacent quadrants. The slip output is a signed 2-bit value, +1 when the oscillator is slow (11 to 10, 00 to 01) and -1 when it is fast (10 to 11, 01 to 00). The bb-only boundary at x = 0 is the lock point, where bb dithers every cycle, and is never counted. A jump across two quadrants gives no slip. Any change of fd is also reported as fd_toggle, which breaks the gear qualification.

The decode compares quadrants only while the loop runs. freq_detect takes the loop's enable (sequencer run and not hold_open), and a quadrant read while hold_open is set or before the sequencer runs the loop is never taken as the previous quadrant, because the divided phase then moves freely. The first update after hold_open or a load therefore reports neither a slip nor fd_toggle.

### 3.2 Loop filter

The integral word has 8 integer and 6 fraction bits, in fine units, and saturates at 0 and 255 63/64. The proportional code is 16 plus or minus the proportional step, in half-units of the 32-line bank. A decision bb = 1 lowers both paths, and bb = 0 raises both. In the acquisition gear every slip adds its frequency term to the integral word, +8 fine units when slow and -8 when fast. The gains are parameters of loop_filter with the defaults below.

| Parameter | Default | Unit | Use |
|---|---|---|---|
| ACQUISITION_PROPORTIONAL | 8 | half-unit | Proportional step in acquisition |
| RAMP_PROPORTIONAL | 3 | half-unit | Proportional step in the ramp, from the shift edge |
| TRACKING_PROPORTIONAL | 1 | half-unit | Proportional step after the ramp |
| RAMP_CYCLES | 8 | cycle | Length of the ramp, the shift edge included |
| ACQUISITION_INTEGRAL | 16 | 1/64 fine unit | Integral step in acquisition from the first sign change (1/4 unit) |
| RAMP_INTEGRAL | 4 | 1/64 fine unit | Integral step in the ramp cycles after the shift edge |
| TRACKING_INTEGRAL | 1 | 1/64 fine unit | Integral step after the ramp |
| FREQUENCY_STEP | 512 | 1/64 fine unit | Frequency term per slip (8 units) |
| QUIET_RUN | 5 | cycle | Longest run of equal decisions in a quiet cycle |
| SHIFT_QUIET | 12 | cycle | Quiet cycles before the shift to tracking |
| LOCK_QUIET | 32 | cycle | Quiet cycles for the lock status |
| LOSS_RUN | 32 | cycle | Run of equal decisions that ends tracking |

### 3.3 Gear rules

A sign change is a cycle whose decision differs from the one before. The first update after a load has no earlier decision and is never a sign change. A cycle is quiet when the run of equal decisions ending in it is 5 or shorter and fd did not change. The loop enters acquisition on a load, a band step or a loss of lock. Each entry clears the flag counting, which is set again by the first sign change after it. Until that sign change no quiet cycle is counted and the integral step is 0, because the pull-in from a phase error is itself a short run of equal decisions and no frequency error. Slips still add their frequency term. After 12 consecutive counted quiet cycles the gear shifts to tracking at the next quiet cycle that is a sign change.

On the shift edge the integral word is loaded with the mean of the frequency code held through each cycle of the last two complete runs of decisions, which make one period of the acquisition limit cycle. The held code is the integral word plus 32 × (prop_code - 16), in 1/64 unit. The word itself is not kept, because at the shift it sits at a peak of the acquisition triangle, up to one fine unit from the target. The registers run_sum and run_cycles hold the sum of the held codes and the cycle count of the present run, and last_run_sum and last_run_cycles those of the run before. At every sign change the present run becomes the previous one, and a new run starts with the code held through that cycle. A run's count stops at 63, and its sum with it. The mean is the sum over both runs times a table entry of 2^20/N rounded to an integer, N being their total cycle count, divided by 2^20 with rounding to 1/64 unit and clipped to the word range. Both runs are quiet at the shift, so N is at most 10. The table covers N from 1 to 15, and a larger count takes the entry for 15. The product needs a multiplier of 23 by 22 bits.

The proportional step is 3 for 8 cycles from the shift edge and 1 afterwards. The integral step is 4/64 unit on the 7 ramp cycles after the shift edge and 1/64 unit afterwards. The quiet count runs on through the shift, and the lock status is set in tracking once it reaches 32. The lock status stays set through later noisy cycles.

A run of 32 equal decisions in tracking is a loss of lock. It returns the loop to acquisition, while the wire count is kept. A band step taken in tracking also returns the loop to acquisition, with the recentred word. A loss of lock and a band step in either gear clear the quiet count and counting, so the qualification starts again at the next sign change. The input hold_acquisition forces the acquisition gear and clears the quiet count, but keeps counting, so the integral keeps stepping and the count restarts at the first quiet cycle after release. Every return to acquisition clears the lock status. The input hold_open freezes every register of the loop filter, the modulator and the band search, while the detector keeps capturing decisions (section 3.1).

### 3.4 Band search

When the integer part of the integral word is above 240, or below 15, for 16 consecutive cycles, the wire count steps by one, up when the word is high. On the same edge the integral word moves by the band step, down after a step up and up after a step down, which keeps the frequency continuous. The band step is a register in fine units loaded from band_step_init at start-up. At wire count 14 (high) or 0 (low) the count holds, the integral word is not moved and cal_fail is set until the next reset. With thresholds of 15 and 240 a band step of 15 to 225 fine units cannot lead straight into a step back.

### 3.5 Fine code and thermometer lines

The modulator adds the 6-bit fraction to its accumulator every enabled cycle, and the carry adds one unit to the integer part on the same edge. The mean of the fine code over 64 cycles therefore equals the integral word exactly. Code 255 is never exceeded.

The decoder turns the wire count into band[13:0] (wire_count ones), the fine code into fseg[14:0] (code/16 ones) and funit[15:0] (code modulo 16 ones), and the proportional code into prop[31:0] (prop_code ones). The lines are combinational from registered codes. They can glitch for a fraction of a nanosecond after a clock edge while the codes settle, which is well inside the reference period.

### 3.6 Start-up

In reset, osc_en is low and the codes sit at wire count 7, integral word 128.0 and proportional code 16. The synchronised reset is released on the second rising edge after rst_n rises. osc_en rises on the following edge, the presets (preset_band, preset_fine, band_step_init) load on the next one and the loop runs in the acquisition gear from then on. The sequencer parameter START_CYCLES (default 1) sets the cycles from osc_en to the first loop update.

## 4. Registers

The state of the loop logic is held in the registers below. The register block will map them to the bus. run_sum and last_run_sum are signed and count in 1/64 fine unit.

| Register | Module | Width | Reset value | Load value |
|---|---|---|---|---|
| integral_word | loop_filter | 14 | 128.0 | preset_fine.0 |
| prop_code | loop_filter | 6 | 16 | 16 |
| gear | loop_filter | 1 | 0 | 0 |
| lock | loop_filter | 1 | 0 | 0 |
| run_length | loop_filter | 6 | 0 | 0 |
| quiet_count | loop_filter | 6 | 0 | 0 |
| ramp_count | loop_filter | 4 | 0 | 0 |
| counting | loop_filter | 1 | 0 | 0 |
| run_sum | loop_filter | 22 | 0 | 0 |
| run_cycles | loop_filter | 6 | 0 | 0 |
| last_run_sum | loop_filter | 22 | 0 | 0 |
| last_run_cycles | loop_filter | 6 | 0 | 0 |
| wire_count | band_search | 4 | 7 | preset_band |
| band_step | band_search | 8 | 128 | band_step_init |
| persist_count | band_search | 5 | 0 | 0 |
| cal_fail | band_search | 1 | 0 | kept |
| accumulator | sigma_delta | 6 | 0 | kept |

## 5. Cosimulation

rtl/clockgen_cosim.v wraps clockgen_ctrl for ngspice's d_cosim model. It is built by Verilator through ngspice's vlnggen into build/rtl/clockgen_cosim.so. Its input is one vector, stimulus[26:0]. Its output is one logical vector, observed[127:0], carried in four ports of 32 bits (observed_3 to observed_0, most significant slice first). The d_cosim shim masks each port with a 32-bit word, and ports of unequal width come out of the build sorted by width, so every port has the full 32 bits. The low 29 bits (observed[28:0]) are spare and held low. Node k of the d_cosim input list is stimulus[26 - k], and node k of the output list is observed[127 - k], so the most significant bit comes first.

The input vector is laid out as follows.

| d_cosim input node | stimulus bits | Signal |
|---|---|---|
| 0 | 26 | clk |
| 1 | 25 | rst_n |
| 2 | 24 | bb |
| 3 | 23 | fd |
| 4 | 22 | div_tap |
| 5 to 8 | 21 to 18 | preset_band[3:0] |
| 9 to 16 | 17 to 10 | preset_fine[7:0] |
| 17 to 24 | 9 to 2 | band_step_init[7:0] |
| 25 | 1 | hold_acquisition |
| 26 | 0 | hold_open |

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
| 99 to 127 | 28 to 0 | spare, low | observed_0 |

The library is loaded by a model line of the form below, with the library copied into the simulator's working folder. The output list has all 128 nodes, the spare ones included. The bridges need explicit delays and loads, because XSPICE bridges default to 1 ns.

```
acontrol [<27 input nodes, clk first>] [<128 output nodes, band13 first>] clockgen
.model clockgen d_cosim(simulation="./clockgen_cosim.so")
.model to_logic adc_bridge(in_low=0.5 in_high=0.7 rise_delay=10p fall_delay=10p)
.model from_logic dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2}
+                            input_load=1f t_rise=20p t_fall=20p)
```

tests/cases/cosim_order.sp is a complete example.

## 6. Build and verification

The make fragment rtl/rtl.mk provides two targets, both writing to the folder RTL_BUILD (default build/rtl). `make rtl` builds clockgen_cosim.so with `ngspice -- vlnggen -Wno-fatal --top-module clockgen_cosim`. vlnggen reports a failed build only in its log (vlnggen.log), so the target fails when no library is written. `make rtl-synth` reads the sources with yosys's built-in read_slang, runs `synth -top clockgen_ctrl` and prints the cell count.

model/controller.py is a bit-exact Python transcription of clockgen_ctrl. tests/test_controller.py compares its codes with those of the RTL in Icarus (bench tests/rtl/tb_stream.sv) cycle by cycle, on a structured stream at seven presets, on two shifts whose mean is clipped at the ends of the word range and on three random streams of 4,000 cycles. The sampled loop model (model/sampled_loop.py) runs the transcription in a sampled model of the loop, and tests/test_sampled_loop.py checks it against known answers and on two grids of start cases. The grids and their settling figures are given in "loop: gear shift at the peak of the acquisition triangle", section 3.

The results below come from the runs named in each row, on yosys 0.69 and Icarus Verilog 13.0. They are results of the logic and its Python model alone. No schematic or extracted run is among them.

| Check | Run | Result |
|---|---|---|
| Synthesis of clockgen_ctrl | make rtl-synth, generic yosys cells | 4,228 cells, 133 flops |
| Thermometer decode, every code | tests/rtl/tb_therm_decode.sv | 816 passed, 0 failed |
| Modulator mean and saturation | tests/rtl/tb_sigma_delta.sv | 41 passed, 0 failed |
| Slips of both signs, none at lock, none against a quadrant read in a hold | tests/rtl/tb_freq_detect.sv | 91 passed, 0 failed |
| Band steps, recentring, calibration failure | tests/rtl/tb_band_search.sv | 22 passed, 0 failed |
| Decision timing, integral held in the pull-in, gear shift, mean at the shift, ramp, lock, loss of lock, holds | tests/rtl/tb_gear.sv | 111 passed, 0 failed |
| Reset values and start-up order | tests/rtl/tb_sequencer.sv | 9 passed, 0 failed |
| Transcription against RTL, cycle by cycle | tests/test_controller.py | 23 passed |
| Known answers and start grids of the sampled loop (model) | tests/test_sampled_loop.py | 317 passed |

The multiplier of the mean dominates the cell count. Synthesised alone in the same flow, loop_filter gives 3,898 cells, and a copy of it with the product replaced by the plain sum gives 867, so the multiplier and its reciprocal table take about 3,000 of the 4,228 cells. No gate-level or timing run was made.

tests/test_rtl.py runs the unit testbenches under pytest and fails when a tool is missing. tests/test_cosim.py runs tests/cases/cosim_order.sp on the built library and checks every output line against known presets and reset values, in the node order of the loop decks. The library build and tests/test_cosim.py were not run for these results. The logic bench closed around the loop model is separate and is not part of them.

## 7. Planned modules

The register block regfile (APB subset, paddr[5:0], 16-bit data), lock_detect, freq_monitor and runlength_monitor are planned and not yet written. The loop filter has only the acquisition and tracking gears. The frequency and slew states, the 14 band-step registers and the fine-gain register, the calibration-failure flag on a reversed band step and the half-unit dither on the proportional bank are not built yet. The logic built so far has one band_step register and dithers the fraction onto one fine unit. The frequency monitor's window and count must restart on entry to tracking, discarding any window that began earlier.
