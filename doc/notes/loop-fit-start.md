# loop: the fit run measured the tank while it still settled

## 1. Failure

With the filtered source mirror of the core (revision a1349b7, schematic), the loop bench at typ stopped with "band table entry prop_ratio must lie between 0 and 1, not 1.085" (`signoff sim signoff/clockgen.toml loop --corner typ`). At slow the same bench ran through, but its fit gave a proportional half-unit of 0.360 MHz against a fine unit of 0.423 MHz, where the oscillator bench gives about 0.44 of a unit.

## 2. Cause

The fit run starts the oscillator from rest and holds five code settings of 4 ns each, measuring each from 1.5 ns after its switch. The start moves the current source's gate through its gate-drain capacitance, and the tank's frequency then settles over about 6 ns: in a hand run of band 7 at typ it read 4.0325 GHz from 2 to 6 ns, 4.0388 GHz from 6 to 10 ns and 4.0390 GHz after. The first window (1.5 to 4 ns) therefore read low, and the proportional gain, the second window less the mean of the first and third, read high by about the settling over 8 half-units.

## 3. Fix

The first setting is now held 6 ns longer (FIT_LEAD in benches/loopdeck.py), so every window of the fit and survey runs opens at least 7.5 ns after the start. This costs 6 ns of transient in each of the five fit and survey runs of a corner, about 40 % more of the fit run's CPU and 150 % more of each survey run's.
