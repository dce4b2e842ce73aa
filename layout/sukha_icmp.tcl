# sukha_icmp: comparator, latch and local vbn diode in two bands of ringed devices

set build_dir build/layout
file mkdir $build_dir

source layout/geometry.tcl

# Devices

# Every transistor sits in its own guard ring, which ties its body: an NMOS ring
# to vss, a PMOS ring in its own well to the device's bulk net. The gate contact
# is on top only, so gates leave upwards and drains, sources and rings downwards.
# Each entry is name, type, W, L, drain, gate, source, bulk.
#
# Resistors stand among them as name, r, W, L of one segment, segments, and the
# nets at their ends. The 200 um summing resistor is a snake of eight segments
# with both ends at the bottom. Its seven bends extract 3.25 um short, so each
# segment is drawn 0.41 um longer. The Miller resistor is straight, with one end
# up and one down.
set clock_devices {
    {xclk_n n 1 0.5 clkb clk vss vss}
    {xclk_p p 2 0.5 clkb clk dvdd dvdd}
    {xshift_na n 4 0.5 shift_a clk vss vss}
    {xshift_nb n 4 0.5 shift_b clkb vss vss}
    {xshift_pa p 0.5 1 shift_a shift_b vdd vdd}
    {xshift_pb p 0.5 1 shift_b shift_a vdd vdd}
    {xbuf_n n 1 0.5 shift_c shift_b vss vss}
    {xbuf_p p 2 0.5 shift_c shift_b vdd vdd}
    {xstrobe_n n 0.5 1 strobe shift_c vss vss}
    {xstrobe_p p 1 1 strobe shift_c vdd vdd}
}
set latch_devices {
    {xlatch_sw p 2 0.5 latch_sw strobe vdd vdd}
    {xlatch_tail p 5 4 latch_tail pbias latch_sw vdd}
    {xlatch_a p 2 1 latch_p pre_b latch_tail latch_tail}
    {xlatch_b p 2 1 latch_q pre_a latch_tail latch_tail}
    {xlatch_pa p 2 0.5 out_a out_b latch_p latch_tail}
    {xlatch_pb p 2 0.5 out_b out_a latch_q latch_tail}
    {xlatch_na n 1 0.5 out_a out_b vss vss}
    {xlatch_nb n 1 0.5 out_b out_a vss vss}
    {xreset_a n 0.5 0.5 out_a strobe vss vss}
    {xreset_b n 0.5 0.5 out_b strobe vss vss}
    {xreset_p n 0.5 0.5 latch_p strobe vss vss}
    {xreset_q n 0.5 0.5 latch_q strobe vss vss}
}
set hold_devices {
    {xhold_p1 p 2 0.5 nor_a out_a vdd vdd}
    {xhold_p2 p 2 0.5 hold holdb nor_a vdd}
    {xhold_n1 n 1 0.5 hold out_a vss vss}
    {xhold_n2 n 1 0.5 hold holdb vss vss}
    {xholdb_p1 p 2 0.5 nor_b out_b vdd vdd}
    {xholdb_p2 p 2 0.5 holdb hold nor_b vdd}
    {xholdb_n1 n 1 0.5 holdb out_b vss vss}
    {xholdb_n2 n 1 0.5 holdb hold vss vss}
    {xcmp_n n 1 0.5 cmp holdb vss vss}
    {xcmp_p p 2 0.5 cmp holdb dvdd dvdd}
}
set preamp_devices {
    {xpre_tail p 2 4 pre_tail pbias vdd vdd}
    {xpre_load_a n 1 2 pre_a pre_a vss vss}
    {xpre_p p 4 1 pre_a sum pre_tail pre_tail}
    {xpre_n p 4 1 pre_b balance pre_tail pre_tail}
    {xpre_load_b n 1 2 pre_b pre_b vss vss}
    {xbalance_src p 5 4 balance pbias vdd vdd}
    {xbalance n 5 4 balance balance vss vss}
    {xsum_r r 0.35 25.41 8 sum balance}
}

# The reference mirror and the local diode as A B B A between dummies, so that
# a gradient across the row moves both alike. xref's halves are its two fingers.
set reference_devices {
    {dummy_ref_left n 10 4 vss vss vss vss}
    {xref_a n 10.15 4 sum ibc vss vss}
    {xdiode_a n 10 4 ibc ibc vss vss}
    {xdiode_b n 10 4 ibc ibc vss vss}
    {xref_b n 10.15 4 sum ibc vss vss}
    {dummy_ref_right n 10 4 vss vss vss vss}
}
set bias_devices {
    {xpbias_sink n 5 4 pbias ibc vss vss}
    {xfollow_sink n 5 4 pcasc ibc vss vss}
    {xupcasc_sink n 2.5 4 upcasc ibc vss vss}
    {xamp_tail n 2 4 amp_tail ibc vss vss}
    {xamp_p n 10 1 amp_d sn amp_tail vss}
    {xamp_n n 10 1 reg vcm amp_tail vss}
    {xfollow n 4 2 vdd vcm pcasc vss}
    {xpbias p 5 4 pbias pbias vdd vdd}
    {xamp_load p 4 2 amp_d amp_d vdd vdd}
    {xamp_out p 4 2 reg amp_d vdd vdd}
    {xupcasc p 1 4 upcasc upcasc vdd vdd}
    {xmiller_r r 0.5 22 1 reg miller}
    {xpcasc p 20 1 sum pcasc sp sp}
    {xncasc p 20 1 sum pcasc copy copy}
}

# xsource and xcopy, and their cascodes, are each drawn as two halves of W 10 in
# A B B A between dummies. LVS merges the halves back into the schematic's W 20.
set sense_devices {
    {dummy_mirror_left p 10 4 vdd vdd vdd vdd}
    {xsource_a p 10 4 srcmid reg vdd vdd}
    {xcopy_a p 10 4 copymid reg vdd vdd}
    {xcopy_b p 10 4 copymid reg vdd vdd}
    {xsource_b p 10 4 srcmid reg vdd vdd}
    {dummy_mirror_right p 10 4 vdd vdd vdd vdd}
    {dummy_cascode_left p 10 1 vdd vdd vdd vdd}
    {xsource_casc_a p 10 1 sn upcasc srcmid vdd}
    {xcopy_casc_a p 10 1 copy upcasc copymid vdd}
    {xcopy_casc_b p 10 1 copy upcasc copymid vdd}
    {xsource_casc_b p 10 1 sn upcasc srcmid vdd}
    {dummy_cascode_right p 10 1 vdd vdd vdd vdd}
}

# MIM capacitors as name, side, top plate net, bottom plate net
set capacitors {
    {xpre_c_a 5 pre_a vss}
    {xpre_c_b 5 pre_b vss}
    {xsum_c 10 sum vss}
    {xbalance_c 10 balance vss}
    {xmiller 17 miller sn}
}

# Device cells

proc mos_cell {type w l} {
    set cell [string map {. p} "sukha_icmp_${type}_w${w}_l${l}"]
    if {[lsearch [cellname list allcells] $cell] < 0} {
        load $cell
        box 0 0 0 0
        set kind [expr {$type eq "n" ? "nfet" : "pfet"}]
        set defaults [sky130::sky130_fd_pr__${kind}_g5v0d10v5_defaults]
        # Metal1 goes on the long sides of a ring only, as in sukha_out
        sky130::sky130_fd_pr__${kind}_g5v0d10v5_draw [dict merge $defaults \
            [list w $w l $l nf 1 guard 1 topc 1 botc 0 viagl 100 viagr 100 viagt 0 viagb 0]]
    }
    return $cell
}

proc resistor_cell {name w l segments} {
    set cell sukha_icmp_$name
    load $cell
    box 0 0 0 0
    set defaults [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
    set snake [expr {$segments > 1}]
    sky130::sky130_fd_pr__res_high_po_0p35_draw [dict merge $defaults \
        [list w $w l $l nx $segments snake $snake guard 0]]
    return $cell
}

proc capacitor_cell {side} {
    set cell sukha_icmp_mim_$side
    if {[lsearch [cellname list allcells] $cell] < 0} {
        load $cell
        box 0 0 0 0
        set defaults [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
        sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge $defaults [list w $side l $side]]
    }
    return $cell
}

# Offsets of the generator's shapes from a device's centre, read from its
# output. The gate contact on top only shifts the diffusion down a little.
dict set shift n 0.155
dict set shift p 0.18
dict set gate_above n 0.275
dict set gate_above p 0.32
dict set half_width n 1.145
dict set half_width p 1.29

# Floorplan

# Devices stand in two bands of one row each. Every band has a routing channel
# for drains, sources and rings below its row on metal3, and one for gates
# above it. Nets that reach more than one channel meet on metal4 columns, and
# the capacitors sit above the upper band's gate channel.
set bands [list \
    [list $clock_devices $latch_devices $hold_devices $preamp_devices] \
    [list $sense_devices $bias_devices $reference_devices]]
set device_gap 2.5
set group_gap 4.0
set row_half 13.4
set track_pitch 0.9
set channel_gap 1.5
set band_gap 1.5

# Pins are {net channel x y}, with y from the band's centre to the end of the
# pad that faces the channel.
set pins {}
set devices {}
set resistor_list {}

proc add_pin {net channel x y} {
    global pins
    lappend pins [list $net $channel $x $y]
}

# Positions along each band
set band_right {}
foreach band $bands band_index {0 1} {
    set cursor 0.0
    foreach group $band {
        foreach entry $group {
            if {[lindex $entry 1] eq "r"} {
                lassign $entry name type w l segments first_net second_net
                set span [expr {$segments * $w + ($segments - 1) * 0.48}]
                set half [expr {$span / 2.0 + 0.46}]
                lappend resistor_list [list $name $w $l $segments $first_net $second_net \
                    [expr {$cursor + $half}] $band_index]
            } else {
                lassign $entry name type w l
                set half [expr {$l / 2.0 + [dict get $half_width $type]}]
                lappend devices [concat $entry [expr {$cursor + $half}] $band_index]
            }
            set cursor [expr {$cursor + 2.0 * $half + $device_gap}]
        }
        set cursor [expr {$cursor + $group_gap - $device_gap}]
    }
    lappend band_right [expr {$cursor - $group_gap}]
}

# Pins

foreach device $devices {
    lassign $device name type w l drain gate source bulk x band
    set offset [dict get $shift $type]
    set stripe [expr {$l / 2.0 + 0.145}]
    set ring [expr {$l / 2.0 + 0.815}]
    set low [expr {-$w / 2.0 - $offset + 0.06}]
    add_pin $drain low$band [expr {$x - $stripe}] $low
    add_pin $source low$band [expr {$x + $stripe}] $low
    add_pin $bulk low$band [expr {$x - $ring}] [expr {-$w / 2.0 - 0.45}]
    add_pin $gate high$band $x [expr {$w / 2.0 - $offset + [dict get $gate_above $type]}]
}
foreach resistor $resistor_list {
    lassign $resistor name w l segments first_net second_net x band
    if {$segments > 1} {
        set span [expr {$segments * $w + ($segments - 1) * 0.48}]
        foreach net [list $first_net $second_net] side {-1 1} {
            add_pin $net low$band [expr {$x + $side * ($span / 2.0 - $w / 2.0)}] [expr {-$l / 2.0 + 0.1}]
        }
    } else {
        set end [expr {$l / 2.0 + 2.05}]
        add_pin $first_net high$band $x [expr {$end - 0.05}]
        add_pin $second_net low$band $x [expr {-$end + 0.05}]
    }
}

# Capacitors, over the right end of the upper band. The generator puts the
# bottom plate's metal4 on the right; both plates leave downwards on metal4 to
# the upper gate channel.
set cap_gap 4.0
set cap_width 0.0
foreach entry $capacitors {
    set cap_width [expr {$cap_width + [lindex $entry 1] + 1.86 + $cap_gap}]
}
set cap_x [expr {[lindex $band_right 0] - $cap_width + $cap_gap}]
set cap_pins {}
foreach entry $capacitors {
    lassign $entry name side top_net bottom_net
    set x [expr {$cap_x + $side / 2.0 + 0.93}]
    lappend cap_pins [list $name $side $top_net $bottom_net $x]
    lappend pins [list $top_net high0 [expr {$x - 0.73}] cap]
    lappend pins [list $bottom_net high0 [expr {$x + $side / 2.0 + 0.67}] cap]
    set cap_x [expr {$cap_x + $side + 1.86 + $cap_gap}]
}

# Columns

# A column stands at the middle of its net's pins, moved right where it would
# meet another column or a capacitor's metal4.
foreach pin $pins {
    lassign $pin net channel x y
    dict set in_channel $net $channel 1
}
set column_pitch 1.2
set blocked {}
foreach pin $pins {
    if {[lindex $pin 3] eq "cap"} {lappend blocked [lindex $pin 2]}
}
set wanted {}
dict for {net channels} $in_channel {
    if {[dict size $channels] > 1} {
        set xs {}
        foreach pin $pins {
            if {[lindex $pin 0] eq $net} {lappend xs [lindex $pin 2]}
        }
        set xs [lsort -real $xs]
        lappend wanted [list $net [lindex $xs [expr {[llength $xs] / 2}]]]
    }
}
set column {}
set taken {}
foreach entry [lsort -real -index 1 $wanted] {
    lassign $entry net x
    set moved 1
    while {$moved} {
        set moved 0
        foreach other [concat $blocked $taken] {
            if {abs($x - $other) < $column_pitch - 0.01} {
                set x [expr {$other + $column_pitch}]
                set moved 1
            }
        }
    }
    dict set column $net $x
    lappend taken $x
}

# Tracks

# The nets of each channel are packed onto tracks from the row outwards, left
# edge first, with each net's span reaching its column.
proc span_of {net channel} {
    global pins column
    set xs {}
    foreach pin $pins {
        lassign $pin pin_net pin_channel x y
        if {$pin_net eq $net && $pin_channel eq $channel} {lappend xs $x}
    }
    if {[dict exists $column $net]} {lappend xs [dict get $column $net]}
    set xs [lsort -real $xs]
    return [list [expr {[lindex $xs 0] - 0.4}] [expr {[lindex $xs end] + 0.4}]]
}

foreach channel {high0 low0 high1 low1} {
    set spans {}
    dict for {net channels} $in_channel {
        if {[dict exists $channels $channel]} {
            lappend spans [concat $net [span_of $net $channel]]
        }
    }
    set track_ends {}
    foreach span [lsort -real -index 1 $spans] {
        lassign $span net left right
        set index 0
        while {$index < [llength $track_ends] && [lindex $track_ends $index] > $left - 0.8} {
            incr index
        }
        if {$index == [llength $track_ends]} {
            lappend track_ends $right
        } else {
            lset track_ends $index $right
        }
        dict set track_index $net $channel [list $index $left $right]
    }
    dict set track_count $channel [llength $track_ends]
}

# Band centres: the upper band at y = 0, the lower one below both channels
# that face each other
proc channel_depth {channel} {
    global row_half channel_gap track_pitch track_count
    return [expr {$row_half + $channel_gap + ([dict get $track_count $channel] - 1) * $track_pitch}]
}
set band_y [list 0.0 [expr {-[channel_depth low0] - $band_gap - [channel_depth high1]}]]

proc track_y {net channel} {
    global band_y row_half channel_gap track_pitch track_index
    set band [string index $channel end]
    set index [lindex [dict get $track_index $net $channel] 0]
    set distance [expr {$row_half + $channel_gap + $index * $track_pitch}]
    if {[string match low* $channel]} {set distance [expr {-$distance}]}
    return [expr {[lindex $band_y $band] + $distance}]
}

# Placement

load sukha_icmp_placed
foreach device $devices {
    lassign $device name type w l drain gate source bulk x band
    set cell [mos_cell $type $w $l]
    load sukha_icmp_placed
    box [on_grid $x]um [on_grid [lindex $band_y $band]]um [on_grid $x]um [on_grid [lindex $band_y $band]]um
    getcell $cell child 0 0
}
foreach resistor $resistor_list {
    lassign $resistor name w l segments first_net second_net x band
    set cell [resistor_cell $name $w $l $segments]
    load sukha_icmp_placed
    box [on_grid $x]um [on_grid [lindex $band_y $band]]um [on_grid $x]um [on_grid [lindex $band_y $band]]um
    getcell $cell child 0 0
}
set cap_bottom [expr {[channel_depth high0] + 2.3}]
foreach cap $cap_pins {
    lassign $cap name side top_net bottom_net x
    set cell [capacitor_cell $side]
    load sukha_icmp_placed
    set y [expr {$cap_bottom + $side / 2.0 + 0.2}]
    box [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    getcell $cell child 0 0
}

# The rest is painted flat, because vias that land on a device's contacts from
# another cell break Magic's rules on contacts between cells.
load sukha_icmp_placed
flatten sukha_icmp
load sukha_icmp

# Pads

# A via1 on a device's metal1 with metal2 over it. Drain, source and ring vias
# sit at the lower end of their stripes, gate vias on the gate contact.
proc down_pad {x y} {
    area metal1 [expr {$x - 0.16}] [expr {$y - 0.05}] [expr {$x + 0.16}] [expr {$y + 0.31}]
    area via1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$y + 0.26}]
    area metal2 [expr {$x - 0.16}] $y [expr {$x + 0.16}] [expr {$y + 0.31}]
}

proc up_pad {x y} {
    area metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    area via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    area metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

foreach device $devices {
    lassign $device name type w l drain gate source bulk x band
    set centre [lindex $band_y $band]
    set offset [dict get $shift $type]
    set stripe [expr {$l / 2.0 + 0.145}]
    set ring [expr {$l / 2.0 + 0.815}]
    set low [expr {$centre - $w / 2.0 - $offset + 0.06}]
    down_pad [expr {$x - $stripe}] $low
    down_pad [expr {$x + $stripe}] $low
    down_pad [expr {$x - $ring}] [expr {$centre - $w / 2.0 - 0.45}]
    up_pad $x [expr {$centre + $w / 2.0 - $offset + [dict get $gate_above $type]}]
}

# Resistor ends. The snake's ends are bare li, so they get mcon and metal1 here.
foreach resistor $resistor_list {
    lassign $resistor name w l segments first_net second_net x band
    set centre [lindex $band_y $band]
    if {$segments > 1} {
        set span [expr {$segments * $w + ($segments - 1) * 0.48}]
        set bottom [expr {$centre - $l / 2.0}]
        foreach side {-1 1} {
            set end [expr {$x + $side * ($span / 2.0 - $w / 2.0)}]
            area metal1 [expr {$end - 0.175}] [expr {$bottom + 0.05}] [expr {$end + 0.175}] [expr {$bottom + 2.11}]
            area viali [expr {$end - 0.085}] [expr {$bottom + 0.2}] [expr {$end + 0.085}] [expr {$bottom + 1.96}]
            area via1 [expr {$end - 0.13}] [expr {$bottom + 0.1}] [expr {$end + 0.13}] [expr {$bottom + 0.36}]
            area metal2 [expr {$end - 0.16}] [expr {$bottom + 0.1}] [expr {$end + 0.16}] [expr {$bottom + 0.36}]
        }
    } else {
        set end [expr {$l / 2.0 + 2.05}]
        foreach y [list [expr {$centre + $end - 0.31}] [expr {$centre - $end + 0.05}]] {
            area via1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$y + 0.26}]
            area metal2 [expr {$x - 0.16}] $y [expr {$x + 0.16}] [expr {$y + 0.26}]
        }
    }
}

# Tracks, and straps from the pads with via2 on the track
dict for {net channels} $track_index {
    dict for {channel entry} $channels {
        lassign $entry index left right
        set y [track_y $net $channel]
        area metal3 $left [expr {$y - 0.24}] $right [expr {$y + 0.24}]
    }
}

foreach pin $pins {
    lassign $pin net channel x y
    if {$y eq "cap"} continue
    set centre [lindex $band_y [string index $channel end]]
    set y [expr {$centre + $y}]
    set track [track_y $net $channel]
    if {[string match low* $channel]} {
        area metal2 [expr {$x - 0.16}] [expr {$track - 0.24}] [expr {$x + 0.16}] [expr {$y + 0.05}]
    } else {
        area metal2 [expr {$x - 0.16}] [expr {$y - 0.05}] [expr {$x + 0.16}] [expr {$track + 0.24}]
    }
    area metal2 [expr {$x - 0.24}] [expr {$track - 0.24}] [expr {$x + 0.24}] [expr {$track + 0.24}]
    area via2 [expr {$x - 0.14}] [expr {$track - 0.14}] [expr {$x + 0.14}] [expr {$track + 0.14}]
}

# Columns, with via3 on each of their net's tracks
proc via3_pad {x y} {
    area metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    area via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

dict for {net x} $column {
    set ys {}
    dict for {channel entry} [dict get $track_index $net] {
        set y [track_y $net $channel]
        lappend ys $y
        via3_pad $x $y
    }
    set ys [lsort -real $ys]
    area metal4 [expr {$x - 0.3}] [expr {[lindex $ys 0] - 0.3}] [expr {$x + 0.3}] [expr {[lindex $ys end] + 0.3}]
}

# Capacitor plates down to their tracks
foreach cap $cap_pins {
    lassign $cap name side top_net bottom_net x
    set y [expr {$cap_bottom + $side / 2.0 + 0.2}]
    foreach net [list $top_net $bottom_net] plate_x [list [expr {$x - 0.73}] [expr {$x + $side / 2.0 + 0.67}]] \
            plate_y [list [expr {$y - $side / 2.0 + 0.3}] [expr {$y - $side / 2.0}]] half {0.3 0.24} {
        set track [track_y $net high0]
        area metal4 [expr {$plate_x - $half}] [expr {$track - 0.3}] [expr {$plate_x + $half}] $plate_y
        via3_pad $plate_x $track
    }
}

# Ports, each on one of its tracks at the track's left end
foreach port {vdd dvdd vss vcm sp sn ibc clk cmp} {
    set channel [lindex [dict keys [dict get $track_index $port]] 0]
    lassign [dict get $track_index $port $channel] index left right
    set y [track_y $port $channel]
    tag $port metal3 $left [expr {$y - 0.24}] [expr {$left + 0.4}] [expr {$y + 0.24}]
}

gds write $build_dir/sukha_icmp.gds
quit -noprompt
