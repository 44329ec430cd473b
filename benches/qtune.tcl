source [file join [file dirname [info script]] .. scripts sweep.tcl]

bench::init

lassign [sweep::centre] fcode qcentre

# EVERY Q CODE AT THE CENTRE F0 CODE
set stable {}
set growing 0
set grown {}
for {set code 0} {$code < 64} {incr code} {
    set r [bench::response $fcode $code]
    if {[dict get $r growing]} {
        incr growing
        lappend grown $code
        continue
    }
    lappend stable [list $code [dict get $r q] [dict get $r f0]]
}
if {[llength $stable] == 0} {error "qtune: no stable Q code at f0 code $fcode"}

# Q RANGE AND F0 SHIFT
# Only stable codes count, and the shift is taken between the codes nearest Q 4 and Q 12.
proc nearest {rows target} {
    set best ""
    foreach row $rows {
        set error [expr {abs([lindex $row 1] - $target)}]
        if {$best eq "" || $error < [lindex $best 0]} {set best [list $error {*}$row]}
    }
    return [lrange $best 1 end]
}
set qvalues [lmap row $stable {lindex $row 1}]
set qmin [tcl::mathfunc::min {*}$qvalues]
set qmax [tcl::mathfunc::max {*}$qvalues]
lassign [nearest $stable 4] code4 q4 f4
lassign [nearest $stable 12] code12 q12 f12
set shift [expr {100.0 * abs($f12 - $f4) / $f4}]

bench::note "[bench::views], corner $bench::corner, f0 code $fcode, $bench::runs ngspice runs"
bench::note "Q 4 nearest at Q code $code4 (Q $q4), Q 12 nearest at Q code $code12 (Q $q12)"
bench::figure q_low $qmin
bench::figure q_high $qmax
bench::figure f0_shift_pct $shift
bench::figure growing_codes $growing
bench::figure f0_code $fcode
bench::figure f0_ghz [expr {$f4 / 1e9}]

# DATASHEET CURVES
# At tt the whole sweep of the codes nearest Q 4, 6, 8, 10 and 12 is written out for the
# datasheet's plot, since the code search reads only the band around each peak.
if {$bench::corner eq "tt"} {
    foreach target {4 6 8 10 12} {
        bench::ac $fcode [lindex [nearest $stable $target] 0]
    }
}

# CODE TABLE
# For the datasheet, Q and f0 of every stable Q code; a growing code prints a flag alone.
foreach row $stable {
    lassign $row code q f0
    bench::figure [format "code_%02d_q" $code] $q
    bench::figure [format "code_%02d_f0_ghz" $code] [expr {$f0 / 1e9}]
}
foreach code $grown {
    bench::figure [format "code_%02d_growing" $code] 1
}
