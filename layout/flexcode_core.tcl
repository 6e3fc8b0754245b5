# FlexCode analog core, drawn by Magic with the kit's magicrc into build/layout/flexcode_core.gds

# The switching core sits at the origin with its pairs facing up. The current core sits above it,
# its half buses facing the pairs, and the trim channel runs between the two. The loads sit at the
# left end of outp and outn. Trim bits, iref, outp, outn and the supplies leave on the left edge,
# the selects and clk on the bottom edge, which faces the coder.
set halves {1a 1b 2a 2b 3a 3b 4a 4b 5a 5b 6a 6b 7a 7b 8a 8b}
set array_x 12.0
set array_y 130.0
set edge_left -76.0
set edge_bottom -16.5
set band_bottom 52.0
set slot 24.5

# Each drop lands on the bus named here; the a and b buses of a stage reach their pairs alike.
set bus_of {1a 1a 1b 1b 2a 2a 2b 2b 3a 3a 3b 3b 4a 4a 4b 4b 5a 5a 5b 5b 6a 6a 6b 6b 7a 7a 7b 7b 8a 8a 8b 8b}

# DC current limits of the kit's tech LEF (90 C), derated to 105 C by Black's law with n = 2 and
# Ea = 0.9 eV
set derate [expr {exp(0.9 / (2 * 8.617e-5) * (1 / 378.15 - 1 / 363.15))}]
set metal3_limit [expr {6.8 * $derate}]
set via_limit [expr {0.48 * $derate}]

proc rect {layer x0 y0 x1 y1} {
    box [format %.3fum [expr {min($x0, $x1)}]] [format %.3fum [expr {min($y0, $y1)}]] \
        [format %.3fum [expr {max($x0, $x1)}]] [format %.3fum [expr {max($y0, $y1)}]]
    paint $layer
}

proc tag {text layer x y} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $text c $layer
}

proc place {cell x y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent [format %.3fum $x] [format %.3fum $y]
}

# half current in mA (a stage 1 half is 64 units of 15.6 uA)
proc half_ma {half} { expr {1.0 / (1 << ([string index $half 0] - 1))} }

# the drawn cores, the kit's buffer and tap cells, and the loads from the kit's generator
gds read build/layout/source_array.gds
gds read build/layout/switch_core.gds
addpath $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag
cellname create loads_holder
load loads_holder
box 0 0 0 0
catch {magic::gencell sky130::sky130_fd_pr__res_high_po_5p73 loads w 5.73 l 2.24 guard 0 nx 10}
set load_cell ""
foreach cell [cellname list allcells] {
    if {[string match sky130_fd_pr__res_high_po_5p73_* $cell]} { set load_cell $cell }
}
if {$load_cell eq ""} { error "the kit's generator made no res_high_po cell" }

cellname create flexcode_core
load flexcode_core
place switch_core 0 0
place source_array $array_x $array_y

# half buses
# Every drop is one straight metal4 line from the top bus down to its pair, with its via on its own
# bus, so all sixteen drops have the same length. Buses whose pairs lie beyond the array's edge run
# on straight, and both buses of a stage run to the farther pair of the two.
set bus_left [expr {$array_x - 40.5}]
set bus_right [expr {$array_x + 170.1}]
set drop_top [expr {$array_y - 1.0}]
set drop_bottom 50.8
set ends [dict create]
foreach half $halves {
    set index [lsearch $halves $half]
    set centre [expr {$slot / 2.0 + $slot * $index}]
    set cuts [expr {max(2, int(ceil(2.0 * [half_ma $half] / $via_limit)))}]
    set width [expr {0.4 * $cuts + 0.2}]
    dict set drops $half [list $centre $width]
    set stage [string index $half 0]
    set reach [expr {$centre + $width / 2.0 + 0.3}]
    if {![dict exists $ends $stage] || [dict get $ends $stage] < $reach} { dict set ends $stage $reach }
}
set lengths [dict create]
foreach half $halves {
    lassign [dict get $drops $half] centre width
    set bus [lsearch $halves [dict get $bus_of $half]]
    set bus_top [expr {$array_y - 1.0 - 1.2 * $bus}]
    set bus_bottom [expr {$bus_top - 0.8}]
    set end [expr {max($bus_right, [dict get $ends [string index $half 0]])}]
    if {$end > $bus_right} { rect m3 [expr {$bus_right - 0.5}] $bus_bottom $end $bus_top }
    if {[half_ma $half] > $metal3_limit * 0.8} { error "bus $half is too narrow for [half_ma $half] mA" }

    set left [expr {$centre - $width / 2.0}]
    set right [expr {$centre + $width / 2.0}]
    rect m4 $left $drop_bottom $right $drop_top
    rect via3 [expr {$left + 0.1}] [expr {$bus_bottom + 0.22}] [expr {$right - 0.1}] [expr {$bus_bottom + 0.58}]

    # landing on the pair's rail: metal2 pad, via2, metal3 pad, via3
    rect m2 $left 49.58 $right 50.8
    rect via2 [expr {$left + 0.1}] 50.2 [expr {$right - 0.1}] 50.5
    rect m3 $left 50.1 $right 51.6
    rect via3 [expr {$left + 0.1}] 50.95 [expr {$right - 0.1}] 51.35
    dict set lengths $half [expr {$end - $bus_left + $drop_top - $drop_bottom}]
}
foreach {a b} $halves {
    if {abs([dict get $lengths $a] - [dict get $lengths $b]) > 0.001} {
        error "buses $a and $b differ in length: [dict get $lengths $a] and [dict get $lengths $b] um"
    }
}

# trim channel
# Each wire leaves its pin on the array's bottom edge on metal2 and runs left on its own metal3
# track to the core's left edge. The array's own avdd takes the lowest, wider track.
set pin_y [expr {$array_y - 51.5}]
set wires {}
set dac_left [dict create 1a 4.4 2a 34.9 2b 65.4 1b 95.9 3a -37.3 3b 136.4]
dict for {half left} $dac_left {
    foreach bit {0 1 2 3 4} offset {0 4.1 8.37 12.47 18.37} {
        lappend wires [list trim_$half$bit [expr {$array_x + $left + $offset + 0.05}]]
    }
}
lappend wires [list iref [expr {$array_x - 1.2}]]
set wires [lsort -real -index 1 $wires]
set track 0
foreach wire $wires {
    lassign $wire net x
    set y [expr {$pin_y - 0.9 - 0.8 * $track}]
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.2}] [expr {$x + 0.14}] [expr {$pin_y + 0.6}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m3 $edge_left [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    tag $net metal3 [expr {$edge_left + 0.3}] $y
    incr track
}
set avdd_track [list [expr {$pin_y - 1.0 - 0.8 * $track - 0.35}] [expr {$pin_y - 1.0 - 0.8 * $track + 0.35}]]
if {[lindex $avdd_track 0] < 52.2} { error "the trim channel runs into the landings" }
set x [expr {$array_x - 39.0}]
rect m2 [expr {$x - 0.3}] [lindex $avdd_track 0] [expr {$x + 0.3}] [expr {$pin_y + 0.6}]
rect via2 [expr {$x - 0.25}] [expr {[lindex $avdd_track 0] + 0.1}] [expr {$x + 0.25}] [expr {[lindex $avdd_track 1] - 0.1}]
rect m3 $edge_left [lindex $avdd_track 0] [expr {$x + 0.3}] [lindex $avdd_track 1]

# loads
# Ten resistors in a row: a dummy, then p n n p p n n p, then a dummy, so both sides share one
# centroid. Every top head goes to the avdd strap, each working bottom head to its own output strap,
# and a dummy's bottom head back to its top head.
set load_x -36.0
set load_y 45.0
set load_pitch 6.21
set pattern {d p n n p p n n p d}
set strap_y {p {39.93 40.93} n {38.43 39.43}}
place $load_cell $load_x $load_y
set avdd_strap [list [expr {$load_y + 1.0}] [expr {$load_y + 3.2}]]
rect m3 $edge_left [lindex $avdd_strap 0] [expr {$load_x + 31.0}] [lindex $avdd_strap 1]
foreach side $pattern index {0 1 2 3 4 5 6 7 8 9} {
    set x [expr {$load_x + ($index - 4.5) * $load_pitch}]
    rect m2 [expr {$x - 2.7}] [expr {$load_y + 1.15}] [expr {$x + 2.7}] [expr {$load_y + 3.1}]
    rect via1 [expr {$x - 2.6}] [expr {$load_y + 1.2}] [expr {$x + 2.6}] [expr {$load_y + 1.9}]
    rect via2 [expr {$x - 2.6}] [expr {$load_y + 2.3}] [expr {$x + 2.6}] [expr {$load_y + 3.0}]
    rect m2 [expr {$x - 2.7}] [expr {$load_y - 3.1}] [expr {$x + 2.7}] [expr {$load_y - 1.15}]
    rect via1 [expr {$x - 2.6}] [expr {$load_y - 2.6}] [expr {$x + 2.6}] [expr {$load_y - 1.2}]
    if {$side eq "d"} {
        rect m2 [expr {$x - 1.0}] [expr {$load_y - 3.0}] [expr {$x + 1.0}] [expr {$load_y + 3.0}]
        continue
    }
    lassign [dict get $strap_y $side] y0 y1
    rect m2 [expr {$x - 1.0}] 38.43 [expr {$x + 1.0}] [expr {$load_y - 1.5}]
    rect via2 [expr {$x - 0.8}] [expr {$y0 + 0.2}] [expr {$x + 0.8}] [expr {$y1 - 0.2}]
}

# outp and outn
# At full scale one bus carries about 4 mA from the loads to the stage 1 pairs, past the derated
# limit of 1 um of metal3, so metal4 runs over both buses up to the end of the first slot. Beyond
# it at most 3 mA is left.
set overlay_left [expr {$load_x - 31.0}]
set overlay_right $slot
if {4.0 / 2.0 > $metal3_limit || 3.0 > $metal3_limit} { error "outp and outn are too narrow for their current" }
foreach net {p n} {
    lassign [dict get $strap_y $net] y0 y1
    rect m3 $edge_left $y0 0.5 $y1
    rect m4 $overlay_left $y0 $overlay_right $y1
    for {set x [expr {$overlay_left + 0.5}]} {$x + 0.32 < $overlay_right} {set x [expr {$x + 4.0}]} {
        rect via3 $x [expr {($y0 + $y1) / 2.0 - 0.16}] [expr {$x + 0.32}] [expr {($y0 + $y1) / 2.0 + 0.16}]
    }
    tag out$net metal3 [expr {$edge_left + 0.3}] [expr {($y0 + $y1) / 2.0}]
}

# supplies
# avdd: the loads' strap, joined to the array's avdd track at the left edge. vss: a metal5 band
# over the trim channel that feeds the array's plate along its bottom edge, and a metal3 strap
# across the switching core's straps, joined at the left edge. dvdd: a metal3 strap across the
# switching core's straps.
rect m4 [expr {$edge_left + 4.0}] [lindex $avdd_strap 0] [expr {$edge_left + 5.0}] [lindex $avdd_track 1]
rect via3 [expr {$edge_left + 4.1}] [expr {[lindex $avdd_strap 0] + 0.3}] [expr {$edge_left + 4.9}] [expr {[lindex $avdd_strap 1] - 0.3}]
rect via3 [expr {$edge_left + 4.1}] [expr {[lindex $avdd_track 0] + 0.15}] [expr {$edge_left + 4.9}] [expr {[lindex $avdd_track 1] - 0.15}]
tag avdd metal3 [expr {$edge_left + 0.3}] [expr {([lindex $avdd_strap 0] + [lindex $avdd_strap 1]) / 2.0}]

set band_top [expr {$array_y - 51.1 + 1.0}]
rect m5 $edge_left $band_bottom [expr {$array_x + 138.5}] $band_top
tag vss metal5 [expr {$edge_left + 0.8}] [expr {($band_top + $band_bottom) / 2.0}]
rect m3 $edge_left 2.5 394.0 4.5
rect m4 [expr {$edge_left + 0.5}] 2.5 [expr {$edge_left + 2.5}] 55.5
rect via3 [expr {$edge_left + 0.6}] 2.7 [expr {$edge_left + 2.4}] 4.3
rect via4 [expr {$edge_left + 0.6}] 53.4 [expr {$edge_left + 2.4}] 55.2
rect m3 $edge_left 5.5 395.5 7.5
tag dvdd metal3 [expr {$edge_left + 0.3}] 6.5
foreach {x0 x1 y0 y1} {-2.0 -1.0 2.5 4.5 393.0 394.0 2.5 4.5 -3.5 -2.5 5.5 7.5 394.5 395.5 5.5 7.5} {
    rect via2 [expr {$x0 + 0.2}] [expr {$y0 + 0.3}] [expr {$x1 - 0.2}] [expr {$y1 - 0.3}]
}

# select buffers
# One kit buf_2 in front of each driver, its X pin straight under the driver's d pin, with a tap
# cell on its left. The row's rails run across the switching core's straps.
set row_y -13.0
rect m1 -3.5 [expr {$row_y - 0.24}] 395.5 [expr {$row_y + 0.24}]
rect m1 -3.5 [expr {$row_y + 2.48}] 395.5 [expr {$row_y + 2.96}]
foreach {net x0 x1 y} [list vss -2.0 -1.0 $row_y vss 393.0 394.0 $row_y \
                           dvdd -3.5 -2.5 [expr {$row_y + 2.72}] dvdd 394.5 395.5 [expr {$row_y + 2.72}]] {
    rect m2 $x0 [expr {$y - 0.24}] $x1 -7.5
    rect via1 [expr {$x0 + 0.1}] [expr {$y - 0.2}] [expr {$x1 - 0.1}] [expr {$y + 0.2}]
}
set d_x {1a 14.25 1b 34.75 2a 63.25 2b 83.75 3a 112.25 3b 132.75 4a 161.25 4b 181.75
         5a 210.25 5b 230.75 6a 259.25 6b 279.75 7a 308.25 7b 328.75 8a 357.25 8b 377.75}
foreach half $halves {
    set x [expr {[dict get $d_x $half] - 1.23}]
    place sky130_fd_sc_hd__buf_2 $x $row_y
    place sky130_fd_sc_hd__tapvpwrvgnd_1 [expr {$x - 0.46}] $row_y
    foreach {pin px py} {A 0.175 1.085 X 1.145 1.105} {
        set cx [expr {$x + $px}]
        set cy [expr {$row_y + $py}]
        rect mcon $cx $cy [expr {$cx + 0.17}] [expr {$cy + 0.17}]
        rect m1 [expr {$cx - 0.075}] [expr {$cy - 0.085}] [expr {$cx + 0.245}] [expr {$cy + 0.255}]
        rect via1 [expr {$cx - 0.045}] [expr {$cy - 0.045}] [expr {$cx + 0.215}] [expr {$cy + 0.215}]
        set sx [expr {$cx + 0.085}]
        if {$pin eq "A"} {
            rect m2 [expr {$sx - 0.14}] $edge_bottom [expr {$sx + 0.14}] [expr {$cy + 0.255}]
            set stage [string index $half 0]
            tag sel_[string index $half 1]$stage metal2 $sx [expr {$edge_bottom + 0.2}]
        } else {
            rect m2 [expr {$sx - 0.14}] [expr {$cy - 0.085}] [expr {$sx + 0.14}] -8.9
        }
    }
}

# clk straight down from the switching core's pin
rect m2 187.585 $edge_bottom 187.865 -8.9
tag clk metal2 187.725 [expr {$edge_bottom + 0.2}]

select top cell
file mkdir build/layout
gds write build/layout/flexcode_core.gds
puts [format "flexcode_core: bus and drop length %.2f um, derate %.3f" [dict get $lengths 1a] $derate]
quit -noprompt
