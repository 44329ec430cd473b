source [file join [file dirname [info script]] .. scripts sweep.tcl]

bench::init

lassign [sweep::centre] fcode qcode
set response [bench::response $fcode $qcode]
dict with response {}
if {$growing} {error "centre: codes $fcode and $qcode grow"}
set freq [dict get [bench::ac $fcode $qcode] freq]
set mag [dict get [bench::ac $fcode $qcode] mag]

# NOISE AT THE PEAK
# Contributions are the listed devices' shares of the output noise power. A drawn cell's
# devices are found by their nets, since extraction renames them.
set tank_groups {
    m1 {xres.xm1p xres.xm1n}
    m2 {xres.xm2p xres.xm2n}
    ib_source {xres.xmpp xres.xmpn}
    g1 {xq.xmg1p xq.xmg1n}
    g1_pmos {xq.xml1p xq.xml1n}
    g2 {xq.xmg2p xq.xmg2n}
}
set groups {
    input_nmos {xin.xmip xin.xmin}
    input_cascode {xin.xmcp xin.xmcn}
    input_pmos {xin.xmpp xin.xmpn}
}
if {$bench::order == 4} {
    # Tank A's instances are xresa and xqa, tank B's xresb and xqb.
    foreach tank {a b} {
        dict for {group devices} $tank_groups {
            dict set groups ${group}_$tank [lmap device $devices {regsub {^(xres|xq)\.} $device "\\1$tank."}]
        }
    }
} else {
    set groups [dict merge $tank_groups $groups]
}
set vectors {}
dict for {group devices} $groups {
    foreach device $devices {
        foreach name [bench::simulated_devices $device] {
            lappend vectors onoise_n.xdut.$name
        }
    }
}
# One .noise run at the centre codes; extra lines go ahead of the analysis.
proc noise_run {name sweep vectors {extra {}}} {
    global fcode qcode
    set body [bench::small_signal_body $fcode $qcode [list {*}$extra \
        "noise v(outp,outn) vsrc $sweep 1" \
        "setplot noise1" \
        "wrdata $name.dat $vectors"]]
    return [bench::ngspice [bench::deck $name $body] $name.dat]
}

noise_run noise "lin 3 [expr {0.999 * $f0}] [expr {1.001 * $f0}]" "inoise_spectrum onoise_spectrum $vectors"
set table [measure::read_table [file join $bench::dir noise.dat]]
set nf [measure::nf_db [dict get $table frequency] [dict get $table inoise_spectrum] $f0 50]
set total [expr {[lindex [dict get $table onoise_spectrum] 1] ** 2}]

bench::note "[bench::views], corner $bench::corner, f0 code $fcode, Q code $qcode, $bench::runs ngspice runs"
bench::note "source resistors held at 290 K, NF against 4 k T0 50 ohm"
bench::figure f0_ghz [expr {$f0 / 1e9}]
bench::figure q $q
bench::figure gain_db [expr {20.0 * log10($peak)}]
bench::figure rejection_db [measure::rejection_db $freq $mag 1.8e9]
bench::figure nf_db $nf
dict for {group devices} $groups {
    set share 0.0
    foreach device $devices {
        foreach name [bench::simulated_devices $device] {
            set share [expr {$share + [lindex [dict get $table onoise_n.xdut.$name] 1] ** 2 / $total}]
        }
    }
    bench::figure noise_${group}_pct [expr {100.0 * $share}]
}
bench::figure f0_code $fcode
bench::figure q_code $qcode

# COUPLING GAIN
# In the fourth-order core, the peak gain from X_A to X_B, which divides tank B's noise
# at the input.
if {$bench::order == 4} {
    set table [bench::run_table couple [list [bench::core_lines $fcode $qcode] [bench::source_lines "ac 1"]] [list \
        "ac dec 2000 0.8e9 6e9" \
        "let gab = (v(xdut.xbp) - v(xdut.xbn)) / (v(xdut.xap) - v(xdut.xan))" \
        "let gabm = mag(gab)"] gabm]
    lassign [measure::peak [dict get $table frequency] [dict get $table gabm]] - gain_ab
    bench::figure gain_ab $gain_ab
}

# SUPPLY CURRENT
set total 0.0
foreach {block amps} [bench::block_currents $fcode $qcode] {
    bench::figure current_${block}_ma [expr {1e3 * $amps}]
    set total [expr {$total + $amps}]
}
bench::figure current_ma [expr {1e3 * $total}]

# The reference current is drawn from vdd too.
bench::figure power_mw [expr {1e3 * $bench::vdd * ($total + $bench::iref)}]

# NOISE OVER THE BAND
# For the datasheet only, at the same codes; the row above is taken at the peak.
set log [noise_run noise_band "lin 19 2.0e9 2.9e9" inoise_spectrum {op "print v(outp) v(outn)"}]
foreach side {outp outn} {
    if {![regexp -line "^v\\($side\\)\\s*=\\s*(\\S+)" $log -> level($side)]} {
        error "centre: no operating point of $side in noise_band.log"
    }
}
bench::figure out_dc_v [expr {($level(outp) + $level(outn)) / 2.0}]
set band [measure::read_table [file join $bench::dir noise_band.dat]]
foreach f [dict get $band frequency] {
    set mhz [expr {round($f / 1e6)}]
    bench::figure nf_${mhz}_mhz_db [measure::nf_db [dict get $band frequency] [dict get $band inoise_spectrum] $f 50]
}
