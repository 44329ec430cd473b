namespace eval model {
    variable pi [expr {acos(-1.0)}]
}

proc model::fail {message} {
    return -code error -errorcode {MODEL} "[lindex [info level -1] 0]: $message"
}

# COMPLEX NUMBERS
# A complex value is a {re im} pair.

proc model::cadd {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar + $br}] [expr {$ai + $bi}]]
}

proc model::csub {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar - $br}] [expr {$ai - $bi}]]
}

proc model::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc model::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    if {$norm == 0.0} {fail "division by a zero complex value"}
    return [list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]]
}

proc model::cabs {a} {
    lassign $a ar ai
    return [expr {hypot($ar, $ai)}]
}

# Y MATRIX
# Two runs with independent drives give the node voltages {vx vy} and port currents
# {ix iy} of each run. Y = I V^-1 holds even where the held node is not quite still.
proc model::y_matrix {currents_a voltages_a currents_b voltages_b} {
    lassign $currents_a ixa iya
    lassign $currents_b ixb iyb
    lassign $voltages_a vxa vya
    lassign $voltages_b vxb vyb
    set det [csub [cmul $vxa $vyb] [cmul $vxb $vya]]
    if {[cabs $det] <= 1e-12 * [cabs $vxa] * [cabs $vyb]} {
        fail "the two drives are not independent"
    }
    set y11 [cdiv [csub [cmul $ixa $vyb] [cmul $ixb $vya]] $det]
    set y12 [cdiv [csub [cmul $ixb $vxa] [cmul $ixa $vxb]] $det]
    set y21 [cdiv [csub [cmul $iya $vyb] [cmul $iyb $vya]] $det]
    set y22 [cdiv [csub [cmul $iyb $vxa] [cmul $iya $vxb]] $det]
    return [dict create y11 $y11 y12 $y12 y21 $y21 y22 $y22]
}

# PHASOR
# The fundamental at f over the window, as P in v(t) = Re(P exp(j w t)), the convention of
# an AC analysis, so a ratio of two phasors is a small-signal admittance or gain.
proc model::phasor {times values f t1 t2} {
    variable pi
    measure::increasing_times $times $values
    measure::check_numbers window [list $f $t1 $t2] 3
    if {!($f > 0.0)} {fail "frequency $f is not positive"}
    lassign [measure::window_indices $times $t1 $t2] first last
    set span [expr {[lindex $times $last] - [lindex $times $first]}]
    set cycles [expr {$span * $f}]
    if {$cycles < 1.0} {fail "window {$t1 $t2} holds less than one cycle of $f Hz"}
    if {abs($cycles - round($cycles)) > 0.02} {
        fail "window {$t1 $t2} holds $cycles cycles of $f Hz, not a whole number"
    }
    # The window snaps to samples, so a bias level is taken off before it can leak in.
    set mean [measure::time_mean $times $values [lindex $times $first] [lindex $times $last]]
    set w [expr {2.0 * $pi * $f}]
    set re 0.0
    set im 0.0
    for {set i $first} {$i < $last} {incr i} {
        set ta [lindex $times $i]
        set tb [lindex $times $i+1]
        set va [expr {[lindex $values $i] - $mean}]
        set vb [expr {[lindex $values $i+1] - $mean}]
        set dt [expr {$tb - $ta}]
        set re [expr {$re + 0.5 * $dt * ($va * cos($w * $ta) + $vb * cos($w * $tb))}]
        set im [expr {$im - 0.5 * $dt * ($va * sin($w * $ta) + $vb * sin($w * $tb))}]
    }
    return [list [expr {2.0 * $re / $span}] [expr {2.0 * $im / $span}]]
}

# TANH COMPRESSION
# i = L tanh(g v / L) driven by v = A sin(w t) gives a fundamental of g A N(x), x = g A / L.
proc model::tanh_gain {x} {
    variable pi
    measure::check_numbers x [list $x] 1
    if {$x < 0.0} {fail "argument $x is negative"}
    if {$x < 1e-6} {return 1.0}
    set steps 400
    set sum 0.0
    for {set k 0} {$k <= $steps} {incr k} {
        set theta [expr {$pi * $k / $steps}]
        set weight [expr {($k == 0 || $k == $steps) ? 1 : (($k % 2) ? 4 : 2)}]
        set sum [expr {$sum + $weight * tanh($x * sin($theta)) * sin($theta)}]
    }
    set integral [expr {$sum * $pi / (3.0 * $steps)}]
    return [expr {2.0 * $integral / ($pi * $x)}]
}

# The limit L that gives a block's measured large-signal over small-signal ratio at
# amplitude A. A ratio of 1 or more shows no compression, and L is returned empty.
proc model::tanh_limit {g amplitude ratio} {
    measure::check_numbers inputs [list $g $amplitude $ratio] 3
    if {!($amplitude > 0.0)} {fail "amplitude $amplitude is not positive"}
    if {$g == 0.0} {fail "small-signal value is zero"}
    if {!($ratio > 0.0)} {fail "ratio $ratio is not positive"}
    if {$ratio >= 1.0} {return ""}
    set lo 0.0
    set hi 1.0
    while {[tanh_gain $hi] > $ratio} {
        set hi [expr {2.0 * $hi}]
        if {$hi > 1e6} {fail "ratio $ratio is too small to fit"}
    }
    for {set k 0} {$k < 60} {incr k} {
        set mid [expr {0.5 * ($lo + $hi)}]
        if {[tanh_gain $mid] > $ratio} {set lo $mid} else {set hi $mid}
    }
    return [expr {abs($g) * $amplitude / (0.5 * ($lo + $hi))}]
}

# SOURCE LEVEL
# Available power of the 50 ohm differential source against its EMF amplitude.
proc model::emf_amplitude {dbm} {
    measure::check_numbers dbm [list $dbm] 1
    return [expr {sqrt(8.0 * 50.0 * 1e-3 * 10.0 ** ($dbm / 10.0))}]
}

# INPUT 1 DB COMPRESSION
# Levels with their gains in dB, referred to the gain at the lowest level
proc model::p1db {levels gains} {
    lassign [measure::ascending levels $levels gains $gains 2] levels gains
    set target [expr {[lindex $gains 0] - 1.0}]
    set count [llength $levels]
    for {set i 1} {$i < $count} {incr i} {
        set g0 [lindex $gains $i-1]
        set g1 [lindex $gains $i]
        if {$g1 <= $target} {
            return [measure::interpolate $g0 [lindex $levels $i-1] $g1 [lindex $levels $i] $target]
        }
    }
    fail "gain never falls 1 dB below [lindex $gains 0] dB up to [lindex $levels end] dBm"
}

# PROBED CORE
# The filter_core subcircuit of the top level, written out flat with a 0 V source in
# series with every connection to the probed nets, one for each element. vss becomes 0,
# and the other ports keep their names, so the deck drives them as for filter_core.
proc model::read_subckt {path name} {
    if {![file readable $path]} {fail "cannot read $path"}
    set channel [open $path]
    set text [read $channel]
    close $channel
    set lines {}
    foreach raw [split $text \n] {
        set line [string trim [lindex [split $raw {;}] 0]]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {fail "$path starts with a continuation line"}
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set inside 0
    set ports {}
    set body {}
    foreach line $lines {
        set tokens [string tolower [regexp -all -inline {\S+} $line]]
        if {!$inside} {
            if {[lindex $tokens 0] eq ".subckt" && [lindex $tokens 1] eq [string tolower $name]} {
                set inside 1
                set ports [lrange $tokens 2 end]
            }
            continue
        }
        if {[lindex $tokens 0] eq ".ends"} {
            return [list $ports $body]
        }
        if {[string index [lindex $tokens 0] 0] eq "."} {fail "$name holds a '[lindex $tokens 0]' line"}
        lappend body $tokens
    }
    if {$inside} {fail "$name has no .ends in $path"}
    fail "no subcircuit $name in $path"
}

# Nodes of an element line, as {first last} token indices, and the cell of an instance.
proc model::element_nodes {tokens} {
    set kind [string index [lindex $tokens 0] 0]
    switch -- $kind {
        c - r - l - d - v - i {return [list 1 2 ""]}
        m - e - g {return [list 1 4 ""]}
        x {
            set last [expr {[llength $tokens] - 1}]
            while {$last > 1 && [string first = [lindex $tokens $last]] >= 0} {incr last -1}
            if {$last < 2} {fail "instance [lindex $tokens 0] names no cell"}
            return [list 1 [expr {$last - 1}] [lindex $tokens $last]]
        }
        default {fail "element [lindex $tokens 0] has a kind the probe cannot place"}
    }
}

# Returns the deck lines and a list of {ammeter net cell}, with cell "wire" for a lone
# element. supply names nets whose current into each instance is read as well.
proc model::probed_core {path probes {supply {}}} {
    lassign [read_subckt $path filter_core] ports body
    if {[lsearch -exact $ports vss] < 0} {fail "filter_core has no vss port"}
    foreach net $probes {
        set found 0
        foreach tokens $body {
            lassign [element_nodes $tokens] first last
            if {[lsearch -exact [lrange $tokens $first $last] $net] >= 0} {set found 1}
        }
        if {!$found} {fail "no element of filter_core reaches $net"}
    }
    set lines {}
    set ammeters {}
    foreach tokens $body {
        lassign [element_nodes $tokens] first last cell
        set element [lindex $tokens 0]
        if {$cell eq ""} {set cell wire}
        for {set k $first} {$k <= $last} {incr k} {
            set net [lindex $tokens $k]
            if {$net eq "vss"} {
                lset tokens $k 0
            } elseif {[lsearch -exact $probes $net] >= 0 || ($cell ne "wire" && [lsearch -exact $supply $net] >= 0)} {
                set inner ${net}__$element
                set ammeter vm_${element}_$net
                if {[lsearch -exact -index 0 $ammeters $ammeter] < 0} {
                    lappend lines "$ammeter $net $inner 0"
                    lappend ammeters [list $ammeter $net $cell]
                }
                lset tokens $k $inner
            }
        }
        lappend lines [join $tokens " "]
    }
    return [list [join $lines \n] $ammeters]
}
