source layout/primitives.tcl

proc substrate_tie {x1 x2 y} {
    diffusion_strip hvpsd hvpsc $x1 $y $x2
}

# n-well tap, inside a well painted by the caller
proc well_tap {x1 x2 y} {
    diffusion_strip hvnsd hvnsc $x1 $y $x2
}

# generated transistor with its gate contact on top, and its outline and pins
# measured on a probe instance at the origin
proc transistor {type width length} {
    global shapes
    set key "$type $width $length"
    if {![info exists shapes($key)]} {
        set cell [magic::gencell_makecell sg13g2::$type w $width l $length \
            viasrc 0 viadrn 0 viagate 0 topc 1 botc 0]
        place $cell probe 0 0
        select cell probe
        lassign [box values] - bottom
        set shape [dict create cell $cell bottom $bottom]
        foreach pin {D S G} {
            dict set shape $pin [terminal probe $pin]
        }
        select cell probe
        delete
        set shapes($key) $shape
    }
    return $shapes($key)
}

# rows of transistors with their own tracks: source and drain nets on Metal3 below the
# row, gate nets on Metal3 above it, every pin on a Metal1 drop with a via stack to its
# track; Metal3 rather than Metal2 keeps the start-up nets' capacitance to the substrate low

set track_pitch 1.2
set strip_gap 1.0
set tracks {}

proc hook {x y track_y} {
    vertical metal1 $x $y $track_y 0.26
    via_stack $x $track_y 1 3
}

# devices left to right, each {name type width length left gate right}, from x = 2 or
# ending at the given right end; returns the top, the right end and the left end
proc draw_row {devices bottom {end ""}} {
    global track_pitch strip_gap tracks
    set pin_nets {}
    set gate_nets {}
    set below 0.0
    set above 0.0
    set span 0.0
    foreach device $devices {
        lassign $device - type width length left gate right
        set shape [transistor $type $width $length]
        set span [expr {$span + [lindex [dict get $shape S] 0] - [lindex [dict get $shape D] 0] + $strip_gap}]
        foreach net [list $left $right] {
            if {$net ne $gate && $net ni $pin_nets} {
                lappend pin_nets $net
            }
        }
        if {$gate ni $gate_nets} {
            lappend gate_nets $gate
        }
        set below [expr {max($below, -[dict get $shape bottom])}]
        set above [expr {max($above, [lindex [dict get $shape G] 1])}]
    }

    set pin_tracks [dict create]
    foreach net $pin_nets {
        dict set pin_tracks $net [expr {$bottom + [dict size $pin_tracks] * $track_pitch + 0.35}]
    }
    set y [expr {$bottom + [llength $pin_nets] * $track_pitch + 0.5 + $below}]
    set gate_tracks [dict create]
    foreach net $gate_nets {
        dict set gate_tracks $net [expr {$y + $above + 0.6 + [dict size $gate_tracks] * $track_pitch}]
    }

    set cursor [expr {$end eq "" ? 2.0 : $end - $span}]
    set start $cursor
    set reach [dict create]
    foreach device $devices {
        lassign $device name type width length left gate right
        set shape [transistor $type $width $length]
        set x [expr {$cursor - [lindex [dict get $shape D] 0]}]
        place [dict get $shape cell] $name $x $y
        lassign [terminal $name G] gate_x gate_y
        foreach pin {D G S} net [list $left $gate $right] {
            lassign [terminal $name $pin] pin_x pin_y
            if {$pin ne "G" && $net eq $gate} {
                # diodes and dummies: the strip joins the gate contact in Metal1
                set side [expr {$gate_x > $pin_x ? 1.0 : -1.0}]
                paint_rect metal1 [expr {$pin_x - 0.13 * $side}] $pin_y \
                    [expr {$pin_x + 0.25 * $side}] [expr {$gate_y + 0.08}]
                continue
            }
            if {$pin eq "G"} {
                set track [dict get $gate_tracks $net]
                dict lappend reach gate,$net $pin_x
            } else {
                set track [dict get $pin_tracks $net]
                dict lappend reach pin,$net $pin_x
            }
            hook $pin_x $pin_y $track
        }
        set cursor [expr {$x + [lindex [dict get $shape S] 0] + $strip_gap}]
    }

    foreach side {pin gate} {
        dict for {net track} [set ${side}_tracks] {
            lappend tracks [list $net $track [::tcl::mathfunc::min {*}[dict get $reach $side,$net]]]
        }
    }
    return [list [expr {$y + $above + 0.25 + [llength $gate_nets] * $track_pitch}] $cursor $start]
}

load reference

# degeneration resistor, eight rhigh segments joined end to end at the bank's sides
set bank [magic::gencell_makecell sg13g2::rhigh w 0.5 l 140 nx 8 bar 0 vias 0]
place $bank xr 0 0
select cell xr
clockwise 90
move to 0um 0um
select cell xr
lassign [box values] - - bank_right bank_top
set ring_inset [lindex [terminal xr B] 0]
foreach {first second} {R2_0 R2_1 R2_2 R2_3 R2_4 R2_5 R2_6 R2_7 R1_1 R1_2 R1_3 R1_4 R1_5 R1_6} {
    lassign [terminal xr $first] x y1
    lassign [terminal xr $second] - y2
    vertical metal1 $x [expr {$y1 + 0.15}] [expr {$y2 - 0.15}] 0.3
}
foreach {pin net} {R1_0 VR R1_7 VSS} {
    lassign [terminal xr $pin] x y
    via_stack $x $y 1 3
    lappend tracks [list $net $y $x]
}
set ring_y [expr {$bank_top - $ring_inset}]

# multiplier pair common-centroid, units of 1 and 4 centred on one point, dummies at the ends
set multiplier {
    {dummy_pair1 sg13_hv_nmos 8 8 VSS VSS VSS}
    {xm2a sg13_hv_nmos 8 8 VP VN VR}
    {xm2b sg13_hv_nmos 8 8 VP VN VR}
    {xm1a sg13_hv_nmos 8 8 VN VN VSS}
    {xm2c sg13_hv_nmos 8 8 VP VN VR}
    {xm2d sg13_hv_nmos 8 8 VP VN VR}
    {xm2e sg13_hv_nmos 8 8 VP VN VR}
    {xm2f sg13_hv_nmos 8 8 VP VN VR}
    {xm1b sg13_hv_nmos 8 8 VN VN VSS}
    {xm2g sg13_hv_nmos 8 8 VP VN VR}
    {xm2h sg13_hv_nmos 8 8 VP VN VR}
    {dummy_pair2 sg13_hv_nmos 8 8 VSS VSS VSS}
}
lassign [draw_row $multiplier [expr {$bank_top + 0.6}]] top rows_end
set tie_lower [expr {$top + 0.5}]

# the rows above end where the pair's row ends, so that the small devices sit beside the
# trunks and the idle detector's nets stay short
# xkcc is drawn as two halves, which LVS merges
set sinks {
    {xncb sg13_hv_nmos 0.3 40 VCAS VCAS VSS}
    {dummy_sink1 sg13_hv_nmos 8 8 VSS VSS VSS}
    {xkca sg13_hv_nmos 8 8 SINK_MID VN VSS}
    {xkd sg13_hv_nmos 8 8 ISNK_DAC VN VSS}
    {xkcb sg13_hv_nmos 8 8 SINK_MID VN VSS}
    {dummy_sink2 sg13_hv_nmos 8 8 VSS VSS VSS}
    {xkcc1 sg13_hv_nmos 8 1 ISNK_CORE VCAS SINK_MID}
    {xkcc2 sg13_hv_nmos 8 1 SINK_MID VCAS ISNK_CORE}
    {xnei sg13_hv_nmos 0.5 1 VSS EN ENB}
    {xnoff sg13_hv_nmos 0.5 1 VSS ENB VN}
    {xnib sg13_hv_nmos 0.5 1 VSS IDLE IDLEB}
    {xnid sg13_hv_nmos 0.5 2 VSS VN IDLE}
}
lassign [draw_row $sinks [expr {$tie_lower + 0.8}] $rows_end] top
set tie_upper [expr {$top + 0.5}]
set well_bottom [expr {$tie_upper + 1.3}]

# pmos mirror and sources centred on xsd
set mirror {
    {dummy_mirror1 sg13_hv_pmos 8 2 VDD VDD VDD}
    {xsca sg13_hv_pmos 8 2 ISRC_CORE VP VDD}
    {xm3a sg13_hv_pmos 8 2 VP VP VDD}
    {xm4a sg13_hv_pmos 8 2 VN VP VDD}
    {xsd sg13_hv_pmos 8 2 ISRC_DAC VP VDD}
    {xm4b sg13_hv_pmos 8 2 VN VP VDD}
    {xm3b sg13_hv_pmos 8 2 VP VP VDD}
    {xscb sg13_hv_pmos 8 2 ISRC_CORE VP VDD}
    {dummy_mirror2 sg13_hv_pmos 8 2 VDD VDD VDD}
    {xmcb sg13_hv_pmos 4 2 VCAS VP VDD}
    {xmoff sg13_hv_pmos 0.5 1 VP EN VDD}
    {xmei sg13_hv_pmos 0.5 1 ENB EN VDD}
    {xmk1 sg13_hv_pmos 0.5 1 KICK ENB VDD}
    {xmk2 sg13_hv_pmos 0.5 1 VN IDLEB KICK}
    {xmib sg13_hv_pmos 0.5 1 VDD IDLE IDLEB}
    {xmid sg13_hv_pmos 0.3 20 VP VN IDLE}
}
lassign [draw_row $mirror [expr {$tie_upper + 0.8}] $rows_end] top - well_left
set well_left [expr {$well_left - 2.0}]
set tap_y [expr {$top + 0.5}]
set well_top [expr {$tap_y + 1.0}]
set block_top [expr {$well_top + 0.5}]

# one Metal2 trunk a net, right of the rows; the capacitor sits over the trunks from VCAS to VSS
set edge [expr {$rows_end + 0.5}]
set trunks [dict create]
foreach net {VCAS VR VN SINK_MID ENB KICK IDLEB VP VDD IDLE VSS EN ISRC_CORE ISNK_CORE
        ISRC_DAC ISNK_DAC} {
    set width [expr {$net in {VSS VDD} ? 1.0 : 0.5}]
    dict set trunks $net [list [expr {$edge + $width / 2.0}] $width]
    set edge [expr {$edge + $width + 0.8}]
}
if {[lindex [dict get $trunks ISNK_DAC] 0] > $bank_right - 2.0} {
    error "the trunks reach the resistor's pins"
}

set ends [dict create]
foreach track $tracks {
    lassign $track net y from
    lassign [dict get $trunks $net] x
    horizontal metal3 [expr {min($from, $x) - 0.15}] [expr {max($from, $x) + 0.15}] $y 0.3
    via 2 $x $y
    dict lappend ends $net $y
}

# substrate ties and the well tap, run out to their trunks
lassign [dict get $trunks VSS] vss_x
lassign [dict get $trunks VDD] vdd_x
foreach y [list $tie_lower $tie_upper] {
    substrate_tie 0 [expr {$vss_x + 0.5}] $y
    via_stack $vss_x $y 1 2
    dict lappend ends VSS $y
}
via_stack $vss_x $ring_y 1 2
dict lappend ends VSS $ring_y
paint_rect nwell $well_left $well_bottom $rows_end $well_top
well_tap [expr {$well_left + 1.0}] [expr {$rows_end - 1.0}] $tap_y
horizontal metal1 [expr {$rows_end - 1.5}] [expr {$vdd_x + 0.5}] $tap_y 0.34
via_stack $vdd_x $tap_y 1 2
dict lappend ends VDD $tap_y

# cascode hold capacitor: top plate to the VCAS trunk, bottom plate to the VSS trunk
set cap [magic::gencell_makecell sg13g2::cap_cmim w 6 l 6]
lassign [dict get $trunks VCAS] pad_x
set cap_y [expr {($tie_lower + $tie_upper) / 2.0}]
place $cap xccb 0 0
select cell xccb
lassign [box values] - - plate
delete
set cap_x [expr {$pad_x + $plate + 2.5}]
if {$cap_x + $plate + 1.5 > $vss_x} {
    error "the capacitor's bottom plate reaches past the VSS trunk"
}
place $cap xccb $cap_x $cap_y
paint_rect metal6 [expr {$pad_x - 1.5}] [expr {$cap_y - 1.5}] $cap_x [expr {$cap_y + 1.5}]
paint_rect metal5 [expr {$pad_x - 1.5}] [expr {$cap_y - 1.5}] [expr {$pad_x + 1.5}] [expr {$cap_y + 1.5}]
paint_rect via5 [expr {$pad_x - 1.1}] [expr {$cap_y - 1.1}] [expr {$pad_x + 1.1}] [expr {$cap_y + 1.1}]
via 4 $pad_x $cap_y 0.3 0.3
via 3 $pad_x $cap_y 0.3 0.3
via 2 $pad_x $cap_y 0.3 0.3
dict lappend ends VCAS $cap_y
paint_rect metal5 [expr {$cap_x + $plate - 0.1}] [expr {$cap_y - 0.5}] \
    [expr {$vss_x + 0.5}] [expr {$cap_y + 0.5}]
via 4 $vss_x $cap_y 0.9 0.9
via 3 $vss_x $cap_y 0.9 0.3
via 2 $vss_x $cap_y 0.9 0.3
dict lappend ends VSS $cap_y

# power-on kick capacitor: top plate to the VDD trunk, bottom plate down to the IDLE trunk
set kick_cap [magic::gencell_makecell sg13g2::cap_cmim w 5 l 5]
lassign [dict get $trunks IDLE] idle_x
set kick_y [expr {$cap_y + $plate / 2.0 + 6.0}]
place $kick_cap xcid 0 0
select cell xcid
lassign [box values] - - kick_plate
delete
set kick_x [expr {$vss_x + $kick_plate / 2.0 + 3.0}]
place $kick_cap xcid $kick_x $kick_y
set top_y [expr {$kick_y + 1.0}]
set bottom_y [expr {$kick_y - $kick_plate / 2.0 - 1.5}]
paint_rect metal6 [expr {$vdd_x - 1.5}] [expr {$top_y - 1.5}] $kick_x [expr {$top_y + 1.5}]
paint_rect metal5 [expr {$vdd_x - 1.5}] [expr {$top_y - 1.5}] [expr {$vdd_x + 1.5}] [expr {$top_y + 1.5}]
paint_rect via5 [expr {$vdd_x - 1.1}] [expr {$top_y - 1.1}] [expr {$vdd_x + 1.1}] [expr {$top_y + 1.1}]
via 4 $vdd_x $top_y 0.3 0.3
via 3 $vdd_x $top_y 0.3 0.3
via 2 $vdd_x $top_y 0.3 0.3
dict lappend ends VDD $top_y
paint_rect metal5 [expr {$kick_x - 0.5}] [expr {$bottom_y - 0.5}] [expr {$kick_x + 0.5}] $kick_y
paint_rect metal5 [expr {$idle_x - 0.5}] [expr {$bottom_y - 0.5}] [expr {$kick_x + 0.5}] [expr {$bottom_y + 0.5}]
via 4 $idle_x $bottom_y 0.3 0.3
via 3 $idle_x $bottom_y 0.3 0.3
via 2 $idle_x $bottom_y 0.3 0.3
dict lappend ends IDLE $bottom_y

# trunks, the ports up to the top edge
set ports {VDD VSS EN ISRC_CORE ISNK_CORE ISRC_DAC ISNK_DAC}
dict for {net trunk} $trunks {
    lassign $trunk x width
    set span [dict get $ends $net]
    set low [expr {[::tcl::mathfunc::min {*}$span] - 0.25}]
    set high [expr {[::tcl::mathfunc::max {*}$span] + 0.25}]
    if {$net in $ports} {
        set high $block_top
        box values [snap [expr {$x - $width / 2.0}]]um [snap [expr {$high - 0.5}]]um \
            [snap [expr {$x + $width / 2.0}]]um [snap $high]um
        label $net center metal2
    }
    vertical metal2 $x $low $high $width
}

set index 0
foreach net $ports {
    findlabel $net
    port make [incr index]
    if {[port $index name] ne $net} {
        error "no label for the port $net"
    }
}

file mkdir build/layout
gds write build/layout/reference.gds
quit -noprompt
