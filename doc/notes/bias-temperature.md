# bias: output current at the slow cold crossing

## 1. Failure

At the slow process, 1.14 V and −40 °C the bias output falls to 31.1 µA, against 57.2 µA at the slow corner (125 °C) and 49.1 µA at typical (hand run of the bias cell with diode loads, schematic). The rx bench gives a duty cycle of 57.8 % there without mismatch, outside 47 to 53 % (hand run, schematic). This crossing is not one of the specification's three corners and is listed as open.

## 2. Cause

The beta multiplier's current rises with temperature, because its pair sits between weak and moderate inversion, where both the thermal-voltage term and the falling mobility raise the current at 125 °C. Its ratio between 125 °C and −40 °C is 1.8 to 1.9 in the slow process, whatever the pair's width (tried from 1.5 to 10 µm). At −40 °C rx_amp's input pair then carries about 500 µA, and the rounded buffer edges shift the duty cycle. A 1.6 times wider tail brings the same run to 51.2 %.

## 3. Fix

A plain resistor across the reference diode, tried first as a share of current that falls with temperature, overcompensated and moved the typical current to 24 to 38 µA, so it was not kept. The bias cell now adds such a share to ibias_rx alone, through a 2.8/4 µm pmos gated by the enable, and leaves ibias_cml as it was. ibias_rx is then 68.2 µA at typical and 49.0 µA at ss, −40 °C (hand run of the bias cell with diode loads, schematic), and rx_dcc sets the duty cycle at the output (doc/notes/rx-cold-crossing.md).
