# model: tank noise a thousand times below the ring's resistance

## 1. Failure

The tank's .noise run, referred to a current across p and n, gave 7.9·10⁻¹⁴ A/√Hz at 1 MHz. The loaded tank's AC run at the same port reads 1.789 Ω at 1 MHz, whose 4kT·Re(Y) is 9.6·10⁻¹¹ A/√Hz, so the tank's share of the oscillator's white noise came out at 0.4 to 0.8 % (typical corner, schematic, benches/osc_isf.sp).

## 2. Cause

Every resistor of the generated ring takes its value from a parameter that depends on temper, for its temperature coefficient. ngspice gives such a resistor no thermal noise. A 1.8 Ω resistor with that parameter read 0 in .noise where a plain 1.8 Ω resistor read 9.596·10⁻¹¹ A/√Hz (scratch deck). The ring was therefore silent, and only the banks, pass gates and next stages were counted.

## 3. Fix

The ISF deck now runs an AC analysis of the loaded tank with the pair disabled, and the bench takes 4kT·Re(Y) at the corner's temperature from the impedance across p and n. The .noise run of the tank is gone. Any other .noise run that passes through the ring will also miss its resistance.
