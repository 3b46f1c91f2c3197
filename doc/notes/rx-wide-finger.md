# rx: single-finger output driver

## 1. Failure

Early output drivers drawn as single fingers (12 and 16 µm NMOS, 20 and 30 µm PMOS) pulled the 100 fF load no higher than 0.54 to 0.69 V at the slow corner, against a supply of 1.14 V (hand runs of the rx bench, schematic).

## 2. Cause

In the kit's PSP model a 30 µm PMOS drawn as one finger conducts 2.09 mA at full gate drive at the slow corner, against 4.06 mA for the same width in eight fingers. The NMOS shows no such loss.

## 3. Fix

Every device in rx_amp keeps its fingers near 2 µm. The output driver PMOS is 29.6 µm in 14 fingers.
