# Divider note: unclocked TSPC state and the operating point

## 1. Failure

With the cross-coupled split in all four tspc_div2 stages, the divider bench's operating point failed at the slow corner (`signoff sim signoff/clockgen.toml div --corner slow`, schematic). Gmin stepping, source stepping and the transient operating point all failed, and every node ended at nan. The former cell had already needed the transient operating point there.

## 2. Cause

While the clock is low, nothing drives the state node of tspc_div2 (while it is high, that of tspc_dffn). At DC only the 10 GΩ bench shunts and the device leakage set it, so at 125 °C it sits near mid-rail and biases the split behind it at its switching point. With the strong cross-coupled pairs in that state the solver is likely to find no answer. The same mid-rail state makes the stopped chain draw static current.

## 3. Fix

A weak, long inverter (0.15 µm NMOS, 0.3 µm PMOS, 1 µm long) fed from the complement of state holds state at its rail in both cells. The bench's operating point at the slow corner then converges in source stepping. A hand deck of the four tspc_div2 stages and tspc_dffn, with the first clock held by a kit inverter (sg13g2_inv_2), gives the static current of the stopped chain at its DC operating point (schematic, 10 GΩ shunts) listed below.

| Corner | First clock | Former cells (µA) | With keepers (µA) |
|---|---|---|---|
| slow | high | 68.7 | 23.8 |
| slow | low | 79.3 | 2.8 |
| typ | high | 0.16 | 0.17 |
| fast | high | 0.10 | 0.11 |

With the former cells the state nodes sat between 0.17 and 1.01 V at the slow corner. What remains with the first clock held high comes from the first stage's input node, which floats in that phase while state is low. That node has no keeper yet.

The chain still divides at 4.95 GHz and fails at 5.3 GHz at the slow corner (`signoff sim signoff/clockgen.toml div --corner slow`, schematic), above the 4.6 GHz row. The former cell divided at the 5.3 GHz point there. The new split and the keeper were not run apart, so the share of each in the lower reach is not known.
