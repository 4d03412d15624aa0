# magic_common: Magic idioms shared by the block scripts (sourced; units um).
# Not a generator: every device comes from the kit's own generator
# procedures (sg13g2::<device>_draw); these only place, paint and label.
# draw a kit device from its generator into a cell of its own (left loaded);
# PORT(g,name) keeps each port label's point in that cell
proc dev {type args} {
  global PORT
  set p [sg13g2::${type}_check [dict merge [sg13g2::${type}_defaults] $args]]
  set g ${type}_[magic::get_gencell_hash $p]
  cellname create $g
  load $g
  sg13g2::${type}_draw $p
  property library sg13g2
  property gencell $type
  property parameters $p
  for {set i [port first]} {$i > 0 && $i <= [port last]} {incr i} {
    set n [port $i name]
    findlabel $n
    set PORT($g,$n) [lrange [box values] 0 1]
  }
  return $g
}
# place cell g with its origin at (x, y); orient 0, 90, 180, 270, h, v ...
proc place {g inst x y {orient 0}} {
  select clear
  box values 0 0 0 0
  getcell $g $orient child 0 0 parent ${x}um ${y}um
  identify $inst
}
# a port of device cell g placed unrotated at (x, y), as {x y}
proc term {g name x y} {
  global PORT
  lassign $PORT($g,$name) px py
  return [list [expr {$px + $x}] [expr {$py + $y}]]
}
proc r {layer x1 y1 x2 y2} {box values ${x1}um ${y1}um ${x2}um ${y2}um; paint $layer}
# a via stack centred on (x, y) from metal lo up to metal hi (1..6),
# each cut area 0.4 um (0.9 um for TopVia1), metal pads 0.1 um larger
# (TopMetal1 1.7 um: TM1.a)
proc via {x y lo hi} {
  for {set k $lo} {$k < $hi} {incr k} {
    set h [expr {$k == 5 ? 0.45 : 0.2}]
    set m [expr {$h + 0.1}]
    set t [expr {$k == 5 ? 0.85 : $m}]
    r metal$k [expr {$x-$m}] [expr {$y-$m}] [expr {$x+$m}] [expr {$y+$m}]
    r metal[expr {$k+1}] [expr {$x-$t}] [expr {$y-$t}] [expr {$x+$t}] [expr {$y+$t}]
    r via$k [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
  }
}
# a port label on metal, in this cell
proc pin {name layer x1 y1 x2 y2} {
  box values ${x1}um ${y1}um ${x2}um ${y2}um
  label $name c $layer
  port make
}
# start a new, empty cell (load alone would read an old build/mag/CELL.mag)
proc start {cell} {
  file delete -force build/mag/$cell.mag
  load $cell
}
# save this cell and its subcells to build/mag, its GDS to build/gds
proc finish {cell} {
  select top cell
  drc check
  drc catchup
  puts "magic drc $cell: [drc listall count]"
  cd build/mag
  save $cell
  writeall force
  gds write ../gds/$cell.gds
  cd ../..
}
