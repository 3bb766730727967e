# ---------------------------------------------------------------------------
# pelta_array.tcl  Drawn string array with its switches
# ---------------------------------------------------------------------------
# Run by magic -dnull -noconsole -rcfile <kit magicrc> from the output folder.

if {[catch {

# ---------------------------------------------------------------- grid
# Every column holds one rppd unit, 2 um by 22 um with its heads. Columns sit
# 7 um apart so that the array spans the switch row below it, and the lanes
# between columns carry the vertical wires.
set pitch_x     7.0
set unit_height 22.86
set track       0.8
set wire        0.3
set columns     33
set rows        3

# switch row: y of the NMOS and PMOS channel bottoms, straps and wells. The
# MSB switches' PMOS and the tap switches' sit in two n-wells, both on VW.
# Substrate straps run below the NMOS and between the NMOS and the n-wells:
# the MSB NMOS are 20 um tall, and the kit's latch-up rule LU.b wants a
# substrate tie within 20 um of every part of N+ active.
set tap_width   2.32
set msb_width   4.66
set ptap_y      {1.0 1.6}
set ptap_top_y  {23.95 24.55}
set nmos_base   3.0
set pmos_base   27.5
set ntap_y      {{25.6 26.2} {58.5 59.1}}
set nwell_y     {25.1 32.9 59.8}
set ring_bottom 61.8
set ring_width  0.8

# ---------------------------------------------------------------- placement and routing
# Both tables are written by tools/array_tables.py (make tables). The array
# centre is row 1, column 16; columns 0 and 32, and 1 and 31 of row 1, are
# dummies. Channel k lies below row k, and tracks count up from the bottom of
# each channel. AVSS has no tracks: its terminals drop onto the guard ring.
source [file join [file dirname [info script]] pelta_array_tables.tcl]

# ---------------------------------------------------------------- drawing procedures
proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

# square contact pad centred on (x, y)
proc pad {layer x y {half 0.15}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2} {
    global wire
    set half [expr {$wire / 2}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

proc hwire {layer y x1 x2} {
    global wire
    set half [expr {$wire / 2}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc tag {name layer x y {port 0}} {
    box values [snap [expr {$x - 0.05}]]um [snap [expr {$y - 0.05}]]um \
        [snap [expr {$x + 0.05}]]um [snap [expr {$y + 0.05}]]um
    label $name c $layer
    if {$port > 0} {
        select area label
        port make $port
        select clear
    }
}

# A generated cell is placed by its lower left corner; this puts its origin
# on (x, y).
proc place {cell x y} {
    global bounds
    lassign $bounds($cell) llx lly
    box values [snap [expr {$x + $llx}]]um [snap [expr {$y + $lly}]]um \
        [snap [expr {$x + $llx}]]um [snap [expr {$y + $lly}]]um
    getcell $cell
}

set ports {vref ca cb vl vh}
foreach prefix {m mb} { for {set k 0} {$k < 8} {incr k} { lappend ports $prefix$k } }
foreach prefix {t tb} { for {set k 0} {$k < 17} {incr k} { lappend ports $prefix$k } }
lappend ports vw avss

# ---------------------------------------------------------------- device cells
cellname create pelta_array
load pelta_array
set top pelta_array

# Sizes are the schematic's. The generator's w is one finger, and bar
# contacts stay off on rppd (CntB.h1).
set switch_options {guard 0 doports 0 conn_gates 1 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0}
# unit resistor, 2 um x 22 um
set cells(rppd)  [magic::gencell_makecell sg13g2::rppd w 2 l 22 m 1 nx 1 \
    guard 0 bar 0 vias 0 doports 0]
# tap switch, 2u/0.45u and 4u/0.4u
set cells(tap_n) [magic::gencell_makecell sg13g2::sg13_hv_nmos w 2 l 0.45 nf 1 m 1 {*}$switch_options]
set cells(tap_p) [magic::gencell_makecell sg13g2::sg13_hv_pmos w 4 l 0.4 nf 1 m 1 {*}$switch_options]
# MSB switch, 40u/0.45u as 2 x 20u and 120u/0.4u as 4 x 30u
set cells(msb_n) [magic::gencell_makecell sg13g2::sg13_hv_nmos w 20 l 0.45 nf 2 m 1 {*}$switch_options]
set cells(msb_p) [magic::gencell_makecell sg13g2::sg13_hv_pmos w 30 l 0.4 nf 4 m 1 {*}$switch_options]
foreach kind [array names cells] {
    load $cells($kind)
    select top cell
    set bounds($cells($kind)) [lrange [box values] 0 1]
}
load $top
select clear

# finger pitch, finger width and finger count of each switch device. Few
# wide fingers keep the extracted netlist small: every finger is a device
# of its own in simulation.
set device(tap_n) {0.83 2  1}
set device(tap_p) {0.78 4  1}
set device(msb_n) {0.83 20 2}
set device(msb_p) {0.78 30 4}

# ---------------------------------------------------------------- switch row
# Each switch is NMOS below PMOS with its gate lines on the left and its two
# terminals rising on the right: A to the string, B to VL, VH, CA or CB. The
# two MSB switches of one segment share their gates.
set switches {}
set x 2.0
for {set k 0} {$k < 17} {incr k} {
    set a [expr {$k == 0 ? "vl" : $k == 16 ? "vh" : "tap$k"}]
    set b [expr {$k % 2 ? "cb" : "ca"}]
    lappend switches [list xst$k tap $x [expr {$x + 2.0}] $a $b t$k tb$k]
    set x [expr {$x + 2.0 + $tap_width + 2.0}]
}
set tap_end $x
for {set k 0} {$k < 8} {incr k} {
    set a [expr {$k == 0 ? "avss" : "n$k"}]
    set high [expr {$k + 1}]
    lappend switches [list xsl$k msb $x [expr {$x + 2.0}] $a vl m$k mb$k]
    lappend switches [list xsh$k msb {} [expr {$x + 2.0 + $msb_width + 2.0}] a$high vh m$k mb$k]
    set x [expr {$x + 2.0 + 2 * ($msb_width + 2.0)}]
}
set row_end $x

# gate line of one device row: bar extended to the line, via stack on it
proc gate_line {line_x bar_y bar_x} {
    rect m1 [expr {$line_x - 0.15}] [expr {$bar_y - 0.08}] $bar_x [expr {$bar_y + 0.08}]
    pad via1 $line_x $bar_y
    vwire m2 $line_x $bar_y [expr {$bar_y - 0.7}]
    pad via2 $line_x [expr {$bar_y - 0.7}]
    return [expr {$bar_y - 0.7}]
}

# one device: strips of sources to the A bar, drains to the B bar
proc device_bars {kind cell center_x base a_x b_x} {
    global device
    lassign $device($kind) finger_pitch width fingers
    set center_y [expr {$base + $width / 2.0}]
    place $cell $center_x $center_y
    set first [expr {$center_x - $fingers * $finger_pitch / 2.0}]
    set source_y [expr {$center_y + $width / 2.0 + 0.025 - 0.35}]
    set drain_y  [expr {$center_y - $width / 2.0 + 0.165 + 0.35}]
    for {set strip 0} {$strip <= $fingers} {incr strip} {
        set strip_x [expr {$first + $strip * $finger_pitch}]
        pad via1 $strip_x [expr {$strip % 2 ? $drain_y : $source_y}]
    }
    hwire m2 $source_y $first $a_x
    hwire m2 $drain_y [expr {$first + $finger_pitch}] $b_x
    pad via2 $a_x $source_y
    pad via2 $b_x $drain_y
    return [list $source_y $drain_y [expr {$center_y - $width / 2.0 - 0.125}] $first]
}

set risers {}
foreach switch $switches {
    lassign $switch name kind group_x element_x a_net b_net en enb
    set body_width [expr {$kind eq "tap" ? $tap_width : $msb_width}]
    set center_x [expr {$element_x + $body_width / 2.0}]
    set a_x [expr {$element_x + $body_width + 0.6}]
    set b_x [expr {$element_x + $body_width + 1.4}]
    if {$group_x ne {}} {
        set en_x  [expr {$group_x + 0.4}]
        set enb_x [expr {$group_x + 1.2}]
    }
    lassign [device_bars ${kind}_n $cells(${kind}_n) $center_x $nmos_base $a_x $b_x] source_y drain_y bar_y first
    set low [list $source_y $drain_y]
    set en_top [gate_line $en_x $bar_y [expr {$first + 0.1}]]
    lassign [device_bars ${kind}_p $cells(${kind}_p) $center_x $pmos_base $a_x $b_x] source_y drain_y bar_y first
    set enb_top [gate_line $enb_x $bar_y [expr {$first + 0.1}]]

    # gate ports at the bottom edge, once a group
    if {$group_x ne {}} {
        vwire m3 $en_x 0.15 $en_top
        vwire m3 $enb_x 0.15 $enb_top
        tag $en  m3 $en_x  0.15 [expr {[lsearch $ports $en] + 1}]
        tag $enb m3 $enb_x 0.15 [expr {[lsearch $ports $enb] + 1}]
    }
    lappend risers [list $a_x [lindex $low 0] $a_net] [list $b_x [lindex $low 1] $b_net]
}

# substrate and well ties
set row_start 0.5
proc strap {diffusion contact x1 y1 x2 y2} {
    rect $diffusion $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 0.2}] [expr {$y1 + 0.15}] [expr {$x2 - 0.2}] [expr {$y2 - 0.15}]
    rect m1 $x1 $y1 $x2 $y2
}
strap psd psc $row_start [lindex $ptap_y 0] [expr {$row_end + 0.5}] [lindex $ptap_y 1]
strap psd psc $row_start [lindex $ptap_top_y 0] [expr {$row_end + 0.5}] [lindex $ptap_top_y 1]
# the upper strap drops onto the lower one in m1 at both ends of the row,
# outside the switches' wires
rect m1 $row_start [lindex $ptap_y 1] [expr {$row_start + 0.3}] [lindex $ptap_top_y 0]
rect m1 $row_end [lindex $ptap_y 1] [expr {$row_end + 0.5}] [lindex $ptap_top_y 0]

lassign $nwell_y well_low tap_well_high msb_well_high
set msb_well_x [expr {$tap_end + 1.4}]
rect nwell [expr {$row_start - 0.5}] $well_low [expr {$tap_end - 1.8}] $tap_well_high
strap nsd nsc $row_start {*}[lindex $ntap_y 0 0] [expr {$tap_end - 2.1}] [lindex $ntap_y 0 1]
rect nwell $msb_well_x $well_low [expr {$row_end + 1.0}] $msb_well_high
foreach tie $ntap_y {
    lassign $tie y1 y2
    strap nsd nsc [expr {$msb_well_x + 0.3}] $y1 [expr {$row_end + 0.5}] $y2
}

# MSB n-well straps joined in metal, and to the tap well's strap by an m1
# link at their common height, below the first MSB gate lines' bars
set well_tie_x [expr {$row_end + 0.2}]
set well_tie_y [expr {[lindex $ntap_y 1 0] + 0.3}]
vwire m2 $well_tie_x [expr {[lindex $ntap_y 0 0] + 0.3}] $well_tie_y
pad via1 $well_tie_x [expr {[lindex $ntap_y 0 0] + 0.3}]
pad via1 $well_tie_x $well_tie_y
rect m1 [expr {$tap_end - 2.1}] [lindex $ntap_y 0 0] [expr {$msb_well_x + 0.3}] [lindex $ntap_y 0 1]

# ---------------------------------------------------------------- channels and rows
# A channel is as tall as its tracks; rows follow.
set channel_tracks {1 1 1 1}
foreach {net lane tracks} $routing {
    foreach {channel number} $tracks {
        lset channel_tracks $channel [expr {max([lindex $channel_tracks $channel], $number + 1)}]
    }
}
# Channels 1 and 2 are kept equal so that the rows are evenly spaced and
# the centroids of the table hold in um as well.
set inner [expr {max([lindex $channel_tracks 1], [lindex $channel_tracks 2])}]
lset channel_tracks 1 $inner
lset channel_tracks 2 $inner
set y [expr {$ring_bottom + $ring_width + 0.6}]
for {set k 0} {$k < 4} {incr k} {
    set track_base($k) $y
    set y [expr {$y + ([lindex $channel_tracks $k] - 1) * $track + 0.8}]
    if {$k < 3} {
        set row_y($k) $y
        set y [expr {$y + $unit_height + 0.8}]
    }
}
set ring_top [expr {$y}]
set top_edge [expr {$ring_top + $ring_width + 1.0}]

proc track_y {channel number} {
    global track_base track
    return [expr {$track_base($channel) + $number * $track}]
}

set array_x [expr {2.0 + ($row_end - 2.0 - ($columns - 1) * $pitch_x) / 2.0}]
proc column_x {column} {
    global array_x pitch_x
    return [expr {$array_x + $column * $pitch_x}]
}

# ---------------------------------------------------------------- units
set dummies {}
for {set row 0} {$row < $rows} {incr row} {
    lappend dummies [list $row 0] [list $row 32]
}
lappend dummies {1 1} {1 31}
foreach spot $dummies {
    lassign $spot row column
    set taken($row,$column) dummy
    place $cells(rppd) [column_x $column] [expr {$row_y($row) + $unit_height / 2.0}]
}
foreach {unit row column top_net bottom_net} $placement {
    if {$row < 0 || $row >= $rows || $column < 0 || $column >= $columns} { error "$unit: spot $row $column off the array" }
    if {[info exists taken($row,$column)]} { error "$unit: spot $row $column taken twice" }
    set taken($row,$column) $unit
    place $cells(rppd) [column_x $column] [expr {$row_y($row) + $unit_height / 2.0}]
}

# guard ring, AVSS
set ring_left  [expr {[column_x 0] - 3.0}]
set ring_right [expr {[column_x 32] + 3.0}]
proc ring_side {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect m1  $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        rect psc [expr {$x1 + 0.3}] [expr {$y1 + 0.25}] [expr {$x2 - 0.3}] [expr {$y2 - 0.25}]
    } else {
        rect psc [expr {$x1 + 0.25}] [expr {$y1 + 0.3}] [expr {$x2 - 0.25}] [expr {$y2 - 0.3}]
    }
}
ring_side $ring_left $ring_bottom $ring_right [expr {$ring_bottom + $ring_width}]
ring_side $ring_left $ring_top $ring_right [expr {$ring_top + $ring_width}]
ring_side $ring_left $ring_bottom [expr {$ring_left + $ring_width}] [expr {$ring_top + $ring_width}]
ring_side [expr {$ring_right - $ring_width}] $ring_bottom $ring_right [expr {$ring_top + $ring_width}]

# dummies: both heads to the ring
foreach spot $dummies {
    lassign $spot row column
    set x [column_x $column]
    if {$column < 16} {
        set x1 [expr {$ring_left + $ring_width - 0.1}]
        set x2 [expr {$x + 0.98}]
    } else {
        set x1 [expr {$x - 0.98}]
        set x2 [expr {$ring_right - $ring_width + 0.1}]
    }
    rect m1 $x1 [expr {$row_y($row) + 0.07}] $x2 [expr {$row_y($row) + 0.23}]
    rect m1 $x1 [expr {$row_y($row) + 22.63}] $x2 [expr {$row_y($row) + 22.79}]
}

# ring to the switch row's substrate strap, on the left
set ring_link_x [expr {$row_start + 0.5}]
rect m1 [expr {$ring_link_x - 0.5}] $ring_bottom $ring_left [expr {$ring_bottom + $ring_width}]
vwire m2 $ring_link_x [expr {[lindex $ptap_y 0] + 0.3}] [expr {$ring_bottom + 0.4}]
pad via1 $ring_link_x [expr {[lindex $ptap_y 0] + 0.3}]
pad via1 $ring_link_x [expr {$ring_bottom + 0.4}]

# ---------------------------------------------------------------- terminals
# Bottom heads drop on the left of the unit, top heads rise on its right.
foreach {net lane tracks} $routing {
    set lanes($net) $lane
    foreach {channel number} $tracks {
        set track_of($net,$channel) $number
        set points($net,$channel) {}
    }
}
foreach {unit row column top_net bottom_net} $placement {
    set x [column_x $column]
    foreach {net channel stub_x head_y} [list \
            $bottom_net $row [expr {$x - 0.6}] [expr {$row_y($row) + 0.15}] \
            $top_net [expr {$row + 1}] [expr {$x + 0.6}] [expr {$row_y($row) + 22.71}]] {
        if {$net eq "avss"} {
            if {$channel == 0} {
                set end [expr {$ring_bottom + $ring_width - 0.15}]
            } elseif {$channel == 3} {
                set end [expr {$ring_top + 0.15}]
            } else {
                error "$unit: AVSS head in channel $channel"
            }
            vwire m1 $stub_x $head_y $end
            continue
        }
        if {![info exists track_of($net,$channel)]} { error "$net has no track in channel $channel" }
        set y [track_y $channel $track_of($net,$channel)]
        vwire m1 $stub_x $head_y $y
        pad via1 $stub_x $y
        lappend points($net,$channel) $stub_x
    }
}

# ---------------------------------------------------------------- risers
set verticals {}
foreach riser $risers {
    lassign $riser x y net
    if {$net eq "avss"} {
        set link [expr {$ring_bottom + $ring_width / 2.0}]
        vwire m3 $x $y [expr {$link - 0.7}]
        pad via2 $x [expr {$link - 0.7}]
        vwire m2 $x [expr {$link - 0.7}] $link
        pad via1 $x $link
        continue
    }
    if {![info exists track_of($net,0)]} { error "$net has no track in channel 0" }
    set track_top [track_y 0 $track_of($net,0)]
    vwire m3 $x $y $track_top
    pad via2 $x $track_top
    lappend points($net,0) $x
    lappend verticals [list $x $y $track_top $net]
}

# ---------------------------------------------------------------- tracks and lanes
foreach {net lane tracks} $routing {
    set lane_low {}
    set lane_high {}
    foreach {channel number} $tracks {
        set y [track_y $channel $number]
        set xs $points($net,$channel)
        if {$lane ne "-"} {
            lappend xs $lane
            pad via2 $lane $y
            if {$lane_low eq {} || $y < $lane_low} { set lane_low $y }
            if {$lane_high eq {} || $y > $lane_high} { set lane_high $y }
        }
        if {[llength $xs] < 2 && $lane eq "-"} { error "$net: lone point in channel $channel" }
        set low  [tcl::mathfunc::min {*}$xs]
        set high [expr {max([tcl::mathfunc::max {*}$xs], $low + 0.6)}]
        foreach other [expr {[info exists used($channel,$number)] ? $used($channel,$number) : {}}] {
            lassign $other other_low other_high other_net
            if {$low < $other_high + 0.8 && $other_low < $high + 0.8} {
                error "$net and $other_net overlap on channel $channel track $number"
            }
        }
        lappend used($channel,$number) [list $low $high $net]
        hwire m2 $y $low $high
        if {![info exists tagged($net)]} {
            set tagged($net) [list [expr {$low + 0.15}] $y]
        }
    }
    if {$net eq "vref"} {
        set lane_high [expr {$top_edge - 0.15}]
        set vref_top $lane_high
    }
    if {$lane ne "-"} {
        vwire m3 $lane $lane_low $lane_high
        lappend verticals [list $lane $lane_low $lane_high $net]
    }
}

# m3 lanes and risers of two nets: 0.6 um apart, or apart in y
foreach first $verticals {
    lassign $first x low high net
    foreach second $verticals {
        lassign $second other_x other_low other_high other_net
        if {$net ne $other_net && abs($x - $other_x) < 0.6
                && $low < $other_high + 0.6 && $other_low < $high + 0.6} {
            error "$net and $other_net meet in m3 at x $x"
        }
    }
}

# ---------------------------------------------------------------- labels
foreach net [array names tagged] {
    if {$net eq "vref"} { continue }
    lassign $tagged($net) x y
    tag $net m2 $x $y [expr {[lsearch $ports $net] + 1}]
}
tag vref m3 $lanes(vref) $vref_top [expr {[lsearch $ports vref] + 1}]
tag vw   m1 [expr {$row_start + 0.3}] [expr {[lindex $ntap_y 0 0] + 0.3}] [expr {[lsearch $ports vw] + 1}]
tag avss m1 [expr {$row_start + 0.3}] [expr {[lindex $ptap_y 0] + 0.3}] [expr {[lsearch $ports avss] + 1}]

# ---------------------------------------------------------------- centroids
# Offset of each group's centroid from the array centre, in um.
set center_x [column_x 16]
set center_y [expr {$row_y(1) + $unit_height / 2.0}]
foreach {unit row column top_net bottom_net} $placement {
    regexp {^xr(t|o|[ab][0-9]|i[0-9]+)_?} $unit -> group
    set group [string map {t rt o overlap a msb b msb i isb} [string index $group 0]][string range $group 1 end]
    lappend members($group) [list [column_x $column] [expr {$row_y($row) + $unit_height / 2.0}]]
}
set worst 0
foreach group [lsort -dictionary [array names members]] {
    set sum_x 0
    set sum_y 0
    foreach spot $members($group) {
        set sum_x [expr {$sum_x + [lindex $spot 0]}]
        set sum_y [expr {$sum_y + [lindex $spot 1]}]
    }
    set count [llength $members($group)]
    # rounded to the 5 nm grid, which also drops the sign of a zero
    set dx [expr {round(($sum_x / $count - $center_x) * 200.0) / 200.0 + 0.0}]
    set dy [expr {round(($sum_y / $count - $center_y) * 200.0) / 200.0 + 0.0}]
    set worst [expr {max($worst, hypot($dx, $dy))}]
    puts [format "centroid %-6s %2d units  dx %7.3f um  dy %7.3f um" $group $count $dx $dy]
}
puts [format "centroid worst offset %.3f um" $worst]

# ---------------------------------------------------------------- output
select top cell
puts [format "bounding box %s" [box values]]
gds write pelta_array_magic.gds

} message]} {
    puts stderr "pelta_array.tcl: $message"
    puts stderr $errorInfo
    exit 1
}
quit -noprompt
