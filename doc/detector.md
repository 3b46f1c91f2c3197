# Bang-bang detector

## 1. Design

The detector is a pair of sense-amplifier flip-flops (sa_flop) clocked by the reference buffer (refbuf). The bb flop samples div125 against div125_b, and the fd flop samples div125q against div125q_b. Both take their clock from the same refbuf output, which also drives the clock root of the loop logic.

sa_flop follows the sense-amplifier flip-flop of B. Nikolic et al., "Improved Sense-Amplifier-Based Flip-Flop: Design and Measurements" (IEEE JSSC, 2000). A clocked StrongARM stage with a weak always-on device between its input drains drives a symmetric output latch, in which setb pulls q up directly and, through an inverter, pulls qb down (and resetb the reverse). The input drains are equalised while the clock is low instead of being precharged to the rail, so the regenerative pair conducts as soon as the tail turns on.

The clock and both data inputs reach the sense amplifier through buffers of one structure. The clock passes two inverters into the tail gate, and each data input passes the same two inverters into a third inverter, which drives the input pair. The data are crossed over at the third inverter, so q still follows d. At the slow corner the StrongARM stage keeps integrating its inputs for some 50 ps after the tail turns on, so a divided edge that arrives inside that window still decides. The third inverter delays the data by about that time. The tail (22 µm) is wide, which shortens that window, and its gate of about 2.9 µm² loads the clock's second stage, where the data's second stage drives 1.2 µm². The two together set the split near zero at every corner, and they move it more at slow than at typ and fast, which brings the three corners within 1.9 ps of each other. The former cell set the aperture against one weak inverter on the data alone, whose delay followed the div125 slope, and its offset reached 11.1 ps at ss, 1.14 V and −40 °C. The offset still follows the edge rates at the two pins in part (the note "bbpd: edge rates at the flop and the offset at the slow, cold crossing"), and at the slow, cold crossing it lies about 5.7 ps below the slow corner's, a move that lies in the sense amplifier's aperture and not in the buffers.

The input pair has four times the area of the former pair (4/0.26 µm), so its share of the offset under mismatch halves. The buffer stages are three times as wide as in the first cut of this structure, because each stage turns a threshold mismatch into a delay mismatch (the note "bbpd: buffer sizing of the one-structure detector"). The output stage of tspc_div2 (2.25/4.7 µm), which drives div125 in the last stage, keeps a sharp edge under the two flop inputs, the logic's tap and the retiming flop.

refbuf is a chain of four inverters with a taper of about three. Its last stage (20/40 µm) drives the clock pins of both flops and the logic's clock root.

## 2. Ports

The ports of the two cells are listed below.

| Cell | Port | Direction | Description |
|---|---|---|---|
| sa_flop | clk | in | Sampling clock, rising edge |
| sa_flop | d, db | in | Data pair, q = 1 when d is above db at the edge |
| sa_flop | q, qb | out | Decision, held until the next rising edge |
| sa_flop | vdd, vss | supply | 1.2 V and ground |
| refbuf | in | in | Reference clock, 125 MHz, through its source impedance |
| refbuf | out | out | Clock of both sa_flop instances and of the logic's clock root |
| refbuf | vdd, vss | supply | 1.2 V and ground |

## 3. Sizing

The devices that set the offset and the speed are given below. All are sg13_lv devices at 0.13 µm length unless stated.

| Device | Size (W, µm) | Reason |
|---|---|---|
| Buffer first stage, NMOS and PMOS | 1.5, 3 | Light load on div125 and clk, same on both paths |
| Buffer second stage, NMOS and PMOS | 4.5, 9 | Drives the tail (2.9 µm²) or the third stage (1.2 µm²) |
| Data third stage, NMOS and PMOS | 3, 6 | Delay that sets back the aperture |
| Tail | 22 | Short aperture, and a load on the clock's second stage that centres the split |
| Input pair | 4 at 0.26 µm length | Four times the former area, for the offset at the slow, cold crossing |
| Regenerative NMOS, PMOS | 3, 4 | Gain near the metastable point at the slow corner |
| Static path | 0.4 | Keeps the low side low after the data turn over |
| Latch gates on setb, resetb | 0.3 to 0.6 | Light load, q is read half a period later |

The precharge and equaliser gates take clk itself, two stages ahead of the tail. The sense nodes are therefore released before the tail turns on, and at the falling edge both conduct for two stage delays, which the output latch holds through.

## 4. Timing offset bench

The bbpd bench measures the timing offset, from the reference crossing vdd/2 at the flop's clk pin to the div125 crossing vdd/2 at its d pin where the decisions split evenly, with the flop driven as the loop drives it. The circuit around the two flops is that of the analog top and the divider chain, listed below.

| Part | In the bench |
|---|---|
| div125, div125_b | The last tspc_div2 stage, clocked at 250 MHz through a kit inverter with 6 fF on its clock, loaded by the retiming tspc_dffn, the logic's tap buffer, the dummy buffer with 15 fF, the dummy inverter with 1 fF and 5 fF of wire on each output |
| div125q, div125q_b | The retiming flop's outputs with 3 fF each, into the fd flop |
| Clock | refbuf driven through 50 Ω, 20 fF of wire on its output, both flops and the logic's clock root (sg13g2_buf_4 into 30 fF) |
| Reference | 125 MHz, 50 ps edges, high for half a period, three edges a run |
| Outputs | 4 fF on bb and fd, 2 fF on bb_b and fd_b |

One ngspice session serves one mismatch sample. The divider runs one divided cycle before the first reference edge, which is followed by two more, so the measured edge is the third at the same skew. A first run places the measured edge 0.6 ns after div125 and its two earlier edges 1 ns before that, so that bb must rise at the measured edge. It gives the clock-to-output delay, the refbuf delay (vdd/2 at its input to vdd/2 at the clock pins), the supply charge over one whole period from just before the measured edge and the first estimate of the split. Six halvings of a ±32 ps bracket follow. Each decision is v(bb) 3.5 ns after the divided edge, just before the logic takes it on the falling clock edge, and the split is interpolated between the measured skews of the last two runs. A bb still within 40 % of vdd of mid-rail at that time is taken as the split.

The bench holds its maximum step at 20 ps away from the measured edge. A 50 GHz sine across a dummy capacitor holds the step near 2.5 ps from 0.2 ns before the measured reference edge to 0.6 ns after it, so the decision is made at about the loop decks' step. With the bracket halved down to about 0.06 ps, the offset of the bench lies within 0.1 ps of the same deck at a 1.25 ps step throughout at the slow and fast corners, and within 0.2 ps at the slow, cold crossing, as the table below gives (schematic, nominal devices, working tree of 2026-12-22, the deck of benches/bbpd.sp with ±8 ps and eight halvings, ±16 ps and nine at the crossing).

| Condition | 20 ps with 2.5 ps at the edge (ps) | 1.25 ps throughout (ps) | CPU (s) |
|---|---|---|---|
| slow | −5.24 | −5.22 | 40 against 387 |
| fast | −2.84 | −2.92 | 40 against 331 |
| slow, cold | −11.80 | −11.62 | 61 against 451 |

With a uniform 20 ps step the offset at slow moved by 0.7 ps, and with 40 ps by 3.9 ps. One earlier reference edge at the same skew and no divided cycle before it gave −5.41 ps at slow, and three earlier edges with two divided cycles before them −5.44 ps, against −5.22 ps for the bench's two and one (1.25 ps step throughout). At some skews within 0.2 ps of the split, the decision of the edge before the measured one differs from the measured one, so the decisions at a fixed skew can alternate there.

## 5. Results

The figures below are from the schematic of the cell with the 22 µm tail, with nominal devices, each from one run of `signoff sim signoff/clockgen.toml bbpd --corner C --samples 0` (with `--at temp=-40` for the crossing) on a copy of the working tree of 2026-12-22.

| Condition | offset_ps | clock_to_q_ps | refbuf_delay_ps | flop_power_uw | refbuf_power_uw | CPU (s) |
|---|---|---|---|---|---|---|
| slow (125 °C) | +3.26 | 291 | 198 | 43.4 | 42.8 | 30.0 |
| typ | +1.44 | 204 | 146 | 53.6 | 50.5 | 34.0 |
| fast | +2.02 | 149 | 111 | 59.7 | 58.7 | 31.9 |
| slow, cold (−40 °C) | −2.39 | 286 | 192 | 39.6 | 42.7 | 36.2 |

Over the 32 mismatch samples of static_phase_error at the slow corner the offset lies between −1.79 and +11.48 ps (mean +3.55 ps, σ 2.86 ps), and at the slow, cold crossing the 32 samples of static_phase_error_cold lie between −8.45 and +5.61 ps (mean −2.26 ps, σ 3.13 ps), from one run of `signoff sim signoff/clockgen.toml bbpd --corner slow --samples 32 -j 4`, which runs both rows (CPU 30 to 45 s a sample). Each row misses by one sample. Sample 28 gives the highest offset in both rows (+11.48 and +5.61 ps) and sample 31 the lowest (−1.79 and −8.45 ps). The two rows together span 19.9 ps, more than the 16 ps of the limits, because the crossing sits about 5.8 ps below the slow corner, so no common shift of the split meets both. The wider tail raises the flop's power by about 13 % at slow. The finer bracket, the settling runs and the whole transistor loop were not run again with it.

The former cell, with an 8 µm tail, gave the figures below (the same command on the working tree of 2026-12-22, where CONFIG is signoff/clockgen.toml with tspc_dffn added to the cells of the bbpd bench). The settling run's final mean is the mean of e over the last 24 of its 64 cycles, from the loop bench's settling deck with the div125 edge and loads of section 6, run at each corner with the preset, oscillator fit and figures of the loop bench's CI run of commit 0591436.

| Condition | offset_ps | Finer bracket (ps) | Settling run, final mean (ps) | clock_to_q_ps | refbuf_delay_ps | flop_power_uw | refbuf_power_uw | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| slow (125 °C) | −5.64 | −5.24 | −5.78 | 287 | 198 | 38.5 | 42.8 | 36.5 |
| typ | −4.33 | −4.78 | −5.35 | 202 | 146 | 47.9 | 50.5 | 37.6 |
| fast | −2.99 | −2.84 | −3.43 | 147 | 111 | 53.0 | 58.8 | 32.6 |
| slow, cold (−40 °C) | −11.45 | −11.80 | not run | 282 | 192 | 34.7 | 42.6 | 36.3 |

The finer bracket is the same deck with the bracket halved down to about 0.06 ps (section 4). The settling run's final mean lies within 0.6 ps of the finer figure at all three corners. The whole transistor loop at typ settled at −4.0 ps (the datasheet "Whole transistor loop", section 3, revision a04e444), 0.3 and 0.8 ps from the bench's two figures at typ and 1.35 ps above the settling run there. The former bench, which fired one reference pulse from an operating point with the latch set by .ic and read the sense nodes 0.25 ns after the divided edge, gave +1.50, +2.49 and +1.50 ps at typ, slow and fast. The power columns give one flop and refbuf over one 8 ns period in which bb rises once.

With the former cell, over the 32 mismatch samples of static_phase_error at the slow corner the offset lay between −9.78 and +2.46 ps (mean −4.78 ps, σ 2.76 ps), and 5 samples fell below −8 ps (`signoff sim CONFIG bbpd --corner slow --samples 32 -j 1`, CPU 29 to 41 s a sample). At the slow, cold crossing, where the nominal offset lies outside the ±8 ps of static_phase_error_cold before any mismatch, the 32 samples of that row lay between −17.46 and −3.23 ps (mean −11.3 ps, σ 3.04 ps), and 29 of them fell below −8 ps (the same command, which runs both rows). Both rows missed with the bench driven as the loop drives the flop (the note "bbpd: offset at the slow, cold crossing as the loop drives the flop"). The attempts that led to the 22 µm tail are given in the note "bbpd: edge rates at the flop and the offset at the slow, cold crossing".

## 6. Settling deck

The loop bench's settling deck drives the transistor detector from a behavioural divider. Its div125 and div125_b follow the edge of the real last stage, fitted as a sum of three tanh steps in the time from div125's crossing over its 10-90 % time, and its clock pin, outputs and divider outputs carry the loads of the analog top and of section 4. The 10-90 % time is the one that the loop bench measures at the flop in its open transistor run (85.3, 62.8 and 46.4 ps at slow, typ and fast), which the bench of section 4 reproduces within 0.1 ps. The deck's former tanh edge of the same 10-90 % time rises faster through mid-rail (40 to 60 % in 0.185 of the 10-90 % time, against 0.199 for the real stage), and with a clock pin without wire it put the split 2 ps more negative than the real stage. In copies of the bench of section 4 at slow, with the divider's last stage replaced by the settling deck's sources, the former edge and loads gave −7.47 ps (six halvings). With the finer bracket, the wire on the clock pin gave −6.71 ps, the divider's loads as well −6.81 ps, the real stage's recorded waveform replayed through the same 100 Ω −5.78 ps and the real stage −5.24 ps. The settling run at slow moved from −7.70 to −6.68 ps with the loads and to −5.78 ps with the fitted edge as well.

## 7. Limits of the bench

A sample takes 29 to 41 s of CPU at the slow corner, 33 s on average, against about 23 s for the former bench, so the 64 samples of the two static_phase_error rows take about 35 minutes of CPU against about 25. The six halvings of the ±32 ps bracket leave the offset on steps of about 1 ps, which the interpolation between the last two decisions does not smooth out. The offset includes the skew between div125 and div125_b of the tspc_div2 schematic in use. The settling deck's edge is one shape for every corner, the mean of the three corners' shapes, which differ by under 0.012 of vdd, and its div125_b crosses with div125 where the real stage's skew is 0.0, 0.2 and −0.6 ps at slow, typ and fast.
