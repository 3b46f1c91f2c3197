edge_noise: device noise of the reference buffer, detector and divider input
* ------------------------------------------------------------------------------
* edge_noise.sp      Device noise of the edge-forming blocks
* ------------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@

vsupply      vdd          0  {vdd}

* ==============================================================================
* Reference buffer with its detector and logic loads
* ==============================================================================

* The source resistor carries no noise, because the reference generator's own
* floor is counted apart from the IP.
.param half = {vdd / 2}
.csparam half = {vdd / 2}
vreference   referencesource 0 dc {half} ac 1 pulse(0 {vdd} 1.0003n 30p 30p 2n 8n)
rsource      referencesource referencein 50 noisy=0
xrefbuf      referencein  clockroot    vdd 0  refbuf
xlogicclock  logicclock   clockroot    vdd 0  sg13g2_buf_4
cwroot       clockroot    0  15f
xbbload      clockroot    divload      divloadb   bbq   bbqb  vdd 0  sa_flop
xfdload      clockroot    divload      divloadb   fdq   fdqb  vdd 0  sa_flop
vdivload     divload      0  0
vdivloadb    divloadb     0  {vdd}

* ==============================================================================
* Detector held in evaluation at its balance point
* ==============================================================================

* The clock is high and both data pins sit at half the supply, so the sense
* amplifier rests at its balanced point as at a decision on a zero error.
vclockhigh   clockhigh    0  {vdd}
vdata        data         0  dc {half} ac 1
vdatab       datab        0  {half}
xbb          clockhigh    data         datab      bb    bbb   vdd 0  sa_flop
xbbout       bbout        bb           vdd 0  sg13g2_buf_1
cwbbb        bbb          0  2f

.control
* Vectors made before the first analysis live in the const plot and so
* keep their values across analyses.
let low = 0
let high = 0
let trip = 0

* trip point of the buffer, coarse and then to a microvolt
dc vreference 0.3 0.9 0.5m
meas dc coarse find v(referencesource) when v(clockroot)=$&half
let low = coarse - 1m
let high = coarse + 1m
dc vreference $&low $&high 1u
meas dc fine find v(referencesource) when v(clockroot)=$&half
let trip = fine
wrdata refbuf_dc.dat v(clockroot)
alter vreference dc = $&trip

* buffer noise referred to its input
noise v(clockroot) vreference dec 10 10k 100g 1
setplot previous
wrdata refbuf_noise.dat inoise_spectrum onoise_spectrum

* Both data pins go to the trip point of the data buffers, coarse and then to
* a microvolt, because three inverters in series saturate half a supply away.
dc vdata 0.3 0.9 0.5m
meas dc dcoarse find v(data) when v(xbb.dbar)=$&half
let low = dcoarse - 1m
let high = dcoarse + 1m
dc vdata $&low $&high 1u
meas dc dfine find v(data) when v(xbb.dbar)=$&half
let trip = dfine
alter vdata dc = $&trip
alter vdatab dc = $&trip

* detector noise referred to its data pin
noise v(xbb.setb, xbb.resetb) vdata dec 10 10k 100g 1
setplot previous
wrdata detector_noise.dat inoise_spectrum onoise_spectrum

* reference edge at the buffer input
tran 1.25p 2n 0 1.25p
wrdata refbuf_edge.dat v(referencein) v(clockroot)
.endc
.end
