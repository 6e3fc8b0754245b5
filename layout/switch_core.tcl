# FlexCode switching core, drawn by Magic with the kit's magicrc into build/layout/switch_core.gds

# Sixteen slots, one per half, left to right in the order of the array's half buses. Each slot holds a
# switch pair over its latch driver. A b slot is the mirror image of its a slot, so the two pairs of a
# stage are mirrored about their common centre line.
set halves {1a 1b 2a 2b 3a 3b 4a 4b 5a 5b 6a 6b 7a 7b 8a 8b}

# finger pitch, diffusion top, slot width and channel track pitch (um)
# A slot is the driver's 48 pitches with a margin, and the widest pair fits inside it.
set pitch 0.5
set diff_top -0.97
set slot 24.5
set track_pitch 0.42
# rows tall enough for the 16 um data PMOS and the 12 um predriver NMOS as single fingers
set row_height {n 12 p 16}

# Every device is drawn in a local frame with its channel edge at v = 0 and its body at v < 0.
# Frames nest: a b slot mirrors its driver, and the right half of a driver mirrors the left.
set frame {0 1 0 1}

proc gx {u} { lassign $::frame x sx y sy; expr {$x + $sx * $u} }
proc gy {v} { lassign $::frame x sx y sy; expr {$y + $sy * $v} }

proc rect {layer u0 v0 u1 v1} {
    set x0 [gx $u0]; set x1 [gx $u1]; set y0 [gy $v0]; set y1 [gy $v1]
    box [format %.3fum [expr {min($x0, $x1)}]] [format %.3fum [expr {min($y0, $y1)}]] \
        [format %.3fum [expr {max($x0, $x1)}]] [format %.3fum [expr {max($y0, $y1)}]]
    paint $layer
}

proc tag {text layer u v} {
    set x [gx $u]; set y [gy $v]
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $text c $layer
}

proc absolute {body} {
    set saved $::frame
    set ::frame {0 1 0 1}
    set result [uplevel 1 $body]
    set ::frame $saved
    return $result
}

proc within {ox sx oy sy body} {
    set saved $::frame
    lassign $::frame x fx y fy
    set ::frame [list [expr {$x + $fx * $ox}] [expr {$fx * $sx}] [expr {$y + $fy * $oy}] [expr {$fy * $sy}]]
    set result [uplevel 1 $body]
    set ::frame $saved
    return $result
}

# One MOS device with vertical fingers in a column of the current frame. The gate strap and the via
# row face the channel edge. Sources on a rail run their strips to v = rail, every other terminal
# gets a via onto metal2 in the via row. Returns the terminals as {net u v} in the caller's frame.
proc device {kind column mirror fw nf rail gate source drain {pad_u ""}} {
    global pitch diff_top
    set width [expr {($nf + 2) * $pitch}]
    set ox [expr {$mirror > 0 ? $column : $column + $width}]
    set diff [dict get {n ndiff p pdiff nlvt ndiff} $kind]
    set contact [dict get {n ndc p pdc nlvt ndc} $kind]
    set bottom [expr {$diff_top - $fw}]
    set strip0 [expr {1.5 * $pitch}]
    set last [expr {$strip0 + $nf * $pitch}]
    if {$pad_u eq ""} { set pad [expr {0.5 * $pitch}] } else { set pad [expr {$mirror * ($pad_u - $ox)}] }
    set terminals {}

    within $ox $mirror 0 1 {
        # diffusion and fingers
        rect $diff [expr {$strip0 - 0.145}] $bottom [expr {$last + 0.145}] $diff_top
        for {set k 0} {$k < $nf} {incr k} {
            set finger [expr {$strip0 + ($k + 0.5) * $pitch}]
            rect poly [expr {$finger - 0.075}] [expr {$bottom - 0.13}] [expr {$finger + 0.075}] -0.17
            if {$kind eq "nlvt"} { rect nfetlvt [expr {$finger - 0.075}] $bottom [expr {$finger + 0.075}] $diff_top }
            rect pc [expr {$finger - 0.085}] -0.405 [expr {$finger + 0.085}] -0.235
            rect mcon [expr {$finger - 0.085}] -0.405 [expr {$finger + 0.085}] -0.235
        }

        # gate bar, strap and pad
        set first [expr {$strip0 + 0.5 * $pitch}]
        set final [expr {$last - 0.5 * $pitch}]
        rect poly [expr {$first - 0.135}] -0.49 [expr {$final + 0.135}] -0.15
        rect li [expr {$first - 0.175}] -0.405 [expr {$final + 0.175}] -0.235
        rect m1 [expr {min($pad, $first) - 0.13}] -0.47 [expr {$final + 0.135}] -0.17
        rect m1 [expr {$pad - 0.13}] -0.50 [expr {$pad + 0.13}] -0.14
        rect via1 [expr {$pad - 0.13}] -0.45 [expr {$pad + 0.13}] -0.19
        lappend terminals [list $gate [gx $pad] [gy -0.48]]

        # source and drain strips
        set drains {}
        for {set i 0} {$i <= $nf} {incr i} {
            set u [expr {$strip0 + $i * $pitch}]
            set net [expr {$i % 2 ? $drain : $source}]
            rect $contact [expr {$u - 0.085}] [expr {$bottom + 0.06}] [expr {$u + 0.085}] [expr {$diff_top - 0.06}]
            rect li [expr {$u - 0.085}] [expr {$bottom - 0.02}] [expr {$u + 0.085}] [expr {$diff_top + 0.02}]
            rect mcon [expr {$u - 0.085}] [expr {$bottom + 0.06}] [expr {$u + 0.085}] [expr {$diff_top - 0.06}]
            if {$i % 2 == 0 && $rail ne ""} {
                rect m1 [expr {$u - 0.13}] [expr {min($rail, $bottom)}] [expr {$u + 0.13}] $diff_top
                continue
            }
            rect m1 [expr {$u - 0.13}] $bottom [expr {$u + 0.13}] -0.66
            rect via1 [expr {$u - 0.13}] -0.95 [expr {$u + 0.13}] -0.69
            if {$i % 2} {
                lappend drains [gx $u]
            } else {
                lappend terminals [list $source [gx $u] [gy -0.98]]
            }
        }
        set first_drain [expr {$strip0 + $pitch}]
        set last_drain [expr {$strip0 + ($nf % 2 ? $nf : $nf - 1) * $pitch}]
        if {$nf > 1} { rect m2 [expr {$first_drain - 0.13}] -0.98 [expr {$last_drain + 0.13}] -0.66 }
        lappend terminals [list $drain [gx $first_drain] [gy -0.98]]
    }
    return [list $terminals $drains]
}

# tap row under a supply rail, full width of the current frame
proc tap_row {kind left right top} {
    set diff [dict get {p psd n nsd} $kind]
    set contact [dict get {p psc n nsc} $kind]
    rect $diff $left [expr {$top - 0.42}] $right $top
    rect li $left [expr {$top - 0.375}] $right [expr {$top - 0.045}]
    rect $contact [expr {$left + 0.3}] [expr {$top - 0.295}] [expr {$right - 0.3}] [expr {$top - 0.125}]
    rect mcon [expr {$left + 0.3}] [expr {$top - 0.295}] [expr {$right - 0.3}] [expr {$top - 0.125}]
    rect m1 $left [expr {$top - 0.42}] $right $top
}

# Latch driver, drawn in the current frame over 0 .. slot. Columns hold a PMOS over an NMOS that share
# a gate net where they can. The left half (output gp) is mirrored into the right half (output gn),
# and the clk and d inputs take the two empty columns in the middle. Each terminal reaches the track
# of its net in the channel between the rows on a metal2 stub, with one metal1 track a net.
proc driver {size} {
    global pitch slot track_pitch diff_top row_height
    # column, type, width and fingers from the leaf schematic's sizes, gate, source, drain
    # The finger count only sets how tall a device stands in its row, since LVS adds parallel fingers.
    if {$size eq "large"} {
        set devices {
            {1 p 60 5 xp dvdd gp}     {1 n 10 1 xp vss gp}
            {2 p 12 1 q dvdd xp}      {2 n 12 1 q vss xp}
            {3 p 16 1 db dvdd sq}     {3 n 12 1 db vss nq}
            {4 p 12 1 clk sq q}       {4 n 3.8 1 clkb nq q}
            {5 n 0.42 1 qb vss q}
            {7 p 5 1 clk dvdd clkb}   {7 n 2.5 1 clk vss clkb}
            {8 p 0.84 1 d dvdd db}    {8 n 0.42 1 d vss db}
            {10 n 0.42 1 q vss qb}
            {11 p 12 1 clk sqb qb}    {11 n 3.8 1 clkb nqb qb}
            {12 p 16 1 d dvdd sqb}    {12 n 12 1 d vss nqb}
            {13 p 12 1 qb dvdd xn}    {13 n 12 1 qb vss xn}
            {14 p 60 5 xn dvdd gn}    {14 n 10 1 xn vss gn}
        }
    } else {
        set devices {
            {1 p 48 4 xp dvdd gp}     {1 n 8 1 xp vss gp}
            {2 p 9.6 1 q dvdd xp}     {2 n 9.6 1 q vss xp}
            {3 p 12.8 1 db dvdd sq}   {3 n 9.6 1 db vss nq}
            {4 p 9.6 1 clk sq q}      {4 n 3 1 clkb nq q}
            {5 n 0.42 1 qb vss q}
            {7 p 4 1 clk dvdd clkb}   {7 n 2 1 clk vss clkb}
            {8 p 0.84 1 d dvdd db}    {8 n 0.42 1 d vss db}
            {10 n 0.42 1 q vss qb}
            {11 p 9.6 1 clk sqb qb}   {11 n 3 1 clkb nqb qb}
            {12 p 12.8 1 d dvdd sqb}  {12 n 9.6 1 d vss nqb}
            {13 p 9.6 1 qb dvdd xn}   {13 n 9.6 1 qb vss xn}
            {14 p 48 4 xn dvdd gn}    {14 n 8 1 xn vss gn}
        }
    }

    # columns 1 to 5 from the left edge, 10 to 14 their mirror images from the right, 6 and 9 the inputs
    set widths {1 7 2 3 3 3 4 3 5 3 6 2 7 3 8 3 9 2}
    set u 0.25
    set left [dict create]
    for {set column 1} {$column <= 9} {incr column} {
        dict set left $column $u
        set u [expr {$u + [dict get $widths $column] * $pitch}]
    }

    # Both sizes share the row heights, so the rails of all sixteen drivers line up.
    foreach entry $devices {
        lassign $entry column kind w nf
        if {double($w) / $nf > [dict get $row_height $kind]} { error "driver $size: $entry is taller than its row" }
    }
    set n_rail [expr {$diff_top - [dict get $row_height n] - 0.48}]
    set p_rail [expr {$diff_top - [dict get $row_height p] - 0.48}]
    set n_edge [expr {0.42 - $n_rail}]
    # q and qb move apart when the latch flips and clk falls at the same time, so the static d and db
    # tracks sit beside q, and qb is two tracks from clk with the short xp and xn between them.
    set tracks {nq nqb clkb db q d clk xp xn qb sq sqb}
    set track_first [expr {$n_edge + 0.35}]
    # The PMOS row gets a second n tap row on its channel side, because the rail's taps alone leave
    # the diffusion at the channel edge more than the 15 um of LU.3 away.
    set well_tap [expr {$track_first + ([llength $tracks] - 1) * $track_pitch + 0.26 + 0.14 + 0.42}]
    set well_bottom [expr {$well_tap - 0.6}]
    set p_edge [expr {$well_tap + 0.1}]
    set height [expr {$p_edge - $p_rail + 0.42}]

    # supply rails, taps and well
    tap_row p 0 $slot 0.42
    tap_row n 0 $slot $height
    tap_row n 0 $slot $well_tap
    rect nwell 0 $well_bottom $slot [expr {$height + 0.18}]

    # devices
    set stubs {}
    foreach entry $devices {
        lassign $entry column kind w nf gate source drain
        set fw [expr {double($w) / $nf}]
        set mirror [expr {$column > 9 ? -1 : 1}]
        set home [expr {$column > 9 ? 15 - $column : $column}]
        set width [expr {($nf + 2) * $pitch}]
        set u [expr {$mirror > 0 ? [dict get $left $home] : $slot - [dict get $left $home] - $width}]
        set rail [expr {$source in {vss dvdd} ? ($kind eq "n" ? $n_rail : $p_rail) : ""}]
        if {$kind eq "n"} {
            set found [within 0 1 $n_edge 1 { device n $u $mirror $fw $nf $rail $gate $source $drain }]
        } else {
            set found [within 0 1 $p_edge -1 { device p $u $mirror $fw $nf $rail $gate $source $drain }]
        }
        foreach terminal [lindex $found 0] { lappend stubs [concat $terminal $kind] }
    }

    # inputs from the bottom edge, outputs to the top edge, all in the core's own coordinates
    set middle [expr {[dict get $left 6] + $pitch}]
    lappend stubs [list clk [gx $middle] [gy 0] in] [list d [gx [expr {$slot - $middle}]] [gy 0] in]
    foreach stub $stubs {
        lassign $stub net x y
        if {$net in {gp gn}} { lappend stubs [list $net $x [gy $height] out] }
    }
    set track_y [lmap net $tracks {gy [expr {$track_first + [lsearch $tracks $net] * $track_pitch}]}]

    # channel: a net on one x runs straight, every other net gets its own track
    set wires {}
    absolute {
        foreach net [lsort -unique [lmap stub $stubs {lindex $stub 0}]] {
            set mine [lmap stub $stubs { if {[lindex $stub 0] ne $net} continue; set stub }]
            set xs [lsort -unique -real [lmap stub $mine {format %.3f [lindex $stub 1]}]]
            if {[llength $xs] == 1} {
                set ys [lmap stub $mine {lindex $stub 2}]
                lappend wires [list $net [lindex $xs 0] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
                continue
            }
            set index [lsearch $tracks $net]
            if {$index < 0} { error "driver: net $net has no track" }
            set y [lindex $track_y $index]
            rect m1 [expr {[lindex $xs 0] - 0.2}] $y [expr {[lindex $xs end] + 0.2}] [expr {$y + 0.26}]
            foreach x $xs { rect via1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$y + 0.26}] }
            foreach stub $mine {
                lassign $stub net x v
                lappend wires [list $net $x [expr {min($v, $y - 0.03)}] [expr {max($v, $y + 0.29)}]]
            }
        }
        foreach wire $wires {
            lassign $wire net x bottom top
            rect m2 [expr {$x - 0.13}] $bottom [expr {$x + 0.13}] $top
        }
    }

    # metal2 stubs of different nets must not meet
    foreach one $wires {
        foreach other $wires {
            lassign $one net x0 b0 t0
            lassign $other other_net x1 b1 t1
            if {$net eq $other_net || abs($x0 - $x1) >= 0.40} continue
            if {$b0 < $t1 + 0.14 && $b1 < $t0 + 0.14} { error "driver $size: $net and $other_net meet at x = $x0" }
        }
    }

    set ports [dict create]
    foreach stub $stubs {
        lassign $stub net x y side
        if {$side in {in out}} { dict set ports $net $x }
    }
    return [list $height $ports [gy $well_bottom] [gy $well_tap]]
}

drc off
snap internal
cellname create switch_core
load switch_core

set width [expr {[llength $halves] * $slot}]
set centre [expr {$width / 2.0}]

# drivers
set ports [dict create]
foreach half $halves {
    set index [lsearch $halves $half]
    set mirror [expr {[string index $half 1] eq "a" ? 1 : -1}]
    set size [expr {[string index $half 0] == 1 ? "large" : "small"}]
    set origin [expr {$index * $slot + ($mirror > 0 ? 0 : $slot)}]
    lassign [within $origin $mirror 0 1 { driver $size }] height found well well_tap
    dict set ports $half $found
}

# switch pairs, the outp device toward the slot's outer edge, then the gate wires and their labels
# room above the drivers for the two output buses and the pairs' tap row
set pair_edge [expr {$height + 4.5}]
set outp_bus [list [expr {$pair_edge - 2.2}] [expr {$pair_edge - 1.2}]]
set outn_bus [list [expr {$pair_edge - 3.7}] [expr {$pair_edge - 2.7}]]
# widths from the pair schematics, in fingers of 6 um at most so the stage 1 pair fits its slot
set pair_widths {1 96 2 48 3 24 4 12 5 6 6 4 7 2 8 2}
set strips [dict create]
foreach half $halves {
    set index [lsearch $halves $half]
    set stage [string index $half 0]
    set mirror [expr {[string index $half 1] eq "a" ? 1 : -1}]
    set origin [expr {$index * $slot + ($mirror > 0 ? 0 : $slot)}]
    set w [dict get $pair_widths $stage]
    set nf [expr {$w >= 12 ? $w / 6 : 1}]
    set fw [expr {double($w) / $nf}]
    set columns [expr {($nf + 2) * $pitch}]
    set gp_x [dict get $ports $half gp]
    set gn_x [dict get $ports $half gn]
    within $origin $mirror $pair_edge -1 {
        set gp_u [expr {$mirror * ($gp_x - $origin)}]
        set gn_u [expr {$mirror * ($gn_x - $origin)}]
        set outer [expr {$slot / 2.0 - 0.25 - $columns}]
        set inner [expr {$slot / 2.0 + 0.25}]
        set rail [expr {$diff_top - 6 - 0.48}]
        lassign [device nlvt $outer 1 $fw $nf $rail gp$half h$half outp $gp_u] found_p drains_p
        lassign [device nlvt $inner -1 $fw $nf $rail gn$half h$half outn $gn_u] found_n drains_n
        rect m1 [expr {$outer + 0.62}] [expr {$rail - 0.42}] [expr {$inner + $columns - 0.62}] $rail
        rect m2 [expr {$outer + 0.62}] [expr {$rail - 0.42}] [expr {$inner + $columns - 0.62}] $rail
        for {set u [expr {$outer + 0.62}]} {$u + 0.26 <= $inner + $columns - 0.62} {set u [expr {$u + 1.0}]} {
            rect via1 $u [expr {$rail - 0.34}] [expr {$u + 0.26}] [expr {$rail - 0.08}]
        }
        tag h$half metal2 [expr {$outer + 1.25}] [expr {$rail - 0.21}]
    }
    dict set strips $half [list $drains_p $drains_n]
}

absolute {
    # outp and outn buses
    # Every drain strip runs across both buses to the same end, and the gate wires cross both, so
    # the two buses see the same crossings.
    rect m3 0 [lindex $outp_bus 0] $width [lindex $outp_bus 1]
    rect m3 0 [lindex $outn_bus 0] $width [lindex $outn_bus 1]
    foreach half $halves {
        lassign [dict get $strips $half] drains_p drains_n
        foreach {bus drains} [list $outp_bus $drains_p $outn_bus $drains_n] {
            set via [expr {([lindex $bus 0] + [lindex $bus 1]) / 2.0}]
            foreach x $drains {
                rect m2 [expr {$x - 0.15}] [lindex $outn_bus 0] [expr {$x + 0.15}] [expr {$pair_edge + 0.98}]
                rect via2 [expr {$x - 0.14}] [expr {$via - 0.14}] [expr {$x + 0.14}] [expr {$via + 0.14}]
            }
        }
        foreach net {gp gn} {
            set x [dict get $ports $half $net]
            rect m2 [expr {$x - 0.13}] [expr {$height - 0.1}] [expr {$x + 0.13}] [expr {$pair_edge + 0.48}]
            tag $net$half metal2 $x [expr {$height + 0.4}]
        }
    }
    tag outp metal3 0.5 [expr {([lindex $outp_bus 0] + [lindex $outp_bus 1]) / 2.0}]
    tag outn metal3 0.5 [expr {([lindex $outn_bus 0] + [lindex $outn_bus 1]) / 2.0}]
}

# Clock buffers from the kit's own layout, four in a row with a tap cell on each side of each.
# One buf_16 took 0.28 ns at ss_cold into the tree's wire and the latches' clock gates, so four
# drive the tree in parallel.
addpath $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag
set buffers 4
set buffer_step 10.58
set buffer_y -7.72
# outputs (X at 9.89 in the cell) placed symmetrically about the centre
set buffer_x [expr {$centre - 9.89 - ($buffers - 1) / 2.0 * $buffer_step}]
set cells {}
for {set k 0} {$k < $buffers} {incr k} {
    set x [expr {$buffer_x + $k * $buffer_step}]
    lappend cells sky130_fd_sc_hd__tapvpwrvgnd_1 [expr {$x - 0.46}] sky130_fd_sc_hd__buf_16 $x
}
lappend cells sky130_fd_sc_hd__tapvpwrvgnd_1 [expr {$x + 10.12}]
foreach {cell x} $cells {
    box [format %.3fum $x] [format %.3fum $buffer_y] [format %.3fum $x] [format %.3fum $buffer_y]
    getcell $cell
}

absolute {
    # buffer pins A and X onto metal2
    set buffer_pins {}
    for {set k 0} {$k < $buffers} {incr k} {
        foreach {pin x y} {A 1.53 1.105 X 9.805 1.105} {
            set x [expr {$buffer_x + $k * $buffer_step + $x}]
            set y [expr {$buffer_y + $y}]
            rect mcon $x $y [expr {$x + 0.17}] [expr {$y + 0.17}]
            rect m1 [expr {$x - 0.075}] [expr {$y - 0.105}] [expr {$x + 0.245}] [expr {$y + 0.275}]
            rect via1 [expr {$x - 0.045}] [expr {$y - 0.045}] [expr {$x + 0.215}] [expr {$y + 0.215}]
            lappend buffer_pins $pin [expr {$x + 0.085}] [expr {$y + 0.085}]
        }
    }

    # inputs joined on a metal3 bar under the cells, with the clk pin where the single buffer had its A
    set pin_y [expr {$buffer_y + 1.19}]
    set inputs [lmap {pin x y} $buffer_pins { if {$pin ne "A"} continue; set x }]
    set input_bar -8.5
    rect m3 [expr {[lindex $inputs 0] - 0.2}] [expr {$input_bar - 0.2}] [expr {[lindex $inputs end] + 0.2}] [expr {$input_bar + 0.2}]
    set clk_pin [expr {$centre - 8.275}]
    foreach x [concat $inputs $clk_pin] {
        set top [expr {$x == $clk_pin ? $input_bar + 0.2 : $pin_y + 0.16}]
        set bottom [expr {$x == $clk_pin ? -9.0 : $input_bar - 0.2}]
        rect m2 [expr {$x - 0.14}] $bottom [expr {$x + 0.14}] $top
        rect via2 [expr {$x - 0.14}] [expr {$input_bar - 0.14}] [expr {$x + 0.14}] [expr {$input_bar + 0.14}]
    }
    tag clk metal2 $clk_pin -8.8

    # Outputs joined on a metal3 bar over the cells, whose midpoint is the tree's root. The four
    # feeds mirror each other about the centre, so the tree's balance holds from the bar on.
    set outputs [lmap {pin x y} $buffer_pins { if {$pin ne "X"} continue; set x }]
    foreach left $outputs right [lreverse $outputs] {
        if {abs($left + $right - 2 * $centre) > 0.001} { error "buffer outputs at $left and $right are not mirrored about $centre" }
    }
    set root $centre
    set root_y -5.0
    rect m3 [expr {[lindex $outputs 0] - 0.2}] [expr {$root_y - 0.2}] [expr {[lindex $outputs end] + 0.2}] [expr {$root_y + 0.2}]
    foreach x [concat $outputs $root] {
        set bottom [expr {$x == $root ? $root_y - 0.2 : $pin_y - 0.16}]
        rect m2 [expr {$x - 0.14}] $bottom [expr {$x + 0.14}] [expr {$root_y + 0.2}]
        rect via2 [expr {$x - 0.14}] [expr {$root_y - 0.14}] [expr {$x + 0.14}] [expr {$root_y + 0.14}]
    }

    # Clock tree: an H tree over the sixteen latches, four levels on metal3 joined by metal2. Every
    # latch sees the same drawn path from the root (the same horizontal and vertical lengths, in
    # the same order of layers and vias), so the tree is balanced exactly as drawn.
    set levels {-4.0 -3.0 -2.0 -1.0}
    set nodes [list $root]
    set from $root_y
    set below 0.16
    set path 0.0
    for {set level 0} {$level < 4} {incr level} {
        set y [lindex $levels $level]
        set next {}
        foreach x $nodes {
            rect m2 [expr {$x - 0.14}] [expr {$from - $below}] [expr {$x + 0.14}] [expr {$y + 0.2}]
            rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
            if {$level < 3} {
                set reach [expr {$slot * (4 >> $level)}]
                set ends [list [expr {$x - $reach}] [expr {$x + $reach}]]
            } else {
                set stage [expr {int($x / (2 * $slot))}]
                set ends [list [dict get $ports [lindex $halves [expr {2 * $stage}]] clk] \
                               [dict get $ports [lindex $halves [expr {2 * $stage + 1}]] clk]]
                set reach [expr {$x - [lindex $ends 0]}]
                if {abs([lindex $ends 1] - $x - $reach) > 0.001} { error "stage [expr {$stage + 1}] latches are not centred on their branch" }
            }
            rect m3 [expr {[lindex $ends 0] - 0.2}] [expr {$y - 0.2}] [expr {[lindex $ends 1] + 0.2}] [expr {$y + 0.2}]
            foreach end $ends {
                rect via2 [expr {$end - 0.14}] [expr {$y - 0.14}] [expr {$end + 0.14}] [expr {$y + 0.14}]
                lappend next $end
            }
        }
        set path [expr {$path + $reach + $y - $from}]
        set nodes $next
        set from $y
        set below 0.2
    }
    foreach x $nodes { rect m2 [expr {$x - 0.14}] [expr {$from - 0.2}] [expr {$x + 0.14}] 0.2 }
    set path [expr {$path - $from}]
    puts [format "switch_core: clock path %.2f um from the buffers' bar to every latch" $path]
    tag clk_drv metal2 $root [expr {$root_y + 1.0}]

    # d inputs down to the bottom edge
    foreach half $halves {
        set x [dict get $ports $half d]
        rect m2 [expr {$x - 0.13}] -9.0 [expr {$x + 0.13}] 0.2
        tag d$half metal2 $x -8.8
    }

    # supply straps on both ends, joined to every rail
    set rails [list vss 0 0.42 vss [expr {$pair_edge - 0.62}] [expr {$pair_edge - 0.20}] \
                    vss [expr {$buffer_y - 0.24}] [expr {$buffer_y + 0.24}] \
                    dvdd [expr {$height - 0.42}] $height dvdd [expr {$well_tap - 0.42}] $well_tap \
                    dvdd [expr {$buffer_y + 2.48}] [expr {$buffer_y + 2.96}]]
    set straps {vss 1.0 2.0 dvdd 2.5 3.5}
    foreach {net inner outer} $straps {
        set top [expr {$net eq "vss" ? $pair_edge - 0.2 : $height}]
        rect m2 [expr {-$outer}] -8.0 [expr {-$inner}] $top
        rect m2 [expr {$width + $inner}] -8.0 [expr {$width + $outer}] $top
        tag $net metal2 [expr {-($inner + $outer) / 2.0}] -7.0
    }
    foreach {net bottom top} $rails {
        set outer [dict get {vss 2.0 dvdd 3.5} $net]
        set inner [expr {$outer - 1.0}]
        rect m1 [expr {-$outer}] $bottom [expr {$width + $outer}] $top
        foreach x [list [expr {-$outer}] [expr {$width + $inner}]] {
            for {set u [expr {$x + 0.1}]} {$u + 0.36 <= $x + 1.0} {set u [expr {$u + 0.4}]} {
                rect via1 $u [expr {$bottom + 0.08}] [expr {$u + 0.26}] [expr {$bottom + 0.34}]
            }
        }
    }
    tap_row p -2.0 [expr {$width + 2.0}] [expr {$pair_edge - 0.20}]
    rect nwell -0.3 $well [expr {$width + 0.3}] [expr {$height + 0.18}]
}

select top cell
file mkdir build/layout
gds write build/layout/switch_core.gds
puts [format "switch_core: %.2f x %.2f um" [expr {$width + 7.0}] [expr {$pair_edge + 8.0 + 9.0}]]
quit -noprompt
