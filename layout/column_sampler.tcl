# device sizes as in the schematics, w being the total width
set size(ms)   {w 2 l 0.5}
set size(min)  {w 2 l 0.5}
set size(mbn)  {w 2 l 0.5}
set size(mbp)  {w 4 l 0.5}
set size(mct)  {w 2 l 0.5}
set size(mbot) {w 0.42 l 2}
set size(mp)   {w 1 l 0.5}
set size(mxp)  {w 2 l 0.5}
set size(mxg)  {w 0.42 l 1}
set size(mxk)  {w 2 l 0.5}
set size(mxa)  {w 1 l 0.5}
set size(mgc)  {w 1 l 1}
set size(mgd)  {w 0.42 l 2}
set size(rn)   {w 2 l 0.5}
set size(rp)   {w 4 l 0.5}
set size(boost) {w 17 l 17}
set size(hold)  {w 10.6 l 22.93}

# column pitch, with one hold capacitor and its bootstrap in each quarter
set width 50.0
set pitch 12.5
set banks {ro so re se}

snap internal
set cell column_sampler
source [file join [file dirname [info script]] draw.tcl]

# devices, each in a ring of its own
mos mbot n 1 viagl 80 viagt 80
mos mxk n 1 viagt 80
mos mbn n 1 viagt 80
mos mxa p 1 viagl 80
mos mbp p 1
mos min n 1 viagt 80
mos mxg n 1 viagr 80
mos mgc n 1 viagb 80
mos mp p 1 viagr 80 viagt 80
mos mct p 1 viagl 80 viagt 80
mos mxp p 1 viagr 80 viagt 80
mos ms n 1 viagt 80 viagb 80
mos mgd n 1 viagr 80 viagb 80
mos rn n 1 viagt 80
mos rp p 1 viagb 80
generate boost sky130_fd_pr__cap_mim_m3_1 $size(boost)
generate hold sky130_fd_pr__cap_mim_m3_1 $size(hold)

load column_sampler -silent

proc put {name x y} {
    global cell
    box values [on_grid $x] [on_grid $y] [on_grid $x] [on_grid $y]
    getcell ${cell}_$name child 0 0
}

proc stack {x y {along v}} {
    via1 $x $y $along
    via2 $x $y
}

# m3 landing of a via2 and via3 pair, large enough for the minimum area
proc pad3 {x y} {
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

proc tag {name layer x y} {
    box values [on_grid [expr {$x - 0.1}]] [on_grid [expr {$y - 0.1}]] \
        [on_grid [expr {$x + 0.1}]] [on_grid [expr {$y + 0.1}]]
    label $name c $layer
}

# heights, bottom to top
set y_refn 1.0
set y_avdd_low 2.5
set y_read 6.4
set y_avss_low 10.5
set hold_bottom 13.5
set unit_l [dict get $size(hold) l]
set unit_w [dict get $size(hold) w]
set unit_gap 1.5
set hold_top [expr {$hold_bottom + 4 * $unit_l + 3 * $unit_gap}]
set y_group [expr {$hold_top + 4.0}]
set y_avss_high [expr {$y_group + 26.0}]
set y_avdd_high [expr {$y_group + 27.5}]
set y_phase0 [expr {$y_group + 28.7}]
set y_shield [expr {$y_phase0 + 8 * 0.8}]
set y_in [expr {$y_phase0 + 9 * 0.8}]
set boost_low [expr {$y_group + 38.1}]
set boost_high [expr {$boost_low + 19.0}]
set boost_side [dict get $size(boost) w]
set top [expr {$boost_high + $boost_side + 0.7}]

# hold capacitors, four units a column with the bottom plates on one avss sheet
# the generator's bottom plate contact, an m4 strip on avss right of each unit, shields the
# top plate from the next column
set capm_left 0.2
set x_strip [expr {$capm_left + $unit_w + 1.4}]
for {set k 0} {$k < 4} {incr k} {
    set x0 [expr {$k * $pitch}]
    set x_unit [expr {$x0 + $capm_left + $unit_w / 2.0 + 0.73}]
    for {set u 0} {$u < 4} {incr u} {
        set y [expr {$hold_bottom + $u * ($unit_l + $unit_gap) + $unit_l / 2.0}]
        put hold $x_unit $y
        if {$u > 0} {
            set y1 [expr {$y - $unit_l / 2.0 - $unit_gap - 0.5}]
            rect m4 [expr {$x0 + 2.0}] $y1 [expr {$x0 + 8.0}] [expr {$y1 + $unit_gap + 1.0}]
        }
    }
    rect m4 [expr {$x0 + $x_strip - 0.24}] [expr {$hold_bottom - 0.12}] \
        [expr {$x0 + $x_strip + 0.24}] [expr {$hold_top + 3.6}]
    tag hold_[lindex $banks $k] m4 [expr {$x0 + 5.0}] [expr {$hold_top - $unit_l / 2.0}]
}
rect m3 0 [expr {$hold_bottom - 0.2}] $width [expr {$hold_top + 0.2}]

# avss shield and rail between the bootstraps and the hold capacitors
rect m4 0 [expr {$hold_top + 2.6}] $width [expr {$hold_top + 3.6}]
rect m1 0 [expr {$hold_top + 3.0}] $width [expr {$hold_top + 4.0}]
for {set k 0} {$k < 4} {incr k} {
    set x [expr {$k * $pitch + 12.2}]
    set y [expr {$hold_top + 3.3}]
    stack $x $y
    via3 $x $y
    wire m3 0.4 $x $hold_top $x $y
}

# track of each line across the slice
proc track {name layer y h} {
    global width
    rect $layer 0 [expr {$y - $h / 2.0}] $width [expr {$y + $h / 2.0}]
    label $name c $layer
    port make
}
set i 0
foreach bank $banks {
    set y_phi($bank) [expr {$y_phase0 + 0.8 * $i}]
    set y_phib($bank) [expr {$y_phase0 + 0.8 * ($i + 1)}]
    incr i 2
}

# bootstrap over each hold column, in coordinates from its left edge and from the avss rail under it
proc bootstrap {k} {
    global pitch y_group y_phi y_phib y_in y_avdd_high y_avss_high banks
    set bank [lindex $banks $k]
    set x0 [expr {$k * $pitch}]
    set g $y_group
    foreach {name x y} {
        mbot 2.26 22.9  mxk 5.725 22.9  mbn 8.445 22.9
        mxa 1.84 16.4  mbp 4.56 16.4  min 7.79 16.4  mxg 10.76 16.4
        mgc 1.76 8.34  mp 5.24 8.34  mct 7.96 8.34  mxp 10.68 8.34
        ms 1.76 2.765  mgd 5.23 2.765
    } {
        put $name [expr {$x0 + $x}] [expr {$g + $y}]
    }
    set X [list apply {{x0 x} {expr {$x0 + $x}}} $x0]
    set Y [list apply {{g y} {expr {$g + $y}}} $g]
    set bars {}

    # phases from the tracks above
    set x [{*}$X 1.84]
    wire m3 0.3 $x $y_phi($bank) $x [{*}$Y 17.22]
    via2 $x $y_phi($bank)
    stack $x [{*}$Y 17.22] h
    via2 $x [{*}$Y 24.175]
    wire m2 0.3 $x [{*}$Y 24.175] [{*}$X 8.445] [{*}$Y 24.175]
    via1 [{*}$X 5.725] [{*}$Y 24.175] h
    via1 [{*}$X 8.445] [{*}$Y 24.175] h
    set x [{*}$X 4.56]
    wire m3 0.3 $x $y_phib($bank) $x [{*}$Y 3.25]
    via2 $x $y_phib($bank)
    stack $x [{*}$Y 18.72] h
    via2 $x [{*}$Y 23.385]
    wire m2 0.3 [{*}$X 2.26] [{*}$Y 23.385] $x [{*}$Y 23.385]
    via1 [{*}$X 2.26] [{*}$Y 23.385] h
    via2 $x [{*}$Y 3.25]
    wire m2 0.3 $x [{*}$Y 3.25] [{*}$X 5.23] [{*}$Y 3.25]
    via1 [{*}$X 5.23] [{*}$Y 3.25] h

    # input
    set x [{*}$X 8.84]
    wire m3 0.3 $x $y_in $x [{*}$Y 1.95]
    via2 $x $y_in
    stack $x [{*}$Y 23.4]
    via2 $x [{*}$Y 14.65]
    wire m2 0.3 [{*}$X 4.165] [{*}$Y 14.65] $x [{*}$Y 14.65]
    via1 [{*}$X 4.165] [{*}$Y 14.65]
    via2 $x [{*}$Y 1.95]
    wire m2 0.3 [{*}$X 2.155] [{*}$Y 1.95] $x [{*}$Y 1.95]
    via1 [{*}$X 2.155] [{*}$Y 1.95]

    # link
    lappend bars 4.955 7.395 16.4
    set x [{*}$X 8.05]
    wire m3 0.3 $x [{*}$Y 17.1] $x [{*}$Y 22.4]
    stack $x [{*}$Y 22.4]
    via2 $x [{*}$Y 17.1]
    wire m2 0.3 [{*}$X 7.395] [{*}$Y 17.1] $x [{*}$Y 17.1]
    via1 [{*}$X 7.395] [{*}$Y 17.1]

    # x
    set x [{*}$X 6.12]
    wire m3 0.3 $x [{*}$Y 9.16] $x [{*}$Y 22.4]
    stack $x [{*}$Y 22.4]
    via2 $x [{*}$Y 16.6]
    wire m2 0.3 [{*}$X 2.235] [{*}$Y 16.6] $x [{*}$Y 16.6]
    via1 [{*}$X 2.235] [{*}$Y 16.6]
    via1 [{*}$X 11.405] [{*}$Y 16.45]
    wire m2 0.3 [{*}$X 11.405] [{*}$Y 16.45] [{*}$X 11.405] [{*}$Y 12.0]
    wire m2 0.3 $x [{*}$Y 12.0] [{*}$X 11.405] [{*}$Y 12.0]
    via2 $x [{*}$Y 12.0]
    via2 $x [{*}$Y 9.16]
    wire m2 0.3 [{*}$X 5.24] [{*}$Y 9.16] [{*}$X 10.285] [{*}$Y 9.16]
    via1 [{*}$X 5.24] [{*}$Y 9.16] h
    via1 [{*}$X 10.285] [{*}$Y 9.0]

    # boosted gate
    set x [{*}$X 3.3]
    wire m3 0.3 $x [{*}$Y 4.04] $x [{*}$Y 15.125]
    foreach y {4.04 7.02 15.125} { via2 $x [{*}$Y $y] }
    wire m2 0.3 [{*}$X 1.76] [{*}$Y 4.04] $x [{*}$Y 4.04]
    via1 [{*}$X 1.76] [{*}$Y 4.04] h
    wire m2 0.3 $x [{*}$Y 7.02] [{*}$X 10.68] [{*}$Y 7.02]
    via1 [{*}$X 7.96] [{*}$Y 7.02] h
    via1 [{*}$X 10.68] [{*}$Y 7.02] h
    lappend bars 2.405 4.845 8.34
    stack $x [{*}$Y 8.34] h
    wire m2 0.3 $x [{*}$Y 15.125] [{*}$X 7.79] [{*}$Y 15.125]
    via1 [{*}$X 7.79] [{*}$Y 15.125] h
    rect m1 [{*}$X 7.79] [{*}$Y 15.01] [{*}$X 10.875] [{*}$Y 15.24]
    rect m1 [{*}$X 10.645] [{*}$Y 15.01] [{*}$X 10.875] [{*}$Y 15.915]

    # cascode midpoint
    set x [{*}$X 1.115]
    stack $x [{*}$Y 8.3]
    wire m3 0.3 $x [{*}$Y 8.3] $x [{*}$Y 5.2]
    via2 $x [{*}$Y 5.2]
    wire m2 0.3 [{*}$X 1.115] [{*}$Y 5.2] [{*}$X 4.085] [{*}$Y 5.2]
    wire m2 0.3 [{*}$X 4.085] [{*}$Y 5.2] [{*}$X 4.085] [{*}$Y 2.765]
    via1 [{*}$X 4.085] [{*}$Y 2.765]

    # bottom plate
    lappend bars 3.405 5.33 22.9  8.185 10.115 16.4
    via1 [{*}$X 4.3] [{*}$Y 22.9] h
    wire m2 0.3 [{*}$X 4.3] [{*}$Y 22.9] [{*}$X 9.6] [{*}$Y 22.9]
    set x [{*}$X 9.6]
    wire m3 0.3 $x [{*}$Y 16.4] $x [{*}$Y 23.6]
    via2 $x [{*}$Y 22.9]
    stack $x [{*}$Y 16.4] h
    via3 $x [{*}$Y 23.6]
    wire m4 0.5 [{*}$X 9.0] [{*}$Y 23.6] $x [{*}$Y 23.6]

    # top plate on the rings of the top well
    lappend bars 5.635 6.305 8.34  6.895 7.565 8.34  11.075 11.745 8.34
    via1 [{*}$X 5.24] [{*}$Y 9.85] h
    via1 [{*}$X 7.96] [{*}$Y 10.35] h
    via1 [{*}$X 10.68] [{*}$Y 10.35] h
    wire m2 0.3 [{*}$X 5.24] [{*}$Y 9.85] [{*}$X 5.24] [{*}$Y 10.35]
    wire m2 0.3 [{*}$X 5.24] [{*}$Y 10.35] [{*}$X 10.68] [{*}$Y 10.35]
    set x [{*}$X 7.5]
    via2 $x [{*}$Y 10.35]
    via3 $x [{*}$Y 10.35]
    pad3 $x [{*}$Y 10.35]

    # avdd down the left edge
    set x [{*}$X 0.25]
    wire m2 0.3 $x $y_avdd_high $x [{*}$Y 7.55]
    via1 $x $y_avdd_high
    wire m2 0.3 $x [{*}$Y 16.4] [{*}$X 0.775] [{*}$Y 16.4]
    via1 [{*}$X 0.775] [{*}$Y 16.4]
    lappend bars 0.775 1.445 16.4
    wire m2 0.3 $x [{*}$Y 7.55] [{*}$X 8.355] [{*}$Y 7.55]
    via1 [{*}$X 8.355] [{*}$Y 7.55]
    wire m2 0.3 $x [{*}$Y 9.115] [{*}$X 1.76] [{*}$Y 9.115]
    via1 [{*}$X 1.76] [{*}$Y 9.115] h

    # avss down the right edge, and the rings to the rails
    set x [{*}$X 12.2]
    wire m2 0.3 $x $y_avss_high $x [{*}$Y -0.7]
    via1 $x $y_avss_high
    via1 [{*}$X 12.075] [{*}$Y 16.4]
    via1 [{*}$X 7.79] [{*}$Y 18.365] h
    wire m2 0.3 [{*}$X 7.79] [{*}$Y 18.365] $x [{*}$Y 18.365]
    lappend bars 0.445 1.115 22.9  6.375 7.045 2.765
    foreach {x1 x2 y1 y2} {
        2.0 2.5 24.0 26.0  5.475 5.975 24.8 26.0  8.195 8.695 24.8 26.0
        1.46 2.06 4.6 6.99  1.26 2.26 -0.2 0.9  5.0 5.5 -0.2 1.7
    } {
        rect m1 [{*}$X $x1] [{*}$Y $y1] [{*}$X $x2] [{*}$Y $y2]
    }

    # m1 bars from strip to strip or to a ring side, across the rings between
    foreach {x1 x2 y} $bars {
        rect m1 [{*}$X [expr {$x1 - 0.115}]] [{*}$Y [expr {$y - 0.115}]] \
            [{*}$X [expr {$x2 + 0.115}]] [{*}$Y [expr {$y + 0.115}]]
    }

    # sampled output down to the top plate of the hold capacitor
    set x [{*}$X 1.365]
    set y [{*}$Y -2.1]
    via1 $x [{*}$Y 2.0]
    wire m2 0.3 $x [{*}$Y 2.0] $x $y
    via2 $x $y
    via3 $x $y
    pad3 $x $y
    wire m4 0.5 $x $y $x [expr {$g - 4.5}]
}
for {set k 0} {$k < 4} {incr k} { bootstrap $k }

# boost capacitors: the lower row feeds the bootstraps of columns 0 and 2 from straight above,
# the upper row those of columns 1 and 3 through the gaps of the lower row
set x_boost {0.5 5.5 25.5 30.5}
set y_boost [list $boost_low $boost_high $boost_low $boost_high]
for {set k 0} {$k < 4} {incr k} {
    set x1 [lindex $x_boost $k]
    set y1 [lindex $y_boost $k]
    put boost [expr {$x1 + $boost_side / 2.0 + 0.73}] [expr {$y1 + $boost_side / 2.0}]
    set x0 [expr {$k * $pitch}]
    set x_top [expr {$x0 + 7.5}]
    set x_bot [expr {$x0 + 9.0}]
    wire m4 0.5 $x_top [expr {$y_group + 10.35}] $x_top [expr {$y1 + 1.0}]
    rect m3 [expr {$x_bot - 0.3}] [expr {$y1 - 1.0}] [expr {$x_bot + 0.3}] [expr {$y1 + 0.1}]
    via3 $x_bot [expr {$y1 - 0.6}]
    wire m4 0.5 $x_bot [expr {$y_group + 23.6}] $x_bot [expr {$y1 - 0.6}]
}

# edge tracks
track avss m1 $y_avss_high 1.0
track avdd m1 $y_avdd_high 1.0
foreach bank $banks {
    track phi_$bank m2 $y_phi($bank) 0.4
    track phib_$bank m2 $y_phib($bank) 0.4
}
# the input is each column's own, so its wire stays inside the slice
# an avss track between it and phib_se, strapped down to the avss rail, since 48 um side by side
# gave 4.5 fF and kicked the input by 6 mV as the se sample closed
rect m2 1.0 [expr {$y_in - 0.2}] 49.3 [expr {$y_in + 0.2}]
rect m2 1.0 [expr {$y_shield - 0.2}] 49.3 [expr {$y_shield + 0.2}]
for {set k 0} {$k < 4} {incr k} {
    set x [expr {$k * $pitch + 12.2}]
    via2 $x $y_avss_high
    wire m3 0.3 $x $y_avss_high $x $y_shield
    via2 $x $y_shield
}
set x_in 27.5
wire m2 0.4 $x_in $y_in $x_in [expr {$top - 0.2}]
pin in m2 [expr {$x_in - 0.2}] [expr {$top - 0.6}] [expr {$x_in + 0.2}] $top

# read switches under their columns and the inp reset between columns 1 and 2
# the reset's refn side is the inner one, so its outer strips carry inp on the same m3 wire as
# the reads
set switches {3.0 rro rrob ro  14.0 rso rsob so  29.0 rre rreb re  40.0 rse rseb se  21.5 ip ipb refn}
set ends {}
foreach {x_switch on onb side} $switches {
    lassign [tgate rn rp $x_switch $y_read -1] x_n x_p x_a x_left x_right y_n y_p
    lappend ends $x_left $x_right
    foreach {x y_gate name} [list $x_n $y_n $on $x_p $y_p $onb] {
        wire m2 0.3 $x $y_gate $x 0.15
        pin $name m2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.6
    }
    rect m1 [expr {$x_n - 0.5}] [expr {$y_read + [lindex $ring(rn) 1]}] [expr {$x_n + 0.5}] $y_avss_low
    rect m1 [expr {$x_p - 0.5}] $y_avdd_low [expr {$x_p + 0.5}] [expr {$y_read - [lindex $ring(rp) 1]}]
    if {$side eq "refn"} {
        wire m2 0.3 $x_a $y_read $x_a $y_refn
        via1 $x_a $y_refn
    } else {
        set y [expr {$hold_bottom - 1.9}]
        wire m2 0.3 $x_a $y_read $x_a $y
        via2 $x_a $y
        via3 $x_a $y
        pad3 $x_a $y
        wire m4 0.5 $x_a $y $x_a [expr {$hold_bottom + 0.5}]
    }
}

# inp, one m3 wire along the switches and down to the bottom edge
wire m3 0.33 [tcl::mathfunc::min {*}$ends] $y_read [tcl::mathfunc::max {*}$ends] $y_read
set x_inp 19.8
wire m3 0.4 $x_inp $y_read $x_inp 0.2
pin inp m3 [expr {$x_inp - 0.2}] 0 [expr {$x_inp + 0.2}] 0.6

# rails of the switches, and the avss sheet tied to the lower rail
track refn m1 $y_refn 0.6
track avdd m1 $y_avdd_low 1.0
track avss m1 $y_avss_low 1.0
for {set k 0} {$k < 4} {incr k} {
    set x [expr {$k * $pitch + 12.2}]
    stack $x $y_avss_low
    wire m3 0.4 $x $y_avss_low $x $hold_bottom
}

# avdd from the upper rail down the left edge, under the avss sheet, to the lower rail
wire m2 0.3 0.25 $y_avdd_low 0.25 [expr {$y_group + 7.55}]
via1 0.25 $y_avdd_low

# views
select top cell
lassign [box values] x1 y1 x2 y2
puts "size: [expr {($x2 - $x1) / 200.0}] x [expr {($y2 - $y1) / 200.0}] um"
save
gds write column_sampler.gds
quit -noprompt
