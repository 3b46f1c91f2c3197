* ------------------------------------------------------------------------------
* rx_dcc.sp      Duty-cycle correction loop of the output clock
* ------------------------------------------------------------------------------

.subckt rx_dcc out ctrl nbias vdd vss

* ==============================================================================
* Output average and reference
* ==============================================================================

* Both sides are halved so that the pmos pair keeps its tail in saturation at
* 1.14 V and -40 C. Every resistor is the same unit, so the duty target rests
* on a ratio of matched units and not on the sheet resistance.
xrs1  out   sense  vss  rppd      w=1u   l=75u    $ 20 kohm unit, wide and long for matching
xrs2  sense vss    vss  rppd      w=1u   l=75u    $ halves the output average
xrr1  vdd   ref    vss  rppd      w=1u   l=75u    $ matches xrs1
xrr2  ref   vss    vss  rppd      w=1u   l=75u    $ three units to vss set vdd/4
xrr3  ref   vss    vss  rppd      w=1u   l=75u    $ three units to vss set vdd/4
xrr4  ref   vss    vss  rppd      w=1u   l=75u    $ three units to vss set vdd/4
xcs   sense vss    cap_cmim       w=4.8u l=4.8u   $ 35 fF, 0.35 ns with 10 kohm
xcr   ref   vss    cap_cmim       w=6.8u l=6.8u   $ 70 fF, 0.35 ns with 5 kohm

* ==============================================================================
* Tail current
* ==============================================================================

xmnb  pbias  nbias  vss  vss  sg13_lv_nmos  w=1u  l=0.5u  ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ half the amplifier's reference, 34 uA at typical
xmpb  pbias  pbias  vdd  vdd  sg13_lv_pmos  w=4u  l=1u    ng=2  as=1.36p  ad=0.76p  ps=9.36u  pd=4.76u  $ long for matching
xmpt  tail   pbias  vdd  vdd  sg13_lv_pmos  w=4u  l=1u    ng=2  as=1.36p  ad=0.76p  ps=9.36u  pd=4.76u  $ 1:1 with xmpb

* ==============================================================================
* Error integrator
* ==============================================================================

* ctrl rises while the output average is above vdd/2. The pair's offset sets
* the duty error, about 0.2 % for each millivolt, so its devices are long.
xmp1  mirror  ref     tail  vdd  sg13_lv_pmos  w=8u  l=1u  ng=4  as=2.12p  ad=1.52p  ps=14.1u  pd=9.52u  $ long for matching
xmp2  stage1  sense   tail  vdd  sg13_lv_pmos  w=8u  l=1u  ng=4  as=2.12p  ad=1.52p  ps=14.1u  pd=9.52u  $ matches xmp1
xmn1  mirror  mirror  vss   vss  sg13_lv_nmos  w=4u  l=1u  ng=2  as=1.36p  ad=0.76p  ps=9.36u  pd=4.76u  $ mirror load, long for matching
xmn2  stage1  mirror  vss   vss  sg13_lv_nmos  w=4u  l=1u  ng=2  as=1.36p  ad=0.76p  ps=9.36u  pd=4.76u  $ matches xmn1

* A second stage lets ctrl sit at the driver threshold, clear of the pair's
* drain level.
xmn3  ctrl    stage1  vss   vss  sg13_lv_nmos  w=32u l=1u  ng=16 as=6.68p  ad=6.08p  ps=42.7u  pd=38.1u  $ eight times xmn2 at eight times its current, so no systematic offset
xmp3  ctrl    pbias   vdd   vdd  sg13_lv_pmos  w=16u l=1u  ng=8  as=3.64p  ad=3.04p  ps=23.6u  pd=19u    $ four times the tail, keeps the output pole far above the crossover
xrz   ctrl    comp    vss   rppd               w=0.5u l=9.5u                                         $ 5 kohm moves the Miller zero to the left half plane
xcc   comp    stage1  cap_cmim                 w=20u  l=20u                                          $ 600 fF, settled within 15 ns at ss and -40 C
xcl   ctrl    vss     cap_cmim                 w=26u  l=26u                                          $ 1 pF takes the 4 GHz current of the driver bias

* ==============================================================================
* Estimated wire loads
* ==============================================================================

cw_sense   sense   vss  3f   $ estimated wire load, route from the output pin
cw_ref     ref     vss  2f   $ estimated wire load
cw_tail    tail    vss  2f   $ estimated wire load
cw_mirror  mirror  vss  2f   $ estimated wire load
cw_stage1  stage1  vss  2f   $ estimated wire load
cw_ctrl    ctrl    vss  5f   $ estimated wire load, route to the buffer input
cw_pbias   pbias   vss  2f   $ estimated wire load

.ends rx_dcc
