# bbpd: offset at the slow, cold crossing as the loop drives the flop

## 1. Failure

Driven as the loop drives it, the detector's nominal offset is −11.45 ps at the slow, cold crossing (ss, 1.14 V, −40 °C), outside the ±8 ps of static_phase_error_cold before any mismatch (32 samples from −17.46 to −3.23 ps, 29 of them below −8 ps), and −5.64 ps at the slow corner, where 5 of the 32 mismatch samples of static_phase_error fall below −8 ps (−9.78 to +2.46 ps, mean −4.78 ps, σ 2.76 ps). The figures are from the schematic, by `signoff sim` of the bbpd bench on the working tree of 2026-12-22 with tspc_dffn among the bench's cells. The former bench gave −1.13 ps (mean of 32 samples) at the crossing and +2.49 ps at slow.

## 2. Cause

The offset is negative at every corner (−2.99 ps at fast, −4.33 ps at typ), so the data reach the sense amplifier late against its clock, and it moves by −5.8 ps from 125 to −40 °C at the slow corner against −3.4 ps on the former bench. The clock-to-output and refbuf delays change by under 3 % between the two temperatures, so the move is not a plain gate delay. The offset follows the edge rate of the clock at the flop's pin. At slow the clock reaches its pin with a 10-90 % time of 34.5 ps (29.3 ps at the crossing) and div125 with 85 ps, so the two paths of one structure inside sa_flop start from unequal edges. In copies of the bench with more wire capacitance on the clock pin, or with refbuf's last stage halved (10/20 µm), the offset moved as the table below gives (nominal devices, the skew still measured at the pins at vdd/2, six halvings). A slower div125 edge (76.7 to 85.3 ps) had moved it by −3.4 ps at slow in the investigation of the former bench. Unequal edge rates at the clock and data pins are therefore the likely cause. How the edge rate acts inside sa_flop, and why the move is larger at −40 °C, are not yet traced.

The table below gives the offset against the clock pin's edge.

| Condition | Change | Clock 10-90 % (ps) | Offset (ps) |
|---|---|---|---|
| slow, cold | none (20 fF of wire) | 29.3 | −11.45 |
| slow, cold | refbuf last stage halved | 31.5 | −9.69 |
| slow, cold | 80 fF of wire | 40.4 | −7.47 |
| slow, cold | 200 fF of wire | 63.8 | +4.10 |
| slow | none (20 fF of wire) | 34.5 | −5.64 |
| slow | refbuf last stage halved | 36.5 | −3.47 |
| slow | 80 fF of wire | 46.8 | −0.67 |

## 3. Fix

The edge rates set part of the offset's level but not the move with temperature. With the clock pin's wire and the flop's inner buffers measured at slow and at the crossing, the clock path to clk2 and div125's path to the third data stage track within 1.5 ps, so the rest of the move lies in the sense amplifier's own aperture. The tail of 22 µm (failure note on the detector's edge rates, attempt 11) brings the nominal offset here to −2.39 ps, and the 32 samples span −8.45 to +5.61 ps, one sample outside. In every attempt the offset here sits 5.4 to 7.8 ps under the slow corner's, so static_phase_error and this row cannot both be met by a change that moves them alike. A data delay that follows the aperture over temperature, or an aperture that does not move, is still to be designed, and both rows stand on the pending list.
