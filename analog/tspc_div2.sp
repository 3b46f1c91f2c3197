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

* State keeper. While the clock is low nothing drives state, so a stopped clock
* lets it leak to mid-rail, where the split draws current. The weak long pair
* holds it at its rail and gives the operating point one answer.
xm_ksn       state    state_b  vss      vss  sg13_lv_nmos w=0.15u l=1u ng=1 ad=5.1e-14 as=5.1e-14 pd=9.8e-07 ps=9.8e-07      $ weak, yields to the core
xm_ksp       state    state_b  vdd      vdd  sg13_lv_pmos w=0.3u l=1u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-06 ps=1.28e-06     $ weak, yields to the core

* estimated wire loads
c_a          a        vss      0.5f
c_b          b        vss      0.5f
c_state      state    vss      1f

* ==============================================================================
* Split of state into q and qb
* ==============================================================================
* Each output comes through two equal inverting stages, from state for q and
* from its complement for qb. The cross-coupled pairs on both levels pull the
* two branches into one crossing, which takes up the complement's delay. The
* PMOS are about 2.05 times their NMOS (2.09 in the output stage), where the
* rising and falling edges of the pair cross together at every corner. The
* skew moves by about 1 ps for 5 % on the output PMOS.
xm_sbn       state_b  state    vss      vss  sg13_lv_nmos w=0.6u   l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88e-06 ps=1.88e-06  $ light load on the dynamic state node
xm_sbp       state_b  state    vdd      vdd  sg13_lv_pmos w=1.23u  l=0.13u ng=1 ad=4.182e-13 as=4.182e-13 pd=3.14e-06 ps=3.14e-06  $ as xm_sbn

* first stages, equal
xm_mn        mid      state    vss      vss  sg13_lv_nmos w=0.6u   l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88e-06 ps=1.88e-06  $ equal to xm_sbn, so state sees two equal gates
xm_mp        mid      state    vdd      vdd  sg13_lv_pmos w=1.23u  l=0.13u ng=1 ad=4.182e-13 as=4.182e-13 pd=3.14e-06 ps=3.14e-06  $ as xm_mn
xm_mbn       mid_b    state_b  vss      vss  sg13_lv_nmos w=0.6u   l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88e-06 ps=1.88e-06  $ equal to xm_mn
xm_mbp       mid_b    state_b  vdd      vdd  sg13_lv_pmos w=1.23u  l=0.13u ng=1 ad=4.182e-13 as=4.182e-13 pd=3.14e-06 ps=3.14e-06  $ equal to xm_mp
xm_kmn       mid      mid_b    vss      vss  sg13_lv_nmos w=1u     l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06  $ stronger than the first stage, sets the crossing
xm_kmp       mid      mid_b    vdd      vdd  sg13_lv_pmos w=2.05u  l=0.13u ng=1 ad=6.97e-13 as=6.97e-13 pd=4.78e-06 ps=4.78e-06  $ as xm_kmn
xm_kmbn      mid_b    mid      vss      vss  sg13_lv_nmos w=1u     l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06  $ equal to xm_kmn
xm_kmbp      mid_b    mid      vdd      vdd  sg13_lv_pmos w=2.05u  l=0.13u ng=1 ad=6.97e-13 as=6.97e-13 pd=4.78e-06 ps=4.78e-06  $ equal to xm_kmp

* output stages, equal
xm_qn        q        mid      vss      vss  sg13_lv_nmos w=2.25u  l=0.13u ng=1 ad=7.65e-13 as=7.65e-13 pd=5.18e-06 ps=5.18e-06  $ sets the div125 slope at the detector
xm_qp        q        mid      vdd      vdd  sg13_lv_pmos w=4.7u   l=0.13u ng=2 ad=7.99e-13 as=1.598e-12 pd=5.38e-06 ps=10.76e-06  $ as xm_qn
xm_qbn       qb       mid_b    vss      vss  sg13_lv_nmos w=2.25u  l=0.13u ng=1 ad=7.65e-13 as=7.65e-13 pd=5.18e-06 ps=5.18e-06  $ equal to xm_qn
xm_qbp       qb       mid_b    vdd      vdd  sg13_lv_pmos w=4.7u   l=0.13u ng=2 ad=7.99e-13 as=1.598e-12 pd=5.38e-06 ps=10.76e-06  $ equal to xm_qp
xm_kqn       q        qb       vss      vss  sg13_lv_nmos w=1.5u   l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68e-06 ps=3.68e-06  $ two thirds of the output stage, aligns q and qb
xm_kqp       q        qb       vdd      vdd  sg13_lv_pmos w=3.08u  l=0.13u ng=1 ad=1.047e-12 as=1.047e-12 pd=6.84e-06 ps=6.84e-06  $ as xm_kqn
xm_kqbn      qb       q        vss      vss  sg13_lv_nmos w=1.5u   l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68e-06 ps=3.68e-06  $ equal to xm_kqn
xm_kqbp      qb       q        vdd      vdd  sg13_lv_pmos w=3.08u  l=0.13u ng=1 ad=1.047e-12 as=1.047e-12 pd=6.84e-06 ps=6.84e-06  $ equal to xm_kqp

* estimated wire loads
c_state_b    state_b  vss      1f
c_mid        mid      vss      1f
c_mid_b      mid_b    vss      1f

.ends tspc_div2
