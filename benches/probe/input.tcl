source [file join [file dirname [info script]] .. .. scripts bench.tcl]

namespace eval input_probe {
    variable cells {resonator qcell gm_input buffer bias div_amp cml_div2 cml2cmos tspc_div2 amp_loop}
    variable cases {
        tt            {tt 1.2  27  typ}
        ss_hot        {ss 1.08 85  wcs}
        ss_cold       {ss 1.08 -40 wcs}
        ff_cold       {ff 1.32 -40 bcs}
        tt_1.08v_85c  {tt 1.08 85  typ}
        tt_1.32v_85c  {tt 1.32 85  typ}
        tt_1.08v_-40c {tt 1.08 -40 typ}
        tt_1.32v_-40c {tt 1.32 -40 typ}
        ss_1.32v_-40c {ss 1.32 -40 wcs}
        ff_1.08v_85c  {ff 1.08 85  bcs}
    }
    variable loop_cases {tt ss_hot ss_cold ff_cold}
    variable fcode 25
    variable qcode 0
    variable frequency 2.44e9
}

# RUN FOLDER OF ONE CASE
# The header follows the locked corners, with the passives to the same side as the transistors.
proc input_probe::setup {name process vdd temp passives} {
    variable cells
    set root [pwd]
    set dir [file join $root build probe input $name]
    file mkdir $dir
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set lines [list \
        ".lib [file join $models cornerMOSlv.lib] mos_$process" \
        ".lib [file join $models cornerMOShv.lib] mos_$process" \
        ".lib [file join $models cornerRES.lib] res_$passives" \
        ".lib [file join $models cornerCAP.lib] cap_$passives" \
        ".lib [file join $models cornerHBT.lib] hbt_$passives" \
        ".lib [file join $models cornerDIO.lib] dio_$process" \
        ".option seed=1" \
        ".temp $temp" \
        ".param vdd=$vdd"]
    set header [file join $dir header.spice]
    set out [open $header w]
    puts $out [join $lines \n]
    close $out
    set netlist [file join $dir cells.spice]
    set out [open $netlist w]
    foreach cell $cells {
        set path [file join $root build netlist $cell.spice]
        if {![file readable $path]} {error "input probe: $path is not built (make netlist)"}
        set in [open $path]
        puts $out [read $in]
        close $in
    }
    puts $out [input_probe::open_cell [file join $root build netlist gm_input.spice]]
    close $out
    array set ::env [list SIGNOFF_HEADER $header SIGNOFF_NETLIST $netlist SIGNOFF_DIR $dir \
        SIGNOFF_CORNER $name SIGNOFF_VDD $vdd SIGNOFF_TEMP $temp]
    set bench::runs 0
    bench::init
}

# LOOP-BREAK COPY OF THE STAGE
# The drains, and the far ends of the sense resistors with the start-up gates, become
# ports, so that the deck can close the common-mode loop at DC and open it in AC.
proc input_probe::open_cell {path} {
    set in [open $path]
    set text [read $in]
    close $in
    set lines {}
    set found 0
    foreach line [split $text \n] {
        if {[regexp {^\.subckt gm_input (.*)$} $line -> ports]} {
            set line ".subckt gm_input_open $ports dp dn sense_p sense_n"
            incr found
        } elseif {[regexp {^(XRsp) dp (c .*)$} $line -> name rest]} {
            set line "$name sense_p $rest"
            incr found
        } elseif {[regexp {^(XRsn) dn (c .*)$} $line -> name rest]} {
            set line "$name sense_n $rest"
            incr found
        } elseif {[regexp {^(XMsp) vdd dp (f .*)$} $line -> name rest]} {
            set line "$name vdd sense_p $rest"
            incr found
        } elseif {[regexp {^(XMsn) vdd dn (f .*)$} $line -> name rest]} {
            set line "$name vdd sense_n $rest"
            incr found
        }
        lappend lines $line
    }
    if {$found != 5} {error "input probe: $path has no gm_input with XRsp, XRsn, XMsp and XMsn on dp and dn"}
    return [join $lines \n]
}

# FLAT CORE
# filter_core's own lines at the top level, with the input stage's line given.
proc input_probe::core_body {stage} {
    set in [open [file join $bench::root spice narrow_gyre.spice]]
    set text [read $in]
    close $in
    set start [string first "\n.subckt filter_core " $text]
    set stop [string first "\n.ends" $text $start]
    if {$start < 0 || $stop < 0} {error "input probe: no filter_core in spice/narrow_gyre.spice"}
    set body [string map [list "\n+" ""] [string range $text $start $stop]]
    set lines {}
    set found 0
    foreach line [lrange [split [string trim $body] \n] 1 end] {
        if {[string match {\**} $line] || [string trim $line] eq ""} {continue}
        set words [lmap word $line {expr {$word eq "vss" ? "0" : $word}}]
        if {[lindex $words 0] eq "xin"} {
            set words $stage
            incr found
        }
        lappend lines [join $words " "]
    }
    if {$found != 1} {error "input probe: expected one xin line in filter_core, found $found"}
    set harness {}
    foreach line [split [bench::core_lines $input_probe::fcode $input_probe::qcode] \n] {
        if {![string match "xdut *" $line]} {lappend harness $line}
    }
    return [join [concat $lines $harness] \n]
}

# One figure into the log, as "value NAME NUMBER"
proc input_probe::show {name expression} {
    return "let $name = $expression\necho value $name \$&$name"
}

proc input_probe::values {log} {
    set values [dict create]
    foreach line [split $log \n] {
        if {[regexp {^value (\S+) (\S+)$} [string trim $line] -> name value]} {
            if {![string is double -strict $value]} {error "input probe: $name reads '$value'"}
            dict set values $name $value
        }
    }
    return $values
}

# STAGE AT X
# Run 1 drives the source and holds nothing; run 2 leaves the source quiet and injects a
# differential current at X. Y is the stage's own admittance at X with the 25 ohm legs on
# its input, and the short-circuit current is run 1's probe current less Y times run 1's X.
proc input_probe::stage {} {
    variable frequency
    set devices {
        mip n xmip mcp n xmcp mpp p xmpp mpr p xmpr mr n xmr
    }
    set lines {}
    foreach {label kind device} $devices {
        set path "@n.xin.$device.nsg13_lv_[expr {$kind eq "n" ? "nmos" : "pmos"}]"
        foreach {figure expression} [list \
            ids "${path}\[ids\]" \
            margin "abs(${path}\[vds\]) - abs(${path}\[vdss\])" \
            gm "${path}\[gm\]" \
            gds "${path}\[gds\]"] {
            lappend lines [input_probe::show ${label}_$figure $expression]
        }
    }
    set stage {xin inp inn ixp ixn vcm iref vdd 0 gm_input}
    set body [join [list \
        [input_probe::core_body $stage] \
        "vpxp xp ixp 0" "vpxn xn ixn 0" \
        [bench::source_lines "ac {ain}"] \
        "iinjp 0 xp dc 0 ac {ainj}" "iinjn 0 xn dc 0 ac {ainj} 180" \
        ".param ain=1 ainj=0" \
        ".control" \
        "op" \
        {*}$lines \
        [input_probe::show drain {v(xin.dp)}] \
        [input_probe::show pmos_gate {v(xin.vg)}] \
        [input_probe::show nmos_gate {v(xin.f)}] \
        [input_probe::show vcm {v(vcm)}] \
        "ac lin 1 $frequency $frequency" \
        "let idrive = (i(vpxp) - i(vpxn)) / 2" \
        "let vdrive = (v(xp) - v(xn)) / 2" \
        "let vin = (v(inp) - v(inn))" \
        "let zin = vin / -i(vsrc)" \
        [input_probe::show zin_re {real(zin)}] \
        [input_probe::show zin_im {imag(zin)}] \
        [input_probe::show nmos_coupling {mag(v(xin.gnp) / v(inp))}] \
        [input_probe::show pmos_coupling {mag(v(xin.gpp) / v(inp))}] \
        "alterparam ain=0" \
        "alterparam ainj=1u" \
        "reset" \
        "ac lin 1 $frequency $frequency" \
        "let y = (i(vpxp) - i(vpxn)) / (v(xp) - v(xn))" \
        [input_probe::show yx_re {real(y)}] \
        [input_probe::show yx_im {imag(y)}] \
        "let isc = ac1.idrive - y * ac1.vdrive" \
        [input_probe::show gm_eff {mag(isc)}] \
        ".endc"] \n]
    set values [input_probe::values [bench::ngspice [bench::deck stage $body]]]
    foreach name {mip_ids mcp_margin mpp_margin mpp_ids mpr_ids yx_re yx_im gm_eff zin_re zin_im} {
        if {![dict exists $values $name]} {error "input probe: stage run gave no $name"}
    }
    return $values
}

# COMMON-MODE LOOP
# Each sense resistor is fed from its drain through 1 GH and driven in AC through 1 F, so
# the loop is closed at DC and open at every frequency of interest. T is the returned
# common mode at the drains over the injected one.
proc input_probe::loop {} {
    set stage {xin inp inn xp xn vcm iref vdd 0 in_dp in_dn in_sp in_sn gm_input_open}
    set body [join [list \
        [input_probe::core_body $stage] \
        "lbp in_dp in_sp 1g" "lbn in_dn in_sn 1g" \
        "cbp inj in_sp 1" "cbn inj in_sn 1" \
        "vinj inj 0 dc 0 ac 1" \
        [bench::source_lines "ac 0"] \
        ".control" \
        "ac dec 50 1e3 1e10" \
        "let t = -(v(in_dp) + v(in_dn)) / 2" \
        "let tdb = db(t)" \
        "let tph = 180 / pi * cph(t)" \
        "meas ac ugf when tdb=0" \
        "meas ac phase find tph at=ugf" \
        "meas ac dcgain find tdb at=1e3" \
        [input_probe::show loop_dc_db dcgain] \
        [input_probe::show loop_ugf_hz ugf] \
        [input_probe::show loop_pm_deg {180 + phase}] \
        ".endc"] \n]
    set log [bench::ngspice [bench::deck loop $body]]
    set values [input_probe::values $log]
    foreach name {loop_dc_db loop_ugf_hz loop_pm_deg} {
        if {![dict exists $values $name]} {error "input probe: loop run gave no $name"}
    }
    return $values
}

# POWER-UP
# The supply ramp of the powerup bench at f0 code 0 and Q code 63, with the stage's own
# bias nodes saved. Returns the time from the ramp's end until every one of them stays
# within 2% of its final value.
proc input_probe::startup {} {
    set codes {}
    foreach {prefix code} {f0_ 0 q_ 63} {
        for {set bit 0} {$bit < 6} {incr bit} {
            set level [expr {(($code >> $bit) & 1) ? "vdd" : "0"}]
            lappend codes "r${prefix}$bit $level ${prefix}$bit 1k"
        }
    }
    set nodes {xin.dp xin.dn xin.f xin.vg}
    set body [join [list \
        [input_probe::core_body {xin inp inn xp xn vcm iref vdd 0 gm_input}] \
        "rsp inp 0 25" "rsn inn 0 25" \
        ".control" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "tran 0.5n 2u 0 2n" \
        "wrdata startup.dat [join [lmap node $nodes {string cat "v(" $node ")"}] " "]" \
        ".endc"] \n]
    set lines {}
    foreach line [split $body \n] {
        if {[regexp {^(vdd|iref|r(f0|q)_\d) } $line]} continue
        lappend lines $line
    }
    set body [join [list \
        "vdd vdd 0 pwl(0 0 100n {vdd})" \
        "iref vdd iref pwl(0 0 100n 50u)" \
        {*}$codes \
        {*}$lines] \n]
    bench::ngspice [bench::deck startup $body] startup.dat
    set table [measure::read_table [file join $bench::dir startup.dat]]
    set times [dict get $table time]
    set settle 0
    foreach node $nodes {
        set values [dict get $table "v($node)"]
        set final [lindex $values end]
        set last 0
        foreach t $times v $values {
            if {abs($v - $final) > 0.02 * abs($final)} {set last $t}
        }
        set settle [expr {max($settle, $last - 100e-9)}]
    }
    return [dict create startup_ns [expr {max($settle, 0) * 1e9}]]
}

# TABLE
set rows {}
dict for {name case} $input_probe::cases {
    lassign $case process vdd temp passives
    input_probe::setup $name $process $vdd $temp $passives
    set values [input_probe::stage]
    if {$name in $input_probe::loop_cases} {
        set values [dict merge $values [input_probe::loop] [input_probe::startup]]
    }
    foreach {figure value} $values {
        puts [format "%s %s = %.6g" $name $figure $value]
    }
    lappend rows [list $name $values]
}

puts ""
puts "# schematic, gm_input in filter_core at f0 code $input_probe::fcode and Q code $input_probe::qcode, 2.44 GHz"
puts [format "%-14s %8s %8s %8s %8s %8s %8s %8s %8s %8s" case "I (mA)" "Gm (mS)" "gX (mS)" "CX (fF)" "Vcp (mV)" "Vpp (mV)" "Vip (mV)" "PM (deg)" "up (ns)"]
foreach row $rows {
    lassign $row name values
    set current [expr {2.0 * [dict get $values mpp_ids] + [dict get $values mpr_ids]}]
    set omega [expr {2.0 * acos(-1) * $input_probe::frequency}]
    set pm [expr {[dict exists $values loop_pm_deg] ? [format %.0f [dict get $values loop_pm_deg]] : "-"}]
    set up [expr {[dict exists $values startup_ns] ? [format %.0f [dict get $values startup_ns]] : "-"}]
    puts [format "%-14s %8.3f %8.2f %8.3f %8.0f %8.0f %8.0f %8.0f %8s %8s" $name [expr {1e3 * $current}] \
        [expr {1e3 * [dict get $values gm_eff]}] [expr {1e3 * [dict get $values yx_re]}] \
        [expr {1e15 * [dict get $values yx_im] / $omega}] \
        [expr {1e3 * [dict get $values mcp_margin]}] [expr {1e3 * [dict get $values mpp_margin]}] \
        [expr {1e3 * [dict get $values mip_margin]}] $pm $up]
}
