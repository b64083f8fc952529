* buffer-shaper noise at OUT and its equivalent noise charge, MR replaced by a resistor
.include buffer_shaper.param

* Start each operating point with gmin stepping. A first direct Newton step can put a large
* voltage across a res_xhigh_po body in the reference, whose voltage coefficient then overflows
* in ngspice.
.option noopiter

* Supplies, the bias cell and the block
Vdd vdd 0 {vdd}
Vss vss 0 0
Xbias vdd vss pr nb shaper_bias
Xdut vdd vss in out prx nb buffer_shaper

* Reset gate: the bias cell's PR at first; then VDD, which turns MR off, while Rmr takes its place.
* The kit's pfet_g5v0d10v5 gives about 0.69 of the Nyquist noise of its own 1/gds at zero
* drain bias, so MR's noise is taken as a resistor's.
.param reset_on=1 r_mr=1e18
Bpr prx vss v = {reset_on} * v(pr) + (1 - {reset_on}) * {vdd}
Rmr in vdd {r_mr}

* Sensing device and the sensing node's wiring outside the block
Csen in vss {c_sensor}
Cpar in vss {c_par_in}

* Charge arrives as a current into IN
Iq vss in dc 0 ac 1

.control
* MR's chord over a tenth of U_T either side of IN's own level, as the bias bench takes it
op
ac lin 1 1 1
let test = 2.6e-3 * real(1 / v(in))
if not (test > 1e-18 and test < 1e-9)
  echo "error: test current of $&test A, MR is not the reset device"
  quit 1
end
set test = "$&test"
option reltol=1e-6
alter iq dc = $test
op
let up = v(in)
set up = "$&up"
alter iq dc = -$test
op
let r_mr = ($up - v(in)) / (2 * $test)
alter iq dc = 0
option reltol=1e-3
let r_mr_gohm = 1e-9 * r_mr
set r_mr_gohm = "$&r_mr_gohm"
set r_mr = "$&r_mr"

* Put the resistor in MR's place
alterparam r_mr = $r_mr
alterparam reset_on = 0
reset
op

* Conversion gain at the band-pass peak, OUT per electron
ac dec 100 100 1g
let conversion = 2 * pi * real(frequency) * mag(v(out)) * 1.602176634e-19
meas ac conversion_peak max conversion
if not (conversion_peak > 1e-7)
  echo "error: conversion gain of $&conversion_peak V per electron, OUT does not follow IN"
  quit 1
end
let conversion_uv_e = 1e6 * conversion_peak
set conversion_uv_e = "$&conversion_uv_e"

* Noise at OUT from 1 kHz to 100 MHz, with each device's integral
noise v(out) iq dec 50 1k 100meg 1
let total = onoise_total
if not (total > 0 and total < 1)
  echo "error: output noise of $&total V"
  quit 1
end
let vn_out_uv = 1e6 * total
let enc_e = vn_out_uv / $conversion_uv_e

* Shares of the output noise power, the rest being the bias cell's and RHP's heads
let msf = (onoise_total.m.xdut.xmsf.msky130_fd_pr__nfet_g5v0d10v5 / total) ^ 2
let mk1 = (onoise_total.m.xdut.xmk1.msky130_fd_pr__nfet_g5v0d10v5 / total) ^ 2
let mlp = (onoise_total.m.xdut.xmlp.msky130_fd_pr__nfet_g5v0d10v5 / total) ^ 2
let mk2 = (onoise_total.m.xdut.xmk2.msky130_fd_pr__nfet_g5v0d10v5 / total) ^ 2
let reset = (onoise_total_rmr / total) ^ 2 + (onoise_total.m.xdut.xmr.msky130_fd_pr__pfet_g5v0d10v5 / total) ^ 2
let rest = 1 - msf - mk1 - mlp - mk2 - reset

* Flicker parts of the four nfets, and the thermal parts of the devices that the thesis counts
let flicker = 0
foreach device msf mk1 mlp mk2
  let flicker = flicker + (onoise_total.m.xdut.x{$device}.msky130_fd_pr__nfet_g5v0d10v5.1overf / total) ^ 2
end
let msf_thermal = msf - (onoise_total.m.xdut.xmsf.msky130_fd_pr__nfet_g5v0d10v5.1overf / total) ^ 2
let mlp_thermal = mlp - (onoise_total.m.xdut.xmlp.msky130_fd_pr__nfet_g5v0d10v5.1overf / total) ^ 2
let counted = msf_thermal + mlp_thermal + reset
let enc_thermal_e = enc_e * sqrt(counted)
let flicker_pct = 100 * flicker

echo "vn_out_uv = $&vn_out_uv"
echo "conversion_uv_e = $conversion_uv_e"
echo "enc_e = $&enc_e"
echo "enc_thermal_e = $&enc_thermal_e"
echo "flicker_pct = $&flicker_pct"
echo "r_mr_gohm = $r_mr_gohm"
foreach part msf mk1 mlp mk2 reset rest msf_thermal mlp_thermal
  let share = 100 * $part
  let enc = enc_e * sqrt(abs($part))
  echo "share_{$part}_pct = $&share"
  echo "enc_{$part}_e = $&enc"
end
.endc
.end
