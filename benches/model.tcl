source [file join [file dirname [info script]] .. scripts sweep.tcl]
source [file join [file dirname [info script]] .. scripts model.tcl]

bench::init

set osdi [file join $bench::root build model narrow_gyre.osdi]
if {![file exists $osdi]} {error "model: $osdi is not built (make model)"}
set init [open [file join $bench::dir .spiceinit] a]
puts $init "osdi $osdi"
close $init

# TRANSISTOR REFERENCE
lassign [sweep::centre] fcode qcode
set reference [bench::response $fcode $qcode]
if {[dict get $reference growing]} {error "model: codes $fcode and $qcode grow"}
set f0 [dict get $reference f0]
set tone 2.44e9

# The block runs are taken at the band's centre and not at the transistors' own f0, so
# the model's f0 is a prediction that its row can test.
set f_block $sweep::f0_target
set omega [expr {2.0 * $model::pi * $f_block}]

# PROBED CORE
# The same core at the same codes, with every block's current at X and Y on an ammeter.
# A node is driven or held through 10 nF, which leaves its bias to the circuit. The Y
# matrix is solved from the node voltages as they are, so the small swing left on a held
# node does no harm.
set harness {}
foreach line [split [bench::core_lines $fcode $qcode] \n] {
    if {![string match "xdut *" $line]} {lappend harness $line}
}
set harness [join $harness \n]
lassign [model::probed_core [file join $bench::root spice narrow_gyre.spice] {xp xn yp yn} {vdd}] \
    core ammeters

proc drive {net source} {
    return [join [list "vdr_$net dr_$net 0 $source" "cdr_$net dr_$net $net 10n"] \n]
}

proc hold {net} {
    return "chold_$net $net 0 10n"
}

foreach {cell net} {resonator xp resonator yp qcell xp qcell yp gm_input xp buffer xp} {
    set on_net [lsearch -all -inline -exact -index 1 $ammeters $net]
    if {[lsearch -exact -index 2 $on_net $cell] < 0} {
        error "model: filter_core has no $cell on $net"
    }
}

# Sum of one cell's ammeters on a net, zero where the cell does not reach it
proc block_current {table cell net} {
    global ammeters
    set total {0.0 0.0}
    foreach entry $ammeters {
        lassign $entry ammeter where kind
        if {$where ne $net || ($cell ne "all" && $kind ne $cell)} continue
        set total [model::cadd $total [complex_value $table $ammeter]]
    }
    return $total
}

# The same sums as an ngspice expression, for transients
proc current_expression {cell positive {negative ""}} {
    global ammeters
    set terms {}
    foreach entry $ammeters {
        lassign $entry ammeter where kind
        if {$kind ne $cell} continue
        if {$where eq $positive} {lappend terms "+i($ammeter)"}
        if {$where eq $negative} {lappend terms "-i($ammeter)"}
    }
    if {[llength $terms] == 0} {error "model: no $cell ammeter on $positive"}
    return [string trimleft [join $terms ""] +]
}

proc differential {table cell positive negative} {
    if {$cell eq "node"} {
        return [model::csub [complex_value $table v_$positive] [complex_value $table v_$negative]]
    }
    return [model::csub [block_current $table $cell $positive] [block_current $table $cell $negative]]
}

proc complex_value {table name} {
    return [list [lindex [measure::column $table r_$name] 0] [lindex [measure::column $table i_$name] 0]]
}

# One AC point at the transistors' f0, writing every ammeter and the listed nodes
proc block_ac {name drives} {
    global harness core ammeters f_block
    set nodes {xp xn yp yn inp inn sp sn outp outn vpb}
    set lets {}
    set vectors {}
    foreach entry $ammeters {
        set ammeter [lindex $entry 0]
        lappend lets "let r_$ammeter = real(i($ammeter))" "let i_$ammeter = imag(i($ammeter))"
        lappend vectors r_$ammeter i_$ammeter
    }
    foreach node $nodes {
        lappend lets "let r_v_$node = real(v($node))" "let i_v_$node = imag(v($node))"
        lappend vectors r_v_$node i_v_$node
    }
    set body [join [list $harness $core {*}$drives \
        ".control" "set wr_singlescale" "set wr_vecnames" \
        "op" "let supply_resonator = [current_expression resonator vdd]" \
        "let supply_qcell = [current_expression qcell vdd]" \
        "print supply_resonator supply_qcell > $name.supply" \
        "ac lin 1 $f_block $f_block" {*}$lets "wrdata $name.dat $vectors" ".endc"] \n]
    bench::ngspice [bench::deck $name $body] $name.dat $name.supply
    set table [measure::read_table [file join $bench::dir $name.dat]]

    # The supply currents go to a file of their own: in the log, a note that ngspice
    # writes to stderr during gmin stepping can land inside the printed line.
    set supply [measure::read_text [file join $bench::dir $name.supply] model]
    foreach key {supply_resonator supply_qcell} {
        if {![regexp -line "^$key\\s*=\\s*(\\S+)\\s*$" $supply -> value] || ![string is double -strict $value]} {
            error "model: $name printed no $key"
        }
        dict set table $key $value
    }
    return $table
}

# SMALL-SIGNAL BLOCK RUNS
set source_off [bench::source_lines "ac 0"]
set run_x [block_ac block_x [list $source_off [drive xp "dc 0 ac 0.5"] [drive xn "dc 0 ac 0.5 180"] [hold yp] [hold yn]]]
set run_y [block_ac block_y [list $source_off [drive yp "dc 0 ac 0.5"] [drive yn "dc 0 ac 0.5 180"] [hold xp] [hold xn]]]

# The input drive is differential and the vpb drive common-mode, and with X and Y held
# neither reaches the other's ammeters, so one run serves both.
set run_in [block_ac block_in [list [bench::source_lines "ac 1"] [drive vpb "dc 0 ac 1"] \
    [hold xp] [hold xn] [hold yp] [hold yn]]]

proc y_of {cell} {
    global run_x run_y
    set va [list [differential $run_x node xp xn] [differential $run_x node yp yn]]
    set vb [list [differential $run_y node xp xn] [differential $run_y node yp yn]]
    set ia [list [differential $run_x $cell xp xn] [differential $run_x $cell yp yn]]
    set ib [list [differential $run_y $cell xp xn] [differential $run_y $cell yp yn]]
    return [model::y_matrix $ia $va $ib $vb]
}
set total [y_of all]
set qcell [y_of qcell]

proc re {value} {return [lindex $value 0]}
proc im {value} {return [lindex $value 1]}

# MODEL PARAMETERS
# Half-circuit values that hold the Y matrix exactly at f0. The gyrator takes the real
# parts off the diagonal, and the Q cell its own negative conductance at X and at Y.
set p [dict create]
dict set p gm1 [re [dict get $total y12]]
dict set p gm2 [expr {-[re [dict get $total y21]]}]
dict set p c12 [expr {[im [dict get $total y12]] / $omega}]
dict set p c21 [expr {[im [dict get $total y21]] / $omega}]
dict set p g1 [expr {-[re [dict get $qcell y11]]}]
dict set p g2 [expr {-[re [dict get $qcell y22]]}]
dict set p gx [expr {[re [dict get $total y11]] - [dict get $p gm2] + [dict get $p g1]}]
dict set p gy [expr {[re [dict get $total y22]] + [dict get $p g2]}]
dict set p cx [expr {[im [dict get $total y11]] / $omega}]
dict set p cy [expr {[im [dict get $total y22]] / $omega}]

# INPUT STAGE
# The ammeters read the current drawn from X. What the stage delivers is its negative, less
# the part that the small swing left on the held X draws through the stage's own Y11.
set vin [differential $run_in node inp inn]
set gm_input [y_of gm_input]
set drawn [model::csub [differential $run_in gm_input xp xn] \
    [model::cmul [dict get $gm_input y11] [differential $run_in node xp xn]]]
set gmi [model::cdiv $drawn $vin]
dict set p gmi [expr {-[model::cabs $gmi] * ([re $gmi] > 0 ? 1 : -1)}]
set ip [model::cdiv [model::csub [complex_value $run_in v_sp] [complex_value $run_in v_inp]] {25 0}]
set in [model::cdiv [model::csub [complex_value $run_in v_sn] [complex_value $run_in v_inn]] {25 0}]
set yin [model::cdiv [model::csub $ip $in] $vin]
dict set p gin [re $yin]
dict set p cin [expr {[im $yin] / $omega}]
set vpb [complex_value $run_in v_vpb]
set common [model::cadd [block_current $run_in resonator yp] [block_current $run_in resonator yn]]
dict set p gmp [expr {abs([re [model::cdiv $common $vpb]]) / 2.0}]

set abuf [model::cdiv [differential $run_x node outp outn] [differential $run_x node xp xn]]
dict set p abuf [expr {[model::cabs $abuf] * ([re $abuf] > 0 ? 1 : -1)}]

# MODEL DECKS
# The model needs no kit models, so its decks skip the header.
proc model_deck {name body} {
    global p
    set card ".model gyre narrow_gyre"
    dict for {key value} $p {append card " $key=[format %.8g $value]"}
    set path [file join $bench::dir $name.sp]
    set out [open $path w]
    puts $out "* $name"
    puts $out ".temp $bench::temp"
    puts $out $card
    puts $out "ngyre inp inn outp outn gyre"
    puts $out "cmixp outp 0 20f"
    puts $out "cmixn outn 0 20f"
    puts $out $body
    puts $out ".end"
    close $out
    return $path
}

# MODEL RESPONSE
set name model_ac
set body [join [list [bench::source_lines "ac 1"] \
    ".control" "set wr_singlescale" "set wr_vecnames" \
    "ac dec 2000 0.8e9 6e9" \
    "let hr = real(v(outp)-v(outn))" "let hi = imag(v(outp)-v(outn))" \
    "wrdata $name.dat hr hi" ".endc"] \n]
bench::ngspice [model_deck $name $body] $name.dat
set table [measure::read_table [file join $bench::dir $name.dat]]
set freq [dict get $table frequency]
set mag [measure::magnitude [dict get $table hr] [dict get $table hi]]
lassign [measure::peak $freq $mag] f0_model peak_model
set q_model [measure::q $freq $mag]
if {[measure::growing $freq [dict get $table hr] [dict get $table hi]]} {error "model: the model's poles grow"}

# NOISE
# Both at their own f0, with the source held at 290 K as in the centre bench.
proc noise_lines {name f} {
    return [list ".control" "set wr_singlescale" "set wr_vecnames" \
        "noise v(outp,outn) vsrc lin 3 [expr {0.999 * $f}] [expr {1.001 * $f}] 1" \
        "setplot noise1" "wrdata $name.dat inoise_spectrum" ".endc"]
}
proc noise_figure {name f} {
    set table [measure::read_table [file join $bench::dir $name.dat]]
    return [measure::nf_db [dict get $table frequency] [dict get $table inoise_spectrum] $f 50]
}
bench::ngspice [model_deck model_noise [join [list [bench::source_lines "ac 1"] {*}[noise_lines model_noise $f0_model]] \n]] model_noise.dat
set nf_model [noise_figure model_noise $f0_model]
bench::ngspice [bench::deck filter_noise [join [list [bench::core_lines $fcode $qcode] [bench::source_lines "ac 1"] \
    {*}[noise_lines filter_noise $f0]] \n]] filter_noise.dat
set nf_schematic [noise_figure filter_noise $f0]

# LINEAR SWINGS
# Half-circuit swings at the tone for a source level, from the linear model.
proc linear_swings {dbm} {
    global p tone
    set w [expr {2.0 * $model::pi * $tone}]
    set y11 [list [expr {[dict get $p gx] + [dict get $p gm2] - [dict get $p g1]}] [expr {$w * [dict get $p cx]}]]
    set y12 [list [dict get $p gm1] [expr {$w * [dict get $p c12]}]]
    set y21 [list [expr {-[dict get $p gm2]}] [expr {$w * [dict get $p c21]}]]
    set y22 [list [expr {[dict get $p gy] - [dict get $p g2]}] [expr {$w * [dict get $p cy]}]]
    set yin [list [dict get $p gin] [expr {$w * [dict get $p cin]}]]
    set emf [model::emf_amplitude $dbm]
    set vin [model::cdiv [list [expr {$emf / 2.0}] 0.0] [model::cadd {1.0 0.0} [model::cmul {25.0 0.0} $yin]]]
    set ix [model::cmul [list [dict get $p gmi] 0.0] $vin]
    set det [model::csub [model::cmul $y11 $y22] [model::cmul $y12 $y21]]
    set vx [model::cdiv [model::cmul $ix $y22] $det]
    set vy [model::cdiv [model::cmul [list [expr {-[re $y21]}] [expr {-[im $y21]}]] $vx] $y22]
    return [dict create emf $emf vin [model::cabs $vin] vx [model::cabs $vx] vy [model::cabs $vy]]
}

# GYRATOR LIMITS
# M1 and M2 carry the resonator's bias current, half its supply current on each side.
# Their limit is taken from it and not from a held drive, because the resonator's X and
# Y carry its own bias, which a 10 nF hold freezes for the length of a run, and in the
# circuit the gyrator compresses as that bias point falls.
set ib [expr {[dict get $run_x supply_resonator] / 2.0}]
if {!($ib > 0.0)} {error "model: the resonator draws no current"}
dict set p ib1 $ib
dict set p ib2 $ib

# LARGE-SIGNAL BLOCK RUNS
# The Q cell and the input stage reach X and Y through their own coupling capacitors, so
# their bias is free under a held drive. Each is driven at the swing that the linear model
# gives it for a -30 dBm source, and its fundamental over its small-signal value sets its
# tanh limit. The windows match the filter transients below: 20 ns to settle, then 24 cycles.
set fit_dbm -30
set swings [linear_swings $fit_dbm]
set start 20e-9
set stop [expr {$start + 24 / $tone}]
set tran "tran 2p [format %.6g $stop] 0 4p"
# The transistor runs are trapezoidal at an 8 ps step (51 points a cycle), which does not
# damp the tone and lowers its frequency by about (wT)^2/12, 0.12%. At tt they took about
# half the time of gear at 4 ps (large_x 95 s against 173 s, large_y 82 s against 168 s,
# the -50 dBm filter tone 77 s against 185 s, on the loaded machine), with p1db and the
# compression at -30 dBm within 0.01 dB; the model's own runs are cheap and keep gear.
set tran_circuit "tran 8p [format %.6g $stop] 0 8p"

proc block_tran {name drives vectors} {
    global harness core start stop tran_circuit tone
    set lets {}
    set names {}
    foreach {label expression} $vectors {
        lappend lets "let $label = $expression"
        lappend names $label
    }
    set body [join [list $harness $core {*}$drives ".options method=trap" \
        ".control" "set wr_singlescale" "set wr_vecnames" $tran_circuit {*}$lets \
        "wrdata $name.dat $names" ".endc"] \n]
    bench::ngspice [bench::deck $name $body] $name.dat
    set table [measure::read_table [file join $bench::dir $name.dat]]
    set time [dict get $table time]
    set result [dict create]
    foreach label $names {
        dict set result $label [model::phasor $time [dict get $table $label] $tone $start $stop]
    }
    return $result
}

set ax [dict get $swings vx]
set ay [dict get $swings vy]
set large_x [block_tran large_x [list [bench::source_lines "dc 0"] \
    [drive xp "sin(0 $ax $tone)"] [drive xn "sin(0 [expr {-$ax}] $tone)"] [hold yp] [hold yn]] \
    [list vx "v(xp)-v(xn)" i_q_x [current_expression qcell xp xn]]]
set large_y [block_tran large_y [list [bench::source_lines "sin(0 [dict get $swings emf] $tone)"] \
    [drive yp "sin(0 $ay $tone)"] [drive yn "sin(0 [expr {-$ay}] $tone)"] [hold xp] [hold xn]] \
    [list vy "v(yp)-v(yn)" vin "v(inp)-v(inn)" \
        i_q_y [current_expression qcell yp yn] i_in_x [current_expression gm_input xp xn]]]

# TANH LIMITS
# A block that does not compress at its fit swing keeps a limit far above its current.
set unlimited 1.0
proc fit_limit {key g amplitude ratio} {
    global p unlimited fits
    set limit [model::tanh_limit $g $amplitude $ratio]
    lappend fits $key $ratio
    dict set p $key [expr {$limit eq "" ? $unlimited : $limit}]
}
set fits {}
set vx [dict get $large_x vx]
set vy [dict get $large_y vy]
fit_limit il1 [dict get $p g1] [expr {[model::cabs $vx] / 2.0}] \
    [expr {-[re [model::cdiv [dict get $large_x i_q_x] $vx]] / [dict get $p g1]}]
fit_limit il2 [dict get $p g2] [expr {[model::cabs $vy] / 2.0}] \
    [expr {-[re [model::cdiv [dict get $large_y i_q_y] $vy]] / [dict get $p g2]}]
set vin [dict get $large_y vin]
fit_limit imi [dict get $p gmi] [expr {[model::cabs $vin] / 2.0}] \
    [expr {[model::cabs [model::cdiv [dict get $large_y i_in_x] $vin]] / abs([dict get $p gmi])}]

# MODEL POWER SWEEP
# Tones at 2.44 GHz from -60 to -10 dBm, read over the same window as the block runs.
proc model_tone {dbm} {
    global tran tone
    set name model_tone_m[expr {-$dbm}]
    set emf [model::emf_amplitude $dbm]
    set body [join [list [bench::source_lines "sin(0 $emf $tone)"] \
        ".control" "set wr_singlescale" "set wr_vecnames" $tran \
        "let vout = v(outp)-v(outn)" "let vsrc = v(sp)-v(sn)" \
        "wrdata $name.dat vout vsrc" ".endc"] \n]
    bench::ngspice [model_deck $name $body] $name.dat
    return [tone_gain $name]
}

# Gain from the source EMF to the mixer gates, as a phasor ratio
proc tone_gain {name} {
    global start stop tone
    set table [measure::read_table [file join $bench::dir $name.dat]]
    set time [dict get $table time]
    set out [model::phasor $time [dict get $table vout] $tone $start $stop]
    set in [model::phasor $time [dict get $table vsrc] $tone $start $stop]
    return [model::cdiv $out $in]
}

proc db {value} {return [expr {20.0 * log10([model::cabs $value])}]}

# Phase of the later gain against the earlier, in degrees
proc phase_shift {later earlier} {
    set ratio [model::cdiv $later $earlier]
    return [expr {atan2([im $ratio], [re $ratio]) * 180.0 / $model::pi}]
}

set levels {}
set gains {}
set model_gain [dict create]
for {set dbm -60} {$dbm <= -10} {incr dbm 2} {
    set gain [model_tone $dbm]
    dict set model_gain $dbm $gain
    lappend levels $dbm
    lappend gains [db $gain]
}
set p1db [model::p1db $levels $gains]

# TRANSISTORS AGAINST THE MODEL AT TWO LEVELS
# At typical only, filter_core takes the same tones as the model, so the compression of
# both is read over the same window.
set compare [dict create]
if {$bench::corner eq "tt"} {
    foreach dbm {-50 -30} {
        set name filter_tone_m[expr {-$dbm}]
        set emf [model::emf_amplitude $dbm]
        set body [join [list [bench::core_lines $fcode $qcode] \
            [bench::source_lines "sin(0 $emf $tone)"] \
            ".save v(outp) v(outn) v(sp) v(sn)" ".options method=trap" \
            ".control" "set wr_singlescale" "set wr_vecnames" $tran_circuit \
            "let vout = v(outp)-v(outn)" "let vsrc = v(sp)-v(sn)" \
            "wrdata $name.dat vout vsrc" ".endc"] \n]
        bench::ngspice [bench::deck $name $body] $name.dat
        dict set compare $dbm [tone_gain $name]
    }
}

# FIGURES
bench::note "model from block runs on the circuit ([bench::views]), corner $bench::corner, f0 code $fcode, Q code $qcode, $bench::runs ngspice runs"
bench::note "model parameters are half-circuit values taken from block runs at [format %.4f [expr {$f_block / 1e9}]] GHz, not at the transistors' f0 of [format %.4f [expr {$f0 / 1e9}]] GHz"
bench::note "model tanh limits from schematic block runs at the linear model's swings for a $fit_dbm dBm source, large over small signal: [join [lmap {key ratio} $fits {format "%s %.3f" $key $ratio}] {, }]"
foreach key {il1 il2 imi} {
    if {[dict get $p $key] == $unlimited} {bench::note "model: $key shows no compression at its fit swing, so it is left linear"}
}
bench::figure f0_error_pct [expr {100.0 * abs($f0_model - $f0) / $f0}]
bench::figure model_f0_ghz [expr {$f0_model / 1e9}]
bench::figure schematic_f0_ghz [expr {$f0 / 1e9}]
bench::figure model_q $q_model
bench::figure schematic_q [dict get $reference q]
bench::figure model_gain_db [expr {20.0 * log10($peak_model)}]
bench::figure schematic_gain_db [expr {20.0 * log10([dict get $reference peak])}]
bench::figure model_nf_db $nf_model
bench::figure schematic_nf_db $nf_schematic
bench::figure p1db_dbm $p1db
bench::figure model_gain_m50_db [db [dict get $model_gain -50]]
bench::figure model_gain_m30_db [db [dict get $model_gain -30]]
set model_compression [expr {[db [dict get $model_gain -50]] - [db [dict get $model_gain -30]]}]
set model_shift [phase_shift [dict get $model_gain -30] [dict get $model_gain -50]]
bench::figure model_phase_shift_m30_deg $model_shift
bench::figure model_compression_m30_db $model_compression
if {[dict size $compare]} {
    set compression [expr {[db [dict get $compare -50]] - [db [dict get $compare -30]]}]
    set shift [phase_shift [dict get $compare -30] [dict get $compare -50]]
    bench::figure schematic_gain_m50_db [db [dict get $compare -50]]
    bench::figure schematic_gain_m30_db [db [dict get $compare -30]]
    bench::figure schematic_phase_shift_m30_deg $shift
    bench::figure schematic_compression_m30_db $compression

    # A phase that falls at the tone as the level rises is f0 falling below it.
    set agree 1
    if {abs($model_compression - $compression) > 0.5} {
        set agree 0
        bench::note [format "model and schematic disagree: %.2f dB against %.2f dB of compression at -30 dBm" \
            $model_compression $compression]
    }
    if {$model_shift * $shift <= 0 || abs($model_shift) > 1.5 * abs($shift) || abs($shift) > 1.5 * abs($model_shift)} {
        set agree 0
        bench::note [format "model and schematic disagree: the model's phase at the tone moves %.1f degrees from -50 to -30 dBm, the schematic's %.1f degrees, so the model's f0 pull is %.1f times the schematic's" \
            $model_shift $shift [expr {$shift == 0 ? 0.0 : $model_shift / $shift}]]
    }
    if {$agree} {bench::note "model and schematic agree on compression and f0 pull at -30 dBm"}
}
bench::figure schematic_resonator_supply_ma [expr {1e3 * [dict get $run_x supply_resonator]}]
bench::figure schematic_qcell_supply_ma [expr {1e3 * [dict get $run_x supply_qcell]}]
dict for {key value} $p {bench::figure model_$key $value}
