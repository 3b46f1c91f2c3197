# Standing-wave oscillator

## 1. Design

The oscillator (swo) is a Möbius ring of two TopMetal2 conductors (swo_ring) sustained by one cross-coupled sg13_lv inverter pair at the Möbius point (swo_core). The ring is 4.81 mm long and is loaded at the core by the pair and the capacitor banks, so that the ring current is nearly uniform along its length. A small fixed MIM capacitor on each side trims the middle band onto 4.00 GHz. Fourteen band strips on TopMetal1 lie beneath the conductors near the Möbius point. A closed strip carries the image of the ring current and lowers the ring's inductance, which raises the frequency by one band step. Fine and proportional control come from thermometer banks of sg13_lv MOS capacitor units in the core.

Each band strip is a pair of lanes, one beneath each conductor, bridged at its far end. At the Möbius point one lane ends on vss and the other on its port bwK, where the core's NMOS pass gate closes it to vss. The strip current therefore returns through its partner lane and the pass gate, and no strip current returns through ground. The ring model carries both lanes as coupled conductors with their own resistance and inductance, so every band step below includes the return path.

The strips alternate between the two halves of the ring. Within each half the seven lanes share the conductor's footprint, and the outer lanes close first. Strip lengths grow with the band number so that the steps stay roughly equal as the earlier strips take up the flux near the Möbius point.

The ring first planned was an unloaded ring of 8 to 16 mm with strips along most of each half. Lanes 2.8 µm beneath the conductors couple about 0.08 pF/mm to them, and a long strip closes through that capacitance whether its pass gate is open or not. The short, loaded ring keeps every strip at or under 0.8 mm, where the gate decides. Both earlier attempts are recorded in the failure notes on band strips closed through their own capacitance and on strips fed from the Moebius point.

## 2. Ports

The parent cell swo instantiates swo_ring and swo_core and joins them on p, n and the band wires bw0 to bw13, which stay inside. Its ports are listed below.

| Port | Direction | Description |
|---|---|---|
| p, n | inout | Tank, 4 GHz differential, common mode near vdd/2 |
| band0..band13 | in | Thermometer band code, logic 1 closes strip K and raises the frequency |
| fseg0..fseg14 | in | Fine segments of 16 units, logic 1 raises the frequency |
| funit0..funit15 | in | Single fine units, logic 1 raises the frequency |
| prop0..prop31 | in | Proportional half-units, logic 1 raises the frequency |
| osc_en | in | Logic 1 runs the oscillator |
| vdd, vss | supply | 1.2 V and ground |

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

The conductor space and the perimeter were chosen for the ring Q and the band 7 frequency, as recorded in the failure note on the ring Q once the cross-section was solved. The figures in section 7 were taken with the earlier typed ladder (28 µm space, 4.0 mm), and those of this ring at the typical corner are in section 5.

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

The strips, their lengths and their pass gates are listed below. A strip's loop resistance is that of both lanes at 27 °C from the ladder's lane values.

| Band K | Half | Lane | Length (mm) | Loop resistance (Ω) | Pass gate W (µm) | On-resistance (Ω) | Gate over loop |
|---|---|---|---|---|---|---|---|
| 0, 1 | 0, 1 | 0 (outer) | 0.115 | 1.59 | 1410 | 0.47 | 0.30 |
| 2, 3 | 0, 1 | 6 (inner) | 0.250 | 3.85 | 1290 | 0.52 | 0.14 |
| 4, 5 | 0, 1 | 1 | 0.280 | 3.56 | 990 | 0.67 | 0.19 |
| 6, 7 | 0, 1 | 5 | 0.435 | 5.93 | 830 | 0.80 | 0.13 |
| 8, 9 | 0, 1 | 2 | 0.560 | 6.88 | 720 | 0.93 | 0.14 |
| 10, 11 | 0, 1 | 4 | 0.745 | 9.44 | 570 | 1.17 | 0.12 |
| 12, 13 | 0, 1 | 3 (centre) | 0.800 | 9.84 | 460 | 1.45 | 0.15 |

The on-resistance is that of sg13_lv_nmos at a gate drive of 1.2 V (666 Ω·µm at the typical corner). Every pass gate now lies between 0.12 and 0.30 of its strip loop's resistance, above the tenth it was sized for, because the solved lanes have less resistance than the typed ones and strips 0 and 1 became shorter. The gates belong to swo_core and were not resized with the ring. The drain capacitance of these gates loads the open strips, which lowers the fine span in the lowest bands (section 7).

The oscillator bench gave the figures below with this ring (schematic, `signoff sim signoff/clockgen.toml osc --corner CORNER` with the corner named in each column). The ring_q row is judged at the typical corner only.

| Figure | Limit or budget | typ | slow | fast |
|---|---|---|---|---|
| ring_q | 10 to 12 (typ) | 11.51 | 8.48 | 15.57 |
| cover_min_ghz | ≤ 3.90 GHz | 3.7270 | 3.8454 | 3.5105 |
| cover_max_ghz | ≥ 4.10 GHz | 4.3585 | 4.4616 | 4.1445 |
| overlap_min_pct | ≥ 25 % | 56.2 | 52.5 | 55.8 |
| band_step_min_pct | ≥ 1.0 % | 0.57 | 0.53 | 0.62 |
| band_step_max_pct | ≤ 1.4 % | 1.29 | 1.23 | 1.36 |
| span_over_step_min | ≥ 1.5 | 1.84 | 1.56 | 1.85 |
| fine_span_mhz | smallest of the bands | 96.8 | 80.8 | 98.9 |
| preset_2500fs_ghz | 4.00 GHz (typ) | 4.0025 | 4.1099 | 3.7785 |
| fine_unit_mhz | 0.35 to 0.45 MHz | 0.467 | 0.438 | 0.459 |
| lossiest_band | wire count | 12 | 14 | 12 |
| loop_gain_lossiest | ≥ 2.5 (slow) | 7.30 | 3.61 | 14.97 |
| swing_min_v | ≥ 0.8 V (slow) | 1.304 | 1.162 | 1.436 |
| power_core_mw | about 10 mW | 12.04 | 9.62 | 16.85 |

Every row of the specification that the bench prints is met at all three corners. The smallest band steps (wire counts 0 to 2 and 12 to 14) lie under the 1.0 % budget line at every corner, and the fine unit stays above 0.45 MHz at typ and fast.

An open strip's port is tied to vss at DC through its own lanes, so it swings around ground with the voltage induced around the strip loop. Its pass gate, held at 0 V by its driver, follows about 0.45 of that swing through its drain overlap, and it turns on from the drain side in one half cycle and from the source side in the other. The open ports must stay above −0.3 V so that no open gate turns on or forward-biases its drain. The schematic misses that in wire counts 0 to 11 in every run, with ports down to −0.659 V at fast and single gates carrying up to 583 µA on average at fast and 1,163 µA at fast and 125 °C (section 7.2). The core alone cannot lift an open port, because the port's DC level is set by its strip. The fix needs the strips' return ends on a reference above ground, on a port of the ring shared with the pass gates' sources. Scratch runs of the bench with such a reference at vdd/3 kept every open port above −0.28 V in all four runs of section 7, left no conduction and widened the overlap, as the failure note on open strip ports swinging below ground records.

## 6. Core

The core's main devices are listed below. Every pass gate and bank unit has its own static driver, a kit standard-cell inverter.

| Device | Size | Reason |
|---|---|---|
| Pair NMOS, PMOS | 200/0.13 µm, 400/0.13 µm | Loop gain 2.5 or more in the lossiest band at slow, mid-rail common mode |
| Enable footer | 500/0.13 µm | Under 30 mV drop at full current |
| Fixed load | cap_cmim 9.9 × 9.9 µm (0.15 pF) on p and on n | Band 7 at 4.00 GHz with fine code 128 |
| Fine unit | sg13_lv_nmos 1.9/0.13 µm on p and on n | Overlap of the lowest bands at slow |
| Fine segment | the fine unit with m = 16 | One kit device a segment |
| Proportional unit | sg13_lv_nmos 0.9/0.13 µm on p and on n | Half a fine unit in frequency |
| Band driver | sg13g2_inv_1, then sg13g2_inv_2 | Logic 1 closes the strip, holds the gate against drain coupling |
| Segment driver | sg13g2_inv_2 | 32 unit gates |
| Unit and proportional driver | sg13g2_inv_1 | One or two unit gates |
| Enable driver | sg13g2_inv_1, then sg13g2_inv_4 | Charges the footer gate within 1 ns |
| Wire loads | 40 fF on p and n, 20 fF on each bw, 2 to 3 fF on control nets | Estimates until drawn |

A unit's gate sits on its driver and its channel on the tank. A logic 1 pulls the gate low, the channel empties, and the tank loses capacitance, so the frequency rises.

The core holds 145 sg13_lv devices, 2 MIM capacitors and 93 kit inverters (331 PSP devices in all, as before the drivers became kit cells).

## 7. Results

All figures below come from the schematic (swo_ring, swo_core, cml_div2, rx_amp and bias as written). The runs are listed below. The fourth run is the fast corner with its temperature raised to 125 °C, for the strip ports and pass gates, and its rows are not judged against the limits. CPU is the user time of the whole bench.

| Run | Command | CPU |
| --- | --- | --- |
| typ | `signoff sim signoff/clockgen.toml osc --corner typ` | 8 min 38 s |
| slow | `signoff sim signoff/clockgen.toml osc --corner slow --out build/signoff/osc_slow` | 8 min 22 s |
| fast | `signoff sim signoff/clockgen.toml osc --corner fast --out build/signoff/osc_fast` | 8 min 59 s |
| fast, 125 °C | `signoff sim signoff/clockgen.toml osc --corner fast --at temp=125 --out build/signoff/osc_fast125` | 8 min 10 s |

### 7.1 Specification rows

The rows of the specification that the oscillator bench prints are listed below. The ring_q row is judged at the typical corner only, and the ring's Q at the other corners is shown for the start-up budget.

| Figure | Limit | typ | slow | fast | fast, 125 °C |
| --- | --- | --- | --- | --- | --- |
| cover_min_ghz | ≤ 3.90 GHz | 3.5763 | 3.6877 | 3.3694 | 3.4542 |
| cover_max_ghz | ≥ 4.10 GHz | 4.4058 | 4.4955 | 4.1932 | 4.2365 |
| overlap_min_pct | ≥ 25 % | 30.5 | 28.2 | 31.7 | 50.9 |
| ring_q | 10 to 12 (typ) | 11.51 | 8.48 | 15.47 | 10.32 |

### 7.2 Budgets

The budget figures of each run are listed below. The preset frequency is band 7 at fine code 128, and the gains are taken around it at a 1.25 ps maximum step. The lossiest band is the one with the lowest loaded Q at its swing (section 7.3), and its loop gain is the pair's negative conductance over the loaded tank's conductance, small-signal at the operating point at rest. The strip figures are the worst open port and the worst open pass gate of any band.

| Figure | Budget | typ | slow | fast | fast, 125 °C |
| --- | --- | --- | --- | --- | --- |
| band_step_min_pct | ≥ 1.0 % | 1.11 | 0.99 | 1.18 | 1.12 |
| band_step_max_pct | ≤ 1.4 % | 1.79 | 1.64 | 1.86 | 1.46 |
| span_over_step_min | ≥ 1.5 | 1.32 | 1.30 | 1.37 | 1.92 |
| fine_span_mhz | smallest of the bands | 87.1 | 80.9 | 88.8 | 100.0 |
| preset_2500fs_ghz | 4.00 GHz (typ) | 3.9987 | 4.1047 | 3.7763 | 3.8301 |
| preset_1250fs_ghz | 4.00 GHz (typ) | 3.9993 | 4.1055 | 3.7764 | 3.8302 |
| fine_unit_mhz | 0.35 to 0.45 MHz | 0.471 | 0.460 | 0.460 | 0.499 |
| prop_unit_mhz | half a fine unit | 0.226 | 0.215 | 0.223 | 0.247 |
| lossiest_band | wire count | 4 | 5 | 4 | 4 |
| loop_gain_lossiest | ≥ 2.5 (slow) | 4.53 | 2.68 | 7.18 | 5.57 |
| swing_min_v | ≥ 0.8 V (slow) | 1.293 | 1.141 | 1.416 | 1.368 |
| strip_min_v | ≥ −0.3 V | −0.632 | −0.577 | −0.659 | −0.541 |
| strip_max_v | – | 0.747 | 0.687 | 0.768 | 0.670 |
| gate_leak_max_ua | no conduction | 500 | 307 | 583 | 1163 |
| power_core_mw | about 10 mW | 13.16 | 10.67 | 17.97 | 21.72 |
| CPU | 20 min | 8 min 38 s | 8 min 22 s | 8 min 59 s | 8 min 10 s |

### 7.3 Band tables

Each run has two tables, one of frequencies and start-up and one of loss and strips. Frequencies are at fine codes 0 and 255 with 16 proportional ones, at a 2.5 ps maximum step. Start-up is the time after which every cycle peak stays above 90 % of the settled swing, and growth is the settled swing over the differential offset left by the kick.

In the second table the ring Q is that of the ring alone with strips 0 to K-1 shorted at their ports, tuned by a lossless capacitance to the band's centre. The loaded Q is that of the whole oscillator at rest at code 0, at the port p to n, with the pair's negative conductance taken out, so it holds the pass gates, the banks, the pair's own loading, cml_div2 and rx_amp. The Q at swing lowers the loaded Q by the power that the open pass gates take from their strips at the settled swing of code 0. The port and gate columns are the worst open port and the worst open pass gate of the band, over both frequency windows. With 14 strips closed no port is open.

The tables below are from the typ run.

| Wire count | Code 0 (GHz) | Code 255 (GHz) | Span (MHz) | Start-up (ns) | Swing (V) | Growth |
| --- | --- | --- | --- | --- | --- | --- |
| 0 | 3.5763 | 3.6634 | 87.1 | 0.53 | 1.329 | 28 |
| 1 | 3.6313 | 3.7242 | 92.9 | 0.53 | 1.317 | 28 |
| 2 | 3.6939 | 3.7934 | 99.5 | 0.52 | 1.307 | 28 |
| 3 | 3.7437 | 3.8468 | 103.1 | 0.52 | 1.302 | 28 |
| 4 | 3.7986 | 3.9055 | 106.9 | 0.51 | 1.298 | 28 |
| 5 | 3.8446 | 3.9535 | 108.9 | 0.51 | 1.298 | 28 |
| 6 | 3.8939 | 4.0042 | 110.3 | 0.51 | 1.298 | 28 |
| 7 | 3.9406 | 4.0594 | 118.8 | 0.50 | 1.297 | 28 |
| 8 | 3.9909 | 4.1129 | 122.0 | 0.50 | 1.297 | 28 |
| 9 | 4.0348 | 4.1589 | 124.0 | 0.49 | 1.297 | 28 |
| 10 | 4.0812 | 4.2075 | 126.3 | 0.49 | 1.297 | 28 |
| 11 | 4.1284 | 4.2565 | 128.0 | 0.49 | 1.296 | 28 |
| 12 | 4.1784 | 4.3081 | 129.7 | 0.48 | 1.295 | 28 |
| 13 | 4.2250 | 4.3563 | 131.3 | 0.48 | 1.294 | 28 |
| 14 | 4.2737 | 4.4058 | 132.1 | 0.47 | 1.293 | 28 |

| Wire count | Ring Q | Loaded Q | Q at swing | Port min (V) | Port max (V) | Gate mean (µA) | Gate peak (µA) | Gate loss (µW) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 0 | 10.40 | 6.68 | 6.33 | −0.612 | 0.705 | 366.3 | 1947.2 | 407.1 |
| 1 | 9.70 | 6.11 | 5.85 | −0.632 | 0.747 | 500.4 | 2532.0 | 348.6 |
| 2 | 9.09 | 5.40 | 5.28 | −0.571 | 0.640 | 176.3 | 1071.0 | 180.0 |
| 3 | 8.75 | 5.20 | 5.11 | −0.590 | 0.670 | 236.3 | 1412.0 | 139.6 |
| 4 | 8.45 | 4.96 | 4.92 | −0.529 | 0.584 | 79.3 | 526.6 | 67.5 |
| 5 | 8.30 | 4.95 | 4.92 | −0.545 | 0.605 | 105.2 | 704.3 | 52.3 |
| 6 | 8.16 | 4.96 | 4.95 | −0.477 | 0.519 | 28.1 | 193.0 | 23.5 |
| 7 | 8.02 | 4.96 | 4.95 | −0.492 | 0.539 | 38.6 | 264.9 | 18.9 |
| 8 | 7.87 | 4.98 | 4.97 | −0.416 | 0.449 | 8.7 | 51.4 | 5.8 |
| 9 | 7.77 | 5.01 | 5.01 | −0.428 | 0.465 | 10.1 | 67.8 | 4.2 |
| 10 | 7.67 | 5.06 | 5.06 | −0.338 | 0.353 | 1.4 | 8.5 | 0.9 |
| 11 | 7.51 | 5.07 | 5.07 | −0.348 | 0.364 | 1.8 | 10.8 | 0.6 |
| 12 | 7.36 | 5.10 | 5.10 | −0.254 | 0.252 | 0.3 | 1.2 | 0.1 |
| 13 | 7.21 | 5.11 | 5.11 | −0.260 | 0.259 | 0.3 | 1.4 | 0.1 |
| 14 | 7.07 | 5.13 | 5.13 | none open | none open | – | – | – |

The tables below are from the slow run.

| Wire count | Code 0 (GHz) | Code 255 (GHz) | Span (MHz) | Start-up (ns) | Swing (V) | Growth |
| --- | --- | --- | --- | --- | --- | --- |
| 0 | 3.6877 | 3.7685 | 80.9 | 0.77 | 1.179 | 30 |
| 1 | 3.7386 | 3.8240 | 85.5 | 0.76 | 1.166 | 30 |
| 2 | 3.7990 | 3.8878 | 88.8 | 0.76 | 1.154 | 30 |
| 3 | 3.8477 | 3.9384 | 90.8 | 0.75 | 1.148 | 30 |
| 4 | 3.9027 | 4.0082 | 105.5 | 0.74 | 1.143 | 29 |
| 5 | 3.9501 | 4.0580 | 107.9 | 0.74 | 1.142 | 30 |
| 6 | 4.0012 | 4.1110 | 109.8 | 0.73 | 1.143 | 30 |
| 7 | 4.0481 | 4.1596 | 111.5 | 0.73 | 1.143 | 30 |
| 8 | 4.0987 | 4.2115 | 112.8 | 0.72 | 1.144 | 30 |
| 9 | 4.1419 | 4.2552 | 113.2 | 0.72 | 1.145 | 30 |
| 10 | 4.1878 | 4.3010 | 113.2 | 0.71 | 1.146 | 30 |
| 11 | 4.2328 | 4.3482 | 115.4 | 0.70 | 1.145 | 30 |
| 12 | 4.2804 | 4.3954 | 115.0 | 0.70 | 1.144 | 30 |
| 13 | 4.3240 | 4.4380 | 114.0 | 0.69 | 1.143 | 30 |
| 14 | 4.3695 | 4.4955 | 125.9 | 0.69 | 1.141 | 30 |

| Wire count | Ring Q | Loaded Q | Q at swing | Port min (V) | Port max (V) | Gate mean (µA) | Gate peak (µA) | Gate loss (µW) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 0 | 7.89 | 5.93 | 5.69 | −0.556 | 0.652 | 245.1 | 1236.9 | 278.8 |
| 1 | 7.45 | 5.39 | 5.22 | −0.577 | 0.687 | 307.1 | 1618.8 | 229.3 |
| 2 | 7.06 | 4.72 | 4.64 | −0.511 | 0.582 | 119.2 | 660.3 | 119.5 |
| 3 | 6.81 | 4.49 | 4.43 | −0.528 | 0.612 | 159.4 | 874.6 | 104.7 |
| 4 | 6.59 | 4.23 | 4.20 | −0.470 | 0.526 | 58.6 | 333.0 | 53.3 |
| 5 | 6.46 | 4.21 | 4.19 | −0.486 | 0.549 | 77.2 | 443.6 | 44.6 |
| 6 | 6.34 | 4.22 | 4.21 | −0.424 | 0.468 | 27.9 | 142.9 | 20.9 |
| 7 | 6.22 | 4.22 | 4.21 | −0.438 | 0.487 | 32.3 | 187.6 | 16.6 |
| 8 | 6.10 | 4.25 | 4.25 | −0.372 | 0.406 | 9.7 | 53.0 | 6.8 |
| 9 | 6.01 | 4.29 | 4.28 | −0.384 | 0.421 | 13.0 | 66.0 | 5.1 |
| 10 | 5.92 | 4.34 | 4.34 | −0.306 | 0.325 | 3.4 | 14.2 | 1.8 |
| 11 | 5.80 | 4.36 | 4.36 | −0.315 | 0.335 | 3.8 | 16.8 | 1.2 |
| 12 | 5.69 | 4.39 | 4.39 | −0.236 | 0.240 | 0.9 | 3.6 | 0.3 |
| 13 | 5.57 | 4.41 | 4.41 | −0.243 | 0.248 | 0.9 | 4.0 | 0.2 |
| 14 | 5.47 | 4.43 | 4.43 | none open | none open | – | – | – |

The tables below are from the fast run.

| Wire count | Code 0 (GHz) | Code 255 (GHz) | Span (MHz) | Start-up (ns) | Swing (V) | Growth |
| --- | --- | --- | --- | --- | --- | --- |
| 0 | 3.3694 | 3.4582 | 88.8 | 0.30 | 1.443 | 22 |
| 1 | 3.4244 | 3.5172 | 92.8 | 0.29 | 1.438 | 22 |
| 2 | 3.4855 | 3.5853 | 99.7 | 0.29 | 1.433 | 22 |
| 3 | 3.5333 | 3.6361 | 102.8 | 0.29 | 1.433 | 22 |
| 4 | 3.5852 | 3.6918 | 106.6 | 0.29 | 1.434 | 22 |
| 5 | 3.6283 | 3.7379 | 109.6 | 0.29 | 1.435 | 22 |
| 6 | 3.6742 | 3.7870 | 112.7 | 0.29 | 1.430 | 22 |
| 7 | 3.7195 | 3.8355 | 116.0 | 0.28 | 1.425 | 22 |
| 8 | 3.7683 | 3.8876 | 119.3 | 0.28 | 1.423 | 22 |
| 9 | 3.8121 | 3.9339 | 121.8 | 0.28 | 1.422 | 22 |
| 10 | 3.8584 | 3.9824 | 124.0 | 0.28 | 1.421 | 22 |
| 11 | 3.9072 | 4.0330 | 125.8 | 0.28 | 1.419 | 22 |
| 12 | 3.9586 | 4.0888 | 130.2 | 0.27 | 1.417 | 22 |
| 13 | 4.0076 | 4.1397 | 132.2 | 0.27 | 1.416 | 22 |
| 14 | 4.0587 | 4.1932 | 134.5 | 0.27 | 1.416 | 22 |

| Wire count | Ring Q | Loaded Q | Q at swing | Port min (V) | Port max (V) | Gate mean (µA) | Gate peak (µA) | Gate loss (µW) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 0 | 13.15 | 6.63 | 6.19 | −0.645 | 0.735 | 474.1 | 2792.4 | 627.5 |
| 1 | 12.17 | 6.17 | 5.83 | −0.659 | 0.768 | 583.0 | 3427.3 | 539.6 |
| 2 | 11.32 | 5.58 | 5.43 | −0.600 | 0.672 | 268.8 | 1553.0 | 262.5 |
| 3 | 10.90 | 5.43 | 5.32 | −0.612 | 0.694 | 302.9 | 1865.2 | 207.0 |
| 4 | 10.50 | 5.24 | 5.19 | −0.555 | 0.614 | 122.0 | 759.1 | 94.2 |
| 5 | 10.33 | 5.24 | 5.20 | −0.570 | 0.634 | 157.2 | 960.6 | 73.4 |
| 6 | 10.16 | 5.24 | 5.22 | −0.505 | 0.557 | 42.4 | 283.0 | 32.2 |
| 7 | 9.97 | 5.24 | 5.23 | −0.521 | 0.578 | 57.3 | 399.6 | 22.9 |
| 8 | 9.80 | 5.25 | 5.24 | −0.444 | 0.485 | 10.1 | 70.4 | 7.3 |
| 9 | 9.67 | 5.28 | 5.28 | −0.458 | 0.500 | 13.0 | 94.6 | 4.8 |
| 10 | 9.56 | 5.32 | 5.32 | −0.363 | 0.378 | 1.3 | 8.6 | 0.8 |
| 11 | 9.37 | 5.34 | 5.34 | −0.371 | 0.386 | 1.6 | 10.7 | 0.5 |
| 12 | 9.18 | 5.36 | 5.36 | −0.272 | 0.277 | 0.1 | 0.7 | 0.1 |
| 13 | 9.01 | 5.38 | 5.38 | −0.274 | 0.281 | 0.1 | 0.8 | 0.0 |
| 14 | 8.84 | 5.41 | 5.41 | none open | none open | – | – | – |

The table below is from the fast run at 125 °C, whose band frequencies lie between those of the slow and fast runs.

| Wire count | Ring Q | Loaded Q | Q at swing | Port min (V) | Port max (V) | Gate mean (µA) | Gate peak (µA) | Gate loss (µW) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 0 | 9.02 | 4.96 | 4.24 | −0.533 | 0.652 | 1138.4 | 3842.6 | 1887.5 |
| 1 | 8.45 | 4.60 | 4.04 | −0.541 | 0.670 | 1163.2 | 4150.6 | 1590.6 |
| 2 | 7.92 | 4.12 | 3.77 | −0.506 | 0.610 | 839.4 | 2935.1 | 1125.5 |
| 3 | 7.62 | 3.97 | 3.70 | −0.515 | 0.625 | 924.1 | 3191.8 | 922.4 |
| 4 | 7.33 | 3.78 | 3.60 | −0.480 | 0.570 | 589.7 | 2243.6 | 650.9 |
| 5 | 7.19 | 3.77 | 3.61 | −0.488 | 0.585 | 651.5 | 2450.8 | 545.5 |
| 6 | 7.05 | 3.76 | 3.65 | −0.447 | 0.526 | 390.0 | 1552.3 | 392.2 |
| 7 | 6.91 | 3.76 | 3.67 | −0.455 | 0.541 | 437.1 | 1716.8 | 295.4 |
| 8 | 6.78 | 3.76 | 3.70 | −0.406 | 0.471 | 222.7 | 932.3 | 180.2 |
| 9 | 6.68 | 3.78 | 3.74 | −0.411 | 0.484 | 244.5 | 1020.6 | 124.3 |
| 10 | 6.59 | 3.80 | 3.79 | −0.344 | 0.382 | 91.6 | 389.6 | 63.4 |
| 11 | 6.45 | 3.82 | 3.80 | −0.349 | 0.392 | 100.3 | 429.4 | 42.1 |
| 12 | 6.32 | 3.84 | 3.83 | −0.269 | 0.284 | 30.7 | 118.5 | 14.4 |
| 13 | 6.20 | 3.85 | 3.85 | −0.273 | 0.290 | 33.0 | 128.4 | 8.0 |
| 14 | 6.08 | 3.87 | 3.87 | none open | none open | – | – | – |

### 7.4 Budgets missed

The largest band step (1.79 % at typ, 1.64 % at slow, 1.86 % at fast, against 1.4 %) and the fine span over the largest step (1.32, 1.30 and 1.37 against 1.5) miss their budgets. The large steps lie between the lowest bands (wire counts 0 to 2 and 3 to 4), whose strips were sized for the earlier core. The smallest step at slow (0.99 %) lies just under 1.0 %. The fine unit reads 0.471 MHz at typ against 0.35 to 0.45 MHz, after the unit was widened for the overlap at slow. The core draws 13.2 mW at typ against the budget of about 10 mW (18.0 mW at fast). The overlap row holds with 3.2 % of margin at slow.

Open strip ports fall below −0.3 V in wire counts 0 to 11 at typ, slow and fast and at the fast corner at 125 °C, down to −0.659 V at fast. The open pass gates conduct from their drain side, one gate up to 583 µA on average at fast and 1,163 µA at fast and 125 °C, and in band 0 the open gates take 0.28 mW from the tank at slow and 1.89 mW at fast and 125 °C. That lowers the Q of band 0 at swing from 5.93 to 5.69 at slow and from 4.96 to 4.24 at fast and 125 °C. The failure note on open strip ports swinging below ground gives the cause and the fix, which needs a port on the ring.

The loaded Q lies between 4.21 and 6.68 in every band at typ, slow and fast, 49 to 81 % of the ring's Q in the same band, so the core and its loads take a fifth to a half of the tank's loss. The lossiest band is now wire count 4 or 5, not 14, and the loop gain there is 2.68 at slow, 7 % above its budget of 2.5.

The preset frequency moves from 4.105 GHz at slow to 3.776 GHz at fast, mostly through the pair's capacitance, which grows with the swing (1.14 V at slow, 1.42 V at fast). Band 14 still reaches 4.193 GHz at fast, 93 MHz above the band_cover_high row.

## 8. Bench and model limits

The ring model is a two-dimensional estimate. Its R and L come from the solved cross-section at 4 GHz and are used at every frequency of a run. The mutual resistance between the ring and the lanes is carried only through the matched lane values, inductance between neighbouring segments is left out, and only the differential mode is modelled, with each conductor holding half of the loop inductance. The Metal1 shield is taken as slotted, with no eddy current, and the substrate below it adds no loss. The Moebius crossover and the lane bridges add no inductance of their own, and the core's wiring is an estimated load until the core is drawn.

The fine span depends on the band. In the lowest bands every strip is open, and the drain capacitance of the wide pass gates loads the open strip loops, so the fine bank moves a smaller share of the tank's capacitance there. The pair's capacitance grows with the swing and changes with the corner, which shifts the bands between corners more than the ring alone would.

Each transient starts from the operating point at rest. A current of 2 mA across the tank for 50 ps (60 fC) gives the differential start, because an initial condition on p and n would hold them apart through the ring's DC path, and a start with uic loses the charge state of the kit's OSDI devices (see the failure note on frequency windows inside the start-up settling). The kick source is the bench's AC probe and carries no current afterwards. The bench uses ngspice's default Newton tolerances with trapezoidal integration, and no tolerance is loosened.

The bench drives each group of static control lines from one kit inverter, which stands in for the logic's output cells, and loads the tank with cml_div2 and rx_amp with its 100 fF output load.

The loaded Q and the loop gain come from one AC run of the whole oscillator in each band, at its operating point at rest. The four pair devices' transconductances are read from the model at that point, and a quarter of their sum, the pair's negative conductance at the differential port, is added back to the oscillator's admittance. Everything else that the pair adds stays in the loaded tank. The kit's PSP model is quasi-static, so that conductance is real over the sweep. Open gates conduct only at full swing, so the bench reads each open gate's channel and drain-junction currents from the model during the transient, and charges their power to the tank's loss at the settled swing. Both readings use the schematic's instance names, which an extracted core renames. An earlier form of the bench took the ring alone as the passive part of the loop gain and counted the core's losses against the pair, which gave 3.07 at slow in band 14.
