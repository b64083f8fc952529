* column amplifier gain, bandwidth, current, input and output capacitance at the reset point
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

* Column line: the follower at reset, then held at that level less a step
.param loop=1 vhold=0 vstep=0
Bin inx 0 v = {loop} * v(col) + (1 - {loop}) * ({vhold} - {vstep})
Vsig in inx dc 0 ac 1

* Current probe on OUT, and the specification's own numbers as node voltages
Iprobe 0 out dc 0 ac 0
Vrange range 0 {input_range}
Vload load 0 {cload_spec}

.control
* Find the reset point with the loop closed
op
* Keep figures as variables, because each analysis starts a new plot
let vin_reset = v(in)
let vsf_reset = v(sn) - v(col)
let cload_spec_pf = 1e12 * v(load)
set vin_reset = $&vin_reset
set vout_reset = "$&v(out)"
set vsf_reset = $&vsf_reset
set span = "$&v(range)"
set cload_spec_pf = $&cload_spec_pf

* Open the loop and hold IN at the reset level
alterparam vhold = $vin_reset
alterparam loop = 0
reset
op
let idd_reset_ua = -1e6 * i(vdd)
let hold_drift_mv = 1e3 * (v(out) - $vout_reset)
set idd_reset_ua = $&idd_reset_ua
set hold_drift_mv = $&hold_drift_mv

* Lower IN by the input range, the far end of the signal
alterparam vstep = $span
reset
op
let idd_end_ua = -1e6 * i(vdd)
set idd_end_ua = $&idd_end_ua
alterparam vstep = 0
reset

* Gain at 1 kHz and the -3 dB frequency
ac dec 40 10 100meg
meas ac gain_ac find vm(out) at=1k
let target = db(gain_ac) - 3
meas ac f3db when vdb(out)=$&target fall=1
let f3db_khz = f3db / 1e3
set gain = "$&gain_ac"
set f3db_khz = $&f3db_khz

* Input capacitance from the admittance of IN at 1 kHz, where the Miller gain is the low-frequency gain
ac lin 1 1k 1k
let cin_pf = 1e12 * imag(-i(vsig) / v(in)) / (2 * pi * 1e3)
set cin_pf = "$&cin_pf"

* Capacitance on OUT from its admittance, IN held
alter vsig acmag = 0
alter iprobe acmag = 1
ac lin 1 100k 100k
let yout = 1 / v(out)
let cout = imag(yout) / (2 * pi * 100e3)

let cout_pf = 1e12 * cout
let idd_ua = max($idd_reset_ua, $idd_end_ua)
echo "gain = $gain"
echo "f3db_khz = $f3db_khz"
echo "idd_ua = $&idd_ua"
echo "cout_pf = $&cout_pf"
echo "cin_pf = $cin_pf"
echo "cload_spec_pf = $cload_spec_pf"
echo "vin_reset = $vin_reset"
echo "vout_reset = $vout_reset"
echo "vsf_reset = $vsf_reset"
echo "idd_reset_ua = $idd_reset_ua"
echo "idd_end_ua = $idd_end_ua"
echo "hold_drift_mv = $hold_drift_mv"
.endc
.end
