source [file join [file dirname [info script]] draw.tcl]

load resonator -silent
snap internal

# DEVICE ROWS
# M1 and M2 are interleaved A B B A with a dummy island at each end, so that both
# sides see the same gradient and the same neighbours. M2 takes 4 um fingers to
# leave room for four buses over its diffusion. Each row's buses are stacked with the
# plus net below and the minus net above the shared one, so that X and Y of the same
# side face each other and the two sides load alike.
set m1 [dict create \
    A [dict create gate yp drain xp source vss side bottom] \
    B [dict create gate yn drain xn source vss side top]]
set m2 [dict create \
    A [dict create gate vb drain yp source xp side top] \
    B [dict create gate vb drain yn source xn side top]]
set mp [dict create \
    A [dict create gate vpb drain yp source vdd side top] \
    B [dict create gate vpb drain yn source vdd side top]]

set nets {vdd yp xp xn yn vss vb vpb}
set trunk_left 39.5
set top 22.0
draw::trunks $trunk_left $nets -1.5 $top

draw::row n 0 0 2.0 0.2 DABBAABBAABBAABBAABD $m1 vss \
    {xp {metal2 0.35} vss {metal2 1.0} xn {metal2 1.65}}
draw::row n 0 4.0 4.0 0.2 DABBAABBAD $m2 vss \
    {yp {metal3 0.5} xp {metal2 1.3} xn {metal2 2.3} yn {metal3 3.3}}
draw::row p 0 11.0 3.75 0.3 DABBAABBAABBAABBAD $mp vdd \
    {yp {metal2 0.6} vdd {metal2 1.85} yn {metal2 3.1}}

# TANK CAPACITOR
# CX is split into two halves with their plates swapped, so that the bottom plate's
# capacitance to the substrate loads both sides alike. Y needs no capacitor of its own,
# because the wiring of the three rows gives it about 30 fF a side.
set caps {
    {xp xn 2.0 0}
    {xn xp 2.0 1}
}
set cap_left [expr {$trunk_left + 8 * 0.8 + 5.5}]
foreach cap $caps {
    lassign $cap top_net bottom_net size slot
    draw::capacitor $cap_left [expr {$slot * 6.0}] $size $top_net $bottom_net
}

draw::label_pins
select top cell
gds write $env(GDS_OUT)
quit -noprompt
