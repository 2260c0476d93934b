crashbackups stop
drc off
units microns
snap internal

set out_dir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out_dir

# drawing rules in um
set grid 0.005
set via_size 0.2
set pad 0.38
set track_pitch 0.7
set device_gap 0.5
set column_pitch 0.7
set channel_pitch 1.0
set cell_gap 2.0
set plate_clearance 1.5

proc snap_um {value} {
    global grid
    return [expr {round($value / $grid) * $grid}]
}

proc rect {layer x0 y0 x1 y1} {
    box values [snap_um $x0] [snap_um $y0] [snap_um $x1] [snap_um $y1]
    paint $layer
}

# The centre is snapped first: rounding each edge alone can leave a cut one grid short
# of its size, and magic then writes no cut for it.
proc square {layer x y size} {
    set x [snap_um $x]
    set y [snap_um $y]
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# cut and pads from metal bottom to metal top at one point
proc stack {x y bottom top} {
    global via_size pad
    for {set level $bottom} {$level <= $top} {incr level} {
        square m$level $x $y $pad
    }
    for {set level $bottom} {$level < $top} {incr level} {
        square via$level $x $y $via_size
    }
}

# from a TopMetal2 line down to a metal4 column below it, with the top vias offset
proc drop {x y} {
    square via6 $x $y 1.9
    square m7 $x $y 2.0
    rect m6 [expr {$x - 1.0}] [expr {$y - 1.95}] [expr {$x + 1.0}] [expr {$y + 1.0}]
    square via5 $x [expr {$y - 1.2}] 0.62
    rect m5 [expr {$x - 0.45}] [expr {$y - 2.2}] [expr {$x + 0.45}] [expr {$y - 0.85}]
    stack $x [expr {$y - 1.9}] 4 5
}

proc wire {layer x0 y0 x1 y1 {width 0.2}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x0, $x1) - $half}] [expr {min($y0, $y1) - $half}] \
        [expr {max($x0, $x1) + $half}] [expr {max($y0, $y1) + $half}]
}

proc pin {name layer x y} {
    box values [snap_um $x] [snap_um $y] [snap_um $x] [snap_um $y]
    label $name c $layer
}

# one mosfet cell a size, with its bounding box and terminal points. The generator
# labels only some contacts of a folded device, so the others are placed by pitch.
proc device_cell {kind width length gate_side fingers} {
    global device
    set key $kind/$width/$length/$gate_side/$fingers
    if {[info exists device($key)]} { return $key }
    set top [expr {$gate_side eq "top"}]
    set name [magic::gencell_makecell sg13g2::sg13_lv_${kind}mos w [expr {double($width) / $fingers}] l $length \
        nf $fingers guard 0 topc $top botc [expr {1 - $top}] viasrc 0 viadrn 0 viagate 0]
    load $name
    select top cell
    set device($key,cell) $name
    set device($key,box) [box values]
    set device($key,terminals) {}
    if {$fingers == 1} {
        foreach terminal {D G S} {
            findlabel $terminal
            lappend device($key,terminals) [concat $terminal [lrange [box values] 0 1]]
        }
    } else {
        findlabel D0
        lassign [box values] first contact_y
        findlabel S1
        set pitch [expr {[lindex [box values] 0] - $first}]
        for {set index 0} {$index <= $fingers} {incr index} {
            set terminal [expr {$index % 2 ? "S" : "D"}]
            lappend device($key,terminals) [list $terminal [expr {$first + $index * $pitch}] $contact_y]
        }
        for {set index 0} {$index < $fingers} {incr index} {
            findlabel G$index
            lappend device($key,terminals) [concat G [lrange [box values] 0 1]]
        }
    }
    return $key
}

proc cap_cell {width length} {
    global device
    set key cap/$width/$length
    if {[info exists device($key)]} { return $key }
    set device($key,cell) [magic::gencell_makecell sg13g2::cap_cmim w $width l $length]
    set device($key) 1
    return $key
}

# substrate tie along the bottom, nwell tie along tap_top, and the nwell
proc rails {width tap_top nwell_bottom nwell_top} {
    rect psd 0.2 0.2 [expr {$width - 0.2}] 0.6
    rect psc 0.3 0.32 [expr {$width - 0.3}] 0.48
    rect m1 0.25 0.25 [expr {$width - 0.25}] 0.55
    rect nsd 0.4 [expr {$tap_top - 0.2}] [expr {$width - 0.4}] [expr {$tap_top + 0.2}]
    rect nsc 0.5 [expr {$tap_top - 0.08}] [expr {$width - 0.5}] [expr {$tap_top + 0.08}]
    rect m1 0.25 [expr {$tap_top - 0.15}] [expr {$width - 0.25}] [expr {$tap_top + 0.15}]
    rect nwell 0 $nwell_bottom $width $nwell_top
}

# lowest row whose spans keep 1 um clear of the span from left to right
proc free_row {used left right} {
    set row 0
    while 1 {
        set free 1
        foreach interval $used {
            lassign $interval other other_left other_right
            if {$other == $row && $left < $other_right + 1.0 && $right > $other_left - 1.0} { set free 0 }
        }
        if {$free} { return $row }
        incr row
    }
}

# A leaf cell is two rows, pmos above and nmos below, with the gate contacts facing each
# other. Terminals drop on metal2 to a metal3 track of their own channel, one channel
# for each side of a row, and a net that spans channels or leaves the cell takes a
# metal4 column near its devices, long enough to reach the cell edges its port is
# reached from. Mim capacitors are stacked over the devices right of the inputs and
# reach metal4 columns at the right edge on metal5 and TopMetal1.
proc leaf {cell devices capacitors access} {
    global device device_gap track_pitch column_pitch leaf via_size pad plate_clearance

    set elements {}
    foreach item $devices {
        lassign $item name kind width length drain gate source fingers
        if {$fingers eq ""} { set fingers 1 }
        set side [expr {$kind eq "p" ? "bottom" : "top"}]
        lappend elements [list $kind [device_cell $kind $width $length $side $fingers] $drain $gate $source]
    }
    set ports [dict keys $access]

    cellname create $cell
    load $cell

    # row placement
    set row_x(p) 0.6
    set row_x(n) 0.6
    set height(p) 0
    set height(n) 0
    set placed {}
    foreach element $elements {
        lassign $element kind key
        lassign $device($key,box) left bottom right upper
        set origin [expr {$row_x($kind) - $left}]
        lappend placed $origin
        set row_x($kind) [expr {$origin + $right + $device_gap}]
        set height($kind) [expr {max($height($kind), $upper - $bottom)}]
    }

    # channels: 0 nmos drains and sources, 1 nmos gates, 2 pmos gates, 3 pmos drains and sources
    set terminals {}
    foreach element $elements origin $placed {
        lassign $element kind key drain gate source
        set gate_channel [expr {$kind eq "n" ? 1 : 2}]
        set side_channel [expr {$kind eq "n" ? 0 : 3}]
        foreach terminal $device($key,terminals) {
            lassign $terminal name x y
            set net [dict get [list D $drain S $source G $gate] $name]
            set channel [expr {$name eq "G" ? $gate_channel : $side_channel}]
            lappend terminals [list $net $channel [expr {$origin + $x}] $kind $name $key $origin $y]
        }
    }

    set nets {}
    foreach terminal $terminals {
        lassign $terminal net channel
        if {[lsearch -exact $nets $net] < 0} { lappend nets $net }
        lappend members($net,$channel) $terminal
    }
    set plates {}
    foreach item $capacitors {
        lappend plates [lindex $item 3] [lindex $item 4]
    }
    foreach net $nets {
        set count 0
        foreach channel {0 1 2 3} {
            if {[info exists members($net,$channel)]} { incr count }
        }
        set linked($net) [expr {$count > 1 || [lsearch -exact $ports $net] >= 0 || [lsearch -exact $plates $net] >= 0}]
    }
    foreach channel {0 1 2 3} {
        set tracks($channel) {}
        foreach net $nets {
            if {![info exists members($net,$channel)]} continue
            if {!$linked($net) && [llength $members($net,$channel)] < 2} continue
            lappend tracks($channel) $net
        }
    }

    # In a cell with capacitors an input (a port on gates alone) with one gate on a row
    # joins its column on metal1 beside the row. One with several gates takes the gate
    # track next to the row: a metal1 bar along the gates put more on a tap load's input.
    set inputs {}
    if {[llength $capacitors]} {
        foreach net $ports {
            if {$net in {vdd vss nbias pbias}} continue
            if {[info exists members($net,0)] || [info exists members($net,3)]} continue
            lappend inputs $net
        }
        foreach channel {1 2} {
            set near {}
            set kept {}
            foreach net $tracks($channel) {
                if {$net ni $inputs} {
                    lappend kept $net
                } elseif {[llength $members($net,$channel)] > 1} {
                    lappend near $net
                } else {
                    set stub($net,$channel) 1
                }
            }
            set tracks($channel) [expr {$channel == 1 ? [concat $near $kept] : [concat $kept [lreverse $near]]}]
        }
    }

    # one net a track row, but in a cell with capacitors the gate channels share rows
    # between nets that lie apart, counted from the row of devices outward
    foreach channel {0 1 2 3} {
        set index 0
        foreach net $tracks($channel) {
            set row_of($net,$channel) $index
            incr index
        }
        set row_count($channel) $index
    }
    if {[llength $capacitors]} {
        foreach channel {1 2} {
            set order [expr {$channel == 1 ? $tracks(1) : [lreverse $tracks(2)]}]
            set used {}
            set row_count($channel) 0
            foreach net $order {
                set xs {}
                foreach terminal $members($net,$channel) { lappend xs [lindex $terminal 2] }
                set left [expr {[tcl::mathfunc::min {*}$xs] - 1.5}]
                set right [expr {[tcl::mathfunc::max {*}$xs] + 1.5}]
                if {$net in $plates} { set right 1e6 }
                set row [free_row $used $left $right]
                lappend used [list $row $left $right]
                set row_of($net,$channel) $row
                set row_count($channel) [expr {max($row_count($channel), $row + 1)}]
            }
            if {$channel == 2} {
                foreach net $tracks(2) { set row_of($net,2) [expr {$row_count(2) - 1 - $row_of($net,2)}] }
            }
        }
    }

    # vertical plan from the bottom
    set channel_bottom(0) 1.0
    set top_of(0) [expr {$channel_bottom(0) + $row_count(0) * $track_pitch}]
    set row_bottom(n) [expr {$top_of(0) + 0.5}]
    set row_top(n) [expr {$row_bottom(n) + $height(n)}]
    set channel_bottom(1) [expr {$row_top(n) + 0.5}]
    set top_of(1) [expr {$channel_bottom(1) + $row_count(1) * $track_pitch}]
    set channel_bottom(2) [expr {$top_of(1) + 0.6}]
    set top_of(2) [expr {$channel_bottom(2) + $row_count(2) * $track_pitch}]
    set row_bottom(p) [expr {$top_of(2) + 0.5}]
    set row_top(p) [expr {$row_bottom(p) + $height(p)}]
    set channel_bottom(3) [expr {$row_top(p) + 0.5}]
    set top_of(3) [expr {$channel_bottom(3) + $row_count(3) * $track_pitch}]
    set tap_top [expr {$top_of(3) + 0.6}]
    set cell_height [expr {$tap_top + 0.4}]
    foreach channel {0 1 2 3} {
        foreach net $tracks($channel) {
            set track_y($net,$channel) [expr {$channel_bottom($channel) + ($row_of($net,$channel) + 0.5) * $track_pitch}]
        }
    }
    foreach net $inputs {
        if {[info exists stub($net,1)]} { set stub_y($net,1) [expr {$row_top(n) + 0.3}] }
        if {[info exists stub($net,2)]} { set stub_y($net,2) [expr {$row_bottom(p) - 0.3}] }
    }

    # capacitor nets take metal4 columns at the right edge, clear of the plates, and
    # every other net the nearest free slot over its own devices
    set device_right [expr {max($row_x(p), $row_x(n))}]
    set edge_nets {}
    foreach net $nets {
        if {$linked($net) && [lsearch -exact $plates $net] >= 0} { lappend edge_nets $net }
    }
    set slots [expr {int(($device_right - 0.6) / $column_pitch) + 1}]
    set taken {}
    foreach net $nets {
        if {!$linked($net) || $net in $edge_nets} continue
        set ys {}
        set xs {}
        foreach channel {0 1 2 3} {
            if {[info exists track_y($net,$channel)]} { lappend ys $track_y($net,$channel) }
            if {[info exists stub_y($net,$channel)]} { lappend ys $stub_y($net,$channel) }
            if {[info exists members($net,$channel)]} {
                foreach terminal $members($net,$channel) { lappend xs [lindex $terminal 2] }
            }
        }
        if {$net eq "vdd"} { lappend ys $tap_top }
        if {$net eq "vss"} { lappend ys 0.4 }
        set side [expr {[dict exists $access $net] ? [dict get $access $net] : "none"}]

        # signal ports keep two free slots between their columns, against coupling
        set signal [expr {$side ne "none" && $net ni {vdd vss nbias pbias}}]
        if {$side in {bottom both}} { lappend ys 0.1 }
        if {$side in {top both}} { lappend ys [expr {$cell_height - 0.1}] }
        set low [tcl::mathfunc::min {*}$ys]
        set high [tcl::mathfunc::max {*}$ys]
        set centre [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
        set home [expr {round(($centre - 0.6) / $column_pitch)}]

        # a column for single gates stands at their left
        if {[info exists stub($net,1)] || [info exists stub($net,2)]} {
            set home [expr {int(floor(([tcl::mathfunc::min {*}$xs] - 0.6) / $column_pitch))}]
        }
        set found ""
        for {set step 0} {$step < 2 * $slots && $found eq ""} {incr step} {
            set slot [expr {$home + ($step % 2 ? ($step + 1) / 2 : -$step / 2)}]
            if {$slot < 0 || $slot >= $slots} continue
            set free 1
            foreach use $taken {
                lassign $use other other_low other_high other_signal
                set apart [expr {$signal && $other_signal ? 3 : 1}]
                if {abs($other - $slot) < $apart && $low < $other_high + 0.6 && $high > $other_low - 0.6} { set free 0 }
            }
            if {$free} { set found $slot }
        }
        if {$found eq ""} { error "$cell: no column for $net" }
        lappend taken [list $found $low $high $signal]
        set column($net) [expr {0.6 + $found * $column_pitch}]
        set reach($net) [list $low $high]
    }

    # shared rows must stay apart once the columns are placed
    foreach channel {1 2} {
        foreach net $tracks($channel) {
            set xs {}
            foreach terminal $members($net,$channel) { lappend xs [lindex $terminal 2] }
            if {[info exists column($net)]} { lappend xs $column($net) }
            if {$net in $edge_nets} { lappend xs 1e6 }
            foreach other $tracks($channel) {
                if {$other eq $net || $row_of($other,$channel) != $row_of($net,$channel) || ![info exists span($other)]} continue
                lassign $span($other) other_left other_right
                if {[tcl::mathfunc::min {*}$xs] < $other_right + 0.8 && [tcl::mathfunc::max {*}$xs] > $other_left - 0.8} {
                    error "$cell: $net and $other share a track row"
                }
            }
            set span($net) [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
        }
        array unset span
    }

    # The capacitors start right of the input gates and their columns. Plates and their
    # metal5 and TopMetal1 runs over them coupled a tap load's input to its mixing nodes
    # by about 2 fF.
    set cap_x 0.6
    set cap_y 1.2
    foreach net $inputs {
        set cap_x [expr {max($cap_x, $column($net) + $plate_clearance)}]
        foreach channel {1 2} {
            if {![info exists members($net,$channel)]} continue
            foreach terminal $members($net,$channel) {
                set cap_x [expr {max($cap_x, [lindex $terminal 2] + $plate_clearance)}]
            }
        }
    }
    set column_left [expr {$device_right + 0.6}]
    foreach item $capacitors {
        set plate [expr {[lindex $item 1] + 1.2}]
        set column_left [expr {max($column_left, $cap_x + $plate + 1.0)}]
    }
    set cell_width [expr {$column_left + [llength $edge_nets] * $column_pitch + 0.4}]
    set index 0
    foreach net $edge_nets {
        set column($net) [expr {$column_left + $index * $column_pitch}]
        set reach($net) [list 0.1 [expr {$cell_height - 0.1}]]
        incr index
    }

    # devices
    foreach element $elements origin $placed {
        lassign $element kind key
        lassign $device($key,box) left bottom right upper
        set origin_y [expr {$kind eq "p" ? $row_bottom(p) - $bottom : $row_top(n) - $upper}]
        box values [snap_um $origin] [snap_um $origin_y] [snap_um $origin] [snap_um $origin_y]
        getcell $device($key,cell) child 0 0
        set row_origin($kind,$origin) $origin_y
    }

    # terminal drops
    foreach terminal $terminals {
        lassign $terminal net channel x kind terminal_name key origin label_y
        if {![info exists track_y($net,$channel)]} continue
        set y $track_y($net,$channel)
        set from [expr {$row_origin($kind,$origin) + $label_y}]
        set outward [expr {($kind eq "p") == ($terminal_name ne "G") ? 1 : -1}]
        if {$outward > 0} {
            set via_y [expr {$row_origin($kind,$origin) + [lindex $device($key,box) 3] + 0.3}]
        } else {
            set via_y [expr {$row_origin($kind,$origin) + [lindex $device($key,box) 1] - 0.3}]
        }
        set far [expr {$via_y + 0.15 * $outward}]
        rect m1 [expr {$x - 0.13}] [expr {min($from, $far)}] [expr {$x + 0.13}] [expr {max($from, $far)}]
        square via1 $x $via_y $via_size
        wire m2 $x [expr {$via_y - 0.05 * $outward}] $x [expr {$y + 0.05 * ($y > $via_y ? 1 : -1)}]
        square via2 $x $y $via_size
    }

    # single input gates to their columns
    foreach net $inputs {
        foreach channel {1 2} {
            if {![info exists stub_y($net,$channel)]} continue
            set y $stub_y($net,$channel)
            lassign [lindex $members($net,$channel) 0] - - x kind - key origin label_y
            set from [expr {$row_origin($kind,$origin) + $label_y}]
            rect m1 [expr {$x - 0.13}] [expr {min($from, $y - 0.13)}] [expr {$x + 0.13}] [expr {max($from, $y + 0.13)}]
            set left [expr {min($x, $column($net))}]
            set right [expr {max($x, $column($net))}]
            foreach terminal $terminals {
                lassign $terminal other other_channel other_x
                if {$other_channel == $channel && $other ne $net && $other_x > $left - 0.5 && $other_x < $right + 0.5} {
                    error "$cell: $net meets a gate of $other"
                }
            }
            wire m1 $left $y $right $y $pad
            stack $column($net) $y 1 4
            lappend column_stacks($net) $y
        }
    }

    # capacitors over the devices, the bottom plate run on metal5 to its column and the
    # top plate on TopMetal1 to a metal5 island over its own column
    foreach item $capacitors {
        lassign $item name width length plate_top plate_bottom
        set key [cap_cell $width $length]
        set half [expr {$width / 2.0 + 0.6}]
        set centre_x [expr {$cap_x + $half}]
        set centre_y [expr {$cap_y + $half}]
        if {$centre_y + $half > $tap_top} { error "$cell: no room for $name" }
        box values [snap_um $centre_x] [snap_um $centre_y] [snap_um $centre_x] [snap_um $centre_y]
        getcell $device($key,cell) child 0 0
        set strip_y [expr {$centre_y - $half + 0.6}]
        rect m5 [expr {$centre_x + $half - 0.5}] [expr {$strip_y - 0.3}] [expr {$column($plate_bottom) + 0.3}] [expr {$strip_y + 0.3}]
        stack $column($plate_bottom) $strip_y 4 5
        set island_y [expr {$centre_y + $half - 1.1}]
        set island_x $column($plate_top)
        rect m5 [expr {$island_x - 0.45}] [expr {$island_y - 0.9}] [expr {$island_x + 0.45}] [expr {$island_y + 0.9}]
        square via5 $island_x [expr {$island_y + 0.3}] 0.62
        stack $island_x [expr {$island_y - 0.5}] 4 5
        lappend column_stacks($plate_top) [expr {$island_y - 0.5}]
        lappend column_stacks($plate_bottom) $strip_y
        rect m6 [expr {$centre_x - $half + 0.8}] [expr {$island_y - 0.55}] [expr {$island_x + 0.7}] [expr {$island_y + 1.15}]
        set cap_y [expr {$cap_y + 2 * $half + 2.0}]
    }

    # tracks
    foreach channel {0 1 2 3} {
        foreach net $tracks($channel) {
            set xs {}
            foreach terminal $members($net,$channel) { lappend xs [lindex $terminal 2] }
            if {$linked($net)} { lappend xs $column($net) }
            set y $track_y($net,$channel)
            set left [expr {[tcl::mathfunc::min {*}$xs] - 0.05}]
            set right [expr {max([tcl::mathfunc::max {*}$xs] + 0.05, $left + 0.6)}]
            wire m3 $left $y $right $y
            if {$linked($net)} {
                square via3 $column($net) $y $via_size
                lappend column_stacks($net) $y
            }
        }
    }

    # pads closer than a pad spacing along one column are filled
    foreach net [array names column_stacks] {
        set sorted [lsort -real $column_stacks($net)]
        foreach low [lrange $sorted 0 end-1] high [lrange $sorted 1 end] {
            if {$high - $low < 0.8} { wire m4 $column($net) $low $column($net) $high $pad }
        }
    }

    # columns
    foreach net $nets {
        if {!$linked($net)} continue
        lassign $reach($net) low high
        wire m4 $column($net) [expr {$low - 0.05}] $column($net) [expr {$high + 0.05}]
        set leaf($cell,column,$net) $column($net)
    }

    # well ties and the nwell
    rails $cell_width $tap_top [expr {$row_bottom(p) - 0.6}] [expr {$tap_top + 0.6}]
    stack $column(vss) 0.4 1 4
    stack $column(vdd) $tap_top 1 4

    set leaf($cell,width) $cell_width
    set leaf($cell,height) [expr {$tap_top + 0.6}]
}

# delay cell sizes (width, length, fingers), shared by the cell and its dummy
set delay_sizes {
    mps {p 10 0.5 4}
    mph {p 0.3 1 1}
    mpc {p 2 0.13 1}
    mns {n 4 0.8 2}
    mne {n 3 0.13 1}
    mnc {n 1.6 0.13 1}
}

proc delay_devices {nets} {
    global delay_sizes
    set devices {}
    dict for {name size} $delay_sizes {
        lassign $size kind width length fingers
        lassign [dict get $nets $name] drain gate source
        lappend devices [list $name $kind $width $length $drain $gate $source $fingers]
    }
    return $devices
}

# The delay cell is drawn by hand, not by the channel leaf: its ports are chain taps,
# and the channels and columns of the leaf put about 6 fF on in and out. The switches
# stand one over the other with their gates joined in the gap, so out is one short
# metal2 strap, and the starving devices sit beside them with their straps on metal2.
# metal2 and metal3 straps overhang their end vias by an endcap
proc strap {layer x0 y0 x1 y1} {
    if {$y0 == $y1} {
        wire $layer [expr {min($x0, $x1) - 0.05}] $y0 [expr {max($x0, $x1) + 0.05}] $y0
    } else {
        wire $layer $x0 [expr {min($y0, $y1) - 0.05}] $x0 [expr {max($y0, $y1) + 0.05}]
    }
}

# vias from metal1 to metal4 at one point, with pads small enough for a gate bar
proc post {x y top} {
    square m1 $x $y 0.3
    for {set level 1} {$level < $top} {incr level} { square via$level $x $y 0.2 }
    for {set level 2} {$level < $top} {incr level} { square m$level $x $y 0.38 }
}

proc delay_cell {} {
    global device device_gap leaf delay_sizes

    foreach name {mps mph mpc mns mne mnc} {
        lassign [dict get $delay_sizes $name] kind width length fingers
        set side [expr {$kind eq "p" ? "bottom" : "top"}]
        set key($name) [device_cell $kind $width $length $side $fingers]
        lassign $device($key($name),box) box_left($name) box_bottom($name) box_right($name) box_top($name)
    }
    cellname create delay_cell
    load delay_cell

    # switches over each other, starving devices to their left
    set switch_x [expr {max(0.6 - $box_left(mps) + $box_right(mps) + $device_gap - $box_left(mpc),
        0.6 - $box_left(mns) + $box_right(mns) + $device_gap - $box_left(mne) + $box_right(mne) + $device_gap - $box_left(mnc))}]
    set x(mpc) $switch_x
    set x(mnc) $switch_x
    set x(mps) [expr {0.6 - $box_left(mps)}]
    set x(mph) [expr {$x(mpc) + $box_right(mpc) + $device_gap - $box_left(mph)}]
    set x(mne) [expr {$x(mnc) + $box_left(mnc) - $device_gap - $box_right(mne)}]
    set x(mns) [expr {$x(mne) + $box_left(mne) - $device_gap - $box_right(mns)}]

    # rows: nmos tops aligned under the gap, pmos bottoms over it
    set n_bottom 1.1
    set n_top [expr {$n_bottom + max($box_top(mns) - $box_bottom(mns), $box_top(mne) - $box_bottom(mne), $box_top(mnc) - $box_bottom(mnc))}]
    set p_bottom [expr {$n_top + 1.6}]
    set p_top [expr {$p_bottom + max($box_top(mps) - $box_bottom(mps), $box_top(mph) - $box_bottom(mph), $box_top(mpc) - $box_bottom(mpc))}]
    foreach name {mns mne mnc} { set y($name) [expr {$n_top - $box_top($name)}] }
    foreach name {mps mph mpc} { set y($name) [expr {$p_bottom - $box_bottom($name)}] }
    set tap_top [expr {$p_top + 0.5}]
    set height [expr {$tap_top + 0.6}]
    set width [expr {$x(mph) + $box_right(mph) + 0.6}]

    foreach name {mps mph mpc mns mne mnc} {
        box values [snap_um $x($name)] [snap_um $y($name)] [snap_um $x($name)] [snap_um $y($name)]
        getcell $device($key($name),cell) child 0 0
        set strips($name) {}
        set gates($name) {}
        foreach terminal $device($key($name),terminals) {
            lassign $terminal kind tx ty
            set point [list [expr {$x($name) + $tx}] [expr {$y($name) + $ty}]]
            if {$kind eq "G"} { lappend gates($name) $point } else { lappend strips($name) $point }
        }
    }

    # supply rails and the nwell
    rails $width $tap_top [expr {$p_bottom - 0.6}] $height

    # source terminals of the starving devices to the rails, drains on a metal2 strap
    set strap_p [lindex $strips(mps) 0 1]
    set strap_n [lindex $strips(mns) 0 1]
    foreach name {mps mns} rail [list $tap_top 0.4] {
        set index 0
        foreach point $strips($name) {
            lassign $point px py
            if {$index % 2} {
                rect m1 [expr {$px - 0.08}] [expr {min($py, $rail)}] [expr {$px + 0.08}] [expr {max($py, $rail)}]
            } else {
                square via1 $px $py 0.2
            }
            incr index
        }
    }

    # source_p and source_n straps reach the switch next in line
    lassign [lindex $strips(mpc) 0] mpc_left_x
    square via1 $mpc_left_x $strap_p 0.2
    strap m2 [lindex $strips(mps) 0 0] $strap_p $mpc_left_x $strap_p
    lassign [lindex $strips(mne) 0] mne_left_x mne_left_y
    square via1 $mne_left_x $strap_n 0.2
    strap m2 [lindex $strips(mns) 0 0] $strap_n $mne_left_x $strap_n

    # enable_n: the enable switch and the lower switch side by side on metal1
    lassign [lindex $strips(mne) 1] mne_right_x
    lassign [lindex $strips(mnc) 0] mnc_left_x
    set joint_y [expr {$n_top - 1.0}]
    wire m1 $mne_right_x $joint_y $mnc_left_x $joint_y 0.2

    # out: the two switch drains on one metal2 strap, and the hold device beside
    lassign [lindex $strips(mpc) 1] out_x out_p_y
    lassign [lindex $strips(mnc) 1] out_n_x out_n_y
    square via1 $out_x $out_p_y 0.2
    square via1 $out_x $out_n_y 0.2
    strap m2 $out_x $out_n_y $out_x $out_p_y
    lassign [lindex $strips(mph) 0] hold_x hold_y
    wire m1 $hold_x $hold_y $hold_x $out_p_y 0.2
    wire m1 $out_x $out_p_y $hold_x $out_p_y 0.2

    # hold device: gate and source to vdd
    lassign [lindex $strips(mph) 1] hold_source_x
    lassign [lindex $gates(mph) 0] hold_gate_x hold_gate_y
    wire m1 $hold_gate_x $hold_gate_y $hold_source_x $hold_gate_y 0.2
    rect m1 [expr {$hold_source_x - 0.08}] $hold_gate_y [expr {$hold_source_x + 0.08}] $tap_top

    # in: the switch gates joined across the gap
    lassign [lindex $gates(mpc) 0] in_x in_p_y
    lassign [lindex $gates(mnc) 0] in_n_x in_n_y
    wire m1 $in_x $in_n_y $in_x $in_p_y 0.2

    # bias gates on metal1 bars
    set first_gate [lindex $gates(mps) 0]
    wire m1 [lindex $first_gate 0] [lindex $first_gate 1] [lindex $gates(mps) end 0] [lindex $first_gate 1] 0.2
    set first_gate [lindex $gates(mns) 0]
    wire m1 [lindex $first_gate 0] [lindex $first_gate 1] [lindex $gates(mns) end 0] [lindex $first_gate 1] 0.2

    # metal4 columns
    set column(in) [expr {$in_x - 0.6}]
    set column(out) $out_x
    set column(vss) 0.35
    set column(nbias) [lindex $gates(mns) end 0]
    set column(pbias) [lindex $gates(mps) 0 0]
    set column(vdd) [expr {$x(mne) + $box_left(mne) - $device_gap / 2.0}]

    set gap_y [expr {($n_top + $p_bottom) / 2.0}]
    wire m1 $in_x $gap_y $column(in) $gap_y 0.2
    stack $column(in) $gap_y 1 4
    wire m4 $column(in) 0.1 $column(in) $gap_y
    stack $out_x $out_n_y 2 4
    wire m4 $out_x 0.1 $out_x $out_n_y
    stack $column(vss) 0.4 1 4
    wire m4 $column(vss) 0.1 $column(vss) 0.4
    stack $column(vdd) $tap_top 1 4
    wire m4 $column(vdd) 0.1 $column(vdd) [expr {$height - 0.1}]

    # bias posts stand in the gap, clear of the contact strips of short fingers
    set nbias_post [expr {[lindex $gates(mns) end 1] + 0.45}]
    wire m1 $column(nbias) [lindex $gates(mns) end 1] $column(nbias) $nbias_post 0.2
    post $column(nbias) $nbias_post 4
    wire m4 $column(nbias) 0.1 $column(nbias) [expr {$height - 0.1}]
    set pbias_post [expr {[lindex $gates(mps) 0 1] - 0.45}]
    wire m1 $column(pbias) [lindex $gates(mps) 0 1] $column(pbias) $pbias_post 0.2
    post $column(pbias) $pbias_post 4
    wire m4 $column(pbias) 0.1 $column(pbias) [expr {$height - 0.1}]

    # enable gate to vdd on metal3
    lassign [lindex $gates(mne) 0] enable_x enable_y
    set post_y [expr {$n_top + 0.3}]
    wire m1 $enable_x $enable_y $enable_x $post_y 0.2
    post $enable_x $post_y 3
    wire m3 $enable_x $post_y $column(vdd) $post_y 0.3
    stack $column(vdd) $post_y 3 4

    foreach net {in out vss vdd nbias pbias} { set leaf(delay_cell,column,$net) $column($net) }
    set leaf(delay_cell,width) $width
    set leaf(delay_cell,height) $height
}

# every device of a delay cell tied off, for the ends of a chain row
proc delay_dummy {} {
    leaf delay_dummy [delay_devices {
        mps {vdd vdd vdd}
        mph {vdd vdd vdd}
        mpc {vdd vdd vdd}
        mns {vss vss vss}
        mne {vss vss vss}
        mnc {vss vss vss}
    }] {} {vdd both vss bottom}
}

proc input_stage {} {
    set w_clock_p 1; set w_clock_n 0.5
    set w_latch_p 0.5; set w_latch_n 0.5
    set w_keep_p 0.6; set w_keep_n 0.3
    set w_feedback_p 0.3; set w_feedback_n 0.15
    set w_gate_p 1.5; set w_gate_n 1.5
    set w_first_p 1.4; set w_first_n 0.6
    set w_cross_p 1.05; set w_cross_n 0.45
    set w_second_p 2.1; set w_second_n 0.9
    set w_last_p 2.4; set w_last_n 1.2
    set w_cross_last_p 1.35; set w_cross_last_n 0.6
    set l 0.13
    leaf input_stage [list \
        [list mpck p $w_clock_p $l clk_b tx_clk vdd] \
        [list mnck n $w_clock_n $l clk_b tx_clk vss] \
        [list mnl1 n $w_latch_n $l tx_en clk_b en_x] \
        [list mpl1 p $w_latch_p $l tx_en tx_clk en_x] \
        [list mpl2 p $w_keep_p $l en_xb en_x vdd] \
        [list mnl2 n $w_keep_n $l en_xb en_x vss] \
        [list mpl3 p $w_feedback_p $l en_xf en_xb vdd] \
        [list mnl3 n $w_feedback_n $l en_xf en_xb vss] \
        [list mnl4 n $w_feedback_p $l en_xf tx_clk en_x] \
        [list mpl4 p $w_feedback_p $l en_xf clk_b en_x] \
        [list mpl5 p $w_keep_p $l en_latched en_xb vdd] \
        [list mnl5 n $w_keep_n $l en_latched en_xb vss] \
        [list mpga p $w_gate_p $l gated_b tx_clk vdd] \
        [list mpgb p $w_gate_p $l gated_b en_latched vdd] \
        [list mnga n $w_gate_n $l gated_b tx_clk g_m] \
        [list mngb n $w_gate_n $l g_m en_latched vss] \
        [list mpsp p $w_first_p $l launch_b0 gated_b vdd] \
        [list mnsp n $w_first_n $l launch_b0 gated_b vss] \
        [list mpa1 p $w_first_p $l launch_a1 gated_b vdd] \
        [list mna1 n $w_first_n $l launch_a1 gated_b vss] \
        [list mpb1 p $w_first_p $l launch_b1 launch_b0 vdd] \
        [list mnb1 n $w_first_n $l launch_b1 launch_b0 vss] \
        [list mpxa1 p $w_cross_p $l launch_b1 launch_a1 vdd] \
        [list mnxa1 n $w_cross_n $l launch_b1 launch_a1 vss] \
        [list mpxb1 p $w_cross_p $l launch_a1 launch_b1 vdd] \
        [list mnxb1 n $w_cross_n $l launch_a1 launch_b1 vss] \
        [list mpa2 p $w_second_p $l launch_a2 launch_a1 vdd] \
        [list mna2 n $w_second_n $l launch_a2 launch_a1 vss] \
        [list mpb2 p $w_second_p $l launch_b2 launch_b1 vdd] \
        [list mnb2 n $w_second_n $l launch_b2 launch_b1 vss] \
        [list mpxa2 p $w_cross_p $l launch_b2 launch_a2 vdd] \
        [list mnxa2 n $w_cross_n $l launch_b2 launch_a2 vss] \
        [list mpxb2 p $w_cross_p $l launch_a2 launch_b2 vdd] \
        [list mnxb2 n $w_cross_n $l launch_a2 launch_b2 vss] \
        [list mpa3 p $w_last_p $l a0 launch_a2 vdd] \
        [list mna3 n $w_last_n $l a0 launch_a2 vss] \
        [list mpb3 p $w_last_p $l b0 launch_b2 vdd] \
        [list mnb3 n $w_last_n $l b0 launch_b2 vss] \
        [list mpxa3 p $w_cross_last_p $l b0 a0 vdd] \
        [list mnxa3 n $w_cross_last_n $l b0 a0 vss] \
        [list mpxb3 p $w_cross_last_p $l a0 b0 vdd] \
        [list mnxb3 n $w_cross_last_n $l a0 b0 vss] \
    ] {} {tx_clk both tx_en both a0 both b0 both vdd both vss both}
}

proc interpolator {{same 0}} {
    set w_mix_p 0.25; set w_mix_n 0.15
    set w_square_p 1.4; set w_square_n 0.6
    set w_second_p 2.8; set w_second_n 1.2
    set w_drive_p 5.6; set w_drive_n 2.4
    set c_mix 4
    set l 0.13
    set cell interpolator
    set access {first top second bottom edge both vdd both vss both}
    if {$same} {
        set cell interpolator_same
        set access {first top second top edge both vdd both vss both}
    }
    leaf $cell [list \
        [list mpa p $w_mix_p $l mix first vdd] \
        [list mna n $w_mix_n $l mix first vss] \
        [list mpb p $w_mix_p $l mix second vdd] \
        [list mnb n $w_mix_n $l mix second vss] \
        [list mps1 p $w_square_p $l square1 mix vdd] \
        [list mns1 n $w_square_n $l square1 mix vss] \
        [list mps2 p $w_second_p $l square2 square1 vdd] \
        [list mns2 n $w_second_n $l square2 square1 vss] \
        [list mps3 p $w_drive_p $l edge square2 vdd] \
        [list mns3 n $w_drive_n $l edge square2 vss] \
    ] [list [list cmix $c_mix $c_mix mix vss]] $access
}

# a mixer with one input held, as the interpolators load a tap
proc mixer_dummy {level} {
    set w_mix_p 0.25; set w_mix_n 0.15
    set w_square_p 1.4; set w_square_n 0.6
    set c_mix 4
    set l 0.13
    leaf mixer_dummy_$level [list \
        [list mpa p $w_mix_p $l mix tap vdd] \
        [list mna n $w_mix_n $l mix tap vss] \
        [list mpb p $w_mix_p $l mix $level vdd] \
        [list mnb n $w_mix_n $l mix $level vss] \
        [list mps1 p $w_square_p $l square mix vdd] \
        [list mns1 n $w_square_n $l square mix vss] \
    ] [list [list cmix $c_mix $c_mix mix vss]] {tap top vdd both vss both}
}

proc tap_load {} {
    set w_mix_p 0.25; set w_mix_n 0.15
    set w_square_p 1.4; set w_square_n 0.6
    set c_mix 4
    set l 0.13
    set squarers {}
    set held {}
    set inputs {}
    set capacitors {}
    foreach {group level} {direct tap high vdd low vss} {
        lappend squarers \
            [list mps1_$group p $w_square_p $l square_$group mix_$group vdd] \
            [list mns1_$group n $w_square_n $l square_$group mix_$group vss]
        set pair [list \
            [list mpb_$group p $w_mix_p $l mix_$group $level vdd] \
            [list mnb_$group n $w_mix_n $l mix_$group $level vss]]
        if {$level eq "tap"} { lappend inputs {*}$pair } else { lappend held {*}$pair }
        lappend inputs \
            [list mpa_$group p $w_mix_p $l mix_$group tap vdd] \
            [list mna_$group n $w_mix_n $l mix_$group tap vss]
        lappend capacitors [list cmix_$group $c_mix $c_mix mix_$group vss]
    }

    # gates on the tap at the left end, clear of the capacitors
    set devices [concat $inputs $held $squarers]
    leaf tap_load $devices $capacitors {tap bottom vdd both vss bottom}
}

# a flipped cell is mirrored about its bottom edge and moved up into the same box
proc place {cell x y {flip 0}} {
    global leaf
    if {$flip} {
        set y [expr {$y + $leaf($cell,height)}]
        box values [snap_um $x] [snap_um $y] [snap_um $x] [snap_um $y]
        getcell $cell v child 0 0
    } else {
        box values [snap_um $x] [snap_um $y] [snap_um $x] [snap_um $y]
        getcell $cell child 0 0
    }
}

# The two chains face each other across the interpolator row, the lower chain mirrored,
# and each tap load sits beside the cell that drives its tap. Every tap leaves its cell
# on a metal4 column and runs on a metal3 track in the channel between the rows, only
# as long as its loads need. The bias lines run on TopMetal2 over both chain rows and
# meet left of them.
proc pulse_core {name {plan {}}} {
    global track_stubs leaf cell_gap channel_pitch pad device

    # a mirrored interpolator takes its first input from below, and one fed by a
    # single tap takes both inputs from the side of that tap
    set middle {
        {interpolator_same {first a0 second a0 edge e0}}
        {mixer_dummy_vdd {tap a0}}
        {interpolator {first a0 second b1 edge e1}}
        {interpolator_same {first b1 second b1 edge e2} flip}
        {interpolator {first b1 second a2 edge e3} flip}
        {interpolator_same {first a2 second a2 edge e4}}
        {interpolator {first a2 second b3 edge e5}}
        {interpolator_same {first b3 second b3 edge e6} flip}
        {mixer_dummy_vss {tap b3} flip}
    }
    set rows(upper) {
        {delay_cell {in launch_a out pre_a}}
        {tap_load {tap pre_a}}
        {delay_cell {in pre_a out a0}}
        {delay_cell {in a0 out a1}}
        {tap_load {tap a1}}
        {delay_cell {in a1 out a2}}
        {delay_cell {in a2 out a3}}
        {tap_load {tap a3}}
        {delay_cell {in a3 out a4}}
        {tap_load {tap a4}}
    }
    set rows(lower) {
        {delay_cell {in launch_b out pre_b}}
        {tap_load {tap pre_b}}
        {delay_cell {in pre_b out b0}}
        {tap_load {tap b0}}
        {delay_cell {in b0 out b1}}
        {delay_cell {in b1 out b2}}
        {tap_load {tap b2}}
        {delay_cell {in b2 out b3}}
        {delay_cell {in b3 out b4}}
        {tap_load {tap b4}}
    }
    set upper_nets {a0 a2 launch_a pre_a a1 a3 a4 vdd vss}
    set lower_nets {vdd vss launch_b pre_b b0 b2 b4 b1 b3}

    cellname create $name
    load $name

    # vertical plan
    set chain_height 0
    foreach cell {delay_cell delay_dummy tap_load} {
        set chain_height [expr {max($chain_height, $leaf($cell,height))}]
    }
    set middle_height 0
    foreach item $middle {
        set middle_height [expr {max($middle_height, $leaf([lindex $item 0],height))}]
    }
    # channel rows counted from the interpolator side, one net a row unless planned
    if {$plan eq ""} {
        foreach net $upper_nets { dict set plan upper,$net [lsearch -exact $upper_nets $net] }
        foreach net [lreverse $lower_nets] { dict set plan lower,$net [lsearch -exact [lreverse $lower_nets] $net] }
    }
    foreach side {upper lower} { set count($side) 0 }
    dict for {key row} $plan {
        set side [lindex [split $key ,] 0]
        set count($side) [expr {max($count($side), $row + 1)}]
    }
    set row_y(lower) 0
    set lower_bottom [expr {$chain_height + 1.0}]
    set lower_top [expr {$lower_bottom + $count(lower) * $channel_pitch}]
    set row_m [expr {$lower_top + 1.2}]
    set upper_bottom [expr {$row_m + $middle_height + 1.0}]
    set row_y(upper) [expr {$upper_bottom + $count(upper) * $channel_pitch + 1.0}]
    foreach net $upper_nets {
        set track(upper,$net) [expr {$upper_bottom + ([dict get $plan upper,$net] + 0.5) * $channel_pitch}]
    }
    foreach net $lower_nets {
        set track(lower,$net) [expr {$lower_top - ([dict get $plan lower,$net] + 0.5) * $channel_pitch}]
    }

    # interpolator row
    set x 0
    set connections {}
    foreach item $middle {
        lassign $item cell map flip
        place $cell $x $row_m [expr {$flip ne ""}]
        set top [expr {$row_m + $leaf($cell,height)}]
        foreach {port net} [concat $map {vdd vdd vss vss}] {
            set column_x [expr {$x + $leaf($cell,column,$port)}]
            if {[string match e? $net] || [string match tx_* $net]} {
                rect m4 [expr {$column_x - 0.1}] [expr {$row_m + 2.0}] [expr {$column_x + 0.1}] [expr {$row_m + 3.0}]
                pin $net m4 $column_x [expr {$row_m + 2.5}]
                continue
            }
            set sides {}
            if {[lsearch -exact $upper_nets $net] >= 0} { lappend sides upper }
            if {[lsearch -exact $lower_nets $net] >= 0} { lappend sides lower }
            foreach side $sides {
                if {$side eq "upper"} {
                    set joint [expr {$top + 0.4}]
                    wire m4 $column_x [expr {$top - 0.5}] $column_x $joint
                } else {
                    set joint [expr {$row_m - 0.4}]
                    wire m4 $column_x [expr {$row_m + 0.5}] $column_x $joint
                }
                stack $column_x $joint 2 4
                set beyond [expr {$side eq "upper" ? 0.05 : -0.05}]
                wire m2 $column_x $joint $column_x [expr {$track($side,$net) + $beyond}]
                square via2 $column_x $track($side,$net) 0.2
                lappend connections [list $side $net $column_x]
                lappend loads($net) $column_x
            }
        }
        set x [expr {$x + $leaf($cell,width) + $cell_gap}]
    }

    # a chain cell whose tap feeds interpolators sits over their centre, and the other
    # cells and the tap loads pack beside it
    # the lower row is mirrored and its cells meet the channel at the row's top
    set bias_base(upper) $row_y(upper)
    set bias_base(lower) [expr {$row_y(lower) + $chain_height - $leaf(delay_cell,height)}]
    set bias_y(nbias) [expr {0.3 * $leaf(delay_cell,height)}]
    set bias_y(pbias) [expr {0.75 * $leaf(delay_cell,height)}]
    foreach side {upper lower} {
        set y $row_y($side)
        set cells {}
        set cursor ""
        set pending {}
        foreach item $rows($side) {
            lassign $item cell map
            set anchor ""
            if {$cell eq "delay_cell" && [info exists loads([dict get $map out])]} {
                set spread $loads([dict get $map out])
                set centre [expr {([tcl::mathfunc::min {*}$spread] + [tcl::mathfunc::max {*}$spread]) / 2.0}]
                set anchor [expr {$centre - $leaf(delay_cell,column,out)}]
            }
            if {$cursor eq ""} {
                if {$anchor eq ""} {
                    lappend pending $item
                    continue
                }
                set cursor $anchor
                foreach waiting [lreverse [concat [list {delay_dummy {}}] $pending]] {
                    set cursor [expr {$cursor - $cell_gap - $leaf([lindex $waiting 0],width)}]
                    set cells [linsert $cells 0 [list [lindex $waiting 0] $cursor [lindex $waiting 1]]]
                }
                set cursor $anchor
            }
            if {$anchor ne ""} { set cursor [expr {max($cursor, $anchor)}] }
            lappend cells [list $cell $cursor $map]
            set cursor [expr {$cursor + $leaf($cell,width) + $cell_gap}]
        }
        lappend cells [list delay_dummy $cursor {}]
        set row_left($side) [lindex $cells 0 1]
        set row_right($side) [expr {$cursor + $leaf(delay_dummy,width)}]
        foreach item $cells {
            lassign $item cell cell_x map
            set cell_y $y
            if {$side eq "lower"} { set cell_y [expr {$y + $chain_height - $leaf($cell,height)}] }
            place $cell $cell_x $cell_y [expr {$side eq "lower"}]
            foreach {port net} [concat $map {vdd vdd vss vss}] {
                set column_x [expr {$cell_x + $leaf($cell,column,$port)}]
                if {$side eq "upper"} {
                    wire m4 $column_x [expr {$y + 0.5}] $column_x [expr {$track(upper,$net) - 0.05}]
                } else {
                    wire m4 $column_x [expr {$cell_y + $leaf($cell,height) - 0.5}] $column_x [expr {$track(lower,$net) + 0.05}]
                }
                square via3 $column_x $track($side,$net) 0.2
                lappend connections [list $side $net $column_x]
            }
            if {$cell eq "delay_cell"} {
                foreach net {nbias pbias} {
                    drop [expr {$cell_x + $leaf($cell,column,$net)}] [expr {$bias_base($side) + $bias_y($net)}]
                }
            }
        }
    }

    # the input stage stands left of both chains, its bottom on the interpolator row,
    # so that the shorter interpolators set the channel heights
    set input_x [expr {min($row_left(upper), $row_left(lower), 0) - $cell_gap - $leaf(input_stage,width)}]
    place input_stage $input_x $row_m
    set input_right [expr {$input_x + $leaf(input_stage,width)}]
    foreach {port net} {tx_clk tx_clk tx_en tx_en} {
        set column_x [expr {$input_x + $leaf(input_stage,column,$port)}]
        rect m4 [expr {$column_x - 0.1}] [expr {$row_m + 2.0}] [expr {$column_x + 0.1}] [expr {$row_m + 3.0}]
        pin $net m4 $column_x [expr {$row_m + 2.5}]
    }
    foreach {port net} {b0 launch_b vdd vdd vss vss} {
        set column_x [expr {$input_x + $leaf(input_stage,column,$port)}]
        set joint [expr {$row_m - 0.4}]
        wire m4 $column_x [expr {$row_m + 0.5}] $column_x $joint
        stack $column_x $joint 2 4
        wire m2 $column_x $joint $column_x [expr {$track(lower,$net) - 0.05}]
        square via2 $column_x $track(lower,$net) 0.2
        lappend connections [list lower $net $column_x]
    }

    # the upper launch leaves over the top of the stage and drops beside it
    set column_x [expr {$input_x + $leaf(input_stage,column,a0)}]
    set joint [expr {$row_m + $leaf(input_stage,height) + 0.4}]
    set drop_x [expr {$input_right + 1.0}]
    wire m4 $column_x [expr {$joint - 0.9}] $column_x $joint
    stack $column_x $joint 3 4
    wire m3 $column_x $joint $drop_x $joint
    stack $drop_x $joint 3 4
    wire m4 $drop_x $joint $drop_x [expr {$track(upper,launch_a) - 0.05}]
    square via3 $drop_x $track(upper,launch_a) 0.2
    lappend connections [list upper launch_a $drop_x]

    # channel tracks
    foreach connection $connections {
        lassign $connection side net column_x
        lappend ends($side,$net) $column_x
    }
    foreach side {upper lower} {
        foreach net [expr {$side eq "upper" ? $upper_nets : $lower_nets}] {
            set left [expr {[tcl::mathfunc::min {*}$ends($side,$net)] - 0.05}]
            set right [expr {[tcl::mathfunc::max {*}$ends($side,$net)] + 0.05}]
            if {[dict exists $track_stubs $side,$net]} {
                set stub [dict get $track_stubs $side,$net]
                if {$stub > 0} { set right [expr {$right + $stub}] } else { set left [expr {$left + $stub}] }
            }
            set track_ends($side,$net) [list $left $right]
            wire m3 $left $track($side,$net) $right $track($side,$net)
        }
    }
    foreach net {vdd vss} {
        set left [lindex $track_ends(upper,$net) 0]
        wire m3 [expr {$left - 1.5}] $track(upper,$net) $left $track(upper,$net)
        pin $net m3 [expr {$left - 1.2}] $track(upper,$net)
    }

    # bias lines on TopMetal2, joined left of every row
    set joint_x(nbias) [expr {$input_x - 4.0}]
    set joint_x(pbias) [expr {$joint_x(nbias) - 3.0}]
    foreach net {nbias pbias} {
        foreach side {upper lower} {
            set line_y [expr {$bias_base($side) + $bias_y($net)}]
            wire m7 [expr {$joint_x($net) - 2.5}] $line_y [expr {$row_right($side) + 2.0}] $line_y 2.0
            drop $joint_x($net) $line_y
        }
        wire m4 $joint_x($net) [expr {$row_y(lower) + $bias_y($net) - 1.9}] $joint_x($net) [expr {$row_y(upper) + $bias_y($net) - 1.9}]
        pin $net m7 [expr {$joint_x($net) - 2.0}] [expr {$row_y(upper) + $bias_y($net)}]
    }

    # bias decoupling beyond the row ends, nbias to vss and pbias to vdd
    set size 8
    set cap [cap_cell $size $size]
    foreach net {nbias pbias} side {upper lower} supply {vss vdd} {
        set half [expr {$size / 2.0 + 0.6}]
        set line_y [expr {$bias_base($side) + $bias_y($net)}]
        set line_end [expr {$row_right($side) + 1.0}]
        set centre_x [expr {$line_end + 3.0 + $half}]
        set centre_y $line_y
        place $device($cap,cell) $centre_x $centre_y
        rect m6 [expr {$line_end - 1.2}] [expr {$line_y - 1.2}] $centre_x [expr {$line_y + 1.2}]
        square via6 $line_end $line_y 1.9

        # bottom plate down or up to the supply track on metal5
        set supply_y $track($side,$supply)
        set strap_x [expr {$centre_x + $half - 0.4}]
        wire m5 $strap_x $supply_y $strap_x $centre_y 0.6
        wire m3 [lindex $track_ends($side,$supply) 1] $supply_y $strap_x $supply_y
        stack $strap_x $supply_y 3 5
    }
    return [array get track_ends]
}

# The a side of the launch carries the longer launch wire, the four interpolator
# inputs of a0 and the heavier pre_a, so the matching b nets get open track stubs
# that keep the two chains in step. A stub run along the lower channel couples into
# the b taps, so the launch stub leaves to the left, past the input stage.
set track_stubs {lower,launch_b -45 lower,pre_b 4 lower,b0 25}

# Nets whose tracks do not overlap share a channel row, the interpolator taps nearest
# the interpolators, so that risers and the coupling between taps stay short.
proc channel_rows {spans} {
    set rows {}
    foreach side {upper lower} order {
        {a0 a2 launch_a pre_a a1 a3 a4 vdd vss}
        {b1 b3 b4 b2 b0 pre_b launch_b vss vdd}
    } {
        set used {}
        foreach net $order {
            lassign [dict get $spans $side,$net] left right
            set row [free_row $used $left $right]
            lappend used [list $row $left $right]
            dict set rows $side,$net $row
        }
    }
    return $rows
}

# leaf cells, then the core
delay_cell
delay_dummy
input_stage
interpolator
interpolator 1
mixer_dummy vdd
mixer_dummy vss
tap_load

# a first draw finds the track spans, and the core is drawn again on shared rows
set spans [pulse_core pulse_core_plan]
load tap_load
cellname delete pulse_core_plan
pulse_core pulse_core [channel_rows $spans]
gds write $out_dir/pulse_core.gds

# flat copy for the layout plot
flatten pulse_core_flat
load pulse_core_flat
save $out_dir/pulse_core_flat
if {![info exists keep_open]} { quit -noprompt }
