# goosefe core layout: the helpers every block's file uses, sourced by core.tcl before the block's
# file. Units: um.

# where a device's terminal label sits, in the top cell's coordinates: {x y}
proc at {pin} {
    goto $pin
    return [lrange [box values] 0 1]
}
# a rectangle of one layer
proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}
# a port: a labelled rectangle of metal in the top cell
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.3 0 0 0 c $layer
    port make
}

# a square of half-size h centred on (x, y)
proc sq {layer x y h} {
    rect $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
}

# via stack from metal$from to metal$to at (x, y): 0.5 um metal pads, 0.3 um via areas
proc stack {x y from to} {
    for {set n $from} {$n <= $to} {incr n} { sq metal$n $x $y 0.25 }
    for {set n $from} {$n < $to} {incr n} { sq via$n $x $y 0.15 }
}

# shift a placed cell so that its bounding box's lower-left corner lands on (x, y); returns its box
proc moveto {name x y} {
    select cell $name
    set bb [box values]
    set dx [expr {$x - [lindex $bb 0]}]
    set dy [expr {$y - [lindex $bb 1]}]
    if {$dx > 0} { move right $dx } elseif {$dx < 0} { move left [expr {-$dx}] }
    if {$dy > 0} { move up $dy } elseif {$dy < 0} { move down [expr {-$dy}] }
    select cell $name
    return [box values]
}

# a placed cell's bounding box: {x1 y1 x2 y2}
proc bbox {name} {
    select cell $name
    return [box values]
}
