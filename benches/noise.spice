* column amplifier noise at the reset point, at OUT and referred to IN after CDS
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

* Column line: the follower at reset, then held at that level
.param loop=1 vhold=0
Bin inx 0 v = {loop} * v(col) + (1 - {loop}) * {vhold}
Vsig in inx dc 0 ac 1

* The CDS interval as a node voltage
Vcds cds 0 {tcds}

.control
* Frequency grid
set per_decade = 200
set per_period = 8
set periods = 400
set top_per_decade = 100

* Find the reset point with the loop closed
op
set vin_reset = "$&v(in)"
set tcds = "$&v(cds)"

* Stop on an interval outside the range that the grid is laid out for
if $tcds < 1e-7 or $tcds > 1e-3
  echo "error: tcds of $tcds s is outside 100 ns to 1 ms"
  quit 1
end

* Open the loop and hold IN at the reset level. The ideal source holds it rather than a
* switch, because the kit gives a fully-on nfet_g5v0d10v5 negative thermal noise.
alterparam vhold = $vin_reset
alterparam loop = 0
reset

* Gain at 1 kHz
ac lin 1 1k 1k
let gain_1k = vm(out)

* Stop on a dead or overflowed output, whose noise cannot be referred to IN.
* The test is put the positive way round, because every comparison with NaN is false.
if not (gain_1k >= 1e-3)
  echo "error: gain_1k of $&gain_1k, OUT does not follow IN"
  quit 1
end
set gain_1k = "$&gain_1k"

* Band edges. The fine band spans whole CDS periods, and the top band ends on 1 GHz.
let fine_start = 1 / $tcds
let fine_periods = min($periods, floor(1e9 * $tcds) - 1)
let fine_stop = (1 + fine_periods) / $tcds
let fine_points = $per_period * fine_periods + 1
let top_steps = floor($top_per_decade * log10(1e9 / fine_stop))
let top_start = 1e9 / 10 ^ (top_steps / $top_per_decade)
set fine_start = "$&fine_start"
set fine_stop = "$&fine_stop"
set fine_points = "$&fine_points"
set top_steps = "$&top_steps"
set top_start = "$&top_start"

* Integrate each band by trapezoids, and bridge the gap from the band below in the same way
set out_sq = 0
set cds_sq = 0
set edge_f = 1
set edge_out = 0
set edge_cds = 0
foreach band 1 2 3
  if $band = 1
    noise v(out) vsig dec $per_decade 1 $fine_start
  end
  if $band = 2
    noise v(out) vsig lin $fine_points $fine_start $fine_stop
  end
  if $band = 3 and $top_steps > 0
    noise v(out) vsig dec $top_per_decade $top_start 1g
  end
  if $band < 3 or $top_steps > 0
    setplot previous
    let density = onoise_spectrum ^ 2
    let weight = 4 * sin(pi * frequency * $tcds) ^ 2
    * Take the weight at its mean of 2 in the top band, where it swings far faster than the density changes
    if $band = 3
      let weight = 2 * unitvec(length(frequency))
    end
    let out_area = integ(density)
    let cds_area = integ(weight * density)
    let last = length(frequency) - 1
    let gap = frequency[0] - $edge_f
    let out_sq = $out_sq + out_area[last] + gap * (density[0] + $edge_out) / 2
    let cds_sq = $cds_sq + cds_area[last] + gap * (weight[0] * density[0] + $edge_cds) / 2
    let edge_f = frequency[last]
    let edge_out = density[last]
    let edge_cds = weight[last] * density[last]
    set out_sq = "$&out_sq"
    set cds_sq = "$&cds_sq"
    set edge_f = "$&edge_f"
    set edge_out = "$&edge_out"
    set edge_cds = "$&edge_cds"
  end
end

let vn_out_uv = 1e6 * sqrt($out_sq)
let vn_sqrt2_uv = sqrt(2) * vn_out_uv / $gain_1k
let vn_cds_uv = 1e6 * sqrt($cds_sq) / $gain_1k
let tcds_us = 1e6 * $tcds
echo "vn_out_uv = $&vn_out_uv"
echo "vn_sqrt2_uv = $&vn_sqrt2_uv"
echo "vn_cds_uv = $&vn_cds_uv"
echo "gain_1k = $gain_1k"
echo "tcds_us = $&tcds_us"
.endc
.end
