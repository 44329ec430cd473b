source [file join [file dirname [info script]] measure.tcl]

namespace eval bench {
    variable root ""
    variable dir ""
    variable header ""
    variable netlist ""
    variable corner ""
    variable vdd 0
    variable temp 27
    variable runs 0
    variable iref 50e-6
    variable acmemo [dict create]
    variable peakmemo [dict create]
    variable session ""
    variable session_lines {}
    variable session_log ""
    variable session_requests 0

    # LEVEL SIMULATED
    # The second-order core unless the bench is started with --order 4.
    variable order 2
    variable levels {narrow_gyre.spice}
    variable core filter_core
    variable select_pins {}
    variable select_lines {}
}

# ENVIRONMENT
# signoff starts a command bench in the project root with SIGNOFF_* set; make sets the same.
proc bench::init {} {
    variable root; variable dir; variable header; variable netlist
    variable corner; variable vdd; variable temp
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_TEMP} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "bench: $name is not set"
        }
    }
    set root [pwd]
    set dir $::env(SIGNOFF_DIR)
    set header $::env(SIGNOFF_HEADER)
    set netlist $::env(SIGNOFF_NETLIST)
    set corner $::env(SIGNOFF_CORNER)
    set vdd $::env(SIGNOFF_VDD)
    set temp $::env(SIGNOFF_TEMP)
    foreach path [list $header $netlist [file join $root spice narrow_gyre.spice]] {
        if {![file readable $path]} {error "bench: cannot read $path"}
    }
    file mkdir $dir
    bench::write_spiceinit
    if {[lsearch -exact $::argv --order] >= 0} {
        bench::set_order [lindex $::argv [expr {[lsearch -exact $::argv --order] + 1}]]
    }
}

# The fourth-order core adds tsel, held low (tank A selected) unless a bench drives it.
proc bench::set_order {order} {
    variable levels; variable core; variable select_pins; variable select_lines; variable root
    switch -- $order {
        2 {
            set levels {narrow_gyre.spice}
            set core filter_core
            set select_pins {}
            set select_lines {}
        }
        4 {
            set levels {narrow_gyre.spice narrow_gyre4.spice}
            set core filter_core4
            set select_pins {tsel}
            set select_lines {"vtsel tss 0 0" "rtsel tss tsel 1k"}
        }
        default {error "bench: no order $order (2 or 4)"}
    }
    foreach level $levels {
        set path [file join $root spice $level]
        if {![file readable $path]} {error "bench: cannot read $path"}
    }
    set bench::order $order
}

proc bench::write_spiceinit {} {
    variable dir
    set osdi [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set lines [list "set num_threads=1" "set ng_nomodcheck" "set norefvalue" "set numdgt=10"]
    foreach model {mosvar psp103 psp103_nqs r3_cmc} {
        set path [file join $osdi $model.osdi]
        if {![file exists $path]} {error "bench: missing $path"}
        lappend lines "osdi $path"
    }
    set out [open [file join $dir .spiceinit] w]
    puts $out [join $lines \n]
    close $out
}

# DECKS
proc bench::deck {name body {logic 0}} {
    variable dir; variable header; variable netlist; variable root
    set path [file join $dir $name.sp]
    set out [open $path w]
    puts $out "* $name"
    puts $out ".include $header"
    puts $out ".include $netlist"
    foreach level $bench::levels {
        puts $out ".include [file join $root spice $level]"
    }
    if {$logic} {
        # ngspice lowercases the d_cosim path and opens it from the run folder, so a copy
        # of the compiled logic sits there under a plain name.
        set vvp [file join $root build rtl test_counter.vvp]
        if {![file exists $vvp]} {error "bench: $vvp is not built (make rtl)"}
        file copy -force $vvp [file join $dir test_counter.vvp]
        puts $out ".include [file join $root spice test_logic.spice]"
        puts $out ".param test_logic_vvp=\"test_counter.vvp\""
    }
    puts $out ".options method=gear reltol=1e-4"
    puts $out $body
    puts $out ".end"
    close $out
    return $path
}

# A run fails on a non-zero exit, on any ngspice error line, or on a missing output file.
proc bench::ngspice {deck args} {
    variable dir; variable runs
    bench::session_close
    set log [file rootname $deck].log
    set old [pwd]
    cd $dir
    set status [catch {exec ngspice -b [file tail $deck] > $log 2>@1} message]
    cd $old
    incr runs
    if {$status} {error "bench: ngspice failed on $deck: $message (see $log)"}
    set in [open $log]
    set text [read $in]
    close $in
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error|fatal|singular matrix|timestep too small|failed!$} $line]} {
            error "bench: ngspice reported '$line' in $log"
        }
    }
    foreach file $args {
        if {![file exists [file join $dir $file]]} {error "bench: $deck wrote no $file"}
    }
    return $text
}

# Code pins are driven through 1 kohm from ideal levels.
proc bench::code_sources {prefix code} {
    variable vdd
    set lines {}
    for {set bit 0} {$bit < 6} {incr bit} {
        set level [expr {(($code >> $bit) & 1) ? $vdd : 0}]
        lappend lines "v${prefix}$bit ${prefix}s$bit 0 $level" "r${prefix}$bit ${prefix}s$bit ${prefix}$bit 1k"
    }
    return [join $lines \n]
}

# Code pins follow a ramping supply through 1 kohm, as a driver on the same supply would.
proc bench::ramp_codes {prefix code} {
    set lines {}
    for {set bit 0} {$bit < 6} {incr bit} {
        set level [expr {(($code >> $bit) & 1) ? "vdd" : "0"}]
        lappend lines "r${prefix}$bit $level ${prefix}$bit 1k"
    }
    return [join $lines \n]
}

# The 50 ohm differential source is held at 290 K, whatever the corner's temperature.
proc bench::source_lines {ac} {
    variable temp
    set dtemp [format %.4f [expr {16.85 - $temp}]]
    return [join [list \
        "vsrc sp sn dc 0 $ac" \
        "rsp sp inp 25 dtemp=$dtemp" \
        "rsn inn sn 25 dtemp=$dtemp" \
        "rgp sp 0 1meg dtemp=$dtemp" \
        "rgn sn 0 1meg dtemp=$dtemp"] \n]
}

# SEEDED NOISE
# A Gaussian sample of rms SIGMA every STEP from START to STOP, linear between samples and
# zero outside, as PWL text for bench::source_lines. Tcl's own generator is seeded, so a
# run draws the same samples on every machine.
proc bench::noise_pwl {sigma step start stop {seed 1}} {
    expr {srand($seed)}
    set pi [expr {acos(-1.0)}]
    set pairs [list "0 0" "[format %.6g $start] 0"]
    set count [expr {int(round(($stop - $start) / $step))}]
    for {set k 1} {$k < $count} {incr k} {
        set value [expr {$sigma * sqrt(-2.0 * log(1.0 - rand())) * cos(2.0 * $pi * rand())}]
        lappend pairs "[format %.6g [expr {$start + $k * $step}]] [format %.4g $value]"
    }
    lappend pairs "[format %.6g $stop] 0"
    set rows {}
    for {set i 0} {$i < [llength $pairs]} {incr i 16} {
        lappend rows [join [lrange $pairs $i [expr {$i + 15}]]]
    }
    return "pwl([join $rows "\n+ "])"
}

proc bench::core_lines {fcode qcode {boost 0} {div 0}} {
    variable core; variable select_pins
    return [join [list \
        "xdut inp inn outp outn iref f0_0 f0_1 f0_2 f0_3 f0_4 f0_5 q_0 q_1 q_2 q_3 q_4 q_5 [concat $select_pins boost_en] div_en div_clk vdd 0 $core" \
        [bench::core_pins $fcode $qcode $boost $div]] \n]
}

# The tank node that the output is taken from: X, or tank B's X in the fourth-order core
proc bench::x_nodes {} {
    return [expr {$bench::order == 4 ? {xbp xbn} : {xp xn}}]
}

# Every pin of the core but its input, with boost_en and div_en driven through 1 kohm
proc bench::core_pins {fcode qcode {boost 0} {div 0}} {
    variable vdd
    set b [expr {$boost ? $vdd : 0}]
    set d [expr {$div ? $vdd : 0}]
    return [bench::pin_lines $fcode $qcode [list \
        "vboost bs 0 $b" "rboost bs boost_en 1k" \
        "vdiven ds 0 $d" "rdiven ds div_en 1k"]]
}

# Supply, reference, mixer and divider loads, then the lines given, then the code pins
proc bench::pin_lines {fcode qcode lines} {
    return [join [list \
        "vdd vdd 0 {vdd}" \
        "iref vdd iref $bench::iref" \
        "cmixp outp 0 20f" \
        "cmixn outn 0 20f" \
        "cdivclk div_clk 0 5f" \
        {*}$bench::select_lines \
        {*}$lines \
        [bench::code_sources f0_ $fcode] \
        [bench::code_sources q_ $qcode]] \n]
}

# TEST MODE ON THE CORE
# filter_core at the f0 code with boost_en and div_en stepped up at t_test, seeded source
# noise, and a transient to t_stop that writes vx (the differential voltage at X) and the
# vectors given. Returns the table.
proc bench::testmode_core {name fcode t_test t_stop {vectors {}}} {
    variable vdd; variable dir
    set core [bench::core_lines $fcode 0]
    set step "pwl(0 0 $t_test 0 [expr {$t_test + 50e-12}] $vdd)"
    regsub {vboost bs 0 \S+} $core "vboost bs 0 $step" core
    regsub {vdiven ds 0 \S+} $core "vdiven ds 0 $step" core
    set save ".save v(xdut.xp) v(xdut.xn)"
    set written "wrdata $name.dat vx"
    if {[llength $vectors]} {
        append save " [join $vectors]"
        append written " [join $vectors]"
    }
    set body [join [list \
        $core \
        [bench::source_lines "trrandom(2 10p 0 200u 0)"] \
        $save \
        ".control" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "tran 5p $t_stop 0 5p" \
        "let vx = v(xdut.xp) - v(xdut.xn)" \
        $written \
        ".endc"] \n]
    bench::ngspice [bench::deck $name $body] $name.dat
    return [measure::drop_repeats [measure::read_table [file join $dir $name.dat]]]
}

# FLAT CORE
# filter_core's own lines as word lists, with vss tied to 0, for decks that reach inside
# the core at the top level.
proc bench::core_words {} {
    variable root; variable core; variable levels
    set level [lindex $levels end]
    set lines [split [read_text [file join $root spice $level]] \n]
    set start [lsearch -regexp $lines "^\\.subckt $core "]
    if {$start < 0} {error "bench: no $core in spice/$level"}
    set result {}
    foreach line [lrange $lines [expr {$start + 1}] end] {
        if {[string match .ends* $line]} {return $result}
        if {[string match {\**} $line] || [string trim $line] eq ""} {continue}
        lappend result [lmap word $line {expr {$word eq "vss" ? "0" : $word}}]
    }
    error "bench: $core has no .ends"
}

# The core's lines with the one line of the given instance passed through the command
proc bench::flat_core {instance command} {
    set lines {}
    set found 0
    foreach words [bench::core_words] {
        if {[lindex $words 0] eq $instance} {
            set words [{*}$command $words]
            incr found
        }
        lappend lines [join $words " "]
    }
    if {$found != 1} {error "bench: expected one $instance line in filter_core, found $found"}
    return $lines
}

# The Q cell reaches X through the zero-volt probes vprobep and vproben.
proc bench::probed_core {} {
    set lines [bench::flat_core xq {apply {{words} {
        if {[lrange $words 1 2] ne {xp xn}} {error "bench: xq in filter_core does not start at xp xn"}
        return [lreplace $words 1 2 qxp qxn]
    }}}]
    lappend lines "vprobep xp qxp 0" "vproben xn qxn 0"
    return [join $lines \n]
}

# WHOLE CIRCUIT
# The tester pins are driven through 50 ohm with 50 ps edges; test rises at t_test,
# or never when t_test is empty.
proc bench::whole_lines {fcode qcode t_test} {
    variable vdd
    variable select_pins; variable select_lines; variable order
    set test [expr {$t_test eq "" ? "vtest ts 0 0" : "vtest ts 0 pwl(0 0 $t_test 0 [expr {$t_test + 50e-12}] $vdd)"}]
    set top [expr {$order == 4 ? "narrow_gyre4" : "narrow_gyre"}]
    return [join [list \
        "xdut inp inn outp outn iref f0_0 f0_1 f0_2 f0_3 f0_4 f0_5 q_0 q_1 q_2 q_3 q_4 q_5 [concat $select_pins test] tclk rst_n count0 count1 count2 count3 count4 count5 count6 count7 done vdd 0 $top" \
        {*}$select_lines \
        "vdd vdd 0 {vdd}" \
        "iref vdd iref $bench::iref" \
        "cmixp outp 0 20f" \
        "cmixn outn 0 20f" \
        "vtclk tcs 0 pulse(0 $vdd 2n 50p 50p 4.95n 10n)" "rtclk tcs tclk 50" \
        $test "rtest ts test 50" \
        "vrst rs 0 pwl(0 0 5n 0 5.05n $vdd)" "rrst rs rst_n 50" \
        [bench::code_sources f0_ $fcode] \
        [bench::code_sources q_ $qcode]] \n]
}

# Logic outputs read as bits at the last time point of a transient table.
proc bench::count_value {table} {
    variable vdd
    set count 0
    for {set bit 0} {$bit < 8} {incr bit} {
        if {[lindex [dict get $table "v(count$bit)"] end] > $vdd / 2} {incr count [expr {1 << $bit}]}
    }
    return $count
}

# CONTROL BLOCKS
# wrdata writes one scale column and names every column.
proc bench::control {commands} {
    return [join [list ".control" "set wr_singlescale" "set wr_vecnames" {*}$commands ".endc"] \n]
}

# Runs the netlist lines with the commands given, then wrdata of the vectors into
# NAME.dat, and returns its table.
proc bench::run_table {name lines commands vectors {logic 0}} {
    variable dir
    set body [join [list {*}$lines [bench::control [list {*}$commands "wrdata $name.dat [join $vectors { }]"]]] \n]
    bench::ngspice [bench::deck $name $body $logic] $name.dat
    return [measure::read_table [file join $dir $name.dat]]
}

# SMALL-SIGNAL DECKS
# The core at the given codes, driven by the source with an AC amplitude of 1, and the
# control lines given.
proc bench::small_signal_body {fcode qcode lines} {
    return [join [list \
        [bench::core_lines $fcode $qcode] \
        [bench::source_lines "ac 1"] \
        [bench::control $lines]] \n]
}

# AC SESSION
# Setting up the extracted core takes most of a short AC run, so every AC sweep of a bench
# goes to one interactive ngspice that holds the core with its code pins on sources, and
# each code pair is set with alter. Each sweep's plot is destroyed once it is written,
# because ngspice keeps every plot, and the fourth-order range ran out of memory at about
# 150 sweeps. Its output goes to ac_session.log and is checked as
# a batch run's log is.
# A bench may add netlist lines (sources with no AC drive, say) in bench::session_lines
# before its first sweep.
proc bench::session {} {
    variable session; variable session_log; variable dir; variable session_lines
    if {$session ne ""} {return $session}
    set body [join [list \
        [bench::core_lines 0 0] \
        [bench::source_lines "ac 1"] \
        {*}$session_lines \
        {*}[bench::op_seed] \
        [bench::control {}]] \n]
    set deck [bench::deck ac_session $body]
    set session_log [open [file join $dir ac_session.log] w]
    set old [pwd]
    cd $dir
    set session [open |[list ngspice -i [file tail $deck] 2>@1] r+]
    cd $old
    fconfigure $session -buffering line -translation lf
    trace add execution exit enter bench::session_close
    bench::session_do {"set noaskquit"}
    return $session
}

# OPERATING POINT SEED
# ngspice solves each sweep's operating point from its own starting guesses, where direct
# Newton fails on the whole core and gmin stepping takes about 400 iterations. Started
# from a solved operating point it takes 5 to 40. So the session's deck holds a .nodeset
# of every circuit node but the code-following ones below at the middle codes, from one
# batch run at the same corner. A nodeset only starts the iteration: ngspice lets the
# nodes go before the solution converges, so each code's operating point is its own (the
# one at codes 0 and 0 from the seed of codes 32 and 32 read 18 uV from the unseeded one
# at X, inside reltol).
proc bench::op_seed {} {
    variable dir
    set body [join [list \
        [bench::core_lines 32 32] \
        [bench::source_lines "ac 1"] \
        ".control" "op" "print all > op_seed.txt" ".endc"] \n]
    bench::ngspice [bench::deck op_seed $body] op_seed.txt
    set lines {}
    foreach line [split [measure::read_text [file join $dir op_seed.txt] bench] \n] {
        if {[string trim $line] eq ""} continue
        if {![regexp {^\s*(\S+) = (\S+)\s*$} $line -> name value] || ![string is double -strict $value]} {
            error "bench: unparsed line '$line' in [file join $dir op_seed.txt]"
        }
        # Device-internal nodes and branch currents carry a '#'. The code pins, their
        # sources and the DAC nodes that follow a code bit (a leg's node, an inverted bit)
        # get no hint: a hint holds a node at the seed's code through the first iterations,
        # and at ss_cold the direct iteration then failed at codes next to the seed's and
        # gmin stepping took over (356 iterations); without those hints it took 24.
        if {[string first # $name] >= 0} continue
        if {[regexp {(^|\.)(f0_s?[0-5]|q_s?[0-5]|[ab][0-5]|q[0-5]n)$} $name]} continue
        lappend lines ".nodeset v($name)=$value"
    }
    if {[llength $lines] < 10} {error "bench: the operating point seed holds [llength $lines] nodes"}
    return $lines
}

# A batch run closes the session first, so a bench never holds more than one ngspice, and
# the bench waits for the session at its exit, so ngspice's time is counted as its own.
proc bench::session_close {args} {
    variable session; variable session_log
    if {$session eq ""} {return}
    catch {
        puts $session quit
        while {[gets $session line] >= 0} {puts $session_log $line}
    }
    catch {close $session}
    close $session_log
    set session ""
}

# Sends the commands and reads up to the echo that follows them.
# Started from the seed, the direct Newton iteration can meet a singular matrix (the mid
# node of two series rppd resistors in the Q cell, once at f0 code 9 of range at tt), and
# ngspice then goes on to gmin stepping. That warning passes only when a stepping method
# reports its completion before the request ends; otherwise it fails the bench.
proc bench::session_do {commands} {
    variable session; variable session_log; variable session_requests; variable dir
    set marker "@@done[incr session_requests]"
    foreach command [list {*}$commands "echo $marker"] {puts $session $command}
    set singular ""
    while {[gets $session line] >= 0} {
        puts $session_log $line
        regsub {^ngspice \d+ -> } $line {} text
        if {$text eq $marker} {
            flush $session_log
            if {$singular ne ""} {
                error "bench: ngspice reported '$singular' in [file join $dir ac_session.log] and no stepping method completed after it"
            }
            return
        }
        if {[regexp {^Warning: singular matrix:} $text]} {
            set singular $text
            continue
        }
        if {[regexp -nocase {^Note: .*stepping completed} $text]} {
            set singular ""
            continue
        }
        if {[regexp -nocase {^\s*error|fatal|singular matrix|timestep too small|failed!$|no such command} $text]} {
            flush $session_log
            error "bench: ngspice reported '$text' in [file join $dir ac_session.log]"
        }
    }
    flush $session_log
    error "bench: the AC session ended early (see [file join $dir ac_session.log])"
}

# Sets the code pins as bench::code_sources drives them.
proc bench::session_codes {fcode qcode} {
    variable vdd
    set commands {}
    foreach prefix {f0_ q_} code [list $fcode $qcode] {
        for {set bit 0} {$bit < 6} {incr bit} {
            lappend commands "alter v${prefix}$bit dc = [expr {(($code >> $bit) & 1) ? $vdd : 0}]"
        }
    }
    return $commands
}

# One AC run at the codes: the commands BEFORE (alter lines), "ac SWEEP", then the let
# lines of LETS (name expression ...), written to NAME.dat; returns its table.
proc bench::session_run {fcode qcode name sweep lets {before {}}} {
    variable dir; variable runs
    bench::session
    set commands [list {*}[bench::session_codes $fcode $qcode] {*}$before "ac $sweep"]
    foreach {vector expression} $lets {lappend commands "let $vector = $expression"}
    lappend commands "wrdata $name.dat [join [dict keys $lets]]" "destroy all"
    bench::session_do $commands
    incr runs
    return [measure::read_table [file join $dir $name.dat]]
}

# One sweep at the codes, written to NAME.dat and returned as frequency, re, im and mag.
proc bench::session_sweep {fcode qcode name sweep} {
    variable dir
    set table [bench::session_run $fcode $qcode $name $sweep \
        {hr "real(v(outp)-v(outn))" hi "imag(v(outp)-v(outn))"}]
    set re [dict get $table hr]
    set im [dict get $table hi]
    return [dict create freq [dict get $table frequency] re $re im $im \
        mag [lmap r $re i $im {expr {hypot($r, $i)}}]]
}

# AC RESPONSE
# Returns frequency, real and imaginary parts of the source-to-mixer-gate gain, 2000
# points a decade from 0.8 to 6 GHz.
proc bench::ac {fcode qcode} {
    variable acmemo
    set key $fcode,$qcode
    if {![dict exists $acmemo $key]} {
        dict set acmemo $key [bench::session_sweep $fcode $qcode ac_f${fcode}_q$qcode "dec 2000 0.8e9 6e9"]
    }
    return [dict get $acmemo $key]
}

# PEAK RESPONSE
# f0, Q and the growing flag read only the points around the peak, so a sweep at 100
# points a decade finds the peak and its half-power points, and the band from one coarse
# point beyond each of them is swept again on the full sweep's own grid. The figures
# come from exactly the points that the full sweep has there. Elsewhere the coarse points
# stand in.
# Where a neighbouring code pair has been swept, its band widened by the largest f0 step
# of one code (or a little for a Q code) is swept on the same grid first, and stands alone
# when it holds the peak and runs one coarse step past both half-power points, as the
# coarse sweep's band would. The band-pass has one resonance, which the neighbour's coarse
# sweep showed.
proc bench::peak_ac {fcode qcode} {
    variable acmemo; variable peakmemo
    set key $fcode,$qcode
    if {[dict exists $acmemo $key]} {return [dict get $acmemo $key]}
    if {[dict exists $peakmemo $key]} {return [dict get $peakmemo $key]}
    set coarse_step [expr {10.0 ** 0.01}]
    foreach {df dq widen} {-1 0 1.12 1 0 1.12 0 -1 1.05 0 1 1.05} {
        set near [expr {$fcode + $df}],[expr {$qcode + $dq}]
        if {![dict exists $peakmemo $near]} {continue}
        set r [dict get $peakmemo $near]
        lassign [measure::band_edges [dict get $r freq] [dict get $r mag]] low high
        set window [bench::grid_sweep $fcode $qcode ac_f${fcode}_q${qcode}_near \
            [expr {$low / $widen / $coarse_step}] [expr {$high * $widen * $coarse_step}]]
        if {[measure::band_inside [dict get $window freq] [dict get $window mag] $coarse_step]} {
            dict set peakmemo $key $window
            return $window
        }
        break
    }
    set coarse [bench::session_sweep $fcode $qcode ac_f${fcode}_q${qcode}_coarse "dec 100 0.8e9 6e9"]
    lassign [measure::fine_band [dict get $coarse freq] [dict get $coarse mag]] low high
    set fine [bench::grid_sweep $fcode $qcode ac_f${fcode}_q${qcode}_fine $low $high]
    set result [measure::merge_sweeps $coarse $fine]
    dict set peakmemo $key $result
    return $result
}

# A sweep from low to high on the grid of the full sweep, 2000 points a decade from 0.8 GHz,
# held inside its 1751 points
proc bench::grid_sweep {fcode qcode name low high} {
    set first [expr {max(0, int(floor(2000 * log10($low / 0.8e9) + 1e-6)))}]
    set last [expr {min(1750, int(ceil(2000 * log10($high / 0.8e9) - 1e-6)))}]
    set start [expr {0.8e9 * 10.0 ** ($first / 2000.0)}]
    set stop [expr {0.8e9 * 10.0 ** (($last + 0.5) / 2000.0)}]
    return [bench::session_sweep $fcode $qcode $name [format "dec 2000 %.17g %.17g" $start $stop]]
}

# f0, Q and the growing-pole flag of one code pair.
proc bench::response {fcode qcode} {
    set r [bench::peak_ac $fcode $qcode]
    set freq [dict get $r freq]
    set mag [dict get $r mag]
    lassign [measure::peak $freq $mag] f0 peak
    set q [measure::q $freq $mag]
    set growing [measure::growing $freq [dict get $r re] [dict get $r im]]
    return [dict create f0 $f0 q $q peak $peak growing $growing]
}

# The time after START from which every listed node of a transient table stays within
# 2% of its final value
proc bench::settle_time {table nodes start} {
    set times [dict get $table time]
    set settle 0
    foreach node $nodes {
        set values [dict get $table "v($node)"]
        set final [lindex $values end]
        set last 0
        foreach t $times v $values {
            if {abs($v - $final) > 0.02 * abs($final)} {set last $t}
        }
        set settle [expr {max($settle, $last - $start)}]
    }
    return $settle
}

proc bench::figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

proc bench::note {text} {
    puts "# $text"
}

# VIEWS AS SIMULATED
# A drawn cell comes into the netlist extracted, under a title line that says so, so the
# benches' notes name the view from the netlist they simulated.
proc bench::views {} {
    variable netlist
    set drawn [regexp -all -inline -line {^\* (\S+), extracted by Magic} [read_text $netlist]]
    set cells [lmap {line cell} $drawn {set cell}]
    if {$cells eq ""} {return "schematic"}
    return "[join $cells { and }] extracted (capacitance only), other blocks schematic"
}

# Continuation lines are folded into the line they continue.
proc bench::read_text {path} {
    return [string map [list "\n+" " "] [measure::read_text $path bench]]
}

proc bench::subckt_lines {text name} {
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {$words eq ""} {continue}
        if {[lindex $words 0] eq ".subckt"} {set inside [expr {[lindex $words 1] eq $name}]}
        if {$inside && [llength $words]} {lappend lines $words}
        if {$inside && [lindex $words 0] eq ".ends"} {break}
    }
    if {$lines eq ""} {error "bench: no subcircuit $name"}
    return $lines
}

# DEVICES AS SIMULATED
# The simulated netlist holds either the schematic or the extracted cell. An extracted
# device is matched to its schematic device by model, gate and the pair of source and
# drain nets; dummies, whose terminals share one net, match nothing. Returns the paths of
# the simulated devices' model instances (xres.x3.nsg13_lv_nmos) that stand for the
# schematic device instance.device.
proc bench::simulated_devices {path} {
    variable root; variable netlist; variable levels
    lassign [split [string tolower $path] .] instance device
    set top [subckt_lines [read_text [file join $root spice [lindex $levels end]]] $bench::core]
    set call [lsearch -inline -index 0 $top $instance]
    if {$call eq ""} {error "bench: no instance $instance in $bench::core"}
    set cell [lindex $call end]
    set schematic [subckt_lines [read_text [file join $root build netlist $cell.spice]] $cell]
    set line [lsearch -inline -index 0 $schematic $device]
    if {$line eq ""} {error "bench: no device $device in $cell"}
    lassign $line - drain gate source - model
    set ends [lsort [list $drain $source]]
    set names {}
    foreach words [subckt_lines [read_text $netlist] $cell] {
        if {![string match x* [lindex $words 0]] || [lindex $words 5] ne $model} {continue}
        lassign $words name d g s
        if {$g eq $gate && [lsort [list $d $s]] eq $ends} {lappend names $instance.$name.n$model}
    }
    if {$names eq ""} {error "bench: no simulated device of $cell stands for $device"}
    return $names
}

# SUPPLY CURRENT BY BLOCK
# filter_core's lines are placed at the top level with a zero-volt ammeter in each
# block's vdd pin. The currents are averaged over the last 100 ns of a 600 ns transient
# in filter mode, since a failed operating point would pass silently into a transient.
# The reference current iref comes from the bench and is not counted.
proc bench::block_currents {fcode qcode} {
    set lines {}
    set blocks {}
    foreach words [bench::core_words] {
        set model [lsearch -glob $words sg13_*]
        if {[string match x* [lindex $words 0]] && $model > 0} {
            # A kit device placed in the core itself (a tie) gets its own ammeter on
            # every terminal at vdd.
            set name [lindex $words 0]
            set nodes [lrange $words 1 [expr {$model - 1}]]
            if {"vdd" in $nodes} {
                set nodes [lmap node $nodes {expr {$node eq "vdd" ? "vdd_$name" : $node}}]
                set words [list $name {*}$nodes {*}[lrange $words $model end]]
                lappend lines "vm_$name vdd vdd_$name 0"
                lappend blocks $name
            }
        } elseif {[string match x* [lindex $words 0]]} {
            set name [lindex $words 0]
            set position [expr {[llength $words] - 3}]
            if {[lindex $words $position] ne "vdd"} {error "bench: $name has no vdd before vss"}
            set words [lreplace $words $position $position vdd_$name]
            lappend lines "vm_$name vdd vdd_$name 0"
            lappend blocks $name
        }
        lappend lines [join $words " "]
    }
    set vectors [lmap block $blocks {string cat "i(vm_" $block ")"}]
    set table [bench::run_table current_f${fcode}_q$qcode [list \
        {*}$lines \
        [bench::pin_lines $fcode $qcode {"vboost boost_en 0 0" "vdiven div_en 0 0" "rsp inp 0 25" "rsn inn 0 25"}]] \
        {"tran 1n 600n 0 1n"} $vectors]
    set time [dict get $table time]
    set result {}
    foreach block $blocks vector $vectors {
        lappend result [string range $block 1 end] [expr {abs([measure::time_mean $time [dict get $table $vector] 500e-9 600e-9])}]
    }
    return $result
}

# G1 / gX
# filter_core's own lines are placed at the top level with the Q cell reaching X through
# the probes, and a differential AC current is injected at X. Where the imaginary part of
# the admittance at X crosses zero, the probes give -G1 and the rest of the real part is
# gX, the loss of everything else at X. Returns G1 / gX, G1, gX, the crossing frequency
# and the Q cell's capacitance at X.
proc bench::g1_over_gx {name fcode qcode boost points} {
    set b [expr {$boost ? "{vdd}" : "0"}]
    set table [bench::run_table $name [list \
        [bench::probed_core] \
        [bench::pin_lines $fcode $qcode [list \
            "vboost boost_en 0 $b" "rdiven div_en 0 1k" \
            "rsp inp 0 25" "rsn inn 0 25" \
            "iinjp 0 xp dc 0 ac 1u" "iinjn 0 xn dc 0 ac 1u 180"]]] [list \
        "ac dec $points 0.8e9 6e9" \
        "let vd = v(xp) - v(xn)" \
        "let yt = 2e-6 / vd" \
        "let yq = (i(vprobep) - i(vproben)) / vd" \
        "let yreal = real(yt)" "let yimag = imag(yt)" "let qreal = real(yq)" "let qimag = imag(yq)"] \
        {yreal yimag qreal qimag}]
    set freq [dict get $table frequency]
    set f [measure::rising_root $freq [dict get $table yimag]]
    set gq [measure::lookup $freq [dict get $table qreal] $f]
    set gt [measure::lookup $freq [dict get $table yreal] $f]
    if {!($gq < 0)} {error "bench: the Q cell shows no negative conductance at X ($gq S)"}
    set gx [expr {$gt - $gq}]
    set cq [expr {[measure::lookup $freq [dict get $table qimag] $f] / (2 * 3.141592653589793 * $f)}]
    return [list [expr {-$gq / $gx}] [expr {-$gq}] $gx $f $cq]
}
