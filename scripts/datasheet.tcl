# Writes doc/datasheet.md and its plots from a signoff run folder, and from the
# fourth-order version's run folder and configuration where they are given.
#
# Usage: tclsh scripts/datasheet.tcl RUN_DIR LIMITS TEMPLATE OUTPUT PLOT_DIR [RUN4_DIR CONFIG4]

package require csv
source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval datasheet {
    variable corners {tt ss_hot ss_cold ff_cold}
}

proc datasheet::fail {message} {
    error "datasheet: $message"
}

proc datasheet::read_text {path} {
    return [measure::read_text $path datasheet]
}

proc datasheet::is_number {text} {
    return [expr {[string is double -strict $text] && ![string match -nocase *nan* $text]
                  && ![string match -nocase *inf* $text]}]
}

# BENCH OUTPUT
# A command bench prints "# note" lines and "name = number" lines and nothing else, so any
# other line means the run broke off or printed an error.
proc datasheet::read_figures {path} {
    set figures [dict create]
    set count 0
    foreach line [split [read_text $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)$} $line -> name value]} {
            fail "unparsed line '$line' in $path"
        }
        if {![is_number $value]} {fail "$name is not a number ('$value') in $path"}
        if {[dict exists $figures $name]} {fail "$name is printed twice in $path"}
        dict set figures $name $value
        incr count
    }
    if {$count == 0} {fail "no figure in $path"}
    return $figures
}

proc datasheet::bench_figures {run bench corner} {
    return [read_figures [file join $run spec $bench $corner command.log]]
}

proc datasheet::figure {figures name path} {
    if {![dict exists $figures $name]} {fail "$name is missing from $path"}
    return [dict get $figures $name]
}

# Every NN of the figures code_NN_SUFFIX, in ascending order.
proc datasheet::codes {figures suffix} {
    set codes {}
    foreach name [dict keys $figures] {
        if {[regexp "^code_(\\d\\d)_$suffix\$" $name -> code]} {lappend codes [scan $code %d]}
    }
    return [lsort -integer $codes]
}

# LIMITS
# The [[spec]] tables of the limits file, as a list of dicts in file order.
proc datasheet::read_limits {path} {
    set rows {}
    set inside 0
    foreach line [split [read_text $path] \n] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {$inside} {lappend rows $row}
            set inside [expr {$line eq {[[spec]]}}]
            set row [dict create]
            continue
        }
        if {!$inside || ![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} continue
        set value [string trim $value]
        if {[string index $value 0] eq "\""} {set value [string trim $value \"]}
        dict set row $key $value
    }
    if {$inside} {lappend rows $row}
    if {[llength $rows] == 0} {fail "no \[\[spec\]\] row in $path"}
    foreach row $rows {
        foreach key {name figure} {
            if {![dict exists $row $key]} {fail "a row of $path has no $key"}
        }
    }
    return $rows
}

proc datasheet::limit_text {row} {
    set unit [expr {[dict exists $row unit] ? " [dict get $row unit]" : ""}]
    set parts {}
    if {[dict exists $row min]} {lappend parts "at least [dict get $row min]$unit"}
    if {[dict exists $row max]} {lappend parts "at most [dict get $row max]$unit"}
    return [join $parts ", "]
}

proc datasheet::meets {row value} {
    if {[dict exists $row min] && $value < [dict get $row min]} {return 0}
    if {[dict exists $row max] && $value > [dict get $row max]} {return 0}
    return 1
}

# VALUES
# signoff's values.csv: row, where, value, unit, netlist.
proc datasheet::read_values {path} {
    set lines [split [string trim [read_text $path]] \n]
    if {[string trim [lindex $lines 0]] ne "row,where,value,unit,netlist"} {
        fail "unexpected header in $path"
    }
    set values {}
    foreach line [lrange $lines 1 end] {
        # signoff quotes a field that holds a comma (a statistic's "where").
        if {[catch {csv::split [string trim $line]} fields] || [llength $fields] != 5} {
            fail "unparsed line '$line' in $path"
        }
        lassign $fields row where value unit netlist
        if {![is_number $value]} {fail "row $row at $where is not a number in $path"}
        lappend values [dict create row $row where $where value $value unit $unit netlist $netlist]
    }
    if {[llength $values] == 0} {fail "no value in $path"}
    return $values
}

# signoff labels a row schematic while any cell is, so the benches' own note on the views
# they simulated (drawn cells extracted, the rest schematic) takes its place.
proc datasheet::simulated_views {run values} {
    set log [file join $run spec centre tt command.log]
    if {![regexp -line {^# (.+?), corner tt,} [read_text $log] -> views]} {fail "no views note in $log"}
    return [lmap value $values {
        if {[dict get $value netlist] eq "schematic"} {dict set value netlist $views}
        set value
    }]
}

# The netlists (schematic, extracted) behind a row, as signoff labelled them.
proc datasheet::netlist_of {values name} {
    set netlists {}
    foreach value $values {
        if {[dict get $value row] eq $name && [lsearch -exact $netlists [dict get $value netlist]] < 0} {
            lappend netlists [dict get $value netlist]
        }
    }
    if {[llength $netlists] == 0} {fail "row $name has no value"}
    return [join $netlists ", "]
}

proc datasheet::fmt {value {digits 3}} {
    if {$value == 0} {return 0}
    set magnitude [expr {int(floor(log10(abs($value))))}]
    set places [expr {max(0, $digits - 1 - $magnitude)}]
    return [format "%.${places}f" $value]
}

# TABLES

# What a row's figure comes from. signoff labels every row by the netlist of the cells, so
# the model's, the logic's and the flow's figures are named here by their bench.
proc datasheet::source {row netlists} {
    switch -glob -- [dict get $row figure] {
        model.* {return "model, from block runs of the [join $netlists { and }] netlist"}
        logic.* {return "RTL simulation in Icarus"}
        flow.*  {return "routed layout, slow and fast Liberty"}
        default {return [join $netlists ", "]}
    }
}

proc datasheet::results_table {limits values} {
    variable corners
    set lines [list "| Row | Limit | [join $corners { | }] | Samples | Source | Status |" \
                    "|---|---|[string repeat ---| [llength $corners]]---|---|---|"]
    foreach row $limits {
        set name [dict get $row name]
        set cells [dict create]
        set samples {}
        set statistics {}
        set netlists {}
        set status met
        foreach value $values {
            if {[dict get $value row] ne $name} continue
            set where [dict get $value where]
            set v [dict get $value value]
            if {[lsearch -exact $netlists [dict get $value netlist]] < 0} {
                lappend netlists [dict get $value netlist]
            }
            if {![meets $row $v]} {set status missed}
            if {[lsearch -exact $corners $where] >= 0} {
                dict set cells $where [fmt $v]
            } elseif {[regexp {^\S+, (.+ of \d+ samples)$} $where -> statistic]} {
                # A statistic row (sigma/mean) is one figure over the samples.
                lappend statistics "$statistic: [fmt $v]"
            } else {
                lappend samples $v
            }
        }
        if {[llength $netlists] == 0} {
            set status "not run"
        }
        if {[dict exists $row stretch] && [dict get $row stretch] eq "true"} {
            set status "$status (stretch, gates nothing)"
        }
        set columns [list $name [limit_text $row]]
        foreach corner $corners {
            if {[dict exists $cells $corner]} {
                lappend columns [dict get $cells $corner]
            } else {
                lappend columns ""
            }
        }
        if {[llength $samples] > 0} {
            set worst [lindex [lsort -real $samples] [expr {[dict exists $row min] ? 0 : "end"}]]
            lappend columns "worst of [llength $samples]: [fmt $worst]"
        } elseif {[llength $statistics] > 0} {
            lappend columns [join $statistics "; "]
        } else {
            lappend columns ""
        }
        if {[llength $netlists] == 0} {
            lappend columns "" $status
        } else {
            lappend columns [source $row $netlists] $status
        }
        lappend lines "| [join $columns { | }] |"
    }
    return [join $lines \n]
}

proc datasheet::f0_table {run {corners ""}} {
    if {$corners eq ""} {set corners $datasheet::corners}
    set columns {}
    foreach corner $corners {
        set path [file join $run spec range $corner command.log]
        set figures [read_figures $path]
        set codes [codes $figures f0_ghz]
        if {[llength $codes] != 64} {fail "$path has [llength $codes] f0 codes, not 64"}
        dict set columns $corner $figures
    }
    set lines [list "| f0 code | [join [lmap c $corners {string cat $c { (GHz)}}] { | }] |" \
                    "|---|[string repeat ---| [llength $corners]]"]
    for {set code 0} {$code < 64} {incr code} {
        set cells [list $code]
        foreach corner $corners {
            lappend cells [format %.3f [dict get $columns $corner [format code_%02d_f0_ghz $code]]]
        }
        lappend lines "| [join $cells { | }] |"
    }
    return [join $lines \n]
}

proc datasheet::q_table {run} {
    variable corners
    set header "| Q code |"
    set rule "|---|"
    set columns {}
    foreach corner $corners {
        set path [file join $run spec qtune $corner command.log]
        set figures [read_figures $path]
        set fcode [figure $figures f0_code $path]
        append header " Q at $corner (f0 code [format %.0f $fcode]) |"
        append rule "---|"
        dict set columns $corner $figures
    }
    set lines [list $header $rule]
    for {set code 0} {$code < 64} {incr code} {
        set cells [list $code]
        foreach corner $corners {
            set figures [dict get $columns $corner]
            set key [format code_%02d $code]
            if {[dict exists $figures ${key}_q]} {
                lappend cells [format %.2f [dict get $figures ${key}_q]]
            } elseif {[dict exists $figures ${key}_growing]} {
                lappend cells grows
            } else {
                fail "Q code $code is missing at $corner"
            }
        }
        lappend lines "| [join $cells { | }] |"
    }
    return [join $lines \n]
}

proc datasheet::count_table {run} {
    variable corners
    set lines [list "| Corner | f0 code | Q code (filter mode) | Filter-mode f0 (GHz) | Oscillation (GHz) | Expected count | Read count | Error ratio |" \
                    "|---|---|---|---|---|---|---|---|"]
    foreach corner $corners {
        set path [file join $run spec testmode $corner command.log]
        set figures [read_figures $path]
        set centre [read_figures [file join $run spec centre $corner command.log]]
        set cells [list $corner [format %.0f [dict get $centre f0_code]] [format %.0f [dict get $centre q_code]]]
        foreach name {f0_filter_ghz f_osc_ghz} {lappend cells [format %.3f [figure $figures $name $path]]}
        lappend cells [format %.1f [figure $figures expected_count $path]]
        lappend cells [format %.0f [figure $figures count $path]]
        lappend cells [format %.2f [figure $figures count_error_ratio $path]]
        lappend lines "| [join $cells { | }] |"
    }
    return [join $lines \n]
}

# Both tanks of the fourth-order version at typical, from the one transient that counts
# tank A and then tank B.
proc datasheet::count4_table {run config} {
    if {![regexp -line {^name = "testmode"$} [read_text $config]]} {
        return "No count is given: the counting bench of both tanks is not in the sign-off configuration yet (its rows stand in `signoff/pending`)."
    }
    set path [file join $run spec testmode tt command.log]
    set figures [read_figures $path]
    set lines [list "| Tank | Filter-mode f0 (GHz) | Oscillation (GHz) | Start (ns) | Expected count | Read count | Error ratio |" \
                    "|---|---|---|---|---|---|---|"]
    foreach tank {a b} {
        set cells [list [string toupper $tank]]
        lappend cells [format %.3f [figure $figures f0_filter_ghz $path]]
        lappend cells [format %.3f [figure $figures f_osc_${tank}_ghz $path]]
        lappend cells [format %.1f [figure $figures start_${tank}_ns $path]]
        lappend cells [format %.1f [figure $figures expected_count $path]]
        lappend cells [format %.0f [figure $figures count_$tank $path]]
        lappend cells [format %.2f [figure $figures count_error_ratio_$tank $path]]
        lappend lines "| [join $cells { | }] |"
    }
    return [join $lines \n]
}

# The bench prints the transistors' figures under schematic_*, whatever netlist they ran on,
# so the labels take the netlist from signoff's values.
proc datasheet::model_table {run netlist} {
    variable corners
    set names [string map [list @ $netlist] {
        schematic_f0_ghz "f0, @ (GHz)" model_f0_ghz "f0, model (GHz)"
        f0_error_pct "f0 error (%)" schematic_q "Q, @" model_q "Q, model"
        schematic_gain_db "Gain, @ (dB)" model_gain_db "Gain, model (dB)"
        schematic_nf_db "NF, @ (dB)" model_nf_db "NF, model (dB)"
        p1db_dbm "Input 1 dB compression, model (dBm)"
    }]
    set lines [list "| Figure | [join $corners { | }] |" "|---|[string repeat ---| [llength $corners]]"]
    set columns {}
    foreach corner $corners {
        dict set columns $corner [bench_figures $run model $corner]
    }
    foreach {name label} $names {
        set cells [list $label]
        foreach corner $corners {
            set path [file join $run spec model $corner command.log]
            lappend cells [fmt [figure [dict get $columns $corner] $name $path] 4]
        }
        lappend lines "| [join $cells { | }] |"
    }
    return [join $lines \n]
}

# PLOTS
# gnuplot's pngcairo terminal, small images.

proc datasheet::gnuplot {script} {
    if {[auto_execok gnuplot] eq ""} {fail "gnuplot is not installed (Debian package gnuplot-nox)"}
    if {[catch {exec gnuplot << $script} message]} {fail "gnuplot failed: $message"}
}

proc datasheet::ac_plot {run work png netlist} {
    set dir [file join $run spec qtune tt]
    set figures [read_figures [file join $dir command.log]]
    set fcode [format %.0f [dict get $figures f0_code]]
    set plots {}
    foreach target {4 6 8 10 12} {
        set best ""
        foreach code [codes $figures q] {
            set error [expr {abs([dict get $figures [format code_%02d_q $code]] - $target)}]
            if {$best eq "" || $error < [lindex $best 1]} {set best [list $code $error]}
        }
        set code [lindex $best 0]
        if {[lsearch -exact [lmap p $plots {lindex $p 0}] $code] >= 0} continue
        set table [measure::read_table [file join $dir ac_f${fcode}_q$code.dat]]
        set data [file join $work ac_q$code.txt]
        set out [open $data w]
        foreach f [dict get $table frequency] re [dict get $table hr] im [dict get $table hi] {
            if {$f < 1.5e9 || $f > 3.5e9} continue
            puts $out "[expr {$f / 1e9}] [expr {20.0 * log10(hypot($re, $im))}]"
        }
        close $out
        set q [format %.1f [dict get $figures [format code_%02d_q $code]]]
        lappend plots [list $code "'$data' with lines lw 2 title 'Q code $code (Q $q)'"]
    }
    gnuplot [join [list \
        "set terminal pngcairo size 600,360 font 'sans,9' noenhanced" \
        "set output '$png'" \
        "set xlabel 'Frequency (GHz)'" \
        "set ylabel 'Gain, source EMF to mixer gates (dB)'" \
        "set title 'AC response at f0 code $fcode, tt ($netlist)'" \
        "set grid" \
        "set key top right" \
        "plot [join [lmap p $plots {lindex $p 1}] {, }]"] \n]
}

# The AC response of both versions at their centre codes at tt (Q near 8), from the
# centre benches' own AC runs.
proc datasheet::pair_plot {run run4 work png} {
    set plots {}
    foreach {label dir} [list "second order" $run "fourth order" $run4] {
        set figures [bench_figures $dir centre tt]
        set fcode [format %.0f [dict get $figures f0_code]]
        set qcode [format %.0f [dict get $figures q_code]]
        set table [measure::read_table [file join $dir spec centre tt ac_f${fcode}_q$qcode.dat]]
        set data [file join $work pair_[string map {" " _} $label].txt]
        set out [open $data w]
        foreach f [dict get $table frequency] re [dict get $table hr] im [dict get $table hi] {
            if {$f < 1.5e9 || $f > 3.5e9} continue
            puts $out "[expr {$f / 1e9}] [expr {20.0 * log10(hypot($re, $im))}]"
        }
        close $out
        lappend plots "'$data' with lines lw 2 title '$label, f0 code $fcode, Q code $qcode (Q [format %.1f [dict get $figures q]])'"
    }
    gnuplot [join [list \
        "set terminal pngcairo size 600,360 font 'sans,9' noenhanced" \
        "set output '$png'" \
        "set xlabel 'Frequency (GHz)'" \
        "set ylabel 'Gain, source EMF to mixer gates (dB)'" \
        "set title 'Second- and fourth-order versions at Q near 8, tt'" \
        "set grid" \
        "set key bottom center" \
        "plot [join $plots {, }]"] \n]
}

proc datasheet::nf_plot {run work png netlist} {
    variable corners
    set plots {}
    foreach corner $corners {
        set figures [bench_figures $run centre $corner]
        set points {}
        foreach name [dict keys $figures] {
            if {[regexp {^nf_(\d+)_mhz_db$} $name -> mhz]} {lappend points [list $mhz [dict get $figures $name]]}
        }
        if {[llength $points] < 2} {fail "centre at $corner has no noise over the band"}
        set data [file join $work nf_$corner.txt]
        set out [open $data w]
        foreach point [lsort -integer -index 0 $points] {
            puts $out "[expr {[lindex $point 0] / 1e3}] [lindex $point 1]"
        }
        close $out
        lappend plots "'$data' with linespoints lw 2 title '$corner'"
    }
    gnuplot [join [list \
        "set terminal pngcairo size 600,360 font 'sans,9' noenhanced" \
        "set output '$png'" \
        "set xlabel 'Frequency (GHz)'" \
        "set ylabel 'Noise figure (dB)'" \
        "set title 'Noise figure at the centre codes, Q near 8 ($netlist)'" \
        "set grid" \
        "plot [join $plots {, }]"] \n]
}

# MAIN

proc datasheet::main {argv} {
    if {[llength $argv] != 5 && [llength $argv] != 7} {
        fail "usage: tclsh scripts/datasheet.tcl RUN_DIR LIMITS TEMPLATE OUTPUT PLOT_DIR \[RUN4_DIR CONFIG4\]"
    }
    lassign $argv run limits template output plots run4 config4
    set stamp [string trim [read_text [file join $run commit]]]
    set work [file join $run datasheet]
    file mkdir $work $plots

    set text [read_text $template]
    set values [simulated_views $run [read_values [file join $run spec values.csv]]]
    set fields [dict create \
        @RUN@ $stamp \
        @OUT_DC@ [format %.2f [figure [bench_figures $run centre tt] out_dc_v centre]] \
        @RANGE_NETLIST@ [netlist_of $values f0_low] \
        @Q_NETLIST@ [netlist_of $values q_high] \
        @COUNT_NETLIST@ [netlist_of $values count] \
        @RESULTS@ [results_table [read_limits $limits] $values] \
        @F0_TABLE@ [f0_table $run] \
        @Q_TABLE@ [q_table $run] \
        @COUNT_TABLE@ [count_table $run] \
        @MODEL_TABLE@ [model_table $run [netlist_of $values model_f0]]]
    if {$run4 ne ""} {
        set values4 [simulated_views $run4 [read_values [file join $run4 spec values.csv]]]
        dict set fields @RUN4@ [string trim [read_text [file join $run4 commit]]]
        dict set fields @RESULTS4@ [results_table [read_limits $config4] $values4]
        dict set fields @RANGE4_NETLIST@ [netlist_of $values4 f0_low]
        dict set fields @Q4_NETLIST@ [netlist_of $values4 q_high]
        dict set fields @F0_TABLE4@ [f0_table $run4 tt]
        dict set fields @Q_TABLE4@ [q_table $run4]
        dict set fields @COUNT4_TABLE@ [count4_table $run4 $config4]
    }
    foreach key [regexp -all -inline {@[A-Z0-9_]+@} $text] {
        if {![dict exists $fields $key]} {fail "unknown field $key in $template"}
    }
    set text [string map $fields $text]

    ac_plot $run $work [file join $plots datasheet_ac.png] [netlist_of $values q_high]
    nf_plot $run $work [file join $plots datasheet_nf.png] [netlist_of $values nf]
    if {$run4 ne ""} {
        pair_plot $run $run4 $work [file join $plots datasheet_pair.png]
    }

    set out [open $output w]
    puts -nonewline $out $text
    close $out
}

if {[info exists argv0] && [file tail $argv0] eq "datasheet.tcl"} {
    datasheet::main $argv
}
