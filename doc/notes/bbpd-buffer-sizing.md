# bbpd: buffer sizing of the one-structure detector

## 1. Failure

The first cut of the new sa_flop gave the clock and both data inputs buffers of minimum width (first inverters 0.5/1 µm, second 1.5/3 µm). Its offset without mismatch lay between −0.5 and 1.5 ps at slow, typ, fast and the slow, cold crossing, but over 32 mismatch samples at ss, 1.14 V and −40 °C it spread from −13.0 to 13.5 ps (σ 4.8 ps, `signoff sim signoff/clockgen.toml bbpd --corner slow --at temp=-40 --samples 32`, schematic). Two later sizings moved the offset far from zero. A clock second stage of 2.25/4.5 µm raised the offset by 13 to 18 ps, and first inverters of 3/6 µm on the data side gave −19.0 ps at the cold crossing and −7.5 ps at fast (both without mismatch).

## 2. Cause

Each buffer stage turns a threshold mismatch into a delay mismatch of a few percent of its own delay, and the offset adds the two data buffers of three stages and the clock buffer of two, eight small stages in all. A wider clock second stage loads the first stage more than it speeds itself. A wider first stage on the data side loads div125 itself, whose slower edge then delays the data more than the clock, which sees the stronger refbuf.

## 3. Fix

Every buffer stage was made three times wider (first inverters 1.5/3 µm, second 4.5/9 µm, third 3/6 µm), which keeps the gate load on div125 near that of the former data inverter and needs no dummy loads, because the data second stage then drives about the same gate as the clock second stage. The σ then fell to 2.33 ps at the cold crossing, with every sample between −7.50 and 4.50 ps (same command as above). The last tspc_div2 stage was given a stronger output stage (2.25/4.7 µm), so that div125 keeps a sharp edge under that load.
