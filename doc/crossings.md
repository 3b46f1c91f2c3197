# Crossings of the specification's ranges

## 1. Runs

The three corners of the sign-off pair slow silicon with the low supply and 125 °C, and fast silicon with the high supply and −40 °C. The crossings below pair them the other way, and the ring's own spread against the devices'. Each block's shortest bench was run once at each crossing, on the schematic, by the commands of `make crossings`. The runs are listed below. The rx, divider and detector runs of this section were made from revision e669e10 and the oscillator runs from revision ba234a7. The detector and the divider have since been redesigned for the slow, cold crossing, and section 4 gives their second run there.

| Crossing | Devices | Supply | Temperature | ring_r, ring_c | Command |
|---|---|---|---|---|---|
| slow, cold | ss | 1.14 V | −40 °C | 1.10, 1.05 | `signoff sim signoff/clockgen.toml rx div bbpd --corner slow --at temp=-40` |
| fast, hot, low supply | ff | 1.14 V | 125 °C | 0.90, 0.95 | `signoff sim signoff/clockgen.toml rx div bbpd --corner fast --at temp=125 --at vdd=1.14` |
| slow silicon, fast ring | ss | 1.14 V | 125 °C | 0.90, 0.95 | `signoff sim signoff/clockgen.toml osc --corner slow --at ring_r=0.90 --at ring_c=0.95` |
| fast silicon, slow ring | ff | 1.26 V | −40 °C | 1.10, 1.05 | `signoff sim signoff/clockgen.toml osc --corner fast --at ring_r=1.10 --at ring_c=1.05` |
| slow, cold, oscillator | ss | 1.14 V | −40 °C | 1.10, 1.05 | `signoff sim signoff/clockgen.toml osc --corner slow --at temp=-40` |
| fast, hot, low supply, oscillator | ff | 1.14 V | 125 °C | 0.90, 0.95 | `signoff sim signoff/clockgen.toml osc --corner fast --at temp=125 --at vdd=1.14` |

The two oscillator runs at the first crossings first stopped at the bench's 20 minutes, each in the gain deck's second transient, which follows the first in the same deck. Run again with a longer time-out, both stalled there again, while the band transients, which reset the circuit before each band, ran through. The gain deck now resets the circuit before each of its runs as well, and the figures below come from that third run of each, made with a copy of this revision's bench.

The rx rows hold 16 mismatch samples and the detector row 32, as at the corners. Every oscillator run of this document was made while the osc bench of signoff/clockgen.toml was the whole bench; `make crossings` now runs the whole bench at the crossings from benches/osc_budget.toml, and the osc bench of signoff/clockgen.toml holds the ring and band decks alone. The ring only enters the oscillator bench, so the ring crossings run that bench alone. The loop and model benches, which take every block, were not run at the crossings.

## 2. Results

The figures of each run are given below, with the limit of the row that the figure feeds. A row judged at one corner only (ring_q at typ, static_phase_error at slow) is shown for information at the others.

| Figure | Limit | slow, cold | fast, hot, low supply | slow silicon, fast ring | fast silicon, slow ring |
|---|---|---|---|---|---|
| rx.duty_pct, 16 samples | 47 to 53 % | 49.40 to 51.87 | 49.63 to 50.94 | | |
| bbpd.offset_ps, 32 samples | ±8 ps | 5.23 to 11.10, 10 samples outside | −2.72 to 0.40 | | |
| div.fmax_ghz | ≥ 4.6 GHz | does not divide at 4.6 GHz | 8.0, nothing failed | | |
| div.fmin_ghz | ≤ 3.4 GHz | not reached | 1.6, nothing failed | | |
| div125 skew, rising and falling | 1 ps budget line | not reached | 2.99, −2.58 ps | | |
| osc.cover_min_ghz | ≤ 3.90 GHz | not measured | 3.684 | 3.867 | 3.494 |
| osc.cover_max_ghz | ≥ 4.10 GHz | not measured | 4.308 | 4.515 | 4.111 |
| osc.overlap_min_pct | ≥ 25 % | not measured | 58.3 | 49.7 | 56.1 |
| osc.ring_q | 10 to 12, judged at typ | not measured | 10.33 | 10.33 | 12.76 |
| osc.loop_gain_lossiest | ≥ 2.5 budget line | not measured | 5.38 | 3.48 | 7.19 |

## 3. Misses

Two rows missed at the slow, cold crossing in the first run, and the oscillator bench gave no figure there. The detector and the divider were then redesigned for that crossing, and section 4 gives the second run.

The detector's offset reached 11.10 ps over 32 samples at ss, 1.14 V and −40 °C, with 10 samples outside ±8 ps. A 50 to 80 ps sense-amplifier aperture was set back by one weak data inverter, whose delay followed the div125 slope and not the aperture.

The divider chain did not divide by 32 at 4.6 GHz at ss, 1.14 V and −40 °C, so its range and skew at that crossing were not measured. The bias current fell to 31 µA there, the CML swing to 0.34 V, and the converter lost its pulses after the start (the note "Divider note: CML-to-CMOS converter at the slow, cold crossing").

The fast silicon with the slow ring reaches 4.111 GHz at the top of band 14, 11 MHz above band_cover_high. ring_q is 12.76 there, above 12, but that row is judged at the typical corner only.

The oscillator bench stops at the slow, cold crossing: in one band the tank's amplitude still moves by 5.0 % over the window after its settling time, the bench's own limit for a settled start, so the band rows are not measured there. At the fast, hot, low-supply crossing the bands hold every row, but one open pass gate carries 1,751 µA on average, the worst of any run (the pending line osc_strip_swing).

## 4. Second run of the slow, cold crossing

The detector now has clock and data buffers of one structure and an input pair of four times the area, the last divider stage a stronger output stage, and the CML stage a constant-swing current from the bias cell. The detector and divider benches were run again at ss, 1.14 V and −40 °C on the schematic, by the commands below on revision 09ee59b, whose circuits are those of this revision. The two crossings are now rows of the project's configuration (static_phase_error_cold and divider_max_input_cold), so that a change that breaks them fails.

| Bench | Command |
|---|---|
| bbpd | `signoff sim signoff/clockgen.toml bbpd --corner slow --at temp=-40 --samples 32` |
| div | `signoff sim signoff/clockgen.toml div --corner slow --at temp=-40` |

The figures of that run are given below with the limit of each row.

| Figure | Limit | First run | Second run |
|---|---|---|---|
| bbpd.offset_ps, 32 samples | ±8 ps | 5.23 to 11.10, 10 samples outside | −7.50 to 4.50, mean −1.13, σ 2.33 |
| bbpd.refbuf_delay_ps | none | not measured | 181 to 191 |
| div.fmax_ghz | ≥ 4.6 GHz | does not divide at 4.6 GHz | 4.95, fails at 5.3 |
| div.fmin_ghz | ≤ 3.4 GHz | not reached | 1.6, nothing failed |
| div125 skew, rising and falling | 1 ps budget line | not reached | −0.19, 0.73 ps |
| div125 edge, 10 to 90 %, rising and falling | none | not measured | 74.0, 75.1 ps |
| div.div125q_lag_ns | none | not measured | 1.967 |

Both rows are met at the crossing. The detector's margin is small (−7.50 ps against −8), and the oscillator bench was not run again. The rx bench and the fast, hot, low-supply crossing were not run again either, so the detector and divider figures of section 2 at that crossing are those of the former cells.

## 5. Third run, with the filtered source mirror

The core's current source now has a wide PMOS diode and an NMOS mirror that takes ibias_osc through an RC low-pass (doc/oscillator.md, section 6), and the oscillator bench starts its transients with a 0.5 pC kick instead of 0.2 pC (doc/notes/osc-slow-cold-settling.md). Every crossing was run again on the schematic. The rx, detector and divider runs come from `make crossings JOBS=4` on revision a1349b7, whose rx, detector and divider circuits and benches are those of this revision. The oscillator runs come from revision 7ccb204, whose core and bench are those of this revision: the fast silicon, slow ring run from the same `make crossings`, and the other three from the commands below, because the first `make crossings` started them before the kick was raised.

| Crossing | Command |
|---|---|
| slow, cold, oscillator | `signoff sim signoff/clockgen.toml osc --corner slow --at temp=-40` |
| fast, hot, low supply, oscillator | `signoff sim signoff/clockgen.toml osc --corner fast --at temp=125 --at vdd=1.14` |
| slow silicon, fast ring | `signoff sim signoff/clockgen.toml osc --corner slow --at ring_r=0.90 --at ring_c=0.95` |

| Figure | Limit | slow, cold | fast, hot, low supply | slow silicon, fast ring | fast silicon, slow ring |
|---|---|---|---|---|---|
| rx.duty_pct, 16 samples | 47 to 53 % | 49.88 to 51.36 | 49.52 to 50.84 | | |
| bbpd.offset_ps, 32 samples | ±8 ps | −7.50 to 4.50 | −0.50 to 5.50 | | |
| div.fmax_ghz | ≥ 4.6 GHz | 4.95, fails at 5.3 | 7.0, fails at 8.0 | | |
| div.fmin_ghz | ≤ 3.4 GHz | 1.6 | 1.6 | | |
| div125 skew, rising and falling | 1 ps budget line | −0.19, 0.73 ps | 1.90, −1.57 ps | | |
| osc.cover_min_ghz | ≤ 3.90 GHz | 3.705 | 3.588 | 3.697 | 3.565 |
| osc.cover_max_ghz | ≥ 4.10 GHz | 4.516 | 4.385 | 4.469 | 4.428 |
| osc.overlap_min_pct | ≥ 25 % | 44.4 | 57.1 | 50.2 | 56.3 |
| osc.ring_q | 10 to 12, judged at typ | 12.23 | 9.99 | 9.99 | 12.23 |
| osc.loop_gain_lossiest | ≥ 2.5 budget line | 1.75 | 3.01 | 2.04 | 3.65 |
| osc.pushing_mhz_per_v | under 300 MHz/V budget line | −207 | −475 | −329 | −257 |
| osc.band_step_min_pct, max_pct | 1.0 to 1.4 % budget line | 1.10, 1.50 | 1.03, 1.38 | 1.00, 1.34 | 1.16, 1.52 |
| osc.gate_current_max_ua | ≤ 10 µA | 2.56 | 1.98 | 1.93 | 3.28 |

Every row of the specification is met at every crossing in these runs. Their oscillator figures were read inside the tank's start-up settling, and section 7 gives the oscillator read settled. The oscillator bench now runs through at the slow, cold crossing, where it stopped in the first two runs. The misses are budget lines: the start-up loop gain at the slow, cold crossing (1.75) and with slow silicon and a fast ring (2.04), under 2.5 as at the slow corner; the supply pushing at the fast, hot, low-supply crossing (−475 MHz/V) and with slow silicon and a fast ring (−329 MHz/V), where the source has the least headroom; the largest band step at the slow, cold crossing and with the slow ring (1.50 and 1.52 %); and the divider's output skew at the fast, hot, low-supply crossing (1.90 ps). They are listed in signoff/pending (osc_budget and crossings_budget). ring_q lies outside 10 to 12 at all four crossings, from the ring's own spread, and that row is judged at the typical corner only. The loop and model benches were not run at the crossings.

## 6. Fourth run, with the mid-rail core and the loop-driven detector bench

`make crossings` was run again on a copy of the working tree of 2026-12-22 (schematic): the core with its open strips at mid-rail, lead resistance and the bank rail, cml_div2 with its attenuated clock input, and the detector bench that drives the flop as the loop does, with the sense amplifier's former tail of 8 µm. The four groups of the target ran side by side, one bench at a time each. The figures are given below.

| Figure | Limit | slow, cold | fast, hot, low supply | slow silicon, fast ring | fast silicon, slow ring |
|---|---|---|---|---|---|
| rx.duty_pct, 16 samples | 47 to 53 % | 49.88 to 51.36 | 49.52 to 50.84 | | |
| bbpd.offset_ps, 32 samples | ±8 ps | −17.46 to −3.23, tail of 8 µm | −3.98 to 4.85, tail of 8 µm | | |
| div.fmax_ghz | ≥ 4.6 GHz | 4.95 | 7.0 | | |
| div.fmin_ghz | ≤ 3.4 GHz | 1.6 | 2.4 | | |
| osc.cover_min_ghz | ≤ 3.90 GHz | 3.625 | 3.505 | 3.615 | 3.488 |
| osc.cover_max_ghz | ≥ 4.10 GHz | 4.532 | 4.389 | 4.484 | 4.434 |
| osc.overlap_min_pct | ≥ 25 % | 29.7 | 45.1 | 31.4 | 42.1 |
| osc.ring_q | 10 to 12, judged at typ | 12.23 | 9.99 | 9.99 | 12.23 |
| osc.device_v_max (|Vgs|, |Vgd|, |Vds|) | ≤ 1.32 V, the project's row | 1.152 | 1.156 | 1.147 | 1.287 |
| osc.loop_gain_lossiest | ≥ 2.5 budget line | 1.80 | 3.01 | 2.07 | 3.65 |
| osc.band_step_max_pct | 1.0 to 1.4 % budget line | 1.80 | 1.68 | 1.66 | 1.92 |
| osc.pushing_mhz_per_v | 300 MHz/V budget line | −194 | −469 | −320 | −257 |

The oscillator figures of this run were read inside the tank's start-up settling. Read settled, the same core overlaps by about 10 to 13 % at the slow, cold crossing, which fails the 25 % row, and the spans of every run above are too large (section 7). No device of the core or of cml_div2's clock pairs comes within 30 mV of the 1.32 V rating at any crossing, and the open strips' ends stay above 0.22 V. The copy's oscillator bench did not yet read gate to bulk, which it now prints with the other pairs. The detector's samples at the slow, cold crossing come from the former tail; with the tail of 22 µm they span −8.45 to +5.61 ps (doc/detector.md). The start-up gain, the band steps and the supply pushing stay in the pending list as crossings_budget and osc_budget.

## 7. Oscillator read settled, with the longer fine units

The oscillator bench now reads every frequency once the tank has settled (doc/oscillator.md, section 8), and the core's fine and proportional units are 0.15 µm long (doc/oscillator.md, section 7.5). The oscillator alone was run again at the crossings on the working tree of 2026-12-23 (schematic), with the commands below and OSC_BENCH_WORKERS=2. The slow, cold crossing is the run of doc/oscillator.md, section 7, whose figures were read again from its run folder after the mend of the last sample's rounding. `signoff sim` also ran slow silicon with a fast ring at −40 °C, the coldest case of that crossing, which is given as well. The rx, detector and divider benches were not run again, since their circuits did not change.

| Crossing | Command |
|---|---|
| slow, cold | `signoff sim signoff/clockgen.toml osc --corner slow --at temp=-40` |
| fast, hot, low supply | `signoff sim signoff/clockgen.toml osc --corner fast --at temp=125 --at vdd=1.14` |
| slow silicon, fast ring, and the same at −40 °C | `signoff sim signoff/clockgen.toml osc --corner slow --at ring_r=0.90 --at ring_c=0.95` |
| fast silicon, slow ring | `signoff sim signoff/clockgen.toml osc --corner fast --at ring_r=1.10 --at ring_c=1.05` |

The figures are given below.

| Figure | Limit | slow, cold | fast, hot, low supply | slow silicon, fast ring | slow silicon, fast ring, −40 °C | fast silicon, slow ring |
|---|---|---|---|---|---|---|
| osc.cover_min_ghz | ≤ 3.90 GHz | 3.625 | 3.481 | 3.604 | 3.627 | 3.458 |
| osc.cover_max_ghz | ≥ 4.10 GHz | 4.550 | 4.399 | 4.505 | 4.584 | 4.425 |
| osc.overlap_min_pct | ≥ 25 % | 33.0 | 57.3 | 46.6 | 29.5 | 48.8 |
| osc.fine_span_mhz, smallest | – | 97.6 | 123.6 | 103.0 | 96.4 | 126.2 |
| osc.ring_q | 10 to 12, judged at typ | 12.23 | 9.99 | 9.99 | 14.96 | 12.23 |
| osc.device_v_max | ≤ 1.32 V, the project's row | 1.186 | 1.159 | 1.194 | 1.200 | 1.288 |
| osc.strip_min_v | ≥ −0.3 V budget line | 0.229 | 0.221 | 0.231 | 0.213 | 0.280 |
| osc.loop_gain_lossiest | ≥ 2.5 budget line | 1.80 | 2.95 | 2.04 | 2.15 | 3.59 |
| osc.band_step_min_pct, max_pct | 1.0 to 1.4 % budget line | 1.17, 1.88 | 1.24, 1.68 | 1.21, 1.67 | 1.22, 1.95 | 1.27, 1.92 |
| osc.fine_unit_mhz | 0.35 to 0.45 MHz budget line | 0.531 | 0.650 | 0.547 | 0.517 | 0.700 |
| osc.pushing_mhz_per_v | 300 MHz/V budget line | −244 | −490 | −336 | −288 | −293 |

Every adjacent pair of bands overlaps by at least 25 % at every crossing, least at the slow, cold end (33.0 %, and 29.5 % with a fast ring), where the fine span is smallest and the band step from wire count 1 to 2 largest. The budget lines missed are those of section 6 with the larger fine unit: the start-up loop gain where the silicon is slow, the band steps, the fine unit and the supply pushing with fast silicon at low supply and high temperature (−490 MHz/V). They stay in signoff/pending as crossings_budget and osc_budget.

