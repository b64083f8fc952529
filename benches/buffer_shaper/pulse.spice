* buffer-shaper response to 100 electrons in 0.5 us and in 10 ns
.include buffer_shaper.param

* Start each operating point with gmin stepping. A first direct Newton step can put a large
* voltage across a res_xhigh_po body in the reference, whose voltage coefficient then overflows
* in ngspice.
.option noopiter

* Supplies, the bias cell and the block
Vdd vdd 0 {vdd}
Vss vss 0 0
Xbias vdd vss pr nb shaper_bias
Xdut vdd vss in out pr nb buffer_shaper

* Sensing device and the sensing node's wiring outside the block
Csen in vss {c_sensor}
Cpar in vss {c_par_in}

* Electrons leave IN as a square current pulse at 2 us, its 1 ns edges counted in its width
.param electrons=100 width=0.5u
Iq in vss dc 0 pulse(0 {electrons * 1.602176634e-19 / width} 2u 1n 1n {width - 1n} 1)

.control
* Take each pulse width in turn
foreach run 1 2
  if $run = 2
    alterparam width = 10n
    reset
  end
  tran 2n 30u 0 5n

  * Stop on a dead output before reading the pulse
  meas tran base find v(out) at=1.9u
  meas tran low min v(out) from=2u to=30u
  meas tran low_at min_at v(out) from=2u to=30u
  if not (base - low > 1e-4)
    echo "error: OUT falls by $&base minus $&low V, the pulse does not reach it"
    quit 1
  end
  set after = "$&low_at"
  meas tran high max v(out) from=$after to=30u
  let peak_uv = 1e6 * (base - low)
  let conversion_uv_e = peak_uv / 100
  let overshoot_uv = 1e6 * (high - base)
  let peak_us = 1e6 * (low_at - 2u)
  if $run = 1
    set peak_uv = "$&peak_uv"
    set conversion_uv_e = "$&conversion_uv_e"
    set overshoot_uv = "$&overshoot_uv"
    set peak_us = "$&peak_us"
  else
    set fast_peak_uv = "$&peak_uv"
    set fast_conversion_uv_e = "$&conversion_uv_e"
    set fast_overshoot_uv = "$&overshoot_uv"
    set fast_peak_us = "$&peak_us"
  end
end

echo "peak_uv = $peak_uv"
echo "conversion_uv_e = $conversion_uv_e"
echo "overshoot_uv = $overshoot_uv"
echo "peak_us = $peak_us"
echo "fast_peak_uv = $fast_peak_uv"
echo "fast_conversion_uv_e = $fast_conversion_uv_e"
echo "fast_overshoot_uv = $fast_overshoot_uv"
echo "fast_peak_us = $fast_peak_us"
.endc
.end
