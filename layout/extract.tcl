# ============================================================================
# extract.tcl    flat transistors and kit capacitor calls, C only
# ============================================================================

proc setting {name default} {
    expr {[info exists ::env($name)] ? $::env($name) : $default}
}

drc off
crashbackups stop
set cell      [setting EXTRACT_CELL comparator]
set layout    [setting EXTRACT_LAYOUT ../layout]
set schematic [setting EXTRACT_SCHEMATIC ../../cells/$cell.spice]
addpath $layout
load $cell -silent
select top cell
expand

# ----------------------------------------------------------------------------
# Flatten all but primitives
# ----------------------------------------------------------------------------
# Without -nosubcircuit a flattened cell takes its primitives down with it.
# A flattened subcell may bring its own children up a level, so repeat until
# only primitives are left.
set flattened 1
while {$flattened} {
    set flattened 0
    foreach use [cellname list childinst $cell] {
        if {[cellname list property [instance list celldef $use] device] eq "primitive"} { continue }
        select cell $use
        flatten -nosubcircuit -doinplace
        incr flattened
    }
}
puts "[llength [cellname list childinst $cell]] primitives kept as subcells"

# ----------------------------------------------------------------------------
# Extraction
# ----------------------------------------------------------------------------
extract do local
extract no resistance
extract all
ext2spice lvs
ext2spice hierarchy on
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o ${cell}_own.spice

# ----------------------------------------------------------------------------
# Schematic's port order
# ----------------------------------------------------------------------------
# Magic writes the ports in the order they were made, so the .subckt line is
# rewritten in the schematic's order.
proc subckt {path cell} {
    set handle [open $path]
    set text   [read $handle]
    close $handle
    set pattern [format {^\.subckt\s+%s\s+([^\n]*(?:\n\+[^\n]*)*)} $cell]
    if {![regexp -nocase -line -- $pattern $text line ports]} {
        puts "EXTRACT FAIL: no .subckt $cell in $path"
        exit 1
    }
    list $text $line [string map {+ " "} $ports]
}

lassign [subckt $schematic $cell] - - wanted
lassign [subckt ${cell}_own.spice $cell] text line found
if {[lsort [string tolower $found]] ne [lsort [string tolower $wanted]]} {
    puts "EXTRACT FAIL: the layout's ports are $found, the schematic's $wanted"
    exit 1
}
set ordered {}
foreach port $wanted {
    lappend ordered [lindex $found [lsearch -exact -nocase $found $port]]
}
set handle [open ${cell}_own.spice w]
puts -nonewline $handle [string map [list $line ".subckt $cell [join $ordered]"] $text]
close $handle
quit -noprompt
