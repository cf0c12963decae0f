# qcc_pair layout

# device sizes
set cs_side 5.15
set cout_size {3.0 2.99}
set min_w 4
set min_l 0.25
set switch_w 0.42
set switch_l 0.15
set reset_w 1
set reset_l 0.15
set precharge_w 0.42
set nor_w 0.84

# floorplan
# Both halves mirror about x = 0, the p half on the left. The MIM units sit in two rows
# above and below a routing channel that holds the transistors and the met3 tracks.
lassign $cout_size cout_w cout_l
set cs_pitch 7.3
set cout_pitch [expr {max($cs_pitch, $cout_w + 2.16)}]
set track_pitch 0.7
set track_clearance 1.4
set drop_offset 1.0
set quad_x 1.8
set quad_y 3.735
set quad_centre 7.5
set device_y 3.0

load qcc_pair
units microns

# drawing helpers
proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc lowest {values} { return [tcl::mathfunc::min {*}$values] }
proc highest {values} { return [tcl::mathfunc::max {*}$values] }

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc hwire {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Tap a guard ring at (x, y) without widening it.
proc ring_tap {x y} {
    rect locali [expr {$x - 0.145}] [expr {$y - 0.085}] [expr {$x + 0.145}] [expr {$y + 0.085}]
    square metal1 $x $y 0.32
    square mcon $x $y 0.17
}

proc via1_at {x y} {
    square metal1 $x $y 0.32
    square metal2 $x $y 0.32
    square via1 $x $y 0.26
}

proc via2_at {x y} {
    square metal2 $x $y 0.38
    square metal3 $x $y 0.38
    square via2 $x $y 0.28
}

proc via3_at {x y} {
    square metal3 $x $y 0.4
    square metal4 $x $y 0.4
    square via3 $x $y 0.32
}

# Place a generated device with its origin at (x, y), flipped left to right when asked.
proc place {device name x y flip args} {
    box values 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    if {$flip} { sideways }
    lassign [box values] x1 y1 x2 y2
    set dx [expr {$x - ($x1 + $x2) / 2.0}]
    set dy [expr {$y - ($y1 + $y2) / 2.0}]
    if {$dx > 0} { move e ${dx}um } elseif {$dx < 0} { move w [expr {-$dx}]um }
    if {$dy > 0} { move n ${dy}um } elseif {$dy < 0} { move s [expr {-$dy}]um }
    select clear
}

# assign the channel tracks on met3
# The tracks keep 1.2 um from the bottom plates and 1.34 um from the MIM top plates. vss
# shields the vout, drain, cs_top and input tracks, so that vr and the phases reach both halves
# alike. vout and drain sit low, next to the switches. Stubs land on the lowest vss track. The
# top vss and vdd_top tracks serve the precharge row above the others. The phase tracks keep an
# empty slot (-) between them, because their coupling to each other is energy every decision.
set tracks {vss vout_p vss vout_n vss drain vss cs_top_p vss cs_top_n vss gate vdd vr vss inp inn
    vpre vss sel_own - sel_other - cs_reset_b - transfer_d - out_reset_d - vss vdd_top}
set channel [expr {2 * $track_clearance + ([llength $tracks] + 1) * $track_pitch}]
set shields {}
foreach net $tracks index [lsearch -all $tracks *] {
    if {$net eq "-"} {
        continue
    } elseif {$net eq "vss"} {
        lappend shields [expr {$track_clearance + $index * $track_pitch}]
    } else {
        set track($net) [expr {$track_clearance + $index * $track_pitch}]
    }
}
set track(vss) [lindex $shields 0]
set track(vss_top) [expr {$track_clearance + [lsearch $tracks vdd_top] * $track_pitch - $track_pitch}]

# Run a met2 stub from a device terminal up or down to a track and drop a via2 there.
proc stub {x y net} {
    global track
    via1_at $x $y
    vwire metal2 $x $y $track($net) 0.3
    via2_at $x $track($net)
}

# draw the MIM array
# Each row runs p n p n p n in Cs and Cout units (p, n, Cout p, Cout n, p, n below; its
# mirror with the halves swapped above), so every group has its centroid at the centre.
set array_half [expr {$cout_pitch + 2 * $cs_pitch}]
set column_x [list [expr {-$cout_pitch - 1.5 * $cs_pitch}] [expr {-$cout_pitch - 0.5 * $cs_pitch}] \
    [expr {-$cout_pitch / 2.0}] [expr {$cout_pitch / 2.0}] \
    [expr {$cout_pitch + 0.5 * $cs_pitch}] [expr {$cout_pitch + 1.5 * $cs_pitch}]]
set row_units {{p n p n p n} {n p n p n p}}
set cs_height [expr {$cs_side + 0.4}]

foreach row {0 1} {
    foreach column {0 1 2 3 4 5} {
        set half [lindex $row_units $row $column]
        set cout [expr {$column == 2 || $column == 3}]
        set w [expr {$cout ? $cout_w : $cs_side}]
        set l [expr {$cout ? $cout_l : $cs_side}]
        set right [expr {$column >= 3}]
        set center [lindex $column_x $column]

        # unit, with its top plate centred on the column
        set unit_height [expr {$l + 0.4}]
        set x [expr {$right ? $center - 0.73 : $center + 0.73}]
        set y [expr {$row == 0 ? -$unit_height / 2.0 : $channel + $unit_height / 2.0}]
        set kind [expr {$cout ? "cout" : "cs"}]
        place sky130_fd_pr__cap_mim_m3_1 x${kind}_${half}_${row}${column} $x $y $right w $w l $l

        # met4 drop from the top plate to its track
        set toward [expr {($row == 0) == $right ? 1 : -1}]
        set drop_x [expr {$center + $toward * $drop_offset}]
        set net [expr {$cout ? "vout_$half" : "cs_top_$half"}]
        set width [expr {$cout ? 0.4 : 0.6}]
        if {$row == 0} {
            vwire metal4 $drop_x -0.8 [expr {$track($net) + 0.2}] $width
        } else {
            vwire metal4 $drop_x [expr {$channel + 0.8}] [expr {$track($net) - 0.2}] $width
        }
        via3_at $drop_x $track($net)
        lappend taps($net) $drop_x
    }
}

# join the bottom plates
# Each row has one met3 plane (vss). Stubs at both ends join the planes and the vss tracks.
rect metal3 -$array_half -$cs_height $array_half 0
rect metal3 -$array_half $channel $array_half [expr {$channel + $cs_height}]
foreach x [list [expr {0.5 - $array_half}] [expr {$array_half - 0.5}]] {
    via2_at $x -0.5
    vwire metal2 $x -0.5 [expr {$channel + 0.5}] 0.3
    via2_at $x [expr {$channel + 0.5}]
    foreach y $shields { via2_at $x $y }
    lappend taps(vss) $x
}

# place the Min quad
# Parts a and b of each half sit on a diagonal (p_a n_a over n_b p_b), each in its own
# well. Sources face outwards, drains inwards.
set top_y [expr {$quad_centre + $quad_y}]
set bottom_y [expr {$quad_centre - $quad_y}]
foreach {name x y contact} [list \
        xmin_p_a -$quad_x $top_y top  xmin_n_a $quad_x $top_y top \
        xmin_n_b -$quad_x $bottom_y top  xmin_p_b $quad_x $bottom_y bottom] {
    set top [expr {$contact eq "top"}]
    place sky130_fd_pr__pfet_01v8 $name $x $y 0 w $min_w l $min_l nf 1 guard 1 \
        topc $top botc [expr {!$top}]
    set outward [expr {$x < 0 ? -1 : 1}]

    # well tied to the source strip
    rect locali [expr {$x + $outward * 0.2}] [expr {$y - 0.15}] [expr {$x + $outward * 0.84}] [expr {$y + 0.15}]
    set source($name) [expr {$x + $outward * 0.27}]
    set drain($name) [expr {$x - $outward * 0.27}]

    # gate pad grown for a via
    set pad_y [expr {$top ? $y + 2.185 : $y - 2.185}]
    via1_at $x $pad_y
    set gate($name) $pad_y
}

# wire the quad on met2 to met1 joins beside it
set join(cs_top) 3.4
set join(gate) 4.15
set join(drain) 4.9
proc quad_line {half net y x_to} {
    global join
    set side [expr {$half eq "p" ? -1 : 1}]
    set x_join [expr {$side * $join($net)}]
    hwire metal2 $y $x_join $x_to 0.32
    via1_at $x_join $y
    via1_at $x_to $y
    lappend ::join_y($half,$net) $y
}
foreach {half part} {p xmin_p_a n xmin_n_a} {
    quad_line $half gate $gate($part) [expr {$half eq "p" ? -$quad_x : $quad_x}]
    quad_line $half cs_top [expr {$top_y + 1.0}] $source($part)
    quad_line $half drain [expr {$top_y - 1.0}] $drain($part)
}
quad_line p gate $gate(xmin_p_b) $quad_x
quad_line n gate $gate(xmin_n_b) -$quad_x
quad_line p cs_top [expr {$bottom_y + 1.2}] $source(xmin_p_b)
quad_line n cs_top [expr {$bottom_y + 0.4}] $source(xmin_n_b)
quad_line p drain [expr {$bottom_y - 0.4}] $drain(xmin_p_b)
quad_line n drain [expr {$bottom_y - 1.2}] $drain(xmin_n_b)

foreach half {p n} {
    set side [expr {$half eq "p" ? -1 : 1}]
    foreach net {cs_top drain gate} {
        set x [expr {$side * $join($net)}]
        set track_net [expr {$net eq "cs_top" ? "cs_top_$half" : $net}]
        set ys [concat $join_y($half,$net) $track($track_net)]
        vwire metal1 $x [expr {[lowest $ys] - 0.16}] [expr {[highest $ys] + 0.16}] 0.3

        # A via1 already near the track is reached through the met2 pads.
        set nearest [lowest [lmap y $join_y($half,$net) {expr {abs($y - $track($track_net))}}]]
        if {$nearest > 0.45} { via1_at $x $track($track_net) }
        via2_at $x $track($track_net)
        lappend taps($track_net) $x
    }
}

# place one switch of the rows beside the quad
# The generator centres the device with its gate contact, so the diffusion sits low. Returns the
# y of the source and drain strip, of the gate contact and of the guard ring's bottom, from y.
proc place_switch {type name x y w} {
    if {$type eq "nfet"} {
        place sky130_fd_pr__nfet_01v8 $name $x $y 0 w $w l $::switch_l nf 1 guard 1 topc 1 botc 0
        set strip_y -0.155
        set gate_y [expr {$strip_y + $w / 2.0 + 0.32}]
    } else {
        place sky130_fd_pr__pfet_01v8 $name $x $y 0 w $w l $::reset_l nf 1 guard 1 topc 1 botc 0
        set strip_y -0.18
        set gate_y [expr {$strip_y + $w / 2.0 + 0.365}]
    }
    return [list $strip_y $gate_y [expr {$strip_y - $w / 2.0 - 0.475}]]
}

# place and wire the switches
# Each half has a row of switches beside the quad; terminals leave on met1 and rise on met2
# stubs to the tracks. The columns list the outer terminal, inner terminal, gate and body, and
# the width.
set switches {
    transfer    nfet 6.8  {vout drain transfer_d vss}         switch_w
    out_reset   nfet 10.0 {vss vout out_reset_d vss}          switch_w
    sel_own     nfet 13.2 {own gate sel_own vss}              switch_w
    sel_other   nfet 16.4 {other gate_other sel_other vss}    switch_w
    cs_reset    pfet 19.6 {vr cs_top cs_reset_b vdd}          reset_w
}
foreach half {p n} {
    set side [expr {$half eq "p" ? -1 : 1}]
    set own [expr {$half eq "p" ? "inp" : "inn"}]
    set other [expr {$half eq "p" ? "inn" : "inp"}]
    foreach {name type offset nets width_name} $switches {
        set x [expr {$side * $offset}]
        set y $device_y
        set w [set $width_name]
        lassign [place_switch $type x${name}_$half $x $y $w] strip_y gate_y ring_y
        set resolved {}
        foreach net $nets {
            switch $net {
                vout - cs_top { set net ${net}_$half }
                own { set net $own }
                other { set net $other }
            }
            lappend resolved $net
        }
        lassign $resolved outer_net inner_net gate_net body_net

        # source and drain leave sideways on met1
        set outer_x [expr {$x + $side * 1.3}]
        set inner_x [expr {$x - $side * 1.3}]
        set exit_y [expr {$y + $strip_y}]
        hwire metal1 $exit_y [expr {$x + $side * 0.22}] $outer_x 0.3
        hwire metal1 $exit_y [expr {$x - $side * 0.22}] $inner_x 0.3
        stub $outer_x $exit_y $outer_net
        lappend taps($outer_net) $outer_x
        set exit($name,$half) [list $inner_x $exit_y]

        # gate_other has no track and is wired with the release switch
        if {[info exists track($inner_net)]} {
            stub $inner_x $exit_y $inner_net
            lappend taps($inner_net) $inner_x
        }

        # gate from its top contact
        stub $x [expr {$y + $gate_y}] $gate_net
        lappend taps($gate_net) $x

        # body from the guard ring
        set ring_x [expr {$x - $side * 0.5}]
        ring_tap $ring_x [expr {$y + $ring_y}]
        stub $ring_x [expr {$y + $ring_y}] $body_net
        lappend taps($body_net) $ring_x
    }
}

# place and wire the precharge row
# The precharge NOR and the gate switches sit in a row of their own above the tracks, near the
# axis, so that the pulse, twice a decision, drives only a few um of met1. The NOR is split
# across the halves: each side holds the NMOS and the PMOS of one input, sel_own on the p side
# and sel_other on the n side, with the PMOS in series through precharge_m. Each terminal names
# its net and the x of its stub. Stubs go down to a track, or up to the precharge or
# precharge_m bus on met1 above the row, and clear the stubs of the switch row below and the
# quad's joins.
set upper_y [expr {$track(vdd_top) + 0.1}]
set bus_y(precharge) [expr {$channel - 0.9}]
set bus_y(precharge_m) [expr {$bus_y(precharge) + 0.45}]
proc bus_link {x y net} {
    global bus_y
    via1_at $x $y
    vwire metal2 $x $y $bus_y($net) 0.3
    via1_at $x $bus_y($net)
    lappend ::bus_taps($net) $x
}
proc upper_terminal {net x y} {
    if {$net eq "precharge" || $net eq "precharge_m"} {
        bus_link $x $y $net
    } elseif {$net eq "vss"} {
        stub $x $y vss_top
        lappend ::taps(vss) $x
    } else {
        stub $x $y $net
        lappend ::taps($net) $x
    }
}
set upper {
    nor_n       p nfet 1.9  switch_w    {precharge 0.6 vss 3.2 sel_own}             0.5
    nor_n       n nfet 1.9  switch_w    {precharge 0.6 vss 3.2 sel_other}           0.5
    nor_p       p pfet 5.1  nor_w       {precharge_m 3.8 vdd_top 6.4 sel_own}       0.5
    nor_p       n pfet 5.1  nor_w       {precharge_m 3.8 precharge 6.4 sel_other}   0.5
    precharge   p nfet 8.4  precharge_w {gate 7.4 vpre 9.4 precharge}               0.5
    precharge   n nfet 8.4  precharge_w {gate 7.4 vpre 9.4 precharge}               0.5
}
foreach {name half type offset width_name terminals ring_offset} $upper {
    set side [expr {$half eq "p" ? -1 : 1}]
    set x [expr {$side * $offset}]
    set y $upper_y
    set w [set $width_name]
    lassign [place_switch $type x${name}_$half $x $y $w] strip_y gate_y ring_y
    lassign $terminals inner_net inner_x outer_net outer_x gate_net

    # source and drain leave sideways on met1 to their stubs
    set exit_y [expr {$y + $strip_y}]
    set inner_x [expr {$side * $inner_x}]
    set outer_x [expr {$side * $outer_x}]
    hwire metal1 $exit_y [expr {$x - $side * 0.22}] $inner_x 0.3
    hwire metal1 $exit_y [expr {$x + $side * 0.22}] $outer_x 0.3
    upper_terminal $inner_net $inner_x $exit_y
    upper_terminal $outer_net $outer_x $exit_y

    # gate from its top contact, body from the guard ring
    upper_terminal $gate_net $x [expr {$y + $gate_y}]
    set ring_x [expr {$x - $side * $ring_offset}]
    ring_tap $ring_x [expr {$y + $ring_y}]
    upper_terminal [expr {$type eq "nfet" ? "vss" : "vdd_top"}] $ring_x [expr {$y + $ring_y}]
}

# draw the precharge buses
foreach net {precharge precharge_m} {
    hwire metal1 $bus_y($net) [expr {[lowest $bus_taps($net)] - 0.16}] [expr {[highest $bus_taps($net)] + 0.16}] 0.3
}

# join vdd_top to vdd
# One stub a side, between the cs_reset switch's gate and outer stubs.
foreach x {-20.25 20.25} {
    via2_at $x $track(vdd)
    vwire metal2 $x $track(vdd) $track(vdd_top) 0.3
    via2_at $x $track(vdd_top)
    lappend taps(vdd) $x
    lappend taps(vdd_top) $x
}

# place and wire the release switches
# Each stands right above the inner terminal of its sel_other switch, and the bottom of its ring
# lies on a vss shield, so one via stack ties the body.
set release_y [expr {[lindex $shields 3] + 0.84}]
foreach half {p n} {
    set side [expr {$half eq "p" ? -1 : 1}]
    lassign $exit(sel_other,$half) other_x other_y
    set x [expr {$other_x + $side * 0.22}]
    place sky130_fd_pr__nfet_01v8 xrelease_$half $x $release_y 0 w $switch_w l $switch_l nf 1 \
        guard 1 topc 1 botc 0
    set strip_y [expr {$release_y - 0.155}]

    # gate_other up on met1 from sel_other
    vwire metal1 $other_x [expr {$other_y - 0.15}] $strip_y 0.3

    # outer terminal to the gate track
    # Draw the exit as tall as the strip, because a thinner one leaves a notch under 0.14 um
    # between the strip and the via pad.
    set gate_x [expr {$x + $side * 0.58}]
    hwire metal1 $strip_y [expr {$x + $side * 0.22}] $gate_x 0.42
    stub $gate_x $strip_y gate
    lappend taps(gate) $gate_x

    # poly to cs_reset_b
    stub $x [expr {$release_y + 0.375}] cs_reset_b
    lappend taps(cs_reset_b) $x

    # body on the shield
    set ring_x [expr {$x + $side * 0.45}]
    set ring_y [expr {$release_y - 0.84}]
    ring_tap $ring_x $ring_y
    via1_at $ring_x $ring_y
    via2_at $ring_x $ring_y
    lappend taps(vss) $ring_x
}

# draw the tracks
# gate and drain carry the p half on the left and the n half on the right.
foreach net [lsort -unique [lsearch -all -inline -not $tracks -]] {
    set xs $taps($net)
    if {$net eq "gate" || $net eq "drain"} {
        set left {}
        set right {}
        foreach x $xs { if {$x < 0} { lappend left $x } else { lappend right $x } }
        hwire metal3 $track($net) [expr {[lowest $left] - 0.2}] [expr {[highest $left] + 0.2}] 0.4
        hwire metal3 $track($net) [expr {[lowest $right] - 0.2}] [expr {[highest $right] + 0.2}] 0.4
    } elseif {$net eq "vss"} {
        foreach y $shields {
            hwire metal3 $y [expr {[lowest $xs] - 0.2}] [expr {[highest $xs] + 0.2}] 0.4
        }
    } else {
        hwire metal3 $track($net) [expr {[lowest $xs] - 0.2}] [expr {[highest $xs] + 0.2}] 0.4
    }
}

# label the ports
foreach net {vout_p vdd vout_n vr cs_reset_b transfer_d out_reset_d sel_own sel_other inp inn vpre} {
    set x [lindex $taps($net) 0]
    box values $x $track($net) $x $track($net)
    label $net c metal3
}
box values 0 -1 0 -1
label vss c metal3

# label the inner nets that the benches probe
foreach half {p n} {
    set side [expr {$half eq "p" ? -1 : 1}]
    foreach {net track_net} [list cs_top cs_top_$half gate gate drain drain] {
        set x [expr {$side * $join($net)}]
        box values $x $track($track_net) $x $track($track_net)
        if {$net eq "cs_top"} {
            label cs_top_$half c metal3
        } else {
            label xhalf_${half}_$net c metal3
        }
    }
}

# write the GDS
select top cell
gds write qcc_pair.gds
quit -noprompt
