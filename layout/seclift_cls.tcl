#==============================================================================
# seclift_cls.tcl -- C_LS array and its switches
#==============================================================================

source [file join [file dirname [info script]] seclift_helpers.tcl]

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

foreach cls_y $cls_ptap_y {
    core_tap psd psc [expr {$cls_vss_x + 0.6}] $cls_y
}
foreach cls_y $cls_ntap_y {
    core_tap nsd nsc 50.0 $cls_y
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

core_done seclift_cls
