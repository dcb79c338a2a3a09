# sizes and counts, as in the schematic
set ref_count 15
set ref_w 2
set ref_l 10
set bit_count 5
set lsb_devices 2
set dac_w 2
set dac_l 20
set quarter_w 1.8
set switch_w 0.42
set switch_l 0.5
set det_w 7
set det_l 1.4
set bias_w 3.15
set bias_l 1.4
set load_w 0.35
set load_l 350
set load_segments 4

# floorplan
set dac_columns 9
set unit_track_pitch 0.7
set gate_clearance 0.6
set gate_offset -2.0
set ground_offset 2.5
set dac_row_gap 0.45
set stack_drop 0.6
set det_pitch 2.8
set switch_pitch 2.0
set bus_pitch 1.2
set bus_width 0.5
set track_width 0.3
set ring_width 0.34
set ring_clearance 0.6

set gds_out build/layout/wurx_core.gds

if {$load_segments % 2 != 0} {
    error "the load strings need an even segment count to end on the port side"
}

proc fmt {value} {
    return [format %.3f $value]um
}

proc setbox {x0 y0 x1 y1} {
    box values [fmt [expr {min($x0, $x1)}]] [fmt [expr {min($y0, $y1)}]] \
        [fmt [expr {max($x0, $x1)}]] [fmt [expr {max($y0, $y1)}]]
}

proc rect {layer x0 y0 x1 y1} {
    setbox $x0 $y0 $x1 $y1
    paint $layer
}

proc clear {layer x0 y0 x1 y1} {
    setbox $x0 $y0 $x1 $y1
    erase $layer
}

proc via1 {x y} {
    setbox [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    sky130::via1_draw
}

proc via2 {x y} {
    setbox [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    sky130::via2_draw
}

proc vtrack {layer x y0 y1} {
    global track_width
    set half [expr {$track_width / 2.0}]
    rect $layer [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

# tap ring on the outer box, li and m1 over the whole ring
proc tap_ring {x0 y0 x1 y1} {
    global ring_width
    set t $ring_width
    foreach side [list \
            [list $x0 $y0 $x1 [expr {$y0 + $t}]] \
            [list $x0 [expr {$y1 - $t}] $x1 $y1] \
            [list $x0 $y0 [expr {$x0 + $t}] $y1] \
            [list [expr {$x1 - $t}] $y0 $x1 $y1]] {
        setbox {*}$side
        sky130::subconn_draw
        setbox {*}$side
        sky130::mcon_draw
    }
}

proc pin {name layer x0 y0 x1 y1} {
    setbox $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}

# generated device, with its diffusion and poly extents in um
proc device {generator args} {
    set cell [magic::gencell_makecell sky130::$generator {*}$args]
    load $cell
    select top cell
    set whole [box values]
    set geometry [dict create name $cell]
    foreach {key layer} {diff ndiff poly poly} {
        select clear
        box values {*}$whole
        select area $layer
        set area [lmap v [select bbox] {expr {$v * 0.005}}]
        dict set geometry $key $area
    }
    select clear
    return $geometry
}

proc place {geometry x y {orient 0}} {
    box values 0 0 0 0
    getcell [dict get $geometry name] $orient child 0 0 parent [fmt $x] [fmt $y]
}

# terminal positions relative to the device origin
proc contact_x {geometry side} {
    set diff [dict get $geometry diff]
    if {$side eq "drain"} {
        return [expr {[lindex $diff 0] + 0.145}]
    }
    return [expr {[lindex $diff 2] - 0.145}]
}

proc gate_y {geometry side} {
    set poly [dict get $geometry poly]
    if {$side eq "top"} {
        return [expr {[lindex $poly 3] - 0.165}]
    }
    return [expr {[lindex $poly 1] + 0.165}]
}

proc diff_box {geometry} {
    return [dict get $geometry diff]
}

# devices
set unit [device sky130_fd_pr__nfet_01v8 w $dac_w l $dac_l nf 1 guard 0 topc 1 botc 0]
set quarter [device sky130_fd_pr__nfet_01v8 w $quarter_w l $dac_l nf 1 guard 0 topc 1 botc 0]
set ref [device sky130_fd_pr__nfet_01v8 w $ref_w l $ref_l nf 1 guard 0 topc 1 botc 0]
set detector [device sky130_fd_pr__nfet_01v8 w $det_w l $det_l nf 1 guard 0 topc 0 botc 1]
set bias [device sky130_fd_pr__nfet_01v8 w $bias_w l $bias_l nf 1 guard 0 topc 0 botc 1]
set switch [device sky130_fd_pr__nfet_01v8 w $switch_w l $switch_l nf 1 guard 0 topc 1 botc 0]
set load_strips [expr {2 * $load_segments + 2}]
set load_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
    w $load_w l $load_l nx $load_strips guard 1]
load $load_cell
select top cell
set load_box [lmap v [box values] {expr {$v * 0.005}}]
select clear

# dac devices keep only local interconnect on their drain strip
# metal1 there doubles the drain to gate fringe, which couples the unit drains into IDAC
proc bare_drain {geometry cell} {
    load [dict get $geometry name]
    flatten $cell
    load $cell
    set strip [contact_x $geometry drain]
    set contact_y0 [lindex [diff_box $geometry] 1]
    set contact_y1 [lindex [diff_box $geometry] 3]
    setbox [expr {$strip - 0.15}] [expr {$contact_y0 - 0.05}] [expr {$strip + 0.15}] [expr {$contact_y1 + 0.05}]
    erase m1
    erase mcon
    rect li [expr {$strip - 0.085}] [expr {$contact_y0 - 0.02}] [expr {$strip + 0.085}] [expr {$contact_y1 + 0.02}]
    dict set geometry name $cell
    return $geometry
}
set unit [bare_drain $unit wurx_core_unit]
set quarter [bare_drain $quarter wurx_core_quarter]

cellname create wurx_core
load wurx_core
box values 0 0 0 0

# dac array slots
set lsb_count [expr {(1 << $bit_count) - 1}]
set active [expr {$ref_count + $lsb_devices * $lsb_count + 3}]
set rows [expr {int(ceil(double($active) / $dac_columns))}]
if {$rows % 2 == 0} {incr rows}
set centre_row [expr {($rows - 1) / 2}]
set centre_column [expr {($dac_columns - 1) / 2}]

set unit_diff [diff_box $unit]
set unit_poly [dict get $unit poly]
set ref_poly [dict get $ref poly]
set unit_half_x [expr {max([lindex $unit_diff 2], [lindex [diff_box $ref] 2])}]
set slot_y0 [expr {min([lindex $unit_poly 1], [lindex $ref_poly 1])}]
set slot_y1 [expr {max([lindex $unit_poly 3], [lindex $ref_poly 3])}]

# unit drain tracks run in the gap left of their column, clear of both neighbouring gates
set unit_nets {}
for {set k 0} {$k < $bit_count} {incr k} {
    lappend unit_nets u$k
}
lappend unit_nets uh
set quarter_nets {uqm uq}
set unit_poly_half [lindex $unit_poly 2]
set first_track [expr {-($unit_poly_half + $gate_clearance + 0.19)}]
array set track_offset {}
for {set n 0} {$n < [llength $unit_nets]} {incr n} {
    set track_offset([lindex $unit_nets $n]) [expr {$first_track - $n * $unit_track_pitch}]
}
set last_track [expr {$first_track - ([llength $unit_nets] - 1) * $unit_track_pitch}]
set column_pitch [expr {ceil(($unit_poly_half + $gate_clearance + 0.19 - $last_track) * 10) / 10.0}]
if {-$gate_offset + 0.45 > [lindex $ref_poly 2] || $ground_offset + 0.2 > [lindex $ref_poly 2]} {
    error "the gate and ground vias do not fit over the reference device"
}
set row_pitch [expr {ceil(($slot_y1 - $slot_y0 + $dac_row_gap) * 10) / 10.0}]

# mirror pairs through the centre slot, nearest first
set pairs {}
for {set r 0} {$r < $rows} {incr r} {
    for {set c 0} {$c < $dac_columns} {incr c} {
        set mr [expr {$rows - 1 - $r}]
        set mc [expr {$dac_columns - 1 - $c}]
        set index [expr {$r * $dac_columns + $c}]
        set mirror [expr {$mr * $dac_columns + $mc}]
        if {$index < $mirror} {
            set dx [expr {($c - $centre_column) * $column_pitch}]
            set dy [expr {($r - $centre_row) * $row_pitch}]
            lappend pairs [list [expr {hypot($dx, $dy)}] $index [list $r $c] [list $mr $mc]]
        }
    }
}
set pairs [lsort -real -index 0 [lsort -integer -index 1 $pairs]]

# an odd reference bank takes the centre slot and the half unit pairs with a dummy
array set role {}
set next 0
if {$ref_count % 2} {
    set role($centre_row,$centre_column) IDAC
} else {
    set role($centre_row,$centre_column) uh
}
for {set n 0} {$n < $ref_count / 2} {incr n} {
    set pair [lindex $pairs $next]
    incr next
    foreach slot [lrange $pair 2 3] {set role([join $slot ,]) IDAC}
}
if {$ref_count % 2} {
    set pair [lindex $pairs $next]
    incr next
    set role([join [lindex $pair 2] ,]) uh
    set role([join [lindex $pair 3] ,]) dummy
}

# deal the remaining pairs to the bits in proportion, so every bit spreads over the array
set dealt {}
for {set k 0} {$k < $bit_count} {incr k} {
    lappend dealt 0
}
for {set step 1} {$step <= $lsb_count} {incr step} {
    set best -1
    set best_lag -1e9
    for {set k 0} {$k < $bit_count} {incr k} {
        set lag [expr {double(1 << $k) * $step / $lsb_count - [lindex $dealt $k]}]
        if {$lag > $best_lag + 1e-9} {
            set best_lag $lag
            set best $k
        }
    }
    lset dealt $best [expr {[lindex $dealt $best] + 1}]
    for {set d 0} {$d < $lsb_devices / 2} {incr d} {
        set pair [lindex $pairs $next]
        incr next
        foreach slot [lrange $pair 2 3] {set role([join $slot ,]) u$best}
    }
}

# the quarter stack takes the next pair, the upper device on uq and the lower on uqm
if {$next >= [llength $pairs]} {
    error "no pair left in the dac array for the quarter unit"
}
set pair [lindex $pairs $next]
incr next
set role([join [lindex $pair 2] ,]) uq
set role([join [lindex $pair 3] ,]) uqm

while {$next < [llength $pairs]} {
    set pair [lindex $pairs $next]
    incr next
    foreach slot [lrange $pair 2 3] {set role([join $slot ,]) dummy}
}

# bus region, top to bottom
set bus_nets [list VSS]
for {set k [expr {$bit_count - 1}]} {$k >= 0} {incr k -1} {
    lappend bus_nets u$k
}
lappend bus_nets uh uq uqm SIG REPD VDD RFG REPG IDET
set bus_bottom 0.6
array set bus_y {}
set count [llength $bus_nets]
for {set n 0} {$n < $count} {incr n} {
    set bus_y([lindex $bus_nets $n]) [expr {$bus_bottom + ($count - 1 - $n) * $bus_pitch}]
}
set bus_top [expr {$bus_bottom + ($count - 1) * $bus_pitch + $bus_width / 2.0}]
array set drops {}

proc drop {net x y_from} {
    global bus_y drops
    vtrack m2 $x $y_from [expr {$bus_y($net) - 0.19}]
    via2 $x $bus_y($net)
    lappend drops($net) $x
}

# dac array in a ring of dummies and a tap ring
set ring_y0 [expr {$bus_top + 1.2}]
set grid_columns [expr {$dac_columns + 2}]
set grid_rows [expr {$rows + 2}]
set dac_x0 [expr {$ring_width + $ring_clearance + $unit_half_x}]
set dac_y0 [expr {$ring_y0 + $ring_width + $ring_clearance - $slot_y0}]
set dac_ring_x1 [expr {$dac_x0 + ($grid_columns - 1) * $column_pitch + $unit_half_x + $ring_clearance + $ring_width}]
set dac_ring_y1 [expr {$dac_y0 + ($grid_rows - 1) * $row_pitch + $slot_y1 + $ring_clearance + $ring_width}]
tap_ring 0 $ring_y0 $dac_ring_x1 $dac_ring_y1

# tap strips between the columns hold every n-diffusion within the latch-up distance
# they carry no metal1, so that the drain straps can cross them
for {set j 0} {$j < $grid_columns - 1} {incr j} {
    set x [expr {$dac_x0 + ($j + 0.5) * $column_pitch}]
    set half [expr {$ring_width / 2.0}]
    setbox [expr {$x - $half}] $ring_y0 [expr {$x + $half}] $dac_ring_y1
    sky130::subconn_draw
}

# ground plane in metal2 over the array, cut for each column's IDAC track
# the unit tracks run in metal3 above it, so the plane screens them from every gate
set plane_cut 0.45
rect m2 0 $ring_y0 $dac_ring_x1 $dac_ring_y1
for {set j 1} {$j < $grid_columns - 1} {incr j} {
    set x [expr {$dac_x0 + $j * $column_pitch + $gate_offset}]
    clear m2 [expr {$x - $plane_cut}] $ring_y0 [expr {$x + $plane_cut}] $dac_ring_y1
}

set strap_y [expr {$dac_ring_y1 - $ring_width / 2.0}]
set turn_y [expr {$ring_y0 - 0.6}]
set gate_tracks {}

for {set j 0} {$j < $grid_columns} {incr j} {
    set x [expr {$dac_x0 + $j * $column_pitch}]
    set gate_x [expr {$x + $gate_offset}]
    set vss_x [expr {$x + $ground_offset}]
    array unset track_top
    set gate_bottom {}

    # the quarter nets take the tracks of unit nets missing from their column, nearest the devices first
    set column_nets {}
    set c [expr {$j - 1}]
    for {set r 0} {$r < $rows} {incr r} {
        if {![info exists role($r,$c)]} continue
        lappend column_nets $role($r,$c)
        if {$role($r,$c) eq "uq"} {lappend column_nets uqm}
    }
    array unset column_track
    set free {}
    foreach net $unit_nets {
        set column_track($net) $track_offset($net)
        if {$net ni $column_nets} {lappend free $track_offset($net)}
    }
    foreach net $quarter_nets {
        if {$net ni $column_nets} continue
        if {[llength $free] == 0} {
            error "no free drain track for $net in dac column $j"
        }
        set column_track($net) [lindex $free 0]
        set free [lrange $free 1 end]
    }

    for {set i 0} {$i < $grid_rows} {incr i} {
        set y [expr {$dac_y0 + $i * $row_pitch}]
        set r [expr {$i - 1}]
        set c [expr {$j - 1}]
        if {[info exists role($r,$c)]} {
            set net $role($r,$c)
        } else {
            set net dummy
        }
        if {$net eq "IDAC"} {
            set geometry $ref
        } elseif {$net eq "uqm"} {
            set geometry $quarter
        } else {
            set geometry $unit
        }
        place $geometry $x $y
        set diff [diff_box $geometry]
        set sy [expr {$y + ([lindex $diff 1] + [lindex $diff 3]) / 2.0}]
        set gy [expr {$y + [gate_y $geometry top]}]
        set drain_strip [expr {$x + [contact_x $geometry drain]}]
        set source_strip [expr {$x + [contact_x $geometry source]}]
        if {$net eq "dummy"} {
            rect m1 [expr {$drain_strip - 0.115}] [expr {$sy - 0.15}] \
                [expr {$source_strip + 0.115}] [expr {$sy + 0.15}]
            setbox [expr {$drain_strip - 0.085}] [expr {$sy - 0.085}] \
                [expr {$drain_strip + 0.085}] [expr {$sy + 0.085}]
            sky130::mcon_draw
            via1 $vss_x $sy
            via1 $vss_x $gy
            continue
        }
        if {$gate_bottom eq ""} {
            set gate_bottom [expr {$sy - 0.2}]
        }
        if {$net eq "IDAC"} {
            rect m1 [expr {$drain_strip - 0.115}] [expr {$sy - 0.15}] \
                [expr {$gate_x + 0.18}] [expr {$sy + 0.15}]
            via1 $gate_x $sy
        } else {
            # the drain leaves sideways into the gap and climbs through a hole in the plane
            set drain_x [expr {$x + $column_track($net)}]
            set mcon_x [expr {$drain_strip - 0.45}]
            rect li [expr {$mcon_x - 0.085}] [expr {$sy - 0.085}] \
                [expr {$drain_strip + 0.085}] [expr {$sy + 0.085}]
            setbox [expr {$mcon_x - 0.085}] [expr {$sy - 0.085}] \
                [expr {$mcon_x + 0.085}] [expr {$sy + 0.085}]
            sky130::mcon_draw
            clear m2 [expr {$drain_x - 0.45}] [expr {$sy - 0.5}] \
                [expr {$drain_x + 0.45}] [expr {$sy + 0.5}]
            rect m1 [expr {$drain_x - 0.18}] [expr {$sy - 0.15}] \
                [expr {$mcon_x + 0.145}] [expr {$sy + 0.15}]
            via1 $drain_x $sy
            via2 $drain_x $sy
            set track_top($net) [expr {$sy + 0.165}]
        }
        if {$net eq "uq"} {
            # the upper device's source goes to the uqm track, below its own drain strap
            set source_y [expr {$sy - $stack_drop}]
            set source_x [expr {$x + $column_track(uqm)}]
            clear m2 [expr {$source_x - 0.45}] [expr {$source_y - 0.5}] \
                [expr {$source_x + 0.45}] [expr {$source_y + 0.5}]
            rect m1 [expr {$source_x - 0.18}] [expr {$source_y - 0.15}] \
                [expr {$source_strip + 0.115}] [expr {$source_y + 0.15}]
            via1 $source_x $source_y
            via2 $source_x $source_y
            set track_top(uqm) [expr {$source_y + 0.165}]
        } else {
            rect m1 [expr {$vss_x - 0.18}] [expr {$sy - 0.15}] \
                [expr {$source_strip + 0.115}] [expr {$sy + 0.15}]
            via1 $vss_x $sy
        }
        via1 $gate_x $gy
    }

    # unit tracks turn down to metal2 under the array, the gate track climbs to the strap
    foreach net [concat $unit_nets $quarter_nets] {
        if {![info exists track_top($net)]} continue
        set drain_x [expr {$x + $column_track($net)}]
        vtrack m3 $drain_x $turn_y $track_top($net)
        via2 $drain_x $turn_y
        drop $net $drain_x $turn_y
    }
    if {$gate_bottom ne ""} {
        vtrack m2 $gate_x $gate_bottom [expr {$strap_y + 0.19}]
        via2 $gate_x $strap_y
        lappend gate_tracks $gate_x
    }
    set ring_mid [expr {$ring_y0 + $ring_width / 2.0}]
    via1 $vss_x $ring_mid
    drop VSS $vss_x $ring_mid
}

# IDAC strap over the top of the ring
set strap_x1 [expr {[lindex [lsort -real $gate_tracks] end] + 0.5}]
rect m3 0 [expr {$strap_y - 0.25}] $strap_x1 [expr {$strap_y + 0.25}]
pin IDAC m3 0 [expr {$strap_y - 0.25}] 1.0 [expr {$strap_y + 0.25}]

# detector pair, abba between dummies, bias diode at the end of the row
set det_diff [diff_box $detector]
set det_poly [dict get $detector poly]
set bias_diff [diff_box $bias]
set bias_poly [dict get $bias poly]
set det_x0 [expr {$dac_ring_x1 + 3.0 + $ring_width + $ring_clearance - [lindex $det_diff 0]}]
set det_yc [expr {$ring_y0 + $ring_width + $ring_clearance - [lindex $det_poly 1]}]
set det_order {dummy SIG REPD REPD SIG dummy}
set det_gate {dummy RFG REPG REPG RFG dummy}
set det_top [expr {$det_yc + [lindex $det_diff 3]}]
set det_ring_x1 [expr {$det_x0 + [llength $det_order] * $det_pitch + [lindex $bias_diff 2] + $ring_clearance + $ring_width}]
set det_ring_y1 [expr {$det_top + $ring_clearance + $ring_width}]
set det_ring_x0 [expr {$det_x0 + [lindex $det_diff 0] - $ring_clearance - $ring_width}]
tap_ring $det_ring_x0 $ring_y0 $det_ring_x1 $det_ring_y1
set ring_top_mid [expr {$det_ring_y1 - $ring_width / 2.0}]
set ring_bottom_mid [expr {$ring_y0 + $ring_width / 2.0}]

set det_drain_x [contact_x $detector drain]
set det_source_x [contact_x $detector source]
set det_gate_y [gate_y $detector bottom]
set det_half_gate [expr {$det_l / 2.0 - 0.02}]
for {set k 0} {$k < [llength $det_order]} {incr k} {
    set x [expr {$det_x0 + $k * $det_pitch}]
    place $detector $x $det_yc
    set net [lindex $det_order $k]
    set strip_y0 [expr {$det_yc + [lindex $det_diff 1]}]
    rect m1 [expr {$x + $det_source_x - 0.115}] $strip_y0 \
        [expr {$x + $det_source_x + 0.115}] $ring_top_mid
    if {$net eq "dummy"} {
        rect m1 [expr {$x + $det_drain_x - 0.115}] $strip_y0 \
            [expr {$x + $det_drain_x + 0.115}] $ring_top_mid
        rect m1 [expr {$x - $det_half_gate}] $ring_bottom_mid \
            [expr {$x + $det_half_gate}] [expr {$det_yc + $det_gate_y}]
        continue
    }
    set drain_y [expr {$det_yc + ([lindex $det_diff 1] + [lindex $det_diff 3]) / 2.0}]
    via1 [expr {$x + $det_drain_x}] $drain_y
    drop $net [expr {$x + $det_drain_x}] $drain_y
    via1 $x [expr {$det_yc + $det_gate_y}]
    drop [lindex $det_gate $k] $x [expr {$det_yc + $det_gate_y}]
}

# diode connection of the bias device
set x [expr {$det_x0 + [llength $det_order] * $det_pitch}]
set bias_yc [expr {$det_yc + [lindex $det_poly 1] - [lindex $bias_poly 1]}]
place $bias $x $bias_yc
set bias_drain_x [contact_x $bias drain]
set bias_source_x [contact_x $bias source]
set bias_gate_y [expr {$bias_yc + [gate_y $bias bottom]}]
rect m1 [expr {$x + [contact_x $bias source] - 0.115}] [expr {$bias_yc + [lindex $bias_diff 1]}] \
    [expr {$x + $bias_source_x + 0.115}] $ring_top_mid
rect m1 [expr {$x + $bias_drain_x - 0.115}] [expr {$bias_gate_y - 0.13}] \
    $x [expr {$bias_yc + [lindex $bias_diff 1] + 0.3}]
via1 $x $bias_gate_y
drop IDET $x $bias_gate_y

via1 [expr {$det_ring_x0 + 1.0}] $ring_bottom_mid
drop VSS [expr {$det_ring_x0 + 1.0}] $ring_bottom_mid

# steering switches, three a unit net
set sw_diff [diff_box $switch]
set sw_poly [dict get $switch poly]
set sw_drain_x [contact_x $switch drain]
set sw_source_x [contact_x $switch source]
set sw_via_y [expr {[lindex $sw_poly 1] - 0.5}]
set sw_yc [expr {$ring_y0 + $ring_width + $ring_clearance + 0.13 - $sw_via_y}]
set sw_x0 [expr {$det_ring_x1 + 3.0 + $ring_width + $ring_clearance - [lindex $sw_diff 0]}]
set switch_list {}
for {set k 0} {$k < $bit_count} {incr k} {
    lappend switch_list [list u$k S$k SIG] [list u$k R$k REPD] [list u$k D$k VDD]
}
lappend switch_list {uh HS SIG} {uh HR REPD} {uh HD VDD}
lappend switch_list {uq QS SIG} {uq QR REPD} {uq QD VDD}
set sw_count [llength $switch_list]
set sw_ring_x0 [expr {$sw_x0 + [lindex $sw_diff 0] - $ring_clearance - $ring_width}]
set sw_ring_x1 [expr {$sw_x0 + ($sw_count - 1) * $switch_pitch + [lindex $sw_diff 2] + $ring_clearance + $ring_width}]
set sw_ring_y1 [expr {$sw_yc + [lindex $sw_poly 3] + $ring_clearance + $ring_width}]
tap_ring $sw_ring_x0 $ring_y0 $sw_ring_x1 $sw_ring_y1
set pin_y [expr {$sw_ring_y1 + 1.5}]

for {set k 0} {$k < $sw_count} {incr k} {
    lassign [lindex $switch_list $k] unit_net gate_net side_net
    set x [expr {$sw_x0 + $k * $switch_pitch}]
    place $switch $x $sw_yc
    set vy [expr {$sw_yc + $sw_via_y}]
    set strip_y0 [expr {$sw_yc + [lindex $sw_diff 1] + 0.1}]
    foreach {cx net} [list $sw_drain_x $unit_net $sw_source_x $side_net] {
        rect m1 [expr {$x + $cx - 0.115}] [expr {$vy - 0.13}] [expr {$x + $cx + 0.115}] $strip_y0
        via1 [expr {$x + $cx}] $vy
        drop $net [expr {$x + $cx}] $vy
    }
    set gy [expr {$sw_yc + [gate_y $switch top]}]
    via1 $x $gy
    vtrack m2 $x [expr {$gy - 0.18}] [expr {$pin_y + 0.6}]
    pin $gate_net m2 [expr {$x - 0.15}] $pin_y [expr {$x + 0.15}] [expr {$pin_y + 0.6}]
}

via1 [expr {$sw_ring_x1 - 0.25}] $ring_bottom_mid
drop VSS [expr {$sw_ring_x1 - 0.25}] $ring_bottom_mid

# load strings over the array, turned so that the port ends face the switches
set load_half_x [lindex $load_box 2]
set load_half_y [lindex $load_box 3]
set load_cy [expr {$dac_ring_y1 + 1.5 + $load_half_x}]
set load_cx [expr {$load_half_y}]
place [dict create name $load_cell] $load_cx $load_cy 90

# strip coordinates of the load cell, x across the strips and y along them with the port ends at +y
proc load_to_top {x y} {
    global load_cx load_cy
    return [list [expr {$load_cx + $y}] [expr {$load_cy - $x}]]
}

proc load_rect {layer x0 y0 x1 y1} {
    lassign [load_to_top $x0 $y0] a0 b0
    lassign [load_to_top $x1 $y1] a1 b1
    rect $layer $a0 $b0 $a1 $b1
}

proc load_via {x y} {
    via1 {*}[load_to_top $x $y]
}

# strip pitch, head centre and guard ring centre as the 0p35 generator draws them
set strip_pitch 0.83
set strip_x0 [expr {-($load_strips - 1) * $strip_pitch / 2.0}]
set head_mid [expr {$load_l / 2.0 + 0.9975}]
set guard_x [expr {$load_half_x - 0.125 - 0.085}]
set level_a 0.5
set level_b -0.5

proc strip_x {n} {
    global strip_x0 strip_pitch
    return [expr {$strip_x0 + $n * $strip_pitch}]
}

proc load_link {a b end level} {
    global head_mid
    set y [expr {$end * ($head_mid + $level)}]
    load_via [strip_x $a] $y
    load_via [strip_x $b] $y
    load_rect m2 [expr {[strip_x $a] - 0.13}] [expr {$y - 0.18}] [expr {[strip_x $b] + 0.13}] [expr {$y + 0.18}]
}

# chain a on odd strips, chain b on even strips, joined at vdd
for {set n 1} {$n < $load_segments} {incr n} {
    set end [expr {$n % 2 ? -1 : 1}]
    load_link [expr {2 * $n - 1}] [expr {2 * $n + 1}] $end $level_a
    load_link [expr {2 * $n}] [expr {2 * $n + 2}] $end $level_b
}
load_link 1 2 1 $level_a

# dummy strips tied to the guard ring in li at both ends
foreach n [list 0 [expr {$load_strips - 1}]] {
    set sx [strip_x $n]
    set edge [expr {$sx < 0 ? -$load_half_x + 0.125 : $load_half_x - 0.125}]
    foreach end {-1 1} {
        load_rect li $edge [expr {$end * ($head_mid - 1.0)}] $sx [expr {$end * ($head_mid + 1.0)}]
    }
}

# ground strap from the guard ring to the array ring
setbox {*}[load_to_top [expr {$guard_x - 0.085}] [expr {-$load_l / 2.0}]] \
    {*}[load_to_top [expr {$guard_x + 0.085}] [expr {$load_l / 2.0}]]
sky130::mcon_draw
for {set xs 20} {$xs < $dac_ring_x1 - 5} {set xs [expr {$xs + 40}]} {
    rect m1 $xs [expr {$dac_ring_y1 - $ring_width}] [expr {$xs + 1.0}] \
        [lindex [load_to_top $guard_x 0] 1]
}

# port ends, vdd from strip 1, sig and repd from the last strips of their chains
set exits [list \
    [list [expr {$load_strips - 2}] $level_b REPD 0] \
    [list [expr {$load_strips - 3}] $level_a SIG 1] \
    [list 1 $level_a VDD 2]]
set exit_base [expr {$load_half_y + 1.0}]
foreach exit $exits {
    lassign $exit n level net step
    set sx [strip_x $n]
    set y [expr {$head_mid + $level}]
    set y_end [expr {$exit_base + $step * 1.0}]
    # vdd leaves from the via of the join
    if {$net ne "VDD"} {load_via $sx $y}
    load_rect m2 [expr {$sx - 0.15}] $y [expr {$sx + 0.15}] $y_end
    lassign [load_to_top $sx $y_end] tx ty
    drop $net [expr {$tx - 0.15}] [expr {$ty + 0.15}]
}

# buses
foreach net $bus_nets {
    if {![info exists drops($net)]} continue
    set xs [lsort -real $drops($net)]
    set x0 [expr {[lindex $xs 0] - 0.5}]
    set x1 [expr {[lindex $xs end] + 0.5}]
    set half [expr {$bus_width / 2.0}]
    rect m3 $x0 [expr {$bus_y($net) - $half}] $x1 [expr {$bus_y($net) + $half}]
    if {[lsearch {VSS SIG REPD VDD RFG REPG IDET} $net] >= 0} {
        pin $net m3 $x0 [expr {$bus_y($net) - $half}] [expr {$x0 + 1.0}] [expr {$bus_y($net) + $half}]
    }
}

select top cell
puts "wurx_core: [llength [cellname list children wurx_core]] device cells, box [lmap v [box values] {expr {$v * 0.005}}] um"
file mkdir [file dirname $gds_out]
gds write $gds_out
quit -noprompt
