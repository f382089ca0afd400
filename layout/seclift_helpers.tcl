#==============================================================================
# seclift_helpers.tcl -- helpers shared by every cell's layout script
#==============================================================================

# Each cell script sources this file, draws its cell at explicit coordinates
# from Magic's device generators and ends with core_done. Run one with
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/CELL.tcl

# Background DRC stays off while drawing, and the cell is checked once when
# it is complete
drc off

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

# Substrate (psub) or well (nsub) tap from x1 to x2 under a metal1 rail
# whose lower edge is yb
proc core_rail_tap {type x1 x2 yb} {
    core_paint ${type}diff $x1 $yb $x2 [expr {$yb + 0.41}]
    core_paint ${type}diffcont [expr {$x1 + 0.12}] [expr {$yb + 0.12}] \
        [expr {$x2 - 0.12}] [expr {$yb + 0.29}]
    core_paint locali [expr {$x1 + 0.04}] [expr {$yb + 0.12}] \
        [expr {$x2 - 0.04}] [expr {$yb + 0.29}]
    core_paint viali [expr {$x1 + 0.3}] [expr {$yb + 0.12}] \
        [expr {$x2 - 0.3}] [expr {$yb + 0.29}]
}

# Tap strip across the cell from -x to x, centred on y, with its contacts
# and metal1
proc core_tap {diff contact x y} {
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

proc core_fail {cell message} {
    puts stderr "$cell: $message"
    exit 1
}

# The generator names a cell by a short hash of its parameter values, and
# two different devices can get the same name (an NMOS with w 12 nf 1 and
# one with w 16 nf 2 do), in which case the second is drawn into the first.
# A width written with an extra trailing zero changes the hash and nothing
# else. Every device of the session is drawn through this one table, so that
# a device already made is reused only if its parameters match.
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

# Bounding box in um of one layer of a cell, about the cell's own origin
proc core_bbox {cell layer} {
    load $cell
    select top cell
    box values -1000000 -1000000 1000000 1000000
    select clear
    select area $layer
    set values [select bbox]
    select clear
    return [lmap value $values {expr {$value / 200.0}}]
}

# Draws a device once in a scratch cell, to be placed later by getcell
proc core_generate {name type params} {
    load core_scratch
    box values 0 0 0 0
    return [core_gencell $type $name $params]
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


# Exits non-zero when the finished cell has a DRC error
proc core_done {cell} {
    if {[core_finish $cell] != 0} {
        exit 1
    }
    quit -noprompt
}
