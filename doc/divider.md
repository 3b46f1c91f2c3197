# Divider chain

## 1. Design

The divider takes the 4 GHz tank voltage at p and n down to the 125 MHz pair div125 and div125_b that the detector samples. A current-mode divide-by-2 (cml_div2) is followed by four true single-phase clock stages (tspc_div2). A falling-edge TSPC flip-flop (tspc_dffn) clocked by div250 retimes div125 into div125q, a quarter period later, for the frequency-detector flop.

cml_div2 is a master-slave pair of CML latches with resistor loads. Its clock pairs are AC-coupled to the tank through 51 fF MIM capacitors, which with the gate node pass 0.57 of the tank swing, and are biased at 0.77 vdd by a resistor divider. The gate of every clock device then stays below 1.32 V, the thin-oxide rating of 1.2 V plus 10 %, at the tank's largest swing (section 6). The clock pairs are 10 µm wide, so that at this bias they still carry the tail current with their common source high enough to keep the tail devices out of deep triode at the slow, cold crossing. Both tails mirror the current that the bias cell sources into ibias, 16 to 1. That current is a constant-swing current. An amplifier in the bias cell holds vdd/5 across four copies of the CML load resistor in series, so the tail current times the load, which sets the swing, follows the supply but neither process nor temperature. The former current came from the bias cell's beta multiplier and fell to 31 µA at ss, 1.14 V and −40 °C, where the chain stopped dividing at 4.6 GHz. The slave outputs are AC-coupled through 75 fF onto two three-inverter chains biased at their switching point by a half-size replica, which give full-swing 2 GHz out and outb.

Each TSPC stage is the nine-transistor rising-edge flip-flop with its state fed back as data. q comes from state and qb from its complement, each through two equal inverting stages, and cross-coupled pairs on the middle level and at the outputs pull the two branches into one crossing. Every PMOS of the split is about 2.05 times its NMOS (2.09 in the output stage), the ratio at which the rising and the falling edge of the pair cross together at all three corners. The output stage (2.25/4.7 µm) sets the slope of div125 at the detector, whose data buffers see that edge while their clock buffer sees refbuf's. A weak, long keeper fed from the complement holds state at its rail while the clock is low. A stopped clock therefore leaves no state node at mid-rail, and the operating point has one answer. tspc_dffn has the same keeper. The logic's tap buffer (sg13g2_buf_1) on div125 has a matched dummy on div125_b, and a kit inverter on div125_b matches the retiming flop's data gates on div125.

## 2. Ports

The ports of the parent subcircuit divider are listed below in netlist order.

| Port | Direction | Description |
|---|---|---|
| p, n | in | Tank nodes, about 0.8 V differential peak at 0.6 V common mode |
| ibias | in | Tail reference, the bias cell's constant-swing current (43 to 64 µA) |
| div250 | out | 250 MHz, clock of the last stage and of the retiming flop |
| div125, div125_b | out | 125 MHz pair for the bb detector flop |
| div125q, div125q_b | out | div125 retimed on the falling div250 edge, for the fd flop |
| div_tap | out | div125 through sg13g2_buf_1, for the logic |
| vdd, vss | supply | 1.2 V and ground |

The leaf cells have the ports below.

| Cell | Ports |
|---|---|
| cml_div2 | inp inn ibias out outb vdd vss |
| tspc_div2 | clk q qb vdd vss |
| tspc_dffn | clk d q qb vdd vss |

## 3. Sizing

The devices that set speed, swing and skew are given below. All are sg13_lv devices at 0.13 µm length unless stated.

| Device | Size (W, µm) | Reason |
|---|---|---|
| CML tail | 16 x 2/0.5 | 16 times the constant-swing current, a latch |
| CML clock, sense, latch pairs | 10, 4, 8 | Full steering at the lower clock bias, hold gain above one |
| Clock coupling | 51 fF (MIM 5.8 by 5.8) | 0.57 of the tank swing at the gates, tank load near 22 fF |
| Clock bias (rppd) | 2.8 kΩ over 10 kΩ | 0.77 vdd, gate peak under 1.32 V |
| CML loads (rppd) | 1 by 3.8 | About 1 kΩ, 0.6 V swing |
| Converter coupling | 75 fF (MIM 7 by 7) | Light load on the slave outputs, settles a start offset within 0.3 ns |
| First CMOS inverter, NMOS and PMOS | 2, 4 | Gain at 0.35 V input swing at the slow corner |
| TSPC core PMOS, NMOS | 2.4, 1.6 | Divides a 3 GHz clock at the slow corner |
| Complement and first stages, NMOS and PMOS | 0.6, 1.23 | Light load on the dynamic state node |
| Cross-coupled pairs, NMOS and PMOS | 1, 2.05 | Take up the complement's delay |
| Output stages, NMOS and PMOS | 2.25, 4.7 | Sharp div125 edge at the detector |
| Output cross-coupled pair, NMOS and PMOS | 1.5, 3.08 | Two thirds of the output stage, aligns q and qb |
| State keeper, NMOS and PMOS | 0.15, 0.3 at 1 µm length | Holds state at its rail, weak against the core |

## 4. Divider bench

The div bench drives p and n from a 0.8 V differential-peak sine at 0.6 V common mode through 200 Ω on each side. The chain is loaded by two sa_flop instances clocked at 125 MHz through a kit inverter, ibias comes from a bias instance, and div_tap carries 15 fF. Each input frequency is one ngspice run of the deck benches/div.sp. A point divides when every whole period of div125, rise to rise and fall to fall, holds exactly 32 input periods. Edges before 3 ns are left out, because the chain has no reset and its first edges carry start-up timing.

The range is searched outward from each limit, upward through 4.6, 5.3, 6.0 and 8.0 GHz and downward through 3.4, 2.4 and 1.6 GHz, with 50 time steps an input period. After the first point that fails, the gap to the last dividing point is halved once. Each range figure is the last point of the unbroken dividing run from its limit, and the nearest failing point is printed beside it (fmax_fails_ghz, fmin_fails_ghz). Where every point divides, the figure is the last point tried and the range reaches beyond it.

Skew, lag, delay and power come from a 4.0 GHz run with a 1.25 ps step. idle_current_ua is the divider supply current at that run's operating point, where the sine sources sit at their common mode as with the oscillator disabled.

The figures below come from `signoff sim signoff/clockgen.toml div --corner C` at typ, slow and fast and from `signoff sim signoff/clockgen.toml div --corner slow --at temp=-40 --at vdd=1.14` at the slow, cold crossing (ss, 1.14 V, −40 °C), in a copy of the working tree of 2026-12-22 with the present cml_div2 (run folders under build/divider/runs, schematic).

| Figure | typ | slow | fast | slow, cold | Unit |
|---|---|---|---|---|---|
| fmax_ghz | 7.0 | 4.95 | 8.0 (every point) | 4.95 | GHz |
| fmax_fails_ghz | 8.0 | 5.3 | none | 5.3 | GHz |
| fmin_ghz | 1.6 (every point) | 1.6 (every point) | 1.6 (every point) | 1.6 (every point) | GHz |
| skew_rise_ps | −0.24 | −0.01 | 0.59 | −0.19 | ps |
| skew_fall_ps | 0.59 | 0.50 | −0.33 | 0.73 | ps |
| div125_rise_ps, 10 to 90 % | 62.6 | 85.3 | 46.3 | 74.0 | ps |
| div125_fall_ps, 90 to 10 % | 61.8 | 88.3 | 47.3 | 75.1 | ps |
| div125q_lag_ns | 1.959 | 1.936 | 1.974 | 1.967 | ns |
| clk_to_div125_ps | 1527 | 2157 | 1117 | 2019 | ps |
| power_mw at 4 GHz | 2.79 | 2.11 | 3.59 | 2.12 | mW |
| idle_current_ua | 1503 | 1118 | 2005 | 1066 | µA |

Skew is the time from a div125 crossing of vdd/2 to the opposite crossing of div125_b, on the rising and on the falling edge of div125, worst over the edges of the run. The edge times are the slowest 10 to 90 % transition of div125 after the 3 ns start window, loaded by the chain's own flops and taps. clk_to_div125_ps runs from the falling differential crossing at p, n through the slave output crossing to div125 rising. Power is that of the divider supply alone, averaged over whole div250 periods. The idle current is almost all in the CML tails and their bias, which now carry the constant-swing current (section 5), so it rose from 1391 to 1491 µA at typ and from 1657 to 1989 µA at fast against the former bias (revision 09ee59b, schematic). With the present clock coupling it is 1503 and 2005 µA. The bench took 240 to 304 s of wall time a corner on one thread in the runs of revision 09ee59b, against 284 to 410 s of CPU time with the former cells and a bench limit of 30 minutes. The limit was 10 minutes until a sign-off run, with the other benches beside it, stopped the bench at that limit at every corner (CI on revision 3ea3180).

## 5. Constant-swing bias

The bias cell feeds ibias from a reference of its own. An rppd divider sets vdd/5, a PMOS-input amplifier holds the top of four copies of the CML load resistor in series at that voltage through a 5/1 µm PMOS, and an equal PMOS copies the current to ibias. The amplifier's tail comes from the beta multiplier, and a 150 fF capacitor on the pass gate sets its dominant pole. With en low the pass gate is held at vdd and the divider is switched off. The swing then follows the supply and the match of the rppd units, and not the temperature or the process of the transistors.

The current at each corner is given below, from an operating point of the bias cell with diode loads (hand run, schematic). The error is the replica voltage less the reference.

| Corner | ibias (µA) | Former ibias (µA) | Replica error (mV) |
|---|---|---|---|
| typ | 53.1 | 49.1 | −4.4 |
| slow | 42.9 | 57.2 | −13.1 |
| fast | 64.4 | not recorded | 2.3 |
| ss, 1.14 V, −40 °C | 45.4 | 31.1 | −7.1 |

## 6. Load on the tank and device voltage

An AC analysis of cml_div2 alone at 4 GHz, in a deck run outside the benches (schematic), gives 22.1 fF and 21.8 fF at each of p and n at typ and fast, with about 16 kΩ in parallel. The former coupling (150 fF, 6 µm clock pairs) gave 21.7 and 22.2 fF with about 10 kΩ. In the osc bench every band edge moved down by 0.56 to 0.96 MHz at typ, slow and fast, 1.0 to 1.8 fine units. The MIM bottom-plate capacitance is not in the kit's cap_cmim model and adds a few femtofarads on the plate that faces the tank.

The clock pairs are the only devices of the chain that see the tank, and the osc bench includes them in its device voltage row. Their largest terminal voltages over every band are given below, from `signoff sim signoff/clockgen.toml osc --corner C` and, for the crossing, `--corner slow --at temp=-40`, in a copy of the working tree of 2026-12-22 whose oscillator core is the one before the bank rail of "Standing-wave oscillator", section 6.2 (run folders under build/divider/runs, schematic). The gate-to-bulk figure is the gate's voltage above ground, which the row does not read.

| Corner | \|Vgs\| (V) | \|Vgd\| (V) | \|Vds\| (V) | Gate to bulk (V) |
|---|---|---|---|---|
| typ | 1.115 | 1.083 | 0.358 | 1.248 |
| slow | 1.052 | 1.018 | 0.359 | 1.182 |
| fast | 1.157 | 1.124 | 0.376 | 1.305 |
| ss, 1.14 V, −40 °C | 1.101 | 1.076 | 0.373 | 1.195 |

The fast and hot crossing at low supply was not run. Its supply is lower than fast's, so its gate voltages are expected below the fast corner's. The oscillator datasheet's runs with the bank rail still hold the former coupling and give 1.379, 1.289 and 1.448 V for these pairs ("Standing-wave oscillator", section 7.4).

## 7. Open items

The skew is within the 1 ps line at every corner and at the slow, cold crossing, with the least margin on the falling edge there (0.73 ps). It was not run over mismatch. The reach at the slow corner and at the slow, cold crossing lies between 4.95 and 5.3 GHz, above the 4.6 GHz row. The chain needs about 2.5 ns after its start at the cold crossing before div2000 toggles at full swing (the note "Divider note: CML-to-CMOS converter at the slow, cold crossing"), which the bench's 3 ns start window covers. tspc_dffn still splits div125q and div125q_b through an inverter and a pass gate, and their skew is not measured. With the first clock stopped high, the first stage's input node floats and the stopped chain draws 23.8 µA at the slow corner (hand deck, the note "Divider note: unclocked TSPC state and the operating point"), and that node has no keeper yet. The clock pairs' gate reaches 1.305 V above ground at fast, 15 mV under the rating, and no row holds that figure.
