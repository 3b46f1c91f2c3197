# model: divider edge path cut short

## 1. Failure

The first divider edge run found only mid and q in each TSPC stage and no latch crossing in the CML stage, so the chain's edge path skipped its slowest nodes (typical corner, schematic, scratch runs of benches/divider_wave.sp and benches/divider_edge_noise.sp).

## 2. Cause

The path was walked back from div125 with a window of 150 ps from one node's crossing to the one before it. In tspc_div2 the cross-coupled mid and mid_b flip about 170 ps after state, because the keepers hold them until the latch regenerates. In cml_div2, gb is coupled from sqb through 150 fF and crosses its own mid level 18 ps before sq − sqb crosses zero.

## 3. Fix

The window is 250 ps, and a node may cross up to 25 ps after the node that it drives. With that, every stage gives b, state, mid and q, and the CML stage gives sq − sqb, gb, b1, b2 and out.
