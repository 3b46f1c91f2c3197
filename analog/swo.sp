* ------------------------------------------------------------------------------
* swo.sp      Standing-wave oscillator, ring and core
* ------------------------------------------------------------------------------

.subckt swo p n
+ band0 band1 band2 band3 band4 band5 band6 band7 band8 band9 band10 band11
+ band12 band13
+ fseg0 fseg1 fseg2 fseg3 fseg4 fseg5 fseg6 fseg7 fseg8 fseg9 fseg10 fseg11
+ fseg12 fseg13 fseg14
+ funit0 funit1 funit2 funit3 funit4 funit5 funit6 funit7 funit8 funit9 funit10
+ funit11 funit12 funit13 funit14 funit15
+ prop0 prop1 prop2 prop3 prop4 prop5 prop6 prop7 prop8 prop9 prop10 prop11
+ prop12 prop13 prop14 prop15 prop16 prop17 prop18 prop19 prop20 prop21 prop22
+ prop23 prop24 prop25 prop26 prop27 prop28 prop29 prop30 prop31
+ osc_en ibias_osc vdd_osc vdd_logic vss

* The core's instance has over 100 nodes, and ngspice 45 then replaces a node
* named like a parameter (vdd in every corner header) with that parameter, so
* the logic supply is called vdd_logic here.

xring  p n
+ bwa0 bwa1 bwa2 bwa3 bwa4 bwa5 bwa6 bwa7 bwa8 bwa9 bwa10 bwa11 bwa12 bwa13
+ bwb0 bwb1 bwb2 bwb3 bwb4 bwb5 bwb6 bwb7 bwb8 bwb9 bwb10 bwb11 bwb12 bwb13
+ vss swo_ring

xcore  p n
+ bwa0 bwa1 bwa2 bwa3 bwa4 bwa5 bwa6 bwa7 bwa8 bwa9 bwa10 bwa11 bwa12 bwa13
+ bwb0 bwb1 bwb2 bwb3 bwb4 bwb5 bwb6 bwb7 bwb8 bwb9 bwb10 bwb11 bwb12 bwb13
+ band0 band1 band2 band3 band4 band5 band6 band7 band8 band9 band10 band11
+ band12 band13
+ fseg0 fseg1 fseg2 fseg3 fseg4 fseg5 fseg6 fseg7 fseg8 fseg9 fseg10 fseg11
+ fseg12 fseg13 fseg14
+ funit0 funit1 funit2 funit3 funit4 funit5 funit6 funit7 funit8 funit9 funit10
+ funit11 funit12 funit13 funit14 funit15
+ prop0 prop1 prop2 prop3 prop4 prop5 prop6 prop7 prop8 prop9 prop10 prop11
+ prop12 prop13 prop14 prop15 prop16 prop17 prop18 prop19 prop20 prop21 prop22
+ prop23 prop24 prop25 prop26 prop27 prop28 prop29 prop30 prop31
+ osc_en ibias_osc vdd_osc vdd_logic vss swo_core

.ends swo
