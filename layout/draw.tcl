# drawing in um, on the 5 nm internal grid
proc on_grid {x} { expr {round($x * 200.0)} }

proc rect {layer x1 y1 x2 y2} {
    box values [on_grid [expr {min($x1, $x2)}]] [on_grid [expr {min($y1, $y2)}]] \
        [on_grid [expr {max($x1, $x2)}]] [on_grid [expr {max($y1, $y2)}]]
    paint $layer
}

# wire ends reach half the width past the given points
proc wire {layer width x1 y1 x2 y2} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
        [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
}

# m1 reaches past the via along a strip (v) or along a gate contact (h)
proc via1 {x y {along v}} {
    if {$along eq "v"} {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    } else {
        rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    }
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.16}] [expr {$y - 0.19}] [expr {$x + 0.16}] [expr {$y + 0.19}]
    rect m4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# device cells
# a generator always draws at the origin, so each device gets a cell of its own
proc generate {name type params} {
    global ring left cell
    load ${cell}_$name -silent
    box values 0 0 0 0
    sky130::${type}_draw [dict merge [sky130::${type}_defaults] $params]
    lassign [property FIXED_BBOX] x1 y1 x2 y2
    set ring($name) [list [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]
    set left($name) [expr {-$x1 / 200.0}]
    save
}

# finger geometry about the centre of a generated transistor, from the generator's rules
proc finger_pitch {name} { global size; expr {[dict get $size($name) l] + 0.29} }
proc finger_width {name} {
    global size
    set nf [expr {[dict exists $size($name) nf] ? [dict get $size($name) nf] : 1}]
    expr {[dict get $size($name) w] / double($nf)}
}
proc strip_x {name j nf} { expr {($j - $nf / 2.0) * [finger_pitch $name]} }
proc finger_x {name k nf} { expr {($k - ($nf - 1) / 2.0) * [finger_pitch $name]} }
proc pad_y {name kind} {
    expr {[finger_width $name] / 2.0 + ($kind eq "p" ? 0.32 : 0.275)}
}
proc pad_half {name} { global size; expr {([dict get $size($name) l] - 0.04) / 2.0} }

proc mos {name kind nf args} {
    global size
    set type [expr {$kind eq "n" ? "sky130_fd_pr__nfet_g5v0d10v5" : "sky130_fd_pr__pfet_g5v0d10v5"}]
    set params [list w [finger_width $name] l [dict get $size($name) l] nf $nf]
    generate $name $type [dict merge $params $args]
}

proc place {name x y} {
    global at cell
    set at($name) [list $x $y]
    box values [on_grid $x] [on_grid $y] [on_grid $x] [on_grid $y]
    getcell ${cell}_$name child 0 0
}

# net of each diffusion strip, from the finger pattern (d is a dummy)
# a strip between two devices is a source, and the outer strip of a dummy takes the net of its
# inner one
proc strip_nets {pattern source drains} {
    set n [llength $pattern]
    set parity 0
    for {set j 1} {$j < $n} {incr j} {
        set left [lindex $pattern [expr {$j - 1}]]
        set right [lindex $pattern $j]
        if {$left ne $right && $left ne "d" && $right ne "d"} {
            set parity [expr {$j % 2}]
            break
        }
    }
    set nets {}
    for {set j 0} {$j <= $n} {incr j} {
        if {$j % 2 == $parity} {
            lappend nets $source
        } else {
            set owner [lindex $pattern [expr {$j - 1}]]
            if {$owner in {d ""}} { set owner [lindex $pattern $j] }
            lappend nets [expr {$owner in {d ""} ? "" : [dict get $drains $owner]}]
        }
    }
    if {[lindex $pattern 0] eq "d"} { lset nets 0 [lindex $nets 1] }
    if {[lindex $pattern end] eq "d"} { lset nets end [lindex $nets end-1] }
    return $nets
}

# m2 strap over the strips of one net
proc strap {name nets net y} {
    global at
    lassign $at($name) x0 y0
    set nf [expr {[llength $nets] - 1}]
    set xs {}
    for {set j 0} {$j <= $nf} {incr j} {
        if {[lindex $nets $j] eq $net} {
            set x [expr {$x0 + [strip_x $name $j $nf]}]
            via1 $x $y
            lappend xs $x
        }
    }
    wire m2 0.5 [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}

# m1 over the gate contacts of fingers first to last, top row (1) or bottom row (-1)
proc gate_bar {name kind nf first last side} {
    global at
    lassign $at($name) x0 y0
    set y [expr {$y0 + $side * [pad_y $name $kind]}]
    set h [pad_half $name]
    rect m1 [expr {$x0 + [finger_x $name $first $nf] - $h}] [expr {$y - 0.115}] \
        [expr {$x0 + [finger_x $name $last $nf] + $h}] [expr {$y + 0.115}]
    return $y
}

# dummy gate to the strap of its own diffusion
# with every terminal on one net the dummy is dropped by LVS, so the schematic needs no dummies
proc dummy_tie {name kind nf k strap_y} {
    global at
    lassign $at($name) x0 y0
    set y [expr {$y0 - [pad_y $name $kind] - 0.015}]
    set x [expr {$x0 + [finger_x $name $k $nf]}]
    rect m1 [expr {$x - [pad_half $name]}] [expr {$y - 0.13}] [expr {$x + [pad_half $name]}] [expr {$y + 0.115}]
    via1 $x $y h
    wire m2 0.3 $x $y $x $strap_y
}

# via1 on one gate contact
proc gate_via {name kind side} {
    global at
    lassign $at($name) x0 y0
    set y [expr {$y0 + $side * ([pad_y $name $kind] + 0.015)}]
    rect m1 [expr {$x0 - [pad_half $name]}] [expr {$y - 0.13}] [expr {$x0 + [pad_half $name]}] [expr {$y + 0.13}]
    via1 $x0 $y h
    return $y
}

# transmission gate with the nfet at x and the pfet to its right
# side a joins the inner strips in m1, side b the outer ones in m3, and the gates leave on m2
# upwards (1) or downwards (-1)
proc tgate {n p x y side} {
    global ring
    set x_p [expr {$x + [lindex $ring($n) 0] + [lindex $ring($p) 0] + 1.9}]
    place $n $x $y
    place $p $x_p $y
    set x_left [expr {$x - [finger_pitch $n] / 2.0}]
    set x_right [expr {$x_p + [finger_pitch $p] / 2.0}]
    rect m1 [expr {2 * $x - $x_left}] [expr {$y - 0.115}] [expr {2 * $x_p - $x_right}] [expr {$y + 0.115}]
    set x_a [expr {($x + $x_p) / 2.0}]
    via1 $x_a $y h
    foreach x_b [list $x_left $x_right] {
        via1 $x_b $y
        via2 $x_b $y
    }
    wire m3 0.33 $x_left $y $x_right $y
    return [list $x $x_p $x_a $x_left $x_right [gate_via $n n $side] [gate_via $p p $side]]
}
