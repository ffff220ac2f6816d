# swaldo Miller network

load swaldo_comp

# Paint one rectangle, corners in um
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Place a generator with its origin at x y
# A generator puts the lower left corner of its boundary at the box, so the box
# is set half the boundary's size below and to the left of the origin.
proc place {device name x y half_width half_height args} {
    box [expr {$x - $half_width}]um [expr {$y - $half_height}]um [expr {$x - $half_width}]um [expr {$y - $half_height}]um
    magic::gencell sky130::$device $name {*}$args
}

# Label a port on a piece of top-cell metal
proc pin {name layer index x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# Place Cc as a 4 x 3 array, leaving the lower right place to the devices
set pitch_x 33.4
set pitch_y 32.0
set units {}
for {set row 0} {$row < 3} {incr row} {
    for {set column 0} {$column < 4} {incr column} {
        if {$row == 0 && $column == 3} continue
        set x [expr {15.93 + $column * $pitch_x}]
        set y [expr {15.2 + $row * $pitch_y}]
        set index [expr {[llength $units] + 1}]
        place sky130_fd_pr__cap_mim_m3_1 xcc$index $x $y 15.93 15.2 w 30 l 30
        lappend units [list $column $row $x $y]
    }
}
puts "swaldo_comp: placed [llength $units] Cc units"

# Join the bottom plates (X) in one met3 sheet
rect m3 0 32.0 132.06 94.4
rect m3 0 0 98.66 32.0

# Join the top plates (gate) down each column on met4, and along the top
foreach unit $units {
    lassign $unit column row x y
    set left [expr {$x - 15.535}]
    set right [expr {$x + 14.075}]
    if {$row < 2} {
        rect m4 $left [expr {$y + 13.8}] $right [expr {$y + $pitch_y - 13.8}]
    } else {
        rect m4 $left [expr {$y + 13.8}] $right 95.5
    }
}
rect m4 0.395 95.0 130.205 98.0

# Place the pfets in a row and the Iz mirror below them
set top 21.5
set bottom 7.0
place sky130_fd_pr__pfet_01v8_lvt xmz 108.78 $top 7.245 6.83 w 12 l 0.6 nf 15
place sky130_fd_pr__pfet_01v8_lvt xmzb 119.46 $top 1.46 6.83 w 12 l 0.6 nf 2
place sky130_fd_pr__pfet_01v8_lvt xmcas 124.31 $top 1.46 6.83 w 12 l 0.6 nf 2
place sky130_fd_pr__nfet_01v8 xmn2 119.46 $bottom 1.86 5.785 w 10 l 1 nf 2
place sky130_fd_pr__nfet_01v8 xmn1 124.31 $bottom 1.86 5.785 w 10 l 1 nf 2
puts "swaldo_comp: placed [llength [cellname list childinst swaldo_comp]] instances"

# Tie each guard ring to the source strip beside it
rect li 101.55 20.5 102.1 22.5
foreach x {119.46 124.31} {
    rect li [expr {$x - 1.45}] 20.5 [expr {$x - 0.9}] 22.5
    rect li [expr {$x + 0.9}] 20.5 [expr {$x + 1.45}] 22.5
    rect li [expr {$x - 1.85}] 6.0 [expr {$x - 1.2}] 8.0
    rect li [expr {$x + 1.2}] 6.0 [expr {$x + 1.85}] 8.0
}

# Join the gates of Mz, Mzb and Mcas (node B) above and below the fingers
rect m1 102.27 27.705 125.035 27.935
rect m1 102.27 15.065 125.035 15.295

# Join the mirror gates (d1) above and below
rect m1 118.335 12.16 125.435 12.39
rect m1 118.335 1.61 125.435 1.84

# Close the diodes Mzb and xmn1
rect m1 119.345 15.2 119.575 15.6
rect m1 124.195 11.9 124.425 12.3

# Strap the sources on met2 (vout, rep and vss)
rect m2 101.9 25.5 120.66 27.0
rect m2 123.16 25.5 125.46 27.0
rect m2 117.96 2.1 125.86 3.6
set vout_strips {118.57 120.35}
for {set k 0} {$k < 16} {incr k 2} {
    lappend vout_strips [expr {102.105 + 0.89 * $k}]
}
foreach x [concat $vout_strips 123.42 125.2] {
    rect via1 [expr {$x - 0.13}] 25.7 [expr {$x + 0.13}] 26.8
}
foreach x {118.17 120.75 123.02 125.6} {
    rect via1 [expr {$x - 0.13}] 2.3 [expr {$x + 0.13}] 3.4
}

# Strap Mz's drains (X) on met2, and take them up to the bottom plates
rect m2 99.0 16.0 115.66 17.5
for {set k 1} {$k < 16} {incr k 2} {
    set x [expr {102.105 + 0.89 * $k}]
    rect via1 [expr {$x - 0.13}] 16.2 [expr {$x + 0.13}] 17.3
}
rect m3 98.0 16.0 101.0 17.5
rect via2 99.4 16.35 100.4 17.15

# Take Mzb's drain down to xmn2 (node B), and Mcas's down to xmn1 (d1)
foreach x {119.46 124.31} {
    rect m2 [expr {$x - 0.2}] 9.4 [expr {$x + 0.2}] 17.5
    rect via1 [expr {$x - 0.13}] 16.2 [expr {$x + 0.13}] 17.3
    rect via1 [expr {$x - 0.13}] 9.6 [expr {$x + 0.13}] 10.7
}

# Label the ports
pin vss m2 1 118.01 2.4 119.06 3.3
pin gate m4 2 2.0 93.9 12.0 94.6
pin vout m2 3 102.5 25.8 104.0 26.7
pin rep m2 4 123.56 25.8 125.06 26.7
pin x m2 5 102.8 16.3 104.3 17.2
pin b m2 6 119.26 12.0 119.66 13.0

# Write the GDS
puts "swaldo_comp: writing build/gds/swaldo_comp.gds"
gds write build/gds/swaldo_comp.gds
quit -noprompt
