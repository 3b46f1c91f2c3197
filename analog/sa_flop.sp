* ------------------------------------------------------------------------------
* sa_flop.sp      Sense-amplifier flip-flop with symmetric output latch
* ------------------------------------------------------------------------------

.subckt sa_flop clk d db q qb vdd vss

* ==============================================================================
* Clock and data buffers
* ==============================================================================

* The clock and both data inputs reach the sense amplifier through buffers of
* one structure, two inverters each, so that their delays track over process,
* supply and temperature. Each data buffer carries a third inverter, whose
* delay sets back the sense amplifier's late aperture. The data are crossed
* over there so that q still follows d. The clock's second stage drives the
* wide tail, about 2.9 um2 of gate against 1.2 um2 on the data's, and that
* load and the tail's short aperture bring the split near zero at every corner.
xc1n   clk1   clk    vss   vss  sg13_lv_nmos w=1.5u  l=0.13u  ng=1  as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u  $ a third of the next stage, light on clk
xc1p   clk1   clk    vdd   vdd  sg13_lv_pmos w=3u    l=0.13u  ng=2  as=1.02p  ad=0.51p  ps=7.36u  pd=3.68u  $ trip point near mid-rail
xc2n   clk2   clk1   vss   vss  sg13_lv_nmos w=4.5u  l=0.13u  ng=2  as=1.53p  ad=0.765p ps=10.4u  pd=5.18u  $ drives the tail gate, 2.9 um2
xc2p   clk2   clk1   vdd   vdd  sg13_lv_pmos w=9u    l=0.13u  ng=2  as=3.06p  ad=1.53p  ps=19.4u  pd=9.68u  $ drives the tail gate, 2.9 um2

xd1n   d1     d      vss   vss  sg13_lv_nmos w=1.5u  l=0.13u  ng=1  as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u  $ equal to xc1n
xd1p   d1     d      vdd   vdd  sg13_lv_pmos w=3u    l=0.13u  ng=2  as=1.02p  ad=0.51p  ps=7.36u  pd=3.68u  $ equal to xc1p
xd2n   d2     d1     vss   vss  sg13_lv_nmos w=4.5u  l=0.13u  ng=2  as=1.53p  ad=0.765p ps=10.4u  pd=5.18u  $ equal to xc2n, into the third stage
xd2p   d2     d1     vdd   vdd  sg13_lv_pmos w=9u    l=0.13u  ng=2  as=3.06p  ad=1.53p  ps=19.4u  pd=9.68u  $ equal to xc2p
xd3n   dbar   d2     vss   vss  sg13_lv_nmos w=3u    l=0.13u  ng=2  as=1.02p  ad=0.51p  ps=7.36u  pd=3.68u  $ aperture delay, into the input pair gate
xd3p   dbar   d2     vdd   vdd  sg13_lv_pmos w=6u    l=0.13u  ng=2  as=2.04p  ad=1.02p  ps=13.4u  pd=6.68u  $ aperture delay, into the input pair gate

xdb1n  db1    db     vss   vss  sg13_lv_nmos w=1.5u  l=0.13u  ng=1  as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u  $ matched to xd1n
xdb1p  db1    db     vdd   vdd  sg13_lv_pmos w=3u    l=0.13u  ng=2  as=1.02p  ad=0.51p  ps=7.36u  pd=3.68u  $ matched to xd1p
xdb2n  db2    db1    vss   vss  sg13_lv_nmos w=4.5u  l=0.13u  ng=2  as=1.53p  ad=0.765p ps=10.4u  pd=5.18u  $ matched to xd2n
xdb2p  db2    db1    vdd   vdd  sg13_lv_pmos w=9u    l=0.13u  ng=2  as=3.06p  ad=1.53p  ps=19.4u  pd=9.68u  $ matched to xd2p
xdb3n  dbbar  db2    vss   vss  sg13_lv_nmos w=3u    l=0.13u  ng=2  as=1.02p  ad=0.51p  ps=7.36u  pd=3.68u  $ matched to xd3n
xdb3p  dbbar  db2    vdd   vdd  sg13_lv_pmos w=6u    l=0.13u  ng=2  as=2.04p  ad=1.02p  ps=13.4u  pd=6.68u  $ matched to xd3p

* ==============================================================================
* Sense amplifier
* ==============================================================================

* tail and input pair
xtail  tail   clk2   vss   vss  sg13_lv_nmos w=22u   l=0.13u  ng=11 as=4.1p   ad=3.9p   ps=30u    pd=26u    $ short aperture and clk2 load, centre the split
xind   left   dbbar  tail  vss  sg13_lv_nmos w=4u    l=0.26u  ng=2  as=0.84p  ad=0.68p  ps=5.36u  pd=4.68u  $ four times the area, offset at the slow cold crossing
xindb  right  dbar   tail  vss  sg13_lv_nmos w=4u    l=0.26u  ng=2  as=0.84p  ad=0.68p  ps=5.36u  pd=4.68u  $ matched to xind

* regenerative pair
xnl    setb   resetb left  vss  sg13_lv_nmos w=3u    l=0.13u  ng=2  as=0.63p  ad=0.51p  ps=4.36u  pd=3.68u  $ regeneration gain
xnr    resetb setb   right vss  sg13_lv_nmos w=3u    l=0.13u  ng=2  as=0.63p  ad=0.51p  ps=4.36u  pd=3.68u  $ matched to xnl
xpl    setb   resetb vdd   vdd  sg13_lv_pmos w=4u    l=0.13u  ng=2  as=0.84p  ad=0.68p  ps=5.36u  pd=4.68u  $ keeps gain near the metastable point at the slow corner
xpr    resetb setb   vdd   vdd  sg13_lv_pmos w=4u    l=0.13u  ng=2  as=0.84p  ad=0.68p  ps=5.36u  pd=4.68u  $ matched to xpl

* precharge
* The input pair drains are not precharged to the rail. They rest one
* threshold below it, so the regenerative pair conducts as soon as the tail
* turns on, and the equaliser leaves no charge from the last decision.
* These gates take clk itself, two stages ahead of the tail, so the sense
* nodes are released before the tail turns on. At the falling edge both
* conduct for those two stages, which the output latch rides out.
xprel  setb   clk    vdd   vdd  sg13_lv_pmos w=0.8u  l=0.13u  ng=1  as=0.27p  ad=0.27p  ps=2.28u  pd=2.28u  $ restores within a half period
xprer  resetb clk    vdd   vdd  sg13_lv_pmos w=0.8u  l=0.13u  ng=1  as=0.27p  ad=0.27p  ps=2.28u  pd=2.28u  $ matched to xprel
xequal left   clk    right vdd  sg13_lv_pmos w=0.6u  l=0.13u  ng=1  as=0.2p   ad=0.2p   ps=1.88u  pd=1.88u  $ equalises the drains while clk is low

* static path
* The always-on device lets the low side stay low after the data turn over,
* so a decision made at the edge is the one that is held.
xshort left   vdd    right vss  sg13_lv_nmos w=0.4u  l=0.13u  ng=1  as=0.14p  ad=0.14p  ps=1.48u  pd=1.48u  $ weak against the input pair

* ==============================================================================
* Output latch
* ==============================================================================

* set and reset inverters
xsetn  set    setb   vss   vss  sg13_lv_nmos w=0.3u  l=0.13u  ng=1  as=0.1p   ad=0.1p   ps=1.28u  pd=1.28u  $ light load on setb, q has half a period
xsetp  set    setb   vdd   vdd  sg13_lv_pmos w=0.6u  l=0.13u  ng=1  as=0.2p   ad=0.2p   ps=1.88u  pd=1.88u  $ light load on setb
xresn  reset  resetb vss   vss  sg13_lv_nmos w=0.3u  l=0.13u  ng=1  as=0.1p   ad=0.1p   ps=1.28u  pd=1.28u  $ matched to xsetn
xresp  reset  resetb vdd   vdd  sg13_lv_pmos w=0.6u  l=0.13u  ng=1  as=0.2p   ad=0.2p   ps=1.88u  pd=1.88u  $ matched to xsetp

* push-pull drivers
xqup   q      setb   vdd   vdd  sg13_lv_pmos w=0.6u  l=0.13u  ng=1  as=0.2p   ad=0.2p   ps=1.88u  pd=1.88u  $ light load on setb
xqdn   q      reset  vss   vss  sg13_lv_nmos w=0.4u  l=0.13u  ng=1  as=0.14p  ad=0.14p  ps=1.48u  pd=1.48u  $ matched fall to xqup rise
xqbup  qb     resetb vdd   vdd  sg13_lv_pmos w=0.6u  l=0.13u  ng=1  as=0.2p   ad=0.2p   ps=1.88u  pd=1.88u  $ matched to xqup
xqbdn  qb     set    vss   vss  sg13_lv_nmos w=0.4u  l=0.13u  ng=1  as=0.14p  ad=0.14p  ps=1.48u  pd=1.48u  $ matched to xqdn

* keeper
xkqn   q      qb     vss   vss  sg13_lv_nmos w=0.2u  l=0.5u   ng=1  as=0.07p  ad=0.07p  ps=1.08u  pd=1.08u  $ weak, loses to the drivers
xkqp   q      qb     vdd   vdd  sg13_lv_pmos w=0.2u  l=0.5u   ng=1  as=0.07p  ad=0.07p  ps=1.08u  pd=1.08u  $ weak, loses to the drivers
xkqbn  qb     q      vss   vss  sg13_lv_nmos w=0.2u  l=0.5u   ng=1  as=0.07p  ad=0.07p  ps=1.08u  pd=1.08u  $ matched to xkqn
xkqbp  qb     q      vdd   vdd  sg13_lv_pmos w=0.2u  l=0.5u   ng=1  as=0.07p  ad=0.07p  ps=1.08u  pd=1.08u  $ matched to xkqp

* ==============================================================================
* Estimated wire loads
* ==============================================================================

cwclk1   clk1    vss  0.5f
cwclk2   clk2    vss  0.5f
cwd1     d1      vss  0.5f
cwdb1    db1     vss  0.5f
cwd2     d2      vss  0.5f
cwdb2    db2     vss  0.5f
cwdbar   dbar    vss  0.5f
cwdbbar  dbbar   vss  0.5f
cwtail   tail    vss  0.5f
cwleft   left    vss  0.5f
cwright  right   vss  0.5f
cwsetb   setb    vss  1f
cwresetb resetb  vss  1f
cwset    set     vss  0.5f
cwreset  reset   vss  0.5f
cwq      q       vss  1f
cwqb     qb      vss  1f

.ends sa_flop
