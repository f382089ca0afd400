#==============================================================================
# seclift_layout.tcl -- OTA, C_ch array and C_LS layouts
#==============================================================================

# Background DRC stays off while drawing, and each cell is checked once when
# it is complete
drc off

#==============================================================================
# Shared helpers
#==============================================================================

# Coordinates are in um, snapped to the 5 nm grid so that Magic never
# rescales its internal grid
proc core_um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc core_box {x1 y1 x2 y2} {
    box [core_um $x1] [core_um $y1] [core_um $x2] [core_um $y2]
}

proc core_paint {layer x1 y1 x2 y2} {
    core_box $x1 $y1 $x2 $y2
    paint $layer
}

# w by h rectangle centred on x, y
proc core_cut {layer x y w {h {}}} {
    if {$h eq ""} {set h $w}
    core_paint $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] \
        [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# pads as layer, width and height, then the square cut
proc core_via {x y cut size {pads {}}} {
    foreach {layer w h} $pads {
        core_cut $layer $x $y $w $h
    }
    core_cut $cut $x $y $size
}

proc core_label {text layer x1 y1 x2 y2} {
    core_box $x1 $y1 $x2 $y2
    label $text c $layer
}

proc core_port {name layer x y index} {
    core_label $name $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    port make $index
}

proc core_fail {cell message} {
    puts stderr "$cell: $message"
    exit 1
}

# The generator names a cell by a short hash of its parameter values, and
# two different devices can get the same name (an NMOS with w 12 nf 1 and
# one with w 16 nf 2 do), in which case the second is drawn into the first.
# A width written with an extra trailing zero changes the hash and nothing
# else. Every cell of the session is drawn through this one table, so that
# a device made for another cell is reused only if its parameters match (the
# C_ch array's transmission-gate PMOS is reused by C_LS in this way).
set core_cells [dict create]

# Places the device at the box and returns the name of its cell
proc core_gencell {type name params} {
    global core_cells
    set width [dict get $params w]
    while {1} {
        dict set params w $width
        set full [sky130::${type}_check \
            [dict merge [sky130::${type}_defaults] $params]]
        set cell ${type}_[magic::get_gencell_hash $full]
        if {[dict exists $core_cells $cell]} {
            if {[dict get $core_cells $cell] eq $full} {
                getcell $cell
                identify $name
                return $cell
            }
        } elseif {[cellname list exists $cell] eq "0"} {
            dict set core_cells $cell $full
            magic::gencell sky130::$type $name {*}$params
            return $cell
        }
        append width [expr {[string first . $width] < 0 ? ".0" : "0"}]
    }
}

# Checks the cell in the window with the full rules, writes its GDS and
# returns the error count
proc core_finish {cell} {
    select top cell
    drc style drc(full)
    drc on
    drc check
    drc catchup
    set errors [drc list count total]
    puts "$cell: $errors DRC errors"
    foreach {why boxes} [drc listall why] {
        puts stderr "$cell: [llength $boxes] x $why"
    }
    drc off
    file mkdir build/layout
    gds write build/layout/$cell.gds
    return $errors
}

set core_errors 0

#==============================================================================
# seclift_ota: folded-cascode OTA in common centroid
#==============================================================================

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

# substrate or well tap under a metal1 rail
proc ota_tap {type x1 x2 yb} {
    core_paint ${type}diff $x1 $yb $x2 [expr {$yb + 0.41}]
    core_paint ${type}diffcont [expr {$x1 + 0.12}] [expr {$yb + 0.12}] \
        [expr {$x2 - 0.12}] [expr {$yb + 0.29}]
    core_paint locali [expr {$x1 + 0.04}] [expr {$yb + 0.12}] \
        [expr {$x2 - 0.04}] [expr {$yb + 0.29}]
    core_paint viali [expr {$x1 + 0.3}] [expr {$yb + 0.12}] \
        [expr {$x2 - 0.3}] [expr {$yb + 0.29}]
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

        ota_tap psub -18.0 18.0 $yb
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
    ota_tap psub -18.0 18.0 $ota(cas_rail)
    core_paint metal1 -18.9 $ota(cas_rail) 18.9 [expr {$ota(cas_rail) + 0.41}]
    foreach y $ota(vcn_lines) {
        ota_track -16.0 16.0 $y
    }

    # sources on the folding node below, drains on the output above
    set ota(cas_fold) [expr {$ota(cas_y) - 0.5}]
    set ota(cas_out)  [expr {$ota(cas_y) + 0.5}]
    lappend ota(fold_levels) $ota(cas_fold)
    foreach side {-1 1} name {N1 N2} {
        ota_fet $name nfet 2 0.25 28 $side [expr {$side*$ota(inner)}] $ota(cas_y) both
        ota_tap_stripes $name 0 $ota(cas_fold)
        ota_tap_stripes $name 1 $ota(cas_out)
        ota_stub [ota_centre $name] [ota_bar $name 1] [lindex $ota(vcn_lines) 1]
        ota_stub [ota_centre $name] [ota_bar $name -1] [lindex $ota(vcn_lines) 0]
        lassign [ota_span $name] x1 x2
        ota_track $x1 $x2 $ota(cas_fold)
        ota_track $x1 $x2 $ota(cas_out)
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
        ota_tap nsub -10.2 10.2 $y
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
        ota_tap nsub -23.2 23.2 $y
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
        ota_fet $name pfet 5 0.25 34 $side $xinner $ota(pcas_y) both
        ota_tap_stripes $name 0 $ota(pcas_mid)
        ota_tap_stripes $name 1 $ota(pcas_out)
        ota_stub [ota_centre $name] [ota_bar $name 1] [lindex $ota(vcp_lines) 1]
        ota_stub [ota_centre $name] [ota_bar $name -1] [lindex $ota(vcp_lines) 0]
        lassign [ota_span $name] x1 x2
        ota_track $x1 $x2 $ota(pcas_mid)
        ota_track $x1 $x2 $ota(pcas_out)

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
incr core_errors [core_finish seclift_ota]

#==============================================================================
# seclift_chch: C_ch trim array
#==============================================================================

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

# Bounding box in um of one layer of a cell, about the cell's own origin
proc chch_bbox {cell layer} {
    load $cell
    select top cell
    box values -1000000 -1000000 1000000 1000000
    select clear
    select area $layer
    set values [select bbox]
    select clear
    return [lmap value $values {expr {$value / 200.0}}]
}

# One cell per device size, drawn once and placed by getcell
proc chch_generate {name type params} {
    load chch_scratch
    box values 0 0 0 0
    return [core_gencell $type $name $params]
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
    set chch_devcell [chch_generate chch_dev_$chch_kind $chch_type \
        [concat $chch_mos_common $chch_size]]
    dict set chch_kinds $chch_kind [dict create \
        cell    $chch_devcell \
        channel [chch_bbox $chch_devcell $chch_channel] \
        contact [chch_bbox $chch_devcell polycont] \
        length  [dict get $chch_size l]]
}

set chch_unit [chch_generate chch_unit sky130_fd_pr__cap_mim_m3_1 \
    [list w $chch_unit_side l $chch_unit_side]]
lassign [chch_bbox $chch_unit mimcapcontact] chch_top_x1 chch_top_y1 chch_top_x2 chch_top_y2
lassign [chch_bbox $chch_unit via3]          chch_bot_x1 chch_bot_y1 chch_bot_x2 chch_bot_y2
lassign [chch_bbox $chch_unit metal3]        chch_m3_x1  chch_m3_y1  chch_m3_x2  chch_m3_y2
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
incr core_errors [core_finish seclift_chch]

#==============================================================================
# seclift_cls: C_LS array and its switches
#==============================================================================

load seclift_cls

#------------------------------------------------------------------------------
# Floor plan (um)
#------------------------------------------------------------------------------

# The switches sit in one row under the capacitor array, the positive side
# on the left and the negative side mirrored on the right. From the bottom:
# substrate tap, NMOS gate buses, NMOS row, substrate tap, signal buses, well
# tap, PMOS row, PMOS gate buses and well tap. Each row has a tap on both
# sides, because the 12 um and 18 um fingers would otherwise leave diffusion
# more than 15 um from a tap (LU.2, LU.3).

set cls_ptap_y   {0.3 18.2}
set cls_ntap_y   {23.4 47.0}
set cls_nfet_y   5.5
set cls_pfet_y   24.4
set cls_bus_x    49.6
set cls_out_x    45.5
set cls_lp_x     48.9
set cls_gate_x   52.5
set cls_vss_x    54.0

set cls_nfet_bus {pe 1.5  peb 2.3  ps 3.1  pl 3.9}
set cls_pfet_bus {psb 43.6  plb 44.4  peb 45.2  pe 46.0}
# The OTA output swings by the whole output step when L begins, while the
# output node holds its charge, so a coupling between them acts G times
# larger than a capacitor at the output (design notes, section 2.3). The
# neutralising capacitors below cancel it. With the OTA output bus beside
# the output bus the coupling is 11.6 fF, which the kit's smallest MIM
# (9.2 fF) cancels to within 2.4 fF; with the level-shift bus between them
# it was 7.5 fF, which the MIM overcorrected by 2 fF and left the slow
# corner's balance at code 0.
set cls_track    {oap 19.2  oan 19.2  voutp 20.2  voutn 20.2
                  lpp 21.2  lpn 21.2  vcm 22.2}

# Unit pitch keeps each plate's met3 1.34 um from any other unit's capm
set cls_unit_w   11.03
set cls_pitch_x  15.0
set cls_pitch_y  14.0
set cls_row0_y   55.0
set cls_col0_x   -37.5

# Active rows 1 and 2, columns 1 to 4, with A on the positive side
set cls_pattern  {1 ABBA  2 BAAB}

# m5 track offsets from a unit row's centre line
set cls_lane     {voutp -4.8  lpp -1.6  lpn 1.6  voutn 4.8}

#------------------------------------------------------------------------------
# Transistors
#------------------------------------------------------------------------------

# Finger geometry of the generator's devices with guard 0, the NMOS gate
# contact below and the PMOS gate contact above: strip offsets from the
# diffusion centre and the terminal on each strip.
proc cls_strips {kind nf} {
    if {$kind eq "n"} {
        if {$nf == 1} {return {-0.22 a 0.22 b}}
        return {-0.48 b 0.0 a 0.48 b}
    }
    if {$nf == 1} {return {-0.32 a 0.32 b}}
    return {-0.64 b 0.0 a 0.64 b}
}

# x is the diffusion centre, y the diffusion bottom
proc cls_fet {name kind w nf x y flip} {
    if {$kind eq "n"} {
        set type sky130_fd_pr__nfet_01v8_lvt
        set params [list w $w nf $nf l 0.15 guard 0 topc 0 botc 1]
        set below 0.46
    } else {
        set type sky130_fd_pr__pfet_01v8_lvt
        set params [list w $w nf $nf l 0.35 guard 0 topc 1 botc 0]
        set below 0.31
    }
    box 0 0 0 0
    core_gencell $type $name $params
    select cell $name
    if {$flip} {sideways}
    lassign [box values] x1 y1 x2 y2
    move to [core_um [expr {$x - ($x2 - $x1) / 400.0}]] [core_um [expr {$y - $below}]]
    select clear
}

#------------------------------------------------------------------------------
# Transmission gate
#------------------------------------------------------------------------------

# NMOS and PMOS sit side by side, offset so that their source and drain
# straps (met2) never share an x range. With shift 0 both are centred on x
# and the straps stop at the oap/oan track, where the caller joins them.
proc cls_tg {name a b on onb wn nn wp np x flip {shift 1.0}} {
    global cls_nfet_y cls_pfet_y cls_nfet_bus cls_pfet_bus cls_track
    set sign [expr {$flip ? -1.0 : 1.0}]
    set xn [expr {$x - $sign * $shift}]
    set xp [expr {$x + $sign * $shift}]
    set nets [dict create a $a b $b]

    cls_fet ${name}_n n $wn $nn $xn $cls_nfet_y $flip
    cls_fet ${name}_p p $wp $np $xp $cls_pfet_y $flip

    # NMOS straps rise to the signal buses
    set top [expr {$cls_nfet_y + $wn}]
    foreach {offset terminal} [cls_strips n $nn] {
        set sx [expr {$xn + $sign * $offset}]
        set by [dict get $cls_track [dict get $nets $terminal]]
        core_paint metal1 [expr {$sx - 0.14}] [expr {$top - 1.65}] \
            [expr {$sx + 0.14}] [expr {$top - 0.05}]
        core_paint via1 [expr {$sx - 0.14}] [expr {$top - 1.6}] \
            [expr {$sx + 0.14}] [expr {$top - 0.1}]
        core_paint metal2 [expr {$sx - 0.14}] [expr {$top - 1.65}] \
            [expr {$sx + 0.14}] [expr {$by + 0.19}]
        if {$shift > 0} {core_cut via2 $sx $by 0.28}
    }

    # PMOS straps fall to the signal buses
    foreach {offset terminal} [cls_strips p $np] {
        set sx [expr {$xp + $sign * $offset}]
        set by [dict get $cls_track [dict get $nets $terminal]]
        core_paint metal1 [expr {$sx - 0.14}] [expr {$cls_pfet_y + 0.05}] \
            [expr {$sx + 0.14}] [expr {$cls_pfet_y + 1.65}]
        core_paint via1 [expr {$sx - 0.14}] [expr {$cls_pfet_y + 0.1}] \
            [expr {$sx + 0.14}] [expr {$cls_pfet_y + 1.6}]
        core_paint metal2 [expr {$sx - 0.14}] [expr {$by - 0.19}] \
            [expr {$sx + 0.14}] [expr {$cls_pfet_y + 1.65}]
        if {$shift > 0} {core_cut via2 $sx $by 0.28}
    }

    # NMOS gate down to its bus. With two fingers the generator contacts
    # them at opposite ends, so a poly bar joins them below the diffusion
    # and the unused upper pad is grown to the minimum met1 area.
    set gx $xn
    if {$nn == 2} {
        set gx [expr {$xn - $sign * 0.24}]
        core_paint poly [expr {$xn - 0.36 - $sign * 0.045}] [expr {$cls_nfet_y - 0.44}] \
            [expr {$xn + 0.36 - $sign * 0.045}] [expr {$cls_nfet_y - 0.11}]
        set px [expr {$xn + $sign * 0.24}]
        set top [expr {$cls_nfet_y + $wn}]
        core_paint metal1 [expr {$px - 0.145}] [expr {$top + 0.16}] \
            [expr {$px + 0.145}] [expr {$top + 0.46}]
    }
    set by [dict get $cls_nfet_bus $on]
    core_paint metal1 [expr {$gx - 0.13}] [expr {$by - 0.16}] \
        [expr {$gx + 0.13}] [expr {$cls_nfet_y - 0.2}]
    core_cut via1 $gx $by 0.26

    # PMOS gate up to its bus
    set top [expr {$cls_pfet_y + $wp}]
    if {$np == 2} {
        core_paint metal1 [expr {$xp - 0.475}] [expr {$top + 0.205}] \
            [expr {$xp + 0.475}] [expr {$top + 0.435}]
    }
    set by [dict get $cls_pfet_bus $onb]
    core_paint metal1 [expr {$xp - 0.13}] [expr {$top + 0.2}] \
        [expr {$xp + 0.13}] [expr {$by + 0.16}]
    core_cut via1 $xp $by 0.26
}

#------------------------------------------------------------------------------
# Switches
#------------------------------------------------------------------------------

# name, a, b, gate, gate bar, NMOS w and fingers, PMOS w and fingers, with
# widths per finger, counted outward from the centre line
set cls_switches {
    RS  vout vcm  ps  psb  8  1  9    2
    DM  vout vout peb pe   6  1  13.5 1
    OUT oa   vout pe  peb  12 1  13.5 2
    LL  oa   lp   pl  plb  8  2  18   2
    LE  lp   vcm  pe  peb  8  2  18   2
    LS  lp   vcm  ps  psb  8  1  9    2
}

proc cls_net {net side} {
    if {$net eq "vcm"} {return vcm}
    return $net$side
}

set cls_column 0
foreach {cls_name cls_a cls_b cls_on cls_onb cls_wn cls_nn cls_wp cls_np} $cls_switches {
    incr cls_column
    set cls_x [expr {7.0 * $cls_column}]
    cls_tg X${cls_name}P [cls_net $cls_a p] [cls_net $cls_b p] $cls_on $cls_onb \
        $cls_wn $cls_nn $cls_wp $cls_np -$cls_x 0
    cls_tg X${cls_name}N [cls_net $cls_a n] [cls_net $cls_b n] $cls_on $cls_onb \
        $cls_wn $cls_nn $cls_wp $cls_np $cls_x 1
}

# Output short on the centre line, both devices stacked on x = 0
cls_tg XSHT oap oan ps psb 4 1 9 1 0.0 0 0.0
set cls_y [dict get $cls_track oap]
core_paint metal2 -1.2 [expr {$cls_y - 0.19}] -0.08 [expr {$cls_y + 0.19}]
core_paint metal2 0.08 [expr {$cls_y - 0.19}] 1.2 [expr {$cls_y + 0.19}]
core_cut via2 -0.95 $cls_y 0.28
core_cut via2 0.95 $cls_y 0.28

#------------------------------------------------------------------------------
# Neutralising capacitors
#------------------------------------------------------------------------------

# Each output node gets the kit's smallest MIM (2 x 2 um) to the other
# side's OTA output, which cancels the coupling from its own OTA output
# (design notes, section 2.3). Both sit above the output short: the voutp
# one nearer the buses, the voutn one above it and mirrored, so that the
# four met4 risers nest without crossing. The top plate takes the output
# node and the met3 bottom plate the OTA output.
proc cls_neutraliser {name top bottom y flip xtop xbottom} {
    global cls_track
    set sign [expr {$flip ? -1.0 : 1.0}]
    core_box [expr {-1.93}] [expr {$y - 1.2}] [expr {-1.93}] [expr {$y - 1.2}]
    core_gencell sky130_fd_pr__cap_mim_m3_1 $name {w 2 l 2}
    if {$flip} {
        select cell $name
        sideways
        select clear
    }
    # top plate: west of the centre on the unflipped cell
    set yt [dict get $cls_track $top]
    set xt [expr {$sign * $xtop}]
    core_paint metal4 [expr {min($xt, $sign * -0.8) - 0.2}] [expr {$y - 0.2}] \
        [expr {max($xt, $sign * -0.8) + 0.2}] [expr {$y + 0.2}]
    core_paint metal4 [expr {$xt - 0.2}] [expr {$yt - 0.225}] \
        [expr {$xt + 0.2}] [expr {$y + 0.2}]
    core_via $xt $yt via3 0.32 {m4 0.45 0.45}
    # bottom plate: the generator's met4 strip on the east side
    set yb [dict get $cls_track $bottom]
    set xb [expr {$sign * $xbottom}]
    core_paint metal4 [expr {min($xb, $sign * 1.67) - 0.2}] [expr {$y - 0.2}] \
        [expr {max($xb, $sign * 1.67) + 0.2}] [expr {$y + 0.2}]
    core_paint metal4 [expr {$xb - 0.2}] [expr {$yb - 0.225}] \
        [expr {$xb + 0.2}] [expr {$y + 0.2}]
    core_via $xb $yb via3 0.32 {m4 0.45 0.45}
}

cls_neutraliser XCNP voutp oan 26.5 0 -1.3 1.65
cls_neutraliser XCNN voutn oap 31.0 1 -2.6 2.6

#------------------------------------------------------------------------------
# Buses, taps and well
#------------------------------------------------------------------------------

foreach {cls_net_name cls_y} $cls_track {
    if {$cls_net_name eq "vcm"} {
        core_paint metal3 -$cls_bus_x [expr {$cls_y - 0.25}] $cls_bus_x [expr {$cls_y + 0.25}]
    } elseif {[string index $cls_net_name end] eq "p"} {
        core_paint metal3 -$cls_bus_x [expr {$cls_y - 0.25}] -0.7 [expr {$cls_y + 0.25}]
    } else {
        core_paint metal3 0.7 [expr {$cls_y - 0.25}] $cls_bus_x [expr {$cls_y + 0.25}]
    }
}

foreach {cls_net_name cls_y} [concat $cls_nfet_bus $cls_pfet_bus] {
    core_paint metal2 -$cls_gate_x [expr {$cls_y - 0.15}] $cls_gate_x [expr {$cls_y + 0.15}]
}

# pe and peb feed both gate rows, joined at both ends
foreach {cls_net_name cls_x} {pe 51.0 peb 52.0} {
    set cls_y1 [dict get $cls_nfet_bus $cls_net_name]
    set cls_y2 [dict get $cls_pfet_bus $cls_net_name]
    foreach cls_side {-1 1} {
        set cls_xs [expr {$cls_side * $cls_x}]
        core_paint metal3 [expr {$cls_xs - 0.2}] [expr {$cls_y1 - 0.2}] \
            [expr {$cls_xs + 0.2}] [expr {$cls_y2 + 0.2}]
        core_cut via2 $cls_xs $cls_y1 0.28
        core_cut via2 $cls_xs $cls_y2 0.28
    }
}

proc cls_tap {diff contact x y} {
    core_paint $diff -$x [expr {$y - 0.25}] $x [expr {$y + 0.25}]
    core_paint $contact [expr {0.2 - $x}] [expr {$y - 0.085}] \
        [expr {$x - 0.2}] [expr {$y + 0.085}]
    core_paint locali [expr {0.1 - $x}] [expr {$y - 0.085}] \
        [expr {$x - 0.1}] [expr {$y + 0.085}]
    core_paint mcon [expr {0.2 - $x}] [expr {$y - 0.085}] \
        [expr {$x - 0.2}] [expr {$y + 0.085}]
    core_paint metal1 [expr {0.1 - $x}] [expr {$y - 0.15}] \
        [expr {$x - 0.1}] [expr {$y + 0.15}]
}

foreach cls_y $cls_ptap_y {
    cls_tap psd psc [expr {$cls_vss_x + 0.6}] $cls_y
}
foreach cls_y $cls_ntap_y {
    cls_tap nsd nsc 50.0 $cls_y
}
lassign $cls_ntap_y cls_y1 cls_y2
core_paint nwell -50.5 [expr {$cls_y1 - 0.7}] 50.5 [expr {$cls_y2 + 0.6}]
foreach cls_x {-49.75 49.75} {
    core_paint metal1 [expr {$cls_x - 0.15}] $cls_y1 [expr {$cls_x + 0.15}] $cls_y2
}

#------------------------------------------------------------------------------
# Capacitor array
#------------------------------------------------------------------------------

# Both sides' units must share the array's centre
foreach cls_kind {A B} {
    set cls_sum_x 0.0
    set cls_sum_y 0.0
    foreach {cls_row cls_order} $cls_pattern {
        foreach cls_col [lsearch -all [split $cls_order ""] $cls_kind] {
            set cls_sum_x [expr {$cls_sum_x + $cls_col + 1}]
            set cls_sum_y [expr {$cls_sum_y + $cls_row}]
        }
    }
    if {$cls_sum_x != 10.0 || $cls_sum_y != 6.0} {
        core_fail seclift_cls "units of side $cls_kind are not centred"
    }
}

# All units share one orientation. The generator puts the bottom-plate
# (met3) contact on the unit's east side as a met4 strip.
set cls_params [list w $cls_unit_w l $cls_unit_w]

for {set cls_row 0} {$cls_row < 4} {incr cls_row} {
    for {set cls_col 0} {$cls_col < 6} {incr cls_col} {
        set cls_x [expr {$cls_col0_x + $cls_pitch_x * $cls_col}]
        set cls_y [expr {$cls_row0_y + $cls_pitch_y * $cls_row}]
        core_box [expr {$cls_x - 6.445}] [expr {$cls_y - 5.715}] \
            [expr {$cls_x - 6.445}] [expr {$cls_y - 5.715}]
        core_gencell sky130_fd_pr__cap_mim_m3_1 C${cls_row}${cls_col} $cls_params

        set cls_kind D
        if {[dict exists $cls_pattern $cls_row] && $cls_col >= 1 && $cls_col <= 4} {
            set cls_kind [string index [dict get $cls_pattern $cls_row] [expr {$cls_col - 1}]]
        }
        switch $cls_kind {
            A {set cls_lanes {lpp voutp}}
            B {set cls_lanes {lpn voutn}}
            D {
                # dummy: top plate to its own bottom plate
                core_paint metal4 [expr {$cls_x + 4.4}] [expr {$cls_y - 0.5}] \
                    [expr {$cls_x + 6.1}] [expr {$cls_y + 0.5}]
                continue
            }
        }
        # via4 may not sit on the MiM contact, so the top plate is
        # brought out west of it on met4
        lassign $cls_lanes cls_top cls_bottom
        set cls_yl [expr {$cls_y + [dict get $cls_lane $cls_top]}]
        core_paint metal4 [expr {$cls_x - 7.45}] [expr {$cls_yl - 0.59}] \
            [expr {$cls_x - 5.9}] [expr {$cls_yl + 0.59}]
        core_cut via4 [expr {$cls_x - 6.86}] $cls_yl 1.18
        core_cut via4 [expr {$cls_x + 6.185}] \
            [expr {$cls_y + [dict get $cls_lane $cls_bottom]}] 1.18
    }
}

# Dummy ring, bottom plates joined on met3
set cls_top_row [expr {$cls_row0_y + 3 * $cls_pitch_y}]
for {set cls_col 0} {$cls_col < 5} {incr cls_col} {
    set cls_x [expr {$cls_col0_x + $cls_pitch_x * $cls_col}]
    foreach cls_y [list $cls_row0_y $cls_top_row] {
        core_paint metal3 [expr {$cls_x + 6.3}] [expr {$cls_y - 1.0}] \
            [expr {$cls_x + 8.7}] [expr {$cls_y + 1.0}]
    }
}
for {set cls_row 0} {$cls_row < 3} {incr cls_row} {
    set cls_y [expr {$cls_row0_y + $cls_pitch_y * $cls_row}]
    foreach cls_x [list $cls_col0_x [expr {-$cls_col0_x}]] {
        core_paint metal3 [expr {$cls_x - 1.0}] [expr {$cls_y + 5.6}] \
            [expr {$cls_x + 1.0}] [expr {$cls_y + 8.4}]
    }
}

# Dummy ring down to the substrate tap at both ends
foreach cls_side {-1 1} {
    set cls_x [expr {$cls_side * $cls_vss_x}]
    core_paint metal3 [expr {$cls_side * (6.3 - $cls_col0_x)}] [expr {$cls_row0_y - 0.5}] \
        [expr {$cls_x + $cls_side * 0.25}] [expr {$cls_row0_y + 0.5}]
    core_paint metal3 [expr {$cls_x - 0.25}] [expr {[lindex $cls_ptap_y 0] - 0.25}] \
        [expr {$cls_x + 0.25}] [expr {$cls_row0_y + 0.5}]
    foreach cls_y $cls_ptap_y {
        core_paint metal2 [expr {$cls_x - 0.2}] [expr {$cls_y - 0.2}] \
            [expr {$cls_x + 0.2}] [expr {$cls_y + 0.2}]
        core_cut via2 $cls_x $cls_y 0.28
        core_cut via1 $cls_x $cls_y 0.26
    }
}

#------------------------------------------------------------------------------
# Plate tracks (met5) and risers to the signal buses
#------------------------------------------------------------------------------

# Every track spans the array, and runs on to its riser on its own side
set cls_edge [expr {-$cls_col0_x + 6.445}]
set cls_reach [dict create \
    voutp [expr {$cls_out_x + 0.71}]  lpp [expr {$cls_lp_x + 0.8}] \
    voutn [expr {$cls_out_x + 0.71}]  lpn [expr {$cls_lp_x + 0.8}]]
foreach cls_row {1 2} {
    set cls_y [expr {$cls_row0_y + $cls_pitch_y * $cls_row}]
    foreach {cls_net_name cls_offset} $cls_lane {
        set cls_yt [expr {$cls_y + $cls_offset}]
        set cls_x1 -$cls_edge
        set cls_x2 $cls_edge
        if {[string index $cls_net_name end] eq "p"} {
            set cls_x1 -[dict get $cls_reach $cls_net_name]
        } else {
            set cls_x2 [dict get $cls_reach $cls_net_name]
        }
        core_paint metal5 $cls_x1 [expr {$cls_yt - 0.8}] $cls_x2 [expr {$cls_yt + 0.8}]
    }
}

set cls_row1_y [expr {$cls_row0_y + $cls_pitch_y}]
set cls_row2_y [expr {$cls_row0_y + 2 * $cls_pitch_y}]
foreach {cls_side cls_out cls_lp} {-1 voutp lpp 1 voutn lpn} {
    # output plate riser on met4
    set cls_x [expr {$cls_side * $cls_out_x}]
    set cls_yb [dict get $cls_track $cls_out]
    set cls_ya [expr {$cls_row1_y + [dict get $cls_lane $cls_out]}]
    set cls_yc [expr {$cls_row2_y + [dict get $cls_lane $cls_out]}]
    core_paint metal4 [expr {$cls_x - 0.6}] [expr {$cls_yb - 0.3}] \
        [expr {$cls_x + 0.6}] [expr {max($cls_ya, $cls_yc) + 0.7}]
    core_cut via3 $cls_x $cls_yb 0.32
    core_cut via4 $cls_x $cls_ya 1.18
    core_cut via4 $cls_x $cls_yc 1.18

    # level-shift plate riser on met5
    set cls_x [expr {$cls_side * $cls_lp_x}]
    set cls_yb [dict get $cls_track $cls_lp]
    set cls_ya [expr {$cls_row1_y + [dict get $cls_lane $cls_lp]}]
    set cls_yc [expr {$cls_row2_y + [dict get $cls_lane $cls_lp]}]
    core_paint metal5 [expr {$cls_x - 0.8}] [expr {$cls_yb - 0.71}] \
        [expr {$cls_x + 0.8}] [expr {max($cls_ya, $cls_yc) + 0.8}]
    core_cut via4 $cls_x $cls_yb 1.18
    core_cut via3 $cls_x $cls_yb 0.32
}

#------------------------------------------------------------------------------
# Ports
#------------------------------------------------------------------------------

set cls_index 0
foreach {cls_net_name cls_layer cls_x cls_y} [list \
    voutp metal3 -49.2 [dict get $cls_track voutp] \
    voutn metal3  49.2 [dict get $cls_track voutn] \
    oap   metal3 -49.2 [dict get $cls_track oap] \
    oan   metal3  49.2 [dict get $cls_track oan] \
    vcm   metal3 -49.2 [dict get $cls_track vcm] \
    pe    metal2 -50.0 [dict get $cls_nfet_bus pe] \
    peb   metal2 -50.0 [dict get $cls_nfet_bus peb] \
    pl    metal2 -50.0 [dict get $cls_nfet_bus pl] \
    plb   metal2 -50.0 [dict get $cls_pfet_bus plb] \
    ps    metal2 -50.0 [dict get $cls_nfet_bus ps] \
    psb   metal2 -50.0 [dict get $cls_pfet_bus psb] \
    vdd   metal1 -49.0 [lindex $cls_ntap_y 1] \
    vss   metal1 -50.0 [lindex $cls_ptap_y 0]] {
    core_port $cls_net_name $cls_layer $cls_x $cls_y [incr cls_index]
}

incr core_errors [core_finish seclift_cls]

#------------------------------------------------------------------------------
# Exit status
#------------------------------------------------------------------------------

if {$core_errors != 0} {
    exit 1
}
quit -noprompt
