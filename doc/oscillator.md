# Standing-wave oscillator

## 1. Design

The oscillator (swo) is a Möbius ring of two TopMetal2 conductors (swo_ring) sustained by one cross-coupled sg13_lv inverter pair at the Möbius point (swo_core). The ring is 4.0 mm long and is loaded at the core by fixed MIM capacitors, so that the ring current is nearly uniform along its length. Fourteen band strips on TopMetal1 lie beneath the conductors near the Möbius point. A closed strip carries the image of the ring current and lowers the ring's inductance, which raises the frequency by one band step. Fine and proportional control come from thermometer banks of sg13_lv MOS capacitor units in the core.

Each band strip is a pair of lanes, one beneath each conductor, bridged at its far end. At the Möbius point one lane ends on vss and the other on its port bwK, where the core's NMOS pass gate closes it to vss. The strip current therefore returns through its partner lane and the pass gate, and no strip current returns through ground. The ring model carries both lanes as coupled conductors with their own resistance and inductance, so every band step below includes the return path.

The strips alternate between the two halves of the ring. Within each half the seven lanes share the conductor's footprint, and the outer lanes close first. Strip lengths grow with the band number so that the steps stay roughly equal as the earlier strips take up the flux near the Möbius point.

The ring first planned was an unloaded ring of 8 to 16 mm with strips along most of each half. Lanes 2.8 µm beneath the conductors couple about 0.08 pF/mm to them, and a long strip closes through that capacitance whether its pass gate is open or not. The short, loaded ring keeps every strip under 0.8 mm, where the gate decides. Both earlier attempts are recorded in the failure notes on band strips closed through their own capacitance and on strips fed from the Moebius point.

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

The fine code is c_f = 16 (ones in fseg) + (ones in funit), from 0 to 255. All control inputs are logic levels from kit standard cells, and each has its own local driver in the core.

## 3. Ring geometry

The geometry below sets every per-unit value of the ring. Thicknesses, sheet resistances and dielectric heights are those of the SG13G2 typical interconnect technology file.

| Item | Value |
|---|---|
| Perimeter | 4.0 mm, 16 segments of 0.25 mm |
| Conductors | TopMetal2, 28 µm wide, 3.0 µm thick, 28 µm apart (56 µm pitch) |
| Lanes | TopMetal1, 2.8 µm wide, 2.0 µm thick, 1.4 µm apart, seven beneath each conductor in each half |
| Lane to conductor | 2.8 µm of oxide (εr 4.1) |
| Shield | Slotted Metal1 beneath the ring, 9.73 µm below TopMetal2 and 4.93 µm below TopMetal1 |
| Sheet resistance | 11 mΩ/sq (TopMetal2), 18 mΩ/sq (TopMetal1) at 27 °C |
| Temperature coefficient | 3.9e-3 /K on resistivity (aluminium) |

## 4. Per-unit values

The derivation sits in swo_ring.sp as parameter expressions, evaluated at the corner's temperature and with its ring_r and ring_c. Resistance uses one skin depth of current on the face toward the lanes, R' = ρ / (w δ (1 − e^(−t/δ))), with δ = √(ρ / (π f µ0)) at 4 GHz. Loop inductances use geometric mean distances, L' = (µ0/π) ln(d/g), with d the 56 µm pair pitch, g = 0.2235 (w + t) for a section's own distance, and numerically integrated distances between the conductor and each lane. Capacitance uses the Sakurai-Tamaru line-over-plane formula (T. Sakurai and K. Tamaru, "Simple Formulas for Two- and Three-Dimensional Capacitances", IEEE Trans. Electron Devices, 1983).

The values per mm of ring are listed below.

| Quantity | 27 °C, ring_r 1.0 | 125 °C, ring_r 1.10 | −40 °C, ring_r 0.90 |
|---|---|---|---|
| Skin depth, TopMetal2 | 1.45 µm | 1.70 µm | 1.24 µm |
| Conductor resistance (each) | 0.93 Ω | 1.27 Ω | 0.69 Ω |
| Conductor resistance, DC | 0.39 Ω | 0.54 Ω | 0.29 Ω |
| Ring loop inductance | 0.836 nH | 0.836 nH | 0.836 nH |
| Line Q, ωL'/R' at 4 GHz | 11.3 | 8.3 | 15.2 |
| Lane resistance (each) | 11.6 Ω | 16.3 Ω | 8.4 Ω |
| Lane pair loop inductance | 1.58 nH | 1.58 nH | 1.58 nH |
| Conductor to its lanes | 0.52 pF | 0.52 pF | 0.52 pF |
| Conductor to shield, no lane | 0.20 pF | 0.20 pF | 0.20 pF |
| Lane to shield | 0.11 pF | 0.11 pF | 0.11 pF |
| Ring to lane coupling k | 0.52 (outer) to 0.65 (centre) | same | same |

Capacitances scale with ring_c (1.05 at slow, 0.95 at fast).

## 5. Band strips

The strips, their lengths and their pass gates are listed below. A strip's loop resistance is that of both lanes at 27 °C, and each pass gate stays under a tenth of it.

| Band K | Half | Lane | Length (mm) | Loop resistance (Ω) | Pass gate W (µm) | On-resistance (Ω) |
|---|---|---|---|---|---|---|
| 0, 1 | 0, 1 | 0 (outer) | 0.26 | 5.9 | 1410 | 0.47 |
| 2, 3 | 0, 1 | 6 (outer) | 0.28 | 6.5 | 1290 | 0.52 |
| 4, 5 | 0, 1 | 1 | 0.36 | 8.5 | 990 | 0.67 |
| 6, 7 | 0, 1 | 5 | 0.43 | 10.1 | 830 | 0.80 |
| 8, 9 | 0, 1 | 2 | 0.50 | 11.7 | 720 | 0.93 |
| 10, 11 | 0, 1 | 4 | 0.63 | 14.6 | 570 | 1.17 |
| 12, 13 | 0, 1 | 3 (centre) | 0.78 | 18.2 | 460 | 1.45 |

The on-resistance is that of sg13_lv_nmos at a gate drive of 1.2 V (666 Ω·µm at the typical corner). The drain capacitance of these gates loads the open strips, which lowers the fine span in the lowest bands (section 7).

## 6. Core

The core's main devices are listed below. Every pass gate and bank unit has its own static driver.

| Device | Size | Reason |
|---|---|---|
| Pair NMOS, PMOS | 112/0.13 µm, 224/0.13 µm | Loop gain in the lossiest band, mid-rail common mode |
| Enable footer | 280/0.13 µm | Under 30 mV drop at full current |
| Fixed load | cap_cmim 31.5 × 31.5 µm (1.49 pF) on p and on n | Band 7 at 4.00 GHz with fine code 128 |
| Fine unit | sg13_lv_nmos 1.3/0.13 µm on p and on n | Gate on the driver, channel on the tank |
| Fine segment | the fine unit with m = 16 | One kit device a segment |
| Proportional unit | sg13_lv_nmos 0.9/0.13 µm on p and on n | Half a fine unit in frequency |
| Wire loads | 40 fF on p and n, 20 fF on each bw, 2 to 3 fF on control nets | Estimates until drawn |

A unit's gate sits on its driver and its channel on the tank. A logic 1 pulls the gate low, the channel empties, and the tank loses capacitance, so the frequency rises.

## 7. Results

All figures below come from the schematic (swo_ring, swo_core, cml_div2, rx_amp and bias as written), run by `signoff sim signoff/clockgen.toml osc --corner CORNER` with the corner named in each column. The typical run stopped at the bench's start-up check, whose settling window then held fewer than three cycles, so its column comes from that run's waveforms measured again by the corrected bench code.

### 7.1 Specification rows

The rows of the specification that the oscillator bench prints are listed below.

| Figure | Limit | typ |
|---|---|---|
| cover_min_ghz | ≤ 3.90 GHz | 3.6287 |
| cover_max_ghz | ≥ 4.10 GHz | 4.3740 |
| overlap_min_pct | ≥ 25 % | 25.7 |
| ring_q | 10 to 12 (typ) | 11.51 |

### 7.2 Band table

The band table at the typical corner is listed below. Frequencies are at fine codes 0 and 255 with 16 proportional ones, at a 2.5 ps maximum step. Q is that of the ring alone with strips 0 to K-1 shorted at their ports, tuned by a lossless capacitance to the band's centre. Growth is the settled swing over the 0.1 V initial offset.

| Wire count | Code 0 (GHz) | Code 255 (GHz) | Span (MHz) | Q | Swing (V) | Growth |
|---|---|---|---|---|---|---|
| 0 | 3.6287 | 3.6918 | 63.1 | 10.52 | 1.251 | 20 |
| 1 | 3.6732 | 3.7449 | 71.8 | 9.79 | 1.235 | 19 |
| 2 | 3.7236 | 3.8066 | 83.1 | 9.14 | 1.217 | 19 |
| 3 | 3.7681 | 3.8553 | 87.2 | 8.79 | 1.209 | 19 |
| 4 | 3.8180 | 3.9100 | 92.0 | 8.47 | 1.201 | 19 |
| 5 | 3.8655 | 3.9567 | 91.2 | 8.33 | 1.202 | 19 |
| 6 | 3.9177 | 4.0074 | 89.7 | 8.19 | 1.203 | 19 |
| 7 | 3.9640 | 4.0535 | 89.5 | 8.03 | 1.203 | 19 |
| 8 | 4.0152 | 4.1034 | 88.2 | 7.89 | 1.204 | 19 |
| 9 | 4.0570 | 4.1458 | 88.9 | 7.77 | 1.204 | 19 |
| 10 | 4.1019 | 4.1910 | 89.2 | 7.67 | 1.206 | 19 |
| 11 | 4.1460 | 4.2361 | 90.2 | 7.51 | 1.205 | 19 |
| 12 | 4.1926 | 4.2839 | 91.3 | 7.35 | 1.203 | 19 |
| 13 | 4.2358 | 4.3278 | 91.9 | 7.20 | 1.201 | 19 |
| 14 | 4.2809 | 4.3740 | 93.1 | 7.05 | 1.199 | 19 |

### 7.3 Budgets

The budget figures at each corner are listed below. The preset frequency is band 7 at fine code 128, and the gains are taken around it at a 1.25 ps maximum step. The loop gain is the small-signal one at the operating point, in the band whose ring Q is lowest.

| Figure | Budget | typ |
|---|---|---|
| band_step_min_pct | ≥ 1.0 % | 1.03 |
| band_step_max_pct | ≤ 1.4 % | 1.51 |
| span_over_step_min | ≥ 1.5 | 1.13 |
| fine_span_mhz | smallest of the bands | 63.1 |
| preset_2500fs_ghz | 4.00 GHz (typ) | 4.0058 |
| preset_1250fs_ghz | 4.00 GHz (typ) | 4.0067 |
| fine_unit_mhz | 0.35 to 0.45 MHz | 0.671 |
| prop_unit_mhz | half a fine unit | 0.302 |
| lossiest_band | wire count | 14 |
| loop_gain_lossiest | ≥ 2.5 (slow) | 3.11 |
| swing_min_v | ≥ 0.8 V (slow) | 1.199 |
| power_core_mw | about 10 mW | 12.55 |

### 7.4 Slow corner

The run `signoff sim signoff/clockgen.toml osc --corner slow` (schematic) stopped at the bench's start-up check, because the oscillation was still growing inside the first frequency window. From its waveforms and AC data, the ring alone reaches a Q of 8.5 at 4 GHz, and the small-signal loop gain in band 14, the lossiest band, is 1.51 against the budget of 2.5. Band 14 reached 0.64 V at 2.5 ns and 0.95 V by 3.9 ns. At fine code 255 the bands reach 3.644 GHz (band 0), 3.958 GHz (band 7) and 4.268 GHz (band 14). The coverage and overlap rows are not measured at the slow corner, and the fast corner was not run.

### 7.5 Budgets missed

At the typical corner the largest band step (1.51 %), the fine span over the largest step (1.13 against 1.5), the fine unit (0.67 MHz against 0.35 to 0.45 MHz) and the core power (12.6 mW against about 10 mW) miss their budgets. The overlap row holds with 0.7 % of margin, set by the small fine span of band 0.

## 8. Model limits

The ring model is a two-dimensional estimate. Currents are taken as uniform over each cross-section, so proximity crowding toward a closed lane is left out, and only the differential mode is modelled, with each conductor holding half of the loop inductance. The Metal1 shield is taken as slotted, with no eddy current, and the substrate below it adds no loss. The Moebius crossover and the lane bridges add no inductance of their own, and the core's wiring is an estimated load until the core is drawn.

The fine span depends on the band. In the lowest bands every strip is open, and the drain capacitance of the wide pass gates loads the open strip loops, so the fine bank moves a smaller share of the tank's capacitance there.

Each transient starts from a 0.1 V differential offset (p at 0.65 V, n at 0.55 V) with every other node at zero. The supplies, the bias cell and the loads' input coupling networks settle over the first 2 ns, during which the frequency rises by about 1.5 %, so every frequency window starts at 2.0 ns. The bench's Newton tolerances are loosened (reltol 3e-3) to hold the CPU time near ten minutes a corner. The maximum step is fixed, so the trapezoidal error on frequency is unchanged.
