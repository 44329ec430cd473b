source [file join [file dirname [info script]] .. .. scripts sweep.tcl]

namespace eval probe {
    variable cells {resonator qcell gm_input buffer bias div_amp cml_div2 cml2cmos tspc_div2 amp_loop lim_x}
    variable corners {
        tt      {tt 1.2  27  typ}
        ss_hot  {ss 1.08 85  wcs}
        ss_cold {ss 1.08 -40 wcs}
        ff_cold {ff 1.32 -40 bcs}
    }
}

# RUN FOLDER OF ONE CASE
# The header follows the locked corners: passives to the same side as the transistors.
# A seed other than 0 draws the kit's mismatch at that seed. Extra netlist text goes in
# after the cells.
proc probe::setup {dir name process vdd temp passives {seed 0} {extra ""}} {
    variable cells
    set root [pwd]
    file mkdir $dir
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set mos [expr {$seed ? "mos_${process}_mismatch" : "mos_$process"}]
    set lines [list \
        ".lib [file join $models cornerMOSlv.lib] $mos" \
        ".lib [file join $models cornerMOShv.lib] mos_$process" \
        ".lib [file join $models cornerRES.lib] res_$passives" \
        ".lib [file join $models cornerCAP.lib] cap_$passives" \
        ".lib [file join $models cornerHBT.lib] hbt_$passives" \
        ".lib [file join $models cornerDIO.lib] dio_$process" \
        ".option seed=[expr {$seed ? $seed : 1}]" \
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
        if {![file readable $path]} {error "probe: $path is not built (make netlist)"}
        set in [open $path]
        puts $out [read $in]
        close $in
    }
    if {$extra ne ""} {puts $out $extra}
    close $out
    array set ::env [list SIGNOFF_HEADER $header SIGNOFF_NETLIST $netlist SIGNOFF_DIR $dir \
        SIGNOFF_CORNER $name SIGNOFF_VDD $vdd SIGNOFF_TEMP $temp]
    set bench::acmemo [dict create]
    set bench::runs 0
    bench::init
}

proc probe::corner {name {vdd ""} {temp ""} {seed 0}} {
    variable corners
    lassign [dict get $corners $name] process cvdd ctemp passives
    if {$vdd eq ""} {set vdd $cvdd}
    if {$temp eq ""} {set temp $ctemp}
    set label $name
    if {$vdd != $cvdd || $temp != $ctemp} {append label _${vdd}v_${temp}c}
    if {$seed} {append label _s$seed}
    probe::setup [file join [pwd] build probe $label] $label $process $vdd $temp $passives $seed
    return $label
}
