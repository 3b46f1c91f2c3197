# Divider note: CML-to-CMOS stage at the slow corner

## 1. Failure

In a deck of cml_div2 and three tspc_div2 stages at the slow corner (schematic), the CML stage divided correctly at 4.0 GHz, but its CMOS output (div2000) carried pulses about 90 ps wide that reached 0.95 V of 1.14 V, and the first TSPC stage did not divide. The first inverter saw a 0.35 V swing from a 1 µm by 1.5 µm device pair and gave a slow, offset waveform whose duty cycle shrank through the next two inverters.

## 2. Fix

The first inverter was raised to 2 µm by 4 µm (PMOS twice the NMOS, for the slow PMOS at 125 °C), its replica bias scaled with it, the coupling capacitors raised to 150 fF and the bias resistors lowered to 3.4 kΩ so that the coupling settles within 1.5 ns. A cross-coupled pair on the first inverter outputs was tried and dropped, because at half strength it latched against the small input swing.
