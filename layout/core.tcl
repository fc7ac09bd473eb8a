# device sizes (um), each device split into the units its placement lists
set core_w 150
set core_l 2
set core_nf 4
set vi_w 300
set vi_l 0.5
set vi_nf 6
set sense_w 45
set sense_l 5
set sense_nf 2
set fold_w 80
set fold_l 4
set fold_nf 2
set rd_l 172.47
set rd_segments 2

# devices: gate drain source
set core_devices {l1 {gp gp vs} l2 {gn gn vs} a1 {gp op sa} a2 {gn on sa} b1 {gn op sb} b2 {gp on sb}}
set vi_devices {y1 {yp sa ytp} y2 {yn sb ytn} r1 {refp rp rtp} r2 {refn rn rtn}}
set sense_devices {sp {xp xbp xtp} sn {xn xbn xtn}}
set fold_devices {fp {xbp xtp vdd} op {xbp gp vdd} fn {xbn xtn vdd} on {xbn gn vdd}}

# placements: rows of units, d a dummy, each array point-symmetric about its centre
set core_rows {
    {d l1 a1 b2 b1 a2 l2 d}
    {d a2 b1 l2 l1 b2 a1 d}
    {d a1 b2 l1 l2 b1 a2 d}
    {d l2 a2 b1 b2 a1 l1 d}
}
set vi_rows {
    {d y1 r1 y2 r2 y1 r1 y2 r2 d}
    {d r2 y2 r1 y1 r2 y2 r1 y1 d}
}
set fold_rows {
    {d fp op fn on d}
    {d fn on fp op d}
    {d op fp on fn d}
    {d on fn op fp d}
}
# sense followers: four isolated p-wells, two for each device, in a 2 by 2 square
set sense_bottom {{{d sn d}} {{d sp d}}}
set sense_top {{{d sp d}} {{d sn d}}}

# Rd strips: x, y and the replica
set rd_nets {a {xtp xtn} b {ytp ytn} c {rtp rtn}}

set ports {xp xn yp yn refp refn op on rp rn xtp xtn xbp xbn ytp ytn rtp rtn gp gn sa sb vs vdd vss}

# wiring pitches
set track_pitch 0.8
set track_width 0.4
set bank_pitch 0.8
set bank_width 0.4
set ring_width 0.6
set ring_margin 1.0

proc snap5 {v} {
    return [expr {round($v * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    set xa [snap5 [expr {min($x1, $x2)}]]
    set xb [snap5 [expr {max($x1, $x2)}]]
    set ya [snap5 [expr {min($y1, $y2)}]]
    set yb [snap5 [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc via1 {x y} {
    square via1 $x $y 0.32
}

proc via2 {x y} {
    square via2 $x $y 0.4
}

proc device {generator params} {
    set p [dict merge [sky130::${generator}_defaults] $params]
    set p [sky130::${generator}_check $p]
    return [magic::gencell_makecell sky130::$generator {*}$p]
}

proc place {cell name x y {orientation 0}} {
    set x [snap5 $x]
    set y [snap5 $y]
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell $orientation child 0 0
    identify $name
    select clear
}

# tap ring: diffusion, contacts, local interconnect and metal 1
proc ring {diffusion contact net x1 y1 x2 y2} {
    global ring_width rings
    set w $ring_width
    set c [expr {($w - 0.17) / 2.0}]
    foreach {a b e f} [list $x1 $y1 $x2 [expr {$y1 + $w}] \
                           $x1 [expr {$y2 - $w}] $x2 $y2 \
                           $x1 $y1 [expr {$x1 + $w}] $y2 \
                           [expr {$x2 - $w}] $y1 $x2 $y2] {
        rect $diffusion $a $b $e $f
        rect li $a $b $e $f
        rect m1 $a $b $e $f
        rect $contact [expr {$a + $c}] [expr {$b + $c}] [expr {$e - $c}] [expr {$f - $c}]
        rect mcon [expr {$a + $c}] [expr {$b + $c}] [expr {$e - $c}] [expr {$f - $c}]
    }
    lappend rings [list $net $x1 $y1 $x2 $y2]
}

proc tap_bar {diffusion contact x1 x2 y} {
    global ring_width
    set h [expr {$ring_width / 2.0}]
    rect $diffusion $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
    rect li $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
    rect m1 $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
    rect $contact [expr {$x1 + $h}] [expr {$y - 0.085}] [expr {$x2 - $h}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + $h}] [expr {$y - 0.085}] [expr {$x2 - $h}] [expr {$y + 0.085}]
}

# ring tied to the bank by a track from its bottom side
proc ring_stub {net x2 y1} {
    global ring_width
    set y [expr {$y1 + $ring_width / 2.0}]
    via1 [expr {$x2 - $ring_width / 2.0}] $y
    track $net $y [expr {$x2 - $ring_width / 2.0}]
}

# metal 2 track from x1 to the bank, drawn once the bank is placed
proc track {net y x1} {
    global tracks
    lappend tracks [list $net $y $x1]
}

# unit geometry as the generator draws it: contact strips at l + 0.29 pitch,
# gate contacts 0.275 (nfet) or 0.32 (pfet) beyond the diffusion
proc unit_geometry {type w l nf} {
    set pitch [expr {$l + 0.29}]
    set gate_contact [expr {$type eq "p" ? 0.32 : 0.275}]
    set half [expr {$w / 2.0}]
    return [dict create pitch $pitch half $half bar [expr {$half + $gate_contact}] \
                width [expr {$nf * $pitch + 0.29}] nf $nf]
}

proc strip_x {g k} {
    return [expr {($k - [dict get $g nf] / 2.0) * [dict get $g pitch]}]
}

# finger width: the device's width over its units in the placement and its fingers
proc finger {w nf placement} {
    set units [regexp -all -inline {\S+} [string map {\{ " " \} " "} $placement]]
    set first [lindex [lsearch -all -inline -not $units d] 0]
    return [expr {double($w) / ([llength [lsearch -all $units $first]] * $nf)}]
}

# mos units in wells side by side, rows shared
proc mos_array {name type devices wells wf l nf ring_types x0 y0} {
    global track_pitch track_width ring_margin ring_width

    set rows [llength [lindex $wells 0]]
    set g [unit_geometry $type $wf $l $nf]
    set generator [expr {$type eq "p" ? "sky130_fd_pr__pfet_01v8_lvt" : "sky130_fd_pr__nfet_01v8_lvt"}]
    set cell [device $generator [list w $wf l $l nf $nf guard 0]]
    load core

    set half [dict get $g half]
    set bar [dict get $g bar]
    set unit_pitch [expr {[dict get $g width] + 1.1}]

    # nets of each row: strips and gates
    set row_nets {}
    set gate_nets {}
    set gate_count 1
    for {set r 0} {$r < $rows} {incr r} {
        set sd {}
        set gt {}
        foreach well $wells {
            foreach u [lindex $well $r] {
                if {$u eq "d"} continue
                lassign [dict get $devices $u] gate drain source
                foreach n [list $source $drain] {
                    if {[lsearch $sd $n] < 0} {lappend sd $n}
                }
                if {[lsearch $gt $gate] < 0} {lappend gt $gate}
            }
        }
        lappend row_nets $sd
        lappend gate_nets $gt
        set gate_count [expr {max($gate_count, [llength $gt])}]
    }
    set row_pitch [expr {2 * $bar + $gate_count * $track_pitch + 2.6}]
    set tap_offset [expr {$bar + $gate_count * $track_pitch + 1.2}]
    set bottom_extra [expr {$bar + 0.4}]
    set top_extra [expr {$bar + 0.6 + $gate_count * $track_pitch}]

    # wells from left to right
    set x $x0
    set well_boxes {}
    set first_x {}
    set ymin $y0
    set yc0 [expr {$y0 + $ring_width + $ring_margin + $bottom_extra}]
    set ymax [expr {$yc0 + ($rows - 1) * $row_pitch + $top_extra + $ring_margin + $ring_width}]
    set index 0
    foreach well $wells ring_type $ring_types {
        set columns [llength [lindex $well 0]]
        set xa [expr {$x + $ring_width + $ring_margin}]
        set xb [expr {$xa + $columns * $unit_pitch - 1.1}]
        set x2 [expr {$xb + $ring_margin + $ring_width}]
        lappend well_boxes [list $x $ymin $x2 $ymax]
        for {set r 0} {$r < $rows} {incr r} {
            set yc [expr {$yc0 + $r * $row_pitch}]
            set row [lindex $well $r]
            for {set c 0} {$c < $columns} {incr c} {
                set u [lindex $row $c]
                set xc [expr {$xa + ($c + 0.5) * $unit_pitch - 0.55}]
                place $cell ${name}_${u}_[incr index] $xc $yc
                set left [expr {$xc + [strip_x $g 0] - 0.115}]
                set right [expr {$xc + [strip_x $g $nf] + 0.115}]
                if {$first_x eq ""} {set first_x [expr {$xc + [strip_x $g 0]}]}
                if {$u eq "d"} {
                    # dummy: strips and gate shorted to the ring
                    rect m1 $left [expr {$yc + $half - 0.4}] $right [expr {$yc + $bar + 0.115}]
                    if {$c == 0} {
                        rect m1 [expr {$x + 0.1}] [expr {$yc + $bar - 0.115}] $left [expr {$yc + $bar + 0.115}]
                    } else {
                        rect m1 $right [expr {$yc + $bar - 0.115}] [expr {$x2 - 0.1}] [expr {$yc + $bar + 0.115}]
                    }
                    continue
                }
                lassign [dict get $devices $u] gate drain source
                set sd [lindex $row_nets $r]
                set nt [llength $sd]
                for {set k 0} {$k <= $nf} {incr k} {
                    set net [expr {$k % 2 == 0 ? $source : $drain}]
                    set j [lsearch $sd $net]
                    via1 [expr {$xc + [strip_x $g $k]}] [expr {$yc + ($j - ($nt - 1) / 2.0) * $track_pitch}]
                }
                # gate strap and stub to the gate track
                set gx1 [expr {$xc + [strip_x $g 0] + [dict get $g pitch] / 2.0}]
                set gx2 [expr {$xc + [strip_x $g $nf] - [dict get $g pitch] / 2.0}]
                rect m1 $gx1 [expr {$yc + $bar - 0.115}] $gx2 [expr {$yc + $bar + 0.115}]
                set i [lsearch [lindex $gate_nets $r] $gate]
                set gy [expr {$yc + $bar + 0.9 + $i * $track_pitch}]
                rect m1 [expr {$xc - 0.15}] [expr {$yc + $bar}] [expr {$xc + 0.15}] $gy
                via1 $xc $gy
            }
        }
        set x [expr {$x2 + 2.0}]
    }

    # tracks, from the first strip to the bank
    for {set r 0} {$r < $rows} {incr r} {
        set yc [expr {$yc0 + $r * $row_pitch}]
        set sd [lindex $row_nets $r]
        set nt [llength $sd]
        for {set j 0} {$j < $nt} {incr j} {
            set y [expr {$yc + ($j - ($nt - 1) / 2.0) * $track_pitch}]
            track [lindex $sd $j] $y $first_x
        }
        set i 0
        foreach net [lindex $gate_nets $r] {
            set gy [expr {$yc + $bar + 0.9 + $i * $track_pitch}]
            track $net $gy $first_x
            incr i
        }
    }

    # rings, and a tap bar between rows to keep every diffusion near a tap
    foreach box $well_boxes ring_type $ring_types {
        lassign $ring_type diffusion contact net
        lassign $box x1 y1 x2 y2
        ring $diffusion $contact $net $x1 $y1 $x2 $y2
        for {set r 0} {$r < $rows - 1} {incr r} {
            set ty [expr {$yc0 + $r * $row_pitch + $tap_offset}]
            tap_bar $diffusion $contact $x1 $x2 $ty
        }
    }
    return [list $x0 $ymin [lindex [lindex $well_boxes end] 2] $ymax $well_boxes]
}

# deep n-well around a box, with its n-well ring at vdd and a substrate ring at vss
proc deep_well {x1 y1 x2 y2} {
    set e1 [expr {$x1 - 0.5}]
    set f1 [expr {$y1 - 0.5}]
    set e2 [expr {$x2 + 0.5}]
    set f2 [expr {$y2 + 0.5}]
    rect nwell [expr {$e1 - 2.2}] [expr {$f1 - 2.2}] [expr {$e2 + 2.2}] $f1
    rect nwell [expr {$e1 - 2.2}] $f2 [expr {$e2 + 2.2}] [expr {$f2 + 2.2}]
    rect nwell [expr {$e1 - 2.2}] $f1 $e1 $f2
    rect nwell $e2 $f1 [expr {$e2 + 2.2}] $f2
    rect dnwell [expr {$e1 - 1.4}] [expr {$f1 - 1.4}] [expr {$e2 + 1.4}] [expr {$f2 + 1.4}]
    ring nsd nsc vdd [expr {$e1 - 1.4}] [expr {$f1 - 1.4}] [expr {$e2 + 1.4}] [expr {$f2 + 1.4}]
    ring_stub vdd [expr {$e2 + 1.4}] [expr {$f1 - 1.4}]
    ring psd psc vss [expr {$e1 - 3.0}] [expr {$f1 - 3.0}] [expr {$e2 + 3.0}] [expr {$f2 + 3.0}]
    ring_stub vss [expr {$e2 + 3.0}] [expr {$f1 - 3.0}]
    return [list [expr {$e1 - 3.0}] [expr {$f1 - 3.0}] [expr {$e2 + 3.0}] [expr {$f2 + 3.0}]]
}

load core
set rings {}
set tracks {}

# X sense followers: four isolated p-wells in one deep n-well
set wf [finger $sense_w $sense_nf [list $sense_bottom $sense_top]]
set low [mos_array sense_low n $sense_devices $sense_bottom $wf $sense_l $sense_nf \
             {{psd psc xtn} {psd psc xtp}} 3.5 3.5]
set high [mos_array sense_high n $sense_devices $sense_top $wf $sense_l $sense_nf \
              {{psd psc xtp} {psd psc xtn}} 3.5 [expr {[lindex $low 3] + 2.0}]]
foreach half [list $low $high] {
    lassign $half x1 y1 x2 y2 wells
    for {set i 0} {$i < [llength $wells] - 1} {incr i} {
        set left [lindex [lindex $wells $i] 2]
        set right [lindex [lindex $wells [expr {$i + 1}]] 0]
        rect nwell [expr {$left + 0.4}] [expr {$y1 - 0.6}] [expr {$right - 0.4}] [expr {$y2 + 0.6}]
    }
}
set x2 [expr {max([lindex $low 2], [lindex $high 2])}]
rect nwell 2.9 [expr {[lindex $low 3] + 0.4}] [expr {$x2 + 0.6}] [expr {[lindex $high 1] - 0.4}]
set outer [deep_well 3.5 3.5 $x2 [lindex $high 3]]
set width [lindex $outer 2]
set y [expr {[lindex $outer 3] + 4.0}]

# X fold: PMOS in one n-well at vdd
set wf [finger $fold_w $fold_nf $fold_rows]
set box [mos_array fold p $fold_devices [list $fold_rows] $wf $fold_l $fold_nf \
             {{nsd nsc vdd}} 0.5 [expr {$y + 0.5}]]
lassign $box x1 y1 x2 y2
rect nwell [expr {$x1 - 0.5}] [expr {$y1 - 0.5}] [expr {$x2 + 0.5}] [expr {$y2 + 0.5}]
set width [expr {max($width, $x2 + 0.5)}]
set y [expr {$y2 + 0.5 + 6.0}]

# log pair and quad: one isolated p-well at vs
set wf [finger $core_w $core_nf $core_rows]
set box [mos_array core n $core_devices [list $core_rows] $wf $core_l $core_nf \
             {{psd psc vs}} 3.5 [expr {$y + 3.5}]]
lassign $box x1 y1 x2 y2
set outer [deep_well $x1 $y1 $x2 $y2]
set width [expr {max($width, [lindex $outer 2])}]
set y [expr {[lindex $outer 3] + 2.0}]

# Y converter and replica pairs in the substrate
set wf [finger $vi_w $vi_nf $vi_rows]
set box [mos_array vi n $vi_devices [list $vi_rows] $wf $vi_l $vi_nf \
             {{psd psc vss}} 0 $y]
lassign $box x1 y1 x2 y2
ring_stub vss $x2 $y1
set width [expr {max($width, $x2)}]
set y [expr {$y2 + 2.0}]

# Rd: strips a b c c b a, repeated, a dummy at both ends, turned to run along x
set order {}
for {set k 0} {$k < $rd_segments / 2} {incr k} {
    lappend order a b c c b a
}
set order [concat d $order d]
set n [llength $order]
set rd_pitch [expr {1.41 + 0.48}]
set rd_segment [expr {double($rd_l) / $rd_segments}]
set rd_cell [device sky130_fd_pr__res_high_po_1p41 [list l $rd_segment nx $n guard 0]]
load core
# end contacts: 2.16 long beyond a body 0.16 shorter than l
set pad [expr {($rd_segment - 0.16) / 2.0 + 1.08}]
set jumper [expr {$pad + 1.65}]
set xc [expr {$jumper + 3 * $track_pitch + 3.0}]
set yc [expr {$y + $ring_width + $ring_margin + 0.705 + ($n - 1) / 2.0 * $rd_pitch}]
place $rd_cell rd $xc $yc 90
set rx2 [expr {2 * $xc}]
set ry2 [expr {$yc + ($n - 1) / 2.0 * $rd_pitch + 0.705 + $ring_margin + $ring_width}]
set letters {a b c}
foreach letter $letters {
    set strips [lsearch -all $order $letter]
    set level [lsearch $letters $letter]
    lassign [dict get $rd_nets $letter] plus minus
    for {set k 0} {$k < [llength $strips]} {incr k} {
        set sy [expr {$yc - ([lindex $strips $k] - ($n - 1) / 2.0) * $rd_pitch}]
        # series chain: ends alternate between left and right jumpers
        foreach side {-1 1} {
            if {$side < 0} {
                set partner [expr {$k % 2 == 0 ? $k + 1 : $k - 1}]
            } else {
                set partner [expr {$k % 2 == 1 ? $k + 1 : $k - 1}]
            }
            set px [expr {$xc + $side * $pad}]
            via1 $px $sy
            if {$partner < 0 || $partner >= [llength $strips]} {
                track [expr {$partner < 0 ? $plus : $minus}] $sy $px
                continue
            }
            set jx [expr {$xc + $side * ($jumper + $level * $track_pitch)}]
            rect m2 $px [expr {$sy - 0.2}] $jx [expr {$sy + 0.2}]
            via1 $jx $sy
            if {$partner > $k} {
                set py [expr {$yc - ([lindex $strips $partner] - ($n - 1) / 2.0) * $rd_pitch}]
                rect m1 [expr {$jx - 0.15}] $sy [expr {$jx + 0.15}] $py
            }
        }
    }
}
# dummies to the ring
foreach i [list 0 [expr {$n - 1}]] {
    set sy [expr {$yc - ($i - ($n - 1) / 2.0) * $rd_pitch}]
    foreach px [list [expr {$xc - $pad}] [expr {$xc + $pad}]] rx [list 0.3 [expr {$rx2 - 0.3}]] {
        via1 $px $sy
        rect m2 $px [expr {$sy - 0.2}] $rx [expr {$sy + 0.2}]
        via1 $rx $sy
    }
}
ring psd psc vss 0 $y $rx2 $ry2
ring_stub vss $rx2 $y
set width [expr {max($width, $rx2)}]

# bank: one metal 3 line a net, right of the arrays
set bank [dict create]
set i 0
foreach net $ports {
    dict set bank $net [expr {$width + 2.0 + $i * $bank_pitch}]
    incr i
}
set reach [dict create]
foreach track $tracks {
    lassign $track net y x1
    set bx [dict get $bank $net]
    rect m2 $x1 [expr {$y - $track_width / 2.0}] [expr {$bx + 0.2}] [expr {$y + $track_width / 2.0}]
    via2 $bx $y
    dict lappend reach $net $y
    # tie each ring of the same net that the track crosses
    foreach ring $rings {
        lassign $ring rnet rx1 ry1 rx2 ry2
        if {$rnet ne $net || $y < $ry1 + 1.0 || $y > $ry2 - 1.0} continue
        foreach side [list [expr {$rx1 + $ring_width / 2.0}] [expr {$rx2 - $ring_width / 2.0}]] {
            if {$side > $x1 + 0.5} {via1 $side $y}
        }
    }
}
foreach net $ports {
    set bx [dict get $bank $net]
    set ys [lsort -real [dict get $reach $net]]
    set lo [expr {[lindex $ys 0] - 0.5}]
    set hi [expr {[lindex $ys end] + 0.5}]
    rect m3 [expr {$bx - $bank_width / 2.0}] $lo [expr {$bx + $bank_width / 2.0}] $hi
    box values [snap5 [expr {$bx - 0.2}]]um [snap5 [expr {$lo + 0.1}]]um [snap5 [expr {$bx + 0.2}]]um [snap5 [expr {$lo + 0.5}]]um
    label $net c metal3
    port make [expr {[lsearch $ports $net] + 1}]
}

select top cell
writeall force
gds write core.gds
quit -noprompt
