# model: reference buffer noise at a rail

## 1. Failure

The first noise run of refbuf gave a flat output noise near 1 nV/√Hz from 10 kHz to 100 GHz, far below the noise of its first stage alone (typical corner, schematic, scratch run of benches/edge_noise.sp).

## 2. Cause

The buffer's trip point was taken from a DC sweep in 0.5 mV steps, and the four stages have a DC gain near 10⁵ around it. The sweep stepped across the whole transition in one step, so the interpolated trip point left the output at a rail, where the last stage has no gain and only its own channel was seen.

## 3. Fix

A second sweep of ±1 mV in 1 µV steps around the coarse point places the trip point, and the operating point then holds the output near half the supply with a DC gain of 8.9·10⁴. The input-referred noise is then 7 nV/√Hz in its white region (0.1 to 1 GHz).
