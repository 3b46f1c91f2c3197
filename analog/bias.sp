* ------------------------------------------------------------------------------
* bias.sp      Resistor-referenced current bias with start-up
* ------------------------------------------------------------------------------

.subckt bias en ibias_cml ibias_rx ibias_osc vdd vss

* ==============================================================================
* Enable
* ==============================================================================

xmpe   enb  en   vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ logic inverter, static
xmne   enb  en   vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  $ logic inverter, static
xmpd   pg   en   vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ holds the mirror gates off
xmnd   ng   enb  vss  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ discharges ng when disabled

* ==============================================================================
* Reference loop
* ==============================================================================

* The current rises with temperature, from 31 uA in the slow process at -40 C
* to 79 uA in the fast process at 125 C. Only rx_amp and the core take it.
xmn1   ng   ng   vss  vss  sg13_lv_nmos  w=10u   l=1u     ng=2  as=3.4p   ad=1.9p   ps=21.4u  pd=10.8u  $ unit device, long for matching
xmn2   pg   ng   rs   vss  sg13_lv_nmos  w=40u   l=1u     ng=8  as=9.1p   ad=7.6p   ps=53.6u  pd=43u    $ four units, sets delta vgs
xr1    rs   vss  vss  rppd               w=1u    l=7.5u                                                $ 2 kohm sets 50 uA at typical
xmp1   ng   pg   vdd  vdd  sg13_lv_pmos  w=20u   l=1u     ng=4  as=5.3p   ad=3.8p   ps=32.1u  pd=21.5u  $ 50 uA at 0.2 V overdrive
xmp2   pg   pg   vdd  vdd  sg13_lv_pmos  w=20u   l=1u     ng=4  as=5.3p   ad=3.8p   ps=32.1u  pd=21.5u  $ matches xmp1
xc1    vdd  pg   cap_cmim                w=10u   l=10u                                                 $ 150 fF keeps kickback off pg

* ==============================================================================
* Constant-swing reference
* ==============================================================================

* The amplifier holds vdd/5 across four copies of the CML load resistor in
* series, so the mirrored tail current times the load, which sets the divider's
* swing, follows neither process nor temperature.
xmpr   vtop  enb  vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ divider off with en low
xrt1   vtop  vt1  vss  rppd               w=0.5u  l=19u                                                  $ 10 kohm unit
xrt2   vt1   vt2  vss  rppd               w=0.5u  l=19u                                                  $ 10 kohm unit
xrt3   vt2   vt3  vss  rppd               w=0.5u  l=19u                                                  $ 10 kohm unit
xrt4   vt3   vref vss  rppd               w=0.5u  l=19u                                                  $ 10 kohm unit
xrb    vref  vss  vss  rppd               w=0.5u  l=19u                                                  $ one unit of five, vref at vdd/5
xcref  vref  vss  cap_cmim                w=10u   l=10u                                                  $ 150 fF against supply noise

* amplifier
xmot   otail pg   vdd  vdd  sg13_lv_pmos  w=5u    l=1u     ng=1  as=1.7p   ad=1.7p   ps=10.7u  pd=10.7u  $ quarter unit, about 12 uA
xmo1   ox    fb   otail vdd sg13_lv_pmos  w=4u    l=2u     ng=2  as=0.84p  ad=0.68p  ps=5.36u  pd=4.68u  $ pmos pair for an input at 0.2 V
xmo2   pcs   vref otail vdd sg13_lv_pmos  w=4u    l=2u     ng=2  as=0.84p  ad=0.68p  ps=5.36u  pd=4.68u  $ matched to xmo1
xmo3   ox    ox   vss  vss  sg13_lv_nmos  w=2u    l=2u     ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u  $ mirror load, long for offset
xmo4   pcs   ox   vss  vss  sg13_lv_nmos  w=2u    l=2u     ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u  $ matched to xmo3

* pass device and load replica
xmcs   fb    pcs  vdd  vdd  sg13_lv_pmos  w=5u    l=1u     ng=1  as=1.7p   ad=1.7p   ps=10.7u  pd=10.7u  $ equal to the output copy
xrl1   fb    fl1  vss  rppd               w=1u    l=3.8u                                                 $ cml_div2 load copy
xrl2   fl1   fl2  vss  rppd               w=1u    l=3.8u                                                 $ cml_div2 load copy
xrl3   fl2   fl3  vss  rppd               w=1u    l=3.8u                                                 $ cml_div2 load copy
xrl4   fl3   vss  vss  rppd               w=1u    l=3.8u                                                 $ cml_div2 load copy
xcc    vdd   pcs  cap_cmim                w=10u   l=10u                                                  $ 150 fF dominant pole
xmpc   pcs   en   vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ holds the pass gate off

* ==============================================================================
* Outputs
* ==============================================================================

xmp3   ibias_cml  pcs vdd  vdd  sg13_lv_pmos  w=5u   l=1u  ng=1  as=1.7p  ad=1.7p  ps=10.7u  pd=10.7u  $ 1:1 copy of the constant-swing current
xmp4   ibias_rx   pg  vdd  vdd  sg13_lv_pmos  w=20u  l=1u  ng=4  as=5.3p  ad=3.8p  ps=32.1u  pd=21.5u  $ 1:1 copy for rx_amp
xmp5   ibias_osc  pg  vdd  vdd  sg13_lv_pmos  w=20u  l=1u  ng=4  as=5.3p  ad=3.8p  ps=32.1u  pd=21.5u  $ 1:1 copy for the core's pair current

* rx_amp alone gets a share that falls with temperature. The long pmos is held
* fully on, so its mobility sets the current, 18 uA at -40 C against 12 uA at
* 125 C in the slow process. ibias_cml and pg do not see it.
xmpt   ibias_rx   enb  vdd  vdd  sg13_lv_pmos  w=2.8u l=4u  ng=1  as=0.952p ad=0.952p ps=6.28u  pd=6.28u  $ off with en low

* ==============================================================================
* Start-up
* ==============================================================================

* With no current in the loop, ng rests at vss, su rises and xmnk pulls pg down
* until the loop conducts. In operation su sits within 15 mV of vss.
xmps   su   enb  vdd  vdd  sg13_lv_pmos  w=0.15u l=5u     ng=1  as=0.051p ad=0.051p ps=0.98u  pd=0.98u   $ about 1 uA pull-up
xmns   su   ng   vss  vss  sg13_lv_nmos  w=2u    l=0.5u   ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u   $ overpowers xmps once ng rises
xmnz   su   enb  vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u   $ start-up off when disabled
xmnk   pg   su   vss  vss  sg13_lv_nmos  w=0.5u  l=0.5u   ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u   $ pulls pg down until the loop conducts

* ==============================================================================
* Estimated wire loads
* ==============================================================================

cw_pg    pg         vss  5f   $ estimated wire load
cw_ng    ng         vss  5f   $ estimated wire load
cw_su    su         vss  2f   $ estimated wire load
cw_pcs   pcs        vss  5f   $ estimated wire load
cw_fb    fb         vss  3f   $ estimated wire load
cw_ox    ox         vss  2f   $ estimated wire load
cw_cml   ibias_cml  vss  20f  $ estimated wire load, route to the divider
cw_rx    ibias_rx   vss  20f  $ estimated wire load, route to the amplifier
cw_osc   ibias_osc  vss  20f  $ estimated wire load, route to the core

.ends bias
