# Divider note: CML-to-CMOS converter at the slow, cold crossing

## 1. Failure

At ss, 1.14 V and −40 °C the chain did not divide by 32 at 4.6 GHz (`signoff sim signoff/clockgen.toml div --corner slow --at temp=-40`, schematic). The CML stage divided, but div2000 stayed high from 1.0 to 3.4 ns after the start and only then toggled, so too few div125 periods followed the bench's 3 ns start window. With the constant-swing bias in place the chain divided at 4.6 GHz but not at 4.95 GHz, where div2000 took until about 4 ns to reach full swing.

## 2. Cause

With 31 µA from the former bias, the slave outputs swung only 0.34 V, and the first converter inverters, biased at their own threshold, saw about ±0.15 V. The AC coupling of the converter inputs then settled a start offset of 20 to 30 mV over a few nanoseconds, and at that swing a few millivolts of offset is enough to lose the pulses in the three-inverter chain. Wider CML tail devices (4/0.25 µm) left the swing unchanged at 0.43 V, so the tail was not the limit. A 2 kΩ bias resistor at the converter input settled faster, but loaded the slave outputs and cut their swing.

## 3. Fix

The bias cell gives the CML stage a constant-swing current (vdd/5 over four copies of its load resistor), the converter coupling capacitors were halved to 75 fF, which lightens the load on the slave outputs and settles the start offset in about 0.3 ns, and the clock bias was raised from 0.79 to 0.86 vdd for the tail's headroom. The chain then divides at 4.95 GHz and fails at 5.3 GHz at that crossing.
