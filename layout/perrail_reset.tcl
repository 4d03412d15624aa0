# perrail_reset layout: the top. Places the four drawn leaves and CV, and
# wires them on Metal3 and Metal4 over the leaves (the leaves keep those two
# layers free but for their capacitors' via stacks). Hand-written.
# Origin lower left; box 0 0 142.9 86.9 um. Left column (x 3..44.5):
# por_buffer and CV at the bottom, por_latch, por_detector; por_bod at x 48.
# vss: Metal1 strap at x 0.5..1.5 and a bottom rail; vdd: Metal1 strap at
# x 45..46. Leaf pads and rails are at the positions their scripts draw.
source layout/magic_common.tcl
addpath build/mag

set gcv [dev cap_cmim w 11.5 l 11.5]
start perrail_reset
place por_buffer xbuf 3 0
place por_latch xlat 3 17
place por_detector xdet 3 33
place por_bod xbod 48 0
# CV: the rail's own capacitance (design review R21), beside the buffer
place $gcv xcv 31 7.5

# a route of width 0.4 on Metal3 or Metal4
proc w3 {x1 y1 x2 y2} {r metal3 [expr {min($x1,$x2)-0.2}] [expr {min($y1,$y2)-0.2}] [expr {max($x1,$x2)+0.2}] [expr {max($y1,$y2)+0.2}]}
proc w4 {x1 y1 x2 y2} {r metal4 [expr {min($x1,$x2)-0.2}] [expr {min($y1,$y2)-0.2}] [expr {max($x1,$x2)+0.2}] [expr {max($y1,$y2)+0.2}]}

# vss: left strap, the leaves' rails out to it, a bottom rail to por_bod's
r metal1 0.5 0 1.5 34
r metal1 0.5 17 3 18
r metal1 0.5 33 3 34
r metal1 0.5 0 48 1
# vdd: right strap, the leaves' rails out to it, por_bod's vdd pad
r metal1 45 2 46 64
r metal1 22.5 13 46 14
r metal1 42.3 26.4 46 27.4
r metal1 44.5 63 46 64
via 45.5 21.7 1 2
r metal2 45.5 21.45 48.5 21.95
# CV: top plate (TopMetal1) to vdd, bottom plate (Metal5) to vss
r metal6 31 6.65 40.35 8.35
via 39.5 7.5 1 6
r metal1 39.5 7.35 45 7.65
r metal5 27.45 0 28.55 1.5
via 28 0.5 1 5

# det_en: latch (top edge) to detector (bottom edge), Metal3
via 27.44 25.7 2 3
w3 27.44 25.7 27.44 29
w3 27.44 29 43.3 29
w3 43.3 29 43.3 35
via 43.3 35 2 3
# det_out: latch to detector, Metal4
via 3.945 25.7 2 4
w4 3.945 25.7 3.945 28.2
w4 3.945 28.2 41.675 28.2
w4 41.675 28.2 41.675 35
via 41.675 35 2 4
# latch_out: latch (bottom edge) to buffer, Metal3
via 14.5 18.7 2 3
w3 14.5 18.7 14.5 15.5
w3 14.5 15.5 4.0 15.5
w3 4.0 15.5 4.0 6.4
via 4.0 6.4 2 3
# bo: Metal4 trunk at x 44 to the latch and the buffer; bo from por_bod
via 41.8 18.7 2 3
w3 41.8 18.7 44 18.7
via 44 18.7 3 4
w4 44 18.7 44 5.4
via 44 5.4 3 4
w3 44 5.4 14 5.4
via 14 5.4 2 3
via 44 17.2 3 4
w3 44 17.2 48.5 17.2
via 48.5 17.2 2 3
box values 48.3um 17.0um 48.7um 17.4um; label bo c metal3
# cap_vdd: latch (right edge) to por_bod (left edge), Metal3
via 41.8 23.5 2 3
w3 41.8 23.5 47 23.5
w3 47 23.5 47 26.2
w3 47 26.2 48.5 26.2
via 48.5 26.2 2 3
# por_out_b: the buffer's pad up to a Metal3 pin
via 11.7 2.0 2 3
r metal3 11.2 1.5 12.2 2.5

# nets between the blocks, named for the benches' probes
box values 35um 28.8um 35.4um 29.2um; label det_en c metal3
box values 20um 28.0um 20.4um 28.4um; label det_out c metal4
box values 9um 15.3um 9.4um 15.7um; label latch_out c metal3
box values 44.5um 23.3um 44.9um 23.7um; label cap_vdd c metal3
pin vdd metal1 45 30 46 31
pin vss metal1 0.5 10 1.5 11
pin por_out_b metal3 11.2 1.5 12.2 2.5
finish perrail_reset
quit -noprompt
