source [file join [file dirname [info script]] bench.tcl]

namespace eval sweep {
    variable f0_target 2.44e9
    variable q_probe 40
}

# F0 CODE
# f0 rises with the code, so a bisection over the 6-bit range finds the two codes around
# the target; the nearer one wins.
proc sweep::f0_code {target qcode} {
    set lo 0
    set hi 63
    set flo [dict get [bench::response $lo $qcode] f0]
    set fhi [dict get [bench::response $hi $qcode] f0]
    if {$target <= $flo} {return $lo}
    if {$target >= $fhi} {return $hi}
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        set fmid [dict get [bench::response $mid $qcode] f0]
        if {$fmid < $target} {
            set lo $mid
            set flo $fmid
        } else {
            set hi $mid
            set fhi $fmid
        }
    }
    if {abs($flo - $target) <= abs($fhi - $target)} {return $lo}
    return $hi
}

# Q CODE
# Q rises with the code until the poles cross into the right half plane, where an AC
# magnitude still shows a peak. A growing code counts as too high, so the search stays
# on stable codes and never returns one.
proc sweep::q_code {target fcode} {
    set lo 0
    set hi 63
    set rlo [bench::response $fcode $lo]
    if {[dict get $rlo growing]} {error "sweep: f0 code $fcode grows at Q code 0"}
    if {[dict get $rlo q] >= $target} {return $lo}
    set rhi [bench::response $fcode $hi]
    if {![dict get $rhi growing] && [dict get $rhi q] <= $target} {return $hi}
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        set r [bench::response $fcode $mid]
        if {[dict get $r growing] || [dict get $r q] > $target} {
            set hi $mid
            set rhi $r
        } else {
            set lo $mid
            set rlo $r
        }
    }
    if {[dict get $rhi growing]} {return $lo}
    if {abs([dict get $rlo q] - $target) <= abs([dict get $rhi q] - $target)} {return $lo}
    return $hi
}

# CENTRE CODES
# The f0 code nearest the target at a probe Q code, then the Q code nearest the target Q
# at that f0 code, then the f0 code once more at that Q code.
proc sweep::centre {{qtarget 8}} {
    variable f0_target; variable q_probe
    set fcode [sweep::f0_code $f0_target $q_probe]
    set qcode [sweep::q_code $qtarget $fcode]
    set fcode [sweep::f0_code $f0_target $qcode]
    return [list $fcode $qcode]
}
