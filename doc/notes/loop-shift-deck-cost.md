# loop: the edge-shift deck cost nine minutes

## 1. Failure

The first deck for the shift of div125's crossing at the flop ran two copies of the last divider stage with the detector, one with its reference 2 ns away as the undisturbed edge and one with the swept lead, at a 1.25 ps maximum step. At slow it took 551 s of CPU for 16 divided cycles (hand run of benches/shift.sp with the loop bench's header and netlist), which the loop bench and the model bench would both pay.

## 2. Cause

The two copies doubled the circuit, and the 1.25 ps step doubled the steps. The copies also shared one clock inverter, through which the probe's kickback reached the quiet copy (0.047 ps in one period).

## 3. Fix

The deck now has one copy driven by an ideal 250 MHz clock through a kit inverter, so div125 is periodic to 0.01 ps and the cycles with the reference 2 ns behind give the undisturbed crossing of every cycle. A last far cycle must return to it within 0.05 ps. It runs at the loop decks' 2.5 ps step. The same run at slow took 119 s, and its shifts agree with the two-copy deck's within 0.15 ps over ±50 ps of lead.
