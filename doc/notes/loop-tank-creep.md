# loop: the current-limited tank still creeps when the closed run starts

## 1. Failure

In the sign-off run of revision 4472c04 the loop bench stopped at typ and slow with "the loop corrected a phase step in the wrong direction" (loop bench, transistor run, schematic). At typ the reference stepped 20 ps later, the step edge's decision was right and the codes fell by 8.5 fine units, yet e went on from −27.2 ps to a peak of −54.7 ps. step_mismatch_pct came out at 170.5 % at typ and 140.4 % at slow.

## 2. Cause

The tank's frequency in the closed run at typ rose from 3.9795 GHz (10 to 18 ns) through 3.9926 and 3.9975 to 4.0025 GHz (34 to 42 ns) and held there, while the open run at the preset codes, whose divided periods set the closed run's reference, gave 4.00002 GHz as its mean. The closed run therefore started about 2.5 MHz (five fine units) fast, and the step's correction was lost against a frequency error that the acquisition gear had first to remove. The divider-delay drift that the bench checks (0.134 ps at typ) does not see a creep of the tank itself. Which node of the current-limited core settles over these 30 ns (the footer's common-mode step into the AC-coupled loads, the open strips' bias, or the source's gate) is not settled.

## 3. Fix

A hand run of band 7 at typ from the oscillator bench's gain deck, held for 50 ns (schematic, revision 4472c04), found the slow node. The start of the oscillation pulls the source's drain (the pair's top node) down by about 0.1 V within half a nanosecond, the source's gate follows it through the gate-drain capacitance of the 3000/1 µm source, which sits near the edge of saturation, by 21 mV, and the 250/1 µm diode brought it back with a time constant near 10 ns. The current, the swing and the frequency followed: 4.005 GHz at 2 ns, 4.0147 at 10 ns, 4.0189 at 42 ns.

The source's diode is now 1500/1 µm at 3 mA, half the source's current instead of a twelfth, and holds the gate with a time constant near 1 ns. The NMOS mirror feeding it is 64 fingers of 7/4 µm behind an RC low-pass (doc/notes/osc-common-mode-flicker.md). The same hand run on the new core read 4.0325 GHz at 2 ns, 4.0388 at 6 ns and 4.0390 GHz from 10 ns on, within 0.02 MHz. In the loop bench at typ on revision a1349b7 the open runs' tank read within 0.4 MHz of its final frequency from 20 ns and within 0.1 MHz from 28 ns, and the loop bench on revision 6cd7983 passed its sign check at every corner with lock_typical, lock_corners and power met (doc/loop.md, section 6). The fit run still met the first 6 ns of settling and needed a lead of its own (doc/notes/loop-fit-start.md). The diode costs 3.6 mW.
