# drawing primitives, in um on a 5 nm grid

proc snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc set_box {x1 y1 x2 y2} {
    set left [snap [expr {min($x1, $x2)}]]
    set right [snap [expr {max($x1, $x2)}]]
    set bottom [snap [expr {min($y1, $y2)}]]
    set top [snap [expr {max($y1, $y2)}]]
    box values ${left}um ${bottom}um ${right}um ${top}um
}

proc paint_rect {layer x1 y1 x2 y2} {
    set_box $x1 $y1 $x2 $y2
    paint $layer
}

proc horizontal {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    paint_rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vertical {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    paint_rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# cut between metal<level> and the metal above, with a pad on both metals
proc via {level x y {width 0.2} {height 0.2} {enclosure 0.05}} {
    set half_width [expr {$width / 2.0}]
    set half_height [expr {$height / 2.0}]
    foreach metal [list metal$level metal[expr {$level + 1}]] {
        paint_rect $metal [expr {$x - $half_width - $enclosure}] [expr {$y - $half_height - $enclosure}] \
            [expr {$x + $half_width + $enclosure}] [expr {$y + $half_height + $enclosure}]
    }
    paint_rect via$level [expr {$x - $half_width}] [expr {$y - $half_height}] \
        [expr {$x + $half_width}] [expr {$y + $half_height}]
}

# cuts from metal<from> up to metal<to>, with 0.4 um landings on the metals between
proc via_stack {x y from to {enclosure 0.0}} {
    for {set level $from} {$level < $to} {incr level} {
        if {$level > $from} {
            paint_rect metal$level [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        }
        via $level $x $y 0.2 0.2 $enclosure
    }
}

# TopMetal1 down to a 2 um Metal4 landing at (x, y)
proc top_drop {x y} {
    paint_rect metal5 [expr {$x - 1.5}] [expr {$y - 1.5}] [expr {$x + 1.5}] [expr {$y + 1.5}]
    paint_rect via5 [expr {$x - 1.1}] [expr {$y - 1.1}] [expr {$x + 1.1}] [expr {$y + 1.1}]
    via 4 $x $y 1.9 1.9
}

proc substrate_tie {x y width height} {
    paint_rect hvpsd $x $y [expr {$x + $width}] [expr {$y + $height}]
    paint_rect hvpsc [expr {$x + 0.18}] [expr {$y + 0.18}] \
        [expr {$x + $width - 0.18}] [expr {$y + $height - 0.18}]
    paint_rect metal1 [expr {$x + 0.13}] [expr {$y + 0.13}] \
        [expr {$x + $width - 0.13}] [expr {$y + $height - 0.13}]
}

# n-well tap, inside a well painted by the caller
proc well_tap {x y width height} {
    paint_rect hvnsd $x $y [expr {$x + $width}] [expr {$y + $height}]
    paint_rect hvnsc [expr {$x + 0.18}] [expr {$y + 0.18}] \
        [expr {$x + $width - 0.18}] [expr {$y + $height - 0.18}]
    paint_rect metal1 [expr {$x + 0.13}] [expr {$y + 0.13}] \
        [expr {$x + $width - 0.13}] [expr {$y + $height - 0.13}]
}

# a point label when only one corner is given
proc put_label {text layer x1 y1 {x2 ""} {y2 ""}} {
    if {$x2 eq ""} {
        set x2 $x1
        set y2 $y1
    }
    set_box $x1 $y1 $x2 $y2
    label $text center $layer
}

proc terminal {instance pin} {
    goto $instance/$pin
    return [lrange [box values] 0 1]
}

proc place {cell instance x y} {
    getcell $cell child 0 0 parent [snap $x]um [snap $y]um
    identify $instance
}

# one hv transistor with its gate contact on the side it faces, one generated cell for each size
proc device {name type width length x y facing {fingers 1}} {
    global device_cells
    set key "$type $width $length $fingers $facing"
    if {![info exists device_cells($key)]} {
        if {$facing eq "up"} {
            set contacts {topc 1 botc 0}
        } else {
            set contacts {topc 0 botc 1}
        }
        set device_cells($key) [magic::gencell_makecell sg13g2::$type w $width l $length \
            nf $fingers viasrc 0 viadrn 0 viagate 0 {*}$contacts]
    }
    place $device_cells($key) $name $x $y
}

proc cell_bounds {} {
    select top cell
    set bounds [box values]
    select clear
    return $bounds
}

# booster: rows of devices either side of two Metal3 channels, capacitor tiles above

# drop from a Metal1 point onto the net's Metal3 track, on Metal2 from a row facing down
# and on Metal4 from a row facing up, because the two rows of a channel must never cross
# on one layer
proc channel_drop {channel net x y metal} {
    global tracks reach
    if {![dict exists $tracks $channel $net]} {
        error "no track for $net in channel $channel"
    }
    set track_y [lindex [dict get $tracks $channel $net] 0]
    set overrun [expr {$track_y > $y ? 0.15 : -0.15}]
    if {$metal eq "metal2"} {
        via 1 $x $y
        vertical metal2 $x [expr {$y - $overrun}] [expr {$track_y + $overrun}] 0.3
        via 2 $x $track_y
    } else {
        via_stack $x $y 1 4 0.05
        vertical metal4 $x [expr {$y - $overrun}] [expr {$track_y + $overrun}] 0.3
        via 3 $x $track_y
    }
    dict lappend reach $channel,$net $x
}

proc unit_span {length} {
    return [expr {$length / 2.0 + 0.94}]
}

# one transistor with its gate contact toward the channel, all three terminals dropped
proc channel_unit {name model width length x gate_y facing channel left gate right} {
    set type [expr {$model eq "p" ? "sg13_hv_pmos" : "sg13_hv_nmos"}]
    device $name $type $width $length $x 0 $facing
    set shift [snap [expr {$gate_y - [lindex [terminal $name G] 1]}]]
    select cell $name
    if {$shift > 0} {
        move n ${shift}um
    } elseif {$shift < 0} {
        move s [expr {-$shift}]um
    }
    select clear

    set toward [expr {$facing eq "up" ? 1.0 : -1.0}]
    lassign [terminal $name G] gate_x gate_at
    paint_rect metal1 [expr {$gate_x - 0.15}] [expr {$gate_at - 0.08 * $toward}] \
        [expr {$gate_x + 0.15}] [expr {$gate_at + 0.45 * $toward}]
    set metal [expr {$facing eq "up" ? "metal4" : "metal2"}]
    channel_drop $channel $gate $gate_x [expr {$gate_at + 0.3 * $toward}] $metal

    foreach pin {D S} net [list $left $right] side {-1.0 1.0} {
        lassign [terminal $name $pin] pin_x pin_y
        set via_x [expr {$pin_x + 0.6 * $side}]
        paint_rect metal1 $pin_x [expr {$pin_y - 0.13}] \
            [expr {$via_x + 0.15 * $side}] [expr {$pin_y + 0.13}]
        channel_drop $channel $net $via_x $pin_y $metal
    }
}

# devices side by side from the cursor, returning the cursor after the last one
proc channel_row {devices cursor gate_y facing channel} {
    foreach device $devices {
        lassign $device name model width length left gate right
        set x [expr {$cursor + [unit_span $length]}]
        channel_unit $name $model $width $length $x $gate_y $facing $channel $left $gate $right
        set cursor [expr {$x + [unit_span $length] + 0.7}]
    }
    return $cursor
}

proc row_length {devices} {
    set total 0.0
    foreach device $devices {
        set total [expr {$total + 2.0 * [unit_span [lindex $device 3]] + 0.7}]
    }
    return $total
}

# tracks of a channel from bottom to top, returning the edge above the last one
proc channel_tracks {channel list edge} {
    global tracks
    foreach {net width} $list {
        dict set tracks $channel $net [list [expr {$edge + $width / 2.0}] $width]
        set edge [expr {$edge + $width + 0.5}]
    }
    return [expr {$edge - 0.5}]
}

proc draw_boost {x0 y0} {
    global tracks reach
    set tracks [dict create]
    set reach [dict create]
    set result [dict create]

    # rows, left to right: name model w l left-pin gate right-pin
    set driver {
        {xmpd p 4 0.45 BOOT CMP_CLKB VDD}
    }
    set boosted_left {
        {xmch p 4 0.45 VAAB VRST VDD}
        {xmrp p 0.5 2 VRST CMP_CLKB VAAB}
        {xpb1 p 1 20 ISNK_CORE ISNK_CORE VAAB}
        {xpb2 p 1 20 ISNK_CORE ISNK_CORE VAAB}
        {xrs p 1 20 VAAB ISNK_CORE RAMPS}
    }
    set boosted_right {
        {xrg p 0.5 0.5 RAMPS CMP_CLKB RAMP}
        {xi1p p 0.3 1 VAAB RAMP RAMPB}
        {xi2p p 0.3 8 VAAB RAMPB RELEASE}
        {xdp p 0.5 1 LATCHP LATCHN ARM}
        {xdn p 0.5 1 ARM LATCHP LATCHN}
    }
    set delay_left {
        {xmnd n 2 0.45 BOOT CMP_CLKB VSS}
        {xmrn n 1 0.45 VRST CMP_CLKB VSS}
        {xnb1 n 1 8 ISRC_CORE ISRC_CORE VSS}
        {xnb2 n 1 8 ISRC_CORE ISRC_CORE VSS}
    }
    set delay_right {
        {xds n 1 8 VSS ISRC_CORE ARM}
        {xi1s n 1 8 VSS ISRC_CORE I1S}
        {xi1f n 0.3 16 VSS RELEASE I1S}
        {xrc n 0.5 0.5 VSS CMP_CLKB RAMP}
        {xi1n n 0.3 1 I1S RAMP RAMPB}
        {xlrampb n 1 1 VSS RAMPB VSS}
        {xi2n n 0.3 2 VSS RAMPB RELEASE}
        {xlrelease n 1 1 VSS RELEASE VSS}
        {xdr n 0.5 0.5 ARM CMP_CLKB VSS}
        {xlarm n 1 1 VSS ARM VSS}
    }
    set logic_n_left {
        {xlcmp n 1 1 VSS CMP VSS}
        {xon2 n 1 0.45 CMP CMPB VSS}
        {xlcmpb n 1 1 VSS CMPB VSS}
        {xon1 n 0.5 0.45 CMPB HOLD VSS}
        {xg2n n 0.5 0.45 HOLDB HOLD VSS}
        {xg1n n 0.5 0.45 VSS SET HOLDB}
        {xlholdb n 1 1 VSS HOLDB VSS}
        {xh2n n 0.5 0.45 HOLD HOLDB VSS}
        {xh1n n 0.5 0.45 VSS RESET HOLD}
        {xlhold n 1 1 VSS HOLD VSS}
        {xlreset n 1 1 VSS RESET VSS}
        {xlset n 1 1 VSS SET VSS}
    }
    set logic_n_right {
        {xbt1 n 1 8 VSS ISRC_CORE TAIL2}
        {xbt2 n 1 8 VSS ISRC_CORE TAIL2}
        {xbt3 n 1 8 VSS ISRC_CORE TAIL2}
        {xtn n 0.3 1 RESET DECP VSS}
        {xsn n 0.3 1 VSS DECN SET}
        {xldecn n 1 1 VSS DECN VSS}
        {xldecp n 1 1 VSS DECP VSS}
        {xbn n 0.5 4 DECP LATCHN TAIL2}
        {xbp n 0.5 4 TAIL2 LATCHP DECN}
    }
    set logic_p_left {
        {xop2 p 2 0.4 CMP CMPB VDD}
        {xop1 p 1 0.4 CMPB HOLD VDD}
        {xg2p p 1 0.4 HOLDB HOLD G1}
        {xg1p p 1 0.4 G1 SET VDD}
        {xh2p p 1 0.4 HOLD HOLDB H1}
        {xh1p p 1 0.4 H1 RESET VDD}
    }
    set logic_p_right {
        {xtp p 1 0.4 RESET DECP VDD}
        {xsp p 1 0.4 VDD DECN SET}
        {xqn p 0.5 0.5 VDD ARM DECN}
        {xqp p 0.5 0.5 DECP ARM VDD}
        {xcn p 1 1 VDD DECP DECN}
        {xcp p 1 1 DECP DECN VDD}
    }

    # Metal3 tracks from bottom to top (net width), each row's own nets nearest to it
    set lower {VDD 1.0 G1 0.4 H1 0.4 ARM 0.4 DECN 0.4 DECP 0.4 SET 0.4 RESET 0.4
        HOLD 0.4 HOLDB 0.4 CMPB 0.4 CMP 0.4 ISRC_CORE 0.4 LATCHN 0.4 TAIL2 0.4
        LATCHP 0.4 VSS 1.0}
    set upper {VSS 1.0 ISRC_CORE 0.4 I1S 0.4 BOOT 0.4 VRST 0.4 CMP_CLKB 0.4 ARM 0.4
        RELEASE 0.4 RAMPB 0.4 RAMP 0.4 ISNK_CORE 0.4 VDD 1.0 LATCHN 0.4 RAMPS 0.4
        LATCHP 0.4 VAAB 1.0}

    # floorplan, bottom up
    set gate_logic_p [expr {$y0 + 3.34}]
    set tap_logic_p [expr {$gate_logic_p + 1.0}]
    set well_logic_p_top [expr {$tap_logic_p + 1.52}]
    set lower_top [channel_tracks lower $lower [expr {$gate_logic_p + 2.8}]]
    set gate_logic_n [expr {$lower_top + 1.0}]

    # interface stubs 2 um apart, and the substrate tie, between the nmos rows
    set stubs [dict create]
    set edge [expr {$lower_top + 1.0}]
    foreach {net width} {VSS 2.0 ISRC_CORE 0.6 LATCHP 0.6 LATCHN 0.6 VAAB 2.0
            RELEASE 0.6 ISNK_CORE 0.6} {
        dict set stubs $net [list [expr {$edge + $width / 2.0}] $width]
        if {$net eq "LATCHN"} {
            set tie_y [expr {$edge + $width + 0.7}]
        }
        set edge [expr {$edge + $width + 2.0}]
    }
    set upper_bottom [expr {$edge - 1.0}]
    set gate_delay [expr {$upper_bottom - 1.0}]
    set upper_top [channel_tracks upper $upper $upper_bottom]
    set well_boosted_bottom [expr {$upper_top + 0.2}]
    set tap_boosted [expr {$well_boosted_bottom + 0.92}]
    set gate_boosted [expr {$tap_boosted + 1.6}]
    set well_boosted_top [expr {$gate_boosted + 5.34}]
    set drop_y [expr {$well_boosted_top + 2.5}]
    set tiles_bottom [expr {$drop_y + 2.5}]

    # upper row, the driver in a VDD well and the rest in the VAAB well
    set well_left [expr {$x0 + 3.0}]
    well_tap [expr {$well_left + 0.8}] $tap_boosted 1.0 0.6
    channel_drop upper VDD [expr {$well_left + 1.3}] [expr {$tap_boosted + 0.3}] metal2
    set cursor [channel_row $driver [expr {$well_left + 2.6}] $gate_boosted down upper]
    set well_right [expr {$cursor + 0.3}]
    paint_rect nwell $well_left $well_boosted_bottom $well_right $well_boosted_top

    set well_left [expr {$well_right + 3.0}]
    set cursor [channel_row $boosted_left [expr {$well_left + 2.6}] $gate_boosted down upper]
    set row_end [channel_row $boosted_right $cursor $gate_boosted down upper]
    set well_right [expr {$row_end + 0.3}]
    paint_rect nwell $well_left $well_boosted_bottom $well_right $well_boosted_top
    well_tap [expr {$well_left + 0.8}] $tap_boosted [expr {$well_right - $well_left - 1.6}] 0.6
    channel_drop upper VAAB [expr {$well_left + 1.3}] [expr {$tap_boosted + 0.3}] metal2

    # the other rows keep their sensitive devices right-aligned under the upper row's
    foreach {left right start gate facing channel} [list \
            $delay_left $delay_right 3.5 $gate_delay up upper \
            $logic_n_left $logic_n_right 3.5 $gate_logic_n down lower \
            $logic_p_left $logic_p_right 5.6 $gate_logic_p up lower] {
        set cursor [channel_row $left [expr {$x0 + $start}] $gate $facing $channel]
        set start [expr {$row_end - [row_length $right]}]
        if {$start < $cursor} {
            error "row at $gate is longer than the upper row"
        }
        channel_row $right $start $gate $facing $channel
    }
    substrate_tie [expr {$x0 + 3.0}] $tie_y [expr {$row_end - $x0 - 3.5}] 0.6

    set well_left [expr {$x0 + 3.0}]
    paint_rect nwell $well_left $y0 [expr {$row_end + 0.3}] $well_logic_p_top
    well_tap [expr {$well_left + 0.8}] $tap_logic_p [expr {$row_end - $well_left - 1.3}] 0.6
    channel_drop lower VDD [expr {$well_left + 1.3}] [expr {$tap_logic_p + 0.3}] metal4

    # one Metal4 line for each net that leaves its channel
    # the latch lines sit either side of VSS with wider spacing, to keep their coupling
    # small and equal
    set spine [dict create]
    set edge [expr {$row_end + 1.0}]
    foreach {net width space} {VDD 1.0 0.6 ARM 0.4 0.6 RELEASE 0.4 0.6 ISNK_CORE 0.4 0.6
            ISRC_CORE 0.4 1.0 LATCHN 0.4 1.0 VSS 2.0 1.0 LATCHP 0.4 1.0 VAAB 2.0 0.6} {
        dict set spine $net [list [expr {$edge + $width / 2.0}] $width]
        set edge [expr {$edge + $width + $space}]
    }
    set tiles_width 143.2
    set right [expr {max($x0 + $tiles_width, $edge + 0.4)}]

    # booster tiles, bottom plates and top plates each filled into one sheet
    set tile [magic::gencell_makecell sg13g2::cap_cmim w 70 l 70 wmax 75 lmax 75]
    set index 0
    foreach {column row} {0 0 1 0 0 1 1 1} {
        incr index
        place $tile xc$index [expr {$x0 + 35.6 + $column * 72.0}] \
            [expr {$tiles_bottom + 35.6 + $row * 72.0}]
    }
    set tiles_top [expr {$tiles_bottom + $tiles_width}]
    paint_rect metal5 $x0 $tiles_bottom [expr {$x0 + $tiles_width}] $tiles_top
    paint_rect metal6 [expr {$x0 + 0.8}] [expr {$tiles_bottom + 0.8}] \
        [expr {$x0 + $tiles_width - 0.8}] [expr {$tiles_top - 0.8}]

    # bottom plate down to the drivers
    set boot_x [expr {$x0 + 1.5}]
    set boot_y [expr {$tiles_bottom - 1.6}]
    paint_rect metal5 [expr {$boot_x - 1.0}] [expr {$boot_y - 0.6}] \
        [expr {$boot_x + 1.0}] $tiles_bottom
    via 4 $boot_x $boot_y 0.9 0.9
    set boot_track [lindex [dict get $tracks upper BOOT] 0]
    vertical metal4 $boot_x [expr {$boot_track - 0.6}] [expr {$boot_y + 0.6}] 1.0
    via 3 $boot_x $boot_track 0.9 0.3
    dict lappend reach upper,BOOT [expr {$boot_x - 0.5}]

    # top plate down at the VAAB spine line, and again beside the recharge switch
    set vaab_x [lindex [dict get $spine VAAB] 0]
    if {$vaab_x + 1.5 > $x0 + $tiles_width - 0.8} {
        error "the VAAB spine line lies outside the tiles"
    }
    set recharge_x [lindex [terminal xmch G] 0]
    foreach x [list $vaab_x $recharge_x] {
        paint_rect metal6 [expr {$x - 1.5}] [expr {$drop_y - 1.5}] \
            [expr {$x + 1.5}] [expr {$tiles_bottom + 1.5}]
        top_drop $x $drop_y
    }
    set vaab_track [lindex [dict get $tracks upper VAAB] 0]
    vertical metal4 $recharge_x [expr {$vaab_track - 0.5}] [expr {$drop_y + 1.0}] 2.0
    via 3 $recharge_x $vaab_track 1.9 0.9
    dict lappend reach upper,VAAB [expr {$recharge_x - 1.0}] [expr {$recharge_x + 1.0}]

    # hold and ramp capacitors over the upper channel, top plates on their own tracks
    # the ramp capacitor's bottom plate runs out to the VSS line on Metal5, clear of the
    # Metal4 drops of the row below
    set vss_x [lindex [dict get $spine VSS] 0]
    foreach {name side top_net bottom_net pad_x} [list \
            xch 5 ISNK_CORE VAAB [expr {[lindex [terminal xpb1 G] 0] - 5.6}] \
            xcr 3.7 RAMP VSS [expr {[lindex [terminal xi1n G] 0] - 1.0}]] {
        set y [lindex [dict get $tracks upper $top_net] 0]
        set plate [expr {$side / 2.0 + 0.6}]
        set x [expr {$pad_x + $plate + 2.5}]
        set cell [magic::gencell_makecell sg13g2::cap_cmim w $side l $side]
        place $cell $name $x $y

        paint_rect metal6 [expr {$pad_x - 1.5}] [expr {$y - 1.5}] $x [expr {$y + 1.5}]
        paint_rect metal5 [expr {$pad_x - 1.5}] [expr {$y - 1.5}] \
            [expr {$pad_x + 1.5}] [expr {$y + 1.5}]
        paint_rect via5 [expr {$pad_x - 1.1}] [expr {$y - 1.1}] \
            [expr {$pad_x + 1.1}] [expr {$y + 1.1}]
        via 4 $pad_x $y 0.3 0.3
        via 3 $pad_x $y 0.3 0.3
        dict lappend reach upper,$top_net $pad_x

        if {$bottom_net eq "VAAB"} {
            set tab_x [expr {$x + $plate + 0.75}]
            paint_rect metal5 [expr {$x + $plate - 0.1}] [expr {$y - 0.5}] \
                [expr {$tab_x + 0.5}] [expr {$y + 0.5}]
            via 4 $tab_x $y 0.3 0.3
            vertical metal4 $tab_x $y $vaab_track 0.4
            via 3 $tab_x $vaab_track 0.3 0.3
            dict lappend reach upper,VAAB $tab_x
        } else {
            paint_rect metal5 [expr {$x + $plate - 0.1}] [expr {$y - 0.5}] \
                [expr {$vss_x + 1.0}] [expr {$y + 0.5}]
            via 4 $vss_x $y 1.9 0.9
            set ramp_cap_y $y
        }
    }

    # spine lines with their crossings, the tie and the stubs
    dict for {net line} $spine {
        lassign $line x width
        set ends {}
        foreach channel {upper lower} {
            if {![dict exists $tracks $channel $net]} {
                continue
            }
            lassign [dict get $tracks $channel $net] track_y track_width
            via 3 $x $track_y [expr {$width - 0.1}] [expr {$track_width - 0.1}]
            dict lappend reach $channel,$net [expr {$x - $width / 2.0}] [expr {$x + $width / 2.0}]
            lappend ends $track_y
        }
        if {[dict exists $stubs $net]} {
            lassign [dict get $stubs $net] y stub_width
            horizontal metal3 [expr {$x - $width / 2.0}] $right $y $stub_width
            via 3 $x $y [expr {$width - 0.1}] [expr {$stub_width - 0.1}]
            dict set result $net [list [snap $y] $stub_width]
            lappend ends $y
        }
        switch $net {
            VSS {
                set y [expr {$tie_y + 0.3}]
                horizontal metal1 [expr {$row_end - 1.0}] [expr {$x + 1.0}] $y 0.34
                via 1 $x $y 1.4 0.24
                via 2 $x $y 1.4 0.3
                via 3 $x $y 1.4 0.3
                lappend ends $y $ramp_cap_y
            }
            VAAB {
                lappend ends $drop_y
            }
        }
        vertical metal4 $x [expr {[::tcl::mathfunc::min {*}$ends] - 0.6}] \
            [expr {[::tcl::mathfunc::max {*}$ends] + 0.6}] $width
    }

    # tracks, each from its first connection to its last
    foreach channel {upper lower} {
        foreach {net width} [set $channel] {
            if {![dict exists $reach $channel,$net]} {
                error "the $net track of the $channel channel has no connection"
            }
            set span [dict get $reach $channel,$net]
            horizontal metal3 [expr {[::tcl::mathfunc::min {*}$span] - 0.2}] \
                [expr {[::tcl::mathfunc::max {*}$span] + 0.2}] \
                [lindex [dict get $tracks $channel $net] 0] $width
        }
    }

    # labels
    foreach net {ISRC_CORE ISNK_CORE VAAB RELEASE} {
        lassign [dict get $result $net] y width
        put_label $net metal3 [expr {$right - 1.0}] [expr {$y - $width / 2.0}] \
            $right [expr {$y + $width / 2.0}]
    }
    foreach {net channel} {CMP_CLKB upper CMP lower} {
        set x [::tcl::mathfunc::min {*}[dict get $reach $channel,$net]]
        set y [lindex [dict get $tracks $channel $net] 0]
        put_label $net metal3 $x [expr {$y - 0.2}] [expr {$x + 0.4}] [expr {$y + 0.2}]
    }
    lassign [dict get $spine VDD] x width
    set y [lindex [dict get $tracks upper VDD] 0]
    put_label VDD metal4 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    put_label BOOT metal4 [expr {$boot_x - 0.5}] [expr {$boot_y - 2.0}] \
        [expr {$boot_x + 0.5}] [expr {$boot_y - 1.0}]

    dict set result bbox [lmap value [list $x0 $y0 $right $tiles_top] {snap $value}]
    return $result
}

# front end: shifter, boosted latch and its tail

# joins drain, source and gate of a dummy in Metal1
proc short_dummy {name} {
    lassign [terminal $name G] gate_x gate_y
    foreach pin {D S} {
        lassign [terminal $name $pin] x y
        set side [expr {$gate_x > $x ? 1 : -1}]
        set bar_edge [expr {$gate_y > $y ? $gate_y + 0.08 : $gate_y - 0.08}]
        paint_rect metal1 [expr {$x - $side * 0.13}] $y [expr {$x + $side * 0.25}] $bar_edge
    }
}

# gate contact bar to a horizontal track, with the via on the track
proc gate_to_track {name track_y {offset 0} {level 2} {pin G}} {
    lassign [terminal $name $pin] x y
    set x [expr {$x + $offset}]
    if {$track_y > $y} {
        vertical metal1 $x [expr {$y - 0.08}] [expr {$track_y + 0.15}] 0.26
    } else {
        vertical metal1 $x [expr {$track_y - 0.15}] [expr {$y + 0.08}] 0.26
    }
    if {$level > 1} {
        via_stack $x $track_y 1 $level
    }
}

proc contact_to_track {name pin track_y} {
    lassign [terminal $name $pin] x y
    via_stack $x $track_y 1 2
}

# SHIFTP, SHIFTN and VSS tracks over a follower row
proc follower_tracks {row facing} {
    if {$facing eq "up"} {
        return [list [expr {$row + 1.0}] [expr {$row - 0.1}] [expr {$row - 1.2}]]
    }
    return [list [expr {$row + 0.1}] [expr {$row - 1.0}] [expr {$row + 1.2}]]
}

proc draw_front {x0 y0} {
    set top [expr {$y0 + 55.5}]

    # left channel, stubs end at x0 + 2
    set stub_end [expr {$x0 + 2.0}]
    set stub_via [expr {$x0 + 1.5}]
    set track_start [expr {$x0 + 1.0}]
    set vss_x [expr {$x0 + 3.0}]
    set latchp_x [expr {$x0 + 4.5}]
    set latchn_x [expr {$x0 + 6.6}]
    set tail_x [expr {$x0 + 7.9}]

    # right channel
    set shiftp_x [expr {$x0 + 69.8}]
    set shiftn_x [expr {$x0 + 70.8}]

    set pair_left [expr {$x0 + 9.0}]
    set tie_left [expr {$x0 + 2.5}]
    set tie_right [expr {$x0 + 68.8}]

    # substrate ties
    set tie_bottom [expr {$y0 + 0.5}]
    set tie_middle [expr {$y0 + 5.2}]
    set tie_upper [expr {$y0 + 20.2}]
    foreach row [list $tie_bottom $tie_middle $tie_upper] {
        substrate_tie $tie_left $row [expr {$tie_right - $tie_left}] 0.6
        via_stack $vss_x [expr {$row + 0.3}] 1 3
    }

    # tail and gate loads
    set tail_y [expr {$y0 + 2.6}]
    set tail_track [expr {$tail_y - 0.095}]
    set isrc_track [expr {$y0 + 4.4}]
    set gate_load_y [expr {$y0 + 3.6}]
    device xllatchp sg13_hv_nmos 1 1 $latchp_x $tail_y up
    device xllatchn sg13_hv_nmos 1 1 $latchn_x $tail_y up
    foreach name {xllatchp xllatchn} {
        foreach pin {D S} {
            lassign [terminal $name $pin] x y
            vertical metal1 $x [expr {$tie_bottom + 0.3}] $y 0.26
        }
        gate_to_track $name $gate_load_y 0 3
    }
    for {set index 1} {$index <= 6} {incr index} {
        set name xat$index
        device $name sg13_hv_nmos 1 8 [expr {$pair_left + 4.34 + ($index - 1) * 9.4}] $tail_y up
        contact_to_track $name D $tail_track
        lassign [terminal $name S] x y
        vertical metal1 $x [expr {$tie_bottom + 0.3}] $y 0.26
        gate_to_track $name $isrc_track
    }
    lassign [terminal xat6 S] tail_end
    horizontal metal2 [expr {$tail_x - 0.25}] $tail_end $tail_track 0.4
    horizontal metal2 $track_start $tail_end $isrc_track 0.4
    via_stack $stub_via $isrc_track 2 3
    horizontal metal3 $x0 $stub_end $isrc_track 0.5
    via_stack $tail_x $tail_track 2 3

    # input pair, two rows cross-coupled, dummies at the row ends
    set upper_y [expr {$y0 + 15.45}]
    set lower_y [expr {$y0 + 10.4}]
    set upper_latchp [expr {$upper_y + 1.0}]
    set upper_tail [expr {$upper_y - 0.1}]
    set upper_latchn [expr {$upper_y - 1.2}]
    set lower_latchp [expr {$lower_y + 1.2}]
    set lower_tail [expr {$lower_y + 0.1}]
    set lower_latchn [expr {$lower_y - 1.0}]
    set upper_shiftp [expr {$upper_y + 3.0}]
    set upper_shiftn [expr {$upper_y + 3.8}]
    set lower_shiftn [expr {$lower_y - 3.0}]
    set lower_shiftp [expr {$lower_y - 3.8}]
    set rows [list \
        [list $upper_y up {dummy xap1 xan1 xan2 xap2 dummy} \
            $upper_latchp $upper_tail $upper_latchn $upper_shiftp $upper_shiftn \
            [expr {$tie_upper + 0.3}]] \
        [list $lower_y down {dummy xan3 xap3 xap4 xan4 dummy} \
            $lower_latchp $lower_tail $lower_latchn $lower_shiftp $lower_shiftn \
            [expr {$tie_middle + 0.3}]]]
    set dummy_count 0
    foreach row $rows {
        lassign $row y facing names row_latchp row_tail row_latchn row_shiftp row_shiftn tie_y
        set column 0
        foreach name $names {
            set x [expr {$pair_left + 2.84 + $column * 6.2}]
            incr column
            if {$name eq "dummy"} {
                set name dummy_pair[incr dummy_count]
            }
            device $name sg13_hv_nmos 4 5 $x $y $facing
            if {[string match dummy* $name]} {
                short_dummy $name
                gate_to_track $name $tie_y 0 1
            } elseif {[string match xap* $name]} {
                contact_to_track $name D $row_latchn
                contact_to_track $name S $row_tail
                gate_to_track $name $row_shiftp
            } else {
                contact_to_track $name D $row_latchp
                contact_to_track $name S $row_tail
                gate_to_track $name $row_shiftn
            }
        }
    }

    # pair tracks
    set pair_end [expr {$pair_left + 59.2}]
    horizontal metal2 [expr {$latchp_x - 0.25}] $pair_end $upper_latchp 0.4
    horizontal metal2 $track_start $pair_end $lower_latchp 0.4
    horizontal metal2 $track_start $pair_end $upper_latchn 0.4
    horizontal metal2 [expr {$latchn_x - 0.25}] $pair_end $lower_latchn 0.4
    horizontal metal2 [expr {$tail_x - 0.25}] $pair_end $upper_tail 0.4
    horizontal metal2 [expr {$tail_x - 0.25}] $pair_end $lower_tail 0.4
    foreach track [list $upper_shiftp $lower_shiftp] {
        horizontal metal2 $pair_left [expr {$shiftp_x + 0.25}] $track 0.4
        via_stack $shiftp_x $track 2 3
    }
    foreach track [list $upper_shiftn $lower_shiftn] {
        horizontal metal2 $pair_left [expr {$shiftn_x + 0.25}] $track 0.4
        via_stack $shiftn_x $track 2 3
    }
    foreach track [list $upper_latchp $lower_latchp] {
        via_stack $latchp_x $track 2 3
    }
    foreach track [list $upper_latchn $lower_latchn] {
        via_stack $latchn_x $track 2 3
    }
    foreach track [list $upper_tail $lower_tail] {
        via_stack $tail_x $track 2 3
    }
    via_stack $stub_via $lower_latchp 2 3
    horizontal metal3 $x0 $stub_end $lower_latchp 0.5
    via_stack $stub_via $upper_latchn 2 3
    horizontal metal3 $x0 $stub_end $upper_latchn 0.5

    # VAAB well: latch load, precharge and current sources
    set well_bottom [expr {$y0 + 21.8}]
    set well_top [expr {$y0 + 40.2}]
    paint_rect nwell $pair_left $well_bottom [expr {$x0 + 70.2}] $well_top
    set vaab_track [expr {$y0 + 23.0}]
    set load_y [expr {$y0 + 25.3}]
    set precharge_y [expr {$y0 + 29.0}]
    set load_latchp [expr {$load_y + 0.35}]
    set load_latchn [expr {$load_y - 0.55}]
    set cross_latchn [expr {$load_y + 1.9}]
    set cross_latchp [expr {$load_y + 2.7}]
    set release_track [expr {$precharge_y + 1.2}]
    set isnk_track [expr {$y0 + 33.0}]
    set axis [expr {$x0 + 16.0}]

    well_tap [expr {$axis - 0.3}] [expr {$vaab_track - 0.4}] 0.6 \
        [expr {$precharge_y + 0.3 - $vaab_track + 0.4}]
    via_stack $axis $vaab_track 1 2
    device xlp sg13_hv_pmos 2 4 [expr {$axis - 3.34}] $load_y up
    device xln sg13_hv_pmos 2 4 [expr {$axis + 3.34}] $load_y up
    device xrp sg13_hv_pmos 0.5 0.5 [expr {$axis - 1.59}] $precharge_y up
    device xrn sg13_hv_pmos 0.5 0.5 [expr {$axis + 1.59}] $precharge_y up

    # the strip nearer the axis is the source of each device
    foreach {name source} {xlp S xrp S xln D xrn D} {
        lassign [terminal $name $source] x y
        horizontal metal1 $x $axis $y 0.3
    }
    lassign [terminal xlp D] x y
    via_stack $x $load_latchp 1 2
    lassign [terminal xln S] x y
    via_stack $x $load_latchn 1 2
    gate_to_track xlp $cross_latchn
    gate_to_track xln $cross_latchp
    lassign [terminal xrp D] x y
    vertical metal1 $x [expr {$cross_latchp - 0.15}] $y 0.26
    via_stack $x $cross_latchp 1 2
    lassign [terminal xrn S] x y
    vertical metal1 $x [expr {$cross_latchn - 0.15}] $y 0.26
    via_stack $x $cross_latchn 1 2
    gate_to_track xrp $release_track
    gate_to_track xrn $release_track

    set load_end [expr {$axis + 5.9}]
    horizontal metal2 [expr {$latchp_x - 0.25}] $load_end $load_latchp 0.4
    horizontal metal2 [expr {$latchn_x - 0.25}] $load_end $load_latchn 0.4
    horizontal metal2 [expr {$latchn_x - 0.25}] $load_end $cross_latchn 0.4
    horizontal metal2 [expr {$latchp_x - 0.25}] $load_end $cross_latchp 0.4
    via_stack $latchp_x $load_latchp 2 3
    via_stack $latchn_x $load_latchn 2 3
    via_stack $latchn_x $cross_latchn 2 3
    via_stack $latchp_x $cross_latchp 2 3
    horizontal metal2 $track_start [expr {$axis + 1.9}] $release_track 0.4
    via_stack $stub_via $release_track 2 3
    horizontal metal3 $x0 $stub_end $release_track 0.5

    # current sources, P N P N P N between two dummies
    set source_x [expr {$pair_left + 48.86}]
    set source_tap [expr {$source_x - 10.34 - 0.7 - 0.3}]
    set drain_tap [expr {$source_x + 10.34 + 0.7 + 0.3}]
    well_tap [expr {$source_tap - 0.3}] [expr {$vaab_track - 0.4}] 0.6 \
        [expr {$y0 + 39.0 - $vaab_track + 0.4}]
    well_tap [expr {$drain_tap - 0.3}] [expr {$y0 + 23.0}] 0.6 16.0
    via_stack $source_tap $vaab_track 1 2
    horizontal metal2 $track_start [expr {$source_tap + 0.3}] $vaab_track 2.0
    foreach offset {-0.6 0 0.6} {
        via_stack $stub_via [expr {$vaab_track + $offset}] 2 3
    }
    horizontal metal3 $x0 $stub_end $vaab_track 2.0

    set names {dummy_source1 xsp1 xsn1 xsp2 xsn2 xsp3 xsn3 dummy_source2}
    set index 0
    foreach name $names {
        device $name sg13_hv_pmos 1 20 $source_x [expr {$y0 + 23.4 + $index * 2.2}] up
        incr index
        lassign [terminal $name D] x y
        horizontal metal1 $x $source_tap $y 0.3
        lassign [terminal $name S] x y
        if {[string match dummy* $name]} {
            short_dummy $name
            horizontal metal1 $x $drain_tap $y 0.3
            continue
        }
        # drains cross the right tap in Metal2
        set trunk [expr {[string match xsp* $name] ? $shiftp_x : $shiftn_x}]
        via_stack $x $y 1 2
        horizontal metal2 [expr {$x - 0.2}] [expr {$trunk + 0.2}] $y 0.4
        via_stack $trunk $y 2 3
    }
    lassign [terminal xsp1 G] gate_x gate_bottom
    lassign [terminal xsn3 G] gate_x gate_top
    vertical metal1 $gate_x [expr {$gate_bottom - 0.08}] [expr {$gate_top + 0.08}] 0.3
    horizontal metal2 $track_start [expr {$gate_x + 0.2}] $isnk_track 0.4
    via_stack $gate_x $isnk_track 1 2
    via_stack $stub_via $isnk_track 2 3
    horizontal metal3 $x0 $stub_end $isnk_track 0.5

    # followers, cross-quad in four wells, each well with a dummy on its own net
    set lower_row [expr {$y0 + 44.9}]
    set upper_row [expr {$y0 + 52.1}]
    set inp_track [expr {$lower_row + 3.0}]
    set inn_track [expr {$lower_row + 3.8}]
    set tap_left [expr {$x0 + 42.4}]
    set wells [list \
        [list $lower_row up SHIFTP {tap dummy_follower1 xfp1}] \
        [list $lower_row up SHIFTN {xfn1 dummy_follower2 tap}] \
        [list $upper_row down SHIFTN {tap dummy_follower3 xfn2}] \
        [list $upper_row down SHIFTP {xfp2 dummy_follower4 tap}]]
    set column 0
    foreach well $wells {
        lassign $well y facing net members
        lassign [follower_tracks $y $facing] shiftp_track shiftn_track vss_track
        # gate stubs of the two rows are offset so that they never overlap between the rows
        if {$facing eq "up"} {
            set gate_offset -1.0
            set well_low [expr {$y - 2.815}]
            set well_high [expr {$y + 2.625}]
        } else {
            set gate_offset 1.0
            set well_low [expr {$y - 2.625}]
            set well_high [expr {$y + 2.815}]
        }
        set own_track [expr {$net eq "SHIFTP" ? $shiftp_track : $shiftn_track}]
        set start [expr {$tap_left + ($column % 2) * 14.6}]
        incr column
        paint_rect nwell [expr {$start - 0.62}] $well_low [expr {$start + 12.1}] $well_high
        set x $start
        foreach member $members {
            if {$member eq "tap"} {
                set tap_x [expr {$x + 0.3}]
                well_tap $x [expr {$y - 1.8}] 0.6 3.4
                set x [expr {$x + 1.3}]
                continue
            }
            device $member sg13_hv_pmos 4 4 [expr {$x + 2.34}] $y $facing
            if {[string match dummy* $member]} {
                set dummy $member
                short_dummy $member
                lassign [terminal $member D] strip_x
                via_stack $strip_x $own_track 1 2
            } else {
                contact_to_track $member D $vss_track
                contact_to_track $member S $own_track
                set gate_track [expr {[string match xfp* $member] ? $inp_track : $inn_track}]
                gate_to_track $member $gate_track $gate_offset
            }
            set x [expr {$x + 4.68 + 0.72}]
        }
        # dummy to the tap
        foreach pin {D S} {
            lassign [terminal $dummy $pin] strip_x strip_y
            if {abs($strip_x - $tap_x) < 2.0} {
                horizontal metal1 $strip_x $tap_x $strip_y 0.3
            }
        }
    }
    foreach row [list $lower_row $upper_row] facing {up down} {
        lassign [follower_tracks $row $facing] shiftp_track shiftn_track vss_track
        horizontal metal2 $tap_left [expr {$shiftp_x + 0.25}] $shiftp_track 0.4
        horizontal metal2 $tap_left [expr {$shiftn_x + 0.25}] $shiftn_track 0.4
        horizontal metal2 [expr {$vss_x - 0.5}] [expr {$tap_left + 26.0}] $vss_track 0.4
        via_stack $shiftp_x $shiftp_track 2 3
        via_stack $shiftn_x $shiftn_track 2 3
        via_stack $vss_x $vss_track 2 3
    }

    # input ports leave at the top edge
    set inp_x [expr {$x0 + 39.5}]
    set inn_x [expr {$x0 + 41.0}]
    horizontal metal2 [expr {$inp_x - 0.25}] [expr {$tap_left + 26.0}] $inp_track 0.4
    horizontal metal2 [expr {$inn_x - 0.25}] [expr {$tap_left + 26.0}] $inn_track 0.4
    via_stack $inp_x $inp_track 2 3
    via_stack $inn_x $inn_track 2 3
    vertical metal3 $inp_x [expr {$inp_track - 0.25}] $top 0.5
    vertical metal3 $inn_x [expr {$inn_track - 0.25}] $top 0.5

    # trunks
    vertical metal3 $vss_x $y0 [expr {$upper_row + 1.45}] 1.0
    horizontal metal3 $x0 [expr {$vss_x + 0.5}] [expr {$y0 + 1.0}] 2.0
    vertical metal3 $latchp_x [expr {$gate_load_y - 0.25}] [expr {$cross_latchp + 0.25}] 0.5
    vertical metal3 $latchn_x [expr {$gate_load_y - 0.25}] [expr {$cross_latchp + 0.25}] 0.5
    vertical metal3 $tail_x [expr {$tail_track - 0.25}] [expr {$upper_tail + 0.25}] 0.5
    set trunk_bottom [expr {$lower_shiftp - 0.25}]
    set trunk_top [expr {$upper_row + 0.35}]
    vertical metal3 $shiftp_x $trunk_bottom $trunk_top 0.5
    vertical metal3 $shiftn_x $trunk_bottom $trunk_top 0.5

    put_label INP metal3 $inp_x [expr {$top - 0.5}]
    put_label INN metal3 $inn_x [expr {$top - 0.5}]
    put_label SHIFTP metal3 $shiftp_x [expr {$y0 + 31.1}]
    put_label SHIFTN metal3 $shiftn_x [expr {$y0 + 31.1}]
    put_label LATCHP metal3 $latchp_x [expr {$y0 + 20.0}]
    put_label LATCHN metal3 $latchn_x [expr {$y0 + 20.0}]
    put_label TAIL metal3 $tail_x [expr {$y0 + 8.0}]

    set stubs [dict create \
        VSS [list [expr {$y0 + 1.0}] 2.0] \
        ISRC_CORE [list $isrc_track 0.5] \
        LATCHP [list $lower_latchp 0.5] \
        LATCHN [list $upper_latchn 0.5] \
        VAAB [list $vaab_track 2.0] \
        RELEASE [list $release_track 0.5] \
        ISNK_CORE [list $isnk_track 0.5]]
    set result [dict create]
    dict for {net stub} $stubs {
        lassign $stub y width
        dict set result $net [list [snap $y] $width]
    }
    return $result
}

# core: booster at the origin, front end to its right across the interface channel

load core

set boost [draw_boost 0 0]
lassign [dict get $boost bbox] - - boost_right boost_top
lassign [cell_bounds] - - right top
if {$right > $boost_right || $top > $boost_top} {
    error "the booster reaches past its box into the channel"
}

# interface nets from bottom to top, as both halves list their stubs
set nets {VSS ISRC_CORE LATCHP LATCHN VAAB RELEASE ISNK_CORE}

# one Metal4 track a net, the top net nearest the booster
# every net climbs from the booster to the front end, so with the tracks in this order a
# booster-side Metal3 run always ends left of where the front-side run of a lower net begins
set channel [dict create]
set edge [expr {$boost_right + 1.0}]
foreach net [lreverse $nets] {
    set width [lindex [dict get $boost $net] 1]
    set width [expr {$width > 1.0 ? $width : 0.6}]
    dict set channel $net [list [expr {$edge + $width / 2.0}] $width]
    set edge [expr {$edge + $width + 1.0}]
}
set front_x $edge

# raised so that each front-end stub lies at least 2.8 um above the booster's
set front_y 26.0
set front [draw_front $front_x $front_y]

foreach net $nets {
    lassign [dict get $channel $net] x width
    lassign [dict get $boost $net] from_y from_width
    lassign [dict get $front $net] to_y to_width
    if {$to_y < $from_y + 1.0} {
        error "$net does not climb from the booster to the front end"
    }
    horizontal metal3 $boost_right [expr {$x + $width / 2.0}] $from_y $from_width
    horizontal metal3 [expr {$x - $width / 2.0}] $front_x $to_y $to_width
    vertical metal4 $x [expr {$from_y - $from_width / 2.0}] [expr {$to_y + $to_width / 2.0}] $width
    via 3 $x $from_y [expr {$width - 0.1}] [expr {$from_width - 0.1}]
    via 3 $x $to_y [expr {$width - 0.1}] [expr {$to_width - 0.1}]
}
lassign [dict get $channel VSS] x
put_label VSS metal4 $x [expr {[lindex [dict get $boost VSS] 0] + 1.5}]

# ports in the schematic's order
set index 0
foreach net {VDD VSS CMP_CLKB INP INN CMP ISRC_CORE ISNK_CORE} {
    findlabel $net
    port make [incr index]
    if {[port $index name] ne $net} {
        error "no label for the port $net"
    }
}

file mkdir build/layout
gds write build/layout/core.gds
quit -noprompt
