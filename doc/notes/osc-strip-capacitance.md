# osc: band strips closed through their own capacitance

## 1. Failure

The first ring was 9 mm long, with each band strip running the whole half ring from the Moebius point. With every strip open the ring alone reached a Q of 2.8 at 5.6 GHz, and the band steps were 0.3 % for wire counts 1 to 8 followed by a single jump of 10 % (typical corner, schematic, hand-made AC runs of the ring with 0.6 pF at each port).

## 2. Cause

A TopMetal1 lane 2.8 µm below the conductor couples about 0.08 pF/mm to it. Over a 4.5 mm strip the lane pair forms a loop that closes through that capacitance, so an open strip carries nearly the current of a closed one, and the lanes carry the ring's displacement current along their own resistance. The pass gate at the Moebius point then decides little, and the lanes add their loss to the ring.

## 3. Fix

The strips are kept under 0.8 mm and the ring is kept short (4 mm), with a fixed MIM load at the core. The ring current is then within about 10 % of uniform over its length, so short strips near the Moebius point have the leverage that long strips had, and an open strip's loop resonates well above the band. The ring perimeter lies below the 8 to 16 mm first estimated for an unloaded ring.
