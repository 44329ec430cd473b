source [file join [file dirname [info script]] .. scripts bench.tcl]

bench::init

set nodes {xdut.vpb xdut.vb xdut.vq xdut.vq2 xdut.vcm xdut.vpf xdut.vbf xdut.xp xdut.yp outp}
set devices {
    m1 xres.xm1p nmos
    m2 xres.xm2p nmos
    ib_source xres.xmpp pmos
    g1 xq.xmg1p nmos
    g1_tail xq.xmt1 nmos
    g1_load xq.xml1p pmos
    g2 xq.xmg2p nmos
    g2_tail xq.xmt2 nmos
    g2_load xq.xml2p pmos
    follower xbuf.xmfp pmos
    follower_source xbuf.xmsp pmos
}

# Code pins follow the ramping supply through 1 kohm, as a driver on the same supply would.
proc ramp_codes {prefix code} {
    set lines {}
    for {set bit 0} {$bit < 6} {incr bit} {
        set level [expr {(($code >> $bit) & 1) ? "vdd" : "0"}]
        lappend lines "r${prefix}$bit $level ${prefix}$bit 1k"
    }
    return [join $lines \n]
}

set worst 0
foreach {label fcode} {f0lo 0 f0hi 63} {
    # SUPPLY RAMP
    set name ramp_$label
    set saves [join [lmap node $nodes {string cat "v(" $node ")"}] " "]
    set body [join [list \
        "xdut inp inn outp outn iref f0_0 f0_1 f0_2 f0_3 f0_4 f0_5 q_0 q_1 q_2 q_3 q_4 q_5 boost_en div_en div_clk vdd 0 filter_core" \
        "vdd vdd 0 pwl(0 0 100n {vdd})" \
        "iref vdd iref pwl(0 0 100n 50u)" \
        "cmixp outp 0 20f" "cmixn outn 0 20f" "cdivclk div_clk 0 5f" \
        "rboost boost_en 0 1k" "rdiven div_en 0 1k" \
        "rsp inp 0 25" "rsn inn 0 25" \
        [ramp_codes f0_ $fcode] \
        [ramp_codes q_ 63] \
        ".control" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "tran 0.5n 2u 0 2n" \
        "wrdata $name.dat $saves" \
        ".endc"] \n]
    bench::ngspice [bench::deck $name $body] $name.dat
    set table [measure::read_table [file join $bench::dir $name.dat]]
    set time [dict get $table time]
    set settle 0
    foreach node $nodes {
        set values [dict get $table "v($node)"]
        set final [lindex $values end]
        set band [expr {0.02 * abs($final)}]
        set last 0
        foreach t $time v $values {
            if {abs($v - $final) > $band} {set last $t}
        }
        set settle [expr {max($settle, $last - 100e-9)}]
    }
    bench::figure settle_ns_$label [expr {max($settle, 0) * 1e9}]
    set worst [expr {max($worst, $settle)}]

    # HEADROOM AT THE FINAL POINT
    set name op_$label
    set prints {}
    foreach {device path kind} $devices {
        lappend prints "@n.xdut.$path.nsg13_lv_$kind\[vds\]" "@n.xdut.$path.nsg13_lv_$kind\[vdss\]"
    }
    set body [join [list \
        [bench::core_lines $fcode 63] \
        "rsp inp 0 25" "rsn inn 0 25" \
        ".control" \
        "op" \
        "print [join $prints { }]" \
        ".endc"] \n]
    set log [bench::ngspice [bench::deck $name $body]]
    foreach {device path kind} $devices {
        foreach quantity {vds vdss} {
            set pattern "@n\\.xdut\\.[string map {. \\.} $path]\\.nsg13_lv_$kind\\\[$quantity\\\] = (\\S+)"
            if {![regexp -nocase $pattern $log -> value]} {error "powerup: no $quantity for $path in $name.log"}
            set $quantity $value
        }
        bench::figure margin_mv_${device}_$label [expr {1e3 * (abs($vds) - abs($vdss))}]
    }
}
bench::note "schematic, corner $bench::corner, Q code 63, supply ramp 0 to $bench::vdd V in 100 ns"
bench::figure settle_ns [expr {max($worst, 0) * 1e9}]
