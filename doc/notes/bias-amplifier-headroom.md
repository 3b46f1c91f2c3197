# bias: output range of the constant-swing amplifier

## 1. Failure

The first constant-swing reference held vdd/6 across four copies of the CML load with a pass device of 20/1 µm, as wide as the mirror outputs. In an operating point of the bias cell with diode loads (hand run, schematic) its replica voltage stood 36 mV above the reference at fast and 17 mV at typ, so the CML current followed the corner by about ±12 %.

## 2. Cause

The amplifier has a PMOS pair, whose inputs sit near 0.2 V, so its output cannot rise much above the pair's source near 0.7 V. A wide pass device needs its gate within a threshold of vdd, about 0.69 V at fast, which leaves the pair with no drain voltage and the loop with little gain. Longer amplifier devices (2 µm) brought the fast error down only to 30 mV.

## 3. Fix

The pass device and its output copy were narrowed to 5/1 µm, which moves their gate down to 0.30 to 0.46 V over the corners, and the reference was later raised to vdd/5 for more swing. The replica then stands within 13 mV of the reference at every corner and at the cold crossing, and the CML current is 53 µA at typ, 43 µA at slow, 64 µA at fast and 45 µA at ss, 1.14 V and −40 °C (hand run of the bias cell with diode loads, schematic), against 31 µA there from the former mirror.
