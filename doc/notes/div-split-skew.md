# Divider note: skew between div125 and div125_b

## 1. Failure

tspc_div2 took qb from its buffered state through an inverter and q through an always-on pass gate, each followed by an equal output inverter. The two branches track differently over process and temperature. The divider bench (`signoff sim signoff/clockgen.toml div`, schematic) measured a skew of −7.9 ps on the rising edge of div125 and 10.0 ps on its falling edge at the slow corner, −2.9 and 2.5 ps at the typical corner and −2.4 and 2.2 ps at the fast corner, against the 1 ps line of the static phase error budget.

## 2. Attempts

The attempts were run in a hand deck outside the benches, with one tspc_div2 clocked at 250 MHz through a kit inverter (sg13g2_inv_2) and loaded as the last stage of the chain (retiming flop, tap buffer and its dummy, the data dummy and both sa_flop), on the schematic. In every attempt q comes through two equal inverting stages from state and qb through two stages of the same sizes from the complement of state. The skew figures below give the rising and then the falling edge of div125.

| Attempt | typ (ps) | slow (ps) | fast (ps) |
|---|---|---|---|
| Weak cross-coupled pairs (0.4 and 0.5 µm NMOS), PMOS 1.5 times NMOS | −0.5, 7.6 | −1.0, 11.7 | 0.1, 4.9 |
| Cross-coupled pairs of 1 µm NMOS on both levels, PMOS 1.5 times NMOS | −9.0, 9.4 | −11.7, 12.3 | −5.2, 5.5 |
| As above, PMOS 2.5 times NMOS in every stage | 4.1, −3.8 | 6.9, −6.4 | 4.1, −3.9 |
| PMOS 2.0 times NMOS | −1.2, 1.5 | −0.7, 1.3 | 0.4, −0.1 |
| PMOS 2.15 times NMOS | 0.3, 0.0 | 1.4, −0.9 | 1.4, −1.2 |
| PMOS 2.08 times NMOS | −0.2, 0.6 | 0.7, −0.1 | 1.1, −0.8 |

With weak pairs the complement's inverter delay stays in qb. Strong pairs take it up, and what is left changes sign with the edge and is set by the ratio of pull-up to pull-down. Raising the ratio of the output level alone moved the typical skew to 11.1 and −10.6 ps, and raising that of the first level alone to −3.8 and 4.2 ps. The two levels pull in opposite directions and scale alike over the corners, so one ratio serves every stage.

## 3. Fix

Both branches are two equal inverting stages, with cross-coupled pairs of 1 µm NMOS on the middle level and at the outputs, and every PMOS about 2.05 times its NMOS. The divider bench gives the figures below (`signoff sim signoff/clockgen.toml div --corner C`, schematic).

| Corner | Rising edge (ps) | Falling edge (ps) |
|---|---|---|
| typ | −0.46 | 0.91 |
| slow | 0.27 | 0.36 |
| fast | 0.86 | −0.54 |

The margin is smallest on the falling edge at the typical corner. These runs include the state keeper of doc/notes/div-state-keeper.md. With both changes the chain's power at 4 GHz rose from 2.25 to 2.53 mW at the typical corner (1.81 to 2.05 mW at slow, 2.62 to 2.94 mW at fast), and its clock to div125 delay from 1398 to 1510 ps at the typical corner.
