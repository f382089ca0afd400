#==============================================================================
# seclift_bias.tcl -- cascode bias, replicas and power-down clamps
#==============================================================================

source [file join [file dirname [info script]] seclift_helpers.tcl]

#------------------------------------------------------------------------------
# Floor plan
#------------------------------------------------------------------------------

# Rows are stacked from the bottom. Each row has a tap rail, its source and
# drain tracks, the devices and the gate tracks above them. Tracks are
# metal2 and run left to metal3 trunks in a channel at x < 0, where nets
# whose spans do not overlap share a column. The hold capacitor sits to the
# right of the upper rows.
array set bias {
    row_x        1.0
    device_gap   0.7
    track_pitch  0.7
    trunk_pitch  0.9
    trunk_x      -0.8
    row_gap      0.6
    well_gap     1.6
}

# Kind and tap net, then name, w, l, gate, left stripe and right stripe of
# every device from left to right. A stripe on the tap net drops straight to
# the rail, and the p rows' well is their tap net.
set bias_rows {
    mirror n vss {
        XR3a 1.2  1    ibias  vss   vcmi
        XR3b 1.2  1    ibias  vcmi  vss
        XR1a 1.2  1    ibias  vss   vbp
        XR2a 1.2  1    ibias  vcp   vss
        XR3c 1.2  1    ibias  vss   vcmi
        XR0a 1.2  1    ibias  ibias vss
        XR0b 1.2  1    ibias  vss   ibias
        XR3d 1.2  1    ibias  vcmi  vss
        XR2b 1.2  1    ibias  vss   vcp
        XR1b 1.2  1    ibias  vbp   vss
        XR3e 1.2  1    ibias  vss   vcmi
        XR3f 1.2  1    ibias  vcmi  vss
    }
    sinks n vss {
        XC4  0.42 1.2  vcn    vss   xc
        XC3  2    0.25 vcn    xc    vcn
        XD3  2    0.25 vcn    vbn   xd
        XD4a 1.2  0.5  vbn    xd    vss
        XF5a 1.2  0.5  vcmb   vss   xf
        XF4a 1.2  0.5  vbn    xf    vss
        XF3  2    0.25 vcn    vcmb  xf
        XF4b 1.2  0.5  vbn    vss   xf
        XF5b 1.2  0.5  vcmb   xf    vss
        XD4b 1.2  0.5  vbn    vss   xd
    }
    nclamp n vss {
        XWS  1.2  1    ibias  vss   wd
        XWIN 0.42 0.5  wd     wk    vss
        XWK  2    0.5  wk     vss   vcmi
        XNI  0.42 0.5  pd     vss   pdb
        XNR  0.42 0.5  pd     ibias vss
        XNB  0.42 0.5  pd     vss   vbn
        XNC  0.42 0.5  pd     vcn   vss
        XNM  0.42 0.5  pd     vss   vcmb
    }
    pclamp p vdd {
        XWD  3.75 0.18 vcmi   vdd   wd
        XWP  0.42 0.5  pdb    wd    vdd
        XWIP 0.42 0.5  wd     vdd   wk
        XE1a 0.5  0.18 vcmi   vdd   vcmi
        XE1b 0.5  0.18 vcmi   vcmi  vdd
        XE1c 0.5  0.18 vcmi   vcmi  vdd
        XPI  0.42 0.5  pd     pdb   vdd
        XPB  0.42 0.5  pdb    vdd   vbp
        XPC  0.42 0.5  pdb    vcp   vdd
        XPM  0.42 0.5  pdb    vdd   vcmi
    }
    loads p vdd {
        XA1  5    0.5  vbp    vdd   ya
        XC1  5    0.5  vbp    yc    vdd
        XD1  5    0.5  vbp    vdd   yd
        XF1  5    0.5  vbp    yf    vdd
        XF6  5    0.5  vbp    vdd   tf
        XB1  3    1    vcp    yb    vdd
    }
    cascodes p vdd {
        XA2  5    0.25 vcp    ya    vbp
        XB2  5    0.25 vcp    vcp   yb
        XC2  5    0.25 vcp    yc    vcn
        XD2  5    0.25 vcp    vbn   yd
        XF2  5    0.25 vcp    yf    vcmb
    }
    pair p tf {
        XF7a 5    0.18 vcmi   tf    xf
        XF7b 5    0.18 vcmi   xf    tf
    }
}

set bias_ports {ibias pd vbn vbp vcn vcp vcmb vcmi vdd vss}
set bias_labels {pdb wd wk ya yb yc yd yf tf xc xd xf}

# Levels that each net's trunk joins, each as y, layer and the x span to the
# right of the trunk
set bias_levels [dict create]

proc bias_level {net y layer x1 x2} {
    global bias_levels
    dict lappend bias_levels $net [list $y $layer $x1 $x2]
}

#------------------------------------------------------------------------------
# Devices
#------------------------------------------------------------------------------

set bias_cells [dict create]

# The generator centres a transistor on its poly, which reaches further
# above the diffusion than below it for the gate contact. The origin is
# therefore placed above the diffusion's centre by this much.
proc bias_lift {kind} {
    return [expr {$kind eq "n" ? 0.155 : 0.1775}]
}

# Gate contact on top only, so that both stripes can leave downwards
proc bias_fet {name kind w l x ybottom} {
    global bias_cells
    set key "$kind $w $l"
    if {![dict exists $bias_cells $key]} {
        box 0 0 0 0
        dict set bias_cells $key [core_gencell sky130_fd_pr__${kind}fet_01v8 bias_scratch \
            [list w $w l $l nf 1 guard 0 botc 0]]
        select cell bias_scratch
        delete
    }
    set y [expr {$ybottom + $w / 2.0 + [bias_lift $kind]}]
    box 0 0 0 0
    getcell [dict get $bias_cells $key] child 0 0 parent [core_um $x] [core_um $y]
    identify $name
}

proc bias_via1 {x y} {
    core_via $x $y via1 0.26 {metal1 0.26 0.32}
}

proc bias_tap {kind x1 x2 y} {
    core_rail_tap [expr {$kind eq "n" ? "psub" : "nsub"}] $x1 $x2 $y
    core_paint metal1 $x1 $y $x2 [expr {$y + 0.41}]
}

#------------------------------------------------------------------------------
# Rows
#------------------------------------------------------------------------------

# Draws one row on the rail at y and returns its top edge, the right end of
# its devices and the top of its wells
proc bias_row {kind rail devices y} {
    global bias
    set tracks {}
    set gates {}
    set wmax 0
    foreach {name w l gate left right} $devices {
        foreach net [list $left $right] {
            if {$net ne $rail && $net ni $tracks} {lappend tracks $net}
        }
        if {$gate ni $gates} {lappend gates $gate}
        set wmax [expr {max($wmax, $w)}]
    }
    set pitch $bias(track_pitch)
    set ytrack [expr {$y + 1.15}]
    set ydiff [expr {$ytrack + [llength $tracks] * $pitch}]
    set ygate [expr {$ydiff + $wmax + 1.0}]
    set vias [dict create]

    set x $bias(row_x)
    foreach {name w l gate left right} $devices {
        set xc [expr {$x + ($l + 0.58) / 2.0}]
        bias_fet $name $kind $w $l $xc $ydiff

        # stripes down to the rail or to their tracks
        set offset [expr {$l / 2.0 + 0.145}]
        foreach net [list $left $right] sx [list [expr {$xc - $offset}] [expr {$xc + $offset}]] {
            if {$net eq $rail} {
                set ylow [expr {$y + 0.2}]
            } else {
                set ylow [expr {$ytrack + [lsearch $tracks $net] * $pitch}]
                bias_via1 $sx $ylow
                dict lappend vias $net $sx
                set ylow [expr {$ylow - 0.16}]
            }
            core_paint metal1 [expr {$sx - 0.115}] $ylow [expr {$sx + 0.115}] [expr {$ydiff + 0.1}]
        }

        # gate up to its track
        set yg [expr {$ygate + [lsearch $gates $gate] * $pitch}]
        core_paint metal1 [expr {$xc - 0.13}] [expr {$ydiff + $w + 0.25}] \
            [expr {$xc + 0.13}] [expr {$yg + 0.16}]
        bias_via1 $xc $yg
        dict lappend vias "gate $gate" $xc
        set x [expr {$x + $l + 0.58 + $bias(device_gap)}]
    }
    set xend [expr {$x - $bias(device_gap)}]

    bias_tap $kind [expr {$bias(row_x) - 0.3}] [expr {$xend + 0.3}] $y
    bias_level $rail [expr {$y + 0.205}] metal1 [expr {$bias(row_x) - 0.3}] [expr {$xend + 0.3}]
    foreach net $tracks {
        set xs [dict get $vias $net]
        bias_level $net [expr {$ytrack + [lsearch $tracks $net] * $pitch}] metal2 \
            [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    }
    foreach net $gates {
        set xs [dict get $vias "gate $net"]
        bias_level $net [expr {$ygate + [lsearch $gates $net] * $pitch}] metal2 \
            [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    }
    return [list [expr {$ygate + ([llength $gates] - 1) * $pitch + 0.2}] $xend \
        [expr {$ydiff + $wmax + 0.6}]]
}

# Rows from the bottom. Rows on the same well share one n-well, and a well
# of another net starts one well gap higher.
proc bias_draw_rows {} {
    global bias bias_rows bias_ends
    set y 0.0
    set well ""
    set bias_ends {}
    foreach {row kind rail devices} $bias_rows {
        set net [expr {$kind eq "p" ? $rail : ""}]
        if {$net ne $well && $well ne ""} {
            set y [expr {$y + $bias(well_gap) - $bias(row_gap)}]
        }
        lassign [bias_row $kind $rail $devices $y] top xend welltop
        lappend bias_ends [list $top $xend]
        if {$net ne ""} {
            if {$net ne $well} {
                set wellbottom [expr {$y - 0.35}]
                set wellend 0
            }
            set wellend [expr {max($wellend, $xend)}]
            core_paint nwell [expr {$bias(row_x) - 0.65}] $wellbottom \
                [expr {$wellend + 0.65}] $welltop
        }
        set well $net
        set y [expr {$top + $bias(row_gap)}]
    }
    return [expr {$y - $bias(row_gap)}]
}

#------------------------------------------------------------------------------
# Hold capacitor
#------------------------------------------------------------------------------

# Top-aligned with the stack, clear of every row that it stands beside. The
# generator's metal3 plate is 24.06 by 22.6 um, and it brings the bottom
# plate up to metal4 along the east edge.
proc bias_draw_cap {top} {
    global bias_ends
    set ybottom [expr {$top - 22.6}]
    set xleft 0
    foreach end $bias_ends {
        lassign $end ytop xend
        if {$ytop > $ybottom - 1.5} {set xleft [expr {max($xleft, $xend)}]}
    }
    set x [expr {$xleft + 2.0 + 12.03}]
    set y [expr {$top - 11.3}]
    core_box [expr {$x - 12.03}] [expr {$y - 11.3}] [expr {$x - 12.03}] [expr {$y - 11.3}]
    core_gencell sky130_fd_pr__cap_mim_m3_1 XCMB {w 22.2 l 22.2}

    # top plate west on metal4 to the vcmb trunk
    bias_level vcmb $y metal4 [expr {$x - 12.03}] [expr {$x - 8.0}]

    # bottom plate strip down below the plate, then west to the vss trunk
    set yvss [expr {$ybottom - 1.0}]
    core_paint metal4 [expr {$x + 11.53}] [expr {$yvss - 0.3}] [expr {$x + 12.01}] [expr {$y - 10.0}]
    bias_level vss $yvss metal4 [expr {$x + 11.53}] [expr {$x + 12.01}]
}

#------------------------------------------------------------------------------
# Trunks and tracks
#------------------------------------------------------------------------------

# A net gets a trunk when it is a port or joins more than one level. Trunks
# are packed into columns from the rows outwards, lowest span first.
proc bias_draw_trunks {} {
    global bias bias_levels bias_ports bias_trunks
    set spans {}
    dict for {net levels} $bias_levels {
        set ys [lmap level $levels {lindex $level 0}]
        if {$net in $bias_ports || [llength [lsort -unique -real $ys]] > 1} {
            lappend spans [list $net [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
        }
    }
    set columns {}
    set bias_trunks [dict create]
    foreach span [lsort -real -index 1 $spans] {
        lassign $span net ylow yhigh
        set column 0
        while {$column < [llength $columns] && [lindex $columns $column] > $ylow - 1.4} {
            incr column
        }
        if {$column == [llength $columns]} {lappend columns 0}
        lset columns $column $yhigh
        set x [expr {$bias(trunk_x) - $column * $bias(trunk_pitch)}]
        dict set bias_trunks $net [list $x [expr {$yhigh + 0.45}]]
        core_paint metal3 [expr {$x - 0.25}] [expr {$ylow - 0.25}] \
            [expr {$x + 0.25}] [expr {$yhigh + 0.6}]
    }

    dict for {net levels} $bias_levels {
        foreach level $levels {
            lassign $level y layer x1 x2
            if {[dict exists $bias_trunks $net]} {
                set x [lindex [dict get $bias_trunks $net] 0]
                set x1 [expr {$x - 0.1}]
                switch $layer {
                    metal1 {
                        core_paint metal1 [expr {$x - 0.3}] [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
                        core_via $x $y via1 0.26 {metal2 0.4 0.4}
                        core_cut via2 $x $y 0.28
                    }
                    metal2 {core_cut via2 $x $y 0.28}
                    metal4 {core_via $x $y via3 0.32 {metal4 0.6 0.6}}
                }
            }
            switch $layer {
                metal2 {core_paint metal2 [expr {$x1 - 0.2}] [expr {$y - 0.2}] [expr {$x2 + 0.2}] [expr {$y + 0.2}]}
                metal4 {core_paint metal4 [expr {$x1 - 0.2}] [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]}
            }
        }
    }
}

proc bias_draw_labels {} {
    global bias_ports bias_labels bias_trunks bias_levels
    set index 0
    foreach net $bias_ports {
        lassign [dict get $bias_trunks $net] x y
        core_port $net metal3 $x $y [incr index]
    }
    foreach net $bias_labels {
        if {[dict exists $bias_trunks $net]} {
            lassign [dict get $bias_trunks $net] x y
            core_label $net metal3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        } else {
            lassign [lindex [dict get $bias_levels $net] 0] y layer x1 x2
            core_label $net metal2 $x1 [expr {$y - 0.1}] [expr {$x1 + 0.2}] [expr {$y + 0.1}]
        }
    }
}

#------------------------------------------------------------------------------
# Build
#------------------------------------------------------------------------------

load seclift_bias
select top cell
bias_draw_cap [bias_draw_rows]
bias_draw_trunks
bias_draw_labels
core_done seclift_bias
