# Filter capacitor cfilt
load cfilt
units microns

# Place one cap_cmim with its Metal5 corner at x y
proc place {name x y w l} {
    set p [sg13g2::cap_cmim_defaults]
    dict set p w $w
    dict set p l $l
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::cap_cmim $name {*}$p
}

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc frame {layer x1 y1 x2 y2 width} {
    rect $layer $x1 $y1 $x2 [expr {$y1 + $width}]
    rect $layer $x1 [expr {$y2 - $width}] $x2 $y2
    rect $layer $x1 $y1 [expr {$x1 + $width}] $y2
    rect $layer [expr {$x2 - $width}] $y1 $x2 $y2
}

# Set up the grid
# A unit's Metal5 reaches 0.6 um past its MIM plate, so the unit pitch is 30.02 um.
set side 28.82
set strip 6
set unit 30.02
set dummy 7.2
set gap 2.0
set rowgap 6.0
set xs {}
for {set column 0} {$column < 4} {incr column} {
    lappend xs [expr {$dummy + $gap + $column * ($unit + $gap)}]
}
set ys [list [expr {$dummy + $gap}] [expr {$dummy + $gap + $unit + $rowgap}]]
set right [expr {[lindex $xs end] + $unit + $gap}]
set top [expr {[lindex $ys end] + $unit + $gap}]
set xmax [expr {$right + $dummy}]
set ymax [expr {$top + $dummy}]
set xcentres {}
foreach x $xs {lappend xcentres [expr {$x + $unit / 2}]}
set ycentres {}
foreach y $ys {lappend ycentres [expr {$y + $unit / 2}]}

# Place the eight units
# C1 and C2 are each one such cell. Its eight equal units sit in parallel in a 4 x 2
# array, so their common centroid is the array centre. A ring of 6 um dummy strips,
# both plates on BOT, gives every unit the same MIM neighbour at the same space on
# all four sides. Every unit has the same four BOT straps and one TOP strap.
puts "cfilt: placing units"
set n 0
foreach y $ys {
    foreach x $xs {
        place unit[incr n] $x $y $side $side
    }
}

# Place the dummy ring
puts "cfilt: placing dummies"
set n 0
foreach x $xs {
    place dummy[incr n] $x 0 $side $strip
    place dummy[incr n] $x $top $side $strip
}
foreach y $ys {
    place dummy[incr n] 0 $y $strip $side
    place dummy[incr n] $right $y $strip $side
}
foreach x [list 0 $right] {
    foreach y [list 0 $top] {
        place dummy[incr n] $x $y $strip $strip
    }
}

# Strap every Metal5 plate to its four neighbours
puts "cfilt: wiring BOT"
foreach y $ycentres {
    rect m5 0 [expr {$y - 2}] $xmax [expr {$y + 2}]
}
foreach x $xcentres {
    rect m5 [expr {$x - 2}] 0 [expr {$x + 2}] $ymax
}
frame m5 -4 -4 [expr {$xmax + 4}] [expr {$ymax + 4}] 4

# Tie each dummy top plate to the BOT ring through TopVia1
set half [expr {$dummy / 2}]
foreach x [list $half {*}$xcentres [expr {$xmax - $half}]] {
    rect m6 [expr {$x - 2}] -4 [expr {$x + 2}] 1.5
    rect via5 [expr {$x - 1.4}] -3.4 [expr {$x + 1.4}] -0.6
    rect m6 [expr {$x - 2}] [expr {$ymax - 1.5}] [expr {$x + 2}] [expr {$ymax + 4}]
    rect via5 [expr {$x - 1.4}] [expr {$ymax + 0.6}] [expr {$x + 1.4}] [expr {$ymax + 3.4}]
}
foreach y $ycentres {
    rect m6 -4 [expr {$y - 2}] 1.5 [expr {$y + 2}]
    rect via5 -3.4 [expr {$y - 1.4}] -0.6 [expr {$y + 1.4}]
    rect m6 [expr {$xmax - 1.5}] [expr {$y - 2}] [expr {$xmax + 4}] [expr {$y + 2}]
    rect via5 [expr {$xmax + 0.6}] [expr {$y - 1.4}] [expr {$xmax + 3.4}] [expr {$y + 1.4}]
}

# Run the TOP bus along the row gap
# It leaves the block on both sides, over the BOT ring and the substrate ring.
puts "cfilt: wiring TOP"
set bus [expr {[lindex $ys 0] + $unit + $rowgap / 2}]
rect m6 -7.8 [expr {$bus - 2}] [expr {$xmax + 7.8}] [expr {$bus + 2}]
foreach x $xcentres {
    rect m6 [expr {$x - 2}] [expr {$bus - 4}] [expr {$x + 2}] [expr {$bus + 4}]
}

# Surround the block with a substrate tie ring
puts "cfilt: drawing the substrate ring"
foreach {layer edge width} {psd 7.8 1.0 m1 7.8 1.0 psc 7.6 0.6} {
    frame $layer -$edge -$edge [expr {$xmax + $edge}] [expr {$ymax + $edge}] $width
}

# Label the ports
box values -7.8um [expr {$bus - 2}]um -5.8um [expr {$bus + 2}]um
label TOP c m6
port make 1
box values [expr {$xmax / 2 - 2}]um -4um [expr {$xmax / 2 + 2}]um 0um
label BOT c m5
port make 2

# Check and write
select top cell
drc check
drc catchup
puts "cfilt: magic drc errors [drc list count total]"
puts "cfilt: bbox [box values]"
gds write $::env(GDS_OUT)
puts "cfilt: wrote $::env(GDS_OUT)"
quit -noprompt
