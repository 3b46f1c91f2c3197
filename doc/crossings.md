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

The rx rows hold 16 mismatch samples and the detector row 32, as at the corners. The ring only enters the oscillator bench, so the ring crossings run that bench alone. The loop and model benches, which take every block, were not run at the crossings.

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
