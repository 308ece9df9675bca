# azuref core layout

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

# Draw a metal2 track through the given x, with via2 on every spine of its net it crosses
proc track {net y xs {half 0.4}} {
    global spine reach
    set xs [lsort -real $xs]
    set x1 [expr {[lindex $xs 0] - 0.5}]
    set x2 [expr {[lindex $xs end] + 0.5}]
    rect m2 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    foreach sx $spine($net) {
        if {$sx > $x1 && $sx < $x2} {
            via2 $sx $y
            lappend reach($net,$sx) $y
        }
    }
}

# Draw a tap ring on its centre line
proc ring {diff contact x1 y1 x2 y2} {
    foreach {layer half inset} [list $diff 0.205 0 li 0.085 0 m1 0.145 0 $contact 0.085 0.5 mcon 0.085 0.5] {
        rect $layer [expr {$x1 - $half}] [expr {$y1 - $half + $inset}] [expr {$x1 + $half}] [expr {$y2 + $half - $inset}]
        rect $layer [expr {$x2 - $half}] [expr {$y1 - $half + $inset}] [expr {$x2 + $half}] [expr {$y2 + $half - $inset}]
        rect $layer [expr {$x1 - $half + $inset}] [expr {$y1 - $half}] [expr {$x2 + $half - $inset}] [expr {$y1 + $half}]
        rect $layer [expr {$x1 - $half + $inset}] [expr {$y2 - $half}] [expr {$x2 + $half - $inset}] [expr {$y2 + $half}]
    }
}

# Set the unit geometry, relative to the channel centre
proc unit {w l gate_to_polycont} {
    global strip top gatey gatehalf half extent
    set strip [expr {$l / 2.0 + 0.145}]
    set top [expr {$w / 2.0}]
    set gatey [expr {$w / 2.0 + $gate_to_polycont}]
    set gatehalf [expr {$l / 2.0 - 0.02}]
    set half [expr {$l / 2.0 + 0.29}]
    set extent [expr {$gatey + 0.165}]
}

# Place a unit cell with its channel centre at x y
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

# Join the gate contacts from x1 to x2 and take the gate out at x1 or x2 to its spine
proc bar {net x1 x2 y exit} {
    global spine gatey gatehalf
    set gy [expr {$y + $gatey}]
    rect m1 [expr {$x1 - $gatehalf}] [expr {$gy - 0.115}] [expr {$x2 + $gatehalf}] [expr {$gy + 0.115}]
    via1 $exit $gy
    track $net $gy [list $exit [lindex $spine($net) 0]] 0.25
}

# Draw the unit cells
puts "azuref_core: drawing unit cells"
foreach {cell device w l} {
    azuref_core_pmos pfet 10 5
    azuref_core_nmos nfet 10 10
    azuref_core_mr nfet 7 20
} {
    load $cell
    set parameters [dict merge [sky130::sky130_fd_pr__${device}_01v8_defaults] \
        [dict create w $w l $l nf 1 m 1 guard 0]]
    sky130::sky130_fd_pr__${device}_01v8_draw $parameters
}
load azuref_core

# Set the floorplan
array set spine {vdd 1.0 va 3.0 vb 5.0 vr 7.0 vss {9.0 258.0} vbias 11.0 pg 254.0 ctrl 256.0}
set vss_left [lindex $spine(vss) 0]
set vss_right [lindex $spine(vss) 1]
set left 14.0
set mr_y 5.7
set n_y {31.27 19.77}
set p_y 47.34
set c_left 206.0
set c_y 25.52

# Place the pfet row, mirrored about its centre
puts "azuref_core: pg diode and branch pfets"
unit 10 5 0.32
set pitch 6.0
set x0 [expr {$left + 1.0 + $half}]
set right [expr {$x0 + 31 * $pitch + $half + 1.0}]
set row_end [expr {$x0 + 31 * $pitch + $strip}]
set half_row "ABCABCABCABCABC"
set units "D${half_row}[string reverse $half_row]D"
array set prefix {A xpa B xpb C xpc}
array set count {A 0 B 0 C 0}
set dummies 0
set points [dict create vdd [list $left] va {} vb {}]
for {set i 0} {$i < 32} {incr i} {
    set x [expr {$x0 + $pitch * $i}]
    set letter [string index $units $i]
    if {$letter eq "D"} {
        place azuref_core_pmos dummy_p$dummies $x $p_y
        incr dummies
        strap $x $p_y 1
        dict lappend points vdd [expr {$x - $strip}] [expr {$x + $strip}]
        continue
    }
    place azuref_core_pmos $prefix($letter)$count($letter) $x $p_y
    incr count($letter)
    dict lappend points vdd [expr {$x + $strip}]
    switch $letter {
        A {dict lappend points va [expr {$x - $strip}]}
        B {dict lappend points vb [expr {$x - $strip}]}
        C {strap $x $p_y -1}
    }
}

# Run every track over the whole row, so that each unit sees the same metal
foreach {net offset} {va -3.0 vb 0.0 vdd 3.0} {
    foreach x [dict get $points $net] {via1 $x [expr {$p_y + $offset}]}
    track $net [expr {$p_y + $offset}] [concat [dict get $points $net] $spine($net) $row_end]
}
bar pg [expr {$x0 + $pitch}] [expr {$x0 + 30 * $pitch}] $p_y [expr {$x0 + 30 * $pitch}]
ring nsd nsc $left [expr {$p_y - $extent - 1.0}] $right [expr {$p_y + $extent + 1.0}]
rect nwell [expr {$left - 0.6}] [expr {$p_y - $extent - 1.6}] [expr {$right + 0.6}] [expr {$p_y + $extent + 1.6}]

# Place the MA and MB array
puts "azuref_core: MA and MB array"
unit 10 10 0.275
set pitch 11.0
set x0 [expr {$left + 1.0 + $half}]
set right [expr {$x0 + 16 * $pitch + $half + 1.0}]
set row_end [expr {$x0 + 16 * $pitch + $strip}]
set row "BABBBBABBBBABBB"
array set prefix {A xma B xmb}
array set count {A 0 B 0}
set dummies 0
foreach y $n_y units [list "D${row}D" "D[string reverse $row]D"] {
    set points [dict create va {} vb {} vss {} vr {}]
    for {set i 0} {$i < 17} {incr i} {
        set x [expr {$x0 + $pitch * $i}]
        set letter [string index $units $i]
        set drain [expr {$x - $strip}]
        set source [expr {$x + $strip}]
        if {$letter eq "D"} {
            place azuref_core_nmos dummy_n$dummies $x $y
            incr dummies
            strap $x $y 1
            dict lappend points vss $drain $source
        } elseif {$letter eq "A"} {
            place azuref_core_nmos xma$count(A) $x $y
            incr count(A)
            strap $x $y -1
            dict lappend points va $drain
            dict lappend points vss $source
        } else {
            place azuref_core_nmos xmb$count(B) $x $y
            incr count(B)
            strap $x $y -1
            dict lappend points vb $drain
            dict lappend points vr $source
        }
    }
    dict lappend points vss $left
    foreach {net offset} {va -3.6 vb -1.2 vss 1.2 vr 3.6} {
        foreach x [dict get $points $net] {via1 $x [expr {$y + $offset}]}
        track $net [expr {$y + $offset}] [concat [dict get $points $net] $spine($net) $row_end]
    }
}
ring psd psc $left [expr {[lindex $n_y 1] - $extent - 1.0}] $right [expr {[lindex $n_y 0] + $extent + 1.0}]

# Place the MR row. Its gate runs vertically (channel length along x), the
# same as MD2 in azuref_biasgen, so both keep one orientation.
puts "azuref_core: MR row"
unit 7 20 0.275
set pitch 21.0
set x0 [expr {$left + 1.0 + $half}]
set right [expr {$x0 + 11 * $pitch + $half + 1.0}]
set first [expr {$x0 + $pitch}]
set last [expr {$x0 + 10 * $pitch}]
set end [expr {$x0 + 11 * $pitch}]
place azuref_core_mr dummy_r0 $x0 $mr_y
place azuref_core_mr dummy_r1 $end $mr_y
strap $x0 $mr_y 1
strap $end $mr_y 1
for {set k 0} {$k < 10} {incr k} {
    set x [expr {$first + $pitch * $k}]
    place azuref_core_mr xmr$k $x $mr_y
    if {$k < 9} {
        rect m1 [expr {$x + $strip - 0.115}] [expr {$mr_y - $top}] [expr {$x + $pitch - $strip + 0.115}] [expr {$mr_y + $top}]
    }
}
set vss_x [list $left [expr {$x0 - $strip}] [expr {$x0 + $strip}] [expr {$last + $strip}] \
    [expr {$end - $strip}] [expr {$end + $strip}]]
foreach x $vss_x {via1 $x [expr {$mr_y + 1.5}]}
track vss [expr {$mr_y + 1.5}] [concat $vss_x $vss_left]
via1 [expr {$first - $strip}] [expr {$mr_y - 2.0}]
track vr [expr {$mr_y - 2.0}] [list [expr {$first - $strip}] $spine(vr) [expr {$end + $strip}]]
bar vbias $first $last $mr_y $first
ring psd psc $left [expr {$mr_y - $extent - 1.0}] $right [expr {$mr_y + $extent + 1.0}]

# Place the ctrl pair
puts "azuref_core: ctrl pair"
unit 10 10 0.275
set pitch 11.0
set x0 [expr {$c_left + 1.0 + $half}]
set right [expr {$x0 + 3 * $pitch + $half + 1.0}]
set pg_x {}
set vss_x [list $right]
foreach i {0 1 2 3} name {dummy_c0 xnc0 xnc1 dummy_c1} {
    set x [expr {$x0 + $pitch * $i}]
    place azuref_core_nmos $name $x $c_y
    if {[string match dummy* $name]} {
        strap $x $c_y 1
        lappend vss_x [expr {$x - $strip}] [expr {$x + $strip}]
    } else {
        lappend pg_x [expr {$x - $strip}]
        lappend vss_x [expr {$x + $strip}]
    }
}
foreach x $pg_x {via1 $x [expr {$c_y - 2.0}]}
foreach x $vss_x {via1 $x [expr {$c_y + 2.0}]}
track pg [expr {$c_y - 2.0}] [concat $pg_x $spine(pg) [expr {$x0 - $strip}]]
track vss [expr {$c_y + 2.0}] [concat $vss_x $vss_right]
bar ctrl [expr {$x0 + $pitch}] [expr {$x0 + 2 * $pitch}] $c_y [expr {$x0 + 2 * $pitch}]
ring psd psc $c_left [expr {$c_y - $extent - 1.0}] $right [expr {$c_y + $extent + 1.0}]

# Draw the spines and label the ports on metal3
puts "azuref_core: spines and ports"
set index 1
foreach net {vdd vss pg ctrl vbias va vb vr} {
    foreach x $spine($net) {
        set ys [lsort -real $reach($net,$x)]
        rect m3 [expr {$x - 0.5}] [expr {[lindex $ys 0] - 1.0}] [expr {$x + 0.5}] [expr {[lindex $ys end] + 1.0}]
    }
    if {$net eq "vr"} continue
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
puts [format "azuref_core: %.3f um by %.3f um" [magic::i2u [box width]] [magic::i2u [box height]]]
gds write build/layout/azuref_core.gds
puts "azuref_core: wrote build/layout/azuref_core.gds"
quit -noprompt
