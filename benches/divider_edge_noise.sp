divider_edge_noise: divider stages held at points on their switching edges
* ------------------------------------------------------------------------------
* divider_edge_noise.sp      Device noise of the divider's switching nodes
* ------------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@

* ==============================================================================
* Stages held on their edges
* ==============================================================================

* Each copy of a stage has every inner node as a port, and every node is held
* by a source at its value in the divider run at the moment one node of the
* edge path crosses. That node is held through 1 mOhm without noise, so its
* noise voltage is 1 mOhm times the short-circuit noise current of the devices
* on it. The source's DC current is the current that slews the node, and its
* AC current gives the node's capacitance and conductance with every other
* node held.
@CELLS@

@HOLDS@

.control
op
wrdata edge_currents.dat @CURRENTS@
destroy all

ac lin 1 @FREQUENCY@ @FREQUENCY@
wrdata edge_admittance.dat @ADMITTANCES@
destroy all

set appendwrite
@SWEEPS@
.endc
.end
