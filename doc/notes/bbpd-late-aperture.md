# bbpd: late aperture of the sense amplifier

## 1. Failure

With div125 and div125_b wired straight to the input pair, the decisions of the bb flop split with the divided edge 57 ps after the reference crossing at its clock pin (slow corner, mismatch sample 1, schematic, hand run of the bbpd bench). The row allows 8 ps.

## 2. Cause

At the slow corner the sense amplifier resolves 50 to 80 ps after its clock crossing. Its input pair keeps integrating the data until the regenerative pair takes over, so a divided edge that arrives during that time still wins. The latch load on setb and resetb made the window longer.

## 3. Fix

Each data input passes through one inverter inside sa_flop, crossed over so that q still follows d. The inverter delay moves the data by about the aperture delay, and the two track over process and temperature because both are gate delays. The refbuf taper was evened to about three up to a 20/40 µm last stage (39 ps edge, 10 to 90 %, at the slow corner), and the latch load on setb and resetb was cut to minimum-size gates, because q is not read until the falling clock edge half a period later. The inverter delay depends on the slope of div125, so the offset follows the tspc_div2 schematic. When that schematic gained faster output inverters, the offset of mismatch sample 1 at the slow corner moved from 0.1 to −2.9 ps, and a later change of its pass branch moved sample 25 by about 1.2 ps. The inverter length was retuned each time and is now 0.29 µm. Over 32 mismatch samples at the slow corner the offset lies between −2.5 and 2.9 ps (schematic, `signoff sim signoff/clockgen.toml bbpd --corner slow --samples 32`).
