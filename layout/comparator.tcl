# ============================================================================
# comparator.tcl    layout of the comparator, its trim bank and latch
# ============================================================================
# Run from build/layout:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         ../../layout/comparator.tcl
# Devices come from the kit's generator, one subcell each with its own guard
# ring. Rows of devices alternate with routing channels: metal2 stubs rise
# from the devices to metal3 tracks, and metal4 risers join the tracks of a
# net across channels.

drc off
crashbackups stop
snap internal

source [file join [file dirname [info script]] trim_unit.tcl]

# ----------------------------------------------------------------------------
# Device kinds
# ----------------------------------------------------------------------------
# Offsets measured on the generator's cells (botc 0, viagb 100), in um from
# the centre of the fixed bounding box: strip centre, gate via column, gate
# pad half width, gate pad from the diffusion's top, diffusion bottom above
# the ring's bottom centre line, ring half height less W / 2, ring half width
# with its well.

set kinds {
    n  {model sky130_fd_pr__nfet_01v8     strip 0.22  gate 0.60 pad 0.145
        padlo 0.16  padhi 0.39  dbot 0.475 hy 0.630 fbx 0.79  half 1.055
        rail vss}
    p  {model sky130_fd_pr__pfet_01v8     strip 0.22  gate 0.60 pad 0.145
        padlo 0.205 padhi 0.435 dbot 0.475 hy 0.655 fbx 0.79  half 1.055
        rail vdd}
    nv {model sky130_fd_pr__nfet_03v3_nvt strip 0.395 gate 0.85 pad 0.23
        padlo 0.16  padhi 0.39  dbot 0.655 hy 0.810 fbx 1.065 half 1.39
        rail vss}
}

proc kind {k key} {
    global kinds
    return [dict get [dict get $kinds $k] $key]
}

# ----------------------------------------------------------------------------
# Rows of the core
# ----------------------------------------------------------------------------
# Each device: name kind w l x flip source drain gate. flip mirrors it about
# its own centre, so the source sits right and the gate via left of centre
# becomes right. Rows are listed bottom to top.

set rows {
    drivers_n {
        {trim4_in  n 4    0.15 -10.5 0 vss trim4_b    trim4}
        {trim4_bn  n 4    0.15  -8.4 0 vss trim4_buf  trim4_b}
        {trim3_in  n 2    0.15  -6.3 0 vss trim3_b    trim3}
        {trim3_bn  n 2    0.15  -4.2 0 vss trim3_buf  trim3_b}
        {trim2_in  n 1    0.15  -2.1 0 vss trim2_b    trim2}
        {trim2_bn  n 1    0.15   0.0 0 vss trim2_buf  trim2_b}
        {trim1_in  n 0.42 0.15   2.1 0 vss trim1_b    trim1}
        {trim1_bn  n 0.42 0.15   4.2 0 vss trim1_buf  trim1_b}
        {trim0_in  n 0.42 0.15   6.3 0 vss trim0_b    trim0}
        {trim0_bn  n 0.42 0.15   8.4 0 vss trim0_buf  trim0_b}
        {search_n  n 0.42 0.15  10.5 0 vss search_b   trim_search}
    }
    drivers_p {
        {trim4_ip  p 2    0.15 -10.5 0 vdd trim4_b    trim4}
        {trim4_bp  p 2    0.15  -8.4 0 vdd trim4_buf  trim4_b}
        {trim3_ip  p 1    0.15  -6.3 0 vdd trim3_b    trim3}
        {trim3_bp  p 1    0.15  -4.2 0 vdd trim3_buf  trim3_b}
        {trim2_ip  p 0.5  0.15  -2.1 0 vdd trim2_b    trim2}
        {trim2_bp  p 0.5  0.15   0.0 0 vdd trim2_buf  trim2_b}
        {trim1_ip  p 0.42 0.15   2.1 0 vdd trim1_b    trim1}
        {trim1_bp  p 0.42 0.15   4.2 0 vdd trim1_buf  trim1_b}
        {trim0_ip  p 0.42 0.15   6.3 0 vdd trim0_b    trim0}
        {trim0_bp  p 0.42 0.15   8.4 0 vdd trim0_buf  trim0_b}
        {search_p  p 0.42 0.15  10.5 0 vdd search_b   trim_search}
    }
    tail {
        {tail      n 4    0.15   0.0 0 vss tail       clk_cmp}
    }
    pair {
        {dummy_l   nv 2   0.5   -9.8 0 vss vss        vss}
        {neu_n     nv 2   0.5   -7.0 0 p   p          inn}
        {inp_a     nv 2   0.5   -4.2 0 tail p         inp}
        {inn_a     nv 2   0.5   -1.4 0 tail q         inn}
        {inn_b     nv 2   0.5    1.4 1 tail q         inn}
        {inp_b     nv 2   0.5    4.2 1 tail p         inp}
        {neu_p     nv 2   0.5    7.0 1 q   q          inp}
        {dummy_r   nv 2   0.5    9.8 1 vss vss        vss}
    }
    latch_n {
        {latn_n    n 2    0.15  -1.05 0 p   outn      outp}
        {latn_p    n 2    0.15   1.05 1 q   outp      outn}
    }
    latch_p {
        {rst_p     p 2    0.15  -3.15 0 vdd p         clk_cmp}
        {latp_n    p 2    0.15  -1.05 0 vdd outn      outp}
        {latp_p    p 2    0.15   1.05 1 vdd outp      outn}
        {rst_q     p 2    0.15   3.15 1 vdd q         clk_cmp}
    }
    reset_out {
        {set_p     p 1    0.15  -3.15 0 vdd set       outn}
        {rst_outn  p 1    0.15  -1.05 0 vdd outn      clk_cmp}
        {rst_outp  p 1    0.15   1.05 1 vdd outp      clk_cmp}
        {clr_p     p 1    0.15   3.15 1 vdd clear     outp}
    }
    logic_n {
        {decb_nb   n 0.65 0.15  -5.25 0 vss dec_b     dec}
        {decb_na   n 0.65 0.15  -3.15 0 vss dec_b     set}
        {set_n     n 0.65 0.15  -1.05 0 vss set       outn}
        {clr_n     n 0.65 0.15   1.05 1 vss clear     outp}
        {dec_na    n 0.65 0.15   3.15 1 vss dec       clear}
        {dec_nb    n 0.65 0.15   5.25 1 vss dec       dec_b}
    }
    logic_p {
        {decb_pa   p 2    0.15  -3.15 0 vdd decb_mid  set}
        {decb_pb   p 2    0.15  -1.05 0 decb_mid dec_b dec}
        {dec_pb    p 2    0.15   1.05 1 dec_mid dec   dec_b}
        {dec_pa    p 2    0.15   3.15 1 vdd dec_mid   clear}
    }
}

# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------
# A pin is a stub from a device to the channel below (its source) or above
# (its drain and gate). Sources on the row's supply reach the guard ring's
# rail in metal1 instead, as do the dummies' drains and gates.

set pins {}
set locals {}
set row_index 0
foreach {row devices} $rows {
    set row_of($row) $row_index
    set devices_of($row_index) $devices
    foreach device $devices {
        lassign $device name k w l x flip source drain gate
        set side [expr {$flip ? -1 : 1}]
        set rail [kind $k rail]
        foreach {terminal net} [list source $source drain $drain gate $gate] {
            if {$net eq $rail || ($net eq "vss" && $k ne "p")} {
                lappend locals [list $row_index $name $terminal]
                continue
            }
            switch $terminal {
                source { set column [expr {$x - $side * [kind $k strip]}]; set channel $row_index }
                drain  { set column [expr {$x + $side * [kind $k strip]}]; set channel [expr {$row_index + 1}] }
                gate   { set column [expr {$x - $side * [kind $k gate]}];  set channel [expr {$row_index + 1}] }
            }
            set group [expr {$terminal eq "source" ? "above" : "below"}]
            lappend pins [list $net $channel $group $column $row_index $name $terminal]
        }
    }
    incr row_index
}
set row_count $row_index

# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------

set pitch_track 0.7
set core_half   11.6
set vdd_strap   [list [expr {$core_half + 0.5}] [expr {$core_half + 1.1}]]
set vss_strap   [list [expr {$core_half + 1.5}] [expr {$core_half + 2.1}]]
set cint_left   [expr {-[lindex $vss_strap 1] - 4.38}]
set cint_right  [lindex $vss_strap 1]
set cint_spine  2.19
set spine_p     [expr {$cint_left + $cint_spine}]
set spine_q     [expr {$cint_right + 4.38 - $cint_spine}]

# The integration capacitors join the channel above the reset devices.
set cint_channel [expr {$row_of(latch_p) + 1}]
lappend pins [list p $cint_channel below $spine_p -1 cint_p c1]
lappend pins [list q $cint_channel below $spine_q -1 cint_q c1]

# ----------------------------------------------------------------------------
# Trim banks
# ----------------------------------------------------------------------------
# Three rows of twelve units a side, P left of the axis and Q right of it,
# mirrored unit for unit. Each row lists the gate track of its units from the
# axis outward (track k holds bit 4 - k), F for the units that only one
# side has (P's three always-on units, Q's search unit), O for P's unit held
# off, whose place on Q is a filler, and E for a filler. A filler has the
# tracks and the rails, and the vss and p or q columns that a unit would show
# the unit beside it, but no devices. At the outer end of a row it faces no
# unit and is left without the columns. Track 5 holds search_b on Q and vss
# on P, so that the always-on units are drawn as every other unit.

set bank_rows {
    {0 1 0 2 0 F 0 3 0 1 0 E}
    {1 0 2 0 1 4 1 0 2 0 1 F}
    {0 1 0 2 0 F 0 3 0 1 0 O}
}
# The banks' risers come down in the alley between them, so that none passes
# over a unit, whose floating node would couple to it.
set bank_gap    14.0
set bank_top    -2.4
set bank_height [expr {[llength $bank_rows] * $trim::height}]
set bank_base   [expr {$bank_top - $bank_height}]
set bank_half   [expr {$bank_gap / 2.0 + 12 * $trim::width}]

# Rows alternate upside down so that neighbours share a rail: vss at the
# bottom of rows 0 and 2, vdd where rows 0 and 1 and rows 1 and 2 meet.
proc bank_y {row y} {
    global bank_base
    set bottom [expr {$bank_base + $row * $trim::height}]
    if {$row % 2} { return [expr {$bottom + $trim::height - $y}] }
    return [expr {$bottom + $y}]
}

set bank_nets {
    p {node p gate0 trim4_b   gate1 trim3_b   gate2 trim2_b   gate3 trim1_b   gate4 trim0_b}
    q {node q gate0 trim4_buf gate1 trim3_buf gate2 trim2_buf gate3 trim1_buf gate4 trim0_buf
       gate5 search_b}
}

set bank_places  {}
set bank_side    [dict create]
set bank_track_y [dict create]
foreach {side nets} $bank_nets {
    foreach {track net} $nets {
        dict set bank_side $net [expr {$side eq "p" ? -1 : 1}]
        for {set row 0} {$row < [llength $bank_rows]} {incr row} {
            if {$track eq "node"} {
                set y [bank_y $row $trim::node_y]
            } else {
                set y [bank_y $row [trim::gate_y [string range $track 4 end]]]
            }
            dict lappend bank_places $net [list [expr {-1 - $row}] bank]
            dict lappend bank_track_y $net $y
        }
    }
}

# ----------------------------------------------------------------------------
# Risers
# ----------------------------------------------------------------------------
# A net with tracks in more than one channel, or in both halves of one, gets
# a metal4 riser. Risers share a column where their channels do not overlap.

foreach pin $pins {
    lassign $pin net channel group column
    dict lappend places $net [list $channel $group]
    dict lappend columns_of $net $column
}
foreach {net extra} $bank_places {
    foreach place $extra { dict lappend places $net $place }
}

set risers {}
dict for {net list} $places {
    set list [lsort -unique $list]
    if {[llength $list] < 2} { continue }
    set channels [lmap place $list { lindex $place 0 }]
    set low  [tcl::mathfunc::min {*}$channels]
    set high [tcl::mathfunc::max {*}$channels]
    lappend risers [list $net $low $high]
}

proc riser_side {net} {
    global bank_side
    if {[dict exists $bank_side $net]} { return [dict get $bank_side $net] }
    return 0
}

# The two nets of a pair (p and q, outp and outn and so on) get mirrored
# risers and mirrored tracks, so that each carries the same wiring.
set pairs {p q outp outn set clear inp inn dec dec_b}
set partner [dict create]
foreach {a b} $pairs { dict set partner $a $b; dict set partner $b $a }
set riser_pairs [concat $pairs {trim4_b trim4_buf trim3_b trim3_buf trim2_b trim2_buf
    trim1_b trim1_buf trim0_b trim0_buf}]
set riser_partner [dict create]
foreach {a b} $riser_pairs { dict set riser_partner $a $b; dict set riser_partner $b $a }

proc column_free {x low high} {
    global taken
    foreach used $taken {
        lassign $used ux ulow uhigh
        if {abs($ux - $x) < 0.01 && !($high < $ulow || $low > $uhigh)} { return 0 }
    }
    return 1
}

proc centroid {net} {
    global columns_of
    if {![dict exists $columns_of $net]} { return 0.0 }
    set cs [dict get $columns_of $net]
    return [expr {[tcl::mathop::+ {*}$cs] / [llength $cs]}]
}

set taken {}
set riser_x [dict create]
foreach riser $risers { dict set riser_span [lindex $riser 0] [lrange $riser 1 2] }

# p and q come down next to the axis between ground risers, so that no trim
# line runs beside them: a trim line's driver lets p's fall kick it, and the
# kick returns to p by the state of its bit.
set shield_x {-2.1 -0.7 0.7 2.1}
set shield_span [list [expr {-[llength $bank_rows]}] 2]
foreach x $shield_x { lappend taken [list $x {*}$shield_span] }
foreach {net x} {p -1.4 q 1.4} {
    lappend taken [list $x {*}[dict get $riser_span $net]]
    dict set riser_x $net [list $x]
}
foreach riser [lsort -decreasing -command {apply {{a b} {
        expr {([lindex $a 2] - [lindex $a 1]) - ([lindex $b 2] - [lindex $b 1])}}}} $risers] {
    lassign $riser net low high
    if {[dict exists $riser_x $net]} { continue }
    set mate ""
    if {[dict exists $riser_partner $net] && [dict exists $riser_span [dict get $riser_partner $net]]} {
        set mate [dict get $riser_partner $net]
        lassign [dict get $riser_span $mate] mate_low mate_high
    }
    set wanted [centroid $net]
    set side [riser_side $net]

    # A net of its own rises on the axis, or else on two mirrored columns,
    # so that it crosses both nets of every pair alike.
    if {$mate eq "" && $side == 0} {
        set best ""
        for {set k 0} {$k <= 16} {incr k} {
            set x [expr {$k * $pitch_track}]
            if {[column_free $x $low $high] && [column_free [expr {-$x}] $low $high]} {
                set best $x
                break
            }
        }
        if {$best eq ""} { error "no column for the riser of $net" }
        set columns [lsort -unique -real [list $best [expr {-$best}]]]
        foreach x $columns { lappend taken [list $x $low $high] }
        dict set riser_x $net $columns
        continue
    }

    set best ""
    for {set k -16} {$k <= 16} {incr k} {
        set x [expr {$k * $pitch_track}]
        if {$side < 0 && ($x > -2.5 || $x < -$bank_gap / 2.0 + 0.4)} { continue }
        if {$side > 0 && ($x < 2.5 || $x > $bank_gap / 2.0 - 0.4)} { continue }
        if {$mate ne "" && abs($x) < 0.01} { continue }
        if {![column_free $x $low $high]} { continue }
        if {$mate ne "" && ![column_free [expr {-$x}] $mate_low $mate_high]} { continue }
        if {$best eq "" || abs($x - $wanted) < abs($best - $wanted)} { set best $x }
    }
    if {$best eq ""} { error "no column for the riser of $net" }
    lappend taken [list $best $low $high]
    dict set riser_x $net [list $best]
    if {$mate ne ""} {
        lappend taken [list [expr {-$best}] $mate_low $mate_high]
        dict set riser_x $mate [list [expr {-$best}]]
    }
}

# ----------------------------------------------------------------------------
# Tracks
# ----------------------------------------------------------------------------
# Left-edge assignment in each half of each channel. Stubs from the row below
# end on the lower half, stubs from the row above on the upper, so that stubs
# of different nets never overlap. A pair's tracks span the mirror of each
# other and share a slot where they do not meet at the axis.

set spans [dict create]
foreach pin $pins {
    lassign $pin net channel group column
    dict lappend spans [list $channel $group $net] $column
}
dict for {key cs} $spans {
    set net [lindex $key 2]
    if {[dict exists $riser_x $net]} { lappend cs {*}[dict get $riser_x $net] }
    set low  [expr {[tcl::mathfunc::min {*}$cs] - 0.3}]
    set high [expr {[tcl::mathfunc::max {*}$cs] + 0.3}]
    if {$high - $low < 1.0} { set high [expr {$low + 1.0}] }
    dict set spans $key [list $low $high]
}
dict for {key span} $spans {
    lassign $key channel group net
    if {![dict exists $partner $net]} { continue }
    set other [list $channel $group [dict get $partner $net]]
    if {![dict exists $spans $other]} { continue }
    lassign $span low high
    lassign [dict get $spans $other] other_low other_high
    set low  [expr {min($low, -$other_high)}]
    set high [expr {max($high, -$other_low)}]
    if {$low < 0.2 && $high > -0.2} {
        set high [expr {max($high, -$low)}]
        set low  [expr {-$high}]
    }
    dict set spans $key [list $low $high]
    dict set spans $other [list [expr {-$high}] [expr {-$low}]]
}

proc fits {slot low high} {
    foreach interval $slot {
        lassign $interval a b
        if {!($low > $b + 0.4 || $high < $a - 0.4)} { return 0 }
    }
    return 1
}

# Pairs whose tracks cross the axis take slots on either side of the pairs
# that share one, so that p and q each have the same neighbours.
proc pack {items} {
    set slots {}
    set result {}
    foreach item $items {
        set members [lrange $item 0 end]
        set slot -1
        for {set i 0} {$i < [llength $slots]} {incr i} {
            set ok 1
            foreach member $members {
                if {![fits [lindex $slots $i] {*}[lrange $member 1 2]]} { set ok 0 }
            }
            if {$ok} { set slot $i; break }
        }
        if {$slot < 0} { set slot [llength $slots]; lappend slots {} }
        foreach member $members {
            lassign $member name a b
            lset slots $slot [concat [lindex $slots $slot] [list [list $a $b]]]
            lappend result $name $slot
        }
    }
    return [list [llength $slots] $result]
}

set track_of [dict create]
set tracks_in [dict create]
foreach channel [lsort -integer -unique [lmap key [dict keys $spans] { lindex $key 0 }]] {
    set base 0
    foreach group {below above} {
        set singles {}
        set shared {}
        set crossing {}
        set done {}
        set items {}
        dict for {key span} $spans {
            lassign $key c g net
            if {$c == $channel && $g eq $group} { lappend items [list $net {*}$span] }
        }
        foreach item [lsort -real -index 1 $items] {
            lassign $item net low high
            if {$net in $done} { continue }
            lappend done $net
            set mate ""
            if {[dict exists $partner $net]} { set mate [dict get $partner $net] }
            if {$mate eq "" || ![dict exists $spans [list $channel $group $mate]]} {
                lappend singles [list $item]
                continue
            }
            lappend done $mate
            set other [list $mate {*}[dict get $spans [list $channel $group $mate]]]
            if {$high < -0.2 || $low > 0.2} {
                lappend shared [list $item $other]
            } else {
                lappend crossing [list $item $other]
            }
        }
        # Where pairs cross the axis, each single with a riser gets a second
        # track above them, mirroring the first.
        set copied {}
        if {[llength $crossing]} {
            foreach single $singles {
                set net [lindex $single 0 0]
                if {[dict exists $riser_x $net]} { lappend copied $single }
            }
        }
        set others {}
        foreach single $singles { if {$single ni $copied} { lappend others $single } }
        lassign [pack $others] count result
        foreach {name slot} $result { dict set track_of [list $channel $group $name] [list [expr {$base + $slot}]] }
        incr base $count
        lassign [pack $copied] copies copy_slots
        foreach {name slot} $copy_slots { dict set track_of [list $channel $group $name] [list [expr {$base + $slot}]] }
        incr base $copies
        set inner [llength $crossing]
        set index 0
        foreach pair $crossing {
            dict set track_of [list $channel $group [lindex $pair 0 0]] [list [expr {$base + $index}]]
            incr index
        }
        lassign [pack $shared] count result
        foreach {name slot} $result {
            dict set track_of [list $channel $group $name] [list [expr {$base + $inner + $slot}]]
        }
        set index 0
        foreach pair $crossing {
            dict set track_of [list $channel $group [lindex $pair 1 0]] \
                [list [expr {$base + 2 * $inner + $count - 1 - $index}]]
            incr index
        }
        incr base [expr {2 * $inner + $count}]
        foreach {name slot} $copy_slots {
            set key [list $channel $group $name]
            dict set track_of $key [list {*}[dict get $track_of $key] [expr {$base + $copies - 1 - $slot}]]
        }
        incr base $copies
    }
    dict set tracks_in $channel $base
}

# ----------------------------------------------------------------------------
# Heights
# ----------------------------------------------------------------------------

proc device_top {k w} { return [expr {2 * ($w / 2.0 + [kind $k hy]) + 0.085 + 0.18}] }

set y 0.0
for {set r 0} {$r <= $row_count} {incr r} {
    set count 0
    if {[dict exists $tracks_in $r]} { set count [dict get $tracks_in $r] }
    set height [expr {max(1.6, $count * $pitch_track + 0.6)}]
    set channel_bottom($r) $y
    set y [expr {$y + $height}]
    if {$r == $row_count} { break }
    set base_y($r) [expr {$y + 0.265}]
    set top 0.0
    foreach device $devices_of($r) {
        lassign $device name k w
        set top [expr {max($top, [device_top $k $w])}]
    }
    set y [expr {$base_y($r) + $top}]
}
set core_top $y

# The track that a stub ends on: the lowest of a net's copies for stubs from
# below, the highest for stubs from above.
proc track_ys {channel group net} {
    global track_of channel_bottom pitch_track
    set ys {}
    foreach slot [dict get $track_of [list $channel $group $net]] {
        lappend ys [expr {$channel_bottom($channel) + 0.3 + ($slot + 0.5) * $pitch_track}]
    }
    return $ys
}

proc track_y {channel group net} {
    set ys [track_ys $channel $group $net]
    if {$group eq "below"} { return [lindex $ys 0] }
    return [lindex $ys end]
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

draw_vpp_1p8
foreach gate {0 1 2 3 4 5 vdd none blank} { draw_trim_unit trim_unit_$gate $gate }

load comparator -silent
box values 0 0 0 0

proc place {name k w l x base flip} {
    set p [sky130::[kind $k model]_defaults]
    dict set p w $w
    dict set p l $l
    dict set p botc 0
    dict set p viagb 100
    set x0 [um [expr {$x - [kind $k fbx]}]]
    box values $x0 [um $base] $x0 [um $base]
    magic::gencell sky130::[kind $k model] $name {*}$p
    if {$flip} {
        select cell $name
        sideways
    }
    select clear
}

for {set r 0} {$r < $row_count} {incr r} {
    foreach device $devices_of($r) {
        lassign $device name k w l x flip
        place $name $k $w $l $x $base_y($r) $flip
    }
}

# ----------------------------------------------------------------------------
# Device terminals
# ----------------------------------------------------------------------------

proc geometry {r name} {
    global devices_of base_y
    foreach device $devices_of($r) {
        lassign $device n k w l x flip
        if {$n ne $name} { continue }
        set centre [expr {$base_y($r) + $w / 2.0 + [kind $k hy]}]
        set bottom [expr {$base_y($r) + [kind $k dbot]}]
        set top    [expr {$bottom + $w}]
        return [list $k $x [expr {$flip ? -1 : 1}] $bottom $top]
    }
    error "no device $name"
}

proc terminal_column {k x side terminal} {
    switch $terminal {
        source { return [expr {$x - $side * [kind $k strip]}] }
        drain  { return [expr {$x + $side * [kind $k strip]}] }
        gate   { return [expr {$x - $side * [kind $k gate]}] }
    }
}

# gate pad out to the via column
proc gate_arm {k x side top column} {
    set pad [kind $k pad]
    rect m1 [expr {$x + $side * $pad}] [expr {$top + [kind $k padlo]}] \
        [expr {$column - $side * 0.16}] [expr {$top + [kind $k padhi]}]
    return [expr {$top + ([kind $k padlo] + [kind $k padhi]) / 2.0}]
}

foreach item $locals {
    lassign $item r name terminal
    lassign [geometry $r $name] k x side bottom top
    set column [terminal_column $k $x $side $terminal]
    set rail $base_y($r)
    if {$terminal eq "gate"} {
        gate_arm $k $x $side $top $column
        rect m1 [expr {$column - 0.07}] $rail [expr {$column + 0.07}] \
            [expr {$top + [kind $k padhi]}]
    } else {
        rect m1 [expr {$column - 0.115}] $rail [expr {$column + 0.115}] [expr {$bottom + 0.05}]
    }
}

foreach pin $pins {
    lassign $pin net channel group column r name terminal
    if {$r < 0} { continue }
    lassign [geometry $r $name] k x side bottom top
    set target [track_y $channel $group $net]
    switch $terminal {
        source { set from [expr {$bottom + 0.16}]; via1 $column $from }
        drain  { set from [expr {$top - 0.16}];    via1 $column $from }
        gate   { set from [gate_arm $k $x $side $top $column]; via1 $column $from }
    }
    rect m2 [expr {$column - 0.14}] $from [expr {$column + 0.14}] $target
    via2 $column $target
}

# ----------------------------------------------------------------------------
# Tracks and risers
# ----------------------------------------------------------------------------

dict for {key span} $spans {
    lassign $key channel group net
    lassign $span low high
    foreach y [track_ys $channel $group $net] {
        rect m3 $low [expr {$y - 0.17}] $high [expr {$y + 0.17}]
        if {[dict exists $riser_x $net]} {
            foreach x [dict get $riser_x $net] { via3 $x $y }
        }
    }
}

dict for {net ys} $bank_track_y {
    set edge [expr {[dict get $bank_side $net] * $bank_gap / 2.0}]
    foreach y $ys {
        foreach x [dict get $riser_x $net] {
            rect m3 [expr {$x - [dict get $bank_side $net] * 0.2}] [expr {$y - 0.17}] $edge [expr {$y + 0.17}]
            via3 $x $y
        }
    }
}

foreach x $shield_x {
    set sign [expr {$x < 0 ? -1 : 1}]
    set ys {}
    for {set row 0} {$row < [llength $bank_rows]} {incr row} {
        set y [bank_y $row [trim::shield_y]]
        rect m3 [expr {$x - $sign * 0.2}] [expr {$y - 0.17}] [expr {$sign * $bank_gap / 2.0}] [expr {$y + 0.17}]
        via3 $x $y
        lappend ys $y
    }
    rect m4 [expr {$x - 0.17}] [expr {[tcl::mathfunc::min {*}$ys] - 0.165}] \
        [expr {$x + 0.17}] $channel_bottom(3)
}

dict for {net columns} $riser_x {
    set ys {}
    dict for {key span} $spans {
        lassign $key channel group n
        if {$n eq $net} { lappend ys {*}[track_ys $channel $group $net] }
    }
    if {[dict exists $bank_track_y $net]} { lappend ys {*}[dict get $bank_track_y $net] }
    foreach x $columns {
        rect m4 [expr {$x - 0.17}] [expr {[tcl::mathfunc::min {*}$ys] - 0.165}] \
            [expr {$x + 0.17}] [expr {[tcl::mathfunc::max {*}$ys] + 0.165}]
    }
}

# ----------------------------------------------------------------------------
# Supplies
# ----------------------------------------------------------------------------
# Each row's guard rings share a metal1 rail on their bottom side. Ground
# rails run out to the outer metal1 straps, under the inner metal2 straps
# that collect the supply rails through via1.

set strap_bottom 0.0
foreach sign {-1 1} {
    lassign $vdd_strap a b
    rect m2 [expr {$sign * $a}] $strap_bottom [expr {$sign * $b}] $core_top
    lassign $vss_strap a b
    rect m1 [expr {$sign * $a}] $strap_bottom [expr {$sign * $b}] $core_top
}

for {set r 0} {$r < $row_count} {incr r} {
    set k [lindex [lindex $devices_of($r) 0] 1]
    set y $base_y($r)
    if {[kind $k rail] eq "vdd"} {
        set reach [expr {[lindex $vdd_strap 1]}]
        rect m1 [expr {-$reach}] [expr {$y - 0.115}] $reach [expr {$y + 0.115}]
        foreach sign {-1 1} {
            via1 [expr {$sign * ([lindex $vdd_strap 0] + 0.3)}] $y
        }
    } else {
        set reach [lindex $vss_strap 1]
        rect m1 [expr {-$reach}] [expr {$y - 0.115}] $reach [expr {$y + 0.115}]
    }
}

# ----------------------------------------------------------------------------
# Integration capacitors
# ----------------------------------------------------------------------------
# Eleven kit cells a side, abutted into a column whose metal1 frames (vss)
# touch the outer strap and whose metal2 spines (p or q) join under a metal3
# strip. The right column is the left one mirrored.

set cint_count  11
set cint_height 4.59
set cint_bottom [expr {[track_y $cint_channel below p] - $cint_count * $cint_height / 2.0}]
set cint_top    [expr {$cint_bottom + $cint_count * $cint_height}]

for {set i 0} {$i < $cint_count} {incr i} {
    set y [expr {$cint_bottom + $i * $cint_height}]
    foreach {side x0} [list p $cint_left q $cint_right] {
        box values [um $x0] [um $y] [um $x0] [um $y]
        getcell sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield
        if {$side eq "q"} { sideways }
        select clear
    }
    foreach spine [list $spine_p $spine_q] { via2 $spine [expr {$y + 2.295}] }
}
foreach spine [list $spine_p $spine_q] {
    rect m3 [expr {$spine - 0.15}] $cint_bottom [expr {$spine + 0.15}] $cint_top
}

# ----------------------------------------------------------------------------
# Trim bank placement
# ----------------------------------------------------------------------------
# Magic flips a cell about
# the middle of its bounding box, which for a unit lies 0.08 um above the
# middle of its frame, so a flipped row is moved back.

set flip_shift [expr {-2 * (($trim::height + 0.40 - $trim::rail_width / 2) / 2.0 - $trim::height / 2.0)}]
for {set row 0} {$row < [llength $bank_rows]} {incr row} {
    set y [expr {$bank_base + $row * $trim::height}]
    set slot 0
    foreach gate [lindex $bank_rows $row] {
        foreach side {p q} {
            if {$gate eq "E" || ($gate eq "O" && $side eq "q")} {
                set cell trim_unit_none
            } elseif {$gate eq "O"} {
                set cell trim_unit_vdd
            } elseif {$gate ne "F"} {
                set cell trim_unit_$gate
            } elseif {$side eq "p" || $row == 0} {
                set cell trim_unit_5
            } else {
                set cell trim_unit_none
            }
            if {$cell eq "trim_unit_none" && $slot == 11} {
                set cell trim_unit_blank
            }
            if {$side eq "p"} {
                set x [expr {-$bank_gap / 2.0 - ($slot + 1) * $trim::width}]
            } else {
                set x [expr {$bank_gap / 2.0 + $slot * $trim::width}]
            }
            box values [um $x] [um $y] [um $x] [um $y]
            getcell $cell
            if {$side eq "q"} { sideways }
            if {$row % 2} {
                upsidedown
                move s [um [expr {-$flip_shift}]]
            }
            select clear
        }
        incr slot
    }
}

# The inner unit of each row faces the alley, which carries the columns that
# a unit further in would show it, and a stub of the row's vss rail.
set half [expr {$trim::rail_width / 2.0}]
set alley_shapes [concat [trim::edge_shapes] \
    [list [list m1 0 [expr {-$half}] [expr {$trim::cap_x + 0.27}] $half]]]
for {set row 0} {$row < [llength $bank_rows]} {incr row} {
    foreach sign {-1 1} {
        foreach shape $alley_shapes {
            lassign $shape layer x0 y0 x1 y1
            rect $layer [expr {$sign * ($bank_gap / 2.0 - $x0)}] [bank_y $row $y0] \
                [expr {$sign * ($bank_gap / 2.0 - $x1)}] [bank_y $row $y1]
        }
    }
}

# ----------------------------------------------------------------------------
# Bank supplies
# ----------------------------------------------------------------------------
# The rows' rails run out to straps beyond the outer units, and two buses
# between the bank and the drivers join those straps to the core's.

set bank_vdd [list [expr {$bank_half + 0.5}] [expr {$bank_half + 1.1}]]
set bank_vss [list [expr {$bank_half + 1.5}] [expr {$bank_half + 2.1}]]
set bus_vss  {-1.0 -0.5}
set bus_vdd  {-1.8 -1.3}

for {set row 0} {$row <= [llength $bank_rows]} {incr row} {
    set y [expr {$bank_base + $row * $trim::height}]
    set half [expr {$trim::rail_width / 2.0}]
    foreach sign {-1 1} {
        set inner [expr {$sign * ($bank_half - 0.01)}]
        if {$row % 2} {
            rect m1 $inner [expr {$y - $half}] [expr {$sign * [lindex $bank_vdd 1]}] [expr {$y + $half}]
            via1 [expr {$sign * ([lindex $bank_vdd 0] + 0.3)}] $y
        } else {
            rect m1 $inner [expr {$y - $half}] [expr {$sign * [lindex $bank_vss 1]}] [expr {$y + $half}]
        }
    }
}
foreach sign {-1 1} {
    lassign $bank_vdd a b
    rect m2 [expr {$sign * $a}] [expr {$bank_base - 0.3}] [expr {$sign * $b}] [lindex $bus_vdd 1]
    lassign $bank_vss a b
    rect m1 [expr {$sign * $a}] [expr {$bank_base - 0.3}] [expr {$sign * $b}] [lindex $bus_vss 1]
    lassign $vdd_strap a b
    rect m2 [expr {$sign * $a}] [lindex $bus_vdd 0] [expr {$sign * $b}] $strap_bottom
    lassign $vss_strap a b
    rect m1 [expr {$sign * $a}] [lindex $bus_vss 0] [expr {$sign * $b}] $strap_bottom
}
# The ground track of every row, and P's track 5, run out over the supply
# strap to the ground strap.
for {set row 0} {$row < [llength $bank_rows]} {incr row} {
    set ties [list -1 [bank_y $row [trim::shield_y]] 1 [bank_y $row [trim::shield_y]] \
        -1 [bank_y $row [trim::gate_y 5]]]
    foreach {sign y} $ties {
        set x [expr {$sign * ([lindex $bank_vss 0] + 0.3)}]
        rect m3 [expr {$x + $sign * 0.2}] [expr {$y - 0.17}] [expr {$sign * ($bank_half - 0.1)}] [expr {$y + 0.17}]
        via2 $x $y
        via1 $x $y
    }
}

rect m2 [expr {-[lindex $bank_vdd 1]}] [lindex $bus_vdd 0] [lindex $bank_vdd 1] [lindex $bus_vdd 1]
rect m1 [expr {-[lindex $bank_vss 1]}] [lindex $bus_vss 0] [lindex $bank_vss 1] [lindex $bus_vss 1]

# ----------------------------------------------------------------------------
# Labels
# ----------------------------------------------------------------------------

set ports {inp inn clk_cmp trim4 trim3 trim2 trim1 trim0 trim_search dec dec_b vdd vss}
set probes {p q outp outn set clear tail}

proc first_track {net} {
    global spans
    dict for {key span} $spans {
        lassign $key channel group n
        if {$n eq $net} {
            lassign $span low high
            return [list [expr {$low + 0.06}] [track_y $channel $group $net]]
        }
    }
    error "no track for $net"
}

set index 1
foreach net $ports {
    switch $net {
        vdd { set x [expr {-[lindex $vdd_strap 1] + 0.1}]; set y [expr {$core_top - 0.3}]; set layer m2 }
        vss { set x [expr {-[lindex $vss_strap 1] + 0.1}]; set y [expr {$core_top - 0.3}]; set layer m1 }
        default { lassign [first_track $net] x y; set layer m3 }
    }
    box values [um [expr {$x - 0.05}]] [um [expr {$y - 0.05}]] [um [expr {$x + 0.05}]] [um [expr {$y + 0.05}]]
    label $net FreeSans 0.1um 0 0 0 c $layer
    port make $index
    incr index
}
foreach net $probes {
    lassign [first_track $net] x y
    box values [um [expr {$x - 0.05}]] [um [expr {$y - 0.05}]] [um [expr {$x + 0.05}]] [um [expr {$y + 0.05}]]
    label $net FreeSans 0.1um 0 0 0 c m3
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
writeall force
gds write comparator.gds
quit -noprompt
