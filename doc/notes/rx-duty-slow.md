# rx: duty cycle at the slow corner

## 1. Failure

The first cut of rx_amp missed the duty-cycle row at the slow corner. The rx bench gave 48.29 to 55.56 % over 16 mismatch samples, four of them outside 47 to 53 % (`signoff sim signoff/clockgen.toml rx --corner slow`, schematic). The typical corner gave 48.68 to 50.60 % and the fast corner 49.08 to 50.40 %.

## 2. Cause

The first inverters saw only 0.41 V peak to peak, because 54 fF coupling capacitors against about 35 fF of inverter input kept two thirds of the stage 1 swing. The inverter chain then carried rounded edges (20 to 80 % in 70 to 96 ps at the first inverter output) through its second and third stages. Each stage with such an input turns a threshold offset into a time shift, and the following stages enlarge it. At minimum length the kit's absolute length mismatch (2 nm) moves thresholds independently of width, so wider devices did not help. The input pair also left its tail device in the linear region (0.085 V at the slow corner), so the tail current was set by the bias point and not by the mirror.

## 3. Fix

The coupling capacitors were raised to 150 fF, which keeps 80 % of the stage 1 swing, and the stage 1 loads to 1.3 kΩ. The input bias point was raised from 0.75 to 0.9 V and the input pair widened from 8 to 16 µm, which leaves the tail 0.2 V at the slow corner. The second inverter's PMOS was then set to 1.86 times its NMOS, which centres the slow corner. The same bench now gives 49.08 to 51.70 % at slow, 49.03 to 50.44 % at typical and 48.56 to 49.62 % at fast (16 samples each, schematic).

That ratio no longer sets the duty cycle. The predriver is now self-biased at its own threshold, and rx_dcc sets the output driver's level (doc/notes/rx-cold-crossing.md).
