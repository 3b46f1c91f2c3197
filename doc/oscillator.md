# Standing-wave oscillator

## 1. Design

The oscillator (swo) is a Möbius ring of two TopMetal2 conductors (swo_ring) sustained by one cross-coupled sg13_lv inverter pair at the Möbius point (swo_core). The ring is 4.81 mm long and is loaded at the core by the pair and the capacitor banks, so that the ring current is nearly uniform along its length. A fixed MIM capacitor on each side trims the middle band onto 4.00 GHz. Fourteen band strips on TopMetal1 lie beneath the conductors near the Möbius point. A closed strip carries the image of the ring current and lowers the ring's inductance, which raises the frequency by one band step. Fine and proportional control come from thermometer banks of sg13_lv MOS capacitor units in the core, whose drivers run from vbank, a rail just under vdd (section 6.2).

The pair draws its current from its own supply, vdd_osc, through a PMOS source mirrored about 120:1 from the bias cell's ibias_osc, whose NMOS mirror takes that current through an RC low-pass. The swing is then set by the current and the tank's loss rather than by the rail. The PMOS wells sit on the pair's top node, so the pair's junctions and the tank's common mode, one NMOS gate-source voltage above ground, do not follow the supply.

Each band strip is a pair of lanes, one beneath each conductor, bridged at its far end. Both lane ends come out at the Möbius point on bwaK and bwbK, where a floating NMOS switch in the core closes the strip into a loop. Each end reaches its switch through a TopMetal1 lead, and two kit rppd resistors hold both switch terminals at the output of the strip's rest driver, a kit inverter of the band supplied from the mid-rail node vmid. An open switch therefore rests with its terminals at vmid and its gate at 0 V, so the voltage induced around the open strip swings its terminals about vmid, its junctions stay reverse-biased, its channel stays off and no terminal pair of a core device exceeds the device's rating. A closed switch has its terminals at 0 V and its gate at vdd, so it has the whole supply as drive. No strip current returns through ground.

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
| ibias_osc | in | Current from the bias cell's ibias_osc output (about 50 µA at typ), into an NMOS diode whose copy sits behind an RC low-pass. bias_en must rise at least 5 µs before the reset release, because the source settles within 1 % up to 4.70 µs after bias_en rises (section 7.7) |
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

The strips, their lengths and their switches are listed below. A strip's loop resistance is that of both lanes at 27 °C from the ladder's lane values, and the on-resistance is that of sg13_lv_nmos at a gate drive of 1.2 V (622 Ω·µm at the typical corner, 852 Ω·µm at ss, 1.14 V and 125 °C, where the loop resistance rises by about the same factor). Each finger is 5 µm wide.

| Strip K | Half | Lane | Length (mm) | Loop resistance (Ω) | Switch W (µm) | Fingers | On-resistance (Ω) | Lead, each end (mΩ) | Switch and leads over loop |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 0 | 0 | 0.260 | 3.58 | 2680 | 536 | 0.23 | 45 | 0.090 |
| 1 | 1 | 0 | 0.260 | 3.58 | 2680 | 536 | 0.23 | 45 | 0.090 |
| 2 | 0 | 6 | 0.485 | 7.46 | 1120 | 224 | 0.56 | 57 | 0.090 |
| 3 | 1 | 6 | 0.460 | 7.08 | 1200 | 240 | 0.52 | 58 | 0.090 |
| 4 | 0 | 1 | 0.545 | 6.93 | 1380 | 276 | 0.45 | 86 | 0.090 |
| 5 | 1 | 1 | 0.535 | 6.81 | 1420 | 284 | 0.44 | 86 | 0.090 |
| 6 | 0 | 5 | 0.750 | 10.23 | 890 | 178 | 0.70 | 108 | 0.089 |
| 7 | 1 | 5 | 0.725 | 9.89 | 930 | 186 | 0.67 | 108 | 0.089 |
| 8 | 0 | 2 | 0.850 | 10.44 | 930 | 186 | 0.67 | 134 | 0.090 |
| 9 | 1 | 2 | 0.810 | 9.95 | 1000 | 200 | 0.62 | 135 | 0.090 |
| 10 | 0 | 4 | 1.050 | 13.30 | 710 | 142 | 0.88 | 159 | 0.090 |
| 11 | 1 | 4 | 1.020 | 12.92 | 740 | 148 | 0.84 | 159 | 0.090 |
| 12 | 0 | 3 | 1.275 | 15.68 | 600 | 120 | 1.04 | 184 | 0.090 |
| 13 | 1 | 3 | 1.235 | 15.19 | 630 | 126 | 0.99 | 184 | 0.089 |

Each switch is sized so that its on-resistance and both of its leads add 0.09 of its strip loop's resistance, under the tenth that the plan allows. An open switch loads its strip with about 0.5 fF/µm on each terminal, so the switch's off capacitance appears across the open strip in series with its loop inductance. The strip loop's ωL/R is about 2.6 for every strip, so a switch sized this way raises the open strip's current by roughly 15 % through that capacitance, whatever the strip's length. A switch of 1.5 pF across a strip of 0.8 mm would resonate with it near 4 GHz.

### 5.1 Lead resistance

Until the core is drawn, each strip end carries an estimated lead resistance, a plain resistor in the netlist like the estimated wire capacitors. The estimate assumes a floorplan in which each half's seven switches are stacked in one column beside the Möbius point in closing order, strips 0 and 1 nearest. Each lead is TopMetal1, 20 µm wide at 21 mΩ/sq (about 7 mΩ a µm at 3 µm), and runs from the lane end to the middle of its switch's feed bar. The run grows by 25 µm from one place in the column to the next, starting at 20 µm. The feed bar is as long as the switch's fingers at a 0.51 µm pitch, and because the bar is fed at its middle and the channel draws its current evenly along it, it adds a twelfth of its length. The resistors carry aluminium's temperature coefficient of 3.9e-3 /K and no spread of the metal's thickness. The leads of each strip are listed below.

| Strip K | Run (µm) | Feed bar (µm) | Equivalent length (µm) | Resistance at 27 °C (mΩ) |
|---|---|---|---|---|
| 0 | 20 | 273 | 42.8 | 44.9 |
| 1 | 20 | 273 | 42.8 | 44.9 |
| 2 | 45 | 114 | 54.5 | 57.2 |
| 3 | 45 | 122 | 55.2 | 58.0 |
| 4 | 70 | 141 | 81.7 | 85.8 |
| 5 | 70 | 145 | 82.1 | 86.2 |
| 6 | 95 | 91 | 102.6 | 107.7 |
| 7 | 95 | 95 | 102.9 | 108.1 |
| 8 | 120 | 95 | 127.9 | 134.3 |
| 9 | 120 | 102 | 128.5 | 134.9 |
| 10 | 145 | 72 | 151.0 | 158.6 |
| 11 | 145 | 75 | 151.3 | 158.9 |
| 12 | 170 | 61 | 175.1 | 183.9 |
| 13 | 170 | 64 | 175.4 | 184.1 |

The lengths were placed in two rounds. The first round solved each length for a step of 1.2 % in a lumped model, the generated ring with the switches and a load of 2.0 pF across p and n, which reproduced the steps of the earlier core within 0.05 % per step. That placement stepped by 1.22 to 1.78 % on the schematic at typ, the first four strips 1.3 to 1.5 times the model's step and the others 1.02 to 1.14 times. The second round asked the model for 1.2 % divided by each strip's measured ratio. Both rounds are recorded in the failure note on band steps off the lumped model.

An open strip's ends carry the voltage induced around the strip loop, split between the two ends about vmid. The open switch's terminals therefore stay between 0.25 and 1.04 V in the three runs of section 7, so its drain and source junctions stay reverse-biased, its gate sits 0.25 V or more below both terminals and its gate-to-terminal voltage stays under 1.04 V. With the ends at vdd, as in the earlier core, the top of that swing reached 1.63 V at fast, over the 1.32 V rating of an sg13_lv device.

The figures of this ring with the core are in section 7.

## 6. Core

The core's main devices are listed below. Every switch and bank unit has its own static driver, a kit standard-cell inverter.

| Device | Size | Reason |
|---|---|---|
| Pair NMOS, PMOS | 200/0.13 µm, 400/0.13 µm | Balanced swing, and no wider, because a wider pair lowered the tank resistance and the source's headroom (section 7.6) |
| Pair source | sg13_lv_pmos 3000/1 µm from vdd_osc | Twice its diode, so the swing is set by current |
| Mirror | NMOS diode of 7/4 µm and a copy of 64 such fingers, PMOS diode of 1500/1 µm | The PMOS diode's 3 mA holds the source's 30 pF gate with a time constant near 1 ns, so the start of the oscillation no longer moves the frequency for tens of nanoseconds (failure note on the tank that still creeps when the closed loop starts); the long NMOS devices keep their relative flicker low |
| Mirror filter | rppd 0.5 × 100 µm (about 50 kΩ) into the NMOS mirror's gate | A low-pass near 200 kHz with that gate, so the bias cell's noise does not reach the tank's common mode (failure note on the common-mode flicker of the current-limited core). The source settles within 1 % 3.86 to 4.70 µs after bias_en (section 7.7) |
| Mirror gate capacitor | cap_cmim 20 × 20 µm (0.6 pF) to vdd_osc | Holds the source's gate-source voltage through supply steps |
| Footer | sg13_lv_nmos 500/0.13 µm under the pair | Starts and stops the oscillator within a nanosecond, under 30 mV at full current |
| Fixed load | cap_cmim 18.08 × 18.08 µm (0.49 pF) on p and on n | Band 7 at 4.00 GHz with fine code 128 |
| Band switch | sg13_lv_nmos, 600 to 2680 µm (section 5) | On-resistance and both leads 0.09 of the strip loop's |
| Lead resistance | 45 to 184 mΩ at each strip end (section 5.1) | Estimate of the TopMetal1 lead until drawn |
| Strip bias | two rppd of 0.5 × 20 µm (about 10 kΩ) a strip | Holds both switch terminals at the rest driver's output, 9 µW at an open strip's swing |
| Rest driver | sg13g2_inv_8 a strip, supplied from vmid and driven by the band | vmid when open, 0 V when closed; its PMOS has only vmid as drive, so it is wide |
| Mid-rail node | two rppd of 0.5 × 20 µm from vdd to vss (60 µA), four cap_cmim 80 × 80 µm (38 pF) on vmid | Takes the charge of an opening strip (section 6.1) |
| Strip pull-down | two sg13_lv_nmos 12/0.13 µm a strip, on the switch's gate | Brings a closing switch's terminals to vss within a few nanoseconds of the code and takes part of an opening switch's channel charge |
| Fine unit | sg13_lv_nmos 1.95/0.15 µm on p and on n | Overlap of adjacent bands at the slow, cold crossing, with its gate at vbank; longer than the minimum, because length adds span with little junction capacitance (section 7.5) |
| Fine segment | the fine unit with m = 16 | One kit device a segment |
| Proportional unit | sg13_lv_nmos 0.92/0.15 µm on p and on n | Half a fine unit in frequency |
| Bank rail | rppd 0.5 × 2 µm from vdd and 0.5 × 40 µm to vss (55 µA), cap_cmim 80 × 80 µm (9.6 pF) on vbank | Supplies the unit drivers about 5.4 % under vdd (section 6.2) |
| Gate driver | sg13g2_inv_1, then sg13g2_inv_2 (inv_4 above 1200 µm), on vdd | Logic 1 closes the strip, holds the gate against drain coupling |
| Segment driver | sg13g2_inv_2 on vbank | 32 unit gates |
| Unit and proportional driver | sg13g2_inv_1 on vbank | One or two unit gates |
| Enable driver | sg13g2_inv_1, then sg13g2_inv_4 | Charges the footer gate within 1 ns |
| Wire loads | 40 fF on p and n, 20 fF on each strip end and on vbank, 2 to 10 fF on other internal nets | Estimates until drawn |

An open switch sees its two terminals swing in antiphase, so the drain and source overlaps move its gate in opposite directions and its driver holds the gate with little ripple. A unit's gate sits on its driver and its channel on the tank. A logic 1 pulls the gate low, the channel empties, and the tank loses capacitance, so the frequency rises.

The source stays biased while the oscillator is disabled and the footer starts it, since its filtered mirror settles within 4.70 µs of bias_en (section 7.7). The first form switched the source's gate instead, and the loop decks' oscillator then never started (failure note on the current-limited core that took 200 ns to start).

The core holds 177 sg13_lv devices, 8 MIM capacitors, 33 rppd, 107 kit inverters, and 28 estimated lead resistors and 113 estimated wire capacitors that the drawn core will replace. It holds no probe element, so its schematic and a drawn core have the same nets.

### 6.1 Mid-rail rest

The rest drivers of all fourteen strips share vmid, which a divider of two 10 kΩ rppd holds at half the supply (0.60, 0.57 and 0.63 V at typ, slow and fast). A closed strip's rest driver holds its rppd pair at 0 V with its PMOS off, and an open strip's ends draw only leakage, so vmid carries no steady load. The closed strips' pull-downs hold only their own ends and never reach vmid, so the node does not sag with the wire count as a divider feeding the ends directly would. The rest driver takes the band at full swing and its gate driver stays on vdd, so both levels of the switch's gate are unchanged.

An opening strip takes charge from vmid. As its switch turns off, the switch's channel charge, about 4 pC for strip 0 by calculation, flows into both ends faster than the pull-downs on the same falling gate can take it, and the ends fall to about −0.35 V before the rppd pair raises them to vmid. The four MIM capacitors take that charge. The figures below come from scratch decks at fast (the osc bench's band deck with the oscillator disabled, the named strips opened at 2 ns, 200 ns at a 50 ps maximum step, schematic, working tree of 2026-12-22).

| Strips opened | vmid lowest (V) | Ends of strip 0 above 0 V | Ends of strip 0 above 0.3 V |
|---|---|---|---|
| 0 alone | 0.572 | 14 ns after the code | 28 ns after the code |
| 0 to 13 at once | 0.380 | about 190 ns after the code | later than 200 ns |

The ends therefore go below −0.3 V for a few nanoseconds while a switch opens, and the switch conducts until they have risen. A jump that opens every strip at once happens only in the frequency state before lock. The time for an opening or closing strip to clear its swing and for the frequency to settle is measured by the band-switching deck (section 7.8), and the sampled model's band step follows it. The first form of this rest let vmid collapse, as recorded in the failure note on opening strips that drain the mid-rail rest.

### 6.2 Bank rail

The drivers of the fine segments, the fine units and the proportional units run from vbank, which a divider of two rppd holds at about 0.946 of vdd (1.136, 1.080 and 1.191 V at typ, slow and fast, from an operating point of the divider alone in the decks build/bank/vbank/vb_CORNER.sp, schematic). The band drivers and the enable drivers stay on vdd. A unit that is on has its channel on the tank, which dips up to 75 mV below ground once a cycle at fast, so a gate at vdd put up to 1.338 V across its oxide (core before the bank rail, run build/core/fast, schematic). With the gate at vbank the units reach at most 1.190, 1.098 and 1.260 V at typ, slow and fast (section 7.4).

A unit that is on is not in strong inversion over the whole cycle, because the tank's peak comes within about 60 mV of its gate at fast. The lower gate alone took about a tenth off the fine span, and the units are wider by the same tenth to give it back. The MIM capacitor on vbank takes the charge of a switching segment, about 0.15 pC by calculation, with under 20 mV of droop, and the divider restores vbank with a time constant near 10 ns. The history is recorded in the failure note on bank units over their rating at fast.

## 7. Results

The figures of sections 7.1 to 7.6 come from the schematic (swo_ring, swo_core, cml_div2, rx_amp with rx_dcc, and bias) in the runs listed below, made on the working tree of 2026-12-23 with the core and bench of this revision. The osc bench of signoff/clockgen.toml was then the whole bench. It now runs the ring and the 30 band decks alone (`python3 benches/osc.py --bands`), which give every row it judges, and the whole bench, with the schematic, gain and pushing decks that only the budget lines read, runs outside CI as `make osc-budget` (benches/osc_budget.toml), which on commit 475e5c9 printed every figure of section 7.2 at typ, slow and fast to the digits given there (31 minutes on 8 cores). Every frequency is the mean over 10 to 12 ns of a run that holds its codes from the operating point, once the tank has settled (section 8). The figure step of these runs stopped on the rounding of the last sample's time, which this revision mends, and the bench's figure code was then run again on the same run folders with no simulation repeated. The tables of sections 7.1 to 7.3 were printed from the folders by `python3 benches/osc_tables.py FOLDER_TYP FOLDER_SLOW FOLDER_FAST`.

| Run | Command | Folder under the --out |
| --- | --- | --- |
| typ | `signoff sim signoff/clockgen.toml osc --corner typ` | spec/osc/typ |
| slow | `signoff sim signoff/clockgen.toml osc --corner slow` | spec/osc/slow |
| fast | `signoff sim signoff/clockgen.toml osc --corner fast` | spec/osc/fast |
| ss, 1.14 V, −40 °C | `signoff sim signoff/clockgen.toml osc --corner slow --at temp=-40` | spec/osc/slow_temp_-40.0 |

### 7.1 Specification rows

The rows of the specification that the oscillator bench prints, and the project's own device_voltage row, are listed below. The ring_q row is judged at the typical corner only, and the ring's Q at the other corners is shown for the start-up budget.

| Figure | Limit | typ | slow | fast |
| --- | --- | --- | --- | --- |
| cover_min_ghz | ≤ 3.90 GHz | 3.5383 | 3.5938 | 3.4480 |
| cover_max_ghz | ≥ 4.10 GHz | 4.4809 | 4.4446 | 4.4370 |
| overlap_min_pct | ≥ 25 % | 46.1 | 52.5 | 45.6 |
| ring_q | 10 to 12 (typ) | 11.08 | 8.17 | 14.96 |
| device_v_max | ≤ 1.32 V | 1.238 | 1.181 | 1.291 |

The slow, cold crossing has a band_overlap row of its own, band_overlap_cold, which a sign-off run judges with the same osc bench at that crossing. There the least overlap is 33.0 %, between wire counts 1 and 2, the coverage runs from 3.6253 to 4.5501 GHz, the smallest fine span is 97.6 MHz and device_v_max is 1.186 V.

The least overlap lies between wire counts 1 and 2 at typ, fast and the slow, cold crossing, and between wire counts 5 and 6 at slow. The overlap of every edge is listed below in percent of the larger fine span of the pair.

| Edge | 0–1 | 1–2 | 2–3 | 3–4 | 4–5 | 5–6 | 6–7 | 7–8 | 8–9 | 9–10 | 10–11 | 11–12 | 12–13 | 13–14 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| typ | 51.6 | 46.1 | 58.1 | 57.8 | 59.6 | 56.4 | 61.9 | 60.8 | 65.3 | 66.1 | 67.9 | 66.2 | 69.2 | 68.8 |
| slow | 57.6 | 53.4 | 64.9 | 64.6 | 56.3 | 52.5 | 61.8 | 60.3 | 63.2 | 63.3 | 67.2 | 65.4 | 68.4 | 67.8 |
| fast | 50.4 | 45.6 | 56.6 | 57.1 | 64.0 | 61.3 | 63.8 | 62.9 | 68.5 | 70.5 | 70.2 | 67.9 | 70.9 | 70.7 |
| ss, 1.14 V, −40 °C | 40.3 | 33.0 | 50.2 | 50.2 | 55.0 | 50.5 | 56.9 | 55.3 | 61.5 | 62.1 | 64.6 | 62.4 | 66.0 | 65.4 |

### 7.2 Budgets

The budget figures of each run are listed below. The preset frequency is band 7 at fine code 128, and the gains are taken around it at a 1.25 ps maximum step, from runs at codes 128 and 144 and at code 144 with 32 proportional half-units. The lossiest band is the one with the lowest loaded Q at its swing (section 7.3), and its loop gain, loop_gain_lossiest, is the pair's negative conductance over the loaded tank's conductance, small-signal at the operating point at rest, with the estimated lead resistance in every strip loop. The strip figures are the worst open strip end and the worst open switch of any band. The device figures are the largest terminal voltages of section 7.4. Pushing is the change of the preset frequency over a supply 30 mV low and 30 mV high (section 8).

| Figure | Budget | typ | slow | fast |
| --- | --- | --- | --- | --- |
| band_step_min_pct | ≥ 1.0 % (typ) | 1.24 | 1.08 | 1.28 |
| band_step_max_pct | ≤ 1.4 % (typ) | 1.77 | 1.62 | 1.99 |
| span_over_step_min | ≥ 1.5 | 1.76 | 1.67 | 1.75 |
| fine_span_mhz | smallest of the bands | 113.6 | 104.8 | 124.1 |
| preset_2500fs_ghz | 4.00 GHz (typ) | 4.0000 | 3.9929 | 3.9386 |
| preset_1250fs_ghz | 4.00 GHz (typ) | 4.0008 | 3.9939 | 3.9392 |
| fine_unit_mhz | 0.35 to 0.45 MHz | 0.611 | 0.555 | 0.671 |
| prop_unit_mhz | half a fine unit | 0.297 | 0.269 | 0.322 |
| lossiest_band | wire count | 14 | 14 | 14 |
| loop_gain_lossiest | ≥ 2.5 (slow) | 2.84 | 1.72 | 4.18 |
| swing_min_v | ≥ 0.8 V (slow) | 0.945 | 0.827 | 1.002 |
| strip_min_v | ≥ −0.3 V | 0.251 | 0.252 | 0.261 |
| strip_max_v | – | 0.972 | 0.892 | 1.042 |
| gate_current_max_ua | ≤ 10 µA | 3.96 | 4.88 | 3.45 |
| device_vgs_max | ≤ 1.32 V | 1.206 | 1.145 | 1.271 |
| device_vgd_max | ≤ 1.32 V | 1.215 | 1.145 | 1.291 |
| device_vds_max | ≤ 1.32 V | 1.212 | 1.145 | 1.283 |
| device_vgb_max | ≤ 1.32 V | 1.238 | 1.181 | 1.289 |
| device_vdb_max | junction, printed | 1.212 | 1.145 | 1.283 |
| device_vsb_max | junction, printed | 1.075 | 1.004 | 1.142 |
| device_v_core_max | ≤ 1.32 V | 1.215 | 1.145 | 1.291 |
| device_v_div_max | ≤ 1.32 V | 1.238 | 1.181 | 1.289 |
| push_low_ghz | supply 30 mV low | 4.0099 | 4.0017 | 3.9483 |
| push_high_ghz | supply 30 mV high | 3.9907 | 3.9844 | 3.9293 |
| pushing_mhz_per_v | under 300 MHz/V | -320 | -288 | -317 |
| power_core_mw | 10 mW (typ) | 11.05 | 11.13 | 11.48 |

### 7.3 Band tables

Each run has two tables, one of frequencies and start-up and one of loss, strips and device voltages. Frequencies are at fine codes 0 and 255 with 16 proportional ones, at a 2.5 ps maximum step, and the step is that of the band's centre over the band below. Start-up is the time after which every cycle peak stays above 90 % of the swing reached by 2.3 ns, and growth is that swing over the differential offset left by the kick.

In the second table the ring Q is that of the ring alone with strips 0 to K-1 shorted across their ends, tuned by a lossless capacitance to the band's centre. The loaded Q is that of the whole oscillator at rest at code 0, at the port p to n, with the pair's negative conductance taken out, so it holds the switches, the leads, the banks, the pair's own loading, cml_div2 and rx_amp. The Q at swing lowers the loaded Q by the power that the open switches take from their strips at the swing of code 0. The strip-end columns are the worst open strip end of the band over the settled span at both codes, and the switch columns the worst open switch at code 0 in the schematic deck. The last column is the largest |Vgs|, |Vgd|, |Vds| or |Vgb| of the band (section 7.4). With 14 strips closed no strip is open.

The tables below are from the typ run.

| Wire count | Code 0 (GHz) | Code 255 (GHz) | Span (MHz) | Step (%) | Start-up (ns) | Swing (V) | Growth |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 0 | 3.5383 | 3.6520 | 113.6 | – | 0.52 | 1.102 | 3.9 |
| 1 | 3.5903 | 3.7099 | 119.6 | 1.53 | 0.51 | 1.080 | 3.8 |
| 2 | 3.6507 | 3.7790 | 128.2 | 1.77 | 0.51 | 1.055 | 3.7 |
| 3 | 3.7008 | 3.8353 | 134.5 | 1.43 | 0.50 | 1.033 | 3.7 |
| 4 | 3.7530 | 3.8953 | 142.3 | 1.49 | 0.50 | 1.011 | 3.6 |
| 5 | 3.8081 | 3.9545 | 146.4 | 1.49 | 0.49 | 1.006 | 3.6 |
| 6 | 3.8691 | 4.0205 | 151.4 | 1.64 | 0.49 | 1.001 | 3.6 |
| 7 | 3.9242 | 4.0798 | 155.6 | 1.45 | 0.48 | 0.991 | 3.6 |
| 8 | 3.9825 | 4.1424 | 159.9 | 1.51 | 0.47 | 0.983 | 3.6 |
| 9 | 4.0359 | 4.1990 | 163.1 | 1.35 | 0.47 | 0.981 | 3.6 |
| 10 | 4.0885 | 4.2557 | 167.2 | 1.33 | 0.46 | 0.979 | 3.6 |
| 11 | 4.1395 | 4.3105 | 171.0 | 1.27 | 0.46 | 0.969 | 3.6 |
| 12 | 4.1947 | 4.3696 | 174.8 | 1.35 | 0.45 | 0.960 | 3.5 |
| 13 | 4.2466 | 4.4244 | 177.8 | 1.24 | 0.45 | 0.952 | 3.5 |
| 14 | 4.2999 | 4.4809 | 181.0 | 1.27 | 0.44 | 0.945 | 3.5 |

| Wire count | Ring Q | Loaded Q | Q at swing | End min (V) | End max (V) | Switch current (µA) | Switch loss (µW) | Device max (V) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 0 | 10.01 | 8.69 | 8.68 | 0.257 | 0.968 | 3.69 | 4.87 | 1.238 |
| 1 | 9.58 | 7.97 | 7.97 | 0.251 | 0.972 | 3.96 | 4.37 | 1.231 |
| 2 | 9.20 | 7.19 | 7.19 | 0.290 | 0.929 | 3.22 | 3.57 | 1.222 |
| 3 | 8.79 | 6.70 | 6.70 | 0.290 | 0.927 | 3.35 | 3.20 | 1.215 |
| 4 | 8.45 | 6.22 | 6.22 | 0.322 | 0.894 | 2.87 | 2.72 | 1.210 |
| 5 | 8.35 | 6.15 | 6.15 | 0.314 | 0.901 | 3.13 | 2.38 | 1.210 |
| 6 | 8.26 | 6.07 | 6.06 | 0.354 | 0.862 | 2.44 | 1.87 | 1.210 |
| 7 | 8.08 | 5.94 | 5.93 | 0.351 | 0.862 | 2.56 | 1.59 | 1.209 |
| 8 | 7.91 | 5.80 | 5.80 | 0.383 | 0.819 | 2.21 | 1.22 | 1.209 |
| 9 | 7.83 | 5.78 | 5.78 | 0.382 | 0.819 | 2.38 | 0.97 | 1.208 |
| 10 | 7.78 | 5.79 | 5.79 | 0.433 | 0.767 | 1.97 | 0.65 | 1.208 |
| 11 | 7.66 | 5.76 | 5.75 | 0.432 | 0.768 | 1.95 | 0.46 | 1.208 |
| 12 | 7.53 | 5.71 | 5.71 | 0.482 | 0.719 | 1.45 | 0.23 | 1.208 |
| 13 | 7.40 | 5.69 | 5.69 | 0.483 | 0.719 | 1.49 | 0.12 | 1.207 |
| 14 | 7.27 | 5.67 | 5.67 | none open | none open | – | – | 1.207 |

The tables below are from the slow run.

| Wire count | Code 0 (GHz) | Code 255 (GHz) | Span (MHz) | Step (%) | Start-up (ns) | Swing (V) | Growth |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 0 | 3.5938 | 3.6986 | 104.8 | – | 0.52 | 1.007 | 3.9 |
| 1 | 3.6353 | 3.7452 | 109.9 | 1.21 | 0.51 | 0.984 | 3.8 |
| 2 | 3.6825 | 3.7999 | 117.3 | 1.38 | 0.51 | 0.958 | 3.7 |
| 3 | 3.7204 | 3.8428 | 122.4 | 1.08 | 0.50 | 0.936 | 3.6 |
| 4 | 3.7597 | 3.8883 | 128.6 | 1.12 | 0.50 | 0.914 | 3.5 |
| 5 | 3.8137 | 3.9463 | 132.6 | 1.46 | 0.49 | 0.905 | 3.5 |
| 6 | 3.8741 | 4.0118 | 137.7 | 1.62 | 0.49 | 0.897 | 3.5 |
| 7 | 3.9241 | 4.0658 | 141.7 | 1.32 | 0.48 | 0.885 | 3.4 |
| 8 | 3.9775 | 4.1240 | 146.6 | 1.40 | 0.48 | 0.873 | 3.4 |
| 9 | 4.0295 | 4.1792 | 149.7 | 1.32 | 0.47 | 0.867 | 3.4 |
| 10 | 4.0824 | 4.2352 | 152.8 | 1.33 | 0.47 | 0.863 | 3.4 |
| 11 | 4.1307 | 4.2863 | 155.5 | 1.20 | 0.46 | 0.854 | 3.4 |
| 12 | 4.1824 | 4.3411 | 158.7 | 1.27 | 0.46 | 0.845 | 3.4 |
| 13 | 4.2309 | 4.3919 | 161.0 | 1.17 | 0.45 | 0.836 | 3.4 |
| 14 | 4.2811 | 4.4446 | 163.5 | 1.19 | 0.68 | 0.827 | 3.3 |

| Wire count | Ring Q | Loaded Q | Q at swing | End min (V) | End max (V) | Switch current (µA) | Switch loss (µW) | Device max (V) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 0 | 7.49 | 7.23 | 7.22 | 0.255 | 0.890 | 4.58 | 5.69 | 1.181 |
| 1 | 7.18 | 6.60 | 6.59 | 0.252 | 0.892 | 4.88 | 5.04 | 1.173 |
| 2 | 6.90 | 5.93 | 5.93 | 0.287 | 0.855 | 4.17 | 4.15 | 1.164 |
| 3 | 6.61 | 5.52 | 5.51 | 0.289 | 0.852 | 4.40 | 3.72 | 1.157 |
| 4 | 6.36 | 5.11 | 5.11 | 0.316 | 0.823 | 3.91 | 3.18 | 1.149 |
| 5 | 6.25 | 5.00 | 5.00 | 0.310 | 0.829 | 4.24 | 2.76 | 1.147 |
| 6 | 6.14 | 4.89 | 4.88 | 0.345 | 0.791 | 3.16 | 2.12 | 1.145 |
| 7 | 5.99 | 4.76 | 4.75 | 0.345 | 0.791 | 3.33 | 1.80 | 1.143 |
| 8 | 5.85 | 4.62 | 4.62 | 0.377 | 0.758 | 2.72 | 1.37 | 1.143 |
| 9 | 5.78 | 4.60 | 4.60 | 0.375 | 0.760 | 2.92 | 1.08 | 1.143 |
| 10 | 5.72 | 4.60 | 4.60 | 0.419 | 0.716 | 2.33 | 0.70 | 1.143 |
| 11 | 5.62 | 4.57 | 4.57 | 0.417 | 0.718 | 2.46 | 0.50 | 1.143 |
| 12 | 5.51 | 4.53 | 4.53 | 0.458 | 0.676 | 1.85 | 0.25 | 1.143 |
| 13 | 5.41 | 4.50 | 4.50 | 0.459 | 0.677 | 1.96 | 0.14 | 1.143 |
| 14 | 5.31 | 4.48 | 4.48 | none open | none open | – | – | 1.143 |

The tables below are from the fast run.

| Wire count | Code 0 (GHz) | Code 255 (GHz) | Span (MHz) | Step (%) | Start-up (ns) | Swing (V) | Growth |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 0 | 3.4480 | 3.5721 | 124.1 | – | 0.52 | 1.157 | 4.0 |
| 1 | 3.5066 | 3.6367 | 130.0 | 1.75 | 0.52 | 1.133 | 3.9 |
| 2 | 3.5731 | 3.7124 | 139.3 | 1.99 | 0.51 | 1.107 | 3.8 |
| 3 | 3.6294 | 3.7761 | 146.7 | 1.65 | 0.50 | 1.083 | 3.7 |
| 4 | 3.6872 | 3.8430 | 155.7 | 1.68 | 0.50 | 1.060 | 3.7 |
| 5 | 3.7404 | 3.9007 | 160.4 | 1.47 | 0.49 | 1.055 | 3.7 |
| 6 | 3.7990 | 3.9649 | 165.9 | 1.61 | 0.49 | 1.052 | 3.6 |
| 7 | 3.8553 | 4.0270 | 171.7 | 1.53 | 0.48 | 1.046 | 3.6 |
| 8 | 3.9147 | 4.0931 | 178.4 | 1.59 | 0.48 | 1.037 | 3.6 |
| 9 | 3.9683 | 4.1506 | 182.2 | 1.39 | 0.47 | 1.034 | 3.6 |
| 10 | 4.0212 | 4.2046 | 183.5 | 1.32 | 0.46 | 1.034 | 3.6 |
| 11 | 4.0746 | 4.2599 | 185.2 | 1.32 | 0.46 | 1.032 | 3.7 |
| 12 | 4.1304 | 4.3210 | 190.6 | 1.40 | 0.45 | 1.027 | 3.7 |
| 13 | 4.1816 | 4.3782 | 196.6 | 1.28 | 0.45 | 1.013 | 3.6 |
| 14 | 4.2367 | 4.4370 | 200.4 | 1.33 | 0.44 | 1.002 | 3.6 |

| Wire count | Ring Q | Loaded Q | Q at swing | End min (V) | End max (V) | Switch current (µA) | Switch loss (µW) | Device max (V) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 0 | 13.19 | 10.07 | 10.06 | 0.269 | 1.039 | 3.45 | 4.67 | 1.291 |
| 1 | 12.63 | 9.34 | 9.33 | 0.261 | 1.042 | 3.43 | 4.18 | 1.289 |
| 2 | 12.13 | 8.52 | 8.52 | 0.302 | 0.998 | 2.83 | 3.47 | 1.287 |
| 3 | 11.59 | 8.00 | 7.99 | 0.302 | 0.995 | 2.76 | 3.01 | 1.285 |
| 4 | 11.15 | 7.47 | 7.47 | 0.335 | 0.960 | 2.47 | 2.51 | 1.283 |
| 5 | 11.05 | 7.43 | 7.42 | 0.327 | 0.966 | 2.58 | 2.18 | 1.282 |
| 6 | 10.97 | 7.36 | 7.36 | 0.367 | 0.926 | 2.25 | 1.74 | 1.281 |
| 7 | 10.75 | 7.23 | 7.22 | 0.365 | 0.928 | 2.28 | 1.47 | 1.279 |
| 8 | 10.55 | 7.08 | 7.08 | 0.399 | 0.886 | 2.03 | 1.12 | 1.280 |
| 9 | 10.47 | 7.08 | 7.07 | 0.394 | 0.889 | 2.13 | 0.90 | 1.279 |
| 10 | 10.41 | 7.09 | 7.08 | 0.443 | 0.828 | 1.86 | 0.65 | 1.278 |
| 11 | 10.26 | 7.05 | 7.05 | 0.446 | 0.823 | 1.93 | 0.47 | 1.278 |
| 12 | 10.10 | 7.01 | 7.01 | 0.501 | 0.768 | 1.88 | 0.27 | 1.277 |
| 13 | 9.94 | 6.99 | 6.99 | 0.506 | 0.763 | 1.60 | 0.12 | 1.276 |
| 14 | 9.79 | 6.97 | 6.97 | none open | none open | – | – | 1.276 |

### 7.4 Device voltages

The largest terminal voltages of the core's devices and of cml_div2's clock pairs are listed below for each run, over every band in the settled span at both codes. The worst device is named from device_worst.txt in each run folder.

| Run | Core, largest (V) | Core device | cml_div2 clock pair, largest (V) | Row figure device_v_max (V) |
| --- | --- | --- | --- | --- |
| typ | 1.215 | segment driver xdrv_fseg8, NMOS \|Vgd\| | 1.238 (xm_ckb_m, \|Vgb\|) | 1.238 |
| slow | 1.145 | footer xmfoot, \|Vgs\| | 1.181 (xm_ckb_m, \|Vgb\|) | 1.181 |
| fast | 1.291 | segment driver xdrv_fseg8, NMOS \|Vgd\| | 1.289 (xm_ckb_m, \|Vgb\|) | 1.291 |
| ss, 1.14 V, −40 °C | 1.150 | segment driver xdrv_fseg8, NMOS \|Vgd\| | 1.186 (xm_ckb_m, \|Vgb\|) | 1.186 |

Every device stays inside its rating in every band. The open strip ends lie between 0.251 and 1.042 V at the three corners, so an open switch sees at most about 1.04 V from gate to terminal.

### 7.5 Longer fine units

With units of minimum length (1.95/0.13 µm), wire counts 1 and 2 overlapped by 29.7 % at typ and 13.3 % at the slow, cold crossing, read settled in scratch decks that the bench's deck code built on that core (10 to 12 ns, the same span). Units 0.15 µm long raise every fine span about 1.31 times, so the band step from wire count 1 to 2 is now 0.67 of the larger span at the slow, cold crossing where it was 0.87 of it. Band 7 moved down by about 20 MHz at typ, and the MIM load was trimmed from 18.77 to 18.08 µm to put code 128 back on 4.000 GHz. A unit widened to 2.75 µm at the same length gave only 1.25 times the span and moved band 7 down by 190 MHz in the same kind of scratch deck, because most of what it adds is junction and overlap capacitance. The figures below compare the two cores at typ and at the slow, cold crossing.

| Figure | 0.13 µm units, typ | 0.15 µm units, typ | 0.13 µm units, ss, 1.14 V, −40 °C | 0.15 µm units, ss, 1.14 V, −40 °C |
| --- | --- | --- | --- | --- |
| Least overlap (%) | 29.7 | 46.1 | 13.3 | 33.0 |
| Smallest fine span (MHz) | 86.4 | 113.6 | 74.8 | 97.6 |
| Wire count 7, span (MHz) | 117.4 | 155.6 | 103.0 | 135.8 |
| Largest band step (%) | 1.78 | 1.77 | 1.89 | 1.88 |

### 7.6 Budgets missed

The start-up loop gain loop_gain_lossiest in the lossiest band at slow is 1.72 against 2.5, in wire count 14, where every strip and switch is closed, and 1.80 at the slow, cold crossing. The oscillator still starts in every band of the four runs from the bench's 0.5 pC kick. A current-limited pair has less transconductance at rest than the earlier pair, which drew 10 mA from the rail (3.00 at slow). Two attempts are recorded below, both on the core before its source mirror was filtered. The first is that design. The second widened the pair and raised the source to 140 times ibias_osc (commit ee41eb9, the three osc bench commands with folders typ6, slow6 and fast6, read before the tank had settled).

| Attempt | Pair (µm) | Source | loop_gain_lossiest, slow | pushing_mhz_per_v, typ / slow | preset_2500fs_ghz, typ | band_step_max_pct, typ |
| --- | --- | --- | --- | --- | --- | --- |
| Design of revision f6d6bfc | 200/400 | 3000/1 µm, 120:1 | 1.74 | −288 / −333 | 3.9995 | 1.37 |
| Wider pair | 320/470 | 3500/1 µm, 140:1 | 2.26 | −369 / −539 | 3.9282 | 1.54 |

The wider pair still missed the loop gain and broke the pushing, the preset and the largest step, so the design kept the narrower pair.

The band steps are 1.24 to 1.77 % at typ, against 1.0 to 1.4 %, and reach 1.99 % at fast and 1.88 % at the slow, cold crossing. The open switches' larger capacitance at the mid-rail rest caused it, and the strips are not yet placed again in the ring generator (failure note on band steps off the lumped model). The fine span is 1.76, 1.67 and 1.75 times the largest step at typ, slow and fast, and 1.39 times at the slow, cold crossing, against 1.5.

The fine unit is 0.611, 0.555 and 0.671 MHz at typ, slow and fast, over the 0.35 to 0.45 MHz of the plan, because the longer units of section 7.5 hold the overlap against steps over their budget. The proportional unit is 0.49, 0.48 and 0.48 of the fine unit, against half. The model and the logic's reset registers take the units as measured.

The supply pushing is −320, −288 and −317 MHz/V at typ, slow and fast, over 300 MHz/V at typ and fast.

The core draws 11.0 to 11.5 mW over the three corners, over the budget of 10 mW at typ. The wide diode of the source's mirror takes 3 mA of it, about 3.6 mW, to hold the source's gate through the start, the mid-rail divider takes 72 µW and the bank rail's divider 66 µW. The whole IP stays far inside the power row.

### 7.7 bias_en lead

bias_en is an input of the analog top and no output of the loop logic, so the time by which it must lead the reset release is a requirement on the integrator. The source's gate follows the mirror filter, whose 50 kΩ and the 448/4 µm mirror gate leave a tail with a time constant of 0.75 to 0.94 µs (fitted from 3 to 5 µs after bias_en), and the source settles within 1 % of its final current 3.86 to 4.70 µs after bias_en rises. The slow corner (ss, 1.14 V, 125 °C) is the worst, 0.30 µs inside the stated 5 µs, and the slow, cold crossing (ss, 1.14 V, −40 °C) comes second at 4.40 µs. At 5 µs the source is within 0.72 % of its final current at every corner.

The testbench (benches/bias_enable.sp, run by benches/bias_enable.py) raises bias_en through a kit buffer on the bias cell, whose ibias_osc feeds the oscillator (swo_ring and swo_core) in band 7 at fine code 128 with osc_en low. The pair's source carries no current while the footer is off, so its current is read as that of its diode, whose gate it shares, from the supply current of vdd_osc. The lead is the time after which that current stays within 1 % of its mean over the last 10 µs of a 40 µs run, and the run fails when that mean still moves by 0.2 %. A second run raises osc_en at the lead rounded up to 0.1 µs and starts the tank with the oscillator bench's 0.5 pC kick 0.5 ns later. A third run does the same with bias_en high from the operating point. The start is normal when its start-up time (every cycle peak above 90 % of the settled swing) comes within a tenth of the third run's and its swing within 2 %. The divider's and the amplifier's current inputs are stand-ins, because the CML divider runs free with the tank at rest and would hold the time step near 0.1 ns through the whole run. The start-up figures therefore differ from those of section 7.3 (0.95 ns at slow in band 7, against at most 0.68 ns there). The deck differs from the oscillator bench in two ways, the footer switching on 0.5 ns before the kick, as in the loop decks, where the oscillator bench has it on in the operating point, and a tank without the divider's and the amplifier's loads, and the two were not separated.

The results are listed below. They come from the schematic, working tree of 2026-12-22 (bias.sp, swo.sp and swo_ring.sp as at revision 64c755a, swo_core.sp with its band switches on a mid-rail bias and its current source as at 64c755a), made by `make enable-time`, which runs `signoff sim benches/bias_enable.toml enable --corner C --out build/enable/C` at typ, slow and fast, the same at slow with `--at temp=-40 --at vdd=1.14`, and then `python3 benches/bias_enable.py --summary`.

| Corner | Lead, source within 1 % (µs) | Gate-source voltage within 1 % (µs) | Diode current (mA) | Source error at 5 µs (%) | osc_en at (µs) | Start-up (ns) | Start-up, bias settled (ns) | Swing (V) | Swing, bias settled (V) |
|---|---|---|---|---|---|---|---|---|---|
| typ | 4.21 | 2.94 | 3.136 | 0.38 | 4.3 | 0.457 | 0.456 | 1.054 | 1.056 |
| slow | 4.70 | 3.40 | 3.523 | 0.72 | 4.7 | 0.950 | 0.950 | 0.917 | 0.918 |
| fast | 3.86 | 2.65 | 3.062 | 0.22 | 3.9 | 0.225 | 0.225 | 1.134 | 1.136 |
| ss, 1.14 V, −40 °C | 4.40 | 2.79 | 1.996 | 0.49 | 4.5 | 0.930 | 0.930 | 0.986 | 0.988 |

At every corner the oscillator, enabled at the lead, started in the same cycle as with a settled bias, and its swing was within 0.3 % of that start's. The same four runs on swo_core.sp as at revision 64c755a gave the same leads to 0.01 µs and again starts in the same cycle as their settled-bias starts, with swings within 0.3 %. A copy of the core with the filter resistor doubled (rppd 0.5 × 200 µm) gave a lead of 8.07 µs at typ, 1.92 times that of the unchanged core, close to the doubling that a single pole gives. The stated 5 µs therefore covers every corner and the crossing with a margin of 0.30 µs, which an extracted layout will shrink if its wiring adds to the filter's resistance or to the mirror's gate.

### 7.8 Band switching

A band switch does not act at the instant its band line changes. A closing switch conducts once its gate has risen and its strip ends have fallen to vss, and an opening switch is fully off only once its gate has fallen and its ends have risen above the strip's swing. The switching deck (benches/band_switch.sp, run by benches/band_switch.py and inside the model bench) measures both directions in the running oscillator. The ring, the core, the bias cell and the loads of the oscillator bench run at fine code 128 with 16 proportional half-units on. The band line of strip 0 enters through a kit inverter standing in for the logic's output cell, from a source with 50 ps edges, and then through the core's own band drivers. Strip 0 carries the widest switch, which is the slowest to open. The run starts with strip 0 open (wire count 0) from the operating point and a kick, closes it at 5 ns, opens it at 25 ns and stops at 60 ns, at a maximum step of 2.5 ps.

Each time is counted from the band line at the core crossing vdd/2. The frequency is taken from the rising zero crossings of p − n over a sliding window of four periods, and a window is dated by its start, so a frequency that steps at a time T is given back within one period of T. Three times are printed for each direction, with the fine unit, the shift and the tail that they rest on, as defined below.

| Figure | Definition |
|---|---|
| switch_close_clear_ns, switch_open_clear_ns | Closing, from the time the gate stays above 0.9·vdd and both ends below 0.1·vdd. Opening, from the time the gate stays below 0.1·vdd and neither end falls below the gate again. Missing when the ends are not clear for the last 1 ns of the half |
| switch_close_settle_ns, switch_open_settle_ns | From the time every later window lies within one fine unit of the frequency over the last 4 ns of the half. Missing when that frequency still moves by more than a quarter of a unit between the two halves of those 4 ns |
| switch_close_step_ns, switch_open_step_ns | Delay of an ideal frequency step from the old band to the new that gives the tank the same phase at the end of the half |
| switch_close_unit_mhz, switch_open_unit_mhz | Fine unit of the new band at code 128, from the band table of the same command |
| switch_close_shift_mhz, switch_open_shift_mhz | New band's frequency less the old band's |
| switch_close_tail_units, switch_open_tail_units | Difference of the two halves of the last 4 ns, in fine units |

The table below gives the figures of the switching deck on the core as committed at 0591436 (ends resting at vdd), run by `python3 benches/band_switch.py` with the corner's header and cells from the model bench of that commit, in the working tree of 2026-12-22 (schematic). The slow run opened at 30 ns and stopped at 80 ns, and typ and fast closed at 3 ns, opened at 20 ns and stopped at 60 ns.

| Corner | Closing: clear, settle, step (ns) | Opening: clear, settle, step (ns) |
|---|---|---|
| typ | 10.71, 9.37, 6.99 | 16.82, 25.58, 9.38 |
| slow | 16.46, 15.92, 11.63 | 30.42, 38.53, 19.46 |
| fast | 7.32, 4.94, 5.10 | 11.24, 22.14, 5.64 |

On that core the gate is the slow part. The first band inverter (sg13g2_inv_1) also feeds the two 10 kΩ strip-bias resistors, whose ends sit at the other rail when the band changes, so its output sags to about 0.8 V at typ and the gate's own driver fights its PMOS. The gate of switch 0 then takes about 14 ns at typ to fall, and over 20 ns at slow.

The table below gives the same figures on the present core, with the open ends resting at mid-rail and fine units 0.15 µm long, from the switching runs inside `signoff sim signoff/clockgen.toml model --corner C` on the working tree of 2026-12-23 (schematic).

| Corner | Closing: clear, settle, step (ns) | Opening: clear, settle, step (ns) |
| --- | --- | --- |
| typ | 7.80, 5.13, 3.42 | 24.16, 17.96, 4.51 |
| slow | 10.20, 7.98, 4.72 | 32.32, 13.57, 5.04 |
| fast | 5.74, 2.82, 2.38 | 16.73, 20.65, 4.48 |

On the mid-rail core the falling gate pushes the channel's charge into the ends of the opening strip, which reached −0.37 V at typ, −0.34 V at slow and −0.38 V at fast in runs on the working tree of 2026-12-22 before the rest driver brings them up toward vmid. The ends therefore clear the swing only 17 to 32 ns after the code.

Neither core meets the budget of a switch clearing its swing and settling within one fine unit inside one reference cycle (8 ns), so the sampled model steps the band with the measured delay (sections 1 and 2 of "Sampled loop model"). The settling within one fine unit takes far longer than the frequency step itself, because the opened strip's ends keep rising toward their rest for tens of nanoseconds and move the frequency by a few units as their junction capacitance falls. That tail is not in the model.

## 8. Bench and model limits

The ring model is a two-dimensional estimate. Its R and L come from the solved cross-section at 4 GHz and are used at every frequency of a run. The mutual resistance between the ring and the lanes is carried only through the matched lane values, inductance between neighbouring segments is left out, and only the differential mode is modelled, with each conductor holding half of the loop inductance. The Metal1 shield is taken as slotted, with no eddy current, and the substrate below it adds no loss. The Moebius crossover and the lane bridges add no inductance of their own, and the core's wiring is an estimated load until the core is drawn.

The fine span grows with the band, roughly as the cube of the frequency, because a closed strip lowers the ring's inductance while the bank's capacitance step stays the same. The pair's capacitance depends on its swing, which now follows the tank's loss and the pair current, so the bands move between corners with the bias current as well as with the devices.

Each transient holds its codes from the operating point at rest, and every frequency is read over 10 to 12 ns, once the tank has settled: the frequencies over the two halves of that span must agree within one fine unit of the band, the band's span over 255 codes at fine codes 0 and 255 and the measured unit of the gain runs otherwise, or the bench fails. At the slow, cold crossing the tank still pulls in by about a fine unit a nanosecond at 7 ns, and windows inside the first few nanoseconds, or 0.3 ns after a step of all 255 units, read spans up to a fifth wide. A current of 18 mA across the tank for 50 ps (about 0.5 pC) gives the differential start, so the current-limited pair starts from about a third of its swing, at the slow, cold crossing too (failure note on late start-up at the slow, cold crossing), because its swing settles with the tank's envelope time of about 0.5 ns instead of clipping at once. The start-up figures and the open switches' currents are read over 1.0 to 2.3 ns at code 0. An initial condition on p and n would hold them apart through the ring's DC path, and a start with uic loses the charge state of the kit's OSDI devices (see the failure note on frequency windows inside the start-up settling). The kick source is the bench's AC probe and carries no current afterwards. The bench uses ngspice's default Newton tolerances with trapezoidal integration, and no tolerance is loosened.

The pushing runs repeat the 2.5 ps preset run of band 7 at code 128 with the core's supply, the loads' supply and the logic drivers' supply all 30 mV low and then 30 mV high, and the pushing is the difference of the two frequencies over 60 mV. The bias cell moves with the loads' supply, so its current's dependence on the supply is part of the figure.

The bench drives each group of static control lines from one kit inverter, which stands in for the logic's output cells, and loads the tank with cml_div2 and rx_amp with its 100 fF output load.

The loaded Q and the loop gain come from one AC run of the whole oscillator in each band, at its operating point at rest. The four pair devices' transconductances are read at the same operating point from the kit's model in a schematic deck of their own, and a quarter of their sum, the pair's negative conductance at the differential port, is added back to the oscillator's admittance. Everything else that the pair adds stays in the loaded tank. The kit's PSP model is quasi-static, so that conductance is real over the sweep.

The bench runs two kinds of deck. The band, gain and ring decks include the netlist that signoff gives, which is the schematic today and the extracted core once it is drawn, and read only the tank, the supply current and nets and ports that a drawn core keeps (the strip ends and the device nets below). The schematic deck includes analog/swo_core.sp itself, copied into the run folder with a 0 V source in each switch's source leg and renamed, so the core that signoff judges holds no probe element. It gives the two figures that only the schematic can give, the pair's transconductances and the open switches' channel currents.

An open switch's channel current is read from that sense source at code 0, as a branch current, together with the voltage at that terminal. That leg carries several milliamperes peak of displacement current into the switch's junction and overlap capacitance. Over whole cycles of the terminal's voltage, with both ends of the window interpolated onto its zero crossings, a current into any capacitance from the terminal to a fixed node carries no mean power against that voltage, so the figure is the rms of the current's in-phase part plus the magnitude of its mean. The power that the open switches take is charged to the tank's loss at the settled swing of code 0. It is an upper bound that holds the residual of the displacement current, and the channel's own conduction was not separated from it. The earlier form read the model's channel and junction currents, which kept their operating-point values through the transient (mean equal to peak in every band). An earlier form of the bench took the ring alone as the passive part of the loop gain and counted the core's losses against the pair, which gave 3.61 at slow in band 14 on the first generated ring.

The device voltages are read from the band runs in every band over 10 to 12 ns at codes 0 and 255. Each device of the core and each clock-pair device of cml_div2 is listed in the bench by name with the nets of its drain, gate and source, and a kit inverter counts as its NMOS and PMOS on the cell's pins, so the figure reads only nets and ports and runs unchanged on a drawn core that labels them. A test compares that list with the core's netlist. The list names vbank as the supply of the segment, unit and proportional drivers. A step of the fine word is not in the figure, since each run holds its codes, and the kick and the start-up are left out as well. Junction voltages to the bulk are not part of the figure.
