# Divider note: CML latch without hold gain

## 1. Failure

The first cml_div2 used 4 µm latch pairs and 600 Ω loads. In the divider bench at the typical corner (schematic) its master and slave outputs stayed within 30 mV of each other, and the stage never toggled. The tail was starved to about 0.4 mA by its 0.15 V drain, so the latch pair's gain times the load stayed below one and a small differential decayed within a nanosecond.

## 2. Fix

The latch pairs were widened to 8 µm and the loads raised to about 1 kΩ (rppd, 1 µm by 3.8 µm). The clock bias point was moved from two thirds of vdd to 0.79 vdd to give the tail more drain voltage. In a deck of cml_div2 alone (schematic) the stage then divided from 2.6 to 6 GHz at the typical corner with a swing of about 0.6 V.
