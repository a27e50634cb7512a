# drawing primitives, in um on a 5 nm grid

proc snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]]um [snap [expr {min($y1, $y2)}]]um \
        [snap [expr {max($x1, $x2)}]]um [snap [expr {max($y1, $y2)}]]um
    paint $layer
}

proc pad {layer x y half {half_y ""}} {
    set half_y [expr {$half_y eq "" ? $half : $half_y}]
    rect $layer [expr {$x - $half}] [expr {$y - $half_y}] [expr {$x + $half}] [expr {$y + $half_y}]
}

proc horizontal {layer x1 x2 y width} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc vertical {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

# cut between metal<level> and the metal above, with a pad on both metals
proc via {level x y {width 0.2} {height 0.2}} {
    foreach layer [list metal$level metal[expr {$level + 1}]] {
        pad $layer $x $y [expr {$width / 2.0 + 0.05}] [expr {$height / 2.0 + 0.05}]
    }
    pad via$level $x $y [expr {$width / 2.0}] [expr {$height / 2.0}]
}

proc via_stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        if {$level > $from} {
            pad metal$level $x $y 0.2
        }
        via $level $x $y
    }
}

# diffusion with its contacts and Metal1: hvpsd for a substrate tie, hvnsd for a well tap
proc contact_strip {diffusion x1 y1 x2 y2} {
    rect $diffusion $x1 $y1 $x2 $y2
    rect [string map {sd sc} $diffusion] [expr {$x1 + 0.18}] [expr {$y1 + 0.18}] [expr {$x2 - 0.18}] [expr {$y2 - 0.18}]
    rect metal1 [expr {$x1 + 0.13}] [expr {$y1 + 0.13}] [expr {$x2 - 0.13}] [expr {$y2 - 0.13}]
}

# closed frame of sides of the given width inside the outline, each drawn by the command
proc frame {x1 y1 x2 y2 width command} {
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + $width}] $x1 [expr {$y2 - $width}] $x2 $y2 \
            $x1 $y1 [expr {$x1 + $width}] $y2 [expr {$x2 - $width}] $y1 $x2 $y2] {
        {*}$command $a $b $c $d
    }
}

# VSS stacks up to the sheet, drawn last; the trunks keep clear of them
proc to_sheet {x y {from 1}} {
    lappend ::sheet_vias [list $x $y $from]
    lappend ::trunks [list sheet $x [expr {$y - 0.2}] [expr {$y + 0.2}] 0.4]
}

proc tie_to_sheet {x1 y1 x2 y2} {
    foreach x [list [expr {$x1 + 0.3}] [expr {$x2 - 0.3}]] {
        foreach y [list [expr {$y1 + 0.3}] [expr {$y2 - 0.3}]] {
            to_sheet $x $y
        }
    }
}

proc terminal {instance pin} {
    goto $instance/$pin
    return [lrange [box values] 0 1]
}

# generated cells, one for each size, with their bounds about the device centre
proc generated {type width length facing} {
    global generated
    set key "$type $width $length $facing"
    if {![info exists generated($key)]} {
        set contacts [expr {$facing eq "up" ? {topc 1 botc 0} : {topc 0 botc 1}}]
        set cell [magic::gencell_makecell sg13g2::sg13_hv_$type w $width l $length nf 1 \
            viasrc 0 viadrn 0 viagate 0 {*}$contacts]
        getcell $cell child 0 0 parent 0um 0um
        identify probe[array size generated]
        select cell probe[array size generated]
        set generated($key) [list $cell [box values]]
        delete
        select clear
    }
    return $generated($key)
}

proc device {name type width length x y facing} {
    getcell [lindex [generated $type $width $length $facing] 0] child 0 0 parent [snap $x]um [snap $y]um
    identify $name
}

# channels: one Metal2 track a net beside each row, Metal1 drops from the row, Metal3 trunks between

proc track {channel net} {
    if {![dict exists $::tracks $channel $net]} {
        error "no $net track in channel $channel"
    }
    return [dict get $::tracks $channel $net]
}

proc drop {channel net x y} {
    set track_y [track $channel $net]
    vertical metal1 $x $y [expr {$track_y + ($track_y > $y ? 0.15 : -0.15)}] 0.3
    via 1 $x $track_y
    dict lappend ::reach "$channel $net" $x
}

# row of devices with its channel of tracks on the gate side, listed from the row outward
# items: {NAME TYPE W L LEFT GATE RIGHT}, {dummy TYPE W L NET}, {tap NET}, {tie}, {gap WIDTH}
# a centred row is mirrored, and A|B puts two nets on one track, A left and B right of the axis
# a run of pmos between gaps and ties gets one well; returns the far edge of the channel
proc row {name base facing left items table {centre ""}} {
    global tracks rows dummies mirrored
    set placed {}
    set cursor 0.0
    set low -0.5
    set high 0.5
    foreach item $items {
        lassign $item kind
        if {$kind eq "gap"} {
            set cursor [expr {$cursor + [lindex $item 1]}]
            lappend placed {gap 0}
        } elseif {$kind in {tap tie}} {
            lappend placed [list $kind [expr {$cursor + 0.4}] [lindex $item 1]]
            set cursor [expr {$cursor + 1.4}]
        } else {
            if {$kind eq "dummy"} {
                lassign $item - type width length net
                set item [list dummy[incr dummies] $type $width $length $net $net $net]
            }
            lassign $item - type width length
            lassign [lindex [generated $type $width $length $facing] 1] x1 y1 x2 y2
            set space [expr {$type eq "nmos" ? 0.65 : 0.15}]
            lappend placed [list device [expr {$cursor + $space - $x1}] {*}$item]
            set cursor [expr {$cursor + 2 * $space + $x2 - $x1}]
            set low [expr {min($low, $y1)}]
            set high [expr {max($high, $y2)}]
        }
    }
    if {$centre ne ""} {
        set left [expr {$centre - $cursor / 2.0}]
        dict set mirrored $name [split [join [lsearch -all -inline $table *|*] |] |]
    }

    set count [llength $table]
    if {$facing eq "up"} {
        set y [expr {$base - $low}]
        set edge [expr {$y + $high + 0.5}]
        set far [expr {$edge + $count * 0.7}]
    } else {
        set y [expr {$base + $count * 0.7 + 0.5 - $low}]
        set edge [expr {$y + $low - 0.5}]
        set far [expr {$y + $high}]
    }
    set step [expr {$facing eq "up" ? 0.7 : -0.7}]
    foreach entry $table index [lsearch -all $table *] {
        foreach net [split $entry |] {
            dict set tracks $name $net [snap [expr {$edge + $step * ($index + 0.5)}]]
        }
    }

    # source and drain reach the channel beside their strips, clear of the gate contact
    set well {}
    foreach entry [concat $placed {{gap 0}}] {
        lassign $entry kind x instance type width length left_net gate right_net
        set x [expr {$left + $x}]
        if {$kind eq "device"} {
            device $instance $type $width $length $x $y $facing
            foreach pin {D S} net [list $left_net $right_net] side {-1 1} {
                lassign [terminal $instance $pin] pin_x pin_y
                horizontal metal1 $pin_x [expr {$pin_x + 0.5 * $side}] $pin_y 0.3
                drop $name $net [expr {$pin_x + 0.5 * $side}] $pin_y
            }
            drop $name $gate {*}[terminal $instance G]
            if {$type eq "pmos"} {
                lassign [lindex [generated $type $width $length $facing] 1] x1 y1 x2 y2
                lappend well [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
            }
            continue
        }
        if {$kind in {tap tie}} {
            contact_strip [expr {$kind eq "tap" ? "hvnsd" : "hvpsd"}] $x [expr {$y - 0.5}] [expr {$x + 0.6}] [expr {$y + 0.5}]
            drop $name [expr {$kind eq "tap" ? $instance : "VSS"}] [expr {$x + 0.3}] $y
            if {$kind eq "tap"} {
                lappend well [list [expr {$x - 0.62}] [expr {$y - 1.12}] [expr {$x + 1.22}] [expr {$y + 1.12}]]
                continue
            }
        }
        if {[llength $well] > 0} {
            rect nwell {*}[lmap index {0 1 2 3} function {min min max max} {
                tcl::mathfunc::$function {*}[lmap box $well {lindex $box $index}]}]
            set well {}
        }
    }
    dict set rows $name [list $left [expr {$y + $low}] [expr {$left + $cursor}] [expr {$y + $high}] $y]
    return $far
}

# common-centroid row: its units mirrored about the centre, a dummy at each end
proc matched_row {name base facing centre units dummy table} {
    lassign [lindex $units 0] - type width length
    set dummy [list dummy $type $width $length $dummy]
    return [row $name $base $facing 0 [list $dummy {*}$units $dummy] $table $centre]
}

proc clear {x width bottom top} {
    foreach other $::trunks {
        lassign $other - other_x other_bottom other_top other_width
        if {abs($x - $other_x) < ($width + $other_width) / 2.0 + 0.3 && $bottom < $other_top && $top > $other_bottom} {
            return 0
        }
    }
    return 1
}

# Metal3 trunk at x through every listed channel, and through extra points reached on Metal2
proc trunk {net x channels {points {}} {ends {}} {width 0.3}} {
    set ys [concat $points $ends [lmap channel $channels {track $channel $net}]]
    set bottom [expr {[tcl::mathfunc::min {*}$ys] - 0.15}]
    set top [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
    if {![clear $x $width $bottom $top]} {
        error "the $net trunk at x = $x meets another trunk or a sheet via"
    }
    foreach channel $channels {
        via 2 $x [track $channel $net]
        dict lappend ::reach "$channel $net" $x
    }
    foreach y $points {
        via 2 $x $y
    }
    lappend ::trunks [list $net $x $bottom $top $width]
    vertical metal3 $x $bottom $top $width
    return [list $bottom $top]
}

# the free place nearest to x for a trunk through the channels
proc free_x {x channels net {points {}}} {
    set ys [concat $points [lmap channel $channels {track $channel $net}]]
    for {set step 0} {$step < 400} {incr step} {
        set candidate [snap [expr {$x + ($step % 2 ? 1 : -1) * (($step + 1) / 2) * 0.3}]]
        if {[clear $candidate 0.3 [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]]} {
            return $candidate
        }
    }
    error "no room for a $net trunk near x = $x"
}

# the two trunks of a pair run between the same heights, so that they cross the same tracks
proc mirrored_trunks {nets offset channels {points {}} {extra {}}} {
    set ys [concat $extra {*}[lmap channel $channels {lmap net $nets {track $channel $net}}]]
    set ends [list [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
    foreach net $nets side {-1 1} {
        lappend result $net [trunk $net [expr {$::axis + $side * $offset}] $channels \
            [expr {[dict exists $points $net] ? [dict get $points $net] : {}}] $ends]
    }
    return $result
}

# tracks from their first connection to their last, guards along their row
# a track of a mirrored row also covers its own mirror image within the row
proc span {channel net} {
    lassign [dict get $::rows $channel] left - right
    if {[string match GUARD* $net]} {
        return [list [expr {$left + 0.5}] [expr {$right - 0.5}]]
    }
    if {![dict exists $::reach "$channel $net"]} {
        error "the $net track of $channel has no connection"
    }
    set first [tcl::mathfunc::min {*}[dict get $::reach "$channel $net"]]
    set last [tcl::mathfunc::max {*}[dict get $::reach "$channel $net"]]
    if {[dict exists $::mirrored $channel] && $net ni [dict get $::mirrored $channel]} {
        set centre [expr {($left + $right) / 2.0}]
        set first [expr {min($first, max(2 * $centre - $last, $left))}]
        set last [expr {max($last, min(2 * $centre - $first, $right))}]
    }
    return [list $first $last]
}

load core
set tracks [dict create]
set reach [dict create]
set rows [dict create]
set mirrored [dict create]
set trunks {}
set sheet_vias {}
set dummies 0

# booster tiles: bottom plates (BOOT) and top plates (VAAB) each filled into one sheet
set tile [magic::gencell_makecell sg13g2::cap_cmim w 70 l 70 wmax 75 lmax 75]
getcell $tile child 0 0 parent 0um 0um
identify probe
select cell probe
lassign [box values] tile_left - tile_right
delete
set pitch [expr {$tile_right - $tile_left + 0.8}]
set sheet [expr {2 * $pitch - 0.8}]
set index 0
foreach {column row} {0 0 1 0 0 1 1 1} {
    getcell $tile child 0 0 parent [snap [expr {$column * $pitch - $tile_left}]]um \
        [snap [expr {$row * $pitch - $tile_left}]]um
    identify xc[incr index]
}
rect metal5 0 0 $sheet $sheet
rect metal6 0.8 0.8 [expr {$sheet - 0.8}] [expr {$sheet - 0.8}]

# band under the lower tiles: booster switches, bias, release delay and output logic, with
# the devices that reach the front nearest its trunks

set band_left 14.0
set strips 1.0
set y [row vaab 2.6 up $band_left {
    {tap VAAB} {xi2p pmos 0.3 8 VAAB RAMPB RELEASE} {xi1p pmos 0.3 1 VAAB RAMP RAMPB}
    {xrg pmos 0.5 0.5 RAMPS CMP_CLKB RAMP} {tap VAAB} {xrs pmos 1 20 RAMPS ISNK_CORE VAAB} {tap VAAB}
    {xpb1 pmos 1 20 ISNK_CORE ISNK_CORE VAAB} {tap VAAB} {xpb2 pmos 1 20 VAAB ISNK_CORE ISNK_CORE} {tap VAAB}
    {xmrp pmos 0.5 2 VRST CMP_CLKB VAAB} {xmch pmos 4 0.45 VAAB VRST VDD} {tap VAAB}
} {RAMP VAAB VDD VRST CMP_CLKB ISNK_CORE RAMPS RELEASE RAMPB}]
lappend strips [expr {$y + 0.5}]
set y [row delay [expr {$y + 2.1}] up $band_left {
    {tie} {xmnd nmos 2 0.45 BOOT CMP_CLKB VSS} {xmrn nmos 1 0.45 VRST CMP_CLKB VSS}
    {xrc nmos 0.5 0.5 VSS CMP_CLKB RAMP} {xi1n nmos 0.3 1 I1S RAMP RAMPB} {xlrampb nmos 1 1 VSS RAMPB VSS}
    {xi2n nmos 0.3 2 VSS RAMPB RELEASE} {xlrelease nmos 1 1 VSS RELEASE VSS} {xi1f nmos 0.3 16 VSS RELEASE I1S}
    {xi1s nmos 1 8 I1S ISRC_CORE VSS} {xnb1 nmos 1 8 ISRC_CORE ISRC_CORE VSS} {xnb2 nmos 1 8 VSS ISRC_CORE ISRC_CORE} {tie}
} {RAMP VSS BOOT CMP_CLKB VRST ISRC_CORE I1S RELEASE RAMPB}]
lappend strips [expr {$y + 0.5}]
set y [row logic_p [expr {$y + 2.1}] up [expr {$band_left + 21.0}] {
    {tap VDD} {xmpd pmos 4 0.45 BOOT CMP_CLKB VDD} {xh1p pmos 1 0.4 H1 RESET VDD}
    {xh2p pmos 1 0.4 HOLD HOLDB H1} {xg1p pmos 1 0.4 G1 SET VDD} {xg2p pmos 1 0.4 HOLDB HOLD G1}
    {xop1 pmos 1 0.4 CMPB HOLD VDD} {xop2 pmos 2 0.4 CMP CMPB VDD} {xcp pmos 1 1 DECP DECN VDD}
    {xcn pmos 1 1 VDD DECP DECN} {xqp pmos 0.5 0.5 DECP ARM VDD} {xqn pmos 0.5 0.5 VDD ARM DECN}
    {xsp pmos 1 0.4 SET DECN VDD} {xtp pmos 1 0.4 VDD DECP RESET} {tap VDD}
} {VDD BOOT CMP_CLKB DECP DECN ARM SET RESET H1 HOLD HOLDB G1 CMPB CMP}]
lappend strips [expr {$y + 0.5}]
set y [row logic_n [expr {$y + 2.1}] up [expr {$band_left + 21.0}] {
    {tie} {xds nmos 1 8 VSS ISRC_CORE ARM} {xdr nmos 0.5 0.5 ARM CMP_CLKB VSS} {xlarm nmos 1 1 VSS ARM VSS}
    {xbt1 nmos 1 8 VSS ISRC_CORE TAIL2} {xbt2 nmos 1 8 TAIL2 ISRC_CORE VSS} {xbt3 nmos 1 8 VSS ISRC_CORE TAIL2}
    {xldecn nmos 1 1 VSS DECN VSS} {xsn nmos 0.3 1 VSS DECN SET} {xtn nmos 0.3 1 RESET DECP VSS}
    {xldecp nmos 1 1 VSS DECP VSS} {xlset nmos 1 1 VSS SET VSS} {xlreset nmos 1 1 VSS RESET VSS}
    {xh1n nmos 0.5 0.45 VSS RESET HOLD} {xh2n nmos 0.5 0.45 HOLD HOLDB VSS} {xlhold nmos 1 1 VSS HOLD VSS}
    {xg1n nmos 0.5 0.45 VSS SET HOLDB} {xg2n nmos 0.5 0.45 HOLDB HOLD VSS} {xlholdb nmos 1 1 VSS HOLDB VSS}
    {xon1 nmos 0.5 0.45 CMPB HOLD VSS} {xlcmpb nmos 1 1 VSS CMPB VSS} {xon2 nmos 1 0.45 CMP CMPB VSS}
    {xlcmp nmos 1 1 VSS CMP VSS} {tie}
} {VSS ISRC_CORE ARM CMP_CLKB TAIL2 DECP DECN SET RESET HOLD HOLDB CMPB CMP}]
lappend strips [expr {$y + 0.5}]

set band_right [tcl::mathfunc::max {*}[lmap name {vaab delay logic_p logic_n} {lindex [dict get $rows $name] 2}]]
set axis [expr {$sheet / 2.0}]
foreach strip $strips {
    contact_strip hvpsd [expr {$band_left - 1.0}] $strip [expr {$band_right + 1.0}] [expr {$strip + 0.6}]
    to_sheet [expr {$band_left - 0.7}] [expr {$strip + 0.3}]
    to_sheet $axis [expr {$strip + 0.3}]
}

# front end about the pair's axis, from the band up: the pair and its tail in a p+ ring, then
# the latch, the current sources and the followers inside a p+ ring and an n-well ring on VDD

set inner_ring 34.4
set outer_ring 37.4
set pair_bottom [expr {$y + 2.5}]
set y [row tail [expr {$pair_bottom + 1.6}] up 0 {
    {tie} {xat1 nmos 1 8 VSS ISRC_CORE TAIL} {xat2 nmos 1 8 TAIL ISRC_CORE VSS}
    {xat3 nmos 1 8 VSS ISRC_CORE TAIL} {xat4 nmos 1 8 TAIL ISRC_CORE VSS}
    {xat5 nmos 1 8 VSS ISRC_CORE TAIL} {xat6 nmos 1 8 TAIL ISRC_CORE VSS} {tie}
} {VSS TAIL ISRC_CORE} $axis]
set y [matched_row pair_low $y down $axis {
    {xan3 nmos 4 5 LATCHP SHIFTN TAIL} {xap3 nmos 4 5 LATCHN SHIFTP TAIL}
    {xap4 nmos 4 5 TAIL SHIFTP LATCHN} {xan4 nmos 4 5 TAIL SHIFTN LATCHP}
} VSS {VSS TAIL LATCHN LATCHP SHIFTN SHIFTP GUARD}]
set y [matched_row pair_high [expr {$y + 0.6}] up $axis {
    {xap1 nmos 4 5 LATCHN SHIFTP TAIL} {xan1 nmos 4 5 LATCHP SHIFTN TAIL}
    {xan2 nmos 4 5 TAIL SHIFTN LATCHP} {xap2 nmos 4 5 TAIL SHIFTP LATCHN}
} VSS {VSS TAIL LATCHP LATCHN SHIFTP SHIFTN GUARD}]
set pair_top [expr {$y + 1.6}]
frame [expr {$axis - $inner_ring}] $pair_bottom [expr {$axis + $inner_ring}] $pair_top 0.6 {contact_strip hvpsd}
tie_to_sheet [expr {$axis - $inner_ring}] $pair_bottom [expr {$axis + $inner_ring}] $pair_top

# second latch inputs and the latch's gate loads, then the load, precharge and arming
# detector in the VAAB well, all mirrored about the axis
set well_ring_bottom [expr {$pair_top + 1.0}]
set ring_bottom [expr {$well_ring_bottom + 3.0}]
set y [row latch_n [expr {$ring_bottom + 1.6}] up 0 {
    {tie} {xllatchp nmos 1 1 VSS LATCHP VSS} {xbp nmos 0.5 4 DECN LATCHP TAIL2}
    {xbn nmos 0.5 4 TAIL2 LATCHN DECP} {xllatchn nmos 1 1 VSS LATCHN VSS} {tie}
} {VSS TAIL2 DECN|DECP GUARD1 LATCHP|LATCHN GUARD2} $axis]
set y [row latch_p $y down 0 {
    {tap VAAB} {xdp pmos 0.5 1 ARM LATCHN LATCHP} {xrp pmos 0.5 0.5 VAAB RELEASE LATCHP}
    {xlp pmos 2 4 VAAB LATCHN LATCHP} {xln pmos 2 4 LATCHN LATCHP VAAB}
    {xrn pmos 0.5 0.5 LATCHN RELEASE VAAB} {xdn pmos 0.5 1 LATCHN LATCHP ARM} {tap VAAB}
} {VAAB RELEASE ARM GUARD1 LATCHP GUARD2 LATCHN GUARD3} $axis]

# current sources in two columns between dummies, P N P N on the left and N P N P on the right
# each drain reaches its shifter trunk on Metal2, the left ones above and the right ones
# below the strip centre, so that the two never meet across the axis
set shift_points {SHIFTP {} SHIFTN {}}
lassign [lindex [generated pmos 1 26.5 up] 1] x1 y1 x2 y2
set column_x [expr {3.0 + $x2}]
set well_bottom [expr {$y + 3.0}]
set y [expr {$well_bottom - $y1}]
foreach nets {dummy {SHIFTP SHIFTN} {SHIFTN SHIFTP} {SHIFTP SHIFTN} {SHIFTN SHIFTP} dummy} {
    foreach side {-1 1} net [lrange [concat $nets $nets] 0 1] {
        set name [expr {$net eq "dummy" ? "dummy[incr dummies]" : "xs[string index [string tolower $net] end][incr count($net)]"}]
        device $name pmos 1 26.5 [expr {$axis + $side * $column_x}] $y up
        lassign [terminal $name [expr {$side < 0 ? "D" : "S"}]] outer_x($side)
        if {$net eq "dummy"} {
            lassign [terminal $name G] gate_x gate_y
            foreach pin {D S} {
                lassign [terminal $name $pin] x pin_y
                rect metal1 [expr {$x - 0.15}] $pin_y [expr {$x + 0.15}] [expr {$gate_y + 0.15}]
            }
            horizontal metal1 [expr {$axis + $side * $column_x - $x2 + 0.21}] [expr {$axis + $side * $column_x + $x2 - 0.21}] $gate_y 0.3
            continue
        }
        lassign [terminal $name [expr {$side < 0 ? "S" : "D"}]] x pin_y
        set jog_x [expr {$axis + $side * 3.2}]
        set track_y [expr {$pin_y - $side * 0.35}]
        horizontal metal1 $x $jog_x $pin_y 0.3
        vertical metal1 $jog_x [expr {min($pin_y, $track_y) - 0.15}] [expr {max($pin_y, $track_y) + 0.15}] 0.3
        via 1 $jog_x $track_y
        set trunk_x [expr {$axis + ($net eq "SHIFTP" ? -0.7 : 0.7)}]
        horizontal metal2 [expr {$jog_x + $side * 0.15}] [expr {$trunk_x - $side * 0.15}] $track_y 0.3
        dict lappend shift_points $net $track_y
        lappend gates($side) [terminal $name G]
    }
    set y [expr {$y + $y2 - $y1 + 0.4}]
}
set well_top [expr {$y - 0.4}]

# gates joined in Metal1 down each column; ISNK_CORE crosses the drains once between a
# SHIFTP pair and once between a SHIFTN pair
foreach side {-1 1} {
    lassign [lindex $gates($side) 0] isnk_x($side) first
    vertical metal1 $isnk_x($side) [expr {$first - 0.15}] [expr {[lindex $gates($side) end 1] + 0.15}] 0.3
    set isnk_ys [list [expr {$first + 0.6}] [expr {[lindex $gates($side) 1 1] + 0.6}]]
    foreach isnk_y $isnk_ys {
        via 1 $isnk_x($side) $isnk_y
    }
    set tap_x [expr {$axis + $side * ($column_x + $x2 + 0.3)}]
    contact_strip hvnsd [expr {$tap_x - 0.3}] $well_bottom [expr {$tap_x + 0.3}] $well_top
    rect metal1 [expr {$tap_x - 0.15}] [expr {$well_bottom - 1.4}] $outer_x($side) [expr {$well_top + 1.4}]
    set vaab_stub($side) [list $tap_x [expr {$well_bottom - 1.1}]]
}
foreach isnk_y $isnk_ys {
    horizontal metal2 $isnk_x(-1) $isnk_x(1) $isnk_y 0.3
}
foreach y [list [expr {$well_bottom - 1.4}] [expr {$well_top + 0.8}]] {
    contact_strip hvnsd [expr {$axis - $column_x - $x2}] $y [expr {$axis + $column_x + $x2}] [expr {$y + 0.6}]
}
rect nwell [expr {$axis - $column_x - $x2 - 1.22}] [expr {$well_bottom - 2.02}] \
    [expr {$axis + $column_x + $x2 + 1.22}] [expr {$well_top + 2.02}]

# followers, cross-quad in four wells, each with a dummy on its own net
# p+ strips lie between the VAAB well and the follower wells, and between the two rows
set strips [expr {$well_top + 3.0}]
set y [row follow_low [expr {$well_top + 4.6}] down 0 {
    {tap SHIFTP} {dummy pmos 4 4 SHIFTP} {xfp1 pmos 4 4 VSS INP SHIFTP} {gap 0.75} {tie} {gap 0.75}
    {xfn1 pmos 4 4 SHIFTN INN VSS} {dummy pmos 4 4 SHIFTN} {tap SHIFTN}
} {INP SHIFTP VSS SHIFTN INN GUARD} $axis]
lappend strips [expr {$y + 1.0}]
set y [row follow_high [expr {$y + 2.6}] up 0 {
    {tap SHIFTN} {dummy pmos 4 4 SHIFTN} {xfn2 pmos 4 4 VSS INN SHIFTN} {gap 0.75} {tie} {gap 0.75}
    {xfp2 pmos 4 4 SHIFTP INP VSS} {dummy pmos 4 4 SHIFTP} {tap SHIFTP}
} {INN SHIFTN VSS SHIFTP INP GUARD} $axis]
foreach strip $strips {
    set x1 [expr {$axis - $inner_ring + 1.6}]
    set x2 [expr {$axis + $inner_ring - 1.6}]
    contact_strip hvpsd $x1 $strip $x2 [expr {$strip + 0.6}]
    tie_to_sheet $x1 $strip $x2 [expr {$strip + 0.6}]
}
set ring_top [expr {$y + 1.6}]
set front_top [expr {$ring_top + 3.0}]
frame [expr {$axis - $inner_ring}] $ring_bottom [expr {$axis + $inner_ring}] $ring_top 0.6 {contact_strip hvpsd}
tie_to_sheet [expr {$axis - $inner_ring}] $ring_bottom [expr {$axis + $inner_ring}] $ring_top
frame [expr {$axis - $outer_ring}] $well_ring_bottom [expr {$axis + $outer_ring}] $front_top 2.0 {rect nwell}
frame [expr {$axis - $outer_ring + 0.7}] [expr {$well_ring_bottom + 0.7}] \
    [expr {$axis + $outer_ring - 0.7}] [expr {$front_top - 0.7}] 0.6 {contact_strip hvnsd}

# VSS tracks and guards go up to the sheet at both ends
dict for {channel nets} $tracks {
    dict for {net y} $nets {
        if {$net eq "VSS" || [string match GUARD* $net]} {
            foreach x [span $channel $net] {
                to_sheet $x $y 2
            }
        }
    }
}

# trunks near the axis, each net at the mirror image of its partner
trunk TAIL $axis {tail pair_high pair_low}
mirrored_trunks {SHIFTP SHIFTN} 0.7 {pair_low pair_high follow_low follow_high} $shift_points \
    [list [track follow_high INP]]
mirrored_trunks {LATCHP LATCHN} 1.4 {pair_low pair_high latch_n latch_p}
foreach {net ends} [mirrored_trunks {INP INN} 2.1 {follow_low follow_high}] {
    set port($net) [list [expr {$axis + ($net eq "INP" ? -2.1 : 2.1)}] [lindex $ends 0]]
}
mirrored_trunks {DECN DECP} 4.2 {logic_p logic_n latch_n}
mirrored_trunks {TAIL2 TAIL2} 5.6 {logic_n latch_n}

# trunks left of the rings for the other nets that the front shares with the band, and the
# top plates down to VAAB below the tiles at both sides
set drop_y -2.5
foreach side {-1 1} {
    set x [expr {$axis + $side * 38.6}]
    lassign $vaab_stub($side) tap_x stub_y
    via 1 $tap_x $stub_y
    horizontal metal2 $tap_x $x $stub_y 0.3
    trunk VAAB $x {vaab latch_p} [list $stub_y] [list $drop_y] 1.0
    rect metal6 [expr {$x - 1.5}] [expr {$drop_y - 1.5}] [expr {$x + 1.5}] 2.3
    pad metal5 $x $drop_y 1.5
    pad via5 $x $drop_y 1.1
    via 4 $x $drop_y 1.9 1.9
    via 3 $x $drop_y 0.9 0.9
}
set ring_x [expr {$axis - $outer_ring + 1.0}]
set ring_y [expr {$well_ring_bottom + 1.0}]
via 1 $ring_x $ring_y
horizontal metal2 $ring_x [expr {$axis - 39.8}] $ring_y 0.3
horizontal metal2 $isnk_x(-1) [expr {$axis - 43.4}] [lindex $isnk_ys 0] 0.3
foreach {net offset channels points} [list VDD 39.8 {vaab logic_p} $ring_y RELEASE 40.7 {vaab delay latch_p} {} \
        ARM 41.6 {logic_p logic_n latch_p} {} \
        ISNK_CORE 43.4 {vaab} [lindex $isnk_ys 0] ISRC_CORE 44.3 {delay logic_n tail} {}] {
    set x [expr {$axis - $offset}]
    set port($net) [list $x [lindex [trunk $net $x $channels $points] 0]]
}

# band nets climb between their channels next to their own devices
foreach net {CMP_CLKB VRST RAMPB SET RESET HOLD HOLDB CMPB CMP} {
    set channels [lmap channel {vaab delay logic_p logic_n} {
        expr {[dict exists $tracks $channel $net] ? $channel : [continue]}}]
    set spots [lsort -real [concat {*}[lmap channel $channels {dict get $reach "$channel $net"}]]]
    set x [free_x [lindex $spots [expr {[llength $spots] / 2}]] $channels $net]
    set port($net) [list $x [lindex [trunk $net $x $channels] 0]]
}

# BOOT climbs to the bottom plates through a hole in the VSS sheet
set boot_x 2.5
set boot_y [expr {[track logic_p BOOT] + 3.0}]
trunk BOOT $boot_x {delay logic_p} {} [list $boot_y] 1.0

# hold and ramp capacitors below the tiles, each near its own devices but clear of the VAAB
# drops and of each other, top plates on pads
set y -4.5
set taken [list [expr {$axis - 41.1}] [expr {$axis - 36.1}] [expr {$axis + 36.1}] [expr {$axis + 41.1}]]
foreach {name side net channels} {xch 5 ISNK_CORE {vaab} xcr 3.7 RAMP {vaab delay}} {
    set spots [lsort -real [dict get $reach "vaab $net"]]
    set start [lindex $spots [expr {[llength $spots] / 2}]]
    set plate [expr {$side / 2.0 + 0.6}]
    for {set attempt 0} {$attempt < 20} {incr attempt} {
        set pad_x [free_x $start $channels $net [list $y]]
        set x [expr {$pad_x + $plate + 2.5}]
        set tab_x [expr {$x + $plate + 0.75}]
        set blocking [lmap {a b} $taken {expr {$pad_x - 2.5 < $b && $tab_x + 1.5 > $a ? $a : [continue]}}]
        if {[llength $blocking] == 0} {
            break
        }
        set start [expr {[lindex $blocking 0] - ($tab_x - $pad_x) - 2.0 - $attempt}]
    }
    lappend taken [expr {$pad_x - 1.5}] [expr {$tab_x + 0.5}]
    getcell [magic::gencell_makecell sg13g2::cap_cmim w $side l $side] child 0 0 parent [snap $x]um [snap $y]um
    identify $name
    rect metal6 [expr {$pad_x - 1.5}] [expr {$y - 1.5}] $x [expr {$y + 1.5}]
    pad metal5 $pad_x $y 1.5
    pad via5 $pad_x $y 1.1
    via 4 $pad_x $y 0.3 0.3
    via 3 $pad_x $y 0.3 0.3
    set port($net) [list $pad_x [lindex [trunk $net $pad_x $channels {} [list $y]] 0]]
    rect metal5 [expr {$x + $plate - 0.1}] [expr {$y - 0.5}] [expr {$tab_x + 0.5}] [expr {$y + 0.5}]
    via 4 $tab_x $y 0.3 0.3
    if {$name eq "xch"} {
        via 3 $tab_x $y 0.3 0.3
        trunk VAAB $tab_x {vaab} {} [list $y]
    } else {
        vertical metal4 $tab_x [expr {$y - 0.2}] 0.5 0.4
    }
}

dict for {channel nets} $tracks {
    dict for {net y} $nets {
        lassign [span $channel $net] first last
        set middle [expr {($first + $last) / 2.0}]
        horizontal metal2 [expr {min($first - 0.15, $middle - 0.45)}] [expr {max($last + 0.15, $middle + 0.45)}] $y 0.3
    }
}
foreach point $sheet_vias {
    via_stack {*}$point 4
}

# VSS sheet over the devices, in strips narrower than the slit limit
# the cuts let BOOT reach the wiring below, so they lie in pairs about the axis, clear of the
# sheet vias
set top [expr {max($sheet, $front_top + 0.5)}]
set cuts {}
foreach {near far} {10.9 11.6 21.6 29.6 42.0 52.0} {
    for {set offset $near} {$offset <= $far} {set offset [expr {$offset + 0.05}]} {
        set blocked [lmap point $sheet_vias {
            expr {abs(abs([lindex $point 0] - $axis) - $offset) < 1.0 ? 1 : [continue]}}]
        if {[llength $blocked] == 0} {
            break
        }
    }
    if {$offset > $far} {
        error "no room for the cuts in the VSS sheet at $near to $far um from the axis"
    }
    lappend cuts [expr {$axis - $offset}] [expr {$axis + $offset}]
}
set left 0
foreach cut [concat [lsort -real $cuts] [expr {$sheet + 0.5}]] {
    if {$cut - 0.5 - $left > 29.5} {
        error "a strip of the VSS sheet is wider than the slit limit at x = $left"
    }
    rect metal4 $left 0 [expr {$cut - 0.5}] $top
    set left [expr {$cut + 0.5}]
}
rect metal4 0 0 $sheet 1.5
box values 0um [snap [expr {$boot_y - 2.5}]]um 5um [snap [expr {$boot_y + 2.5}]]um
erase metal4
via 4 $boot_x $boot_y 1.9 1.9
via 3 $boot_x $boot_y 0.9 0.9

# ports in the schematic's order
set port(VSS) [list $axis 1.0]
set index 0
foreach net {VDD VSS CMP_CLKB INP INN CMP ISRC_CORE ISNK_CORE} {
    lassign $port($net) x y
    set layer [expr {$net eq "VSS" ? "metal4" : "metal3"}]
    set y [expr {$net eq "VSS" ? $y : $y + 0.2}]
    rect $layer $x $y $x $y
    label $net center $layer
    findlabel $net
    port make [incr index]
    if {[port $index name] ne $net} {
        error "no label for the port $net"
    }
}

file mkdir build/layout
gds write build/layout/core.gds
quit -noprompt
