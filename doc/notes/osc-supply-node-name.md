# osc: core supply renamed by ngspice

## 1. Failure

With the band switches and the current source in place, the oscillator bench at typ drew 56 µA and never started (`signoff sim signoff/clockgen.toml osc --corner typ`, schematic). The operating point showed every band driver and bank driver of swo_core unpowered and a node named `{vdd}` inside swo.

## 2. Cause

The corner header defines `.param vdd`. When an instance line inside a subcircuit has about 100 nodes or more, ngspice 45 replaces a node token that matches a parameter name with that parameter. A scratch deck with one nested instance kept its supply at 90 nodes and lost it at 100. The new swo_core has 112 ports against 96 before, so the `vdd` passed by swo to its core became the node `{vdd}`.

## 3. Fix

Inside swo.sp the logic supply is called vdd_logic, so no token of the core's instance line matches a parameter. The ports of swo and swo_core keep their order, and every parent connects them by position as before. A deck that instantiates swo_core directly must not pass a node named like one of its parameters.
