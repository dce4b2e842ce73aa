# sukha_out: output arrays with sense and replica units, and the floating pair

set build_dir build/layout
file mkdir $build_dir

source layout/geometry.tcl

# Device cells

proc draw_device {cell kind params} {
    load $cell
    box 0 0 0 0
    set defaults [sky130::sky130_fd_pr__${kind}_g5v0d10v5_defaults]
    sky130::sky130_fd_pr__${kind}_g5v0d10v5_draw [dict merge $defaults $params]
}

# The array units get no ring of their own. The tap mesh below puts one between
# every two units, which LU.2 and LU.3 need along a 25 um finger.
draw_device sukha_out_punit pfet {w 25 l 1 nf 1 guard 0}
draw_device sukha_out_nunit nfet {w 9 l 1 nf 1 guard 0}

# Metal1 goes on the long sides of a ring only. With vias on all four sides the
# generator puts mcon too close together at the corners.
set ringed {nf 1 guard 1 viagl 100 viagr 100 viagt 0 viagb 0}
draw_device sukha_out_pfloat pfet [dict merge $ringed {w 20 l 2}]
draw_device sukha_out_nfloat nfet [dict merge $ringed {w 20 l 2}]

# Floorplan

# Along a finger the mesh pitch is the generator's own: a tap 0.38 um from the
# diffusion and from the poly contact. Across, that spacing (2.63 um) leaves the
# HVNTM of neighbouring N units 0.68 um apart against 0.7 um (hvntm.2), so both
# arrays use 2.66 um.
set pitch_x 2.66
set columns 36
set rows 5
set array_width [expr {$columns * $pitch_x}]

# Three rows of 34 hold the 100 units with the sense and replica units side by
# side at the centroid. Row 0, row 4, column 0 and column 35 are dummies.
set sense_column 17
set replica_column 18
set middle_row 2

dict set array p pitch_y 27.02
dict set array p origin_y 81.8
dict set array p half_finger 12.5
dict set array p gate_stub 12.82
dict set array p cell sukha_out_punit
dict set array n pitch_y 10.93
dict set array n origin_y 0
dict set array n half_finger 4.5
dict set array n gate_stub 4.775
dict set array n cell sukha_out_nunit

# Metal2 bands over each active row, from the row centre. The local band holds
# the sense and replica drains in the middle row and is empty elsewhere.
dict set array p bands {supply {-12.3 -1.1} out {-0.6 9.8} local {10.3 12.3}}
dict set array n bands {supply {-4.25 -1.35} out {-0.85 2.05} local {2.75 4.25}}

# Floating pair between the arrays, as A A B A in each row
set float_y 67.65
set pfloat_x {12.0 18.6 25.2 31.8}
set nfloat_x {57.0 61.4 65.8 70.2}
set float_roles {pair pair replica pair}

proc column_x {column} {
    global pitch_x
    return [expr {($column + 0.5) * $pitch_x}]
}

proc row_y {kind row} {
    global array
    return [expr {[dict get $array $kind origin_y] + ($row + 0.5) * [dict get $array $kind pitch_y]}]
}

proc unit_role {column row} {
    global columns rows sense_column replica_column middle_row
    if {$column == 0 || $column == $columns - 1 || $row == 0 || $row == $rows - 1} {
        return dummy
    }
    if {$row == $middle_row && $column == $sense_column} {return sense}
    if {$row == $middle_row && $column == $replica_column} {return replica}
    return unit
}

# Placement

load sukha_out_placed
foreach kind {p n} {
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set x [on_grid [column_x $column]]
            set y [on_grid [row_y $kind $row]]
            box ${x}um ${y}um ${x}um ${y}um
            getcell [dict get $array $kind cell] child 0 0
        }
    }
}
foreach x $pfloat_x {
    box ${x}um ${float_y}um ${x}um ${float_y}um
    getcell sukha_out_pfloat child 0 0
}
foreach x $nfloat_x {
    box ${x}um ${float_y}um ${x}um ${float_y}um
    getcell sukha_out_nfloat child 0 0
}

# The rest is painted flat, because vias that land on a device's contacts from
# another cell break Magic's rules on contacts between cells.
flatten sukha_out
load sukha_out

# Tap mesh and wells

# A tap line is drawn like a side of the generator's ring. The contact stops
# 0.025 um past the end point and metal1 runs on to 0.145 um, so that at the
# mesh corners the tap holds the contact by 0.12 um (licon.7) and metal1 the
# mcon by 0.06 um (m1.5).
proc tap_line {diffusion contact x0 y0 x1 y1} {
    set horizontal [expr {$y0 == $y1}]
    foreach {layer across along} [list $diffusion 0.145 0.145  $contact 0.085 0.025 \
            locali 0.085 0.17  viali 0.085 0.085  metal1 0.115 0.145] {
        set dx [expr {$horizontal ? $along : $across}]
        set dy [expr {$horizontal ? $across : $along}]
        area $layer [expr {$x0 - $dx}] [expr {$y0 - $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]
    }
}

proc tap_mesh {kind diffusion contact} {
    global array columns rows pitch_x array_width
    set pitch_y [dict get $array $kind pitch_y]
    set bottom [dict get $array $kind origin_y]
    set top [expr {$bottom + $rows * $pitch_y}]
    for {set line 0} {$line <= $columns} {incr line} {
        set x [expr {$line * $pitch_x}]
        tap_line $diffusion $contact $x $bottom $x $top
    }
    for {set line 0} {$line <= $rows} {incr line} {
        set y [expr {$bottom + $line * $pitch_y}]
        tap_line $diffusion $contact 0 $y $array_width $y
    }
    return [list $bottom $top]
}

# P mesh on vddo ties the well, N mesh on vss ties the substrate
lassign [tap_mesh p mvnsubdiff mvnsubdiffcont] p_bottom p_top
area nwell -0.475 [expr {$p_bottom - 0.475}] [expr {$array_width + 0.475}] [expr {$p_top + 0.475}]
lassign [tap_mesh n mvpsubdiff mvpsubdiffcont] n_bottom n_top

# Via helpers

# The 0.23 um device stripe is widened to 0.32 um under a via1, so that metal1
# holds the cut by 0.085 um across it.
proc stripe_via {x y0 y1} {
    area metal1 [expr {$x - 0.16}] $y0 [expr {$x + 0.16}] $y1
    area via1 [expr {$x - 0.13}] [expr {$y0 + 0.05}] [expr {$x + 0.13}] [expr {$y1 - 0.05}]
}

proc gate_via {x y half_length} {
    area metal1 [expr {$x - $half_length}] [expr {$y - 0.13}] [expr {$x + $half_length}] [expr {$y + 0.13}]
    area via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via_stack {via x0 y0 x1 y1} {
    area $via [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
}

proc band_range {kind row name} {
    global array
    set centre [row_y $kind $row]
    lassign [dict get $array $kind bands $name] low high
    return [list [expr {$centre + $low}] [expr {$centre + $high}]]
}

# Array units

# With nf=1 the generator puts the drain on the left and the source on the right
proc wire_unit {kind column row} {
    global array
    set x [column_x $column]
    set y [row_y $kind $row]
    set half [dict get $array $kind half_finger]
    set stub [dict get $array $kind gate_stub]
    set drain [expr {$x - 0.645}]
    set source [expr {$x + 0.645}]
    set role [unit_role $column $row]

    switch $role {
        dummy {
            # gate, drain and source to the mesh line above
            set mesh [expr {$y + [dict get $array $kind pitch_y] / 2.0}]
            area metal1 [expr {$x - 0.76}] [expr {$y + $half - 0.1}] [expr {$x + 0.76}] $mesh
            return
        }
        replica {
            # gate down from the upper contact to a via1 in the local band, clear of the gate bus
            lassign [dict get $array $kind bands local] local_low local_top
            area metal1 [expr {$x - 0.15}] [expr {$y + $local_low + 0.3}] [expr {$x + 0.35}] [expr {$y + $stub + 0.115}]
            area via1 [expr {$x - 0.03}] [expr {$y + $local_low + 0.4}] [expr {$x + 0.23}] [expr {$y + $local_top - 0.1}]
        }
        default {
            # row 1 to the gate bus above it, rows 2 and 3 to the one below
            set stub_y [expr {$row == 1 ? $y + $stub : $y - $stub}]
            gate_via $x $stub_y 0.48
        }
    }

    lassign [band_range $kind $row supply] low high
    stripe_via $source $low $high
    if {$role eq "unit"} {
        lassign [band_range $kind $row out] low high
        stripe_via $drain $low $high
    }
}

foreach kind {p n} {
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            wire_unit $kind $column $row
        }
    }
}

# Row bands

foreach kind {p n} {
    for {set row 1} {$row < $rows - 1} {incr row} {
        foreach name {supply out} {
            lassign [band_range $kind $row $name] low high
            area metal2 0 $low $array_width $high
        }
    }
}

# P mesh to vddo at every crossing with a supply band
for {set row 1} {$row < $rows - 1} {incr row} {
    lassign [band_range p $row supply] low high
    for {set line 0} {$line <= $columns} {incr line} {
        stripe_via [expr {$line * $pitch_x}] $low $high
    }
}

# Gate buses

# gp leaves the P array on the left, gn the N array on the right
set gp_x {-2.6 -1.6}
set gn_x [list [expr {$array_width + 1.62}] [expr {$array_width + 2.62}]]
foreach kind {p n} {
    set pitch_y [dict get $array $kind pitch_y]
    set stub [dict get $array $kind gate_stub]
    if {$kind eq "p"} {
        lassign [list [lindex $gp_x 0] $array_width] left right
    } else {
        lassign [list 0 [lindex $gn_x 1]] left right
    }
    foreach row {1 2} {
        set low [expr {[row_y $kind $row] + $stub - 0.2}]
        set high [expr {[row_y $kind $row] + $pitch_y - $stub + 0.2}]
        area metal2 $left $low $right $high
        dict set gate_bus $kind $row [list $low $high]
    }
}

# Sense and replica drains

# Each of these drains leaves on a narrow metal3 strap, since it carries only
# microamps: sp up and rp down out of the P array, sn down and rn up out of
# the N array. Via1 and via2 sit side by side in the local band.
proc drain_strap {kind column direction end_y} {
    set drain [expr {[column_x $column] - 0.645}]
    lassign [band_range $kind 2 local] low high
    set middle [expr {($low + $high) / 2.0}]
    area metal2 [expr {$drain - 0.35}] $low [expr {$drain + 0.35}] $high
    if {$direction eq "up"} {
        stripe_via $drain $low [expr {$middle - 0.1}]
        set via_low [expr {$middle + 0.1}]
        set via_high $high
        area metal3 [expr {$drain - 0.3}] [expr {$via_low + 0.075}] [expr {$drain + 0.3}] $end_y
    } else {
        stripe_via $drain [expr {$middle + 0.1}] $high
        set via_low $low
        set via_high [expr {$middle - 0.1}]
        area metal3 [expr {$drain - 0.3}] $end_y [expr {$drain + 0.3}] [expr {$via_high - 0.075}]
    }
    via_stack via2 [expr {$drain - 0.24}] $via_low [expr {$drain + 0.24}] $via_high
    return [list [expr {$drain - 0.3}] [expr {$drain + 0.3}]]
}

# floating pair tracks, from float_y
dict set track rp {6.1 9.7}
dict set track gp {1.5 5.6}
dict set track gn {-5.6 -1.5}
dict set track rn {-9.7 -6.1}

proc track_range {name} {
    global track float_y
    lassign [dict get $track $name] low high
    return [list [expr {$float_y + $low}] [expr {$float_y + $high}]]
}

lassign [track_range rp] rp_low rp_high
lassign [track_range rn] rn_low rn_high
set sp_x [drain_strap p $sense_column up [expr {$p_top + 2.0}]]
set sn_x [drain_strap n $sense_column down [expr {$n_bottom - 2.0}]]
set rpd_x [drain_strap p $replica_column down [expr {$p_bottom - 2.0}]]
set rnd_x [drain_strap n $replica_column up [expr {$n_top + 2.0}]]

# The replica unit's gate leaves on its own metal3 strap, right of its drain
# strap: rp down to the floating pair's rp track, rn up to the rn track.
proc gate_strap {kind column direction end_y} {
    set x [column_x $column]
    lassign [band_range $kind 2 local] low high
    area metal2 [expr {$x - 0.1}] $low [expr {$x + 1.05}] $high
    set strap [expr {$x + 0.75}]
    via_stack via2 [expr {$strap - 0.24}] $low [expr {$strap + 0.24}] $high
    if {$direction eq "up"} {
        area metal3 [expr {$strap - 0.3}] [expr {$low + 0.025}] [expr {$strap + 0.3}] $end_y
    } else {
        area metal3 [expr {$strap - 0.3}] $end_y [expr {$strap + 0.3}] [expr {$high - 0.025}]
    }
    return [list [expr {$strap - 0.3}] [expr {$strap + 0.3}]]
}
set rp_x [gate_strap p $replica_column down [expr {$rp_low + 0.2}]]
set rn_x [gate_strap n $replica_column up [expr {$rn_high - 0.2}]]

# Supply and output straps

# Straps for the 25 mA peak, which leaves through out and returns through vddo
# (sourcing) or vsso (sinking). Limits are the DC current densities at 90 C in
# the sky130_fd_sc_hd technology LEF, which cover 85 C.
#   metal3, 6.8 mA/um: 3.7 um carries 25 mA. Six straps of 2.4 um serve each
#     net, and two of them alone would carry it.
#   metal4, 6.8 mA/um: the buses are 8 um against 3.7 um.
#   via3, 0.48 mA: 25 mA needs 53 cuts, and one strap lands on its bus with 95.
#   via2, 0.48 mA: a whole row's 8.3 mA through one landing would need 18 cuts.
#     Each strap lands on each band with 35 (N) or 125 (P).
#   metal2, 2.8 mA/um: the widest gap between straps leaves six units, 1.5 mA,
#     on one side of a band, which needs 0.54 um. Bands are 2.9 um (N) and
#     10.4 um (P).
#   via1, 0.29 mA, and mcon, 0.36 mA: a unit's 0.25 mA needs one of each. Every
#     stripe has 8 (N) or 32 (P) via1 cuts on its band, and mcon all along.
set strap_width 2.4
set strap_pitch 7.2

# out and supply straps alternate, mirrored about the sense and replica straps
set strap_centre [expr {([lindex $sp_x 0] + [lindex $rpd_x 1]) / 2.0}]
set straps {}
for {set index 0} {$index < 6} {incr index} {
    set left [expr {1.0 + $index * $strap_pitch}]
    set role [expr {$index % 2 == 0 ? "out" : "supply"}]
    lappend straps [list $role $left [expr {$left + $strap_width}]]
    set mirrored [expr {2.0 * $strap_centre - $left}]
    lappend straps [list $role [expr {$mirrored - $strap_width}] $mirrored]
}

# vddo over the top dummy row, vsso over the bottom one, out over the floating pair
set p_bus [list [expr {[row_y p 4] - 4.0}] [expr {[row_y p 4] + 4.0}]]
set n_bus [list [expr {[row_y n 0] - 4.0}] [expr {[row_y n 0] + 4.0}]]
set out_bus [list [expr {$float_y - 4.0}] [expr {$float_y + 4.0}]]
foreach bus [list $p_bus $n_bus $out_bus] {
    area metal4 0 [lindex $bus 0] $array_width [lindex $bus 1]
}

foreach strap $straps {
    lassign $strap role left right
    if {$role eq "out"} {
        set low [lindex [band_range n 1 out] 0]
        set high [lindex [band_range p 3 out] 1]
        area metal3 $left $low $right $high
        via_stack via3 $left [lindex $out_bus 0] $right [lindex $out_bus 1]
    } else {
        area metal3 $left [lindex [band_range p 1 supply] 0] $right [lindex $p_bus 1]
        via_stack via3 $left [lindex $p_bus 0] $right [lindex $p_bus 1]
        area metal3 $left [lindex $n_bus 0] $right [lindex [band_range n 3 supply] 1]
        via_stack via3 $left [lindex $n_bus 0] $right [lindex $n_bus 1]
    }
    set band [expr {$role eq "out" ? "out" : "supply"}]
    foreach kind {p n} {
        for {set row 1} {$row < $rows - 1} {incr row} {
            lassign [band_range $kind $row $band] band_low band_high
            via_stack via2 $left $band_low $right $band_high
        }
    }
}

# Floating pair and replica copies

# Each copy sits in its own generator ring. A P ring is an n-well of its own,
# tied to the copy's source: gp, or rp for Mfpr.
proc float_device {kind x role} {
    global float_y n_top
    set drain [expr {$x - 1.145}]
    set source [expr {$x + 1.145}]
    set stub [expr {$kind eq "p" ? 10.32 : 10.275}]
    if {$kind eq "p"} {
        lassign {gn gp rp} drain_net source_net replica_source
    } else {
        lassign {gp gn rn} drain_net source_net replica_source
    }

    gate_via $x [expr {$float_y + $stub}] 0.98
    if {$role eq "replica"} {
        # drain to a pad of its own between the gp and gn tracks
        area metal2 [expr {$drain - 0.35}] [expr {$float_y - 1.2}] [expr {$drain + 0.35}] [expr {$float_y + 1.2}]
        stripe_via $drain [expr {$float_y - 1.1}] [expr {$float_y + 1.1}]
        lassign [track_range $replica_source] low high
        stripe_via $source $low $high
        set ring_net $replica_source
    } else {
        lassign [track_range $drain_net] low high
        stripe_via $drain $low $high
        lassign [track_range $source_net] low high
        stripe_via $source $low $high
        set ring_net $source_net
    }

    if {$kind eq "p"} {
        lassign [track_range $ring_net] low high
        stripe_via [expr {$x - 1.815}] $low $high
        stripe_via [expr {$x + 1.815}] $low $high
    } else {
        # ring sides down to the N mesh (vss)
        area metal1 [expr {$x - 1.93}] [expr {$n_top - 0.115}] [expr {$x + 1.93}] [expr {$float_y - 10.9}]
    }
}

foreach x $pfloat_x role $float_roles {float_device p $x $role}
foreach x $nfloat_x role $float_roles {float_device n $x $role}

# Floating pair tracks

set p_group [list [expr {[lindex $pfloat_x 0] - 2.0}] [expr {[lindex $pfloat_x end] + 2.0}]]
set n_group [list [expr {[lindex $nfloat_x 0] - 2.0}] [expr {[lindex $nfloat_x end] + 2.0}]]

area metal2 [lindex $p_group 0] $rp_low [expr {[lindex $rp_x 1] + 0.2}] $rp_high
via_stack via2 [lindex $rp_x 0] [expr {$rp_low + 0.2}] [lindex $rp_x 1] [expr {$rp_low + 1.1}]
area metal2 [expr {[lindex $rn_x 0] - 0.2}] $rn_low [lindex $n_group 1] $rn_high
via_stack via2 [lindex $rn_x 0] [expr {$rn_high - 1.1}] [lindex $rn_x 1] [expr {$rn_high - 0.2}]
lassign [track_range gp] gp_low gp_high
area metal2 [lindex $gp_x 0] $gp_low [lindex $n_group 1] $gp_high
lassign [track_range gn] gn_low gn_high
area metal2 [lindex $p_group 0] $gn_low [lindex $gn_x 1] $gn_high

# fp and fn over the upper gate contacts
set fp_track [list [expr {$float_y + 10.15}] [expr {$float_y + 10.49}]]
set fn_track [list [expr {$float_y + 10.115}] [expr {$float_y + 10.435}]]
area metal2 [expr {[lindex $p_group 0] + 0.8}] [lindex $fp_track 0] [expr {[lindex $p_group 1] - 0.8}] [lindex $fp_track 1]
area metal2 [expr {[lindex $n_group 0] + 0.8}] [lindex $fn_track 0] [expr {[lindex $n_group 1] - 0.8}] [lindex $fn_track 1]

# gp and gn verticals

lassign $gp_x gp_left gp_right
area metal3 $gp_left $gp_low $gp_right [lindex [dict get $gate_bus p 2] 1]
via_stack via2 $gp_left $gp_low $gp_right $gp_high
foreach row {1 2} {
    lassign [dict get $gate_bus p $row] low high
    via_stack via2 $gp_left $low $gp_right $high
}

lassign $gn_x gn_left gn_right
area metal3 $gn_left [lindex [dict get $gate_bus n 1] 0] $gn_right $gn_high
via_stack via2 $gn_left $gn_low $gn_right $gn_high
foreach row {1 2} {
    lassign [dict get $gate_bus n $row] low high
    via_stack via2 $gn_left $low $gn_right $high
}

# Ports

tag vddo metal4 0 [lindex $p_bus 0] $array_width [lindex $p_bus 1]
tag vsso metal4 0 [lindex $n_bus 0] $array_width [lindex $n_bus 1]
tag out metal4 0 [lindex $out_bus 0] $array_width [lindex $out_bus 1]
tag vss metal1 0 [expr {$n_top - 0.115}] $array_width [expr {$n_top + 0.115}]
tag gp metal3 $gp_left $gp_low $gp_right $gp_high
tag gn metal3 $gn_left $gn_low $gn_right $gn_high
tag rp metal2 [lindex $p_group 0] $rp_low [expr {[lindex $p_group 0] + 1.0}] $rp_high
tag rn metal2 [expr {[lindex $n_group 1] - 1.0}] $rn_low [lindex $n_group 1] $rn_high
tag fp metal2 [expr {[lindex $p_group 0] + 0.8}] [lindex $fp_track 0] [expr {[lindex $p_group 0] + 1.8}] [lindex $fp_track 1]
tag fn metal2 [expr {[lindex $n_group 1] - 1.8}] [lindex $fn_track 0] [expr {[lindex $n_group 1] - 0.8}] [lindex $fn_track 1]
tag rpd metal3 [lindex $rpd_x 0] [expr {$p_bottom - 2.0}] [lindex $rpd_x 1] [expr {$p_bottom - 1.0}]
tag rnd metal3 [lindex $rnd_x 0] [expr {$n_top + 1.0}] [lindex $rnd_x 1] [expr {$n_top + 2.0}]
set fpd_x [expr {[lindex $pfloat_x 2] - 1.145}]
set fnd_x [expr {[lindex $nfloat_x 2] - 1.145}]
tag fpd metal2 [expr {$fpd_x - 0.35}] [expr {$float_y - 1.2}] [expr {$fpd_x + 0.35}] [expr {$float_y + 1.2}]
tag fnd metal2 [expr {$fnd_x - 0.35}] [expr {$float_y - 1.2}] [expr {$fnd_x + 0.35}] [expr {$float_y + 1.2}]
tag sp metal3 [lindex $sp_x 0] [expr {$p_top + 1.0}] [lindex $sp_x 1] [expr {$p_top + 2.0}]
tag sn metal3 [lindex $sn_x 0] [expr {$n_bottom - 2.0}] [lindex $sn_x 1] [expr {$n_bottom - 1.0}]

gds write $build_dir/sukha_out.gds
quit -noprompt
