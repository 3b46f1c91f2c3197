* ------------------------------------------------------------------------------
* refbuf.sp      Reference squaring buffer and detector clock driver
* ------------------------------------------------------------------------------

.subckt refbuf in out vdd vss

* ==============================================================================
* Tapered inverter chain
* ==============================================================================

xn1  a1   in   vss  vss  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ light load on the input pin
xp1  a1   in   vdd  vdd  sg13_lv_pmos w=2u   l=0.13u ng=2 as=0.42p ad=0.34p ps=3.36u pd=2.68u   $ threshold near mid-rail
xn2  a2   a1   vss  vss  sg13_lv_nmos w=3u   l=0.13u ng=2 as=0.63p ad=0.51p ps=4.36u pd=3.68u   $ taper of three
xp2  a2   a1   vdd  vdd  sg13_lv_pmos w=6u   l=0.13u ng=4 as=1.1p  ad=1.0p  ps=8.7u  pd=7.4u    $ taper of three
xn3  a3   a2   vss  vss  sg13_lv_nmos w=8u   l=0.13u ng=4 as=1.5p  ad=1.4p  ps=11u   pd=9.4u    $ taper of three
xp3  a3   a2   vdd  vdd  sg13_lv_pmos w=16u  l=0.13u ng=8 as=3.0p  ad=2.7p  ps=24u   pd=21u     $ taper of three
xn4  out  a3   vss  vss  sg13_lv_nmos w=20u  l=0.13u ng=10 as=3.7p ad=3.4p  ps=30u   pd=27u     $ 40 ps edge into about 50 fF at the slow corner
xp4  out  a3   vdd  vdd  sg13_lv_pmos w=40u  l=0.13u ng=20 as=7.1p ad=6.8p  ps=56u   pd=54u     $ 40 ps edge into about 50 fF at the slow corner

* ==============================================================================
* Estimated wire loads
* ==============================================================================

cwa1  a1   vss  0.5f
cwa2  a2   vss  1f
cwa3  a3   vss  2f

.ends refbuf
