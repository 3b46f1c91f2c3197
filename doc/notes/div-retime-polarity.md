# Divider note: inverted div125q

## 1. Failure

After the buffer was added in front of the splitter, the retiming flop's outputs swapped. The divider bench measured a div125q lag of 5.95 ns at the typical corner (`signoff sim signoff/clockgen.toml div --corner typ`, schematic), because div125q followed div125 inverted and its rising edge came one div250 cycle late.

## 2. Fix

q of tspc_dffn now comes from the inverter branch, so q equals d sampled at the falling div250 edge. The same bench gives a lag of 1.94 to 1.98 ns over the three corners (schematic).
