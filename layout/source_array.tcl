# FlexCode current core (source array, bias reference, bias and trim DACs), drawn by Magic with the
# kit's magicrc into build/layout/source_array.gds

# Placement of the 16 x 16 inner grid, top row first. A "--" slot holds a dummy, "rf" a reference
# unit of the bias, and 8a and 8b are the half-size cells. Each half of two units or more is built
# from point-symmetric pairs, every b half is the mirror image of its a half about the vertical
# centre line, and the a units take the even squares of a checkerboard, so 1a and 1b interleave. The
# stages are spread so that each one's mean squared distance from the centre is close to the whole
# array's. The reference units sit in the free slots at the middle of the top and bottom rows and
# at the ends of the two middle rows, so their mean position and mean ground drop are the array's.
set placement {
    -- 2a 1b 2a 1b 1a 1b rf rf 1a 1b 1a 2b 1a 2b --
    1a 2b 1a 2b 2a 1b 1a 3b 3a 1b 1a 2b 2a 1b 2a 1b
    1b 4a 4b 1a 2b 3a 1b 1a 1b 1a 3b 2a 1b 4a 4b 1a
    3a 3b 5a 3b 1a 5b 1a 4b 4a 1b 5a 1b 3a 5b 3a 3b
    1b 1a 2b 3a 6b 1a 1b 2a 2b 1a 1b 6a 3b 2a 1b 1a
    1a 1b 1a 1b 1a 2b 2a 1b 1a 2b 2a 1b 1a 1b 1a 1b
    1b 2a 1b 1a 1b 4a 1b 2a 2b 1a 4b 1a 1b 1a 2b 1a
    rf 2b 2a 1b 2a 1b 3a 8b 8a 3b 1a 2b 1a 2b 2a rf
    rf 2a 2b 1a 2b 1a 3b 7a 7b 3a 1b 2a 1b 2a 2b rf
    1a 2b 1a 1b 1a 4b 1a 2b 2a 1b 4a 1b 1a 1b 2a 1b
    1b 1a 1b 1a 1b 2a 2b 1a 1b 2a 2b 1a 1b 1a 1b 1a
    1a 1b 2a 3b 6a 1b 1a 2b 2a 1b 1a 6b 3a 2b 1a 1b
    3b 3a 5b 3a 1b 5a 1b 4a 4b 1a 5b 1a 3b 5a 3b 3a
    1a 4b 4a 1b 2a 3b 1a 1b 1a 1b 3a 2b 1a 4b 4a 1b
    1b 2a 1b 2a 2b 1a 1b 3a 3b 1a 1b 2a 2b 1a 2b 1a
    -- 2b 1a 2b 1a 1b 1a rf rf 1b 1a 1b 2a 1b 2a --
}

set halves {1a 1b 2a 2b 3a 3b 4a 4b 5a 5b 6a 6b 7a 7b 8a 8b}
set units {1a 62 1b 62 2a 30 2b 30 3a 14 3b 14 4a 8 4b 8 5a 4 5b 4 6a 2 6b 2 7a 1 7b 1 8a 1 8b 1}
set references 8

# cell pitch, diffusion edge and track pitch (um)
set pitch_x 7.2
set pitch_y 4.4
set diff_x 1.2
set track_first 0.31
set track_pitch 0.44
set grid 18
set width [expr {$grid * $pitch_x}]
set height [expr {$grid * $pitch_y}]

# ground return: metal1 strap in every row, and a metal2 spine on each side with a stack of vias to
# the metal5 plate over the core
set vss_bottom 0.0
set vss_top 1.31
set vss_spine_inner 2.9
set vss_spine_outer 5.9
set vss_stack_outer 8.9

# the bias, the trim DACs and their straps under the half buses
set bias_y -35.5
set dac_y -50.5
set dac_pitch 30.5
set avdd_spine_inner 38.5
set avdd_spine_outer 39.5

# Shapes are drawn relative to origin_y, so a block can be drawn at its own height.
set origin_y 0
proc rect {layer x0 y0 x1 y1} {
    global origin_y
    set y0 [expr {$y0 + $origin_y}]
    set y1 [expr {$y1 + $origin_y}]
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
set found 0
set sum_x 0
set sum_y 0
for {set x 0} {$x < 16} {incr x} {
    for {set y 0} {$y < 16} {incr y} {
        if {[dict get $inner $x $y] ne "rf"} continue
        incr found
        incr sum_x $x
        incr sum_y $y
        if {[dict get $inner [expr {15 - $x}] [expr {15 - $y}]] ne "rf"} { error "reference unit at ($x,$y) has no point-symmetric partner" }
    }
}
if {$found != $references} { error "$found reference units, not $references" }
if {2 * $sum_x != 15 * $found || 2 * $sum_y != 15 * $found} { error "reference units are not centred" }

# a contact row across the diffusion from left to right, 0.17 um tall from y, with its li
proc diffusion_contact {left right y} {
    rect ndc [expr {$left + 0.06}] $y [expr {$right - 0.06}] [expr {$y + 0.17}]
    rect li [expr {$left - 0.02}] $y [expr {$right + 0.02}] [expr {$y + 0.17}]
}

# poly contacts and li pads for gates that reach out left of the diffusion edge x, at heights ys;
# mcon 0 leaves the pads off metal1
proc gate_contacts {x ys {mcon 1}} {
    foreach y $ys {
        rect pc [expr {$x - 0.45}] $y [expr {$x - 0.28}] [expr {$y + 0.17}]
        rect li [expr {$x - 0.93}] [expr {$y - 0.085}] [expr {$x - 0.20}] [expr {$y + 0.255}]
        if {$mcon} { rect mcon [expr {$x - 0.85}] $y [expr {$x - 0.68}] [expr {$y + 0.17}] }
    }
}

# unit, half-size, reference and dummy cells
# A dummy ties its gates, middle node and drain to the tap with local interconnect. A reference unit
# ties its drain to its own vb gate strap, so the eight of them form the mirror's diode.
proc draw_cell {name source_width cascode_width kind} {
    global pitch_x pitch_y diff_x vss_bottom vss_top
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
    rect m1 0 $vss_bottom $pitch_x $vss_top

    # source (L 1) and cascode (L 0.5) on one diffusion
    rect ndiff $x 0.87 $source_right 2.70
    rect ndiff $cascode_left 2.70 $cascode_right 3.78
    rect poly [expr {$x - 0.53}] 1.20 [expr {$source_right + 0.13}] 2.20
    rect poly [expr {$x - 0.53}] 2.95 [expr {$cascode_right + 0.13}] 3.45

    # source, middle and drain contacts
    diffusion_contact $x $source_right 0.93
    rect li [expr {$x + 0.3}] 0.195 [expr {$source_right - 0.3}] 1.10
    diffusion_contact $x $source_right 2.30
    diffusion_contact $cascode_left $cascode_right 3.55
    rect li [expr {$cascode_left + 0.3}] 3.55 [expr {$cascode_right - 0.3}] 4.12
    rect mcon [expr {$cascode_left + 0.4}] 3.87 [expr {$cascode_right - 0.4}] 4.04
    rect m1 0.07 3.81 [expr {$pitch_x - 0.07}] 4.10

    # gate contacts under the vb and vcas straps
    gate_contacts $x {1.615 3.115} [expr {$kind ne "dummy"}]
    rect m1 0 1.45 $pitch_x 1.95
    rect m1 0 2.95 $pitch_x 3.45

    if {$kind eq "dummy"} {
        rect li [expr {$x - 0.93}] 0.195 [expr {$x - 0.60}] 3.37
        rect li [expr {$source_right + 0.2}] 0.195 [expr {$source_right + 0.5}] 4.12
        rect li $source_right 2.30 [expr {$source_right + 0.5}] 2.47
        rect li $cascode_right 3.55 [expr {$source_right + 0.5}] 3.72
    }
    if {$kind eq "reference"} {
        rect li $cascode_right 3.55 [expr {$source_right + 0.55}] 3.72
        rect li [expr {$source_right + 0.25}] 1.53 [expr {$source_right + 0.55}] 3.72
        rect mcon [expr {$source_right + 0.31}] 1.615 [expr {$source_right + 0.48}] 1.785
    }

    # getcell places a cell by its bounding box, and the tap row starts 0.15 um up, so the cell
    # states its pitch instead (internal units of 5 nm).
    property FIXED_BBOX "0 0 [expr {round($pitch_x * 200)}] [expr {round($pitch_y * 200)}]"
}

# One bit column of a trim DAC: a source of one or two gates in series on vb and a cascode on the
# bit's gate line, drain up to the out strap at 7.86 um. Returns nothing; x is the diffusion edge.
proc dac_column {cx source_width gates} {
    set x [expr {$cx + 1.5}]
    set xc [expr {$x + ($source_width - 1.5) / 2.0}]
    set top [lindex $gates end end]
    rect ndiff $x 0.87 [expr {$x + $source_width}] 6.75
    rect ndiff $xc 6.75 [expr {$xc + 1.5}] 7.83
    foreach gate $gates {
        rect poly [expr {$x - 0.53}] [lindex $gate 0] [expr {$x + $source_width + 0.13}] [lindex $gate 1]
    }
    rect poly [expr {$x - 0.53}] 1.20 [expr {$x - 0.28}] $top
    rect poly [expr {$x - 0.53}] 7.00 [expr {$xc + 1.63}] 7.50

    diffusion_contact $x [expr {$x + $source_width}] 0.93
    rect li [expr {$x + 0.3}] 0.195 [expr {$x + $source_width - 0.3}] 1.10
    diffusion_contact $xc [expr {$xc + 1.5}] 7.60
    rect li [expr {$xc + 0.2}] 7.60 [expr {$xc + 1.3}] 8.17
    rect mcon [expr {$xc + 0.3}] 7.92 [expr {$xc + 1.2}] 8.09

    gate_contacts $x {1.615 7.165}
    rect m1 [expr {$cx + 0.53}] 7.10 [expr {$cx + 3.70}] 7.40
    rect via1 [expr {$cx + 3.30}] 7.12 [expr {$cx + 3.56}] 7.38
}

# A bit column with the array's unit geometry (source L 1 W 4, cascode L 0.5 W 3)
proc dac_unit_column {cx pad_right} {
    set x [expr {$cx + 1.5}]
    rect ndiff $x 0.87 [expr {$x + 4}] 2.70
    rect ndiff [expr {$x + 0.5}] 2.70 [expr {$x + 3.5}] 3.78
    rect poly [expr {$x - 0.53}] 1.20 [expr {$x + 4.13}] 2.20
    rect poly [expr {$x - 0.53}] 2.95 [expr {$x + 3.63}] 3.45
    diffusion_contact $x [expr {$x + 4}] 0.93
    rect li [expr {$x + 0.3}] 0.195 [expr {$x + 3.7}] 1.10
    diffusion_contact $x [expr {$x + 4}] 2.30
    diffusion_contact [expr {$x + 0.5}] [expr {$x + 3.5}] 3.55
    rect li [expr {$x + 0.8}] 3.55 [expr {$x + 3.2}] 8.17
    rect mcon [expr {$x + 0.9}] 7.92 [expr {$x + 3.1}] 8.09
    gate_contacts $x {1.615 3.115}
    rect m1 [expr {$cx + 0.53}] 2.95 $pad_right 3.45
}

# a minimum switch gate at height gate over the diffusion edge x, with its poly contact and li pad on the left
proc switch_gate {x gate} {
    rect poly [expr {$x - 0.53}] $gate [expr {$x + 0.55}] [expr {$gate + 0.15}]
    rect poly [expr {$x - 0.53}] [expr {$gate - 0.065}] [expr {$x - 0.20}] [expr {$gate + 0.215}]
    rect pc [expr {$x - 0.45}] [expr {$gate - 0.01}] [expr {$x - 0.28}] [expr {$gate + 0.16}]
    rect li [expr {$x - 0.93}] [expr {$gate - 0.095}] [expr {$x - 0.20}] [expr {$gate + 0.245}]
}

# The gate switch of one bit: t inverted onto tb (avdd), tb inverted onto the cascode gate g, which
# swings between vss and vcas. x is the diffusion edge of the first inverter.
proc dac_switch {sx top} {
    set x [expr {$sx + 1.3}]
    set xg [expr {$sx + 3.0}]

    # MPI in the avdd well, MNI under the vss strap
    rect pdiff $x 0.87 [expr {$x + 0.42}] 1.68
    rect ndiff $x 2.30 [expr {$x + 0.42}] 3.11
    foreach gate {1.20 2.63} { switch_gate $x $gate }
    rect pdc [expr {$x + 0.06}] 0.93 [expr {$x + 0.36}] 1.10
    rect pdc [expr {$x + 0.06}] 1.45 [expr {$x + 0.36}] 1.62
    rect ndc [expr {$x + 0.06}] 2.36 [expr {$x + 0.36}] 2.53
    rect ndc [expr {$x + 0.06}] 2.88 [expr {$x + 0.36}] 3.05
    rect li $x 0.195 [expr {$x + 0.42}] 1.10
    rect li [expr {$x - 0.02}] 0.93 [expr {$x + 0.44}] 1.10
    rect li [expr {$x - 0.02}] 1.45 [expr {$x + 0.44}] 2.53
    rect li [expr {$x - 0.02}] 2.88 [expr {$x + 0.44}] 3.05
    rect mcon [expr {$x + 0.125}] 2.88 [expr {$x + 0.295}] 3.05

    # t from its pin up to both gates
    rect li [expr {$x - 0.93}] 1.105 [expr {$x - 0.63}] 2.875
    rect mcon [expr {$x - 0.85}] 1.19 [expr {$x - 0.68}] 1.36
    rect m1 [expr {$x - 1.43}] 1.11 [expr {$x - 0.62}] 1.44
    rect via1 [expr {$x - 1.38}] 1.145 [expr {$x - 1.12}] 1.405
    rect m2 [expr {$x - 1.39}] -0.6 [expr {$x - 1.11}] 1.45

    # MNG under the vss strap, MPG in the vcas well
    rect ndiff $xg 2.30 [expr {$xg + 0.42}] 3.11
    rect pdiff $xg 3.70 [expr {$xg + 0.42}] 4.51
    foreach gate {2.63 4.03} { switch_gate $xg $gate }
    rect ndc [expr {$xg + 0.06}] 2.36 [expr {$xg + 0.36}] 2.53
    rect ndc [expr {$xg + 0.06}] 2.88 [expr {$xg + 0.36}] 3.05
    rect pdc [expr {$xg + 0.06}] 3.76 [expr {$xg + 0.36}] 3.93
    rect pdc [expr {$xg + 0.06}] 4.28 [expr {$xg + 0.36}] 4.45
    rect li [expr {$xg - 0.02}] 2.36 [expr {$xg + 0.44}] 2.53
    rect mcon [expr {$xg + 0.125}] 2.36 [expr {$xg + 0.295}] 2.53
    rect li [expr {$xg - 0.02}] 2.88 [expr {$xg + 0.44}] 3.93
    rect li [expr {$xg - 0.02}] 4.28 [expr {$xg + 0.44}] 4.45
    rect li $xg 4.28 [expr {$xg + 0.42}] 4.985

    # tb over to the second inverter's gates
    rect li [expr {$x + 0.44}] 1.80 [expr {$x + 1.07}] 2.10
    rect li [expr {$x + 0.77}] 1.80 [expr {$x + 1.07}] 4.275

    # g up to the cascode gate of its column
    rect mcon [expr {$xg + 0.125}] 3.40 [expr {$xg + 0.295}] 3.57
    rect m1 [expr {$xg - 0.05}] 3.32 [expr {$xg + 0.62}] 3.65
    rect via1 [expr {$xg + 0.30}] 3.355 [expr {$xg + 0.56}] 3.615
    rect m2 [expr {$xg + 0.29}] 3.31 [expr {$xg + 0.57}] [expr {$top + 0.04}]

    # substrate tap between the two wells
    dac_tap $sx
}

proc dac_tap {sx} {
    rect psd [expr {$sx + 3.92}] 2.30 [expr {$sx + 4.36}] 2.95
    rect psc [expr {$sx + 4.055}] 2.40 [expr {$sx + 4.225}] 2.85
    rect li [expr {$sx + 4.055}] 2.32 [expr {$sx + 4.225}] 2.93
    rect mcon [expr {$sx + 4.055}] 2.54 [expr {$sx + 4.225}] 2.71
}

# One trim DAC: the gate switches along the bottom (trim pins), the bit columns above them and the
# out strap on top. Bits 3 and 4 are unit-geometry sources, so the step that the tester relies on
# tracks the array.
proc draw_trim_dac {} {
    global dac_pitch
    cellname create trim_dac_cell
    load trim_dac_cell
    set w $dac_pitch
    set row 5.6

    # switch rows: avdd well and tap, vss strap, vcas well and tap
    rect nwell 0 -0.1 $w 1.9
    rect nsd 0.2 0.15 [expr {$w - 0.2}] 0.57
    rect li 0 0.195 $w 0.525
    rect nsc 0.3 0.275 [expr {$w - 0.3}] 0.445
    rect mcon 0.3 0.275 [expr {$w - 0.3}] 0.445
    rect m1 0 0.0 $w 0.72
    rect m1 0 2.28 $w 3.13
    rect nwell 0 3.45 $w 5.45
    rect nsd 0.2 4.81 [expr {$w - 0.2}] 5.23
    rect li 0 4.855 $w 5.185
    rect nsc 0.3 4.935 [expr {$w - 0.3}] 5.105
    rect mcon 0.3 4.935 [expr {$w - 0.3}] 5.105
    rect m1 0 4.66 $w 5.38

    # bit columns, bit 4 as two unit columns on one gate line
    set columns {0 0 2.1 1 4.1 2.27 2 8.37 2.1 3 12.47 4 4 18.37 4}
    foreach {bit cx source_width} $columns {
        set top [expr {$row + ($bit >= 3 ? 3.33 : 7.38)}]
        dac_switch $cx $top
    }
    dac_tap 24.27

    # current row: tap and vss strap, vb strap, out strap
    global origin_y
    set origin_y $row
    rect psd 0 0.15 $w 0.57
    rect li 0 0.195 $w 0.525
    rect psc 0.3 0.275 [expr {$w - 0.3}] 0.445
    rect mcon 0.3 0.275 [expr {$w - 0.3}] 0.445
    rect m1 0 0.0 $w 1.31
    rect m1 0 1.45 $w 1.95
    rect m1 0.1 7.86 [expr {$w - 0.4}] 8.15
    dac_column 0 2.1 {{1.20 3.70} {4.00 6.50}}
    dac_column 4.1 2.27 {{1.20 2.20} {2.50 3.50}}
    dac_column 8.37 2.1 {{1.20 2.20}}
    dac_unit_column 12.47 [expr {12.47 + 3.70}]
    dac_unit_column 18.37 [expr {24.27 + 3.70}]
    dac_unit_column 24.27 [expr {24.27 + 3.70}]
    foreach cx {12.47 18.37} {
        rect via1 [expr {$cx + 3.30}] 3.07 [expr {$cx + 3.56}] 3.33
    }
    set origin_y 0
    property FIXED_BBOX "0 0 [expr {round($w * 200)}] [expr {round(($row + 8.15) * 200)}]"
}

# Rest of the bias: vb and vcas decoupling, the level-shift branch (MN into the PMOS mirror MP1,
# MP2) and the four-cascode shift stack that sets vcas. Every device is a row of vertical fingers
# whose contacts drop in local interconnect onto the straps below, so the cell uses no metal2 and
# the trim DACs' risers cross it freely.
proc fingers {type x y w items} {
    # items: c NET, g L NET (a gate), s (a gap between series gates)
    global strap
    set cursor $x
    set gates {}
    set gate_net ""
    foreach item $items {
        switch [lindex $item 0] {
            c {
                set cx [expr {$cursor + 0.1}]
                rect [expr {$type eq "p" ? "pdc" : "ndc"}] $cx [expr {$y + 0.1}] [expr {$cx + 0.17}] [expr {$y + $w - 0.1}]
                set net [lindex $item 1]
                set bottom [expr {$net eq "vss" ? 0.3 : [lindex [dict get $strap $net] 0]}]
                rect li $cx $bottom [expr {$cx + 0.17}] [expr {$y + $w - 0.02}]
                if {$net ne "vss"} {
                    rect mcon $cx [expr {$bottom + 0.115}] [expr {$cx + 0.17}] [expr {$bottom + 0.285}]
                }
                set cursor [expr {$cursor + 0.37}]
            }
            g {
                set length [lindex $item 1]
                set gate_net [lindex $item 2]
                lappend gates $cursor [expr {$cursor + $length}]
                set cursor [expr {$cursor + $length}]
            }
            s { set cursor [expr {$cursor + 0.3}] }
        }
    }
    set diff [expr {$type eq "p" ? "pdiff" : "ndiff"}]
    rect $diff $x $y $cursor [expr {$y + $w}]
    foreach {g0 g1} $gates {
        rect poly $g0 [expr {$y - 0.55}] $g1 [expr {$y + $w + 0.13}]
    }
    rect poly [expr {$x - 0.66}] [expr {$y - 0.55}] [lindex $gates end] [expr {$y - 0.25}]
    rect pc [expr {$x - 0.50}] [expr {$y - 0.485}] [expr {$x - 0.33}] [expr {$y - 0.315}]
    set bottom [lindex [dict get $strap $gate_net] 0]
    rect li [expr {$x - 0.58}] $bottom [expr {$x - 0.25}] [expr {$y - 0.235}]
    rect mcon [expr {$x - 0.50}] [expr {$bottom + 0.115}] [expr {$x - 0.33}] [expr {$bottom + 0.285}]
    return $cursor
}

proc draw_bias {} {
    global strap
    cellname create bias_cell
    load bias_cell
    set w 68.0
    set y 4.3

    # straps and the tap strip
    rect psd 0 0.15 $w 0.57
    rect li 0 0.195 $w 0.525
    rect psc 0.3 0.275 [expr {$w - 0.3}] 0.445
    rect mcon 0.3 0.275 [expr {$w - 0.3}] 0.445
    dict for {net span} $strap {
        rect m1 0 [lindex $span 0] $w [lindex $span 1]
    }

    # decoupling, W 20 L 10 as two fingers each
    set x 1.0
    set x [fingers n $x $y 10 {{c vss} {g 10 vb} {c vss} {g 10 vb} {c vss}}]
    set x [fingers n [expr {$x + 1.5}] $y 10 {{c vss} {g 10 vcas} {c vss} {g 10 vcas} {c vss}}]

    # level shift branch, three fingers of 4 um
    set x [fingers n [expr {$x + 1.5}] $y 4 {{c vss} {g 1 vb} {c pgate} {g 1 vb} {c vss} {g 1 vb} {c pgate}}]

    # shift stack: four unit cascodes in series, drain and gates on vcas
    set x [fingers n [expr {$x + 1.5}] $y 3 {{c vcas} {g 0.5 vcas} s {g 0.5 vcas} s {g 0.5 vcas} s {g 0.5 vcas} {c vss}}]

    # PMOS mirror, MP1 and MP2 interleaved on one diffusion with its own n tap
    set left [expr {$x + 2.0}]
    set items {{c avdd}}
    foreach drain {pgate vcas pgate vcas} {
        lappend items {g 0.5 pgate} [list c $drain] {g 0.5 pgate} {c avdd}
    }
    set x [fingers p $left $y 4 $items]
    set tap [expr {$x + 0.4}]
    rect nsd $tap $y [expr {$tap + 0.45}] [expr {$y + 4}]
    rect nsc [expr {$tap + 0.14}] [expr {$y + 0.14}] [expr {$tap + 0.31}] [expr {$y + 3.86}]
    set avdd_bottom [lindex [dict get $strap avdd] 0]
    rect li [expr {$tap + 0.14}] $avdd_bottom [expr {$tap + 0.31}] [expr {$y + 3.94}]
    rect mcon [expr {$tap + 0.14}] [expr {$avdd_bottom + 0.115}] [expr {$tap + 0.31}] [expr {$avdd_bottom + 0.285}]
    rect nwell [expr {$left - 0.4}] [expr {$y - 0.4}] [expr {$tap + 0.8}] [expr {$y + 4.4}]
    if {$tap + 1.0 > $w} { error "bias cell too narrow" }
    property FIXED_BBOX "0 0 [expr {round($w * 200)}] [expr {round(($y + 10.2) * 200)}]"
}

drc off
snap internal
draw_cell source_unit 4 3 unit
draw_cell source_half 2.1 1.5 unit
draw_cell source_dummy 4 3 dummy
draw_cell source_reference 4 3 reference
set strap [dict create vss {0.0 1.0} vb {1.2 1.6} vcas {1.8 2.2} pgate {2.4 2.8} avdd {3.0 3.4}]
draw_bias
draw_trim_dac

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
        switch -- $slot {
            -- { set cell source_dummy }
            rf { set cell source_reference }
            8a - 8b { set cell source_half }
            default { set cell source_unit }
        }
        set x [expr {$column * $pitch_x}]
        set y [expr {$row * $pitch_y}]
        box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
        if {$column >= $grid / 2} { getcell $cell h } else { getcell $cell }
        if {$slot ni {-- rf}} { dict set top $column $row $slot }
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

# x of a half's own track in a column; below that half's bus nothing else runs there
proc track_x {half column} {
    global grid halves pitch_x track_first track_pitch
    set mirrored [expr {$column >= $grid / 2}]
    set track [lsearch $halves [expr {$mirrored ? [partner $half] : $half}]]
    set offset [expr {$track_first + $track * $track_pitch}]
    expr {$column * $pitch_x + ($mirrored ? $pitch_x - $offset : $offset)}
}

# trim DACs: four between the spines, one outside each side
set dac_left [dict create 1a 4.4 2a 34.9 2b 65.4 1b 95.9 3a [expr {-$vss_spine_outer - 0.9 - $dac_pitch}] \
    3b [expr {$width + $vss_spine_outer + 0.9}]]
set bus_left [expr {-$avdd_spine_outer - 1.0}]
set bus_right [expr {$width + $avdd_spine_outer + 1.0}]

# tracks down to the half buses under the array, and the trim DACs' risers up to theirs
set riser_bottom [expr {$dac_y + 5.6 + 7.86}]
foreach half $halves {
    set index [lsearch $halves $half]
    set bus_top [expr {-1.0 - 1.2 * $index}]
    set bus_bottom [expr {$bus_top - 0.8}]
    rect m3 $bus_left $bus_bottom $bus_right $bus_top
    box [format %.3fum 0.4] [format %.3fum [expr {$bus_bottom + 0.4}]] [format %.3fum 0.4] [format %.3fum [expr {$bus_bottom + 0.4}]]
    label h$half c metal3
    dict for {x top_y} [dict get $reach $half] {
        rect m2 [expr {$x - 0.14}] [expr {$bus_bottom + 0.21}] [expr {$x + 0.14}] $top_y
        rect via2 [expr {$x - 0.14}] [expr {$bus_bottom + 0.26}] [expr {$x + 0.14}] [expr {$bus_bottom + 0.54}]
    }
    if {![dict exists $dac_left $half]} continue
    set left [dict get $dac_left $half]
    set x [expr {$left + 2.0}]
    if {$left > 0 && $left < $width} {
        set column [expr {int(($left + 1.0) / $pitch_x)}]
        set x [track_x $half $column]
        if {$x < $left + 1.0} { set x [track_x $half [incr column]] }
    }
    rect via1 [expr {$x - 0.13}] [expr {$riser_bottom + 0.015}] [expr {$x + 0.13}] [expr {$riser_bottom + 0.275}]
    rect m2 [expr {$x - 0.14}] [expr {$riser_bottom - 0.02}] [expr {$x + 0.14}] [expr {$bus_bottom + 0.59}]
    rect via2 [expr {$x - 0.14}] [expr {$bus_bottom + 0.26}] [expr {$x + 0.14}] [expr {$bus_bottom + 0.54}]
}

# bias band and trim DAC row
set origin_y 0
box [format %.3fum [expr {($width - 68.0) / 2}]] [format %.3fum $bias_y] [format %.3fum [expr {($width - 68.0) / 2}]] [format %.3fum $bias_y]
getcell bias_cell
dict for {half left} $dac_left {
    box [format %.3fum $left] [format %.3fum $dac_y] [format %.3fum $left] [format %.3fum $dac_y]
    getcell trim_dac_cell
}
set floor [expr {$dac_y - 0.6}]

# Straps of the bias band and the DAC row, run out to the spines: each is {net bottom top}.
set band_straps {}
dict for {net span} $strap {
    if {$net ne "pgate"} { lappend band_straps [list $net [expr {$bias_y + [lindex $span 0]}] [expr {$bias_y + [lindex $span 1]}]] }
}
foreach {net bottom top_y} {avdd 0.0 0.72 vss 2.28 3.13 vcas 4.66 5.38 vss 5.6 6.91 vb 7.05 7.55} {
    lappend band_straps [list $net [expr {$dac_y + $bottom}] [expr {$dac_y + $top_y}]]
}
foreach item $band_straps {
    lassign $item net bottom top_y
    rect m1 [expr {-$avdd_spine_outer}] $bottom [expr {$width + $avdd_spine_outer}] $top_y
}

# vb, vcas, vss and avdd spines on both sides, tied to every row's straps
set spines [list \
    vb   1.45 1.95 0.9 1.5 \
    vcas 2.95 3.45 1.9 2.5 \
    vss  $vss_bottom $vss_top $vss_spine_inner $vss_spine_outer]
foreach {net strap_bottom strap_top spine_inner spine_outer} $spines {
    foreach side {-1 1} {
        set base [expr {$side < 0 ? 0 : $width}]
        set left [expr {min($base + $side * $spine_inner, $base + $side * $spine_outer)}]
        set right [expr {max($base + $side * $spine_inner, $base + $side * $spine_outer)}]
        rect m2 $left $floor $right $height
        # on the vss spine the row vias keep to its inner part, clear of the via2 stack
        set via_left [expr {$left + 0.1}]
        set via_right [expr {$right - 0.1}]
        if {$net eq "vss"} {
            if {$side < 0} { set via_left [expr {$right - 1.4}] } else { set via_right [expr {$left + 1.4}] }
        }
        for {set row 0} {$row < $grid} {incr row} {
            set y0 [expr {$row * $pitch_y + $strap_bottom}]
            set y1 [expr {$row * $pitch_y + $strap_top}]
            if {$side < 0} { rect m1 $left $y0 0 $y1 } else { rect m1 $width $y0 $right $y1 }
            rect via1 $via_left [expr {$y0 + 0.08}] $via_right [expr {$y1 - 0.08}]
        }
        foreach item $band_straps {
            lassign $item strap_net y0 y1
            if {$strap_net eq $net} { rect via1 $via_left [expr {$y0 + 0.07}] $via_right [expr {$y1 - 0.07}] }
        }
    }
}
foreach side {-1 1} {
    set base [expr {$side < 0 ? 0 : $width}]
    set left [expr {min($base + $side * $avdd_spine_inner, $base + $side * $avdd_spine_outer)}]
    set right [expr {max($base + $side * $avdd_spine_inner, $base + $side * $avdd_spine_outer)}]
    rect m2 $left $floor $right [expr {$bias_y + 4.0}]
    foreach item $band_straps {
        lassign $item strap_net y0 y1
        if {$strap_net eq "avdd"} { rect via1 [expr {$left + 0.1}] [expr {$y0 + 0.07}] [expr {$right - 0.1}] [expr {$y1 - 0.07}] }
    }
}

# vss stack from each spine to the metal5 plate, above the array's bottom edge and below the buses
proc at {base side a b} {
    list [expr {min($base + $side * $a, $base + $side * $b)}] [expr {max($base + $side * $a, $base + $side * $b)}]
}
set plate_left [expr {-$vss_stack_outer}]
set plate_right [expr {$width + $vss_stack_outer}]
rect m5 $plate_left $floor $plate_right $height
foreach {stack_bottom stack_top} [list 0 $height $floor -21.0] {
    foreach side {-1 1} {
        set base [expr {$side < 0 ? 0 : $width}]
        lassign [at $base $side 4.4 $vss_stack_outer] x0 x1
        rect m3 $x0 $stack_bottom $x1 $stack_top
        lassign [at $base $side $vss_spine_inner $vss_stack_outer] x0 x1
        rect m4 $x0 $stack_bottom $x1 $stack_top
        lassign [at $base $side 4.5 5.8] x0 x1
        rect via2 $x0 [expr {$stack_bottom + 0.1}] $x1 [expr {$stack_top - 0.1}]
        lassign [at $base $side 6.1 8.8] x0 x1
        rect via3 $x0 [expr {$stack_bottom + 0.1}] $x1 [expr {$stack_top - 0.1}]
        lassign [at $base $side 3.0 5.8] x0 x1
        rect via4 $x0 [expr {$stack_bottom + 0.2}] $x1 [expr {$stack_top - 0.2}]
    }
}

# pins: iref on the vb spine (the reference units' diode node), vss, avdd and the trim bits
box [format %.3fum -1.2] [format %.3fum $floor] [format %.3fum -1.2] [format %.3fum $floor]
box [format %.3fum -1.3] [format %.3fum [expr {$floor + 0.1}]] [format %.3fum -1.1] [format %.3fum [expr {$floor + 0.3}]]
label iref c metal2
box [format %.3fum -4.4] [format %.3fum [expr {$floor + 0.1}]] [format %.3fum -4.2] [format %.3fum [expr {$floor + 0.3}]]
label vss c metal2
set x [expr {-($avdd_spine_inner + $avdd_spine_outer) / 2.0}]
box [format %.3fum [expr {$x - 0.1}]] [format %.3fum [expr {$floor + 0.1}]] [format %.3fum [expr {$x + 0.1}]] [format %.3fum [expr {$floor + 0.3}]]
label avdd c metal2
dict for {half left} $dac_left {
    foreach bit {0 1 2 3 4} sx {0 4.1 8.37 12.47 18.37} {
        set x [expr {$left + $sx + 0.05}]
        rect m2 [expr {$x - 0.14}] [expr {$floor - 0.4}] [expr {$x + 0.14}] [expr {$floor + 0.2}]
        box [format %.3fum [expr {$x - 0.1}]] [format %.3fum [expr {$floor - 0.3}]] [format %.3fum [expr {$x + 0.1}]] [format %.3fum [expr {$floor - 0.1}]]
        label trim_$half$bit c metal2
    }
}

select top cell
file mkdir build/layout
gds write build/layout/source_array.gds
puts [format "source_array: %.2f x %.2f um" [expr {$bus_right - $bus_left}] [expr {$height - $floor + 0.4}]]
quit -noprompt
