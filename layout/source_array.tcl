# FlexCode source array, drawn by Magic with the kit's magicrc into build/layout/source_array.gds

# Placement of the 16 x 16 inner grid, top row first. A "--" slot holds a dummy, and 8a and 8b are
# the half-size cells. Each half of two units or more is built from point-symmetric pairs, every b
# half is the mirror image of its a half about the vertical centre line, and the a units take the
# even squares of a checkerboard, so 1a and 1b interleave. The stages are spread so that each one's
# mean squared distance from the centre is close to the whole array's.
set placement {
    -- 2a 1b 2a 1b 1a 1b -- -- 1a 1b 1a 2b 1a 2b --
    1a 2b 1a 2b 2a 1b 1a 3b 3a 1b 1a 2b 2a 1b 2a 1b
    1b 4a 4b 1a 2b 3a 1b 1a 1b 1a 3b 2a 1b 4a 4b 1a
    3a 3b 5a 3b 1a 5b 1a 4b 4a 1b 5a 1b 3a 5b 3a 3b
    1b 1a 2b 3a 6b 1a 1b 2a 2b 1a 1b 6a 3b 2a 1b 1a
    1a 1b 1a 1b 1a 2b 2a 1b 1a 2b 2a 1b 1a 1b 1a 1b
    1b 2a 1b 1a 1b 4a 1b 2a 2b 1a 4b 1a 1b 1a 2b 1a
    -- 2b 2a 1b 2a 1b 3a 8b 8a 3b 1a 2b 1a 2b 2a --
    -- 2a 2b 1a 2b 1a 3b 7a 7b 3a 1b 2a 1b 2a 2b --
    1a 2b 1a 1b 1a 4b 1a 2b 2a 1b 4a 1b 1a 1b 2a 1b
    1b 1a 1b 1a 1b 2a 2b 1a 1b 2a 2b 1a 1b 1a 1b 1a
    1a 1b 2a 3b 6a 1b 1a 2b 2a 1b 1a 6b 3a 2b 1a 1b
    3b 3a 5b 3a 1b 5a 1b 4a 4b 1a 5b 1a 3b 5a 3b 3a
    1a 4b 4a 1b 2a 3b 1a 1b 1a 1b 3a 2b 1a 4b 4a 1b
    1b 2a 1b 2a 2b 1a 1b 3a 3b 1a 1b 2a 2b 1a 2b 1a
    -- 2b 1a 2b 1a 1b 1a -- -- 1b 1a 1b 2a 1b 2a --
}

set halves {1a 1b 2a 2b 3a 3b 4a 4b 5a 5b 6a 6b 7a 7b 8a 8b}
set units {1a 62 1b 62 2a 30 2b 30 3a 14 3b 14 4a 8 4b 8 5a 4 5b 4 6a 2 6b 2 7a 1 7b 1 8a 1 8b 1}

# cell pitch, diffusion edge and track pitch (um)
set pitch_x 7.2
set pitch_y 4.4
set diff_x 1.2
set track_first 0.31
set track_pitch 0.44
set grid 18
set width [expr {$grid * $pitch_x}]

proc rect {layer x0 y0 x1 y1} {
    box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    paint $layer
}

proc partner {half} {
    string map {a b b a} $half
}

# placement table checks
set inner [dict create]
set y 15
foreach line [split [string trim $placement] "\n"] {
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] != 16} { error "placement row [expr {16 - $y}] has [llength $words] slots" }
    for {set x 0} {$x < 16} {incr x} { dict set inner $x $y [lindex $words $x] }
    incr y -1
}
foreach half $halves {
    set found 0
    for {set x 0} {$x < 16} {incr x} {
        for {set y 0} {$y < 16} {incr y} {
            if {[dict get $inner $x $y] ne $half} continue
            incr found
            if {[dict get $inner [expr {15 - $x}] $y] ne [partner $half]} { error "$half at ($x,$y) has no mirror image" }
            if {[dict get $units $half] > 1 && [dict get $inner [expr {15 - $x}] [expr {15 - $y}]] ne $half} {
                error "$half at ($x,$y) has no point-symmetric partner"
            }
        }
    }
    if {$found != [dict get $units $half]} { error "$half has $found units, not [dict get $units $half]" }
}

# unit, half-size and dummy cells
# A dummy ties its gates, middle node and drain to the tap with local interconnect.
proc draw_cell {name source_width cascode_width dummy} {
    global pitch_x pitch_y diff_x
    cellname create $name
    load $name
    set x $diff_x
    set shift [expr {($source_width - $cascode_width) / 2.0}]
    set cascode_left [expr {$x + $shift}]
    set cascode_right [expr {$x + $shift + $cascode_width}]
    set source_right [expr {$x + $source_width}]

    # tap row under the vss strap
    rect psd 0 0.15 $pitch_x 0.57
    rect li 0 0.195 $pitch_x 0.525
    rect psc 0.3 0.275 [expr {$pitch_x - 0.3}] 0.445
    rect mcon 0.3 0.275 [expr {$pitch_x - 0.3}] 0.445
    rect m1 0 0.15 $pitch_x 0.57

    # source (L 1) and cascode (L 0.5) on one diffusion
    rect ndiff $x 0.87 $source_right 2.70
    rect ndiff $cascode_left 2.70 $cascode_right 3.78
    rect poly [expr {$x - 0.53}] 1.20 [expr {$source_right + 0.13}] 2.20
    rect poly [expr {$x - 0.53}] 2.95 [expr {$cascode_right + 0.13}] 3.45

    # source, middle and drain contacts
    rect ndc [expr {$x + 0.06}] 0.93 [expr {$source_right - 0.06}] 1.10
    rect li [expr {$x - 0.02}] 0.93 [expr {$source_right + 0.02}] 1.10
    rect li [expr {$x + 0.3}] 0.195 [expr {$source_right - 0.3}] 1.10
    rect ndc [expr {$x + 0.06}] 2.30 [expr {$source_right - 0.06}] 2.47
    rect li [expr {$x - 0.02}] 2.30 [expr {$source_right + 0.02}] 2.47
    rect ndc [expr {$cascode_left + 0.06}] 3.55 [expr {$cascode_right - 0.06}] 3.72
    rect li [expr {$cascode_left - 0.02}] 3.55 [expr {$cascode_right + 0.02}] 3.72
    rect li [expr {$cascode_left + 0.3}] 3.55 [expr {$cascode_right - 0.3}] 4.12
    rect mcon [expr {$cascode_left + 0.4}] 3.87 [expr {$cascode_right - 0.4}] 4.04
    rect m1 0.07 3.81 [expr {$pitch_x - 0.07}] 4.10

    # gate contacts under the vb and vcas straps
    foreach y {1.615 3.115} {
        rect pc [expr {$x - 0.45}] $y [expr {$x - 0.28}] [expr {$y + 0.17}]
        rect li [expr {$x - 0.93}] [expr {$y - 0.085}] [expr {$x - 0.20}] [expr {$y + 0.255}]
        if {!$dummy} {
            rect mcon [expr {$x - 0.85}] $y [expr {$x - 0.68}] [expr {$y + 0.17}]
        }
    }
    rect m1 0 1.45 $pitch_x 1.95
    rect m1 0 2.95 $pitch_x 3.45

    if {$dummy} {
        rect li [expr {$x - 0.93}] 0.195 [expr {$x - 0.60}] 3.37
        rect li [expr {$source_right + 0.2}] 0.195 [expr {$source_right + 0.5}] 4.12
        rect li $source_right 2.30 [expr {$source_right + 0.5}] 2.47
        rect li $cascode_right 3.55 [expr {$source_right + 0.5}] 3.72
    }

    # getcell places a cell by its bounding box, and the tap row starts 0.15 um up, so the cell
    # states its pitch instead (internal units of 5 nm).
    property FIXED_BBOX "0 0 [expr {round($pitch_x * 200)}] [expr {round($pitch_y * 200)}]"
}

drc off
snap internal
draw_cell source_unit 4 3 0
draw_cell source_half 2.1 1.5 0
draw_cell source_dummy 4 3 1

cellname create source_array
load source_array

# 18 x 18 cells with the dummy ring
# Cells right of the centre line are mirrored, so each b half is wired as the mirror image of its a half.
set top [dict create]
for {set column 0} {$column < $grid} {incr column} {
    for {set row 0} {$row < $grid} {incr row} {
        set slot --
        if {$column > 0 && $row > 0 && $column < $grid - 1 && $row < $grid - 1} {
            set slot [dict get $inner [expr {$column - 1}] [expr {$row - 1}]]
        }
        set cell [expr {$slot eq "--" ? "source_dummy" : $slot in {8a 8b} ? "source_half" : "source_unit"}]
        set x [expr {$column * $pitch_x}]
        set y [expr {$row * $pitch_y}]
        box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
        if {$column >= $grid / 2} { getcell $cell h } else { getcell $cell }
        if {$slot ne "--"} { dict set top $column $row $slot }
    }
}

# drain vias onto one track per half in each column, on the drain strap at 3.81 to 4.10 um
set reach [dict create]
dict for {column rows} $top {
    dict for {row half} $rows {
        set wire $half
        set mirrored [expr {$column >= $grid / 2}]
        set track [lsearch $halves [expr {$mirrored ? [partner $wire] : $wire}]]
        set offset [expr {$track_first + $track * $track_pitch}]
        set x [expr {$column * $pitch_x + ($mirrored ? $pitch_x - $offset : $offset)}]
        set y [expr {$row * $pitch_y + 3.825}]
        rect via1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$y + 0.26}]
        if {![dict exists $reach $wire $x] || [dict get $reach $wire $x] < $y + 0.31} {
            dict set reach $wire $x [expr {$y + 0.31}]
        }
    }
}

# tracks down to the half buses under the array
foreach half $halves {
    set index [lsearch $halves $half]
    set bus_top [expr {-1.0 - 1.2 * $index}]
    set bus_bottom [expr {$bus_top - 0.8}]
    rect m3 0 $bus_bottom $width $bus_top
    box [format %.3fum 0.4] [format %.3fum [expr {$bus_bottom + 0.4}]] [format %.3fum 0.4] [format %.3fum [expr {$bus_bottom + 0.4}]]
    label h$half c metal3
    dict for {x top_y} [dict get $reach $half] {
        rect m2 [expr {$x - 0.14}] [expr {$bus_bottom + 0.21}] [expr {$x + 0.14}] $top_y
        rect via2 [expr {$x - 0.14}] [expr {$bus_bottom + 0.26}] [expr {$x + 0.14}] [expr {$bus_bottom + 0.54}]
    }
}

# vb, vcas and vss spines on both sides, tied to every row's straps
set height [expr {$grid * $pitch_y}]
foreach {net strap_bottom strap_top spine_inner spine_outer} {
    vb   1.45 1.95 0.9 1.5
    vcas 2.95 3.45 1.9 2.5
    vss  0.15 0.57 2.9 3.5
} {
    foreach {x_inner x_outer} [list [expr {-$spine_inner}] [expr {-$spine_outer}] \
                                   [expr {$width + $spine_inner}] [expr {$width + $spine_outer}]] {
        set left [expr {min($x_inner, $x_outer)}]
        set right [expr {max($x_inner, $x_outer)}]
        rect m2 $left 0 $right $height
        for {set row 0} {$row < $grid} {incr row} {
            set y0 [expr {$row * $pitch_y + $strap_bottom}]
            set y1 [expr {$row * $pitch_y + $strap_top}]
            if {$x_inner < 0} { rect m1 $left $y0 0 $y1 } else { rect m1 $width $y0 $right $y1 }
            rect via1 [expr {$left + 0.1}] [expr {$y0 + 0.08}] [expr {$right - 0.1}] [expr {$y1 - 0.08}]
        }
    }
    set middle [expr {-($spine_inner + $spine_outer) / 2.0}]
    box [format %.3fum $middle] 1.0um [format %.3fum $middle] 1.0um
    label $net c metal2
}

select top cell
file mkdir build/layout
gds write build/layout/source_array.gds
puts [format "source_array: %.2f x %.2f um" [expr {$width + 7.0}] [expr {$height + 1.8 + 1.2 * 15}]]
quit -noprompt
