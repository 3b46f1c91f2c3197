# osc: pair current source in triode

## 1. Failure

The first current-limited pair moved band 7 at fine code 128 by −376 MHz/V when every supply moved by ±30 mV together, against the plan's 0.3 GHz/V (typical corner, schematic, scratch run of the bench's pushing deck). The tank swing followed the rail by 3.7 % over those 60 mV. Raising the source's share to 140 times ibias_osc for more swing at slow took the same figure to −485 MHz/V.

## 2. Cause

The top source was 600/0.5 µm against a 5/0.5 µm diode. Its overdrive of about 0.3 V exceeded the 0.24 to 0.27 V left between vdd_osc and the pair's top node, which sits one NMOS and one PMOS gate-source voltage above ground, so the source sat in triode and its current followed the supply. More current raises the top node further. At ss, 1.14 V and 125 °C the pair's own stack takes about 1.0 V at 7 mA, so no source size saturates there, and a source of 7000/1 µm only drew more current and left 0.12 V.

## 3. Fix

The source is 3000/1 µm against a 25/1 µm diode, 120 times ibias_osc, at about a third of the first overdrive and twice the length. Widening the pair to 300/600 µm for headroom lowered the tank resistance more than it helped and was dropped (0.89 V against 0.93 V of swing at slow in band 14, scratch runs). Split by supply in scratch runs of the earlier 2400/1 µm source, vdd_osc alone gave −66 MHz/V, the core's logic supply alone −81 MHz/V through the bank units whose gates sit at vdd, and the rest came from the bias cell and the loads on the common supply. At the slow corner the source stays partly in triode, and the pushing there is larger than at typ (section 7 of the oscillator datasheet).
