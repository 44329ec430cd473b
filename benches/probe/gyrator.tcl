source [file join [file dirname [info script]] probe.tcl]

# GYRATOR ALONE WITH Y HELD
# The bias and one resonator are taken from filter_core without the Q cell, the input
# pair or the followers, and Y is held by 1 nF to ground. Re(Y) at X at 2.44 GHz is
# compared with the sum of the operating-point conductances at X (gm2 + gmb2 + gds2 +
# gds1), so the rest is the gyrator's excess phase.
proc probe::gyrator {fcode} {
    set name gyrator_f$fcode
    set quantities {gm gmb gds}
    set prints {}
    foreach device {xm1p xm2p} {
        foreach quantity $quantities {lappend prints "@n.xres.$device.nsg13_lv_nmos\[$quantity\]"}
    }
    set blocks [lmap words [bench::core_words] {
        if {[lindex $words 0] ni {xbias xres}} continue
        join $words " "
    }]
    set body [join [list \
        {*}$blocks \
        "vdd vdd 0 {vdd}" "iref vdd iref 50u" \
        "rboost boost_en 0 1k" "rdiven div_en 0 1k" \
        "cyp yp 0 1n" "cyn yn 0 1n" \
        "iinjp 0 xp dc 0 ac 1u" "iinjn 0 xn dc 0 ac 1u 180" \
        [bench::code_sources f0_ $fcode] \
        [bench::code_sources q_ 63] \
        ".control" \
        "op" \
        "print [join $prints { }]" \
        "ac lin 1 2.44e9 2.44e9" \
        "let yx = 2e-6 / (v(xp) - v(xn))" \
        "print real(yx) imag(yx)" \
        ".endc"] \n]
    set log [bench::ngspice [bench::deck $name $body]]
    set values {}
    foreach device {xm1p xm2p} {
        foreach quantity $quantities {
            set pattern "@n\\.xres\\.$device\\.nsg13_lv_nmos\\\[$quantity\\\] = (\\S+)"
            if {![regexp -nocase $pattern $log -> value]} {error "probe: no $quantity of $device in $name.log"}
            dict set values $device.$quantity $value
        }
    }
    if {![regexp {real\(yx\) = (\S+)} $log -> real]} {error "probe: no real(yx) in $name.log"}
    set conductance [expr {[dict get $values xm2p.gm] + [dict get $values xm2p.gmb] \
        + [dict get $values xm2p.gds] + [dict get $values xm1p.gds]}]
    return [list $real $conductance [dict get $values xm2p.gmb]]
}
