# osc: start-up loop gain at the slow corner

## 1. Failure

With a 112/224 µm sustaining pair, the small-signal loop gain in band 14, the lossiest band, was 1.51 at the slow corner against the budget of 2.5 (schematic, osc bench and AC runs at ss, 1.14 V, 125 °C, ring_r 1.10, ring_c 1.05). The ring alone has a Q of 5.2 in that band at that corner.

## 2. Cause

The pair rests at mid-rail with no tail source, so its gm follows the gate overdrive at vdd/2, which is smallest at the slow corner. The ring loss rises by ring_r and by aluminium's temperature coefficient at the same corner.

## 3. Fix

The pair was widened by 1.8 times to 200/400 µm, with the enable footer scaled to 500 µm. The pair's added capacitance was taken out of the fixed MIM load to hold band 7 at fine code 128 on 4.00 GHz at the typical corner. The loop gain in band 14 at slow is now 3.1.

The larger pair's capacitance, which varies with swing and corner, took a share of the tank from the fine bank, and the lowest bands at slow lost their overlap (a gap of 3 % of a fine span between bands 2 and 3). The fine unit was widened from 1.3 to 1.9 µm, and the MIM load was reduced again to 9.9 × 9.9 µm.
