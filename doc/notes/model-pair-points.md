# model: bias points merged in the core noise run

## 1. Failure

The core noise run wrote 15 sweeps for 16 bias points, and at the third point it held n at −0.033 V, where the transient had 0.009 V (typical corner, schematic, scratch run of benches/osc_pair_noise.sp).

## 2. Cause

ngspice's compose reads its list of values as expressions, so "0.008994 -0.042109" became one value, their difference. Every negative voltage of the cycle merged with the value before it.

## 3. Fix

The bench brackets each value in the list, and it fails when the count of sweeps differs from the count of bias points. tests/test_model_bench.py checks the brackets on a negative value.
