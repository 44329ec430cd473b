source [file join [file dirname [info script]] probe.tcl]

# FILTER-MODE CURRENT BY BLOCK
# filter_core's lines are placed at the top level with a zero-volt ammeter in each
# block's vdd pin, at the centre codes of the sweep. The reference current iref comes
# from the bench's vdd and is listed on its own.
proc probe::block_currents {fcode qcode} {
    set in [open [file join $bench::root spice narrow_gyre.spice]]
    set text [read $in]
    close $in
    set start [string first "\n.subckt filter_core " $text]
    set stop [string first "\n.ends" $text $start]
    if {$start < 0 || $stop < 0} {error "probe: no filter_core in spice/narrow_gyre.spice"}
    set body [string map [list "\n+" ""] [string range $text $start $stop]]
    set lines {}
    set blocks {}
    foreach line [lrange [split [string trim $body] \n] 1 end] {
        if {[string match {\**} $line] || [string trim $line] eq ""} {continue}
        set words [lmap word $line {expr {$word eq "vss" ? "0" : $word}}]
        if {[string match x* [lindex $words 0]]} {
            set name [lindex $words 0]
            set position [expr {[llength $words] - 3}]
            if {[lindex $words $position] ne "vdd"} {error "probe: $name has no vdd before vss"}
            set words [lreplace $words $position $position vdd_$name]
            lappend lines "vm_$name vdd vdd_$name 0"
            lappend blocks $name
        }
        lappend lines [join $words " "]
    }
    set name current_f${fcode}_q$qcode
    set deck [join [list \
        {*}$lines \
        "vdd vdd 0 {vdd}" "iref vdd iref 50u" \
        "cmixp outp 0 20f" "cmixn outn 0 20f" "cdivclk div_clk 0 5f" \
        "vboost boost_en 0 0" "rdiven div_en 0 1k" \
        "rsp inp 0 25" "rsn inn 0 25" \
        [bench::code_sources f0_ $fcode] \
        [bench::code_sources q_ $qcode] \
        ".control" \
        "op" \
        "print [join [lmap block $blocks {string cat "i(vm_" $block ")"}] { }] i(vdd)" \
        ".endc"] \n]
    set log [bench::ngspice [bench::deck $name $deck]]
    set result {}
    foreach block [concat $blocks vdd] {
        set ammeter [expr {$block eq "vdd" ? "vdd" : "vm_$block"}]
        if {![regexp -nocase "i\\($ammeter\\) = (\\S+)" $log -> value]} {error "probe: no current of $block in $name.log"}
        lappend result $block [expr {abs($value)}]
    }
    return $result
}

probe::corner tt
lassign [sweep::centre] fcode qcode
puts "f0 code $fcode, Q code $qcode, tt"
foreach {block amps} [probe::block_currents $fcode $qcode] {
    puts [format "%-6s %7.3f mA" $block [expr {1e3 * $amps}]]
}
