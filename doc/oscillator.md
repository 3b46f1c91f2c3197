# Standing-wave oscillator

## 1. Design

The oscillator (swo) is a Möbius ring of two TopMetal2 conductors (swo_ring) sustained by one cross-coupled sg13_lv inverter pair at the Möbius point (swo_core). The ring is 4.0 mm long and is loaded at the core by fixed MIM capacitors, so that the ring current is nearly uniform along its length. Fourteen band strips on TopMetal1 lie beneath the conductors near the Möbius point. A closed strip carries the image of the ring current and lowers the ring's inductance, which raises the frequency by one band step. Fine and proportional control come from thermometer banks of sg13_lv MOS capacitor units in the core.

Each band strip is a pair of lanes, one beneath each conductor, bridged at its far end. At the Möbius point one lane ends on vss and the other on its port bwK, where the core's NMOS pass gate closes it to vss. The strip current therefore returns through its partner lane and the pass gate, and no strip current returns through ground. The ring model carries both lanes as coupled conductors with their own resistance and inductance, so every band step below includes the return path.

The strips alternate between the two halves of the ring. Within each half the seven lanes share the conductor's footprint, and the outer lanes close first. Strip lengths grow with the band number so that the steps stay roughly equal as the earlier strips take up the flux near the Möbius point.

The ring first planned was an unloaded ring of 8 to 16 mm with strips along most of each half. Lanes 2.8 µm beneath the conductors couple about 0.08 pF/mm to them, and a long strip closes through that capacitance whether its pass gate is open or not. The short, loaded ring keeps every strip under 1.1 mm, where the gate decides. The attempts are recorded in notes/osc-strip-capacitance.md and notes/osc-strip-feed.md.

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
| 0, 1 | 0, 1 | 0 (outer) | 0.32 | 7.4 | 1140 | 0.58 |
| 2, 3 | 0, 1 | 6 (outer) | 0.35 | 8.1 | 1030 | 0.65 |
| 4, 5 | 0, 1 | 1 | 0.46 | 10.6 | 790 | 0.84 |
| 6, 7 | 0, 1 | 5 | 0.54 | 12.6 | 670 | 0.99 |
| 8, 9 | 0, 1 | 2 | 0.63 | 14.6 | 580 | 1.15 |
| 10, 11 | 0, 1 | 4 | 0.79 | 18.3 | 460 | 1.45 |
| 12, 13 | 0, 1 | 3 (centre) | 0.98 | 22.7 | 370 | 1.80 |

## 6. Core

The core's main devices are listed below. Every pass gate and bank unit has its own static driver.

| Device | Size | Reason |
|---|---|---|
| Pair NMOS, PMOS | 96/0.13 µm, 192/0.13 µm | Loop gain in the lossiest band, mid-rail common mode |
| Enable footer | 240/0.13 µm | Under 30 mV drop at full current |
| Fixed load | cap_cmim 33 × 33 µm on p and on n | Band 7 at 4.00 GHz with fine code 128 |
| Fine unit | sg13_lv_nmos 1.0/0.13 µm on p and on n | Gate on the driver, channel on the tank |
| Fine segment | the fine unit with m = 16 | One kit device a segment |
| Proportional unit | sg13_lv_nmos 0.7/0.13 µm on p and on n | Half a fine unit in frequency |
| Wire loads | 40 fF on p and n, 20 fF on each bw, 2 to 3 fF on control nets | Estimates until drawn |

A unit's gate sits on its driver and its channel on the tank. A logic 1 pulls the gate low, the channel empties, and the tank loses capacitance, so the frequency rises.

## 7. Results

@@RESULTS@@
