package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. scripts datasheet.tcl]

set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
    datasheet-test-[pid]]
file mkdir $scratch

proc write_file {name text} {
    set path [file join $::scratch $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# A range log with every f0 code but the one given.
proc range_log {run corner {skip -1}} {
    set lines [list "# schematic, corner $corner"]
    for {set code 0} {$code < 64} {incr code} {
        if {$code == $skip} continue
        lappend lines [format "code_%02d_f0_ghz = %.4f" $code [expr {1.5 + 0.03 * $code}]]
    }
    return [write_file $run/spec/range/$corner/command.log [join $lines \n]\n]
}

# BENCH OUTPUT

test read-figures-known {notes are skipped and figures read as numbers} -body {
    set figures [datasheet::read_figures [file join $cases datasheet_centre.log]]
    list [dict get $figures nf_db] [dict get $figures f0_code] [dict size $figures]
} -result {21.2987 25 5}

test read-figures-garbled {a line that is neither a note nor a figure fails} -body {
    datasheet::read_figures [file join $cases datasheet_broken.log]
} -returnCodes error -match glob -result {*unparsed line 'bench: ngspice reported*}

test read-figures-missing {a missing log fails} -body {
    datasheet::read_figures [file join $scratch nothing command.log]
} -returnCodes error -match glob -result {*cannot read*}

test read-figures-nan {a figure that is not a number fails} -body {
    datasheet::read_figures [write_file nan.log "nf_db = nan\n"]
} -returnCodes error -match glob -result {*nf_db is not a number*}

test read-figures-empty {a log without figures fails} -body {
    datasheet::read_figures [write_file empty.log "# schematic\n"]
} -returnCodes error -match glob -result {*no figure*}

# LIMITS AND VALUES

test read-limits-locked {the locked limits give nf at most 18 dB and gain at least 0 dB} -body {
    set rows [datasheet::read_limits [file join $here .. signoff narrow_gyre.limits.toml]]
    set nf [lsearch -inline -index 1 -exact $rows nf]
    set gain [lsearch -inline -index 1 -exact $rows gain]
    list [datasheet::limit_text $nf] [datasheet::limit_text $gain]
} -result {{at most 18 dB} {at least 0 dB}}

test read-values-header {a values file with another header fails} -body {
    datasheet::read_values [write_file values_bad.csv "row,value\nnf,21\n"]
} -returnCodes error -match glob -result {*unexpected header*}

test read-values-short {a row with a field missing fails} -body {
    datasheet::read_values [write_file values_short.csv "row,where,value,unit,netlist\nnf,tt,21\n"]
} -returnCodes error -match glob -result {*unparsed line*}

test read-values-quoted {a statistic's quoted where field, which holds commas, is one field} -body {
    set values [datasheet::read_values [write_file values_quoted.csv \
        "row,where,value,unit,netlist\nf0_spread,\"tt, sigma/mean of 10 samples\",0.0093,,schematic\n"]]
    list [dict get [lindex $values 0] where] [dict get [lindex $values 0] value]
} -result {{tt, sigma/mean of 10 samples} 0.0093}

test read-values-open-quote {a quote left open fails} -body {
    datasheet::read_values [write_file values_open.csv \
        "row,where,value,unit,netlist\nf0_spread,\"tt, sigma,0.0093,,schematic\n"]
} -returnCodes error -match glob -result {*unparsed line*}

# RESULTS TABLE
# The worst sample is the largest for a max row and the smallest for a min row, whatever
# the order in which the samples come.

proc one_row {limit values} {
    set table [datasheet::results_table [list $limit] [datasheet::read_values [write_file v.csv $values]]]
    return [lindex [split $table \n] 2]
}

test results-worst-max-ascending {a max row takes the largest sample} -body {
    one_row {name decay figure r.d max 0.5} \
        "row,where,value,unit,netlist\ndecay,tt,0.1,,schematic\ndecay,tt/1,0.2,,schematic\ndecay,tt/2,0.4,,schematic\n"
} -result {| decay | at most 0.5 | 0.100 |  |  |  | worst of 2: 0.400 | schematic | met |}

test results-worst-max-descending {the same samples in the other order} -body {
    one_row {name decay figure r.d max 0.5} \
        "row,where,value,unit,netlist\ndecay,tt,0.1,,schematic\ndecay,tt/1,0.4,,schematic\ndecay,tt/2,0.2,,schematic\n"
} -result {| decay | at most 0.5 | 0.100 |  |  |  | worst of 2: 0.400 | schematic | met |}

test results-worst-min {a min row takes the smallest sample} -body {
    one_row {name gain figure c.g min 0 unit dB} \
        "row,where,value,unit,netlist\ngain,tt/1,3,dB,schematic\ngain,tt/2,-1,dB,schematic\ngain,tt/3,2,dB,schematic\n"
} -result {| gain | at least 0 dB |  |  |  |  | worst of 3: -1.00 | schematic | missed |}

test results-statistic {a sigma/mean row prints its statistic, not a worst sample} -body {
    one_row {name f0_spread figure s.f max 0.02 statistic sigma/mean} \
        "row,where,value,unit,netlist\nf0_spread,\"tt, sigma/mean of 10 samples\",0.0093,,schematic\n"
} -result {| f0_spread | at most 0.02 |  |  |  |  | sigma/mean of 10 samples: 0.00930 | schematic | met |}

test results-missed-corner {one corner over the limit marks the row missed} -body {
    one_row {name nf figure c.nf max 18 unit dB} \
        "row,where,value,unit,netlist\nnf,tt,16,dB,extracted\nnf,ss_hot,18.5,dB,extracted\n"
} -result {| nf | at most 18 dB | 16.0 | 18.5 |  |  |  | extracted | missed |}

test results-not-run {a stretch row without values reads not run and says it gates nothing} -body {
    one_row {name p1db figure m.p min -20 stretch true} \
        "row,where,value,unit,netlist\nnf,tt,16,dB,schematic\n"
} -result {| p1db | at least -20 |  |  |  |  |  |  | not run (stretch, gates nothing) |}

test results-source-model {a model row names the model and the netlist it was built from} -body {
    one_row {name model_f0 figure model.f0_error_pct max 2 unit %} \
        "row,where,value,unit,netlist\nmodel_f0,tt,0.5,%,extracted\nmodel_f0,ss_hot,2.5,%,extracted\n"
} -result {| model_f0 | at most 2 % | 0.500 | 2.50 |  |  |  | model, from block runs of the extracted netlist | missed |}

# CODE TABLES

test f0-table-complete {64 codes at each corner give 66 lines} -body {
    foreach corner $datasheet::corners {range_log full $corner}
    set table [datasheet::f0_table [file join $scratch full]]
    list [llength [split $table \n]] [lindex [split $table \n] 2] [lindex [split $table \n] end]
} -result {66 {| 0 | 1.500 | 1.500 | 1.500 | 1.500 |} {| 63 | 3.390 | 3.390 | 3.390 | 3.390 |}}

test f0-table-missing-code {a corner with a code missing fails} -body {
    foreach corner $datasheet::corners {range_log short $corner [expr {$corner eq "ss_cold" ? 17 : -1}]}
    datasheet::f0_table [file join $scratch short]
} -returnCodes error -match glob -result {*ss_cold*63 f0 codes*}

cleanupTests
file delete -force $scratch
