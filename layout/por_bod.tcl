# por_bod layout: brown-out detector (spice/por_bod.sp), hand-written.
# Ports vdd vss cap_vdd bo. Origin lower left; box 0 0 94.9 86.9 um.
# MOS strip x 0..9.7 on the left, C1 (3 x 3 cmim units) x 10..94.9:
# M10 and M6a..M6d at the bottom, M4 and M5 above them, M6e..M6l in two
# rows at y 30 and 31.4 with a substrate tie of their own (LU.b).
# vss: Metal1 rail along the bottom; vdd, bo, cap_vdd: Metal2 pads on the left edge.
source layout/magic_common.tcl

# devices, as in the netlist; PMOS placed turned 90 (L upright)
set g4  [dev sg13_lv_pmos w 0.15 l 10 nf 1 viagate 0 viasrc 0 viadrn 0 botc 0]
set g5  [dev sg13_lv_pmos w 0.15 l 5 nf 1 viagate 0 viasrc 0 viadrn 0 botc 0]
set g6  [dev sg13_lv_nmos w 0.15 l 0.13 nf 1 viagate 0 viasrc 0 viadrn 0 botc 0]
set g10 [dev sg13_lv_nmos w 1 l 0.13 nf 1 viagate 0 viasrc 0 viadrn 100 topc 0 botc 1]
set gc  [dev cap_cmim w 26.7 l 26.7]

start por_bod
# turned 90: a port at (px, py) lands at (x + py, y - px); D on top, S below,
# gate contact a column on the right
place $g5 xm5 3.0 14.0 90
place $g4 xm4 5.0 14.0 90
place $g10 xm10 3.3 2.5
set i 0
foreach n {a b c d} {place $g6 xm6$n [expr {4.5 + 1.2 * $i}] 2.7; incr i}
# M6e..M6h turned 180 (gate contact below), right to left; M6i..M6l upright,
# left to right: the stack runs on as a serpentine
set i 0
foreach n {e f g h} {place $g6 xm6$n [expr {8.1 - 1.2 * $i}] 30.0 180; incr i}
set i 0
foreach n {i j k l} {place $g6 xm6$n [expr {4.5 + 1.2 * $i}] 31.4; incr i}
# C1: unit (col, row) centred at (23.95 + 28.5 col, 15.95 + 28.5 row),
# Metal5 plates 27.9 um, 0.6 um apart
set units {a b c d e f g h i}
for {set k 0} {$k < 9} {incr k} {
  set cx($k) [expr {23.95 + 28.5 * ($k % 3)}]
  set cy($k) [expr {15.95 + 28.5 * ($k / 3)}]
  place $gc xc1[lindex $units $k] $cx($k) $cy($k)
}

# vss: rail, ptap under it, M10 gate
r metal1 0 0 94.9 1.0
box values 1um 0.42um 9um 0.58um
sg13g2::subconn_draw
r metal1 3.17 1.0 3.43 1.955
# C1 bottom plates: Metal5 bridges across the 0.6 um gaps, three tabs down to the rail
for {set k 0} {$k < 9} {incr k} {
  set x $cx($k); set y $cy($k)
  if {$k % 3 < 2} {r metal5 [expr {$x+13.95}] [expr {$y-1.5}] [expr {$x+14.55}] [expr {$y+1.5}]}
  if {$k < 6}     {r metal5 [expr {$x-1.5}] [expr {$y+13.95}] [expr {$x+1.5}] [expr {$y+14.55}]}
}
foreach x {23.95 52.45 80.95} {
  r metal5 [expr {$x-0.55}] 0.2 [expr {$x+0.55}] 2.1
  via $x 0.5 1 5
}
# C1 top plates: TopMetal1 bridges into one cap_vdd plate
for {set k 0} {$k < 9} {incr k} {
  set x $cx($k); set y $cy($k)
  if {$k % 3 < 2} {r metal6 [expr {$x+13.15}] [expr {$y-1.0}] [expr {$x+15.35}] [expr {$y+1.0}]}
  if {$k < 6}     {r metal6 [expr {$x-1.0}] [expr {$y+13.15}] [expr {$x+1.0}] [expr {$y+15.35}]}
}

# M6a..M6d: S to next D links, gate row, gate row up to the vdd line
for {set i 0} {$i < 3} {incr i} {
  set x [expr {4.5 + 1.2 * $i}]
  r metal1 [expr {$x+0.155}] 2.485 [expr {$x+1.045}] 2.645
}
r metal1 4.37 2.855 8.23 3.015
r metal1 6.15 2.855 6.45 7.3
# M6d source up a Metal1 line at x 8.5..8.7 to M6e (row at y 30)
r metal1 8.255 2.485 8.7 2.645
r metal1 8.5 2.485 8.7 30.215
r metal1 8.255 30.055 8.7 30.215
# rows at y 30 (contacts above the gates) and 31.4: S to next D links,
# M6h to M6i on the left, gate rows out to the vdd trunk
for {set i 0} {$i < 3} {incr i} {
  set x [expr {4.5 + 1.2 * $i}]
  r metal1 [expr {$x+0.155}] 30.055 [expr {$x+1.045}] 30.215
  r metal1 [expr {$x+0.155}] 31.185 [expr {$x+1.045}] 31.345
}
r metal1 4.085 30.055 4.345 31.345
r metal1 1.3 29.685 8.23 29.845
r metal1 1.3 31.555 8.23 31.715
# M6l source to vss: C1's bottom plate (Metal5, x >= 10) through a via
# stack 1.1 um from the MIM edge (MIM.i), and a substrate tie above the rows
r metal1 8.255 31.185 9.3 31.345
via 9.3 31.265 1 5
r metal5 9.0 30.965 10.1 31.565
box values 4.9um 32.3um 8.0um 32.46um
sg13g2::subconn_draw
r metal1 7.95 32.3 9.5 32.46
r metal1 9.2 31.565 9.5 32.46
# bo: M10 source to M6a drain, up to a via, Metal2 column to M5 drain and the pad
r metal1 3.425 2.485 4.345 2.645
r metal1 3.425 2.485 3.685 3.6
r metal1 2.55 3.3 3.685 3.6
via 2.25 3.45 1 2
r metal2 2.1 3.45 2.4 17.2
r metal1 2.82 16.6 2.98 17.2
via 2.7 17.2 1 2
r metal2 0 16.9 2.4 17.5
# cap_vdd: M10 drain stub up, M5 source via, M4 source and gate via, trunk,
# C1 top plate down to Metal2, pad line
r metal2 2.945 3.0 3.145 10.5
r metal1 2.82 10.5 2.98 11.4
via 3.0 10.5 1 2
r metal1 4.82 8.3 5.285 9.2
via 5.1 8.1 1 2
r metal2 4.9 8.1 5.3 10.5
r metal2 2.7 10.2 6.95 10.8
r metal2 6.65 10.2 6.95 26.5
r metal2 0 25.9 9.1 26.5
r metal6 7.95 25.35 11.5 27.05
via 8.8 26.2 2 6
# vdd: trunk on the left, line under the well, M5 gate, M4 drain, pad via
r metal1 1.3 7.0 1.7 31.715
r metal1 1.3 7.0 6.45 7.3
r metal1 1.3 13.8 3.285 14.2
r metal1 4.82 19.2 4.98 19.9
r metal1 1.3 19.6 4.98 19.9
via 1.5 21.7 1 2
r metal2 0 21.4 1.8 22.0
# n-well of M4 and M5 (cap_vdd), ntap at its bottom
r nwell 2.44 8.32 5.36 17.18
r nwell 4.44 8.32 5.36 19.68
r nsc 2.8 9.0 4.2 9.16
r nsd 2.73 8.93 4.27 9.23
r metal1 2.75 9.0 4.25 9.16
r metal1 2.9 9.16 3.2 10.2   ;# ntap of the M4/M5 well to cap_vdd

pin vdd metal2 0 21.2 1 22.2
pin vss metal1 0 0 94.9 1.0
pin cap_vdd metal2 0 25.7 1 26.7
pin bo metal2 0 16.7 1 17.7
finish por_bod
quit -noprompt
