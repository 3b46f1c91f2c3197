* ------------------------------------------------------------------------------
* sa_flop.sp      Sense-amplifier flip-flop with symmetric output latch
* ------------------------------------------------------------------------------

.subckt sa_flop clk d db q qb vdd vss

* ==============================================================================
* Data buffers
* ==============================================================================

* The data reach the sense amplifier through one inverter each, crossed over
* so that q still follows d. The inverter delay sets back the amplifier's
* late aperture, and the inverters keep its kickback off div125.
xdn    dbar   d      vss   vss  sg13_lv_nmos w=0.8u l=0.29u ng=1 as=0.27p ad=0.27p ps=2.28u pd=2.28u   $ delay matches the aperture, long for matching
xdp    dbar   d      vdd   vdd  sg13_lv_pmos w=2u   l=0.29u ng=2 as=0.42p ad=0.34p ps=3.36u pd=2.68u   $ trip point near mid-rail
xdbn   dbbar  db     vss   vss  sg13_lv_nmos w=0.8u l=0.29u ng=1 as=0.27p ad=0.27p ps=2.28u pd=2.28u   $ matched to xdn
xdbp   dbbar  db     vdd   vdd  sg13_lv_pmos w=2u   l=0.29u ng=2 as=0.42p ad=0.34p ps=3.36u pd=2.68u   $ matched to xdp

* ==============================================================================
* Sense amplifier
* ==============================================================================

* tail and input pair
xtail  tail   clk    vss   vss  sg13_lv_nmos w=8u   l=0.13u ng=4 as=1.5p  ad=1.4p  ps=11u   pd=9.4u     $ strong turn-on keeps the aperture short
xind   left   dbbar  tail  vss  sg13_lv_nmos w=2u   l=0.13u ng=2 as=0.42p ad=0.34p ps=3.36u pd=2.68u   $ offset well under the inverted data slope
xindb  right  dbar   tail  vss  sg13_lv_nmos w=2u   l=0.13u ng=2 as=0.42p ad=0.34p ps=3.36u pd=2.68u   $ matched to xind

* regenerative pair
xnl    setb   resetb left  vss  sg13_lv_nmos w=3u   l=0.13u ng=2 as=0.63p ad=0.51p ps=4.36u pd=3.68u   $ regeneration gain
xnr    resetb setb   right vss  sg13_lv_nmos w=3u   l=0.13u ng=2 as=0.63p ad=0.51p ps=4.36u pd=3.68u   $ matched to xnl
xpl    setb   resetb vdd   vdd  sg13_lv_pmos w=4u   l=0.13u ng=2 as=0.84p ad=0.68p ps=5.36u pd=4.68u   $ keeps gain near the metastable point at the slow corner
xpr    resetb setb   vdd   vdd  sg13_lv_pmos w=4u   l=0.13u ng=2 as=0.84p ad=0.68p ps=5.36u pd=4.68u   $ matched to xpl

* precharge
* The input pair drains are not precharged to the rail. They rest one
* threshold below it, so the regenerative pair conducts as soon as the tail
* turns on, and the equaliser leaves no charge from the last decision.
xprel  setb   clk    vdd   vdd  sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.28u pd=2.28u   $ restores within a half period
xprer  resetb clk    vdd   vdd  sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.28u pd=2.28u   $ matched to xprel
xequal left   clk    right vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.2p  ad=0.2p  ps=1.88u pd=1.88u   $ equalises the drains while clk is low

* static path
* The always-on device lets the low side stay low after the data turn over,
* so a decision made at the edge is the one that is held.
xshort left   vdd    right vss  sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.14p ad=0.14p ps=1.48u pd=1.48u   $ weak against the input pair

* ==============================================================================
* Output latch
* ==============================================================================

* set and reset inverters
xsetn  set    setb   vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p  ad=0.1p  ps=1.28u pd=1.28u   $ light load on setb, q has half a period
xsetp  set    setb   vdd   vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.2p  ad=0.2p  ps=1.88u pd=1.88u   $ light load on setb
xresn  reset  resetb vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p  ad=0.1p  ps=1.28u pd=1.28u   $ matched to xsetn
xresp  reset  resetb vdd   vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.2p  ad=0.2p  ps=1.88u pd=1.88u   $ matched to xsetp

* push-pull drivers
xqup   q      setb   vdd   vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.2p  ad=0.2p  ps=1.88u pd=1.88u   $ light load on setb
xqdn   q      reset  vss   vss  sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.14p ad=0.14p ps=1.48u pd=1.48u   $ matched fall to xqup rise
xqbup  qb     resetb vdd   vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.2p  ad=0.2p  ps=1.88u pd=1.88u   $ matched to xqup
xqbdn  qb     set    vss   vss  sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.14p ad=0.14p ps=1.48u pd=1.48u   $ matched to xqdn

* keeper
xkqn   q      qb     vss   vss  sg13_lv_nmos w=0.2u l=0.5u  ng=1 as=0.07p ad=0.07p ps=1.08u pd=1.08u   $ weak, loses to the drivers
xkqp   q      qb     vdd   vdd  sg13_lv_pmos w=0.2u l=0.5u  ng=1 as=0.07p ad=0.07p ps=1.08u pd=1.08u   $ weak, loses to the drivers
xkqbn  qb     q      vss   vss  sg13_lv_nmos w=0.2u l=0.5u  ng=1 as=0.07p ad=0.07p ps=1.08u pd=1.08u   $ matched to xkqn
xkqbp  qb     q      vdd   vdd  sg13_lv_pmos w=0.2u l=0.5u  ng=1 as=0.07p ad=0.07p ps=1.08u pd=1.08u   $ matched to xkqp

* ==============================================================================
* Estimated wire loads
* ==============================================================================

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
