# sukha_dac: trim DAC, fixed copy currents and the drain loops

set build_dir build/layout
file mkdir $build_dir

source layout/geometry.tcl

# Device cells

# Every transistor sits in its own generator ring, which is the tap that the
# latch-up rules want beside it. Metal1 goes on the ring's long sides only, as
# in sukha_out.
proc device_cell {kind w l nf} {
    global drawn
    set cell [string map {. p} sukha_dac_${kind}_w${w}_l${l}_nf${nf}]
    if {[info exists drawn($cell)]} {return $cell}
    load $cell
    box 0 0 0 0
    switch $kind {
        nfet - pfet {
            set params [list w $w l $l nf $nf guard 1 viagl 100 viagr 100 viagt 0 viagb 0]
            set device sky130_fd_pr__${kind}_g5v0d10v5
        }
        res {
            set params [list w 0.35 l $l guard 1 viagl 100 viagr 100]
            set device sky130_fd_pr__res_high_po_0p35
        }
        mim {
            # 45 um is past the 30 um that the generator's dialog allows. The
            # draw procedure takes it as it is, and both decks pass it.
            set params [list w $w l $l]
            set device sky130_fd_pr__cap_mim_m3_1
        }
    }
    sky130::${device}_draw [dict merge [sky130::${device}_defaults] $params]
    set drawn($cell) 1
    return $cell
}

# Half width and half height of a cell, and its pins from the centre as
# {x y net side style}. The side names the channel that the pin is wired to,
# and the style how it lands: on a stripe, a gate contact or a capacitor plate.
proc outline {kind w l nf} {
    switch $kind {
        nfet - pfet {
            set ring [expr {$nf * ($l + 0.29) / 2.0 + 0.67}]
            if {$kind eq "nfet"} {
                return [list [expr {$ring + 0.33}] [expr {$w / 2.0 + 1.295}]]
            }
            return [list [expr {$ring + 0.475}] [expr {$w / 2.0 + 1.485}]]
        }
        res {return [list 0.95 [expr {$l / 2.0 + 2.855}]]}
        mim {return [list [expr {$w / 2.0 + 0.93}] [expr {$l / 2.0 + 0.2}]]}
    }
}

# With nf fingers the generator puts drains on the even stripes counted from
# the left and sources on the odd ones. Each finger has its own gate contacts.
proc pins {kind w l nf nets} {
    set list {}
    switch $kind {
        nfet - pfet {
            lassign $nets drain gate source body
            set pitch [expr {$l + 0.29}]
            set gate_y [expr {-$w / 2.0 - ($kind eq "nfet" ? 0.275 : 0.32)}]
            for {set stripe 0} {$stripe <= $nf} {incr stripe} {
                set net [expr {$stripe % 2 == 0 ? $drain : $source}]
                lappend list [list [expr {($stripe - $nf / 2.0) * $pitch}] [expr {$w / 2.0 - 0.2}] $net top stripe]
            }
            for {set finger 0} {$finger < $nf} {incr finger} {
                lappend list [list [expr {($finger + 0.5 - $nf / 2.0) * $pitch}] $gate_y $gate bottom gate]
            }
            set ring [expr {$nf * $pitch / 2.0 + 0.67}]
            lappend list [list [expr {-$ring}] 0 $body top stripe]
        }
        res {
            lassign $nets first second body
            set end [expr {$l / 2.0 + 1.6}]
            lappend list [list 0 $end $first top gate]
            lappend list [list 0 [expr {-$end}] $second bottom gate]
            lappend list [list -0.74 0 $body top stripe]
        }
        mim {
            lassign $nets top bottom
            lappend list [list 0 [expr {-$l / 2.0 + 0.195}] $top bottom plate]
            lappend list [list [expr {$w / 2.0 + 0.67}] [expr {-$l / 2.0 - 0.14}] $bottom bottom plate]
        }
    }
    return $list
}

# Floorplan

# A row is a list of devices {name kind w l nf nets gap}, w per finger, gap
# to the previous cell. Nets are drain gate source body, or the resistor's
# ends and body, or the capacitor's top and bottom plate. Rows are placed
# bottom to top, each with a channel of metal3 tracks below it for gates and
# one above it for drains, sources and rings.

# N cells stand 1 um apart, which keeps their implant edges apart. P cells
# on one body abut, so their wells merge.
proc nmos {name w l nf drain gate source {gap 1.0}} {
    return [list $name nfet $w $l $nf [list $drain $gate $source vss] $gap]
}

proc pmos {name w l nf drain gate source {body vdd} {gap 0}} {
    return [list $name pfet $w $l $nf [list $drain $gate $source $body] $gap]
}

# NMOS mirrors of vbn, the reference of the fixed_p diode in the middle
set row [list [nmos dummy_vbn_left 2 4 1 vss vss vss 0]]
foreach item {
    {fixed_sink0 2 sink_leg0} {base_sink0 2 base_sink_leg} {drain0 2 drain_leg}
    {fixed_sink1 2 sink_leg1} {base_sink1 2 base_sink_leg} {drain1 2 drain_leg}
    {rp_tail 4 rp_tail_leg} {trim_ref 3 trim_ref} {fixed_ref 7 fixed_p} {fn_tail 2 fn_tail_leg}
    {drain2 2 drain_leg} {base_sink2 2 base_sink_leg} {fixed_sink2 2 sink_leg2}
    {drain3 2 drain_leg} {base_sink3 2 base_sink_leg} {fixed_sink3 2 sink_leg3}
} {
    lassign $item name w drain
    lappend row [nmos $name $w 4 1 $drain vbn vss]
}
lappend row [nmos dummy_vbn_right 2 4 1 vss vss vss]
set vbn_mirrors $row

# PMOS mirrors of fixed_p, fingers of 20 um, the diode in the middle
set row [list [pmos dummy_fixed_left 20 4 1 vdd vdd vdd]]
foreach item {
    {fixed_source0 1 source_leg0} {fixed_source1 1 source_leg1} {base_source 4 base_source_leg}
    {fp_tail 1 fp_tail_leg} {fixed_diode_p 4 fixed_p} {rn_tail 2 rn_tail_leg}
    {feed 4 feed_leg} {fixed_source2 1 source_leg2} {fixed_source3 1 source_leg3}
} {
    lassign $item name nf drain
    lappend row [pmos $name 20 4 $nf $drain fixed_p vdd]
}
lappend row [pmos dummy_fixed_right 20 4 1 vdd vdd vdd]
set fixed_mirrors $row

# NMOS switches
set row {}
foreach bit {0 1 2 3} {
    lappend row [nmos fixed_sink_switch$bit 1 0.5 1 fpd u$bit sink_leg$bit]
}
lappend row [nmos base_sink_switch 2 0.5 1 rpd u3 base_sink_leg]
lappend row [nmos drain_switch 2 0.5 1 rn u3 drain_leg]
lappend row [nmos rp_tail_switch 1 0.5 1 rp_tail u3 rp_tail_leg]
lappend row [nmos fn_tail_switch 1 0.5 1 fn_tail u3 fn_tail_leg]
lappend row [nmos trim_switch 2 0.5 1 trim_p u0 trim_ref]
foreach bit {0 1 2 3} {
    lappend row [nmos ramp_n$bit 1 0.5 1 ub$bit u$bit vss]
}
lappend row [nmos rn_short 1 0.5 1 rn ub3 rnd]
lappend row [nmos fp_short_n 1 0.5 1 fp ub3 fpd]
lappend row [nmos fn_short_n 1 0.5 1 fn ub3 fnd]
lappend row [nmos fp_plate_loop 1 0.5 1 fp_plate u3 fpd]
lappend row [nmos fp_plate_wait 1 0.5 1 fp_plate ub3 rn]
foreach bit {0 1 2 3 4} {
    lappend row [nmos sink_switch$bit 1 0.5 1 rpd t$bit sink$bit]
}
foreach bit {0 1 2 3 4} {
    lappend row [nmos source_switch$bit 1 0.5 1 source$bit t$bit rnd]
}
lset row 0 end 0
set nmos_switches $row

# PMOS switches
set row {}
foreach bit {0 1 2 3} {
    lappend row [pmos fixed_source_switch$bit 1 0.5 1 source_leg$bit ub$bit fnd]
}
lappend row [pmos base_source_switch 2 0.5 1 base_source_leg ub3 rnd]
lappend row [pmos feed_switch 2 0.5 1 feed_leg ub3 rp]
lappend row [pmos rn_tail_switch 1 0.5 1 rn_tail_leg ub3 rn_tail]
lappend row [pmos fp_tail_switch 1 0.5 1 fp_tail_leg ub3 fp_tail]
foreach bit {0 1 2 3} {
    lappend row [pmos ramp_p$bit 2 0.5 1 ub$bit u$bit vdd]
}
lappend row [pmos rp_short 2 0.5 1 rp u3 rpd]
lappend row [pmos fp_short_p 2 0.5 1 fp u3 fpd]
lappend row [pmos fn_short_p 2 0.5 1 fn u3 fnd]
lappend row [pmos fn_plate_loop 2 0.5 1 fn_plate ub3 fnd]
lappend row [pmos fn_plate_wait 2 0.5 1 fn_plate u3 rp]
set pmos_switches $row

# Loop amplifiers, NMOS
set nmos_loops [list \
    [nmos rp_plus 4 2 1 rp_mirror rpd rp_tail 0] \
    [nmos rp_minus 4 2 1 rp vcm rp_tail] \
    [nmos rn_diode 4 2 1 rn_mirror rn_mirror vss] \
    [nmos rn_out 4 2 1 rn rn_mirror vss] \
    [nmos fp_sink_diode 4 4 1 fp_sink fp_sink vss] \
    [nmos fp_down 4 4 1 fp fp_sink vss] \
    [nmos fp_source_diode 4 4 1 fp_source fp_source vss] \
    [nmos fp_turn 4 4 1 fp_up fp_source vss] \
    [nmos fn_plus 10 1 1 fn_source fnd fn_tail] \
    [nmos fn_minus 10 1 1 fn_sink rp fn_tail] \
    [nmos fn_down_diode 4 4 1 fn_down fn_down vss] \
    [nmos fn_down 4 4 1 fn fn_down vss]]

# Loop amplifiers, PMOS. The rn and fp pairs have wells of their own, tied to
# their tails, so they stand apart from the vdd well.
set pmos_loops [list \
    [pmos rp_diode 4 2 1 rp_mirror rp_mirror vdd] \
    [pmos rp_out 4 2 1 rp rp_mirror vdd] \
    [pmos fp_up_diode 4 4 1 fp_up fp_up vdd] \
    [pmos fp_up 4 4 1 fp fp_up vdd] \
    [pmos fn_source_diode 4 4 1 fn_source fn_source vdd] \
    [pmos fn_up 4 4 1 fn fn_source vdd] \
    [pmos fn_sink_diode 4 4 1 fn_sink fn_sink vdd] \
    [pmos fn_turn 4 4 1 fn_down fn_sink vdd] \
    [pmos rn_plus 20 2 1 rn_mirror rnd rn_tail rn_tail 4.0] \
    [pmos rn_minus 20 2 1 rn vcm rn_tail rn_tail] \
    [pmos fp_plus 10 1 1 fp_sink fpd fp_tail fp_tail 4.0] \
    [pmos fp_minus 10 1 1 fp_source rn fp_tail fp_tail]]

# MOS capacitors of fp and fn
set mos_caps [list \
    [pmos fp_cap 25 20 4 vdd fp vdd] \
    [nmos fn_cap 25 20 4 vss fn vss 4.0]]

# Nulling resistors
set resistors [list \
    [list rp_null res 0.35 10 1 {rp_zero rpd vss} 0] \
    [list rn_null res 0.35 10 1 {rn_zero rnd vss} 2.0] \
    [list fp_null res 0.35 20 1 {fp_zero fp_plate vss} 2.0] \
    [list fn_null res 0.35 20 1 {fn_zero fn_plate vss} 2.0]]

# Miller capacitors
set output_miller [list \
    [list rp_miller mim 25 25 1 {rp rp_zero} 0] \
    [list rn_miller mim 25 25 1 {rn rn_zero} 3.0]]
set floating_miller [list \
    [list fp_miller mim 45 45 1 {fp fp_zero} 0] \
    [list fn_miller mim 45 45 1 {fn fn_zero} 3.0]]

# Trim arrays

# Every trim unit is the 2/8 device. The maps are point-symmetric about the
# centre, so each code leg, the diodes and the copies share one centroid. Bit
# 0 takes the centre, x marks an inner dummy, and a ring of dummies surrounds
# each map. P: D diode, C copy, 0 to 4 source legs. N: N diode, 0 to 4 sinks.
set pmos_map {
    {4 D 3 C 4 2 4 C 3 D 4}
    {x 4 C D 4 3 2 D C 4 3}
    {x 4 D C 1 0 1 C D 4 x}
    {3 4 C D 2 3 4 D C 4 x}
    {4 D 3 C 4 2 4 C 3 D 4}
}
set nmos_map {
    {4 N 3 4 2 4 3 N 4}
    {x 4 N 3 4 2 N 3 4}
    {x N 4 1 0 1 4 N x}
    {4 3 N 2 4 3 N 4 x}
    {4 N 3 4 2 4 3 N 4}
}

proc trim_unit {kind letter} {
    if {$kind eq "p"} {
        switch $letter {
            D {return [pmos trim_diode_p 2 8 1 trim_p trim_p vdd]}
            C {return [pmos trim_copy 2 8 1 trim_n trim_p vdd]}
            x {return [pmos trim_dummy_p 2 8 1 vdd vdd vdd]}
            default {return [pmos trim_source$letter 2 8 1 source$letter trim_p vdd]}
        }
    }
    switch $letter {
        N {return [nmos trim_diode_n 2 8 1 trim_n trim_n vss]}
        x {return [nmos trim_dummy_n 2 8 1 vss vss vss]}
        default {return [nmos trim_sink$letter 2 8 1 sink$letter trim_n vss]}
    }
}

proc trim_rows {kind map} {
    set width [expr {[llength [lindex $map 0]] + 2}]
    set ring [lrepeat $width x]
    set result {}
    foreach letters [concat [list $ring] [lmap line $map {concat x $line x}] [list $ring]] {
        set row {}
        foreach letter $letters {
            lappend row [trim_unit $kind $letter]
        }
        lset row 0 end 0
        lappend result $row
    }
    return $result
}

# Groups that share a row stand 4 um apart, so that an n-well keeps its
# spacing to the next group.
proc side_by_side {args} {
    set row [lindex $args 0]
    foreach group [lrange $args 1 end] {
        lset group 0 end 4.0
        set row [concat $row $group]
    }
    return $row
}

set rows {}
foreach nmos_row [trim_rows n $nmos_map] pmos_row [trim_rows p $pmos_map] {
    lappend rows [side_by_side $nmos_row $pmos_row]
}
lappend rows [side_by_side $vbn_mirrors $fixed_mirrors]
lappend rows [side_by_side $nmos_switches $pmos_switches]
lappend rows [side_by_side $nmos_loops $pmos_loops $resistors $floating_miller]
lappend rows [side_by_side $mos_caps $output_miller]

# Placement

set track_pitch 0.8
set placed {}
set channels {}
set y 0
set row_index 0
load sukha_dac_placed
foreach row $rows {
    set half_height 0
    foreach device $row {
        lassign $device name kind w l nf nets gap
        lassign [outline $kind $w $l $nf] half_x half_y
        set half_height [expr {max($half_height, $half_y)}]
    }

    # nets of each channel, in the order met
    set low_nets {}
    set high_nets {}
    foreach device $row {
        lassign $device name kind w l nf nets gap
        foreach pin [pins $kind $w $l $nf $nets] {
            lassign $pin px py net side
            if {$side eq "top"} {
                if {$net ni $high_nets} {lappend high_nets $net}
            } elseif {$net ni $low_nets} {
                lappend low_nets $net
            }
        }
    }

    set low_tracks {}
    set track_y [expr {$y + 0.5}]
    foreach net $low_nets {
        dict set low_tracks $net $track_y
        set track_y [expr {$track_y + $track_pitch}]
    }
    set centre [expr {$track_y + 1.0 + $half_height}]
    set high_tracks {}
    set track_y [expr {$centre + $half_height + 1.5}]
    foreach net $high_nets {
        dict set high_tracks $net $track_y
        set track_y [expr {$track_y + $track_pitch}]
    }
    set y [expr {$track_y + 1.5}]

    set x 0
    foreach device $row {
        lassign $device name kind w l nf nets gap
        lassign [outline $kind $w $l $nf] half_x half_y
        set x [expr {$x + $gap + $half_x}]
        set cell [device_cell $kind $w $l $nf]
        load sukha_dac_placed
        box [on_grid $x]um [on_grid $centre]um [on_grid $x]um [on_grid $centre]um
        getcell $cell child 0 0
        lappend placed [list $row_index [on_grid $x] [on_grid $centre] $kind $w $l $nf $nets]
        set x [expr {$x + $half_x}]
    }
    lappend channels [list $low_tracks $high_tracks]
    incr row_index
}

# The rest is painted flat, because vias that land on a device's contacts from
# another cell break Magic's rules on contacts between cells.
flatten sukha_dac
load sukha_dac

# Pins to their tracks

# Metal2 runs straight from each pin to its net's track in the channel, where
# a via2 lands it. A capacitor plate drops on metal4 and lands with a via3.
set track_ends {}
proc reach {net track_y x} {
    global track_ends
    set key [list $net $track_y]
    if {[dict exists $track_ends $key]} {
        lassign [dict get $track_ends $key] low high
        dict set track_ends $key [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set track_ends $key [list $x $x]
    }
}

proc wire_pin {x pin_y net side style tracks} {
    set track_y [dict get $tracks $net]
    reach $net $track_y $x
    switch $style {
        stripe {
            area metal1 [expr {$x - 0.16}] [expr {$pin_y - 0.13}] [expr {$x + 0.16}] [expr {$pin_y + 0.13}]
        }
        gate {
            area metal1 [expr {$x - 0.13}] [expr {$pin_y - 0.16}] [expr {$x + 0.13}] [expr {$pin_y + 0.16}]
        }
    }
    if {$style eq "plate"} {
        area metal4 [expr {$x - 0.24}] [expr {$track_y - 0.2}] [expr {$x + 0.24}] [expr {$pin_y + 0.5}]
        area via3 [expr {$x - 0.16}] [expr {$track_y - 0.16}] [expr {$x + 0.16}] [expr {$track_y + 0.16}]
        return
    }
    area via1 [expr {$x - 0.13}] [expr {$pin_y - 0.13}] [expr {$x + 0.13}] [expr {$pin_y + 0.13}]
    if {$side eq "top"} {
        area metal2 [expr {$x - 0.16}] [expr {$pin_y - 0.16}] [expr {$x + 0.16}] [expr {$track_y + 0.2}]
    } else {
        area metal2 [expr {$x - 0.16}] [expr {$track_y - 0.2}] [expr {$x + 0.16}] [expr {$pin_y + 0.16}]
    }
    area via2 [expr {$x - 0.14}] [expr {$track_y - 0.14}] [expr {$x + 0.14}] [expr {$track_y + 0.14}]
}

foreach device $placed {
    lassign $device row cx cy kind w l nf nets
    lassign [lindex $channels $row] low_tracks high_tracks
    foreach pin [pins $kind $w $l $nf $nets] {
        lassign $pin px py net side style
        set tracks [expr {$side eq "top" ? $high_tracks : $low_tracks}]
        wire_pin [expr {$cx + $px}] [expr {$cy + $py}] $net $side $style $tracks
    }
}

# Trunks

# A net met in more than one channel gets a metal4 trunk left of the block,
# one pitch a net, with a via3 on each of its tracks.
set trunk_nets {}
set net_tracks {}
foreach key [dict keys $track_ends] {
    lassign $key net track_y
    dict lappend net_tracks $net $track_y
}
foreach net [lsort [dict keys $net_tracks]] {
    if {[llength [dict get $net_tracks $net]] > 1} {lappend trunk_nets $net}
}

set trunk_x {}
set column 0
foreach net $trunk_nets {
    dict set trunk_x $net [expr {-2.0 - $column * 0.9}]
    incr column
}

dict for {key ends} $track_ends {
    lassign $key net track_y
    lassign $ends low high
    set low [expr {$low - 0.3}]
    set high [expr {$high + 0.3}]
    if {[dict exists $trunk_x $net]} {
        set x [dict get $trunk_x $net]
        set low [expr {min($low, $x - 0.3)}]
        area via3 [expr {$x - 0.16}] [expr {$track_y - 0.16}] [expr {$x + 0.16}] [expr {$track_y + 0.16}]
    }
    area metal3 $low [expr {$track_y - 0.2}] $high [expr {$track_y + 0.2}]
}

dict for {net x} $trunk_x {
    set levels [lsort -real [dict get $net_tracks $net]]
    area metal4 [expr {$x - 0.25}] [expr {[lindex $levels 0] - 0.3}] [expr {$x + 0.25}] [expr {[lindex $levels end] + 0.3}]
}

# Ports

foreach port {vdd vss vbn vcm t4 t3 t2 t1 t0 u3 u2 u1 u0 rp fp rn fn rpd rnd fpd fnd} {
    set level [lindex [lsort -real [dict get $net_tracks $port]] 0]
    if {[dict exists $trunk_x $port]} {
        set x [dict get $trunk_x $port]
        tag $port metal4 [expr {$x - 0.25}] [expr {$level - 0.2}] [expr {$x + 0.25}] [expr {$level + 0.2}]
    } else {
        lassign [dict get $track_ends [list $port $level]] low high
        tag $port metal3 [expr {$low - 0.3}] [expr {$level - 0.2}] [expr {$low + 0.3}] [expr {$level + 0.2}]
    }
}

gds write $build_dir/sukha_dac.gds
quit -noprompt
