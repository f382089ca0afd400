#==============================================================================
# seclift_samp.tcl -- sampling capacitors and their switches
#==============================================================================

source [file join [file dirname [info script]] seclift_helpers.tcl]

#------------------------------------------------------------------------------
# Floor plan (um)
#------------------------------------------------------------------------------

# Bottom-plate switch rows
set samp_ptap_y    {0.3 13.0}
set samp_ntap_y    {19.2 41.2}
set samp_nfet_y    3.9
set samp_pfet_y    20.2
set samp_nfet_bus  {ps 1.5  pa 2.3}
set samp_pfet_bus  {psb 39.4  pab 40.2}
set samp_track     {vin 14.0  bs 15.0  bf 16.0  vout 17.0  vcm 18.0}
set samp_track_x   70.0
set samp_tap_x     72.0
set samp_edge_x    77.0

# Array gaps in met3
set samp_gaps      {1.2 1.2 2.2 1.2 1.2}
set samp_row_gap   1.2
set samp_array_y   42.6

# Flipped units carry their bottom-plate strip on the west side. Every
# column keeps one orientation, so that C_s and C_f of a side are mirror
# images about the gap between them, where the summing node runs.
set samp_flip      {1 1 0 1 0 0}

# Middle row: column, name, top plate, bottom plate
set samp_units {
    1  XCSP  inn  bsp
    2  XCFP  inn  bfp
    3  XCFN  inp  bfn
    4  XCSN  inp  bsn
}

# Positive side: name, a, b, gate, gate bar, distance from the centre line
set samp_switches {
    SIS  vin  bs    ps  psb  46.0
    SVS  bs   vcm   pa  pab  55.0
    SIF  vin  bf    ps  psb  9.0
    SFL  bf   vout  pa  pab  4.5
}

#------------------------------------------------------------------------------
# Device cells
#------------------------------------------------------------------------------

# Switch-row devices (nb, pb) and top-plate devices (nt, pt), the latter
# with every gate contact on top
set samp_devices [dict create]
foreach {samp_kind samp_type samp_channel samp_params} {
    nb  sky130_fd_pr__nfet_01v8_lvt  nmoslvt  {w 8  nf 2 l 0.15 topc 0 botc 1}
    pb  sky130_fd_pr__pfet_01v8_lvt  pmoslvt  {w 18 nf 2 l 0.35 topc 1 botc 0}
    nt  sky130_fd_pr__nfet_01v8_lvt  nmoslvt  {w 8  nf 1 l 0.15 topc 1 botc 0}
    pt  sky130_fd_pr__pfet_01v8_lvt  pmoslvt  {w 9  nf 2 l 0.35 topc 1 botc 0}
} {
    set samp_cell [core_generate samp_$samp_kind $samp_type [concat {guard 0} $samp_params]]
    lassign [core_bbox $samp_cell $samp_channel] samp_x1 samp_y1 samp_x2 samp_y2
    dict set samp_devices $samp_kind [dict create cell $samp_cell \
        x [expr {($samp_x1 + $samp_x2) / 2.0}] y $samp_y1 w [dict get $samp_params w]]
}

set samp_unit [core_generate samp_unit sky130_fd_pr__cap_mim_m3_1 {w 22.2 l 22.2}]
lassign [core_bbox $samp_unit metal3]        samp_m3_x1  samp_m3_y1  samp_m3_x2  samp_m3_y2
lassign [core_bbox $samp_unit mimcapcontact] samp_top_x1 samp_top_y1 samp_top_x2 samp_top_y2
lassign [core_bbox $samp_unit via3]          samp_via_x1 samp_via_y1 samp_via_x2 samp_via_y2

# Top plate and bottom-plate strip on met4
set samp_top_x1   [expr {$samp_top_x1 - 0.005}]
set samp_top_x2   [expr {$samp_top_x2 + 0.005}]
set samp_top_y2   [expr {$samp_top_y2 + 0.005}]
set samp_strip_x1 [expr {$samp_via_x1 - 0.08}]
set samp_strip_x2 [expr {$samp_via_x2 + 0.08}]
set samp_strip_y2 [expr {$samp_via_y2 + 0.08}]

load seclift_samp
select top cell
erase *

# Bars by centre line and half width
proc samp_vbar {layer x half y1 y2} {
    core_paint $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

proc samp_hbar {layer y half x1 x2} {
    core_paint $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

proc samp_place {cell name x y flip} {
    box 0 0 0 0
    set orient [expr {$flip ? "h" : ""}]
    getcell $cell {*}$orient child 0 0 parent [core_um $x] [core_um $y]
    identify $name
}

#------------------------------------------------------------------------------
# Array geometry
#------------------------------------------------------------------------------

set samp_unit_w [expr {$samp_m3_x2 - $samp_m3_x1}]
set samp_unit_h [expr {$samp_m3_y2 - $samp_m3_y1}]
set samp_col_x {}
set samp_x [expr {-(6 * $samp_unit_w + [tcl::mathop::+ {*}$samp_gaps]) / 2.0 - $samp_m3_x1}]
foreach samp_gap [concat $samp_gaps 0] {
    lappend samp_col_x $samp_x
    set samp_x [expr {$samp_x + $samp_unit_w + $samp_gap}]
}
set samp_row_y {}
for {set samp_row 0} {$samp_row < 3} {incr samp_row} {
    lappend samp_row_y [expr {$samp_array_y - $samp_m3_y1 + $samp_row * ($samp_unit_h + $samp_row_gap)}]
}
set samp_row1_y    [lindex $samp_row_y 1]
set samp_array_top [expr {[lindex $samp_row_y 2] + $samp_m3_y2}]

# Unit-local x to cell x
proc samp_ux {col local} {
    global samp_col_x samp_flip
    set sign [expr {[lindex $samp_flip $col] ? -1.0 : 1.0}]
    return [expr {[lindex $samp_col_x $col] + $sign * $local}]
}

proc samp_upaint {layer col x1 y1 x2 y2} {
    set a [samp_ux $col $x1]
    set b [samp_ux $col $x2]
    core_paint $layer [expr {min($a, $b)}] $y1 [expr {max($a, $b)}] $y2
}

# Summing node in the C_s to C_f gap
set samp_sum_x [expr {-([lindex $samp_col_x 1] + [lindex $samp_col_x 2]) / 2.0}]

# Top-plate switch rows. The summing-node track keeps the MIM rule for
# unrelated met3 (capm.11, 1.34 um) from row 2's plates.
set samp_sum_y    [expr {$samp_array_top + 1.55}]
set samp_top_y    [expr {$samp_sum_y + 1.0}]
set samp_vcmi_y   [expr {$samp_top_y + 10.0}]
set samp_top_bus  [list pse [expr {$samp_vcmi_y + 1.0}] pseb [expr {$samp_vcmi_y + 1.8}]]
set samp_top_ntap [expr {$samp_vcmi_y + 2.8}]
set samp_top_x    [expr {$samp_sum_x + 4.0}]

#------------------------------------------------------------------------------
# Transmission gates
#------------------------------------------------------------------------------


# Placed by diffusion centre and bottom, returns the top
proc samp_fet {name kind x y flip} {
    global samp_devices
    set d [dict get $samp_devices $kind]
    set sign [expr {$flip ? -1.0 : 1.0}]
    samp_place [dict get $d cell] $name [expr {$x - $sign * [dict get $d x]}] \
        [expr {$y - [dict get $d y]}] $flip
    return [expr {$y + [dict get $d w]}]
}

# Stripe to met3 track
proc samp_strap {x bottom top up y} {
    set mid [expr {$up ? $top - 0.85 : $bottom + 0.85}]
    set step [expr {$up ? 1.0 : -1.0}]
    samp_vbar metal1 $x 0.14 [expr {$mid - 0.8}] [expr {$mid + 0.8}]
    samp_vbar via1 $x 0.14 [expr {$mid - 0.75}] [expr {$mid + 0.75}]
    samp_vbar metal2 $x 0.14 [expr {$mid - 0.8 * $step}] [expr {$y + 0.19 * $step}]
    core_cut via2 $x $y 0.28
}

# Straps of every stripe. ends gives each terminal's direction (1 up) and
# track.
proc samp_straps {kind x sign bottom top ends} {
    set strips [dict get {
        nb {-0.48 b 0.0 a 0.48 b}  pb {-0.64 b 0.0 a 0.64 b}
        nt {-0.22 a 0.22 b}        pt {-0.64 b 0.0 a 0.64 b}} $kind]
    foreach {offset terminal} $strips {
        samp_strap [expr {$x + $sign * $offset}] $bottom $top {*}[dict get $ends $terminal]
    }
}

# Gate contacts on top, up to a met2 bus
proc samp_gate_up {x top nf y} {
    if {$nf == 2} {
        samp_hbar metal1 [expr {$top + 0.32}] 0.115 [expr {$x - 0.475}] [expr {$x + 0.475}]
    }
    samp_vbar metal1 $x 0.13 [expr {$top + 0.2}] [expr {$y + 0.16}]
    core_cut via1 $x $y 0.26
}

proc samp_track_y {net} {
    global samp_track
    if {$net ne "vcm"} {set net [string range $net 0 end-1]}
    return [dict get $samp_track $net]
}

# NMOS under the tracks and PMOS over them, offset so that their straps
# never share an x range
proc samp_tg {name a b on onb x flip} {
    global samp_nfet_y samp_pfet_y samp_nfet_bus samp_pfet_bus
    set sign [expr {$flip ? -1.0 : 1.0}]
    set xn [expr {$x - $sign}]
    set xp [expr {$x + $sign}]
    set ya [samp_track_y $a]
    set yb [samp_track_y $b]

    set ntop [samp_fet ${name}_n nb $xn $samp_nfet_y $flip]
    set ptop [samp_fet ${name}_p pb $xp $samp_pfet_y $flip]
    samp_straps nb $xn $sign $samp_nfet_y $ntop [list a [list 1 $ya] b [list 1 $yb]]
    samp_straps pb $xp $sign $samp_pfet_y $ptop [list a [list 0 $ya] b [list 0 $yb]]

    # The generator contacts the two NMOS fingers at opposite ends, so a
    # poly bar joins them below the diffusion and the unused upper pad is
    # grown to the minimum met1 area
    set gx [expr {$xn - $sign * 0.24}]
    core_paint poly [expr {$xn - 0.36 - $sign * 0.045}] [expr {$samp_nfet_y - 0.44}] \
        [expr {$xn + 0.36 - $sign * 0.045}] [expr {$samp_nfet_y - 0.11}]
    samp_vbar metal1 [expr {$xn + $sign * 0.24}] 0.145 [expr {$ntop + 0.16}] [expr {$ntop + 0.46}]
    set by [dict get $samp_nfet_bus $on]
    samp_vbar metal1 $gx 0.13 [expr {$by - 0.16}] [expr {$samp_nfet_y - 0.2}]
    core_cut via1 $gx $by 0.26

    samp_gate_up $xp $ptop 2 [dict get $samp_pfet_bus $onb]
}

# NMOS and PMOS side by side. The summing node leaves downwards and vcmi
# and the gates upwards, so that no other line comes near the summing node.
proc samp_top_tg {name x flip} {
    global samp_top_y samp_sum_y samp_vcmi_y samp_top_bus samp_row_y samp_top_y2
    set sign [expr {$flip ? -1.0 : 1.0}]
    set xn [expr {$x - 2.0 * $sign}]
    set xp [expr {$x + 2.0 * $sign}]
    foreach kind {nt pt} xd [list $xn $xp] {
        set top [samp_fet ${name}_$kind $kind $xd $samp_top_y $flip]
        samp_straps $kind $xd $sign $samp_top_y $top [list a [list 0 $samp_sum_y] b [list 1 $samp_vcmi_y]]
    }
    samp_gate_up $xn [expr {$samp_top_y + 8.0}] 1 [dict get $samp_top_bus pse]
    samp_gate_up $xp [expr {$samp_top_y + 9.0}] 2 [dict get $samp_top_bus pseb]
    samp_hbar metal3 $samp_sum_y 0.25 [expr {$xn - 0.5 * $sign}] [expr {$xp + 0.5 * $sign}]

    # Substrate tap beside the NMOS, tied on met4 to the dummy below
    set tx [expr {$xn - 1.2 * $sign}]
    set y1 $samp_top_y
    set y2 [expr {$samp_top_y + 8.0}]
    samp_vbar psubdiff $tx 0.25 $y1 $y2
    foreach {layer half inset} {psubdiffcont 0.085 0.2  locali 0.085 0.1  mcon 0.085 0.2  metal1 0.15 0.1} {
        samp_vbar $layer $tx $half [expr {$y1 + $inset}] [expr {$y2 - $inset}]
    }
    set ty [expr {$y1 + 0.6}]
    core_via $tx $ty via1 0.26 {metal1 0.3 0.4}
    core_via $tx $ty via2 0.28 {metal2 0.3 0.4  metal3 0.5 0.5}
    core_via $tx $ty via3 0.32 {metal4 0.6 0.6}
    samp_vbar metal4 $tx 0.3 [expr {[lindex $samp_row_y 2] + $samp_top_y2 - 1.0}] [expr {$ty + 0.3}]
}

#------------------------------------------------------------------------------
# Switches
#------------------------------------------------------------------------------

foreach {samp_name samp_a samp_b samp_on samp_onb samp_x} $samp_switches {
    foreach samp_side {p n} samp_sign {-1 1} samp_flipped {0 1} {
        set samp_nets [lmap samp_net [list $samp_a $samp_b] {
            expr {$samp_net eq "vcm" ? $samp_net : "$samp_net$samp_side"}}]
        samp_tg X${samp_name}[string toupper $samp_side] {*}$samp_nets $samp_on $samp_onb \
            [expr {$samp_sign * $samp_x}] $samp_flipped
    }
}

samp_top_tg XSTP -$samp_sum_x 0
samp_top_tg XSTN $samp_sum_x 1

#------------------------------------------------------------------------------
# Tracks, buses, taps and wells
#------------------------------------------------------------------------------

foreach {samp_net_name samp_y} $samp_track {
    if {$samp_net_name eq "vcm"} {
        samp_hbar metal3 $samp_y 0.25 -$samp_track_x $samp_track_x
    } else {
        samp_hbar metal3 $samp_y 0.25 -$samp_track_x -0.27
        samp_hbar metal3 $samp_y 0.25 0.27 $samp_track_x
    }
}
foreach {samp_net_name samp_y} [concat $samp_nfet_bus $samp_pfet_bus] {
    samp_hbar metal2 $samp_y 0.15 -$samp_track_x $samp_track_x
}

samp_hbar metal3 $samp_vcmi_y 0.25 -$samp_top_x $samp_top_x
foreach {samp_net_name samp_y} $samp_top_bus {
    samp_hbar metal2 $samp_y 0.15 -$samp_top_x $samp_top_x
}

# Tap strip with a full-width rail
proc samp_tap {diff contact x y} {
    global samp_edge_x
    samp_hbar $diff $y 0.25 -$x $x
    foreach {layer inset} [list $contact 0.2  locali 0.1  mcon 0.2] {
        samp_hbar $layer $y 0.085 [expr {$inset - $x}] [expr {$x - $inset}]
    }
    samp_hbar metal1 $y 0.15 -$samp_edge_x $samp_edge_x
}

foreach samp_y $samp_ptap_y {
    samp_tap psubdiff psubdiffcont $samp_tap_x $samp_y
}
foreach samp_y $samp_ntap_y {
    samp_tap nsubdiff nsubdiffcont $samp_tap_x $samp_y
}
lassign $samp_ntap_y samp_y1 samp_y2
core_paint nwell [expr {-$samp_tap_x - 0.5}] [expr {$samp_y1 - 0.7}] \
    [expr {$samp_tap_x + 0.5}] [expr {$samp_y2 + 0.6}]

set samp_well_x [expr {$samp_sum_x - 0.9}]
samp_tap nsubdiff nsubdiffcont $samp_well_x $samp_top_ntap
core_paint nwell [expr {-$samp_well_x - 0.5}] [expr {$samp_top_y - 0.5}] \
    [expr {$samp_well_x + 0.5}] [expr {$samp_top_ntap + 0.6}]

# vdd up both edges
foreach samp_side {-1 1} {
    set samp_x [expr {$samp_side * ($samp_edge_x - 0.25)}]
    samp_vbar metal2 $samp_x 0.25 [expr {$samp_y1 - 0.2}] [expr {$samp_top_ntap + 0.2}]
    foreach samp_y [list $samp_y1 $samp_y2 $samp_top_ntap] {
        core_cut via1 $samp_x $samp_y 0.26
    }
}

#------------------------------------------------------------------------------
# Capacitor array
#------------------------------------------------------------------------------

set samp_active [dict create]
foreach {samp_col samp_name samp_top samp_bottom} $samp_units {
    dict set samp_active $samp_col $samp_name
}

for {set samp_row 0} {$samp_row < 3} {incr samp_row} {
    set samp_y [lindex $samp_row_y $samp_row]
    for {set samp_col 0} {$samp_col < 6} {incr samp_col} {
        set samp_name XD$samp_row$samp_col
        if {$samp_row == 1 && [dict exists $samp_active $samp_col]} {
            set samp_name [dict get $samp_active $samp_col]
        }
        samp_place $samp_unit $samp_name [lindex $samp_col_x $samp_col] $samp_y \
            [lindex $samp_flip $samp_col]
        if {![string match XD* $samp_name]} continue
        # dummy top plate to its own bottom plate
        samp_upaint metal4 $samp_col [expr {$samp_top_x2 - 0.2}] [expr {$samp_y - 0.5}] \
            [expr {$samp_strip_x1 + 0.2}] [expr {$samp_y + 0.5}]
    }
}

# Dummy ring on met3
foreach samp_row {0 2} {
    set samp_y [lindex $samp_row_y $samp_row]
    for {set samp_col 0} {$samp_col < 5} {incr samp_col} {
        set samp_x1 [expr {[lindex $samp_col_x $samp_col] + $samp_m3_x2 - 0.5}]
        set samp_x2 [expr {[lindex $samp_col_x [expr {$samp_col + 1}]] + $samp_m3_x1 + 0.5}]
        samp_hbar metal3 $samp_y 1.0 $samp_x1 $samp_x2
    }
}
foreach samp_col {0 5} {
    set samp_x [lindex $samp_col_x $samp_col]
    for {set samp_row 0} {$samp_row < 2} {incr samp_row} {
        set samp_y1 [expr {[lindex $samp_row_y $samp_row] + $samp_m3_y2 - 0.5}]
        set samp_y2 [expr {[lindex $samp_row_y [expr {$samp_row + 1}]] + $samp_m3_y1 + 0.5}]
        samp_vbar metal3 $samp_x 1.0 $samp_y1 $samp_y2
    }
}

# Ring down to the substrate taps
set samp_ring_x [expr {[lindex $samp_col_x 5] + $samp_m3_x2 - 0.6}]
foreach samp_side {-1 1} {
    set samp_x [expr {$samp_side * $samp_ring_x}]
    samp_vbar metal3 $samp_x 0.5 [expr {[lindex $samp_ptap_y 0] - 0.25}] [expr {$samp_array_y + 0.5}]
    foreach samp_y $samp_ptap_y {
        core_via $samp_x $samp_y via2 0.28 {metal2 0.4 0.4}
        core_cut via1 $samp_x $samp_y 0.26
    }
}

#------------------------------------------------------------------------------
# Plate lines
#------------------------------------------------------------------------------

# Bottom plates down the outer gaps
foreach {samp_col samp_name samp_top samp_bottom} $samp_units {
    set samp_lx1 [expr {$samp_strip_x2 + 0.4}]
    set samp_lx2 [expr {$samp_strip_x2 + 0.9}]
    set samp_y [samp_track_y $samp_bottom]
    samp_upaint metal4 $samp_col $samp_strip_x1 [expr {$samp_row1_y - $samp_strip_y2}] \
        $samp_lx2 [expr {$samp_row1_y + $samp_strip_y2}]
    samp_upaint metal4 $samp_col $samp_lx1 [expr {$samp_y - 0.25}] \
        $samp_lx2 [expr {$samp_row1_y + $samp_strip_y2}]
    set samp_x [samp_ux $samp_col [expr {($samp_lx1 + $samp_lx2) / 2.0}]]
    core_via $samp_x $samp_y via3 0.32 {metal3 0.4 0.4}
    core_label $samp_bottom metal4 [expr {$samp_x - 0.1}] [expr {$samp_array_y - 1.0}] \
        [expr {$samp_x + 0.1}] [expr {$samp_array_y - 0.8}]
}

# Summing nodes. The bridge to both top plates is kept short and centred
# in the gap, because its coupling to C_s's bottom plate must equal that to
# C_f's (1 aF of difference moves the ratio by 0.00005 %).
set samp_edge [expr {([lindex $samp_col_x 2] - [lindex $samp_col_x 1]) / 2.0 + $samp_top_x1 + 0.2}]
foreach samp_side {-1 1} {
    set samp_x [expr {$samp_side * $samp_sum_x}]
    set samp_y [expr {$samp_row1_y + $samp_top_y2}]
    samp_hbar metal4 [expr {$samp_y - 0.5}] 0.5 [expr {$samp_x - $samp_edge}] [expr {$samp_x + $samp_edge}]
    samp_vbar metal4 $samp_x 0.4 [expr {$samp_y - 1.0}] [expr {$samp_sum_y + 0.25}]
    core_via $samp_x $samp_sum_y via3 0.32 {metal3 0.4 0.4}
}

#------------------------------------------------------------------------------
# Ports
#------------------------------------------------------------------------------

set samp_west     [expr {0.5 - $samp_track_x}]
set samp_east     [expr {$samp_track_x - 0.5}]
set samp_top_west [expr {0.5 - $samp_top_x}]
set samp_edge_w   [expr {0.5 - $samp_edge_x}]
set samp_sum_port [expr {$samp_array_top + 0.5}]
set samp_index 0
foreach {samp_net_name samp_layer samp_x samp_y} [list \
    vinp   metal3  $samp_west      [dict get $samp_track vin] \
    vinn   metal3  $samp_east      [dict get $samp_track vin] \
    inp    metal4  $samp_sum_x     $samp_sum_port \
    inn    metal4  -$samp_sum_x    $samp_sum_port \
    voutp  metal3  $samp_west      [dict get $samp_track vout] \
    voutn  metal3  $samp_east      [dict get $samp_track vout] \
    vcm    metal3  $samp_west      [dict get $samp_track vcm] \
    vcmi   metal3  $samp_top_west  $samp_vcmi_y \
    ps     metal2  $samp_west      [dict get $samp_nfet_bus ps] \
    psb    metal2  $samp_west      [dict get $samp_pfet_bus psb] \
    pse    metal2  $samp_top_west  [dict get $samp_top_bus pse] \
    pseb   metal2  $samp_top_west  [dict get $samp_top_bus pseb] \
    pa     metal2  $samp_west      [dict get $samp_nfet_bus pa] \
    pab    metal2  $samp_west      [dict get $samp_pfet_bus pab] \
    vdd    metal1  $samp_edge_w    [lindex $samp_ntap_y 1] \
    vss    metal1  $samp_edge_w    [lindex $samp_ptap_y 0]] {
    core_port $samp_net_name $samp_layer $samp_x $samp_y [incr samp_index]
}

core_done seclift_samp
