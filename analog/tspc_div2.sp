* ------------------------------------------------------------------------------
* tspc_div2.sp     True single-phase clock divide-by-2
* ------------------------------------------------------------------------------

.subckt tspc_div2 clk q qb vdd vss

* ==============================================================================
* Rising-edge TSPC stage, state fed back as data
* ==============================================================================
xm_p1        n1       state    vdd      vdd  sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=8.16e-13 as=8.16e-13 pd=5.48e-06 ps=5.48e-06  $ input stage, transparent while clk is low
xm_p2        a        clk      n1       vdd  sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=8.16e-13 as=8.16e-13 pd=5.48e-06 ps=5.48e-06  $ series with xm_p1
xm_n1        a        state    vss      vss  sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=2.72e-13 as=2.72e-13 pd=2.28e-06 ps=2.28e-06  $ pulls a low within a half period
xm_p3        b        clk      vdd      vdd  sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=8.16e-13 as=8.16e-13 pd=5.48e-06 ps=5.48e-06  $ precharged high while clk is low
xm_n2        b        a        n2       vss  sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=5.44e-13 as=5.44e-13 pd=3.88e-06 ps=3.88e-06  $ evaluates b in the high phase
xm_n3        n2       clk      vss      vss  sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=5.44e-13 as=5.44e-13 pd=3.88e-06 ps=3.88e-06  $ series with xm_n2
xm_p4        state    b        vdd      vdd  sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=8.16e-13 as=8.16e-13 pd=5.48e-06 ps=5.48e-06  $ output stage, holds while clk is low
xm_n4        state    clk      n3       vss  sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=5.44e-13 as=5.44e-13 pd=3.88e-06 ps=3.88e-06  $ pulls state low in the high phase
xm_n5        n3       b        vss      vss  sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=5.44e-13 as=5.44e-13 pd=3.88e-06 ps=3.88e-06  $ series with xm_n4

* estimated wire loads
c_a          a        vss      0.5f
c_b          b        vss      0.5f
c_state      state    vss      1f

* ==============================================================================
* Matched split of state into q and qb
* ==============================================================================
* Both outputs come from the buffered state through two stages of equal delay,
* so q and qb cross together. The pass gate stands in for an inverter of the
* same delay.
xm_sn        split    state    vss      vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88e-06 ps=1.88e-06   $ small, keeps the dynamic node light
xm_sp        split    state    vdd      vdd  sg13_lv_pmos w=0.9u l=0.13u ng=1 ad=3.06e-13 as=3.06e-13 pd=2.48e-06 ps=2.48e-06   $ small, keeps the dynamic node light
xm_in        ma       split    vss      vss  sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=2.72e-13 as=2.72e-13 pd=2.28e-06 ps=2.28e-06   $ inverting branch
xm_ip        ma       split    vdd      vdd  sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=4.08e-13 as=4.08e-13 pd=3.08e-06 ps=3.08e-06   $ inverting branch
xm_tn        split    vdd      mb       vss  sg13_lv_nmos w=0.55u l=0.13u ng=1 ad=1.87e-13 as=1.87e-13 pd=1.78e-06 ps=1.78e-06  $ pass branch, sized to the inverter's delay
xm_tp        split    vss      mb       vdd  sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=5.44e-13 as=5.44e-13 pd=3.88e-06 ps=3.88e-06   $ pass branch, sized to the inverter's delay
xm_kan       ma       mb       vss      vss  sg13_lv_nmos w=0.15u l=1u ng=1 ad=5.1e-14 as=5.1e-14 pd=9.8e-07 ps=9.8e-07         $ weak and long, aligns ma and mb
xm_kap       ma       mb       vdd      vdd  sg13_lv_pmos w=0.225u l=1u ng=1 ad=7.65e-14 as=7.65e-14 pd=1.13e-06 ps=1.13e-06    $ weak and long, aligns ma and mb
xm_kbn       mb       ma       vss      vss  sg13_lv_nmos w=0.15u l=1u ng=1 ad=5.1e-14 as=5.1e-14 pd=9.8e-07 ps=9.8e-07         $ as xm_kan
xm_kbp       mb       ma       vdd      vdd  sg13_lv_pmos w=0.225u l=1u ng=1 ad=7.65e-14 as=7.65e-14 pd=1.13e-06 ps=1.13e-06    $ as xm_kap
xm_an        qb       ma       vss      vss  sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68e-06 ps=3.68e-06     $ drives the next clock or the detector
xm_ap        qb       ma       vdd      vdd  sg13_lv_pmos w=2.25u l=0.13u ng=1 ad=7.65e-13 as=7.65e-13 pd=5.18e-06 ps=5.18e-06  $ drives the next clock or the detector
xm_bn        q        mb       vss      vss  sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68e-06 ps=3.68e-06     $ equal to xm_an
xm_bp        q        mb       vdd      vdd  sg13_lv_pmos w=2.25u l=0.13u ng=1 ad=7.65e-13 as=7.65e-13 pd=5.18e-06 ps=5.18e-06  $ equal to xm_ap

* estimated wire loads
c_split      split    vss      1f
c_ma         ma       vss      1f
c_mb         mb       vss      1f

.ends tspc_div2
