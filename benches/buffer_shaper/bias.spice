* tracking bias: I_ref at two gmin values, the reset resistance and start-up from a supply ramp
.include buffer_shaper.param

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
set pr_v = "$&v(pr)"
set nb_v = "$&v(nb)"

* Reset resistance from the admittance of IN at 1 Hz, far below the reset pole
ac lin 1 1 1
let r_reset_gohm = 1e-9 / real(1 / v(in))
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
echo "pr_v = $pr_v"
echo "nb_v = $nb_v"
.endc
.end
