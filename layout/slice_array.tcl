set root [file normalize [file join [file dirname [info script]] ..]]

# SIZES FROM THE SCHEMATIC
# Every device size is read from spice/slice.spice, so a resize there needs only a rerun.
proc read_slice_sizes {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text { } text
    set sizes [dict create]
    foreach line [split $text \n] {
        regsub {\$.*} $line {} line
        if {![regexp -nocase {^\s*X(\w+)\s} $line -> name]} continue
        set params [dict create w 0 l 0 m 1 nf 1]
        foreach {-> key value} [regexp -all -inline {(\w+)=([0-9.eE+-]+)} $line] {
            dict set params [string tolower $key] $value
        }
        if {[dict get $params nf] != 1} {
            error "X$name: write fingers as m, since each finger is drawn as a device of its own"
        }
        dict set sizes [string tolower $name] $params
    }
    return $sizes
}

set sizes [read_slice_sizes [file join $root spice slice.spice]]
foreach device {nand_pa nand_pb nand_na nand_nb drv1_p drv1_n drv2_p drv2_n sw_p sw_n} {
    if {![dict exists $sizes $device]} {
        error "slice.spice has no device $device"
    }
    foreach key {w l m} {
        set size($device,$key) [dict get $sizes $device $key]
    }
}

# FLOORPLAN
set slices 31
set min_pitch 8.0
set unit_cap 2.0                 ;# unit MIM side
set decap_side 25.0              ;# well decoupling MIM side
set decap_per_row 8
set decap_rows {{vpw vss} {vnw vdd} {vnw vdd}}  ;# top plate, bottom plate
set centre_gap 8.0               ;# between the decap halves, where rf_out leaves

set logic_l 0.15
foreach device {nand_pa nand_pb nand_na nand_nb drv1_p drv1_n drv2_p drv2_n} {
    set logic_l [expr {max($logic_l, $size($device,l))}]
}
set column_pitch [expr {max(1.0, $logic_l + 0.85)}]

# Stages from left to right: gate net, NMOS, PMOS, NMOS drain, PMOS drain, NMOS source
set stages {
    {en   nand_nb nand_pb nmid nout vss}
    {lo   nand_na nand_pa nout nout nmid}
    {nout drv1_n  drv1_p  d1   d1   vss}
    {d1   drv2_n  drv2_p  d2   d2   vss}
}

# HELPERS
proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc mcon_at {x y} {
    square locali $x $y 0.085
    square viali $x $y 0.085
    square metal1 $x $y 0.16
}

proc via1_at {x y} {
    square metal1 $x $y 0.16
    square via1 $x $y 0.13
    square metal2 $x $y 0.16
}

proc via2_at {x y} {
    square metal2 $x $y 0.2
    square via2 $x $y 0.14
    square metal3 $x $y 0.2
}

proc via3_at {x y} {
    square metal3 $x $y 0.25
    square via3 $x $y 0.16
    square metal4 $x $y 0.23
}

proc tap_row {diffusion contact x1 x2 rail} {
    lassign $rail y1 y2
    set y [expr {($y1 + $y2) / 2.0}]
    rect $diffusion $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
    rect $contact [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect locali $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect viali [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
}

proc label_at {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    label $name center $layer
    port make
}

# Makes one device cell and returns its name and the offset of its channel centre.
proc device_cell {kind w l topc botc} {
    set scratch [cellname list self]
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${kind}_01v8 scratch_device \
        w $w l $l nf 1 m 1 guard 0 topc $topc botc $botc viagate 0
    set cell [instance list celldef scratch_device]
    select cell scratch_device
    delete
    load $cell
    box values -100000 -100000 100000 100000
    select area [expr {$kind eq "nfet" ? "nmos" : "pmos"}]
    lassign [select bbox] x1 y1 x2 y2
    select clear
    load $scratch
    return [list $cell [expr {($x1 + $x2) / 400.0}] [expr {($y1 + $y2) / 400.0}]]
}

# Places a device with its channel centred at x y.
proc place_device {definition x y} {
    lassign $definition cell dx dy
    getcell $cell child 0 0 parent [grid [expr {$x - $dx}]]um [grid [expr {$y - $dy}]]um
}

proc mim_cap_cell {side} {
    set scratch [cellname list self]
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 scratch_cap w $side l $side nx 1 ny 1
    set cell [instance list celldef scratch_cap]
    select cell scratch_cap
    delete
    load $scratch
    return $cell
}

# Source and drain contact columns of a single finger, either side of its gate
proc contact_offset {l} {
    return [expr {$l / 2.0 + 0.145}]
}

# MIM geometry around the cell origin, as the generator draws it
proc mim_plate {side} {
    set half [expr {($side + 1.86) / 2.0}]
    return [dict create left [expr {-$half}] right $half \
        bottom [expr {-($side / 2.0 + 0.2)}] top [expr {$side / 2.0 + 0.2}] \
        top_left [expr {-$half + 0.395}] top_right [expr {-$half + 0.2 + $side - 0.195}] \
        top_half [expr {$side / 2.0 - 0.195}] tab_left [expr {$half - 0.5}] \
        capm_centre [expr {-$half + 0.2 + $side / 2.0}]]
}

# VERTICAL STACK OF A SLICE
set wn 0.0
set wp 0.0
foreach stage $stages {
    lassign $stage gate nmos pmos
    set wn [expr {max($wn, $size($nmos,w))}]
    set wp [expr {max($wp, $size($pmos,w))}]
}

# deep n-well, its ring and the p-well hole
set ring_bottom 0.2
set dnw_bottom 0.6
set hole_bottom 2.2
set vpw_rail [list [expr {$hole_bottom + 0.3}] [expr {$hole_bottom + 0.9}]]
set switch_n_gate [expr {$hole_bottom + 1.25}]
set switch_n_bottom [expr {$switch_n_gate + 0.275}]
set switch_n_top [expr {$switch_n_bottom + $size(sw_n,w)}]
set hole_top [expr {$switch_n_top + 0.5}]
set dnw_top [expr {$hole_top + 1.03}]
set ring_top [expr {$dnw_top + 0.4}]

# logic rows and their channel
set vss_rail [list [expr {$ring_top + 0.2}] [expr {$ring_top + 1.1}]]
# The n-well of the logic PMOS reaches 0.55 um below their diffusion, past the gate contacts,
# and must keep 4.5 um from the deep n-well.
set nmos_top [expr {max([lindex $vss_rail 1] + 0.3 + $wn, $dnw_top + 3.1)}]
set track_lo [expr {$nmos_top + 0.75}]
set track_drain [expr {$nmos_top + 1.3}]
set pmos_bottom [expr {$nmos_top + 2.0}]
set pmos_top [expr {$pmos_bottom + $wp}]
set vdd_rail [list [expr {$pmos_top + 0.3}] [expr {$pmos_top + 1.2}]]
set vdd_well [list [expr {$pmos_bottom - 0.55}] [expr {[lindex $vdd_rail 1] + 0.1}]]

# switch PMOS in its own n-well
set vnw_well_bottom [expr {[lindex $vdd_well 1] + 1.4}]
set switch_p_gate [expr {$vnw_well_bottom + 0.2}]
set switch_p_bottom [expr {$switch_p_gate + 0.275}]
set switch_p_top [expr {$switch_p_bottom + $size(sw_p,w)}]
set vnw_rail [list [expr {$switch_p_top + 0.2}] [expr {$switch_p_top + 1.0}]]
set vnw_well_top [expr {[lindex $vnw_rail 1] + 0.2}]

# unit capacitors and the rf_out bus
set cap_centre [expr {$vnw_well_top + 0.8 + $unit_cap / 2.0 + 0.2}]
set cap_via [expr {$cap_centre - $unit_cap / 2.0 - 0.6}]
set rf_bus [list [expr {$cap_centre + $unit_cap / 2.0 + 0.5}] [expr {$cap_centre + $unit_cap / 2.0 + 2.5}]]

# HORIZONTAL PLACES IN A SLICE
set x_en 0.4
set x_first [expr {$x_en + 0.6}]
set column 0
set stage_columns {}
foreach stage $stages {
    lassign $stage gate nmos pmos
    set count [expr {max($size($nmos,m), $size($pmos,m))}]
    set xs {}
    for {set k 0} {$k < $count} {incr k} {
        lappend xs [expr {$x_first + $column * $column_pitch}]
        incr column
    }
    lappend stage_columns $xs
}
set x_last [expr {$x_first + ($column - 1) * $column_pitch}]
set x_d2 [expr {$x_last + [contact_offset [expr {max($size(drv2_n,l), $size(drv2_p,l))}]]}]
# The switch rows hold nothing else, so the switches sit under the drivers and fingers grow leftwards.
set x_switch [expr {$x_d2 - 1.6}]
set x_out [expr {$x_switch + [contact_offset [expr {max($size(sw_n,l), $size(sw_p,l))}]]}]
set pitch [grid [expr {max($min_pitch, $x_d2 + 0.6)}]]
# The unit MIM sits at the middle of the slice, which keeps every MIM 1.34 um from unrelated metal3.
set x_cap [expr {$pitch / 2.0 - [dict get [mim_plate $unit_cap] capm_centre]}]
set array_width [expr {$slices * $pitch}]

# SLICE CELL
load slice_unit
drc off

# device cells
foreach stage $stages {
    lassign $stage gate nmos pmos
    set definition($nmos) [device_cell nfet $size($nmos,w) $size($nmos,l) 1 0]
    set definition($pmos) [device_cell pfet $size($pmos,w) $size($pmos,l) 0 1]
}
set definition(sw_n) [device_cell nfet $size(sw_n,w) $size(sw_n,l) 0 1]
set definition(sw_p) [device_cell pfet $size(sw_p,w) $size(sw_p,l) 0 1]

# LOGIC COLUMNS
# Every column is source left, gate, drain right. Gates meet in the channel on li,
# drains cross it on metal1 and sources run out to the rails.
set nmid_straps {}
set drain_straps [dict create]
foreach stage $stages xs $stage_columns {
    lassign $stage gate nmos pmos ndrain pdrain nsource
    set k 0
    foreach x $xs {
        if {$k < $size($nmos,m)} {
            set w $size($nmos,w)
            set offset [contact_offset $size($nmos,l)]
            place_device $definition($nmos) $x [expr {$nmos_top - $w / 2.0}]
            set xs_strap [expr {$x - $offset}]
            set xd_strap [expr {$x + $offset}]
            if {$nsource eq "vss"} {
                rect metal1 [expr {$xs_strap - 0.115}] [lindex $vss_rail 1] [expr {$xs_strap + 0.115}] [expr {$nmos_top - $w + 0.1}]
            } else {
                lappend nmid_straps [list $xs_strap [expr {$nmos_top - $w / 2.0}]]
            }
            if {$ndrain eq "nmid"} {
                lappend nmid_straps [list $xd_strap [expr {$nmos_top - $w / 2.0}]]
            } else {
                rect metal1 [expr {$xd_strap - 0.115}] [expr {$nmos_top - 0.1}] [expr {$xd_strap + 0.115}] [expr {$track_drain + 0.13}]
                dict lappend drain_straps $ndrain $xd_strap
            }
        }
        if {$k < $size($pmos,m)} {
            set w $size($pmos,w)
            set offset [contact_offset $size($pmos,l)]
            place_device $definition($pmos) $x [expr {$pmos_bottom + $w / 2.0}]
            set xs_strap [expr {$x - $offset}]
            set xd_strap [expr {$x + $offset}]
            rect metal1 [expr {$xs_strap - 0.115}] [expr {$pmos_bottom + $w - 0.1}] [expr {$xs_strap + 0.115}] [lindex $vdd_rail 0]
            rect metal1 [expr {$xd_strap - 0.115}] [expr {$track_drain - 0.13}] [expr {$xd_strap + 0.115}] [expr {$pmos_bottom + 0.1}]
            dict lappend drain_straps $pdrain $xd_strap
        }
        rect locali [expr {$x - 0.085}] [expr {$nmos_top + 0.19}] [expr {$x + 0.085}] [expr {$pmos_bottom - 0.19}]
        incr k
    }
}

# nmid between the NAND's NMOS, on metal2 inside the row
set nmid_y [expr {$nmos_top - min($size(nand_na,w), $size(nand_nb,w)) / 2.0}]
set nmid_xs {}
foreach strap $nmid_straps {
    lassign $strap x
    via1_at $x $nmid_y
    lappend nmid_xs $x
}
rect metal2 [expr {[tcl::mathfunc::min {*}$nmid_xs] - 0.16}] [expr {$nmid_y - 0.16}] \
    [expr {[tcl::mathfunc::max {*}$nmid_xs] + 0.16}] [expr {$nmid_y + 0.16}]

# en and lo inputs
set en_columns [lindex $stage_columns 0]
set lo_columns [lindex $stage_columns 1]
set x_lo [expr {[lindex $en_columns end] + $column_pitch / 2.0}]
rect locali [expr {$x_en - 0.085}] [expr {$track_lo - 0.085}] [lindex $en_columns end] [expr {$track_lo + 0.085}]
mcon_at $x_en $track_lo
via1_at $x_en $track_lo
rect metal2 [expr {$x_en - 0.1}] 0 [expr {$x_en + 0.1}] $track_lo
rect locali [expr {$x_lo - 0.085}] [expr {$track_lo - 0.085}] [lindex $lo_columns end] [expr {$track_lo + 0.085}]
mcon_at $x_lo $track_lo
via1_at $x_lo $track_lo
via2_at $x_lo $track_lo

# drains to the next stage's gates
foreach net {nout d1} next {2 3} {
    set xs [dict get $drain_straps $net]
    set x_next [lindex $stage_columns $next 0]
    set x_link [expr {$x_next - $column_pitch / 2.0}]
    rect metal1 [expr {[tcl::mathfunc::min {*}$xs] - 0.115}] [expr {$track_drain - 0.16}] [expr {$x_link + 0.16}] [expr {$track_drain + 0.16}]
    mcon_at $x_link $track_drain
    rect locali $x_link [expr {$track_drain - 0.085}] [lindex $stage_columns $next end] [expr {$track_drain + 0.085}]
}
set xs [dict get $drain_straps d2]
rect metal1 [expr {[tcl::mathfunc::min {*}$xs] - 0.115}] [expr {$track_drain - 0.16}] [expr {[tcl::mathfunc::max {*}$xs] + 0.115}] [expr {$track_drain + 0.16}]
via1_at $x_d2 $track_drain

# SWITCH INVERTER
# d2 runs on metal2 from the driver down to the NMOS gate and up to the PMOS gate, out on
# metal2 from both drains up to the unit capacitor.
rect metal2 [expr {$x_d2 - 0.1}] $switch_n_gate [expr {$x_d2 + 0.1}] $switch_p_gate
foreach device {sw_n sw_p} {
    set w $size($device,w)
    if {$device eq "sw_n"} {
        set gate_y $switch_n_gate
        set centre [expr {$switch_n_bottom + $w / 2.0}]
        set source_end [lindex $vss_rail 0]
        set source_start [expr {$switch_n_bottom + $w - 0.1}]
    } else {
        set gate_y $switch_p_gate
        set centre [expr {$switch_p_bottom + $w / 2.0}]
        set source_end [lindex $vdd_rail 1]
        set source_start [expr {$switch_p_bottom + 0.1}]
    }
    set x_finger_first [expr {$x_switch - ($size($device,m) - 1) * $column_pitch}]
    for {set k 0} {$k < $size($device,m)} {incr k} {
        set x [expr {$x_switch - $k * $column_pitch}]
        place_device $definition($device) $x $centre
        set offset [contact_offset $size($device,l)]
        rect metal1 [expr {$x - $offset - 0.115}] $source_start [expr {$x - $offset + 0.115}] $source_end
        via1_at [expr {$x + $offset}] $centre
    }
    rect locali $x_finger_first [expr {$gate_y - 0.085}] [expr {$x_d2 + 0.085}] [expr {$gate_y + 0.085}]
    mcon_at $x_d2 $gate_y
    via1_at $x_d2 $gate_y
    rect metal2 [expr {$x_finger_first + 0.06}] [expr {$centre - 0.16}] [expr {$x_out + 0.16}] [expr {$centre + 0.16}]
}
rect metal2 [expr {$x_out - 0.1}] [expr {$switch_n_bottom + $size(sw_n,w) / 2.0}] [expr {$x_out + 0.1}] $cap_via
via2_at $x_out $cap_via
set plate [mim_plate $unit_cap]
set x_anchor [expr {min(max($x_out, $x_cap + [dict get $plate left] + 0.2), $x_cap + [dict get $plate right] - 0.2)}]
rect metal3 [expr {min($x_out, $x_anchor) - 0.2}] [expr {$cap_via - 0.2}] [expr {max($x_out, $x_anchor) + 0.2}] [expr {$cap_via + 0.2}]
rect metal3 [expr {$x_anchor - 0.2}] $cap_via [expr {$x_anchor + 0.2}] [expr {$cap_centre + [dict get $plate bottom]}]

# UNIT CAPACITOR
set unit [mim_cap_cell $unit_cap]
getcell $unit child 0 0 parent [grid $x_cap]um [grid $cap_centre]um
rect metal4 [expr {$x_cap + [dict get $plate top_left]}] [expr {$cap_centre + [dict get $plate top_half] - 0.1}] \
    [expr {$x_cap + [dict get $plate top_right]}] [lindex $rf_bus 0]

# ARRAY CELL
load slice_array
drc off
for {set k 0} {$k < $slices} {incr k} {
    getcell slice_unit child 0 0 parent [grid [expr {$k * $pitch}]]um 0
}

# WELLS
set ring_left -1.43
set ring_right [expr {$array_width + 1.43}]
rect dnwell [expr {$ring_left + 0.4}] $dnw_bottom [expr {$ring_right - 0.4}] $dnw_top
rect nwell $ring_left $ring_bottom $ring_right $ring_top
box [grid 0]um [grid $hole_bottom]um [grid $array_width]um [grid $hole_top]um
erase nwell
rect nwell -0.5 [lindex $vdd_well 0] [expr {$array_width + 0.5}] [lindex $vdd_well 1]
rect nwell -0.5 $vnw_well_bottom [expr {$array_width + 0.5}] $vnw_well_top

# TAP ROWS AND RAILS
# Rails run past the slices to the end straps. Only vss taps the substrate.
set strap_x {vss 1.0 vdd 2.0 vpw 3.0 vnw 4.0}
set ring_rail [list [expr {$ring_bottom + 0.4}] [expr {$ring_bottom + 1.0}]]
tap_row nsd nsc [expr {$ring_left + 0.5}] [expr {$ring_right - 0.5}] $ring_rail
tap_row psd psc 0.3 [expr {$array_width - 0.3}] $vpw_rail
tap_row psd psc 0.3 [expr {$array_width - 0.3}] $vss_rail
tap_row nsd nsc 0.3 [expr {$array_width - 0.3}] $vdd_rail
tap_row nsd nsc 0.3 [expr {$array_width - 0.3}] $vnw_rail

set rails [list vdd $ring_rail vpw $vpw_rail vss $vss_rail vdd $vdd_rail vnw $vnw_rail]
foreach {net rail} $rails {
    rect metal1 -4.5 [lindex $rail 0] [expr {$array_width + 4.5}] [lindex $rail 1]
}

# WELL DECOUPLING
# Three rows of eight above the unit capacitors, split at the centre so that rf_out leaves
# between the halves. Bottom plates abut, and a metal4 bar above each row joins the top plates.
set mid [expr {$array_width / 2.0}]
set decap [mim_cap_cell $decap_side]
set decap_plate [mim_plate $decap_side]
set decap_pitch [expr {[dict get $decap_plate right] - [dict get $decap_plate left]}]
set decap_half_height [expr {[dict get $decap_plate top]}]
set decap_base [expr {[lindex $rf_bus 1] + 2.5}]
set row_pitch [expr {2.0 * $decap_half_height + 2.6}]
set row 0
foreach nets $decap_rows {
    lassign $nets top_net bottom_net
    set y [expr {$decap_base + $decap_half_height + $row * $row_pitch}]
    set bar [list [expr {$y + $decap_side / 2.0 + 0.54}] [expr {$y + $decap_side / 2.0 + 1.54}]]
    set per_side [expr {$decap_per_row / 2}]
    for {set k 0} {$k < $per_side} {incr k} {
        set offset [expr {$centre_gap / 2.0 + [dict get $decap_plate right] + $k * $decap_pitch}]
        foreach x [list [expr {$mid - $offset}] [expr {$mid + $offset}]] {
            getcell $decap child 0 0 parent [grid $x]um [grid $y]um
            rect metal4 [expr {$x + [dict get $decap_plate top_left]}] [expr {$y + [dict get $decap_plate top_half] - 0.1}] \
                [expr {$x + [dict get $decap_plate top_right]}] [lindex $bar 0]
        }
    }
    rect metal3 [expr {-[dict get $strap_x $bottom_net] - 0.3}] [expr {$y - 1.0}] \
        [expr {$array_width + [dict get $strap_x $bottom_net] + 0.3}] [expr {$y + 1.0}]
    rect metal4 [expr {-[dict get $strap_x $top_net] - 0.3}] [lindex $bar 0] \
        [expr {$array_width + [dict get $strap_x $top_net] + 0.3}] [lindex $bar 1]
    foreach side {-1 1} {
        set base [expr {$side < 0 ? 0.0 : $array_width}]
        via2_at [expr {$base + $side * [dict get $strap_x $bottom_net]}] $y
        set x_top [expr {$base + $side * [dict get $strap_x $top_net]}]
        set y_bar [expr {([lindex $bar 0] + [lindex $bar 1]) / 2.0}]
        via3_at $x_top $y_bar
        via2_at $x_top $y_bar
    }
    set top_edge [lindex $bar 1]
    incr row
}

# DUMMY CAPACITORS
# Both plates on vss, at the unit pitch beyond each end of the row
foreach x [list [expr {$x_cap - $pitch}] [expr {$array_width + $x_cap}]] side {-1 1} {
    getcell $unit child 0 0 parent [grid $x]um [grid $cap_centre]um
    rect metal4 [expr {$x + [dict get $plate top_right] - 0.2}] [expr {$cap_centre - 0.3}] \
        [expr {$x + [dict get $plate tab_left] + 0.2}] [expr {$cap_centre + 0.3}]
    set base [expr {$side < 0 ? 0.0 : $array_width}]
    set x_strap [expr {$base + $side * [dict get $strap_x vss]}]
    set x_edge [expr {$side < 0 ? $x + [dict get $plate right] : $x + [dict get $plate left]}]
    set y_via [expr {$cap_centre + [dict get $plate top] + 0.45}]
    rect metal3 $x_edge [expr {$cap_centre - 0.5}] [expr {$x_strap - $side * 0.2}] [expr {$y_via + 0.2}]
    via2_at $x_strap $y_via
}

# END STRAPS
# One metal2 strap a net at each end ties the rails to the decoupling and the dummies.
foreach side {-1 1} {
    set base [expr {$side < 0 ? 0.0 : $array_width}]
    foreach net {vss vdd vpw vnw} {
        set x [expr {$base + $side * [dict get $strap_x $net]}]
        rect metal2 [expr {$x - 0.3}] [lindex $ring_rail 0] [expr {$x + 0.3}] $top_edge
    }
    foreach {net rail} $rails {
        via1_at [expr {$base + $side * [dict get $strap_x $net]}] [expr {([lindex $rail 0] + [lindex $rail 1]) / 2.0}]
    }
}

# LO LINE AND RF_OUT BUS
# The LO enters at the centre, so the skew to the two ends is the same.
rect metal3 [expr {$x_lo - 0.2}] [expr {$track_lo - 0.3}] [expr {$array_width - $pitch + $x_lo + 0.2}] [expr {$track_lo + 0.3}]
rect metal3 [expr {$mid - 0.3}] 0 [expr {$mid + 0.3}] $track_lo
rect metal4 [expr {$x_cap + [dict get $plate top_left]}] [lindex $rf_bus 0] \
    [expr {$array_width - $pitch + $x_cap + [dict get $plate top_right]}] [lindex $rf_bus 1]
set bus_y [expr {([lindex $rf_bus 0] + [lindex $rf_bus 1]) / 2.0}]
square via4 $mid $bus_y 0.59
rect metal5 [expr {$mid - 0.8}] [expr {$bus_y - 0.8}] [expr {$mid + 0.8}] $top_edge

# PORTS
label_at lo metal3 [expr {$mid - 0.3}] 0 [expr {$mid + 0.3}] 0.6
for {set k 0} {$k < $slices} {incr k} {
    set x [expr {$k * $pitch + $x_en}]
    label_at en$k metal2 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] 0.4
}
label_at rf_out metal5 [expr {$mid - 0.8}] [expr {$top_edge - 1.6}] [expr {$mid + 0.8}] $top_edge
foreach net {vdd vss vpw vnw} {
    set x [expr {-[dict get $strap_x $net]}]
    label_at $net metal2 [expr {$x - 0.3}] [lindex $ring_rail 0] [expr {$x + 0.3}] [expr {[lindex $ring_rail 0] + 0.6}]
}

puts "slice pitch [format %.3f $pitch] um, array [format "%.1f x %.1f" [expr {$array_width + 9.0}] $top_edge] um"
gds write slice_array.gds
quit -noprompt
