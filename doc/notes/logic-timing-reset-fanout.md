# logic: the synchronised reset in the pre-layout timing

## 1. Failure

The first run of the timing check on the revision-4 logic gave a worst setup slack of -15.2 ns at slow and -2.7 ns at fast, from the second flop of the reset synchroniser, and a recovery slack of -17.2 ns at slow. The flop's output alone took 16.9 ns at slow.

## 2. Cause

Synthesis leaves the synchronised reset on one flop output with 692 loads (the reset pins of the flops and the next-state logic), which layout would buffer. OpenSTA ignores set_ideal_network, so the net cannot be kept ideal as the clocks are.

## 3. Fix

The timing sessions give every net over 16 loads a tree of sg13g2_buf_4 with 8 loads a buffer before timing it (100 buffers on this net), and report their count as timing.tree_buffers. The synchroniser's output then arrives about 1 ns after the clock at slow, recovery slack is 2.9 ns, and the setup figure is that of the logic itself.
