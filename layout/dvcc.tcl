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
# Magic writes rppd without EXTBlock, so each piece gets a mask hint as large as its pSD.
proc res {name x y w l} {
  global extblock
  dev rppd $name $x $y w $w l $l bar 0 guard 0
  set hx [expr {$w / 2.0 + 0.18}]
  set hy [expr {$l / 2.0 + 0.61}]
  lappend extblock [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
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

# set the X and Z column centres and the bias devices between them
set xc 94
set zc 131
set mid [expr {($xc + $zc) / 2.0}]
set right [expr {$zc + 24.5}]

# place the IB row: bias diode, cascode bias source, tails and the X and Z sources
mos pmos XMB1 6 70 1 1 1 bottom bottom
mos pmos XMB 14 70 1 1 5 bottom bottom
set tails {XMT1 29 XMT2 42 XMT3 55 XMT4 68}
foreach {name x} $tails { mos pmos $name $x 70 1 1 8 bottom bottom }
mos pmos XMPX $xc 70 1 1 25 bottom bottom
mos pmos XMPZ $zc 70 1 1 25 bottom bottom

# join the IB gates
hw metal1 5 [expr {$zc + 1}] 69.375 0.2
vw metal3 14 68.475 69.775

# place the source resistors in the VDDA well, XRB1 as eight pieces in series
for {set k 0} {$k < 8} {incr k} { res XRB1_$k [expr {1.6 * $k}] 91 0.5 30 }
for {set k 0} {$k < 7} {incr k} {
  set xa [expr {1.6 * $k}]
  set y [expr {$k % 2 ? 75.72 : 106.28}]
  hw metal2 $xa [expr {$xa + 1.6}] $y 0.37
}
res XRB_0 13.2 88 0.5 24
res XRB_1 14.8 88 0.5 24
hw metal2 13.2 14.8 100.28 0.37
foreach {name x} $tails { res XR[string range $name 2 end] $x 91 0.5 30 }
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
  vw metal3 $x 70.415 75.72
}
foreach x [list $xc $zc] {
  stack $x 75.72 2 3
  vw metal3 $x 70.415 75.72
}

# draw the VDDA rail, well ties and well
hw metal3 -1 [expr {$right - 6}] 108.5 0.6
foreach {x y} [list 29 106.28 42 106.28 55 106.28 68 106.28 $xc 95.48 $zc 95.48] {
  stack $x $y 2 3
  vw metal3 $x $y 108.5
}
set nr [expr {$right - 6}]
ntap -1 109.6 $nr 110.2
ntap -1 72.3 $nr 72.9
ntap -1 65.2 $nr 65.8
foreach x [list -0.5 40 80 120 [expr {$nr - 0.5}]] { stack $x 109.9 1 3 }
foreach {x y} {11.2 75.72 14.8 75.72} {
  stack $x $y 2 4
  vw metal4 $x $y 108.5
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

# route vcnx, a, X and Z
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
foreach {side x} {1 30 2 34.5} {
  mos nmos XML${side}C $x 17 13 0.45 1 top top
  mos nmos XML$side $x 0 13 2 1 bottom top
  set xs [expr {$x + 0.415}]
  set xd [expr {$x - 1.19}]
  vw metal3 $xs 10.585 8.5
  hw metal3 $xd $xs 8.5
  vw metal3 $xd 8.5 6.415
  stack [expr {$x + 1.19}] -11 1 3
  drop [expr {$x + 1.19}] -6.225 -11
}
hw metal3 27.5 34.5 -7.525
drop 27.5 -7.525 30.2
hw metal3 30 34.5 24.525
drop 29.585 23.225 30.2
drop 34.085 23.225 28.975

# Place XRCX on the substrate left of the mirror as five equal pieces in series, so that
# every head lands on the 5 nm grid.
set rcx 11.54
set rcx_top [expr {5 + $rcx / 2.0 + 0.28}]
set rcx_bot [expr {5 - $rcx / 2.0 - 0.28}]
for {set k 0} {$k < 5} {incr k} { res XRCX_$k [expr {8 + 1.6 * $k}] 5 0.5 $rcx }
for {set k 0} {$k < 4} {incr k} {
  set xa [expr {8 + 1.6 * $k}]
  set y [expr {$k % 2 ? $rcx_top : $rcx_bot}]
  hw metal2 $xa [expr {$xa + 1.6}] $y 0.37
}

# route vcnx from XMB1 through XRCX to the X and Z cascode gates
hw metal3 5.31 [expr {$xc + 8}] 26.0
drop 5.31 26.0 69.775
stack 8 $rcx_top 2 3
drop 8 $rcx_top 26.0
drop [expr {$xc + 8}] 26.0 48.025

# route vcn from XRCX to the mirror cascodes, XMB2 and XMB4
stack 14.4 $rcx_bot 2 3
drop 14.4 $rcx_bot 24.525
hw metal3 14.4 [expr {$xc + 6}] 24.525
drop [expr {$xc + 6}] 24.525 41.325

# place the Miller capacitor and zero resistor
res XRC 76 20 0.5 38.65
stack 76 39.605 2 3
drop 76 39.605 28.975
stack 76 0.395 2 4
hw metal4 76 82 0.395
cut 4 82 0.395
vw metal5 82 0.395 3.5 1.0
dev cap_cmim XCC 82 8 w 8.16 l 8.16
rect metal6 80 7 [expr {$xtap + 1.03}] 9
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
ptap 24 -11.3 40 -10.7
ptap 23.6 -11.3 24.2 21
vw metal1 32 -14 -11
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
