# por_buffer layout
source layout/magic_common.tcl

# Draw the devices
set n12 [dev sg13_lv_nmos w 0.5 l 0.13 nf 1 botc 0 viagate 0]
set n13 [dev sg13_lv_nmos w 1.5 l 0.13 nf 1 botc 0 viagate 0]
set nb  [dev sg13_lv_nmos w 1 l 0.13 nf 1 botc 0 viagate 0]
set p12 [dev sg13_lv_pmos w 0.8 l 0.13 nf 1 topc 0 viagate 0]
set p13 [dev sg13_lv_pmos w 2.5 l 0.13 nf 1 topc 0 viagate 0]
set cb  [dev cap_cmim w 4 l 4]
start por_buffer

# Place the two rows and CB
place $n12 xm12n 3 3.5
place $p12 xm12p 3 9.5
place $n13 xm13n 7 3.5
place $p13 xm13p 7 9.5
place $nb  xmb 11 3.5
place $cb  xcb 16 7

# Draw the rails and their ties
r metal1 0 0 19.5 1
r metal1 0 13 19.5 14
foreach x {1.5 9 14} {box values [expr {$x-1}]um 0.42um [expr {$x+1}]um 0.58um; sg13g2::subconn_draw}
r nwell 2.0 8.3 8.0 13.95
r nsc 2.6 13.42 7.4 13.58
r nsd 2.53 13.35 7.47 13.65

# Tie the NMOS sources to vss
foreach {g x y} [list $n12 3 3.5 $n13 7 3.5 $nb 11 3.5] {
  lassign [term $g S $x $y] sx sy; r metal1 [expr {$sx-0.15}] 0.5 [expr {$sx+0.15}] $sy }

# Pad the INV12 NMOS source stub
# This stub alone is under the Metal2 area rule (M2.d).
lassign [term $n12 S 3 3.5] sx sy; r metal2 [expr {$sx-0.1}] [expr {$sy-0.45}] [expr {$sx+0.1}] [expr {$sy+0.35}]

# Tie the PMOS sources to vdd
foreach {g x y} [list $p12 3 9.5 $p13 7 9.5] {
  lassign [term $g S $x $y] sx sy; r metal1 [expr {$sx-0.15}] $sy [expr {$sx+0.15}] 13.5 }

# Wire INV12
lassign [term $n12 G 3 3.5] gx gny; lassign [term $p12 G 3 9.5] gx gpy
r metal1 2.87 [expr {$gny-0.08}] 3.13 [expr {$gpy+0.08}]
r metal1 0.5 6.25 3.13 6.55
via 1.0 6.4 1 2
r metal2 0.5 5.9 1.5 6.9
lassign [term $n12 D 3 3.5] dx dny; lassign [term $p12 D 3 9.5] dx dpy
r metal2 [expr {$dx-0.1}] [expr {$dny-0.3}] [expr {$dx+0.1}] [expr {$dpy+0.3}]

# Route b2 to INV13 and CB
r metal2 [expr {$dx-0.1}] 7.15 6.4 7.45
via 6.1 7.3 1 2
lassign [term $n13 G 7 3.5] gx gny; lassign [term $p13 G 7 9.5] gx gpy
r metal1 6.87 [expr {$gny-0.08}] 7.13 [expr {$gpy+0.08}]
r metal1 5.8 7.15 12.3 7.45
via 12.3 7.3 1 5
r metal5 12.0 6.7 13.6 7.3

# Join the INV13 and MB drains
lassign [term $n13 D 7 3.5] dx dny; lassign [term $p13 D 7 9.5] dx dpy
r metal2 [expr {$dx-0.1}] 1.8 [expr {$dx+0.1}] [expr {$dpy+0.3}]
lassign [term $nb D 11 3.5] bx bny
r metal2 [expr {$bx-0.1}] 1.8 [expr {$bx+0.1}] [expr {$bny+0.3}]
r metal2 [expr {$dx-0.1}] 1.8 [expr {$bx+0.1}] 2.1
r metal2 8.2 1.5 9.2 2.5

# Bring the MB gate to its pad
lassign [term $nb G 11 3.5] gx gy
r metal1 10.87 [expr {$gy-0.08}] 11.13 5.5
via 11 5.4 1 2
r metal2 10.5 4.9 11.5 5.9

# Tie the CB top plate to vdd
r metal6 15.15 7 16.85 14.35
via 16 13.5 1 6

# Add the ports
pin vdd metal1 0 13 19.5 14
pin vss metal1 0 0 19.5 1
pin latch_out metal2 0.5 5.9 1.5 6.9
pin bo metal2 10.5 4.9 11.5 5.9
pin por_out_b metal2 8.2 1.5 9.2 2.5
finish por_buffer
quit -noprompt
