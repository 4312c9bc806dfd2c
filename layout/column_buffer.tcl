# device sizes as in the schematic, w being the total width over nf fingers
set size(pair)   {w 80 l 1 nf 4}
set size(mirror) {w 60 l 3 nf 2}
set size(tail)   {w 150 l 2 nf 10}
set size(xm6)    {w 1 l 0.5}
set size(xm7)    {w 1 l 0.5}
set size(xm8)    {w 1 l 0.5}
set size(s3n)    {w 1 l 0.5}
set size(s3p)    {w 2 l 0.5}
set size(s5n)    {w 3.5 l 0.5}
set size(s5p)    {w 7 l 0.5}
set size(s6n)    {w 0.5 l 0.5}
set size(s6p)    {w 1 l 0.5}
set size(cf)     {w 6 l 6}
set size(rz)     {w 0.35 l 25}

# column pitch, vertical tracks and switch positions
set width 50.0
set x_core 13.5
set x_inn 24.5
set x_out 25.5
set x_avss_left 0.7
set x_avss_right 48.2
set x_avdd_right 49.3
set x_s6 28.0
set x_s3 41.5

snap internal
set cell column_buffer
source [file join [file dirname [info script]] draw.tcl]

# one dummy finger at each end of the pair and the mirror
set pair_nf [expr {2 * [dict get $size(pair) nf] + 2}]
set mirror_nf [expr {2 * [dict get $size(mirror) nf] + 2}]
set tail_nf [dict get $size(tail) nf]

# guard ring contacts cover 80% of a side, since at 100% those of two sides meet in a corner
# closer than the mcon spacing
mos pair n $pair_nf viagl 80 viagr 80
mos mirror p $mirror_nf viagl 80 viagr 80 viagt 80
mos tail n $tail_nf viagl 80 viagr 80 viagb 80
mos xm6 n 1 viagb 80
mos xm7 p 1 viagr 80
mos xm8 n 1 viagl 80 viagb 80
mos s3n n 1 viagb 80
mos s3p p 1 viagt 80
mos s5n n 1 viagt 80
mos s5p p 1 viagb 80
mos s6n n 1 viagt 80
mos s6p p 1 viagb 80
generate cf sky130_fd_pr__cap_mim_m3_1 $size(cf)
generate rz sky130_fd_pr__res_high_po_0p35 [dict merge $size(rz) {viagr 80}]

load column_buffer -silent

# placement, bottom to top
lassign $ring(tail) tail_ring_x tail_ring_y
lassign $ring(pair) pair_ring_x pair_ring_y
lassign $ring(mirror) mirror_ring_x mirror_ring_y
set rail_bottom 1.2
set y_tail [expr {$rail_bottom + $tail_ring_y}]
set y_pair [expr {$y_tail + $tail_ring_y + 1.0 + $pair_ring_y}]
set y_mirror [expr {$y_pair + $pair_ring_y + 2.5 + $mirror_ring_y}]
set rail_avdd [expr {$y_mirror + $mirror_ring_y}]

place tail $x_core $y_tail
place pair $x_core $y_pair
place mirror $x_core $y_mirror

# input pair, xm1 (a) and xm2 (b) in common centroid
set half [expr {[dict get $size(pair) nf] / 2}]
set pair_pattern [concat d [lrepeat $half a] [lrepeat [expr {2 * $half}] b] [lrepeat $half a] d]
set pair_nets [strip_nets $pair_pattern tail {a d1 b out}]
set w_pair [finger_width pair]
set pair_tail_y [expr {$y_pair - $w_pair / 2.0 + 0.8}]
set pair_d1_y [expr {$y_pair + $w_pair / 2.0 - 0.8}]
set pair_out_y [expr {$y_pair + $w_pair / 2.0 - 2.0}]
strap pair $pair_nets tail $pair_tail_y
strap pair $pair_nets d1 $pair_d1_y
lassign [strap pair $pair_nets out $pair_out_y] x1 x2
wire m2 0.5 $x2 $pair_out_y $x_out $pair_out_y
via2 $x_out $pair_out_y

# inn_gate on the top contacts of xm2, down to the bottom edge beside inp
# inn_gate and inn leave the cell apart, and the column joins them, so a probe can open the loop
set x_inp [expr {$x_core - 3.0}]
set x_gate [expr {$x_core - 2.0}]
set x_loop [expr {$x_core - 1.0}]
set first_b [expr {$half + 1}]
set last_b [expr {3 * $half}]
set y [gate_bar pair n $pair_nf $first_b $last_b 1]
via1 $x_core $y h
wire m2 0.3 $x_gate $y $x_core $y
via2 $x_gate $y
wire m3 0.4 $x_gate $y $x_gate 0.2
pin inn_gate m3 [expr {$x_gate - 0.2}] 0 [expr {$x_gate + 0.2}] 0.6

# inn from its track, over the gap above the pair, down to the bottom edge
set inn_bottom [expr {$y_pair + $pair_ring_y + 1.25}]
via2 $x_inn $inn_bottom
wire m2 0.3 $x_loop $inn_bottom $x_inn $inn_bottom
via2 $x_loop $inn_bottom
wire m3 0.4 $x_loop $inn_bottom $x_loop 0.2
pin inn m3 [expr {$x_loop - 0.2}] 0 [expr {$x_loop + 0.2}] 0.6

# inp on the bottom contacts of xm1
set y [expr {$y_pair - [pad_y pair n] - 0.015}]
set xs {}
for {set k 1} {$k < $pair_nf - 1} {incr k} {
    if {[lindex $pair_pattern $k] eq "a"} {
        set x [expr {$x_core + [finger_x pair $k $pair_nf]}]
        rect m1 [expr {$x - [pad_half pair]}] [expr {$y - 0.13}] [expr {$x + [pad_half pair]}] [expr {$y + 0.115}]
        via1 $x $y h
        lappend xs $x
    }
}
wire m2 0.3 [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y
via2 $x_inp $y
wire m3 0.4 $x_inp $y $x_inp 0.2
pin inp m3 [expr {$x_inp - 0.2}] 0 [expr {$x_inp + 0.2}] 0.6
dummy_tie pair n $pair_nf 0 $pair_tail_y
dummy_tie pair n $pair_nf [expr {$pair_nf - 1}] $pair_tail_y

# mirror, xm3 (a) and xm4 (b) in common centroid
set half [expr {[dict get $size(mirror) nf] / 2}]
set mirror_pattern [concat d [lrepeat $half a] [lrepeat [expr {2 * $half}] b] [lrepeat $half a] d]
set mirror_nets [strip_nets $mirror_pattern avdd {a d1 b out}]
set w_mirror [finger_width mirror]
set mirror_d1_y [expr {$y_mirror - $w_mirror / 2.0 + 0.8}]
set mirror_out_y [expr {$y_mirror - $w_mirror / 2.0 + 2.0}]
set mirror_avdd_y [expr {$y_mirror + $w_mirror / 2.0 - 0.8}]
strap mirror $mirror_nets d1 $mirror_d1_y
lassign [strap mirror $mirror_nets out $mirror_out_y] x1 x2
wire m2 0.5 $x2 $mirror_out_y $x_out $mirror_out_y
via2 $x_out $mirror_out_y
lassign [strap mirror $mirror_nets avdd $mirror_avdd_y] x1 x2
foreach side {-1 1} {
    set x [expr {$x_core + $side * $mirror_ring_x}]
    wire m2 0.5 $x $mirror_avdd_y [expr {$side < 0 ? $x1 : $x2}] $mirror_avdd_y
    via1 $x $mirror_avdd_y
    rect m1 [expr {$x - 0.115}] $mirror_avdd_y [expr {$x + 0.115}] $rail_avdd
}
set y [gate_bar mirror p $mirror_nf 1 [expr {$mirror_nf - 2}] 1]
via1 $x_core $y h
via2 $x_core $y
wire m3 0.4 $x_core $pair_d1_y $x_core $y
via2 $x_core $pair_d1_y
via2 $x_core $mirror_d1_y
dummy_tie mirror p $mirror_nf 0 $mirror_d1_y
dummy_tie mirror p $mirror_nf [expr {$mirror_nf - 1}] $mirror_d1_y

# tail, sources outermost
set tail_nets [strip_nets [lrepeat $tail_nf t] avss {t tail}]
set w_tail [finger_width tail]
set tail_tail_y [expr {$y_tail + $w_tail / 2.0 - 0.8}]
set tail_avss_y [expr {$y_tail - $w_tail / 2.0 + 0.8}]
strap tail $tail_nets tail $tail_tail_y
lassign [strap tail $tail_nets avss $tail_avss_y] x1 x2
foreach side {-1 1} {
    set x [expr {$x_core + $side * $tail_ring_x}]
    wire m2 0.5 $x $tail_avss_y [expr {$side < 0 ? $x1 : $x2}] $tail_avss_y
    via1 $x $tail_avss_y
    rect m1 [expr {$x - 0.115}] $rail_bottom [expr {$x + 0.115}] $tail_avss_y
}
set x_tail [expr {$x_core + 3.0}]
wire m3 0.4 $x_tail $tail_tail_y $x_tail $pair_tail_y
via2 $x_tail $tail_tail_y
via2 $x_tail $pair_tail_y
set y_gate [gate_bar tail n $tail_nf 0 [expr {$tail_nf - 1}] 1]
via1 $x_core $y_gate h

# pair guard ring
set x [expr {$x_core - $pair_ring_x}]
via1 $x $y_pair
wire m2 0.5 $x_avss_left $y_pair $x $y_pair
via2 $x_avss_left $y_pair

# enable: xm8, then xm6 and xm7 between nbias and the tail gate
lassign $ring(xm6) ring_x ring_y
set y_enable [expr {$rail_bottom + $ring_y}]
set x_xm8 [expr {$x_core + $tail_ring_x + 0.145 + 1.0 + $ring_x}]
place xm8 $x_xm8 $y_enable
lassign [tgate xm6 xm7 [expr {$x_xm8 + 2 * ($ring_x + 0.145) + 0.4}] $y_enable -1] \
    x_xm6 x_xm7 x_a x_left x_right y_en y_enb
set half_pitch [expr {[finger_pitch xm8] / 2.0}]
rect m1 [expr {$x_xm8 - [lindex $ring(xm8) 0]}] [expr {$y_enable - 0.115}] \
    [expr {$x_xm8 - $half_pitch}] [expr {$y_enable + 0.115}]
set x [expr {$x_xm8 + $half_pitch}]
via1 $x $y_enable
wire m2 0.3 $x $y_enable $x $y_gate
wire m2 0.3 $x_a $y_enable $x_a $y_gate
wire m2 0.3 $x_core $y_gate $x_a $y_gate

set y [gate_via xm8 n -1]
set y_join 0.6
wire m2 0.3 $x_xm8 $y $x_xm8 $y_join
wire m2 0.3 $x_xm7 $y_enb $x_xm7 0.15
via2 $x_xm8 $y_join
via2 $x_xm7 $y_join
wire m3 0.33 $x_xm8 $y_join $x_xm7 $y_join
wire m2 0.3 $x_xm6 $y_en $x_xm6 0.15
pin en m2 [expr {$x_xm6 - 0.15}] 0 [expr {$x_xm6 + 0.15}] 0.6
pin enb m2 [expr {$x_xm7 - 0.15}] 0 [expr {$x_xm7 + 0.15}] 0.3

set x [expr {$x_left - 0.9}]
wire m3 0.33 $x $y_enable $x_left $y_enable
via2 $x $y_enable
wire m2 0.3 $x $y_enable $x 0.15
pin nbias m2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.6

set x [expr {$x_xm7 + [lindex $ring(xm7) 0]}]
via1 $x $y_enable
wire m2 0.5 $x $y_enable $x_avdd_right $y_enable
via2 $x_avdd_right $y_enable

# local loop, rz beside the inn track from just under s3 down to the bottom plate of cf
# the plate is widened to the out track, and the via2 from rz stays 0.2 left of the mim, where
# capm.5 asks for 0.14
set x_rz [expr {$x_out + 1.8}]
set rz_end [expr {[dict get $size(rz) l] / 2.0 + 1.0}]
set y_inn [expr {$rail_avdd - 6.5}]
set y_rz [expr {$y_inn - $rz_end}]
place rz $x_rz $y_rz
set y [expr {$y_rz - $rz_end}]
set x_cf [expr {$x_rz + 0.14 + $left(cf)}]
set y_cf [expr {$y + 2.0}]
place cf $x_cf $y_cf
rect m3 $x_out [expr {$y_cf - 0.5}] [expr {$x_cf - $left(cf) + 0.2}] [expr {$y_cf - 3.0}]
via1 $x_rz $y
via2 $x_rz $y

# cf top plate to inn over the out track
set y [expr {$y_cf + 1.5}]
via3 $x_inn $y
wire m4 1.0 $x_inn $y $x_cf $y

via1 $x_rz $y_inn
wire m2 0.3 $x_inn $y_inn $x_rz $y_inn
via2 $x_inn $y_inn
set x [expr {$x_rz + 0.74}]
via1 $x $y_rz
wire m2 0.5 $x $y_rz $x_avss_right $y_rz
via2 $x_avss_right $y_rz

# s3 under the avdd rail
set y_s3 [expr {$rail_avdd - [lindex $ring(s3p) 1]}]
lassign [tgate s3n s3p $x_s3 $y_s3 1] x_s3n x_s3p x_a x_left x_right y_s3n y_s3p
wire m3 0.33 $x_out $y_s3 $x_left $y_s3
wire m2 0.3 $x_a $y_s3 $x_a $y_inn
wire m2 0.3 $x_rz $y_inn $x_a $y_inn
set y [expr {$y_s3 - [lindex $ring(s3n) 1]}]
via1 $x_s3n $y h
via2 $x_s3n $y
wire m3 0.4 $x_s3n $y $x_avss_right $y
via2 $x_avss_right $y

# s6 and s5 on the bus side
set rail_top [expr {$rail_avdd + 1.0}]
set y_s6 [expr {$rail_top + max([lindex $ring(s6p) 1] + 0.3, [lindex $ring(s6n) 1] + 2.4)}]
set y_s5 [expr {$rail_top + max([lindex $ring(s5p) 1] + 0.3, [lindex $ring(s5n) 1] + 2.4)}]
lassign [tgate s6n s6p $x_s6 $y_s6 1] x_s6n x_s6p x_a6 x_left x_sense y_s6n y_s6p
set x [expr {$x_s6p + [lindex $ring(s6p) 0] + [lindex $ring(s5n) 0] + 0.29 + 1.0}]
lassign [tgate s5n s5p $x $y_s5 1] x_s5n x_s5p x_a5 x_left x_bus y_s5n y_s5p

set y [expr {$rail_top + 0.2}]
wire m2 0.3 $x_a6 $y_s6 $x_a6 $y
wire m2 0.3 $x_inn $y $x_a6 $y
via2 $x_inn $y
wire m3 0.4 $x_inn $inn_bottom $x_inn $y
set y [expr {$rail_avdd - 0.5}]
wire m2 0.3 $x_a5 $y_s5 $x_a5 $y
wire m2 0.3 $x_out $y $x_a5 $y
via2 $x_out $y
wire m3 0.4 $x_out $pair_out_y $x_out $y

# rails
set top 0
foreach {name y edge} [list s5n $y_s5 0.145 s6n $y_s6 0.145 s5p $y_s5 0.475 s6p $y_s6 0.475] {
    set top [expr {max($top, $y + [lindex $ring($name) 1] + $edge + 1.2)}]
}
rect m1 0 0 $width [expr {$rail_bottom + 0.115}]
rect m1 0 [expr {$rail_avdd - 0.115}] $width $rail_top
rect m1 0 [expr {$top - 1.0}] $width $top
foreach {n p y} [list s6n s6p $y_s6 s5n s5p $y_s5] {
    lassign $at($n) x
    rect m1 [expr {$x - 0.5}] [expr {$y + [lindex $ring($n) 1]}] [expr {$x + 0.5}] $top
    lassign $at($p) x
    rect m1 [expr {$x - 0.5}] $rail_top [expr {$x + 0.5}] [expr {$y - [lindex $ring($p) 1]}]
}
foreach x [list $x_avss_left $x_avss_right] {
    wire m3 0.6 $x 0.6 $x [expr {$top - 0.6}]
    foreach y [list 0.6 [expr {$top - 0.5}]] {
        via1 $x $y
        via2 $x $y
    }
}
wire m3 0.6 $x_avdd_right $y_enable $x_avdd_right $rail_avdd
via1 $x_avdd_right [expr {$rail_avdd + 0.4}]
via2 $x_avdd_right [expr {$rail_avdd + 0.4}]

# pins on the top edge
foreach {name x y} [list s6 $x_s6n $y_s6n s6b $x_s6p $y_s6p s5 $x_s5n $y_s5n s5b $x_s5p $y_s5p \
        s3 $x_s3n $y_s3n s3b $x_s3p $y_s3p] {
    wire m2 0.3 $x $y $x [expr {$top - 0.15}]
    pin $name m2 [expr {$x - 0.15}] [expr {$top - 0.6}] [expr {$x + 0.15}] $top
}
foreach {name x y} [list sense $x_sense $y_s6 bus $x_bus $y_s5] {
    wire m3 0.33 $x $y [expr {$x + 0.9}] $y
    set x [expr {$x + 0.9}]
    wire m3 0.4 $x $y $x [expr {$top - 0.2}]
    pin $name m3 [expr {$x - 0.2}] [expr {$top - 0.6}] [expr {$x + 0.2}] $top
}
pin avdd m1 0 [expr {$rail_avdd - 0.115}] 1.0 $rail_top
pin avss m1 0 0 1.0 $rail_bottom

# views
select top cell
lassign [box values] x1 y1 x2 y2
puts "size: [expr {($x2 - $x1) / 200.0}] x [expr {($y2 - $y1) / 200.0}] um"
save
gds write column_buffer.gds
quit -noprompt
