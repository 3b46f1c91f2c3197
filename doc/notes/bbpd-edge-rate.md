# bbpd: edge rates at the flop and the offset at the slow, cold crossing

## 1. Failure

Driven as the loop drives it, the bb flop split at −4.33, −5.64 and −2.99 ps at typ, slow and fast and at −11.45 ps at the slow, cold crossing (ss, 1.14 V, −40 °C), so static_phase_error and static_phase_error_cold both missed with 32 mismatch samples (the note "bbpd: offset at the slow, cold crossing as the loop drives the flop"). The clock reaches the flop's pin with a 10-90 % time of 30 to 35 ps and div125 with about 85 ps, and the offset had been seen to follow the clock pin's edge.

## 2. Attempts

Every attempt below was run on a copy of the working tree of 2026-12-22, one change against that tree unless stated, by `signoff sim signoff/clockgen.toml bbpd --corner C --samples 0` (with `--at temp=-40` for the crossing). The figures are from the schematic with nominal devices, with the bench's six halvings of a ±32 ps bracket (steps of about 1 ps). The buffer attempts changed the analog top's netlist, and the bench copy then held the same buffers and measured the split at the buffered data pin.

The offsets of each attempt are listed below in ps.

| Attempt | Change | typ | slow | fast | slow, cold |
|---|---|---|---|---|---|
| 0 | none | −4.33 | −5.64 | −2.99 | −11.45 |
| 1 | sg13g2_buf_2 on div125 and div125_b into the bb flop, 2 fF of wire on each output | not run | −2.89 | not run | −9.22 |
| 2 | as 1 with sg13g2_buf_4 | +2.15 | +5.13 | +2.22 | −0.31 |
| 3 | precharge and equaliser gates on clk2, the tail's own node | not run | −2.68 | not run | −9.46 |
| 4 | data third inverters 6/12 µm at 0.26 µm length | not run | no split | not run | no split |
| 5 | data third inverters 6/12 µm at 0.13 µm length | not run | −14.45 | not run | −20.78 |
| 6 | static path 0.8 µm | not run | −6.62 | not run | −13.50 |
| 7 | static path 0.15 µm | not run | −3.67 | not run | −11.45 |
| 8 | tail 16 µm | −1.35 | −0.69 | +0.01 | −6.40 |
| 9 | tail 16 µm with the buffers of 1 | not run | +2.10 | not run | −4.20 |
| 10 | tail 24 µm | not run | +4.26 | not run | −1.40 |
| 11 | tail 22 µm | +1.44 | +3.26 | +2.02 | −2.39 |

The data buffers sharpen the edge at the flop's data pins but do not match their two outputs. With sg13g2_buf_2 the data pin rose with a 10-90 % time of 58.7 ps at slow, and the buffered div125_b fell 2.6 ps after the buffered div125 rose. With sg13g2_buf_4 the edge was 49.1 ps, but div125_b fell 15.6 ps before div125 rose, so the pair crossed 8.4 ps ahead of div125's own crossing. Most of that attempt's shift is this skew, which is outside the 1 ps allowed between the two, and it was not taken further. In attempt 4 the flop no longer resolved (bb near 0.66 V at every skew tried). The edge figures come from one transient of the same bench decks, read at the first divided edge.

## 3. Cause

The offset at the crossing lies 5.4 to 7.8 ps below the one at slow in every attempt, whatever the data edge, the clock edge (the former note's table gives 6.2 to 6.8 ps for the wire and refbuf changes), the precharge timing or the static path. The buffers inside sa_flop track. From the clock pin to clk2 the delay is 86.9 ps at slow and 82.3 ps at the crossing, and from div125 to the data's third stage output 129.3 and 126.2 ps (attempt 3's decks), so the buffers account for 1.5 ps of the move and the rest lies in the sense amplifier's own aperture. Unequal edge rates at the two pins set part of the offset's level at each corner, not its move with temperature.

A wider tail shortens the aperture and loads clk2. Both move the split later against the data, more at slow than at typ and fast, so the three corners close up, while the move to the crossing stays at about 5.7 ps. At 22 µm the clock path from the pin to clk2 is 93.2 ps at slow and 86.7 ps at the crossing.

## 4. Fix and open point

The tail is 22 µm (attempt 11). It puts the nominal offsets at +1.44, +3.26, +2.02 and −2.39 ps at typ, slow, fast and the crossing, against −2.99 to −11.45 ps before. With 32 mismatch samples (`signoff sim signoff/clockgen.toml bbpd --corner slow --samples 32 -j 4`, which runs both rows) static_phase_error lies between −1.79 and +11.48 ps (mean +3.55 ps, σ 2.86 ps) and static_phase_error_cold between −8.45 and +5.61 ps (mean −2.26 ps, σ 3.13 ps). Each row misses by one sample, against 5 and 29 before.

The rows are not met together. Sample 28 gives the highest offset in both rows and sample 31 the lowest, and the two rows span 19.9 ps against the 16 ps between the limits, because the crossing still sits about 5.8 ps below the slow corner. A wider or narrower tail moves both rows by about the same amount (attempts 8, 10 and 11), so a tail that brings one row's outlier inside its limit would put the other's further out. That is inferred from the spans and was not run. The fix that remains open is a data delay whose move with temperature at the slow corner follows the aperture's, or a sense amplifier whose aperture does not move. Equal edge rates at the two pins, from a sharper div125, remain worth having for noise, but they do not centre the crossing on their own (attempts 1 and 9).
