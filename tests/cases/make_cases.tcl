#!/usr/bin/env tclsh

set here [file dirname [file normalize [info script]]]
set ngspice [auto_execok ngspice]
if {$ngspice eq ""} {
    puts stderr "ngspice is not on PATH"
    exit 1
}

# RUN THE DECK
cd $here
foreach name {ac.dat tran.dat noise.dat} {
    file delete -- $name
}
if {[catch {exec {*}$ngspice -b -n wrdata_formats.cir 2>@1} output]} {
    puts stderr $output
    exit 1
}

# CHECK THE OUTPUTS
foreach name {ac.dat tran.dat noise.dat} {
    if {![file exists $name] || [file size $name] == 0} {
        puts stderr "ngspice did not write $name"
        puts stderr $output
        exit 1
    }
    puts "wrote [file join $here $name]"
}
