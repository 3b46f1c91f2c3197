# model: tank noise after the kick transient

## 1. Failure

The tank noise referred to a current across the tank read 1.6·10⁻¹⁰ A/√Hz at 1 GHz when the noise analysis followed the kick transient in the same run, against 3.5·10⁻¹² A/√Hz from the same deck without the transient (typical corner, schematic, scratch runs of benches/osc_isf.sp).

## 2. Cause

The noise analysis after the transient, with the pair disabled by an alter, did not reach the operating point that the same deck reaches from the start. Its noise was 45 times higher at 1 GHz and more at lower frequencies.

## 3. Fix

The deck resets the circuit between the transient and the noise analysis. The noise after the reset matches the run without a transient at every frequency of the sweep (7.9·10⁻¹⁴ A/√Hz at 1 MHz, 3.5·10⁻¹² A/√Hz at 1 GHz).
