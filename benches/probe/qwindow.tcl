source [file join [file dirname [info script]] probe.tcl]

# G1 / gX AT FULL SCALE
# filter_core's own lines are placed at the top level with the Q cell reaching X through
# zero-volt probes, and a differential AC current is injected at X. Where the imaginary
# part of the admittance at X crosses zero, the probes give -G1 and the rest of the real
# part is gX. Returns G1 / gX, G1, gX and the crossing frequency.
proc probe::core_body {} {
    set in [open [file join $bench::root spice narrow_gyre.spice]]
    set text [read $in]
    close $in
    set start [string first "\n.subckt filter_core " $text]
    set stop [string first "\n.ends" $text $start]
    if {$start < 0 || $stop < 0} {error "probe: no filter_core in spice/narrow_gyre.spice"}
    set body [string map [list "\n+" ""] [string range $text $start $stop]]
    set lines {}
    set probed 0
    foreach line [lrange [split [string trim $body] \n] 1 end] {
        if {[string match {\**} $line] || [string trim $line] eq ""} {continue}
        set words [lmap word $line {expr {$word eq "vss" ? "0" : $word}}]
        if {[lindex $words 0] eq "xq"} {
            set words [lreplace $words 1 2 qxp qxn]
            incr probed
        }
        lappend lines [join $words " "]
    }
    if {$probed != 1} {error "probe: expected one xq line in filter_core, found $probed"}
    lappend lines "vprobep xp qxp 0" "vproben xn qxn 0"
    return [join $lines \n]
}

proc probe::g1_over_gx {fcode {qcode 63}} {
    set name g1gx_f${fcode}_q$qcode
    set body [join [list \
        [probe::core_body] \
        "vdd vdd 0 {vdd}" "iref vdd iref 50u" \
        "cmixp outp 0 20f" "cmixn outn 0 20f" "cdivclk div_clk 0 5f" \
        "vboost boost_en 0 0" "rdiven div_en 0 1k" \
        "rsp inp 0 25" "rsn inn 0 25" \
        "iinjp 0 xp dc 0 ac 1u" "iinjn 0 xn dc 0 ac 1u 180" \
        [bench::code_sources f0_ $fcode] \
        [bench::code_sources q_ $qcode] \
        ".control" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "ac dec 1000 0.8e9 6e9" \
        "let vd = v(xp) - v(xn)" \
        "let yt = 2e-6 / vd" \
        "let yq = (i(vprobep) - i(vproben)) / vd" \
        "let yreal = real(yt)" "let yimag = imag(yt)" "let qreal = real(yq)" "let qimag = imag(yq)" \
        "wrdata $name.dat yreal yimag qreal qimag" \
        ".endc"] \n]
    bench::ngspice [bench::deck $name $body] $name.dat
    set table [measure::read_table [file join $bench::dir $name.dat]]
    set freq [dict get $table frequency]
    set f [measure::rising_root $freq [dict get $table yimag]]
    set gq [measure::lookup $freq [dict get $table qreal] $f]
    set gt [measure::lookup $freq [dict get $table yreal] $f]
    if {!($gq < 0)} {error "probe: the Q cell shows no negative conductance at X ($gq S)"}
    set gx [expr {$gt - $gq}]
    set cq [expr {[measure::lookup $freq [dict get $table qimag] $f] / (2 * 3.141592653589793 * $f)}]
    return [list [expr {-$gq / $gx}] [expr {-$gq}] $gx $f $cq]
}

# ONE CASE
# f0 codes 0, 63 and the code nearest 2.44 GHz at the sweep's probe Q code.
proc probe::window_case {label} {
    set centre [sweep::f0_code $sweep::f0_target $sweep::q_probe]
    set row [list $label $centre]
    foreach fcode [list 0 $centre 63] {
        lassign [probe::g1_over_gx $fcode] ratio g1 gx f cq
        lappend row $ratio $g1 $gx $f $cq
    }
    return $row
}
