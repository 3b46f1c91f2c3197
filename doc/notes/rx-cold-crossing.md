# rx: duty cycle at the slow cold crossing

## 1. Failure

At ss, 1.14 V and −40 °C the open buffer chain of rx_amp missed the duty-cycle row. Over 16 mismatch samples, 4 did not toggle cleanly and the other 12 gave 36.5 to 67.0 % (`signoff sim signoff/clockgen.toml rx --corner slow --at temp=-40 --samples 16`, schematic). The same bench met 47 to 53 % at typ, slow and fast.

## 2. Cause

The bias current falls to 31 µA at this crossing, so the input pair's tail carried about 500 µA and the first inverters saw a small, rounded swing. Each following stage then turned a threshold offset into a larger duty error. In a ramp of the first inverter's input level, with the loop opened and the temperature share of section 3 in place (hand run, schematic, sample 6), the duty at a1, a2, a3 and out moved by about 0.45, 1.0, 1.5 and 3 % for each millivolt. A sample whose stages did not share one crossing lost its pulses at the predriver, whose output rose to only 0.69 V, so the output stayed at one rail. The chain had been trimmed at the slow corner, where the temperature is 125 °C.

## 3. Fix

Three changes were made.

1. The predriver is AC-coupled and biased at its own threshold, like the first inverter. It restores its output near half duty whatever duty a2 carries, so a duty error no longer grows from stage to stage. The cross-coupled pair between a3 and b3 was removed, because it tied chain a to the uncorrected chain b.
2. The output driver is AC-coupled too, and a new leaf block, rx_dcc, sets its input level. It compares the average of out with vdd/2 and integrates the difference, so the loop removes what the whole chain leaves at every corner and temperature.
3. The bias cell gives ibias_rx alone a share that falls with temperature, from a long PMOS held fully on. ibias_rx is then 49.0 µA at the cold crossing in place of 31.1 µA, and the tail carries about 780 µA in place of 500 µA (hand run of the bias cell with diode loads, schematic).

The figures after the fix are in section 4 of doc/output.md.
