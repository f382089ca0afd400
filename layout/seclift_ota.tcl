#==============================================================================
# seclift_ota.tcl -- folded-cascode OTA in common centroid
#==============================================================================

source [file join [file dirname [info script]] seclift_helpers.tcl]

#------------------------------------------------------------------------------
# Drawing helpers
#------------------------------------------------------------------------------

# The metal1 pad carries the via's enclosure along the stripe, which is
# narrower than the via.
proc ota_via1 {x y} {
    core_via $x $y via1 0.26 {metal1 0.26 0.32}
}

# horizontal metal2, over a row or in a channel
proc ota_track {x1 x2 y} {
    core_paint metal2 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

# vertical metal3, with a via2 at every level it joins
proc ota_trunk {x ylist} {
    set ylist [lsort -real $ylist]
    core_paint metal3 [expr {$x - 0.25}] [expr {[lindex $ylist 0] - 0.2}] \
        [expr {$x + 0.25}] [expr {[lindex $ylist end] + 0.2}]
    foreach y $ylist {
        core_cut via2 $x $y 0.28
    }
}

proc ota_port {name x y} {
    core_label $name metal3 [expr {$x - 0.25}] [expr {$y - 0.2}] [expr {$x + 0.25}] [expr {$y + 0.2}]
}

# metal1 stub from a gate bar to a metal2 line, with its via1
proc ota_stub {x ybar yline} {
    if {$yline > $ybar} {
        core_paint metal1 [expr {$x - 0.16}] $ybar [expr {$x + 0.16}] [expr {$yline + 0.16}]
    } else {
        core_paint metal1 [expr {$x - 0.16}] [expr {$yline - 0.16}] [expr {$x + 0.16}] $ybar
    }
    ota_via1 $x $yline
}

#------------------------------------------------------------------------------
# Transistors
#------------------------------------------------------------------------------

set ota_defs [dict create]
set ota_fets [dict create]

# Finger pitch of the kit's generator, which stretches the pitch of gates
# shorter than 0.19 um.
proc ota_pitch {l} {
    if {$l < 0.19} {
        return 0.48
    }
    return [expr {$l + 0.29}]
}

# One unit: kind nfet or pfet, w a finger, nf fingers. The unit grows away
# from the centre line on its side (-1 left, +1 right), starting from the
# stripe at xinner. Stripes are counted from that inner end.
proc ota_fet {name kind w l nf side xinner y contacts} {
    global ota_defs ota_fets
    set key "$kind $w $l $nf $contacts"
    if {![dict exists $ota_defs $key]} {
        box 0 0 0 0
        set p [list w $w l $l nf $nf guard 0]
        if {$contacts eq "top"} {
            lappend p botc 0
        }
        dict set ota_defs $key [core_gencell sky130_fd_pr__${kind}_01v8 ota_scratch $p]
        select cell ota_scratch
        delete
    }
    set pitch [ota_pitch $l]
    set x [expr {$xinner + $side*$nf*$pitch/2.0}]
    box 0 0 0 0
    getcell [dict get $ota_defs $key] child 0 0 parent [core_um $x] [core_um $y]
    identify $name
    dict set ota_fets $name [dict create x $x y $y w $w nf $nf pitch $pitch side $side]
}

proc ota_get {name field} {
    global ota_fets
    return [dict get $ota_fets $name $field]
}

proc ota_stripe_x {name j} {
    set nf [ota_get $name nf]
    set k [expr {[ota_get $name side] < 0 ? $nf - $j : $j}]
    return [expr {[ota_get $name x] + ($k - $nf/2.0)*[ota_get $name pitch]}]
}

proc ota_stripes {name parity} {
    set result {}
    for {set j 0} {$j <= [ota_get $name nf]} {incr j} {
        if {$parity eq "all" || $j % 2 == $parity} {
            lappend result $j
        }
    }
    return $result
}

# via1 from every stripe of one parity (0 even, 1 odd) to a track at y
proc ota_tap_stripes {name parity y} {
    foreach j [ota_stripes $name $parity] {
        ota_via1 [ota_stripe_x $name $j] $y
    }
}

# metal1 stripes (a list of indices) carried past the diffusion to y
proc ota_extend {name stripes y} {
    set edge [expr {$y > [ota_get $name y] ? 1 : -1}]
    set y0 [expr {[ota_get $name y] + $edge*[ota_get $name w]/2.0}]
    foreach j $stripes {
        set x [ota_stripe_x $name $j]
        core_paint metal1 [expr {$x - 0.115}] [expr {min($y0, $y)}] \
            [expr {$x + 0.115}] [expr {max($y0, $y)}]
    }
}

# metal1 bar over the poly contacts on one side (1 top, -1 bottom);
# returns the bar's centre
proc ota_bar {name edge} {
    set nf [ota_get $name nf]
    set x1 [ota_stripe_x $name 0]
    set x2 [ota_stripe_x $name $nf]
    set ymid [expr {[ota_get $name y] + $edge*([ota_get $name w]/2.0 + 0.3)}]
    core_paint metal1 [expr {min($x1, $x2)}] [expr {$ymid - 0.15}] \
        [expr {max($x1, $x2)}] [expr {$ymid + 0.15}]
    return $ymid
}

proc ota_span {name} {
    set x1 [ota_stripe_x $name 0]
    set x2 [ota_stripe_x $name [ota_get $name nf]]
    return [list [expr {min($x1, $x2) - 0.2}] [expr {max($x1, $x2) + 0.2}]]
}

proc ota_centre {name} {
    return [ota_get $name x]
}

# A cascode drawn with gate contacts at both ends: its two diffusion sets
# strapped to the rows at ymid and yout, and its gate bars tied to the
# two lines of its bias
proc ota_cascode {name kind w l nf side xinner y ymid yout lines} {
    ota_fet $name $kind $w $l $nf $side $xinner $y both
    ota_tap_stripes $name 0 $ymid
    ota_tap_stripes $name 1 $yout
    ota_stub [ota_centre $name] [ota_bar $name 1] [lindex $lines 1]
    ota_stub [ota_centre $name] [ota_bar $name -1] [lindex $lines 0]
    lassign [ota_span $name] x1 x2
    ota_track $x1 $x2 $ymid
    ota_track $x1 $x2 $yout
}

#------------------------------------------------------------------------------
# Floor plan
#------------------------------------------------------------------------------

# Rows from the bottom, y of each diffusion centre, rail or line in um. Each
# half is the mirror image of the other about x = 0.
array set ota {
    inner        0.5
    unit_gap     1.0

    sink_pitch   4.2
    sink_rows    5
    cas_y        23.2
    cas_rail     25.7
    vcn_lines    {21.2 25.2}

    tail_well    {27.0 45.8}
    tail_rails   {27.4 44.95}
    pair_y       {40.2 32.5}
    pair_lines   {{43.7 44.4} {36.0 36.7} {28.3 29.0}}

    vdd_well     {47.4 70.3}
    vdd_rails    {47.8 62.95}
    src_y        51.16
    pcas_y       58.9
    load_y       66.31
    vbp_lines    {54.7 69.85}
    vcp_lines    {55.4 62.4}
}

# metal3 trunks, each net of a pair at -x and +x
array set ota {
    x_vcn        0.0
    x_in         1.0
    x_fold       2.0
    x_sink       3.0
    x_out        4.0
    x_bias       5.0
    x_mid        6.0
    x_tail       7.0
}

# levels that the trunks join, filled in as the rows are drawn
array set ota {
    fold_levels  {}
    xp_levels    {}
    tail_levels  {}
    vbn_levels   {}
    cmc_levels   {}
}

#------------------------------------------------------------------------------
# Folding sinks
#------------------------------------------------------------------------------

# Five rows of four ten-finger units. Within each half the fixed sink and the
# cmc sink swap columns from row to row.
proc ota_draw_sinks {} {
    global ota
    for {set row 0} {$row < $ota(sink_rows)} {incr row} {
        set yb [expr {$row*$ota(sink_pitch)}]
        set yc [expr {$yb + 1.46}]
        set yvbn [expr {$yb + 3.0}]
        set ycmc [expr {$yb + 3.7}]
        lappend ota(fold_levels) $yc
        lappend ota(vbn_levels) $yvbn
        lappend ota(cmc_levels) $ycmc

        core_rail_tap psub -18.0 18.0 $yb
        core_paint metal1 -18.9 $yb 18.9 [expr {$yb + 0.41}]
        ota_track -17.6 17.6 $yvbn
        ota_track -17.6 17.6 $ycmc

        foreach side {-1 1} half {n p} {
            set xouter [expr {$side*($ota(inner) + 10*[ota_pitch 0.5] + $ota(unit_gap))}]
            set inner S${row}${half}i
            set outer S${row}${half}o
            ota_fet $inner nfet 1.2 0.5 10 $side [expr {$side*$ota(inner)}] $yc top
            ota_fet $outer nfet 1.2 0.5 10 $side $xouter $yc top
            if {$row % 2 == 0} {
                set fixed $outer
                set steered $inner
            } else {
                set fixed $inner
                set steered $outer
            }
            foreach unit [list $inner $outer] {
                ota_extend $unit [ota_stripes $unit 0] [expr {$yb + 0.2}]
                ota_tap_stripes $unit 1 $yc
            }
            ota_stub [ota_centre $fixed] [ota_bar $fixed 1] $yvbn
            ota_stub [ota_centre $steered] [ota_bar $steered 1] $ycmc
            set span [concat [ota_span $inner] [ota_span $outer]]
            ota_track [tcl::mathfunc::min {*}$span] [tcl::mathfunc::max {*}$span] $yc
        }
    }
}

#------------------------------------------------------------------------------
# n cascodes
#------------------------------------------------------------------------------

proc ota_draw_cascodes {} {
    global ota
    core_rail_tap psub -18.0 18.0 $ota(cas_rail)
    core_paint metal1 -18.9 $ota(cas_rail) 18.9 [expr {$ota(cas_rail) + 0.41}]
    foreach y $ota(vcn_lines) {
        ota_track -16.0 16.0 $y
    }

    # sources on the folding node below, drains on the output above
    set ota(cas_fold) [expr {$ota(cas_y) - 0.5}]
    set ota(cas_out)  [expr {$ota(cas_y) + 0.5}]
    lappend ota(fold_levels) $ota(cas_fold)
    foreach side {-1 1} name {N1 N2} {
        ota_cascode $name nfet 2 0.25 28 $side [expr {$side*$ota(inner)}] $ota(cas_y) \
            $ota(cas_fold) $ota(cas_out) $ota(vcn_lines)
    }

    # vss rails joined at both edges
    foreach x {-18.9 18.4} {
        core_paint metal1 $x 0 [expr {$x + 0.5}] [expr {$ota(cas_rail) + 0.41}]
    }
}

#------------------------------------------------------------------------------
# Input pair
#------------------------------------------------------------------------------

# Cross-quad: XMP1 (A) top left and bottom right, XMP2 (B) top right and
# bottom left, with a two-finger dummy at each end of both rows. The pair's
# well is its own, tied to tail through the rails and the dummies.
proc ota_draw_pair {} {
    global ota
    core_paint nwell -11.0 [lindex $ota(tail_well) 0] 11.0 [lindex $ota(tail_well) 1]
    foreach y $ota(tail_rails) {
        core_rail_tap nsub -10.2 10.2 $y
        core_paint metal1 -10.2 $y 10.2 [expr {$y + 0.41}]
    }
    foreach lines $ota(pair_lines) {
        foreach y $lines {
            ota_track -10.2 10.2 $y
        }
    }

    foreach row {0 1} y $ota(pair_y) units {{A1 B1} {B2 A2}} {
        set upper [expr {$y + 1.5}]
        set lower [expr {$y - 1.5}]
        lappend ota(tail_levels) $y
        foreach line [list $upper $y $lower] {
            ota_track -9.9 9.9 $line
        }
        if {$row == 0} {
            set drain [dict create A $upper B $lower]
            set lines_top [lindex $ota(pair_lines) 0]
            set lines_bottom [lindex $ota(pair_lines) 1]
            set offset -1.0
        } else {
            set drain [dict create A $lower B $upper]
            set lines_top [lindex $ota(pair_lines) 1]
            set lines_bottom [lindex $ota(pair_lines) 2]
            set offset 1.0
        }
        lappend ota(fold_levels) [dict get $drain A]
        lappend ota(xp_levels) [dict get $drain B]

        foreach side {-1 1} unit $units {
            set device [string index $unit 0]
            ota_fet $unit pfet 5 0.18 15 $side [expr {$side*$ota(inner)}] $y both
            ota_tap_stripes $unit 0 $y
            ota_tap_stripes $unit 1 [dict get $drain $device]
            set gate [expr {$device eq "A" ? 0 : 1}]
            set x [expr {[ota_centre $unit] + $offset}]
            ota_stub $x [ota_bar $unit 1] [lindex $lines_top $gate]
            ota_stub $x [ota_bar $unit -1] [lindex $lines_bottom $gate]

            # dummy: every terminal on tail, its outer stripe carried to the rail
            set dummy D${row}[expr {$side < 0 ? "l" : "r"}]
            set xdummy [expr {$side*($ota(inner) + 15*[ota_pitch 0.18] + $ota(unit_gap))}]
            ota_fet $dummy pfet 5 0.18 2 $side $xdummy $y both
            ota_tap_stripes $dummy all $y
            set top [ota_bar $dummy 1]
            set bottom [ota_bar $dummy -1]
            if {$row == 0} {
                ota_extend $dummy 2 [expr {[lindex $ota(tail_rails) 1] + 0.2}]
                ota_extend $dummy 2 [expr {$bottom - 0.15}]
            } else {
                ota_extend $dummy 2 [expr {[lindex $ota(tail_rails) 0] + 0.2}]
                ota_extend $dummy 2 [expr {$top + 0.15}]
            }
        }
    }
}

#------------------------------------------------------------------------------
# Tail source, p cascodes and loads
#------------------------------------------------------------------------------

proc ota_draw_top {} {
    global ota
    core_paint nwell -24.8 [lindex $ota(vdd_well) 0] 24.8 [lindex $ota(vdd_well) 1]
    foreach y $ota(vdd_rails) {
        core_rail_tap nsub -23.2 23.2 $y
        core_paint metal1 -24.2 $y 24.2 [expr {$y + 0.41}]
    }
    foreach x {-24.2 23.7} {
        core_paint metal1 $x [lindex $ota(vdd_rails) 0] [expr {$x + 0.5}] \
            [expr {[lindex $ota(vdd_rails) 1] + 0.41}]
    }
    foreach y $ota(vbp_lines) {
        ota_track -23.0 23.0 $y
    }
    foreach y $ota(vcp_lines) {
        ota_track -19.2 19.2 $y
    }

    set ota(pcas_mid) [expr {$ota(pcas_y) + 1.2}]
    set ota(pcas_out) [expr {$ota(pcas_y) - 1.2}]
    foreach side {-1 1} half {1 2} {
        set xinner [expr {$side*$ota(inner)}]

        # tail source, half of XMT
        set name T$half
        ota_fet $name pfet 5 0.5 22 $side $xinner $ota(src_y) top
        ota_extend $name [ota_stripes $name 0] [expr {[lindex $ota(vdd_rails) 0] + 0.2}]
        ota_tap_stripes $name 1 $ota(src_y)
        ota_stub [ota_centre $name] [ota_bar $name 1] [lindex $ota(vbp_lines) 0]
        lassign [ota_span $name] x1 x2
        ota_track $x1 $x2 $ota(src_y)

        # p cascode: source on y, drain on the output
        set name C$half
        ota_cascode $name pfet 5 0.25 34 $side $xinner $ota(pcas_y) \
            $ota(pcas_mid) $ota(pcas_out) $ota(vcp_lines)

        # load
        set name L$half
        ota_fet $name pfet 5 0.5 28 $side $xinner $ota(load_y) top
        ota_extend $name [ota_stripes $name 0] [expr {[lindex $ota(vdd_rails) 1] + 0.2}]
        ota_tap_stripes $name 1 $ota(load_y)
        ota_stub [ota_centre $name] [ota_bar $name 1] [lindex $ota(vbp_lines) 1]
        lassign [ota_span $name] x1 x2
        ota_track $x1 $x2 $ota(load_y)
    }
}

#------------------------------------------------------------------------------
# Trunks and ports
#------------------------------------------------------------------------------

proc ota_draw_trunks {} {
    global ota

    # The xp trunk is carried as high as the xn trunk, so that both folding
    # nodes have the same length of metal.
    set fold_top [tcl::mathfunc::max {*}$ota(fold_levels)]
    set xp_levels [concat [lrange $ota(fold_levels) 0 end-2] $ota(xp_levels)]
    ota_trunk -$ota(x_fold) $ota(fold_levels)
    ota_trunk $ota(x_fold) $xp_levels
    core_paint metal3 [expr {$ota(x_fold) - 0.25}] [tcl::mathfunc::max {*}$xp_levels] \
        [expr {$ota(x_fold) + 0.25}] [expr {$fold_top + 0.2}]

    foreach side {-1 1} {
        ota_trunk [expr {$side*$ota(x_out)}] [list $ota(cas_out) $ota(pcas_out)]
        ota_trunk [expr {$side*$ota(x_mid)}] [list $ota(pcas_mid) $ota(load_y)]
        ota_trunk [expr {$side*$ota(x_tail)}] [concat $ota(tail_levels) $ota(src_y)]
    }
    ota_trunk $ota(x_vcn) $ota(vcn_lines)
    ota_trunk -$ota(x_in) [lmap lines $ota(pair_lines) {lindex $lines 0}]
    ota_trunk $ota(x_in) [lmap lines $ota(pair_lines) {lindex $lines 1}]
    ota_trunk -$ota(x_sink) $ota(vbn_levels)
    ota_trunk $ota(x_sink) $ota(cmc_levels)
    ota_trunk $ota(x_bias) $ota(vbp_lines)
    ota_trunk -$ota(x_bias) $ota(vcp_lines)

    ota_port xn   -$ota(x_fold) $fold_top
    ota_port xp    $ota(x_fold) $fold_top
    ota_port outn -$ota(x_out)  $ota(pcas_out)
    ota_port outp  $ota(x_out)  $ota(pcas_out)
    ota_port inp  -$ota(x_in)   [lindex $ota(pair_lines) 0 0]
    ota_port inn   $ota(x_in)   [lindex $ota(pair_lines) 0 1]
    ota_port vcn   $ota(x_vcn)  [lindex $ota(vcn_lines) 1]
    ota_port vbn  -$ota(x_sink) [lindex $ota(vbn_levels) end]
    ota_port cmc   $ota(x_sink) [lindex $ota(cmc_levels) end]
    ota_port vbp   $ota(x_bias) [lindex $ota(vbp_lines) 1]
    ota_port vcp  -$ota(x_bias) [lindex $ota(vcp_lines) 1]

    set rail [lindex $ota(vdd_rails) 1]
    core_label vdd metal1 -24.2 $rail 24.2 [expr {$rail + 0.41}]
    core_label vss metal1 -18.9 0 18.9 0.41
}

#------------------------------------------------------------------------------
# Build
#------------------------------------------------------------------------------

load seclift_ota
select top cell
ota_draw_sinks
ota_draw_cascodes
ota_draw_pair
ota_draw_top
ota_draw_trunks
core_done seclift_ota
