#==============================================================================
# seclift_chch.tcl -- C_ch trim array
#==============================================================================

source [file join [file dirname [info script]] seclift_helpers.tcl]

#------------------------------------------------------------------------------
# Sizing
#------------------------------------------------------------------------------

# Keep in step with unit_side in spice/seclift_chch.spice
set chch_unit_side 5.97

#------------------------------------------------------------------------------
# Floor plan
#------------------------------------------------------------------------------

# Four rows leave two inner dummies a side. Seven rows would fit the 14
# units a side exactly, but every channel then carries seven tracks and the
# cell comes out about 10 % larger.
set chch_rows       4
set chch_row_gap    1.5
set chch_track_w    0.4
set chch_track_gap  0.5
set chch_track_step 0.8
set chch_shield_gap 0.55

set chch_dev_pitch  1.6
set chch_jog_x      0.75
set chch_well_top   9.5
set chch_bus_y0     10.3
set chch_bus_step   0.7
set chch_bus_w      0.32
set chch_line_step  1.0
set chch_line_w     0.6
set chch_line_gap   1.5

# Gate buses above the device row, bottom first. The ps pin drives nothing
# inside the cell and gets only a pad above the top bus.
set chch_buses {psb e0 e0b e1 e1b e2 e2b t0 t1 t2}

# Plate lines between the row and the array, top first
set chch_lines {vss pp4 pp2 pp1 pn1 pn2 pn4}

# Lines below the device row: net, centre y, width
set chch_low {
    vss    -0.6   0.6
    vdd    -0.6   0.6
    a0     -1.55  0.3
    a1     -1.55  0.3
    a2     -1.55  0.3
    voutp  -2.4   0.4
    vcm    -3.2   0.4
    voutn  -4.0   0.4
}

#------------------------------------------------------------------------------
# Drawing helpers
#------------------------------------------------------------------------------

proc chch_via1 {x y} {
    core_via $x $y via1 0.26 {m1 0.28 0.32  m2 0.28 0.32}
}

proc chch_via2 {x y} {
    core_via $x $y via2 0.28 {m2 0.28 0.38  m3 0.38 0.38}
}

proc chch_via3 {x y} {
    core_via $x $y via3 0.32 {m3 0.4 0.4  m4 0.4 0.4}
}

proc chch_via4 {x y} {
    core_via $x $y via4 1.18 {m5 1.42 1.42}
}

proc chch_vstub {layer x y1 y2} {
    core_paint $layer [expr {$x - 0.14}] $y1 [expr {$x + 0.14}] $y2
}

proc chch_place {cell x y} {
    core_box $x $y $x $y
    getcell $cell child 0 0
}

#------------------------------------------------------------------------------
# Device cells
#------------------------------------------------------------------------------

# Gate contact on top only, so that the source and drain stripes can leave
# downwards. The row gets its taps as strips below it.
set chch_mos_common {guard 0 topc 1 botc 0 nf 1}

set chch_kinds [dict create]
foreach {chch_kind chch_type chch_channel chch_size} {
    tgn  sky130_fd_pr__nfet_01v8_lvt  nmoslvt  {w 4 l 0.15}
    tgp  sky130_fd_pr__pfet_01v8_lvt  pmoslvt  {w 9 l 0.35}
    n1   sky130_fd_pr__nfet_01v8      nmos     {w 1 l 0.15}
    n2   sky130_fd_pr__nfet_01v8      nmos     {w 2 l 0.15}
    p1   sky130_fd_pr__pfet_01v8      pmos     {w 1 l 0.15}
    p2   sky130_fd_pr__pfet_01v8      pmos     {w 2 l 0.15}
    p4   sky130_fd_pr__pfet_01v8      pmos     {w 4 l 0.15}
} {
    set chch_devcell [core_generate chch_dev_$chch_kind $chch_type \
        [concat $chch_mos_common $chch_size]]
    dict set chch_kinds $chch_kind [dict create \
        cell    $chch_devcell \
        channel [core_bbox $chch_devcell $chch_channel] \
        contact [core_bbox $chch_devcell polycont] \
        length  [dict get $chch_size l]]
}

set chch_unit [core_generate chch_unit sky130_fd_pr__cap_mim_m3_1 \
    [list w $chch_unit_side l $chch_unit_side]]
lassign [core_bbox $chch_unit mimcapcontact] chch_top_x1 chch_top_y1 chch_top_x2 chch_top_y2
lassign [core_bbox $chch_unit via3]          chch_bot_x1 chch_bot_y1 chch_bot_x2 chch_bot_y2
lassign [core_bbox $chch_unit metal3]        chch_m3_x1  chch_m3_y1  chch_m3_x2  chch_m3_y2
set chch_top_cx [expr {($chch_top_x1 + $chch_top_x2) / 2.0}]

# Bottom-plate strip that the generator brings up to metal4 beside each unit
set chch_strip_x1 [expr {$chch_bot_x1 - 0.08}]
set chch_strip_x2 [expr {$chch_bot_x2 + 0.08}]

# Pitch: one track per row and a shield in each channel, then the wide-metal
# spacing of metal4 to the next column's top plate
set chch_pitch_x [expr {ceil(100.0 * ($chch_strip_x2 - $chch_top_x1 + $chch_track_gap + \
    $chch_rows * $chch_track_step + $chch_track_w + $chch_shield_gap)) / 100.0}]
set chch_pitch_y [expr {ceil(100.0 * ($chch_m3_y2 - $chch_m3_y1 + $chch_row_gap)) / 100.0}]

#------------------------------------------------------------------------------
# Line positions
#------------------------------------------------------------------------------

proc chch_bus_y {net} {
    global chch_buses chch_bus_y0 chch_bus_step chch_bus_w
    set k [lsearch -exact $chch_buses $net]
    if {$k < 0} {error "no gate bus $net"}
    return [expr {$chch_bus_y0 + $k * $chch_bus_step + $chch_bus_w / 2.0}]
}

proc chch_ps_y {} {
    global chch_buses chch_bus_step
    return [expr {[chch_bus_y [lindex $chch_buses end]] + $chch_bus_step}]
}

proc chch_line_y {net} {
    global chch_lines chch_line_top chch_line_step chch_line_w
    set k [lsearch -exact $chch_lines $net]
    if {$k < 0} {error "no plate line $net"}
    return [expr {$chch_line_top - $k * $chch_line_step - $chch_line_w / 2.0}]
}

proc chch_low_y {net} {
    global chch_low
    foreach {name y width} $chch_low {
        if {$name eq $net} {return $y}
    }
    error "no lower line $net"
}

set chch_line_top [expr {[chch_bus_y [lindex $chch_buses end]] + $chch_line_gap + \
    ([llength $chch_lines] - 1) * $chch_line_step + $chch_line_w / 2.0}]

#------------------------------------------------------------------------------
# Device row
#------------------------------------------------------------------------------

# Every transistor sends its gate up to a bus, its left stripe up (to a bus
# or a plate line) or down, and its right stripe down. Stubs are metal2,
# buses and lower lines metal1, plate lines metal3.
set chch_stub_x {}

proc chch_device {kind x gate left left_to right} {
    global chch_kinds chch_jog_x chch_stub_x
    set d [dict get $chch_kinds $kind]
    lassign [dict get $d channel] cx1 cy1 cx2 cy2
    lassign [dict get $d contact] px1 py1 px2 py2
    set ox [expr {$x - ($cx1 + $cx2) / 2.0}]
    set oy [expr {-$cy1}]
    chch_place [dict get $d cell] $ox $oy
    set top [expr {$cy2 - $cy1}]
    set side [expr {[dict get $d length] / 2.0 + 0.145}]
    set xl [expr {$x - $side}]
    set xr [expr {$x + $side}]

    # gate
    set jy [expr {$oy + $py1 - 0.03}]
    set jx [expr {$x + $chch_jog_x}]
    core_paint m1 [expr {$ox + $px1 - 0.06}] $jy [expr {$jx + 0.14}] [expr {$oy + $py2 + 0.03}]
    chch_via1 $jx [expr {$jy + 0.16}]
    chch_vstub m2 $jx [expr {$jy + 0.16}] [chch_bus_y $gate]
    chch_via1 $jx [chch_bus_y $gate]

    # left stripe
    switch $left_to {
        down {
            chch_via1 $xl 0.56
            chch_vstub m2 $xl 0.56 [chch_low_y $left]
            chch_via1 $xl [chch_low_y $left]
        }
        bus {
            chch_via1 $xl [expr {$top - 0.29}]
            chch_vstub m2 $xl [expr {$top - 0.29}] [chch_bus_y $left]
            chch_via1 $xl [chch_bus_y $left]
        }
        line {
            chch_via1 $xl [expr {$top - 0.29}]
            chch_vstub m2 $xl [expr {$top - 0.29}] [chch_line_y $left]
            chch_via2 $xl [chch_line_y $left]
        }
    }

    # right stripe
    chch_via1 $xr 0.16
    chch_vstub m2 $xr 0.16 [chch_low_y $right]
    chch_via1 $xr [chch_low_y $right]
    lappend chch_stub_x $xl $xr $jx
}

# Transmission gates (plate net, far net, nfet gate, pfet gate), one output
# copy per two units
proc chch_gate_list {} {
    set gates {}
    foreach {bit copies on onb} {4 4 e2 e2b 2 2 e1 e1b 1 1 e0 e0b} {
        for {set k 0} {$k < $copies} {incr k} {lappend gates [list pp$bit voutp $on $onb]}
        lappend gates [list pp$bit vcm $onb $on]
        lappend gates [list pn$bit vcm $onb $on]
        for {set k 0} {$k < $copies} {incr k} {lappend gates [list pn$bit voutn $on $onb]}
    }
    return $gates
}

proc chch_draw_row {} {
    global chch_dev_pitch chch_row_x1 chch_row_x2 chch_nfet_x2 chch_pfet_x1
    set step $chch_dev_pitch
    set gates [chch_gate_list]

    # transmission gate nfets
    set x 1.0
    set chch_row_x1 [expr {$x - 0.6}]
    foreach gate $gates {
        lassign $gate plate far on onb
        chch_device tgn $x $on $plate line $far
        set x [expr {$x + $step}]
    }

    # enable nfets: NAND of the code bit with psb, then the inverter
    set x [expr {$x - $step + 2.0}]
    foreach bit {0 1 2} {
        set size [expr {$bit == 2 ? "n2" : "n1"}]
        chch_device $size $x t$bit e${bit}b bus a$bit
        chch_device $size [expr {$x + $step}] psb a$bit down vss
        chch_device $size [expr {$x + 2 * $step}] e${bit}b e$bit bus vss
        set y [chch_low_y a$bit]
        core_paint m1 [expr {$x + 0.08}] [expr {$y - 0.15}] [expr {$x + $step - 0.08}] [expr {$y + 0.15}]
        set x [expr {$x + 3 * $step}]
    }
    set chch_nfet_x2 [expr {$x - $step + 0.6}]

    # enable pfets
    set x [expr {$x - $step + 3.0}]
    set chch_pfet_x1 [expr {$x - 0.6}]
    foreach bit {0 1 2} {
        set size [expr {$bit == 2 ? "p2" : "p1"}]
        set inverter [expr {$bit == 2 ? "p4" : "p2"}]
        chch_device $size $x t$bit e${bit}b bus vdd
        chch_device $size [expr {$x + $step}] psb e${bit}b bus vdd
        chch_device $inverter [expr {$x + 2 * $step}] e${bit}b e$bit bus vdd
        set x [expr {$x + 3 * $step}]
    }

    # transmission gate pfets
    set x [expr {$x - $step + 2.0}]
    foreach gate $gates {
        lassign $gate plate far on onb
        chch_device tgp $x $onb $plate line $far
        set x [expr {$x + $step}]
    }
    set chch_row_x2 [expr {$x - $step + 1.2}]
}

proc chch_tap {diff contact x1 x2} {
    core_paint $diff $x1 -0.85 $x2 -0.35
    core_paint li $x1 -0.85 $x2 -0.35
    for {set x [expr {$x1 + 0.3}]} {$x < $x2 - 0.3} {set x [expr {$x + 0.6}]} {
        core_cut $contact $x -0.6 0.17
        core_cut mcon $x -0.6 0.17
    }
}

proc chch_draw_rails {} {
    global chch_row_x1 chch_row_x2 chch_nfet_x2 chch_pfet_x1 chch_vss_x
    global chch_buses chch_bus_w chch_well_top
    set chch_vss_x [expr {$chch_row_x1 - 1.2}]
    core_paint m1 [expr {$chch_vss_x - 0.3}] -0.9 $chch_nfet_x2 -0.3
    core_paint m1 $chch_pfet_x1 -0.9 $chch_row_x2 -0.3
    chch_tap psubdiff psubdiffcont $chch_row_x1 $chch_nfet_x2
    chch_tap nsubdiff nsubdiffcont $chch_pfet_x1 $chch_row_x2
    core_paint nwell [expr {$chch_pfet_x1 - 0.4}] -1.3 [expr {$chch_row_x2 + 0.4}] $chch_well_top
    foreach net {voutp vcm voutn} {
        set y [chch_low_y $net]
        core_paint m1 $chch_row_x1 [expr {$y - 0.2}] $chch_row_x2 [expr {$y + 0.2}]
    }
    foreach net $chch_buses {
        set y [chch_bus_y $net]
        core_paint m1 $chch_row_x1 [expr {$y - $chch_bus_w / 2.0}] $chch_row_x2 [expr {$y + $chch_bus_w / 2.0}]
    }

    # ps pad
    set y [chch_ps_y]
    core_paint m1 $chch_row_x1 [expr {$y - $chch_bus_w / 2.0}] [expr {$chch_row_x1 + 1.0}] [expr {$y + $chch_bus_w / 2.0}]
}

#------------------------------------------------------------------------------
# Array plan
#------------------------------------------------------------------------------

# Columns run n p p n, mirrored about the centre, so that both top plate nets
# are point-symmetric. On each side the point-symmetric pairs of units are
# handed out nearest the centre first (bit 0, bit 1, bit 2). Spare places
# become inner dummies on vss.
proc chch_plan {} {
    global chch_rows chch_cols chch_pattern chch_nets
    set half {}
    for {set c 0} {$c < $chch_cols / 2} {incr c} {
        lappend half [lindex {n p p n} [expr {$c % 4}]]
    }
    set chch_pattern [concat $half [lreverse $half]]

    set chch_nets [dict create]
    foreach {top prefix} {n pp p pn} {
        set pairs {}
        for {set c 1} {$c <= $chch_cols} {incr c} {
            if {[lindex $chch_pattern [expr {$c - 1}]] ne $top} continue
            for {set r 1} {$r <= $chch_rows} {incr r} {
                set mc [expr {$chch_cols + 1 - $c}]
                set mr [expr {$chch_rows + 1 - $r}]
                if {$c > $mc || ($c == $mc && $r > $mr)} continue
                set dx [expr {[chch_xc $c] - [chch_xc [expr {($chch_cols + 1) / 2.0}]]}]
                set dy [expr {[chch_yr $r] - [chch_yr [expr {($chch_rows + 1) / 2.0}]]}]
                lappend pairs [list [expr {hypot($dx, $dy)}] $r $c $mr $mc]
            }
        }
        set order [concat ${prefix}1 [lrepeat 2 ${prefix}2] [lrepeat 4 ${prefix}4]]
        foreach pair [lsort -real -index 0 $pairs] {
            lassign $pair distance r c mr mc
            set net [expr {[llength $order] ? [lindex $order 0] : "vss"}]
            set order [lrange $order 1 end]
            dict set chch_nets $r,$c $net
            dict set chch_nets $mr,$mc $net
        }
    }
}

proc chch_xc {c} {
    global chch_xa chch_pitch_x
    return [expr {$chch_xa + $c * $chch_pitch_x}]
}

proc chch_yr {r} {
    global chch_ya chch_pitch_y
    return [expr {$chch_ya - $r * $chch_pitch_y}]
}

proc chch_top_net {c} {
    global chch_pattern
    return [expr {[lindex $chch_pattern [expr {$c - 1}]] eq "n" ? "xn" : "xp"}]
}

# Refuse an array in which any net's units are not centred on the array's
# centre, or a bit has the wrong number of units
proc chch_check_plan {} {
    global chch_nets chch_cols chch_rows
    set cx [expr {([chch_xc 0] + [chch_xc [expr {$chch_cols + 1}]]) / 2.0}]
    set cy [expr {([chch_yr 0] + [chch_yr [expr {$chch_rows + 1}]]) / 2.0}]
    set sums [dict create]
    dict for {place net} $chch_nets {
        lassign [split $place ,] r c
        set names [expr {$net eq "vss" ? [list vss] : [list $net [chch_top_net $c]]}]
        foreach name $names {
            lassign [expr {[dict exists $sums $name] ? [dict get $sums $name] : {0 0 0}}] n sx sy
            dict set sums $name [list [incr n] [expr {$sx + [chch_xc $c]}] [expr {$sy + [chch_yr $r]}]]
        }
    }
    dict for {net sum} $sums {
        lassign $sum n sx sy
        set ex [expr {$sx / $n - $cx}]
        set ey [expr {$sy / $n - $cy}]
        if {abs($ex) > 0.001 || abs($ey) > 0.001} {
            core_fail seclift_chch [format "units of %s are centred %.3f um, %.3f um off the array centre" \
                $net $ex $ey]
        }
    }
    foreach side {pp pn} {
        foreach {bit units} {1 2 2 4 4 8} {
            set n [expr {[dict exists $sums $side$bit] ? [lindex [dict get $sums $side$bit] 0] : 0}]
            if {$n != $units} {core_fail seclift_chch "$side$bit has $n units, not $units"}
        }
    }
}

#------------------------------------------------------------------------------
# Array drawing
#------------------------------------------------------------------------------

proc chch_track_x {c slot} {
    global chch_strip_x2 chch_track_gap chch_track_step
    return [expr {[chch_xc $c] + $chch_strip_x2 + $chch_track_gap + $slot * $chch_track_step}]
}

proc chch_draw_array {} {
    global chch_unit chch_nets chch_rows chch_cols chch_pattern chch_stub_x chch_track_w
    global chch_top_x1 chch_top_x2 chch_top_y1 chch_top_y2 chch_top_cx chch_strip_x1 chch_strip_x2
    global chch_m5_x1 chch_m5_x2
    set last_r [expr {$chch_rows + 1}]
    set last_c [expr {$chch_cols + 1}]
    set vss_y [chch_line_y vss]

    # units; active ones get two vias up to metal5 above the top plate and a
    # metal4 stub and track from the bottom-plate strip to their plate line
    for {set r 0} {$r <= $last_r} {incr r} {
        for {set c 0} {$c <= $last_c} {incr c} {
            set xc [chch_xc $c]
            set yc [chch_yr $r]
            chch_place $chch_unit $xc $yc
            set net [expr {[dict exists $chch_nets $r,$c] ? [dict get $chch_nets $r,$c] : "ring"}]
            if {$net eq "ring" || $net eq "vss"} {
                core_paint m4 [expr {$xc + $chch_top_x2}] [expr {$yc + $chch_top_y1}] \
                    [expr {$xc + $chch_strip_x1}] [expr {$yc + $chch_top_y2}]
            } else {
                set x [expr {$xc + $chch_top_cx}]
                core_paint m4 [expr {$x - 1.6}] [expr {$yc + $chch_top_y2}] \
                    [expr {$x + 1.6}] [expr {$yc + $chch_top_y2 + 1.3}]
                chch_via4 [expr {$x - 0.8}] [expr {$yc + $chch_top_y2 + 0.65}]
                chch_via4 [expr {$x + 0.8}] [expr {$yc + $chch_top_y2 + 0.65}]
            }
            if {$net ne "ring"} {
                set tx1 [chch_track_x $c [expr {$chch_rows - $r}]]
                set tx2 [expr {$tx1 + $chch_track_w}]
                set ly [chch_line_y $net]
                core_paint m4 [expr {$xc + $chch_strip_x1}] [expr {$yc - 0.3}] $tx2 [expr {$yc + 0.3}]
                core_paint m4 $tx1 [expr {$ly - 0.3}] $tx2 [expr {$yc + 0.3}]
                chch_via3 [expr {$tx1 + $chch_track_w / 2.0}] $ly
                lappend chch_stub_x $tx1 $tx2
            }
        }
    }

    # A vss shield closes each channel, so that a column's tracks do not
    # couple to the next column's top plates
    for {set c 1} {$c <= $chch_cols} {incr c} {
        set x1 [chch_track_x $c $chch_rows]
        core_paint m4 $x1 [expr {$vss_y - 0.3}] [expr {$x1 + $chch_track_w}] [chch_yr 0]
        chch_via3 [expr {$x1 + $chch_track_w / 2.0}] $vss_y
        lappend chch_stub_x $x1 [expr {$x1 + $chch_track_w}]
    }

    # dummy ring: top row joined sideways, side columns downwards, and every
    # unit of the bottom row dropped to the vss line
    for {set c 0} {$c < $last_c} {incr c} {
        set y [chch_yr 0]
        core_paint m4 [expr {[chch_xc $c] + $chch_strip_x2 - 0.1}] [expr {$y - 0.5}] \
            [expr {[chch_xc [expr {$c + 1}]] + $chch_top_x1 + 0.1}] [expr {$y + 0.5}]
    }
    foreach c [list 0 $last_c] {
        set x [expr {[chch_xc $c] + $chch_top_cx}]
        core_paint m4 [expr {$x - 0.5}] [chch_yr $last_r] [expr {$x + 0.5}] [chch_yr 0]
    }
    for {set c 0} {$c <= $last_c} {incr c} {
        set x [expr {[chch_xc $c] + $chch_top_cx}]
        core_paint m4 [expr {$x - 0.5}] [expr {$vss_y - 0.3}] [expr {$x + 0.5}] [chch_yr $last_r]
        chch_via3 $x $vss_y
        lappend chch_stub_x [expr {$x - 0.5}] [expr {$x + 0.5}]
    }

    # top plates on metal5: xn columns rise to a bar over the top dummy row,
    # xp columns fall to a bar over the bottom dummy row
    for {set c 1} {$c <= $chch_cols} {incr c} {
        set x [expr {[chch_xc $c] + $chch_top_cx}]
        if {[chch_top_net $c] eq "xn"} {
            core_paint m5 [expr {$x - 1.6}] [expr {[chch_yr $chch_rows] + $chch_top_y2 - 0.1}] \
                [expr {$x + 1.6}] [chch_yr 0]
        } else {
            core_paint m5 [expr {$x - 1.6}] [chch_yr $last_r] \
                [expr {$x + 1.6}] [expr {[chch_yr 1] + $chch_top_y2 + 1.42}]
        }
    }
    set chch_m5_x1 [expr {[chch_xc 1] + $chch_top_cx - 1.6}]
    set chch_m5_x2 [expr {[chch_xc $chch_cols] + $chch_top_cx + 1.6}]
    foreach r [list 0 $last_r] {
        core_paint m5 $chch_m5_x1 [expr {[chch_yr $r] - 0.8}] $chch_m5_x2 [expr {[chch_yr $r] + 0.8}]
    }
}

proc chch_draw_lines {} {
    global chch_lines chch_line_w chch_stub_x chch_vss_x
    set x1 [expr {min($chch_vss_x, [tcl::mathfunc::min {*}$chch_stub_x]) - 0.5}]
    set x2 [expr {[tcl::mathfunc::max {*}$chch_stub_x] + 0.5}]
    foreach net $chch_lines {
        set y [chch_line_y $net]
        core_paint m3 $x1 [expr {$y - $chch_line_w / 2.0}] $x2 [expr {$y + $chch_line_w / 2.0}]
    }

    # vss plate line down to the tap rail
    chch_via2 $chch_vss_x [chch_line_y vss]
    chch_vstub m2 $chch_vss_x [chch_low_y vss] [chch_line_y vss]
    chch_via1 $chch_vss_x [chch_low_y vss]
}

proc chch_draw_ports {} {
    global chch_m5_x1 chch_row_x1 chch_row_x2 chch_vss_x chch_rows
    set x [expr {$chch_row_x1 + 0.15}]
    core_port xp    m5 [expr {$chch_m5_x1 + 1.0}] [chch_yr [expr {$chch_rows + 1}]] 1
    core_port xn    m5 [expr {$chch_m5_x1 + 1.0}] [chch_yr 0] 2
    core_port voutp m1 $x [chch_low_y voutp] 3
    core_port voutn m1 $x [chch_low_y voutn] 4
    core_port t2    m1 $x [chch_bus_y t2]    5
    core_port t1    m1 $x [chch_bus_y t1]    6
    core_port t0    m1 $x [chch_bus_y t0]    7
    core_port ps    m1 $x [chch_ps_y]        8
    core_port psb   m1 $x [chch_bus_y psb]   9
    core_port vcm   m1 $x [chch_low_y vcm]   10
    core_port vdd   m1 [expr {$chch_row_x2 - 0.15}] [chch_low_y vdd] 11
    core_port vss   m1 [expr {$chch_vss_x - 0.15}] [chch_low_y vss] 12
}

#------------------------------------------------------------------------------
# Build
#------------------------------------------------------------------------------

load seclift_chch
select top cell
erase *

chch_draw_row
chch_draw_rails

# Columns come in groups of four (n p p n), enough for 14 units a side
set chch_cols [expr {4 * int(ceil(28.0 / (4 * $chch_rows)))}]

# Array centred over the row, its bottom dummy row clear of the plate lines
# by the MIM rule for unrelated metal3 (1.34 um)
set chch_xa [expr {round(100.0 * ($chch_row_x1 + $chch_row_x2 - ($chch_cols + 1) * $chch_pitch_x) / 2.0) / 100.0}]
set chch_ya [expr {ceil(100.0 * ($chch_line_top + 1.4 - $chch_top_y1 + 0.2 + \
    ($chch_rows + 1) * $chch_pitch_y)) / 100.0}]
chch_plan
chch_check_plan

chch_draw_array
chch_draw_lines
chch_draw_ports
core_done seclift_chch
