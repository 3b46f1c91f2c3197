* ------------------------------------------------------------------------------
* swo_core.sp      Moebius-point core of the standing-wave oscillator
* ------------------------------------------------------------------------------

.subckt swo_core
+ p n bwa0 bwa1 bwa2 bwa3 bwa4 bwa5 bwa6 bwa7 bwa8 bwa9 bwa10 bwa11 bwa12 bwa13
+ bwb0 bwb1 bwb2 bwb3 bwb4 bwb5 bwb6 bwb7 bwb8 bwb9 bwb10 bwb11 bwb12 bwb13
+ band0 band1 band2 band3 band4 band5 band6 band7 band8 band9 band10 band11
+ band12 band13 fseg0 fseg1 fseg2 fseg3 fseg4 fseg5 fseg6 fseg7 fseg8 fseg9
+ fseg10 fseg11 fseg12 fseg13 fseg14 funit0 funit1 funit2 funit3 funit4 funit5
+ funit6 funit7 funit8 funit9 funit10 funit11 funit12 funit13 funit14 funit15
+ prop0 prop1 prop2 prop3 prop4 prop5 prop6 prop7 prop8 prop9 prop10 prop11
+ prop12 prop13 prop14 prop15 prop16 prop17 prop18 prop19 prop20 prop21 prop22
+ prop23 prop24 prop25 prop26 prop27 prop28 prop29 prop30 prop31 osc_en
+ ibias_osc vdd_osc vdd vss

* ==============================================================================
* Sustaining pair
* ==============================================================================

* The PMOS wells sit on top, so their drain junctions keep one reverse bias
* whatever vdd_osc does, and the tank common mode rests at the NMOS gate-source
* voltage. Neither then follows the rail.
xmnp          p         n         foot      vss  sg13_lv_nmos w=200u l=0.13u ng=50 as=39.2p ad=38p ps=227.6u pd=219u    $ a wider pair costs the tank resistance and the source its headroom
xmnn          n         p         foot      vss  sg13_lv_nmos w=200u l=0.13u ng=50 as=39.2p ad=38p ps=227.6u pd=219u    $ matches xmnp
xmpp          p         n         top       top  sg13_lv_pmos w=400u l=0.13u ng=100 as=77.2p ad=76p ps=446.6u pd=438u    $ twice the NMOS width for a balanced swing
xmpn          n         p         top       top  sg13_lv_pmos w=400u l=0.13u ng=100 as=77.2p ad=76p ps=446.6u pd=438u    $ matches xmpp

* current source
* The source's gate is held by a wide diode, so that the start of the
* oscillation, which moves the top node and couples into the gate through
* the source's gate-drain capacitance, settles within a few nanoseconds. The
* NMOS mirror feeding it takes ibias_osc through an RC low-pass, whose
* capacitance is the mirror's own gate, so the bias cell's flicker does not
* reach the tank's common mode above about 200 kHz.
xmtop         top       pgate     vdd_osc   vdd_osc  sg13_lv_pmos w=3000u l=1u ng=300 as=570.0p ad=570.0p ps=3114u pd=3114u    $ twice the diode, the swing set by current
xmpdiode      pgate     pgate     vdd_osc   vdd_osc  sg13_lv_pmos w=1500u l=1u ng=150 as=288.8p ad=285p ps=1577.8u pd=1557u    $ 3 mA: its 1/gm holds the 30 pF gate with a 1 ns time constant
xmnmirror     pgate     ngate     vss       vss  sg13_lv_nmos w=448u l=4u ng=64 as=87.8p ad=85.1p ps=487.1u pd=472.3u    $ 64 fingers of the diode; long and strongly inverted for low relative flicker, its gate is the filter capacitance
xmndiode      ibias_osc ibias_osc vss       vss  sg13_lv_nmos w=7u l=4u ng=1 as=3.4p ad=3.4p ps=15u pd=15u    $ one finger of the mirror, takes ibias_osc from the bias cell
xrfilt        ibias_osc ngate     vss  rppd w=0.5u l=100u    $ 50 kohm with the mirror's gate, about 200 kHz
xcpgate       pgate     vdd_osc   cap_cmim w=20u l=20u    $ 0.6 pF, holds the source's gate-source voltage through supply steps

* enable
* The source's gate stays biased while the bias cell runs, since its filtered
* mirror settles in microseconds, and a footer under the pair starts and stops
* the oscillator within a nanosecond.
xmfoot        foot      en_gate   vss       vss  sg13_lv_nmos w=500u l=0.13u ng=100 as=96.5p ad=95p ps=548.6u pd=538u    $ drops under 30 mV at full current
xdrv_en_a     en_bar    osc_en    vdd       vss  sg13g2_inv_1    $ static, smallest kit cell
xdrv_en_b     en_gate   en_bar    vdd       vss  sg13g2_inv_4    $ charges the footer gate within 1 ns

* ==============================================================================
* Tank loading
* ==============================================================================

* The pair and the banks load the ring at the core and keep it short against
* its wavelength, so the ring current is nearly uniform over the band strips.
* The MIM load only trims band 7 onto 4.00 GHz.
xcmp          p         vss       cap_cmim w=20.8u l=20.8u    $ 0.65 pF, sets band 7 at 4.00 GHz
xcmn          n         vss       cap_cmim w=20.8u l=20.8u    $ matches xcmp

* ==============================================================================
* Band switches
* ==============================================================================

* Each switch floats across its strip's two lane ends, whose rppd pair follows
* the inverse of the band. Open, both ends rest at vdd with the gate at 0 V, so
* the strip's swing keeps the junctions reverse-biased and the channel off.
* Closed, both ends rest at 0 V with the gate at vdd.

* A 0 V source in each switch's source leg lets a bench read the channel
* current as a branch current. It is a wire in the layout.
xmsw0         bwa0      gate0     sw0       vss  sg13_lv_nmos w=2170u l=0.13u ng=434 as=412.3p ad=412.3p ps=2335u pd=2335u    $ 0.29 ohm, 0.08 of the 3.58 ohm strip loop
vsense0       bwb0      sw0       dc 0
xmsw1         bwa1      gate1     sw1       vss  sg13_lv_nmos w=2170u l=0.13u ng=434 as=412.3p ad=412.3p ps=2335u pd=2335u    $ 0.29 ohm, 0.08 of the 3.58 ohm strip loop
vsense1       bwb1      sw1       dc 0
xmsw2         bwa2      gate2     sw2       vss  sg13_lv_nmos w=1040u l=0.13u ng=208 as=197.6p ad=197.6p ps=1119u pd=1119u    $ 0.60 ohm, 0.08 of the 7.46 ohm strip loop
vsense2       bwb2      sw2       dc 0
xmsw3         bwa3      gate3     sw3       vss  sg13_lv_nmos w=1100u l=0.13u ng=220 as=209.0p ad=209.0p ps=1184u pd=1184u    $ 0.57 ohm, 0.08 of the 7.08 ohm strip loop
vsense3       bwb3      sw3       dc 0
xmsw4         bwa4      gate4     sw4       vss  sg13_lv_nmos w=1120u l=0.13u ng=224 as=212.8p ad=212.8p ps=1205u pd=1205u    $ 0.56 ohm, 0.08 of the 6.93 ohm strip loop
vsense4       bwb4      sw4       dc 0
xmsw5         bwa5      gate5     sw5       vss  sg13_lv_nmos w=1140u l=0.13u ng=228 as=216.6p ad=216.6p ps=1227u pd=1227u    $ 0.55 ohm, 0.08 of the 6.81 ohm strip loop
vsense5       bwb5      sw5       dc 0
xmsw6         bwa6      gate6     sw6       vss  sg13_lv_nmos w=760u l=0.13u ng=152 as=144.4p ad=144.4p ps=818u pd=818u    $ 0.82 ohm, 0.08 of the 10.23 ohm strip loop
vsense6       bwb6      sw6       dc 0
xmsw7         bwa7      gate7     sw7       vss  sg13_lv_nmos w=790u l=0.13u ng=158 as=150.1p ad=150.1p ps=850u pd=850u    $ 0.79 ohm, 0.08 of the 9.89 ohm strip loop
vsense7       bwb7      sw7       dc 0
xmsw8         bwa8      gate8     sw8       vss  sg13_lv_nmos w=740u l=0.13u ng=148 as=140.6p ad=140.6p ps=796u pd=796u    $ 0.84 ohm, 0.08 of the 10.44 ohm strip loop
vsense8       bwb8      sw8       dc 0
xmsw9         bwa9      gate9     sw9       vss  sg13_lv_nmos w=780u l=0.13u ng=156 as=148.2p ad=148.2p ps=839u pd=839u    $ 0.80 ohm, 0.08 of the 9.95 ohm strip loop
vsense9       bwb9      sw9       dc 0
xmsw10        bwa10     gate10    sw10      vss  sg13_lv_nmos w=580u l=0.13u ng=116 as=110.2p ad=110.2p ps=624u pd=624u    $ 1.07 ohm, 0.08 of the 13.30 ohm strip loop
vsense10      bwb10     sw10      dc 0
xmsw11        bwa11     gate11    sw11      vss  sg13_lv_nmos w=600u l=0.13u ng=120 as=114.0p ad=114.0p ps=646u pd=646u    $ 1.04 ohm, 0.08 of the 12.92 ohm strip loop
vsense11      bwb11     sw11      dc 0
xmsw12        bwa12     gate12    sw12      vss  sg13_lv_nmos w=500u l=0.13u ng=100 as=95.0p ad=95.0p ps=538u pd=538u    $ 1.24 ohm, 0.08 of the 15.68 ohm strip loop
vsense12      bwb12     sw12      dc 0
xmsw13        bwa13     gate13    sw13      vss  sg13_lv_nmos w=510u l=0.13u ng=102 as=96.9p ad=96.9p ps=549u pd=549u    $ 1.22 ohm, 0.08 of the 15.19 ohm strip loop
vsense13      bwb13     sw13      dc 0

* strip bias
xrbiasa0      bwa0      bandb0    vss  rppd w=0.5u l=20u    $ 10 kohm, 9 uW at the open strip's swing
xrbiasb0      bwb0      bandb0    vss  rppd w=0.5u l=20u    $ matches xrbiasa0
xrbiasa1      bwa1      bandb1    vss  rppd w=0.5u l=20u    $ 10 kohm, 9 uW at the open strip's swing
xrbiasb1      bwb1      bandb1    vss  rppd w=0.5u l=20u    $ matches xrbiasa1
xrbiasa2      bwa2      bandb2    vss  rppd w=0.5u l=20u    $ 10 kohm, 9 uW at the open strip's swing
xrbiasb2      bwb2      bandb2    vss  rppd w=0.5u l=20u    $ matches xrbiasa2
xrbiasa3      bwa3      bandb3    vss  rppd w=0.5u l=20u    $ 10 kohm, 9 uW at the open strip's swing
xrbiasb3      bwb3      bandb3    vss  rppd w=0.5u l=20u    $ matches xrbiasa3
xrbiasa4      bwa4      bandb4    vss  rppd w=0.5u l=20u    $ 10 kohm, 9 uW at the open strip's swing
xrbiasb4      bwb4      bandb4    vss  rppd w=0.5u l=20u    $ matches xrbiasa4
xrbiasa5      bwa5      bandb5    vss  rppd w=0.5u l=20u    $ 10 kohm, 9 uW at the open strip's swing
xrbiasb5      bwb5      bandb5    vss  rppd w=0.5u l=20u    $ matches xrbiasa5
xrbiasa6      bwa6      bandb6    vss  rppd w=0.5u l=20u    $ 10 kohm, 9 uW at the open strip's swing
xrbiasb6      bwb6      bandb6    vss  rppd w=0.5u l=20u    $ matches xrbiasa6
xrbiasa7      bwa7      bandb7    vss  rppd w=0.5u l=20u    $ 10 kohm, 9 uW at the open strip's swing
xrbiasb7      bwb7      bandb7    vss  rppd w=0.5u l=20u    $ matches xrbiasa7
xrbiasa8      bwa8      bandb8    vss  rppd w=0.5u l=20u    $ 10 kohm, 9 uW at the open strip's swing
xrbiasb8      bwb8      bandb8    vss  rppd w=0.5u l=20u    $ matches xrbiasa8
xrbiasa9      bwa9      bandb9    vss  rppd w=0.5u l=20u    $ 10 kohm, 9 uW at the open strip's swing
xrbiasb9      bwb9      bandb9    vss  rppd w=0.5u l=20u    $ matches xrbiasa9
xrbiasa10     bwa10     bandb10   vss  rppd w=0.5u l=20u    $ 10 kohm, 9 uW at the open strip's swing
xrbiasb10     bwb10     bandb10   vss  rppd w=0.5u l=20u    $ matches xrbiasa10
xrbiasa11     bwa11     bandb11   vss  rppd w=0.5u l=20u    $ 10 kohm, 9 uW at the open strip's swing
xrbiasb11     bwb11     bandb11   vss  rppd w=0.5u l=20u    $ matches xrbiasa11
xrbiasa12     bwa12     bandb12   vss  rppd w=0.5u l=20u    $ 10 kohm, 9 uW at the open strip's swing
xrbiasb12     bwb12     bandb12   vss  rppd w=0.5u l=20u    $ matches xrbiasa12
xrbiasa13     bwa13     bandb13   vss  rppd w=0.5u l=20u    $ 10 kohm, 9 uW at the open strip's swing
xrbiasb13     bwb13     bandb13   vss  rppd w=0.5u l=20u    $ matches xrbiasa13

* strip pull-downs
* The bias rppd alone would take 30 ns to bring a closing switch's terminals
* down through its junctions and channel. These pull both ends to vss once the
* gate is up, and a closed strip's ends carry little swing to ground.
xmpda0       bwa0      gate0     vss       vss  sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    $ about 150 ohm, ends settle within 1 ns
xmpdb0       bwb0      gate0     vss       vss  sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    $ matches xmpda0
xmpda1       bwa1      gate1     vss       vss  sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    $ about 150 ohm, ends settle within 1 ns
xmpdb1       bwb1      gate1     vss       vss  sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    $ matches xmpda1
xmpda2       bwa2      gate2     vss       vss  sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    $ about 150 ohm, ends settle within 1 ns
xmpdb2       bwb2      gate2     vss       vss  sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    $ matches xmpda2
xmpda3       bwa3      gate3     vss       vss  sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    $ about 150 ohm, ends settle within 1 ns
xmpdb3       bwb3      gate3     vss       vss  sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    $ matches xmpda3
xmpda4       bwa4      gate4     vss       vss  sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    $ about 150 ohm, ends settle within 1 ns
xmpdb4       bwb4      gate4     vss       vss  sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    $ matches xmpda4
xmpda5       bwa5      gate5     vss       vss  sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    $ about 150 ohm, ends settle within 1 ns
xmpdb5       bwb5      gate5     vss       vss  sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    $ matches xmpda5
xmpda6       bwa6      gate6     vss       vss  sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    $ about 150 ohm, ends settle within 1 ns
xmpdb6       bwb6      gate6     vss       vss  sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    $ matches xmpda6
xmpda7       bwa7      gate7     vss       vss  sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    $ about 150 ohm, ends settle within 1 ns
xmpdb7       bwb7      gate7     vss       vss  sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    $ matches xmpda7
xmpda8       bwa8      gate8     vss       vss  sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    $ about 150 ohm, ends settle within 1 ns
xmpdb8       bwb8      gate8     vss       vss  sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    $ matches xmpda8
xmpda9       bwa9      gate9     vss       vss  sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    $ about 150 ohm, ends settle within 1 ns
xmpdb9       bwb9      gate9     vss       vss  sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    $ matches xmpda9
xmpda10      bwa10     gate10    vss       vss  sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    $ about 150 ohm, ends settle within 1 ns
xmpdb10      bwb10     gate10    vss       vss  sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    $ matches xmpda10
xmpda11      bwa11     gate11    vss       vss  sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    $ about 150 ohm, ends settle within 1 ns
xmpdb11      bwb11     gate11    vss       vss  sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    $ matches xmpda11
xmpda12      bwa12     gate12    vss       vss  sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    $ about 150 ohm, ends settle within 1 ns
xmpdb12      bwb12     gate12    vss       vss  sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    $ matches xmpda12
xmpda13      bwa13     gate13    vss       vss  sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    $ about 150 ohm, ends settle within 1 ns
xmpdb13      bwb13     gate13    vss       vss  sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    $ matches xmpda13

* band drivers
xdrv_band0a   bandb0    band0     vdd       vss  sg13g2_inv_1    $ static, drives the strip bias
xdrv_band0b   gate0     bandb0    vdd       vss  sg13g2_inv_4    $ holds the gate against drain coupling
xdrv_band1a   bandb1    band1     vdd       vss  sg13g2_inv_1    $ static, drives the strip bias
xdrv_band1b   gate1     bandb1    vdd       vss  sg13g2_inv_4    $ holds the gate against drain coupling
xdrv_band2a   bandb2    band2     vdd       vss  sg13g2_inv_1    $ static, drives the strip bias
xdrv_band2b   gate2     bandb2    vdd       vss  sg13g2_inv_2    $ holds the gate against drain coupling
xdrv_band3a   bandb3    band3     vdd       vss  sg13g2_inv_1    $ static, drives the strip bias
xdrv_band3b   gate3     bandb3    vdd       vss  sg13g2_inv_2    $ holds the gate against drain coupling
xdrv_band4a   bandb4    band4     vdd       vss  sg13g2_inv_1    $ static, drives the strip bias
xdrv_band4b   gate4     bandb4    vdd       vss  sg13g2_inv_2    $ holds the gate against drain coupling
xdrv_band5a   bandb5    band5     vdd       vss  sg13g2_inv_1    $ static, drives the strip bias
xdrv_band5b   gate5     bandb5    vdd       vss  sg13g2_inv_2    $ holds the gate against drain coupling
xdrv_band6a   bandb6    band6     vdd       vss  sg13g2_inv_1    $ static, drives the strip bias
xdrv_band6b   gate6     bandb6    vdd       vss  sg13g2_inv_2    $ holds the gate against drain coupling
xdrv_band7a   bandb7    band7     vdd       vss  sg13g2_inv_1    $ static, drives the strip bias
xdrv_band7b   gate7     bandb7    vdd       vss  sg13g2_inv_2    $ holds the gate against drain coupling
xdrv_band8a   bandb8    band8     vdd       vss  sg13g2_inv_1    $ static, drives the strip bias
xdrv_band8b   gate8     bandb8    vdd       vss  sg13g2_inv_2    $ holds the gate against drain coupling
xdrv_band9a   bandb9    band9     vdd       vss  sg13g2_inv_1    $ static, drives the strip bias
xdrv_band9b   gate9     bandb9    vdd       vss  sg13g2_inv_2    $ holds the gate against drain coupling
xdrv_band10a  bandb10   band10    vdd       vss  sg13g2_inv_1    $ static, drives the strip bias
xdrv_band10b  gate10    bandb10   vdd       vss  sg13g2_inv_2    $ holds the gate against drain coupling
xdrv_band11a  bandb11   band11    vdd       vss  sg13g2_inv_1    $ static, drives the strip bias
xdrv_band11b  gate11    bandb11   vdd       vss  sg13g2_inv_2    $ holds the gate against drain coupling
xdrv_band12a  bandb12   band12    vdd       vss  sg13g2_inv_1    $ static, drives the strip bias
xdrv_band12b  gate12    bandb12   vdd       vss  sg13g2_inv_2    $ holds the gate against drain coupling
xdrv_band13a  bandb13   band13    vdd       vss  sg13g2_inv_1    $ static, drives the strip bias
xdrv_band13b  gate13    bandb13   vdd       vss  sg13g2_inv_2    $ holds the gate against drain coupling

* ==============================================================================
* Fine and proportional banks
* ==============================================================================

* A unit's gate sits on its driver and its channel on the tank. A logic 1
* pulls the gate low, the channel empties and the tank loses capacitance.

* fseg
xdrv_fseg0    fsegb0    fseg0     vdd       vss  sg13g2_inv_2    $ static, sized to its gates
xcfseg0p      p         fsegb0    p         vss  sg13_lv_nmos w=1.75u l=0.13u ng=1 m=16 as=0.595p ad=0.595p ps=4.18u pd=4.18u    $ segment of 16 fine units
xcfseg0n      n         fsegb0    n         vss  sg13_lv_nmos w=1.75u l=0.13u ng=1 m=16 as=0.595p ad=0.595p ps=4.18u pd=4.18u    $ segment of 16 fine units
xdrv_fseg1    fsegb1    fseg1     vdd       vss  sg13g2_inv_2    $ static, sized to its gates
xcfseg1p      p         fsegb1    p         vss  sg13_lv_nmos w=1.75u l=0.13u ng=1 m=16 as=0.595p ad=0.595p ps=4.18u pd=4.18u    $ segment of 16 fine units
xcfseg1n      n         fsegb1    n         vss  sg13_lv_nmos w=1.75u l=0.13u ng=1 m=16 as=0.595p ad=0.595p ps=4.18u pd=4.18u    $ segment of 16 fine units
xdrv_fseg2    fsegb2    fseg2     vdd       vss  sg13g2_inv_2    $ static, sized to its gates
xcfseg2p      p         fsegb2    p         vss  sg13_lv_nmos w=1.75u l=0.13u ng=1 m=16 as=0.595p ad=0.595p ps=4.18u pd=4.18u    $ segment of 16 fine units
xcfseg2n      n         fsegb2    n         vss  sg13_lv_nmos w=1.75u l=0.13u ng=1 m=16 as=0.595p ad=0.595p ps=4.18u pd=4.18u    $ segment of 16 fine units
xdrv_fseg3    fsegb3    fseg3     vdd       vss  sg13g2_inv_2    $ static, sized to its gates
xcfseg3p      p         fsegb3    p         vss  sg13_lv_nmos w=1.75u l=0.13u ng=1 m=16 as=0.595p ad=0.595p ps=4.18u pd=4.18u    $ segment of 16 fine units
xcfseg3n      n         fsegb3    n         vss  sg13_lv_nmos w=1.75u l=0.13u ng=1 m=16 as=0.595p ad=0.595p ps=4.18u pd=4.18u    $ segment of 16 fine units
xdrv_fseg4    fsegb4    fseg4     vdd       vss  sg13g2_inv_2    $ static, sized to its gates
xcfseg4p      p         fsegb4    p         vss  sg13_lv_nmos w=1.75u l=0.13u ng=1 m=16 as=0.595p ad=0.595p ps=4.18u pd=4.18u    $ segment of 16 fine units
xcfseg4n      n         fsegb4    n         vss  sg13_lv_nmos w=1.75u l=0.13u ng=1 m=16 as=0.595p ad=0.595p ps=4.18u pd=4.18u    $ segment of 16 fine units
xdrv_fseg5    fsegb5    fseg5     vdd       vss  sg13g2_inv_2    $ static, sized to its gates
xcfseg5p      p         fsegb5    p         vss  sg13_lv_nmos w=1.75u l=0.13u ng=1 m=16 as=0.595p ad=0.595p ps=4.18u pd=4.18u    $ segment of 16 fine units
xcfseg5n      n         fsegb5    n         vss  sg13_lv_nmos w=1.75u l=0.13u ng=1 m=16 as=0.595p ad=0.595p ps=4.18u pd=4.18u    $ segment of 16 fine units
xdrv_fseg6    fsegb6    fseg6     vdd       vss  sg13g2_inv_2    $ static, sized to its gates
xcfseg6p      p         fsegb6    p         vss  sg13_lv_nmos w=1.75u l=0.13u ng=1 m=16 as=0.595p ad=0.595p ps=4.18u pd=4.18u    $ segment of 16 fine units
xcfseg6n      n         fsegb6    n         vss  sg13_lv_nmos w=1.75u l=0.13u ng=1 m=16 as=0.595p ad=0.595p ps=4.18u pd=4.18u    $ segment of 16 fine units
xdrv_fseg7    fsegb7    fseg7     vdd       vss  sg13g2_inv_2    $ static, sized to its gates
xcfseg7p      p         fsegb7    p         vss  sg13_lv_nmos w=1.75u l=0.13u ng=1 m=16 as=0.595p ad=0.595p ps=4.18u pd=4.18u    $ segment of 16 fine units
xcfseg7n      n         fsegb7    n         vss  sg13_lv_nmos w=1.75u l=0.13u ng=1 m=16 as=0.595p ad=0.595p ps=4.18u pd=4.18u    $ segment of 16 fine units
xdrv_fseg8    fsegb8    fseg8     vdd       vss  sg13g2_inv_2    $ static, sized to its gates
xcfseg8p      p         fsegb8    p         vss  sg13_lv_nmos w=1.75u l=0.13u ng=1 m=16 as=0.595p ad=0.595p ps=4.18u pd=4.18u    $ segment of 16 fine units
xcfseg8n      n         fsegb8    n         vss  sg13_lv_nmos w=1.75u l=0.13u ng=1 m=16 as=0.595p ad=0.595p ps=4.18u pd=4.18u    $ segment of 16 fine units
xdrv_fseg9    fsegb9    fseg9     vdd       vss  sg13g2_inv_2    $ static, sized to its gates
xcfseg9p      p         fsegb9    p         vss  sg13_lv_nmos w=1.75u l=0.13u ng=1 m=16 as=0.595p ad=0.595p ps=4.18u pd=4.18u    $ segment of 16 fine units
xcfseg9n      n         fsegb9    n         vss  sg13_lv_nmos w=1.75u l=0.13u ng=1 m=16 as=0.595p ad=0.595p ps=4.18u pd=4.18u    $ segment of 16 fine units
xdrv_fseg10   fsegb10   fseg10    vdd       vss  sg13g2_inv_2    $ static, sized to its gates
xcfseg10p     p         fsegb10   p         vss  sg13_lv_nmos w=1.75u l=0.13u ng=1 m=16 as=0.595p ad=0.595p ps=4.18u pd=4.18u    $ segment of 16 fine units
xcfseg10n     n         fsegb10   n         vss  sg13_lv_nmos w=1.75u l=0.13u ng=1 m=16 as=0.595p ad=0.595p ps=4.18u pd=4.18u    $ segment of 16 fine units
xdrv_fseg11   fsegb11   fseg11    vdd       vss  sg13g2_inv_2    $ static, sized to its gates
xcfseg11p     p         fsegb11   p         vss  sg13_lv_nmos w=1.75u l=0.13u ng=1 m=16 as=0.595p ad=0.595p ps=4.18u pd=4.18u    $ segment of 16 fine units
xcfseg11n     n         fsegb11   n         vss  sg13_lv_nmos w=1.75u l=0.13u ng=1 m=16 as=0.595p ad=0.595p ps=4.18u pd=4.18u    $ segment of 16 fine units
xdrv_fseg12   fsegb12   fseg12    vdd       vss  sg13g2_inv_2    $ static, sized to its gates
xcfseg12p     p         fsegb12   p         vss  sg13_lv_nmos w=1.75u l=0.13u ng=1 m=16 as=0.595p ad=0.595p ps=4.18u pd=4.18u    $ segment of 16 fine units
xcfseg12n     n         fsegb12   n         vss  sg13_lv_nmos w=1.75u l=0.13u ng=1 m=16 as=0.595p ad=0.595p ps=4.18u pd=4.18u    $ segment of 16 fine units
xdrv_fseg13   fsegb13   fseg13    vdd       vss  sg13g2_inv_2    $ static, sized to its gates
xcfseg13p     p         fsegb13   p         vss  sg13_lv_nmos w=1.75u l=0.13u ng=1 m=16 as=0.595p ad=0.595p ps=4.18u pd=4.18u    $ segment of 16 fine units
xcfseg13n     n         fsegb13   n         vss  sg13_lv_nmos w=1.75u l=0.13u ng=1 m=16 as=0.595p ad=0.595p ps=4.18u pd=4.18u    $ segment of 16 fine units
xdrv_fseg14   fsegb14   fseg14    vdd       vss  sg13g2_inv_2    $ static, sized to its gates
xcfseg14p     p         fsegb14   p         vss  sg13_lv_nmos w=1.75u l=0.13u ng=1 m=16 as=0.595p ad=0.595p ps=4.18u pd=4.18u    $ segment of 16 fine units
xcfseg14n     n         fsegb14   n         vss  sg13_lv_nmos w=1.75u l=0.13u ng=1 m=16 as=0.595p ad=0.595p ps=4.18u pd=4.18u    $ segment of 16 fine units

* funit
xdrv_funit0   funitb0   funit0    vdd       vss  sg13g2_inv_1    $ static, sized to its gates
xcfunit0p     p         funitb0   p         vss  sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u    $ one fine unit
xcfunit0n     n         funitb0   n         vss  sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u    $ one fine unit
xdrv_funit1   funitb1   funit1    vdd       vss  sg13g2_inv_1    $ static, sized to its gates
xcfunit1p     p         funitb1   p         vss  sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u    $ one fine unit
xcfunit1n     n         funitb1   n         vss  sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u    $ one fine unit
xdrv_funit2   funitb2   funit2    vdd       vss  sg13g2_inv_1    $ static, sized to its gates
xcfunit2p     p         funitb2   p         vss  sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u    $ one fine unit
xcfunit2n     n         funitb2   n         vss  sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u    $ one fine unit
xdrv_funit3   funitb3   funit3    vdd       vss  sg13g2_inv_1    $ static, sized to its gates
xcfunit3p     p         funitb3   p         vss  sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u    $ one fine unit
xcfunit3n     n         funitb3   n         vss  sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u    $ one fine unit
xdrv_funit4   funitb4   funit4    vdd       vss  sg13g2_inv_1    $ static, sized to its gates
xcfunit4p     p         funitb4   p         vss  sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u    $ one fine unit
xcfunit4n     n         funitb4   n         vss  sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u    $ one fine unit
xdrv_funit5   funitb5   funit5    vdd       vss  sg13g2_inv_1    $ static, sized to its gates
xcfunit5p     p         funitb5   p         vss  sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u    $ one fine unit
xcfunit5n     n         funitb5   n         vss  sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u    $ one fine unit
xdrv_funit6   funitb6   funit6    vdd       vss  sg13g2_inv_1    $ static, sized to its gates
xcfunit6p     p         funitb6   p         vss  sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u    $ one fine unit
xcfunit6n     n         funitb6   n         vss  sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u    $ one fine unit
xdrv_funit7   funitb7   funit7    vdd       vss  sg13g2_inv_1    $ static, sized to its gates
xcfunit7p     p         funitb7   p         vss  sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u    $ one fine unit
xcfunit7n     n         funitb7   n         vss  sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u    $ one fine unit
xdrv_funit8   funitb8   funit8    vdd       vss  sg13g2_inv_1    $ static, sized to its gates
xcfunit8p     p         funitb8   p         vss  sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u    $ one fine unit
xcfunit8n     n         funitb8   n         vss  sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u    $ one fine unit
xdrv_funit9   funitb9   funit9    vdd       vss  sg13g2_inv_1    $ static, sized to its gates
xcfunit9p     p         funitb9   p         vss  sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u    $ one fine unit
xcfunit9n     n         funitb9   n         vss  sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u    $ one fine unit
xdrv_funit10  funitb10  funit10   vdd       vss  sg13g2_inv_1    $ static, sized to its gates
xcfunit10p    p         funitb10  p         vss  sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u    $ one fine unit
xcfunit10n    n         funitb10  n         vss  sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u    $ one fine unit
xdrv_funit11  funitb11  funit11   vdd       vss  sg13g2_inv_1    $ static, sized to its gates
xcfunit11p    p         funitb11  p         vss  sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u    $ one fine unit
xcfunit11n    n         funitb11  n         vss  sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u    $ one fine unit
xdrv_funit12  funitb12  funit12   vdd       vss  sg13g2_inv_1    $ static, sized to its gates
xcfunit12p    p         funitb12  p         vss  sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u    $ one fine unit
xcfunit12n    n         funitb12  n         vss  sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u    $ one fine unit
xdrv_funit13  funitb13  funit13   vdd       vss  sg13g2_inv_1    $ static, sized to its gates
xcfunit13p    p         funitb13  p         vss  sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u    $ one fine unit
xcfunit13n    n         funitb13  n         vss  sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u    $ one fine unit
xdrv_funit14  funitb14  funit14   vdd       vss  sg13g2_inv_1    $ static, sized to its gates
xcfunit14p    p         funitb14  p         vss  sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u    $ one fine unit
xcfunit14n    n         funitb14  n         vss  sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u    $ one fine unit
xdrv_funit15  funitb15  funit15   vdd       vss  sg13g2_inv_1    $ static, sized to its gates
xcfunit15p    p         funitb15  p         vss  sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u    $ one fine unit
xcfunit15n    n         funitb15  n         vss  sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u    $ one fine unit

* prop
xdrv_prop0    propb0    prop0     vdd       vss  sg13g2_inv_1    $ static, sized to its gates
xcprop0p      p         propb0    p         vss  sg13_lv_nmos w=0.82u l=0.13u ng=1 as=0.279p ad=0.279p ps=2.32u pd=2.32u    $ half a fine unit
xcprop0n      n         propb0    n         vss  sg13_lv_nmos w=0.82u l=0.13u ng=1 as=0.279p ad=0.279p ps=2.32u pd=2.32u    $ half a fine unit
xdrv_prop1    propb1    prop1     vdd       vss  sg13g2_inv_1    $ static, sized to its gates
xcprop1p      p         propb1    p         vss  sg13_lv_nmos w=0.82u l=0.13u ng=1 as=0.279p ad=0.279p ps=2.32u pd=2.32u    $ half a fine unit
xcprop1n      n         propb1    n         vss  sg13_lv_nmos w=0.82u l=0.13u ng=1 as=0.279p ad=0.279p ps=2.32u pd=2.32u    $ half a fine unit
xdrv_prop2    propb2    prop2     vdd       vss  sg13g2_inv_1    $ static, sized to its gates
xcprop2p      p         propb2    p         vss  sg13_lv_nmos w=0.82u l=0.13u ng=1 as=0.279p ad=0.279p ps=2.32u pd=2.32u    $ half a fine unit
xcprop2n      n         propb2    n         vss  sg13_lv_nmos w=0.82u l=0.13u ng=1 as=0.279p ad=0.279p ps=2.32u pd=2.32u    $ half a fine unit
xdrv_prop3    propb3    prop3     vdd       vss  sg13g2_inv_1    $ static, sized to its gates
xcprop3p      p         propb3    p         vss  sg13_lv_nmos w=0.82u l=0.13u ng=1 as=0.279p ad=0.279p ps=2.32u pd=2.32u    $ half a fine unit
xcprop3n      n         propb3    n         vss  sg13_lv_nmos w=0.82u l=0.13u ng=1 as=0.279p ad=0.279p ps=2.32u pd=2.32u    $ half a fine unit
xdrv_prop4    propb4    prop4     vdd       vss  sg13g2_inv_1    $ static, sized to its gates
xcprop4p      p         propb4    p         vss  sg13_lv_nmos w=0.82u l=0.13u ng=1 as=0.279p ad=0.279p ps=2.32u pd=2.32u    $ half a fine unit
xcprop4n      n         propb4    n         vss  sg13_lv_nmos w=0.82u l=0.13u ng=1 as=0.279p ad=0.279p ps=2.32u pd=2.32u    $ half a fine unit
xdrv_prop5    propb5    prop5     vdd       vss  sg13g2_inv_1    $ static, sized to its gates
xcprop5p      p         propb5    p         vss  sg13_lv_nmos w=0.82u l=0.13u ng=1 as=0.279p ad=0.279p ps=2.32u pd=2.32u    $ half a fine unit
xcprop5n      n         propb5    n         vss  sg13_lv_nmos w=0.82u l=0.13u ng=1 as=0.279p ad=0.279p ps=2.32u pd=2.32u    $ half a fine unit
xdrv_prop6    propb6    prop6     vdd       vss  sg13g2_inv_1    $ static, sized to its gates
xcprop6p      p         propb6    p         vss  sg13_lv_nmos w=0.82u l=0.13u ng=1 as=0.279p ad=0.279p ps=2.32u pd=2.32u    $ half a fine unit
xcprop6n      n         propb6    n         vss  sg13_lv_nmos w=0.82u l=0.13u ng=1 as=0.279p ad=0.279p ps=2.32u pd=2.32u    $ half a fine unit
xdrv_prop7    propb7    prop7     vdd       vss  sg13g2_inv_1    $ static, sized to its gates
xcprop7p      p         propb7    p         vss  sg13_lv_nmos w=0.82u l=0.13u ng=1 as=0.279p ad=0.279p ps=2.32u pd=2.32u    $ half a fine unit
xcprop7n      n         propb7    n         vss  sg13_lv_nmos w=0.82u l=0.13u ng=1 as=0.279p ad=0.279p ps=2.32u pd=2.32u    $ half a fine unit
xdrv_prop8    propb8    prop8     vdd       vss  sg13g2_inv_1    $ static, sized to its gates
xcprop8p      p         propb8    p         vss  sg13_lv_nmos w=0.82u l=0.13u ng=1 as=0.279p ad=0.279p ps=2.32u pd=2.32u    $ half a fine unit
xcprop8n      n         propb8    n         vss  sg13_lv_nmos w=0.82u l=0.13u ng=1 as=0.279p ad=0.279p ps=2.32u pd=2.32u    $ half a fine unit
xdrv_prop9    propb9    prop9     vdd       vss  sg13g2_inv_1    $ static, sized to its gates
xcprop9p      p         propb9    p         vss  sg13_lv_nmos w=0.82u l=0.13u ng=1 as=0.279p ad=0.279p ps=2.32u pd=2.32u    $ half a fine unit
xcprop9n      n         propb9    n         vss  sg13_lv_nmos w=0.82u l=0.13u ng=1 as=0.279p ad=0.279p ps=2.32u pd=2.32u    $ half a fine unit
xdrv_prop10   propb10   prop10    vdd       vss  sg13g2_inv_1    $ static, sized to its gates
xcprop10p     p         propb10   p         vss  sg13_lv_nmos w=0.82u l=0.13u ng=1 as=0.279p ad=0.279p ps=2.32u pd=2.32u    $ half a fine unit
xcprop10n     n         propb10   n         vss  sg13_lv_nmos w=0.82u l=0.13u ng=1 as=0.279p ad=0.279p ps=2.32u pd=2.32u    $ half a fine unit
xdrv_prop11   propb11   prop11    vdd       vss  sg13g2_inv_1    $ static, sized to its gates
xcprop11p     p         propb11   p         vss  sg13_lv_nmos w=0.82u l=0.13u ng=1 as=0.279p ad=0.279p ps=2.32u pd=2.32u    $ half a fine unit
xcprop11n     n         propb11   n         vss  sg13_lv_nmos w=0.82u l=0.13u ng=1 as=0.279p ad=0.279p ps=2.32u pd=2.32u    $ half a fine unit
xdrv_prop12   propb12   prop12    vdd       vss  sg13g2_inv_1    $ static, sized to its gates
xcprop12p     p         propb12   p         vss  sg13_lv_nmos w=0.82u l=0.13u ng=1 as=0.279p ad=0.279p ps=2.32u pd=2.32u    $ half a fine unit
xcprop12n     n         propb12   n         vss  sg13_lv_nmos w=0.82u l=0.13u ng=1 as=0.279p ad=0.279p ps=2.32u pd=2.32u    $ half a fine unit
xdrv_prop13   propb13   prop13    vdd       vss  sg13g2_inv_1    $ static, sized to its gates
xcprop13p     p         propb13   p         vss  sg13_lv_nmos w=0.82u l=0.13u ng=1 as=0.279p ad=0.279p ps=2.32u pd=2.32u    $ half a fine unit
xcprop13n     n         propb13   n         vss  sg13_lv_nmos w=0.82u l=0.13u ng=1 as=0.279p ad=0.279p ps=2.32u pd=2.32u    $ half a fine unit
xdrv_prop14   propb14   prop14    vdd       vss  sg13g2_inv_1    $ static, sized to its gates
xcprop14p     p         propb14   p         vss  sg13_lv_nmos w=0.82u l=0.13u ng=1 as=0.279p ad=0.279p ps=2.32u pd=2.32u    $ half a fine unit
xcprop14n     n         propb14   n         vss  sg13_lv_nmos w=0.82u l=0.13u ng=1 as=0.279p ad=0.279p ps=2.32u pd=2.32u    $ half a fine unit
xdrv_prop15   propb15   prop15    vdd       vss  sg13g2_inv_1    $ static, sized to its gates
xcprop15p     p         propb15   p         vss  sg13_lv_nmos w=0.82u l=0.13u ng=1 as=0.279p ad=0.279p ps=2.32u pd=2.32u    $ half a fine unit
xcprop15n     n         propb15   n         vss  sg13_lv_nmos w=0.82u l=0.13u ng=1 as=0.279p ad=0.279p ps=2.32u pd=2.32u    $ half a fine unit
xdrv_prop16   propb16   prop16    vdd       vss  sg13g2_inv_1    $ static, sized to its gates
xcprop16p     p         propb16   p         vss  sg13_lv_nmos w=0.82u l=0.13u ng=1 as=0.279p ad=0.279p ps=2.32u pd=2.32u    $ half a fine unit
xcprop16n     n         propb16   n         vss  sg13_lv_nmos w=0.82u l=0.13u ng=1 as=0.279p ad=0.279p ps=2.32u pd=2.32u    $ half a fine unit
xdrv_prop17   propb17   prop17    vdd       vss  sg13g2_inv_1    $ static, sized to its gates
xcprop17p     p         propb17   p         vss  sg13_lv_nmos w=0.82u l=0.13u ng=1 as=0.279p ad=0.279p ps=2.32u pd=2.32u    $ half a fine unit
xcprop17n     n         propb17   n         vss  sg13_lv_nmos w=0.82u l=0.13u ng=1 as=0.279p ad=0.279p ps=2.32u pd=2.32u    $ half a fine unit
xdrv_prop18   propb18   prop18    vdd       vss  sg13g2_inv_1    $ static, sized to its gates
xcprop18p     p         propb18   p         vss  sg13_lv_nmos w=0.82u l=0.13u ng=1 as=0.279p ad=0.279p ps=2.32u pd=2.32u    $ half a fine unit
xcprop18n     n         propb18   n         vss  sg13_lv_nmos w=0.82u l=0.13u ng=1 as=0.279p ad=0.279p ps=2.32u pd=2.32u    $ half a fine unit
xdrv_prop19   propb19   prop19    vdd       vss  sg13g2_inv_1    $ static, sized to its gates
xcprop19p     p         propb19   p         vss  sg13_lv_nmos w=0.82u l=0.13u ng=1 as=0.279p ad=0.279p ps=2.32u pd=2.32u    $ half a fine unit
xcprop19n     n         propb19   n         vss  sg13_lv_nmos w=0.82u l=0.13u ng=1 as=0.279p ad=0.279p ps=2.32u pd=2.32u    $ half a fine unit
xdrv_prop20   propb20   prop20    vdd       vss  sg13g2_inv_1    $ static, sized to its gates
xcprop20p     p         propb20   p         vss  sg13_lv_nmos w=0.82u l=0.13u ng=1 as=0.279p ad=0.279p ps=2.32u pd=2.32u    $ half a fine unit
xcprop20n     n         propb20   n         vss  sg13_lv_nmos w=0.82u l=0.13u ng=1 as=0.279p ad=0.279p ps=2.32u pd=2.32u    $ half a fine unit
xdrv_prop21   propb21   prop21    vdd       vss  sg13g2_inv_1    $ static, sized to its gates
xcprop21p     p         propb21   p         vss  sg13_lv_nmos w=0.82u l=0.13u ng=1 as=0.279p ad=0.279p ps=2.32u pd=2.32u    $ half a fine unit
xcprop21n     n         propb21   n         vss  sg13_lv_nmos w=0.82u l=0.13u ng=1 as=0.279p ad=0.279p ps=2.32u pd=2.32u    $ half a fine unit
xdrv_prop22   propb22   prop22    vdd       vss  sg13g2_inv_1    $ static, sized to its gates
xcprop22p     p         propb22   p         vss  sg13_lv_nmos w=0.82u l=0.13u ng=1 as=0.279p ad=0.279p ps=2.32u pd=2.32u    $ half a fine unit
xcprop22n     n         propb22   n         vss  sg13_lv_nmos w=0.82u l=0.13u ng=1 as=0.279p ad=0.279p ps=2.32u pd=2.32u    $ half a fine unit
xdrv_prop23   propb23   prop23    vdd       vss  sg13g2_inv_1    $ static, sized to its gates
xcprop23p     p         propb23   p         vss  sg13_lv_nmos w=0.82u l=0.13u ng=1 as=0.279p ad=0.279p ps=2.32u pd=2.32u    $ half a fine unit
xcprop23n     n         propb23   n         vss  sg13_lv_nmos w=0.82u l=0.13u ng=1 as=0.279p ad=0.279p ps=2.32u pd=2.32u    $ half a fine unit
xdrv_prop24   propb24   prop24    vdd       vss  sg13g2_inv_1    $ static, sized to its gates
xcprop24p     p         propb24   p         vss  sg13_lv_nmos w=0.82u l=0.13u ng=1 as=0.279p ad=0.279p ps=2.32u pd=2.32u    $ half a fine unit
xcprop24n     n         propb24   n         vss  sg13_lv_nmos w=0.82u l=0.13u ng=1 as=0.279p ad=0.279p ps=2.32u pd=2.32u    $ half a fine unit
xdrv_prop25   propb25   prop25    vdd       vss  sg13g2_inv_1    $ static, sized to its gates
xcprop25p     p         propb25   p         vss  sg13_lv_nmos w=0.82u l=0.13u ng=1 as=0.279p ad=0.279p ps=2.32u pd=2.32u    $ half a fine unit
xcprop25n     n         propb25   n         vss  sg13_lv_nmos w=0.82u l=0.13u ng=1 as=0.279p ad=0.279p ps=2.32u pd=2.32u    $ half a fine unit
xdrv_prop26   propb26   prop26    vdd       vss  sg13g2_inv_1    $ static, sized to its gates
xcprop26p     p         propb26   p         vss  sg13_lv_nmos w=0.82u l=0.13u ng=1 as=0.279p ad=0.279p ps=2.32u pd=2.32u    $ half a fine unit
xcprop26n     n         propb26   n         vss  sg13_lv_nmos w=0.82u l=0.13u ng=1 as=0.279p ad=0.279p ps=2.32u pd=2.32u    $ half a fine unit
xdrv_prop27   propb27   prop27    vdd       vss  sg13g2_inv_1    $ static, sized to its gates
xcprop27p     p         propb27   p         vss  sg13_lv_nmos w=0.82u l=0.13u ng=1 as=0.279p ad=0.279p ps=2.32u pd=2.32u    $ half a fine unit
xcprop27n     n         propb27   n         vss  sg13_lv_nmos w=0.82u l=0.13u ng=1 as=0.279p ad=0.279p ps=2.32u pd=2.32u    $ half a fine unit
xdrv_prop28   propb28   prop28    vdd       vss  sg13g2_inv_1    $ static, sized to its gates
xcprop28p     p         propb28   p         vss  sg13_lv_nmos w=0.82u l=0.13u ng=1 as=0.279p ad=0.279p ps=2.32u pd=2.32u    $ half a fine unit
xcprop28n     n         propb28   n         vss  sg13_lv_nmos w=0.82u l=0.13u ng=1 as=0.279p ad=0.279p ps=2.32u pd=2.32u    $ half a fine unit
xdrv_prop29   propb29   prop29    vdd       vss  sg13g2_inv_1    $ static, sized to its gates
xcprop29p     p         propb29   p         vss  sg13_lv_nmos w=0.82u l=0.13u ng=1 as=0.279p ad=0.279p ps=2.32u pd=2.32u    $ half a fine unit
xcprop29n     n         propb29   n         vss  sg13_lv_nmos w=0.82u l=0.13u ng=1 as=0.279p ad=0.279p ps=2.32u pd=2.32u    $ half a fine unit
xdrv_prop30   propb30   prop30    vdd       vss  sg13g2_inv_1    $ static, sized to its gates
xcprop30p     p         propb30   p         vss  sg13_lv_nmos w=0.82u l=0.13u ng=1 as=0.279p ad=0.279p ps=2.32u pd=2.32u    $ half a fine unit
xcprop30n     n         propb30   n         vss  sg13_lv_nmos w=0.82u l=0.13u ng=1 as=0.279p ad=0.279p ps=2.32u pd=2.32u    $ half a fine unit
xdrv_prop31   propb31   prop31    vdd       vss  sg13g2_inv_1    $ static, sized to its gates
xcprop31p     p         propb31   p         vss  sg13_lv_nmos w=0.82u l=0.13u ng=1 as=0.279p ad=0.279p ps=2.32u pd=2.32u    $ half a fine unit
xcprop31n     n         propb31   n         vss  sg13_lv_nmos w=0.82u l=0.13u ng=1 as=0.279p ad=0.279p ps=2.32u pd=2.32u    $ half a fine unit

* ==============================================================================
* Estimated wire loads
* ==============================================================================

cwp        p         vss       40f
cwn        n         vss       40f
cwtop      top       vss       10f
cwfoot     foot      vss       10f
cwpgate    pgate     vss       5f
cwngate    ngate     vss       3f
cwbwa0     bwa0      vss       20f
cwbwb0     bwb0      vss       20f
cwgate0    gate0     vss       3f
cwbwa1     bwa1      vss       20f
cwbwb1     bwb1      vss       20f
cwgate1    gate1     vss       3f
cwbwa2     bwa2      vss       20f
cwbwb2     bwb2      vss       20f
cwgate2    gate2     vss       3f
cwbwa3     bwa3      vss       20f
cwbwb3     bwb3      vss       20f
cwgate3    gate3     vss       3f
cwbwa4     bwa4      vss       20f
cwbwb4     bwb4      vss       20f
cwgate4    gate4     vss       3f
cwbwa5     bwa5      vss       20f
cwbwb5     bwb5      vss       20f
cwgate5    gate5     vss       3f
cwbwa6     bwa6      vss       20f
cwbwb6     bwb6      vss       20f
cwgate6    gate6     vss       3f
cwbwa7     bwa7      vss       20f
cwbwb7     bwb7      vss       20f
cwgate7    gate7     vss       3f
cwbwa8     bwa8      vss       20f
cwbwb8     bwb8      vss       20f
cwgate8    gate8     vss       3f
cwbwa9     bwa9      vss       20f
cwbwb9     bwb9      vss       20f
cwgate9    gate9     vss       3f
cwbwa10    bwa10     vss       20f
cwbwb10    bwb10     vss       20f
cwgate10   gate10    vss       3f
cwbwa11    bwa11     vss       20f
cwbwb11    bwb11     vss       20f
cwgate11   gate11    vss       3f
cwbwa12    bwa12     vss       20f
cwbwb12    bwb12     vss       20f
cwgate12   gate12    vss       3f
cwbwa13    bwa13     vss       20f
cwbwb13    bwb13     vss       20f
cwgate13   gate13    vss       3f
cwfseg0    fsegb0   vss       2f
cwfseg1    fsegb1   vss       2f
cwfseg2    fsegb2   vss       2f
cwfseg3    fsegb3   vss       2f
cwfseg4    fsegb4   vss       2f
cwfseg5    fsegb5   vss       2f
cwfseg6    fsegb6   vss       2f
cwfseg7    fsegb7   vss       2f
cwfseg8    fsegb8   vss       2f
cwfseg9    fsegb9   vss       2f
cwfseg10   fsegb10  vss       2f
cwfseg11   fsegb11  vss       2f
cwfseg12   fsegb12  vss       2f
cwfseg13   fsegb13  vss       2f
cwfseg14   fsegb14  vss       2f
cwfunit0   funitb0  vss       2f
cwfunit1   funitb1  vss       2f
cwfunit2   funitb2  vss       2f
cwfunit3   funitb3  vss       2f
cwfunit4   funitb4  vss       2f
cwfunit5   funitb5  vss       2f
cwfunit6   funitb6  vss       2f
cwfunit7   funitb7  vss       2f
cwfunit8   funitb8  vss       2f
cwfunit9   funitb9  vss       2f
cwfunit10  funitb10 vss       2f
cwfunit11  funitb11 vss       2f
cwfunit12  funitb12 vss       2f
cwfunit13  funitb13 vss       2f
cwfunit14  funitb14 vss       2f
cwfunit15  funitb15 vss       2f
cwprop0    propb0   vss       2f
cwprop1    propb1   vss       2f
cwprop2    propb2   vss       2f
cwprop3    propb3   vss       2f
cwprop4    propb4   vss       2f
cwprop5    propb5   vss       2f
cwprop6    propb6   vss       2f
cwprop7    propb7   vss       2f
cwprop8    propb8   vss       2f
cwprop9    propb9   vss       2f
cwprop10   propb10  vss       2f
cwprop11   propb11  vss       2f
cwprop12   propb12  vss       2f
cwprop13   propb13  vss       2f
cwprop14   propb14  vss       2f
cwprop15   propb15  vss       2f
cwprop16   propb16  vss       2f
cwprop17   propb17  vss       2f
cwprop18   propb18  vss       2f
cwprop19   propb19  vss       2f
cwprop20   propb20  vss       2f
cwprop21   propb21  vss       2f
cwprop22   propb22  vss       2f
cwprop23   propb23  vss       2f
cwprop24   propb24  vss       2f
cwprop25   propb25  vss       2f
cwprop26   propb26  vss       2f
cwprop27   propb27  vss       2f
cwprop28   propb28  vss       2f
cwprop29   propb29  vss       2f
cwprop30   propb30  vss       2f
cwprop31   propb31  vss       2f

.ends swo_core
