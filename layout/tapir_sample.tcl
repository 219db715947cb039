# ==============================================================================
# tapir_sample.tcl : drawn LSB and MSB sampling halves
# ==============================================================================

# Each half is four device rows from the kit's fet generator. Every row has
# a gate channel on one side and a source-drain channel on the other, with
# one Metal3 track a net. Devices reach their tracks by Metal2 stubs, and a
# net that spans channels rises on Metal4 at a column of its own, so stubs
# and risers never cross a wire of another net on their own layer. The MIM
# capacitors sit above on Metal5 and TopMetal1.

set half_width   51.6
set track_pitch  0.6
set riser_pitch  0.7

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] magic_common.tcl]

proc vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc hwire {layer y x1 x2 {width 0.2}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# pin centres of a generated fet, read back from its saved view
proc pins {cell} {
    load $cell
    save $cell
    set result [dict create]
    set handle [open $cell.mag]
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^rlabel \S+ (-?\d+) (-?\d+) \S+ \S+ \S+ (\S+)$} $line -> x y name]} {
            dict set result $name [list [expr {$x / 200.0}] [expr {$y / 200.0}]]
        }
    }
    close $handle
    return $result
}

# one generated cell for each kind, size and gate side
proc fet {kind w l gate_side} {
    global fets
    set key $kind/$w/$l/$gate_side
    if {![dict exists $fets $key]} {
        set top [expr {$gate_side > 0 ? 1 : 0}]
        set device [expr {$kind eq "n" ? "sg13g2::sg13_lv_nmos" : "sg13g2::sg13_lv_pmos"}]
        set cell [magic::gencell_makecell $device w $w l $l topc $top botc [expr {1 - $top}] \
            viasrc 0 viadrn 0]
        dict set fets $key [list $cell [pins $cell]]
    }
    return [dict get $fets $key]
}

# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

# Entry forms: {n|p NAME W L D G S WELL}, {tp NET}, {tn NET}, {at X}, {gap G}.
# Places the row along x and returns its devices as dicts.
proc place_row {entries} {
    set cursor 0.8
    set devices {}
    foreach entry $entries {
        set kind [lindex $entry 0]
        switch -- $kind {
            at  { set cursor [expr {max($cursor, [lindex $entry 1] - 0.6)}]; continue }
            gap { set cursor [expr {$cursor + [lindex $entry 1]}]; continue }
        }
        if {$kind eq "tp" || $kind eq "tn"} {
            set half 0.4
            set device [dict create kind $kind net [lindex $entry 1] well [lindex $entry 1] l 0 w 0.6]
        } else {
            lassign $entry kind name w l d g s well
            set half [expr {$l / 2.0 + 0.5}]
            set device [dict create kind $kind name $name w $w l $l d $d g $g s $s well $well]
        }
        set x [expr {$cursor + $half}]
        dict set device x $x
        dict set device half $half
        lappend devices $device
        set cursor [expr {$x + $half}]
    }
    return $devices
}

# Reach of a row from its gate level towards its sources and drains.
proc row_reach {devices dir} {
    set reach 0.82
    foreach device $devices {
        if {[dict get $device kind] in {tp tn}} continue
        lassign [fet [dict get $device kind] [dict get $device w] [dict get $device l] [expr {-$dir}]] cell pin
        set gy [lindex [dict get $pin G] 1]
        set dy [lindex [dict get $pin D] 1]
        set reach [expr {max($reach, abs($dy - $gy) + [dict get $device w] / 2.0)}]
    }
    return $reach
}

# Stubs of a row as {channel net x offset}, the offset taken from the gate
# level; nets in edge_nets leave on Metal2 to the top edge instead.
proc row_stubs {row devices dir edge_nets} {
    set stubs {}
    foreach device $devices {
        set kind [dict get $device kind]
        set x [dict get $device x]
        if {$kind in {tp tn}} {
            lappend stubs [list $row.sd [dict get $device net] $x [expr {$dir * 1.17}]]
            continue
        }
        set w [dict get $device w]
        lassign [fet $kind $w [dict get $device l] [expr {-$dir}]] cell pin
        set gy [lindex [dict get $pin G] 1]
        lappend stubs [list $row.g [dict get $device g] $x 0.0]
        foreach terminal {D S} net [list [dict get $device d] [dict get $device s]] {
            lassign [dict get $pin $terminal] px py
            set offset [expr {$py - $gy + $dir * ($w / 2.0 + 0.35)}]
            set channel [expr {$net in $edge_nets ? "edge" : "$row.sd"}]
            lappend stubs [list $channel $net [expr {$x + $px}] $offset]
        }
    }
    return $stubs
}

# Draws a row with its gate contacts on gate_y: devices, taps, and the
# Metal1 drops to each source and drain via.
proc draw_row {devices gate_y dir} {
    foreach device $devices {
        set kind [dict get $device kind]
        set x [dict get $device x]
        if {$kind in {tp tn}} {
            set cy [expr {$gate_y + $dir * 0.52}]
            square [expr {$kind eq "tp" ? "psd" : "nsd"}] $x $cy 0.3
            square [expr {$kind eq "tp" ? "psc" : "nsc"}] $x $cy 0.2
            set vy [expr {$cy + $dir * 0.65}]
            vwire metal1 $x $cy [expr {$vy + $dir * 0.15}] 0.21
            via1 $x $vy
            continue
        }
        set w [dict get $device w]
        lassign [fet $kind $w [dict get $device l] [expr {-$dir}]] cell pin
        set yc [expr {$gate_y - [lindex [dict get $pin G] 1]}]
        place $cell $x $yc
        foreach terminal {D S} {
            lassign [dict get $pin $terminal] px py
            set px [expr {$x + $px}]
            set py [expr {$yc + $py}]
            set vy [expr {$py + $dir * ($w / 2.0 + 0.35)}]
            vwire metal1 $px $py [expr {$vy + $dir * 0.15}] 0.21
            via1 $px $vy
        }
    }
}

# Nwell over each run of P devices and n-taps on one well net.
proc draw_wells {devices gate_y dir reach} {
    set runs {}
    set current {}
    foreach device $devices {
        set kind [dict get $device kind]
        set well [expr {$kind in {p tn} ? [dict get $device well] : ""}]
        if {$current ne {} && [lindex $current 0] eq $well} {
            lset current 2 [expr {[dict get $device x] + [dict get $device half]}]
            continue
        }
        if {$current ne {} && [lindex $current 0] ne ""} { lappend runs $current }
        set current [list $well [expr {[dict get $device x] - [dict get $device half]}] \
            [expr {[dict get $device x] + [dict get $device half]}]]
    }
    if {$current ne {} && [lindex $current 0] ne ""} { lappend runs $current }
    foreach run $runs {
        lassign $run well x1 x2
        rect nwell [expr {$x1 - 0.2}] [expr {$gate_y - $dir * 0.35}] \
            [expr {$x2 + 0.2}] [expr {$gate_y + $dir * ($reach + 0.4)}]
    }
}

# ------------------------------------------------------------------------------
# Channels and risers
# ------------------------------------------------------------------------------

# Ends of a track over its vias, at least 0.8 um long for the Metal3 area
# rule.
proc span {xs} {
    set left [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
    set right [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
    set short [expr {max(0.0, 0.8 - ($right - $left)) / 2.0}]
    return [list [expr {$left - $short}] [expr {$right + $short}]]
}

# Level index of each net in one channel. Nets whose spans (stubs, risers
# and a west port) stay 0.4 um apart share a level, first fit from the west.
proc channel_slots {stubs channel columns west} {
    set spans [dict create]
    foreach stub $stubs {
        lassign $stub name net x
        if {$name ne $channel} continue
        dict lappend spans $net $x
    }
    set order {}
    dict for {net xs} $spans {
        if {[dict exists $columns $net]} { lappend xs {*}[dict get $columns $net] }
        if {[dict exists $west $net] && [dict get $west $net] eq $channel} { lappend xs -0.15 }
        lappend order [list $net {*}[span $xs]]
    }
    set ends {}
    set slots [dict create]
    foreach span [lsort -real -index 1 $order] {
        lassign $span net left right
        set slot 0
        while {$slot < [llength $ends] && [lindex $ends $slot] + 0.4 > $left} { incr slot }
        if {$slot == [llength $ends]} { lappend ends $right } else { lset ends $slot $right }
        dict set slots $net $slot
    }
    return [list [llength $ends] $slots]
}

# Columns for the Metal4 risers: fixed ones first, then the nets of first,
# then the rest from the most compact, each at the free column nearest the
# mean of its stubs, so that the boosted lines get short tracks.
proc riser_columns {stubs fixed first width pitch} {
    set columns $fixed
    set taken {}
    dict for {net xs} $fixed { lappend taken {*}$xs }
    set channels [dict create]
    set xs [dict create]
    foreach stub $stubs {
        lassign $stub channel net x
        if {$channel eq "edge"} continue
        dict lappend xs $net $x
        if {![dict exists $channels $net] || $channel ni [dict get $channels $net]} {
            dict lappend channels $net $channel
        }
    }
    set rest {}
    dict for {net list} $channels {
        if {[dict exists $fixed $net] || [llength $list] < 2 || $net in $first} continue
        set spread [expr {[tcl::mathfunc::max {*}[dict get $xs $net]] - [tcl::mathfunc::min {*}[dict get $xs $net]]}]
        lappend rest [list $net $spread]
    }
    set order $first
    foreach item [lsort -real -index 1 $rest] { lappend order [lindex $item 0] }
    foreach net $order {
        if {![dict exists $xs $net] || [dict exists $fixed $net]} continue
        set want [expr {[tcl::mathop::+ {*}[dict get $xs $net]] / [llength [dict get $xs $net]]}]
        set best {}
        for {set x 0.6} {$x < $width - 0.5} {set x [expr {$x + 0.1}]} {
            set free 1
            foreach other $taken {
                if {abs($other - $x) < $pitch - 0.01} { set free 0; break }
            }
            if {$free && ($best eq {} || abs($x - $want) < abs($best - $want))} { set best $x }
        }
        if {$best eq {}} { error "no free riser column for $net" }
        dict set columns $net [list $best]
        lappend taken $best
    }
    return $columns
}

# Tracks, stubs and risers; landings are {net x y} ends of a riser.
proc draw_wiring {stubs levels columns landings} {
    dict for {channel table} $levels {
        dict for {net y} $table {
            set xs {}
            foreach stub $stubs {
                lassign $stub name stub_net x stub_y
                if {$name ne $channel || $stub_net ne $net} continue
                lappend xs $x
                set dir [expr {$y > $stub_y ? 1 : -1}]
                vwire metal2 $x [expr {$stub_y - $dir * 0.15}] [expr {$y + $dir * 0.15}] 0.2
                via2 $x $y
            }
            if {[dict exists $columns $net]} {
                foreach x [dict get $columns $net] {
                    lappend xs $x
                    via3 $x $y
                }
            }
            lassign [span $xs] left right
            hwire metal3 $y $left $right
        }
    }
    dict for {net xs} $columns {
        foreach x $xs {
            set ys {}
            dict for {channel table} $levels {
                if {[dict exists $table $net]} { lappend ys [dict get $table $net] }
            }
            foreach landing $landings {
                lassign $landing landing_net lx ly
                if {$landing_net eq $net && abs($lx - $x) < 0.01} { lappend ys $ly }
            }
            if {[llength $ys] < 2} { error "riser of $net at $x joins nothing" }
            vwire metal4 $x [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] \
                [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
        }
    }
}

# ------------------------------------------------------------------------------
# MIM capacitors
# ------------------------------------------------------------------------------

# Offsets along each side; n s e w give where a tab leaves the plate.
proc side_point {cx cy dir position distance} {
    switch -- $dir {
        n { return [list $position [expr {$cy + $distance}]] }
        s { return [list $position [expr {$cy - $distance}]] }
        e { return [list [expr {$cx + $distance}] $position] }
        w { return [list [expr {$cx - $distance}] $position] }
    }
}

# Draws one cap_cmim and returns its two landings on Metal4. The size is a
# side or a {width length} pair. The bottom plate leaves on a Metal5 tab, the
# top plate on TopMetal1 to a Metal5 pad. Via4 stays 0.81 um from every MIM
# edge.
proc mim {size cx cy bottom bottom_dir bottom_at top top_dir top_at} {
    global caps
    lassign $size width length
    if {$length eq ""} { set length $width }
    place [dict get $caps $size] $cx $cy
    set reach [dict create n $length s $length e $width w $width]
    set landings {}

    # The generator's contact on a MIM under 1.54 um leaves no room for a
    # Vmim cut inside its 0.36 um border, so a wider contact is painted over it.
    if {min($width, $length) < 1.54} {
        square mimcc $cx $cy 0.57
    }

    if {$bottom ne "-"} {
        set plate [expr {[dict get $reach $bottom_dir] / 2.0 + 0.6}]
        lassign [side_point $cx $cy $bottom_dir $bottom_at [expr {$plate - 0.1}]] x1 y1
        lassign [side_point $cx $cy $bottom_dir $bottom_at [expr {$plate + 0.9}]] x2 y2
        lassign [side_point $cx $cy $bottom_dir $bottom_at [expr {$plate + 0.6}]] bx by
        if {$bottom_dir in {n s}} {
            rect metal5 [expr {$x1 - 0.4}] $y1 [expr {$x2 + 0.4}] $y2
        } else {
            rect metal5 $x1 [expr {$y1 - 0.4}] $x2 [expr {$y2 + 0.4}]
        }
        via4 $bx $by
        lappend landings [list $bottom $bx $by]
    }

    # TopMetal1 covers the whole contact, since a narrower strip would leave
    # a piece under the 1.64 um width rule on the small caps
    set side [dict get $reach $top_dir]
    set plate [expr {$side / 2.0 + 0.6}]
    lassign [side_point $cx $cy $top_dir $top_at [expr {-$side / 2.0}]] x1 y1
    lassign [side_point $cx $cy $top_dir $top_at [expr {$plate + 0.85}]] vx vy
    lassign [side_point $cx $cy $top_dir $top_at [expr {$plate + 1.67}]] x2 y2
    lassign [side_point $cx $cy $top_dir $top_at [expr {$plate + 0.45}]] x3 y3
    lassign [side_point $cx $cy $top_dir $top_at [expr {$plate + 2.15}]] x4 y4
    lassign [side_point $cx $cy $top_dir $top_at [expr {$plate + 1.85}]] tx ty
    if {$top_dir in {n s}} {
        rect metal6 [expr {$x1 - 0.82}] $y1 [expr {$x2 + 0.82}] $y2
        rect metal5 [expr {$x3 - 0.4}] $y3 [expr {$x4 + 0.4}] $y4
    } else {
        rect metal6 $x1 [expr {$y1 - 0.82}] $x2 [expr {$y2 + 0.82}]
        rect metal5 $x3 [expr {$y3 - 0.4}] $x4 [expr {$y4 + 0.4}]
    }
    square via5 $vx $vy 0.31
    via4 $tx $ty
    lappend landings [list $top $tx $ty]
    return $landings
}

# ------------------------------------------------------------------------------
# Half
# ------------------------------------------------------------------------------

proc port_number {net} {
    global port_order
    set index [lsearch -exact $port_order $net]
    if {$index < 0} { error "$net is no port" }
    return [expr {$index + 1}]
}

# Rows from the bottom: N1 and P1 face each other across their gate
# channels, P1 and P2 share the middle, and N2 holds the switches under the
# top edge, where the bit lines leave on Metal2. Returns what the wiring
# needs once the capacitors have given their landings.
proc draw_rows {cell rows edge_nets ports fixed first west min_top} {
    global track_pitch riser_pitch half_width port_order
    set port_order $ports

    # row order and the side its sources and drains face
    set plan {n1 -1 p1 1 p2 -1 n2 1}
    set devices [dict create]
    set reach [dict create]
    set relative {}
    foreach {row dir} $plan {
        dict set devices $row [place_row [dict get $rows $row]]
        dict set reach $row [row_reach [dict get $devices $row] $dir]
        lappend relative {*}[row_stubs $row [dict get $devices $row] $dir $edge_nets]
    }
    set columns [riser_columns $relative $fixed $first $half_width $riser_pitch]
    set slots [dict create]
    foreach {row dir} $plan {
        foreach side {g sd} {
            dict set slots $row.$side [channel_slots $relative $row.$side $columns $west]
        }
    }

    # gate levels, stacking the channels upwards
    set y 0.6
    set gate [dict create]
    set first [dict create]
    foreach {row dir} $plan {
        set near [expr {[dict get $reach $row] + 0.95}]
        set count_g [lindex [dict get $slots $row.g] 0]
        set count_sd [lindex [dict get $slots $row.sd] 0]
        if {$dir < 0} {
            dict set first $row.sd [expr {$y + ($count_sd - 1) * $track_pitch}]
            set gy [expr {$y + ($count_sd - 1) * $track_pitch + $near}]
            dict set first $row.g [expr {$gy + 0.75}]
            set y [expr {$gy + 0.75 + $count_g * $track_pitch}]
        } else {
            dict set first $row.g [expr {$y + ($count_g - 1) * $track_pitch}]
            set gy [expr {$y + ($count_g - 1) * $track_pitch + 0.75}]
            dict set first $row.sd [expr {$gy + $near}]
            set y [expr {$gy + $near + $count_sd * $track_pitch}]
        }
        dict set gate $row $gy
        set y [expr {$y + 0.5}]
    }
    set top_y [expr {max($y + 0.3, $min_top)}]

    # absolute levels and stubs
    set levels [dict create]
    foreach {row dir} $plan {
        foreach side {g sd} step [list [expr {-$dir * $track_pitch}] [expr {$dir * $track_pitch}]] {
            set table [dict create]
            dict for {net slot} [lindex [dict get $slots $row.$side] 1] {
                dict set table $net [expr {[dict get $first $row.$side] + $slot * $step}]
            }
            dict set levels $row.$side $table
        }
    }
    set stubs {}
    foreach stub $relative {
        lassign $stub channel net x offset
        set row [expr {$channel eq "edge" ? "n2" : [lindex [split $channel .] 0]}]
        lappend stubs [list $channel $net $x [expr {[dict get $gate $row] + $offset}]]
    }

    load $cell
    box values 0 0 0 0
    foreach {row dir} $plan {
        draw_row [dict get $devices $row] [dict get $gate $row] $dir
        draw_wells [dict get $devices $row] [dict get $gate $row] $dir [dict get $reach $row]
    }
    puts "$cell: gate levels $gate, top $top_y"
    dict for {channel table} $levels { puts "  $channel [dict size $table] nets" }
    return [dict create stubs $stubs levels $levels top $top_y columns $columns west $west]
}

# Wiring and ports. West ports run their track to the west edge, a port on
# "-" is an unconnected pin, and edge nets end on the top edge.
proc finish_half {state landings} {
    set stubs [dict get $state stubs]
    set levels [dict get $state levels]
    set top_y [dict get $state top]
    set columns [dict get $state columns]
    draw_wiring $stubs $levels $columns $landings
    foreach stub $stubs {
        lassign $stub channel net x y
        if {$channel ne "edge"} continue
        vwire metal2 $x [expr {$y - 0.15}] $top_y 0.2
        tag $net metal2 $x [expr {$top_y - 0.1}] [port_number $net]
    }
    dict for {net channel} [dict get $state west] {
        if {$channel eq "-"} {
            hwire metal3 [expr {$top_y - 0.4}] 0.0 1.0
            tag $net metal3 0.2 [expr {$top_y - 0.4}] [port_number $net]
            continue
        }
        set y [dict get $levels $channel $net]
        set xs {}
        foreach stub $stubs {
            if {[lindex $stub 0] eq $channel && [lindex $stub 1] eq $net} { lappend xs [lindex $stub 2] }
        }
        if {[dict exists $columns $net]} { lappend xs {*}[dict get $columns $net] }
        hwire metal3 $y 0.0 [expr {[tcl::mathfunc::min {*}$xs] + 0.15}]
        tag $net metal3 0.2 $y [port_number $net]
    }
}

# ------------------------------------------------------------------------------
# LSB half
# ------------------------------------------------------------------------------

set fets [dict create]
set caps [dict create]

# Rows west to east. n2 holds the six switches at the 7 um bit-line pitch,
# and the y reset with its generator at the west end, under the riser of y,
# so that the main gate line stays more than 5 um from y.
# The slow inverter that lets the reset gates float sits right beside its
# load at the west end of p1 and n1, under the vss plate of the decoupling,
# because a few fF of wiring on slow_b delay the release past the first
# driver step. slow_b gets its own riser there.
set lsb_rows [dict create]
dict set lsb_rows n2 {
    {tn vdd}
    {p xrpy 6 0.25 y rp_gate vcm vdd}
    {gap 0.6}
    {tp vss}
    {n xry 2 0.13 y gate_top vcm -}
    {n xcascode_t 1 0.3 gate_top hold reset_on -}
    {n xkick_t 0.3 0.13 top_pass reset_on top_bottom -}
    {n xdrop 2 0.13 top_bottom lift_b vss -}
    {n xrp_cas 1 0.13 rp_gate boost_rail rp_mid -}
    {n xrp_dn 1 0.13 rp_mid lift vss -}
    {tp vss}
    {at 14.0} {n xs4 4.8 0.13 b4 gate vin -}
    {n xinput_n 0.5 0.13 vin c2 bottom -}
    {n xfollow 0.3 0.13 pass_gate gate bottom -}
    {at 21.0} {n xs3 2.4 0.13 b3 gate vin -}
    {n xkick 0.3 0.13 pass_gate boost_on bottom -}
    {n xcascode 1 0.13 gate boost_rail boost_on -}
    {at 28.0} {n xs2 1.2 0.13 b2 gate vin -}
    {n xcollapse 0.3 0.13 bottom c3 vss -}
    {n xclamp 4 0.13 bottom clamp vss -}
    {at 35.0} {n xs1 0.6 0.13 b1 gate vin -}
    {tp vss}
    {at 42.0} {n xs0 0.3 0.13 b0 gate vin -}
    {at 49.0} {n xse 0.3 0.13 be gate vin -}
    {tp vss}
}
dict set lsb_rows p2 {
    {tn top_top}
    {p xcharge_t 1 0.13 top_top gate_top boost_rail top_top}
    {p xpass_t 1 0.13 gate_top top_pass top_top top_top}
    {gap 2.3}
    {tn boost_rail}
    {p xpullup_t 0.5 0.13 top_pass reset_on boost_rail boost_rail}
    {p xrp_up 1 0.3 rp_gate up_b boost_rail boost_rail}
    {p xpullup 0.5 0.13 pass_gate boost_on boost_rail boost_rail}
    {gap 2.3}
    {tn vdd}
    {p xlift 2 0.13 top_bottom lift_b vcm vdd}
    {p xrail_fill 0.4 0.3 boost_rail vss vrefp vdd}
    {p xinput_p 2 0.13 vin c3 bottom vdd}
    {gap 2.3}
    {tn boost_top}
    {p xcharge 1 0.13 boost_top gate boost_rail boost_top}
    {p xpass 2 0.13 gate pass_gate boost_top boost_top}
}
dict set lsb_rows p1 {
    {tn boost_rail}
    {p xun_pb 0.5 0.13 up_b rst_fast_b boost_rail boost_rail}
    {p xun_pa 0.5 0.13 up_b hold boost_rail boost_rail}
    {p xhold_p 1 0.13 hold slow_b boost_rail boost_rail}
    {gap 2.3}
    {p xslow_p 0.3 1.5 slow_b top_rst vdd vdd}
    {tn vdd}
    {p xc1_p 1.2 0.13 c1 track vdd vdd}
    {p xc2_p 0.6 0.5 c2 c1 vdd vdd}
    {p xc3_p 4 0.13 c3 c2 vdd vdd}
    {p xc4_p 0.3 1 c4 c3 vdd vdd}
    {p xnor_pa 6 0.13 nor_mid c2 vdd vdd}
    {p xnor_pb 6 0.13 clamp c4 nor_mid vdd}
    {p xbn_pa 1 0.13 boost_on c1 vdd vdd}
    {p xbn_pb 1 0.13 boost_on clamp vdd vdd}
    {p xrb_p 0.3 0.25 reset_b top_rst vdd vdd}
    {p xrl_p 0.3 0.5 lift_on reset_b vdd vdd}
    {p xro_p 1 0.13 reset_on reset_b vdd vdd}
    {tn vdd}
    {p xln_pa 2 0.13 lift_b top_rst vdd vdd}
    {p xln_pb 2 0.13 lift_b lift_on vdd vdd}
    {p xli_p 1 0.13 lift lift_b vdd vdd}
    {p xrf_p 1 0.13 rst_fast_b top_rst vdd vdd}
}
dict set lsb_rows n1 {
    {tp vss}
    {n xun_nb 0.5 0.13 up_mid rst_fast_b vss -}
    {n xun_na 0.5 0.13 up_b hold up_mid -}
    {n xhold_n 0.5 0.13 hold slow_b vss -}
    {at 7.3} {n xslow_n 1 0.13 slow_b top_rst vss -}
    {tp vss}
    {n xc1_n 0.3 1.5 c1 track vss -}
    {n xc2_n 0.3 0.2 c2 c1 vss -}
    {n xc3_n 1 0.13 c3 c2 vss -}
    {n xc4_n 0.3 0.4 c4 c3 vss -}
    {n xnor_na 0.5 0.13 clamp c2 vss -}
    {n xnor_nb 0.5 0.13 clamp c4 vss -}
    {n xbn_na 4 0.13 boost_on c1 nand_mid -}
    {n xbn_nb 4 0.13 nand_mid clamp vss -}
    {tp vss}
    {n xrb_n 0.5 0.13 reset_b top_rst vss -}
    {n xrl_n 0.3 0.13 lift_on reset_b vss -}
    {n xro_n 2 0.13 reset_on reset_b vss -}
    {n xln_na 1 0.13 lift_b top_rst lift_mid -}
    {n xln_nb 1 0.13 lift_mid lift_on vss -}
    {n xli_n 0.5 0.13 lift lift_b vss -}
    {tp vss}
    {n xrf_n 0.5 0.13 rst_fast_b top_rst vss -}
    {tp vss}
}

# ------------------------------------------------------------------------------
# MSB half
# ------------------------------------------------------------------------------

# n2 holds the five switches at the bit-line pitch, and the x reset at the
# west end as in the LSB half. The vcm generator's two long devices sit at
# the end of p2, where there is room for their length.
set msb_rows [dict create]
dict set msb_rows n2 {
    {tn vdd}
    {p xrpx 6 0.25 x rp_gate vcm vdd}
    {gap 0.6}
    {tp vss}
    {n xrx 2 0.13 x gate_top vcm -}
    {n xcascode_t 1 0.3 gate_top hold reset_on -}
    {n xkick_t 0.3 0.13 top_pass reset_on top_bottom -}
    {n xdrop 2 0.13 top_bottom lift_b vss -}
    {n xrp_cas 1 0.13 rp_gate boost_rail rp_mid -}
    {n xrp_dn 1 0.13 rp_mid lift vss -}
    {tp vss}
    {at 14.0} {n xs9 4.8 0.13 b9 gate98 vin -}
    {n xinput_n98 0.5 0.13 vin input_park bottom98 -}
    {n xfollow98 0.3 0.13 pass98 gate98 bottom98 -}
    {n xkick98 0.3 0.13 pass98 boost_park bottom98 -}
    {n xcascode98 1 0.13 gate98 boost_rail boost_park -}
    {at 21.0} {n xs8 2.4 0.13 b8 gate98 vin -}
    {n xcollapse98 0.3 0.13 bottom98 c3 vss -}
    {n xclamp98 4 0.13 bottom98 clamp vss -}
    {n xpark_clamp 1 0.13 bottom98 park vss -}
    {tp vss}
    {at 28.0} {n xs7 1.2 0.13 b7 gate765 vin -}
    {n xinput_n765 0.5 0.13 vin c2 bottom765 -}
    {n xfollow765 0.3 0.13 pass765 gate765 bottom765 -}
    {n xkick765 0.3 0.13 pass765 boost_on bottom765 -}
    {at 35.0} {n xs6 0.6 0.13 b6 gate765 vin -}
    {n xcascode765 1 0.13 gate765 boost_rail boost_on -}
    {n xcollapse765 0.3 0.13 bottom765 c3 vss -}
    {n xclamp765 4 0.13 bottom765 clamp vss -}
    {at 42.0} {n xs5 0.3 0.13 b5 gate765 vin -}
    {tp vss}
}
dict set msb_rows p2 {
    {tn top_top}
    {p xcharge_t 1 0.13 top_top gate_top boost_rail top_top}
    {p xpass_t 1 0.13 gate_top top_pass top_top top_top}
    {gap 2.3}
    {tn vdd}
    {p xlift 2 0.13 top_bottom lift_b vcm vdd}
    {gap 2.3}
    {tn boost_rail}
    {p xpullup_t 0.5 0.13 top_pass reset_on boost_rail boost_rail}
    {p xrp_up 1 0.3 rp_gate up_b boost_rail boost_rail}
    {p xpullup98 0.5 0.13 pass98 boost_park boost_rail boost_rail}
    {p xpullup765 0.5 0.13 pass765 boost_on boost_rail boost_rail}
    {gap 2.3}
    {tn top98}
    {p xcharge98 1 0.13 top98 gate98 boost_rail top98}
    {p xpass98 2 0.13 gate98 pass98 top98 top98}
    {gap 2.3}
    {tn vdd}
    {p xrail_fill 0.4 0.3 boost_rail vss vrefp vdd}
    {p xinput_p98 2 0.13 vin input_park_b bottom98 vdd}
    {p xinput_p765 2 0.13 vin c3 bottom765 vdd}
    {gap 2.3}
    {tn top765}
    {p xcharge765 1 0.13 top765 gate765 boost_rail top765}
    {p xpass765 2 0.13 gate765 pass765 top765 top765}
    {gap 0.6}
    {tp vss}
    {n xvcm_top 2.25 4 vrefp vrefp vcm -}
    {n xvcm_bot 1.5 4 vcm vcm vrefn -}
    {tp vss}
}
dict set msb_rows p1 {
    {tn boost_rail}
    {p xun_pb 0.5 0.13 up_b rst_fast_b boost_rail boost_rail}
    {p xun_pa 0.5 0.13 up_b hold boost_rail boost_rail}
    {p xhold_p 1 0.13 hold slow_b boost_rail boost_rail}
    {gap 2.3}
    {p xslow_p 0.3 1.5 slow_b top_rst vdd vdd}
    {tn vdd}
    {p xc1_p 1.2 0.13 c1 track vdd vdd}
    {p xc2_p 0.6 0.5 c2 c1 vdd vdd}
    {p xc3_p 4 0.13 c3 c2 vdd vdd}
    {p xc4_p 0.3 1 c4 c3 vdd vdd}
    {p xnor_pa 6 0.13 nor_mid c2 vdd vdd}
    {p xnor_pb 6 0.13 clamp c4 nor_mid vdd}
    {p xbn_pa 1 0.13 boost_on c1 vdd vdd}
    {p xbn_pb 1 0.13 boost_on clamp vdd vdd}
    {p xaoi_pa 2 0.13 aoi_top c1 vdd vdd}
    {p xaoi_pb 2 0.13 aoi_top clamp vdd vdd}
    {p xaoi_pc 2 0.13 boost_park park aoi_top vdd}
    {tn vdd}
    {p xin_pa 2 0.13 in_mid c3 vdd vdd}
    {p xin_pb 2 0.13 input_park park in_mid vdd}
    {p xii_p 1 0.13 input_park_b input_park vdd vdd}
    {p xrb_p 0.3 0.25 reset_b top_rst vdd vdd}
    {p xrl_p 0.3 0.5 lift_on reset_b vdd vdd}
    {p xro_p 1 0.13 reset_on reset_b vdd vdd}
    {p xln_pa 2 0.13 lift_b top_rst vdd vdd}
    {p xln_pb 2 0.13 lift_b lift_on vdd vdd}
    {p xli_p 1 0.13 lift lift_b vdd vdd}
    {p xrf_p 1 0.13 rst_fast_b top_rst vdd vdd}
}
dict set msb_rows n1 {
    {tp vss}
    {n xun_nb 0.5 0.13 up_mid rst_fast_b vss -}
    {n xun_na 0.5 0.13 up_b hold up_mid -}
    {n xhold_n 0.5 0.13 hold slow_b vss -}
    {at 7.3} {n xslow_n 1 0.13 slow_b top_rst vss -}
    {tp vss}
    {n xc1_n 0.3 1.5 c1 track vss -}
    {n xc2_n 0.3 0.2 c2 c1 vss -}
    {n xc3_n 1 0.13 c3 c2 vss -}
    {n xc4_n 0.3 0.4 c4 c3 vss -}
    {n xnor_na 0.5 0.13 clamp c2 vss -}
    {n xnor_nb 0.5 0.13 clamp c4 vss -}
    {n xbn_na 4 0.13 boost_on c1 nand_mid -}
    {n xbn_nb 4 0.13 nand_mid clamp vss -}
    {tp vss}
    {n xaoi_na 4 0.13 boost_park c1 aoi_mid -}
    {n xaoi_nb 4 0.13 aoi_mid clamp vss -}
    {n xaoi_nc 1 0.13 boost_park park vss -}
    {n xin_na 0.5 0.13 input_park c3 vss -}
    {n xin_nb 0.5 0.13 input_park park vss -}
    {n xii_n 0.5 0.13 input_park_b input_park vss -}
    {n xrb_n 0.5 0.13 reset_b top_rst vss -}
    {n xrl_n 0.3 0.13 lift_on reset_b vss -}
    {n xro_n 2 0.13 reset_on reset_b vss -}
    {tp vss}
    {n xln_na 1 0.13 lift_b top_rst lift_mid -}
    {n xln_nb 1 0.13 lift_mid lift_on vss -}
    {n xli_n 0.5 0.13 lift lift_b vss -}
    {n xrf_n 0.5 0.13 rst_fast_b top_rst vss -}
    {tp vss}
}

# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

# Capacitors in both halves, bottom to top. The rail reservoir cannot stand
# beside the vcm decoupling in 52 um, so it sits diagonally above it, their
# vss plates joined at the corner on Metal5. Top plates of different nets keep the 1.64 um TopMetal1
# space, so neighbouring MIMs stand 1.24 um apart or more. A bottom plate
# over 10 um wide keeps 0.6 um on Metal5 from a plate that it faces over more
# than 10 um (M5.f), so the MIMs beside the rail reservoir stand 1.8 um from it.
foreach side {28 23 22 13 12 9 1.4 2.2} {
    dict set caps $side [magic::gencell_makecell sg13g2::cap_cmim w $side l $side]
}
dict set caps {7.4 8.3} [magic::gencell_makecell sg13g2::cap_cmim w 7.4 l 8.3]

set lsb_ports {vin b4 b3 b2 b1 b0 be y vcm track top_rst vrefp vrefn vdd vss}
set lsb_west  {vin n2.sd vcm n2.sd track n1.g top_rst n1.g vrefp p2.sd vrefn - vdd p1.sd vss n1.sd}
set lsb_fixed {slow_b 6.0 y {3.5 8.5} gate_top 4.3 rp_gate 7.8 top_bottom 9.2 top_top 10.45
    vcm 11.3 boost_top 11.95 vss 13.3 bottom 26.5 boost_rail 33.0}
set lsb_first {gate pass_gate gate_top top_pass hold}
set state [draw_rows tapir_sample_lsb $lsb_rows {b4 b3 b2 b1 b0 be} $lsb_ports $lsb_fixed $lsb_first \
    $lsb_west 52.6]
set top_y [dict get $state top]
set landings {}
lappend landings {*}[mim 28  14.6  14.6  vss n 13.3 vcm n 11.3]
lappend landings {*}[mim 22  40.2  40.9  - - 0 boost_rail s 33.0]
rect metal5 28.6 28.9 29.6 29.6
lappend landings {*}[mim 13  20.9  37.6  bottom s 26.5 boost_top w 36.0]
lappend landings {*}[mim {7.4 8.3} 4.3 36.65 top_bottom e 34.0 top_top e 38.0]
lappend landings {*}[mim 1.4 3.5   45.0  gate_top s 4.3 y n 3.5]
lappend landings {*}[mim 2.2 8.5   45.0  rp_gate s 7.8 y n 8.5]
lappend landings [list y 3.5 $top_y]
finish_half $state $landings
tag y metal4 3.5 [expr {$top_y - 0.1}] [port_number y]
select top cell
puts "tapir_sample_lsb bbox [box values]"
save tapir_sample_lsb
gds write tapir_sample_lsb.gds

set msb_ports {vin b9 b8 b7 b6 b5 x vcm track top_rst park vrefp vrefn vdd vss}
set msb_west  {vin n2.sd vcm n2.sd track n1.g top_rst n1.g park n1.g vrefp p2.sd vrefn p2.sd
    vdd p1.sd vss n1.sd}
set msb_fixed {slow_b 6.0 x {3.5 8.5} gate_top 4.3 rp_gate 7.8 top_bottom 9.2 top_top 10.45
    vcm 11.3 top98 11.95 vss 13.3 bottom98 23.0 bottom765 24.8 top765 26.05 boost_rail 33.0}

set msb_first {gate98 gate765 pass98 pass765 gate_top top_pass hold}
set state [draw_rows tapir_sample_msb $msb_rows {b9 b8 b7 b6 b5} $msb_ports $msb_fixed $msb_first \
    $msb_west 55.6]
set top_y [dict get $state top]
set landings {}
lappend landings {*}[mim 28  14.6  14.6  vss n 13.3 vcm n 11.3]
lappend landings {*}[mim 23  39.7  41.5  - - 0 boost_rail s 33.0]
rect metal5 27.6 28.9 29.6 29.8
lappend landings {*}[mim 12  20.4  37.1  bottom98 s 23.0 top98 w 41.0]
lappend landings {*}[mim 9   19.1  50.4  bottom765 e 47.0 top765 e 52.0]
lappend landings {*}[mim {7.4 8.3} 4.3 36.65 top_bottom e 34.0 top_top e 38.0]
lappend landings {*}[mim 1.4 3.5   45.0  gate_top s 4.3 x n 3.5]
lappend landings {*}[mim 2.2 8.5   45.0  rp_gate s 7.8 x n 8.5]
lappend landings [list x 3.5 $top_y]
finish_half $state $landings
tag x metal4 3.5 [expr {$top_y - 0.1}] [port_number x]
select top cell
puts "tapir_sample_msb bbox [box values]"
save tapir_sample_msb
gds write tapir_sample_msb.gds
quit -noprompt
