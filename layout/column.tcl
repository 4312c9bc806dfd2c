snap internal
set cell column
path search [concat [path search] $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/mag]
source [file join [file dirname [info script]] draw.tcl]

set width 50.0

# ports and size of a cell already saved in this folder, in um
proc mag_ports {name} {
    set file [open $name.mag]
    set text [read $file]
    close $file
    set scale 100.0
    if {[regexp {magscale (\d+) (\d+)} $text -> a b]} { set scale [expr {100.0 * $b / $a}] }
    set ports {}
    foreach {-> layer x1 y1 x2 y2 label} [regexp -all -inline -line \
            {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $text] {
        dict set ports $label [list $layer [expr {$x1 / $scale}] [expr {$y1 / $scale}] \
            [expr {$x2 / $scale}] [expr {$y2 / $scale}]]
    }
    return $ports
}

proc cell_size {name} {
    load $name -silent
    select top cell
    lassign [box values] x1 y1 x2 y2
    return [list [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}]]
}

# a subcell placed with its lower left corner at x y, upright or upside down
proc put {name x y {flip 0}} {
    global ports size at top
    set ports($name) [mag_ports $name]
    set size($name) [cell_size $name]
    set at($name) [list $x $y $flip]
    load $top -silent
    box values [on_grid $x] [on_grid $y] [on_grid $x] [on_grid $y]
    getcell $name child ll parent ll
    if {$flip} { upsidedown }
}

# a subcell's port in this cell's coordinates: layer x1 y1 x2 y2
proc port_of {name label} {
    global ports size at
    lassign $at($name) x y flip
    lassign [dict get $ports($name) $label] layer x1 y1 x2 y2
    if {$flip} {
        set height [lindex $size($name) 1]
        lassign [list [expr {$height - $y2}] [expr {$height - $y1}]] y1 y2
    }
    return [list $layer [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
}

proc port_x {name label} {
    lassign [port_of $name $label] layer x1 y1 x2 y2
    expr {($x1 + $x2) / 2.0}
}

proc port_y {name label} {
    lassign [port_of $name $label] layer x1 y1 x2 y2
    expr {($y1 + $y2) / 2.0}
}

# the same port labelled again in this cell
proc export {name label {as ""}} {
    if {$as eq ""} { set as $label }
    lassign [port_of $name $label] layer x1 y1 x2 y2
    pin $as $layer $x1 $y1 $x2 $y2
}

proc via_stack {x y from to} {
    set layers {m1 m2 m3 m4}
    for {set i [lsearch $layers $from]} {$i < [lsearch $layers $to]} {incr i} {
        via[expr {$i + 1}] $x $y
    }
}

set top column
load column -silent

# bus band along the bottom edge, under the buffer turned upside down
# bus and sense are metal 4 tracks; s5 joins s6 and s5b joins s6b on metal 3 under the buffer,
# and the four switch lines climb past the buffer on metal 4, clear of cf
set y_bus 0.5
set y_sense 2.6
set y_s3b 3.4
set y_s3 4.0
set y_s5b 4.8
set y_s5 5.6
set y_buffer 6.6
set x_s5 36.3

put column_buffer 0 $y_buffer 1
set buffer_top [expr {$y_buffer + [lindex $size(column_buffer) 1]}]
rect m4 0 [expr {$y_bus - 0.5}] $width [expr {$y_bus + 0.5}]
rect m4 0 [expr {$y_sense - 0.15}] $width [expr {$y_sense + 0.15}]

proc down_stub {label y} {
    global y_buffer
    set x [port_x column_buffer $label]
    wire m2 0.3 $x [expr {$y_buffer + 0.3}] $x $y
    via2 $x $y
    return $x
}

set x1 [down_stub s6 $y_s5]
set x2 [down_stub s5 $y_s5]
wire m3 0.3 $x1 $y_s5 $x_s5 $y_s5
via3 $x_s5 $y_s5
set x1 [down_stub s6b $y_s5b]
set x_s5b [down_stub s5b $y_s5b]
wire m3 0.3 $x1 $y_s5b $x_s5b $y_s5b
via3 $x_s5b $y_s5b
set x_s3 [down_stub s3 $y_s3]
set x_s3b [down_stub s3b $y_s3b]
foreach {x y} [list $x_s3 $y_s3 $x_s3b $y_s3b] {
    via3 $x $y
    rect m3 [expr {$x - 0.165}] [expr {$y - 0.375}] [expr {$x + 0.165}] [expr {$y + 0.375}]
}
foreach {x y} [list $x_s5 $y_s5 $x_s5b $y_s5b $x_s3 $y_s3 $x_s3b $y_s3b] {
    wire m4 0.3 $x $y $x [expr {$buffer_top + 1.0}]
}

set x [port_x column_buffer bus]
wire m3 0.4 $x [expr {$y_buffer + 0.3}] $x $y_bus
via3 $x $y_bus
set x [port_x column_buffer sense]
via3 $x [expr {$y_buffer + 0.3}]
wire m4 0.3 $x [expr {$y_buffer + 0.3}] $x $y_sense

# the buffer's own avdd and avss tracks on its right, extended into the channel above it
set y_logic [expr {$buffer_top + 4.0}]
set y_nbias [expr {$buffer_top + 1.2}]
set y_avdd [expr {$buffer_top + 2.6}]
rect m3 47.9 [expr {$buffer_top - 1.0}] 48.5 [expr {$y_logic + 0.34}]
via2 48.2 [expr {$y_logic + 0.34}]
via1 48.2 [expr {$y_logic + 0.34}]
rect m3 49.0 [expr {$buffer_top - 3.0}] 49.6 [expr {$y_avdd + 0.3}]
via2 49.3 $y_avdd
via1 49.3 $y_avdd
rect m1 0 [expr {$y_avdd - 0.2}] $width [expr {$y_avdd + 0.2}]

# nbias along the channel, en and enb straight up into the logic
rect m1 0 [expr {$y_nbias - 0.2}] $width [expr {$y_nbias + 0.2}]
set x [port_x column_buffer nbias]
wire m2 0.3 $x [expr {$buffer_top - 0.3}] $x $y_nbias
via1 $x $y_nbias
foreach label {en enb} {
    set x [port_x column_buffer $label]
    rect m2 [expr {$x - 0.1}] [expr {$buffer_top - 0.3}] [expr {$x + 0.1}] [expr {$y_logic + 0.3}]
}

# inn and the ota's inverting gate, joined
lassign [port_of column_buffer inn_gate] layer x1 y1 x2 y2
lassign [port_of column_buffer inn] layer x3 y3 x4 y4
rect m3 $x1 [expr {$buffer_top - 0.6}] $x4 [expr {$buffer_top + 0.4}]

put column_logic 0 $y_logic
set logic_top [expr {$y_logic + [lindex $size(column_logic) 1]}]

# switch lines from the logic down to the climbs past the buffer
foreach {label x_climb y} [list s5b $x_s5b 0.8 s5 $x_s5 1.6 s3b $x_s3b 2.4 s3 $x_s3 3.2] {
    set y [expr {$buffer_top + $y}]
    wire m4 0.3 $x_climb $buffer_top $x_climb $y
    via3 $x_climb $y
    set x [port_x column_logic $label]
    wire m3 0.3 $x $y $x_climb $y
    via2 $x $y
    wire m2 0.2 $x $y $x [expr {$y_logic + 0.3}]
}

# avdd and avss straps on the logic's own strap lines
rect m2 0.2 $y_avdd 0.6 [expr {$y_logic + 6.3}]
via1 0.4 $y_avdd


# read controls from the logic up to the sampler, one metal 3 track each
# a track lies below another where the climb from the logic and the drop from the sampler of the
# two nets share an x
set read_tracks {rrob rsob ipb rseb rse rro rso ip rre rreb}
set y_sampler [expr {$logic_top + 0.8 * [llength $read_tracks] + 0.8}]
put column_sampler 0 $y_sampler
set index 0
foreach label $read_tracks {
    set y [expr {$logic_top + 0.8 * [incr index]}]
    set x_from [port_x column_logic $label]
    set x_to [port_x column_sampler $label]
    wire m2 0.2 $x_from [expr {$logic_top - 0.3}] $x_from $y
    wire m2 0.3 $x_to [expr {$y_sampler + 0.3}] $x_to $y
    if {abs($x_to - $x_from) < 0.7} {
        wire m2 0.3 $x_from $y $x_to $y
        continue
    }
    via2 $x_from $y
    via2 $x_to $y
    wire m3 0.3 $x_from $y $x_to $y
}

# supply straps from the logic's into the sampler's
rect m2 0.2 [expr {$y_logic + 20.3}] 0.4 [expr {$y_sampler + 2.6}]
rect m2 49.45 [expr {$y_logic + 27.7}] 49.75 [expr {$y_sampler + 10.5}]

# inp from the read switches down to the buffer, on metal 4 but for the logic's band
# every column line crosses the band on metal 4, so there inp drops to metal 2 under an avss plate
# on metal 3, tied to the flip-flop's ground rail
set x_inp [port_x column_sampler inp]
set x [port_x column_buffer inp]
set y [expr {$buffer_top + 1.0}]
via3 $x [expr {$buffer_top - 0.3}]
wire m4 0.4 $x [expr {$buffer_top - 0.3}] $x $y
wire m4 0.4 $x $y $x_inp $y
set y_cross [expr {$y_logic + 18.0}]
wire m4 0.4 $x_inp $y $x_inp $y_cross
set y [expr {$logic_top + 0.35}]
foreach y_stack [list $y_cross $y] {
    via3 $x_inp $y_stack
    via2 $x_inp $y_stack
    rect m3 [expr {$x_inp - 0.25}] [expr {$y_stack - 0.25}] [expr {$x_inp + 0.25}] [expr {$y_stack + 0.25}]
}
wire m2 0.3 $x_inp $y_cross $x_inp $y
set y_low [expr {$y_logic + 18.9}]
set y_high [expr {$logic_top - 0.45}]
rect m3 [expr {$x_inp - 0.8}] $y_low [expr {$x_inp + 1.2}] $y_high
set y_ground [expr {$y_logic + 21.7}]
via1 [expr {$x_inp + 0.8}] $y_ground
via2 [expr {$x_inp + 0.8}] $y_ground

# avss guards beside inp's metal 2, since the read controls' metal 2 columns run alongside it
foreach x_guard [list [expr {$x_inp - 0.7}] [expr {$x_inp + 0.8}]] {
    wire m2 0.3 $x_guard [expr {$y_low + 0.2}] $x_guard [expr {$y_high - 0.2}]
    via2 $x_guard [expr {$y_low + 0.2}]
    via2 $x_guard [expr {$y_high - 0.2}]
}
wire m4 0.4 $x_inp $y $x_inp [expr {$y_sampler + 0.3}]
via3 $x_inp [expr {$y_sampler + 0.3}]


# ports
pin bus m4 0 [expr {$y_bus - 0.5}] 1.0 [expr {$y_bus + 0.5}]
pin sense m4 0 [expr {$y_sense - 0.15}] 1.0 [expr {$y_sense + 0.15}]
pin nbias m1 0 [expr {$y_nbias - 0.2}] 1.0 [expr {$y_nbias + 0.2}]
foreach label {avdd avss} { export column_buffer $label }
foreach label {in refn phi_ro phib_ro phi_so phib_so phi_re phib_re phi_se phib_se} {
    export column_sampler $label
}
foreach label {tok_in tok_out tok_clk rst_n bank bankb dvdd busen inprst rdrst rdsig} {
    export column_logic $label
}

proc finish {name} {
    select top cell
    lassign [box values] x1 y1 x2 y2
    puts "size: [expr {($x2 - $x1) / 200.0}] x [expr {($y2 - $y1) / 200.0}] um"
    save $name
}

finish column

# the odd and even variants: both sets of column lines cross on metal 4 over the logic's band,
# and one via per line taps the variant's own set
set lines {busen inprst rdrst rdsig}
proc variant {name tap} {
    global top lines width y_logic ports
    set top $name
    load $name -silent
    put column 0 0
    set index 0
    foreach line $lines {
        foreach set {o e} {
            set y [expr {$y_logic + 21.9 + [incr index] - 1}]
            pin ${line}_$set m4 0 [expr {$y - 0.2}] $width [expr {$y + 0.2}]
            if {$set eq $tap} {
                set x [port_x column $line]
                via3 $x $y
                rect m3 [expr {$x - 0.2}] [expr {$y - 0.35}] [expr {$x + 0.2}] [expr {$y + 0.35}]
            }
        }
    }
    foreach label [dict keys $ports(column)] {
        if {$label ni $lines} { export column $label }
    }
    finish $name
}
variant column_odd o
variant column_even e

# four slices abutted, odd and even alternating, as the channel places them
set top column_array
load column_array -silent
foreach index {1 2 3 4} kind {odd even odd even} {
    put column_$kind [expr {$width * ($index - 1)}] 0
    set slice($index) [port_of column_$kind in]
    lassign $slice($index) layer x1 y1 x2 y2
    pin in$index $layer $x1 $y1 $x2 $y2
}
set at(column_odd) {0 0 0}
foreach label [dict keys $ports(column_odd)] {
    if {$label ni {in tok_out}} { export column_odd $label }
}
set at(column_even) [list [expr {3 * $width}] 0 0]
export column_even tok_out
finish column_array
quit -noprompt
