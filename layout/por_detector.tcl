# por_detector layout: threshold detector (spice/por_detector.sp).
# Origin lower left, um. vss rail bottom, vdd rail top (Metal1, 1 um);
# det_en and det_out pads (Metal2) in the bottom 3 um.
source layout/magic_common.tcl

# devices, from the kit's generators (one cell per size)
set gm1  [dev sg13_lv_pmos w 0.3 l 8.2 nf 1 topc 0 viagate 0 viasrc 0]
set gr   [dev rhigh w 0.5 l 20 bar 0 guard 0]
set gi1n [dev sg13_lv_nmos w 4 l 0.13 nf 1 botc 0 viagate 0]
set gi1p [dev sg13_lv_pmos w 1.2 l 1 nf 1 topc 0 viagate 0]
set gcd  [dev cap_cmim w 2.6 l 2.6]
set gi2n [dev sg13_lv_nmos w 1 l 0.13 nf 1 botc 0 viagate 0]
set gi2p [dev sg13_lv_pmos w 0.3 l 1 nf 1 topc 0 viagate 0 viasrc 0]
set gc3  [dev cap_cmim w 3 l 3]
set gmh  [dev sg13_lv_nmos w 1 l 0.13 nf 1 botc 0 viagate 0]

start por_detector
set W 35.5; set H 29.3
set yc 15.25                       ;# centre line of the resistor row
proc ux {k} {expr {2.5 + 0.8 * $k}} ;# unit k of the row (0 and 23 dummies)
proc rx {layer args} {r $layer {*}[lmap v $args {uplevel 1 [list expr $v]}]}
# U link between the heads of units ka, kb: jogs of half width hw from the
# head edge yh to the track edge yt, track 0.28 um wide on the head side
proc ulink {layer ka kb hw yh yt} {
  set s [expr {$yt > $yh ? -0.28 : 0.28}]
  foreach k [list $ka $kb] {
    r $layer [expr {[ux $k]-$hw}] [expr {min($yh,$yt)}] [expr {[ux $k]+$hw}] [expr {max($yh,$yt)}]
  }
  r $layer [expr {[ux $ka]-$hw}] [expr {min($yt,$yt+$s)}] [expr {[ux $kb]+$hw}] [expr {max($yt,$yt+$s)}]
}

# resistor row: position i = k-1; R1 at i = 0, 3, ..., 21 (every third),
# R2 between, in chain order from d1; a dummy unit at each end
set r2 {20 19 17 16 14 13 11 10 8 7 5 4 2 1}
for {set k 0} {$k < 24} {incr k} {
  set i [expr {$k - 1}]
  if {$k == 0 || $k == 23} {
    set n xrdum$k
  } elseif {$i % 3 == 0} {
    set n xr1[string index abcdefgh [expr {$i / 3}]]
  } else {
    set n xr2[string index abcdefghijklmn [lsearch $r2 $i]]
  }
  place $gr $n [ux $k] $yc
  # head Metal2 stubs grown past 0.144 um2 (M2.d)
  rx metal2 {[ux $k]-0.18} {$yc+10.055} {[ux $k]+0.18} {$yc+10.5}
  rx metal2 {[ux $k]-0.18} {$yc-10.5} {[ux $k]+0.18} {$yc-10.055}
}
# chain: r0 at R1a's top; R1 links alternate bottom (Metal2) and top (Metal2,
# outer track); R2 pairs bridged at the bottom heads, R2 pairs linked over
# an R1 unit on the inner Metal1 track at the top; d1 = R1h top + R2a top
foreach {a b} {1 4 7 10 13 16 19 22} {ulink metal2 $a $b 0.18 [expr {$yc-10.055}] [expr {$yc-11.2}]}
foreach {a b} {4 7 10 13 16 19} {ulink metal2 $a $b 0.18 [expr {$yc+10.055}] [expr {$yc+11.78}]}
foreach {a b} {3 5 6 8 9 11 12 14 15 17 18 20} {ulink metal1 $a $b 0.14 [expr {$yc+10.2}] [expr {$yc+11.18}]}
foreach {a b} {2 3 5 6 8 9 11 12 14 15 17 18 20 21} {
  rx metal1 {[ux $a]-0.23} {$yc-10.385} {[ux $b]+0.23} {$yc-10.095}
}
rx metal1 {[ux 21]-0.23} {$yc+10.095} {[ux 22]+0.23} {$yc+10.385}

# vss: a ptap bar and Metal1 strap beside each dummy; dummies (both heads)
# and R2n's top head tied to them
foreach xs {0.4 22.7} {
  box values ${xs}um [expr {$yc-10}]um [expr {$xs+0.3}]um [expr {$yc+10}]um
  sg13g2::subconn_draw
  rx metal1 $xs 1 {$xs+0.3} {$yc+11.18}
}
rx metal1 {[ux 0]-0.14} {$yc+10.2} {[ux 0]+0.14} {$yc+11.18}
rx metal1 {[ux 2]-0.14} {$yc+10.2} {[ux 2]+0.14} {$yc+11.18}
rx metal1 0.4 {$yc+10.9} {[ux 2]+0.14} {$yc+11.18}
rx metal1 {[ux 23]-0.14} {$yc+10.2} {[ux 23]+0.14} {$yc+11.18}
rx metal1 {[ux 23]-0.14} {$yc+10.9} 23.0 {$yc+11.18}
foreach {k x1 x2} [list 0 0.4 [expr {[ux 0]+0.14}] 23 [expr {[ux 23]-0.14}] 23.0] {
  rx metal1 {[ux $k]-0.14} {$yc-11.2} {[ux $k]+0.14} {$yc-10.2}
  rx metal1 $x1 {$yc-11.2} $x2 {$yc-10.92}
}

# M1 above the row's left end, drain over R1a; gate to det_en (Metal2 riser)
place $gm1 xm1 7.59 27.7
rx metal2 {[ux 1]-0.18} {$yc+10.055} {[ux 1]+0.18} 27.94
r metal1 11.75 27.7 12.01 28.3
r metal1 1.15 27.345 3.6 27.505
r metal1 2.7 27.69 3.45 27.9
via 1.45 27.2 1 2
r metal2 1.3 1.5 1.6 27.5
r nwell 2.84 27.335 12.34 29.19
r nsc 3.5 28.72 11.5 28.88
r nsd 3.43 28.65 11.57 28.95

# INV1 right of the row (NMOS below, PMOS below the vdd rail), INV2 beside
place $gi1n xi1n 25.3 23.9
place $gi1p xi1p 25.3 27.3
place $gi2n xi2n 28.8 25.3
place $gi2p xi2p 28.8 27.6
r nwell 24.15 26.485 29.95 29.19
r nsc 24.8 28.72 29.3 28.88
r nsd 24.73 28.65 29.37 28.95
# sources: PMOS up to vdd, NMOS down to a vss line from the right strap
r metal1 25.84 27.9 26.14 28.3
r metal1 29.36 27.615 29.62 28.3
r metal1 22.7 21.2 29.205 21.5
r metal1 25.405 21.2 25.705 21.9
r metal1 28.905 21.2 29.205 24.8
# d1: R1h top (Metal2) over the strap to INV1's gates, and down to CF
rx metal2 {[ux 22]-0.18} {$yc+11.5} 23.9 {$yc+11.78}
rx metal2 {[ux 22]-0.18} {$yc+10.055} {[ux 22]+0.18} {$yc+11.78}
via 23.6 26.89 1 2
r metal1 23.3 26.0 23.9 27.19
r metal1 23.3 26.0 25.43 26.3
r metal1 24.82 26.0 25.43 26.655
r metal2 23.5 13.7 23.7 26.9
# o1: INV1 drains (Metal2) to INV2's gates (Metal1) and CD's bottom plate
r metal2 24.945 25.7 25.145 26.45
r metal2 24.51 26.2 24.71 26.9
r metal2 24.51 26.2 26.8 26.45
via 26.5 26.3 1 2
r metal1 26.2 26.1 30.8 26.4
r metal1 28.67 25.845 28.93 27.405
# det_out: INV2 drains down to the pad and the CO/CF top plates
r metal2 28.01 27.55 28.645 27.84
r metal1 27.5 27.59 28.26 27.8
r metal2 28.445 1.5 28.645 27.84

# caps: CD right of INV2 (top plate to the vdd rail); CF over CO at the
# bottom, top plates joined on TopMetal1 to one det_out stack
place $gcd xcd 33 24.5
r metal6 32.15 24.5 33.85 28.35
via 33 28.35 1 6
via 30.8 26.25 1 5
place $gc3 xco 26.2 7
place $gc3 xcf 26.2 14
r metal6 24.9 5.7 27.5 15.3
r metal6 24.9 9.65 29.75 11.35
via 28.9 10.5 2 6
via 23.8 14 2 5
via 24.5 4.6 1 5
r metal1 24.2 1 24.8 4.9

# MH below R1's last bottom link: D up to r1g (that link), S along Metal2 to
# d1's riser (extended down), gate on a Metal3 jumper to det_out's riser
place $gmh xmh 19.0 2.4
r metal2 18.645 2.4 18.845 4.33
r metal2 19.155 1.6 23.7 1.9
r metal2 23.5 1.6 23.7 13.7
r metal1 18.87 2.945 20.2 3.105
via 20.2 3.2 1 3
r metal3 19.9 3.0 28.845 3.4
via 28.545 3.2 2 3

# rails, with the substrate tie under vss and the n-well ties under vdd
r metal1 0 0 $W 1
r metal1 0 [expr {$H-1}] $W $H
box values 0.5um 0.42um [expr {$W-0.5}]um 0.58um
sg13g2::subconn_draw
# ports (in the subcircuit's order) and the internal nets' labels
pin vdd metal1 0 [expr {$H-1}] $W $H
pin vss metal1 0 0 $W 1
pin det_en metal2 1.0 1.5 2.0 2.5
pin det_out metal2 28.045 1.5 29.045 2.5
box values 3.12um 26um 3.48um 26.3um;   label r0 c metal2
box values 24.0um 26.0um 24.5um 26.3um; label d1 c metal1
box values 27.0um 26.1um 27.5um 26.4um; label o1 c metal1
finish por_detector
quit -noprompt
