# osc: strips near the virtual ground fed from the Moebius point

## 1. Failure

The second ring placed the strips under the conductors near the virtual ground, where the voltage is low and the current high, and fed each strip from its pass gate through a TopMetal1 pair beside the ring. With every strip open the ring alone reached a Q of 5.3, and closing all fourteen strips raised the frequency by 2.5 % only (typical corner, schematic, hand-made AC runs).

## 2. Cause

The feed pairs added 2 to 3 mm of series resistance and inductance to every strip loop, and their capacitance to the shield closed the open loops near 5 GHz. An open strip then carried more current than a closed one, and the pass gate lost its leverage.

## 3. Fix

The feeds were dropped and the strips start at the Moebius point again, kept short on a short, loaded ring (see the note on band strips closed through their own capacitance).
