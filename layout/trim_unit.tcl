# ============================================================================
# trim_unit.tcl    drawing primitives, 1.8 um vpp cell and trim unit
# ============================================================================

# ----------------------------------------------------------------------------
# Drawing primitives
# ----------------------------------------------------------------------------

proc um {v} { return [format %.3fum [expr {round($v / 0.005) * 0.005}]] }

proc rect {layer x0 y0 x1 y1} {
    if {$x1 < $x0} { set t $x0; set x0 $x1; set x1 $t }
    if {$y1 < $y0} { set t $y0; set y0 $y1; set y1 $t }
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc centred {layer x y w h} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] \
        [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# Contact sizes include the enclosure that Magic's rules take as the cut's
# own, and the pads give the extra overlap asked in one direction.
proc via1 {x y} {
    centred m1   $x $y 0.26 0.32
    centred m2   $x $y 0.26 0.32
    centred via1 $x $y 0.26 0.26
}

proc via2 {x y} {
    centred m2   $x $y 0.28 0.37
    centred m3   $x $y 0.33 0.33
    centred via2 $x $y 0.28 0.28
}

proc via3 {x y} {
    centred m3   $x $y 0.38 0.32
    centred m4   $x $y 0.33 0.33
    centred via3 $x $y 0.32 0.32
}

# ----------------------------------------------------------------------------
# Trim unit dimensions
# ----------------------------------------------------------------------------

namespace eval trim {
    variable cap_cell sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield

    # Unit cell frame, in um
    variable width       2.30
    variable height      9.30
    variable rail_width  0.48
    variable track_width 0.34
    variable node_y      4.24
    variable gate_pitch  0.66

    # Capacitors: cap d above the vss rail, cap c above it, mirrored
    variable cap_x       0.42
    variable cap_d_y     0.40
    variable cap_c_y     2.50
    variable cap_size    1.80

    # Switch: centre of the generator's device
    variable switch_x    1.40
    variable switch_y    7.00
}

proc trim::pin {name layer x0 y0 x1 y1 index} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
    port make $index
}

# Loads CELL empty. A copy left on disk by an earlier run would otherwise
# be read back and drawn over, and its GDS_FILE would point at the file
# about to be rewritten.
proc trim::begin {cell} {
    load $cell -silent
    select top cell
    select area
    delete
    foreach key {GDS_FILE GDS_START GDS_END FIXED_BBOX device} {
        property $key {}
    }
    select clear
}

proc trim::shield_y {} {
    variable node_y
    variable gate_pitch
    return [expr {$node_y + $gate_pitch}]
}

proc trim::gate_y {track} {
    variable node_y
    variable gate_pitch
    return [expr {$node_y + ($track + 2) * $gate_pitch}]
}

# ----------------------------------------------------------------------------
# Capacitor cell
# ----------------------------------------------------------------------------
# The kit has a model of sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield but no
# layout, so it is drawn here after its m1m2 noshield siblings.
#
# C0 is the left and bottom bus with its finger, C1 the same turned by half
# a turn. Each bus joins its two layers through via1. Magic has no layer for
# CAPID, so the cell's GDS is written once, the marker is added to it, and
# the cell then points at that file as the kit's cells point at the kit's
# library.
#
# Each layer has one finger a side, 0.285 um wide at 0.23 um gaps, where the
# siblings have 0.14 um at 0.14 um. Magic's flat extraction reads 1.010 fF
# between C0 and C1, and reads the kit's 02p4x04p6 and 04p4x04p6 cells at
# 1.27 and 1.30 times their models, so the drawn cell stands for 0.783 fF
# against the model's 0.7833 fF. The siblings' pitch read 1.58 fF here.
# tests/test_trim_unit.py repeats the comparison.

# One terminal's shapes (PART side), or its bus column alone (column)
proc trim::vpp_shapes {part rotate} {
    set s 1.8
    set shapes {
        m1 {0    0     0.27 1.80}
        m2 {0    0     0.27 1.39}
    }
    set vias {0.005 0.035  0.005 0.355  0.005 0.675  0.005 0.995}
    if {$part eq "side"} {
        lappend shapes \
            m1 {0     0     1.39 0.27}  m1 {1.015 0.27  1.30 1.39} \
            m2 {0     0     1.80 0.27}  m2 {0.27  1.015 1.39 1.30}
        lappend vias 0.355 0.005  0.675 0.005  0.995 0.005
    }
    foreach {x y} $vias {
        lappend shapes via1 [list $x $y [expr {$x + 0.26}] [expr {$y + 0.26}]]
    }

    set result {}
    foreach {layer box} $shapes {
        lassign $box x0 y0 x1 y1
        if {$rotate} {
            lassign [list [expr {$s - $x1}] [expr {$s - $y1}] \
                [expr {$s - $x0}] [expr {$s - $y0}]] x0 y0 x1 y1
        }
        lappend result [list $layer $x0 $y0 $x1 $y1]
    }
    return $result
}

proc trim::vpp_side {rotate} {
    foreach shape [trim::vpp_shapes side $rotate] { rect {*}$shape }
}

# Adds a CAPID box to structure CELL of a GDS file and returns the offsets
# that GDS_START and GDS_END take: from after the structure's name to after
# its ENDSTR. The database unit comes from the cell's largest x, which is
# its full width.
proc trim::add_capid {path cell size inset} {
    set handle [open $path rb]
    set data [read $handle]
    close $handle

    set position 0
    set start -1
    set finish -1
    set xmax 0
    while {$position + 4 <= [string length $data]} {
        binary scan $data @${position}Sucu length type
        if {$length < 4} { break }
        set body [string range $data [expr {$position + 4}] \
            [expr {$position + $length - 1}]]
        switch $type {
            6 {
                if {[string trimright $body "\0"] eq $cell} {
                    set start [expr {$position + $length}]
                }
            }
            16 {
                if {$start >= 0 && $finish < 0} {
                    binary scan $body I* values
                    foreach {x y} $values { if {$x > $xmax} { set xmax $x } }
                }
            }
            7 {
                if {$start >= 0 && $finish < 0} { set finish $position }
            }
        }
        incr position $length
    }
    if {$start < 0 || $finish < 0} {
        error "structure $cell not found in $path"
    }

    set scale [expr {$xmax / $size}]
    set lo [expr {round($inset * $scale)}]
    set hi [expr {round(($size - $inset) * $scale)}]
    set marker [binary format S10I10S2 \
        [list 4 0x0800 6 0x0D02 82 6 0x0E02 64 44 0x1003] \
        [list $lo $lo $hi $lo $hi $hi $lo $hi $lo $lo] [list 4 0x1100]]

    set handle [open $path wb]
    puts -nonewline $handle [string range $data 0 [expr {$finish - 1}]]
    puts -nonewline $handle $marker
    puts -nonewline $handle [string range $data $finish end]
    close $handle
    return [list $start [expr {$finish + 4 + [string length $marker]}]]
}

# Draws the cell, writes FOLDER/CELL.gds with its CAPID marker and leaves
# the cell loaded. FOLDER must still hold that file when the layout is
# written.
proc draw_vpp_1p8 {{folder .}} {
    set cell $trim::cap_cell
    set path [file normalize [file join $folder $cell.gds]]

    trim::begin $cell
    trim::vpp_side 0
    trim::vpp_side 1
    rect pwell 0.84 0.84 0.96 0.96

    # Ports
    trim::pin C0  m2    0.05 0.50 0.22 0.60 1
    trim::pin C1  m2    1.58 1.20 1.75 1.30 2
    trim::pin SUB pwell 0.84 0.84 0.96 0.96 3
    property device primitive

    # CAPID marker
    gds write $path
    lassign [trim::add_capid $path $cell 1.8 0.17] start finish
    property GDS_FILE  $path
    property GDS_START $start
    property GDS_END   $finish
}

# ----------------------------------------------------------------------------
# Unit cell
# ----------------------------------------------------------------------------

# A unit's node column faces its neighbour's vss column (cap d's C0) and its
# p or q column (cap c's C1), which give the node most of its coupling to p
# or q. A filler, and the alley beside a row's inner unit, carry the same two
# columns as wiring, so that every unit node has the same surroundings. The
# shapes are in unit coordinates.
proc trim::edge_shapes {} {
    variable cap_x
    variable cap_d_y
    variable cap_c_y
    variable cap_size
    variable rail_width
    variable node_y

    set shapes {}
    foreach {y rotate} [list $cap_d_y 0 $cap_c_y 1] {
        foreach shape [trim::vpp_shapes column $rotate] {
            lassign $shape layer x0 y0 x1 y1
            if {$rotate} {
                lassign [list [expr {$cap_size - $x1}] [expr {$cap_size - $x0}]] x0 x1
            }
            lappend shapes [list $layer [expr {$cap_x + $x0}] [expr {$y + $y0}] \
                [expr {$cap_x + $x1}] [expr {$y + $y1}]]
        }
    }

    # vss column to the rail, p or q column to the node track
    set top [expr {$cap_c_y + $cap_size}]
    lappend shapes \
        [list m1 $cap_x [expr {$rail_width / 2 - 0.01}] [expr {$cap_x + 0.27}] \
            [expr {$cap_d_y + 0.10}]] \
        [list m2 $cap_x [expr {$top - 0.27}] [expr {$cap_x + 0.30}] [expr {$node_y + 0.21}]] \
        [list via2 [expr {$cap_x + 0.01}] [expr {$node_y - 0.14}] \
            [expr {$cap_x + 0.29}] [expr {$node_y + 0.14}]]
    return $shapes
}

# GATE is a track number 0 to 5, or none for a filler. The cell spans x 0
# to width and y 0 to height; the vss rail is
# centred on y 0 and the vdd rail on the height, so that rows share a rail
# when flipped. The capacitors need draw_vpp_1p8 to have run.
proc draw_trim_unit {name gate} {
    namespace upvar trim width w height h rail_width rail \
        track_width track node_y node_y cap_cell cap_cell \
        cap_x cap_x cap_d_y cap_d_y cap_c_y cap_c_y cap_size size \
        switch_x x0 switch_y y0
    if {$gate ni {0 1 2 3 4 5 vdd none blank}} {
        error "draw_trim_unit: gate must be 0 to 5, vdd, none or blank"
    }

    trim::begin $name
    set tap_x [expr {$w / 2.0}]

    # Rails and taps
    rect m1 0 [expr {-$rail / 2}] $w [expr {$rail / 2}]
    rect m1 0 [expr {$h - $rail / 2}] $w [expr {$h + $rail / 2}]
    foreach {y diff contact} [list 0 psubdiff psubdiffcont \
                                  $h nsubdiff nsubdiffcont] {
        centred $diff    $tap_x $y 0.41 0.41
        centred $contact $tap_x $y 0.17 0.17
        centred li       $tap_x $y 0.17 0.33
        centred mcon     $tap_x $y 0.17 0.17
    }

    # N-well, to beyond the vdd tap
    rect nwell 0 [expr {$y0 - 0.53}] $w [expr {$h + 0.40}]

    # Tracks
    rect m3 0 [expr {$node_y - $track / 2}] $w [expr {$node_y + $track / 2}]

    # A ground track between the node track and the gate tracks keeps p and q
    # from coupling to the trim lines.
    set y [trim::shield_y]
    rect m3 0 [expr {$y - $track / 2}] $w [expr {$y + $track / 2}]
    for {set k 0} {$k < 6} {incr k} {
        set y [trim::gate_y $k]
        rect m3 0 [expr {$y - $track / 2}] $w [expr {$y + $track / 2}]
    }

    if {$gate eq "none"} {
        foreach shape [trim::edge_shapes] { rect {*}$shape }
    } elseif {$gate ne "blank"} {
        # Capacitors
        box values [um $cap_x] [um $cap_d_y] \
            [um $cap_x] [um $cap_d_y]
        getcell $cap_cell
        identify cap_d
        box values [um $cap_x] [um $cap_c_y] \
            [um $cap_x] [um $cap_c_y]
        getcell $cap_cell
        sideways
        identify cap_c
        select clear

        # Cap d's C0 to vss
        set right [expr {$cap_x + $size}]
        rect m1 $cap_x [expr {$rail / 2 - 0.01}] [expr {$cap_x + 1.25}] \
            [expr {$cap_d_y + 0.10}]

        # Unit node: both capacitors' right columns and the switch's drain
        set unit_x [expr {$right - 0.27}]
        rect m1 $unit_x [expr {$cap_d_y + $size - 0.10}] $right \
            [expr {$cap_c_y + 0.10}]
        rect m2 $unit_x [expr {$cap_d_y + $size - 0.10}] $right \
            [expr {$cap_c_y + 0.10}]
        rect m1 $unit_x [expr {$cap_c_y + $size - 0.10}] $right \
            [expr {$y0 + 0.325}]
        rect m1 [expr {$x0 + 0.105}] [expr {$y0 + 0.035}] $right \
            [expr {$y0 + 0.325}]

        # Node track to cap c's C1
        rect m2 [expr {$x0 - 0.40}] [expr {$cap_c_y + $size - 0.27}] \
            [expr {$x0 + 0.20}] [expr {$node_y + 0.21}]
        centred via2 [expr {$x0 - 0.10}] $node_y 0.28 0.28

        # Switch
        set p [sky130::sky130_fd_pr__pfet_01v8_defaults]
        dict set p w     0.42
        dict set p l     0.15
        dict set p guard 0
        dict set p topc  0
        dict set p botc  1
        box values [um [expr {$x0 - 0.545}]] [um [expr {$y0 - 0.53}]] \
            [um [expr {$x0 - 0.545}]] [um [expr {$y0 - 0.53}]]
        magic::gencell sky130::sky130_fd_pr__pfet_01v8 switch {*}$p

        # Source to vdd
        rect m1 [expr {$x0 - 0.335}] [expr {$y0 + 0.035}] \
            [expr {$x0 - 0.105}] [expr {$h - $rail / 2 + 0.01}]

        # Gate pad below the generator's contact
        rect m1 [expr {$x0 - 0.145}] [expr {$y0 - 0.90}] \
            [expr {$x0 + 0.145}] [expr {$y0 - 0.23}]

        # Gate riser to its track, or up to the vdd rail for a switch held off.
        # Every riser spans all six tracks, so that each unit node sees the
        # same length of its own gate line whatever its bit.
        set via_y [expr {$y0 - 0.74}]
        centred via1 $x0 $via_y 0.26 0.26
        set low  [expr {min([trim::gate_y 0], $via_y) - 0.19}]
        set high [expr {[trim::gate_y 5] + 0.19}]
        if {$gate eq "vdd"} {
            set high [expr {$h + 0.16}]
            via1 $x0 $h
        } else {
            centred via2 $x0 [trim::gate_y $gate] 0.28 0.28
        }
        rect m2 [expr {$x0 - 0.145}] $low [expr {$x0 + 0.145}] $high
    }

    property FIXED_BBOX [format "0 0 %d %d" [expr {round($w / 0.005)}] \
        [expr {round($h / 0.005)}]]
}
