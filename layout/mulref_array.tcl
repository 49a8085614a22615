# =============================================================================
# mulref_array.tcl  -  common-centroid PMOS unit array, drawn in Magic
# =============================================================================

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

# DAC grid, upper half, row 0 at the top. The lower half is the point mirror
# about the array centre. Bit 0 has a single unit, so its mirror slot is a
# dummy (x). f is the fixed group dfix, s a spare dummy.
set dac_upper {
    {5 f 4 5 f 3 5 2 f 5 4 s}
    {f 5 3 f 5 4 2 5 f 4 5 f}
    {4 f 5 f 3 5 4 f 5 f 1 5}
    {5 f 4 5 f 3 0 f 5 4 f 5}
}

# Output grid, row 0 at the top. Unit 0 of the four outputs is the cross-quad
# at the centre, unit 1 the next ring, units 2 and 3 the outer columns. Units
# 1 to 3 of output k take their gate from vbp_sk, every other unit from vbp_t.
set output_rows {
    {u3_3 vbp_t u3_1 u2_1 vbp_t u0_2}
    {u2_3 rep   u0_0 u1_0 rep   u1_2}
    {u1_3 rep   u2_0 u3_0 rep   u2_2}
    {u0_3 vbp_t u1_1 u0_1 vbp_t u3_2}
}

# ----------------------------------------------------------------------------
# Dimensions (um)
# ----------------------------------------------------------------------------

set dac_w        0.5
set dac_l        4.0
set out_w        1.0
set out_l        8.0
set dac_pitch    5.2
set out_pitch    [expr {2 * $dac_pitch}]
set slots        16

set track_pitch  0.5
set track_width  0.24
set row_gap      0.26
set tap_gap      0.5
set tap_height   0.5
set trunk_pitch  0.6
set trunk_width  0.3

# Channel tracks below each row and gate lines above it. An output row
# carries a vdd shield between every two groups of nets, see shielded_order.
set channel_tracks(dac)  6
set channel_tracks(out)  9
set gate_lines(dac)      2
set gate_lines(out)      9

# Trunks from the array outwards. On the left vbp_dac runs between two vdd
# trunks and dfix sits in the middle of the DAC drains. On a slow supply
# ramp any capacitance from vbp_dac to a drain, or from dfix to vdd, carries
# displacement current into the fixed units.
#
# On the right vbp_t and rep come first, then the drains and the gate line
# of each output, with a vdd trunk after every group. A gate line gets vdd
# on both sides even against its own drains, because charge that a switched
# drain puts on vbp_sK drains off through 600 kOhm and slows the switched
# output.
set dac_trunks   {vdd vbp_dac vdd d0 d1 d2 dfix d3 d4 d5 vdd}
set out_trunks   {vbp_t rep vdd
                  u0_0 u0_1 u0_2 u0_3 vdd vbp_s0 vdd
                  u1_0 u1_1 u1_2 u1_3 vdd vbp_s1 vdd
                  u2_0 u2_1 u2_2 u2_3 vdd vbp_s2 vdd
                  u3_0 u3_1 u3_2 u3_3 vdd vbp_s3 vdd}

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.105}] [expr {$y - 0.15}] [expr {$x + 0.105}] [expr {$y + 0.15}]
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
    rect m3 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc place {cell x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
}

# Geometry of one generated unit about its origin: diffusion centre,
# contact column x, gate contact y and poly bottom.
proc unit_geometry {w l} {
    set centre -0.095
    dict create \
        contact_in    [expr {$l / 2 + 0.06}] \
        contact_out   [expr {$l / 2 + 0.32}] \
        contact_low   [expr {$centre - $w / 2 + 0.07}] \
        contact_high  [expr {$centre + $w / 2 - 0.07}] \
        gate_y        [expr {$centre + $w / 2 + 0.22}] \
        poly_bottom   [expr {$centre - $w / 2 - 0.18}]
}

# ----------------------------------------------------------------------------
# Unit cells
# ----------------------------------------------------------------------------

set common {nf 1 topc 1 botc 0 viasrc 0 viadrn 0}
set cell(dac)       [magic::gencell_makecell sg13g2::sg13_lv_pmos w $dac_w l $dac_l {*}$common viagate 100]
set cell(dac_bare)  [magic::gencell_makecell sg13g2::sg13_lv_pmos w $dac_w l $dac_l {*}$common viagate 0]
set cell(out_bare)  [magic::gencell_makecell sg13g2::sg13_lv_pmos w $out_w l $out_l {*}$common viagate 0]
set geometry(dac)   [unit_geometry $dac_w $dac_l]
set geometry(out)   [unit_geometry $out_w $out_l]

cellname create mulref_array
load mulref_array
snap internal

# ----------------------------------------------------------------------------
# Row list
# ----------------------------------------------------------------------------

# Each row is {kind gates drains}, gates and drains listed slot by slot
# across the full width. A dummy has its gate on vdd.
proc dac_drain {code} {
    switch -- $code {
        f       {return dfix}
        s       {return vdd}
        x       {return vdd}
        default {return d$code}
    }
}

set dac_lower {}
set mirrored [lreverse $dac_upper]
foreach row $mirrored {
    set codes {}
    foreach code [lreverse $row] {
        lappend codes [expr {$code eq "0" ? "x" : $code}]
    }
    lappend dac_lower $codes
}

proc dac_row {codes} {
    set drains {vdd vdd}
    set gates  {vdd vdd}
    foreach code $codes {
        lappend drains [dac_drain $code]
        lappend gates  [expr {$code in {s x} ? "vdd" : "vbp_dac"}]
    }
    lappend drains vdd vdd
    lappend gates  vdd vdd
    return [list dac $gates $drains]
}

proc out_gate {net} {
    if {$net eq "vdd"} {return vdd}
    if {[regexp {^u(\d)_([1-3])$} $net -> output]} {return vbp_s$output}
    return vbp_t
}

proc out_row {units} {
    set drains [list vdd {*}$units vdd]
    set gates {}
    foreach net $drains {lappend gates [out_gate $net]}
    return [list out $gates $drains]
}

set dummy_row [list dac [lrepeat $slots vdd] [lrepeat $slots vdd]]
set rows [list $dummy_row]
foreach codes $dac_upper {lappend rows [dac_row $codes]}
foreach units $output_rows {lappend rows [out_row $units]}
foreach codes $dac_lower {lappend rows [dac_row $codes]}
lappend rows $dummy_row

# ----------------------------------------------------------------------------
# Track order
# ----------------------------------------------------------------------------

# The output whose ratio switch moves a net, or steady for vbp_t and rep.
# Unit 0's drain belongs to its output too, because it follows the kick on
# that output's cascode gate (about 50 mV for 0.3 us at the slow corner).
proc owner {net} {
    if {[regexp {^u(\d)_\d$} $net -> output]} {return $output}
    if {[regexp {^vbp_s(\d)$} $net -> output]} {return $output}
    return steady
}

# Channel or gate-line order of an output row, starting from the units. The
# nets are grouped by owner and every group is preceded by a vdd shield, so
# no net faces another group's net on the same layer. The group that starts
# furthest right goes nearest the units, because every track runs right to
# its trunk and a stub then crosses few tracks of other groups.
proc shielded_order {nets positions} {
    foreach net $nets x $positions {
        if {$net eq "vdd"} continue
        if {![info exists start($net)]} {set start($net) $x}
    }
    foreach net [array names start] {
        set group [owner $net]
        if {![info exists first($group)] || $start($net) < $first($group)} {
            set first($group) $start($net)
        }
        lappend members($group) [list $start($net) $net]
    }

    set ranked {}
    foreach group [array names first] {lappend ranked [list $first($group) $group]}
    set order {}
    foreach item [lsort -real -decreasing -index 0 $ranked] {
        lappend order vdd
        foreach member [lsort -real -decreasing -index 0 $members([lindex $item 1])] {
            lappend order [lindex $member 1]
        }
    }
    return $order
}

# ----------------------------------------------------------------------------
# Row heights
# ----------------------------------------------------------------------------

proc track_y {kind index} {
    global geometry track_pitch track_width
    return [expr {[dict get $geometry($kind) poly_bottom] - 0.3 - $track_width / 2 - $index * $track_pitch}]
}

proc channel_bottom {kind} {
    global channel_tracks track_width
    return [expr {[track_y $kind [expr {$channel_tracks($kind) - 1}]] - $track_width / 2}]
}

# Gate line 0 runs over the gate contacts, the others above it
proc gate_track_y {kind index} {
    global geometry track_pitch
    return [expr {[dict get $geometry($kind) gate_y] + $index * $track_pitch}]
}

proc row_top {kind} {
    global gate_lines
    return [expr {[gate_track_y $kind [expr {$gate_lines($kind) - 1}]] + 0.15}]
}

# An n-tap row goes between the DAC rows and the output rows, because the
# latch-up rule wants a well tie within 20 um of every p+ diffusion. The
# step across a tap row is padded to the larger of the two transitions,
# which keeps the DAC rows symmetric about the centre.
set tap_step [expr {max([row_top out] - [channel_bottom dac],
                        [row_top dac] - [channel_bottom out])
                    + 2 * $tap_gap + $tap_height}]
set row_y {}
set tap_rows {}
set previous {}
foreach row $rows {
    set kind [lindex $row 0]
    if {$previous eq ""} {
        set y 0.0
    } elseif {$kind ne $previous} {
        set above [expr {$y + [channel_bottom $previous]}]
        set y [expr {$y - $tap_step}]
        set below [expr {$y + [row_top $kind]}]
        lappend tap_rows [expr {($above + $below) / 2}]
    } else {
        set y [expr {$y + [channel_bottom $previous] - $row_gap - [row_top $kind]}]
    }
    lappend row_y $y
    set previous $kind
}

# Centre the output quad's devices on y = 0
set centre [expr {([lindex $row_y 6] + [lindex $row_y 7]) / 2 - 0.095}]
set shifted {}
foreach value $row_y {lappend shifted [expr {$value - $centre}]}
set row_y $shifted
set shifted {}
foreach value $tap_rows {lappend shifted [expr {$value - $centre}]}
set tap_rows $shifted

# ----------------------------------------------------------------------------
# Side regions
# ----------------------------------------------------------------------------

set half_width  [expr {$slots * $dac_pitch / 2}]
set tap_inner   [expr {$half_width + 0.4}]
set tap_outer   [expr {$tap_inner + 0.5}]
set well_edge   [expr {$tap_outer + 0.4}]
set trunk_start [expr {$well_edge + 0.7}]

# Trunk x positions of one side, outward from the well: signal trunks go
# into trunk_x, and the vdd shields between them are returned.
proc place_trunks {nets side sign} {
    global trunk_x trunk_start trunk_pitch
    set shields {}
    foreach net $nets index [lsearch -all $nets *] {
        set x [expr {$sign * ($trunk_start + $index * $trunk_pitch)}]
        if {$net eq "vdd"} {
            lappend shields $x
        } else {
            set trunk_x($net,$side) $x
        }
    }
    set trunk_x(vdd,$side) [lindex $shields end]
    return $shields
}

set left_shield_x [place_trunks $dac_trunks left -1]
set shield_x      [place_trunks $out_trunks right 1]

# vdd straps over the array at every output column edge
set strap_x {}
for {set column -4} {$column <= 4} {incr column} {
    lappend strap_x [expr {$column * $out_pitch}]
}
set vdd_columns [list {*}$left_shield_x {*}$strap_x {*}$shield_x]

proc trunk_reach {net side y} {
    global reach
    if {![info exists reach($net,$side)]} {
        set reach($net,$side) [list $y $y]
    } else {
        lassign $reach($net,$side) low high
        set reach($net,$side) [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
    }
}

# A track or gate line in Metal2 from its inner end out to its net's trunk
proc run_to_trunk {net side y half inner} {
    global trunk_x
    set x_trunk $trunk_x($net,$side)
    if {$side eq "left"} {
        rect m2 [expr {$x_trunk - 0.15}] [expr {$y - $half}] $inner [expr {$y + $half}]
    } else {
        rect m2 $inner [expr {$y - $half}] [expr {$x_trunk + 0.15}] [expr {$y + $half}]
    }
    via2 $x_trunk $y
    trunk_reach $net $side $y
}

# A vdd line across the full width, tied to every vdd strap and trunk
proc vdd_line {y half} {
    global trunk_x vdd_columns
    rect m2 [expr {$trunk_x(vdd,left) - 0.15}] [expr {$y - $half}] [expr {$trunk_x(vdd,right) + 0.15}] [expr {$y + $half}]
    foreach x $vdd_columns {via2 $x $y}
}

# ----------------------------------------------------------------------------
# Units, stubs and channel tracks
# ----------------------------------------------------------------------------

foreach row $rows y $row_y {
    lassign $row kind gates drains
    set shape $geometry($kind)
    set pitch [expr {$kind eq "dac" ? $dac_pitch : $out_pitch}]
    set count [llength $drains]
    set positions {}
    foreach slot [lsearch -all $drains *] {
        lappend positions [expr {($slot - ($count - 1) / 2.0) * $pitch}]
    }

    # DAC rows: vdd, then the drains in order of appearance with dfix moved
    # to the middle, away from both vdd lines. vbp_dac runs on the gate
    # contacts with a vdd line above it, which keeps it off the drain tracks
    # of the row above. Output rows: shielded groups, and vdd on the gate
    # contacts.
    if {$kind eq "dac"} {
        set others {}
        foreach net $drains {
            if {$net ni [list vdd dfix {*}$others]} {lappend others $net}
        }
        set middle [expr {[llength $others] / 2}]
        set tracks [list vdd {*}[lrange $others 0 [expr {$middle - 1}]]]
        if {"dfix" in $drains} {lappend tracks dfix}
        lappend tracks {*}[lrange $others $middle end]
        set stack [expr {"vbp_dac" in $gates ? {vbp_dac vdd} : {}}]
    } else {
        set tracks [shielded_order $drains $positions]
        set stack  [list {*}[shielded_order $gates $positions] vdd]
    }
    if {[llength $tracks] > $channel_tracks($kind)} {error "row needs [llength $tracks] tracks"}
    if {[llength $stack] > $gate_lines($kind)} {error "row needs [llength $stack] gate lines"}

    array unset span_low
    array unset span_high
    array unset gate_low
    array unset gate_high
    foreach net $drains gate $gates x $positions {
        set left_in    [expr {$x - [dict get $shape contact_in]}]
        set left_out   [expr {$x - [dict get $shape contact_out]}]
        set right_in   [expr {$x + [dict get $shape contact_in]}]
        set right_out  [expr {$x + [dict get $shape contact_out]}]
        set low        [expr {$y + [dict get $shape contact_low]}]
        set high       [expr {$y + [dict get $shape contact_high]}]
        set gate_y     [expr {$y + [dict get $shape gate_y]}]

        set gate_index [lsearch -exact $stack $gate]
        if {$gate eq "vdd"} {
            place $cell(${kind}_bare) $x $y

            # Drain, gate and source joined over the top
            rect m1 $left_out $low $left_in [expr {$gate_y + 0.08}]
            rect m1 $right_in $low $right_out [expr {$gate_y + 0.08}]
            rect m1 $left_out [expr {$gate_y - 0.08}] $right_out [expr {$gate_y + 0.08}]
        } elseif {$gate_index == 0} {
            place $cell($kind) $x $y
        } else {
            place $cell(${kind}_bare) $x $y

            # Gate stub up to its own line
            set line_y [expr {$y + [gate_track_y $kind $gate_index]}]
            rect m1 [expr {$x - 0.105}] [expr {$gate_y - 0.08}] [expr {$x + 0.105}] $line_y
            via1 $x $line_y
        }
        if {$gate ne "vdd"} {
            if {![info exists gate_low($gate)]} {set gate_low($gate) $x}
            set gate_high($gate) $x
        }

        # Source to vdd, drain to its own track
        set vdd_y [expr {$y + [track_y $kind 0]}]
        rect m1 $right_in [expr {$vdd_y - 0.15}] $right_out $high
        via1 [expr {($right_in + $right_out) / 2}] $vdd_y
        if {$gate ne "vdd"} {
            set net_y [expr {$y + [track_y $kind [lsearch -exact $tracks $net]]}]
            rect m1 $left_out [expr {$net_y - 0.15}] $left_in $high
            set stub_x [expr {($left_in + $left_out) / 2}]
            via1 $stub_x $net_y
            if {![info exists span_low($net)]} {set span_low($net) $stub_x}
            set span_high($net) $stub_x
        }
    }

    # Tracks out to the trunks: DAC nets to the left, output nets to the right
    set half [expr {$track_width / 2}]
    set vdd_y [expr {$y + [track_y $kind 0]}]
    via1 [expr {-($tap_inner + $tap_outer) / 2}] $vdd_y
    via1 [expr {($tap_inner + $tap_outer) / 2}] $vdd_y
    foreach net $tracks index [lsearch -all $tracks *] {
        set net_y [expr {$y + [track_y $kind $index]}]
        if {$net eq "vdd"} {
            vdd_line $net_y $half
        } elseif {$kind eq "dac"} {
            run_to_trunk $net left $net_y $half [expr {$span_high($net) + 0.3}]
        } else {
            run_to_trunk $net right $net_y $half [expr {$span_low($net) - 0.3}]
        }
    }

    # Gate lines along the row, out to their trunks. Line 0 is wider and
    # spans the full width over every gate contact (vbp_dac in a DAC row,
    # vdd in an output row), the others start at their first stub.
    set edge [expr {$count / 2.0 * $pitch}]
    foreach gate $stack index [lsearch -all $stack *] {
        set line_y [expr {$y + [gate_track_y $kind $index]}]
        set half   [expr {$index == 0 ? 0.145 : $track_width / 2}]
        if {$gate eq "vdd"} {
            vdd_line $line_y $half
        } elseif {$kind eq "dac"} {
            run_to_trunk $gate left $line_y $half [expr {$index == 0 ? $edge - 0.5 : $gate_high($gate) + 0.3}]
        } else {
            run_to_trunk $gate right $line_y $half [expr {$gate_low($gate) - 0.3}]
        }
    }
}

# ----------------------------------------------------------------------------
# Well, tap ring and vdd grid
# ----------------------------------------------------------------------------

set top_y    [expr {[lindex $row_y 0] + [row_top dac] + 0.4}]
set bottom_y [expr {[lindex $row_y end] + [track_y dac 0] - 0.5}]
set tap_top    [expr {$top_y + 0.5}]
set tap_bottom [expr {$bottom_y - 0.5}]

rect nwell -$well_edge [expr {$tap_bottom - 0.4}] $well_edge [expr {$tap_top + 0.4}]
foreach side {-1 1} {
    set inner [expr {$side * $tap_inner}]
    set outer [expr {$side * $tap_outer}]
    rect nsd $inner $tap_bottom $outer $tap_top
    set middle [expr {($inner + $outer) / 2}]
    rect nsc [expr {$middle - 0.08}] [expr {$tap_bottom + 0.17}] [expr {$middle + 0.08}] [expr {$tap_top - 0.17}]
    rect m1 [expr {$middle - 0.13}] [expr {$tap_bottom + 0.12}] [expr {$middle + 0.13}] [expr {$tap_top - 0.12}]
}
foreach middle [list [expr {$tap_bottom + 0.25}] {*}$tap_rows [expr {$tap_top - 0.25}]] {
    set low [expr {$middle - 0.25}]
    set high [expr {$middle + 0.25}]
    rect nsd -$tap_outer $low $tap_outer $high
    rect nsc [expr {0.17 - $tap_outer}] [expr {$middle - 0.08}] [expr {$tap_outer - 0.17}] [expr {$middle + 0.08}]
    rect m1 [expr {0.12 - $tap_outer}] [expr {$middle - 0.13}] [expr {$tap_outer - 0.12}] [expr {$middle + 0.13}]
}

# Straps and vdd trunks, tied to every vdd line on the way
set strap_low  [expr {[lindex $row_y end] + [track_y dac 0] - 0.2}]
set strap_high [expr {[lindex $row_y 0] + [track_y dac 0] + 0.2}]
foreach x $vdd_columns {
    rect m3 [expr {$x - 0.15}] $strap_low [expr {$x + 0.15}] $strap_high
}

# ----------------------------------------------------------------------------
# Trunks and port labels
# ----------------------------------------------------------------------------

# The DAC trunks all span the same rows. Each output trunk ends at its own
# rows, because a kick on vbc moves the unit-0 drains by a few mV and any
# capacitance on them turns that into current in the other outputs.
set low  {}
set high {}
foreach key [array names reach *,left] {
    lappend low  [lindex $reach($key) 0]
    lappend high [lindex $reach($key) 1]
}
foreach key [array names reach *,left] {
    set trunk_low($key)  [expr {[tcl::mathfunc::min {*}$low] - 0.3}]
    set trunk_high($key) [expr {[tcl::mathfunc::max {*}$high] + 0.3}]
}
set top {}
foreach key [array names reach *,right] {
    set trunk_low($key)  [expr {[lindex $reach($key) 0] - 0.3}]
    set trunk_high($key) [expr {[lindex $reach($key) 1] + 0.3}]
    lappend top $trunk_high($key)
}

# A port with no unit still gets a short trunk for its label
foreach key [array names trunk_x *,right] {
    if {[info exists reach($key)] || $key eq "vdd,right"} continue
    set trunk_high($key) [tcl::mathfunc::max {*}$top]
    set trunk_low($key)  [expr {$trunk_high($key) - 0.6}]
}
foreach key [array names trunk_low] {
    set x $trunk_x($key)
    rect m3 [expr {$x - $trunk_width / 2}] $trunk_low($key) [expr {$x + $trunk_width / 2}] $trunk_high($key)
}

set ports {vdd vbp_dac vbp_t dfix d0 d1 d2 d3 d4 d5 rep
           u0_0 u0_1 u0_2 u0_3 u1_0 u1_1 u1_2 u1_3
           u2_0 u2_1 u2_2 u2_3 u3_0 u3_1 u3_2 u3_3
           vbp_s0 vbp_s1 vbp_s2 vbp_s3}
set order 1
foreach net $ports {
    if {$net eq "vdd"} {
        set x $trunk_x(vdd,left)
        set y [expr {$strap_high - 0.1}]
    } else {
        set side [expr {[info exists trunk_x($net,left)] ? "left" : "right"}]
        set x $trunk_x($net,$side)
        set y [expr {$trunk_high($net,$side) - 0.15}]
    }
    box values ${x}um ${y}um ${x}um ${y}um
    label $net c m3
    port make $order
    incr order
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
gds write mulref_array
quit -noprompt
