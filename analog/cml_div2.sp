* ------------------------------------------------------------------------------
* cml_div2.sp      Current-mode divide-by-2 with CMOS outputs
* ------------------------------------------------------------------------------

.subckt cml_div2 inp inn ibias out outb vdd vss

* ==============================================================================
* Input coupling and clock bias
* ==============================================================================
xc_inp       inp      clk      cap_cmim w=5.8u l=5.8u      $ 51 fF, passes 0.57 of the tank swing to the gates
xc_inn       inn      clkb     cap_cmim w=5.8u l=5.8u      $ 51 fF, passes 0.57 of the tank swing to the gates
xr_clk       clk      vclk     vss      rppd w=0.5u l=19u  $ 10 k, 180 MHz high-pass with the gate node
xr_clkb      clkb     vclk     vss      rppd w=0.5u l=19u  $ 10 k, 180 MHz high-pass with the gate node
xr_top       vdd      vclk     vss      rppd w=1u l=11.1u  $ 2.8 k, clock bias at 0.77 vdd, gate peak under 1.32 V
xr_bottom    vclk     vss      vss      rppd w=0.5u l=19u  $ 10 k, 95 uA divider current
xc_vclk      vclk     vss      cap_cmim w=12u l=12u        $ 216 fF, holds vclk against clock kickback

* estimated wire loads
c_clk        clk      vss      3f
c_clkb       clkb     vss      3f

* ==============================================================================
* Tail mirror
* ==============================================================================
* ibias carries the bias cell's constant-swing current, 43 to 64 uA
xm_diode     ibias    ibias    vss      vss  sg13_lv_nmos w=2u l=0.5u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06       $ mirror reference, long for output resistance
xm_tail_m    tail_m   ibias    vss      vss  sg13_lv_nmos w=2u l=0.5u ng=1 m=16 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06  $ 16x, 0.6 mA with its drain near 0.2 V
xm_tail_s    tail_s   ibias    vss      vss  sg13_lv_nmos w=2u l=0.5u ng=1 m=16 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06  $ 16x, 0.6 mA with its drain near 0.2 V

* ==============================================================================
* Master latch, tracks while clk is high
* ==============================================================================
xm_ck_m      track_m  clk      tail_m   vss  sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.9e-12 as=3.4e-12 pd=1.076e-05 ps=2.136e-05  $ clock pair, 10 um keeps the tail headroom at the lower bias
xm_ckb_m     hold_m   clkb     tail_m   vss  sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.9e-12 as=3.4e-12 pd=1.076e-05 ps=2.136e-05  $ clock pair, 10 um keeps the tail headroom at the lower bias
xm_d_m       mqb      sqb      track_m  vss  sg13_lv_nmos w=4u l=0.13u ng=2 ad=7.6e-13 as=1.36e-12 pd=4.76e-06 ps=9.36e-06    $ sense pair, inverted slave output
xm_db_m      mq       sq       track_m  vss  sg13_lv_nmos w=4u l=0.13u ng=2 ad=7.6e-13 as=1.36e-12 pd=4.76e-06 ps=9.36e-06    $ sense pair, inverted slave output
xm_l_m       mqb      mq       hold_m   vss  sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52e-12 as=2.72e-12 pd=8.76e-06 ps=1.736e-05  $ latch pair, wide for a hold gain above 1
xm_lb_m      mq       mqb      hold_m   vss  sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52e-12 as=2.72e-12 pd=8.76e-06 ps=1.736e-05  $ latch pair, wide for a hold gain above 1
xr_mq        vdd      mq       vss      rppd w=1u l=3.8u                                                                      $ 1 k load, 0.6 V swing
xr_mqb       vdd      mqb      vss      rppd w=1u l=3.8u                                                                      $ 1 k load, 0.6 V swing

* ==============================================================================
* Slave latch, tracks while clkb is high
* ==============================================================================
xm_ck_s      track_s  clkb     tail_s   vss  sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.9e-12 as=3.4e-12 pd=1.076e-05 ps=2.136e-05  $ clock pair, as the master
xm_ckb_s     hold_s   clk      tail_s   vss  sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.9e-12 as=3.4e-12 pd=1.076e-05 ps=2.136e-05  $ clock pair, as the master
xm_d_s       sqb      mq       track_s  vss  sg13_lv_nmos w=4u l=0.13u ng=2 ad=7.6e-13 as=1.36e-12 pd=4.76e-06 ps=9.36e-06    $ sense pair, as the master
xm_db_s      sq       mqb      track_s  vss  sg13_lv_nmos w=4u l=0.13u ng=2 ad=7.6e-13 as=1.36e-12 pd=4.76e-06 ps=9.36e-06    $ sense pair, as the master
xm_l_s       sqb      sq       hold_s   vss  sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52e-12 as=2.72e-12 pd=8.76e-06 ps=1.736e-05  $ latch pair, as the master
xm_lb_s      sq       sqb      hold_s   vss  sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52e-12 as=2.72e-12 pd=8.76e-06 ps=1.736e-05  $ latch pair, as the master
xr_sq        vdd      sq       vss      rppd w=1u l=3.8u                                                                      $ load, as the master
xr_sqb       vdd      sqb      vss      rppd w=1u l=3.8u                                                                      $ load, as the master

* estimated wire loads
c_mq         mq       vss      4f
c_mqb        mqb      vss      4f
c_sq         sq       vss      4f
c_sqb        sqb      vss      4f

* ==============================================================================
* CML to CMOS
* ==============================================================================
* The CML levels sit near vdd, so they are AC-coupled onto inverters biased at
* their own switching point by a replica.
xm_rep_n     vmid     vmid     vss      vss  sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06  $ replica of the first inverter at half width
xm_rep_p     vmid     vmid     vdd      vdd  sg13_lv_pmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06  $ replica of the first inverter at half width
xc_vmid      vmid     vss      cap_cmim w=8u l=8u                                                                          $ 96 fF decoupling
xc_a         sq       ga       cap_cmim w=7u l=7u                                                                          $ 75 fF, light load on the slave outputs
xc_b         sqb      gb       cap_cmim w=7u l=7u                                                                          $ 75 fF, light load on the slave outputs
xr_a         ga       vmid     vss      rppd w=0.5u l=6.5u                                                                 $ 3.4 k, settles a start offset within 0.3 ns
xr_b         gb       vmid     vss      rppd w=0.5u l=6.5u                                                                 $ 3.4 k, settles a start offset within 0.3 ns

xm_a1n       a1       ga       vss      vss  sg13_lv_nmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06    $ small-signal gain stage
xm_a1p       a1       ga       vdd      vdd  sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36e-12 as=1.36e-12 pd=8.68e-06 ps=8.68e-06  $ twice the NMOS for the slow hot PMOS
xm_a2n       a2       a1       vss      vss  sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06    $ light load on a1
xm_a2p       a2       a1       vdd      vdd  sg13_lv_pmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06    $ light load on a1
xm_a3n       outb     a2       vss      vss  sg13_lv_nmos w=2u l=0.13u ng=2 ad=3.8e-13 as=6.8e-13 pd=2.76e-06 ps=5.36e-06    $ drives a TSPC clock and wire
xm_a3p       outb     a2       vdd      vdd  sg13_lv_pmos w=4u l=0.13u ng=2 ad=7.6e-13 as=1.36e-12 pd=4.76e-06 ps=9.36e-06   $ drives a TSPC clock and wire
xm_b1n       b1       gb       vss      vss  sg13_lv_nmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06    $ as xm_a1n
xm_b1p       b1       gb       vdd      vdd  sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36e-12 as=1.36e-12 pd=8.68e-06 ps=8.68e-06  $ as xm_a1p
xm_b2n       b2       b1       vss      vss  sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06    $ as xm_a2n
xm_b2p       b2       b1       vdd      vdd  sg13_lv_pmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06    $ as xm_a2p
xm_b3n       out      b2       vss      vss  sg13_lv_nmos w=2u l=0.13u ng=2 ad=3.8e-13 as=6.8e-13 pd=2.76e-06 ps=5.36e-06    $ as xm_a3n
xm_b3p       out      b2       vdd      vdd  sg13_lv_pmos w=4u l=0.13u ng=2 ad=7.6e-13 as=1.36e-12 pd=4.76e-06 ps=9.36e-06   $ as xm_a3p

* estimated wire loads
c_ga         ga       vss      2f
c_gb         gb       vss      2f
c_a1         a1       vss      2f
c_b1         b1       vss      2f
c_a2         a2       vss      2f
c_b2         b2       vss      2f

.ends cml_div2
