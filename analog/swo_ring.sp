* ------------------------------------------------------------------------------
* swo_ring.sp      Moebius ring ladder with TopMetal1 band strips
* ------------------------------------------------------------------------------

.subckt swo_ring p n bw0 bw1 bw2 bw3 bw4 bw5 bw6 bw7 bw8 bw9 bw10 bw11 bw12 bw13 vss

* ==============================================================================
* Geometry
* ==============================================================================

* Two TopMetal2 conductors run side by side around the ring. Beneath each, on
* TopMetal1, seven band lanes share the conductor's footprint in each half of
* the ring, starting at the Moebius point. Band strip K is a lane pair, one
* lane under each conductor, bridged at its far end. At the Moebius point one
* end goes to vss and the other to bwK, so a closed strip carries the image of
* the differential ring current and returns it locally through the core's
* pass gate, and no current returns through ground. A slotted Metal1 shield
* under the ring sets the ground plane and carries no eddy current.
* Thicknesses, sheet resistances and dielectric heights are those of the
* SG13G2 typical interconnect technology file.

* Lanes under the high-voltage end of the ring couple about 0.08 pF/mm each
* to the conductor above, so a long strip closes through that capacitance even
* with its gate open. The strips are therefore kept under 0.8 mm and the ring
* is kept short and loaded at the core, where the ring current is nearly
* uniform over the strips.

.param perimeter    = 4.0m
.param width_ring   = 28u
.param space_ring   = 28u
.param thick_ring   = 3.0u
.param width_lane   = 2.8u
.param space_lane   = 1.4u
.param thick_lane   = 2.0u
.param gap_lane     = 2.8u
.param height_ring  = 9.73u
.param height_lane  = 4.93u
.param eps_ox       = 4.1
.param rsheet_tm2   = 0.011
.param rsheet_tm1   = 0.018
.param tcr_al       = 3.9e-3
.param freq_design  = 4.0g

* ==============================================================================
* Per-unit values at 4 GHz
* ==============================================================================

* Resistance follows the resistivity's temperature coefficient, and the skin
* depth follows the resistivity. The current crowds onto the face toward the
* lanes, so each section conducts through one skin depth, R = rho / (w d (1 -
* exp(-t/d))). Loop inductances come from geometric mean distances with the
* pair spacing dist: L' = mu0/pi ln(dist/g). The section's own mean distance
* is 0.2235 (w + t); those between the ring section and lanes 0..6 (outer to
* centre) were integrated numerically over both sections (12.54, 10.21, 9.04,
* 8.69 um); between lanes the centre distance is used, within 2 % of the
* integral. Capacitance is the Sakurai-Tamaru line-over-plane formula, split
* evenly over the seven lane shares, plus their coupled-line term between the
* conductors (T. Sakurai and K. Tamaru, "Simple Formulas for Two- and
* Three-Dimensional Capacitances", IEEE Trans. Electron Devices, 1983).

.param mu0          = 1.25664e-6
.param eps0         = 8.8542e-12
.param pi           = 3.14159265
.param seg          = {perimeter/16}
.param dist         = {width_ring + space_ring}
.param pitch        = {width_lane + space_lane}

.param rho_tm2      = {rsheet_tm2*thick_ring*(1 + tcr_al*(temper - 27))}
.param rho_tm1      = {rsheet_tm1*thick_lane*(1 + tcr_al*(temper - 27))}
.param skin_tm2     = {sqrt(rho_tm2/(pi*freq_design*mu0))}
.param skin_tm1     = {sqrt(rho_tm1/(pi*freq_design*mu0))}
.param r_ring       = {ring_r*rho_tm2/(width_ring*skin_tm2*(1 - exp(-thick_ring/skin_tm2)))}
.param r_lane       = {ring_r*rho_tm1/(width_lane*skin_tm1*(1 - exp(-thick_lane/skin_tm1)))}


.param l_ring       = {mu0/pi*ln(dist/(0.2235*(width_ring + thick_ring)))}
.param l_lane       = {mu0/pi*ln(dist/(0.2235*(width_lane + thick_lane)))}
.param m_lane0      = {mu0/pi*ln(dist/12.54u)}
.param m_lane1      = {mu0/pi*ln(dist/10.21u)}
.param m_lane2      = {mu0/pi*ln(dist/9.04u)}
.param m_lane3      = {mu0/pi*ln(dist/8.69u)}

.param eps          = {eps_ox*eps0}
.param c_lanes      = {ring_c*eps*(1.15*width_ring/gap_lane + 2.8*pwr(thick_ring/gap_lane, 0.222))}
.param c_shield     = {ring_c*eps*(1.15*width_ring/height_ring + 2.8*pwr(thick_ring/height_ring, 0.222))}
.param c_lane_gnd   = {ring_c*eps*(1.15*width_lane/height_lane + 2.8*pwr(thick_lane/height_lane, 0.222))}
.param c_pair       = {ring_c*eps*(0.03*width_ring/gap_lane + 0.83*thick_ring/gap_lane
+                      - 0.07*pwr(thick_ring/gap_lane, 0.222))*pwr(space_ring/gap_lane, -1.34)}

* At 27 C and ring_r = ring_c = 1 these give, per mm of ring: 0.93 ohm in each
* conductor (skin depth 1.45 um, 2.4 times its DC value), a loop inductance of
* 0.836 nH and so a line Q of 11.3 at 4 GHz; 11.6 ohm and a loop inductance of
* 1.58 nH for a lane; 0.52 pF from each conductor to the lanes beneath it,
* 0.20 pF to the shield where no lane lies and 0.11 pF from a lane to the
* shield. The ring-to-lane coupling k is 0.52 for the outer lanes and 0.65 for
* the centre lane.

* ==============================================================================
* Segment values
* ==============================================================================

* Every conductor and lane inductor holds half its pair's loop inductance, with
* positive coupling along +x. The ladder has 16 segments, eight in each half.

.param r_ring_seg   = {r_ring*seg}
.param l_ring_seg   = {0.5*l_ring*seg}
.param r_lane_seg   = {r_lane*seg}
.param l_lane_seg   = {0.5*l_lane*seg}
.param c_pair_seg   = {c_pair*seg}
.param c_lane_seg   = {c_lanes/7*seg}
.param c_shield_seg = {c_shield/7*seg}
.param c_lane_shield_seg = {c_lane_gnd*seg}

.param k_lane0      = {m_lane0/sqrt(l_ring*l_lane)}
.param k_lane6      = {m_lane0/sqrt(l_ring*l_lane)}
.param k_lane1      = {m_lane1/sqrt(l_ring*l_lane)}
.param k_lane5      = {m_lane1/sqrt(l_ring*l_lane)}
.param k_lane2      = {m_lane2/sqrt(l_ring*l_lane)}
.param k_lane4      = {m_lane2/sqrt(l_ring*l_lane)}
.param k_lane3      = {m_lane3/sqrt(l_ring*l_lane)}
.param k_pair1      = {ln(dist/(1*pitch))/ln(dist/(0.2235*(width_lane + thick_lane)))}
.param k_pair2      = {ln(dist/(2*pitch))/ln(dist/(0.2235*(width_lane + thick_lane)))}
.param k_pair3      = {ln(dist/(3*pitch))/ln(dist/(0.2235*(width_lane + thick_lane)))}
.param k_pair4      = {ln(dist/(4*pitch))/ln(dist/(0.2235*(width_lane + thick_lane)))}
.param k_pair5      = {ln(dist/(5*pitch))/ln(dist/(0.2235*(width_lane + thick_lane)))}
.param k_pair6      = {ln(dist/(6*pitch))/ln(dist/(0.2235*(width_lane + thick_lane)))}

* ==============================================================================
* Band strip reach, in segments from the Moebius point
* ==============================================================================

* A reach sets the share of a strip's last segment. Its whole segments are
* fixed by the ladder below. Strips alternate between the halves, and within
* a half the outer lanes close first.

.param reach0  =  1.02    $ half 0, lane 0
.param frac0   = {reach0 - 1}
.param reach1  =  1.02    $ half 1, lane 0
.param frac1   = {reach1 - 1}
.param reach2  =  1.12    $ half 0, lane 6
.param frac2   = {reach2 - 1}
.param reach3  =  1.12    $ half 1, lane 6
.param frac3   = {reach3 - 1}
.param reach4  =  1.46    $ half 0, lane 1
.param frac4   = {reach4 - 1}
.param reach5  =  1.46    $ half 1, lane 1
.param frac5   = {reach5 - 1}
.param reach6  =  1.74    $ half 0, lane 5
.param frac6   = {reach6 - 1}
.param reach7  =  1.74    $ half 1, lane 5
.param frac7   = {reach7 - 1}
.param reach8  =  2.01    $ half 0, lane 2
.param frac8   = {reach8 - 2}
.param reach9  =  2.01    $ half 1, lane 2
.param frac9   = {reach9 - 2}
.param reach10 =  2.52    $ half 0, lane 4
.param frac10  = {reach10 - 2}
.param reach11 =  2.52    $ half 1, lane 4
.param frac11  = {reach11 - 2}
.param reach12 =  3.13    $ half 0, lane 3
.param frac12  = {reach12 - 3}
.param reach13 =  3.13    $ half 1, lane 3
.param frac13  = {reach13 - 3}

* ==============================================================================
* Ring conductors
* ==============================================================================

* Conductor a leaves the core at p and returns at n, conductor b the other
* way round. That crossing is the Moebius connection.

ra0     p        ar0      {r_ring_seg}
la0     ar0      a1       {l_ring_seg}
rb0     n        br0      {r_ring_seg}
lb0     br0      b1       {l_ring_seg}
ra1     a1       ar1      {r_ring_seg}
la1     ar1      a2       {l_ring_seg}
rb1     b1       br1      {r_ring_seg}
lb1     br1      b2       {l_ring_seg}
ra2     a2       ar2      {r_ring_seg}
la2     ar2      a3       {l_ring_seg}
rb2     b2       br2      {r_ring_seg}
lb2     br2      b3       {l_ring_seg}
ra3     a3       ar3      {r_ring_seg}
la3     ar3      a4       {l_ring_seg}
rb3     b3       br3      {r_ring_seg}
lb3     br3      b4       {l_ring_seg}
ra4     a4       ar4      {r_ring_seg}
la4     ar4      a5       {l_ring_seg}
rb4     b4       br4      {r_ring_seg}
lb4     br4      b5       {l_ring_seg}
ra5     a5       ar5      {r_ring_seg}
la5     ar5      a6       {l_ring_seg}
rb5     b5       br5      {r_ring_seg}
lb5     br5      b6       {l_ring_seg}
ra6     a6       ar6      {r_ring_seg}
la6     ar6      a7       {l_ring_seg}
rb6     b6       br6      {r_ring_seg}
lb6     br6      b7       {l_ring_seg}
ra7     a7       ar7      {r_ring_seg}
la7     ar7      a8       {l_ring_seg}
rb7     b7       br7      {r_ring_seg}
lb7     br7      b8       {l_ring_seg}
ra8     a8       ar8      {r_ring_seg}
la8     ar8      a9       {l_ring_seg}
rb8     b8       br8      {r_ring_seg}
lb8     br8      b9       {l_ring_seg}
ra9     a9       ar9      {r_ring_seg}
la9     ar9      a10      {l_ring_seg}
rb9     b9       br9      {r_ring_seg}
lb9     br9      b10      {l_ring_seg}
ra10    a10      ar10     {r_ring_seg}
la10    ar10     a11      {l_ring_seg}
rb10    b10      br10     {r_ring_seg}
lb10    br10     b11      {l_ring_seg}
ra11    a11      ar11     {r_ring_seg}
la11    ar11     a12      {l_ring_seg}
rb11    b11      br11     {r_ring_seg}
lb11    br11     b12      {l_ring_seg}
ra12    a12      ar12     {r_ring_seg}
la12    ar12     a13      {l_ring_seg}
rb12    b12      br12     {r_ring_seg}
lb12    br12     b13      {l_ring_seg}
ra13    a13      ar13     {r_ring_seg}
la13    ar13     a14      {l_ring_seg}
rb13    b13      br13     {r_ring_seg}
lb13    br13     b14      {l_ring_seg}
ra14    a14      ar14     {r_ring_seg}
la14    ar14     a15      {l_ring_seg}
rb14    b14      br14     {r_ring_seg}
lb14    br14     b15      {l_ring_seg}
ra15    a15      ar15     {r_ring_seg}
la15    ar15     n        {l_ring_seg}
rb15    b15      br15     {r_ring_seg}
lb15    br15     p        {l_ring_seg}

* ==============================================================================
* Band strips
* ==============================================================================

* band 0
ra0_0   vss      at0_0      {r_lane_seg}
la0_0   at0_0      sa0_1    {l_lane_seg}
rb0_0   bw0      bt0_0      {r_lane_seg}
lb0_0   bt0_0      sb0_1    {l_lane_seg}
ra0_1   sa0_1    at0_1      {frac0*r_lane_seg}
la0_1   at0_1      f0       {frac0*l_lane_seg}
rb0_1   sb0_1    bt0_1      {frac0*r_lane_seg}
lb0_1   bt0_1      f0       {frac0*l_lane_seg}

* band 1
ra1_14  f1       at1_14     {frac1*r_lane_seg}
la1_14  at1_14     sa1_15   {frac1*l_lane_seg}
rb1_14  f1       bt1_14     {frac1*r_lane_seg}
lb1_14  bt1_14     sb1_15   {frac1*l_lane_seg}
ra1_15  sa1_15   at1_15     {r_lane_seg}
la1_15  at1_15     vss      {l_lane_seg}
rb1_15  sb1_15   bt1_15     {r_lane_seg}
lb1_15  bt1_15     bw1      {l_lane_seg}

* band 2
ra2_0   vss      at2_0      {r_lane_seg}
la2_0   at2_0      sa2_1    {l_lane_seg}
rb2_0   bw2      bt2_0      {r_lane_seg}
lb2_0   bt2_0      sb2_1    {l_lane_seg}
ra2_1   sa2_1    at2_1      {frac2*r_lane_seg}
la2_1   at2_1      f2       {frac2*l_lane_seg}
rb2_1   sb2_1    bt2_1      {frac2*r_lane_seg}
lb2_1   bt2_1      f2       {frac2*l_lane_seg}

* band 3
ra3_14  f3       at3_14     {frac3*r_lane_seg}
la3_14  at3_14     sa3_15   {frac3*l_lane_seg}
rb3_14  f3       bt3_14     {frac3*r_lane_seg}
lb3_14  bt3_14     sb3_15   {frac3*l_lane_seg}
ra3_15  sa3_15   at3_15     {r_lane_seg}
la3_15  at3_15     vss      {l_lane_seg}
rb3_15  sb3_15   bt3_15     {r_lane_seg}
lb3_15  bt3_15     bw3      {l_lane_seg}

* band 4
ra4_0   vss      at4_0      {r_lane_seg}
la4_0   at4_0      sa4_1    {l_lane_seg}
rb4_0   bw4      bt4_0      {r_lane_seg}
lb4_0   bt4_0      sb4_1    {l_lane_seg}
ra4_1   sa4_1    at4_1      {frac4*r_lane_seg}
la4_1   at4_1      f4       {frac4*l_lane_seg}
rb4_1   sb4_1    bt4_1      {frac4*r_lane_seg}
lb4_1   bt4_1      f4       {frac4*l_lane_seg}

* band 5
ra5_14  f5       at5_14     {frac5*r_lane_seg}
la5_14  at5_14     sa5_15   {frac5*l_lane_seg}
rb5_14  f5       bt5_14     {frac5*r_lane_seg}
lb5_14  bt5_14     sb5_15   {frac5*l_lane_seg}
ra5_15  sa5_15   at5_15     {r_lane_seg}
la5_15  at5_15     vss      {l_lane_seg}
rb5_15  sb5_15   bt5_15     {r_lane_seg}
lb5_15  bt5_15     bw5      {l_lane_seg}

* band 6
ra6_0   vss      at6_0      {r_lane_seg}
la6_0   at6_0      sa6_1    {l_lane_seg}
rb6_0   bw6      bt6_0      {r_lane_seg}
lb6_0   bt6_0      sb6_1    {l_lane_seg}
ra6_1   sa6_1    at6_1      {frac6*r_lane_seg}
la6_1   at6_1      f6       {frac6*l_lane_seg}
rb6_1   sb6_1    bt6_1      {frac6*r_lane_seg}
lb6_1   bt6_1      f6       {frac6*l_lane_seg}

* band 7
ra7_14  f7       at7_14     {frac7*r_lane_seg}
la7_14  at7_14     sa7_15   {frac7*l_lane_seg}
rb7_14  f7       bt7_14     {frac7*r_lane_seg}
lb7_14  bt7_14     sb7_15   {frac7*l_lane_seg}
ra7_15  sa7_15   at7_15     {r_lane_seg}
la7_15  at7_15     vss      {l_lane_seg}
rb7_15  sb7_15   bt7_15     {r_lane_seg}
lb7_15  bt7_15     bw7      {l_lane_seg}

* band 8
ra8_0   vss      at8_0      {r_lane_seg}
la8_0   at8_0      sa8_1    {l_lane_seg}
rb8_0   bw8      bt8_0      {r_lane_seg}
lb8_0   bt8_0      sb8_1    {l_lane_seg}
ra8_1   sa8_1    at8_1      {r_lane_seg}
la8_1   at8_1      sa8_2    {l_lane_seg}
rb8_1   sb8_1    bt8_1      {r_lane_seg}
lb8_1   bt8_1      sb8_2    {l_lane_seg}
ra8_2   sa8_2    at8_2      {frac8*r_lane_seg}
la8_2   at8_2      f8       {frac8*l_lane_seg}
rb8_2   sb8_2    bt8_2      {frac8*r_lane_seg}
lb8_2   bt8_2      f8       {frac8*l_lane_seg}

* band 9
ra9_13  f9       at9_13     {frac9*r_lane_seg}
la9_13  at9_13     sa9_14   {frac9*l_lane_seg}
rb9_13  f9       bt9_13     {frac9*r_lane_seg}
lb9_13  bt9_13     sb9_14   {frac9*l_lane_seg}
ra9_14  sa9_14   at9_14     {r_lane_seg}
la9_14  at9_14     sa9_15   {l_lane_seg}
rb9_14  sb9_14   bt9_14     {r_lane_seg}
lb9_14  bt9_14     sb9_15   {l_lane_seg}
ra9_15  sa9_15   at9_15     {r_lane_seg}
la9_15  at9_15     vss      {l_lane_seg}
rb9_15  sb9_15   bt9_15     {r_lane_seg}
lb9_15  bt9_15     bw9      {l_lane_seg}

* band 10
ra10_0   vss      at10_0      {r_lane_seg}
la10_0   at10_0      sa10_1   {l_lane_seg}
rb10_0   bw10     bt10_0      {r_lane_seg}
lb10_0   bt10_0      sb10_1   {l_lane_seg}
ra10_1   sa10_1   at10_1      {r_lane_seg}
la10_1   at10_1      sa10_2   {l_lane_seg}
rb10_1   sb10_1   bt10_1      {r_lane_seg}
lb10_1   bt10_1      sb10_2   {l_lane_seg}
ra10_2   sa10_2   at10_2      {frac10*r_lane_seg}
la10_2   at10_2      f10      {frac10*l_lane_seg}
rb10_2   sb10_2   bt10_2      {frac10*r_lane_seg}
lb10_2   bt10_2      f10      {frac10*l_lane_seg}

* band 11
ra11_13  f11      at11_13     {frac11*r_lane_seg}
la11_13  at11_13     sa11_14  {frac11*l_lane_seg}
rb11_13  f11      bt11_13     {frac11*r_lane_seg}
lb11_13  bt11_13     sb11_14  {frac11*l_lane_seg}
ra11_14  sa11_14  at11_14     {r_lane_seg}
la11_14  at11_14     sa11_15  {l_lane_seg}
rb11_14  sb11_14  bt11_14     {r_lane_seg}
lb11_14  bt11_14     sb11_15  {l_lane_seg}
ra11_15  sa11_15  at11_15     {r_lane_seg}
la11_15  at11_15     vss      {l_lane_seg}
rb11_15  sb11_15  bt11_15     {r_lane_seg}
lb11_15  bt11_15     bw11     {l_lane_seg}

* band 12
ra12_0   vss      at12_0      {r_lane_seg}
la12_0   at12_0      sa12_1   {l_lane_seg}
rb12_0   bw12     bt12_0      {r_lane_seg}
lb12_0   bt12_0      sb12_1   {l_lane_seg}
ra12_1   sa12_1   at12_1      {r_lane_seg}
la12_1   at12_1      sa12_2   {l_lane_seg}
rb12_1   sb12_1   bt12_1      {r_lane_seg}
lb12_1   bt12_1      sb12_2   {l_lane_seg}
ra12_2   sa12_2   at12_2      {r_lane_seg}
la12_2   at12_2      sa12_3   {l_lane_seg}
rb12_2   sb12_2   bt12_2      {r_lane_seg}
lb12_2   bt12_2      sb12_3   {l_lane_seg}
ra12_3   sa12_3   at12_3      {frac12*r_lane_seg}
la12_3   at12_3      f12      {frac12*l_lane_seg}
rb12_3   sb12_3   bt12_3      {frac12*r_lane_seg}
lb12_3   bt12_3      f12      {frac12*l_lane_seg}

* band 13
ra13_12  f13      at13_12     {frac13*r_lane_seg}
la13_12  at13_12     sa13_13  {frac13*l_lane_seg}
rb13_12  f13      bt13_12     {frac13*r_lane_seg}
lb13_12  bt13_12     sb13_13  {frac13*l_lane_seg}
ra13_13  sa13_13  at13_13     {r_lane_seg}
la13_13  at13_13     sa13_14  {l_lane_seg}
rb13_13  sb13_13  bt13_13     {r_lane_seg}
lb13_13  bt13_13     sb13_14  {l_lane_seg}
ra13_14  sa13_14  at13_14     {r_lane_seg}
la13_14  at13_14     sa13_15  {l_lane_seg}
rb13_14  sb13_14  bt13_14     {r_lane_seg}
lb13_14  bt13_14     sb13_15  {l_lane_seg}
ra13_15  sa13_15  at13_15     {r_lane_seg}
la13_15  at13_15     vss      {l_lane_seg}
rb13_15  sb13_15  bt13_15     {r_lane_seg}
lb13_15  bt13_15     bw13     {l_lane_seg}

* ==============================================================================
* Inductive coupling
* ==============================================================================

ka0_0   la0   la0_0   {k_lane0}
kb0_0   lb0   lb0_0   {k_lane0}
ka2_0   la0   la2_0   {k_lane6}
kb2_0   lb0   lb2_0   {k_lane6}
ka4_0   la0   la4_0   {k_lane1}
kb4_0   lb0   lb4_0   {k_lane1}
ka6_0   la0   la6_0   {k_lane5}
kb6_0   lb0   lb6_0   {k_lane5}
ka8_0   la0   la8_0   {k_lane2}
kb8_0   lb0   lb8_0   {k_lane2}
ka10_0   la0   la10_0   {k_lane4}
kb10_0   lb0   lb10_0   {k_lane4}
ka12_0   la0   la12_0   {k_lane3}
kb12_0   lb0   lb12_0   {k_lane3}
ka0x2_0   la0_0   la2_0   {k_pair6}
kb0x2_0   lb0_0   lb2_0   {k_pair6}
ka0x4_0   la0_0   la4_0   {k_pair1}
kb0x4_0   lb0_0   lb4_0   {k_pair1}
ka0x6_0   la0_0   la6_0   {k_pair5}
kb0x6_0   lb0_0   lb6_0   {k_pair5}
ka0x8_0   la0_0   la8_0   {k_pair2}
kb0x8_0   lb0_0   lb8_0   {k_pair2}
ka0x10_0   la0_0   la10_0   {k_pair4}
kb0x10_0   lb0_0   lb10_0   {k_pair4}
ka0x12_0   la0_0   la12_0   {k_pair3}
kb0x12_0   lb0_0   lb12_0   {k_pair3}
ka2x4_0   la2_0   la4_0   {k_pair5}
kb2x4_0   lb2_0   lb4_0   {k_pair5}
ka2x6_0   la2_0   la6_0   {k_pair1}
kb2x6_0   lb2_0   lb6_0   {k_pair1}
ka2x8_0   la2_0   la8_0   {k_pair4}
kb2x8_0   lb2_0   lb8_0   {k_pair4}
ka2x10_0   la2_0   la10_0   {k_pair2}
kb2x10_0   lb2_0   lb10_0   {k_pair2}
ka2x12_0   la2_0   la12_0   {k_pair3}
kb2x12_0   lb2_0   lb12_0   {k_pair3}
ka4x6_0   la4_0   la6_0   {k_pair4}
kb4x6_0   lb4_0   lb6_0   {k_pair4}
ka4x8_0   la4_0   la8_0   {k_pair1}
kb4x8_0   lb4_0   lb8_0   {k_pair1}
ka4x10_0   la4_0   la10_0   {k_pair3}
kb4x10_0   lb4_0   lb10_0   {k_pair3}
ka4x12_0   la4_0   la12_0   {k_pair2}
kb4x12_0   lb4_0   lb12_0   {k_pair2}
ka6x8_0   la6_0   la8_0   {k_pair3}
kb6x8_0   lb6_0   lb8_0   {k_pair3}
ka6x10_0   la6_0   la10_0   {k_pair1}
kb6x10_0   lb6_0   lb10_0   {k_pair1}
ka6x12_0   la6_0   la12_0   {k_pair2}
kb6x12_0   lb6_0   lb12_0   {k_pair2}
ka8x10_0   la8_0   la10_0   {k_pair2}
kb8x10_0   lb8_0   lb10_0   {k_pair2}
ka8x12_0   la8_0   la12_0   {k_pair1}
kb8x12_0   lb8_0   lb12_0   {k_pair1}
ka10x12_0   la10_0   la12_0   {k_pair1}
kb10x12_0   lb10_0   lb12_0   {k_pair1}
ka0_1   la1   la0_1   {sqrt(frac0)*k_lane0}
kb0_1   lb1   lb0_1   {sqrt(frac0)*k_lane0}
ka2_1   la1   la2_1   {sqrt(frac2)*k_lane6}
kb2_1   lb1   lb2_1   {sqrt(frac2)*k_lane6}
ka4_1   la1   la4_1   {sqrt(frac4)*k_lane1}
kb4_1   lb1   lb4_1   {sqrt(frac4)*k_lane1}
ka6_1   la1   la6_1   {sqrt(frac6)*k_lane5}
kb6_1   lb1   lb6_1   {sqrt(frac6)*k_lane5}
ka8_1   la1   la8_1   {k_lane2}
kb8_1   lb1   lb8_1   {k_lane2}
ka10_1   la1   la10_1   {k_lane4}
kb10_1   lb1   lb10_1   {k_lane4}
ka12_1   la1   la12_1   {k_lane3}
kb12_1   lb1   lb12_1   {k_lane3}
ka0x2_1   la0_1   la2_1   {0.4082*k_pair6}
kb0x2_1   lb0_1   lb2_1   {0.4082*k_pair6}
ka0x4_1   la0_1   la4_1   {0.2085*k_pair1}
kb0x4_1   lb0_1   lb4_1   {0.2085*k_pair1}
ka0x6_1   la0_1   la6_1   {0.1644*k_pair5}
kb0x6_1   lb0_1   lb6_1   {0.1644*k_pair5}
ka0x8_1   la0_1   la8_1   {0.1414*k_pair2}
kb0x8_1   lb0_1   lb8_1   {0.1414*k_pair2}
ka0x10_1   la0_1   la10_1   {0.1414*k_pair4}
kb0x10_1   lb0_1   lb10_1   {0.1414*k_pair4}
ka0x12_1   la0_1   la12_1   {0.1414*k_pair3}
kb0x12_1   lb0_1   lb12_1   {0.1414*k_pair3}
ka2x4_1   la2_1   la4_1   {0.5108*k_pair5}
kb2x4_1   lb2_1   lb4_1   {0.5108*k_pair5}
ka2x6_1   la2_1   la6_1   {0.4027*k_pair1}
kb2x6_1   lb2_1   lb6_1   {0.4027*k_pair1}
ka2x8_1   la2_1   la8_1   {0.3464*k_pair4}
kb2x8_1   lb2_1   lb8_1   {0.3464*k_pair4}
ka2x10_1   la2_1   la10_1   {0.3464*k_pair2}
kb2x10_1   lb2_1   lb10_1   {0.3464*k_pair2}
ka2x12_1   la2_1   la12_1   {0.3464*k_pair3}
kb2x12_1   lb2_1   lb12_1   {0.3464*k_pair3}
ka4x6_1   la4_1   la6_1   {0.7884*k_pair4}
kb4x6_1   lb4_1   lb6_1   {0.7884*k_pair4}
ka4x8_1   la4_1   la8_1   {0.6782*k_pair1}
kb4x8_1   lb4_1   lb8_1   {0.6782*k_pair1}
ka4x10_1   la4_1   la10_1   {0.6782*k_pair3}
kb4x10_1   lb4_1   lb10_1   {0.6782*k_pair3}
ka4x12_1   la4_1   la12_1   {0.6782*k_pair2}
kb4x12_1   lb4_1   lb12_1   {0.6782*k_pair2}
ka6x8_1   la6_1   la8_1   {0.8602*k_pair3}
kb6x8_1   lb6_1   lb8_1   {0.8602*k_pair3}
ka6x10_1   la6_1   la10_1   {0.8602*k_pair1}
kb6x10_1   lb6_1   lb10_1   {0.8602*k_pair1}
ka6x12_1   la6_1   la12_1   {0.8602*k_pair2}
kb6x12_1   lb6_1   lb12_1   {0.8602*k_pair2}
ka8x10_1   la8_1   la10_1   {k_pair2}
kb8x10_1   lb8_1   lb10_1   {k_pair2}
ka8x12_1   la8_1   la12_1   {k_pair1}
kb8x12_1   lb8_1   lb12_1   {k_pair1}
ka10x12_1   la10_1   la12_1   {k_pair1}
kb10x12_1   lb10_1   lb12_1   {k_pair1}
ka8_2   la2   la8_2   {sqrt(frac8)*k_lane2}
kb8_2   lb2   lb8_2   {sqrt(frac8)*k_lane2}
ka10_2   la2   la10_2   {sqrt(frac10)*k_lane4}
kb10_2   lb2   lb10_2   {sqrt(frac10)*k_lane4}
ka12_2   la2   la12_2   {k_lane3}
kb12_2   lb2   lb12_2   {k_lane3}
ka8x10_2   la8_2   la10_2   {0.1387*k_pair2}
kb8x10_2   lb8_2   lb10_2   {0.1387*k_pair2}
ka8x12_2   la8_2   la12_2   {0.1000*k_pair1}
kb8x12_2   lb8_2   lb12_2   {0.1000*k_pair1}
ka10x12_2   la10_2   la12_2   {0.7211*k_pair1}
kb10x12_2   lb10_2   lb12_2   {0.7211*k_pair1}
ka12_3   la3   la12_3   {sqrt(frac12)*k_lane3}
kb12_3   lb3   lb12_3   {sqrt(frac12)*k_lane3}
ka13_12  la12  la13_12  {sqrt(frac13)*k_lane3}
kb13_12  lb12  lb13_12  {sqrt(frac13)*k_lane3}
ka9_13  la13  la9_13  {sqrt(frac9)*k_lane2}
kb9_13  lb13  lb9_13  {sqrt(frac9)*k_lane2}
ka11_13  la13  la11_13  {sqrt(frac11)*k_lane4}
kb11_13  lb13  lb11_13  {sqrt(frac11)*k_lane4}
ka13_13  la13  la13_13  {k_lane3}
kb13_13  lb13  lb13_13  {k_lane3}
ka9x11_13  la9_13  la11_13  {0.1387*k_pair2}
kb9x11_13  lb9_13  lb11_13  {0.1387*k_pair2}
ka9x13_13  la9_13  la13_13  {0.1000*k_pair1}
kb9x13_13  lb9_13  lb13_13  {0.1000*k_pair1}
ka11x13_13  la11_13  la13_13  {0.7211*k_pair1}
kb11x13_13  lb11_13  lb13_13  {0.7211*k_pair1}
ka1_14  la14  la1_14  {sqrt(frac1)*k_lane0}
kb1_14  lb14  lb1_14  {sqrt(frac1)*k_lane0}
ka3_14  la14  la3_14  {sqrt(frac3)*k_lane6}
kb3_14  lb14  lb3_14  {sqrt(frac3)*k_lane6}
ka5_14  la14  la5_14  {sqrt(frac5)*k_lane1}
kb5_14  lb14  lb5_14  {sqrt(frac5)*k_lane1}
ka7_14  la14  la7_14  {sqrt(frac7)*k_lane5}
kb7_14  lb14  lb7_14  {sqrt(frac7)*k_lane5}
ka9_14  la14  la9_14  {k_lane2}
kb9_14  lb14  lb9_14  {k_lane2}
ka11_14  la14  la11_14  {k_lane4}
kb11_14  lb14  lb11_14  {k_lane4}
ka13_14  la14  la13_14  {k_lane3}
kb13_14  lb14  lb13_14  {k_lane3}
ka1x3_14  la1_14  la3_14  {0.4082*k_pair6}
kb1x3_14  lb1_14  lb3_14  {0.4082*k_pair6}
ka1x5_14  la1_14  la5_14  {0.2085*k_pair1}
kb1x5_14  lb1_14  lb5_14  {0.2085*k_pair1}
ka1x7_14  la1_14  la7_14  {0.1644*k_pair5}
kb1x7_14  lb1_14  lb7_14  {0.1644*k_pair5}
ka1x9_14  la1_14  la9_14  {0.1414*k_pair2}
kb1x9_14  lb1_14  lb9_14  {0.1414*k_pair2}
ka1x11_14  la1_14  la11_14  {0.1414*k_pair4}
kb1x11_14  lb1_14  lb11_14  {0.1414*k_pair4}
ka1x13_14  la1_14  la13_14  {0.1414*k_pair3}
kb1x13_14  lb1_14  lb13_14  {0.1414*k_pair3}
ka3x5_14  la3_14  la5_14  {0.5108*k_pair5}
kb3x5_14  lb3_14  lb5_14  {0.5108*k_pair5}
ka3x7_14  la3_14  la7_14  {0.4027*k_pair1}
kb3x7_14  lb3_14  lb7_14  {0.4027*k_pair1}
ka3x9_14  la3_14  la9_14  {0.3464*k_pair4}
kb3x9_14  lb3_14  lb9_14  {0.3464*k_pair4}
ka3x11_14  la3_14  la11_14  {0.3464*k_pair2}
kb3x11_14  lb3_14  lb11_14  {0.3464*k_pair2}
ka3x13_14  la3_14  la13_14  {0.3464*k_pair3}
kb3x13_14  lb3_14  lb13_14  {0.3464*k_pair3}
ka5x7_14  la5_14  la7_14  {0.7884*k_pair4}
kb5x7_14  lb5_14  lb7_14  {0.7884*k_pair4}
ka5x9_14  la5_14  la9_14  {0.6782*k_pair1}
kb5x9_14  lb5_14  lb9_14  {0.6782*k_pair1}
ka5x11_14  la5_14  la11_14  {0.6782*k_pair3}
kb5x11_14  lb5_14  lb11_14  {0.6782*k_pair3}
ka5x13_14  la5_14  la13_14  {0.6782*k_pair2}
kb5x13_14  lb5_14  lb13_14  {0.6782*k_pair2}
ka7x9_14  la7_14  la9_14  {0.8602*k_pair3}
kb7x9_14  lb7_14  lb9_14  {0.8602*k_pair3}
ka7x11_14  la7_14  la11_14  {0.8602*k_pair1}
kb7x11_14  lb7_14  lb11_14  {0.8602*k_pair1}
ka7x13_14  la7_14  la13_14  {0.8602*k_pair2}
kb7x13_14  lb7_14  lb13_14  {0.8602*k_pair2}
ka9x11_14  la9_14  la11_14  {k_pair2}
kb9x11_14  lb9_14  lb11_14  {k_pair2}
ka9x13_14  la9_14  la13_14  {k_pair1}
kb9x13_14  lb9_14  lb13_14  {k_pair1}
ka11x13_14  la11_14  la13_14  {k_pair1}
kb11x13_14  lb11_14  lb13_14  {k_pair1}
ka1_15  la15  la1_15  {k_lane0}
kb1_15  lb15  lb1_15  {k_lane0}
ka3_15  la15  la3_15  {k_lane6}
kb3_15  lb15  lb3_15  {k_lane6}
ka5_15  la15  la5_15  {k_lane1}
kb5_15  lb15  lb5_15  {k_lane1}
ka7_15  la15  la7_15  {k_lane5}
kb7_15  lb15  lb7_15  {k_lane5}
ka9_15  la15  la9_15  {k_lane2}
kb9_15  lb15  lb9_15  {k_lane2}
ka11_15  la15  la11_15  {k_lane4}
kb11_15  lb15  lb11_15  {k_lane4}
ka13_15  la15  la13_15  {k_lane3}
kb13_15  lb15  lb13_15  {k_lane3}
ka1x3_15  la1_15  la3_15  {k_pair6}
kb1x3_15  lb1_15  lb3_15  {k_pair6}
ka1x5_15  la1_15  la5_15  {k_pair1}
kb1x5_15  lb1_15  lb5_15  {k_pair1}
ka1x7_15  la1_15  la7_15  {k_pair5}
kb1x7_15  lb1_15  lb7_15  {k_pair5}
ka1x9_15  la1_15  la9_15  {k_pair2}
kb1x9_15  lb1_15  lb9_15  {k_pair2}
ka1x11_15  la1_15  la11_15  {k_pair4}
kb1x11_15  lb1_15  lb11_15  {k_pair4}
ka1x13_15  la1_15  la13_15  {k_pair3}
kb1x13_15  lb1_15  lb13_15  {k_pair3}
ka3x5_15  la3_15  la5_15  {k_pair5}
kb3x5_15  lb3_15  lb5_15  {k_pair5}
ka3x7_15  la3_15  la7_15  {k_pair1}
kb3x7_15  lb3_15  lb7_15  {k_pair1}
ka3x9_15  la3_15  la9_15  {k_pair4}
kb3x9_15  lb3_15  lb9_15  {k_pair4}
ka3x11_15  la3_15  la11_15  {k_pair2}
kb3x11_15  lb3_15  lb11_15  {k_pair2}
ka3x13_15  la3_15  la13_15  {k_pair3}
kb3x13_15  lb3_15  lb13_15  {k_pair3}
ka5x7_15  la5_15  la7_15  {k_pair4}
kb5x7_15  lb5_15  lb7_15  {k_pair4}
ka5x9_15  la5_15  la9_15  {k_pair1}
kb5x9_15  lb5_15  lb9_15  {k_pair1}
ka5x11_15  la5_15  la11_15  {k_pair3}
kb5x11_15  lb5_15  lb11_15  {k_pair3}
ka5x13_15  la5_15  la13_15  {k_pair2}
kb5x13_15  lb5_15  lb13_15  {k_pair2}
ka7x9_15  la7_15  la9_15  {k_pair3}
kb7x9_15  lb7_15  lb9_15  {k_pair3}
ka7x11_15  la7_15  la11_15  {k_pair1}
kb7x11_15  lb7_15  lb11_15  {k_pair1}
ka7x13_15  la7_15  la13_15  {k_pair2}
kb7x13_15  lb7_15  lb13_15  {k_pair2}
ka9x11_15  la9_15  la11_15  {k_pair2}
kb9x11_15  lb9_15  lb11_15  {k_pair2}
ka9x13_15  la9_15  la13_15  {k_pair1}
kb9x13_15  lb9_15  lb13_15  {k_pair1}
ka11x13_15  la11_15  la13_15  {k_pair1}
kb11x13_15  lb11_15  lb13_15  {k_pair1}

* ==============================================================================
* Capacitance
* ==============================================================================

cab0   p     n     {2*0.5*c_pair_seg}
ca0_0   p     vss      {0.500*c_lane_seg}
cb0_0   n     bw0      {0.500*c_lane_seg}
cb0g0   bw0      vss   {0.500*c_lane_shield_seg}
ca2_0   p     vss      {0.500*c_lane_seg}
cb2_0   n     bw2      {0.500*c_lane_seg}
cb2g0   bw2      vss   {0.500*c_lane_shield_seg}
ca4_0   p     vss      {0.500*c_lane_seg}
cb4_0   n     bw4      {0.500*c_lane_seg}
cb4g0   bw4      vss   {0.500*c_lane_shield_seg}
ca6_0   p     vss      {0.500*c_lane_seg}
cb6_0   n     bw6      {0.500*c_lane_seg}
cb6g0   bw6      vss   {0.500*c_lane_shield_seg}
ca8_0   p     vss      {0.500*c_lane_seg}
cb8_0   n     bw8      {0.500*c_lane_seg}
cb8g0   bw8      vss   {0.500*c_lane_shield_seg}
ca10_0   p     vss      {0.500*c_lane_seg}
cb10_0   n     bw10     {0.500*c_lane_seg}
cb10g0   bw10     vss   {0.500*c_lane_shield_seg}
ca12_0   p     vss      {0.500*c_lane_seg}
cb12_0   n     bw12     {0.500*c_lane_seg}
cb12g0   bw12     vss   {0.500*c_lane_shield_seg}
ca1_0   n     vss      {0.500*c_lane_seg}
cb1_0   p     bw1      {0.500*c_lane_seg}
cb1g0   bw1      vss   {0.500*c_lane_shield_seg}
ca3_0   n     vss      {0.500*c_lane_seg}
cb3_0   p     bw3      {0.500*c_lane_seg}
cb3g0   bw3      vss   {0.500*c_lane_shield_seg}
ca5_0   n     vss      {0.500*c_lane_seg}
cb5_0   p     bw5      {0.500*c_lane_seg}
cb5g0   bw5      vss   {0.500*c_lane_shield_seg}
ca7_0   n     vss      {0.500*c_lane_seg}
cb7_0   p     bw7      {0.500*c_lane_seg}
cb7g0   bw7      vss   {0.500*c_lane_shield_seg}
ca9_0   n     vss      {0.500*c_lane_seg}
cb9_0   p     bw9      {0.500*c_lane_seg}
cb9g0   bw9      vss   {0.500*c_lane_shield_seg}
ca11_0   n     vss      {0.500*c_lane_seg}
cb11_0   p     bw11     {0.500*c_lane_seg}
cb11g0   bw11     vss   {0.500*c_lane_shield_seg}
ca13_0   n     vss      {0.500*c_lane_seg}
cb13_0   p     bw13     {0.500*c_lane_seg}
cb13g0   bw13     vss   {0.500*c_lane_shield_seg}
cab1   a1    b1    {2*0.5*c_pair_seg}
cag1   a1    vss   {1.330*c_shield_seg}
cbg1   b1    vss   {1.330*c_shield_seg}
ca0_1   a1    sa0_1    {0.510*c_lane_seg}
ca0g1   sa0_1    vss   {0.510*c_lane_shield_seg}
cb0_1   b1    sb0_1    {0.510*c_lane_seg}
cb0g1   sb0_1    vss   {0.510*c_lane_shield_seg}
ca2_1   a1    sa2_1    {0.560*c_lane_seg}
ca2g1   sa2_1    vss   {0.560*c_lane_shield_seg}
cb2_1   b1    sb2_1    {0.560*c_lane_seg}
cb2g1   sb2_1    vss   {0.560*c_lane_shield_seg}
ca4_1   a1    sa4_1    {0.730*c_lane_seg}
ca4g1   sa4_1    vss   {0.730*c_lane_shield_seg}
cb4_1   b1    sb4_1    {0.730*c_lane_seg}
cb4g1   sb4_1    vss   {0.730*c_lane_shield_seg}
ca6_1   a1    sa6_1    {0.870*c_lane_seg}
ca6g1   sa6_1    vss   {0.870*c_lane_shield_seg}
cb6_1   b1    sb6_1    {0.870*c_lane_seg}
cb6g1   sb6_1    vss   {0.870*c_lane_shield_seg}
ca8_1   a1    sa8_1    {1.000*c_lane_seg}
ca8g1   sa8_1    vss   {1.000*c_lane_shield_seg}
cb8_1   b1    sb8_1    {1.000*c_lane_seg}
cb8g1   sb8_1    vss   {1.000*c_lane_shield_seg}
ca10_1   a1    sa10_1   {1.000*c_lane_seg}
ca10g1   sa10_1   vss   {1.000*c_lane_shield_seg}
cb10_1   b1    sb10_1   {1.000*c_lane_seg}
cb10g1   sb10_1   vss   {1.000*c_lane_shield_seg}
ca12_1   a1    sa12_1   {1.000*c_lane_seg}
ca12g1   sa12_1   vss   {1.000*c_lane_shield_seg}
cb12_1   b1    sb12_1   {1.000*c_lane_seg}
cb12g1   sb12_1   vss   {1.000*c_lane_shield_seg}
cab2   a2    b2    {2*0.5*c_pair_seg}
cag2   a2    vss   {4.065*c_shield_seg}
cbg2   b2    vss   {4.065*c_shield_seg}
ca0_2   a2    f0       {0.010*c_lane_seg}
ca0g2   f0       vss   {0.010*c_lane_shield_seg}
cb0_2   b2    f0       {0.010*c_lane_seg}
cb0g2   f0       vss   {0.010*c_lane_shield_seg}
ca2_2   a2    f2       {0.060*c_lane_seg}
ca2g2   f2       vss   {0.060*c_lane_shield_seg}
cb2_2   b2    f2       {0.060*c_lane_seg}
cb2g2   f2       vss   {0.060*c_lane_shield_seg}
ca4_2   a2    f4       {0.230*c_lane_seg}
ca4g2   f4       vss   {0.230*c_lane_shield_seg}
cb4_2   b2    f4       {0.230*c_lane_seg}
cb4g2   f4       vss   {0.230*c_lane_shield_seg}
ca6_2   a2    f6       {0.370*c_lane_seg}
ca6g2   f6       vss   {0.370*c_lane_shield_seg}
cb6_2   b2    f6       {0.370*c_lane_seg}
cb6g2   f6       vss   {0.370*c_lane_shield_seg}
ca8_2   a2    sa8_2    {0.505*c_lane_seg}
ca8g2   sa8_2    vss   {0.505*c_lane_shield_seg}
cb8_2   b2    sb8_2    {0.505*c_lane_seg}
cb8g2   sb8_2    vss   {0.505*c_lane_shield_seg}
ca10_2   a2    sa10_2   {0.760*c_lane_seg}
ca10g2   sa10_2   vss   {0.760*c_lane_shield_seg}
cb10_2   b2    sb10_2   {0.760*c_lane_seg}
cb10g2   sb10_2   vss   {0.760*c_lane_shield_seg}
ca12_2   a2    sa12_2   {1.000*c_lane_seg}
ca12g2   sa12_2   vss   {1.000*c_lane_shield_seg}
cb12_2   b2    sb12_2   {1.000*c_lane_seg}
cb12g2   sb12_2   vss   {1.000*c_lane_shield_seg}
cab3   a3    b3    {2*0.5*c_pair_seg}
cag3   a3    vss   {6.170*c_shield_seg}
cbg3   b3    vss   {6.170*c_shield_seg}
ca8_3   a3    f8       {0.005*c_lane_seg}
ca8g3   f8       vss   {0.005*c_lane_shield_seg}
cb8_3   b3    f8       {0.005*c_lane_seg}
cb8g3   f8       vss   {0.005*c_lane_shield_seg}
ca10_3   a3    f10      {0.260*c_lane_seg}
ca10g3   f10      vss   {0.260*c_lane_shield_seg}
cb10_3   b3    f10      {0.260*c_lane_seg}
cb10g3   f10      vss   {0.260*c_lane_shield_seg}
ca12_3   a3    sa12_3   {0.565*c_lane_seg}
ca12g3   sa12_3   vss   {0.565*c_lane_shield_seg}
cb12_3   b3    sb12_3   {0.565*c_lane_seg}
cb12g3   sb12_3   vss   {0.565*c_lane_shield_seg}
cab4   a4    b4    {2*0.5*c_pair_seg}
cag4   a4    vss   {6.935*c_shield_seg}
cbg4   b4    vss   {6.935*c_shield_seg}
ca12_4   a4    f12      {0.065*c_lane_seg}
ca12g4   f12      vss   {0.065*c_lane_shield_seg}
cb12_4   b4    f12      {0.065*c_lane_seg}
cb12g4   f12      vss   {0.065*c_lane_shield_seg}
cab5   a5    b5    {2*0.5*c_pair_seg}
cag5   a5    vss   {7.000*c_shield_seg}
cbg5   b5    vss   {7.000*c_shield_seg}
cab6   a6    b6    {2*0.5*c_pair_seg}
cag6   a6    vss   {7.000*c_shield_seg}
cbg6   b6    vss   {7.000*c_shield_seg}
cab7   a7    b7    {2*0.5*c_pair_seg}
cag7   a7    vss   {7.000*c_shield_seg}
cbg7   b7    vss   {7.000*c_shield_seg}
cab8   a8    b8    {2*0.5*c_pair_seg}
cag8   a8    vss   {7.000*c_shield_seg}
cbg8   b8    vss   {7.000*c_shield_seg}
cab9   a9    b9    {2*0.5*c_pair_seg}
cag9   a9    vss   {7.000*c_shield_seg}
cbg9   b9    vss   {7.000*c_shield_seg}
cab10  a10   b10   {2*0.5*c_pair_seg}
cag10  a10   vss   {7.000*c_shield_seg}
cbg10  b10   vss   {7.000*c_shield_seg}
cab11  a11   b11   {2*0.5*c_pair_seg}
cag11  a11   vss   {7.000*c_shield_seg}
cbg11  b11   vss   {7.000*c_shield_seg}
cab12  a12   b12   {2*0.5*c_pair_seg}
cag12  a12   vss   {6.935*c_shield_seg}
cbg12  b12   vss   {6.935*c_shield_seg}
ca13_12  a12   f13      {0.065*c_lane_seg}
ca13g12  f13      vss   {0.065*c_lane_shield_seg}
cb13_12  b12   f13      {0.065*c_lane_seg}
cb13g12  f13      vss   {0.065*c_lane_shield_seg}
cab13  a13   b13   {2*0.5*c_pair_seg}
cag13  a13   vss   {6.170*c_shield_seg}
cbg13  b13   vss   {6.170*c_shield_seg}
ca13_13  a13   sa13_13  {0.565*c_lane_seg}
ca13g13  sa13_13  vss   {0.565*c_lane_shield_seg}
cb13_13  b13   sb13_13  {0.565*c_lane_seg}
cb13g13  sb13_13  vss   {0.565*c_lane_shield_seg}
ca9_13  a13   f9       {0.005*c_lane_seg}
ca9g13  f9       vss   {0.005*c_lane_shield_seg}
cb9_13  b13   f9       {0.005*c_lane_seg}
cb9g13  f9       vss   {0.005*c_lane_shield_seg}
ca11_13  a13   f11      {0.260*c_lane_seg}
ca11g13  f11      vss   {0.260*c_lane_shield_seg}
cb11_13  b13   f11      {0.260*c_lane_seg}
cb11g13  f11      vss   {0.260*c_lane_shield_seg}
cab14  a14   b14   {2*0.5*c_pair_seg}
cag14  a14   vss   {4.065*c_shield_seg}
cbg14  b14   vss   {4.065*c_shield_seg}
ca9_14  a14   sa9_14   {0.505*c_lane_seg}
ca9g14  sa9_14   vss   {0.505*c_lane_shield_seg}
cb9_14  b14   sb9_14   {0.505*c_lane_seg}
cb9g14  sb9_14   vss   {0.505*c_lane_shield_seg}
ca11_14  a14   sa11_14  {0.760*c_lane_seg}
ca11g14  sa11_14  vss   {0.760*c_lane_shield_seg}
cb11_14  b14   sb11_14  {0.760*c_lane_seg}
cb11g14  sb11_14  vss   {0.760*c_lane_shield_seg}
ca13_14  a14   sa13_14  {1.000*c_lane_seg}
ca13g14  sa13_14  vss   {1.000*c_lane_shield_seg}
cb13_14  b14   sb13_14  {1.000*c_lane_seg}
cb13g14  sb13_14  vss   {1.000*c_lane_shield_seg}
ca1_14  a14   f1       {0.010*c_lane_seg}
ca1g14  f1       vss   {0.010*c_lane_shield_seg}
cb1_14  b14   f1       {0.010*c_lane_seg}
cb1g14  f1       vss   {0.010*c_lane_shield_seg}
ca3_14  a14   f3       {0.060*c_lane_seg}
ca3g14  f3       vss   {0.060*c_lane_shield_seg}
cb3_14  b14   f3       {0.060*c_lane_seg}
cb3g14  f3       vss   {0.060*c_lane_shield_seg}
ca5_14  a14   f5       {0.230*c_lane_seg}
ca5g14  f5       vss   {0.230*c_lane_shield_seg}
cb5_14  b14   f5       {0.230*c_lane_seg}
cb5g14  f5       vss   {0.230*c_lane_shield_seg}
ca7_14  a14   f7       {0.370*c_lane_seg}
ca7g14  f7       vss   {0.370*c_lane_shield_seg}
cb7_14  b14   f7       {0.370*c_lane_seg}
cb7g14  f7       vss   {0.370*c_lane_shield_seg}
cab15  a15   b15   {2*0.5*c_pair_seg}
cag15  a15   vss   {1.330*c_shield_seg}
cbg15  b15   vss   {1.330*c_shield_seg}
ca1_15  a15   sa1_15   {0.510*c_lane_seg}
ca1g15  sa1_15   vss   {0.510*c_lane_shield_seg}
cb1_15  b15   sb1_15   {0.510*c_lane_seg}
cb1g15  sb1_15   vss   {0.510*c_lane_shield_seg}
ca3_15  a15   sa3_15   {0.560*c_lane_seg}
ca3g15  sa3_15   vss   {0.560*c_lane_shield_seg}
cb3_15  b15   sb3_15   {0.560*c_lane_seg}
cb3g15  sb3_15   vss   {0.560*c_lane_shield_seg}
ca5_15  a15   sa5_15   {0.730*c_lane_seg}
ca5g15  sa5_15   vss   {0.730*c_lane_shield_seg}
cb5_15  b15   sb5_15   {0.730*c_lane_seg}
cb5g15  sb5_15   vss   {0.730*c_lane_shield_seg}
ca7_15  a15   sa7_15   {0.870*c_lane_seg}
ca7g15  sa7_15   vss   {0.870*c_lane_shield_seg}
cb7_15  b15   sb7_15   {0.870*c_lane_seg}
cb7g15  sb7_15   vss   {0.870*c_lane_shield_seg}
ca9_15  a15   sa9_15   {1.000*c_lane_seg}
ca9g15  sa9_15   vss   {1.000*c_lane_shield_seg}
cb9_15  b15   sb9_15   {1.000*c_lane_seg}
cb9g15  sb9_15   vss   {1.000*c_lane_shield_seg}
ca11_15  a15   sa11_15  {1.000*c_lane_seg}
ca11g15  sa11_15  vss   {1.000*c_lane_shield_seg}
cb11_15  b15   sb11_15  {1.000*c_lane_seg}
cb11g15  sb11_15  vss   {1.000*c_lane_shield_seg}
ca13_15  a15   sa13_15  {1.000*c_lane_seg}
ca13g15  sa13_15  vss   {1.000*c_lane_shield_seg}
cb13_15  b15   sb13_15  {1.000*c_lane_seg}
cb13g15  sb13_15  vss   {1.000*c_lane_shield_seg}

.ends swo_ring
