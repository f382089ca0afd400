#==============================================================================
# seclift_cmfb.tcl -- switched-capacitor common-mode feedback
#==============================================================================

source [file join [file dirname [info script]] seclift_helpers.tcl]

load seclift_cmfb

#------------------------------------------------------------------------------
# Floor plan (um)
#------------------------------------------------------------------------------

# From the bottom: capacitor row, substrate tap, NMOS gate buses, NMOS row,
# signal tracks, well tap, PMOS row and PMOS gate buses. The switches sit in
# eleven columns with the cmc reset gate on x = 0, the positive side on the
# left and the negative side mirrored on the right. NMOS tops and PMOS
# bottoms are aligned on the channel, so that the straps stay short.

set cmfb_pitch     3.2
set cmfb_edge      17.8
set cmfb_well_x    15.8
set cmfb_cap_y     3.3
set cmfb_ptap_y    7.2
set cmfb_nfet_bus  {ps 8.4  pa 9.2}
set cmfb_nfet_top  14.8
set cmfb_ntap_y    22.2
set cmfb_pfet_y    23.2
set cmfb_pfet_bus  {psb 33.4  pab 34.2}

# cmc takes the lowest track, so that its riser crosses no other track and
# its only neighbours are rbp and rbn, which follow it in E and L
set cmfb_track {
    cmc   16.0
    rap   17.0  rbp  17.0  ran  17.0  rbn  17.0
    outp  18.0
    outn  19.0
    vcmb  20.0
    vcm   21.0
}

# Via x positions on each track, filled in as the straps and risers are drawn
set cmfb_vias [dict create]

proc cmfb_mirror {net} {
    return [string map {outp outn outn outp rap ran ran rap rbp rbn rbn rbp} $net]
}

proc cmfb_track_via {net x} {
    global cmfb_track cmfb_vias
    dict lappend cmfb_vias $net $x
    return [dict get $cmfb_track $net]
}

#------------------------------------------------------------------------------
# Transistors
#------------------------------------------------------------------------------

# x is the diffusion centre, y the diffusion bottom
proc cmfb_fet {name kind w x y} {
    if {$kind eq "n"} {
        set type sky130_fd_pr__nfet_01v8_lvt
        set params [list w $w nf 1 l 0.15 guard 0 topc 0 botc 1]
        set below 0.44
    } else {
        set type sky130_fd_pr__pfet_01v8_lvt
        set params [list w $w nf 1 l 0.35 guard 0 topc 1 botc 0]
        set below 0.31
    }
    box 0 0 0 0
    core_gencell $type $name $params
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [core_um [expr {$x - ($x2 - $x1) / 400.0}]] [core_um [expr {$y - $below}]]
    select clear
}

# metal1, via1 and a metal2 strap from y1 to y2 on a contact stripe
proc cmfb_strap {x y1 y2 ylow yhigh} {
    core_paint metal1 [expr {$x - 0.14}] $y1 [expr {$x + 0.14}] $y2
    core_paint via1 [expr {$x - 0.14}] [expr {$y1 + 0.05}] [expr {$x + 0.14}] [expr {$y2 - 0.05}]
    core_paint metal2 [expr {$x - 0.14}] $ylow [expr {$x + 0.14}] $yhigh
}

#------------------------------------------------------------------------------
# Transmission gate
#------------------------------------------------------------------------------

# NMOS below the tracks, PMOS above, offset by shift so that their straps
# never share an x range. Terminal a sits on the outer stripe of a left
# column. With shift 0 both devices are centred on x and each terminal's
# two straps meet on its own track.
proc cmfb_tg {name a b on onb wn wp x mirror {shift 1.0}} {
    global cmfb_nfet_top cmfb_pfet_y cmfb_nfet_bus cmfb_pfet_bus
    set sign [expr {$mirror ? -1.0 : 1.0}]
    set xn [expr {$x - $sign * $shift}]
    set xp [expr {$x + $sign * $shift}]
    set nets [dict create a $a b $b]

    set bottom [expr {$cmfb_nfet_top - $wn}]
    cmfb_fet ${name}_n n $wn $xn $bottom
    cmfb_fet ${name}_p p $wp $xp $cmfb_pfet_y

    # NMOS straps up to the tracks
    set y1 [expr {max($bottom + 0.05, $cmfb_nfet_top - 1.65)}]
    set y2 [expr {$cmfb_nfet_top - 0.05}]
    foreach {offset terminal} {-0.22 a 0.22 b} {
        set sx [expr {$xn + $sign * $offset}]
        set ty [cmfb_track_via [dict get $nets $terminal] $sx]
        cmfb_strap $sx $y1 $y2 $y1 [expr {$ty + 0.19}]
        core_cut via2 $sx $ty 0.28
    }

    # PMOS straps down to the tracks
    set y1 [expr {$cmfb_pfet_y + 0.05}]
    set y2 [expr {$cmfb_pfet_y + min($wp, 1.7) - 0.05}]
    foreach {offset terminal} {-0.32 a 0.32 b} {
        set sx [expr {$xp + $sign * $offset}]
        set ty [cmfb_track_via [dict get $nets $terminal] $sx]
        cmfb_strap $sx $y1 $y2 [expr {$ty - 0.19}] $y2
        core_cut via2 $sx $ty 0.28
    }

    # gates to their buses
    set by [dict get $cmfb_nfet_bus $on]
    core_paint metal1 [expr {$xn - 0.13}] [expr {$by - 0.16}] \
        [expr {$xn + 0.13}] [expr {$bottom - 0.2}]
    core_cut via1 $xn $by 0.26
    set by [dict get $cmfb_pfet_bus $onb]
    core_paint metal1 [expr {$xp - 0.13}] [expr {$cmfb_pfet_y + $wp + 0.2}] \
        [expr {$xp + 0.13}] [expr {$by + 0.16}]
    core_cut via1 $xp $by 0.26
}

#------------------------------------------------------------------------------
# Switches
#------------------------------------------------------------------------------

# Left half, counted outward from the centre: name, a, b, NMOS gate, PMOS
# gate, NMOS and PMOS width
set cmfb_switches {
    A2  rbp   cmc   pa  pab  1  2
    S2  rbp   vcmb  ps  psb  1  2
    A1  rap   outp  pa  pab  1  2
    S1  vcm   rap   ps  psb  1  2
    R   outp  vcm   ps  psb  4  9
}

set cmfb_column 0
foreach {cmfb_name cmfb_a cmfb_b cmfb_on cmfb_onb cmfb_wn cmfb_wp} $cmfb_switches {
    incr cmfb_column
    set cmfb_x [expr {$cmfb_pitch * $cmfb_column}]
    cmfb_tg X${cmfb_name}P $cmfb_a $cmfb_b $cmfb_on $cmfb_onb \
        $cmfb_wn $cmfb_wp -$cmfb_x 0
    cmfb_tg X${cmfb_name}N [cmfb_mirror $cmfb_a] [cmfb_mirror $cmfb_b] \
        $cmfb_on $cmfb_onb $cmfb_wn $cmfb_wp $cmfb_x 1
}

cmfb_tg XRC cmc vcmb ps psb 4 9 0.0 0 0.0

#------------------------------------------------------------------------------
# Capacitors
#------------------------------------------------------------------------------

# One row, P N P N from the left. The sense pair sits in the middle, mirrored
# so that both bottom-plate strips (cmc) fall on x = 0 and the two plates
# share one metal3 sheet. Each refresh unit keeps its metal3 1.34 um from
# the next unit's MiM and the reverse (capm.11). Columns: name, side, MiM
# centre and whether the unit is mirrored.
set cmfb_caps {
    XCRP  6.17  -11.805  0
    XCSN  4.32   -3.56   0
    XCSP  4.32    3.56   1
    XCRN  6.17   11.805  1
}

# The generator's cell is 0.93 um wider than the MiM on each side and its
# MiM sits 0.73 um off the cell centre, away from the bottom-plate strip
foreach {cmfb_name cmfb_w cmfb_x cmfb_mirrored} $cmfb_caps {
    set cmfb_sign [expr {$cmfb_mirrored ? -1.0 : 1.0}]
    set cmfb_cx [expr {$cmfb_x + $cmfb_sign * 0.73}]
    set cmfb_half [expr {$cmfb_w / 2.0}]
    core_box [expr {$cmfb_cx - $cmfb_half - 0.93}] [expr {$cmfb_cap_y - $cmfb_half - 0.2}] \
        [expr {$cmfb_cx - $cmfb_half - 0.93}] [expr {$cmfb_cap_y - $cmfb_half - 0.2}]
    core_gencell sky130_fd_pr__cap_mim_m3_1 $cmfb_name [list w $cmfb_w l $cmfb_w]
    if {$cmfb_mirrored} {
        select cell $cmfb_name
        sideways
        select clear
    }
}

#------------------------------------------------------------------------------
# Risers (metal4) from the plates to the tracks
#------------------------------------------------------------------------------

# net, x on the plate, x of the via3 on the track. The riser turns along
# the track where its own x would put the via3 on a strap's via2.
proc cmfb_riser {net x xvia} {
    global cmfb_cap_y
    set y [cmfb_track_via $net $xvia]
    core_paint metal4 [expr {$x - 0.25}] $cmfb_cap_y [expr {$x + 0.25}] [expr {$y + 0.25}]
    core_paint metal4 [expr {min($x, $xvia) - 0.25}] [expr {$y - 0.25}] \
        [expr {max($x, $xvia) + 0.25}] [expr {$y + 0.25}]
    core_cut via3 $xvia $y 0.32
}

foreach {cmfb_net cmfb_x cmfb_xvia} {
    rap   -12.6   -12.6
    rbp   -7.32   -6.7
    outn  -3.56   -3.56
} {
    cmfb_riser $cmfb_net $cmfb_x $cmfb_xvia
    cmfb_riser [cmfb_mirror $cmfb_net] [expr {-$cmfb_x}] [expr {-$cmfb_xvia}]
}

# cmc lands on both sides of the reset gate's straps
cmfb_riser cmc 0.0 -1.0
cmfb_riser cmc 0.0 1.0

#------------------------------------------------------------------------------
# Tracks, buses, taps and well
#------------------------------------------------------------------------------

dict for {cmfb_net cmfb_xs} $cmfb_vias {
    set cmfb_y [dict get $cmfb_track $cmfb_net]
    core_paint metal3 [expr {[tcl::mathfunc::min {*}$cmfb_xs] - 0.35}] [expr {$cmfb_y - 0.25}] \
        [expr {[tcl::mathfunc::max {*}$cmfb_xs] + 0.35}] [expr {$cmfb_y + 0.25}]
}

set cmfb_bus_x [expr {$cmfb_edge - 0.4}]
foreach {cmfb_net cmfb_y} [concat $cmfb_nfet_bus $cmfb_pfet_bus] {
    core_paint metal2 -$cmfb_bus_x [expr {$cmfb_y - 0.15}] $cmfb_bus_x [expr {$cmfb_y + 0.15}]
}

core_tap psd psc $cmfb_edge $cmfb_ptap_y
core_tap nsd nsc $cmfb_well_x $cmfb_ntap_y
set cmfb_x [expr {$cmfb_well_x + 0.5}]
core_paint nwell -$cmfb_x [expr {$cmfb_ntap_y - 0.7}] $cmfb_x [expr {$cmfb_pfet_y + 9.6}]

#------------------------------------------------------------------------------
# Ports and probed nets
#------------------------------------------------------------------------------

proc cmfb_track_end {net end} {
    global cmfb_vias
    set xs [dict get $cmfb_vias $net]
    if {$end eq "left"} {
        return [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
    }
    return [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
}

set cmfb_index 0
set cmfb_bus_end [expr {0.2 - $cmfb_bus_x}]
set cmfb_vdd_x   [expr {0.4 - $cmfb_well_x}]
set cmfb_vss_x   [expr {0.4 - $cmfb_edge}]
foreach {cmfb_net cmfb_layer cmfb_x cmfb_y} [list \
    outp  metal3  [cmfb_track_end outp left]   [dict get $cmfb_track outp] \
    outn  metal3  [cmfb_track_end outn right]  [dict get $cmfb_track outn] \
    cmc   metal3  -2.8                         [dict get $cmfb_track cmc] \
    vcm   metal3  [cmfb_track_end vcm left]    [dict get $cmfb_track vcm] \
    vcmb  metal3  [cmfb_track_end vcmb left]   [dict get $cmfb_track vcmb] \
    ps    metal2  $cmfb_bus_end                [dict get $cmfb_nfet_bus ps] \
    psb   metal2  $cmfb_bus_end                [dict get $cmfb_pfet_bus psb] \
    pa    metal2  $cmfb_bus_end                [dict get $cmfb_nfet_bus pa] \
    pab   metal2  $cmfb_bus_end                [dict get $cmfb_pfet_bus pab] \
    vdd   metal1  $cmfb_vdd_x                  $cmfb_ntap_y \
    vss   metal1  $cmfb_vss_x                  $cmfb_ptap_y] {
    core_port $cmfb_net $cmfb_layer $cmfb_x $cmfb_y [incr cmfb_index]
}

foreach cmfb_net {rap rbp ran rbn} {
    set cmfb_x [cmfb_track_end $cmfb_net left]
    set cmfb_y [dict get $cmfb_track $cmfb_net]
    core_label $cmfb_net metal3 $cmfb_x [expr {$cmfb_y - 0.1}] \
        [expr {$cmfb_x + 0.2}] [expr {$cmfb_y + 0.1}]
}

core_done seclift_cmfb
