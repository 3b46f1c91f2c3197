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

The table below gives each row of the specification with its figure on this design. No block is drawn yet, so every figure comes from the schematic, or from the model on schematic parameters, and the Run column names the bench and the run. The oscillator rows come from the oscillator bench of this revision, which reads every frequency once the tank has settled, on the working tree of 2026-12-23 (doc/oscillator.md, section 7), and the CI run on a fresh clone of commit aa1e267 printed the same figures to the digits given. The loop and model rows come from that CI run, and the logic rows from runs on the working tree of 2026-12-23 with the present typical band table and reset registers (doc/model.md, doc/logic.md). The lock figures hold for a loop started with the oscillator already running at the preset codes and the divider running (doc/logic.md, section 3.8). Rows marked pending are listed with their reasons in signoff/pending, which CI prints.

| Row | Limit | typ | slow | fast | Run | State |
|---|---|---|---|---|---|---|
| band_cover_low (GHz) | ≤ 3.90 | 3.538 | 3.594 | 3.448 | osc, read settled, working tree of 2026-12-23 | met |
| band_cover_high (GHz) | ≥ 4.10 | 4.481 | 4.445 | 4.437 | as band_cover_low | met |
| band_overlap (%) | ≥ 25 | 46.1 | 52.5 | 45.6 | as band_cover_low | met |
| band_overlap_cold (%) | ≥ 25 at ss, 1.14 V, −40 °C | | 33.0 | | osc at −40 °C, as band_cover_low | met |
| ring_q | 10 to 12 at typ | 11.08 | | | as band_cover_low | met |
| static_phase_error (ps) | ±8 at slow, 32 samples | | −1.79 to 11.48 | | bbpd driven as the loop drives it, 32 mismatch samples, working tree of 2026-12-22 | pending, one sample out after eleven recorded attempts |
| static_phase_error_cold (ps) | ±8 at ss, 1.14 V, −40 °C, 32 samples | | −8.45 to 5.61 | | as static_phase_error, at −40 °C | pending, one sample out after eleven recorded attempts |
| duty_cycle (%) | 47 to 53, 16 samples | 49.56 to 50.94 | 49.72 to 50.90 | 49.48 to 50.87 | rx, 16 mismatch samples, sign-off run of commit e32ed77 | met |
| duty_cycle_cold (%) | 47 to 53 at ss, 1.14 V, −40 °C, 16 samples | | 49.88 to 51.36 | | rx, 16 mismatch samples at −40 °C, `make crossings` (doc/crossings.md, section 6) | met |
| divider_max_input (GHz) | ≥ 4.6 | 7.0 | 4.95 | 8.0 | div, searched up to 8.0 GHz, sign-off run of commit e32ed77 | met |
| divider_max_input_cold (GHz) | ≥ 4.6 at ss, 1.14 V, −40 °C | | 4.95 | | div at −40 °C, `make crossings` (doc/crossings.md, section 6) | met |
| divider_min_input (GHz) | ≤ 3.4 | 1.6 | 1.6 | 1.6 | div, searched down to 1.6 GHz, sign-off run of commit e32ed77 | met |
| lock_typical (cycles) | ≤ 40 at typ | 26 | | | loop, settling run, whose oscillator and dividers are behavioural, CI run on a fresh clone of commit aa1e267; the whole transistor loop took 30 (`make loop-full`, doc/loop_full.md, section 4, on an earlier core) | met |
| lock_corners (cycles) | ≤ 40 | 26 | 20 | 22 | loop, settling run, behavioural oscillator and dividers, CI run on a fresh clone of commit aa1e267 | met |
| power (mW) | ≤ 90 at typ | 19.44 | 17.88 | 21.68 | loop, transistor run, CI run on a fresh clone of commit aa1e267 | met |
| model_agreement (%) | ≤ 20 | 29.23 | 16.35 | 43.61 | loop, transistor run and model: slow and fast from `signoff sim` on commit 8808131, typ from the loop bench's records on commit afa21bc passed through its measurement | pending, missed at typ and fast (fast after three recorded attempts) |
| cold_start (µs) | ≤ 10, model | 8.568 | 6.616 | 5.560 | model, worst of 240 starts from the reset registers, CI run on a fresh clone of commit aa1e267 | met |
| random_jitter (ps) | ≤ 1.5, model | 0.781 | 0.742 | 0.828 | model, estimate from simulated sensitivities and device noise, CI run on a fresh clone of commit aa1e267 | met |
| random_jitter_stretch (ps) | ≤ 1.2, model, gates nothing | 0.781 | 0.742 | 0.828 | as random_jitter | printed, met |
| logic_bench (failures) | 0 | 0 | | | logic, 75 cases around the model, working tree of 2026-12-23 | met |
| calibration_failure | flagged | 1 | | | logic, gap case from the reset registers, flagged at cycle 146, as logic_bench | met |
| monitor_detect (cycles) | ≤ 2,048 | 1,509 | | | logic, worst of 4 offsets, as logic_bench | met |
| monitor_false (flags) | 0 | 0 | | | logic, 100,003 cycles in lock, as logic_bench | met |
| reset_known (bits) | 0 | 0 | | | reset | met |
| device_voltage (V), the project's own | ≤ 1.32 | 1.238 | 1.181 | 1.291 | osc, largest oxide voltage of the core and of cml_div2's clock pairs, as band_cover_low | met |
| flow rows | | | | | | pending, not built |
| core_band_overlap (%) | ≥ 25, extracted core | | | | core bench of signoff/swo_core.toml | pending, core not drawn |

The oscillator's core is current-limited, with floating band switches and evenly placed strips. Its source's gate is held by a wide diode, so the tank's swing settles within a few nanoseconds of its start and its frequency within about 10 ns, and the mirror that feeds it takes the bias cell's current through an RC low-pass, so the bias cell's flicker does not reach the tank's common mode. The low-pass needs bias_en to rise at least 5 µs before the reset release, which covers the 4.70 µs of the worst corner (doc/oscillator.md, section 7.7).

The model rows come from the sampled loop model (doc/model.md) with the band table, gains, detector offset, edge shifts and divider delays that the model bench measures on the schematic at the same corner. The logic rows come from the RTL in Icarus closed around the same model with the typical band table, and the reset row from the RTL alone (doc/logic.md). The loop rows come from the two-run form: settle_cycles from the settling run, whose oscillator and dividers are behavioural and fitted at that corner, and power and the agreement from the transistor run, which has every analog block on transistors. The figures behind each row, and the budgets of the plan that are missed, are in the datasheet sections doc/oscillator.md, doc/divider.md, doc/detector.md, doc/output.md, doc/loop.md, doc/logic.md and doc/model.md, and the crossings of the specification's ranges in doc/crossings.md. doc/design_review.rst keeps the review findings and the tests that cover them, and doc/notes/ holds a short note for each design failure met.

## 3. Use

Two commands do all the work. Both need the tools listed in section 4.

| Command | What it does |
|---|---|
| `make loop` | Loop bench at the typical corner; prints the lock figures and writes doc/plots/lock_transient.png |
| `make test` | What CI runs: the logic build, pytest, `signoff run` on every configuration in signoff/, the pending list and the logic's pre-layout timing check (`make timing`) |

Other targets are `make bench BENCH=osc CORNER=slow` (one bench at one corner), `make rtl`, `make rtl-synth`, `make ring` (writes analog/swo_ring.sp from its geometry), `make osc-budget` (the whole oscillator bench at typ, slow and fast, with the schematic, gain and pushing decks that only the budget lines read; recorded in doc/oscillator.md), `make crossings` (the shortest bench of each block at the crossings of the specification's ranges, with the whole oscillator bench, recorded in doc/crossings.md), `make jitter-plot` (the model bench at CORNER and doc/plots/phase_noise.png) and `make loop-full` (the whole transistor loop for 64 reference cycles at typical, about 100 minutes of CPU; recorded in doc/loop_full.md).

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
