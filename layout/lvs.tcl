# ============================================================================
# lvs.tcl    Netgen match of the own extraction to its schematic
# ============================================================================

proc setting {name default} {
    expr {[info exists ::env($name)] ? $::env($name) : $default}
}

proc devices {path} {
    set handle [open $path]
    set count  [llength [regexp -all -inline -line {^[^*.+cC \t]} [read $handle]]]
    close $handle
    return $count
}

proc fail {reason} {
    puts "LVS FAIL: $reason"
    exit 1
}

set cell      [setting LVS_CELL comparator]
set layout    [setting LVS_LAYOUT build/extracted/${cell}_own.spice]
set schematic [setting LVS_SCHEMATIC cells/${cell}.spice]
set report    [setting LVS_REPORT build/extracted/${cell}_lvs.out]
set setup     [file join $env(PDK_ROOT) sky130A libs.tech netgen sky130A_setup.tcl]

# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------
set layout_file    [readnet spice $layout]
set schematic_file [readnet spice $schematic]

# Wiring capacitance and any wire load estimate are no devices to match.
foreach file [list $layout_file $schematic_file] {
    catch {ignore class "$file c"}
}
lvs "$layout_file $cell" "$schematic_file $cell" $setup $report

# ----------------------------------------------------------------------------
# Verdict
# ----------------------------------------------------------------------------
set handle [open $report]
set text   [read $handle]
close $handle

if {![regexp {Final result: Circuits match uniquely\.} $text]} {
    if {[regexp {Final result:\s*\n?([^\n]+)} $text -> result]} { fail $result }
    fail "no final result in $report"
}
if {[regexp {Property errors were found} $text]} {
    fail "device sizes differ, see $report"
}
# Netgen counts parallel devices as one, so count the cards themselves.
set found  [devices $layout]
set wanted [devices $schematic]
if {$found != $wanted} {
    fail "$found devices in the layout, $wanted in the schematic"
}
puts "LVS PASS: $cell matches uniquely with $found devices"
