# osc: open strip ports swing below ground

## 1. Failure

On the typed ladder (a 4.0 mm ring with conductors 28 µm apart), with every strip open (wire count 0) at the slow corner, the open ports bw12 and bw13 swung from −0.56 to +0.65 V, and in band 1 an open port reached −0.58 V (schematic, `signoff sim signoff/clockgen.toml osc --corner slow --out build/signoff/osc_slow`). Every band up to wire count 11 left an open port below −0.3 V. The open pass gates conducted from their drain side, one gate up to 1,619 µA at its peak and 307 µA on average, and in band 0 the open gates took 279 µW from the tank. At the fast corner the ports reached −0.66 V, and at the fast corner at 125 °C (`--at temp=125`) a single gate carried 1,163 µA on average.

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

The strip's return end has to sit on a reference above ground, shared with the pass gates' sources, so that an open port swings around that reference. Scratch copies of three files of that typed ladder were run through the osc bench at typ, slow, fast and fast at 125 °C, each with its own output folder. In swo_ring the fourteen return ends, and the capacitance of those lane ends to the conductors, moved to a new port sret. In swo_core the pass-gate sources moved to sret, held at vdd/3 by a divider of rppd (about 19 and 10 kΩ, 41 µA) with a 2 pF cap_cmim to vss, with the gates' widths unchanged. swo.sp joined ring and core on sret, and the parent's own ports stayed as they are. The figures of those runs are listed below against the typed ladder as drawn.

| Run | Strips | strip_min_v | gate_leak_max_ua | overlap_min_pct | cover_min_ghz | cover_max_ghz | band_step_max_pct | span_over_step_min | loop_gain_lossiest |
|---|---|---|---|---|---|---|---|---|---|
| typ | as drawn | −0.632 | 500 | 30.5 | 3.576 | 4.406 | 1.79 | 1.32 | 4.53 |
| typ | on sret | −0.250 | 0.005 | 38.9 | 3.601 | 4.399 | 1.54 | 1.56 | 4.59 |
| slow | as drawn | −0.577 | 307 | 28.2 | 3.688 | 4.495 | 1.64 | 1.30 | 2.68 |
| slow | on sret | −0.210 | 0.022 | 40.3 | 3.725 | 4.485 | 1.39 | 1.47 | 2.72 |
| fast | as drawn | −0.659 | 583 | 31.7 | 3.369 | 4.193 | 1.86 | 1.37 | 7.18 |
| fast | on sret | −0.273 | 0.001 | 38.3 | 3.390 | 4.188 | 1.68 | 1.52 | 7.24 |
| fast, 125 °C | as drawn | −0.541 | 1,163 | 50.9 | 3.454 | 4.236 | 1.46 | 1.92 | 5.57 |
| fast, 125 °C | on sret | −0.239 | 0.645 | 50.7 | 3.460 | 4.231 | 1.32 | 1.89 | 5.63 |

Every port stays above −0.3 V, with 27 mV to spare at fast, and no open gate carries more than 0.65 µA. The conduction had been pulling the lowest bands down, so the reference also evens the band steps, while the fine spans stay within 1.6 MHz of their values as drawn. The gates' on-resistance rises about threefold, because their drive falls by the reference (5.5 Ω for xmsw12 at slow with its source at 0.38 V, against 1.87 Ω), which breaks the rule of a tenth of the strip loop but moves band 14 down by 5 to 11 MHz. Band 0 rises by 6 to 37 MHz.

Two other forms failed in scratch runs. Gates twice as wide loaded the open strips, raised their swing to −0.42 V at fast and opened a gap between the lowest bands (overlap −45.7 % at fast). A divider of rhigh (about 300 and 150 kΩ) made the fast run stall in the band deck at wire count 6 until the bench's 20 minutes ran out, although band 6 alone ran in 32 s.

The fix needs the port on swo_ring, written by its generator, and swo.sp joining ring and core on it.

## 5. Floating switches

The design took another form of the same idea. The ring now brings both lane ends of every strip to the core, and a floating NMOS closes each strip across them. Two rppd hold both switch terminals at the inverse of the band, so an open strip swings about vdd rather than about ground, and a closed switch keeps the whole supply as drive, which a reference at vdd/3 would have cost. The oscillator datasheet, section 7, gives the strip ends and switch currents of that design at typ, slow and fast.
