# R2/R3 trim bank rbank_f0
load rbank_f0
units microns

proc um {value} {
    return [format %.3f $value]um
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Place a kit device with its origin at x y
proc place {name device x y args} {
    box values 0 0 0 0
    set p [sg13g2::${device}_defaults]
    foreach {key value} $args {dict set p $key $value}
    magic::gencell sg13g2::$device $name {*}$p
    set def [instance list celldef $name]
    select cell $name
    delete
    getcell $def child 0 0 parent [um $x] [um $y]
    identify $name
}

# Draw a 0.2 um via with 0.3 um pads on both metals
proc via {level x y} {
    rect m$level [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect m[expr {$level + 1}] [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Label a port on a small pad
proc pin {name layer x y index} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.08}] [expr {$x + 0.1}] [expr {$y + 0.08}]
    label $name c $layer
    port make $index
}

# Set up the grid
# The heads' contact rows are listed as row 0 bottom and top, then row 1 bottom and top.
# The channel has one M3 track for each node, B first and then tap1 to tap5.
set pitch 2.48
set array_x 49.92
set array_y 3.51
proc column {c} {
    return [expr {$::array_x + ($c - 19.5) * $::pitch}]
}
set head [list [expr {$array_y - 2.80}] [expr {$array_y - 0.41}] [expr {$array_y + 0.41}] [expr {$array_y + 2.80}]]
set tracks {}
for {set n 0} {$n < 6} {incr n} {lappend tracks [expr {-1.2 - 0.9 * $n}]}
set nmos_y -9.85
set pmos_y -14.8
set comb_y -6.7

# Join the heads of columns c1 and c2 at one head row
proc strap {row c1 c2} {
    set y [lindex $::head $row]
    rect m1 [expr {[column $c1] - 0.98}] [expr {$y - 0.13}] [expr {[column $c2] + 0.98}] [expr {$y + 0.13}]
}

# Place the resistor array
# All 80 units are equal rppd segments in one orientation, 40 columns by 2 rows, inside
# the generator's substrate ring. The string runs from B (row 0, column 1) through 38
# units of row 0 and back through 36 units of row 1 to T (row 1, column 3). The switched
# segments are the first 31 units from B, so every tap is on row 0's bottom heads, next
# to the switches. Columns 0 and 39 of both rows and columns 1 and 2 of row 1 are dummies.
place array rppd $array_x $array_y w 2.0 l 1.83 nx 40 m 2 bar 0 vias 0 doports 0

# Fold the string into a serpentine
for {set c 1} {$c <= 37} {incr c 2} {strap 0 $c [expr {$c + 1}]}
for {set c 2} {$c <= 36} {incr c 2} {strap 1 $c [expr {$c + 1}]}
for {set c 4} {$c <= 36} {incr c 2} {strap 2 $c [expr {$c + 1}]}
for {set c 3} {$c <= 37} {incr c 2} {strap 3 $c [expr {$c + 1}]}
rect m1 [expr {[column 38] - 0.98}] [expr {[lindex $head 1] - 0.13}] \
    [expr {[column 38] + 0.98}] [expr {[lindex $head 2] + 0.13}]

# Tie the dummies to the ring
foreach row {0 1 2 3} last {0 0 2 2} {
    set y [lindex $head $row]
    rect m1 0 [expr {$y - 0.13}] [expr {[column $last] + 0.98}] [expr {$y + 0.13}]
    rect m1 [expr {[column 39] - 0.98}] [expr {$y - 0.13}] [expr {2 * $array_x}] [expr {$y + 0.13}]
}

# Mark the resistor block
# Magic writes rppd without EXTBlock, so it is added here over the whole array.
set extblock [list [expr {[column 0] - 1.2}] [expr {[lindex $head 0] - 0.35}] \
    [expr {[column 39] + 1.2}] [expr {[lindex $head 3] + 0.35}]]
property MASKHINTS_EXTBLOCK $extblock

# Place the switches
# The five gates stand in a row under the switched end of the string, LSB first, each
# NMOS in 5 um fingers. Drain strips (the node nearer B) rise to an M1 comb and source
# strips meet an M2 bar across the fingers. Each PMOS sits below its NMOS.
set fingers {32 16 8 4 2}
set centres {}
set left 0.5
foreach nf $fingers {
    set half [expr {$nf * 0.415 + 0.15}]
    lappend centres [expr {$left + $half}]
    set left [expr {$left + 2 * $half + 2.0}]
}
foreach nf $fingers cx $centres k {0 1 2 3 4} {
    place sw${k}n sg13_hv_nmos $cx $nmos_y w 5.0 l 0.45 nf $nf topc 0 conn_gates 1 \
        viasrc 0 viadrn 0 viagate 0
    place sw${k}p sg13_hv_pmos $cx $pmos_y w 2.0 l 0.45 botc 0 viasrc 0 viadrn 0 viagate 0
    set first [expr {$cx - $nf * 0.415}]
    for {set i 0} {$i <= $nf} {incr i} {
        set strip [expr {$first + 0.83 * $i}]
        if {$i % 2 == 0} {
            rect m1 [expr {$strip - 0.13}] [expr {$nmos_y + 2.4}] [expr {$strip + 0.13}] [expr {$comb_y + 0.3}]
        } else {
            via 1 $strip $nmos_y
        }
    }
    rect m1 [expr {$first - 0.13}] [expr {$comb_y - 0.3}] [expr {$first + 0.83 * $nf + 0.13}] [expr {$comb_y + 0.3}]
    rect m2 [expr {$first - 0.15}] [expr {$nmos_y - 0.3}] [expr {$first + 0.83 * $nf + 0.15}] [expr {$nmos_y + 0.3}]
}

# Tie the n-well
# One n-well holds the five PMOS, with its tap along the bottom.
set well_left [expr {[lindex $centres 0] - 1.5}]
set well_right [expr {[lindex $centres 4] + 1.5}]
rect nwell [expr {$well_left - 0.7}] -18.05 [expr {$well_right + 0.7}] -13.275
rect hvnsd $well_left -17.35 $well_right -16.85
rect hvnsc [expr {$well_left + 0.17}] -17.18 [expr {$well_right - 0.17}] -17.02
rect m1 $well_left -17.25 $well_right -16.95

# Mark the thick oxide
# One marker covers every hv device, so that its edge crosses none of them.
property MASKHINTS_THKOX [list -0.4 -18.5 [expr {$well_right + 1.3}] -6.15]

# Route the string ends
via 1 [column 1] [lindex $head 1]
rect m2 -1.2 [expr {[lindex $head 1] - 0.15}] [column 1] [expr {[lindex $head 1] + 0.15}]
rect m2 -1.2 [expr {[lindex $tracks 0] - 0.15}] -0.8 [expr {[lindex $head 1] + 0.15}]
via 2 -1.0 [lindex $tracks 0]
via 1 [column 3] [lindex $head 2]
rect m2 -2.3 [expr {[lindex $head 2] - 0.15}] [column 3] [expr {[lindex $head 2] + 0.15}]

# Drop the taps to the channel
set drops [list -1.0]
foreach c {1 3 7 15 31} n {1 2 3 4 5} {
    set x [expr {[column $c] + $pitch / 2}]
    lappend drops $x
    via 1 $x [lindex $head 0]
    rect m2 [expr {$x - 0.2}] [expr {[lindex $tracks $n] - 0.15}] [expr {$x + 0.2}] [expr {[lindex $head 0] + 0.15}]
    via 2 $x [lindex $tracks $n]
}

# Wire each gate to its two nodes
# The A node meets the comb, and the PMOS drain rises to it on M3; the B node runs
# down over the fingers to the bar and on to the PMOS source.
set ends $drops
foreach cx $centres k {0 1 2 3 4} {
    set a_x [expr {$cx - 0.415}]
    set b_x [expr {$cx + 0.415}]
    set a_track [lindex $tracks $k]
    set b_track [lindex $tracks [expr {$k + 1}]]
    rect m2 [expr {$a_x - 0.2}] [expr {$comb_y - 0.15}] [expr {$a_x + 0.2}] [expr {$a_track + 0.15}]
    via 1 $a_x $comb_y
    via 2 $a_x $comb_y
    via 2 $a_x $a_track
    via 1 $a_x [expr {$pmos_y - 0.1}]
    via 2 $a_x [expr {$pmos_y - 0.1}]
    rect m2 [expr {$a_x - 0.15}] [expr {$pmos_y - 0.35}] [expr {$a_x + 0.15}] [expr {$pmos_y + 0.15}]
    rect m3 [expr {$a_x - 0.2}] [expr {$pmos_y - 0.25}] [expr {$a_x + 0.2}] [expr {$comb_y + 0.15}]
    rect m2 [expr {$b_x - 0.2}] [expr {$pmos_y - 0.25}] [expr {$b_x + 0.2}] [expr {$b_track + 0.15}]
    via 1 $b_x [expr {$pmos_y - 0.1}]
    via 2 $b_x $b_track
    lset ends $k [concat [lindex $ends $k] $a_x]
    lset ends [expr {$k + 1}] [concat [lindex $ends [expr {$k + 1}]] $b_x]
}

# Run the channel tracks
foreach y $tracks xs $ends {
    set xs [lsort -real $xs]
    rect m3 [expr {[lindex $xs 0] - 0.2}] [expr {$y - 0.2}] [expr {[lindex $xs end] + 0.2}] [expr {$y + 0.2}]
}

# Ring the block with substrate ties
# The bottom side keeps every NMOS within 7 um of a tie (LU.b allows 20 um).
set ring_left -3.0
set ring_right 102.9
set ring_bottom -19.3
set ring_top 8.2
foreach {layer half} {psd 0.23 psc 0.08 m1 0.18} {
    rect $layer [expr {$ring_left - $half}] [expr {$ring_bottom - $half}] [expr {$ring_right + $half}] [expr {$ring_bottom + $half}]
    rect $layer [expr {$ring_left - $half}] [expr {$ring_top - $half}] [expr {$ring_right + $half}] [expr {$ring_top + $half}]
    rect $layer [expr {$ring_left - $half}] [expr {$ring_bottom - $half}] [expr {$ring_left + $half}] [expr {$ring_top + $half}]
    rect $layer [expr {$ring_right - $half}] [expr {$ring_bottom - $half}] [expr {$ring_right + $half}] [expr {$ring_top + $half}]
}
rect m1 $ring_left 1.7 0.08 2.1
rect m1 [expr {2 * $array_x - 0.08}] 1.7 $ring_right 2.1

# Bring the gates down to the bottom edge
# Each PMOS gate leaves its pad sideways on M1, and each NMOS gate bar gets a tab below
# it for its via, since the bar is too narrow to hold one.
set pin_y -18.3
foreach cx $centres k {0 1 2 3 4} {
    set d_x [expr {$cx - 1.2}]
    set db_x [expr {$cx + 1.5}]
    rect m1 [expr {$d_x - 0.15}] [expr {$pmos_y + 1.045}] [expr {$cx + 0.205}] [expr {$pmos_y + 1.205}]
    via 1 $d_x [expr {$pmos_y + 1.125}]
    rect m2 [expr {$d_x - 0.15}] [expr {$pin_y - 0.2}] [expr {$d_x + 0.15}] [expr {$pmos_y + 1.275}]
    rect m1 $cx [expr {$nmos_y - 2.705}] [expr {$db_x + 0.15}] [expr {$nmos_y - 2.545}]
    rect m1 [expr {$db_x - 0.15}] [expr {$nmos_y - 3.1}] [expr {$db_x + 0.15}] [expr {$nmos_y - 2.545}]
    via 1 $db_x [expr {$nmos_y - 2.95}]
    rect m2 [expr {$db_x - 0.15}] [expr {$pin_y - 0.2}] [expr {$db_x + 0.15}] [expr {$nmos_y - 2.8}]
}

# Label the ports
pin T m2 -2.1 [lindex $head 2] 1
pin B m2 -1.0 1.0 2
foreach cx $centres k {0 1 2 3 4} {
    pin D$k m2 [expr {$cx - 1.2}] $pin_y [expr {3 + $k}]
    pin DB$k m2 [expr {$cx + 1.5}] $pin_y [expr {8 + $k}]
}
pin VDDA m1 [lindex $centres 2] -17.1 13
pin VSSA m1 $ring_left -5.0 14

gds write $::env(GDS_OUT)
quit -noprompt
