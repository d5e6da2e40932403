# DVCC+ conveyor layout
units microns
snap internal
drc off

# Delete the .mag files of an earlier run first, because load would read the stale dvcc.mag.
foreach old [glob -nocomplain *.mag] { file delete $old }
load dvcc

# paint a box and straight wires
proc rect {layer x1 y1 x2 y2} {
  box ${x1}um ${y1}um ${x2}um ${y2}um
  paint $layer
}
proc hw {layer x1 x2 y {w 0.3}} {
  set h [expr {$w / 2.0}]
  rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}
proc vw {layer x y1 y2 {w 0.3}} {
  set h [expr {$w / 2.0}]
  rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

# cut a via from metal n to metal n+1, and stack them
proc cut {n x y} {
  rect metal$n [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
  rect metal[expr {$n + 1}] [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
  rect via$n [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc stack {x y from to} {
  for {set n $from} {$n < $to} {incr n} { cut $n $x $y }
}

# join two M3 points with M4
proc drop {x y1 y2} {
  cut 3 $x $y1
  cut 3 $x $y2
  vw metal4 $x $y1 $y2
}

# place a kit device with its origin at (cx, cy)
proc dev {gen name cx cy args} {
  box 0 0 0 0
  set p [sg13g2::${gen}_defaults]
  foreach {k v} $args { dict set p $k $v }
  magic::gencell sg13g2::$gen $name {*}$p
  set def [instance list celldef $name]
  select cell $name
  delete
  getcell $def child 0 0 parent ${cx}um ${cy}um
  identify $name
  select clear
}

# place a MOS with M3 drain and source bars at opposite finger ends and an M3 gate pad.
# The gate is contacted on one side only, and the pad sits 0.9 um beyond the contact row.
proc mos {type name cx cy w l nf gate dside} {
  global pin
  set topc [expr {$gate eq "top"}]
  dev sg13_hv_$type $name $cx $cy w $w l $l nf $nf topc $topc botc [expr {!$topc}] \
    conn_gates 1 viagate 0 viasrc 100 viadrn 100
  set shift [expr {$topc ? -0.095 : 0.095}]
  set yb [expr {$cy + $shift - $w / 2.0}]
  set yt [expr {$cy + $shift + $w / 2.0}]
  set pitch [expr {$l + 0.38}]
  set x0 [expr {$cx - $nf * $pitch / 2.0}]
  set x1 [expr {$cx + $nf * $pitch / 2.0}]
  set ytop [expr {$yt - 0.18}]
  set ybot [expr {$yb + 0.18}]
  if {$dside eq "top"} { set yd $ytop; set ys $ybot } else { set yd $ybot; set ys $ytop }
  for {set i 0} {$i <= $nf} {incr i} {
    set x [expr {$x0 + $i * $pitch}]
    set y [expr {$i % 2 ? $ys : $yd}]
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.2}] [expr {$x + 0.15}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.13}] [expr {$x + 0.1}] [expr {$y + 0.13}]
  }
  set xs0 [expr {$x0 + $pitch}]
  set xs1 [expr {$x1 - ($nf % 2 ? 0 : $pitch)}]
  set xd1 [expr {$x1 - ($nf % 2 ? $pitch : 0)}]
  hw metal3 $x0 $xd1 $yd 0.4
  hw metal3 $xs0 $xs1 $ys 0.4
  set yg [expr {$topc ? $yt + 0.22 : $yb - 0.22}]
  set gy [expr {$topc ? $yg + 0.9 : $yg - 0.9}]
  rect metal1 [expr {$cx - 0.15}] [expr {min($yg, $gy + 0.2)}] [expr {$cx + 0.15}] [expr {max($yg, $gy - 0.2)}]
  stack $cx $gy 1 3
  set pin($name.d) [list $x0 $xd1 $yd]
  set pin($name.s) [list $xs0 $xs1 $ys]
  set pin($name.g) [list $cx $gy]
}

# place an input half in its own well and tap ring, with the ring tied to the source.
# Both gate ends are contacted, because with one contact the generator pulls the ring in
# and leaves too little pSD past the other gate end (pSD.i1).
proc half {name cx cy {dummy 0}} {
  global pin
  dev sg13_hv_pmos $name $cx $cy w 13 l 0.45 nf 1 guard 1 topc 1 botc 1 viasrc +50 viadrn +50
  rect metal1 [expr {$cx + 0.265}] [expr {$cy - 6.0}] [expr {$cx + 1.005}] [expr {$cy + 6.0}]
  rect metal2 [expr {$cx - 0.2}] [expr {$cy + 6.575}] [expr {$cx + 0.2}] [expr {$cy + 7.1}]
  rect metal2 [expr {$cx - 0.2}] [expr {$cy - 7.05}] [expr {$cx + 0.2}] [expr {$cy - 6.575}]
  if {$dummy} {
    rect metal1 [expr {$cx - 1.005}] [expr {$cy - 6.0}] [expr {$cx - 0.265}] [expr {$cy + 6.0}]
    rect metal1 [expr {$cx - 0.215}] [expr {$cy + 6.615}] [expr {$cx + 0.215}] [expr {$cy + 7.1}]
    return
  }
  rect via2 [expr {$cx - 0.1}] [expr {$cy + 6.59}] [expr {$cx + 0.1}] [expr {$cy + 6.85}]
  vw metal3 $cx [expr {$cy + 6.72}] [expr {$cy + 8.6}]
  set pin($name.g) [list $cx [expr {$cy + 8.6}]]
  rect via2 [expr {$cx + 0.315}] [expr {$cy - 1.13}] [expr {$cx + 0.515}] [expr {$cy - 0.87}]
  hw metal3 [expr {$cx + 0.415}] [expr {$cx + 2.3}] [expr {$cy - 1.0}]
  set pin($name.s) [list [expr {$cx + 2.3}] [expr {$cy - 1.0}]]
  rect via2 [expr {$cx - 0.515}] [expr {$cy - 3.13}] [expr {$cx - 0.315}] [expr {$cy - 2.87}]
  hw metal3 [expr {$cx - 0.415}] [expr {$cx - 2.3}] [expr {$cy - 3.0}]
  set pin($name.d) [list [expr {$cx - 2.3}] [expr {$cy - 3.0}]]
}

# place an rppd piece with its heads at y +- (l/2 + 0.28).
# Magic writes rppd without EXTBlock, so each piece gets a mask hint as large as its pSD. The hints
# are kept short, because Magic refuses a command over 2048 characters.
proc res {name x y w l} {
  global extblock
  dev rppd $name $x $y w $w l $l bar 0 guard 0
  set hx [expr {$w / 2.0 + 0.18}]
  set hy [expr {$l / 2.0 + 0.61}]
  foreach v [list [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]] {
    lappend extblock [format %g $v]
  }
}

# place a resistor as equal rppd pieces in series at a 1.6 um pitch, with the bottom heads at y
# and Metal2 links that start on the side given by first. Each piece must be a whole number of
# 10 nm long, so that its heads land on the grid.
proc chain {name x y pieces w total {first top}} {
  global pin
  set l [expr {double($total) / $pieces}]
  if {abs($l * 100 - round($l * 100)) > 1e-6} {
    error "$name: $total um in $pieces pieces is off the 10 nm grid, change the piece count"
  }
  set top [expr {$y + $l + 0.56}]
  for {set k 0} {$k < $pieces} {incr k} {
    res ${name}_$k [expr {$x + 1.6 * $k}] [expr {$y + $l / 2.0 + 0.28}] $w $l
  }
  set up [expr {$first eq "top"}]
  set pin($name.0) [list $x [expr {$up ? $y : $top}]]
  for {set k 0} {$k < $pieces - 1} {incr k} {
    set xa [expr {$x + 1.6 * $k}]
    hw metal2 $xa [expr {$xa + 1.6}] [expr {$up ? $top : $y}] 0.37
    set up [expr {!$up}]
  }
  set pin($name.1) [list [expr {$x + 1.6 * ($pieces - 1)}] [expr {$up ? $top : $y}]]
}

# draw substrate and well tap strips
proc ptap {x1 y1 x2 y2} {
  rect metal1 $x1 $y1 $x2 $y2
  rect hvpsubdiff $x1 $y1 $x2 $y2
  rect hvpsubdiffcont [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
}
proc ntap {x1 y1 x2 y2} {
  rect metal1 $x1 $y1 $x2 $y2
  rect hvnsubdiff $x1 $y1 $x2 $y2
  rect hvnsubdiffcont [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
}

# label a port
proc pinlabel {name layer x y} {
  box ${x}um ${y}um ${x}um ${y}um
  label $name c $layer
  port make
}

set extblock {}

# Set the sizes still open to retuning (um). XRV1 has room for pieces up to 30 um long
# below the vcnx line, and for at most seven of them left of the mirror.
set rv1_length 210
set rv1_pieces 7
set cc_side 12.11

# set the X and Z column centres and the bias devices between them
set xc 110
set zc 147
set mid [expr {($xc + $zc) / 2.0}]
set right [expr {$zc + 24.5}]

# place the IB row: bias diode and sources, tails, and the X and Z sources
mos pmos XMB1 6 70 1 1 1 bottom bottom
mos pmos XMB 14 70 1 1 5 bottom bottom
set tails {XMT1 29 XMT2 42 XMT3 55 XMT4 68}
foreach {name x} $tails { mos pmos $name $x 70.125 1.25 1 8 bottom bottom }
mos pmos XMRNS 80.11 70 1 1 1 bottom bottom
mos pmos XMVS 85.26 70 1 1 4 bottom bottom
mos pmos XMFS 90.41 70 1 1 1 bottom bottom
mos pmos XMPX $xc 70 1 1 25 bottom bottom
mos pmos XMPZ $zc 70 1 1 25 bottom bottom

# join the IB gates, and apart from them the pg gates of XMPX and XMPZ
hw metal1 5 90.7 69.375 0.2
vw metal3 14 68.475 69.775
hw metal1 $xc $zc 69.375 0.2

# place the source resistors in the VDDA well, the long ones as pieces in series
chain XRB1 0 75.72 8 0.5 240
chain XRB 13.2 75.72 2 0.5 48
foreach {name x} $tails { res XR[string range $name 2 end] $x 88 0.5 24 }
chain XRRNS 69.6 75.72 8 0.5 240
chain XRVS 84.0 75.72 2 0.5 60
chain XRFS 91.1 75.72 8 0.5 240
chain XRRP 103.9 75.72 3 0.5 72
res XRPX $xc 85.6 1 19.2
res XRPZ $zc 85.6 1 19.2

# join resistors to sources
stack 0 75.72 2 3
vw metal3 0 73.6 75.72
hw metal3 0 6.69 73.6
vw metal3 6.69 70.415 73.6
stack 13.2 75.72 2 3
vw metal3 13.2 70.415 75.72
foreach {name x} $tails {
  stack $x 75.72 2 3
  vw metal3 $x 70.665 75.72
}
foreach x [list 80.8 84.0 91.1 $xc $zc] {
  stack $x 75.72 2 3
  vw metal3 $x 70.415 75.72
}

# draw the VDDA rail, well ties and well
hw metal3 -1 [expr {$right - 6}] 108.5 0.6
foreach {x y} [list 29 100.28 42 100.28 55 100.28 68 100.28 107.1 100.28 $xc 95.48 $zc 95.48] {
  stack $x $y 2 3
  vw metal3 $x $y 108.5
}
set nr [expr {$right - 6}]
ntap -1 109.6 $nr 110.2
ntap -1 72.3 $nr 72.9
ntap -1 65.2 $nr 65.8
foreach x [list -0.5 40 80 120 160 [expr {$nr - 0.5}]] { stack $x 109.9 1 3 }
foreach x {11.2 14.8 69.6 85.6 102.3} {
  stack $x 75.72 2 4
  vw metal4 $x 75.72 108.5
  cut 3 $x 108.5
}
foreach y {65.5 72.6} { stack -0.5 $y 1 4 }
vw metal4 -0.5 65.5 108.5
cut 3 -0.5 108.5
rect nwell -2 64.3 [expr {$nr + 1.5}] 111
rect nwell 76 52 [expr {$nr + 1.5}] 64.3

# place the output cascodes and the PMOS cascode bias diode
mos pmos XMPXC $xc 59 8 0.45 2 bottom bottom
mos pmos XMPZC $zc 59 8 0.45 2 bottom bottom
mos pmos XMB3 $mid 59 0.6 6 1 bottom bottom
drop $xc 62.915 69.775
drop $zc 62.915 69.775
hw metal3 $xc $zc 53.975
vw metal3 [expr {$mid - 3.19}] 57.675 58.975
hw metal3 [expr {$mid - 3.19}] $mid 57.675
vw metal3 $mid 53.975 57.675
stack [expr {$mid + 3.19}] 65.5 1 3
drop [expr {$mid + 3.19}] 59.215 65.5

# Draw the X driver and its Z copy as two identical columns in the same orientation, each under
# its own source and cascode, since gamma rests on their match.
foreach {c n} [list $xc XMNX $zc XMNZ] {
  set r [expr {$c + 2}]
  mos nmos ${n}C $c 44 6 0.45 8 top top
  mos nmos $n $c 33 6 0.5 8 bottom top
  res XR$n $r 22 1 9
  drop [expr {$c - 2.49}] 41.085 35.915
  drop [expr {$c + 2.49}] 41.085 35.915
  stack $r 26.78 2 3
  drop $r 30.275 26.78
  vw metal1 $r 17.22 15
}

# route a, X and Z
hw metal3 $xc $zc 48.025
hw metal3 12 $zc 28.975
set xtap [expr {$xc - 0.83}]
set ztap [expr {$zc - 0.83}]
vw metal4 $xtap 8 55.275
cut 3 $xtap 55.275
cut 3 $xtap 46.725
vw metal4 $ztap 46.725 55.275
cut 3 $ztap 55.275
cut 3 $ztap 46.725
ptap [expr {$xc - 4}] 14.7 [expr {$zc + 6}] 15.3

# place the NMOS cascode bias pair
mos nmos XMB2 [expr {$mid - 3}] 40 0.6 4 1 top top
mos nmos XMB4 [expr {$mid + 3}] 40 0.6 4 1 top top
vw metal3 [expr {$mid - 5.19}] 40.025 41.325
hw metal3 [expr {$xc + 6}] [expr {$mid + 3}] 41.325
drop [expr {$mid + 0.81}] 40.025 53.975
ptap [expr {$mid - 8}] 37.2 [expr {$mid + 8}] 37.8
vw metal1 [expr {$mid - 0.81}] 37.5 39.8
vw metal1 [expr {$mid + 5.19}] 37.5 39.8
vw metal1 [expr {$mid + 8}] 15 37.5 0.3

# Place the input quad. XM1..XM4 each take their body from their own source, so each device is
# split into two halves with a well of their own, placed 1 2 3 4 4 3 2 1 for a common centroid.
# A dummy at each end has every terminal on VDDA.
set quad {XQD0 0 XM1a a XM2a b XM3a b XM4a a XM4b a XM3b b XM2b b XM1b a XQD1 0}
set k 0
foreach {name drain} $quad {
  set x [expr {12.5 + 5.4 * $k}]
  half $name $x 40 [expr {$drain eq "0"}]
  set qx($name) $x
  incr k
}

# route gates and sources above the quad
set track {Y1 49.6 Y2 50.4 X 51.2 REF 52.0 s1 52.8 s2 53.6 s3 54.4 s4 55.2}
foreach {net y} $track { set ty($net) $y }
foreach {dev gnet snet} {XM1 Y1 s1 XM2 Y2 s2 XM3 X s3 XM4 REF s4} {
  foreach half {a b} {
    lassign $pin($dev$half.g) x y
    drop $x $y $ty($gnet)
    lassign $pin($dev$half.s) x y
    drop $x $y $ty($snet)
  }
}
hw metal3 8 55.7 $ty(Y1)
hw metal3 8 50.3 $ty(Y2)
hw metal3 28.7 $xtap $ty(X)
cut 3 $xtap $ty(X)
hw metal3 8 39.5 $ty(REF)
hw metal3 20.2 66.5 $ty(s1)
hw metal3 25.6 64.5 $ty(s2)
hw metal3 31.0 68.5 $ty(s3)
hw metal3 36.4 72.5 $ty(s4)

# feed the quad sources from the tails
foreach {x net} {33.0 s1 43.3 s2 54.0 s3 66.0 s4} { drop $x $ty($net) 69.775 }

# tie the dummies to VDDA
foreach name {XQD0 XQD1} {
  set x [expr {$qx($name) - 0.6}]
  stack $x 43 1 4
  stack $x 65.5 1 4
  vw metal4 $x 43 65.5
}

# place XR1 (s1 to s2) and XR2 (s3 to s4)
res XR1 66.5 30 0.5 33.9
res XR2 68.5 30 0.5 33.9
stack 66.5 47.33 2 3
drop 66.5 $ty(s1) 47.33
stack 68.5 47.33 2 3
drop 68.5 $ty(s3) 47.33
stack 66.5 12.67 2 3
hw metal3 64.5 66.5 12.67
drop 64.5 12.67 $ty(s2)
stack 68.5 12.67 2 3
hw metal3 68.5 72.5 12.67
drop 72.5 12.67 $ty(s4)

# route the quad drains to a and b
hw metal3 21.0 48.0 30.2
foreach {dev net} {XM1a 28.975 XM2a 30.2 XM3a 30.2 XM4a 28.975 XM4b 28.975 XM3b 30.2 XM2b 30.2 XM1b 28.975} {
  lassign $pin($dev.d) x y
  drop $x $y $net
}

# Place the mirror pair side by side, each with its cascode directly above it.
foreach {side x} {1 37.5 2 52.5} {
  mos nmos XML${side}C $x 17 13 0.45 2 top top
  mos nmos XML$side $x 0 13 3 4 bottom top
  vw metal3 $x 6.415 10.585
  set xs [expr {$x + 3.38}]
  stack $xs -11 1 3
  drop $xs -6.225 -11
}

# join the mirror gates and XML1C's drain to b, and XML2C's drain to a
hw metal3 29 52.5 -7.525
drop 29 -7.525 30.2
drop 38.33 23.225 30.2
drop 53.33 23.225 28.975

# tie the mirror to the substrate
ptap 29.4 -11.3 60.6 -10.7
ptap 29.4 -11.3 30 21
ptap 60 -11.3 60.6 21
vw metal1 40 -14 -11

# Place the cascode bias divider left of the mirror: XRV1 from vcnx to vg, then XRV2 from vg
# to VSSA.
set rv1_x -2.4
set rv2_x [expr {$rv1_x + 1.6 * $rv1_pieces}]
chain XRV1 $rv1_x -11 $rv1_pieces 0.5 $rv1_length [expr {$rv1_pieces % 2 ? "top" : "bottom"}]
chain XRV2 $rv2_x -11 13 0.5 377 bottom

# join XRV1 and XRV2 at vg and place XMV above the joint
lassign $pin(XRV1.1) x1 t1
lassign $pin(XRV2.0) x2 t2
hw metal2 $x1 $x2 $t1 0.37
vw metal2 $x2 $t1 $t2 0.37
set xv [expr {($x1 + $x2) / 2.0}]
set wv 3.6
set yv [expr {max($t1, $t2) + 1.74 + $wv / 2.0}]
mos nmos XMV $xv $yv $wv 0.6 2 bottom top
cut 2 $xv $t1
vw metal3 $xv $t1 [expr {$yv - $wv / 2.0 - 1.025}]

# take XMV's source and the foot of XRV2 to the ring
set ys [expr {$yv + 0.275 - $wv / 2.0}]
hw metal3 -4.7 $xv $ys
stack -4.7 $ys 1 3
lassign $pin(XRV2.1) x y
vw metal1 $x -13.7 $y
stack $x $y 2 3

# route vcnx from the divider and XMV to the X and Z cascodes on its own track
lassign $pin(XRV1.0) x y
stack $x $y 2 3
drop $x $y 27.9
hw metal3 $x [expr {$xc + 8}] 27.9
vw metal3 [expr {$xv - 0.98}] [expr {$yv - 0.085 + $wv / 2.0}] 24.525
drop [expr {$xv - 0.98}] 24.525 27.9
drop [expr {$xc + 8}] 27.9 48.025

# Place XRVM right of the mirror, from vcm on the mirror cascodes' track down to vcnx, and
# feed vcm from XMVS.
res XRVM 62.2 8 0.5 15.9
stack 62.2 16.23 2 3
vw metal3 62.2 16.23 24.525
stack 62.2 -0.23 2 3
hw metal3 62.2 63.3 -0.23
drop 63.3 -0.23 27.9
hw metal3 37.5 82.5 24.525
drop 82.5 24.525 69.775

# route vcn from XMB1 to XMB2 and XMB4
hw metal3 5.31 [expr {$xc + 6}] 26.0
drop 5.31 26.0 69.775
drop [expr {$xc + 6}] 26.0 41.325

# Place the class-AB control left of the X column: the floating pair and the PMOS replica stack
# in the cascode well, the NMOS replica stack and the two vcn sinks below it.
mos pmos XMFP 93 59 1 0.5 1 top bottom
mos pmos XMRP2 97 59 2 0.5 1 top top
mos pmos XMRP1 102.5 59.015 1.1 1 3 top top
mos nmos XMRN2 90.5 47 1 0.5 1 top top
mos nmos XMFN 93.88 47 0.5 0.5 1 top top
mos nmos XMFK 87 40 0.6 4 1 top top
mos nmos XMRPK 97.5 40 0.6 4 1 top top
mos nmos XMRN1 102.5 33 3.2 0.5 2 top top
res XRRN 104.5 5 0.5 33.2

# tie the vcn sinks to the substrate
ptap 84 37.2 100.5 37.8
vw metal1 100.2 -13.7 37.5
vw metal1 89.19 37.5 39.8
vw metal1 99.69 37.5 39.8

# pad the Metal2 of the narrow XMFN out to the minimum area
rect metal2 93.29 46.725 93.59 47.225
rect metal2 94.17 46.585 94.47 47.085

# route pg from XMFS to the X and Z source gates and down the floating pair
vw metal3 89.72 67.2 69.775
hw metal3 89.72 $xc 67.2
vw metal3 $xc 67.2 68.475
cut 3 93.44 67.2
cut 3 93.44 59.225
cut 3 93.44 46.975
vw metal4 93.44 46.975 67.2

# route a from the floating pair and XMFK
cut 3 92.56 58.585
cut 3 92.56 45.5
cut 3 92.56 28.975
vw metal4 92.56 28.975 58.585
vw metal3 94.32 45.5 46.835
hw metal3 92.56 94.32 45.5
vw metal3 84.81 28.975 40.025

# route vfp from XMRP2 and XMRPK to XMFP
vw metal3 96.56 59.725 61.025 0.4
hw metal3 93 97 61.025 0.4
vw metal3 93 60.525 61.025 0.4
drop 95.31 40.025 61.025

# route yp and srp of the PMOS replica stack
hw metal3 97.44 100.43 58.085
vw metal3 100.43 58.085 59.29
vw metal3 102.5 59.29 60.59
drop 103.9 58.55 75.72
stack 103.9 75.72 2 3

# route vfn from XMRNS to XMRN2 and XMFN
drop 79.42 48.4 69.775
hw metal3 79.42 93.88 48.4
vw metal3 90.06 47.225 48.4

# route yn and srn1 of the NMOS replica stack
vw metal3 90.94 44.0 46.585
hw metal3 90.94 102.5 44.0
vw metal3 102.5 34.325 44.0
stack 104.5 21.88 2 3
drop 104.5 21.88 31.485
hw metal3 102.5 104.5 31.485 0.4
vw metal1 104.5 -13.7 -11.88
stack 104.5 -11.88 2 3

# tie the vcn sinks' gates to vcn
hw metal3 87 97.5 41.325
drop 87 41.325 26.0

# place the Miller capacitor and zero resistor
set xcc 98
res XRC 76 24.725 0.5 48.1
stack 76 49.055 2 3
drop 76 49.055 28.975
stack 76 0.395 2 4
hw metal4 76 $xcc 0.395
cut 4 $xcc 0.395
vw metal5 $xcc 0.395 8 1.0
dev cap_cmim XCC $xcc 8 w $cc_side l $cc_side

# join the top plate to X
rect metal6 [expr {$xcc - 2}] 7 [expr {$xtap + 2}] 9
rect metal5 [expr {$xtap - 0.57}] 7.4 [expr {$xtap + 1.03}] 8.6
rect via5 [expr {$xtap - 0.17}] 7.69 [expr {$xtap + 0.45}] 8.31
cut 4 $xtap 8
cut 3 $xtap 8

# draw the substrate ring and ties
set ring [list -5 -14 $right 114]
lassign $ring x1 y1 x2 y2
ptap $x1 $y1 $x2 [expr {$y1 + 0.6}]
ptap $x1 [expr {$y2 - 0.6}] $x2 $y2
ptap $x1 $y1 [expr {$x1 + 0.6}] $y2
ptap [expr {$x2 - 0.6}] $y1 $x2 $y2
vw metal1 [expr {$zc + 6}] -14 15

# label the ports
pinlabel VSSA metal1 60 -13.7
pinlabel VDDA metal3 60 108.5
pinlabel IB metal1 5.2 69.375
pinlabel Y1 metal3 8 $ty(Y1)
pinlabel Y2 metal3 8 $ty(Y2)
pinlabel REF metal3 8 $ty(REF)
pinlabel X metal4 $xtap 20
pinlabel Z metal4 $ztap 50

# cover the block with one thick-oxide marker, and every rppd with EXTBlock
property MASKHINTS_THKOX [list [expr {$x1 - 1}] [expr {$y1 - 1}] [expr {$x2 + 1}] [expr {$y2 + 1}]]
property MASKHINTS_EXTBLOCK $extblock

# write the cell
select top cell
save dvcc
gds write $::env(GDS_OUT)
quit -noprompt
