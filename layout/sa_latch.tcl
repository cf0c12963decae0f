# sa_latch layout

# device sizes, um
# The schematic's 8 um input devices are drawn as four fingers each for the common
# centroid, and its 2 um tail as two fingers, one at each end of the input row.
set l 0.15
set w_in 2.0
set w_tail 1.0
set w_up 4.0
set w_dn 1.0
set w_reset 0.42
set w_inv 1.0

# column positions, um from the symmetry axis
set pitch_in 1.3
set x_cross 2.38
set x_reset_out 3.6
set x_reset_mid 5.0
set x_inv 6.2
set x_latch 7.6
set x_tap 8.45
set x_edge 8.95

# row and track heights, um; a row is placed by the diffusion edge on its gate side
set y_tap_top 18.6
set y_g2 17.6
set y_g1 16.9
set y_row_a 15.8
set y_s1 13.1
set y_s2 12.4
set y_s3 11.7
set y_row_b 7.0
set y_t1 6.0
set y_t2 5.3
set y_latch 3.9
set y_row_c 2.2
set y_tap_bottom 0.25
set y_well 6.2

# drawing helpers
proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.37}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.37}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    square metal1 $x $y 0.16
    square metal2 $x $y 0.16
    square via1 $x $y 0.13
}

proc via2 {x y} {
    square metal2 $x $y 0.185
    square metal3 $x $y 0.165
    square via2 $x $y 0.14
}

# source and drain metal of a device, extended to a track
proc strip {x y1 y2} {
    vwire metal1 $x $y1 $y2 0.23
}

# Each distinct device is generated once and then placed by its centre, because
# the generator puts a new instance at an offset that depends on its size.
set generated [dict create]
proc device {kind width x edge side} {
    set key "$kind $width $side"
    if {![dict exists $::generated $key]} {
        box 0 0 0 0
        set top [expr {$side eq "top"}]
        magic::gencell sky130::sky130_fd_pr__${kind}_01v8 scratch w $width l $::l nf 1 \
            guard 0 topc $top botc [expr {!$top}]
        select cell scratch
        dict set ::generated $key [instance list celldef scratch]
        delete
    }
    # The generated cell's origin sits this far from the diffusion centre, away from the gate contact.
    set offset [expr {$kind eq "pfet" ? 0.18 : 0.155}]
    set sign [expr {$side eq "top" ? 1 : -1}]
    set centre [expr {$edge - $sign * $width / 2.0 + $sign * $offset}]
    box 0 0 0 0
    getcell [dict get $::generated $key] child 0 0 parent [um $x] [um $centre]
}

# centre of the gate contact above or below a device
proc gate_y {kind edge side} {
    set gap [expr {$kind eq "pfet" ? 0.32 : 0.275}]
    return [expr {$side eq "top" ? $edge + $gap : $edge - $gap}]
}

# substrate or well tap with its metal1 rail
proc tap {diff contact x1 y1 x2 y2} {
    rect $diff $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set y [expr {($y1 + $y2) / 2.0}]
        hwire $contact $y [expr {$x1 + 0.2}] [expr {$x2 - 0.2}] 0.17
        hwire locali $y [expr {$x1 + 0.12}] [expr {$x2 - 0.12}] 0.17
        hwire viali $y [expr {$x1 + 0.3}] [expr {$x2 - 0.3}] 0.17
        hwire metal1 $y $x1 $x2 0.4
    } else {
        set x [expr {($x1 + $x2) / 2.0}]
        vwire $contact $x [expr {$y1 + 0.2}] [expr {$y2 - 0.2}] 0.17
        vwire locali $x [expr {$y1 + 0.12}] [expr {$y2 - 0.12}] 0.17
        vwire viali $x [expr {$y1 + 0.3}] [expr {$y2 - 0.3}] 0.17
        vwire metal1 $x $y1 $y2 0.4
    }
}

# track piece that reaches every via on it and the crossover at xc
proc segment {y s vias xc} {
    set inner [expr {min([tcl::mathfunc::min {*}$vias] - 0.2, $xc - 0.19)}]
    set outer [expr {[tcl::mathfunc::max {*}$vias] + 0.2}]
    hwire metal2 $y [expr {$s * $inner}] [expr {$s * $outer}]
}

# Crossover of a symmetric track pair. Each half keeps its own net on y_own, so
# the left net crosses on metal2 and the right one on metal3 above it.
proc twist {y_own y_other xc} {
    set low [expr {min($y_own, $y_other) - 0.185}]
    set high [expr {max($y_own, $y_other) + 0.185}]
    hwire metal2 $y_own [expr {-$xc}] 0
    vwire metal2 0 $low $high
    hwire metal2 $y_other 0 $xc
    via2 $xc $y_own
    via2 [expr {-$xc}] $y_other
    hwire metal3 $y_own 0 $xc
    vwire metal3 0 $low $high
    hwire metal3 $y_other [expr {-$xc}] 0
}

# The script never saves a .mag, and creating the cell first keeps a stale one out.
cellname create sa_latch
load sa_latch

# One half of the latch, s = -1 for the in_p side and +1 for the in_n side. Each
# half keeps its own in, mid and out nets on the same track of every pair, so the
# halves are mirror images apart from the crossovers on the axis.
proc half {s} {
    global w_in w_tail w_up w_dn w_reset w_inv pitch_in
    global x_cross x_reset_out x_reset_mid x_inv x_latch x_tap
    global y_tap_top y_g2 y_g1 y_row_a y_s1 y_s2 y_s3 y_row_b
    global y_t1 y_t2 y_latch y_row_c y_tap_bottom
    set gate_a [gate_y pfet $y_row_a top]
    set own_gates {}
    set other_gates {}
    set own_drains {}
    set other_drains {}

    # input fingers, ABBA BAAB about the axis
    # The innermost finger has its source inside, to leave room for the mid crossover.
    foreach {slot own} {3.5 1 2.5 0 1.5 0 0.5 1} {
        set a [expr {$slot * $pitch_in}]
        set x [expr {$s * $a}]
        set source_side [expr {$slot < 1 ? -0.22 : 0.22}]
        set source [expr {$s * ($a + $source_side)}]
        set drain [expr {$s * ($a - $source_side)}]
        device pfet $w_in $x $y_row_a top
        if {$own} {
            set gate_track $y_g2
            set drain_track $y_s3
            lappend own_gates $a
            lappend own_drains [expr {$a - $source_side}]
        } else {
            set gate_track $y_g1
            set drain_track $y_s2
            lappend other_gates $a
            lappend other_drains [expr {$a - $source_side}]
        }
        vwire metal1 $x $gate_a $gate_track 0.29
        via1 $x $gate_track
        strip $source [expr {$y_row_a - $w_in}] $y_s1
        via1 $source $y_s1
        strip $drain [expr {$y_row_a - $w_in}] $drain_track
        via1 $drain $drain_track
    }

    # end dummy, every terminal on vdd
    set x [expr {$s * 4.5 * $pitch_in}]
    device pfet $w_in $x $y_row_a top
    rect metal1 [expr {$x - 0.335}] [expr {$y_row_a - $w_in}] [expr {$x + 0.335}] $gate_a
    vwire metal1 $x $gate_a $y_tap_top 0.29

    # tail finger, half of the tail switch
    set x [expr {$s * 5.5 * $pitch_in}]
    set inner [expr {$x - $s * 0.22}]
    device pfet $w_tail $x $y_row_a top
    strip $inner [expr {$y_row_a - $w_tail}] $y_s1
    via1 $inner $y_s1
    hwire metal1 [expr {$y_row_a - 0.5}] [expr {$x + $s * 0.22}] [expr {$s * $x_tap}]
    via1 $x $gate_a
    hwire metal2 $gate_a $x [expr {$s * $x_latch}]
    vwire metal2 [expr {$s * $x_latch}] $y_latch [expr {$gate_a + 0.15}]

    # upper cross pair
    set x [expr {$s * $x_cross}]
    set source [expr {$s * ($x_cross + 0.22)}]
    set drain [expr {$s * ($x_cross - 0.22)}]
    device pfet $w_up $x $y_row_b bottom
    strip $source [expr {$y_row_b + $w_up}] $y_s3
    via1 $source $y_s3
    via1 $drain [expr {$y_row_b + 0.5}]
    vwire metal2 $drain $y_t1 [expr {$y_row_b + 0.5}]

    # lower cross pair, drain taken up to the out track on metal3
    set y_drain_c [expr {$y_row_c - 0.21}]
    device nfet $w_dn $x $y_row_c top
    strip $source [expr {$y_row_c - $w_dn}] $y_tap_bottom
    via1 $drain $y_drain_c
    via2 $drain $y_drain_c
    vwire metal3 $drain $y_drain_c $y_t1
    via2 $drain $y_t1

    # cross-coupled gates, one column for both devices
    vwire metal1 $x [gate_y nfet $y_row_c top] [gate_y pfet $y_row_b bottom] 0.29
    via1 $x $y_t2

    # output reset, drain joined to the lower cross pair's
    set x [expr {$s * $x_reset_out}]
    set reset_drain [expr {$s * ($x_reset_out - 0.22)}]
    device nfet $w_reset $x $y_row_c top
    strip [expr {$s * ($x_reset_out + 0.22)}] [expr {$y_row_c - $w_reset}] $y_tap_bottom
    via1 $reset_drain $y_drain_c
    hwire metal2 $y_drain_c $drain $reset_drain
    vwire metal1 $x [gate_y nfet $y_row_c top] $y_latch 0.29
    via1 $x $y_latch

    # mid reset, drain reached from the mid track on metal3
    set x [expr {$s * $x_reset_mid}]
    set drain [expr {$s * ($x_reset_mid - 0.22)}]
    device nfet $w_reset $x $y_row_c top
    strip [expr {$s * ($x_reset_mid + 0.22)}] [expr {$y_row_c - $w_reset}] $y_tap_bottom
    via1 $drain [expr {$y_row_c - 0.21}]
    via2 $drain [expr {$y_row_c - 0.21}]
    vwire metal3 $drain [expr {$y_row_c - 0.21}] $y_s3
    via2 $drain $y_s3
    vwire metal1 $x [gate_y nfet $y_row_c top] $y_latch 0.29
    via1 $x $y_latch

    # output inverter, drains joined on metal3
    set x [expr {$s * $x_inv}]
    set drain [expr {$s * ($x_inv - 0.22)}]
    device pfet $w_inv $x $y_row_b bottom
    device nfet $w_inv $x $y_row_c top
    hwire metal1 [expr {$y_row_b + 0.5}] [expr {$s * ($x_inv + 0.22)}] [expr {$s * $x_tap}]
    strip [expr {$s * ($x_inv + 0.22)}] [expr {$y_row_c - $w_inv}] $y_tap_bottom
    foreach y [list [expr {$y_row_b + 0.5}] [expr {$y_row_c - 0.5}]] {
        via1 $drain $y
        via2 $drain $y
    }
    vwire metal3 $drain [expr {$y_row_c - 0.5}] [expr {$y_row_b + 0.5}]
    vwire metal1 $x [gate_y nfet $y_row_c top] [gate_y pfet $y_row_b bottom] 0.29
    via1 $x $y_t1

    # track pieces of this half
    segment $y_g2 $s $own_gates 1.0
    segment $y_g1 $s $other_gates 1.0
    segment $y_s3 $s [concat $own_drains [expr {$x_cross + 0.22}] [expr {$x_reset_mid - 0.22}]] 0.55
    segment $y_s2 $s $other_drains 0.55
    segment $y_t1 $s [list $x_inv [expr {$x_cross - 0.22}]] 0.55
    segment $y_t2 $s [list $x_cross] 0.55
}

half -1
half 1

# crossovers on the axis
twist $y_g2 $y_g1 1.0
twist $y_s3 $y_s2 0.55
twist $y_t1 $y_t2 0.55

# tail and latch tracks
set tail_end [expr {5.5 * $pitch_in - 0.02}]
hwire metal2 $y_s1 -$tail_end $tail_end
hwire metal2 $y_latch [expr {-$x_latch - 0.15}] [expr {$x_latch + 0.15}]

# well and taps
rect nwell -$x_edge $y_well $x_edge [expr {$y_tap_top + 0.5}]
tap nsubdiff nsubdiffcont [expr {-$x_tap - 0.25}] [expr {$y_tap_top - 0.25}] [expr {$x_tap + 0.25}] [expr {$y_tap_top + 0.25}]
foreach s {-1 1} {
    tap nsubdiff nsubdiffcont [expr {$s * $x_tap - 0.25}] [expr {$y_well + 0.3}] \
        [expr {$s * $x_tap + 0.25}] [expr {$y_tap_top - 0.25}]
    vwire metal1 [expr {$s * $x_tap}] [expr {$y_tap_top - 0.3}] $y_tap_top 0.4
}
tap psubdiff psubdiffcont -$x_edge [expr {$y_tap_bottom - 0.25}] $x_edge [expr {$y_tap_bottom + 0.25}]

# port and probe labels
proc pin {name layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
}
pin vdd metal1 0 [expr {$y_tap_top + 0.17}]
pin vss metal1 0 [expr {$y_tap_bottom - 0.17}]
pin in_p metal2 -4.0 $y_g2
pin in_n metal2 4.0 $y_g2
pin latch_b metal2 0 $y_latch
pin set_b metal3 -5.98 $y_t2
pin reset_b metal3 5.98 $y_t2
pin mid_p metal2 -3.8 $y_s3
pin mid_n metal2 3.8 $y_s3
pin out_p metal2 -4.0 $y_t1
pin out_n metal2 4.0 $y_t1
pin tail metal2 0 $y_s1

gds write sa_latch.gds
quit -noprompt
