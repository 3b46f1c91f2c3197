# osc: open strip ports swing below ground

## 1. Failure

With every strip open (wire count 0) at the slow corner, the open ports bw12 and bw13 swung from −0.56 to +0.65 V, and in band 1 an open port reached −0.58 V (schematic, `signoff sim signoff/clockgen.toml osc --corner slow --out build/signoff/osc_slow`). Every band up to wire count 11 left an open port below −0.3 V. The open pass gates conducted from their drain side, one gate up to 1,619 µA at its peak and 307 µA on average, and in band 0 the open gates took 279 µW from the tank. At the fast corner the ports reached −0.66 V, and at the fast corner at 125 °C (`--at temp=125`) a single gate carried 1,163 µA on average.

The bench took the Q of each band from the ring alone with the closed strips tied to ground, so neither the gates' on-resistance nor this conduction reached the Q, the loop gain or the choice of the lossiest band.

## 2. Cause

Each strip is a lane pair bridged at its far end, with one lane on vss at the Moebius point. An open port is therefore tied to ground at DC through its own strip, and it carries the voltage induced around the strip loop, centred on 0 V. The band driver holds the gate at about 0.45 of that swing through the drain overlap, which leaves close to 0.3 V of forward drive on the source side in one half cycle and on the drain side in the other. At 125 °C the threshold of sg13_lv_nmos is low enough for that to turn the channel on.

## 3. Attempts in the core

Three changes to the core alone were run in scratch transients of band 0 at the slow corner (2 ns, the bench's band deck). The table below gives the worst port and the mean current of xmsw12.

| Change | bw12 minimum (V) | xmsw12 mean current (µA) |
|---|---|---|
| None | −0.548 | 200 |
| Gates fed from their drivers through 100 kΩ of rhigh | −0.563 | 147 |
| As above, with an NMOS from each gate to its port, gate on vss | −0.568 | 122 |
| xmsw12 and xmsw13 at half width | −0.540 | 114 |

The swing hardly moves with the gate's capacitance, so it is the strip's own induced voltage and not a resonance at the port. A gate that follows its drain turns on from the source side instead, and a narrower gate conducts less only in proportion to its width while its on-resistance breaks the tenth of the strip loop. No termination at the core lifts an open port without closing the strip, and the core was left as it was.

## 4. Fix

The strip's return end has to sit on a reference above ground, shared with the pass gates' sources, so that an open port swings around that reference. A scratch ring with the fourteen return ends on a new port sret, and a core with its pass-gate sources on sret, held at vdd/3 by a divider of rhigh with a 2 pF cap_cmim to vss and gates 1.5 times as wide, gave the figures below for band 0 (2 ns scratch transients).

| Corner | Worst port minimum (V) | Worst gate mean current (µA) | Band 0 at code 0 (GHz) |
|---|---|---|---|
| slow | −0.249 | 0.05 | 3.566 |
| fast | −0.330 | 0.00 | 3.265 |
| fast, 125 °C | −0.282 | 1.74 | 3.331 |

The reference removes the conduction, but vdd/3 leaves the fast corner 30 mV short of −0.3 V, and the wider gates move band 0 down by 120 MHz at slow. The fix needs the port on swo_ring, written by its generator, and swo.sp joining ring and core on it; the parent's own ports do not change. It is not in the design yet.
