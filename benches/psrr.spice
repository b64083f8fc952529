* column amplifier supply rejection at the reset point, at OUT and after CDS
.include column_amp.param

* Supplies and the amplifier
Vdd vdd 0 {vdd} ac 0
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
* Ripple frequency
set ripple = 1e3

* Find the reset point with the loop closed
op
set vin_reset = "$&v(in)"
set tcds = "$&v(cds)"

* Stop on an interval outside 100 ns to 500 us. Past half the ripple period the
* CDS factor folds back towards zero, and a lost unit would read as near-perfect rejection.
if $tcds < 1e-7 or $tcds > 5e-4
  echo "error: tcds of $tcds s is outside 100 ns to 500 us"
  quit 1
end

* Open the loop and hold IN at the reset level
alterparam vhold = $vin_reset
alterparam loop = 0
reset

* Gain from IN
ac lin 1 $ripple $ripple
let gain_in = vm(out)

* Stop on a dead or overflowed output. The test is put the positive way round,
* because every comparison with NaN is false.
if not (gain_in >= 1e-9)
  echo "error: gain_in of $&gain_in, OUT does not follow IN"
  quit 1
end
set gain_in = "$&gain_in"

* Gain from VDD, IN held. Vpix carries no ripple, because the pixel's supply is not the amplifier's.
alter vsig acmag = 0
alter vdd acmag = 1
ac lin 1 $ripple $ripple
let gain_vdd = vm(out)

* Stop on a supply that never reaches OUT, whose rejection has no figure
if not (gain_vdd >= 1e-9)
  echo "error: gain_vdd of $&gain_vdd, OUT does not follow VDD"
  quit 1
end

* CDS passes a ripple scaled by 2 sin(pi f T), and a level change at full gain
let psrr_db = 20 * log10($gain_in / gain_vdd)
let cds_ripple = abs(2 * sin(pi * $ripple * $tcds))
let psrr_cds_db = psrr_db - 20 * log10(cds_ripple)
let tcds_us = 1e6 * $tcds
echo "gain_in = $gain_in"
echo "gain_vdd = $&gain_vdd"
echo "psrr_db = $&psrr_db"
echo "psrr_cds_db = $&psrr_cds_db"
echo "tcds_us = $&tcds_us"
.endc
.end
