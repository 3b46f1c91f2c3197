* ------------------------------------------------------------------------------
* tspc_dffn.sp     True single-phase clock flip-flop, falling edge
* ------------------------------------------------------------------------------

.subckt tspc_dffn clk d q qb vdd vss

* ==============================================================================
* Falling-edge TSPC stage
* ==============================================================================
xm_p1        a        d        vdd      vdd  sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=4.08e-13 as=4.08e-13 pd=3.08e-06 ps=3.08e-06  $ input stage, transparent while clk is high
xm_n1        n1       d        vss      vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88e-06 ps=1.88e-06  $ data pull-down, 250 MHz clock
xm_n2        a        clk      n1       vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88e-06 ps=1.88e-06  $ series with xm_n1
xm_n3        b        clk      vss      vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88e-06 ps=1.88e-06  $ predischarged while clk is high
xm_p2        b        a        n2       vdd  sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=4.08e-13 as=4.08e-13 pd=3.08e-06 ps=3.08e-06  $ evaluates b in the low phase
xm_p3        n2       clk      vdd      vdd  sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=4.08e-13 as=4.08e-13 pd=3.08e-06 ps=3.08e-06  $ series with xm_p2
xm_n4        state    b        vss      vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88e-06 ps=1.88e-06  $ output stage, holds while clk is high
xm_p4        state    clk      n3       vdd  sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=4.08e-13 as=4.08e-13 pd=3.08e-06 ps=3.08e-06  $ pulls state high in the low phase
xm_p5        n3       b        vdd      vdd  sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=4.08e-13 as=4.08e-13 pd=3.08e-06 ps=3.08e-06  $ series with xm_p4

* State keeper. While the clock is high nothing drives state, so a stopped clock
* lets it leak to mid-rail. The weak long pair holds it at its rail.
xm_ksn       state    split    vss      vss  sg13_lv_nmos w=0.15u l=1u ng=1 ad=5.1e-14 as=5.1e-14 pd=9.8e-07 ps=9.8e-07      $ weak, yields to the core
xm_ksp       state    split    vdd      vdd  sg13_lv_pmos w=0.3u l=1u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-06 ps=1.28e-06     $ weak, yields to the core

* estimated wire loads
c_a          a        vss      0.5f
c_b          b        vss      0.5f
c_state      state    vss      1f

* ==============================================================================
* Matched split of state into q and qb
* ==============================================================================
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
xm_an        q        ma       vss      vss  sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68e-06 ps=3.68e-06     $ drives the next clock or the detector
xm_ap        q        ma       vdd      vdd  sg13_lv_pmos w=2.25u l=0.13u ng=1 ad=7.65e-13 as=7.65e-13 pd=5.18e-06 ps=5.18e-06  $ drives the next clock or the detector
xm_bn        qb       mb       vss      vss  sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68e-06 ps=3.68e-06     $ equal to xm_an
xm_bp        qb       mb       vdd      vdd  sg13_lv_pmos w=2.25u l=0.13u ng=1 ad=7.65e-13 as=7.65e-13 pd=5.18e-06 ps=5.18e-06  $ equal to xm_ap

* estimated wire loads
c_split      split    vss      1f
c_ma         ma       vss      1f
c_mb         mb       vss      1f

.ends tspc_dffn
