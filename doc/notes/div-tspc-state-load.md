# Divider note: loaded TSPC state node

## 1. Failure

The first tspc_div2 drove its matched splitter (inverter, pass gate and cross-coupled keepers) straight from the dynamic state node. The pass gate put the splitter's output node and the keepers onto that node, so in a deck of cml_div2 and three tspc_div2 stages at the slow corner (schematic) it rose to only 0.97 V before the clock fell and then drooped, and the first stage stopped dividing at a 2.65 GHz clock. Clock to output was 160 ps rising and 280 ps falling at the typical corner.

## 2. Fix

A small inverter (0.6 µm NMOS) now buffers the state node, and both branches of the splitter start from its output. The keepers were made weak (0.15 µm by 1 µm), and the TSPC core widened to 2.4 µm PMOS and 1.6 µm NMOS. Driven alone from a kit inverter, the stage divides a 3 GHz clock at the slow corner (schematic).
