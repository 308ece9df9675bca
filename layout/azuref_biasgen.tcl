# azuref bias generator layout

# Define drawing helpers
proc um {value} {return [format %.3fum $value]}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect m4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Draw a metal2 track through the given x, with via2 on every spine of its net it crosses.
# A row track also reaches left to the nearest spine of its net.
proc track {net y xs {half 0.4} {reach_spine 0}} {
    global spine reach
    set xs [lsort -real $xs]
    if {$reach_spine && [info exists spine($net)]} {
        foreach sx $spine($net) {
            if {$sx < [lindex $xs 0]} {set nearest $sx}
        }
        lappend xs $nearest
        set xs [lsort -real $xs]
    }
    set x1 [expr {[lindex $xs 0] - 0.5}]
    set x2 [expr {[lindex $xs end] + 0.5}]
    rect m2 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    if {![info exists spine($net)]} return
    foreach sx $spine($net) {
        if {$sx > $x1 && $sx < $x2} {
            via2 $sx $y
            lappend reach($net,$sx) $y
        }
    }
}

# Draw a straight tap on its centre line, contacts kept 0.5 from its ends
proc tap {diff contact x1 y1 x2 y2} {
    foreach {layer half inset} [list $diff 0.205 0 li 0.085 0 m1 0.145 0 $contact 0.085 0.5 mcon 0.085 0.5] {
        if {$y1 == $y2} {
            rect $layer [expr {$x1 - $half + $inset}] [expr {$y1 - $half}] [expr {$x2 + $half - $inset}] [expr {$y1 + $half}]
        } else {
            rect $layer [expr {$x1 - $half}] [expr {$y1 - $half + $inset}] [expr {$x1 + $half}] [expr {$y2 + $half - $inset}]
        }
    }
}

# Draw a tap ring, with a tap line between each pair of rows
proc ring {diff contact x1 x2 ys} {
    global extent
    set y1 [expr {[lindex $ys 0] - $extent - 1.0}]
    set y2 [expr {[lindex $ys end] + $extent + 1.0}]
    tap $diff $contact $x1 $y1 $x1 $y2
    tap $diff $contact $x2 $y1 $x2 $y2
    foreach y [concat $y1 [lmap a [lrange $ys 0 end-1] b [lrange $ys 1 end] {expr {($a + $b) / 2.0}}] $y2] {
        tap $diff $contact $x1 $y $x2 $y
    }
}

# Set the unit geometry, relative to the channel centre
proc unit {cell w l gate_to_polycont} {
    global unit_cell strip top gatey half extent
    set unit_cell $cell
    set strip [expr {$l / 2.0 + 0.145}]
    set top [expr {$w / 2.0}]
    set gatey [expr {$w / 2.0 + $gate_to_polycont}]
    set half [expr {$l / 2.0 + 0.29}]
    set extent [expr {$gatey + 0.165}]
}

proc place {cell name x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name
}

# Strap a gate contact to the drain (side -1) or source (side 1) strip
proc strap {x y side} {
    global strip top gatey
    set inner [expr {$x + $side * ($strip - 0.445)}]
    set outer [expr {$x + $side * ($strip + 0.115)}]
    rect m1 [expr {min($inner, $outer)}] [expr {$y + $top - 0.2}] [expr {max($inner, $outer)}] [expr {$y + $gatey + 0.115}]
}

# Place a row of units. Each letter of the pattern is a kind in the legend:
# {name drain source gate}, where gate is {strap side}, {top net} or {bottom net}.
# A name ending in _ is numbered in the order placed, across rows.
proc row {y xs pattern legend tracks {extra {}}} {
    global unit_cell strip gatey count
    set points $extra
    set gates {}
    foreach x $xs letter [split $pattern ""] {
        lassign [dict get $legend $letter] name drain source gate
        if {[string index $name end] eq "_"} {
            dict incr count $name
            set name $name[expr {[dict get $count $name] - 1}]
        }
        place $unit_cell $name $x $y
        dict lappend points $drain [expr {$x - $strip}]
        dict lappend points $source [expr {$x + $strip}]
        lassign $gate kind value
        switch $kind {
            strap {strap $x $y $value}
            top {dict lappend gates [list $value 1] $x}
            bottom {dict lappend gates [list $value -1] $x}
        }
    }
    foreach {net offset} $tracks {
        set ty [expr {$y + $offset}]
        foreach x [dict get $points $net] {via1 $x $ty}
        track $net $ty [dict get $points $net] 0.4 1
    }
    dict for {key gate_xs} $gates {
        lassign $key net side
        set ty [expr {$y + $side * $gatey}]
        foreach x $gate_xs {via1 $x $ty}
        track $net $ty $gate_xs 0.25 1
    }
}

# Draw the unit cells
set count {}
puts "azuref_biasgen: drawing unit cells"
foreach {cell device w l} {
    azuref_biasgen_pmos pfet 10 5
    azuref_biasgen_nmos nfet 10 10
    azuref_biasgen_md2 nfet 7 20
} {
    load $cell
    sky130::sky130_fd_pr__${device}_01v8_draw [dict merge [sky130::sky130_fd_pr__${device}_01v8_defaults] \
        [dict create w $w l $l nf 1 m 1 guard 0]]
}
load azuref_biasgen_cap
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
    [dict create w 20 l 25]]
load azuref_biasgen

# Set the floorplan. Spines on the left serve the pair block and MD2,
# spines between the pair block and the pfet array serve the array.
array set spine {
    vss 1.0 vdd {3.0 141.5} nt {5.0 143.5} v0 {7.0 145.5}
    v1 {9.0 147.5} v2 {11.0 149.5} vbias {13.0 151.5} pg 139.5
}
set md2_y 6.0
set pair_left 15.0
set pair_y {18.5 31.0 43.5 56.0}
set pfet_left 153.5
set pfet_y {19.5 32.0 44.5}
set cap_x 259.5
set cap_y 26.7

# Place the MD2 stack, gates vertical as in the core's MR row
puts "azuref_biasgen: MD2 row"
unit azuref_biasgen_md2 7 20 0.275
set x0 [expr {1.0 + $half}]
set md2_right [expr {$x0 + 16 * 21.0 + $half + 1.0}]
set vss_x [list 0.0 $md2_right]
set gate_x {}
for {set i 0} {$i < 17} {incr i} {
    set x [expr {$x0 + 21.0 * $i}]
    if {$i == 0 || $i == 16} {
        place azuref_biasgen_md2 dummy_md2_[expr {$i / 16}] $x $md2_y
        strap $x $md2_y 1
        lappend vss_x [expr {$x - $strip}] [expr {$x + $strip}]
        continue
    }
    place azuref_biasgen_md2 xmd2_[expr {$i - 1}] $x $md2_y
    lappend gate_x $x
    if {$i < 15} {
        rect m1 [expr {$x + $strip - 0.115}] [expr {$md2_y - $top}] [expr {$x + 21.0 - $strip + 0.115}] [expr {$md2_y + $top}]
    }
}

# Tie the stack ends
strap [expr {$x0 + 21.0}] $md2_y -1
lappend vss_x [expr {$x0 + 15 * 21.0 + $strip}]
ring psd psc 0.0 $md2_right $md2_y

# Run the links between spines over the MD2 row
set gate_track [expr {$md2_y + $gatey}]
foreach x $gate_x {via1 $x $gate_track}
track v0 $gate_track [concat $gate_x $spine(v0)] 0.25
foreach x $vss_x {via1 $x [expr {$md2_y - 1.8}]}
track vss [expr {$md2_y - 1.8}] [concat $vss_x $spine(vss) [expr {$cap_x + 7.0}]]
foreach {net offset} {vdd 2.4 nt 1.0 v1 -0.4 v2 -3.2} {
    track $net [expr {$md2_y + $offset}] $spine($net)
}
track vbias [expr {$md2_y - 4.6}] [concat $spine(vbias) [expr {$cap_x - 8.0}]]

# Place the pair block: pair 3, MD1, pair 1 and pair 2 from the bottom up.
# MD1 has a short row of its own so that it sits beside the tails of pairs 3 and 1.
puts "azuref_biasgen: pair rows and MD1"
unit azuref_biasgen_nmos 10 10 0.275
set x0 [expr {$pair_left + 1.0 + $half}]
set pair_right [expr {$x0 + 10 * 11.0 + $half + 1.0}]
set eleven {}
set eight {}
for {set i 0} {$i < 11} {incr i} {lappend eleven [expr {$x0 + 11.0 * $i}]}
for {set i 0} {$i < 8} {incr i} {lappend eight [expr {$x0 + 16.5 + 11.0 * $i}]}
set dummy {dummy_n_ vss vss {strap 1}}
lassign $pair_y y3 ym y1 y2
row $y3 $eleven DIITTOTTIID [dict create D $dummy I {xmi3_ vdd s3 {top v2}} \
    O {xmo3 vbias s3 {strap -1}} T {xmt3_ s3 vss {bottom nt}}] \
    {vdd -3.6 s3 -1.2 vbias 1.2 vss 3.6} [list vss $pair_left]
row $ym [lrange $eleven 4 6] DMD [dict create D $dummy M {xmd1 nt vss {strap -1}}] \
    {nt -1.2 vss 3.6} [list vss $pair_left]
row $y1 $eight DIIOTIID [dict create D $dummy I {xmi1_ vdd s1 {top v0}} \
    O {xmo1 v1 s1 {strap -1}} T {xmt1 s1 vss {bottom nt}}] \
    {vdd -3.6 s1 -1.2 v1 1.2 vss 3.6} [list vss $pair_left]
row $y2 $eight DIITOIID [dict create D $dummy I {xmi2_ vdd s2 {top v1}} \
    O {xmo2 v2 s2 {strap -1}} T {xmt2 s2 vss {bottom nt}}] \
    {vdd -3.6 s2 -1.2 v2 1.2 vss 3.6} [list vss $pair_left]
ring psd psc $pair_left $pair_right $pair_y

# Place the pg array, groups interleaved about its centre unit
puts "azuref_biasgen: pg array"
unit azuref_biasgen_pmos 10 5 0.32
set x0 [expr {$pfet_left + 1.0 + $half}]
set pfet_right [expr {$x0 + 14 * 6.0 + $half + 1.0}]
set xs {}
for {set i 0} {$i < 15} {incr i} {lappend xs [expr {$x0 + 6.0 * $i}]}
set legend [dict create D {dummy_p_ vdd vdd {strap 1}} \
    A {xpd2_ v0 vdd {top pg}} B {xpd1_ nt vdd {top pg}} C {xpo3_ vbias vdd {top pg}} \
    E {xpo1_ v1 vdd {top pg}} F {xpo2_ v2 vdd {top pg}}]
# The 37 units leave two of the 39 inner places free, so the middle row ends in two dummies.
foreach y $pfet_y pattern {DAAACABFBACAAAD DDACACEBECACADD DAAACABFBACAAAD} side {v2 v1 v2} {
    row $y $xs $pattern $legend [list v0 -4.0 nt -2.0 vbias 0.0 $side 2.0 vdd 4.0] [list vdd $pfet_left]
}
ring nsd nsc $pfet_left $pfet_right $pfet_y
rect nwell [expr {$pfet_left - 0.6}] [expr {[lindex $pfet_y 0] - $extent - 1.6}] \
    [expr {$pfet_right + 0.6}] [expr {[lindex $pfet_y end] + $extent + 1.6}]

# Place the vbias filter cap and tie its plates to the links
puts "azuref_biasgen: filter cap"
place azuref_biasgen_cap xcf $cap_x $cap_y
set plate_bottom [expr {$cap_y - 12.7}]
rect m3 [expr {$cap_x + 4.0}] [expr {$md2_y - 2.1}] [expr {$cap_x + 10.93}] [expr {$plate_bottom + 0.1}]
via2 [expr {$cap_x + 7.0}] [expr {$md2_y - 1.8}]
rect m4 [expr {$cap_x - 10.4}] [expr {$md2_y - 4.9}] [expr {$cap_x - 7.6}] [expr {$cap_y - 12.0}]
via3 [expr {$cap_x - 9.5}] [expr {$md2_y - 4.6}]
rect m3 [expr {$cap_x - 9.8}] [expr {$md2_y - 4.9}] [expr {$cap_x - 7.75}] [expr {$md2_y - 4.3}]
via2 [expr {$cap_x - 8.0}] [expr {$md2_y - 4.6}]

# Draw the spines and label the ports on metal3
puts "azuref_biasgen: spines and ports"
set index 1
foreach net {vdd vss pg vbias nt v0 v1 v2} {
    foreach x $spine($net) {
        set ys [lsort -real $reach($net,$x)]
        rect m3 [expr {$x - 0.5}] [expr {[lindex $ys 0] - 1.0}] [expr {$x + 0.5}] [expr {[lindex $ys end] + 1.0}]
    }
    if {$index > 4} continue
    set x [lindex $spine($net) 0]
    set y [lindex [lsort -real $reach($net,$x)] end]
    box values [um [expr {$x - 0.5}]] [um $y] [um [expr {$x + 0.5}]] [um [expr {$y + 1.0}]]
    label $net center metal3
    port make $index
    incr index
}

# Write the GDS
file mkdir build/layout
select top cell
set bounds [box values]
set width [expr {([lindex $bounds 2] - [lindex $bounds 0]) * 0.005}]
set height [expr {([lindex $bounds 3] - [lindex $bounds 1]) * 0.005}]
puts "azuref_biasgen: [um $width] by [um $height], [format %.0f [expr {$width * $height}]] um2"
gds write build/layout/azuref_biasgen.gds
puts "azuref_biasgen: wrote build/layout/azuref_biasgen.gds"
quit -noprompt
