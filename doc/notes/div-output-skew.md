# Divider note: div125 skew after the stronger output stage

## 1. Failure

The tspc_div2 output stage was raised by half (2.25/4.62 µm) for a sharper div125. The skew between div125 and div125_b on the falling edge then reached 1.007 ps at the typical corner, over the 1 ps line (`signoff sim signoff/clockgen.toml div --corner typ`, schematic).

## 2. Cause

The stronger output stage loads mid and mid_b more, which changes the balance of the rising and falling edges through the complement path. Stronger output keepers (2/4.1 µm) made it worse (1.02 ps), and a smaller output PMOS (4.4 µm) moved the skew to −1.87 and 2.21 ps.

## 3. Fix

The output PMOS was set to 4.7 µm (2.09 times its NMOS). The skew is then −0.24 and 0.59 ps at typ, −0.01 and 0.50 ps at slow, 0.59 and −0.33 ps at fast and −0.20 and 0.73 ps at the slow, cold crossing (`signoff sim signoff/clockgen.toml div --corner C --at temp=T`, schematic).
