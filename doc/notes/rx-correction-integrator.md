# rx: integrator of the correction loop

## 1. Failure

Two integrators were tried before the one in rx_dcc.

1. A single-stage integrator, a PMOS pair with an NMOS mirror, settled with the output average at 0.478 of vdd and a duty of 48.3 % at typ, sample 1 (hand run of the rx deck to 25 ns, schematic).
2. A two-stage integrator with a 100 fF Miller capacitor rang with a period of about 16 ns at ss, 1.14 V and −40 °C, and the duty swung between 44 and 58 % without settling (samples 6 and 7, same kind of run).

## 2. Cause

In the first, ctrl has to sit near the threshold of the inverter that it biases, about 0.6 V. That is close to the pair's tail node, so the output device had little drain voltage, the pair's currents no longer matched and the loop settled off target. In the second, the loop's crossover lay above 100 MHz, close to the poles of the output average (0.35 ns) and of the driver bias (1 ns).

## 3. Fix

A second stage drives ctrl, so ctrl can rest anywhere from about 0.1 V to 1 V while the pair's drains stay matched. Its device is eight times the mirror device at eight times the current, which leaves no systematic offset. The Miller capacitor is 600 fF with 5 kΩ in series. The loop then settled within 15 ns at the cold crossing and stayed within 0.6 % of 50 % at typ and fast (hand runs, samples 1, 6 and 7, schematic).
