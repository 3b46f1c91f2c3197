# loop: starts of the settling and transistor runs

## 1. Failure

The first settling run with the Verilator logic loaded the preset fine code of 142 and lowered it to 134 at the first cycle of the loop, eight units below the code that holds the target, and the loop then walked back at the integral rate without settling in 64 cycles. The first transistor run, meant to start in lock, started with a phase error of -142 ps (loop bench at typical, schematic).

## 2. Cause

The settling run is held open through its lead-in edges, which come 2 ns apart and so sample the divided phase in arbitrary quadrants. freq_detect compared the first quadrant of the running loop with the last one read during the hold, saw an fd transition and took it as a slip, whose frequency term is eight units.

The transistor run placed each reference edge at the source on the divided edge that the open-loop run predicts. The phase error is taken at the flops, after refbuf, so every edge arrived one refbuf delay (147 ps at typical) late.

## 3. Fix

freq_detect takes no quadrant read while the loop is not running (held, or before the sequencer starts it) as the previous quadrant, so the first update after a hold or a load never reads a slip. tb_freq_detect checks both sides of a hold, and the controller model follows the logic.

The transistor run places each reference edge earlier by the refbuf delay measured in the open-loop run, so the buffered reference reaches the flops on the divided edge. The preset's frequency shift is counted from the time the preset takes effect, one output delay of the logic after the edge that loads it.

## 4. Divider phase

A later transistor run at fast started 243 ps from lock, one tank period. Before the tank starts, the CML divider runs free, and the tank cycle that it then locks to depends on the numerics of the run. The open-loop run held the loop open by a constant input and the transistor run by a source, which changed the matrix, so the two runs' divided edges already differed by 1.8 ps at 5.7 ns at typical and by one tank period after the tank started at fast.

Every transistor deck now holds the loop open through a source of the same form, with its release after the run's end in the open-loop run, so that the decks are the same until the preset takes effect. Two short runs at fast with presets of 128 and 97 then gave the same divided edges to 0.1 ps up to the preset load (hand runs of the loop bench's deck, schematic).

The divider's delay also grows by 6 to 9 ps over the first divided cycle after the tank starts, so the transistor run starts in lock at the second divided edge after the lead-in rather than the first.
