osc_pair_noise: core device noise at bias points along the cycle
* ------------------------------------------------------------------------------
* osc_pair_noise.sp      Core noise currents at points along the cycle
* ------------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@

* ==============================================================================
* Supplies and codes
* ==============================================================================

vcore        vcore        0  {vdd}
vlogic       vlogic       0  {vdd}

.param wires = 7
vband0       sband0       0  {0 < wires ? 0 : vdd}
vband1       sband1       0  {1 < wires ? 0 : vdd}
vband2       sband2       0  {2 < wires ? 0 : vdd}
vband3       sband3       0  {3 < wires ? 0 : vdd}
vband4       sband4       0  {4 < wires ? 0 : vdd}
vband5       sband5       0  {5 < wires ? 0 : vdd}
vband6       sband6       0  {6 < wires ? 0 : vdd}
vband7       sband7       0  {7 < wires ? 0 : vdd}
vband8       sband8       0  {8 < wires ? 0 : vdd}
vband9       sband9       0  {9 < wires ? 0 : vdd}
vband10      sband10      0  {10 < wires ? 0 : vdd}
vband11      sband11      0  {11 < wires ? 0 : vdd}
vband12      sband12      0  {12 < wires ? 0 : vdd}
vband13      sband13      0  {13 < wires ? 0 : vdd}
v_fine_low   s_fine_low   0  0
v_fine_high  s_fine_high  0  {vdd}
v_prop_low   s_prop_low   0  0
v_prop_high  s_prop_high  0  {vdd}
v_enable     s_enable     0  0

xiband0      c_band0      sband0       vlogic 0 sg13g2_inv_1
xiband1      c_band1      sband1       vlogic 0 sg13g2_inv_1
xiband2      c_band2      sband2       vlogic 0 sg13g2_inv_1
xiband3      c_band3      sband3       vlogic 0 sg13g2_inv_1
xiband4      c_band4      sband4       vlogic 0 sg13g2_inv_1
xiband5      c_band5      sband5       vlogic 0 sg13g2_inv_1
xiband6      c_band6      sband6       vlogic 0 sg13g2_inv_1
xiband7      c_band7      sband7       vlogic 0 sg13g2_inv_1
xiband8      c_band8      sband8       vlogic 0 sg13g2_inv_1
xiband9      c_band9      sband9       vlogic 0 sg13g2_inv_1
xiband10     c_band10     sband10      vlogic 0 sg13g2_inv_1
xiband11     c_band11     sband11      vlogic 0 sg13g2_inv_1
xiband12     c_band12     sband12      vlogic 0 sg13g2_inv_1
xiband13     c_band13     sband13      vlogic 0 sg13g2_inv_1
xifine_low   c_fine_low   s_fine_low   vlogic 0 sg13g2_inv_1
xifine_high  c_fine_high  s_fine_high  vlogic 0 sg13g2_inv_1
xiprop_low   c_prop_low   s_prop_low   vlogic 0 sg13g2_inv_1
xiprop_high  c_prop_high  s_prop_high  vlogic 0 sg13g2_inv_1
xienable     c_enable     s_enable     vlogic 0 sg13g2_inv_1

* ==============================================================================
* Core held at one point of the cycle
* ==============================================================================

* p and n are held by sources through 1 mOhm sensing resistors without noise,
* so the output voltage is 1 mOhm times the core's short-circuit noise current
* at that node. The sweep across both resistors gives i_p - i_n, which sets
* how much of the two currents is common to p and n. The strip ports end in noiseless 1 GOhm, since the ring's own
* noise is taken from the oscillator deck.
vp           hold_p       0  dc 0.6 ac 1
vn           hold_n       0  dc 0.6
rsense_p     hold_p       p  1m noisy=0
rsense_n     hold_n       n  1m noisy=0

xcore p n bw0 bw1 bw2 bw3 bw4 bw5 bw6 bw7 bw8 bw9 bw10 bw11 bw12 bw13
+ bwb0 bwb1 bwb2 bwb3 bwb4 bwb5 bwb6 bwb7 bwb8 bwb9 bwb10 bwb11 bwb12 bwb13
+ c_band0 c_band1 c_band2 c_band3 c_band4 c_band5 c_band6 c_band7 c_band8
+ c_band9 c_band10 c_band11 c_band12 c_band13
+ c_fine_low c_fine_low c_fine_low c_fine_low c_fine_low c_fine_low c_fine_low
+ c_fine_low c_fine_high c_fine_high c_fine_high c_fine_high c_fine_high
+ c_fine_high c_fine_high
+ c_fine_high c_fine_high c_fine_high c_fine_high c_fine_high c_fine_high
+ c_fine_high c_fine_high c_fine_high c_fine_high c_fine_high c_fine_high
+ c_fine_high c_fine_high c_fine_high c_fine_high
+ c_prop_low c_prop_low c_prop_low c_prop_low c_prop_low c_prop_low c_prop_low
+ c_prop_low c_prop_low c_prop_low c_prop_low c_prop_low c_prop_low c_prop_low
+ c_prop_low c_prop_low
+ c_prop_high c_prop_high c_prop_high c_prop_high c_prop_high c_prop_high
+ c_prop_high c_prop_high c_prop_high c_prop_high c_prop_high c_prop_high
+ c_prop_high c_prop_high c_prop_high c_prop_high
+ c_enable ibias_osc vcore vcore 0 swo_core
xbias        vlogic  ibias_cml ibias_rx ibias_osc vlogic 0 bias

rbw0         bw0          0  1g noisy=0
rbw1         bw1          0  1g noisy=0
rbw2         bw2          0  1g noisy=0
rbw3         bw3          0  1g noisy=0
rbw4         bw4          0  1g noisy=0
rbw5         bw5          0  1g noisy=0
rbw6         bw6          0  1g noisy=0
rbw7         bw7          0  1g noisy=0
rbw8         bw8          0  1g noisy=0
rbw9         bw9          0  1g noisy=0
rbw10        bw10         0  1g noisy=0
rbw11        bw11         0  1g noisy=0
rbw12        bw12         0  1g noisy=0
rbw13        bw13         0  1g noisy=0

.control
set appendwrite
compose points_p values @POINTS_P@
compose points_n values @POINTS_N@
let k = 0
while k < length(points_p)
  alter vp dc = points_p[k]
  alter vn dc = points_n[k]
  noise v(p) vp dec 5 1k 40g 1
  setplot previous
  wrdata pair_p.dat onoise_spectrum
  noise v(n) vp dec 5 1k 40g 1
  setplot previous
  wrdata pair_n.dat onoise_spectrum
  noise v(p, n) vp dec 5 1k 40g 1
  setplot previous
  wrdata pair_d.dat onoise_spectrum
  destroy all
  let k = k + 1
end
.endc
.end
