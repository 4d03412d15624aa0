# por_latch layout
source layout/magic_common.tcl

# Draw the devices
# NMOS gates are contacted on top and PMOS gates below, facing the Metal2
# tracks between the rows.
set N {sg13_lv_nmos nf 1 topc 1 botc 0 viagate 0 viasrc 0 viadrn 0}
set P {sg13_lv_pmos nf 1 topc 0 botc 1 viagate 0 viasrc 0 viadrn 0}
foreach {i t w l} {
  m2 P 0.3 0.13  m7 N 0.15 1  m3p P 0.15 2  m3 N 0.15 2
  m3ip P 0.8 0.13  m3in N 0.5 0.13  m5ip P 0.15 1  m5in N 0.3 0.13
  m4ip P 0.3 0.5  m4in N 0.3 0.13  m8 N 0.6 0.5
  m6ip P 0.15 2  m6in N 0.3 0.13  m7ip P 0.3 0.13  m7in N 0.15 2
  m8ip P 0.3 0.13  m8in N 0.15 0.13  m9ip P 0.3 0.13  m9in N 0.15 0.13
  m10ip P 0.5 0.13  m10in N 0.3 0.13} {
  set G($i) [dev {*}[set $t] w $w l $l]
}
set G(m9) [dev sg13_lv_pmos nf 1 topc 1 botc 0 viagate 0 viasrc 0 viadrn 0 w 0.15 l 10]
foreach {i s} {c2 4 c0 2 c6 3 c7 3} {set G($i) [dev cap_cmim w $s l $s]}

# Set the rows, jogs and tracks
set W 39.3; set H 10.4
set yN 2.4; set yP 6.6; set yL 1.3; set yU 7.5
array set T {1 3.35 2 3.9 3 4.45 4 5.0 5 6.0}

# Draw wires, Via1 cuts and tracks
proc vl {x y1 y2} {r metal1 [expr {$x-0.13}] [expr {min($y1,$y2)}] [expr {$x+0.13}] [expr {max($y1,$y2)}]}
proc hl {y x1 x2} {r metal1 [expr {min($x1,$x2)-0.13}] $y [expr {max($x1,$x2)+0.13}] [expr {$y+0.26}]}
proc v1 {x y} {
  r metal1 [expr {$x-0.13}] [expr {$y-0.15}] [expr {$x+0.13}] [expr {$y+0.15}]
  r metal2 [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
  r via1 [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
}
proc trk {y x1 x2} {r metal2 $x1 [expr {$y-0.15}] $x2 [expr {$y+0.15}]}

# Locate terminal t of instance i
proc at {i t} {global G X Y; return [term $G($i) $t $X($i) $Y($i)]}

# Run a source or drain to its rail or to a feedthrough
proc torail {i t} {
  global H
  lassign [at $i $t] x y
  if {[string match *ip $i] || $i in {m2 m3p}} {vl $x $y [expr {$H-0.5}]} else {vl $x $y 0.5}
}
proc toft {i t xf} {
  global yL yU
  lassign [at $i $t] x y
  if {[string match *ip $i] || $i in {m2 m3p}} {vl $x $y [expr {$yU+0.26}]; hl $yU $x $xf} else {vl $x $y $yL; hl $yL $x $xf}
}
proc gate {i y2} {lassign [at $i G] x y; vl $x $y $y2}

start por_latch

# Place the columns
# Each column holds one device of each row, with feedthroughs between the
# columns. M9 is placed on its own at the right.
array set C {1 1.2 2 4.2 3 6.735 4 8.77 5 10.53 6 12.47 7 14.73 8 18.23 9 20.795 10 22.425 11 24.025}
array set F {1 2.45 2 5.95 3 7.52 5 11.5 7 16.48 8 19.98 9 21.61 10 23.24 11 24.81}
foreach {i c} {m2 1 m7 1 m3p 2 m3 2 m3ip 3 m3in 3 m5ip 4 m5in 4 m4ip 5 m4in 5 m8 6
               m6ip 7 m6in 7 m7ip 8 m7in 8 m8ip 9 m8in 9 m9ip 10 m9in 10 m10ip 11 m10in 11} {
  set X($i) $C($c)
  set Y($i) [expr {([string match *ip $i] || $i in {m2 m3p}) ? $yP : $yN}]
  place $G($i) x$i $X($i) $Y($i)
}
set X(m9) 32.25; set Y(m9) $yP; place $G(m9) xm9 $X(m9) $Y(m9)

# Draw the rails and their ties
r metal1 0 0 $W 1
r metal1 0 [expr {$H-1}] $W $H
box values 0.4um 0.42um [expr {$W-0.4}]um 0.58um
sg13g2::subconn_draw
r nwell 0.29 5.985 24.75 10.29
r nsc 0.6 9.82 24.3 9.98
r nsd 0.53 9.75 24.37 10.05

# Tie the sources to the rails
# The generator names the left column D and the right column S.
foreach {i t} {m7 D m3ip D m3in D m5ip S m5in S m4ip D m4in D m8 S m6ip D m6in D
               m7ip D m7in D m8ip D m8in D m9ip D m9in D m10ip D m10in D m3p S} {torail $i $t}

# Route the feedthroughs
foreach {i t f} {m2 S 1 m7 S 1 m3p D 1 m3 D 1 m3 S 2 m3ip S 3 m3in S 3 m5ip D 3 m5in D 3
                 m4ip S 5 m4in S 5 m8 D 5 m6ip S 7 m6in S 7 m7ip S 8 m7in S 8
                 m8ip S 9 m8in S 9 m9ip S 10 m9in S 10 m10ip S 11 m10in S 11} {toft $i $t $F($f)}
foreach f {1 3 5 7 8 9 10} {vl $F($f) $yL [expr {$yU+0.26}]}
vl $F(2) $yL [expr {$H-0.5}]
vl $F(11) $yL 8.85

# Join the inverter gates
foreach {n p} {m3in m3ip m5in m5ip m4in m4ip m6in m6ip m7in m7ip m8in m8ip m9in m9ip m10in m10ip} {
  gate $n [lindex [at $p G] 1]
}
foreach {f c} {7 8 8 9 9 10 10 11} {hl 4.045 $F($f) $C($c)}

# Route bo, latch_out, pl4, pl5 and pl3 on tracks
gate m7 $T(1); gate m8 $T(1); gate m3 $T(2); gate m3p $T(4); gate m2 $T(5)
trk $T(1) 1.07 39.2
foreach x [list $C(1) $C(6)] {v1 $x $T(1)}
trk $T(2) 4.07 11.65
foreach x [list $C(2) $C(4) $F(5)] {v1 $x $T(2)}
trk $T(3) 0.6 6.865
foreach x [list $F(1) $C(3)] {v1 $x $T(3)}
lassign [at m9 D] x9d y9d
vl $x9d $y9d $T(4)
trk $T(4) 4.07 [expr {$x9d+0.15}]
foreach x [list $C(2) $F(3) $C(5) $C(7) $x9d] {v1 $x $T(4)}
trk $T(5) 1.07 21.76
foreach x [list $C(1) $F(9)] {v1 $x $T(5)}

# Tie the M9 gate to vdd, its source and n-well to cap_vdd
# M9 needs a well apart from the PMOS row, since its n-well must be on cap_vdd.
lassign [at m9 G] x y
r metal1 [expr {$x-0.5}] $y [expr {$x+0.5}] [expr {$H-0.5}]
lassign [at m9 S] x y
r metal1 [expr {$x-0.13}] [expr {$y-0.18}] 38.9 [expr {$y+0.08}]
r nwell 26.57 6.04 38.8 6.96
r nsc 38.12 6.37 38.48 6.53
r nsd 38.05 6.3 38.55 6.6
v1 38.75 6.45

# Place the capacitors over the rows
# Every Via4 must stay 0.9 um or more from a MIM, as Magic's MIM.i demands.
place $G(c2) xc2 4.7 7.6
via 0.9 $T(3) 2 6
r metal6 0.05 3.6 4.0 5.3
r metal6 2.3 3.6 4.0 9.4
r metal5 6.7 0.2 7.3 5.1
via 7.0 0.5 1 5
place $G(c6) xc6 16.48 7.45
v1 $F(7) 4.175
via $F(7) 4.175 2 6
r metal6 15.63 4.0 17.33 6.5
r metal5 14.38 0.2 14.98 5.45
via 14.68 0.5 1 5
place $G(c7) xc7 22.58 5.975
v1 $F(8) 4.175
via $F(8) 4.175 2 5
r metal5 19.68 3.875 20.48 4.475
via 23.0 9.4 1 6
r metal6 22.15 7.0 23.85 10.25
place $G(c0) xc0 27.9 6.3
via 25.65 $T(4) 2 5
r metal5 25.35 4.7 26.3 5.3
via 27.9 9.4 1 6
r metal6 27.05 5.4 28.75 10.25

# Add the ports, pads and inner labels
proc pad {name x1 y1 x2 y2} {r metal2 $x1 $y1 $x2 $y2; pin $name metal2 $x1 $y1 $x2 $y2}
pin vdd metal1 0 [expr {$H-1}] $W $H
pin vss metal1 0 0 $W 1
lassign [at m2 D] x y
vl $x $y 8.85
v1 $x 8.7
pad det_out [expr {$x-0.5}] 8.2 [expr {$x+0.5}] 9.2
r metal2 38.9 2.0 39.2 3.5
pad bo 38.3 1.2 $W 2.2
pad cap_vdd 38.3 6.0 $W 7.0
v1 $F(5) 1.43
pad latch_out [expr {$F(5)-0.5}] 1.2 [expr {$F(5)+0.5}] 2.2
v1 $F(11) 8.7
pad det_en [expr {$F(11)-0.87}] 8.2 [expr {$F(11)+0.13}] 9.2
foreach {n y x} [list pl3 $T(5) 10 pl4 $T(3) 5 pl5 $T(4) 20] {
  box values ${x}um [expr {$y-0.15}]um [expr {$x+0.3}]um [expr {$y+0.15}]um
  label $n c metal2
}
finish por_latch
quit -noprompt
