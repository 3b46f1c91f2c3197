# model: divider noise on a capacitively driven node

## 1. Failure

The CML stage's edge jitter came out at 1.8 ps, where every TSPC stage gave about 150 fs (typical corner, schematic, scratch run of benches/divider_edge_noise.sp).

## 2. Cause

The first estimate divided the integrated noise by the DC current of the held node's source, taken as the current that slews the node. gb is driven through its 150 fF coupling capacitor, which carries no DC current, so the held source saw only the current of its 3.4 kΩ bias resistor.

## 3. Fix

An AC run at 1 GHz with every other node held gives each node's capacitance and conductance. The noise voltage is the white current integrated into that capacitance over the time the node takes to reach its crossing, and never more than its conductance allows. A port also drives the next stage, which the held copy leaves out, so the node takes the larger of that capacitance and its devices' current over its slope. The CML stage then gave 172 fs and the chain 330 fs.
