# swaldo error amplifier

load swaldo_ota
drc off

# Paint one rectangle with its corners in um
proc rect {layer x1 y1 x2 y2} {
    box [format %.3f $x1]um [format %.3f $y1]um [format %.3f $x2]um [format %.3f $y2]um
    paint $layer
}

# Place a generator with its centre at x y
# A generator puts the lower left corner of its boundary at the box. With gate
# contacts on both sides the boundary is centred on the device, so the new
# instance is moved by half its size.
proc place {device name x y args} {
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move e [format %.3f [expr {$x - ($x1 + $x2) * 0.0025}]]um
    move n [format %.3f [expr {$y - ($y1 + $y2) * 0.0025}]]um
    select clear
}

# Return the centre of diffusion contact k in a row of nf fingers
proc contact {x l nf k} {
    expr {$x + ($k - $nf / 2.0) * ($l + 0.29)}
}

# Return the centre of finger k
proc finger {x l nf k} {
    expr {$x + ($k + 0.5 - $nf / 2.0) * ($l + 0.29)}
}

# Join a contact strip to the met2 track centred at y
# Tracks are kept narrow because they cross the gates of the fingers below.
proc strap {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.3}] [expr {$x + 0.13}] [expr {$y + 0.3}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.24}] [expr {$x + 0.13}] [expr {$y + 0.24}]
}

# Run a met2 track centred at y over the contacts at xs, with a via on each
proc track {xs y} {
    set sorted [lsort -real $xs]
    rect m2 [expr {[lindex $sorted 0] - 0.3}] [expr {$y - 0.3}] [expr {[lindex $sorted end] + 0.3}] [expr {$y + 0.3}]
    foreach x $xs {
        strap $x $y
    }
}

# Drop a met3 strap onto the met2 track centred at y
proc drop {x y} {
    rect via2 [expr {$x - 0.25}] [expr {$y - 0.2}] [expr {$x + 0.25}] [expr {$y + 0.2}]
}

# Paint one side of a tap ring, centred on its contacts
# The contacts stop 0.3 um short of each end, clear of the crossing side's.
proc tap {kind x1 y1 x2 y2} {
    if {$kind eq "p"} {
        set layers {psd li m1}
        set cuts {psc mcon}
    } else {
        set layers {nsd li m1}
        set cuts {nsc mcon}
    }
    if {$x2 - $x1 > $y2 - $y1} {
        lassign {0.3 -0.085} inset_x inset_y
    } else {
        lassign {-0.085 0.3} inset_x inset_y
    }
    foreach layer $layers {
        rect $layer [expr {$x1 - 0.205}] [expr {$y1 - 0.205}] [expr {$x2 + 0.205}] [expr {$y2 + 0.205}]
    }
    foreach layer $cuts {
        rect $layer [expr {$x1 + $inset_x}] [expr {$y1 + $inset_y}] [expr {$x2 - $inset_x}] [expr {$y2 - $inset_y}]
    }
}

# Label a port on a piece of top-cell metal
proc pin {name layer index x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# Stack the mirror above the pair's two rows, with the tail and its reference below
set row1 13.5
set row2 0.0
set tail_row -9.0
set mirror_row 33.5
set mirror_l 3
set ring_x 23.0
set well_x [expr {13 * ($mirror_l + 0.29) + 1.08}]

# Place the input pair, ABBA over BAAB, with a dummy at each row end
# Each dummy has its gate and both sides on vss, so that LVS drops it as shorted.
place sky130_fd_pr__nfet_01v8 pair_top 0 $row1 w 10 l 4 nf 8 guard 0
place sky130_fd_pr__nfet_01v8 pair_bottom 0 $row2 w 10 l 4 nf 8 guard 0
set dummy_x 19.895
foreach {name x y} [list dummy_top_left -$dummy_x $row1 dummy_top_right $dummy_x $row1 \
                         dummy_bottom_left -$dummy_x $row2 dummy_bottom_right $dummy_x $row2] {
    place sky130_fd_pr__nfet_01v8 $name $x $y w 10 l 4 nf 1 guard 0
}

# Place the mirror, 12 fingers of 20 um each and one vin dummy finger at each end
place sky130_fd_pr__pfet_01v8_lvt mirror 0 $mirror_row w 20 l $mirror_l nf 26 guard 0

# Place the tail, its reference unit and a dummy at each end in one row
# The dummy beside the reference shares its drain, so it has all three terminals on ib
# instead of vss, which LVS drops in the same way.
place sky130_fd_pr__nfet_01v8 tail 0 $tail_row w 2 l 1 nf 27 guard 0
puts "swaldo_ota: placed [llength [cellname list childinst swaldo_ota]] instances"

# Ring the pair and the tail with vss taps, with a bar between them
set ring_top [expr {$row1 + 6.3}]
set ring_middle [expr {$row2 - 6.3}]
set ring_bottom [expr {$tail_row - 2.3}]
tap p -$ring_x $ring_top $ring_x $ring_top
tap p -$ring_x $ring_middle $ring_x $ring_middle
tap p -$ring_x $ring_bottom $ring_x $ring_bottom
tap p -$ring_x $ring_bottom -$ring_x $ring_top
tap p $ring_x $ring_bottom $ring_x $ring_top

# Draw the mirror's n-well and its vin tap ring
set well_top [expr {$mirror_row + 11.3}]
set well_bottom [expr {$mirror_row - 11.7}]
rect nwell [expr {-$well_x - 0.6}] [expr {$well_bottom - 0.6}] [expr {$well_x + 0.6}] [expr {$well_top + 0.6}]
tap n -$well_x $well_top $well_x $well_top
tap n -$well_x $well_bottom $well_x $well_bottom
tap n -$well_x $well_bottom -$well_x $well_top
tap n $well_x $well_bottom $well_x $well_top

# Wire the top pair row with xm1 (diode) outside, xm2 (out) inside and the tail track below
set c {}
for {set k 0} {$k <= 8} {incr k} {
    lappend c [contact 0 4 8 $k]
}
track [list [lindex $c 1] [lindex $c 7]] [expr {$row1 + 3.2}]
track [list [lindex $c 3] [lindex $c 5]] $row1
track [list [lindex $c 0] [lindex $c 2] [lindex $c 4] [lindex $c 6] [lindex $c 8]] [expr {$row1 - 3.2}]

# Wire the bottom row as the top one turned by 180 degrees, xm2 outside
track [list [lindex $c 1] [lindex $c 7]] [expr {$row2 - 3.2}]
track [list [lindex $c 3] [lindex $c 5]] $row2
track [list [lindex $c 0] [lindex $c 2] [lindex $c 4] [lindex $c 6] [lindex $c 8]] [expr {$row2 + 3.2}]

# Tie each pair dummy, gate and both sides, to the ring on the row's outer side
foreach {y side} [list $row1 1 $row2 -1] {
    foreach sign {-1 1} {
        set outer [expr {$sign * ($dummy_x + 2.145)}]
        set inner [expr {$sign * ($dummy_x - 2.145)}]
        rect m1 [expr {$sign * $ring_x}] [expr {$y - 4.5}] [expr {$outer - $sign * 0.115}] [expr {$y + 4.5}]
        rect m1 [expr {$outer + $sign * 0.115}] [expr {$y + $side * 4.9}] [expr {$inner - $sign * 0.115}] [expr {$y + $side * 5.55}]
    }
}

# Join the pair's gate contacts facing the channel between the rows
set f {}
for {set k 0} {$k < 8} {incr k} {
    lappend f [finger 0 4 8 $k]
}
foreach y [list [expr {$row1 - 5.55}] [expr {$row2 + 5.16}]] {
    rect m1 [expr {[lindex $f 0] - 1.98}] $y [expr {[lindex $f 1] + 1.98}] [expr {$y + 0.39}]
    rect m1 [expr {[lindex $f 2] - 1.98}] $y [expr {[lindex $f 5] + 1.98}] [expr {$y + 0.39}]
    rect m1 [expr {[lindex $f 6] - 1.98}] $y [expr {[lindex $f 7] + 1.98}] [expr {$y + 0.39}]
}

# Run inn on met1 through the channel to the top row's middle and the bottom row's ends
set inn_y 6.25
set inp_y 7.0
set channel_x [expr {[lindex $c 7] + 0.2}]
rect m1 -$channel_x $inn_y $channel_x [expr {$inn_y + 0.4}]
foreach x [list [lindex $f 2] [lindex $f 5]] {
    rect m1 [expr {$x - 0.2}] [expr {$inn_y + 0.4}] [expr {$x + 0.2}] [expr {$row1 - 5.55}]
}
foreach x [list [lindex $c 1] [lindex $c 7]] {
    rect m1 [expr {$x - 0.2}] [expr {$row2 + 5.55}] [expr {$x + 0.2}] $inn_y
}

# Run inp on met2 above it to the top row's ends and the bottom row's middle
rect m2 -$channel_x $inp_y $channel_x [expr {$inp_y + 0.4}]
foreach x [list [lindex $c 1] [lindex $c 7]] {
    rect m2 [expr {$x - 0.2}] [expr {$inp_y + 0.4}] [expr {$x + 0.2}] [expr {$row1 - 5.16}]
    rect via1 [expr {$x - 0.13}] [expr {$row1 - 5.485}] [expr {$x + 0.13}] [expr {$row1 - 5.225}]
}
foreach x [list [lindex $c 3] [lindex $c 5]] {
    rect m2 [expr {$x - 0.2}] [expr {$row2 + 5.16}] [expr {$x + 0.2}] $inp_y
    rect via1 [expr {$x - 0.13}] [expr {$row2 + 5.225}] [expr {$x + 0.13}] [expr {$row2 + 5.485}]
}

# Wire the mirror with vin on top, out in the middle and diode below, drains in ABBA order
set c {}
for {set k 0} {$k <= 26} {incr k} {
    lappend c [contact 0 $mirror_l 26 $k]
}
set vin_contacts [list -$well_x $well_x]
for {set k 1} {$k <= 25} {incr k 2} {
    lappend vin_contacts [lindex $c $k]
}
track $vin_contacts [expr {$mirror_row + 5.2}]
track [lmap k {4 6 12 14 20 22} {lindex $c $k}] $mirror_row
track [lmap k {2 8 10 16 18 24} {lindex $c $k}] [expr {$mirror_row - 5.2}]

# Join the mirror's gates below the fingers and take them up to the diode track
set f {}
for {set k 0} {$k < 26} {incr k} {
    lappend f [finger 0 $mirror_l 26 $k]
}
set bar_y [expr {$mirror_row - 10.6}]
rect m1 [expr {[lindex $f 1] - $mirror_l / 2.0 + 0.02}] $bar_y [expr {[lindex $f 24] + $mirror_l / 2.0 - 0.02}] [expr {$mirror_row - 10.205}]
foreach x [list [lindex $f 6] [lindex $f 19]] {
    rect m2 [expr {$x - 0.2}] $bar_y [expr {$x + 0.2}] [expr {$mirror_row - 5.2}]
    rect via1 [expr {$x - 0.13}] [expr {$bar_y + 0.065}] [expr {$x + 0.13}] [expr {$bar_y + 0.325}]
}

# Tie the mirror's end contacts to the ring, and each dummy gate to its end contact
foreach sign {-1 1} k {0 26} finger {0 25} {
    set x [lindex $c $k]
    rect m1 [expr {$sign * $well_x}] [expr {$mirror_row - 9.5}] [expr {$x - $sign * 0.115}] [expr {$mirror_row + 9.5}]
    rect m1 [expr {$x - 0.115}] [expr {$mirror_row + 9.9}] [expr {$x + 0.115}] [expr {$mirror_row + 10.435}]
    rect m1 [expr {$x - $sign * 0.115}] [expr {$mirror_row + 9.9}] [expr {[lindex $f $finger] + $sign * 0.5}] [expr {$mirror_row + 10.435}]
}

# Wire the tail row with vss below and tail above, and join ib to the gates at the right end
set c {}
for {set k 0} {$k <= 27} {incr k} {
    lappend c [contact 0 1 27 $k]
}
set f {}
for {set k 0} {$k < 27} {incr k} {
    lappend f [finger 0 1 27 $k]
}
set vss_contacts [list -$ring_x $ring_x]
set tail_contacts {}
for {set k 1} {$k <= 25} {incr k} {
    if {$k % 2} {
        lappend vss_contacts [lindex $c $k]
    } else {
        lappend tail_contacts [lindex $c $k]
    }
}
track $vss_contacts [expr {$tail_row - 0.5}]
track $tail_contacts [expr {$tail_row + 0.5}]
set ib_x1 [expr {[lindex $f 1] - 0.48}]
set ib_x2 [expr {[lindex $c 27] + 0.115}]
rect m1 $ib_x1 [expr {$tail_row + 1.16}] $ib_x2 [expr {$tail_row + 1.55}]
foreach k {26 27} {
    set x [lindex $c $k]
    rect m1 [expr {$x - 0.115}] [expr {$tail_row + 0.9}] [expr {$x + 0.115}] [expr {$tail_row + 1.3}]
}
set x [lindex $c 0]
rect m1 -$ring_x [expr {$tail_row - 0.9}] [expr {$x + 0.115}] [expr {$tail_row + 0.9}]
rect m1 [expr {$x - 0.115}] [expr {$tail_row + 0.9}] [expr {[lindex $f 0] - 0.2}] [expr {$tail_row + 1.39}]

# Take diode, out and tail between the rows on met3
set diode_x -2.145
set out_x 2.145
rect m3 [expr {$diode_x - 0.4}] [expr {$row2 - 0.3}] [expr {$diode_x + 0.4}] [expr {$mirror_row - 4.9}]
drop $diode_x $row2
drop $diode_x [expr {$row1 + 3.2}]
drop $diode_x [expr {$mirror_row - 5.2}]
rect m3 [expr {$out_x - 0.4}] [expr {$row2 - 3.5}] [expr {$out_x + 0.4}] [expr {$mirror_row + 0.3}]
drop $out_x [expr {$row2 - 3.2}]
drop $out_x $row1
drop $out_x $mirror_row
rect m3 -0.4 [expr {$tail_row + 0.2}] 0.4 [expr {$row1 - 2.9}]
drop 0 [expr {$tail_row + 0.5}]
drop 0 [expr {$row2 + 3.2}]
drop 0 [expr {$row1 - 3.2}]

# Label the ports
pin vin m1 1 -1 [expr {$well_top - 0.205}] 1 [expr {$well_top + 0.205}]
pin vss m1 2 -1 [expr {$ring_bottom - 0.205}] 1 [expr {$ring_bottom + 0.205}]
pin ib m1 3 [expr {$ib_x2 - 1}] [expr {$tail_row + 1.16}] $ib_x2 [expr {$tail_row + 1.55}]
pin inp m2 4 -1 $inp_y 1 [expr {$inp_y + 0.4}]
pin inn m1 5 -1 $inn_y 1 [expr {$inn_y + 0.4}]
pin out m3 6 [expr {$out_x - 0.4}] [expr {$mirror_row - 3}] [expr {$out_x + 0.4}] [expr {$mirror_row - 2}]
pin diode m3 7 [expr {$diode_x - 0.4}] [expr {$mirror_row - 8}] [expr {$diode_x + 0.4}] [expr {$mirror_row - 7}]
pin tail m3 8 -0.4 [expr {$tail_row + 3}] 0.4 [expr {$tail_row + 4}]

# Write the GDS
select top cell
lassign [box size] width height
puts "swaldo_ota: [expr {$width * 0.005}] x [expr {$height * 0.005}] um"
gds write build/gds/swaldo_ota.gds
quit -noprompt
