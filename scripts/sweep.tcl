source [file join [file dirname [info script]] bench.tcl]

namespace eval sweep {
    variable f0_target 2.44e9
    variable q_probe 40
}

# NEXT CODE OF A SEARCH
# The next code to try between lo and hi, where the searched value is vlo and vhi and the
# target lies between. f0 and 1/Q are close to linear in their codes, so the guess is
# interpolated, and it usually lands next to the answer; the bracket then closes in two or
# three runs rather than the six of a bisection. A guess that failed to halve the bracket
# is followed by a plain bisection, so the search can never take more than twice as many
# runs as bisection. Every run narrows the bracket exactly as bisection would, so the
# search ends on the same pair of codes wherever the value is monotonic.
proc sweep::next_code {lo hi vlo vhi target width} {
    if {$vlo eq "" || $vhi eq "" || $vhi == $vlo || 2 * ($hi - $lo) > $width} {
        return [expr {($lo + $hi) / 2}]
    }
    set guess [expr {$lo + int(round(double($target - $vlo) / ($vhi - $vlo) * ($hi - $lo)))}]
    return [expr {min($hi - 1, max($lo + 1, $guess))}]
}

# F0 CODE
# f0 rises with the code, so the search closes on the two codes around the target; the
# nearer one wins.
proc sweep::f0_code {target qcode} {
    set lo 0
    set hi 63
    set flo [dict get [bench::response $lo $qcode] f0]
    set fhi [dict get [bench::response $hi $qcode] f0]
    if {$target <= $flo} {return $lo}
    if {$target >= $fhi} {return $hi}
    set width 128
    while {$hi - $lo > 1} {
        set mid [sweep::next_code $lo $hi $flo $fhi $target $width]
        set width [expr {$hi - $lo}]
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
# on stable codes and never returns one. The guess is interpolated in 1/Q, which falls
# about linearly as the Q DAC's conductance rises, and a growing end gives a bisection.
proc sweep::q_code {target fcode} {
    set lo 0
    set hi 63
    set rlo [bench::response $fcode $lo]
    if {[dict get $rlo growing]} {error "sweep: f0 code $fcode grows at Q code 0"}
    if {[dict get $rlo q] >= $target} {return $lo}
    set rhi [bench::response $fcode $hi]
    if {![dict get $rhi growing] && [dict get $rhi q] <= $target} {return $hi}
    set width 128
    while {$hi - $lo > 1} {
        set vhi [expr {[dict get $rhi growing] ? "" : 1.0 / [dict get $rhi q]}]
        set mid [sweep::next_code $lo $hi [expr {1.0 / [dict get $rlo q]}] $vhi [expr {1.0 / $target}] $width]
        set width [expr {$hi - $lo}]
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
