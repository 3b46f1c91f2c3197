# model: Welch integral starting above 10 kHz

## 1. Failure

With segments of 2^14 cycles at 125 MHz the Welch spectrum's lowest bin above zero is 7.6 kHz and the integral started at the first bin at or above 10 kHz, 15.3 kHz. Over 64 sequences with a known 1/f² spectrum the rms jitter came out at 0.888 of its closed form from 10 kHz to 62.5 MHz (the case of tests/test_phase_noise.py run through the former route).

## 2. Cause

Most of a 1/f² integral lies at its lower edge, and the band from 10 to 15.3 kHz was dropped.

## 3. Fix

The segment is the shortest power of two whose bins lie at most a quarter of the lower edge apart (2^16 for 10 kHz), linear trends are removed from each segment, and the density is interpolated to the exact band edges. The same 64 sequences then give 1.003 of the closed form, and the test holds that case at 3 %. A band that starts below two bins is refused.
