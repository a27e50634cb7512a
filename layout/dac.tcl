source layout/primitives.tcl

# TopMetal1 down to a 2 um Metal4 landing
proc top_drop {x y} {
    paint_rect metal6 [expr {$x - 1.5}] [expr {$y - 1.5}] [expr {$x + 1.5}] [expr {$y + 1.5}]
    paint_rect metal5 [expr {$x - 1.5}] [expr {$y - 1.5}] [expr {$x + 1.5}] [expr {$y + 1.5}]
    paint_rect via5 [expr {$x - 1.1}] [expr {$y - 1.1}] [expr {$x + 1.1}] [expr {$y + 1.1}]
    via 4 $x $y 1.9 1.9
}

# channel between the nmos row below and the pmos row above, one Metal3 track a net
# pmos terminals come down on Metal2 and nmos terminals go up on Metal4, so the two rows never meet

proc drop {net x y layer} {
    global tracks reach
    set track [dict get $tracks $net]
    set toward [expr {$track > $y ? 0.15 : -0.15}]
    if {$layer eq "metal2"} {
        via 1 $x $y
        vertical metal2 $x [expr {$y - $toward}] [expr {$track + $toward}] 0.3
        via 2 $x $track
    } else {
        via_stack $x $y 1 4
        vertical metal4 $x [expr {$y - $toward}] [expr {$track + $toward}] 0.3
        via 3 $x $track
    }
    dict lappend reach $net $x
}

# one transistor at the cursor, drain and source led out 0.6 um to either side, returning the next cursor
proc device {name type width length y facing cursor drain gate source} {
    global device_cells
    set key "$type $width $length $facing"
    if {![info exists device_cells($key)]} {
        set contacts [expr {$facing eq "up" ? {topc 1 botc 0} : {topc 0 botc 1}}]
        set device_cells($key) [magic::gencell_makecell sg13g2::$type w $width l $length \
            nf 1 viasrc 0 viadrn 0 viagate 0 {*}$contacts]
    }
    place $device_cells($key) $name 0 $y
    set shift [snap [expr {$cursor + 0.6 - [lindex [terminal $name D] 0]}]]
    select cell $name
    move e ${shift}um
    select clear

    set layer [expr {$facing eq "up" ? "metal4" : "metal2"}]
    set toward [expr {$facing eq "up" ? 1.0 : -1.0}]
    lassign [terminal $name G] x y
    paint_rect metal1 [expr {$x - 0.15}] [expr {$y - 0.08 * $toward}] [expr {$x + 0.15}] [expr {$y + 0.45 * $toward}]
    drop $gate $x [expr {$y + 0.3 * $toward}] $layer
    foreach pin {D S} net [list $drain $source] side {-1.0 1.0} {
        lassign [terminal $name $pin] x y
        set via_x [expr {$x + 0.6 * $side}]
        paint_rect metal1 $x [expr {$y - 0.13}] [expr {$via_x + 0.15 * $side}] [expr {$y + 0.13}]
        drop $net $via_x $y $layer
    }
    return [expr {$via_x + 1.0}]
}

# capacitor array: 16 rows of 32 units at 3.6 um inside a ring of dummies
# rows 1 2 5 6 9 10 13 14 hold the binary array and the others the reference plate, so that
# both plates are symmetric about the centre and each pair of rows shares one TopMetal1 strip

set pitch 3.6
set columns 32
set rows 16

proc trailing_zeros {value} {
    set count 0
    while {$value % 2 == 0} {
        set value [expr {$value / 2}]
        incr count
    }
    return $count
}

# groups 32 down to 1 share rows 5 and 10, spread along the row by the ruler sequence
# row 10 mirrors row 5 through the centre, with the terminating unit in place of bit 0
proc group_of {row column} {
    switch $row {
        1 - 6 - 9 - 14 { return drive7 }
        2 - 13 { return drive6 }
        5 - 10 {
            if {$row == 10} {
                set column [expr {31 - $column}]
            }
            set bit [expr {5 - [trailing_zeros [expr {$column + 1}]]}]
            if {$bit == 0 && $row == 10} {
                return drive_term
            }
            return drive$bit
        }
        default { return VSS }
    }
}

proc line_order {first second} {
    set order {drive5 drive3 drive1 drive0 drive_term drive2 drive4}
    return [expr {[lsearch $order $first] - [lsearch $order $second]}]
}

# the side dummies stand 6.6 um out, which leaves room for a TopMetal1 spine with its spacing
# between them and the array
proc unit_x {column} {
    global array_x pitch columns
    if {$column < 0} {
        return [expr {$array_x - 6.6}]
    } elseif {$column >= $columns} {
        return [expr {$array_x + ($columns - 1) * $pitch + 6.6}]
    }
    return [expr {$array_x + $column * $pitch}]
}

proc unit_y {row} {
    global array_y pitch
    return [expr {$array_y + $row * $pitch}]
}

# dummy on VSS: its own TopMetal1 pad reaches out to a TopVia1 on a Metal5 tab of the plate, and
# the plate drops to the Metal4 ring below
# dummies shorted to TOP or REFP instead moved bit 7 by about 1 LSB in the weights bench, though they
# carry no charge, so the ring is kept off the floating plates
proc dummy {name column row dx dy} {
    global unit_cell
    set x [unit_x $column]
    set y [unit_y $row]
    place $unit_cell $name $x $y
    set tab_x [expr {$x + $dx * 2.2}]
    set tab_y [expr {$y + $dy * 2.2}]
    paint_rect metal5 [expr {$tab_x - 0.6}] [expr {$tab_y - 0.6}] [expr {$tab_x + 0.6}] [expr {$tab_y + 0.6}]
    paint_rect via5 [expr {$tab_x - 0.4}] [expr {$tab_y - 0.4}] [expr {$tab_x + 0.4}] [expr {$tab_y + 0.4}]
    paint_rect metal6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
    paint_rect metal6 [expr {$tab_x - 0.82}] [expr {$tab_y - 0.82}] [expr {$tab_x + 0.82}] [expr {$tab_y + 0.82}]
    paint_rect metal6 [expr {$x + $dx * 0.82 - 0.82 * abs($dy)}] [expr {$y + $dy * 0.82 - 0.82 * abs($dx)}] \
        [expr {$tab_x - $dx * 0.82 + 0.82 * abs($dy)}] [expr {$tab_y - $dy * 0.82 + 0.82 * abs($dx)}]
    paint_rect via4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

load dac

# devices, left to right: name type w l drain gate source
set nmos_row {
    {xmtop sg13_hv_nmos 0.5 1 TOP VRSTS vcm}
    {xmnfa sg13_hv_nmos 2 1 VDD bias_n vcm}
    {xmnfb sg13_hv_nmos 2 1 VDD bias_n vcm}
    {xmnr sg13_hv_nmos 2 1 bias_n bias_n replica}
    {xmsrc sg13_hv_nmos 2 2 ISRC_DAC ISRC_DAC VSS}
    {xmnd sg13_hv_nmos 2 0.45 BOOTS SMP_CLKB VSS}
    {xmrn sg13_hv_nmos 1 0.45 VRSTS SMP_CLKB VSS}
    {xmin sg13_hv_nmos 0.3 0.45 sample_b VRSTS VSS}
    {xmhn sg13_hv_nmos 0.3 0.45 hiz_b HIZ VSS}
    {xmrl sg13_hv_nmos 1 2 rail_low hiz_b VSS}
    {xmtn sg13_hv_nmos 0.3 0.45 drive_term VDD rail_low}
    {xmtsn sg13_hv_nmos 0.5 0.45 drive_term VRSTS VIN}
}
set pmos_wells {
    VDD {
        {xmpd sg13_hv_pmos 4 0.45 BOOTS SMP_CLKB VDD}
        {xmip sg13_hv_pmos 0.3 0.4 sample_b VRSTS VDD}
        {xmhp sg13_hv_pmos 0.3 2 hiz_b HIZ VDD}
        {xmrh sg13_hv_pmos 2 0.4 rail_high HIZ VREF}
        {xmtsp sg13_hv_pmos 0.5 0.4 drive_term sample_b VIN}
    }
    VAABS {
        {xmch sg13_hv_pmos 4 0.45 VAABS VRSTS VDD}
        {xmrp sg13_hv_pmos 0.5 2 VRSTS SMP_CLKB VAABS}
        {xmsnk sg13_hv_pmos 4 2 ISNK_DAC ISNK_DAC VAABS}
        {xmcs sg13_hv_pmos 4 2 bias_n ISNK_DAC VAABS}
    }
    vcm {
        {xmpfa sg13_hv_pmos 2 2 VSS sample_b vcm}
        {xmpfb sg13_hv_pmos 2 2 VSS sample_b vcm}
    }
    replica {
        {xmpr sg13_hv_pmos 2 2 VSS VSS replica}
    }
}

# slices from bit 7 down, one after the other in both rows
set slices {}
foreach bit {7 6 5 4 3 2 1 0} {
    set wide [expr {$bit >= 6}]
    set up_width [expr {$wide ? 0.6 : 0.3}]
    set switch_width [expr {$wide ? 1 : 0.5}]
    lappend nmos_row \
        [list xmbn$bit sg13_hv_nmos 0.3 0.45 bit_b$bit B$bit VSS] \
        [list xmdown$bit sg13_hv_nmos 0.3 0.45 drive$bit bit_b$bit rail_low] \
        [list xmsn$bit sg13_hv_nmos $switch_width 0.45 drive$bit VRSTS VIN]
    lappend slices \
        [list xmbp$bit sg13_hv_pmos 0.3 0.4 bit_b$bit B$bit VDD] \
        [list xmup$bit sg13_hv_pmos $up_width 0.4 drive$bit bit_b$bit rail_high] \
        [list xmsp$bit sg13_hv_pmos $switch_width 0.4 drive$bit sample_b VIN]
}
dict set pmos_wells VDD [concat [dict get $pmos_wells VDD] $slices]
lappend nmos_row {xmref sg13_hv_nmos 0.5 1 REFP VRSTS vcm}

# tracks from bottom to top, TOP and REFP lowest, where no stub from the pmos row crosses them
set nets {TOP VSS REFP vcm VRSTS VIN rail_low rail_high sample_b SMP_CLKB HIZ hiz_b VREF VDD
    BOOTS VAABS bias_n replica ISRC_DAC ISNK_DAC
    drive7 drive6 drive5 drive4 drive3 drive2 drive1 drive0 drive_term
    bit_b7 bit_b6 bit_b5 bit_b4 bit_b3 bit_b2 bit_b1 bit_b0 B7 B6 B5 B4 B3 B2 B1 B0}
set tracks [dict create]
set reach [dict create]
set nmos_y 2.5
set track_y [expr {$nmos_y + 3.0}]
foreach net $nets {
    dict set tracks $net $track_y
    set track_y [expr {$track_y + 0.6}]
}
set pmos_y [expr {$track_y + 3.0}]
set tap_y [expr {$pmos_y + 3.5}]

# group lines leave the array on the left on Metal3 and turn to Metal4 above the channel
# the small groups lie furthest from the TOP strip's spine, which couples to the buses below it
set buses {drive_term drive0 drive1 drive2 drive3 drive4 drive5 drive6 drive7 VSS}
set bus_x [dict create]
set x 1.0
foreach net $buses {
    dict set bus_x $net $x
    set x [expr {$x + 0.8}]
}
set array_x [expr {$x + 15.0}]
set row_start [expr {$array_x - 1.3}]

# nmos row with its substrate tie below
set cursor $row_start
foreach entry $nmos_row {
    lassign $entry name type width length drain gate source
    set cursor [device $name $type $width $length $nmos_y up $cursor $drain $gate $source]
}
set nmos_end $cursor
set tie_y [expr {$nmos_y - 2.4}]
diffusion_strip hvpsd hvpsc [expr {$row_start - 1.5}] $tie_y $nmos_end
drop VSS [expr {$row_start - 1.0}] $tie_y metal4

# pmos row, one well a bulk net, each with its tap strip above the devices
set cursor $row_start
dict for {bulk entries} $pmos_wells {
    set well_left [expr {$cursor - 1.2}]
    set cursor [expr {$cursor + 0.8}]
    foreach entry $entries {
        lassign $entry name type width length drain gate source
        set cursor [device $name $type $width $length $pmos_y down $cursor $drain $gate $source]
    }
    set well_right [expr {$cursor - 0.4}]
    paint_rect nwell $well_left [expr {$pmos_y - 2.7}] $well_right [expr {$tap_y + 1.0}]
    diffusion_strip hvnsd hvnsc [expr {$well_left + 0.7}] $tap_y [expr {$well_right - 0.7}]
    set stub_x [expr {$well_left + 1.0}]
    vertical metal1 $stub_x $pmos_y $tap_y 0.3
    drop $bulk $stub_x $pmos_y metal2
    set cursor [expr {$well_right + 3.5}]
}
set row_end [expr {max($nmos_end, $cursor)}]

# the array above the pmos row
set array_y [expr {$tap_y + 12.0}]
set unit_cell [magic::gencell_makecell sg13g2::cap_cmim w 2 l 2]
set lines [dict create]
for {set row 0} {$row < $rows} {incr row} {
    set row_nets {}
    for {set column 0} {$column < $columns} {incr column} {
        set net [group_of $row $column]
        if {$net ni $row_nets} {
            lappend row_nets $net
        }
        dict lappend members $row,$net $column
        place $unit_cell u${row}_$column [unit_x $column] [unit_y $row]
    }

    # one Metal4 line a net under the row, each unit dropped from its Metal5 plate
    # the lines keep 0.45 um inside the plate edges, because a line under the gap between two
    # plates couples to the top plate's strip above, and the small groups take the middle lines
    set row_nets [lsort -command line_order $row_nets]
    set index 0
    foreach net $row_nets {
        set y [expr {[unit_y $row] + ($index - ([llength $row_nets] - 1) / 2.0) * 0.41}]
        set first [unit_x [lindex [dict get $members $row,$net] 0]]
        set last [unit_x [lindex [dict get $members $row,$net] end]]
        set bus [dict get $bus_x $net]
        foreach column [dict get $members $row,$net] {
            set x [unit_x $column]
            paint_rect via4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        }
        if {$net eq "VSS"} {
            horizontal metal4 [expr {$bus - 0.15}] [expr {$last + 0.15}] $y 0.2
            paint_rect via3 [expr {$bus - 0.1}] [expr {$y - 0.1}] [expr {$bus + 0.1}] [expr {$y + 0.1}]
        } else {
            # out under the ring and the spine on Metal2
            # the drops are staggered, because GDS input merges cuts closer than 0.22 um into one
            set upper_x [expr {[unit_x 0] - 0.75 + $index * 0.6}]
            set lower_x [expr {$upper_x - 0.5}]
            horizontal metal4 [expr {min($first, $upper_x) - 0.15}] [expr {max($last, $upper_x) + 0.15}] $y 0.2
            paint_rect via3 [expr {$upper_x - 0.1}] [expr {$y - 0.1}] [expr {$upper_x + 0.1}] [expr {$y + 0.1}]
            horizontal metal3 [expr {$lower_x - 0.15}] [expr {$upper_x + 0.15}] $y 0.2
            paint_rect via2 [expr {$lower_x - 0.1}] [expr {$y - 0.1}] [expr {$lower_x + 0.1}] [expr {$y + 0.1}]
            horizontal metal2 [expr {$bus - 0.15}] [expr {$lower_x + 0.15}] $y 0.2
            paint_rect via2 [expr {$bus - 0.1}] [expr {$y - 0.1}] [expr {$bus + 0.1}] [expr {$y + 0.1}]
        }
        dict lappend lines $net $y
        incr index
    }
}
for {set column -1} {$column <= $columns} {incr column} {
    dummy dummy_bottom[expr {$column + 1}] $column -1 0 -1
    dummy dummy_top[expr {$column + 1}] $column $rows 0 1
}
for {set row 0} {$row < $rows} {incr row} {
    dummy dummy_left$row -1 $row -1 0
    dummy dummy_right$row $columns $row 1 0
}

# Metal4 VSS ring under the dummies, which on the left shields the group lines from the TOP spine
set ring_left [expr {[unit_x -1] - 1.9}]
set ring_right [expr {[unit_x $columns] + 1.9}]
set ring_bottom [expr {[unit_y -1] - 1.6}]
set ring_top [expr {[unit_y $rows] + 1.6}]
paint_rect metal4 $ring_left $ring_bottom [expr {[unit_x 0] - 1.2}] $ring_top
paint_rect metal4 [expr {[unit_x [expr {$columns - 1}]] + 0.6}] $ring_bottom $ring_right $ring_top
paint_rect metal4 $ring_left $ring_bottom $ring_right [expr {[unit_y -1] + 1.6}]
paint_rect metal4 $ring_left [expr {[unit_y $rows] - 1.6}] $ring_right $ring_top

# TopMetal1 strips, TOP from a spine on the left and REFP from one on the right
# each spine runs down between two dummies of the bottom row
set top_right [expr {[unit_x [expr {$columns - 1}]] + 0.82}]
set refp_left [expr {[unit_x 0] - 0.82}]
set top_spine [expr {$refp_left - 1.66}]
set refp_spine [expr {$top_right + 1.66}]
foreach {first second} {1 2 5 6 9 10 13 14} {
    paint_rect metal6 [expr {$top_spine - 1.64}] [expr {[unit_y $first] - 0.82}] \
        $top_right [expr {[unit_y $second] + 0.82}]
}
foreach {first second} {0 0 3 4 7 8 11 12 15 15} {
    paint_rect metal6 $refp_left [expr {[unit_y $first] - 0.82}] \
        [expr {$refp_spine + 1.64}] [expr {[unit_y $second] + 0.82}]
}
set drop_y [expr {[unit_y -1] - 6.5}]
set top_x [expr {$top_spine - 0.82}]
vertical metal6 $top_x $drop_y [expr {[unit_y 14] + 0.82}] 1.64
top_drop $top_x $drop_y
vertical metal4 $top_x [expr {[dict get $tracks TOP] - 0.15}] $drop_y 0.3
via 3 $top_x [dict get $tracks TOP]
dict lappend reach TOP $top_x

# REFP runs out to the right past the device rows
set refp_x [expr {max($row_end, $ring_right) + 2.5}]
vertical metal6 [expr {$refp_spine + 0.82}] $drop_y [expr {[unit_y 15] + 0.82}] 1.64
horizontal metal6 [expr {$refp_spine + 0.82}] $refp_x $drop_y 3.0
top_drop $refp_x $drop_y
vertical metal4 $refp_x [expr {[dict get $tracks REFP] - 0.15}] $drop_y 0.3
via 3 $refp_x [dict get $tracks REFP]
dict lappend reach REFP $refp_x

# buses down the left side
set turn_y [expr {$track_y + 0.5}]
foreach net $buses {
    set x [dict get $bus_x $net]
    set top [::tcl::mathfunc::max {*}[dict get $lines $net]]
    vertical metal3 $x [expr {$turn_y - 0.15}] [expr {$top + 0.15}] 0.3
    via 3 $x $turn_y
    vertical metal4 $x [expr {[dict get $tracks $net] - 0.15}] $turn_y 0.3
    via 3 $x [dict get $tracks $net]
    dict lappend reach $net $x
}

# sampling booster, four tiles right of the device rows
set tile [magic::gencell_makecell sg13g2::cap_cmim w 24 l 24]
set tiles_x [expr {$refp_x + 5.0}]
set tiles_y [expr {$track_y + 4.0}]
set index 0
foreach {column row} {0 0 1 0 0 1 1 1} {
    place $tile xc[incr index] [expr {$tiles_x + 12.6 + $column * 26.0}] [expr {$tiles_y + 12.6 + $row * 26.0}]
}
paint_rect metal5 $tiles_x $tiles_y [expr {$tiles_x + 51.2}] [expr {$tiles_y + 51.2}]
paint_rect metal6 [expr {$tiles_x + 0.8}] [expr {$tiles_y + 0.8}] [expr {$tiles_x + 50.4}] [expr {$tiles_y + 50.4}]
set boots_x [expr {$tiles_x + 1.0}]
paint_rect metal5 [expr {$boots_x - 0.5}] [expr {$tiles_y - 1.2}] [expr {$boots_x + 0.5}] $tiles_y
via 4 $boots_x [expr {$tiles_y - 0.7}]
vertical metal4 $boots_x [dict get $tracks BOOTS] [expr {$tiles_y - 0.55}] 0.3
via 3 $boots_x [dict get $tracks BOOTS]
dict lappend reach BOOTS $boots_x
set vaabs_x [expr {$tiles_x + 8.0}]
set vaabs_y [expr {$tiles_y - 3.0}]
paint_rect metal6 [expr {$vaabs_x - 1.5}] $vaabs_y [expr {$vaabs_x + 1.5}] [expr {$tiles_y + 1.5}]
top_drop $vaabs_x $vaabs_y
vertical metal4 $vaabs_x [dict get $tracks VAABS] $vaabs_y 2.0
via 3 $vaabs_x [dict get $tracks VAABS] 0.2
dict lappend reach VAABS $vaabs_x

# tracks, each from its first connection to its last
foreach net $nets {
    set left [::tcl::mathfunc::min {*}[dict get $reach $net]]
    set right [::tcl::mathfunc::max {*}[dict get $reach $net]]
    horizontal metal3 [expr {$left - 0.15}] [expr {max($right, $left + 0.5) + 0.15}] [dict get $tracks $net] 0.3
}

# ports in the schematic's order, labelled at the left end of their tracks
set index 0
foreach net {VDD VSS VREF VIN SMP_CLKB HIZ B7 B6 B5 B4 B3 B2 B1 B0 TOP REFP ISRC_DAC ISNK_DAC} {
    set x [::tcl::mathfunc::min {*}[dict get $reach $net]]
    set y [dict get $tracks $net]
    paint_rect metal3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    label $net center metal3
    findlabel $net
    port make [incr index]
    if {[port $index name] ne $net} {
        error "no label for the port $net"
    }
}

select top cell
puts "dac bounds [box values]"
file mkdir build/layout
gds write build/layout/dac.gds
quit -noprompt
