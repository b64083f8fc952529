* buffer-shaper sections, band-pass response, supply current and input capacitance
.include buffer_shaper.param

* Start each operating point with gmin stepping. A first direct Newton step can put a large
* voltage across a res_xhigh_po body in the reference, whose voltage coefficient then overflows
* in ngspice.
.option noopiter

* Supplies apart, so the block's own current can be read
Vdd vdd 0 {vdd}
Vbias vddb 0 {vdd}
Vss vss 0 0
Xbias vddb vss pr nb shaper_bias
Xdut vdd vss in out pr nb buffer_shaper

* Sensing device and the sensing node's wiring outside the block
Csen in vss {c_sensor}
Cpar in vss {c_par_in}

* Charge arrives as a current into IN
Iq vss in dc 0 ac 1

.control
op
let idd_ua = -1e6 * i(vdd)
let bias_ua = -1e6 * i(vbias)
set idd_ua = "$&idd_ua"
set bias_ua = "$&bias_ua"
set in_v = "$&v(in)"
set buf_v = "$&v(xdut.buf)"
set out_v = "$&v(out)"

* Stop where the followers sit outside their range, whose gains would mean nothing
if not (v(xdut.buf) > 0.5 and v(out) > 0.5 and v(xdut.buf) < v(in))
  echo "error: BUF at $buf_v V and OUT at $out_v V, IN at $in_v V"
  quit 1
end

ac dec 100 100 1g

* Band-pass, IN to OUT, its peak and edges
let band = mag(v(out) / v(in))
meas ac peak_gain max band
meas ac peak_hz max_at band

* Stop on a dead or overflowed chain
if not (peak_gain >= 0.05 and peak_gain <= 2)
  echo "error: band-pass peak gain of $&peak_gain, OUT does not follow IN"
  quit 1
end
let band_edge = peak_gain / sqrt(2)
meas ac low_edge_hz when band=band_edge rise=1
meas ac high_edge_hz when band=band_edge fall=last
let low_edge_khz = low_edge_hz / 1e3
let high_edge_khz = high_edge_hz / 1e3

* High-pass section, BUF to HP with the buffer driving. RHP's own capacitance lifts the
* section's gain by a few percent from 1 to 100 MHz, so its plateau is not flat; the corner
* is taken where the phase lead falls to 45 degrees, as for one pole.
let high_lead = 180 / pi * cph(v(xdut.hp) / v(xdut.buf))
meas ac f_hp when high_lead=45 fall=1
let f_hp_khz = f_hp / 1e3

* Low-pass section, HP to OUT, its -3 dB point below its gain a decade under the high-pass corner
let low = mag(v(out) / v(xdut.hp))
let low_at = f_hp / 10
meas ac low_gain find low at=low_at
let low_edge = low_gain / sqrt(2)
meas ac f_lp when low=low_edge fall=1
let f_lp_khz = f_lp / 1e3

* Keep the figures as variables, because the next analysis starts a new plot
set f_hp_khz = "$&f_hp_khz"
set f_lp_khz = "$&f_lp_khz"
set low_gain = "$&low_gain"
set low_edge_khz = "$&low_edge_khz"
set high_edge_khz = "$&high_edge_khz"
set from = "$&low_edge_hz"
set to = "$&high_edge_hz"

* Peak and conversion gain on a finer grid between the edges. The conversion gain is OUT per
* electron, the peak of 2 pi f times the transimpedance from IN's current.
ac dec 2000 $from $to
let band = mag(v(out) / v(in))
meas ac peak_gain max band
meas ac peak_hz max_at band
let peak_khz = peak_hz / 1e3
let conversion = 2 * pi * real(frequency) * mag(v(out)) * 1.602176634e-19
meas ac conversion_peak max conversion
let conversion_uv_e = 1e6 * conversion_peak
set peak_hz = "$&peak_hz"
set peak_khz = "$&peak_khz"
set peak_gain = "$&peak_gain"
set conversion_uv_e = "$&conversion_uv_e"

* Input capacitance and the buffer's gain at the band-pass peak
ac lin 1 $peak_hz $peak_hz
let cin_ff = 1e15 * imag(1 / v(in)) / (2 * pi * real(frequency))
let a_sf = mag(v(xdut.buf) / v(in))
set cin_ff = "$&cin_ff"
set a_sf = "$&a_sf"
if not (cin_ff > 0 and a_sf > 0.1)
  echo "error: C_in of $cin_ff fF, A_sf of $a_sf"
  quit 1
end

echo "f_hp_khz = $f_hp_khz"
echo "f_lp_khz = $f_lp_khz"
echo "idd_ua = $idd_ua"
echo "bias_ua = $bias_ua"
echo "peak_khz = $peak_khz"
echo "peak_gain = $peak_gain"
echo "low_edge_khz = $low_edge_khz"
echo "high_edge_khz = $high_edge_khz"
echo "low_gain = $low_gain"
echo "conversion_uv_e = $conversion_uv_e"
echo "cin_ff = $cin_ff"
echo "a_sf = $a_sf"
echo "in_v = $in_v"
echo "buf_v = $buf_v"
echo "out_v = $out_v"
.endc
.end
