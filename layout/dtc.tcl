# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/dtc.tcl

# every cell is saved in the build folder, where the generated devices are read back
file mkdir build/layout
cd build/layout
cellname create dtc
load dtc
snap internal

proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    set x1 [grid $x1]; set y1 [grid $y1]; set x2 [grid $x2]; set y2 [grid $y2]
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc place {cell x y} {
    set x [grid $x]; set y [grid $y]
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0 parent ${x}um ${y}um
}

# device cells from the kit's generators, saved so that their shapes can be read back
proc device {type args} {
    global device_cells
    set key "$type $args"
    if {[info exists device_cells($key)]} {return $device_cells($key)}
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$type {*}$args]
    load $cell
    save $cell
    load dtc
    set device_cells($key) $cell
    return $cell
}

proc shapes {cell layer} {
    set found {}
    set current ""
    set file [open $cell.mag]
    foreach line [split [read $file] \n] {
        if {[regexp {^<< (\S+) >>} $line -> current]} continue
        if {$current eq $layer && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            lappend found [list [expr {$a * 0.005}] [expr {$b * 0.005}] [expr {$c * 0.005}] [expr {$d * 0.005}]]
        }
        if {[regexp {^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            set guard($cell) [list [expr {$a * 0.005}] [expr {$b * 0.005}] [expr {$c * 0.005}] [expr {$d * 0.005}]]
        }
    }
    close $file
    if {$layer eq "guard"} {return $guard($cell)}
    return $found
}

proc centre {box} {
    lassign $box x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# contacts, drawn as Magic draws them (cut plus enclosure), centred on a point
proc via1 {x y} {square via1 $x $y 0.26}
proc via2 {x y} {square via2 $x $y 0.28}
proc via3 {x y} {square via3 $x $y 0.32}
proc mcon {x y} {square viali $x $y 0.17}

# mosfet terminals: diffusion contact columns left to right, each a list of
# contact centres, and gate rails joined by a link right of the last column
proc mos_columns {cell} {
    set columns {}
    foreach type {ndiffc pdiffc} {
        foreach box [shapes $cell $type] {
            lassign [centre $box] x y
            set key [format %.3f $x]
            dict lappend columns $key $y
        }
    }
    set result {}
    foreach key [lsort -real [dict keys $columns]] {
        lappend result [list $key [lsort -real [dict get $columns $key]]]
    }
    return $result
}

# gate pads are joined by m1 rails, one for each row of pads, and a link;
# returns the link's x and the rails' y
proc mos_gate {cell x0 y0} {
    set rails {}
    foreach box [shapes $cell polycont] {
        lassign [centre $box] x y
        dict lappend rails [format %.3f $y] $x
    }
    set columns [mos_columns $cell]
    set last [lindex $columns end 0]
    set link [expr {$last + 0.45}]
    set ys [lsort -real [dict keys $rails]]
    foreach y $ys {
        set xs [lsort -real [dict get $rails $y]]
        rect metal1 [expr {$x0 + [lindex $xs 0] - 0.145}] [expr {$y0 + $y - 0.115}] \
            [expr {$x0 + $link + 0.13}] [expr {$y0 + $y + 0.115}]
    }
    rect metal1 [expr {$x0 + $link - 0.13}] [expr {$y0 + [lindex $ys 0] - 0.115}] \
        [expr {$x0 + $link + 0.13}] [expr {$y0 + [lindex $ys end] + 0.115}]
    return [list $link $ys]
}

# m1 and m2 pads and via1 on a diffusion contact
proc contact_via {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    via1 $x $y
}

# array

# the groups sit side by side in code order, unit columns of eight at one pitch over the
# whole array, with a dummy column at the far end. The steps are judged on extracted
# netlists, which carry no gradient, so a plain order keeps every unit's wiring alike; a
# common-centroid order would only pay off against process gradients, which no bench models.

set column_pitch 4.6
set row_pitch 2.6
set column_rows 8

# groups: units, plate net, gate net
set groups {
    1 plate0 code0
    2 plate1 code1
    4 plate2 code2
    8 plate3 code3
    16 plate4 code4
    32 plate5 code5
    64 plate6 code6
    128 upper1 seg1
    128 upper2 seg2
    128 upper3 seg3
    128 upper4 code9
    128 upper5 seg5
    128 upper6 seg6
    128 upper7 seg7
}

set unit_params {w 1 l 1 wmin 1 lmin 1 nx 1}
foreach rows {1 2 4 8} {
    set column_cell($rows) [device cap_mim_m3_1 {*}$unit_params ny $rows]
}

# vertical plan, from the switches' vss rail at 0
set vss_rail 0.0
set strap_bottom 3.0
set strap_top 3.5
set column_bottom 4.6
set column_top [expr {$column_bottom + $column_rows * $row_pitch}]
set ramp_bottom [expr {$column_top + 0.5}]
set ramp_top [expr {$ramp_bottom + 2.0}]

# switch cells: a drain column for each unit between a code finger and a clear finger,
# in two mirrored rows with the code gates outside and the clear gates between the rows.
# They have no guard ring, so that every group's switch fits under its own columns; the
# substrate is tied by a tap strip under the vss rail.
set switch_cell(1) [device nfet_01v8 w 0.42 l 0.15 nf 2 m 1 guard 0]
foreach units {2 4 8 16 32 64 128} {
    set switch_cell($units) [device nfet_01v8 w 0.42 l 0.15 nf $units m 2 guard 0]
}

# gate pad rows of a switch cell, bottom to top, each with its pads' x
proc pad_rows {cell} {
    set pads {}
    foreach box [shapes $cell polycont] {
        lassign [centre $box] x y
        dict lappend pads [format %.3f $y] $x
    }
    set rows {}
    foreach y [lsort -real [dict keys $pads]] {
        lappend rows [list $y [lsort -real [dict get $pads $y]]]
    }
    return $rows
}

# switch row: two-row cells centred on the clear rail, the single unit's one-row
# cell with its clear pads on it
set clear_rail 1.75
set array_left 12.0
set column 0
set switch_cursor -1e9
set switch_left ""
set gate_taps {}
foreach {units plate gate} $groups {
    set columns [expr {max(1, $units / $column_rows)}]
    set rows [expr {min($units, $column_rows)}]
    set first_x [expr {$array_left + $column * $column_pitch}]
    set last_x [expr {$first_x + ($columns - 1) * $column_pitch}]

    # unit columns, bottom-aligned
    for {set c 0} {$c < $columns} {incr c} {
        set x [expr {$first_x + $c * $column_pitch}]
        place $column_cell($rows) $x [expr {$column_bottom + $rows * $row_pitch / 2.0}]
        # plate strips over the whole column, since a single unit has none:
        # top plate up to the ramp strap, bottom plate down to the plate strap
        rect metal4 [expr {$x - 0.99}] [expr {$column_bottom + 0.3}] [expr {$x - 0.47}] $ramp_top
        rect metal4 [expr {$x + 0.91}] $strap_bottom [expr {$x + 1.43}] [expr {$column_bottom + $rows * $row_pitch - 0.3}]
        via3 [expr {$x + 1.17}] [expr {($strap_bottom + $strap_top) / 2.0}]

        # dummy units fill a short column, so that the group's plates have a full column's
        # neighbours. They are single cells, whose bottom plates stay clear of the group's
        # strip, and both their plates are on the ramp, so they carry no code weight.
        if {$rows < $column_rows} {
            for {set row $rows} {$row < $column_rows} {incr row} {
                place $column_cell(1) $x [expr {$column_bottom + ($row + 0.5) * $row_pitch}]
            }
            rect metal4 [expr {$x + 0.91}] [expr {$column_bottom + ($rows + 0.5) * $row_pitch - 0.64}] \
                [expr {$x + 1.43}] $ramp_top
        }
    }

    # switch centred under the plate strips, or as far left as the previous one allows
    set cell $switch_cell($units)
    set contacts [mos_columns $cell]
    set pad_rows [pad_rows $cell]
    set two_rows [expr {[llength $pad_rows] == 4}]
    set first_strip [expr {$first_x + 1.17}]
    set last_strip [expr {$last_x + 1.17}]
    set switch_x [grid [expr {max(($first_strip + $last_strip) / 2.0, $switch_cursor - [lindex $contacts 0 0])}]]
    if {$two_rows} {
        set switch_y $clear_rail
    } else {
        set switch_y [expr {$clear_rail - [lindex $pad_rows end 0]}]
    }
    place $cell $switch_x $switch_y
    if {$switch_left eq ""} {set switch_left [expr {$switch_x + [lindex $contacts 0 0]}]}
    set link [expr {$switch_x + [lindex $contacts end 0] + 0.45}]
    set switch_cursor [expr {$link + 0.45}]

    # plate strap, a column pitch for eight units less the gap to the next group's,
    # over the drains and the plate strips
    set first_drain [expr {$switch_x + [lindex $contacts 1 0]}]
    set last_drain [expr {$switch_x + [lindex $contacts end-1 0]}]
    set strap_half [expr {($units * $column_pitch / $column_rows - ($units >= $column_rows ? 0.3 : 0.0)) / 2.0}]
    set strap_left [expr {($first_strip + $last_strip) / 2.0 - $strap_half}]
    set strap_right [expr {($first_strip + $last_strip) / 2.0 + $strap_half}]
    if {$strap_left > min($first_strip - 0.16, $first_drain - 0.15) || $strap_right < max($last_strip + 0.16, $last_drain + 0.15)} {
        error "the switch of $plate is off its plate strips"
    }
    rect metal3 $strap_left $strap_bottom $strap_right $strap_top
    box values [grid $strap_left]um ${strap_bottom}um [grid [expr {$strap_left + 0.3}]]um ${strap_top}um
    label $plate c metal3

    # drains (odd columns) up to the strap, sources down to the rail
    set index 0
    foreach column_entry $contacts {
        lassign $column_entry cx ys
        set x [expr {$switch_x + $cx}]
        foreach y $ys {contact_via $x [expr {$switch_y + $y}]}
        set low [expr {$switch_y + [lindex $ys 0]}]
        set high [expr {$switch_y + [lindex $ys end]}]
        if {$index % 2} {
            set y [expr {($strap_bottom + $strap_top) / 2.0}]
            rect metal2 [expr {$x - 0.07}] [expr {$low - 0.2}] [expr {$x + 0.07}] $strap_top
            rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
            via2 $x $y
        } else {
            rect metal2 [expr {$x - 0.07}] [expr {$vss_rail - 0.2}] [expr {$x + 0.07}] [expr {$high + 0.2}]
            rect metal2 [expr {$x - 0.13}] [expr {$vss_rail - 0.16}] [expr {$x + 0.13}] [expr {$vss_rail + 0.16}]
            via1 $x $vss_rail
        }
        incr index
    }

    # code rails, joined by an m2 link right of the cell that runs on down to the
    # channel stack below the vss rail
    set code_rows [expr {$two_rows ? [list [lindex $pad_rows 0] [lindex $pad_rows end]] : [list [lindex $pad_rows 0]]}]
    set link_top -1e9
    foreach row $code_rows {
        lassign $row py xs
        set y [expr {$switch_y + $py}]
        rect metal1 [expr {$switch_x + [lindex $xs 0] - 0.145}] [expr {$y - 0.115}] [expr {$link + 0.13}] [expr {$y + 0.115}]
        rect metal1 [expr {$link - 0.13}] [expr {$y - 0.2}] [expr {$link + 0.13}] [expr {$y + 0.2}]
        via1 $link $y
        set link_top [expr {max($link_top, $y + 0.2)}]
    }
    set gate_y [expr {$vss_rail - 0.9}]
    rect metal2 [expr {$link - 0.15}] [expr {$gate_y - 0.2}] [expr {$link + 0.15}] $link_top
    lappend gate_taps $gate $link $gate_y

    # clear pads between the rows onto the rail
    if {$two_rows} {
        set low [expr {$switch_y + [lindex $pad_rows 1 0]}]
        set high [expr {$switch_y + [lindex $pad_rows 2 0]}]
        set xs [concat [lindex $pad_rows 1 1] [lindex $pad_rows 2 1]]
        rect metal1 [expr {$switch_x + [tcl::mathfunc::min {*}$xs] - 0.145}] [expr {$low - 0.115}] \
            [expr {$switch_x + [tcl::mathfunc::max {*}$xs] + 0.145}] [expr {$high + 0.115}]
    }

    incr column $columns
}
set switch_right [expr {$switch_cursor + 0.45}]

# clear rail along the switch row, to the channel at its left end
set clear_left [expr {$switch_left - 0.9}]
rect metal1 [expr {$clear_left - 0.13}] [expr {$clear_rail - 0.115}] [expr {$switch_right + 0.13}] [expr {$clear_rail + 0.115}]
rect metal1 [expr {$clear_left - 0.13}] [expr {$clear_rail - 0.2}] [expr {$clear_left + 0.13}] [expr {$clear_rail + 0.2}]
via1 $clear_left $clear_rail
rect metal2 [expr {$clear_left - 0.16}] [expr {$clear_rail - 0.2}] [expr {$clear_left + 0.16}] [expr {$clear_rail + 0.2}]
lappend gate_taps clear $clear_left $clear_rail

# the rail is fed from the channel at both ends and at the m2-free gaps between switches
# nearest its quarter points, with no strap over it, because a strap adds to the clear's
# switched load. By hand at 85 C (m1 0.15 Ohm/sq taken at 0.23 um all along, m3 0.055
# Ohm/sq, the clear's 1.2 pF spread at 2 fF/um), the farthest feed is 16.5 ps from the
# driver (Elmore sum along the track from the driver at x = 127 um) at 0.8 um. The track
# is drawn 1.6 um wide, which halves that to about 8.3 ps, and the longest stretch between
# feeds (156 um, 100 Ohm, 0.32 pF) adds RC/8 = 4 ps, so the far plates lag the driver by
# about 12 ps.
set gaps {}
set previous_right ""
foreach {units plate gate} $groups {gate_net link gate_y} $gate_taps {
    if {$gate_net eq "clear"} break
    set contacts [mos_columns $switch_cell($units)]
    set cell_left [expr {$link - 0.45 - [lindex $contacts end 0] + [lindex $contacts 0 0] - 0.13}]
    if {$previous_right ne "" && $cell_left - $previous_right >= 1.2} {
        lappend gaps [expr {($cell_left + $previous_right) / 2.0}]
    }
    set previous_right [expr {$link + 0.15}]
}
set clear_right [expr {$switch_right - 0.15}]
set clear_feeds [list $clear_right]
foreach fraction {0.25 0.5 0.75} {
    set target [expr {$clear_left + $fraction * ($clear_right - $clear_left)}]
    set feed [lindex $gaps 0]
    foreach x $gaps {
        if {abs($x - $target) < abs($feed - $target)} {set feed $x}
    }
    lappend clear_feeds $feed
}
foreach x [lsort -real -unique $clear_feeds] {
    rect metal1 [expr {$x - 0.13}] [expr {$clear_rail - 0.2}] [expr {$x + 0.13}] [expr {$clear_rail + 0.2}]
    via1 $x $clear_rail
    rect metal2 [expr {$x - 0.16}] [expr {$clear_rail - 0.2}] [expr {$x + 0.16}] [expr {$clear_rail + 0.2}]
    lappend gate_taps clear $x $clear_rail
}

# stacks up to m4 for the channel
foreach {net x y} $gate_taps {
    via2 $x $y
    square metal3 $x $y 0.5
    via3 $x $y
}

# substrate tap strip under the vss rail, kept low to clear the code gates' pads
set tap_left [expr {$switch_left - 0.3}]
set tap_right [expr {$switch_right - 0.3}]
set tap_y [expr {$vss_rail - 0.06}]
rect psubdiff $tap_left [expr {$tap_y - 0.205}] $tap_right [expr {$tap_y + 0.205}]
rect locali [expr {$tap_left + 0.04}] [expr {$tap_y - 0.085}] [expr {$tap_right - 0.04}] [expr {$tap_y + 0.085}]
for {set x [expr {$tap_left + 0.3}]} {$x <= $tap_right - 0.3} {set x [expr {$x + 0.6}]} {
    square psubdiffcont $x $tap_y 0.17
    mcon $x $tap_y
}

# vss shields in m3 between all columns, so that no plate sees another group's plate
# and every column has the same neighbours. The pitch keeps them 1.34 um from the capm.
# They hang from a bar under the ramp strap, which reaches the vss rail right of the
# dummy column.
set shield_top [expr {$column_top + 0.9}]
for {set c -1} {$c <= $column} {incr c} {
    set x [expr {$array_left + $c * $column_pitch + 1.88}]
    rect metal3 [expr {$x - 0.15}] [expr {$column_bottom + 0.3}] [expr {$x + 0.15}] $shield_top
}
set x [expr {$x + 0.6}]
rect metal3 [expr {$array_left - $column_pitch + 1.73}] [expr {$shield_top - 0.3}] [expr {$x + 0.15}] $shield_top
rect metal3 [expr {$x - 0.15}] [expr {$vss_rail - 0.25}] [expr {$x + 0.15}] $shield_top
square metal3 $x $vss_rail 0.45
via2 $x $vss_rail
rect metal2 [expr {$x - 0.16}] [expr {$vss_rail - 0.2}] [expr {$x + 0.16}] [expr {$vss_rail + 0.2}]
via1 $x $vss_rail
rect metal1 [expr {$x - 0.3}] [expr {$vss_rail - 0.21}] [expr {$x + 0.3}] [expr {$vss_rail + 0.15}]

# dummy column, both plates on the ramp, so that the last segment's plate strips see a
# ramp strip beyond the shield as every other column's do
set dummy_x [expr {$array_left + $column * $column_pitch}]
place $column_cell(8) $dummy_x [expr {$column_bottom + 4 * $row_pitch}]
rect metal4 [expr {$dummy_x - 0.99}] [expr {$column_top - 0.1}] [expr {$dummy_x - 0.47}] $ramp_top
rect metal4 [expr {$dummy_x + 0.91}] [expr {$column_top - 0.1}] [expr {$dummy_x + 1.43}] $ramp_top
set array_right [expr {max($dummy_x + $column_pitch / 2.0, $switch_right)}]

# vss rail over the tap strip
set rail_left [expr {$array_left - 4.0}]
rect metal1 $rail_left [expr {$vss_rail - 0.21}] [expr {$array_right + 0.0}] [expr {$vss_rail + 0.15}]

# base capacitor right of the dummy column, top plate into the ramp strap
set base_cell [device cap_mim_m3_1 w 32 l 32 wmax 32 lmax 32]
set base_x [expr {$array_right + 20.0}]
set base_y 18.0
place $base_cell $base_x $base_y
rect metal4 [expr {$array_left - 6.0}] $ramp_bottom [expr {$base_x + 15.0}] $ramp_top

# bottom plate strip down to the vss rail
set base_strip [expr {$base_x + 16.67}]
rect metal4 [expr {$base_strip - 0.24}] [expr {$vss_rail - 0.3}] [expr {$base_strip + 0.24}] [expr {$base_y - 15.0}]
via3 $base_strip $vss_rail
square metal3 $base_strip $vss_rail 0.5
via2 $base_strip $vss_rail
rect metal2 [expr {$base_strip - 0.16}] [expr {$vss_rail - 0.2}] [expr {$base_strip + 0.16}] [expr {$vss_rail + 0.2}]
via1 $base_strip $vss_rail
rect metal1 $array_right [expr {$vss_rail - 0.15}] [expr {$base_strip + 0.2}] [expr {$vss_rail + 0.15}]

# logic

# name, type, width, drain, gate, source; widths over 4 um are split into fingers
set logic {
    gn1    n 4    gate in gx
    gn2    n 4    gx hold vss
    gp1    p 4    gate in vdd
    gp2    p 4    gate hold vdd
    drvp   p 24   top gate vdd
    drvr   r 5.73 top - ramp
    rstn   n 16   ramp gate vss
    midn   n 4    det1 ramp vss
    midp   p 8    det1 ramp vdd
    det2n  n 0.42 det2 det1 vss
    det2p  p 0.84 det2 det1 vdd
    det3n  n 3    mid det2 vss
    det3p  p 2    mid det2 vdd
    on1    n 2    out mid ox
    on2    n 2    ox hold vss
    op1    p 16   out mid vdd
    op2    p 2    out hold vdd
    hn1    n 1    hold in hx
    hn2    n 1    hx out vss
    hp1    p 1    hold in vdd
    hp2    p 1    hold out vdd
    rbn    n 1    refb ref vss
    rbp    p 1    refb ref vdd
    k1n    n 1    keep out vss
    k2n    n 1    keep clr0 vss
    k1p    p 2    k1 out vdd
    k2p    p 2    keep clr0 k1
    c1n    n 1    clr0 keep vss
    c2n    n 1    clr0 refb vss
    c1p    p 4    c1 keep vdd
    c2p    p 4    clr0 refb c1
    can1   n 3    clrb clr0 cax
    can2   n 3    cax ref vss
    cap1   p 2    clrb clr0 vdd
    cap2   p 6    clrb ref vdd
    cbn    n 48   clear clrb vss
    cu1    n 6    vdd ref cu
    cu2    n 8    cu clr0 clear
    b0an   n 1    code0b code0 vss
    b0ap   p 2    code0b code0 vdd
    b0n    n 3    bit0 code0b vss
    b0p    p 6    bit0 code0b vdd
    b1an   n 1    code1b code1 vss
    b1ap   p 2    code1b code1 vdd
    b1n    n 3    bit1 code1b vss
    b1p    p 6    bit1 code1b vdd
    b2an   n 1    code2b code2 vss
    b2ap   p 2    code2b code2 vdd
    b2n    n 3    bit2 code2b vss
    b2p    p 6    bit2 code2b vdd
    b3an   n 1    code3b code3 vss
    b3ap   p 2    code3b code3 vdd
    b3n    n 3    bit3 code3b vss
    b3p    p 6    bit3 code3b vdd
    b4an   n 1    code4b code4 vss
    b4ap   p 2    code4b code4 vdd
    b4n    n 3    bit4 code4b vss
    b4p    p 6    bit4 code4b vdd
    b5an   n 1    code5b code5 vss
    b5ap   p 2    code5b code5 vdd
    b5n    n 3    bit5 code5b vss
    b5p    p 6    bit5 code5b vdd
    b6an   n 1    code6b code6 vss
    b6ap   p 2    code6b code6 vdd
    b6n    n 3    bit6 code6b vss
    b6p    p 6    bit6 code6b vdd
    d1n1   n 1    seg1b code9 vss
    d1n2   n 1    seg1b code8 vss
    d1n3   n 1    seg1b code7 vss
    d1p1   p 4    d1a code9 vdd
    d1p2   p 4    d1b code8 d1a
    d1p3   p 4    seg1b code7 d1b
    d1in   n 4    seg1 seg1b vss
    d1ip   p 8    seg1 seg1b vdd
    d2n1   n 1    seg2b code9 vss
    d2n2   n 1    seg2b code8 vss
    d2p1   p 2    d2a code9 vdd
    d2p2   p 2    seg2b code8 d2a
    d2in   n 4    seg2 seg2b vss
    d2ip   p 8    seg2 seg2b vdd
    d3n1   n 1    seg3b code9 vss
    d3n2   n 1    d3a code8 vss
    d3n3   n 1    seg3b code7 d3a
    d3p1   p 2    d3b code9 vdd
    d3p2   p 2    seg3b code8 d3b
    d3p3   p 2    seg3b code7 d3b
    d3in   n 4    seg3 seg3b vss
    d3ip   p 8    seg3 seg3b vdd
    b9an   n 1    code9b code9 vss
    b9ap   p 2    code9b code9 vdd
    b9n    n 4    seg4 code9b vss
    b9p    p 8    seg4 code9b vdd
    d5n1   n 1    d5a code9 vss
    d5n2   n 1    seg5b code8 d5a
    d5n3   n 1    seg5b code7 d5a
    d5p1   p 2    seg5b code9 vdd
    d5p2   p 2    d5b code8 vdd
    d5p3   p 2    seg5b code7 d5b
    d5in   n 4    seg5 seg5b vss
    d5ip   p 8    seg5 seg5b vdd
    d6n1   n 1    d6a code9 vss
    d6n2   n 1    seg6b code8 d6a
    d6p1   p 2    seg6b code9 vdd
    d6p2   p 2    seg6b code8 vdd
    d6in   n 4    seg6 seg6b vss
    d6ip   p 8    seg6 seg6b vdd
    d7n1   n 1    d7a code9 vss
    d7n2   n 1    d7b code8 d7a
    d7n3   n 1    seg7b code7 d7b
    d7p1   p 2    seg7b code9 vdd
    d7p2   p 2    seg7b code8 vdd
    d7p3   p 2    seg7b code7 vdd
    d7in   n 4    seg7 seg7b vss
    d7ip   p 8    seg7 seg7b vdd
}
set ports {vdd vss in ref code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 out}

# channel

# one m3 track for every net below the array, m2 stubs up from the logic,
# m4 stubs down from the switches. The array's nets lie next to the array, and the
# clear's and edge path's next to the logic to keep their stubs short. The edge path's
# tracks get a wider gap and no two successive stages side by side, because the
# coupling between them slows the edge detector.
set edge_path {ref c1 refb k1 keep cax clrb clr0 gate hold top in out ox det1 gx mid hx det2}
set wide_gap {gate hold top in out ox det1 gx mid hx det2}
# the switch gates hang on the code line buffers, not on the ports
set line_names {code0 bit0 code1 bit1 code2 bit2 code3 bit3 code4 bit4 code5 bit5 code6 bit6 code9 seg4}
set gate_taps [lmap {gate gx gy} $gate_taps {list [expr {[dict exists $line_names $gate] ? [dict get $line_names $gate] : $gate}] $gx $gy}]
set gate_taps [concat {*}$gate_taps]
set nets {vss ramp vdd}
foreach {gate gx gy} $gate_taps {
    if {$gate ni $nets} {lappend nets $gate}
}
foreach name $ports {
    if {$name ni $nets && $name ni $edge_path} {lappend nets $name}
}
foreach {name type width drain gate source} $logic {
    foreach net [list $drain $gate $source] {
        if {$net ne "-" && $net ni $nets && $net ni $edge_path} {lappend nets $net}
    }
}
lappend nets {*}$edge_path

set y -2.0
foreach net $nets {
    set half [expr {$net in {vdd vss} ? 0.6 : ($net eq "clear" ? 0.8 : ($net eq "ramp" ? 0.4 : 0.17))}]
    set gap [expr {$net in $wide_gap ? 0.8 : 0.3}]
    set track_half($net) $half
    set y [expr {$y - $half}]
    set track($net) [grid $y]
    set y [expr {$y - $half - $gap}]
    set taps($net) {}
}
set row_top [expr {$y - 1.5}]

# array ends of the channel
foreach {gate gx gy} $gate_taps {
    rect metal4 [expr {$gx - 0.2}] [expr {$track($gate) - 0.2}] [expr {$gx + 0.2}] [expr {$gy + 0.2}]
    via3 $gx $track($gate)
    lappend taps($gate) $gx
}
set link_x [expr {$rail_left + 0.5}]
via1 $link_x $vss_rail
rect metal2 [expr {$link_x - 0.15}] [expr {$track(vss) - 0.2}] [expr {$link_x + 0.15}] [expr {$vss_rail + 0.2}]
via2 $link_x $track(vss)
lappend taps(vss) $link_x
set link_x [expr {$array_left - 5.0}]
rect metal4 [expr {$link_x - 0.5}] [expr {$track(ramp) - 0.4}] [expr {$link_x + 0.5}] $ramp_top
rect via3 [expr {$link_x - 0.4}] [expr {$track(ramp) - 0.16}] [expr {$link_x + 0.4}] [expr {$track(ramp) + 0.16}]
lappend taps(ramp) $link_x

# m2 stub from a terminal up to its net's track
proc stub {net x y} {
    global track taps
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.2}] [expr {$x + 0.15}] [expr {$track($net) + 0.2}]
    via2 $x $track($net)
    lappend taps($net) $x
}

# logic row

set x 2.0
set previous ""
set wells {}
foreach {name type width drain gate source} $logic {
    if {$type eq "r"} {
        set cell [device res_high_po_5p73 l 9.3]
    } else {
        set fingers [expr {$width > 4 ? int(ceil($width / 4.0)) : 1}]
        set finger_width [expr {$width / $fingers}]
        set cell [device ${type}fet_01v8 w $finger_width l 0.15 nf $fingers]
    }
    set guard [shapes $cell guard]
    lassign $guard gx1 gy1 gx2 gy2
    set gap [expr {($previous eq "" || $previous eq $type) ? 0.6 : 1.2}]
    set cx [expr {$x + $gap - $gx1 + 0.3}]
    set cy [expr {$row_top - $gy2}]
    place $cell $cx $cy
    set x [expr {$cx + $gx2 + 0.3}]
    set previous $type

    # body tap at the ring's upper left corner
    set body [expr {$type eq "p" ? "vdd" : "vss"}]
    set bx [expr {$cx + $gx1}]
    mcon $bx $row_top
    square metal1 $bx $row_top 0.32
    via1 $bx $row_top
    stub $body $bx $row_top

    if {$type eq "r"} {
        set ends [lsort -real -index 1 [lmap box [shapes $cell viali] {centre $box}]]
        lassign [lindex $ends end] ex ey
        via1 [expr {$cx - 1.5}] [expr {$cy + $ey}]
        stub $drain [expr {$cx - 1.5}] [expr {$cy + $ey}]
        lassign [lindex $ends 0] ex ey
        via1 [expr {$cx + 1.5}] [expr {$cy + $ey}]
        stub $source [expr {$cx + 1.5}] [expr {$cy + $ey}]
        continue
    }
    if {$type eq "p"} {
        lappend wells [list [expr {$cx + $gx1 - 0.3}] [expr {$cy + $gy1 - 0.3}] [expr {$cx + $gx2 + 0.3}] [expr {$cy + $gy2 + 0.3}]]
    }

    set index 0
    foreach column_entry [mos_columns $cell] {
        lassign $column_entry px ys
        set py [lindex $ys end]
        contact_via [expr {$cx + $px}] [expr {$cy + $py}]
        stub [expr {$index % 2 ? $drain : $source}] [expr {$cx + $px}] [expr {$cy + $py}]
        incr index
    }
    lassign [mos_gate $cell $cx $cy] link rails
    set gy [expr {$cy + [lindex $rails end] - 0.2}]
    via1 [expr {$cx + $link}] $gy
    stub $gate [expr {$cx + $link}] $gy
}
set logic_right $x

# one n-well over each run of pfets
set run {}
foreach well $wells {
    if {$run ne "" && [lindex $well 0] - [lindex $run 2] < 1.5} {
        lset run 2 [lindex $well 2]
        lset run 1 [expr {min([lindex $run 1], [lindex $well 1])}]
        lset run 3 [expr {max([lindex $run 3], [lindex $well 3])}]
    } else {
        if {$run ne ""} {rect nwell {*}$run}
        set run $well
    }
}
if {$run ne ""} {rect nwell {*}$run}

# tracks and ports

set port_x -2.0
foreach net $nets {
    set xs $taps($net)
    if {$net in $ports} {lappend xs $port_x}
    if {[llength $xs] < 2} {error "net $net has [llength $xs] connections"}
    set half $track_half($net)
    rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$track($net) - $half}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$track($net) + $half}]
}
# every track is labelled, so that the extracted netlist keeps the schematic's names
foreach net $nets {
    set half $track_half($net)
    set left [expr {$net in $ports ? $port_x : [tcl::mathfunc::min {*}$taps($net)]}]
    box values [grid [expr {$left - 0.2}]]um [grid [expr {$track($net) - $half}]]um \
        [grid [expr {$left + 0.2}]]um [grid [expr {$track($net) + $half}]]um
    label $net c metal3
}
set index 1
foreach net $ports {
    port $net index $index
    port $net use [expr {$net eq "vdd" ? "power" : ($net eq "vss" ? "ground" : "signal")}]
    incr index
}

# output

select top cell
save dtc
gds write dtc.gds

quit -noprompt
