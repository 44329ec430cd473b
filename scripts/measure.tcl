namespace eval measure {
    namespace export read_table column magnitude peak band_edges q db_at \
        rejection_db growing nf_db envelope decay_ratio still_falling \
        start_time frequency fine_band merge_sweeps band_inside

    variable boltzmann 1.380649e-23
    variable t0_noise 290.0
    variable half_power_db [expr {10.0 * log10(0.5)}]
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# HELPERS

proc measure::fail {message} {
    return -code error -errorcode {MEASURE} "[lindex [info level -1] 0]: $message"
}

proc measure::check_numbers {name values {minimum 1}} {
    variable number_pattern
    if {[llength $values] < $minimum} {
        return -code error -errorcode {MEASURE} \
            "$name holds [llength $values] values, at least $minimum needed"
    }
    foreach value $values {
        if {![regexp $number_pattern [string trim $value]]} {
            return -code error -errorcode {MEASURE} \
                "$name holds a non-numeric value \"$value\""
        }
    }
}

# Two lists of numbers of one length
proc measure::check_pair {xname xs yname ys minimum} {
    check_numbers $xname $xs $minimum
    check_numbers $yname $ys $minimum
    if {[llength $xs] != [llength $ys]} {
        return -code error -errorcode {MEASURE} \
            "$xname has [llength $xs] values but $yname has [llength $ys]"
    }
}

proc measure::check_rising {name xs fault} {
    set previous [lindex $xs 0]
    foreach x [lrange $xs 1 end] {
        if {!($x > $previous)} {
            return -code error -errorcode {MEASURE} "$name $fault at $x"
        }
        set previous $x
    }
}

# Either sweep direction, returned ascending
proc measure::ascending {xname xs yname ys {minimum 3}} {
    check_pair $xname $xs $yname $ys $minimum
    if {[lindex $xs 0] > [lindex $xs end]} {
        set xs [lreverse $xs]
        set ys [lreverse $ys]
    }
    check_rising $xname $xs "is not strictly monotonic"
    return [list $xs $ys]
}

proc measure::increasing_times {times values {minimum 3}} {
    check_pair times $times values $values $minimum
    check_rising times $times "does not increase strictly"
}

# Text of a file, with the caller named in the error
proc measure::read_text {path {caller measure}} {
    if {![file readable $path]} {error "$caller: cannot read $path"}
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

# Base-10 logarithms of positive numbers
proc measure::log10_of {values noun {reason ""}} {
    return [lmap value $values {
        if {!($value > 0.0)} {
            return -code error -errorcode {MEASURE} "$noun $value is not positive$reason"
        }
        expr {log10($value)}
    }]
}

proc measure::to_db {mags} {
    return [lmap value [log10_of $mags magnitude ", so it has no dB value"] {expr {20.0 * $value}}]
}

proc measure::log_freqs {freqs} {
    return [log10_of $freqs frequency]
}

proc measure::vertex {x0 y0 x1 y1 x2 y2} {
    set left [expr {($y1 - $y0) / ($x1 - $x0)}]
    set right [expr {($y2 - $y1) / ($x2 - $x1)}]
    set curvature [expr {($right - $left) / ($x2 - $x0)}]
    if {$curvature == 0.0} {
        return [list $x1 $y1]
    }
    set x [expr {($x0 + $x1 - $left / $curvature) / 2.0}]
    set y [expr {$y0 + $left * ($x - $x0) + $curvature * ($x - $x0) * ($x - $x1)}]
    return [list $x $y]
}

proc measure::interpolate {x0 y0 x1 y1 x} {
    if {$x1 == $x0} {
        return $y0
    }
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

# Linear interpolation on ascending xs
proc measure::lookup {xs ys x} {
    if {$x < [lindex $xs 0] || $x > [lindex $xs end]} {
        return -code error -errorcode {MEASURE} \
            "$x lies outside the data ([lindex $xs 0] to [lindex $xs end])"
    }
    set count [llength $xs]
    for {set i 1} {$i < $count} {incr i} {
        if {[lindex $xs $i] >= $x} {
            break
        }
    }
    set j [expr {$i - 1}]
    return [interpolate [lindex $xs $j] [lindex $ys $j] \
        [lindex $xs $i] [lindex $ys $i] $x]
}

proc measure::window_indices {times t1 t2} {
    if {!($t2 > $t1)} {
        return -code error -errorcode {MEASURE} "window {$t1 $t2} is empty"
    }
    if {$t1 < [lindex $times 0] || $t2 > [lindex $times end]} {
        return -code error -errorcode {MEASURE} \
            "window {$t1 $t2} is not inside the data\
             ([lindex $times 0] to [lindex $times end])"
    }
    set first -1
    set last -1
    set i 0
    foreach t $times {
        if {$t >= $t1 && $first < 0} {
            set first $i
        }
        if {$t <= $t2} {
            set last $i
        }
        incr i
    }
    if {$first < 0 || $last - $first < 2} {
        return -code error -errorcode {MEASURE} \
            "window {$t1 $t2} holds fewer than three samples"
    }
    return [list $first $last]
}

# Extreme sample, refined by a parabola
proc measure::extreme {times values first last sign} {
    set best $first
    for {set i $first} {$i <= $last} {incr i} {
        if {$sign * [lindex $values $i] > $sign * [lindex $values $best]} {
            set best $i
        }
    }
    if {$best == $first || $best == $last} {
        return [lindex $values $best]
    }
    set before [expr {$best - 1}]
    set after [expr {$best + 1}]
    return [lindex [vertex \
        [lindex $times $before] [lindex $values $before] \
        [lindex $times $best] [lindex $values $best] \
        [lindex $times $after] [lindex $values $after]] 1]
}

proc measure::window_pair {name window} {
    if {[llength $window] != 2} {
        return -code error -errorcode {MEASURE} \
            "$name window must be a {t1 t2} pair, got \"$window\""
    }
    check_numbers "$name window" $window 2
    return $window
}

# FILES

# wrdata writes a complex vector as two adjacent columns under one name.
# They are returned as real(NAME) and imag(NAME), as ngspice names them.
proc measure::read_table {path} {
    variable number_pattern
    if {![file exists $path]} {
        fail "no such file \"$path\""
    }
    if {[catch {open $path r} channel]} {
        fail "cannot read \"$path\": $channel"
    }
    set text [read $channel]
    close $channel
    set lines [split [string trimright $text] \n]
    if {[string trim $text] eq ""} {
        fail "\"$path\" is empty"
    }

    # HEADER
    set header [lindex $lines 0]
    set names [regexp -all -inline {\S+} $header]
    if {[llength $names] < 2} {
        fail "\"$path\" line 1 has fewer than two column names: \"$header\""
    }
    foreach name $names {
        if {[regexp $number_pattern $name]} {
            fail "\"$path\" has no header line (wrdata needs wr_vecnames set)"
        }
    }
    set keys {}
    set count [llength $names]
    for {set i 0} {$i < $count} {incr i} {
        set name [lindex $names $i]
        if {$i + 1 < $count && [lindex $names $i+1] eq $name} {
            if {$i + 2 < $count && [lindex $names $i+2] eq $name} {
                fail "\"$path\" has column $name three times in a row"
            }
            lappend keys "real($name)" "imag($name)"
            incr i
        } else {
            lappend keys $name
        }
    }
    set seen {}
    foreach key $keys {
        if {[dict exists $seen $key]} {
            fail "\"$path\" has column $key twice\
                  (wrdata needs wr_singlescale set)"
        }
        dict set seen $key 1
    }

    # ROWS
    set columns [lmap key $keys {list}]
    set width [llength $keys]
    set rows 0
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            fail "\"$path\" line $number is blank inside the data\
                  (more than one sweep in one file?)"
        }
        if {[llength $fields] != $width} {
            fail "\"$path\" line $number has [llength $fields] fields,\
                  $width expected: \"$line\""
        }
        set i 0
        foreach field $fields {
            if {![regexp $number_pattern $field]} {
                fail "\"$path\" line $number has a non-numeric field\
                      \"$field\": \"$line\""
            }
            lset columns $i end+1 [expr {double($field)}]
            incr i
        }
        incr rows
    }
    if {$rows == 0} {
        fail "\"$path\" has a header but no data rows"
    }

    set table [dict create]
    foreach key $keys column $columns {
        dict set table $key $column
    }
    return $table
}

proc measure::column {table name} {
    if {![dict exists $table $name]} {
        fail "no column $name (columns: [dict keys $table])"
    }
    return [dict get $table $name]
}

proc measure::magnitude {re im} {
    check_numbers re $re
    check_numbers im $im
    if {[llength $re] != [llength $im]} {
        fail "re has [llength $re] values but im has [llength $im]"
    }
    return [lmap x $re y $im {expr {hypot($x, $y)}}]
}

# FREQUENCY RESPONSE

proc measure::peak_db {freqs mags} {
    lassign [ascending freqs $freqs mags $mags] freqs mags
    set xs [log_freqs $freqs]
    set ys [to_db $mags]
    set best 0
    set count [llength $ys]
    for {set i 1} {$i < $count} {incr i} {
        if {[lindex $ys $i] > [lindex $ys $best]} {
            set best $i
        }
    }
    if {$best == 0 || $best == $count - 1} {
        return -code error -errorcode {MEASURE} \
            "largest magnitude is at the sweep end\
             ([lindex $freqs $best] Hz), so there is no peak"
    }
    set before [expr {$best - 1}]
    set after [expr {$best + 1}]
    lassign [vertex [lindex $xs $before] [lindex $ys $before] \
        [lindex $xs $best] [lindex $ys $best] \
        [lindex $xs $after] [lindex $ys $after]] x y
    return [list [expr {10.0 ** $x}] $y $best $freqs $xs $ys]
}

proc measure::peak {freqs mags} {
    lassign [peak_db $freqs $mags] f0 peak_db
    return [list $f0 [expr {10.0 ** ($peak_db / 20.0)}]]
}

# Half-power crossings nearest the peak
proc measure::band_edges {freqs mags} {
    variable half_power_db
    lassign [peak_db $freqs $mags] f0 peak_db best freqs xs ys
    set level [expr {$peak_db + $half_power_db}]

    set flow ""
    for {set i $best} {$i > 0} {incr i -1} {
        set j [expr {$i - 1}]
        if {[lindex $ys $j] < $level} {
            set x [interpolate [lindex $ys $j] [lindex $xs $j] \
                [lindex $ys $i] [lindex $xs $i] $level]
            set flow [expr {10.0 ** $x}]
            break
        }
    }
    set fhigh ""
    set count [llength $ys]
    for {set i $best} {$i < $count - 1} {incr i} {
        set j [expr {$i + 1}]
        if {[lindex $ys $j] < $level} {
            set x [interpolate [lindex $ys $i] [lindex $xs $i] \
                [lindex $ys $j] [lindex $xs $j] $level]
            set fhigh [expr {10.0 ** $x}]
            break
        }
    }
    if {$flow eq ""} {
        fail "response never falls 3 dB below the peak at $f0 Hz\
              on the low side (lowest point [lindex $freqs 0] Hz)"
    }
    if {$fhigh eq ""} {
        fail "response never falls 3 dB below the peak at $f0 Hz\
              on the high side (highest point [lindex $freqs end] Hz)"
    }
    return [list $flow $fhigh]
}

proc measure::q {freqs mags} {
    set f0 [lindex [peak $freqs $mags] 0]
    lassign [band_edges $freqs $mags] flow fhigh
    return [expr {$f0 / ($fhigh - $flow)}]
}

proc measure::db_at {freqs mags f} {
    lassign [ascending freqs $freqs mags $mags 2] freqs mags
    check_numbers f [list $f]
    if {$f < [lindex $freqs 0] || $f > [lindex $freqs end]} {
        fail "$f Hz lies outside the data\
              ([lindex $freqs 0] to [lindex $freqs end] Hz)"
    }
    return [lookup [log_freqs $freqs] [to_db $mags] [expr {log10($f)}]]
}

proc measure::rejection_db {freqs mags f} {
    set peak_db [lindex [peak_db $freqs $mags] 1]
    return [expr {$peak_db - [db_at $freqs $mags $f]}]
}

# An unstable pole pair has the magnitude of its stable mirror, but its
# phase rises through the peak instead of falling. Less than 30 degrees of
# swing across the band is no resonance at all and is refused.
proc measure::growing {freqs re im} {
    lassign [ascending freqs $freqs re $re] ascending_freqs re_sorted
    lassign [ascending freqs $freqs im $im] ascending_freqs im_sorted
    set mags [magnitude $re_sorted $im_sorted]
    lassign [band_edges $ascending_freqs $mags] flow fhigh

    set phases {}
    set previous ""
    set pi [expr {acos(-1.0)}]
    foreach x $re_sorted y $im_sorted {
        set phase [expr {atan2($y, $x)}]
        if {$previous ne ""} {
            while {$phase - $previous > $pi} {
                set phase [expr {$phase - 2.0 * $pi}]
            }
            while {$phase - $previous <= -$pi} {
                set phase [expr {$phase + 2.0 * $pi}]
            }
        }
        lappend phases $phase
        set previous $phase
    }

    set xs [log_freqs $ascending_freqs]
    set swing [expr {[lookup $xs $phases [expr {log10($fhigh)}]] \
        - [lookup $xs $phases [expr {log10($flow)}]]}]
    set degrees [expr {$swing * 180.0 / $pi}]
    if {abs($degrees) < 30.0} {
        fail "phase moves only $degrees degrees across the band\
              $flow to $fhigh Hz, which is no resonance"
    }
    return [expr {$swing > 0.0 ? 1 : 0}]
}

# HALF-POWER WALK
# The largest point of a dB list, and the first points on either side that fall below half
# its power (or the list's ends), with that level.
proc measure::half_power_walk {ys} {
    variable half_power_db
    set count [llength $ys]
    set best 0
    for {set i 1} {$i < $count} {incr i} {
        if {[lindex $ys $i] > [lindex $ys $best]} {
            set best $i
        }
    }
    set level [expr {[lindex $ys $best] + $half_power_db}]
    set low $best
    while {$low > 0 && [lindex $ys $low] >= $level} {
        incr low -1
    }
    set high $best
    while {$high < $count - 1 && [lindex $ys $high] >= $level} {
        incr high
    }
    return [list $best $low $high $level]
}

# BAND FOR A FINE SWEEP
# From a coarse sweep, the span from one point beyond the first point below half the
# peak's power on the low side to the same point on the high side, or the sweep's end
# where the response does not fall that far. The true half-power points lie inside it,
# because the true peak is at least as high as the coarse one.
proc measure::fine_band {freqs mags} {
    lassign [ascending freqs $freqs mags $mags] freqs mags
    set ys [to_db $mags]
    set count [llength $ys]
    lassign [half_power_walk $ys] best low high level
    set low [expr {max(0, $low - 1)}]
    set high [expr {min($count - 1, $high + 1)}]
    return [list [lindex $freqs $low] [lindex $freqs $high]]
}

# WHOLE BAND IN A WINDOW
# 1 when a sweep holds its peak inside and, on each side, runs on by at least the factor
# MARGIN beyond the first point below half the peak's power, as the span of fine_band does;
# 0 otherwise.
proc measure::band_inside {freqs mags margin} {
    lassign [ascending freqs $freqs mags $mags] freqs mags
    check_numbers margin [list $margin]
    set ys [to_db $mags]
    set count [llength $ys]
    lassign [half_power_walk $ys] best low high level
    if {$best == 0 || $best == $count - 1} {
        return 0
    }
    if {[lindex $ys $low] >= $level || [lindex $ys $high] >= $level} {
        return 0
    }
    if {[lindex $freqs $low] < $margin * [lindex $freqs 0]} {
        return 0
    }
    if {[lindex $freqs $high] * $margin > [lindex $freqs end]} {
        return 0
    }
    return 1
}

# MERGED SWEEPS
# Two sweeps as dicts of equal-length columns with a freq column: the fine one whole, and
# the coarse one outside its span.
proc measure::merge_sweeps {coarse fine} {
    foreach name {coarse fine} sweep [list $coarse $fine] {
        if {![dict exists $sweep freq]} {
            fail "the $name sweep has no freq column"
        }
        set count [llength [dict get $sweep freq]]
        dict for {key values} $sweep {
            check_numbers "$name $key" $values 1
            if {[llength $values] != $count} {
                fail "$name column $key has [llength $values] values, not $count"
            }
        }
        check_rising "$name freq" [dict get $sweep freq] "does not rise strictly"
    }
    if {[lsort [dict keys $coarse]] ne [lsort [dict keys $fine]]} {
        fail "the sweeps have different columns ([dict keys $coarse]; [dict keys $fine])"
    }
    set first [lindex [dict get $fine freq] 0]
    set last [lindex [dict get $fine freq] end]
    set freqs [dict get $coarse freq]
    if {$first < [lindex $freqs 0] || $last > [lindex $freqs end]} {
        fail "the fine sweep $first to $last Hz is not inside the coarse one"
    }
    set below {}
    set above {}
    set i 0
    foreach f $freqs {
        if {$f < $first} {lappend below $i}
        if {$f > $last} {lappend above $i}
        incr i
    }
    set result [dict create]
    dict for {key values} $coarse {
        dict set result $key [concat \
            [lmap i $below {lindex $values $i}] \
            [dict get $fine $key] \
            [lmap i $above {lindex $values $i}]]
    }
    return $result
}

# NOISE

proc measure::nf_db {freqs inoise f rs} {
    variable boltzmann
    variable t0_noise
    lassign [ascending freqs $freqs inoise $inoise 2] freqs inoise
    check_numbers f [list $f]
    check_numbers rs [list $rs]
    if {!($rs > 0.0)} {
        fail "source resistance $rs is not positive"
    }
    if {$f < [lindex $freqs 0] || $f > [lindex $freqs end]} {
        fail "$f Hz lies outside the data\
              ([lindex $freqs 0] to [lindex $freqs end] Hz)"
    }
    set density_db [lookup [log_freqs $freqs] [to_db $inoise] [expr {log10($f)}]]
    set factor [expr {10.0 ** ($density_db / 10.0) / (4.0 * $boltzmann * $t0_noise * $rs)}]

    # Below the source's own noise the source was not at 290 K or not in the
    # input path, so the figure would be meaningless.
    if {$factor < 1.0 - 1e-6} {
        fail "input noise at $f Hz is below 4 k T0 Rs for Rs = $rs\
              (noise factor $factor)"
    }
    return [expr {10.0 * log10($factor)}]
}

# TRANSIENT

proc measure::envelope {times values t1 t2} {
    increasing_times $times $values
    check_numbers window [list $t1 $t2] 2
    lassign [window_indices $times $t1 $t2] first last
    set high [extreme $times $values $first $last 1]
    set low [extreme $times $values $first $last -1]
    return [expr {($high - $low) / 2.0}]
}

proc measure::decay_ratio {times values early late} {
    lassign [window_pair early $early] e1 e2
    lassign [window_pair late $late] l1 l2
    set early_amplitude [envelope $times $values $e1 $e2]
    if {!($early_amplitude > 0.0)} {
        fail "no signal in the early window {$early}"
    }
    return [expr {[envelope $times $values $l1 $l2] / $early_amplitude}]
}

# A ring held at constant amplitude still differs slightly from window to
# window, so each window must fall by more than the relative margin.
proc measure::still_falling {times values windows {margin 0.01}} {
    if {[llength $windows] < 2} {
        fail "at least two windows needed, got [llength $windows]"
    }
    check_numbers margin [list $margin]
    set previous ""
    set falling 1
    foreach window $windows {
        lassign [window_pair window $window] t1 t2
        set amplitude [envelope $times $values $t1 $t2]
        if {$previous ne "" && !($amplitude < (1.0 - $margin) * $previous)} {
            set falling 0
        }
        set previous $amplitude
    }
    return $falling
}

# Envelope from local extrema after t0
proc measure::start_time {times values t0 settle} {
    increasing_times $times $values
    check_numbers t0 [list $t0]
    lassign [window_pair settle $settle] s1 s2
    if {$s1 < $t0} {
        fail "settle window {$settle} starts before t0 = $t0"
    }
    lassign [window_indices $times $s1 $s2] first last
    set high [extreme $times $values $first $last 1]
    set low [extreme $times $values $first $last -1]
    set centre [expr {($high + $low) / 2.0}]
    set target [expr {0.9 * ($high - $low) / 2.0}]
    if {!($target > 0.0)} {
        fail "no signal in the settle window {$settle}"
    }

    set previous_time ""
    set previous_level ""
    set count [llength $times]
    for {set i 1} {$i < $count - 1} {incr i} {
        set t [lindex $times $i]
        if {$t < $t0} {
            continue
        }
        set before [lindex $values $i-1]
        set here [lindex $values $i]
        set after [lindex $values $i+1]
        if {($here - $before) * ($after - $here) >= 0.0} {
            continue
        }
        lassign [vertex [lindex $times $i-1] $before $t $here \
            [lindex $times $i+1] $after] t_extreme v_extreme
        set level [expr {abs($v_extreme - $centre)}]
        if {$level >= $target} {
            if {$previous_time eq ""} {
                return [expr {$t_extreme - $t0}]
            }
            set crossing [interpolate $previous_level $previous_time \
                $level $t_extreme $target]
            return [expr {$crossing - $t0}]
        }
        set previous_time $t_extreme
        set previous_level $level
    }
    fail "envelope never reaches 90% of the settled amplitude\
          [expr {$target / 0.9}] after t0 = $t0"
}

# Time average with interpolated ends
proc measure::time_mean {times values ta tb} {
    set area 0.0
    set count [llength $times]
    for {set i 0} {$i < $count - 1} {incr i} {
        set left [lindex $times $i]
        set right [lindex $times $i+1]
        if {$right <= $ta || $left >= $tb} {
            continue
        }
        set v0 [lindex $values $i]
        set v1 [lindex $values $i+1]
        set a [expr {max($left, $ta)}]
        set b [expr {min($right, $tb)}]
        set va [interpolate $left $v0 $right $v1 $a]
        set vb [interpolate $left $v0 $right $v1 $b]
        set area [expr {$area + ($va + $vb) / 2.0 * ($b - $a)}]
    }
    return [expr {$area / ($tb - $ta)}]
}

proc measure::crossings {times values first last level direction} {
    set result {}
    for {set i $first} {$i < $last} {incr i} {
        set v0 [expr {$direction * ([lindex $values $i] - $level)}]
        set v1 [expr {$direction * ([lindex $values $i+1] - $level)}]
        if {$v0 < 0.0 && $v1 >= 0.0} {
            lappend result [interpolate $v0 [lindex $times $i] \
                $v1 [lindex $times $i+1] 0.0]
        }
    }
    return $result
}

# The period is averaged over rising and falling crossings. On a decaying
# ring the mean is off the true centre, which moves every rising crossing
# one way and every falling crossing the other, and the average cancels it.
proc measure::frequency {times values t1 t2} {
    increasing_times $times $values
    check_numbers window [list $t1 $t2] 2
    lassign [window_indices $times $t1 $t2] first last
    set mean [time_mean $times $values $t1 $t2]

    set periods {}
    foreach direction {1 -1} {
        set found [crossings $times $values $first $last $mean $direction]
        if {[llength $found] < 2} {
            fail "fewer than two [expr {$direction > 0 ? "rising" : "falling"}]\
                  crossings in {$t1 $t2}"
        }
        lappend periods [expr {([lindex $found end] - [lindex $found 0]) \
            / ([llength $found] - 1)}]
    }
    return [expr {2.0 / ([lindex $periods 0] + [lindex $periods 1])}]
}

# TONE AMPLITUDE
# One DFT bin over a window that should hold whole cycles; the trapezoid sums are
# normalised by the window length, so a sine of amplitude A reads A.
proc measure::tone_amplitude {times values f t1 t2} {
    increasing_times $times $values
    check_numbers window [list $f $t1 $t2] 3
    if {$f <= 0} {fail "tone frequency must be positive"}
    lassign [window_indices $times $t1 $t2] first last
    set span [expr {[lindex $times $last] - [lindex $times $first]}]
    if {$span * $f < 1.0} {fail "window {$t1 $t2} holds less than one cycle of $f Hz"}
    # The window mean is taken off first, so a DC offset does not leak into the bin.
    set mean [time_mean $times $values [lindex $times $first] [lindex $times $last]]
    set w [expr {2.0 * acos(-1) * $f}]
    set re 0.0
    set im 0.0
    for {set i $first} {$i < $last} {incr i} {
        set ta [lindex $times $i]
        set tb [lindex $times [expr {$i + 1}]]
        set va [expr {[lindex $values $i] - $mean}]
        set vb [expr {[lindex $values [expr {$i + 1}]] - $mean}]
        set dt [expr {$tb - $ta}]
        set re [expr {$re + 0.5 * $dt * ($va * cos($w * $ta) + $vb * cos($w * $tb))}]
        set im [expr {$im + 0.5 * $dt * ($va * sin($w * $ta) + $vb * sin($w * $tb))}]
    }
    return [expr {2.0 * hypot($re, $im) / $span}]
}

# ZERO CROSSING
# The first x where ys changes sign from below to above zero, interpolated; the imaginary
# part of an admittance crosses this way at a parallel resonance.
proc measure::rising_root {xs ys} {
    lassign [ascending xs $xs ys $ys 2] xs ys
    set count [llength $xs]
    for {set i 1} {$i < $count} {incr i} {
        set y0 [lindex $ys [expr {$i - 1}]]
        set y1 [lindex $ys $i]
        if {$y0 < 0 && $y1 >= 0} {
            set x0 [lindex $xs [expr {$i - 1}]]
            set x1 [lindex $xs $i]
            return [expr {$x0 - double($y0) * ($x1 - $x0) / ($y1 - $y0)}]
        }
    }
    fail "no rising zero crossing between [lindex $xs 0] and [lindex $xs end]"
}

# REPEATED TIME POINTS
# A transient with event-driven parts (d_cosim, bridges) writes some time points twice.
# Of each run of equal times the last sample is kept; a time that goes backwards fails.
proc measure::drop_repeats {table} {
    if {![dict exists $table time]} {fail "the table has no time column"}
    set times [dict get $table time]
    check_numbers time $times 2
    set keep {}
    set count [llength $times]
    for {set i 0} {$i < $count} {incr i} {
        set t [lindex $times $i]
        if {$i + 1 < $count} {
            set next [lindex $times [expr {$i + 1}]]
            if {$next < $t} {fail "time goes backwards at $next"}
            if {$next == $t} {continue}
        }
        lappend keep $i
    }
    set result [dict create]
    dict for {name values} $table {
        if {[llength $values] != $count} {fail "column $name has [llength $values] values, not $count"}
        dict set result $name [lmap i $keep {lindex $values $i}]
    }
    return $result
}
