# osc: opening strips drain the mid-rail rest

## 1. Failure

The first form of the mid-rail rest let vmid collapse when strips opened. In a scratch deck at fast (the osc bench's band deck with the oscillator disabled and every strip opened at 2 ns, schematic, working tree of 2026-12-22), vmid fell from 0.630 to 0.370 V, the ends of strip 0 reached −0.46 V 4 ns after the code and were still at −0.17 V 400 ns after it. That form had an sg13g2_inv_2 rest driver on vmid for each strip, 4 µm pull-downs, a 15 pF MIM capacitor on vmid and a divider of two 40 kΩ rppd.

## 2. Cause

As an opening switch turns off, its channel charge, about 4 pC for strip 0, flows into both strip ends faster than the pull-downs on the same falling gate can take it, so the ends fall to about −0.35 to −0.46 V. The rest driver's PMOS then has only vmid as gate drive, and at ff and −40 °C it sourced a few tens of microamperes, so the rest node followed the ends below ground. The ends settled where the forward current of the switch's junctions met that weak pull-up, and the current came from vmid, whose falling level weakened the PMOS further. With an sg13g2_inv_4 rest driver and 12 µm pull-downs and the same vmid, strip 0 opened alone still drooped vmid to 0.536 V and took about 50 ns to bring its ends to 0.3 V.

## 3. Fix

The rest driver is an sg13g2_inv_8, the pull-downs are 12 µm wide, vmid has four 80 × 80 µm MIM capacitors (38 pF) and a divider of two 10 kΩ rppd (60 µA). In the same scratch deck with strip 0 opened alone, vmid drooped to 0.572 V, the ends crossed 0 V about 14 ns and 0.3 V about 28 ns after the code, and vmid was back at 0.595 V after 200 ns. With all fourteen strips opened at once, vmid still drooped to 0.380 V and the ends of strip 0 stayed below 0 V for about 190 ns. Such a jump happens only in the frequency state before lock, and a rest for it would need a capacitor of about 200 pF on vmid.
