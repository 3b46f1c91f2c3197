# osc: overlap of the two lowest bands

## 1. Failure

With strips of 0.32 to 0.98 mm and fine units of 1.0/0.13 µm, bands 0 and 1 overlapped by 2.8 % against the 25 % row (typical corner, schematic, osc bench). The fine span was 48 MHz in band 0 and 80 to 100 MHz in the other bands, while every band step was 1.4 to 1.75 %.

## 2. Cause

In band 0 all fourteen strips are open, and the drain capacitance of their pass gates (370 to 1140 µm wide) loads the open strip loops. The fine bank then moves a smaller share of the tank's capacitance, so the lowest band has the smallest span, and the steps were too large for it.

## 3. Fix

The strip lengths were scaled by 0.8 (0.26 to 0.78 mm), which brought the steps to 1.0 to 1.5 %, and the fine unit was widened to 1.3 µm. The pass gates were resized for the shorter strips.
