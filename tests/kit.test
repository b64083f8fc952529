# Kit reader tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

test kit-1.1 {res_high_po unit at tt, 27 C, against a hand calculation} -body {
    # Head 345.8312 / (weff + 0.1558), body 325 (l + 0.247) / weff with tc1, tc2 from 30 C
    set weff [expr {0.69 - 0.001}]
    set head [expr {345.8312 / ($weff + 0.1558)}]
    set body [expr {325.0 * (20.0 + 0.247) / $weff * (1.0 + 0.514e-3 * -3.0 + 1.22e-6 * 9.0)}]
    set parts [::mulcas::kit::resistor [::mulcas::kit::context tt nom] 0.69 20.0 27.0]
    list [near [dict get $parts rhead] $head 1e-6] [near [dict get $parts rbody] $body 1e-6]
} -result {1 1}

test kit-1.2 {MIM at tt against a hand calculation} -body {
    # 2 fF/um2 over (w + 0.15)(l + 0.15)
    near [::mulcas::kit::mim [::mulcas::kit::context tt nom] 19.0 26.1] [expr {2e-15 * 19.15 * 26.25}] 1e-9
} -result 1

test kit-1.3 {RC corners move the way the kit says} -body {
    set low [dict get [::mulcas::kit::resistor [::mulcas::kit::context ss low] 0.69 20.0 27.0] total]
    set nominal [dict get [::mulcas::kit::resistor [::mulcas::kit::context tt nom] 0.69 20.0 27.0] total]
    set high [dict get [::mulcas::kit::resistor [::mulcas::kit::context ss high] 0.69 20.0 27.0] total]
    set cold [dict get [::mulcas::kit::resistor [::mulcas::kit::context tt nom] 0.69 20.0 -40.0] total]
    set hot [dict get [::mulcas::kit::resistor [::mulcas::kit::context tt nom] 0.69 20.0 85.0] total]
    list [expr {$low < $nominal && $nominal < $high}] [expr {$cold < $nominal && $nominal < $hot}]
} -result {1 1}

test kit-1.4 {unit resistor and MIM at ff, RC high, 85 C, against ngspice} -body {
    set kit [::mulcas::kit::root]
    set corner [dict create process ff rc high]
    set deck "* kit check\n[::mulcas::ngspice::header $corner 85]\n"
    append deck "V1 a 0 1\nX1 a 0 0 sky130_fd_pr__res_high_po_0p69 l=20\n"
    append deck "XC c 0 sky130_fd_pr__cap_mim_m3_1 w=19 l=26.1\nV2 c 0 dc 0 ac 1\n"
    append deck ".control\nop\nlet r = -1 / i(v1)\necho \"r = \$&r\"\n"
    append deck "ac lin 1 1meg 1meg\nlet c = imag(-i(v2)) / (2 * pi * 1e6)\necho \"c = \$&c\"\n"
    append deck "echo MULCAS_END\n.endc\n.end\n"
    set figures [::mulcas::ngspice::run [list kit [file join $run_root kit] $deck] kit]
    set context [::mulcas::kit::context ff high]
    list [near [dict get $figures kit r] [dict get [::mulcas::kit::resistor $context 0.69 20.0 85.0] total] 1e-4] \
         [near [dict get $figures kit c] [::mulcas::kit::mim $context 19.0 26.1] 1e-4]
} -result {1 1}

# Run a script with PDK set to a value, or unset for "", and put it back after
proc with_pdk {value script} {
    set saved [expr {[info exists ::env(PDK)] ? [list $::env(PDK)] : ""}]
    if {$value eq ""} {
        unset -nocomplain ::env(PDK)
    } else {
        set ::env(PDK) $value
    }
    set status [catch {uplevel 1 $script} result]
    if {$saved eq ""} {
        unset -nocomplain ::env(PDK)
    } else {
        set ::env(PDK) [lindex $saved 0]
    }
    return -code $status $result
}

test kit-2.1 {a kit that is not on this machine fails} -body {
    with_pdk nokit {failure {::mulcas::kit::root}}
} -match regexp -result {no combined models in .*nokit}

test kit-2.6 {with PDK unset the kit is sky130A under PDK_ROOT} -body {
    with_pdk "" {::mulcas::kit::root}
} -match glob -result {*/sky130A/libs.tech/combined}

test kit-2.7 {a missing PDK_ROOT fails} -body {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
    set message [failure {::mulcas::kit::root}]
    set ::env(PDK_ROOT) $saved
    set message
} -result {PDK_ROOT is not set}

test kit-2.2 {an unknown process corner fails} -body {
    failure {::mulcas::kit::context nokit nom}
} -result {unknown process corner 'nokit'}

test kit-2.3 {expressions: floats, functions, unknown names} -body {
    set context [::mulcas::kit::context tt nom]
    list [::mulcas::kit::evaluate $context "1/4 + max(2, 3)"] \
         [::mulcas::kit::evaluate $context "AGAUSS(0.5, 1, 3) * 2"] \
         [failure {::mulcas::kit::evaluate $context "nosuchname + 1"}] \
         [failure {::mulcas::kit::evaluate $context "frobnicate(1)"}] \
         [failure {::mulcas::kit::evaluate $context "1 + @"}]
} -match glob -result {3.25 1.0 {kit parameter 'nosuchname' is not defined*} {unknown function 'frobnicate'*} {cannot read '@'*}}

test kit-2.4 {assignments split, braces and quotes dropped} -body {
    ::mulcas::kit::assignments {.param a = {1+b} c='2*d' e = 3 tnom=30}
} -result {a 1+b c 2*d e 3 tnom 30}

test kit-2.5 {overlap, oxide and junction values of nfet_g5v0d10v5} -body {
    set fet [::mulcas::kit::nfet_capacitance [::mulcas::kit::context tt nom]]
    list [near [dict get $fet cgdo] 2.754679e-10 1e-6] [near [dict get $fet cgdl] 4.49025e-11 1e-6] \
         [near [dict get $fet toxe] 1.16e-8 1e-9] [near [dict get $fet dlc] 6.5995e-8 1e-9] \
         [expr {[dict get $fet cjd] > 0}]
} -result {1 1 1 1 1}

test kit-2.8 {overlap and drain junction values of pfet_g5v0d10v5, the drain's from the card's source values} -body {
    # cgdo 1.94171e-10, cjs sw_psd_nw_cj 7.408e-4, cjsws 9.960545e-11 and cjswgs 1.47314e-10
    # both by sw_func_psd_nw_cj 1.0037668
    set fet [::mulcas::kit::pfet_capacitance [::mulcas::kit::context tt nom]]
    list [near [dict get $fet cgdo] 1.94171e-10 1e-6] [near [dict get $fet cjd] 7.408e-4 1e-6] \
         [near [dict get $fet cjswd] 9.998e-11 1e-4] [near [dict get $fet cjswgd] 1.4787e-10 1e-4] \
         [expr {[dict get $fet cgdo] != [dict get [::mulcas::kit::nfet_capacitance [::mulcas::kit::context tt nom]] cgdo]}]
} -result {1 1 1 1 1}

cleanupTests
