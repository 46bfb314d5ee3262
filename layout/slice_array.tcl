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
    if {$size($device,w) < 0.42 || $size($device,l) < 0.15} {
        error "X$device: the generator draws no device under W=0.42 or L=0.15"
    }
}

# FLOORPLAN
set slices 31
set unit_cap 2.0                 ;# unit MIM side
set min_pitch [expr {$unit_cap + 3.0}]  ;# each unit MIM 1.34 um from its neighbour's metal3 (capm.11)
set decap_side 25.0              ;# well decoupling MIM side
set decap_per_row 8
set decap_rows {{vpw vss 25.0} {vnw vdd 23.8} {vnw vdd 23.8}}  ;# top plate, bottom plate, side
set centre_gap 8.0               ;# between the decap halves, where rf_out leaves

set logic_l 0.15
foreach device {nand_pa nand_pb nand_na nand_nb drv1_p drv1_n drv2_p drv2_n} {
    set logic_l [expr {max($logic_l, $size($device,l))}]
}

# Centre distance of two single-finger devices side by side in one row: the diffusion reaches
# l/2 + 0.29 um from the gate's centre and keeps 0.27 um from the next, and the gate strips and
# drain links between columns need 1 um.
proc column_step {l1 l2} {
    return [expr {max(1.0, ($l1 + $l2) / 2.0 + 0.85)}]
}
set column_pitch [column_step $logic_l $logic_l]

# Stages from left to right: gate net, NMOS, PMOS, NMOS drain, PMOS drain, NMOS source
set stages {
    {en   nand_nb nand_pb nmid nout vss}
    {lo   nand_na nand_pa nout nout nmid}
    {nout drv1_n  drv1_p  d1   d1   vss}
    {d1   drv2_n  drv2_p  d2   d2   vss}
}

# DRAWING PROCEDURES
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

proc mcon_at {x y {pad 0.16}} {
    square locali $x $y 0.085
    square viali $x $y 0.085
    square metal1 $x $y $pad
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

# Vias from metal1 to metal5 over one area, each level enclosed as in the single vias above
proc tie_stack {x y half_x half_y} {
    rect via1 [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
    rect via2 [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
    rect via3 [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
    foreach layer {metal1 metal2 metal3 metal4} margin {0.03 0.06 0.09 0.07} {
        rect $layer [expr {$x - $half_x - $margin}] [expr {$y - $half_y - $margin}] \
            [expr {$x + $half_x + $margin}] [expr {$y + $half_y + $margin}]
    }
    square metal4 $x $y 0.59
    square via4 $x $y 0.59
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

# Makes one device cell and returns its name and the offset of its channel centre. Without
# metal, the contact columns keep their li and lose their metal1.
proc device_cell {kind w l topc botc {metal 1}} {
    set scratch [cellname list self]
    set cover [expr {$metal ? 100 : 0}]
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${kind}_01v8 scratch_device \
        w $w l $l nf 1 m 1 guard 0 topc $topc botc $botc viagate 0 viadrn $cover viasrc $cover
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

# Fingers of one device share their contact columns, which alternate source, drain, source.
# Their gate pads lie closer than the poly spacing, so a bar joins them.
proc place_fingers {definition x y m l gate_y} {
    set step [expr {2.0 * [contact_offset $l]}]
    for {set k 0} {$k < $m} {incr k} {
        place_device $definition [expr {$x + $k * $step}] $y
    }
    if {$m > 1} {
        set x_end [expr {$x + ($m - 1) * $step}]
        rect poly [expr {$x - 0.165}] [expr {$gate_y - 0.165}] [expr {$x_end + 0.165}] [expr {$gate_y + 0.165}]
        rect locali [expr {$x - 0.085}] [expr {$gate_y - 0.085}] [expr {$x_end + 0.085}] [expr {$gate_y + 0.085}]
    }
}

# Contact columns of a device's fingers, source first
proc contact_columns {x m l} {
    set offset [contact_offset $l]
    set columns {}
    for {set j 0} {$j <= $m} {incr j} {
        lappend columns [expr {$x - $offset + 2.0 * $j * $offset}]
    }
    return $columns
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
# The switch NMOS sits at the top of the hole with its gate contact above, next to the drivers.
set ring_bottom 0.2
set dnw_bottom 0.6
set hole_bottom 2.2
set vpw_rail [list [expr {$hole_bottom + 0.3}] [expr {$hole_bottom + 0.9}]]
set switch_n_bottom [expr {[lindex $vpw_rail 1] + 0.3}]
set switch_n_top [expr {$switch_n_bottom + $size(sw_n,w)}]
set switch_n_gate [expr {$switch_n_top + 0.275}]
set hole_top [expr {$switch_n_top + 0.5}]
set dnw_top [expr {$hole_top + 1.03}]
set ring_top [expr {$dnw_top + 0.4}]

# logic rows and their channel
# A narrow substrate tap row hugs the ring, so the NMOS row and everything above it sit low.
# A short NMOS takes its source contact 0.62 um below the row's top, 0.19 um clear of the taps'.
set vss_rail [list [expr {$ring_top + 0.1}] [expr {$ring_top + 0.7}]]
set nmos_top [expr {[lindex $vss_rail 1] + max(0.2 + $wn, 0.68)}]
set track_lo [expr {$nmos_top + 0.75}]
set track_drain [expr {$nmos_top + 1.3}]

# PMOS row, logic and switch PMOS alike in one n-well strip on vnw across the array
# The strip keeps 4.5 um from the deep n-well. The generator's n-well reaches 0.55 um below
# the PMOS diffusion, past the gate contacts. The sources go up to the vdd rail, which has no
# taps, and every n-tap of the strip lies under the vnw rail above it.
set pmos_bottom [expr {max($nmos_top + 2.0, $dnw_top + 4.5 + 0.55)}]
set pmos_top [expr {$pmos_bottom + max($wp, $size(sw_p,w))}]
set well_bottom [expr {$pmos_bottom - 0.55}]
set switch_p_gate [expr {$pmos_bottom - 0.32}]
set vdd_rail [list [expr {$pmos_top + 0.3}] [expr {$pmos_top + 1.2}]]
set vnw_rail [list [expr {[lindex $vdd_rail 1] + 0.3}] [expr {[lindex $vdd_rail 1] + 1.1}]]
set well_top [expr {[lindex $vnw_rail 1] + 0.2}]

# unit capacitors and the rf_out bus
# The bus keeps 1.5 um above the unit MIMs, which cuts its fringe to their bottom plates.
set cap_centre [expr {$well_top + 0.8 + $unit_cap / 2.0 + 0.2}]
set cap_via [expr {$cap_centre - $unit_cap / 2.0 - 0.6}]
set rf_bus [list [expr {$cap_centre + $unit_cap / 2.0 + 1.5}] [expr {$cap_centre + $unit_cap / 2.0 + 3.5}]]

# HORIZONTAL PLACES IN A SLICE
set x_en 0.4
set x_first [expr {$x_en + 0.6}]
set x_last [expr {$x_first - $column_pitch}]
set stage_x {}
foreach stage $stages {
    lassign $stage gate nmos pmos
    set x [expr {$x_last + $column_pitch}]
    lappend stage_x $x
    set fingers [expr {max($size($nmos,m), $size($pmos,m))}]
    set x_last [expr {$x + ($fingers - 1) * 2.0 * [contact_offset $logic_l]}]
}
set x_d2 [expr {[lindex $stage_x end] + [contact_offset $size(drv2_p,l)]}]

# The switches stand one diffusion spacing right of the drivers, the PMOS in the same well and
# the NMOS below it, so that the bottom plate runs straight up from one drain to the other.
set x_switch_p [expr {$x_last + [column_step $logic_l $size(sw_p,l)]}]
set x_out [expr {$x_switch_p + [contact_offset $size(sw_p,l)]}]
set x_switch_n [expr {$x_out - [contact_offset $size(sw_n,l)]}]
set x_switch_end [expr {$x_switch_p + ($size(sw_p,m) - 1) * 2.0 * [contact_offset $size(sw_p,l)]}]
set x_switch_n_end [expr {$x_switch_n + ($size(sw_n,m) - 1) * 2.0 * [contact_offset $size(sw_n,l)]}]

# The next slice follows one diffusion spacing right of the switch PMOS. In the p-well hole the
# switch NMOS keep their own diffusion spacing, and their last drain's metal2 pad keeps clear of
# the next slice's en line.
set x_drain_n_last [expr {$x_switch_n_end + ($size(sw_n,m) % 2 ? 1 : -1) * [contact_offset $size(sw_n,l)]}]
set pitch [grid [expr {max($min_pitch, \
    $x_switch_end + [column_step $size(sw_p,l) $logic_l] - $x_first, \
    $x_switch_n_end - $x_switch_n + [column_step $size(sw_n,l) $size(sw_n,l)], \
    $x_drain_n_last + 0.2 + 0.14 + 0.1 - $x_en)}]]
# The unit MIM sits at the middle of the slice, which keeps every MIM 1.34 um from unrelated metal3.
set x_cap [expr {$pitch / 2.0 - [dict get [mim_plate $unit_cap] capm_centre]}]
set array_width [expr {$slices * $pitch}]

# SLICE CELL
load slice_unit
drc off

# device cells
# The logic's contact columns carry li alone, with one contact to metal1 where their net leaves.
# Metal1 along a column couples its drain to the gate and to the next columns. The li adds about
# 75 ohm per um of column, which costs the slow corner less than that coupling did. The switches
# keep metal1 on their columns for their current.
foreach stage $stages {
    lassign $stage gate nmos pmos
    set definition($nmos) [device_cell nfet $size($nmos,w) $size($nmos,l) 1 0 0]
    set definition($pmos) [device_cell pfet $size($pmos,w) $size($pmos,l) 0 1 0]
}
set definition(sw_n) [device_cell nfet $size(sw_n,w) $size(sw_n,l) 1 0]
set definition(sw_p) [device_cell pfet $size(sw_p,w) $size(sw_p,l) 0 1]

# LOGIC COLUMNS
# Sources run out to the rails, gates meet in the channel on li and drains cross it on
# metal1. The d2 drains join the switch gates on their own, further below.
set nmid_straps {}
set drain_edges [dict create]
set d2_drains {}
foreach stage $stages x $stage_x {
    lassign $stage gate nmos pmos ndrain pdrain nsource
    foreach device [list $nmos $pmos] drain [list $ndrain $pdrain] source [list $nsource vdd] {
        set w $size($device,w)
        # A short device takes its source contact beyond its far end, clear of the drain bars.
        if {$device eq $nmos} {
            set centre [expr {$nmos_top - $w / 2.0}]
            set gate_y [expr {$nmos_top + 0.275}]
            set source_end [expr {min($nmos_top - $w + 0.12, $nmos_top - 0.62)}]
            set rail $vss_rail
            set edge [expr {$nmos_top - 0.16}]
        } else {
            set centre [expr {$pmos_bottom + $w / 2.0}]
            set gate_y $switch_p_gate
            set source_end [expr {max($pmos_bottom + $w - 0.12, $pmos_bottom + 0.62)}]
            set rail $vdd_rail
            set edge [expr {$pmos_bottom + 0.16}]
        }
        place_fingers $definition($device) $x $centre $size($device,m) $size($device,l) $gate_y
        set j 0
        foreach column [contact_columns $x $size($device,m) $size($device,l)] {
            set net [expr {$j % 2 ? $drain : $source}]
            if {$net in {vss vdd}} {
                set rail_edge [lindex $rail [expr {$net eq "vss"}]]
                rect locali [expr {$column - 0.085}] $source_end [expr {$column + 0.085}] $centre
                mcon_at $column $source_end 0.115
                rect metal1 [expr {$column - 0.115}] [expr {$source_end + ($source_end > $rail_edge ? 0.145 : -0.145)}] \
                    [expr {$column + 0.115}] $rail_edge
            } elseif {$net eq "nmid"} {
                lappend nmid_straps [list $column [expr {$nmos_top - $w / 2.0}]]
            } elseif {$net eq "d2"} {
                mcon_at $column [expr {$device eq "drv2_n" ? $centre : $edge}]
                lappend d2_drains [list $device $column $centre]
            } else {
                mcon_at $column $edge 0.115
                dict lappend drain_edges $net [list $column $edge]
            }
            incr j
        }
    }
    rect locali [expr {$x - 0.085}] [expr {$nmos_top + 0.19}] [expr {$x + 0.085}] [expr {$pmos_bottom - 0.19}]
}

# nmid between the NAND's NMOS, on metal2 inside the row
set nmid_y [expr {$nmos_top - min($size(nand_na,w), $size(nand_nb,w)) / 2.0}]
set nmid_xs {}
foreach strap $nmid_straps {
    lassign $strap x
    mcon_at $x $nmid_y
    via1_at $x $nmid_y
    lappend nmid_xs $x
}
rect metal2 [expr {[tcl::mathfunc::min {*}$nmid_xs] - 0.16}] [expr {$nmid_y - 0.16}] \
    [expr {[tcl::mathfunc::max {*}$nmid_xs] + 0.16}] [expr {$nmid_y + 0.16}]

# en and lo inputs
set x_lo [expr {[lindex $stage_x 1] - $column_pitch / 2.0}]
rect locali [expr {$x_en - 0.085}] [expr {$track_lo - 0.085}] [lindex $stage_x 0] [expr {$track_lo + 0.085}]
mcon_at $x_en $track_lo
via1_at $x_en $track_lo
rect metal2 [expr {$x_en - 0.1}] 0 [expr {$x_en + 0.1}] $track_lo
rect locali [expr {$x_lo - 0.085}] [expr {$track_lo - 0.085}] [lindex $stage_x 1] [expr {$track_lo + 0.085}]
mcon_at $x_lo $track_lo
via1_at $x_lo $track_lo
via2_at $x_lo $track_lo
via3_at $x_lo $track_lo

# drains to the next stage's gates
# A net's drains join along the edge of their row and cross the channel in one column midway to
# the next gate, clear of the gate strips on either side.
foreach net {nout d1} next {2 3} {
    set x_next [lindex $stage_x $next]
    set x_link [expr {$x_next - $column_pitch / 2.0}]
    foreach drain [dict get $drain_edges $net] {
        lassign $drain column edge
        rect metal1 [expr {$column - 0.115}] [expr {$edge - 0.16}] [expr {$x_link + 0.115}] [expr {$edge + 0.16}]
    }
    rect metal1 [expr {$x_link - 0.115}] [expr {$nmos_top - 0.32}] [expr {$x_link + 0.115}] [expr {$pmos_bottom + 0.32}]
    mcon_at $x_link $track_drain
    rect locali $x_link [expr {$track_drain - 0.085}] $x_next [expr {$track_drain + 0.085}]
}

# SWITCH INVERTER
# d2 runs on metal2 from the switch NMOS gate past the driver-2 NMOS drain to the PMOS gates.
# The bottom plate runs on metal3 from one switch drain to the other and on to the capacitor.
rect metal2 [expr {$x_d2 - 0.1}] $switch_n_gate [expr {$x_d2 + 0.1}] $switch_p_gate
foreach drain $d2_drains {
    lassign $drain device column centre
    if {$device eq "drv2_n"} {
        via1_at $column $centre
        rect metal2 [expr {min($column, $x_d2) - 0.16}] [expr {$centre - 0.16}] [expr {max($column, $x_d2) + 0.16}] [expr {$centre + 0.16}]
    } else {
        rect metal1 [expr {$column - 0.115}] $switch_p_gate [expr {$column + 0.115}] [expr {$pmos_bottom + 0.1}]
    }
}
foreach device {sw_n sw_p} {
    set w $size($device,w)
    if {$device eq "sw_n"} {
        set x $x_switch_n
        set gate_y $switch_n_gate
        set centre [expr {$switch_n_bottom + $w / 2.0}]
        set source_span [list [expr {$switch_n_bottom + $w - 0.1}] [lindex $vss_rail 0]]
    } else {
        set x $x_switch_p
        set gate_y $switch_p_gate
        set centre [expr {$pmos_bottom + $w / 2.0}]
        set source_span [list [expr {$pmos_bottom + $w - 0.1}] [lindex $vdd_rail 0]]
    }
    place_fingers $definition($device) $x $centre $size($device,m) $size($device,l) $gate_y
    set j 0
    set drains {}
    foreach column [contact_columns $x $size($device,m) $size($device,l)] {
        if {$j % 2} {
            via1_at $column $centre
            via2_at $column $centre
            lappend drains $column
        } else {
            rect metal1 [expr {$column - 0.115}] [lindex $source_span 0] [expr {$column + 0.115}] [lindex $source_span 1]
        }
        incr j
    }
    rect metal3 [expr {$x_out - 0.2}] [expr {$centre - 0.2}] [expr {[lindex $drains end] + 0.2}] [expr {$centre + 0.2}]
}
rect locali [expr {$x_d2 - 0.085}] [expr {$switch_n_gate - 0.085}] $x_switch_n [expr {$switch_n_gate + 0.085}]
mcon_at $x_d2 $switch_n_gate
via1_at $x_d2 $switch_n_gate
rect metal1 [expr {$x_d2 - 0.16}] [expr {$switch_p_gate - 0.16}] [expr {$x_switch_p + 0.16}] [expr {$switch_p_gate + 0.16}]
via1_at $x_d2 $switch_p_gate
mcon_at $x_switch_p $switch_p_gate

rect metal3 [expr {$x_out - 0.15}] [expr {$switch_n_bottom + $size(sw_n,w) / 2.0}] [expr {$x_out + 0.15}] $cap_via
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
# The p-well hole reaches 0.34 um past the last switch NMOS's diffusion.
set hole_right [expr {max($array_width, $array_width - $pitch + $x_switch_n_end + $size(sw_n,l) / 2.0 + 0.63)}]
set ring_left -1.43
set ring_right [expr {$hole_right + 1.43}]
rect dnwell [expr {$ring_left + 0.4}] $dnw_bottom [expr {$ring_right - 0.4}] $dnw_top
rect nwell $ring_left $ring_bottom $ring_right $ring_top
box [grid 0]um [grid $hole_bottom]um [grid $hole_right]um [grid $hole_top]um
erase nwell

# The n-well strip of the PMOS row, on vnw from end to end, covers the last switch PMOS's own well.
set strip_x [list [expr {min(0.0, $x_first - $logic_l / 2.0 - 0.47)}] \
    [expr {max($array_width, $array_width - $pitch + $x_switch_end + $size(sw_p,l) / 2.0 + 0.47)}]]
rect nwell [lindex $strip_x 0] $well_bottom [lindex $strip_x 1] $well_top

# TAP ROWS AND RAILS
# Rails run past the slices to the end straps. Only vss taps the substrate. The straps stand
# beyond the dummy capacitors and the ends of the well decoupling rows, which may reach past the
# slices.
set strap_x {vss 1.0 vdd 2.0 vpw 3.0 vnw 4.0}
set mid [expr {$array_width / 2.0}]
set decap_reach [expr {$centre_gap / 2.0 + $decap_per_row / 2 * ($decap_side + 1.86) + 1.0}]
set dummy_x [list [expr {$x_cap - $pitch}] [expr {$array_width + $x_cap}]]
set end_x [list [expr {min($mid - $decap_reach, [lindex $dummy_x 0] + [dict get $plate left] - 1.6)}] \
    [expr {max($mid + $decap_reach, [lindex $dummy_x 1] + [dict get $plate right] + 1.6)}]]
set ring_rail [list [expr {$ring_bottom + 0.4}] [expr {$ring_bottom + 1.0}]]
tap_row nsd nsc [expr {$ring_left + 0.5}] [expr {$ring_right - 0.5}] $ring_rail
tap_row psd psc 0.3 [expr {$array_width - 0.3}] $vpw_rail
tap_row psd psc 0.3 [expr {$array_width - 0.3}] $vss_rail
tap_row nsd nsc [expr {[lindex $strip_x 0] + 0.3}] [expr {[lindex $strip_x 1] - 0.3}] $vnw_rail

set rails [list vdd $ring_rail vpw $vpw_rail vss $vss_rail vdd $vdd_rail vnw $vnw_rail]
foreach {net rail} $rails {
    rect metal1 [expr {[lindex $end_x 0] - 4.5}] [lindex $rail 0] [expr {[lindex $end_x 1] + 4.5}] [lindex $rail 1]
}

# WELL DECOUPLING
# Three rows of eight above the unit capacitors, split at the centre so that rf_out leaves
# between the halves. Bottom plates abut, and a metal4 bar above each row joins the top plates.
# The n-well rows are 23.8 um, since the rows' own wiring adds about 1.2 pF on vnw and the slice
# PMOS junctions and the n-well strip about 0.6 pF, which keeps about 20 pF in all.
set decap_plate [mim_plate $decap_side]
set decap_half_height [expr {[dict get $decap_plate top]}]
set decap_base [expr {[lindex $rf_bus 1] + 2.5}]
set row_pitch [expr {2.0 * $decap_half_height + 2.6}]
set row 0
foreach nets $decap_rows {
    lassign $nets top_net bottom_net side
    set row_cell [mim_cap_cell $side]
    set row_plate [mim_plate $side]
    set y [expr {$decap_base + $decap_half_height + $row * $row_pitch}]
    set bar [list [expr {$y + $decap_side / 2.0 + 0.54}] [expr {$y + $decap_side / 2.0 + 1.54}]]
    set per_side [expr {$decap_per_row / 2}]
    for {set k 0} {$k < $per_side} {incr k} {
        set offset [expr {$centre_gap / 2.0 + [dict get $row_plate right] + $k * ([dict get $row_plate right] - [dict get $row_plate left])}]
        foreach x [list [expr {$mid - $offset}] [expr {$mid + $offset}]] {
            getcell $row_cell child 0 0 parent [grid $x]um [grid $y]um
            rect metal4 [expr {$x + [dict get $row_plate top_left]}] [expr {$y + [dict get $row_plate top_half] - 0.1}] \
                [expr {$x + [dict get $row_plate top_right]}] [lindex $bar 0]
        }
    }
    rect metal3 [expr {[lindex $end_x 0] - [dict get $strap_x $bottom_net] - 0.3}] [expr {$y - 1.0}] \
        [expr {[lindex $end_x 1] + [dict get $strap_x $bottom_net] + 0.3}] [expr {$y + 1.0}]
    rect metal4 [expr {[lindex $end_x 0] - [dict get $strap_x $top_net] - 0.3}] [lindex $bar 0] \
        [expr {[lindex $end_x 1] + [dict get $strap_x $top_net] + 0.3}] [lindex $bar 1]
    foreach side {-1 1} {
        set base [lindex $end_x [expr {$side > 0}]]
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
# Both plates on vss, at the unit pitch beyond each end of the row, each tied from its outer edge
# to the vss strap beyond it
foreach x $dummy_x side {-1 1} {
    getcell $unit child 0 0 parent [grid $x]um [grid $cap_centre]um
    rect metal4 [expr {$x + [dict get $plate top_right] - 0.2}] [expr {$cap_centre - 0.3}] \
        [expr {$x + [dict get $plate tab_left] + 0.2}] [expr {$cap_centre + 0.3}]
    set base [lindex $end_x [expr {$side > 0}]]
    set x_strap [expr {$base + $side * [dict get $strap_x vss]}]
    set x_edge [expr {$x + [dict get $plate [expr {$side < 0 ? "left" : "right"}]]}]
    rect metal3 $x_edge [expr {$cap_centre - 0.5}] $x_strap [expr {$cap_centre + 0.5}]
    via2_at $x_strap $cap_centre
}

# END STRAPS
# One metal2 strap a net at each end ties the rails to the decoupling and the dummies.
foreach side {-1 1} {
    set base [lindex $end_x [expr {$side > 0}]]
    foreach net {vss vdd vpw vnw} {
        set x [expr {$base + $side * [dict get $strap_x $net]}]
        rect metal2 [expr {$x - 0.3}] [lindex $ring_rail 0] [expr {$x + 0.3}] $top_edge
    }
    foreach {net rail} $rails {
        via1_at [expr {$base + $side * [dict get $strap_x $net]}] [expr {([lindex $rail 0] + [lindex $rail 1]) / 2.0}]
    }
}

# VDD STRAP
# A metal5 strap of minimum width over the vdd rail carries vdd from end to end, tied down in
# every slice midway between two bottom plates and at both end straps. The metal1 rail alone put
# about 15 ohm between the vdd port and the middle slice (Magic's resistance extraction), most of
# it in the rail and in the single vias at its ends.
set vdd_y [expr {([lindex $vdd_rail 0] + [lindex $vdd_rail 1]) / 2.0}]
set x_tie [expr {fmod($x_out + $pitch / 2.0, $pitch)}]
set vdd_strap [list [expr {$vdd_y - 0.8}] [expr {$vdd_y + 0.8}]]
rect metal5 [expr {[lindex $end_x 0] - 4.5}] [lindex $vdd_strap 0] [expr {[lindex $end_x 1] + 4.5}] [lindex $vdd_strap 1]
for {set k 0} {$k < $slices} {incr k} {
    tie_stack [expr {$k * $pitch + $x_tie}] $vdd_y 0.45 0.29
}
foreach side {-1 1} {
    tie_stack [expr {[lindex $end_x [expr {$side > 0}]] + $side * [dict get $strap_x vdd]}] $vdd_y 0.45 0.29
}

# LO LINE AND RF_OUT BUS
# The LO enters at the centre, so the skew to the two ends is the same. Its feed comes straight
# up to the middle slice's LO contact, clear of that slice's d2 and bottom plate.
set x_feed [expr {($slices / 2) * $pitch + $x_lo}]
rect metal4 [expr {$x_lo - 0.2}] [expr {$track_lo - 0.15}] [expr {$array_width - $pitch + $x_lo + 0.2}] [expr {$track_lo + 0.15}]
rect metal4 [expr {$x_feed - 0.3}] 0 [expr {$x_feed + 0.3}] $track_lo
rect metal4 [expr {$x_cap + [dict get $plate top_left]}] [lindex $rf_bus 0] \
    [expr {$array_width - $pitch + $x_cap + [dict get $plate top_right]}] [lindex $rf_bus 1]
set bus_y [expr {([lindex $rf_bus 0] + [lindex $rf_bus 1]) / 2.0}]
square via4 $mid $bus_y 0.59
rect metal5 [expr {$mid - 0.8}] [expr {$bus_y - 0.8}] [expr {$mid + 0.8}] $top_edge

# PORTS
label_at lo metal4 [expr {$x_feed - 0.3}] 0 [expr {$x_feed + 0.3}] 0.6
for {set k 0} {$k < $slices} {incr k} {
    set x [expr {$k * $pitch + $x_en}]
    label_at en$k metal2 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] 0.4
}
label_at rf_out metal5 [expr {$mid - 0.8}] [expr {$top_edge - 1.6}] [expr {$mid + 0.8}] $top_edge
label_at vdd metal5 [expr {[lindex $end_x 0] - 4.5}] [lindex $vdd_strap 0] [expr {[lindex $end_x 0] - 2.9}] [lindex $vdd_strap 1]
foreach net {vss vpw vnw} {
    set x [expr {[lindex $end_x 0] - [dict get $strap_x $net]}]
    label_at $net metal2 [expr {$x - 0.3}] [lindex $ring_rail 0] [expr {$x + 0.3}] [expr {[lindex $ring_rail 0] + 0.6}]
}

puts "slice pitch [format %.3f $pitch] um, array [format "%.1f x %.1f" [expr {[lindex $end_x 1] - [lindex $end_x 0] + 9.0}] $top_edge] um"
gds write slice_array.gds
quit -noprompt
