# Standing-wave oscillator

## 1. Design

The oscillator (swo) is a Möbius ring of two TopMetal2 conductors (swo_ring) sustained by one cross-coupled sg13_lv inverter pair at the Möbius point (swo_core). The ring is 4.81 mm long and is loaded at the core by the pair and the capacitor banks, so that the ring current is nearly uniform along its length. A fixed MIM capacitor on each side trims the middle band onto 4.00 GHz. Fourteen band strips on TopMetal1 lie beneath the conductors near the Möbius point. A closed strip carries the image of the ring current and lowers the ring's inductance, which raises the frequency by one band step. Fine and proportional control come from thermometer banks of sg13_lv MOS capacitor units in the core.

The pair draws its current from its own supply, vdd_osc, through a PMOS source mirrored about 120:1 from the bias cell's ibias_osc, whose NMOS mirror takes that current through an RC low-pass. The swing is then set by the current and the tank's loss rather than by the rail. The PMOS wells sit on the pair's top node, so the pair's junctions and the tank's common mode, one NMOS gate-source voltage above ground, do not follow the supply.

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
| ibias_osc | in | Current from the bias cell's ibias_osc output (about 50 µA at typ), into an NMOS diode whose copy sits behind an RC low-pass; the source settles within 1 % 4.4 µs after the bias cell's bias_en rises (hand deck, typ), so bias_en must rise at least 5 µs before the reset release |
| vdd_osc | supply | Supply of the pair's current source, 1.2 V, tied to vdd in every deck |
| vdd | supply | Supply of the drivers and the strip bias, 1.2 V |
| vss | supply | Ground |

Inside swo.sp the port vdd is named vdd_logic, because ngspice 45 replaces a node named like a parameter (vdd in every corner header) in an instance line of 100 nodes or more, and the core's instance has 112. Parents connect by position, so the name does not reach them. The core's own ports follow the same order with the strip ends after p and n.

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

An open strip's ends carry the voltage induced around the strip loop, split between the two ends about vdd. The open switch's terminals therefore swing between 0.85 and 1.63 V in the three runs of section 7, so its drain and source junctions stay reverse-biased and its gate sits 0.8 V or more below both terminals. The top of that swing puts up to 1.63 V across the gate oxide of an sg13_lv device (fast corner), 0.43 V over its nominal supply, for the time the strip is open.

The figures of this ring with the core are in section 7.

## 6. Core

The core's main devices are listed below. Every switch and bank unit has its own static driver, a kit standard-cell inverter.

| Device | Size | Reason |
|---|---|---|
| Pair NMOS, PMOS | 200/0.13 µm, 400/0.13 µm | Balanced swing, and no wider, because a wider pair lowered the tank resistance and the source's headroom (section 7.4) |
| Pair source | sg13_lv_pmos 3000/1 µm from vdd_osc | Twice its diode, so the swing is set by current |
| Mirror | NMOS diode of 7/4 µm and a copy of 64 such fingers, PMOS diode of 1500/1 µm | The PMOS diode's 3 mA holds the source's 30 pF gate with a time constant near 1 ns, so the start of the oscillation no longer moves the frequency for tens of nanoseconds (doc/notes/loop-tank-creep.md); the long NMOS devices keep their relative flicker low |
| Mirror filter | rppd 0.5 × 100 µm (about 50 kΩ) into the NMOS mirror's gate | A low-pass near 200 kHz with that gate, so the bias cell's noise does not reach the tank's common mode (doc/notes/osc-common-mode-flicker.md); the source settles within 1 % 4.4 µs after bias_en |
| Mirror gate capacitor | cap_cmim 20 × 20 µm (0.6 pF) to vdd_osc | Holds the source's gate-source voltage through supply steps |
| Footer | sg13_lv_nmos 500/0.13 µm under the pair | Starts and stops the oscillator within a nanosecond, under 30 mV at full current |
| Fixed load | cap_cmim 20.8 × 20.8 µm (0.65 pF) on p and on n | Band 7 at 4.00 GHz with fine code 128 |
| Band switch | sg13_lv_nmos, 500 to 2170 µm (section 5) | On-resistance 0.08 of the strip loop's |
| Sense source | 0 V in each switch's source leg | Gives a bench the channel current as a branch current, a wire in the layout |
| Strip bias | two rppd of 0.5 × 20 µm (about 10 kΩ) a strip | Holds both switch terminals at the inverse of the band, 9 µW at an open strip's swing |
| Strip pull-down | two sg13_lv_nmos 4/0.13 µm a strip, on the switch's gate | Brings a closing switch's terminals to vss within about 5 ns of the code (doc/notes/osc-band-switch-settling.md) |
| Fine unit | sg13_lv_nmos 1.75/0.13 µm on p and on n | Fine span 1.5 times the largest band step at slow |
| Fine segment | the fine unit with m = 16 | One kit device a segment |
| Proportional unit | sg13_lv_nmos 0.82/0.13 µm on p and on n | Half a fine unit in frequency |
| Band driver | sg13g2_inv_1, then sg13g2_inv_2 (inv_4 above 1200 µm) | Logic 1 closes the strip, holds the gate against drain coupling |
| Segment driver | sg13g2_inv_2 | 32 unit gates |
| Unit and proportional driver | sg13g2_inv_1 | One or two unit gates |
| Enable driver | sg13g2_inv_1, then sg13g2_inv_4 | Charges the footer gate within 1 ns |
| Wire loads | 40 fF on p and n, 20 fF on each strip end, 2 to 10 fF on internal nets | Estimates until drawn |

An open switch sees its two terminals swing in antiphase, so the drain and source overlaps move its gate in opposite directions and its driver holds the gate with little ripple. A unit's gate sits on its driver and its channel on the tank. A logic 1 pulls the gate low, the channel empties, and the tank loses capacitance, so the frequency rises.

The source stays biased while the oscillator is disabled and the footer starts it, since its filtered mirror settles in microseconds after bias_en. The first form switched the source's gate instead, and the loop decks' oscillator then never started (doc/notes/osc-enable-time.md).

The core holds 177 sg13_lv devices, 3 MIM capacitors, 29 rppd, 14 sense sources and 93 kit inverters.

## 7. Results

All figures below come from the schematic (swo_ring, swo_core, cml_div2, rx_amp with rx_dcc, and bias as written), in the runs listed below, made on revision 6502875, whose circuits and oscillator bench are those of this revision. They ran beside other benches on a shared machine, so wall time is not given. The tables of sections 7.1 to 7.3 were printed from the three run folders by `python3 benches/osc_tables.py FOLDER_TYP FOLDER_SLOW FOLDER_FAST`.

| Run | Command |
| --- | --- |
| typ | `signoff sim signoff/clockgen.toml osc --corner typ --out /tmp/runs/osc-typ-v4` |
| slow | `signoff sim signoff/clockgen.toml osc --corner slow --out /tmp/runs/osc-slow-v4` |
| fast | `signoff sim signoff/clockgen.toml osc --corner fast --out /tmp/runs/osc-fast-v4` |

### 7.1 Specification rows

The rows of the specification that the oscillator bench prints are listed below. The ring_q row is judged at the typical corner only, and the ring's Q at the other corners is shown for the start-up budget.

| Figure | Limit | typ | slow | fast |
| --- | --- | --- | --- | --- |
| cover_min_ghz | ≤ 3.90 GHz | 3.6326 | 3.6832 | 3.5583 |
| cover_max_ghz | ≥ 4.10 GHz | 4.4671 | 4.4094 | 4.4435 |
| overlap_min_pct | ≥ 25 % | 54.3 | 52.6 | 52.6 |
| ring_q | 10 to 12 (typ) | 11.08 | 8.17 | 14.96 |

### 7.2 Budgets

The budget figures of each run are listed below. The preset frequency is band 7 at fine code 128, and the gains are taken around it at a 1.25 ps maximum step. The lossiest band is the one with the lowest loaded Q at its swing (section 7.3), and its loop gain is the pair's negative conductance over the loaded tank's conductance, small-signal at the operating point at rest. The strip figures are the worst open strip end and the worst open switch of any band. Pushing is the change of the preset frequency over a supply 30 mV low and 30 mV high (section 8).

| Figure | Budget | typ | slow | fast |
| --- | --- | --- | --- | --- |
| band_step_min_pct | ≥ 1.0 % (typ) | 1.12 | 0.87 | 1.18 |
| band_step_max_pct | ≤ 1.4 % (typ) | 1.37 | 1.31 | 1.60 |
| span_over_step_min | ≥ 1.5 | 1.98 | 1.72 | 1.98 |
| fine_span_mhz | smallest of the bands | 106.7 | 88.2 | 116.2 |
| preset_2500fs_ghz | 4.00 GHz (typ) | 4.0206 | 4.0115 | 3.9713 |
| preset_1250fs_ghz | 4.00 GHz (typ) | 4.0214 | 4.0124 | 3.9720 |
| fine_unit_mhz | 0.35 to 0.45 MHz | 0.671 | 0.522 | 0.582 |
| prop_unit_mhz | half a fine unit | 0.295 | 0.248 | 0.226 |
| lossiest_band | wire count | 14 | 14 | 14 |
| loop_gain_lossiest | ≥ 2.5 (slow) | 2.86 | 1.72 | 4.26 |
| swing_min_v | ≥ 0.8 V (slow) | 0.945 | 0.827 | 1.004 |
| strip_min_v | ≥ −0.3 V | 0.884 | 0.846 | 0.937 |
| strip_max_v | – | 1.529 | 1.429 | 1.627 |
| gate_current_max_ua | ≤ 10 µA | 2.33 | 2.18 | 2.85 |
| push_low_ghz | supply 30 mV low | 4.0300 | 4.0201 | 3.9801 |
| push_high_ghz | supply 30 mV high | 4.0123 | 4.0029 | 3.9630 |
| pushing_mhz_per_v | under 300 MHz/V | -294 | -287 | -285 |
| power_core_mw | 10 mW (typ) | 11.02 | 11.12 | 11.28 |

### 7.3 Band tables

Each run has two tables, one of frequencies and start-up and one of loss and strips. Frequencies are at fine codes 0 and 255 with 16 proportional ones, at a 2.5 ps maximum step, and the step is that of the band's centre over the band below. Start-up is the time after which every cycle peak stays above 90 % of the settled swing, and growth is the settled swing over the differential offset left by the kick.

In the second table the ring Q is that of the ring alone with strips 0 to K-1 shorted across their ends, tuned by a lossless capacitance to the band's centre. The loaded Q is that of the whole oscillator at rest at code 0, at the port p to n, with the pair's negative conductance taken out, so it holds the switches, the banks, the pair's own loading, cml_div2 and rx_amp. The Q at swing lowers the loaded Q by the power that the open switches take from their strips at the settled swing of code 0. The strip-end and switch columns are the worst open strip end and the worst open switch of the band, over both frequency windows. With 14 strips closed no strip is open.

The tables below are from the typ run.

| Wire count | Code 0 (GHz) | Code 255 (GHz) | Span (MHz) | Step (%) | Start-up (ns) | Swing (V) | Growth |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 0 | 3.6326 | 3.7393 | 106.7 | – | 0.51 | 1.109 | 3.9 |
| 1 | 3.6766 | 3.7889 | 112.3 | 1.27 | 0.51 | 1.091 | 3.8 |
| 2 | 3.7243 | 3.8433 | 119.1 | 1.37 | 0.50 | 1.070 | 3.7 |
| 3 | 3.7672 | 3.8916 | 124.4 | 1.21 | 0.50 | 1.051 | 3.7 |
| 4 | 3.8101 | 3.9419 | 131.9 | 1.22 | 0.49 | 1.031 | 3.6 |
| 5 | 3.8587 | 3.9909 | 132.2 | 1.26 | 0.49 | 1.024 | 3.6 |
| 6 | 3.9104 | 4.0467 | 136.3 | 1.37 | 0.48 | 1.017 | 3.6 |
| 7 | 3.9598 | 4.1003 | 140.5 | 1.29 | 0.48 | 1.007 | 3.6 |
| 8 | 4.0107 | 4.1559 | 145.3 | 1.32 | 0.47 | 0.997 | 3.6 |
| 9 | 4.0593 | 4.2077 | 148.4 | 1.23 | 0.47 | 0.992 | 3.6 |
| 10 | 4.1062 | 4.2537 | 147.5 | 1.12 | 0.46 | 0.987 | 3.6 |
| 11 | 4.1541 | 4.3042 | 150.1 | 1.18 | 0.46 | 0.975 | 3.5 |
| 12 | 4.2052 | 4.3583 | 153.1 | 1.24 | 0.45 | 0.964 | 3.5 |
| 13 | 4.2559 | 4.4121 | 156.2 | 1.22 | 0.45 | 0.955 | 3.5 |
| 14 | 4.3080 | 4.4671 | 159.1 | 1.24 | 0.44 | 0.945 | 3.5 |

| Wire count | Ring Q | Loaded Q | Q at swing | End min (V) | End max (V) | Switch current (µA) | Switch loss (µW) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 0 | 10.25 | 8.42 | 8.42 | 0.884 | 1.529 | 1.82 | 0.19 |
| 1 | 9.79 | 7.82 | 7.82 | 0.888 | 1.522 | 1.99 | 0.16 |
| 2 | 9.36 | 7.23 | 7.23 | 0.909 | 1.499 | 2.06 | 0.14 |
| 3 | 8.93 | 6.79 | 6.79 | 0.913 | 1.491 | 1.90 | 0.12 |
| 4 | 8.56 | 6.38 | 6.38 | 0.933 | 1.465 | 2.11 | 0.11 |
| 5 | 8.45 | 6.31 | 6.31 | 0.934 | 1.464 | 2.11 | 0.09 |
| 6 | 8.33 | 6.21 | 6.21 | 0.965 | 1.434 | 2.10 | 0.08 |
| 7 | 8.14 | 6.08 | 6.08 | 0.965 | 1.430 | 1.65 | 0.07 |
| 8 | 7.95 | 5.94 | 5.94 | 0.991 | 1.397 | 2.11 | 0.07 |
| 9 | 7.87 | 5.90 | 5.90 | 0.991 | 1.394 | 2.33 | 0.06 |
| 10 | 7.79 | 5.88 | 5.88 | 1.031 | 1.352 | 1.53 | 0.05 |
| 11 | 7.66 | 5.83 | 5.83 | 1.030 | 1.348 | 1.62 | 0.03 |
| 12 | 7.52 | 5.76 | 5.76 | 1.072 | 1.307 | 1.76 | 0.02 |
| 13 | 7.39 | 5.73 | 5.73 | 1.074 | 1.305 | 0.70 | 0.01 |
| 14 | 7.27 | 5.69 | 5.69 | none open | none open | – | – |

The tables below are from the slow run.

| Wire count | Code 0 (GHz) | Code 255 (GHz) | Span (MHz) | Step (%) | Start-up (ns) | Swing (V) | Growth |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 0 | 3.6832 | 3.7714 | 88.2 | – | 0.51 | 1.019 | 3.9 |
| 1 | 3.7174 | 3.8081 | 90.7 | 0.95 | 0.51 | 0.999 | 3.8 |
| 2 | 3.7538 | 3.8472 | 93.4 | 1.00 | 0.50 | 0.977 | 3.7 |
| 3 | 3.7858 | 3.8811 | 95.3 | 0.87 | 0.50 | 0.957 | 3.7 |
| 4 | 3.8174 | 3.9242 | 106.8 | 0.97 | 0.50 | 0.937 | 3.6 |
| 5 | 3.8640 | 3.9722 | 108.3 | 1.22 | 0.49 | 0.927 | 3.6 |
| 6 | 3.9138 | 4.0250 | 111.2 | 1.31 | 0.49 | 0.915 | 3.5 |
| 7 | 3.9577 | 4.0714 | 113.7 | 1.14 | 0.48 | 0.902 | 3.5 |
| 8 | 4.0029 | 4.1190 | 116.1 | 1.16 | 0.48 | 0.888 | 3.5 |
| 9 | 4.0495 | 4.1661 | 116.6 | 1.15 | 0.47 | 0.880 | 3.4 |
| 10 | 4.0956 | 4.2126 | 117.0 | 1.13 | 0.47 | 0.872 | 3.4 |
| 11 | 4.1402 | 4.2579 | 117.7 | 1.08 | 0.46 | 0.861 | 3.4 |
| 12 | 4.1870 | 4.3048 | 117.8 | 1.12 | 0.46 | 0.849 | 3.4 |
| 13 | 4.2336 | 4.3599 | 126.3 | 1.20 | 0.45 | 0.838 | 3.4 |
| 14 | 4.2814 | 4.4094 | 128.0 | 1.13 | 0.68 | 0.827 | 3.4 |

| Wire count | Ring Q | Loaded Q | Q at swing | End min (V) | End max (V) | Switch current (µA) | Switch loss (µW) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 0 | 7.65 | 7.08 | 7.08 | 0.846 | 1.429 | 2.02 | 0.01 |
| 1 | 7.31 | 6.54 | 6.54 | 0.851 | 1.422 | 1.47 | 0.01 |
| 2 | 7.00 | 6.02 | 6.02 | 0.870 | 1.400 | 1.45 | 0.01 |
| 3 | 6.69 | 5.63 | 5.63 | 0.878 | 1.392 | 1.57 | 0.01 |
| 4 | 6.44 | 5.28 | 5.28 | 0.894 | 1.373 | 2.18 | 0.01 |
| 5 | 6.31 | 5.17 | 5.17 | 0.895 | 1.371 | 1.71 | 0.02 |
| 6 | 6.19 | 5.04 | 5.04 | 0.921 | 1.343 | 1.63 | 0.01 |
| 7 | 6.02 | 4.90 | 4.90 | 0.924 | 1.339 | 1.67 | 0.01 |
| 8 | 5.87 | 4.76 | 4.76 | 0.949 | 1.312 | 1.84 | 0.01 |
| 9 | 5.78 | 4.71 | 4.71 | 0.951 | 1.311 | 1.90 | 0.00 |
| 10 | 5.72 | 4.68 | 4.68 | 0.986 | 1.273 | 1.69 | 0.00 |
| 11 | 5.61 | 4.63 | 4.63 | 0.987 | 1.273 | 1.46 | 0.00 |
| 12 | 5.49 | 4.56 | 4.56 | 1.022 | 1.236 | 1.54 | 0.00 |
| 13 | 5.39 | 4.52 | 4.52 | 1.023 | 1.236 | 1.17 | 0.00 |
| 14 | 5.29 | 4.48 | 4.48 | none open | none open | – | – |

The tables below are from the fast run.

| Wire count | Code 0 (GHz) | Code 255 (GHz) | Span (MHz) | Step (%) | Start-up (ns) | Swing (V) | Growth |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 0 | 3.5583 | 3.6745 | 116.2 | – | 0.51 | 1.160 | 3.8 |
| 1 | 3.6088 | 3.7328 | 123.9 | 1.50 | 0.51 | 1.141 | 3.8 |
| 2 | 3.6632 | 3.7956 | 132.4 | 1.60 | 0.50 | 1.119 | 3.7 |
| 3 | 3.7127 | 3.8523 | 139.7 | 1.42 | 0.50 | 1.098 | 3.7 |
| 4 | 3.7616 | 3.9088 | 147.2 | 1.39 | 0.49 | 1.078 | 3.6 |
| 5 | 3.8091 | 3.9514 | 142.2 | 1.18 | 0.49 | 1.072 | 3.6 |
| 6 | 3.8571 | 4.0080 | 150.9 | 1.35 | 0.48 | 1.070 | 3.6 |
| 7 | 3.9086 | 4.0655 | 157.0 | 1.39 | 0.48 | 1.060 | 3.6 |
| 8 | 3.9614 | 4.1243 | 162.9 | 1.40 | 0.47 | 1.049 | 3.6 |
| 9 | 4.0108 | 4.1776 | 166.8 | 1.27 | 0.46 | 1.044 | 3.6 |
| 10 | 4.0588 | 4.2290 | 170.2 | 1.22 | 0.46 | 1.041 | 3.6 |
| 11 | 4.1094 | 4.2770 | 167.6 | 1.19 | 0.46 | 1.038 | 3.6 |
| 12 | 4.1606 | 4.3328 | 172.2 | 1.28 | 0.45 | 1.031 | 3.6 |
| 13 | 4.2119 | 4.3848 | 173.0 | 1.22 | 0.45 | 1.015 | 3.6 |
| 14 | 4.2656 | 4.4435 | 178.0 | 1.31 | 0.44 | 1.004 | 3.6 |

| Wire count | Ring Q | Loaded Q | Q at swing | End min (V) | End max (V) | Switch current (µA) | Switch loss (µW) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 0 | 13.56 | 9.68 | 9.68 | 0.937 | 1.627 | 2.59 | 1.07 |
| 1 | 12.98 | 9.10 | 9.09 | 0.938 | 1.620 | 1.89 | 0.99 |
| 2 | 12.43 | 8.49 | 8.49 | 0.954 | 1.601 | 1.21 | 0.81 |
| 3 | 11.85 | 8.04 | 8.03 | 0.962 | 1.589 | 2.01 | 0.70 |
| 4 | 11.36 | 7.61 | 7.61 | 0.986 | 1.554 | 2.85 | 0.58 |
| 5 | 11.23 | 7.56 | 7.56 | 0.987 | 1.552 | 0.81 | 0.50 |
| 6 | 11.12 | 7.49 | 7.49 | 1.011 | 1.519 | 1.09 | 0.43 |
| 7 | 10.88 | 7.36 | 7.36 | 1.015 | 1.518 | 2.07 | 0.37 |
| 8 | 10.66 | 7.22 | 7.22 | 1.043 | 1.485 | 2.03 | 0.30 |
| 9 | 10.57 | 7.20 | 7.20 | 1.040 | 1.484 | 1.38 | 0.26 |
| 10 | 10.50 | 7.19 | 7.19 | 1.078 | 1.434 | 1.55 | 0.22 |
| 11 | 10.33 | 7.14 | 7.14 | 1.081 | 1.432 | 1.63 | 0.16 |
| 12 | 10.15 | 7.08 | 7.08 | 1.125 | 1.387 | 1.49 | 0.11 |
| 13 | 9.99 | 7.04 | 7.04 | 1.131 | 1.381 | 1.06 | 0.05 |
| 14 | 9.83 | 7.01 | 7.01 | none open | none open | – | – |

### 7.4 Budgets missed

The start-up loop gain in the lossiest band at slow is 1.72 against 2.5, in wire count 14, where every strip and switch is closed. The oscillator still starts in every band of the three runs, from the bench's 0.5 pC kick within 0.68 ns at slow and 0.51 ns at typ and fast. A current-limited pair has less transconductance at rest than the earlier pair, which drew 10 mA from the rail (3.00 at slow). Two attempts are recorded below, both on the core before its source mirror was filtered. The first is that design. The second widened the pair and raised the source to 140 times ibias_osc (commit ee41eb9, the same three commands with folders typ6, slow6 and fast6).

| Attempt | Pair (µm) | Source | loop_gain_lossiest, slow | pushing_mhz_per_v, typ / slow | preset_2500fs_ghz, typ | band_step_max_pct, typ |
| --- | --- | --- | --- | --- | --- | --- |
| Design of revision f6d6bfc | 200/400 | 3000/1 µm, 120:1 | 1.74 | −288 / −333 | 3.9995 | 1.37 |
| Wider pair | 320/470 | 3500/1 µm, 140:1 | 2.26 | −369 / −539 | 3.9282 | 1.54 |

The wider pair still missed the loop gain and broke the pushing, the preset and the largest step, so the design kept the narrower pair. A pair wider still would need more capacitance out of the MIM trim than the 0.65 pF it holds.

The supply pushing is −294, −287 and −285 MHz/V at typ, slow and fast, under 300 MHz/V at every corner. With the wide diode the source's gate follows vdd_osc through a low impedance, and the source sits further into saturation than with the 250/1 µm diode, which gave −413, −322 and −327 MHz/V in the sign-off run of revision 4472c04. The earlier voltage-limited pair moved about 1 GHz/V. At the crossings the pushing reaches −475 MHz/V with fast silicon at 125 °C and 1.14 V (doc/crossings.md, section 5).

The band steps are 1.12 to 1.37 % at typ, within 1.0 to 1.4 %. At slow they fall to 0.87 % between wire counts 3 and 4, and at fast they reach 1.60 % between 1 and 2, because the first four strips' steps follow the corner more than the others (failure note on band steps off the lumped model). The fine span stays at least 1.72 times the largest step at every corner.

The fine unit reads 0.671, 0.522 and 0.582 MHz at typ, slow and fast, over the 0.35 to 0.45 MHz of the plan. The proportional unit reads 0.44, 0.47 and 0.39 of the fine unit against half. The gain runs step 16 units at code 128, while the span over 255 codes (106.7 MHz at typ) averages 0.42 MHz a code, so the units move the frequency most in the middle of the range. The unit read 0.381 MHz at typ on revision f6d6bfc, before the current-limited core's later changes; which change raised it was not taken apart. A smaller unit would shrink the span, which holds the band overlap. The model takes the units as measured.

The core draws 11.0 to 11.3 mW over the three corners, over the budget of 10 mW at typ. The wide diode of the source's mirror takes 3 mA of it, about 3.6 mW, to hold the source's gate through the start (doc/notes/loop-tank-creep.md). The whole IP stays far inside the power row (doc/loop.md).

## 8. Bench and model limits

The ring model is a two-dimensional estimate. Its R and L come from the solved cross-section at 4 GHz and are used at every frequency of a run. The mutual resistance between the ring and the lanes is carried only through the matched lane values, inductance between neighbouring segments is left out, and only the differential mode is modelled, with each conductor holding half of the loop inductance. The Metal1 shield is taken as slotted, with no eddy current, and the substrate below it adds no loss. The Moebius crossover and the lane bridges add no inductance of their own, and the core's wiring is an estimated load until the core is drawn.

The fine span grows with the band, roughly as the cube of the frequency, because a closed strip lowers the ring's inductance while the bank's capacitance step stays the same. The pair's capacitance depends on its swing, which now follows the tank's loss and the pair current, so the bands move between corners with the bias current as well as with the devices.

Each transient starts from the operating point at rest. A current of 18 mA across the tank for 50 ps (about 0.5 pC) gives the differential start, so the current-limited pair starts from about a third of its swing, at the slow, cold crossing too (doc/notes/osc-slow-cold-settling.md), because its swing settles with the tank's envelope time of about 0.5 ns instead of clipping at once. The first frequency window opens at 1.0 ns. An initial condition on p and n would hold them apart through the ring's DC path, and a start with uic loses the charge state of the kit's OSDI devices (see the failure note on frequency windows inside the start-up settling). The kick source is the bench's AC probe and carries no current afterwards. The bench uses ngspice's default Newton tolerances with trapezoidal integration, and no tolerance is loosened.

The pushing runs repeat the 2.5 ps preset run of band 7 at code 128 with the core's supply, the loads' supply and the logic drivers' supply all 30 mV low and then 30 mV high, and the pushing is the difference of the two frequencies over 60 mV. The bias cell moves with the loads' supply, so its current's dependence on the supply is part of the figure.

The bench drives each group of static control lines from one kit inverter, which stands in for the logic's output cells, and loads the tank with cml_div2 and rx_amp with its 100 fF output load.

The loaded Q and the loop gain come from one AC run of the whole oscillator in each band, at its operating point at rest. The four pair devices' transconductances are read from the model at that point, and a quarter of their sum, the pair's negative conductance at the differential port, is added back to the oscillator's admittance. Everything else that the pair adds stays in the loaded tank. The kit's PSP model is quasi-static, so that conductance is real over the sweep.

An open switch's channel current is read from the 0 V sense source in its source leg, as a branch current, together with the voltage at that terminal. That leg carries about 6 mA peak of displacement current into the switch's junction and overlap capacitance. Over whole cycles of the terminal's voltage, with both ends of the window interpolated onto its zero crossings, a current into any capacitance from the terminal to a fixed node carries no mean power against that voltage, so the figure is the rms of the current's in-phase part plus the magnitude of its mean. The power that the open switches take is charged to the tank's loss at the settled swing of code 0. On the schematic this figure reads 0.5 to 2.5 µA with the gate 0.85 V or more below both terminals. It is an upper bound that holds the residual of the displacement current, and the channel's own conduction was not separated from it. The earlier form read the model's channel and junction currents, which kept their operating-point values through the transient (mean equal to peak in every band). The sense sources and the model's pair transconductances use the schematic's instance names, which an extracted core renames. An earlier form of the bench took the ring alone as the passive part of the loop gain and counted the core's losses against the pair, which gave 3.61 at slow in band 14 on the first generated ring.
