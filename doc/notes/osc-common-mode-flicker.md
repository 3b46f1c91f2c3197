# osc: common-mode flicker of the current-limited core

## 1. Failure

In the sign-off run of revision 4472c04 the model bench stopped at typ with "the jitter run left the tracking gear at cycle 2207" (model, parameters from the schematic). After the warm-up of 2,048 cycles, e climbed about 0.3 ps a cycle from 0 to 10 ps over 35 cycles, a run of 32 equal decisions ended tracking, and no jitter figure could be taken in the tracking gear. The same bench at slow gave 0.651 ps.

## 2. Cause

The current-limited core sets the tank's common mode at the NMOS gate-source voltage of its current, and the bank capacitance follows the common mode. The source (3000/1 µm, 12 times its mirror, which copies ten times ibias_osc) carries the flicker of the bias cell and of the mirror into the tank as a common-mode current. The common-mode ISF of the kick run is nearly flat at −58 fs/fC at typ, so that current moves the frequency directly. The oscillator's flicker corner came out at 76.8 MHz at typ, 95 % of it through the common mode, against 18.7 MHz at slow and 125 kHz for the voltage-limited core at typ (revision 633361d). A frequency wander of about 150 kHz within a microsecond outruns the tracking gear.

## 3. Fix

None is in the design yet. The common-mode path must be made quieter or less sensitive: a source whose noise is filtered below the loop's bandwidth without slowing its start, a bias for the source with less flicker, or bank units whose gate reference follows the tank's common mode. random_jitter and cold_start at typ stay in signoff/pending until then.
