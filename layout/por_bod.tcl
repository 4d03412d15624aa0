# por_bod layout
source layout/magic_common.tcl

# Draw the devices
set g4  [dev sg13_lv_pmos w 0.15 l 10 nf 1 viagate 0 viasrc 0 viadrn 0 botc 0]
set g5  [dev sg13_lv_pmos w 0.15 l 5 nf 1 viagate 0 viasrc 0 viadrn 0 botc 0]
set g6  [dev sg13_lv_nmos w 0.15 l 0.13 nf 1 viagate 0 viasrc 0 viadrn 0 botc 0]
set g10 [dev sg13_lv_nmos w 1 l 0.13 nf 1 viagate 0 viasrc 0 viadrn 100 topc 0 botc 1]
set gc  [dev cap_cmim w 26.7 l 26.7]

start por_bod

# Place the MOS strip on the left
# M4 and M5 are turned 90 to stand L upright. A port at (px, py) then lands at
# (x + py, y - px), with D on top, S below and the gate contact to the right.
place $g5 xm5 3.0 14.0 90
place $g4 xm4 5.0 14.0 90
place $g10 xm10 3.3 2.5
set i 0
foreach n {a b c d} {place $g6 xm6$n [expr {4.5 + 1.2 * $i}] 2.7; incr i}

# Fold M6e to M6l into two rows
# M6e to M6h are turned 180 and run right to left, M6i to M6l run left to
# right, so the stack continues as a serpentine.
set i 0
foreach n {e f g h} {place $g6 xm6$n [expr {8.1 - 1.2 * $i}] 30.0 180; incr i}
set i 0
foreach n {i j k l} {place $g6 xm6$n [expr {4.5 + 1.2 * $i}] 31.4; incr i}

# Place C1 as 3 x 3 units
# Unit (col, row) is centred at (23.95 + 28.5 col, 15.95 + 28.5 row), with
# 27.9 um Metal5 plates 0.6 um apart.
set units {a b c d e f g h i}
for {set k 0} {$k < 9} {incr k} {
  set cx($k) [expr {23.95 + 28.5 * ($k % 3)}]
  set cy($k) [expr {15.95 + 28.5 * ($k / 3)}]
  place $gc xc1[lindex $units $k] $cx($k) $cy($k)
}

# Draw the vss rail, its ptap and the M10 gate tie
r metal1 0 0 94.9 1.0
box values 1um 0.42um 9um 0.58um
sg13g2::subconn_draw
r metal1 3.17 1.0 3.43 1.955

# Bridge the C1 bottom plates to vss
for {set k 0} {$k < 9} {incr k} {
  set x $cx($k); set y $cy($k)
  if {$k % 3 < 2} {r metal5 [expr {$x+13.95}] [expr {$y-1.5}] [expr {$x+14.55}] [expr {$y+1.5}]}
  if {$k < 6}     {r metal5 [expr {$x-1.5}] [expr {$y+13.95}] [expr {$x+1.5}] [expr {$y+14.55}]}
}
foreach x {23.95 52.45 80.95} {
  r metal5 [expr {$x-0.55}] 0.2 [expr {$x+0.55}] 2.1
  via $x 0.5 1 5
}

# Bridge the C1 top plates into cap_vdd
for {set k 0} {$k < 9} {incr k} {
  set x $cx($k); set y $cy($k)
  if {$k % 3 < 2} {r metal6 [expr {$x+13.15}] [expr {$y-1.0}] [expr {$x+15.35}] [expr {$y+1.0}]}
  if {$k < 6}     {r metal6 [expr {$x-1.0}] [expr {$y+13.15}] [expr {$x+1.0}] [expr {$y+15.35}]}
}

# Chain M6a to M6d and gate them
for {set i 0} {$i < 3} {incr i} {
  set x [expr {4.5 + 1.2 * $i}]
  r metal1 [expr {$x+0.155}] 2.485 [expr {$x+1.045}] 2.645
}
r metal1 4.37 2.855 8.23 3.015
r metal1 6.15 2.855 6.45 7.3

# Run M6d up to M6e
r metal1 8.255 2.485 8.7 2.645
r metal1 8.5 2.485 8.7 30.215
r metal1 8.255 30.055 8.7 30.215

# Chain and gate the upper rows
for {set i 0} {$i < 3} {incr i} {
  set x [expr {4.5 + 1.2 * $i}]
  r metal1 [expr {$x+0.155}] 30.055 [expr {$x+1.045}] 30.215
  r metal1 [expr {$x+0.155}] 31.185 [expr {$x+1.045}] 31.345
}
r metal1 4.085 30.055 4.345 31.345
r metal1 1.3 29.685 8.23 29.845
r metal1 1.3 31.555 8.23 31.715

# Tie M6l to vss
# The source reaches the C1 bottom plate through a via stack 1.1 um from the
# MIM edge (MIM.i). The upper rows get a substrate tie of their own (LU.b).
r metal1 8.255 31.185 9.3 31.345
via 9.3 31.265 1 5
r metal5 9.0 30.965 10.1 31.565
box values 4.9um 32.3um 8.0um 32.46um
sg13g2::subconn_draw
r metal1 7.95 32.3 9.5 32.46
r metal1 9.2 31.565 9.5 32.46

# Route bo to M5 and its pad
r metal1 3.425 2.485 4.345 2.645
r metal1 3.425 2.485 3.685 3.6
r metal1 2.55 3.3 3.685 3.6
via 2.25 3.45 1 2
r metal2 2.1 3.45 2.4 17.2
r metal1 2.82 16.6 2.98 17.2
via 2.7 17.2 1 2
r metal2 0 16.9 2.4 17.5

# Route cap_vdd to M4, M5, M10 and C1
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

# Route vdd on the left trunk
r metal1 1.3 7.0 1.7 31.715
r metal1 1.3 7.0 6.45 7.3
r metal1 1.3 13.8 3.285 14.2
r metal1 4.82 19.2 4.98 19.9
r metal1 1.3 19.6 4.98 19.9
via 1.5 21.7 1 2
r metal2 0 21.4 1.8 22.0

# Draw the M4 and M5 n-well on cap_vdd
# The ntap must go to cap_vdd, never to vdd, or C1 empties into a falling rail.
r nwell 2.44 8.32 5.36 17.18
r nwell 4.44 8.32 5.36 19.68
r nsc 2.8 9.0 4.2 9.16
r nsd 2.73 8.93 4.27 9.23
r metal1 2.75 9.0 4.25 9.16
r metal1 2.9 9.16 3.2 10.2   ;# ntap of the M4/M5 well to cap_vdd

# Add the ports
pin vdd metal2 0 21.2 1 22.2
pin vss metal1 0 0 94.9 1.0
pin cap_vdd metal2 0 25.7 1 26.7
pin bo metal2 0 16.7 1 17.7
finish por_bod
quit -noprompt
