source [file join [file dirname [info script]] .. scripts bench.tcl]

bench::init

set nodes {
    xdut.vpb xdut.vb xdut.vq xdut.vq2 xdut.vcm xdut.vpf xdut.vbf xdut.vgp
    xdut.xq.vqp xdut.xq.sr xdut.xq.s1 xdut.xq.d1p xdut.xq.g1p xdut.xq.h1p
    xdut.xp xdut.yp outp
    xdut.xin.vg xdut.xin.c xdut.xin.f xdut.xin.dp
    xdut.xloop.vcn xdut.xloop.vbd xdut.xloop.vcp xdut.xloop.int xdut.xloop.mg
}
set devices {
    m1 xres.xm1p nmos
    m2 xres.xm2p nmos
    ib_source xres.xmpp pmos
    g1 xq.xmg1p nmos
    g1_pmos xq.xml1p pmos
    g1_tail xq.xmt1 pmos
    g2 xq.xmg2p nmos
    g2_tail xq.xmt2 nmos
    g2_load xq.xml2p pmos
    follower xbuf.xmfp pmos
    follower_source xbuf.xmsp pmos
}

# REFERENCE AND TAIL LEGS
# Their currents are compared with the intended operating point as well as their nodes.
set legs {
    f0_reference xbias.xmpr pmos
    q_reference xq.xmtr pmos
    g1_tail xq.xmt1 pmos
    ib_source xres.xmpp pmos
    input_replica xin.xmr nmos
    loop_reference xloop.xmbp pmos
    loop_memory xloop.xmm pmos
}

# FOURTH ORDER
# Both tanks (xresa, xqa at X_A; xresb, xqb at X_B), each with its own Q reference (vqa,
# vqb) and loop, and gm_couple with its self-biased drain common-mode loop (c, f), its
# gate bias (vg, gh) and its drains (dp, dn).
if {$bench::order == 4} {
    set nodes {
        xdut.vpb xdut.vb xdut.vqa xdut.vqb xdut.vq2 xdut.vcm xdut.vpf xdut.vbf xdut.vgp
        xdut.xqa.vqp xdut.xqa.sr xdut.xqa.s1 xdut.xqa.d1p xdut.xqa.g1p xdut.xqa.h1p
        xdut.xqb.vqp xdut.xqb.sr xdut.xqb.s1 xdut.xqb.d1p xdut.xqb.g1p xdut.xqb.h1p
        xdut.xap xdut.yap xdut.xbp xdut.ybp outp
        xdut.xin.vg xdut.xin.c xdut.xin.f xdut.xin.dp
        xdut.xcouple.vg xdut.xcouple.gh xdut.xcouple.c xdut.xcouple.f xdut.xcouple.dp
        xdut.xcouple.gnp xdut.xcouple.sn
        xdut.xloopa.vcn xdut.xloopa.vbd xdut.xloopa.vcp xdut.xloopa.int xdut.xloopa.mg
        xdut.xloopb.vcn xdut.xloopb.vbd xdut.xloopb.vcp xdut.xloopb.int xdut.xloopb.mg
    }
    set devices {}
    foreach tank {a b} {
        lappend devices m1_$tank xres$tank.xm1p nmos m2_$tank xres$tank.xm2p nmos \
            ib_source_$tank xres$tank.xmpp pmos g1_$tank xq$tank.xmg1p nmos \
            g1_pmos_$tank xq$tank.xml1p pmos g1_tail_$tank xq$tank.xmt1 pmos \
            g2_$tank xq$tank.xmg2p nmos g2_tail_$tank xq$tank.xmt2 nmos \
            g2_load_$tank xq$tank.xml2p pmos
    }
    lappend devices couple_input xcouple.xmip nmos couple_cascode xcouple.xmcp nmos \
        couple_load xcouple.xmpp pmos couple_bias xcouple.xmbp pmos \
        follower xbuf.xmfp pmos follower_source xbuf.xmsp pmos
    set legs {f0_reference xbias.xmpr pmos input_replica xin.xmr nmos couple_replica xcouple.xmr nmos}
    foreach tank {a b} {
        lappend legs q_reference_$tank xq$tank.xmtr pmos g1_tail_$tank xq$tank.xmt1 pmos \
            ib_source_$tank xres$tank.xmpp pmos loop_reference_$tank xloop$tank.xmbp pmos \
            loop_memory_$tank xloop$tank.xmm pmos
    }
}

# INTENDED STATE
# Hints for the operating point with every leg conducting; the solver starts from them
# and settles on the nearest solution, so only the branch is chosen here.
proc intended_nodesets {} {
    set vdd $bench::vdd
    if {$bench::order == 4} {
        set lines [list ".nodeset v(xdut.vpb)=[expr {$vdd - 0.6}] v(xdut.vgp)=0.23 v(xdut.vb)=0.85"]
        foreach tank {a b} {
            lappend lines ".nodeset v(xdut.vq$tank)=0.45 v(xdut.xq$tank.vqp)=[expr {$vdd - 0.6}] v(xdut.xq$tank.sr)=0.85 v(xdut.xq$tank.s1)=0.85" \
                ".nodeset v(xdut.xq$tank.d1p)=0.5 v(xdut.xq$tank.d1n)=0.5 v(xdut.x${tank}p)=0.3 v(xdut.x${tank}n)=0.3"
        }
        return [join $lines \n]
    }
    return [join [list \
        ".nodeset v(xdut.vpb)=[expr {$vdd - 0.6}] v(xdut.vq)=0.45 v(xdut.vgp)=0.23" \
        ".nodeset v(xdut.xq.vqp)=[expr {$vdd - 0.6}] v(xdut.xq.sr)=0.85 v(xdut.xq.s1)=0.85" \
        ".nodeset v(xdut.xq.d1p)=0.5 v(xdut.xq.d1n)=0.5 v(xdut.vb)=0.85 v(xdut.xp)=0.3 v(xdut.xn)=0.3"] \n]
}

# A drawn cell's device is found by its nets and may be extracted as several fingers in
# parallel; the ramps follow the first finger, and the operating point sums them all.
proc fingers {path} {
    global finger_memo
    if {![info exists finger_memo($path)]} {set finger_memo($path) [bench::simulated_devices $path]}
    return $finger_memo($path)
}

proc leg_vector {path kind} {
    return "@n.xdut.[lindex [fingers $path] 0]\[ids\]"
}

proc leg_vectors {path} {
    return [lmap finger [fingers $path] {string cat "@n.xdut." $finger "\[ids\]"}]
}

# One supply ramp; returns the table of the listed nodes and leg currents.
proc ramp {name fcode rise stop step largest} {
    global nodes legs
    set saves [lmap node $nodes {string cat "v(" $node ")"}]
    foreach {leg path kind} $legs {lappend saves [leg_vector $path $kind]}
    return [bench::run_table $name [list \
        "xdut inp inn outp outn iref f0_0 f0_1 f0_2 f0_3 f0_4 f0_5 q_0 q_1 q_2 q_3 q_4 q_5 [concat $bench::select_pins boost_en] div_en div_clk vdd 0 $bench::core" \
        {*}[lmap pin $bench::select_pins {string cat "r$pin $pin 0 1k"}] \
        "vdd vdd 0 pwl(0 0 $rise {vdd})" \
        "iref vdd iref pwl(0 0 $rise 50u)" \
        "cmixp outp 0 20f" "cmixn outn 0 20f" "cdivclk div_clk 0 5f" \
        "rboost boost_en 0 1k" "rdiven div_en 0 1k" \
        "rsp inp 0 25" "rsn inn 0 25" \
        [bench::ramp_codes f0_ $fcode] \
        [bench::ramp_codes q_ 63] \
        ".save [join $saves { }]"] \
        [list "tran $step $stop 0 $largest"] $saves]
}

# Every listed node and leg current at the end of a ramp against the intended operating
# point. A leg stuck at zero current is flat at the end of the ramp, so it is caught here
# and not by the settling time.
proc against_intended {label table point} {
    global nodes legs
    set worst 0
    set keys [lmap node $nodes {string cat "v(" $node ")"}]
    foreach {leg path kind} $legs {lappend keys [leg_vector $path $kind]}
    foreach key $keys {
        set final [lindex [dict get $table $key] end]
        if {![dict exists $point $key]} {error "powerup: no $key in the operating point"}
        set intended [dict get $point $key]
        set floor [expr {[string match v(* $key] ? 1e-3 : 1e-6}]
        set error [expr {100.0 * abs($final - $intended) / max(abs($intended), $floor)}]
        set worst [expr {max($worst, $error)}]
        if {$error > 2.0} {
            error "powerup: $key ends at $final after the $label ramp against $intended at the intended point"
        }
    }
    return $worst
}

set worst 0
foreach {label fcode} {f0lo 0 f0hi 63} {
    # SUPPLY RAMP
    set table [ramp ramp_$label $fcode 100n 2u 0.5n 2n]
    set settle [bench::settle_time $table $nodes 100e-9]
    set slowest [lindex [lsort -real -index 1 [lmap node $nodes {list $node [bench::settle_time $table [list $node] 100e-9]}]] end 0]
    bench::note "slowest node after the $label ramp: $slowest"
    bench::figure settle_ns_$label [expr {max($settle, 0) * 1e9}]
    set worst [expr {max($worst, $settle)}]

    # HEADROOM AT THE INTENDED POINT
    set name op_$label
    set prints {}
    foreach {device path kind} $devices {
        set finger [lindex [fingers $path] 0]
        lappend prints "@n.xdut.$finger\[vds\]" "@n.xdut.$finger\[vdss\]"
    }
    set levels [lmap node $nodes {string cat "v(" $node ")"}]
    foreach {leg path kind} $legs {lappend levels {*}[leg_vectors $path]}
    set body [join [list \
        [bench::core_lines $fcode 63] \
        "rsp inp 0 25" "rsn inn 0 25" \
        [intended_nodesets] \
        ".control" \
        "op" \
        "print [join $prints { }]" \
        "print [join $levels { }]" \
        ".endc"] \n]
    set log [bench::ngspice [bench::deck $name $body]]
    set point [dict create]
    foreach key $levels {
        set pattern "[string map {( \\( ) \\) . \\. [ \\[ ] \\]} $key] = (\\S+)"
        if {![regexp -nocase $pattern $log -> value]} {error "powerup: no $key in $name.log"}
        dict set point $key $value
    }
    foreach {leg path kind} $legs {
        set current 0.0
        foreach vector [leg_vectors $path] {set current [expr {$current + abs([dict get $point $vector])}]}
        bench::figure current_ua_${leg}_$label [expr {1e6 * $current}]
    }
    bench::figure end_vs_intended_pct_$label [against_intended $label $table $point]
    if {$bench::corner eq "ss_cold" && $label eq "f0hi"} {
        # SLOW RAMP
        # A 10 us ramp injects little displacement current, so a leg that relies on it to
        # start would stay off here.
        set slow [ramp slow_$label $fcode 10u 12u 5n 20n]
        bench::figure slow_end_vs_intended_pct_$label [against_intended slow $slow $point]
    }
    foreach {device path kind} $devices {
        set finger [lindex [fingers $path] 0]
        foreach quantity {vds vdss} {
            set pattern "@n\\.xdut\\.[string map {. \\.} $finger]\\\[$quantity\\\] = (\\S+)"
            if {![regexp -nocase $pattern $log -> value]} {error "powerup: no $quantity for $path in $name.log"}
            set $quantity $value
        }
        bench::figure margin_mv_${device}_$label [expr {1e3 * (abs($vds) - abs($vdss))}]
    }
}

# G1 / gX AT FULL SCALE
# Filter mode only: in test mode the amplitude loop's memory holds a sampled gate voltage,
# which an operating point cannot solve, so the boost has no static G1 / gX. The probe
# reaches the second-order core's Q cell only.
foreach {label fcode} [expr {$bench::order == 4 ? {} : {f0lo 0 f0hi 63}}] {
    set ratio [lindex [bench::g1_over_gx g1gx_f${fcode}_b0 $fcode 63 0 2000] 0]
    bench::figure g1_over_gx_$label $ratio
}

bench::note "[bench::views], corner $bench::corner, Q code 63, supply ramp 0 to $bench::vdd V in 100 ns"
bench::figure settle_ns [expr {max($worst, 0) * 1e9}]
