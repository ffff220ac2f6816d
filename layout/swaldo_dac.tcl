# swaldo_dac layout

# Remove the last GDS first. Magic exits with 0 after a script error, so only
# a missing file tells make that the run failed.
file delete -force build/gds/swaldo_dac.gds

# Map each array position to its bit, top row first (x is the dummy)
#
#   5 5 3 4 2 4 5 5
#   4 1 5 4 5 5 3 5
#   5 3 5 5 5 4 3 4
#   2 5 4 5 x 5 5 4
#   4 5 5 0 5 4 5 2
#   4 3 4 5 5 5 3 5
#   5 3 5 5 4 5 1 4
#   5 5 4 2 4 3 5 5
#
# Bit 0 and the dummy hold two of the four centre positions. Every other bit
# is a set of pairs mirrored through the centre, so a linear gradient cancels
# exactly in bits 1 to 5. The pairs were chosen to balance the x^2, y^2 and xy
# terms of a quadratic gradient between the bits. The largest code step error
# they leave is 7, 7 and 14 units, a unit being the gradient's change over one
# pitch squared.
set bitmap {
    {5 5 3 4 2 4 5 5}
    {4 1 5 4 5 5 3 5}
    {5 3 5 5 5 4 3 4}
    {2 5 4 5 x 5 5 4}
    {4 5 5 0 5 4 5 2}
    {4 3 4 5 5 5 3 5}
    {5 3 5 5 4 5 1 4}
    {5 5 4 2 4 3 5 5}
}

# Set the tile and grid pitch, um
set tile_width 20.0
set tile_height 3.0
set columns 12
set rows 10
set device_y 1.35
set sink_x 8.69
set switch_x {17.75 19.05}
set track_y {0.45 1.2 1.95 2.7}
set bus_pitch 0.8
set bus_names {ib diode out d5 n5 d4 n4 d3 n3 d2 n2 d1 n1 d0 n0}

# Check the map's counts against the schematic
set counts [dict create]
foreach line $bitmap {
    foreach bit $line {
        dict incr counts $bit
    }
}
foreach bit {5 4 3 2 1 0 x} expected {32 16 8 4 2 1 1} {
    if {[dict get $counts $bit] != $expected} {
        error "bit $bit has [dict get $counts $bit] positions, not $expected"
    }
}

# Start the top cell
load swaldo_dac -silent
box 0 0 0 0

# Define paint helpers in um
proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.19}] [expr {$y - 0.16}] [expr {$x + 0.19}] [expr {$y + 0.16}]
    rect metal4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Run metal2 from a via1 to a via2
proc stub {x y1 y2} {
    set low [expr {min($y1, $y2) - 0.185}]
    set high [expr {max($y1, $y2) + 0.185}]
    rect metal2 [expr {$x - 0.15}] $low [expr {$x + 0.15}] $high
}

# Draw a substrate tap strip with its metal1, along x or y
proc tap {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect metal1 [expr {$x1 - 0.04}] [expr {$y1 - 0.04}] [expr {$x2 + 0.04}] [expr {$y2 + 0.04}]
    if {$x2 - $x1 > $y2 - $y1} {
        set middle [expr {($y1 + $y2) / 2}]
        rect li [expr {$x1 + 0.02}] [expr {$middle - 0.085}] [expr {$x2 - 0.02}] [expr {$middle + 0.085}]
        rect psc [expr {$x1 + 0.1}] [expr {$middle - 0.085}] [expr {$x2 - 0.1}] [expr {$middle + 0.085}]
        rect mcon [expr {$x1 + 0.1}] [expr {$middle - 0.085}] [expr {$x2 - 0.1}] [expr {$middle + 0.085}]
    } else {
        set middle [expr {($x1 + $x2) / 2}]
        rect li [expr {$middle - 0.085}] [expr {$y1 + 0.02}] [expr {$middle + 0.085}] [expr {$y2 - 0.02}]
        rect psc [expr {$middle - 0.085}] [expr {$y1 + 0.1}] [expr {$middle + 0.085}] [expr {$y2 - 0.1}]
        rect mcon [expr {$middle - 0.085}] [expr {$y1 + 0.1}] [expr {$middle + 0.085}] [expr {$y2 - 0.1}]
    }
}

# Place one sink and its two switches, lower left at x y
proc devices {name x y} {
    global sink_x switch_x device_y
    set center [expr {$y + $device_y}]
    box [format %.3fum [expr {$x + $sink_x - 8.29}]] [format %.3fum [expr {$center - 0.495}]] \
        [format %.3fum [expr {$x + $sink_x - 8.29}]] [format %.3fum [expr {$center - 0.495}]]
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 ${name}s w 0.42 l 16 nf 1 guard 0 topc 1 botc 0
    foreach switch {d o} offset $switch_x {
        box [format %.3fum [expr {$x + $offset - 0.365}]] [format %.3fum [expr {$center - 0.495}]] \
            [format %.3fum [expr {$x + $offset - 0.365}]] [format %.3fum [expr {$center - 0.495}]]
        magic::gencell sky130::sky130_fd_pr__nfet_01v8 ${name}$switch w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0
    }
}

# Tie the source of a sink down to the row's rail
proc source_to_rail {x y} {
    global sink_x device_y
    rect metal1 [expr {$x + $sink_x - 8.26}] $y [expr {$x + $sink_x - 8.03}] [expr {$y + $device_y + 0.055}]
}

# Cover every terminal of a tile with metal1 on vss
proc dummy_tile {x y} {
    rect metal1 [expr {$x + 0.43}] $y [expr {$x + 19.77}] [expr {$y + 2.04}]
}

# Wire a reference sink with gate and drain on ib, its switches shorted to vss
proc reference_tile {x y} {
    global sink_x device_y
    source_to_rail $x $y
    rect metal1 [expr {$x + $sink_x + 7.76}] [expr {$y + $device_y - 0.365}] [expr {$x + $sink_x + 8.26}] [expr {$y + $device_y + 0.445}]
    rect metal1 [expr {$x + 17.35}] $y [expr {$x + 19.77}] [expr {$y + 2.04}]
    ib_tap $x $y
}

# Stack vias from the gate strip up to the ib bus
proc ib_tap {x y} {
    global device_y
    set bus [expr {$x + 2.0}]
    set strip [expr {$y + $device_y + 0.33}]
    via1 $bus $strip
    rect metal2 [expr {$bus - 0.2}] [expr {$strip - 0.2}] [expr {$bus + 0.2}] [expr {$strip + 0.2}]
    via2 $bus $strip
    rect metal3 [expr {$bus - 0.25}] [expr {$strip - 0.25}] [expr {$bus + 0.25}] [expr {$strip + 0.25}]
    via3 $bus $strip
}

# Join the sink's drain to both switch sources on the m node
proc m_node {x y} {
    global device_y switch_x
    set pad_bottom [expr {$y + $device_y - 0.365}]
    rect metal1 [expr {$x + 16.72}] [expr {$y + 0.58}] [expr {$x + [lindex $switch_x 1] - 0.105}] [expr {$y + 0.8}]
    foreach left [list 16.72 [expr {[lindex $switch_x 0] - 0.335}] [expr {[lindex $switch_x 1] - 0.335}]] {
        rect metal1 [expr {$x + $left}] [expr {$y + 0.58}] [expr {$x + $left + 0.23}] $pad_bottom
    }
}

# Bring each switch's gate up on a via above it and its drain on a via beside it
proc switch_vias {x y} {
    global device_y switch_x
    set center [expr {$y + $device_y}]
    set points {}
    foreach offset $switch_x {
        set gate [expr {$x + $offset}]
        rect metal1 [expr {$gate - 0.16}] [expr {$center + 0.215}] [expr {$gate + 0.16}] [expr {$center + 0.69}]
        via1 $gate [expr {$center + 0.53}]
        rect metal1 [expr {$gate + 0.105}] [expr {$center - 0.315}] [expr {$gate + 0.72}] [expr {$center + 0.005}]
        via1 [expr {$gate + 0.56}] [expr {$center - 0.155}]
        lappend points [list $gate [expr {$center + 0.53}]] [list [expr {$gate + 0.56}] [expr {$center - 0.155}]]
    }
    return $points
}

# Wire an array unit of one bit, its switch terminals on metal3 tracks to the buses
proc unit_tile {x y bit} {
    global track_y bus_names bus_pitch
    source_to_rail $x $y
    m_node $x $y
    ib_tap $x $y
    set points [switch_vias $x $y]
    foreach point $points net [list d$bit diode n$bit out] track [list 2 1 3 0] {
        lassign $point stub_x via_y
        set track [expr {$y + [lindex $track_y $track]}]
        set bus [expr {$x + 2.0 + $bus_pitch * [lsearch $bus_names $net]}]
        stub $stub_x $via_y $track
        via2 $stub_x $track
        rect metal3 [expr {$bus - 0.2}] [expr {$track - 0.2}] [expr {$stub_x + 0.2}] [expr {$track + 0.2}]
        via3 $bus $track
    }
}

# Wire the 64th position with the sink's drain on its own node and every other terminal on vss
proc spare_tile {x y} {
    global device_y
    source_to_rail $x $y
    m_node $x $y
    rect metal1 [expr {$x + 4.85}] $y [expr {$x + 5.15}] [expr {$y + $device_y + 0.445}]
    foreach point [switch_vias $x $y] {
        lassign $point stub_x via_y
        stub $stub_x $via_y [expr {$y + 0.21}]
        via1 $stub_x [expr {$y + 0.21}]
    }
}

# Draw every tile of the grid: ring, reference columns and the array. Each
# reference column holds seven sinks and a dummy, the dummies at opposite
# ends, so the 14 reference sinks share the array's centre.
puts "swaldo_dac: placing [expr {$columns * $rows}] tiles"
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$row * $tile_height}]
    tap -0.7 [expr {$y + 0.04}] [expr {$columns * $tile_width + 0.2}] [expr {$y + 0.38}]
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$column * $tile_width}]
        devices t${column}_${row} $x $y
        set inner [expr {$row > 0 && $row < $rows - 1 && $column > 0 && $column < $columns - 1}]
        if {!$inner || ($column == 1 && $row == 1) || ($column == $columns - 2 && $row == $rows - 2)} {
            dummy_tile $x $y
        } elseif {$column == 1 || $column == $columns - 2} {
            reference_tile $x $y
        } else {
            set bit [lindex $bitmap [expr {$rows - 2 - $row}] [expr {$column - 2}]]
            if {$bit eq "x"} {
                spare_tile $x $y
            } else {
                unit_tile $x $y $bit
            }
        }
    }
}

# Run the buses up to their headers, which start over the top ring row
set header_base [expr {($rows - 1) * $tile_height + [lindex $track_y 0]}]
set header_pitch 0.7
set header_left [expr {$tile_width + 1.6}]
set header_right [expr {($columns - 2) * $tile_width + 2.4}]
foreach net $bus_names {
    set index [lsearch $bus_names $net]
    set header [expr {$header_base + $header_pitch * $index}]
    rect metal3 $header_left [expr {$header - 0.2}] $header_right [expr {$header + 0.2}]
    for {set column 1} {$column < $columns - 1} {incr column} {
        if {($column == 1 || $column == $columns - 2) && $net ne "ib"} {
            continue
        }
        set bus [expr {$column * $tile_width + 2.0 + $bus_pitch * $index}]
        set bottom [expr {$column == 1 ? 2 * $tile_height : $tile_height}]
        rect metal4 [expr {$bus - 0.2}] [expr {$bottom + 0.2}] [expr {$bus + 0.2}] [expr {$header + 0.2}]
        via3 $bus $header
    }
}

# Surround the block with a guard ring on vss
set ring_left -1.2
set ring_right [expr {$columns * $tile_width + 0.7}]
set ring_bottom -1.2
set ring_top [expr {$header_base + $header_pitch * [llength $bus_names] + 0.6}]
tap $ring_left $ring_bottom $ring_right [expr {$ring_bottom + 0.5}]
tap $ring_left [expr {$ring_top - 0.5}] $ring_right $ring_top
tap $ring_left $ring_bottom [expr {$ring_left + 0.5}] $ring_top
tap [expr {$ring_right - 0.5}] $ring_bottom $ring_right $ring_top

# Label the ports on the headers and the ring
set order 1
rect metal1 $ring_left $ring_bottom [expr {$ring_left + 0.5}] [expr {$ring_bottom + 0.5}]
label vss c metal1
port make $order
foreach net $bus_names {
    set header [expr {$header_base + $header_pitch * [lsearch $bus_names $net]}]
    rect metal3 $header_left [expr {$header - 0.2}] [expr {$header_left + 0.4}] [expr {$header + 0.2}]
    label $net c metal3
    port make [incr order]
}

# Name one bit 5 node for the bench's headroom probe. The bench reads
# v(xdac.m5_0), and an extracted netlist keeps only the inner names that are
# labelled.
set probe_column [expr {[lsearch [lindex $bitmap 0] 5] + 2}]
set probe_x [expr {$probe_column * $tile_width}]
set probe_y [expr {($rows - 2) * $tile_height}]
rect metal1 [expr {$probe_x + 16.72}] [expr {$probe_y + 0.58}] [expr {$probe_x + 17.2}] [expr {$probe_y + 0.8}]
label m5_0 c metal1

# Write the GDS
select top cell
puts "swaldo_dac: [box size] internal units, [llength [cellname list childinst swaldo_dac]] devices"
gds write build/gds/swaldo_dac.gds
quit -noprompt
