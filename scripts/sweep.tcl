source [file join [file dirname [info script]] bench.tcl]

namespace eval sweep {
    variable f0_target 2.44e9
    variable q_probe 40
}

# CODE SEARCH
# Closes on the two adjacent codes between lo and hi where the test turns true, and returns
# them. EVALUATE gives, for a code, whether it is at or past the target, and a value that
# runs about linearly with the code (or an empty string where there is none). The next
# code is interpolated from the values at the bracket's ends, and when it lands next to the
# answer, the code beside it on the side of the target closes the bracket. Whenever two
# runs have not halved the bracket, the next run bisects it, so a search takes at most
# twice the runs of a bisection and usually two or three instead of six. Every run narrows
# the bracket as bisection does, so both end on the same pair wherever the test turns true
# once.
proc sweep::bracket {lo hi vlo vhi target evaluate} {
    set widths {}
    set last ""
    while {$hi - $lo > 1} {
        set width [expr {$hi - $lo}]
        if {[llength $widths] >= 2 && 2 * $width > [lindex $widths end-1]} {
            set code [expr {($lo + $hi) / 2}]
            set kind bisect
        } elseif {$last eq "guess" && $tried == $hi} {
            set code [expr {$hi - 1}]
            set kind probe
        } elseif {$last eq "guess" && $tried == $lo} {
            set code [expr {$lo + 1}]
            set kind probe
        } elseif {$vlo eq "" || $vhi eq "" || $vhi == $vlo} {
            set code [expr {($lo + $hi) / 2}]
            set kind bisect
        } else {
            set code [expr {$lo + int(round(double($target - $vlo) / ($vhi - $vlo) * ($hi - $lo)))}]
            set code [expr {min($hi - 1, max($lo + 1, $code))}]
            set kind guess
        }
        lappend widths $width
        lassign [{*}$evaluate $code] above value
        if {$above} {
            set hi $code
            set vhi $value
        } else {
            set lo $code
            set vlo $value
        }
        set tried $code
        set last $kind
    }
    return [list $lo $hi]
}

# F0 CODE
# f0 rises with the code, so the search closes on the two codes around the target; the
# nearer one wins. The f0 DAC adds current, and f0 squared runs about linearly with it.
proc sweep::f0_code {target qcode} {
    set flo [dict get [bench::response 0 $qcode] f0]
    set fhi [dict get [bench::response 63 $qcode] f0]
    if {$target <= $flo} {return 0}
    if {$target >= $fhi} {return 63}
    set evaluate [list apply {{target qcode code} {
        set f0 [dict get [bench::response $code $qcode] f0]
        return [list [expr {$f0 >= $target}] [expr {$f0 * $f0}]]
    }} $target $qcode]
    lassign [sweep::bracket 0 63 [expr {$flo * $flo}] [expr {$fhi * $fhi}] [expr {$target * $target}] $evaluate] lo hi
    set flo [dict get [bench::response $lo $qcode] f0]
    set fhi [dict get [bench::response $hi $qcode] f0]
    if {abs($flo - $target) <= abs($fhi - $target)} {return $lo}
    return $hi
}

# Q CODE
# Q rises with the code until the poles cross into the right half plane, where an AC
# magnitude still shows a peak. A growing code counts as too high, so the search stays
# on stable codes and never returns one. 1/Q falls about linearly as the Q DAC's
# conductance rises, and a growing code gives no value.
proc sweep::q_code {target fcode} {
    set rlo [bench::response $fcode 0]
    if {[dict get $rlo growing]} {error "sweep: f0 code $fcode grows at Q code 0"}
    if {[dict get $rlo q] >= $target} {return 0}
    set rhi [bench::response $fcode 63]
    if {![dict get $rhi growing] && [dict get $rhi q] <= $target} {return 63}
    set evaluate [list apply {{target fcode code} {
        set r [bench::response $fcode $code]
        if {[dict get $r growing]} {return {1 {}}}
        return [list [expr {[dict get $r q] > $target}] [expr {1.0 / [dict get $r q]}]]
    }} $target $fcode]
    set vhi [expr {[dict get $rhi growing] ? "" : 1.0 / [dict get $rhi q]}]
    lassign [sweep::bracket 0 63 [expr {1.0 / [dict get $rlo q]}] $vhi [expr {1.0 / $target}] $evaluate] lo hi
    set rlo [bench::response $fcode $lo]
    set rhi [bench::response $fcode $hi]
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
