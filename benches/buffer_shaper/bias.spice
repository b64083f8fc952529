* tracking bias: I_ref at two gmin values, the reset resistance and start-up from a supply ramp
.include buffer_shaper.param

* Start each operating point with gmin stepping. A first direct Newton step can put a large
* voltage across a res_xhigh_po body in the reference, whose voltage coefficient then overflows
* in ngspice.
.option noopiter

* One supply for both cells, held for the operating points and ramped from 0 V over 10 us for the start-up
Vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
Vss vss 0 0
Xbias vdd vss pr nb shaper_bias
Xdut vdd vss in out pr nb buffer_shaper

* Sensing device and the sensing node's wiring outside the block
Csen in vss {c_sensor}
Cpar in vss {c_par_in}
Iq vss in dc 0 ac 1

* One unit of the reference resistor at the core's own voltages, a unit's share across it,
* gives I_ref from the core's resistor voltage
Btop rtop vss v = v(xbias.s2)
Bbottom rbottom vss v = v(xbias.s2) - (v(xbias.s2) - v(xbias.en)) / {rref_units}
Xcopy rtop rcopy vss sky130_fd_pr__res_xhigh_po_0p35 l={rref_l}
Vcopy rcopy rbottom 0

.control
* Reference current and reset resistance at the default gmin
option gmin=1e-12
op
let iref_na = 1e9 * i(vcopy)
let vr_mv = 1e3 * (v(xbias.s2) - v(xbias.en))
if not (iref_na > 0.1 and iref_na < 1e4)
  echo "error: I_ref of $&iref_na nA, the reference has not started"
  quit 1
end
set iref_na = "$&iref_na"
set vr_mv = "$&vr_mv"

* Core error: the resistor's voltage against the pnp pair's delta V_BE, which the prediction takes
let core_pct = 100 * ((v(xbias.s2) - v(xbias.en)) / (v(xbias.e1) - v(xbias.en)) - 1)
set core_pct = "$&core_pct"
set pr_v = "$&v(pr)"
set nb_v = "$&v(nb)"

* Reset resistance: MR's chord over a tenth of U_T either side of IN's own level, the test
* current scaled from the admittance of IN at 1 Hz. BSIM4's conductance at zero drain bias
* differs on the two sides of it, and IN, held by a gigaohm, settles only within the solver's
* voltage tolerance, so the chord is taken with a tighter one.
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
let r_reset_gohm = 1e-9 * ($up - v(in)) / (2 * $test)
alter iq dc = 0
option reltol=1e-3
if not (r_reset_gohm > 1e-3 and r_reset_gohm < 1e3)
  echo "error: reset resistance of $&r_reset_gohm GOhm"
  quit 1
end
set r_reset_gohm = "$&r_reset_gohm"

* Reference current with leakage paths a thousand times weaker
option gmin=1e-15
op
let iref_low_na = 1e9 * i(vcopy)
set iref_low_na = "$&iref_low_na"
let iref_gmin_pct = 100 * abs($iref_low_na - $iref_na) / $iref_na
set iref_gmin_pct = "$&iref_gmin_pct"

* Start-up: the time for the core's resistor voltage to reach 90% of its settled value
option gmin=1e-12
tran 10n 60u
let vr = v(xbias.s2) - v(xbias.en)
let started = 0.9e-3 * $vr_mv
set started = "$&started"
meas tran start when vr=$started rise=1
meas tran settled find vr at=59u
let startup_us = 1e6 * start
let settled_pct = 100 * (1e3 * settled / $vr_mv - 1)

echo "iref_na = $iref_na"
echo "iref_low_na = $iref_low_na"
echo "iref_gmin_pct = $iref_gmin_pct"
echo "r_reset_gohm = $r_reset_gohm"
echo "startup_us = $&startup_us"
echo "settled_pct = $&settled_pct"
echo "vr_mv = $vr_mv"
echo "core_pct = $core_pct"
echo "pr_v = $pr_v"
echo "nb_v = $nb_v"
.endc
.end
