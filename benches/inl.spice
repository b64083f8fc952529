* column amplifier end-point linearity over the input range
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
Vsig in inx dc 0

* The specification's input range as a node voltage
Vrange range 0 {input_range}

.control
* Find the reset point with the loop closed
op
set vin_reset = "$&v(in)"
set span_in = "$&v(range)"
let step = -v(range) / 60
set step = "$&step"
let low = -v(range)
set low = "$&low"

* Open the loop, hold IN, and lower it by the input range
alterparam vhold = $vin_reset
alterparam loop = 0
reset
dc vsig 0 $low $step

* Deviation from the line through both ends
let vo = v(out)
let vi = v(in)
let last = length(vo) - 1
let slope = (vo[last] - vo[0]) / (vi[last] - vi[0])
let deviation = abs(vo - (vo[0] + slope * (vi - vi[0])))
let span_v = abs(vo[last] - vo[0])
let inl_pct = 100 * vecmax(deviation) / span_v
let in_span_mv = 1e3 * abs(vi[last] - vi[0])
echo "inl_pct = $&inl_pct"
echo "span_v = $&span_v"
echo "in_span_mv = $&in_span_mv"
echo "vin_reset = $vin_reset"
.endc
.end
