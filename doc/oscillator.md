# Standing-wave oscillator

## 1. Design

The oscillator (swo) is a Möbius ring of two TopMetal2 conductors (swo_ring) sustained by one cross-coupled sg13_lv inverter pair at the Möbius point (swo_core). The ring is 4.81 mm long and is loaded at the core by the pair and the capacitor banks, so that the ring current is nearly uniform along its length. A fixed MIM capacitor on each side trims the middle band onto 4.00 GHz. Fourteen band strips on TopMetal1 lie beneath the conductors near the Möbius point. A closed strip carries the image of the ring current and lowers the ring's inductance, which raises the frequency by one band step. Fine and proportional control come from thermometer banks of sg13_lv MOS capacitor units in the core.

The pair draws its current from its own supply, vdd_osc, through a PMOS source mirrored 120:1 from the bias cell's ibias_osc. The swing is then set by the current and the tank's loss rather than by the rail. The PMOS wells sit on the pair's top node, so the pair's junctions and the tank's common mode, one NMOS gate-source voltage above ground, do not follow the supply.

Each band strip is a pair of lanes, one beneath each conductor, bridged at its far end. Both lane ends come out at the Möbius point on bwaK and bwbK, where a floating NMOS switch in the core closes the strip into a loop. Two kit rppd resistors hold both switch terminals at the inverse of the band. An open switch therefore rests with its terminals at vdd and its gate at 0 V, so the voltage induced around the open strip swings its terminals about vdd, its junctions stay reverse-biased and its channel stays off. A closed switch has its terminals at 0 V and its gate at vdd, so it has the whole supply as drive. No strip current returns through ground.

The strips alternate between the two halves of the ring, and within each half the outer lanes close first. Each strip has its own length, chosen for an even step, because a strip that closes beside closed strips takes a smaller share of the ring's flux.

The ring first planned was an unloaded ring of 8 to 16 mm with strips along most of each half. Lanes 2.8 µm beneath the conductors couple about 0.08 pF/mm to them, and a long strip closes through that capacitance whether its switch is open or not. The short, loaded ring keeps every strip at or under 1.3 mm, where the switch decides. Both earlier attempts are recorded in the failure notes on band strips closed through their own capacitance and on strips fed from the Moebius point.

## 2. Ports

The parent cell swo instantiates swo_ring and swo_core and joins them on p, n and the strip ends bwa0 to bwa13 and bwb0 to bwb13, which stay inside. Its ports are listed below in order.

| Port | Direction | Description |
|---|---|---|
| p, n | inout | Tank, 4 GHz differential, common mode near 0.47 V |
| band0..band13 | in | Thermometer band code, logic 1 closes strip K and raises the frequency |
| fseg0..fseg14 | in | Fine segments of 16 units, logic 1 raises the frequency |
| funit0..funit15 | in | Single fine units, logic 1 raises the frequency |
| prop0..prop31 | in | Proportional half-units, logic 1 raises the frequency |
| osc_en | in | Logic 1 runs the oscillator |
| ibias_osc | in | Current from the bias cell's ibias_osc output (about 50 µA at typ), into an NMOS diode |
| vdd_osc | supply | Supply of the pair's current source, 1.2 V, tied to vdd in every deck |
| vdd | supply | Supply of the drivers and the strip bias, 1.2 V |
| vss | supply | Ground |

Inside swo.sp the fourth supply port is named vdd_logic, because ngspice 45 replaces a node named like a parameter (vdd in every corner header) in an instance line of 100 nodes or more, and the core's instance has 112. Parents connect by position, so the name does not reach them. The core's own ports follow the same order with the strip ends after p and n.

The fine code is c_f = 16 (ones in fseg) + (ones in funit), from 0 to 255. All control inputs are logic levels. Each enters the core through its own kit standard-cell inverter, which is the logic's driver into the analog, so a deck connects the logic's outputs to these pins directly.

## 3. Ring geometry

The geometry below sets every per-unit value of the ring. It is held in model/ring_ladder.py, and `make ring` writes analog/swo_ring.sp from it, so the ladder is never edited by hand. Thicknesses, sheet resistances and dielectric heights are those of the SG13G2 typical interconnect technology file.

| Item | Value |
|---|---|
| Perimeter | 4.81 mm, 16 segments of 0.301 mm |
| Conductors | TopMetal2, 28 µm wide, 3.0 µm thick, 18 µm apart (46 µm pitch) |
| Lanes | TopMetal1, 2.59 µm wide, 2.0 µm thick, 1.64 µm apart (the kit's minimum space), seven beneath each conductor in each half |
| Lane to conductor | 2.8 µm of oxide (εr 4.1) |
| Shield | Slotted Metal1 beneath the ring, 9.73 µm below TopMetal2 and 4.93 µm below TopMetal1 |
| Sheet resistance | 11 mΩ/sq (TopMetal2), 18 mΩ/sq (TopMetal1) at 27 °C |
| Temperature coefficient | 3.9e-3 /K on resistivity (aluminium) |

The conductor space and the perimeter were chosen for the ring Q and the band 7 frequency, as recorded in the failure note on the ring Q once the cross-section was solved. The figures in section 7 are those of this ring.

## 4. Per-unit values

The resistance and inductance per unit length come from a filament solution of the cross-section at 4 GHz (model/ring_cross_section.py). Each conductor is split into filaments across its width and thickness, finer toward its faces, and the partial inductances of the filaments use the exact log-mean distance of rectangles. The system R + jωL is solved for the current split with each conductor's net current given, which yields the loop impedances of the ring and of every lane pair. The shield is slotted and is left out. The generator's mesh has 2,112 filaments, and a finer one of 3,688 moved every R, L and k by under 0.1 % and the eddy loss by under 2 %.

The generator uses these solutions as follows.

1. The ring's R and L are those with no lane beneath it.
2. An open lane pair carries no net current but its own eddy current, which adds 0.003 to 0.018 Ω/mm to each conductor over the length of the lane.
3. A closed strip is the ring and one lane pair with the lane loop shorted. The lane's self values are matched so that the ladder's coupled inductors give the solved ring impedance with that strip closed alone, because a coupled inductor cannot carry the mutual resistance of the solution.
4. Each resistance follows the resistivity scale, 1 + 3.9e-3 (T − 27 °C), to a power fitted over solutions at −40, 27 and 125 °C (0.67 for the ring, 0.94 to 0.99 for the lanes, about −0.8 for the eddy loss), and scales with ring_r.
5. Inductances and coupling factors are those at 27 °C. The solved loop inductance of the ring is 0.666 nH/mm at −40 °C and 0.676 nH/mm at 125 °C, and this change is left out because ngspice stops with a coupling to a non-existent inductor when an inductance depends on temper.

Capacitance uses the Sakurai-Tamaru line-over-plane formula with its coupled-line term (T. Sakurai and K. Tamaru, "Simple Formulas for Two- and Three-Dimensional Capacitances", IEEE Trans. Electron Devices, 1983), and scales with ring_c.

The values per mm of ring are listed below.

| Quantity | 27 °C, ring_r 1.0 | 125 °C, ring_r 1.10 | −40 °C, ring_r 0.90 |
|---|---|---|---|
| Skin depth, TopMetal2 | 1.45 µm | 1.70 µm | 1.24 µm |
| Conductor resistance (each), no lane | 0.736 Ω | 1.006 Ω | 0.540 Ω |
| Conductor resistance, DC | 0.393 Ω | 0.597 Ω | 0.261 Ω |
| Ring loop inductance | 0.670 nH | 0.670 nH | 0.670 nH |
| Line Q, ωL'/R' at 4 GHz | 11.45 | 8.37 | 15.59 |
| Lane resistance (each, matched) | 6.14 to 7.69 Ω | 9.30 to 11.48 Ω | 4.10 to 5.20 Ω |
| Lane pair loop inductance (matched) | 1.12 to 1.42 nH | same | same |
| Conductor to its lanes | 0.52 pF | 0.52 pF | 0.52 pF |
| Conductor to shield, no lane | 0.20 pF | 0.20 pF | 0.20 pF |
| Lane to shield | 0.105 pF | 0.105 pF | 0.105 pF |
| Conductor to conductor | 3.4 fF | 3.4 fF | 3.4 fF |
| Ring to lane coupling k | 0.49 (lane 6) to 0.59 (lane 2) | same | same |

Lane 0 lies under the outer edge of its conductor and lane 6 under the edge that faces the other conductor. With every lane open beneath it the solved conductor has 0.784 Ω and 0.669 nH per mm (Q 10.73). With every lane closed it has 1.211 Ω and 0.264 nH per mm, where the ladder's coupled inductors give 1.338 Ω and 0.265 nH, so a ring with many strips closed is about 10 % lossier in the ladder than in the solution.

## 5. Band strips

The strips, their lengths and their switches are listed below. A strip's loop resistance is that of both lanes at 27 °C from the ladder's lane values, and the on-resistance is that of sg13_lv_nmos at a gate drive of 1.2 V (622 Ω·µm at the typical corner, 852 Ω·µm at ss, 1.14 V and 125 °C, where the loop resistance rises by about the same factor).

| Strip K | Half | Lane | Length (mm) | Loop resistance (Ω) | Switch W (µm) | On-resistance (Ω) | Switch over loop |
|---|---|---|---|---|---|---|---|
| 0 | 0 | 0 | 0.260 | 3.58 | 2170 | 0.29 | 0.080 |
| 1 | 1 | 0 | 0.260 | 3.58 | 2170 | 0.29 | 0.080 |
| 2 | 0 | 6 | 0.485 | 7.46 | 1040 | 0.60 | 0.080 |
| 3 | 1 | 6 | 0.460 | 7.08 | 1100 | 0.56 | 0.080 |
| 4 | 0 | 1 | 0.545 | 6.93 | 1120 | 0.56 | 0.080 |
| 5 | 1 | 1 | 0.535 | 6.81 | 1140 | 0.55 | 0.080 |
| 6 | 0 | 5 | 0.750 | 10.23 | 760 | 0.82 | 0.080 |
| 7 | 1 | 5 | 0.725 | 9.89 | 790 | 0.79 | 0.080 |
| 8 | 0 | 2 | 0.850 | 10.44 | 740 | 0.84 | 0.081 |
| 9 | 1 | 2 | 0.810 | 9.95 | 780 | 0.80 | 0.080 |
| 10 | 0 | 4 | 1.050 | 13.30 | 580 | 1.07 | 0.081 |
| 11 | 1 | 4 | 1.020 | 12.92 | 600 | 1.04 | 0.080 |
| 12 | 0 | 3 | 1.275 | 15.68 | 500 | 1.24 | 0.079 |
| 13 | 1 | 3 | 1.235 | 15.19 | 510 | 1.22 | 0.080 |

Each switch is sized for an on-resistance of 0.08 of its strip loop's. An open switch loads its strip with about 0.5 fF/µm on each terminal, so the switch's off capacitance appears across the open strip in series with its loop inductance. The strip loop's ωL/R is about 2.6 for every strip, so a switch sized this way raises the open strip's current by about 13 % through that capacitance, whatever the strip's length. A switch of 1.5 pF across a strip of 0.8 mm would resonate with it near 4 GHz.

The lengths were placed in two rounds. The first round solved each length for a step of 1.2 % in a lumped model, the generated ring with the switches and a load of 2.0 pF across p and n, which reproduced the steps of the earlier core within 0.05 % per step. That placement stepped by 1.22 to 1.78 % on the schematic at typ, the first four strips 1.3 to 1.5 times the model's step and the others 1.02 to 1.14 times. The second round asked the model for 1.2 % divided by each strip's measured ratio. Both rounds are recorded in the failure note on band steps off the lumped model.

An open strip's ends carry the voltage induced around the strip loop, split between the two ends about vdd. The open switch's terminals therefore swing from about 0.8 to 1.7 V (section 7), so its drain and source junctions stay reverse-biased and its gate sits 0.8 V or more below both terminals. The top of that swing puts up to about 1.7 V across the gate oxide of an sg13_lv device, 0.5 V over its nominal supply, for the time the strip is open.

The figures of this ring with the core are in section 7.

## 6. Core

The core's main devices are listed below. Every switch and bank unit has its own static driver, a kit standard-cell inverter.

| Device | Size | Reason |
|---|---|---|
| Pair NMOS, PMOS | 200/0.13 µm, 400/0.13 µm | Loop gain 2.5 or more in the lossiest band at slow, balanced swing |
| Pair source | sg13_lv_pmos 3000/1 µm from vdd_osc | 120 times its diode, so the swing is set by current |
| Mirror | NMOS diode and 1:1 copy of 5/1 µm, PMOS diode of 25/1 µm | Low overdrive leaves the source some headroom at 1.14 V |
| Mirror gate capacitor | cap_cmim 20 × 20 µm (0.6 pF) to vdd_osc | Holds the source's gate-source voltage through supply steps |
| Enable | sg13_lv_pmos 2/0.13 µm from the mirror gate to vdd_osc | Turns the source off with osc_en low |
| Fixed load | cap_cmim 20.8 × 20.8 µm (0.65 pF) on p and on n | Band 7 at 4.00 GHz with fine code 128 |
| Band switch | sg13_lv_nmos, 500 to 2170 µm (section 5) | On-resistance 0.08 of the strip loop's |
| Sense source | 0 V in each switch's source leg | Gives a bench the channel current as a branch current, a wire in the layout |
| Strip bias | two rppd of 0.5 × 20 µm (about 10 kΩ) a strip | Holds both switch terminals at the inverse of the band, 9 µW at an open strip's swing |
| Fine unit | sg13_lv_nmos 1.75/0.13 µm on p and on n | Fine span 1.5 times the largest band step at slow |
| Fine segment | the fine unit with m = 16 | One kit device a segment |
| Proportional unit | sg13_lv_nmos 0.82/0.13 µm on p and on n | Half a fine unit in frequency |
| Band driver | sg13g2_inv_1, then sg13g2_inv_2 (inv_4 above 1200 µm) | Logic 1 closes the strip, holds the gate against drain coupling |
| Segment driver | sg13g2_inv_2 | 32 unit gates |
| Unit and proportional driver | sg13g2_inv_1 | One or two unit gates |
| Enable driver | two sg13g2_inv_1 | One small gate |
| Wire loads | 40 fF on p and n, 20 fF on each strip end, 2 to 10 fF on internal nets | Estimates until drawn |

An open switch sees its two terminals swing in antiphase, so the drain and source overlaps move its gate in opposite directions and its driver holds the gate with little ripple. A unit's gate sits on its driver and its channel on the tank. A logic 1 pulls the gate low, the channel empties, and the tank loses capacitance, so the frequency rises.

The core holds 149 sg13_lv devices, 3 MIM capacitors, 28 rppd, 14 sense sources and 93 kit inverters.

## 7. Results

All figures below come from the schematic (swo_ring, swo_core, cml_div2, rx_amp with rx_dcc, and bias as written), in runs at revision 9df6845. The runs are listed below. The bench has since reset the circuit before its second gain run too, because that run stalled at the slow, cold crossing (doc/crossings.md), and the figures were not taken again. The fourth run is the fast corner with its temperature raised to 125 °C, for the strip ports and pass gates, and its rows are not judged against the limits. CPU is the user time of the whole bench.

| Run | Command | CPU |
| --- | --- | --- |
| typ | `signoff sim signoff/clockgen.toml osc --corner typ --out build/signoff/osc_typ` | 8 min 45 s |
| slow | `signoff sim signoff/clockgen.toml osc --corner slow --out build/signoff/osc_slow` | 9 min 5 s |
| fast | `signoff sim signoff/clockgen.toml osc --corner fast --out build/signoff/osc_fast` | 9 min 29 s |
| fast, 125 °C | `signoff sim signoff/clockgen.toml osc --corner fast --at temp=125 --out build/signoff/osc_fast125` | 9 min 52 s |

### 7.1 Specification rows

The rows of the specification that the oscillator bench prints are listed below. The ring_q row is judged at the typical corner only, and the ring's Q at the other corners is shown for the start-up budget.

| Figure | Limit | typ | slow | fast | fast, 125 °C |
| --- | --- | --- | --- | --- | --- |
| cover_min_ghz | ≤ 3.90 GHz | 3.7262 | 3.8452 | 3.5095 | 3.5855 |
| cover_max_ghz | ≥ 4.10 GHz | 4.3575 | 4.4612 | 4.1430 | 4.2053 |
| overlap_min_pct | ≥ 25 % | 56.0 | 52.5 | 55.7 | 59.6 |
| ring_q | 10 to 12 (typ) | 11.51 | 8.48 | 15.57 | 10.33 |

### 7.2 Budgets

The budget figures of each run are listed below. The preset frequency is band 7 at fine code 128, and the gains are taken around it at a 1.25 ps maximum step. The lossiest band is the one with the lowest loaded Q at its swing (section 7.3), and its loop gain is the pair's negative conductance over the loaded tank's conductance, small-signal at the operating point at rest. The strip figures are the worst open port and the worst open pass gate of any band.

| Figure | Budget | typ | slow | fast | fast, 125 °C |
| --- | --- | --- | --- | --- | --- |
| band_step_min_pct | ≥ 1.0 % | 0.57 | 0.53 | 0.62 | 0.55 |
| band_step_max_pct | ≤ 1.4 % | 1.29 | 1.23 | 1.36 | 1.31 |
| span_over_step_min | ≥ 1.5 | 1.83 | 1.56 | 1.86 | 2.09 |
| fine_span_mhz | smallest of the bands | 96.7 | 80.8 | 98.6 | 108.3 |
| preset_2500fs_ghz | 4.00 GHz (typ) | 4.0015 | 4.1096 | 3.7771 | 3.8399 |
| preset_1250fs_ghz | 4.00 GHz (typ) | 4.0014 | 4.1108 | 3.7779 | 3.8403 |
| fine_unit_mhz | 0.35 to 0.45 MHz | 0.461 | 0.422 | 0.389 | 0.474 |
| prop_unit_mhz | half a fine unit | 0.221 | 0.210 | 0.223 | 0.236 |
| lossiest_band | wire count | 12 | 12 | 10 | 9 |
| loop_gain_lossiest | ≥ 2.5 (slow) | 5.11 | 3.00 | 8.15 | 6.17 |
| swing_min_v | ≥ 0.8 V (slow) | 1.304 | 1.162 | 1.435 | 1.393 |
| strip_min_v | ≥ −0.3 V | −0.537 | −0.503 | −0.559 | −0.487 |
| strip_max_v | – | 0.589 | 0.565 | 0.621 | 0.571 |
| gate_leak_max_ua | no conduction | 230 | 133 | 892 | 985 |
| power_core_mw | about 10 mW | 12.05 | 9.67 | 14.71 | 18.49 |
| CPU | 20 min | 8 min 45 s | 9 min 5 s | 9 min 29 s | 9 min 52 s |

### 7.3 Band tables

Each run has two tables, one of frequencies and start-up and one of loss and strips. Frequencies are at fine codes 0 and 255 with 16 proportional ones, at a 2.5 ps maximum step. Start-up is the time after which every cycle peak stays above 90 % of the settled swing, and growth is the settled swing over the differential offset left by the kick.

In the second table the ring Q is that of the ring alone with strips 0 to K-1 shorted at their ports, tuned by a lossless capacitance to the band's centre. The loaded Q is that of the whole oscillator at rest at code 0, at the port p to n, with the pair's negative conductance taken out, so it holds the pass gates, the banks, the pair's own loading, cml_div2 and rx_amp. The Q at swing lowers the loaded Q by the power that the open pass gates take from their strips at the settled swing of code 0. The port and gate columns are the worst open port and the worst open pass gate of the band, over both frequency windows. With 14 strips closed no port is open.

The tables below are from the typ run.

| Wire count | Code 0 (GHz) | Code 255 (GHz) | Span (MHz) | Start-up (ns) | Swing (V) | Growth |
| --- | --- | --- | --- | --- | --- | --- |
| 0 | 3.7262 | 3.8228 | 96.7 | 0.52 | 1.338 | 29 |
| 1 | 3.7489 | 3.8473 | 98.4 | 0.52 | 1.335 | 29 |
| 2 | 3.7728 | 3.8731 | 100.3 | 0.52 | 1.331 | 29 |
| 3 | 3.8023 | 3.9047 | 102.4 | 0.51 | 1.328 | 29 |
| 4 | 3.8340 | 3.9388 | 104.8 | 0.51 | 1.324 | 29 |
| 5 | 3.8676 | 3.9740 | 106.3 | 0.51 | 1.323 | 29 |
| 6 | 3.9038 | 4.0178 | 114.0 | 0.51 | 1.323 | 29 |
| 7 | 3.9441 | 4.0606 | 116.5 | 0.50 | 1.323 | 29 |
| 8 | 3.9882 | 4.1068 | 118.7 | 0.50 | 1.323 | 29 |
| 9 | 4.0372 | 4.1575 | 120.4 | 0.49 | 1.324 | 29 |
| 10 | 4.0886 | 4.2117 | 123.1 | 0.49 | 1.321 | 29 |
| 11 | 4.1337 | 4.2576 | 123.9 | 0.48 | 1.314 | 29 |
| 12 | 4.1816 | 4.3077 | 126.1 | 0.48 | 1.306 | 29 |
| 13 | 4.2055 | 4.3326 | 127.1 | 0.48 | 1.305 | 29 |
| 14 | 4.2297 | 4.3575 | 127.7 | 0.47 | 1.304 | 29 |

| Wire count | Ring Q | Loaded Q | Q at swing | Port min (V) | Port max (V) | Gate mean (µA) | Gate peak (µA) | Gate loss (µW) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 0 | 10.86 | 7.18 | 7.18 | −0.527 | 0.578 | 0.7 | 0.7 | 0.5 |
| 1 | 10.60 | 6.90 | 6.90 | −0.537 | 0.589 | 0.1 | 0.1 | 0.1 |
| 2 | 10.36 | 6.60 | 6.60 | −0.501 | 0.546 | 5.8 | 5.8 | 4.4 |
| 3 | 10.05 | 6.35 | 6.24 | −0.514 | 0.562 | 230.0 | 230.0 | 117.9 |
| 4 | 9.75 | 6.07 | 6.03 | −0.466 | 0.506 | 120.9 | 120.9 | 53.1 |
| 5 | 9.67 | 6.04 | 6.03 | −0.480 | 0.523 | 8.2 | 8.2 | 4.1 |
| 6 | 9.61 | 6.00 | 6.00 | −0.419 | 0.454 | 0.0 | 0.0 | 0.0 |
| 7 | 9.40 | 5.92 | 5.91 | −0.434 | 0.470 | 2.2 | 2.2 | 1.6 |
| 8 | 9.21 | 5.82 | 5.82 | −0.357 | 0.384 | 12.0 | 12.0 | 3.9 |
| 9 | 9.05 | 5.80 | 5.80 | −0.370 | 0.401 | 0.1 | 0.1 | 0.0 |
| 10 | 8.89 | 5.78 | 5.78 | −0.257 | 0.268 | 0.1 | 0.1 | 0.1 |
| 11 | 8.71 | 5.77 | 5.77 | −0.266 | 0.276 | 1.5 | 1.5 | 0.4 |
| 12 | 8.53 | 5.77 | 5.77 | −0.159 | 0.157 | 0.1 | 0.1 | 0.0 |
| 13 | 8.60 | 5.84 | 5.84 | −0.165 | 0.161 | 0.0 | 0.0 | 0.0 |
| 14 | 8.67 | 5.92 | 5.92 | none open | none open | – | – | – |

The tables below are from the slow run.

| Wire count | Code 0 (GHz) | Code 255 (GHz) | Span (MHz) | Start-up (ns) | Swing (V) | Growth |
| --- | --- | --- | --- | --- | --- | --- |
| 0 | 3.8452 | 3.9259 | 80.8 | 0.75 | 1.209 | 32 |
| 1 | 3.8655 | 3.9472 | 81.7 | 0.75 | 1.203 | 32 |
| 2 | 3.8871 | 3.9820 | 94.9 | 0.75 | 1.198 | 31 |
| 3 | 3.9140 | 4.0114 | 97.4 | 0.74 | 1.192 | 31 |
| 4 | 3.9432 | 4.0437 | 100.6 | 0.74 | 1.186 | 31 |
| 5 | 3.9781 | 4.0811 | 102.9 | 0.74 | 1.185 | 31 |
| 6 | 4.0162 | 4.1211 | 104.9 | 0.73 | 1.182 | 31 |
| 7 | 4.0555 | 4.1620 | 106.5 | 0.73 | 1.178 | 31 |
| 8 | 4.0985 | 4.2068 | 108.2 | 0.72 | 1.173 | 31 |
| 9 | 4.1459 | 4.2551 | 109.1 | 0.71 | 1.169 | 31 |
| 10 | 4.1975 | 4.3072 | 109.7 | 0.71 | 1.167 | 31 |
| 11 | 4.2419 | 4.3538 | 112.0 | 0.70 | 1.164 | 31 |
| 12 | 4.2890 | 4.4007 | 111.7 | 0.69 | 1.162 | 31 |
| 13 | 4.3141 | 4.4249 | 110.8 | 0.69 | 1.163 | 31 |
| 14 | 4.3397 | 4.4612 | 121.5 | 0.69 | 1.164 | 32 |

| Wire count | Ring Q | Loaded Q | Q at swing | Port min (V) | Port max (V) | Gate mean (µA) | Gate peak (µA) | Gate loss (µW) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 0 | 8.24 | 6.57 | 6.49 | −0.491 | 0.554 | 133.4 | 133.4 | 76.6 |
| 1 | 8.05 | 6.27 | 6.26 | −0.503 | 0.565 | 14.8 | 14.8 | 9.3 |
| 2 | 7.89 | 5.95 | 5.95 | −0.464 | 0.516 | 0.2 | 0.2 | 0.1 |
| 3 | 7.67 | 5.68 | 5.67 | −0.478 | 0.531 | 2.2 | 2.2 | 2.6 |
| 4 | 7.47 | 5.38 | 5.36 | −0.430 | 0.475 | 59.4 | 59.4 | 32.7 |
| 5 | 7.39 | 5.31 | 5.29 | −0.445 | 0.495 | 50.9 | 50.9 | 28.7 |
| 6 | 7.31 | 5.24 | 5.24 | −0.385 | 0.422 | 9.1 | 9.1 | 4.6 |
| 7 | 7.15 | 5.14 | 5.14 | −0.399 | 0.440 | 0.1 | 0.1 | 0.1 |
| 8 | 6.99 | 5.04 | 5.03 | −0.330 | 0.357 | 7.2 | 7.2 | 2.9 |
| 9 | 6.86 | 5.01 | 5.00 | −0.343 | 0.374 | 25.7 | 25.7 | 8.5 |
| 10 | 6.72 | 4.98 | 4.98 | −0.240 | 0.254 | 0.3 | 0.3 | 0.1 |
| 11 | 6.58 | 4.97 | 4.97 | −0.248 | 0.263 | 0.3 | 0.3 | 0.1 |
| 12 | 6.44 | 4.96 | 4.96 | −0.160 | 0.157 | 0.7 | 0.7 | 0.1 |
| 13 | 6.47 | 5.03 | 5.03 | −0.163 | 0.161 | 0.2 | 0.2 | 0.0 |
| 14 | 6.51 | 5.10 | 5.10 | none open | none open | – | – | – |

The tables below are from the fast run.

| Wire count | Code 0 (GHz) | Code 255 (GHz) | Span (MHz) | Start-up (ns) | Swing (V) | Growth |
| --- | --- | --- | --- | --- | --- | --- |
| 0 | 3.5095 | 3.6081 | 98.6 | 0.29 | 1.450 | 23 |
| 1 | 3.5320 | 3.6324 | 100.5 | 0.29 | 1.448 | 23 |
| 2 | 3.5556 | 3.6580 | 102.4 | 0.29 | 1.445 | 23 |
| 3 | 3.5849 | 3.6899 | 105.0 | 0.29 | 1.443 | 23 |
| 4 | 3.6163 | 3.7236 | 107.3 | 0.29 | 1.440 | 23 |
| 5 | 3.6480 | 3.7575 | 109.5 | 0.29 | 1.439 | 23 |
| 6 | 3.6816 | 3.7936 | 112.0 | 0.28 | 1.438 | 23 |
| 7 | 3.7209 | 3.8355 | 114.6 | 0.28 | 1.435 | 23 |
| 8 | 3.7631 | 3.8804 | 117.3 | 0.28 | 1.436 | 23 |
| 9 | 3.8116 | 3.9313 | 119.6 | 0.28 | 1.437 | 23 |
| 10 | 3.8630 | 3.9856 | 122.6 | 0.28 | 1.436 | 23 |
| 11 | 3.9111 | 4.0356 | 124.5 | 0.27 | 1.436 | 23 |
| 12 | 3.9619 | 4.0910 | 129.1 | 0.27 | 1.437 | 23 |
| 13 | 3.9862 | 4.1168 | 130.6 | 0.27 | 1.438 | 23 |
| 14 | 4.0108 | 4.1430 | 132.2 | 0.27 | 1.440 | 23 |

| Wire count | Ring Q | Loaded Q | Q at swing | Port min (V) | Port max (V) | Gate mean (µA) | Gate peak (µA) | Gate loss (µW) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 0 | 13.82 | 6.96 | 6.86 | −0.553 | 0.609 | 228.8 | 228.8 | 115.6 |
| 1 | 13.50 | 6.76 | 6.40 | −0.559 | 0.621 | 892.2 | 892.2 | 463.5 |
| 2 | 13.19 | 6.54 | 6.48 | −0.528 | 0.582 | 186.0 | 186.0 | 82.9 |
| 3 | 12.78 | 6.36 | 6.36 | −0.535 | 0.592 | 2.9 | 2.9 | 1.4 |
| 4 | 12.39 | 6.15 | 6.15 | −0.483 | 0.525 | 0.0 | 0.0 | 0.0 |
| 5 | 12.30 | 6.15 | 6.14 | −0.494 | 0.539 | 1.8 | 1.8 | 1.4 |
| 6 | 12.25 | 6.13 | 6.12 | −0.435 | 0.474 | 50.9 | 50.9 | 19.7 |
| 7 | 12.00 | 6.08 | 6.08 | −0.449 | 0.486 | 2.5 | 2.5 | 0.8 |
| 8 | 11.76 | 6.01 | 6.01 | −0.372 | 0.404 | 0.0 | 0.0 | 0.0 |
| 9 | 11.57 | 6.01 | 6.01 | −0.380 | 0.419 | 2.5 | 2.5 | 0.7 |
| 10 | 11.40 | 6.00 | 6.00 | −0.268 | 0.281 | 0.5 | 0.5 | 0.2 |
| 11 | 11.18 | 6.01 | 6.01 | −0.278 | 0.288 | 0.0 | 0.0 | 0.0 |
| 12 | 10.98 | 6.01 | 6.01 | −0.159 | 0.168 | 0.0 | 0.0 | 0.0 |
| 13 | 11.08 | 6.08 | 6.08 | −0.169 | 0.176 | 0.0 | 0.0 | 0.0 |
| 14 | 11.18 | 6.16 | 6.16 | none open | none open | – | – | – |

The table below is from the fast run at 125 °C, whose band frequencies lie between those of the slow and fast runs.

| Wire count | Ring Q | Loaded Q | Q at swing | Port min (V) | Port max (V) | Gate mean (µA) | Gate peak (µA) | Gate loss (µW) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 0 | 9.40 | 5.17 | 4.92 | −0.482 | 0.565 | 803.8 | 803.8 | 525.5 |
| 1 | 9.16 | 4.99 | 4.94 | −0.487 | 0.571 | 184.8 | 184.8 | 114.2 |
| 2 | 8.94 | 4.81 | 4.81 | −0.465 | 0.543 | 5.0 | 5.0 | 4.0 |
| 3 | 8.67 | 4.65 | 4.61 | −0.471 | 0.553 | 83.0 | 83.0 | 75.8 |
| 4 | 8.41 | 4.47 | 4.23 | −0.440 | 0.513 | 984.8 | 984.8 | 632.1 |
| 5 | 8.31 | 4.43 | 4.22 | −0.447 | 0.525 | 800.6 | 800.6 | 560.1 |
| 6 | 8.22 | 4.39 | 4.34 | −0.405 | 0.468 | 268.1 | 268.1 | 145.1 |
| 7 | 8.03 | 4.33 | 4.33 | −0.411 | 0.481 | 1.9 | 1.9 | 1.0 |
| 8 | 7.85 | 4.27 | 4.24 | −0.356 | 0.406 | 145.8 | 145.8 | 65.6 |
| 9 | 7.69 | 4.25 | 4.18 | −0.366 | 0.424 | 491.8 | 491.8 | 190.3 |
| 10 | 7.54 | 4.23 | 4.23 | −0.269 | 0.294 | 11.4 | 11.4 | 4.5 |
| 11 | 7.38 | 4.23 | 4.23 | −0.277 | 0.302 | 11.3 | 11.3 | 4.2 |
| 12 | 7.23 | 4.23 | 4.23 | −0.173 | 0.185 | 21.7 | 21.7 | 3.6 |
| 13 | 7.28 | 4.28 | 4.28 | −0.181 | 0.192 | 5.8 | 5.8 | 0.7 |
| 14 | 7.34 | 4.34 | 4.34 | none open | none open | – | – | – |

### 7.4 Budgets missed

The smallest band step misses 1.0 % in every run (0.57 % at typ, 0.53 % at slow, 0.62 % at fast), between wire counts 0 and 2 and between 12 and 14. The largest step, 1.36 % at fast, and the fine span over it, 1.56 or more, hold their budgets. The fine unit reads 0.461 MHz at typ against 0.35 to 0.45 MHz. The core draws 12.1 mW at typ against the budget of about 10 mW (14.7 mW at fast).

Open strip ports fall below −0.3 V in wire counts 0 to 9 in every run, down to −0.537 V at typ, −0.503 V at slow and −0.559 V at fast. The open pass gates conduct from their drain side, one gate up to 230 µA on average at typ, 892 µA at fast and 985 µA at fast and 125 °C, and the open gates of one band take up to 118 µW from the tank at typ and 632 µW at fast and 125 °C. That lowers the Q at swing of band 4 at fast and 125 °C from 4.47 to 4.23. The failure note on open strip ports swinging below ground gives the cause and the fix, which needs a port on the ring.

The loaded Q lies between 4.96 and 7.18 in every band at typ, slow and fast, 50 to 80 % of the ring's Q in the same band, so the core and its loads take a fifth to a half of the tank's loss. The lossiest band is wire count 12 at typ and slow and 10 at fast, and the loop gain there is 3.00 at slow against its budget of 2.5.

The preset frequency moves from 4.110 GHz at slow to 3.777 GHz at fast, mostly through the pair's capacitance, which grows with the swing (1.16 V at slow, 1.44 V at fast). Band 14 still reaches 4.143 GHz at fast, 43 MHz above the band_cover_high row.

## 8. Bench and model limits

The ring model is a two-dimensional estimate. Its R and L come from the solved cross-section at 4 GHz and are used at every frequency of a run. The mutual resistance between the ring and the lanes is carried only through the matched lane values, inductance between neighbouring segments is left out, and only the differential mode is modelled, with each conductor holding half of the loop inductance. The Metal1 shield is taken as slotted, with no eddy current, and the substrate below it adds no loss. The Moebius crossover and the lane bridges add no inductance of their own, and the core's wiring is an estimated load until the core is drawn.

The fine span grows with the band, roughly as the cube of the frequency, because a closed strip lowers the ring's inductance while the bank's capacitance step stays the same. The pair's capacitance depends on its swing, which now follows the tank's loss and the pair current, so the bands move between corners with the bias current as well as with the devices.

Each transient starts from the operating point at rest. A current of 6 mA across the tank for 50 ps (about 0.2 pC) gives the differential start, so the current-limited pair starts close to its swing, because its swing settles with the tank's envelope time of about 0.5 ns instead of clipping at once. The first frequency window opens at 1.0 ns. An initial condition on p and n would hold them apart through the ring's DC path, and a start with uic loses the charge state of the kit's OSDI devices (see the failure note on frequency windows inside the start-up settling). The kick source is the bench's AC probe and carries no current afterwards. The bench uses ngspice's default Newton tolerances with trapezoidal integration, and no tolerance is loosened.

The pushing runs repeat the 2.5 ps preset run of band 7 at code 128 with the core's supply, the loads' supply and the logic drivers' supply all 30 mV low and then 30 mV high, and the pushing is the difference of the two frequencies over 60 mV. The bias cell moves with the loads' supply, so its current's dependence on the supply is part of the figure.

The bench drives each group of static control lines from one kit inverter, which stands in for the logic's output cells, and loads the tank with cml_div2 and rx_amp with its 100 fF output load.

The loaded Q and the loop gain come from one AC run of the whole oscillator in each band, at its operating point at rest. The four pair devices' transconductances are read from the model at that point, and a quarter of their sum, the pair's negative conductance at the differential port, is added back to the oscillator's admittance. Everything else that the pair adds stays in the loaded tank. The kit's PSP model is quasi-static, so that conductance is real over the sweep.

An open switch's channel current is read from the 0 V sense source in its source leg, as a branch current, together with the voltage at that terminal. That leg carries about 6 mA peak of displacement current into the switch's junction and overlap capacitance. Over whole cycles of the terminal's voltage, with both ends of the window interpolated onto its zero crossings, a current into any capacitance from the terminal to a fixed node carries no mean power against that voltage, so the figure is the rms of the current's in-phase part plus the magnitude of its mean. The power that the open switches take is charged to the tank's loss at the settled swing of code 0. On the schematic this figure reads 1 to 2.4 µA where the channel, held 0.8 V or more below both terminals, conducts far less, so it is an upper bound set by the residual of the displacement current. The earlier form read the model's channel and junction currents, which kept their operating-point values through the transient (mean equal to peak in every band). The sense sources and the model's pair transconductances use the schematic's instance names, which an extracted core renames. An earlier form of the bench took the ring alone as the passive part of the loop gain and counted the core's losses against the pair, which gave 3.61 at slow in band 14 on the first generated ring.
