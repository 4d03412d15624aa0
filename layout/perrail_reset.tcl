# perrail_reset top layout
source layout/magic_common.tcl
addpath build/mag

# Place the leaves and CV
# The left column holds por_buffer and CV, por_latch and por_detector from the
# bottom up, and por_bod stands to their right.
set gcv [dev cap_cmim w 11.5 l 11.5]
start perrail_reset
place por_buffer xbuf 3 0
place por_latch xlat 3 17
place por_detector xdet 3 33
place por_bod xbod 48 0
place $gcv xcv 31 7.5

# Route 0.4 um wires on Metal3 and Metal4
# The leaves keep these two layers free except for their capacitors' via
# stacks, so the top routes over them.
proc w3 {x1 y1 x2 y2} {r metal3 [expr {min($x1,$x2)-0.2}] [expr {min($y1,$y2)-0.2}] [expr {max($x1,$x2)+0.2}] [expr {max($y1,$y2)+0.2}]}
proc w4 {x1 y1 x2 y2} {r metal4 [expr {min($x1,$x2)-0.2}] [expr {min($y1,$y2)-0.2}] [expr {max($x1,$x2)+0.2}] [expr {max($y1,$y2)+0.2}]}

# Strap vss on the left and along the bottom
r metal1 0.5 0 1.5 34
r metal1 0.5 17 3 18
r metal1 0.5 33 3 34
r metal1 0.5 0 48 1

# Strap vdd between the column and por_bod
r metal1 45 2 46 64
r metal1 22.5 13 46 14
r metal1 42.3 26.4 46 27.4
r metal1 44.5 63 46 64
via 45.5 21.7 1 2
r metal2 45.5 21.45 48.5 21.95

# Tie the CV plates to vdd and vss
r metal6 31 6.65 40.35 8.35
via 39.5 7.5 1 6
r metal1 39.5 7.35 45 7.65
r metal5 27.45 0 28.55 1.5
via 28 0.5 1 5

# Route det_en on Metal3
via 27.44 25.7 2 3
w3 27.44 25.7 27.44 29
w3 27.44 29 43.3 29
w3 43.3 29 43.3 35
via 43.3 35 2 3

# Route det_out on Metal4
via 3.945 25.7 2 4
w4 3.945 25.7 3.945 28.2
w4 3.945 28.2 41.675 28.2
w4 41.675 28.2 41.675 35
via 41.675 35 2 4

# Route latch_out to the buffer
via 14.5 18.7 2 3
w3 14.5 18.7 14.5 15.5
w3 14.5 15.5 4.0 15.5
w3 4.0 15.5 4.0 6.4
via 4.0 6.4 2 3

# Route bo on a Metal4 trunk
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

# Route cap_vdd to por_bod
via 41.8 23.5 2 3
w3 41.8 23.5 47 23.5
w3 47 23.5 47 26.2
w3 47 26.2 48.5 26.2
via 48.5 26.2 2 3

# Bring por_out_b up to Metal3
via 11.7 2.0 2 3
r metal3 11.2 1.5 12.2 2.5

# Label the inner nets for the benches' probes
box values 35um 28.8um 35.4um 29.2um; label det_en c metal3
box values 20um 28.0um 20.4um 28.4um; label det_out c metal4
box values 9um 15.3um 9.4um 15.7um; label latch_out c metal3
box values 44.5um 23.3um 44.9um 23.7um; label cap_vdd c metal3
pin vdd metal1 45 30 46 31
pin vss metal1 0.5 10 1.5 11
pin por_out_b metal3 11.2 1.5 12.2 2.5
finish perrail_reset
quit -noprompt
