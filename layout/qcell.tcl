source [file join [file dirname [info script]] draw.tcl]

load qcell -silent
snap internal

# TRUNKS
# The nets with buses from the rows come first, nearest the rows, then the quiet ones,
# then X and Y next to the capacitors. Neighbouring trunks carry signals of the same
# phase or a quiet net, at a 2 um pitch, because the coupling between long trunks at
# the minimum pitch loaded X heavily. Each trunk spans only what lands on it.
set ports {xp xn yp yn vq vq2 vgp vg2 vdd vss}
set nets {
    d2n g2p vss g2n d2p h1p g1p d1n vdd d1p g1n h1n
    s1 s2 c2 sr sq vqp vg2 vgp vq
    yn xn vq2 xp yp
}
set pitch 2.0
set trunk_left 60.0
draw::trunks $trunk_left $nets "" "" $ports $pitch

# DEVICE ROWS
# Rows are stacked bottom up, each in its own band because its buses run right to the
# trunks, and each ends next to the trunks to keep its buses short. Every pair is
# interleaved A B B A with a dummy island at each end. The PMOS rows of G1 and of the
# reference load sit in wells of their own, tied to their sources s1 and sr. Each letter
# of a row's pattern is given its device as {gate drain source side}.
set cursor 30.0
proc stack {kind w l pattern devices dummy buses {fingers 2}} {
    global cursor trunk_left
    set nets [dict create]
    foreach {letter terminals} $devices {
        lassign $terminals gate drain source side
        dict set nets $letter [dict create gate $gate drain $drain source $source side $side]
    }
    set y0 [expr {$cursor + 1.5}]
    set island [expr {$fingers == 1 ? $l + 0.68 : 2 * $l + 1.06}]
    set width [expr {[string length $pattern] * ($island + 0.42) - 0.42}]
    set x0 [expr {$trunk_left - 2.5 - $width}]
    set extent [draw::row $kind $x0 $y0 $w $l $pattern $nets $dummy $buses $fingers]
    set cursor [expr {[lindex $extent 3] + 2.0}]
}

stack n 4.0 0.5 DAAD \
    {A {vq2 s2 vss top}} vss \
    {s2 {metal2 1.0} vss {metal2 3.0}}
stack n 2.0 0.2 DABBAD \
    {A {g2p d2p s2 bottom} B {g2n d2n s2 top}} vss \
    {d2n {metal2 0.35} s2 {metal2 1.0} d2p {metal2 1.65}}
stack p 6.0 0.2 DABBAD \
    {A {c2 d2p vdd top} B {c2 d2n vdd top}} vdd \
    {d2p {metal2 1.0} vdd {metal2 3.0} d2n {metal2 5.0}}

# Q reference leg
# Mqm and Mlr keep the schematic's single finger, because Mqm mirrors the bias block's
# 4 um fingers and two 1.95 um fingers gave 6% less tail current.
stack n 3.9 2.0 A \
    {A {vq vqp sq top}} vss \
    {vqp {metal2 1.0} sq {metal2 2.9}} 1
stack p 4.0 0.13 A \
    {A {vgp vqp sr top}} sr \
    {vqp {metal2 1.0} sr {metal2 3.0}} 1
stack p 4.0 0.3 DAAD \
    {A {vqp sr vdd top}} vdd \
    {sr {metal2 1.0} vdd {metal2 3.0}}

# G1 tail and pairs
# The tail's 96 fingers fold into two rows.
foreach half {1 2} {
    stack p 5.0 0.3 D[string repeat A 24]D \
        {A {vqp s1 vdd top}} vdd \
        {s1 {metal2 1.0} vdd {metal2 4.0}}
}
stack p 5.0 0.13 DABBAABBAABBAD \
    {A {h1p d1p s1 bottom} B {h1n d1n s1 top}} s1 \
    {d1n {metal2 0.6} s1 {metal2 2.5} d1p {metal2 4.4}}
stack n 2.0 0.2 DABBAABBAABBAABBAABBAD \
    {A {g1p d1p vss bottom} B {g1n d1n vss top}} vss \
    {d1n {metal2 0.35} vss {metal2 1.0} d1p {metal2 1.65}}

# RESISTORS
# The G2 resistors and the reference resistor lie in a band below the rows, the G1
# resistors in a band above them, each next to the devices it serves. Each pair sits
# side by side, every resistor in 20 um segments, and each end takes its own height
# below the band for its run to the trunk.
proc band {x y0 resistors} {
    set drop 1.0
    foreach resistor $resistors {
        lassign $resistor from to count
        set x [expr {[draw::resistor $x $y0 20.0 $count $from $to [list $drop [expr {$drop + 0.8}]]] + 1.0}]
        set drop [expr {$drop + 1.6}]
    }
    return [list $x $drop]
}

lassign [band [expr {$trunk_left - 42.0}] 8.0 {{d2p c2 4} {d2n c2 4} {g2p vg2 4} {g2n vg2 4}}] x drop

# The reference resistor is one rhigh segment, so that its heads count once as in the
# schematic. Its far end rises above the line.
draw::resistor [expr {$x + 1.0}] 8.0 1.0 1 sq vss [list $drop 1.0] rhigh 1.3

set band_top [expr {$cursor + 7.5}]
band [expr {$trunk_left - 22.5}] $band_top {{d1p g1p 2} {d1n g1n 2} {h1p vgp 2} {h1n vgp 2}}
set band_top [expr {$band_top + 20.86}]

# CAPACITORS
# Every capacitor has its top plate (metal6) on X or Y and its bottom plate on the
# device side, so that the bottom plate's larger capacitance to the substrate loads the
# G1 and G2 nodes, not the tank. The four small G2 capacitors stack in one column at
# the bottom, next to the G2 rows, all strapped left to the main trunks. Above them the
# plus side's G1 units stack in a column strapped left to the main trunks, and the
# minus side's in a column beyond it strapped left to a far field of trunks between the
# two. The links to that field add to each minus-side G1 node (d1n, g1n, h1n) a
# capacitance that the plus side does not carry.
set column_a [expr {$trunk_left + [llength $nets] * $pitch + 3.0}]
set axis [expr {$column_a + 42.4 + 6.0}]
set column_b [expr {$axis + 7.0}]
set small {
    {yn g2p} {yp g2n} {yp d2p} {yn d2n}
}
set caps {
    {xn h1p xp h1n 16 2 2}
    {xn g1p xp g1n 24 1 1}
    {xp d1p xn d1n 20 2 2}
}

# The far field is linked to the main one above the cell, next to the largest
# capacitors. The links run in parallel for 50 to 85 um, so they keep a 2 um
# pitch.
set column [expr {[llength $small] * 12.2}]
foreach cap $caps {
    set column [expr {$column + [lindex $cap 6] * ([lindex $cap 4] + 1.2) + 3.0}]
}
set top [expr {max($column, $band_top) + 1.0}]
set far_nets {h1n g1n xp xn d1n}
set link_y [list [expr {$top + 8.0}] [expr {$top + 6.0}] [expr {$top + 4.0}] [expr {$top + 2.0}] $top]
draw::far_trunks [expr {$axis - 4.0}] $far_nets $link_y $pitch

set y 0.0
foreach cap $small {
    lassign $cap top_net bottom_net
    draw::capacitor [expr {$axis - 6.0 - 9.2}] $y 8 $top_net $bottom_net
    set y [expr {$y + 12.2}]
}
foreach cap $caps {
    lassign $cap top_a bottom_a top_b bottom_b size nx ny
    set width [expr {$nx * ($size + 1.2)}]
    draw::capacitor [expr {$axis - 6.0 - $width}] $y $size $top_a $bottom_a $nx $ny left
    set y [expr {[draw::capacitor $column_b $y $size $top_b $bottom_b $nx $ny left far] + 3.0}]
}

draw::label_pins
select top cell
gds write $env(GDS_OUT)
quit -noprompt
