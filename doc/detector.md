# Bang-bang detector

## 1. Design

The detector is a pair of sense-amplifier flip-flops (sa_flop) clocked by the reference buffer (refbuf). The bb flop samples div125 against div125_b, and the fd flop samples div125q against div125q_b. Both take their clock from the same refbuf output, which also drives the clock root of the loop logic.

sa_flop follows the sense-amplifier flip-flop of B. Nikolic et al., "Improved Sense-Amplifier-Based Flip-Flop: Design and Measurements" (IEEE JSSC, 2000). A clocked StrongARM stage with a weak always-on device between its input drains drives a symmetric output latch, in which setb pulls q up directly and, through an inverter, pulls qb down (and resetb the reverse). The input drains are equalised while the clock is low instead of being precharged to the rail, so the regenerative pair conducts as soon as the tail turns on.

The clock and both data inputs reach the sense amplifier through buffers of one structure. The clock passes two inverters into the tail gate, and each data input passes the same two inverters into a third inverter of about the same gate area, which drives the input pair. The data are crossed over at the third inverter, so q still follows d. At the slow corner the StrongARM stage keeps integrating its inputs for some 50 ps after the tail turns on, so a divided edge that arrives inside that window still decides. The third inverter delays the data by about that time. Because the clock and the data see the same stages, and the third stage is driven by an edge of the cell's own making, the offset no longer follows the div125 slope. The former cell set the aperture against one weak inverter on the data alone, whose delay followed the div125 slope, and its offset reached 11.1 ps at ss, 1.14 V and −40 °C.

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
| Buffer second stage, NMOS and PMOS | 4.5, 9 | Drives about 1 µm² of gate, the tail or the third stage |
| Data third stage, NMOS and PMOS | 3, 6 | Delay that sets back the aperture |
| Tail | 8 | Fast turn-on |
| Input pair | 4 at 0.26 µm length | Four times the former area, for the offset at the slow, cold crossing |
| Regenerative NMOS, PMOS | 3, 4 | Gain near the metastable point at the slow corner |
| Static path | 0.4 | Keeps the low side low after the data turn over |
| Latch gates on setb, resetb | 0.3 to 0.6 | Light load, q is read half a period later |

The precharge and equaliser gates take clk itself, two stages ahead of the tail. The sense nodes are therefore released before the tail turns on, and at the falling edge both conduct for two stage delays, which the output latch holds through.

## 4. Timing offset bench

The bbpd bench measures the timing offset, from the reference crossing vdd/2 at the flop's clk pin to the div125 crossing vdd/2 at its d pin where the decisions split evenly. A pulse source with 30 ps edges drives refbuf through 50 Ω. div125 and div125_b come from one tspc_div2 stage clocked at 250 MHz through a kit inverter, loaded by the logic's tap buffer (sg13g2_buf_1), a matched dummy buffer and the bb flop. The fd flop sits on the same clock root with its data held low through kit inverters, and the logic's clock root is modelled by an sg13g2_buf_4 input and 15 fF of estimated wire.

One ngspice session serves one mismatch sample. The divider is read at its operating point so that the measured clock edge always gives a rising div125 edge. A first run places the reference well after div125, which gives the clock-to-output delay, the refbuf delay (from vdd/2 at its input to vdd/2 at the clock root), the supply charge of one decision and precharge and the first estimate of the split. Six halvings of a ±32 ps bracket follow, each a transient with a maximum step of 1.25 ps, and the split is interpolated from the measured skews. Each decision is the sign of resetb minus setb 0.25 ns after the divided edge. Where the two still lie within 0.2 % of vdd, the skew of that run is taken as the split. The reference is held high for 0.3 ns only, so that one decision and its precharge fit in a short run. Power is the charge of that decision and precharge plus the precharged leakage for the rest of the 8 ns period.

## 5. Results

The figures below are from the schematic, each from one run of `signoff sim signoff/clockgen.toml bbpd --samples 32 --corner C --at temp=T` (T at the corner's own temperature, or −40 °C for the crossing) on revision 09ee59b, whose circuits are those of this revision. Each row covers the same 32 fixed-seed mismatch samples. The specification's row judges the slow corner, and the project's own row static_phase_error_cold judges the slow, cold crossing (ss, 1.14 V, −40 °C). The power columns give one flop and refbuf, each at 125 MHz.

| Corner | offset_ps | Mean offset | clock_to_q_ps | refbuf_delay_ps | flop_power_uw | refbuf_power_uw |
|---|---|---|---|---|---|---|
| slow (125 °C) | −2.51 to 6.49 (σ 1.91) | 2.29 | 266 to 279 | 188 to 197 | 77.4 to 93.3 | 42.3 to 43.4 |
| slow, cold (−40 °C) | −7.50 to 4.50 (σ 2.33) | −1.13 | 265 to 276 | 181 to 191 | 74.3 to 88.5 | 42.4 to 43.2 |
| typ | −2.50 to 4.50 (σ 1.41) | 1.37 | 190 to 199 | 137 to 143 | 82.6 to 89.6 | 49.4 to 50.4 |
| fast | −1.50 to 3.50 (σ 1.02) | 1.22 | 139 to 146 | 103 to 108 | 110 to 116 | 57.6 to 58.5 |

Every sample at the slow corner and at the slow, cold crossing lies within the specification's ±8 ps. The mean offset lies within ±2.3 ps at the three corners and the crossing with no trim, against 2.7 to 3.8 ps for the former cell at the corners and 7.5 ps at the crossing. The clock-to-output delay is long at the slow corner, but the logic captures bb and fd on the falling clock edge, 4 ns after sampling. refbuf and the two flops draw well under their 1 mW budget.

## 6. Limits of the bench

A slow-corner sample takes about 23 s of wall time on one thread, as with the former cell, because div125 must be brought low before the measured clock edge and each of the seven transients runs for 1.2 to 2 ns at 1.25 ps. The six halvings of the ±32 ps bracket leave the offsets on steps of about 0.5 to 1 ps, which the interpolation between the last two decisions does not smooth out. The offset includes the skew between div125 and div125_b of the tspc_div2 schematic in use.

The margin at the slow, cold crossing is small (−7.50 ps against −8). The mismatch of the eight buffer stages sets most of the spread (σ 2.33 ps against 1.40 ps for the former cell there), and the mean offset still moves by 3.4 ps between −40 and 125 °C at the slow corner.
