snap internal
set cell column_logic
source [file join [file dirname [info script]] draw.tcl]
path search [concat [path search] $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/mag]

set width 50.0

# gate templates: nfet fingers, strip nets (s rail, y output, m inner) and finger inputs, then
# the same for the pfet
# nand stacks run from the rail at strip 0 to the output, so their last input sits on the rail
set template(inv)   {1 {s y} {a} 1 {s y} {a}}
set template(inv2)  {2 {s y s} {a a} 2 {s y s} {a a}}
set template(nor2)  {2 {s y s} {a b} 2 {s m y} {a b}}
set template(nor3)  {3 {s y s y} {a b c} 3 {s m m y} {a b c}}
set template(nand3) {3 {s m m y} {c b a} 3 {s y s y} {c b a}}
set template(nand4) {4 {s m m m y} {d c b a} 4 {s y s y s} {d c b a}}
set template(nand4m) {4 {y m m m s} {a b c d} 4 {s y s y s} {a b c d}}
set template(half)  {4 {s y s y s} {a a a a} 1 {s y} {b}}

# total widths and lengths as in the schematic
set sizes(inv)   {wn 0.42 wp 1 ln 0.5 lp 0.5}
set sizes(inv2)  {wn 2 wp 4 ln 0.5 lp 0.5}
set sizes(nor2)  {wn 0.84 wp 4 ln 0.5 lp 0.5}
set sizes(nor3)  {wn 1.26 wp 9 ln 0.5 lp 0.5}
set sizes(nand3) {wn 3 wp 3 ln 0.5 lp 0.5}
set sizes(nand4) {wn 4.8 wp 4 ln 0.5 lp 0.5}
set sizes(nand4m) $sizes(nand4)
set sizes(half)  {wn 4 wp 0.42 ln 0.5 lp 1}

# rows of 3.3 V gates, nfets on the avss rail side: avss rail height, direction, widest fingers
# rows 1 and 2 share the avdd rail, and rows 2 and 3 stand 1.1 um apart for two more tracks
set gap 1.7
proc row_define {name y_avss dir wn_max wp_max} {
    global row gap
    set u_ntop [expr {0.6 + $wn_max}]
    set u_pbot [expr {$u_ntop + $gap}]
    set u_avdd [expr {$u_pbot + $wp_max + 0.5}]
    set row($name) [dict create y $y_avss dir $dir ntop $u_ntop pbot $u_pbot avdd $u_avdd \
        in [expr {$u_ntop + 0.75}] join [expr {$u_ntop + 1.3}] \
        ncont [expr {$u_ntop + 0.275}] pcont [expr {$u_pbot - 0.32}]]
    return [expr {$y_avss + $dir * $u_avdd}]
}
proc ry {name u} {
    global row
    expr {[dict get $row($name) y] + [dict get $row($name) dir] * $u}
}
proc rv {name key} { global row; dict get $row($name) $key }

# row 1 stands 0.2 um up, so the tap's implant and thick-oxide marker stay inside the slice;
# its avss rail reaches down to the edge
set lift 0.2
set y_avdd1 [row_define r1 [expr {0.24 + $lift}] 1 1.0 2.0]
set y_avss2 [expr {$y_avdd1 + 7.0}]
row_define r2 $y_avss2 -1 1.2 3.0
set y_avss3 [expr {$y_avss2 + 1.1}]
set y_avdd3 [row_define r3 $y_avss3 1 1.2 2.0]

# metal 3 tracks between the pin rows, 0.65 apart, clear of the pads
set z0 {0.8 1.45 2.1}
set z1 {3.65 4.3 4.95 5.6 6.25 6.9 7.55 8.2 8.85}
set z2 {11.0 11.65 12.3 12.95 13.6 14.25 14.9 15.55 16.2}
set z3 {17.75 18.4 19.05 19.7}
foreach zone {z0 z1 z2 z3} { set $zone [lmap y [set $zone] {expr {$y + $lift}}] }

# band above row 3: token flip-flop, its tap and the level shifter's 1.8 V inverter
# the flip-flop's n-well (dvdd) keeps 2 um from row 3's (avdd)
set y_ff [expr {21.5 + $lift}]
set y_token [expr {$y_ff + 0.75}]
set y_dvdd [expr {$y_ff + 2.72}]
set y_thin [expr {$y_dvdd + 3.4}]
set y_clock [expr {$y_thin + 0.65}]
set y_reset [expr {$y_clock + 0.6}]
set band_bottom [expr {21.0 + $lift}]
set band_top [expr {$y_reset + 0.4}]
set height [expr {$band_top + 0.4}]

# gate list: name template row left edge inputs (a b c d) output, then sizes
set gates {}
proc gate {name kind row_name x inputs output args} {
    global gates sizes
    lappend gates [list $name $kind $row_name $x $inputs $output [dict merge $sizes($kind) $args]]
}

proc gate_width {kind params} {
    global template
    lassign $template($kind) nfn nstrips ngates nfp
    set width_n [expr {$nfn * ([dict get $params ln] + 0.29) + 0.29}]
    set width_p [expr {$nfp * ([dict get $params lp] + 0.29) + 0.29}]
    expr {max($width_n, $width_p)}
}

# gates of a row from the left, 0.5 apart, and a number in the list shifts the next gate
proc gate_row {row_name x items} {
    global sizes
    foreach item $items {
        if {[string is double $item]} {
            set x [expr {$x + $item}]
            continue
        }
        lassign $item name kind inputs output
        gate $name $kind $row_name $x $inputs $output {*}[lrange $item 4 end]
        set x [expr {$x + [gate_width $kind [dict merge $sizes($kind) [lrange $item 4 end]]] + 0.5}]
    }
    return $x
}

# row 1: ipb delay, bus and sense switch drivers, ota enable
# the narrow nfets stand 0.35 apart, since at 0.5 their thick-oxide marker leaves a notch
gate_row r1 1.45 {
    {x47 inv {ipb} ipbd1 ln 3 lp 3}
    -0.15
    {x48 inv {ipbd1} ipoff ln 3 lp 3}
    -0.15
    {x7 inv {tok} tokn}
    -0.15
    {x30 nor2 {tokn busenn} s5x}
    {x31 inv {s5x} s5b wn 1 wp 2}
    {x32 inv2 {s5b} s5}
    {x35 nor2 {tokn busenp} s3x}
    {x36 inv {s3x} s3b wn 1 wp 2}
    {x37 inv {s3b} s3 wn 1 wp 2}
}
# en and enb come out over column_buffer's own en and enb pins
gate x20 inv r1 29.715 {tokn} en wn 1 wp 2
gate x21 inv r1 33.745 {en} enb wn 1 wp 2

# row 2: line receivers and the inp reset interlock
# the four column-line receivers sit under the free strips of the level shifter, where their
# stubs come straight down
gate_row r2 0.505 {
    {x1 inv {busen} busenn}
    {x8 inv {busenn} busenp}
    {x2 inv {inprst} inprstn}
    {x9 inv {inprstn} inprstp}
    {x3 inv {rdrst} rdrstn}
    {x10 inv {rdrstn} rdrstp}
    {x4 inv {rdsig} rdsign}
    {x11 inv {rdsign} rdsigp}
    0.495
    {x5 inv {bank} bankn}
    {x12 inv {bankn} bankp}
    {x6 inv {bankb} bankbn}
    {x13 inv {bankbn} bankbp}
    {x45 inv {rany} ranyd1 ln 3 lp 3}
    {x46 inv {ranyd1} ranyd ln 3 lp 3}
    {x40 nand4m {rrob rreb rsob rseb} rany}
    {x41 nor3 {rdrstp rdsigp ranyd} req}
    {x42 nand3 {tok inprstp req} ipn}
    3.0
    {x43 inv {ipn} ip wn 1 wp 2}
    {x44 inv {ip} ipb wn 1 wp 2}
}

# row 3: level shifter and read switches
gate_row r3 0.9 {
    {lsa half {token lsy} lsx}
    {lsb half {inb lsx} lsy}
    {xm7 inv {lsx} tok wn 1 wp 2}
    {xm9 inv {lsy} tokb wn 1 wp 2}
    {x50 nand4 {tok rdrstp bankp ipoff} rron}
    {x51 inv {rron} rro wn 1 wp 2}
    {x52 inv {rro} rrob wn 1 wp 2}
    {x53 nand4 {tok rdsigp bankp ipoff} rson}
    {x54 inv {rson} rso wn 1 wp 2}
    {x55 inv {rso} rsob wn 1 wp 2}
    {x56 nand4 {tok rdrstp bankbp ipoff} rren}
    {x57 inv {rren} rre wn 1 wp 2}
    {x58 inv {rre} rreb wn 1 wp 2}
    {x59 nand4 {tok rdsigp bankbp ipoff} rsen}
    {x60 inv {rsen} rse wn 1 wp 2}
    {x61 inv {rse} rseb wn 1 wp 2}
}

# device cells, gate contacts on the side facing the other device
proc fmt {v} { string map {. p} [format %g $v] }
proc device_name {kind w l nf side} {
    return "${kind}_[fmt $w]_[fmt $l]_${nf}_$side"
}
proc device {kind w l nf side} {
    global made cell
    set name [device_name $kind $w $l $nf $side]
    if {[info exists made($name)]} { return $name }
    set made($name) 1
    set type [dict get {n sky130_fd_pr__nfet_g5v0d10v5 p sky130_fd_pr__pfet_g5v0d10v5
        tn sky130_fd_pr__nfet_01v8 tp sky130_fd_pr__pfet_01v8} $kind]
    set contacts [dict get {top {topc 1 botc 0} bottom {topc 0 botc 1} none {topc 0 botc 0}} $side]
    load ${cell}_$name -silent
    box values 0 0 0 0
    sky130::${type}_draw [dict merge [sky130::${type}_defaults] [list w $w l $l nf $nf guard 0 viagate 0] $contacts]
    save
    return $name
}

proc gate_devices {item} {
    global template row
    lassign $item name kind row_name x inputs output params
    lassign $template($kind) nfn nstrips ngates nfp pstrips pgates
    set dir [rv $row_name dir]
    set n_side [expr {$dir > 0 ? "top" : "bottom"}]
    set p_side [expr {$dir > 0 ? "bottom" : "top"}]
    list [device n [expr {[dict get $params wn] / $nfn}] [dict get $params ln] $nfn $n_side] \
        [device p [expr {[dict get $params wp] / $nfp}] [dict get $params lp] $nfp $p_side]
}

foreach item $gates { gate_devices $item }
device tn 0.42 0.15 1 bottom
device tp 1 0.15 1 none

load $cell -silent

# routing bookkeeping: every routed shape with its net, and a warning where two nets come
# closer than the layer's spacing
set spacing(m2) 0.14
set spacing(m3) 0.3
set shapes {}
proc occupy {layer net x1 y1 x2 y2} {
    global shapes spacing
    set a1 [expr {min($x1, $x2)}]; set a2 [expr {max($x1, $x2)}]
    set b1 [expr {min($y1, $y2)}]; set b2 [expr {max($y1, $y2)}]
    set s [expr {$spacing($layer) - 0.001}]
    foreach shape $shapes {
        lassign $shape l n c1 d1 c2 d2
        if {$l ne $layer || $n eq $net} continue
        if {$a1 - $s < $c2 && $c1 < $a2 + $s && $b1 - $s < $d2 && $d1 < $b2 + $s} {
            puts "conflict: $layer $net [format {%.3f %.3f %.3f %.3f} $a1 $b1 $a2 $b2] with $n [format {%.3f %.3f %.3f %.3f} $c1 $d1 $c2 $d2]"
        }
    }
    lappend shapes [list $layer $net $a1 $b1 $a2 $b2]
}

# via1 with its metal long along y, as on gate pads and strips
proc pin_via {net x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    occupy m2 $net [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

# li pad with a contact up to metal 1
proc li_pad {x y} {
    rect li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc draw_gate {item} {
    global template gpin
    lassign $item name kind row_name x inputs output params
    lassign $template($kind) nfn nstrips ngates nfp pstrips pgates
    lassign [gate_devices $item] n_device p_device
    set dir [rv $row_name dir]
    set wn [expr {[dict get $params wn] / $nfn}]
    set wp [expr {[dict get $params wp] / $nfp}]
    set pitch_n [expr {[dict get $params ln] + 0.29}]
    set pitch_p [expr {[dict get $params lp] + 0.29}]
    set xc [expr {$x + [gate_width $kind $params] / 2.0}]
    set ntop [rv $row_name ntop]
    set pbot [rv $row_name pbot]
    set u_join [rv $row_name join]
    set u_in [rv $row_name in]

    # the generator centres the whole device, so a one-sided contact moves the diffusion off
    # the origin by half the difference of the two poly ends
    place $n_device $xc [expr {[ry $row_name [expr {$ntop - $wn / 2.0}]] + $dir * 0.155}]
    place $p_device $xc [expr {[ry $row_name [expr {$pbot + $wp / 2.0}]] - $dir * 0.18}]

    # strips to the rails or to the output join
    set joined {}
    foreach {device strips nf pitch} [list n $nstrips $nfn $pitch_n p $pstrips $nfp $pitch_p] {
        for {set j 0} {$j <= $nf} {incr j} {
            set sx [expr {$xc + ($j - $nf / 2.0) * $pitch}]
            set net [lindex $strips $j]
            if {$net eq "m"} continue
            if {$device eq "n"} {
                set ends [expr {$net eq "s" ? [list 0 [expr {$ntop - $wn + 0.1}]] \
                    : [list [expr {$ntop - 0.1}] [expr {$u_join + 0.115}]]}]
            } else {
                set ends [expr {$net eq "s" ? [list [expr {$pbot + $wp - 0.1}] [rv $row_name avdd]] \
                    : [list [expr {$u_join - 0.115}] [expr {$pbot + 0.1}]]}]
            }
            rect m1 [expr {$sx - 0.115}] [ry $row_name [lindex $ends 0]] \
                [expr {$sx + 0.115}] [ry $row_name [lindex $ends 1]]
            if {$net eq "y"} { lappend joined $sx }
        }
    }
    set x1 [tcl::mathfunc::min {*}$joined]
    set x2 [tcl::mathfunc::max {*}$joined]
    rect m1 [expr {$x1 - 0.115}] [ry $row_name [expr {$u_join - 0.115}]] \
        [expr {$x2 + 0.115}] [ry $row_name [expr {$u_join + 0.115}]]

    # output on the first output strip of the nfet
    set j [lsearch $nstrips y]
    set ox [expr {$xc + ($j - $nfn / 2.0) * $pitch_n}]
    pin_via $output $ox [ry $row_name $u_join]
    set gpin($name,$output) [list $ox [ry $row_name $u_join]]

    # inputs: li bars over the contacts of one input, li from the pad to the contact rows
    set u_nc [rv $row_name ncont]
    set u_pc [rv $row_name pcont]
    foreach letter {a b c d} net $inputs {
        if {$net eq ""} continue
        set nx {}
        set px {}
        for {set k 0} {$k < $nfn} {incr k} {
            if {[lindex $ngates $k] eq $letter} { lappend nx [expr {$xc + ($k - ($nfn - 1) / 2.0) * $pitch_n}] }
        }
        for {set k 0} {$k < $nfp} {incr k} {
            if {[lindex $pgates $k] eq $letter} { lappend px [expr {$xc + ($k - ($nfp - 1) / 2.0) * $pitch_p}] }
        }
        foreach xs [list $nx $px] u [list $u_nc $u_pc] {
            if {[llength $xs] > 1} {
                rect li [expr {[lindex $xs 0] - 0.085}] [ry $row_name [expr {$u - 0.085}]] \
                    [expr {[lindex $xs end] + 0.085}] [ry $row_name [expr {$u + 0.085}]]
            }
        }
        set pad [expr {[llength $nx] ? [lindex $nx 0] : [lindex $px 0]}]
        set from [expr {[llength $nx] ? $u_nc : $u_in}]
        set to $u_in
        foreach p $px { if {abs($p - $pad) < 0.001} { set to $u_pc } }
        rect li [expr {$pad - 0.085}] [ry $row_name $from] [expr {$pad + 0.085}] [ry $row_name $to]
        li_pad $pad [ry $row_name $u_in]
        pin_via $net $pad [ry $row_name $u_in]
        set gpin($name,$net) [list $pad [ry $row_name $u_in]]
    }
}

foreach item $gates { draw_gate $item }

# rails with their taps, the same layers as the generator's guard rings
proc rail {y net} {
    global width
    set diff [expr {$net eq "avss" ? "mvpsd" : "mvnsd"}]
    set contact [expr {$net eq "avss" ? "mvpsc" : "mvnsc"}]
    rect m1 0 [expr {$y - 0.24}] $width [expr {$y + 0.24}]
    rect $diff 0.35 [expr {$y - 0.205}] [expr {$width - 0.35}] [expr {$y + 0.205}]
    rect $contact 0.55 [expr {$y - 0.085}] [expr {$width - 0.55}] [expr {$y + 0.085}]
    rect li 0.45 [expr {$y - 0.085}] [expr {$width - 0.45}] [expr {$y + 0.085}]
    rect mcon 0.55 [expr {$y - 0.085}] [expr {$width - 0.55}] [expr {$y + 0.085}]
}
rail [ry r1 0] avss
rect m1 0 0 $width [ry r1 0]
rail $y_avdd1 avdd
rail $y_avss2 avss
rail $y_avss3 avss
rail $y_avdd3 avdd
rect nwell 0 [ry r1 [expr {[rv r1 pbot] - 0.5}]] $width [ry r2 [expr {[rv r2 pbot] - 0.5}]]
rect nwell 0 [ry r3 [expr {[rv r3 pbot] - 0.5}]] $width [expr {$y_avdd3 + 0.6}]

# routing: metal 2 columns from the pins to metal 3 tracks
proc column {net x y1 y2} {
    wire m2 0.2 $x $y1 $x $y2
    occupy m2 $net [expr {$x - 0.1}] [expr {min($y1, $y2) - 0.1}] [expr {$x + 0.1}] [expr {max($y1, $y2) + 0.1}]
}
proc drop {net x y} {
    via2 $x $y
    occupy m2 $net [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    occupy m3 $net [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

# a track of one net: points are gates (their pin on the net), bare x on the track, or edge
proc route {net y points} {
    global gpin width
    set xs {}
    foreach point $points {
        if {$point eq "edge"} {
            rect m3 0 [expr {$y - 0.15}] $width [expr {$y + 0.15}]
            occupy m3 $net 0 [expr {$y - 0.15}] $width [expr {$y + 0.15}]
            continue
        }
        if {[string is double $point]} {
            lappend xs $point
            continue
        }
        lassign $gpin($point,$net) x y_pin
        column $net $x $y_pin $y
        drop $net $x $y
        lappend xs $x
    }
    if {[llength $xs] > 1} {
        set x1 [tcl::mathfunc::min {*}$xs]
        set x2 [tcl::mathfunc::max {*}$xs]
        wire m3 0.3 $x1 $y $x2 $y
        occupy m3 $net [expr {$x1 - 0.15}] [expr {$y - 0.15}] [expr {$x2 + 0.15}] [expr {$y + 0.15}]
    }
}

# a column between two tracks of one net
proc jump {net x y1 y2} {
    column $net $x $y1 $y2
    drop $net $x $y1
    drop $net $x $y2
}

# a pin on the top or bottom edge, straight from the gate's pin
proc edge_pin {net gate side} {
    global gpin height
    lassign $gpin($gate,$net) x y
    set edge [expr {$side eq "top" ? $height : 0}]
    column $net $x $y [expr {$side eq "top" ? $edge - 0.1 : 0.1}]
    pin $net m2 [expr {$x - 0.1}] [expr {$side eq "top" ? $edge - 0.5 : 0}] \
        [expr {$x + 0.1}] [expr {$side eq "top" ? $edge : 0.5}]
}

lassign $z0 t0 t1 t2
lassign $z1 u0 u1 u2 u3 u4 u5 u6 u7 u8
lassign $z2 v0 v1 v2 v3 v4 v5 v6 v7 v8
lassign $z3 w0 w1 w2 w3

# the order of the tracks keeps a column rising from one row clear of a column coming down
# from the other at nearly the same x

# feed-throughs across row 2, right of the interlock
set x_feed_tok 40.6
set x_feed_ipoff 41.0

# row 1, below its pins
route en $t0 {x20 x21}
route s5b $t0 {x31 x32}
route s3b $t0 {x36 x37}
route tokn $t1 {x7 x30 x35 x20}
route ipbd1 $t2 {x47 x48}
route s5x $t2 {x30 x31}
route s3x $t2 {x35 x36}

# between rows 1 and 2
route tok $u0 [list x7 $x_feed_tok]
route ipoff $u1 [list x48 $x_feed_ipoff]
route ipb $u2 {x47 x44}
route busenn $u3 {x30 x1 x8}
route rany $u3 {x40 x45}
route req $u3 {x41 x42}
route ip $u3 {x43 x44}
route busenp $u4 {x8 x35}
route ranyd $u4 {x46 x41}
route inprstp $u5 {x9 x42}
route bank $u6 {edge x5}
route bankb $u7 {edge x6}
foreach {net from to} {inprstn x2 x9 rdrstn x3 x10 rdsign x4 x11 bankn x5 x12 bankbn x6 x13 ranyd1 x45 x46 ipn x42 x43} {
    route $net $u8 [list $from $to]
}

# between rows 2 and 3
route bankbp $v0 {x13 x56 x59}
route rrob $v1 {x52 x40}
route rdrstp $v2 {x10 x50 x56 x41}
route rdsigp $v3 {x11 x53 x59 x41}
route bankp $v4 {x12 x50 x53}
route rreb $v4 {x58 x40}
route tok $v5 [list xm7 x50 x53 x56 x59 x42 $x_feed_tok]
route ipoff $v6 [list x50 x53 x56 x59 $x_feed_ipoff]
route lsx $v6 {lsa lsb xm7}
route lsy $v7 {lsb lsa xm9}
route rsob $v8 {x55 x40}
route rseb $v8 {x61 x40}
jump tok $x_feed_tok $u0 $v5
jump ipoff $x_feed_ipoff $u1 $v6

# above row 3: read pairs, and the token and inb from the band
foreach {net from to track} {rron x50 x51 0 rro x51 x52 1 rson x53 x54 0 rso x54 x55 1
        rren x56 x57 0 rre x57 x58 1 rsen x59 x60 0 rse x60 x61 1} {
    route $net [lindex $z3 $track] [list $from $to]
}

# pins on the top and bottom edges
foreach {net gate} {rro x51 rrob x52 rso x54 rsob x55 rre x57 rreb x58 rse x60 rseb x61 ip x43 ipb x44} {
    edge_pin $net $gate top
}
foreach {net gate} {en x20 enb x21 s5 x32 s5b x31 s3 x37 s3b x36} {
    edge_pin $net $gate bottom
}

# token flip-flop with its tap on the left, rails carried across the slice
set x_ff 0.65
box values [on_grid 0.19] [on_grid $y_ff] [on_grid 0.19] [on_grid $y_ff]
getcell sky130_fd_sc_hd__tapvpwrvgnd_1 child 0 0
box values [on_grid $x_ff] [on_grid $y_ff] [on_grid $x_ff] [on_grid $y_ff]
getcell sky130_fd_sc_hd__dfrtp_1 child 0 0
rect m1 0 [expr {$y_ff - 0.24}] $width [expr {$y_ff + 0.24}]
rect m1 0 [expr {$y_dvdd - 0.24}] $width [expr {$y_dvdd + 0.24}]

# token in at d and out from q on one height of metal 1
set x_d [expr {$x_ff + 1.645}]
rect mcon [expr {$x_d - 0.085}] [expr {$y_token - 0.085}] [expr {$x_d + 0.085}] [expr {$y_token + 0.085}]
rect m1 [expr {$x_d - 0.145}] [expr {$y_token - 0.115}] [expr {$x_d + 0.145}] [expr {$y_token + 0.115}]
rect m1 0 [expr {$y_token - 0.115}] $x_d [expr {$y_token + 0.115}]
set x_q [expr {$x_ff + 9.005}]
set y_q [expr {$y_ff + 0.9}]
rect mcon [expr {$x_q - 0.085}] [expr {$y_q - 0.085}] [expr {$x_q + 0.085}] [expr {$y_q + 0.085}]
rect m1 [expr {$x_q - 0.145}] [expr {$y_token - 0.115}] [expr {$x_q + 0.145}] [expr {$y_q + 0.115}]
rect m1 $x_q [expr {$y_token - 0.115}] $width [expr {$y_token + 0.115}]

# clock and reset lines at the top of the band, reached by metal 2
rect m1 0 [expr {$y_thin - 0.24}] $width [expr {$y_thin + 0.24}]
rect m1 0 [expr {$y_clock - 0.15}] $width [expr {$y_clock + 0.15}]
rect m1 0 [expr {$y_reset - 0.15}] $width [expr {$y_reset + 0.15}]
set x_clk [expr {$x_ff + 0.265}]
set y_clk [expr {$y_ff + 1.45}]
rect mcon [expr {$x_clk - 0.085}] [expr {$y_clk - 0.085}] [expr {$x_clk + 0.085}] [expr {$y_clk + 0.085}]
pin_via tok_clk $x_clk $y_clk
pin_via tok_clk $x_clk $y_clock
column tok_clk $x_clk $y_clk $y_clock
set x_rst [expr {$x_ff + 7.19}]
set y_rst [expr {$y_ff + 1.12}]
pin_via rst_n $x_rst $y_rst
pin_via rst_n $x_rst $y_reset
column rst_n $x_rst $y_rst $y_reset

# level shifter's input inverter above the dvdd rail, in the flip-flop's n-well
# the nfet's poly contact serves both gates, and the pfet's poly is carried up to it
set x_thin 11.6
set p_bottom [expr {$y_dvdd + 0.45}]
set p_top [expr {$p_bottom + 1.0}]
set n_bottom [expr {$p_top + 1.0}]
set n_top [expr {$n_bottom + 0.42}]
set y_gate [expr {$n_bottom - 0.275}]
place [device_name tp 1 0.15 1 none] $x_thin [expr {($p_bottom + $p_top) / 2.0}]
place [device_name tn 0.42 0.15 1 bottom] $x_thin [expr {($n_bottom + $n_top) / 2.0 - 0.155}]
rect poly [expr {$x_thin - 0.075}] [expr {$p_top - 0.05}] [expr {$x_thin + 0.075}] $y_gate
rect nwell 0.19 [expr {$y_dvdd - 0.2}] 12.6 [expr {$p_top + 0.4}]
set x_left [expr {$x_thin - 0.22}]
set x_right [expr {$x_thin + 0.22}]
rect m1 [expr {$x_left - 0.115}] $y_dvdd [expr {$x_left + 0.115}] [expr {$p_bottom + 0.1}]
rect m1 [expr {$x_left - 0.115}] [expr {$n_top - 0.1}] [expr {$x_left + 0.115}] $y_thin
rect m1 [expr {$x_right - 0.115}] [expr {$p_top - 0.1}] [expr {$x_right + 0.115}] [expr {$n_bottom + 0.1}]
set x_pad [expr {$x_thin - 0.6}]
rect li [expr {$x_pad - 0.085}] [expr {$y_gate - 0.085}] $x_thin [expr {$y_gate + 0.085}]
li_pad $x_pad $y_gate
pin_via token $x_pad $y_gate
pin_via token $x_pad $y_token
column token $x_pad $y_gate $w0
drop token $x_pad $w0
route token $w0 [list lsa $x_pad]
set y_inb [expr {($p_top + $n_bottom) / 2.0}]
pin_via inb $x_right $y_inb
column inb $x_right $y_inb $w1
drop inb $x_right $w1
route inb $w1 [list lsb $x_right]

# stubs of the column lines across the band, straight above their receivers
foreach {net gate} {busen x1 inprst x2 rdrst x3 rdsig x4} {
    lassign $gpin($gate,$net) x y
    column $net $x $y [expr {$band_bottom + 0.2}]
    drop $net $x [expr {$band_bottom + 0.2}]
    rect m3 [expr {$x - 0.15}] [expr {$band_bottom - 0.1}] [expr {$x + 0.15}] $band_top
    occupy m3 $net [expr {$x - 0.15}] [expr {$band_bottom - 0.1}] [expr {$x + 0.15}] $band_top
    pin $net m3 [expr {$x - 0.15}] [expr {$band_top - 0.6}] [expr {$x + 0.15}] $band_top
}

# supply straps: avss on the right joins every ground rail, avdd on the left both avdd rails
set x_avss 49.6
set x_avdd 0.4
set grounds [list [ry r1 0] $y_avss2 $y_avss3 $y_ff $y_thin]
wire m2 0.4 $x_avss [lindex $grounds 0] $x_avss $y_thin
occupy m2 avss [expr {$x_avss - 0.2}] 0 [expr {$x_avss + 0.2}] $y_thin
foreach y $grounds { via1 $x_avss $y }
wire m2 0.4 $x_avdd $y_avdd1 $x_avdd $y_avdd3
occupy m2 avdd [expr {$x_avdd - 0.2}] $y_avdd1 [expr {$x_avdd + 0.2}] $y_avdd3
foreach y [list $y_avdd1 $y_avdd3] { via1 $x_avdd $y }

# ports along the edges
pin avss m1 0 0 1.0 [expr {[ry r1 0] + 0.24}]
pin avdd m1 0 [expr {$y_avdd1 - 0.24}] 1.0 [expr {$y_avdd1 + 0.24}]
pin dvdd m1 0 [expr {$y_dvdd - 0.24}] 1.0 [expr {$y_dvdd + 0.24}]
pin tok_clk m1 0 [expr {$y_clock - 0.15}] 1.0 [expr {$y_clock + 0.15}]
pin rst_n m1 0 [expr {$y_reset - 0.15}] 1.0 [expr {$y_reset + 0.15}]
pin bank m3 0 [expr {$u6 - 0.15}] 1.0 [expr {$u6 + 0.15}]
pin bankb m3 0 [expr {$u7 - 0.15}] 1.0 [expr {$u7 + 0.15}]
pin tok_in m1 0 [expr {$y_token - 0.115}] 0.3 [expr {$y_token + 0.115}]
pin tok_out m1 [expr {$width - 0.3}] [expr {$y_token - 0.115}] $width [expr {$y_token + 0.115}]

# views
select top cell
lassign [box values] x1 y1 x2 y2
puts "size: [expr {($x2 - $x1) / 200.0}] x [expr {($y2 - $y1) / 200.0}] um"
save
gds write column_logic.gds
quit -noprompt
