set flow_dir [file dirname [file normalize [info script]]]
source [file join $flow_dir parse.tcl]

proc fail {message} {
    puts stderr $message
    exit 1
}

proc figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# RUN FOLDER
set root [pwd]
if {![file exists [file join $root rtl test_counter.sv]]} {
    fail "flow: run from the project root (no rtl/test_counter.sv in $root)"
}
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set run [file normalize $env(SIGNOFF_DIR)]
} else {
    set run [file join $root build flow]
}
if {![info exists env(FLOW_HOME)] || ![file exists [file join $env(FLOW_HOME) Makefile]]} {
    fail "flow: FLOW_HOME does not point at OpenROAD-flow-scripts"
}
foreach tool {make openroad yosys} {
    if {[auto_execok $tool] eq ""} {
        fail "flow: $tool is not on PATH"
    }
}
file mkdir $run
foreach folder {logs objects reports results} {
    file delete -force [file join $run $folder]
}
set results [file join $run results ihp-sg13g2 test_counter base]
set reports [file join $run reports ihp-sg13g2 test_counter base]
set logs [file join $run logs ihp-sg13g2 test_counter base]

# STOCK FLOW
# A make above this script would hand its jobserver and flags down to the flow's own make.
foreach name {MAKEFLAGS MFLAGS MAKELEVEL} {
    unset -nocomplain env($name)
}
# Yosys-abc can hang on a long TMPDIR when no terminal is attached.
set env(TMPDIR) /tmp

set started [clock seconds]
cd $run
set status [catch {
    exec make -f [file join $env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=[file join $flow_dir config.mk] NUM_CORES=2 >& flow.log
} message]
cd $root
if {$status} {
    puts stderr [exec tail -n 30 [file join $run flow.log]]
    fail "flow: the stock flow failed ($message), see [file join $run flow.log]"
}
set flow_seconds [expr {[clock seconds] - $started}]

foreach file {6_final.odb 6_final.spef 6_final.gds} {
    if {![file exists [file join $results $file]]} {
        fail "flow: the flow wrote no $file"
    }
}

# OPENROAD SESSIONS
proc openroad_run {name script settings} {
    global env run
    foreach {key value} $settings {
        set env($key) $value
    }
    set log [file join $run $name.log]
    if {[catch {exec openroad -exit -no_init -threads 1 $script >& $log} message]} {
        fail "flow: openroad $name failed ($message), see $log"
    }
    return [flow::read_text $log]
}

# ROUTING
# The router's last count comes from its report and its metrics, which must agree. The final
# layout, with its fill cells, is checked again by the same engine.
set report [file join $reports 5_route_drc.rpt]
set router [flow::drc_count $report]
set metric [flow::metric [file join $logs 5_2_route.json] detailedroute__route__drc_errors]
if {$router != $metric} {
    fail "flow: $report lists $router violations, the route metrics $metric"
}
set final_report [file join $run 6_final_drc.rpt]
file delete $final_report
openroad_run route_check [file join $flow_dir route_check.tcl] \
    [list FLOW_ODB [file join $results 6_final.odb] FLOW_DRC_REPORT $final_report]
set final [flow::drc_count $final_report]

# TIMING
# One Liberty corner a session, the flow's OpenRCX parasitics at both.
set libraries [file join $env(FLOW_HOME) platforms ihp-sg13g2 lib]
set corners {
    slow sg13g2_stdcell_slow_1p08V_125C.lib
    fast sg13g2_stdcell_fast_1p32V_m40C.lib
}
set setup {}
set hold {}
foreach {corner library} $corners {
    set text [openroad_run timing_$corner [file join $flow_dir timing.tcl] [list \
        FLOW_LIBERTY [file join $libraries $library] \
        FLOW_ODB [file join $results 6_final.odb] \
        FLOW_SDC [file join $flow_dir constraint.sdc] \
        FLOW_SPEF [file join $results 6_final.spef]]]
    set unannotated [flow::unannotated $text]
    if {$unannotated > 0} {
        fail "flow: $unannotated drivers have no parasitics at $corner"
    }
    dict set electrical $corner [flow::electrical $text]
    set slacks [flow::slacks $text]
    dict set worst $corner setup [flow::worst [dict values [dict get $slacks setup]]]
    dict set worst $corner hold [flow::worst [dict values [dict get $slacks hold]]]
    lappend setup [dict get $worst $corner setup]
    lappend hold [dict get $worst $corner hold]
    dict set periods div_clk [flow::period $text div_clk]
    dict set periods tclk [flow::period $text tclk]
}

# FIGURES
set cells [flow::metric [file join $logs 6_report.json] finish__design__instance__count__stdcell]
set area [flow::metric [file join $logs 6_report.json] finish__design__instance__area__stdcell]
puts "# routed test_counter on ihp-sg13g2 in $flow_seconds s, run folder $run"
puts "# timing on 6_final.odb with 6_final.spef (OpenRCX), derate 0.95 early and 1.05 late on cells and nets"
figure setup_slack_ns [flow::worst $setup]
figure hold_slack_ns [flow::worst $hold]
figure route_violations [expr {max($router, $final)}]
foreach {corner library} $corners {
    figure setup_slack_${corner}_ns [dict get $worst $corner setup]
    figure hold_slack_${corner}_ns [dict get $worst $corner hold]
}
figure electrical_violations [tcl::mathop::+ {*}[dict values $electrical]]
figure route_violations_router $router
figure route_violations_final $final
figure period_div_clk_ns [dict get $periods div_clk]
figure period_tclk_ns [dict get $periods tclk]
figure cells $cells
figure cell_area_um2 $area
