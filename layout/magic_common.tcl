# Magic helpers for the block scripts

# Draw a kit device into its own cell
# The cell is left loaded, and PORT(g,name) keeps the point of each port label
# in it. Units are um throughout.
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

# Place cell g with its origin at (x, y)
proc place {g inst x y {orient 0}} {
  select clear
  box values 0 0 0 0
  getcell $g $orient child 0 0 parent ${x}um ${y}um
  identify $inst
}

# Locate a port of an unrotated device
proc term {g name x y} {
  global PORT
  lassign $PORT($g,$name) px py
  return [list [expr {$px + $x}] [expr {$py + $y}]]
}

# Paint a rectangle
proc r {layer x1 y1 x2 y2} {box values ${x1}um ${y1}um ${x2}um ${y2}um; paint $layer}
# Stack vias from metal lo to metal hi
# Each cut is 0.4 um square (0.9 um for TopVia1) with pads 0.1 um larger,
# except the TopMetal1 pad of 1.7 um (TM1.a).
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

# Label a port on metal
proc pin {name layer x1 y1 x2 y2} {
  box values ${x1}um ${y1}um ${x2}um ${y2}um
  label $name c $layer
  port make
}

# Start an empty cell
# Delete the old build/mag/CELL.mag first, since load alone would read it.
proc start {cell} {
  file delete -force build/mag/$cell.mag
  load $cell
}

# Check the cell, save it and write its GDS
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
