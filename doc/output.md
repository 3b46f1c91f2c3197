# Bias and clock output

## 1. Design

The bias cell is a beta-multiplier current reference. A 1:4 pair of 10/1 µm NMOS devices (four units against one) with a kit rppd resistor of about 2 kΩ in the wide device's source sets about 50 µA, and a 1:1 PMOS mirror closes the loop. Two further copies of the PMOS mirror source the outputs ibias_cml and ibias_rx from vdd into each consumer's diode-connected sg13_lv_nmos. A start-up branch senses the reference gate node. While no current flows, a weak pull-up raises the sense node and a small NMOS pulls the mirror gate down until the loop conducts, after which the sense node stays within 15 mV of vss. With en low the mirror gate is held at vdd, the reference gate at vss and the start-up branch off. A 150 fF MIM capacitor from vdd to the mirror gate keeps the 4 GHz kickback of the consumers off the reference.

rx_amp recovers the 4 GHz tank voltage into a CMOS clock. The tank nets p and n reach a differential pair through 150 fF MIM capacitors, and 10 kΩ rppd resistors bias both gates from a resistor divider at 0.9 V (typical). The pair (16/0.13 µm each) has a tail of 16 times the bias current and 1.3 kΩ loads, and it limits at about 0.65 V per side. Its outputs are AC-coupled again into two identical inverter chains, whose first inverters are biased at their own switching threshold by 21 kΩ feedback resistors. The stage 1 common mode and the inverter threshold therefore never have to track over the corners. Chain a ends in the output driver. Chain b ends in an identical dummy driver, and a weak inverter pair between the predriver outputs pulls the crossings of both chains together.

## 2. Ports

The ports of both cells are listed below.

| Cell | Port | Direction | Description |
|---|---|---|---|
| bias | en | in | 1 enables the reference |
| bias | ibias_cml | out | About 50 µA sourced into the diode input of cml_div2 |
| bias | ibias_rx | out | About 50 µA sourced into the diode input of rx_amp |
| bias | vdd, vss | supply | 1.2 V and ground |
| rx_amp | inp, inn | in | Tank nets p and n, AC-coupled inside the cell |
| rx_amp | ibias | in | Bias current from ibias_rx |
| rx_amp | out | out | 4 GHz clock output into 100 fF |
| rx_amp | vdd, vss | supply | 1.2 V and ground |

## 3. Sizing

The devices that set the duty cycle and the drive are given below. All transistors are sg13_lv devices with fingers of about 2 µm.

| Stage | NMOS (W/L, µm) | PMOS (W/L, µm) | Reason |
|---|---|---|---|
| Input pair | 16/0.13 | | Leaves the tail 0.2 V at the slow corner |
| First inverter | 6/0.13 | 11.1/0.13 | Self-biased, threshold near vdd/2 |
| Second inverter | 5/0.13 | 9.3/0.13 | Fanout 0.8, its PMOS width centres the slow corner |
| Predriver | 10/0.13 | 18.5/0.13 | Fanout 2.5 into the driver |
| Predriver tie | 1.5/0.13 | 2.8/0.13 | An eighth of the predriver |
| Output driver | 16/0.13 | 29.6/0.13 | 100 fF with 20 to 80 % edges of 25 ps (typical) |

The second inverter's PMOS width is the trim of the chain. The slow corner's duty cycle moves about 1.2 % for each 0.1 of its PMOS to NMOS ratio, the typical and fast corners about half as much or less.

## 4. Results

The bench rx drives p and n from a 4 GHz differential sine of 0.8 V peak around 0.6 V through 200 Ω kit resistors on each side, loads out with 100 fF and measures the duty cycle at vdd/2 over eight periods after 5 ns. The power figure is rx_amp's supply with its load, and the bias cell with its enable buffer is reported apart. The figures below come from `signoff sim signoff/clockgen.toml rx` at each corner with 16 fixed-seed mismatch samples (schematic).

| Corner | Duty cycle (%) | rx_amp power (mW) | Bias power (mW) |
|---|---|---|---|
| typ | 49.03 to 50.44 | 4.62 to 4.75 | 0.23 to 0.25 |
| slow | 49.08 to 51.70 | 3.94 to 4.00 | 0.25 to 0.27 |
| fast | 48.56 to 49.62 | 5.33 to 5.48 | 0.22 to 0.25 |

The bias output currents below come from a hand run of the bias cell alone with 4/1 µm diode loads, with the supply ramped from zero and en toggled (schematic, no mismatch). The cell started at every corner. Without its start-up branch it stayed at zero current at typ, slow, fast and the slow cold crossing, and only leakage started it at ff and 125 °C.

| Corner | ibias_cml, ibias_rx (µA) | Current with en low (nA) |
|---|---|---|
| typ | 49.1 | 7 |
| slow | 57.2 | 9 |
| fast | 46.7 | 5 |
| ss, 1.14 V, −40 °C | 31.1 | 5 |
| ff, 1.14 V, 125 °C | 79.2 | 16 |

A tank drive of 1.2 V differential peak, as the typical tank gives, left the duty cycle at 49.9 % (typical), 49.1 % (fast) and 50.3 % (slow) in a hand run without mismatch (schematic).

## 5. Open items

At the crossing of the slow process with −40 °C (1.14 V) the duty cycle is 57.8 % without mismatch (hand run of the rx bench, schematic), outside the specification's 47 to 53 %. The bias current falls to 31 µA there, so the tail of the input pair carries about 500 µA. With a tail 1.6 times wider the same run gives 51.2 %. The cause and the planned change are in the note bias-temperature. The crossing of the fast process with 125 °C at 1.14 V gives 49.8 %.
