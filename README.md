# chronowave-clockgen

A 4.000 GHz core clock generator IP for IHP SG13G2. It multiplies a 125 MHz reference by 32 with a bang-bang digital PLL built around a Moebius standing-wave resonant oscillator, and runs from one 1.2 V supply (±5 %) over −40 to 125 °C.

The oscillator is a two-conductor TopMetal2 ring closed with a half twist, sustained by one cross-coupled sg13_lv inverter pair at the Moebius point, which is fed on its own supply pin through a current source from the bias cell. TopMetal1 band strips beneath the conductors, each closed across its two lane ends by a floating NMOS at the Moebius point, set the coarse band. Thermometer banks of MOS capacitor units give the fine (integral) and proportional control. A CML divide-by-2 and four TSPC stages bring the tank down to 125 MHz, two sense-amplifier flops compare it with the reference, and the loop logic closes the loop at the reference rate.

## 1. Block diagram

```
 ref_clk ─► refbuf ─┬──────────────────────────► sa_flop (bb) ◄── div125, div125_b
                    ├──────────────────────────► sa_flop (fd) ◄── div125q, div125q_b
                    └─► clk of clockgen_ctrl ◄── bb, fd, div_tap
                                  │ band[13:0] fseg[14:0] funit[15:0] prop[31:0] osc_en
 swo_ring ═══ p,n ═══ swo_core ◄──┘
 (bwa, bwb)    ║
               ╠══► cml_div2 ─► tspc_div2 ─► tspc_div2 ─► tspc_div2 ─► tspc_div2 ─► div125
               ║                                  div250 (falling) ─► tspc_dffn ─► div125q
               ╚══► rx_amp ─► clk_out (4 GHz into 100 fF)
 bias ─► cml_div2, rx_amp, swo_core
```

## 2. Results

The table below gives each row of the specification with its figure on this design. Every figure comes from the schematic (no block is drawn yet), in the sign-off run of revision e32ed77 (`signoff run signoff/clockgen.toml`, as CI runs it), whose circuits are those of this revision. Revision 4 of the loop logic has come since (doc/logic.md): 125 MHz timing on the kit's cells, multi-band steps, learned band steps, the end-band rules, lock under drift and the pull-in hold, with the logic's output delay in the loop decks and the model set at each corner from its timing check. It changes the loop, model and logic rows. In the CI run of commit c0245c2 (schematic) revision 4 gives cold_start 6.136, 6.752 and 6.520 µs and random_jitter 0.715, 0.612 and 0.772 ps at typ, slow and fast; lock_corners 26 and 21 cycles, power 17.69 and 21.46 mW and model_agreement 66.4 and 47.7 % at slow and fast, where the typical settling run stopped at a source corner (doc/notes/loop-cosim-delay.md) and, in the CI run of commit abb975d, started from a lead-in decision (doc/notes/loop-settle-release.md); and, on commit 0d7e1f7, logic_bench 0 over 75 cases, calibration_failure 1, monitor_detect 1,509 cycles, monitor_false 0 and reset_known 0. The self-calibration from reset followed (doc/logic.md, doc/model.md): the cold starts keep the registers' reset values, now those of the present typical band table, the frequency state holds its integral and corrects by the slip quotient alone, learning restarts on a drop within its deadline, and the logic's timing check estimates a clock tree, whose clock-to-code delays the loop decks and the model take. In `signoff sim signoff/clockgen.toml model` on commit d5e7922 (model on schematic parameters) cold_start from the reset registers is 7.888, 7.688 and 6.912 µs at typ, slow and fast, and every start with FINE_GAIN ±35 % or the steps ±20 % settles without cal_fail; the logic bench on commit c65eaa8 passes all 75 cases. The cold_start, random_jitter and logic rows below carry those runs; the other rows keep the figures of e32ed77. The detector and the core were then made ready to draw (doc/design_review.rst, section 7). The detector bench drives the flop as the loop does, which moved its offset from about +2 ps to about −5 ps, within 0.6 ps of the settling runs, and showed the slow, cold crossing at −11.45 ps; a wider sense-amplifier tail centres the nominal offsets within 3.3 ps of zero at every corner, but each static-phase-error row keeps one of its 32 samples outside (doc/detector.md). The open band strips rest near mid-rail, the bank drivers run from a rail 5 % under vdd and cml_div2's clock input is attenuated, so no device of the core or of the divider's clock pairs exceeds its 1.32 V rating; the strips carry estimated lead resistance, and the core holds no probe element (doc/oscillator.md). The model steps the band with the measured switch delay and takes the oscillator's ISF from a settled tank (doc/model.md), and the loop bench starts its transistor run 3 ps past the detector's offset (doc/loop.md). Those rows carry runs on the working tree of 2026-12-22, named in each document; the band-step reset registers are now the largest of the three corners' steps (doc/logic.md). Rows marked pending are listed with their reasons in signoff/pending, which CI prints.

| Row | Limit | typ | slow | fast | Run | State |
|---|---|---|---|---|---|---|
| band_cover_low (GHz) | ≤ 3.90 | 3.633 | 3.683 | 3.558 | osc | met |
| band_cover_high (GHz) | ≥ 4.10 | 4.467 | 4.409 | 4.444 | osc | met |
| band_overlap (%) | ≥ 25 | 54.3 | 52.6 | 52.6 | osc | met |
| ring_q | 10 to 12 at typ | 11.08 | | | osc | met |
| static_phase_error (ps) | ±8 at slow, 32 samples | | −1.79 to 11.48 | | bbpd driven as the loop drives it, 32 mismatch samples, working tree of 2026-12-22 | pending, one sample out after eleven recorded attempts |
| static_phase_error_cold (ps) | ±8 at ss, 1.14 V, −40 °C, 32 samples | | −8.45 to 5.61 | | as static_phase_error, at −40 °C | pending, one sample out after eleven recorded attempts |
| duty_cycle (%) | 47 to 53, 16 samples | 49.56 to 50.94 | 49.72 to 50.90 | 49.48 to 50.87 | rx, 16 mismatch samples | met |
| duty_cycle_cold (%) | 47 to 53 at ss, 1.14 V, −40 °C, 16 samples | | 49.88 to 51.36 | | rx, 16 mismatch samples at −40 °C | met |
| divider_max_input (GHz) | ≥ 4.6 | 7.0 | 4.95 | 8.0 | div, searched up to 8.0 GHz | met |
| divider_max_input_cold (GHz) | ≥ 4.6 at ss, 1.14 V, −40 °C | | 4.95 | | div at −40 °C | met |
| divider_min_input (GHz) | ≤ 3.4 | 1.6 | 1.6 | 1.6 | div, searched down to 1.6 GHz | met |
| lock_typical (cycles) | ≤ 40 at typ | 22 | | | loop, settling run | met |
| lock_corners (cycles) | ≤ 40 | 22 | 25 | 23 | loop, settling run | met |
| power (mW) | ≤ 90 at typ | 19.21 | 17.69 | 21.46 | loop, transistor run | met |
| model_agreement (%) | ≤ 20 | 31.4 | 15.4 | 18.1 | loop, transistor run and model, sign-off run of commit e752baa, whose typ and slow benches then stopped on the start margin | pending, missed at typ |
| cold_start (µs) | ≤ 10, model | 11.392 | 10.784 | 7.000 | model, worst of 240 starts from the reset registers, sign-off run of commit e752baa | pending, missed at typ and slow after four recorded attempts |
| random_jitter (ps) | ≤ 1.5, model | 0.621 | 0.578 | 0.609 | model, estimate from simulated sensitivities and device noise, sign-off run of commit e752baa | met |
| random_jitter_stretch (ps) | ≤ 1.2, model, gates nothing | 0.621 | 0.578 | 0.609 | as random_jitter | printed, met |
| logic_bench (failures) | 0 | 0 | | | logic, 75 cases around the model, commit c65eaa8 | met |
| calibration_failure | flagged | 1 | | | logic, gap case from the reset registers, flagged at cycle 156 | met |
| monitor_detect (cycles) | ≤ 2,048 | 1,509 | | | logic, worst of 4 offsets | met |
| monitor_false (flags) | 0 | 0 | | | logic, 100,003 cycles in lock | met |
| reset_known (bits) | 0 | 0 | | | reset | met |
| device_voltage (V), the project's own | ≤ 1.32 | 1.222 / 1.115 | 1.156 / 1.052 | 1.295 / 1.157 | osc, largest oxide voltage of the core / of cml_div2's clock pairs, working tree of 2026-12-22 (two runs, doc/oscillator.md, section 7.4) | met |
| flow rows | | | | | | pending, not built |
| core_band_overlap (%) | ≥ 25, extracted core | | | | core bench of signoff/swo_core.toml | pending, core not drawn |

The oscillator's core is current-limited, with floating band switches and evenly placed strips. Its source's gate is held by a wide diode, so the tank settles within a few nanoseconds of its start, and the mirror that feeds it takes the bias cell's current through an RC low-pass, so the bias cell's flicker no longer reaches the tank's common mode (doc/notes/loop-tank-creep.md, doc/notes/osc-common-mode-flicker.md). The low-pass needs bias_en to rise at least 5 µs before the reset release, which covers the 4.70 µs of the worst corner (doc/oscillator.md, section 7.7). model_agreement was missed because the model's detector offset came from a bench that did not drive the detector as the loop does, so the model and the transistors decided the first edge apart (doc/loop.md, section 6).

The model rows come from the sampled loop model (doc/model.md) with the band table, gains, detector offset, edge shifts and divider delays that the model bench measures on the schematic at the same corner. The logic rows come from the RTL in Icarus closed around the same model with the typical band table, and the reset row from the RTL alone (doc/logic.md). The loop rows come from the two-run form: settle_cycles from the settling run, whose oscillator and dividers are behavioural and fitted at that corner, and power and the agreement from the transistor run, which has every analog block on transistors. The figures behind each row, and the budgets of the plan that are missed, are in the datasheet sections doc/oscillator.md, doc/divider.md, doc/detector.md, doc/output.md, doc/loop.md, doc/logic.md and doc/model.md, and the crossings of the specification's ranges in doc/crossings.md. doc/design_review.rst keeps the review findings and the tests that cover them, and doc/notes/ holds a short note for each design failure met.

## 3. Use

Two commands do all the work. Both need the tools listed in section 4.

| Command | What it does |
|---|---|
| `make loop` | Loop bench at the typical corner; prints the lock figures and writes doc/plots/lock_transient.png |
| `make test` | What CI runs: the logic build, pytest, `signoff run` on every configuration in signoff/, the pending list and the logic's pre-layout timing check (`make timing`) |

Other targets are `make bench BENCH=osc CORNER=slow` (one bench at one corner), `make rtl`, `make rtl-synth`, `make ring` (writes analog/swo_ring.sp from its geometry), `make crossings` (the shortest bench of each block at the crossings of the specification's ranges, recorded in doc/crossings.md), `make jitter-plot` (the model bench at CORNER and doc/plots/phase_noise.png) and `make loop-full` (the whole transistor loop for 64 reference cycles at typical, about 100 minutes of CPU; it settled in 26 cycles, recorded in doc/loop_full.md).

## 4. Tools

The project needs ngspice 45 with the XSPICE d_cosim model and its vlnggen script, Verilator and a C++ compiler (the logic in the loop decks), Icarus Verilog (the logic's unit benches, the reset test and the logic bench under cocotb), Yosys, the IHP SG13G2 kit under $PDK_ROOT, Python 3 with the packages in requirements.txt, and `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means every failing item is on the pending list, signoff/pending, which CI prints.

## 5. Layout of the repository

| Folder | Contents |
|---|---|
| analog/ | One SPICE subcircuit a file for each leaf block, and the parents swo.sp, divider.sp and clockgen_analog.sp |
| benches/ | The ngspice decks and command benches named in signoff/clockgen.toml, and osc_tables.py and model_tables.py, which print the datasheet's result tables from a bench's run folders |
| rtl/ | The loop logic in SystemVerilog and its make fragment |
| model/ | The sampled loop model, the bit-exact transcription of the logic, measurement code of the benches and the lock plot |
| signoff/ | The sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, unit testbenches of the logic, test cases and planted faults |
| doc/ | Datasheet sections of each block, the design review and the design failure notes |
