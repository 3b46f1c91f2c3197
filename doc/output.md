# Bias and clock output

## 1. Design

The bias cell is a beta-multiplier current reference. A 1:4 pair of 10/1 µm NMOS devices (four units against one) with a kit rppd resistor of about 2 kΩ in the wide device's source sets about 50 µA, and a 1:1 PMOS mirror closes the loop. Two further copies of the PMOS mirror source the outputs ibias_cml and ibias_rx from vdd into each consumer's diode-connected sg13_lv_nmos. A start-up branch senses the reference gate node. While no current flows, a weak pull-up raises the sense node and a small NMOS pulls the mirror gate down until the loop conducts, after which the sense node stays within 15 mV of vss. With en low the mirror gate is held at vdd, the reference gate at vss and the start-up branch off. A 150 fF MIM capacitor from vdd to the mirror gate keeps the 4 GHz kickback of the consumers off the reference.

The reference current rises with temperature, so ibias_rx alone carries a second share that falls with temperature. It comes from a 2.8/4 µm PMOS whose gate is the enable inverter's output, so it is fully on while en is high and off while en is low. Its current is set by the channel's mobility and falls from 17.8 µA at −40 °C to 12.0 µA at 125 °C in the slow process. ibias_cml, its mirror device and the mirror gate pg are the same as before, so cml_div2 sees the same current. The only other change in the cell is one more gate on the enable inverter's output.

rx_amp recovers the 4 GHz tank voltage into a CMOS clock. The tank nets p and n reach a differential pair through 150 fF MIM capacitors, and 10 kΩ rppd resistors bias both gates from a resistor divider at 0.9 V (typical). The pair (16/0.13 µm each) has a tail of 16 times ibias_rx and 1.3 kΩ loads. Its outputs are AC-coupled again into two identical inverter chains, whose first inverters are biased at their own switching threshold by 21 kΩ feedback resistors. In each chain the predriver is AC-coupled and self-biased in the same way, so it restores its output near half duty whatever duty the second inverter hands on. Chain a ends in the output driver, whose input is AC-coupled as well and takes its level from the correction loop. Chain b ends in an identical dummy driver, self-biased like the predrivers, so that both stage 1 outputs see the same load.

rx_dcc is the duty-cycle correction loop, a leaf block of its own inside rx_amp. It takes the average of out through a filter of two equal 20 kΩ rppd units, which halves it, and compares it with vdd/4 from four more units of the same size. The duty target therefore rests on a ratio of matched resistors and not on their sheet resistance. A two-stage integrator with a PMOS input pair drives ctrl, and ctrl sets the driver input through 2 kΩ. When the output average is above vdd/2, ctrl rises and the driver's output spends less time high. The loop's tail current is half of rx_amp's reference current, taken from its diode. From the operating point the loop settles within 15 ns, which the rx bench allows for.

## 2. Ports

The ports of the three cells are listed below.

| Cell | Port | Direction | Description |
|---|---|---|---|
| bias | en | in | 1 enables the reference and the temperature share |
| bias | ibias_cml | out | About 50 µA sourced into the diode input of cml_div2 |
| bias | ibias_rx | out | About 68 µA sourced into the diode input of rx_amp |
| bias | vdd, vss | supply | 1.2 V and ground |
| rx_amp | inp, inn | in | Tank nets p and n, AC-coupled inside the cell |
| rx_amp | ibias | in | Bias current from ibias_rx |
| rx_amp | out | out | 4 GHz clock output into 100 fF |
| rx_amp | vdd, vss | supply | 1.2 V and ground |
| rx_dcc | out | in | The output clock, sensed at the driver |
| rx_dcc | ctrl | out | Level of the output driver's input |
| rx_dcc | nbias | in | Gate of rx_amp's reference diode |
| rx_dcc | vdd, vss | supply | 1.2 V and ground |

## 3. Sizing

The devices of rx_amp that set the duty cycle and the drive are given below. All transistors are sg13_lv devices with fingers of about 2 µm.

| Stage | NMOS (W/L, µm) | PMOS (W/L, µm) | Reason |
|---|---|---|---|
| Input pair | 16/0.13 | | Leaves the tail 0.2 V at the slow corner |
| First inverter | 6/0.13 | 11.1/0.13 | Self-biased, threshold near vdd/2 |
| Second inverter | 5/0.13 | 9.3/0.13 | Fanout 0.8, sharpens the first inverter's output |
| Predriver | 10/0.13 | 18.5/0.13 | Fanout 2.5 into the driver, self-biased behind 250 fF |
| Output driver | 16/0.13 | 29.6/0.13 | 100 fF with edges of about 25 ps, behind 380 fF |

The devices of rx_dcc are given below.

| Part | Size | Reason |
|---|---|---|
| Filter and reference units (rppd) | 1 by 75 µm, about 20 kΩ | Matched units, 0.35 ns filter with 35 and 70 fF |
| Input pair (PMOS) | 8/1 µm | Long for matching, about 0.2 % duty for each millivolt of offset |
| Mirror load (NMOS) | 4/1 µm | Long for matching |
| Second stage (NMOS, PMOS) | 32/1, 16/1 µm | Four times the tail current, no systematic offset |
| Miller capacitor and zero resistor | 600 fF, 5 kΩ | Settles within 15 ns at ss and −40 °C |
| ctrl capacitor | 1 pF | Takes the 4 GHz current of the driver bias |

## 4. Results

The bench rx drives p and n from a 4 GHz differential sine of 0.8 V peak around 0.6 V through 200 Ω kit resistors on each side, loads out with 100 fF and measures the duty cycle at vdd/2 over eight periods from 18 ns. The power figure is rx_amp's supply with its load and the correction loop, and the bias cell with its enable buffer is reported apart. The figures below come from `signoff sim signoff/clockgen.toml rx` with 16 fixed-seed mismatch samples in each run (schematic). The last five rows are crossings of the specification's ranges, set by `--at` at a corner.

| Run | Corner | Duty cycle (%) | rx_amp power (mW) | Bias power (mW) |
|---|---|---|---|---|
| `--corner typ --samples 16` | tt, 1.20 V, 27 °C | 49.77 to 51.19 | 4.95 to 5.05 | 0.25 to 0.27 |
| `--corner slow --samples 16` | ss, 1.14 V, 125 °C | 49.68 to 51.27 | 4.05 to 4.11 | 0.26 to 0.28 |
| `--corner fast --samples 16` | ff, 1.26 V, −40 °C | 49.63 to 51.10 | 5.85 to 6.02 | 0.26 to 0.28 |
| `--corner slow --samples 16`, row at −40 °C | ss, 1.14 V, −40 °C | 49.40 to 51.87 | 3.72 to 3.95 | 0.15 to 0.17 |
| `--corner fast --at temp=125 --at vdd=1.14 --samples 16` | ff, 1.14 V, 125 °C | 49.63 to 50.94 | 5.02 to 5.08 | 0.36 to 0.39 |
| `--corner typ --at temp=125 --samples 16` | tt, 1.20 V, 125 °C | 49.82 to 51.01 | 5.14 to 5.21 | 0.34 to 0.36 |
| `--corner fast --at vdd=1.14 --samples 16` | ff, 1.14 V, −40 °C | 49.52 to 51.30 | 4.62 to 4.76 | 0.22 to 0.23 |
| `--corner slow --at temp=-40 --at vdd=1.26 --samples 16` | ss, 1.26 V, −40 °C | 49.96 to 51.30 | 5.07 to 5.24 | 0.19 to 0.21 |

The typical run also ran its 16 samples at −40 °C, for the cold row, and gave 49.72 to 51.29 %. Sample 11 gives the highest duty cycle in every run, and its cause was not traced. Before the change the same bench gave 4.62 to 4.75 mW at typ, so the loop, the predriver coupling and the larger tail cost about 0.3 mW there.

The bias output currents below come from a hand run of the bias cell alone with 4/1 µm diode loads (schematic, no mismatch, operating point).

| Corner | ibias_cml (µA) | ibias_rx (µA) | ibias_rx with en low (nA) |
|---|---|---|---|
| typ | 49.2 | 68.2 | 0.06 |
| slow | 57.3 | 69.2 | 3.8 |
| fast | 46.8 | 74.0 | 0.05 |
| ss, 1.14 V, −40 °C | 31.2 | 49.0 | 0.003 |
| ff, 1.14 V, 125 °C | 79.3 | 93.9 | 17.2 |

ibias_cml agrees with the cell before the change. The div bench at slow (`signoff sim signoff/clockgen.toml div --corner slow`, schematic) was run with the cell before and after the change. At its operating point ibias (0.6479 V) and pg (0.4991 V) are the same in both runs, and both give fmax_ghz 5.3, fmin_ghz 3.4 and power_mw 1.81. skew_ps moved from 9.995 to 10.042, div125q_lag_ns from 1.938 to 1.968 and clk_to_div125_ps from 1968 to 1964, because the operating point of the divider chain, which has no reset, came out in another state (div250 at 1.14 V in place of 0 V). The start-up of the reference loop was checked before the share was added, with the supply ramped from zero and en toggled, and the cell started at every corner. The share lies outside the reference loop, and that check was not repeated.

## 5. Open items

The loop has no reset and starts from the operating point at power-up. Until it has settled, about 15 ns at ss, 1.14 V and −40 °C, the output duty cycle is not held. Hand runs of samples 6 and 7 there gave 57 to 58 % over the first 5 ns (schematic). The loop settles long before the PLL can lock.

Only the corners and crossings in the table of section 4 were run. Other combinations of process, supply and temperature, such as ss at 1.26 V and 125 °C or tt at 1.14 V, were not run. The duty cycle with the 1.2 V differential tank drive that the typical tank gives was not rerun after the change.
