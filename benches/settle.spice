* column amplifier 1% settling of a 100 mV output step on both edges at the reset point
.include column_amp.param

* Supplies and the amplifier
Vdd vdd 0 {vdd}
Vss vss 0 0
Xdut vdd vss in out column_amp

* Pixel follower; at reset its gate follows OUT through the reset switch
Vpix vpix 0 {vdd}
Esn sn 0 out 0 1
XMsf vpix sn col 0 sky130_fd_pr__nfet_g5v0d10v5 w={sf_w} l={sf_l}
Isf col 0 {sf_current}

* Input edge of 1 ns from 0 to 1, and its timing as node voltages
.param edge_at=100n window=20u
Vedge edge 0 pwl(0 0 {edge_at} 0 {edge_at + 1n} 1)
Vat at 0 {edge_at}
Vwindow window 0 {window}

* Column line: the follower at reset, then held at that level less a step on the edge
.param loop=1 vhold=0 vstep=0
Bin inx 0 v = {loop} * v(col) + (1 - {loop}) * ({vhold} - {vstep} * v(edge))
Vsig in inx dc 0 ac 1

.control
* Find the reset point with the loop closed
op
set vin_reset = "$&v(in)"
set vout_reset = "$&v(out)"
set edge_at = "$&v(at)"
set window = "$&v(window)"

* Open the loop and hold IN at the reset level
alterparam vhold = $vin_reset
alterparam loop = 0
reset

* Gain at 1 kHz
ac lin 1 1k 1k
let gain_1k = vm(out)

* Stop on a dead or overflowed output, which no input step can move by 100 mV. Checks in this
* script are put the positive way round, because any comparison with NaN is false.
if not (gain_1k >= 1e-3)
  echo "error: gain_1k of $&gain_1k, OUT does not follow IN"
  quit 1
end
set gain_1k = "$&gain_1k"

* Time grid. A step of a 4000th of the window keeps the settling time within 0.1%.
let stop = $edge_at + $window
let longest = $window / 4000
set stop = "$&stop"
set longest = "$&longest"

* Step IN down, so OUT rises, then up from the same reset point
foreach sign 1 -1
  let vstep = $sign * 0.1 / $gain_1k
  alterparam vstep = $&vstep
  reset
  tran $longest $stop 0 $longest

  * Step seen at OUT, from the start to the end of the window
  let last = length(time) - 1
  let initial = v(out)[0]
  let final = v(out)[last]
  let step_mv = 1e3 * $sign * (final - initial)
  set step_mv = "$&step_mv"
  if $sign = 1
    set edge = rising
  else
    set edge = falling
  end

  * Stop on an OUT that barely moves, because its 1% band would sit near the simulator's own tolerance
  if not (abs(step_mv) >= 1)
    echo "error: OUT moved only $step_mv mV on the $edge edge, under the 1 mV that a 1% band needs"
    quit 1
  end

  * Interpolate the last time that OUT is outside 1% of the step seen, and count from the middle of the edge
  let miss = abs(v(out) - final)
  let band = 0.01 * abs(final - initial)
  let outside = vecmax((miss gt band) * vector(length(time)))
  set outside = "$&outside"
  let before = miss[$outside]
  let after = miss[$outside + 1]
  let start = time[$outside]
  let span = time[$outside + 1] - start
  let settle_us = 1e6 * (start + span * (before - band) / (before - after) - $edge_at - 0.5e-9)
  set settle_us = "$&settle_us"

  * Stop when OUT is still outside 1% past half of the window. Settled by then, one pole
  * leaves under 0.01% of the step at the end, where the final value is read.
  let half_us = 0.5e6 * $window
  if not (settle_us <= half_us)
    echo "error: OUT on the $edge edge is still outside 1% at $settle_us us, past half of the window"
    quit 1
  end

  * Stop on a step too small or turned the wrong way for a 100 mV row
  if not (step_mv >= 50)
    echo "error: OUT moved $step_mv mV on the $edge edge, under half of the 100 mV step"
    quit 1
  end

  if $sign = 1
    set t_rise_us = $settle_us
    set step_rise_mv = $step_mv
  else
    set t_fall_us = $settle_us
    set step_fall_mv = $step_mv
  end
end

let t_settle_us = max($t_rise_us, $t_fall_us)
let window_us = 1e6 * $window
echo "t_settle_us = $&t_settle_us"
echo "t_rise_us = $t_rise_us"
echo "t_fall_us = $t_fall_us"
echo "step_rise_mv = $step_rise_mv"
echo "step_fall_mv = $step_fall_mv"
echo "gain_1k = $gain_1k"
echo "window_us = $&window_us"
echo "vin_reset = $vin_reset"
echo "vout_reset = $vout_reset"
.endc
.end
