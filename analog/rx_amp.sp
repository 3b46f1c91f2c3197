* ------------------------------------------------------------------------------
* rx_amp.sp      Clock-recovery amplifier and 4 GHz output buffer
* ------------------------------------------------------------------------------

.subckt rx_amp inp inn ibias out vdd vss

* ==============================================================================
* Input coupling and bias
* ==============================================================================

xcin1  inp   gp    cap_cmim        w=10u   l=10u   $ 150 fF, 10 % loss into the pair
xcin2  inn   gn    cap_cmim        w=10u   l=10u   $ 150 fF, 10 % loss into the pair
xrb1   gp    vbin  vss  rppd       w=0.5u  l=19u   $ 10 kohm, 100 MHz corner
xrb2   gn    vbin  vss  rppd       w=0.5u  l=19u   $ 10 kohm, 100 MHz corner
xrd1   vdd   vbin  vss  rppd       w=0.5u  l=13u   $ divider top, 0.9 V at typical
xrd2   vbin  vss   vss  rppd       w=0.5u  l=40u   $ divider bottom, 43 uA
xcbin  vbin  vss   cap_cmim        w=10u   l=10u   $ 150 fF holds vbin against the tank

* ==============================================================================
* Differential stage
* ==============================================================================

xmref   ibias  ibias  vss   vss  sg13_lv_nmos  w=2u   l=0.5u   ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u  $ takes ibias_rx, 68 uA at typical
xmtail  tail   ibias  vss   vss  sg13_lv_nmos  w=32u  l=0.5u   ng=8  as=7.28p  ad=6.08p  ps=43.6u  pd=35u    $ 1:16, 1.1 mA tail at typical
xm1     on     gp     tail  vss  sg13_lv_nmos  w=16u  l=0.13u  ng=8  as=3.64p  ad=3.04p  ps=23.6u  pd=19u    $ wide, leaves the tail 0.2 V at slow
xm2     op     gn     tail  vss  sg13_lv_nmos  w=16u  l=0.13u  ng=8  as=3.64p  ad=3.04p  ps=23.6u  pd=19u    $ wide, leaves the tail 0.2 V at slow
xrl1    vdd    op     vss   rppd               w=2u   l=10u                                                 $ 1.3 kohm, limits at 0.65 V swing
xrl2    vdd    on     vss   rppd               w=2u   l=10u                                                 $ 1.3 kohm, limits at 0.65 V swing

* ==============================================================================
* Buffer coupling and self-bias
* ==============================================================================

* Each first inverter is biased at its own switching threshold through a
* feedback resistor, so the stage 1 common mode and the inverter threshold
* never have to track over the corners.
xca   op  a0  cap_cmim        w=10u   l=10u   $ 150 fF, a0 keeps 80 % of op
xcb   on  b0  cap_cmim        w=10u   l=10u   $ 150 fF, b0 keeps 80 % of on
xrfa  a0  a1  vss  rppd       w=0.5u  l=40u   $ 21 kohm, settled well inside 5 ns
xrfb  b0  b1  vss  rppd       w=0.5u  l=40u   $ 21 kohm, settled well inside 5 ns

* ==============================================================================
* Buffer chains
* ==============================================================================

* Chain a drives the output. Chain b is its mirror image, so that both stage 1
* outputs see the same load, and it ends in a dummy driver.
xpa1  a1  a0  vdd  vdd  sg13_lv_pmos  w=11.1u  l=0.13u  ng=6   as=2.66p  ad=2.11p  ps=17.7u  pd=13.4u  $ 1.85 to the nmos, threshold near vdd/2
xna1  a1  a0  vss  vss  sg13_lv_nmos  w=6u     l=0.13u  ng=3   as=1.44p  ad=1.44p  ps=9.44u  pd=9.44u  $ gain 2 at the threshold
xpb1  b1  b0  vdd  vdd  sg13_lv_pmos  w=11.1u  l=0.13u  ng=6   as=2.66p  ad=2.11p  ps=17.7u  pd=13.4u  $ matches xpa1
xnb1  b1  b0  vss  vss  sg13_lv_nmos  w=6u     l=0.13u  ng=3   as=1.44p  ad=1.44p  ps=9.44u  pd=9.44u  $ matches xna1

xpa2  a2  a1  vdd  vdd  sg13_lv_pmos  w=9.3u   l=0.13u  ng=5   as=2.05p  ad=2.05p  ps=13.4u  pd=13.4u  $ 1.86 to the nmos, threshold near vdd/2
xna2  a2  a1  vss  vss  sg13_lv_nmos  w=5u     l=0.13u  ng=3   as=1.2p   ad=1.2p   ps=8.11u  pd=8.11u  $ fanout 0.8 sharpens a1
xpb2  b2  b1  vdd  vdd  sg13_lv_pmos  w=9.3u   l=0.13u  ng=5   as=2.05p  ad=2.05p  ps=13.4u  pd=13.4u  $ matches xpa2
xnb2  b2  b1  vss  vss  sg13_lv_nmos  w=5u     l=0.13u  ng=3   as=1.2p   ad=1.2p   ps=8.11u  pd=8.11u  $ matches xna2

* The predriver is AC-coupled and biased at its own threshold, so its output
* sits near half duty whatever duty a2 carries. Without it a duty error grew
* about twofold in each stage at ss and -40 C, and pulses were lost.
xcpa  a2  a2c  cap_cmim       w=13u   l=13u   $ 250 fF, about four times the predriver gates
xcpb  b2  b2c  cap_cmim       w=13u   l=13u   $ matches xcpa
xrpa  a2c a3   vss  rppd      w=0.5u  l=40u   $ 21 kohm, set at the operating point
xrpb  b2c b3   vss  rppd      w=0.5u  l=40u   $ matches xrpa

xpa3  a3  a2c  vdd  vdd  sg13_lv_pmos  w=18.5u  l=0.13u  ng=9   as=3.82p  ad=3.82p  ps=24.3u  pd=24.3u  $ predriver, fanout 2.5
xna3  a3  a2c  vss  vss  sg13_lv_nmos  w=10u    l=0.13u  ng=5   as=2.2p   ad=2.2p   ps=14.2u  pd=14.2u  $ predriver, fanout 2.5
xpb3  b3  b2c  vdd  vdd  sg13_lv_pmos  w=18.5u  l=0.13u  ng=9   as=3.82p  ad=3.82p  ps=24.3u  pd=24.3u  $ matches xpa3
xnb3  b3  b2c  vss  vss  sg13_lv_nmos  w=10u    l=0.13u  ng=5   as=2.2p   ad=2.2p   ps=14.2u  pd=14.2u  $ matches xna3

* ==============================================================================
* Duty-cycle correction
* ==============================================================================

* The driver input is AC-coupled and takes its level from the correction loop,
* which moves both output crossings by the same time in opposite directions.
* The dummy driver is self-biased like the predriver.
xcda  a3  a3c  cap_cmim       w=16u   l=16u   $ 380 fF, about four times the driver gates
xcdb  b3  b3c  cap_cmim       w=16u   l=16u   $ matches xcda
xrda  a3c ctrl vss  rppd      w=0.5u  l=3.8u  $ 2 kohm, 1 ns pole inside the loop
xrdb  b3c dum  vss  rppd      w=0.5u  l=40u   $ 21 kohm, set at the operating point

xdcc  out  ctrl  ibias  vdd  vss  rx_dcc

* ==============================================================================
* Output driver and dummy
* ==============================================================================

* Fingers stay near 2 um. A single 30 um pmos finger gives half the current
* in this kit's model.
xpd  out  a3c  vdd  vdd  sg13_lv_pmos  w=29.6u  l=0.13u  ng=14  as=6.26p  ad=5.62p  ps=39.7u  pd=34.9u  $ 100 fF in about 25 ps
xnd  out  a3c  vss  vss  sg13_lv_nmos  w=16u    l=0.13u  ng=8   as=3.64p  ad=3.04p  ps=23.6u  pd=19u    $ 100 fF in about 25 ps
xpe  dum  b3c  vdd  vdd  sg13_lv_pmos  w=29.6u  l=0.13u  ng=14  as=6.26p  ad=5.62p  ps=39.7u  pd=34.9u  $ dummy, loads b3 like a3
xne  dum  b3c  vss  vss  sg13_lv_nmos  w=16u    l=0.13u  ng=8   as=3.64p  ad=3.04p  ps=23.6u  pd=19u    $ dummy, loads b3 like a3

* ==============================================================================
* Estimated wire loads
* ==============================================================================

cw_gp    gp    vss  2f   $ estimated wire load
cw_gn    gn    vss  2f   $ estimated wire load
cw_tail  tail  vss  3f   $ estimated wire load
cw_op    op    vss  3f   $ estimated wire load
cw_on    on    vss  3f   $ estimated wire load
cw_a1    a1    vss  2f   $ estimated wire load
cw_b1    b1    vss  2f   $ estimated wire load
cw_a2    a2    vss  3f   $ estimated wire load
cw_b2    b2    vss  3f   $ estimated wire load
cw_a3    a3    vss  5f   $ estimated wire load
cw_b3    b3    vss  5f   $ estimated wire load
cw_a2c   a2c   vss  2f   $ estimated wire load
cw_b2c   b2c   vss  2f   $ estimated wire load
cw_a3c   a3c   vss  3f   $ estimated wire load
cw_b3c   b3c   vss  3f   $ estimated wire load
cw_out   out   vss  8f   $ estimated wire load, driver to pin
cw_dum   dum   vss  8f   $ estimated wire load, matches out

.ends rx_amp
