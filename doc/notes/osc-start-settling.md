# osc: frequency windows inside the start-up settling

## 1. Failure

The preset frequency of band 7 at fine code 128 read 3.968 GHz, and the fine unit read 2.9 MHz against a fine span of 123 MHz over 255 units (typical corner, schematic, osc bench with its first window from 1.2 to 2.2 ns). With the windows moved to 2.0 ns the frequency still rose by 8 MHz between the windows at 2.0 and 2.8 ns, and the slow corner stopped at the bench's start-up check.

## 2. Cause

Each transient started with uic and only p and n set. The enable driver, the band pass gates, the bias cell and the input coupling networks of cml_div2 and rx_amp then charged from zero, with time constants up to 3 ns. Their bias sets the loads' input capacitance, so a window inside that settling read the frequency low, and a step taken after it read the remaining drift as gain. The kit's OSDI devices keep no charge state under uic, so initial conditions on every node from an operating point did not help either.

An operating point with p and n held apart by .ic was also tried. The ring joins p and n at DC, so the held offset drives current through its inductance, and at release the tank was kicked to several volts in nine of the fifteen bands (slow corner, schematic, scratch run of the osc bench).

## 3. Fix

Every transient now starts from the operating point at rest, and a 60 fC current kick across the tank in the first 50 ps gives the differential start. All bias nodes start settled, the oscillation reaches 90 % of its swing within 0.8 ns at every corner, and the first frequency window opens at 0.8 ns (1.0 ns for the preset and gains).
