# Bang-bang detector

## 1. Design

The detector is a pair of sense-amplifier flip-flops (sa_flop) clocked by the reference buffer (refbuf). The bb flop samples div125 against div125_b, and the fd flop samples div125q against div125q_b. Both take their clock from the same refbuf output, which also drives the clock root of the loop logic.

sa_flop follows the sense-amplifier flip-flop of B. Nikolic et al., "Improved Sense-Amplifier-Based Flip-Flop: Design and Measurements" (IEEE JSSC, 2000). A clocked StrongARM stage with a weak always-on device between its input drains drives a symmetric output latch, in which setb pulls q up directly and, through an inverter, pulls qb down (and resetb the reverse). The stage differs from the cited design in two places. The input drains are equalised while the clock is low instead of being precharged to the rail, so the regenerative pair conducts as soon as the tail turns on. Each data input reaches the input pair through one inverter, crossed over so that q still follows d.

The data inverters set the timing offset. At the slow corner the StrongARM stage keeps integrating its inputs for some 50 ps after its clock crossing, so a divided edge that arrives inside that window still decides. The inverter delay moves the data by about the same time, and both delays are gate delays that track over process and temperature. The inverters also keep the input pair's kickback off div125.

refbuf is a chain of four inverters with a taper of about three. Its last stage (20/40 µm) gives the flops a clock edge of 39 ps (10 to 90 %) at the slow corner (schematic, hand run of the bbpd deck, mismatch sample 25).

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

The devices that set the offset and the speed are given below. All are sg13_lv devices.

| Device | Size (W/L, µm) | Reason |
|---|---|---|
| Data inverter NMOS, PMOS | 0.8/0.29, 2/0.29 | Delay matches the aperture, long for trip-point matching |
| Tail | 8/0.13 | Fast turn-on |
| Input pair | 2/0.13 each | Offset well under the slope of the inverted data |
| Regenerative NMOS, PMOS | 3/0.13, 4/0.13 | Gain near the metastable point at the slow corner |
| Static path | 0.4/0.13 | Keeps the low side low after the data turn over |
| Latch gates on setb, resetb | 0.3 to 0.6 | Light load, q is read half a period later |

## 4. Timing offset bench

The bbpd bench measures the timing offset, from the reference crossing vdd/2 at the flop's clk pin to the div125 crossing vdd/2 at its d pin where the decisions split evenly. A pulse source with 30 ps edges drives refbuf through 50 Ω. div125 and div125_b come from one tspc_div2 stage clocked at 250 MHz through a kit inverter, loaded by the logic's tap buffer (sg13g2_buf_1), a matched dummy buffer and the bb flop. The fd flop sits on the same clock root with its data held low through kit inverters, and the logic's clock root is modelled by an sg13g2_buf_4 input and 15 fF of estimated wire.

One ngspice session serves one mismatch sample. The divider is read at its operating point so that the measured clock edge always gives a rising div125 edge. A first run places the reference well after div125, which gives the clock-to-output delay, the supply charge of one decision and precharge and the first estimate of the split. Six halvings of a ±32 ps bracket follow, each a transient with a maximum step of 1.25 ps, and the split is interpolated from the measured skews. Each decision is the sign of resetb minus setb 0.25 ns after the divided edge. Where the two still lie within 0.2 % of vdd, the skew of that run is taken as the split. The reference is held high for 0.3 ns only, so that one decision and its precharge fit in a short run. Power is the charge of that decision and precharge plus the precharged leakage for the rest of the 8 ns period.

## 5. Results

The figures below are from the schematic, run by `signoff sim signoff/clockgen.toml bbpd --corner C --samples 32` at each corner. Each row covers the same 32 fixed-seed mismatch samples, and the specification's row judges the slow corner only. The power columns give one flop and refbuf, each at 125 MHz.

| Corner | offset_ps | Mean offset | clock_to_q_ps | flop_power_uw | refbuf_power_uw |
|---|---|---|---|---|---|
| slow | 0.13 to 5.49 (σ 1.31) | 2.70 | 188 to 200 | 48.0 to 52.3 | 43.7 to 44.8 |
| typ | 2.32 to 5.75 (σ 0.90) | 3.70 | 138 to 147 | 65.0 to 69.5 | 51.5 to 52.4 |
| fast | 2.48 to 4.87 (σ 0.68) | 3.83 | 103 to 110 | 57.3 to 69.5 | 60.4 to 61.4 |

The specification limits the offset to ±8 ps at the slow corner over every mismatch sample, and every sample at all three corners lies within that. The offsets now include a div125 pair whose skew is under 1 ps at every corner. With the former divider stage the slow corner gave −2.49 to 2.95 ps, because the data inverters had been sized to centre the offset with that stage's −7.9 ps skew on the rising edge. The mean offset is now 2.7 to 3.8 ps at the three corners, and the detector is not yet re-centred on the new stage. Without mismatch (`--samples 0`) the offset is 2.22 ps at slow, 3.45 ps at typ and 3.64 ps at fast, against 3.21 and 3.73 ps at typ and fast with the former stage. The clock-to-output delay is long at the slow corner, but the logic captures bb and fd on the falling clock edge, 4 ns after sampling. refbuf and the two flops draw well under their 1 mW budget.

## 6. Limits of the bench

The bench takes about 27 s of CPU for one slow-corner sample (850 s of CPU for the 32 samples, 669 s at typ and 744 s at fast), against the plan's 10 s, because div125 must be brought low before the measured clock edge and the last divider stage takes about 0.46 ns from clock to output at the slow corner. Each of the seven transients therefore runs for 1.2 to 2 ns at 1.25 ps. The six halvings of the ±32 ps bracket leave the offsets on steps of about 1.1 ps, which the interpolation between the last two decisions does not smooth out. The offset includes the skew between div125 and div125_b of the tspc_div2 schematic in use.
