# por_detector layout
source layout/magic_common.tcl

# Draw the devices
set gn  [dev sg13_lv_nmos w 4 l 0.13 nf 68 botc 0 viagate 0]
set gp  [dev sg13_lv_pmos w 4 l 0.7 nf 20 topc 0 viagate 0]
set gr  [dev rhigh w 0.5 l 5 bar 0 guard 0]
set gmh [dev sg13_lv_nmos w 1 l 0.13 nf 1 botc 0 viagate 0]
set ghp [dev sg13_lv_pmos w 0.6 l 0.13 nf 1 topc 0 viagate 0 viasrc 0 viadrn 0]
set gip [dev sg13_lv_pmos w 0.3 l 1 nf 1 topc 0 viagate 0 viadrn 0]
set gmk [dev sg13_lv_pmos w 0.15 l 10 nf 1 topc 0 viagate 0 viasrc 0 polycov 50]
set gin [dev sg13_lv_nmos w 1 l 0.13 nf 1 botc 0 viagate 0 viasrc 0]
set ghn [dev sg13_lv_nmos w 0.5 l 0.13 nf 1 botc 0 viagate 0 viasrc 0]
set gcd [dev cap_cmim w 2.6 l 2.6]
set gc3 [dev cap_cmim w 3 l 3]

start por_detector
set W 41.5; set H 31

# Paint with expressions and small cuts
proc rx {layer args} {r $layer {*}[lmap v $args {uplevel 1 [list expr $v]}]}
proc cut {k x1 y1 x2 y2} {
  r metal$k [expr {$x1-0.05}] [expr {$y1-0.05}] [expr {$x2+0.05}] [expr {$y2+0.05}]
  r metal[expr {$k+1}] [expr {$x1-0.05}] [expr {$y1-0.05}] [expr {$x2+0.05}] [expr {$y2+0.05}]
  r via$k $x1 $y1 $x2 $y2
}

# Place the NMOS row, MN centred among MD's fingers, dummy each end
# The NMOS row is at the bottom, 19 um from the block's n-wells (R26). Strip i
# is at sn(i) and finger i lies between strips i and i+1. Strips 0, 68 and
# the odd ones are vss, strip 34 is o1 and the other even ones are md.
set xn 19.2; set yn 3.3
place $gn xmn $xn $yn
proc sn {i} {global xn; expr {$xn - 17.34 + 0.51 * $i}}
proc gn {i} {expr {[sn $i] + 0.255}}
for {set i 0} {$i <= 68} {incr i} {
  set x [sn $i]
  if {$i == 0 || $i == 68 || $i % 2} {
    rx metal2 {$x-0.1} 0.3 {$x+0.1} {$yn-2.0}
    r via1 [expr {$x-0.1}] 0.4 [expr {$x+0.1}] 0.8
  } elseif {$i != 34} {
    rx metal2 {$x-0.1} {$yn+1.8} {$x+0.1} {$yn+2.85}
  }
}

# Bus the MD gates and drains
rx metal2 {[sn 2]-0.1} {$yn+2.45} 37.0 {$yn+2.85}
rx metal1 {[gn 1]-0.13} {$yn+2.045} {[gn 32]+0.13} {$yn+2.265}
rx metal1 {[gn 35]-0.13} {$yn+2.045} {[gn 66]+0.13} {$yn+2.265}
foreach i {8 24 43 59} {
  rx metal1 {[gn $i]-0.13} {$yn+2.045} {[gn $i]+0.13} {$yn+2.95}
  cut 1 [expr {[gn $i]-0.1}] [expr {$yn+2.55}] [expr {[gn $i]+0.1}] [expr {$yn+2.75}]
}

# Tie the dummy gates to vss
rx metal1 {[sn 0]-0.15} {$yn+1.8} {[sn 0]+0.15} {$yn+2.205}
rx metal1 {[sn 0]-0.15} {$yn+2.045} {[gn 0]+0.13} {$yn+2.205}
rx metal1 {[sn 68]-0.15} {$yn+1.8} {[sn 68]+0.15} {$yn+2.205}
rx metal1 {[gn 67]-0.13} {$yn+2.045} {[sn 68]+0.15} {$yn+2.205}

# Wire the MN gates and drain
rx metal1 {[gn 33]-0.15} {$yn+2.045} {[gn 34]+0.13} {$yn+2.265}
rx metal1 {[gn 33]-0.15} {$yn+2.045} {[gn 33]+0.15} 6.85
r via2 [expr {$xn-0.1}] 3.0 [expr {$xn+0.1}] 3.2
rx metal3 {$xn-0.1} 2.95 {$xn+0.1} 3.3
rx metal3 {$xn-0.2} 3.3 {$xn+0.2} 24.3

# Place the resistor row, RR and R2 interleaved, dummy each end
# The row lies between the MOS rows as one common centroid. Unit k is at
# ux(k). Units 1 to 50 follow the order string (R for RR, 2 for R2, each in
# chain order from the left), and the dummies are 0 and 51.
set yc 11.8
proc ux {k} {expr {1.8 + 0.7 * $k}}
set order [split 2R2R2R2R22R2R2R22R2R2R2R22R2R2R2R22R2R2R22R2R2R2R2 ""]
set rr {}; set r2 {}
for {set k 0} {$k < 52} {incr k} {
  set c [lindex $order [expr {$k - 1}]]
  if {$c eq "R"} {
    lappend rr $k; set n xrr[llength $rr]
  } elseif {$c eq "2"} {
    lappend r2 $k; set n xr2_[llength $r2]
  } else {
    set n xrdum$k
  }
  place $gr $n [ux $k] $yc
  # Grow the head stubs past 0.144 um2 (M2.d)
  rx metal2 {[ux $k]-0.18} {$yc+2.555} {[ux $k]+0.18} {$yc+3.0}
  rx metal2 {[ux $k]-0.18} {$yc-3.0} {[ux $k]+0.18} {$yc-2.555}
}

# Link two unit heads with a U
# The jogs of half width hw run from the head edge yh to the track edge yt,
# and the 0.28 um track lies on the head side of yt.
proc ulink {layer ka kb hw yh yt} {
  set s [expr {$yt > $yh ? -0.28 : 0.28}]
  foreach k [list $ka $kb] {
    r $layer [expr {[ux $k]-$hw}] [expr {min($yh,$yt)}] [expr {[ux $k]+$hw}] [expr {max($yh,$yt)}]
  }
  r $layer [expr {[ux $ka]-$hw}] [expr {min($yt,$yt+$s)}] [expr {[ux $kb]+$hw}] [expr {max($yt,$yt+$s)}]
}

# Chain RR on the outer Metal2 tracks
foreach {a b} $rr {ulink metal2 $a $b 0.18 [expr {$yc-2.555}] [expr {$yc-4.28}]}
foreach {a b} [lrange $rr 1 end-1] {ulink metal2 $a $b 0.18 [expr {$yc+2.555}] [expr {$yc+4.28}]}
# Chain R2 on the inner Metal1 tracks
foreach {a b} $r2 {ulink metal1 $a $b 0.14 [expr {$yc+2.7}] [expr {$yc+3.68}]}
foreach {a b} [lrange $r2 1 end-1] {ulink metal1 $a $b 0.14 [expr {$yc-2.7}] [expr {$yc-3.68}]}

# Strap vss on both sides, with the dummies
r metal1 0 0 1 [expr {$yc+3.5}]
box values 0.35um 1.2um 0.65um [expr {$yc+3}]um
sg13g2::subconn_draw
r metal1 41.0 0 41.5 23.0
box values 41.1um 1.2um 41.4um 22.5um
sg13g2::subconn_draw
foreach s {-1 1} {
  rx metal1 0.9 {$yc+$s*2.595} {[ux 0]} {$yc+$s*2.885}
}
rx metal1 {[ux 51]-0.15} 0.9 {[ux 51]+0.15} {$yc-2.7}
rx metal1 {[ux 51]-0.15} {$yc+2.7} {[ux 51]+0.15} {$yc+4.7}
rx metal1 {[ux 51]-0.15} {$yc+4.4} 41.1 {$yc+4.7}

# Run d1 to INV1 and CF
set x [ux [lindex $r2 0]]
rx metal1 {$x-0.15} 6.55 {$x+0.15} {$yc-2.7}
rx metal1 2.35 6.55 {[gn 33]+0.15} 6.85
via 16.5 6.7 1 4

# Run R2's last unit to the md bus
set x [ux [lindex $r2 end]]
rx metal1 {$x-0.15} 5.7 {$x+0.15} {$yc-2.7}
cut 1 [expr {$x-0.1}] 5.85 [expr {$x+0.1}] 6.05

# Place the PMOS row, MR, M1 and MP interleaved, dummy each end
# The PMOS row is at the top, its finger pairs in the order MR MP MR MP M1 MP
# MR MP MR. Strip i is at sp(i), with vdd at 0, 20 and the odd strips, rep at
# 2, 6, 14 and 18, o1 at 4, 8, 12 and 16, and d1 at 10.
set xp 12.6; set yp 27.0
place $gp xmp $xp $yp
proc sp {i} {global xp; expr {$xp - 10.8 + 1.08 * $i}}
proc gp {i} {expr {[sp $i] + 0.54}}
for {set i 0} {$i <= 20} {incr i} {
  set x [sp $i]
  if {$i == 0 || $i == 20 || $i % 2} {
    rx metal2 {$x-0.1} {$yp+1.9} {$x+0.1} 30.7
    r via1 [expr {$x-0.1}] 30.2 [expr {$x+0.1}] 30.6
  } elseif {$i == 10} {
    rx metal2 {$x-0.1} {$yp-3.7} {$x+0.1} {$yp-1.8}
  } elseif {$i % 4 == 0} {
    rx metal2 {$x-0.1} {$yp-3.1} {$x+0.1} {$yp-1.8}
    r via2 [expr {$x-0.1}] [expr {$yp-3.05}] [expr {$x+0.1}] [expr {$yp-2.85}]
  } else {
    rx metal2 {$x-0.1} {$yp-2.5} {$x+0.1} {$yp-1.8}
    r via1 [expr {$x-0.1}] [expr {$yp-2.45}] [expr {$x+0.1}] [expr {$yp-2.25}]
  }
}

# Run rep to the gates and MR drains
rx metal1 3.0 {$yp-2.5} {[gp 18]+0.29} {$yp-2.045}
set x [ux [lindex $rr 0]]
rx metal2 {$x-0.18} {$yc+2.555} {$x+0.18} {$yp-2.2}
cut 1 [expr {$x-0.1}] [expr {$yp-2.45}] [expr {$x+0.1}] [expr {$yp-2.25}]

# Tie the dummy gates to vdd
rx metal1 {[sp 0]-0.15} {$yp-2.205} {[gp 0]+0.29} {$yp-2.045}
rx metal1 {[sp 0]-0.15} {$yp-2.205} {[sp 0]+0.15} {$yp-1.8}
rx metal1 {[gp 19]-0.29} {$yp-2.205} {[sp 20]+0.15} {$yp-2.045}
rx metal1 {[sp 20]-0.15} {$yp-2.205} {[sp 20]+0.15} {$yp-1.8}

# Bus o1 on Metal3
rx metal3 {[sp 4]-0.2} {$yp-3.1} 30.0 {$yp-2.7}

# Run the M1 drains to d1 on Metal4
set x [ux [lindex $r2 0]]
via $x [expr {$yc-2.74}] 2 4
rx metal4 {$x-0.3} {$yc-2.74} {$x+0.3} {$yp-3.9}
rx metal4 {$x-0.3} {$yp-4.2} [sp 10] {$yp-3.6}
via [sp 10] [expr {$yp-3.9}] 2 4

# Draw the n-well and its ties
rx nwell {$xp-11.26} {$yp+2.0} {$xp+11.26} 30.9
rx nsc {$xp-10.5} 30.42 40.3 30.58
rx nsd {$xp-10.57} 30.35 40.37 30.65

# Place MH right of the resistor row
place $gmh xmh 39.3 $yc 270
set x [ux [lindex $rr end-1]]
rx metal2 {$x-0.18} {$yc-4.28} 39.865 {$yc-4.0}
rx metal2 39.665 {$yc-4.28} 39.865 {$yc-0.155}
set x [ux [lindex $rr end]]
rx metal2 {$x-0.18} {$yc+2.555} {$x+0.18} {$yc+4.28}
rx metal2 {$x-0.18} {$yc+4.0} 40.9 {$yc+4.28}
rx metal2 39.665 {$yc+0.155} 39.865 {$yc+4.28}
rx metal1 38.3 {$yc-0.13} 38.755 {$yc+0.13}
rx metal1 38.3 {$yc-0.13} 38.6 {$yc+1.9}
via 38.45 [expr {$yc+1.6}] 1 3

# Raise det_en and det_out on Metal3
via 40.6 [expr {$yc+4.14}] 2 3
r metal2 39.8 1.5 40.8 2.5
via 40.3 2.0 2 3
r metal3 40.4 1.7 40.8 27.7
r metal2 38.175 1.5 39.175 2.5
via 38.675 2.0 2 3
r metal3 38.475 1.7 38.875 25.0

# Place INV2 and the hold pair in the PMOS well
place $ghp xholdp 25.8 28.9
place $gip xi2p 27.7 28.9
place $gmk xmk 34.6 29.0
place $gin xi2n 30.2 26.4
place $ghn xholdn 31.8 26.4
r nwell 23.8 28.2 40.7 30.9

# Tie HOLDP and the keeper to vdd
r metal1 25.395 28.9 25.695 30.2
r metal1 39.67 29.0 39.97 30.2

# Join i2s
r metal1 25.9 28.9 27.16 29.1

# Tie the INV2 and HOLDN sources to vss
r metal1 29.9 22.35 41.5 22.95
r metal1 30.305 22.35 30.605 26.3
r metal1 31.905 22.35 32.205 26.3

# Join det_out to the keeper gate and riser
r metal2 29.745 24.7 29.945 26.3
r metal2 31.445 24.7 31.645 26.3
r metal2 28.29 24.7 28.49 29.0
r metal1 28.24 28.89 28.54 29.4
r metal2 28.29 24.7 33.3 24.9
r metal1 33.0 24.6 33.26 28.9
cut 1 33.03 24.7 33.23 24.9
r metal3 33.0 24.6 38.875 25.0
r via2 33.03 24.7 33.23 24.9

# Run o1 to INV2 and the keeper
via 29.13 24.1 1 3
r metal1 29.0 24.1 29.26 28.15
r metal1 27.55 27.9 30.33 28.15
r metal1 27.55 28.15 27.85 28.7
r metal1 30.07 27.0 30.33 28.15
r metal1 29.0 27.9 29.58 28.15
r metal2 29.28 27.95 29.48 29.1
r metal1 29.23 29.0 29.53 29.5
cut 1 29.28 27.93 29.48 28.13

# Run det_en to both hold gates
r metal3 25.5 27.3 40.8 27.7
via 25.8 27.5 1 3
r metal1 25.65 27.5 25.95 28.5
via 31.8 27.5 1 3
r metal1 31.65 26.7 31.95 27.5

# Place CD, CO and CF
# CD has its top plate on vdd and its bottom on the o1 bus. CO and CF share
# one TopMetal1 plate on det_out, with CO's bottom on vss and CF's on d1.
place $gcd xcd 26.6 20.0
place $gc3 xco 31.0 20.0
place $gc3 xcf 37.1 20.0
r metal6 25.75 19.0 27.45 31.0
via 26.6 30.15 1 6
r metal5 26.3 21.8 26.9 23.8
via 26.6 24.1 3 5
r metal6 29.7 18.7 38.4 21.3
via 34.05 20.0 3 6
r metal3 34.05 19.8 38.875 20.2
r metal5 30.7 22.1 31.3 22.95
via 31.0 22.65 1 5
r metal4 16.2 17.05 37.4 17.65
r metal4 16.2 6.7 16.8 17.65
r metal5 36.8 17.05 37.4 17.9
via 37.1 17.35 4 5

# Draw the rails and the substrate tie
r metal1 0 0 $W 1
r metal1 0 [expr {$H-1}] $W $H
box values 0.5um 0.42um [expr {$W-0.5}]um 0.58um
sg13g2::subconn_draw

# Add the ports and inner labels
pin vdd metal1 0 [expr {$H-1}] $W $H
pin vss metal1 0 0 $W 1
pin det_en metal2 39.8 1.5 40.8 2.5
pin det_out metal2 38.175 1.5 39.175 2.5
set x [ux [lindex $rr 0]]
box values [expr {$x-0.1}]um 18um [expr {$x+0.1}]um 18.2um; label rep c metal2
box values 2.4um 15um 2.6um 15.2um; label d1 c metal4
box values 20um 5.85um 20.2um 6.05um; label md c metal2
box values 10um 23.95um 10.2um 24.15um; label o1 c metal3
box values 26.4um 28.95um 26.6um 29.05um; label i2s c metal1
box values 39.7um 9um 39.85um 9.2um; label rr21 c metal2
finish por_detector
quit -noprompt
