# osc: common-mode flicker of the current-limited core

## 1. Failure

In the sign-off run of revision 4472c04 the model bench stopped at typ with "the jitter run left the tracking gear at cycle 2207" (model, parameters from the schematic). After the warm-up of 2,048 cycles, e climbed about 0.3 ps a cycle from 0 to 10 ps over 35 cycles, a run of 32 equal decisions ended tracking, and no jitter figure could be taken in the tracking gear. The same bench at slow gave 0.651 ps.

## 2. Cause

The current-limited core sets the tank's common mode at the NMOS gate-source voltage of its current, and the bank capacitance follows the common mode. The source (3000/1 µm, 12 times its mirror, which copies ten times ibias_osc) carries the flicker of the bias cell and of the mirror into the tank as a common-mode current. The common-mode ISF of the kick run is nearly flat at −58 fs/fC at typ, so that current moves the frequency directly. The oscillator's flicker corner came out at 76.8 MHz at typ, 95 % of it through the common mode, against 18.7 MHz at slow and 125 kHz for the voltage-limited core at typ (revision 633361d). A frequency wander of about 150 kHz within a microsecond outruns the tracking gear.

## 3. Fix

A .noise run of the core held at its rest point, with a contribution printed for each device (hand deck beside the model bench's pair deck, typ, revision 4472c04), put 87 % of the common-mode current noise at 10 kHz in the bias cell's devices and in the 5/1 µm NMOS diode that took ibias_osc, multiplied into the tank by the mirrors. The source (0.1 %) and the pair (11 %) were small. Above about 100 kHz the spectrum did not fall but held a plateau near 0.3 to 0.4 nA/√Hz up to 10 MHz, the bias chain's white noise passed by the source's gate up to its own corner of about 16 MHz.

The NMOS mirror of the source now takes ibias_osc through a 50 kΩ rppd into its own gate, 64 fingers of 7/4 µm, whose 1,800 µm² of gate is the filter's capacitance, a low-pass near 200 kHz. The long, strongly inverted mirror keeps its own relative flicker low. The same hand deck on the new core gave the common-mode noise 4.0 times lower at 1 MHz and 10.4 times lower at 10 MHz, and unchanged at 10 kHz, where the tracking gear follows the wander.

The model bench at typ on the circuits of revision a1349b7 (`signoff sim signoff/clockgen.toml model --corner typ`, schematic) then gave an oscillator flicker corner of 2.0 MHz, 49 % of it common mode, a common-mode ISF of −26 fs/fC, random_jitter 0.714 ps and cold_start 7.552 µs, both met.

The filter's cost is its settling at power-up. A transient of the bias cell and the core from bias_en (hand deck, typ) brought the source's gate within 1 mV of its final voltage, about 1 % of the current, 4.4 µs after bias_en rose. bias_en must therefore rise at least 5 µs before the reset release, and the datasheet states it.
