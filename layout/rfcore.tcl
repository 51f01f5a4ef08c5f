set root [file normalize [file join [file dirname [info script]] ..]]
file mkdir $root/build/layout

# sizes from the schematics
set switch {w 240 l 0.13 ng 48}
set cross 16.2
set shunt 6.2

# generator finger pitch at l = 0.13
set pitch 0.51

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    label $name c $layer
    port make
}

# box at x +- half_width from y1 to y2, mirrored below the centre line for side -1
proc ybox {layer x half_width side y1 y2} {
    set a [expr {$side * $y1}]
    set b [expr {$side * $y2}]
    rect $layer [expr {$x - $half_width}] [expr {min($a, $b)}] [expr {$x + $half_width}] [expr {max($a, $b)}]
}

proc place {cell x y {orient ""}} {
    box values 0 0 0 0
    getcell $cell {*}$orient child 0 0 parent $x $y
}

# half switch: Metal3 combs, drain teeth joined above the fingers, source teeth below
proc draw_half {} {
    global switch pitch
    set finger [expr {double([dict get $switch w]) / [dict get $switch ng]}]
    set nf [expr {[dict get $switch ng] / 2}]
    load swhalf
    box values 0 0 0 0
    sg13g2::sg13_lv_nmos_draw [dict merge [sg13g2::sg13_lv_nmos_defaults] [list \
        w $finger l [dict get $switch l] nf $nf conn_gates 1 gate_ring 1 guard 1 doports 0]]

    set tooth [expr {$finger / 2 - 0.3}]
    set spine [expr {$tooth + 0.25}]
    set far [expr {$finger / 2 + 3.2}]
    set near [expr {$finger / 2 + 1.69}]
    set edge [expr {$nf / 2 * $pitch + 0.1}]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {($k - $nf / 2) * $pitch}]
        set s [expr {$k % 2 == 0 ? 1 : -1}]
        rect via2 [expr {$x - 0.1}] -$tooth [expr {$x + 0.1}] $tooth
        ybox m3 $x 0.14 $s -$tooth $spine
        ybox via3 $x 0.1 $s 0.3 $tooth
    }
    rect via3 -$edge $spine $edge $far
    rect via3 -$edge -$near $edge -$spine
    rect via4 -$edge 0.3 $edge $far
    rect via4 -$edge -$near $edge -0.3
    rect m4 -$edge 0.25 $edge $far
    rect m4 -$edge -$near $edge -0.25
}

# switch quad: rows M1 M3 M2 M4 over M4 M2 M3 M1, drains (a side) outward, sources (b side) to the middle;
# a_p stays on TopMetal2 and a_n on TopMetal1 up to its pin, so the two cross without a bridge;
# the b buses are 5.5 um wide over a 58 um run, so they stand 5 um apart (TM2.bR)
set quad {
    row 9.0 cell 13.78 half_x 6.22 tm1_x 6.07 tie 6.84 drain 16.0 band 8.0 strip 6.0
    b_in 2.5 b_out 8.0 gate_in 0.6 right 31.0
}
proc draw_quad {} {
    global quad switch
    dict with quad {}
    load swquad
    set columns {-1.5 -0.5 0.5 1.5}
    set top_gates {ph phb ph phb}
    set bottom_gates {phb ph phb ph}
    set b_nets {b_p b_n b_n b_p}
    set bar [expr {double([dict get $switch w]) / [dict get $switch ng] / 2 + 0.365}]
    set inner [expr {1.5 * $cell + $tm1_x}]
    set mid [expr {0.5 * $cell - $tm1_x}]
    set low [expr {$row + 1.0}]
    set top [expr {$drain + 1.64 + $band}]
    set ap2 [expr {-$inner - 2.0}]
    set ap1 [expr {$ap2 - $strip}]
    set an2 [expr {$ap1 - 2.0}]
    set an1 [expr {$an2 - $strip}]

    # halves
    foreach c $columns {
        place swhalf [expr {$c * $cell}] $row
        place swhalf [expr {$c * $cell}] -$row v
    }

    # source side, one block a column
    foreach c $columns {
        set x [expr {$c * $cell}]
        rect m5 [expr {$x - $half_x}] [expr {-$row + 0.3}] [expr {$x + $half_x}] [expr {$row - 0.3}]
        rect m6 [expr {$x - $tm1_x}] [expr {-$row + 0.82}] [expr {$x + $tm1_x}] [expr {$row - 0.82}]
        rect via5 [expr {$x - $tm1_x + 0.32}] [expr {-$row + 1.14}] [expr {$x + $tm1_x - 0.32}] [expr {$row - 1.14}]
    }

    # drain side, one block a half
    foreach c $columns {
        set x [expr {$c * $cell}]
        foreach s {1 -1} {
            ybox m5 $x $half_x $s [expr {$row + 0.3}] $drain
            ybox via5 $x [expr {$tm1_x - 0.32}] $s [expr {$row + 1.14}] [expr {$drain - 0.32}]
        }
    }

    # a_p: TopMetal1 pairs under TopVia2, upper left and lower right
    rect via6 -$inner $low -$mid $drain
    rect via6 $mid -$low $inner -$drain
    rect m7 $ap1 $low -$inner $drain
    rect m7 $ap1 -$top $ap2 $drain
    rect m7 $an1 -$top $inner [expr {-$drain - 1.64}]
    rect m7 $mid -$low $inner -$top

    # a_n: TopMetal1 pairs, upper right and lower left, a band over the top and a strip down the left
    rect m6 $mid $low $inner $top
    rect m6 $an1 [expr {$drain + 1.64}] $inner $top
    rect m6 $an1 -$drain $an2 $top
    rect m6 $an1 -$drain -$mid -$low
    rect via6 $an1 [expr {-$drain + 0.36}] $an2 $top

    # TopMetal2 over the a_n band, 2.36 um above the a_p strip
    rect via6 $an2 [expr {$drain + 2.36}] $inner $top

    # b_n source blocks of the two middle columns joined on TopMetal1
    rect m6 -$mid [expr {-$row + 0.82}] $mid [expr {$row - 0.82}]

    # b buses on TopMetal2
    foreach s {1 -1} {
        ybox m7 [expr {($right - $inner) / 2}] [expr {($right + $inner) / 2}] $s $b_in $b_out
    }
    foreach c $columns bn $b_nets {
        ybox via6 [expr {$c * $cell}] $tm1_x [expr {$bn eq "b_p" ? 1 : -1}] $b_in $b_out
    }

    # gate buses on Metal3 in the middle, drops on Metal2 from the bars
    set left [expr {-$inner}]
    foreach s {1 -1} {
        ybox m3 [expr {($left + $right) / 2}] [expr {($right - $left) / 2}] $s $gate_in [expr {$gate_in + 1.0}]
    }
    foreach c $columns gt $top_gates gb $bottom_gates {
        set x [expr {$c * $cell}]
        rect m2 [expr {$x - $half_x + 0.25}] [expr {$row - $bar}] [expr {$x + $half_x - 0.25}] [expr {$row - $bar + 0.245}]
        rect m2 [expr {$x - $half_x + 0.25}] [expr {-$row + $bar - 0.245}] [expr {$x + $half_x - 0.25}] [expr {-$row + $bar}]
        foreach dx {-4.5 1.5} {
            set s [expr {$gt eq "ph" ? 1 : -1}]
            set y [expr {$s * ($gate_in + 1.0)}]
            rect m2 [expr {$x + $dx - 0.25}] [expr {min($y, $s * $gate_in)}] [expr {$x + $dx + 0.25}] [expr {$row - $bar}]
            ybox via2 [expr {$x + $dx}] 0.25 $s $gate_in [expr {$gate_in + 1.0}]
        }
        foreach dx {-1.5 4.5} {
            set s [expr {$gb eq "ph" ? 1 : -1}]
            set y [expr {$s * ($gate_in + 1.0)}]
            rect m2 [expr {$x + $dx - 0.25}] [expr {-$row + $bar}] [expr {$x + $dx + 0.25}] [expr {max($y, $s * $gate_in)}]
            ybox via2 [expr {$x + $dx}] 0.25 $s $gate_in [expr {$gate_in + 1.0}]
        }
    }

    # substrate ties of the two rows joined at both ends
    set tie [expr {1.5 * $cell + $tie}]
    set reach [expr {$row - 2.8}]
    rect m1 $tie -$reach [expr {$tie + 0.72}] $reach
    rect m1 [expr {-$tie - 0.72}] -$reach -$tie $reach

    # ports
    pin a_p m7 $an1 -$top [expr {$an1 + 2}] [expr {-$drain - 1.64}]
    pin a_n m7 $an1 [expr {$top - 8}] [expr {$an1 + 2}] $top
    pin b_p m7 [expr {$right - 2}] $b_in $right $b_out
    pin b_n m7 [expr {$right - 2}] -$b_out $right -$b_in
    pin ph m3 [expr {$right - 1}] $gate_in $right [expr {$gate_in + 1.0}]
    pin phb m3 [expr {$right - 1}] [expr {-$gate_in - 1.0}] $right -$gate_in
    pin vss m1 [expr {-$tie - 0.72}] -1 -$tie 1
}

# one cap_cmim with its plate centred, bottom plate up on a TopMetal1 bar widened for TopVia2
proc draw_cap {cell size} {
    load $cell
    sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list w $size l $size upcontact 1 doports 0]]
    select top cell
    select area
    move e 1.24um
    set h [expr {$size / 2 + 0.32}]
    rect m6 [expr {$size / 2 + 1.44}] -$h [expr {$size / 2 + 4.3}] $h
}

# lattice capacitors: cross arms in two rows with plates swapped, end shunts outside
set lattice {
    pitch_x 11.0 pitch_y 9.5 shunt_x 28.0 shunt_a 14.75 shunt_b 4.25
    line 4.9 a_in 12.3 b_in 1.8 vss_in 19.2 left -33.0 right 37.0
}
proc draw_latcap {} {
    global lattice cross shunt
    dict with lattice {}
    load latcap
    set plate_c [expr {$cross / 2 - 0.2}]
    set plate_s [expr {$shunt / 2 - 0.2}]
    set bar_c [list [expr {$cross / 2 + 1.44}] [expr {$cross / 2 + 4.3}]]
    set bar_s [list [expr {$shunt / 2 + 1.44}] [expr {$shunt / 2 + 4.3}]]

    # capacitors
    foreach x {-1 1} {
        foreach y {-1 1} {
            place capcross [expr {$x * $pitch_x}] [expr {$y * $pitch_y}]
        }
        place capshunt [expr {$x * $shunt_x}] [expr {$x < 0 ? $shunt_a : $shunt_b}]
        place capshunt [expr {$x * $shunt_x}] [expr {$x < 0 ? -$shunt_a : -$shunt_b}]
    }

    # node lines on TopMetal2: a_p and b_n over the upper row, a_n and b_p mirrored below
    set a_end [expr {$pitch_x + [lindex $bar_c 1]}]
    set b_end [expr {-$pitch_x + [lindex $bar_c 0]}]
    foreach s {1 -1} {
        ybox m7 [expr {($left + $a_end) / 2}] [expr {($a_end - $left) / 2}] $s $a_in [expr {$a_in + $line}]
        ybox m7 [expr {($b_end + $right) / 2}] [expr {($right - $b_end) / 2}] $s $b_in [expr {$b_in + $line}]
        # a node: left plate, right bar, shunt plate
        ybox via6 -$pitch_x $plate_c $s $a_in [expr {$a_in + $line}]
        ybox via6 [expr {$pitch_x + [lindex $bar_c 0] + 1.43}] 1.43 $s $a_in [expr {$a_in + $line}]
        ybox via6 -$shunt_x $plate_s $s $a_in [expr {$a_in + $line}]
        # b node: left bar, right plate, shunt plate
        ybox via6 [expr {-$pitch_x + [lindex $bar_c 0] + 1.43}] 1.43 $s $b_in [expr {$b_in + $line}]
        ybox via6 $pitch_x $plate_c $s $b_in [expr {$b_in + $line}]
        ybox via6 $shunt_x $plate_s $s $b_in [expr {$b_in + $line}]
    }

    # shunt bottom plates joined on TopMetal1, then along the lower edge on TopMetal2
    set bottom [expr {-$vss_in - 2.0}]
    set x1 [expr {-$shunt_x + [lindex $bar_s 0]}]
    set x2 [expr {-$shunt_x + [lindex $bar_s 1]}]
    rect m6 $x1 $bottom $x2 [expr {$shunt_a + $shunt / 2 + 0.32}]
    rect via6 $x1 $bottom $x2 -$vss_in
    set x3 [expr {$shunt_x + [lindex $bar_s 0]}]
    set x4 [expr {$shunt_x + [lindex $bar_s 1]}]
    rect m6 $x3 $bottom $x4 [expr {$shunt_b + $shunt / 2 + 0.32}]
    rect via6 $x3 $bottom $x4 -$vss_in
    rect m7 $x1 $bottom $x4 -$vss_in

    # ports
    pin a_p m7 $left $a_in [expr {$left + 2}] [expr {$a_in + $line}]
    pin a_n m7 $left [expr {-$a_in - $line}] [expr {$left + 2}] -$a_in
    pin b_p m7 [expr {$right - 2}] [expr {-$b_in - $line}] $right -$b_in
    pin b_n m7 [expr {$right - 2}] $b_in $right [expr {$b_in + $line}]
    pin vss m7 $x1 $bottom $x2 -$vss_in
}

proc drivers_snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc drivers_paint {layer x1 y1 x2 y2} {
    box values [drivers_snap $x1]um [drivers_snap $y1]um [drivers_snap $x2]um [drivers_snap $y2]um
    paint $layer
}

# via with its two metals; the grow pairs give each metal's x and y overhang
proc drivers_via {via x1 y1 x2 y2 {lower {0.05 0.05}} {upper {0.05 0.05}}} {
    set metals [dict get {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4} via4 {m4 m5} via5 {m5 m6}} $via]
    foreach metal $metals grow [list $lower $upper] {
        lassign $grow gx gy
        drivers_paint $metal [expr {$x1 - $gx}] [expr {$y1 - $gy}] [expr {$x2 + $gx}] [expr {$y2 + $gy}]
    }
    drivers_paint $via $x1 $y1 $x2 $y2
}

# via stack from metal3 up to metal5 on one box
proc drivers_stack {x1 y1 x2 y2} {
    drivers_via via3 $x1 $y1 $x2 $y2
    drivers_via via4 $x1 $y1 $x2 $y2
}

proc drivers_label {name layer x1 y1 x2 y2} {
    drivers_paint $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make
    select clear
    global drivers_pins
    dict set drivers_pins pins $name [dict create \
        x [drivers_snap [expr {($x1 + $x2) / 2.0}]] y [drivers_snap [expr {($y1 + $y2) / 2.0}]] \
        layer [dict get {m3 metal3 m4 metal4 m5 metal5} $layer] \
        width [drivers_snap [expr {$x2 - $x1}]] height [drivers_snap [expr {$y2 - $y1}]]]
}

# kit device in a cell of its own, guard ring as body tie
proc drivers_device {type w l nf {ringvia {}} {extra {}}} {
    set name [string map {. p} "drivers_${type}mos_${w}_${l}_${nf}"]
    if {$ringvia ne ""} {append name _$ringvia}
    if {$extra ne ""} {append name _wide}
    global drivers_cells
    if {$name ni $drivers_cells} {
        lappend drivers_cells $name
        load $name -silent
        box values 0 0 0 0
        set parameters [dict merge [sg13g2::sg13_lv_${type}mos_defaults] \
            [dict create w $w l $l nf $nf guard 1 conn_gates 1 doports 0]]
        if {$ringvia ne ""} {dict set parameters $ringvia 100}
        sg13g2::sg13_lv_${type}mos_draw [dict merge $parameters $extra]
    }
    set pitch [expr {$l + 0.38}]
    set guard [expr {[dict exists $extra set_y_to_guard] ? [dict get $extra set_y_to_guard] : 0.22}]
    return [dict create cell $name w $w l $l nf $nf pitch $pitch \
        ringx [expr {($nf * $pitch + 1.02) / 2.0}] ringy [expr {($w + 0.74) / 2.0 + $guard}]]
}

# place device centred at x, y
proc drivers_place {device x y {flip 0}} {
    set x [drivers_snap $x]
    set y [drivers_snap $y]
    box values ${x}um ${y}um ${x}um ${y}um
    if {$flip} {
        getcell [dict get $device cell] h child 0 0 parent ${x}um ${y}um
    } else {
        getcell [dict get $device cell] child 0 0 parent ${x}um ${y}um
    }
    dict set device x $x
    dict set device y $y
    dict set device flip $flip
    return $device
}

# drain (even) or source (odd) stripes
proc drivers_stripes {device kind} {
    set nf [dict get $device nf]
    set sign [expr {[dict get $device flip] ? -1 : 1}]
    set xs {}
    for {set k [expr {$kind eq "drain" ? 0 : 1}]} {$k <= $nf} {incr k 2} {
        lappend xs [expr {[dict get $device x] + $sign * ($k - $nf / 2.0) * [dict get $device pitch]}]
    }
    return $xs
}

proc drivers_bar {device side} {
    set offset [expr {[dict get $device w] / 2.0 + 0.22}]
    set y [expr {[dict get $device y] + ($side eq "top" ? $offset : -$offset)}]
    set half [expr {[dict get $device nf] > 1 ? [dict get $device nf] * [dict get $device pitch] / 2.0 : 0.1}]
    return [list [expr {[dict get $device x] - $half}] $y [expr {[dict get $device x] + $half}]]
}

# gate bar to metal3
proc drivers_gate {device side} {
    lassign [drivers_bar $device $side] x1 y x2
    if {[dict get $device nf] > 1} {
        set x1 [expr {$x1 + 0.1}]
        set x2 [expr {$x2 - 0.1}]
    }
    drivers_via via2 $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}] {0 0.045} {0.05 0}
}

proc drivers_taps {devices kind y1 y2} {
    foreach device $devices {
        foreach x [drivers_stripes $device $kind] {
            drivers_via via2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2 {0 0} {0.05 0}
        }
    }
}

# guard ring side under a metal3 strap
proc drivers_ring {device side y1 y2} {
    set x [expr {[dict get $device x] + ($side eq "right" ? 1 : -1) * [dict get $device ringx]}]
    drivers_via via2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2 {0.045 0} {0.05 0}
}

proc drivers_right {device} {
    return [expr {[dict get $device x] + [dict get $device ringx] + 0.46}]
}

# devices of a row side by side, starting at left bbox edge x, bottom gate bars at baseline;
# neighbouring guard rings are joined by a metal1 bridge (overlapping rings would give contact bars)
proc drivers_row {devices x baseline} {
    set placed {}
    set edge $x
    foreach device $devices {
        set centre [expr {$edge + 0.46 + [dict get $device ringx]}]
        set device [drivers_place $device $centre [expr {$baseline + [dict get $device w] / 2.0 + 0.22}]]
        if {$placed ne ""} {
            set before [lindex $placed end]
            set w [expr {min([dict get $before w], [dict get $device w])}]
            drivers_paint m1 [expr {[dict get $before x] + [dict get $before ringx] - 0.08}] [expr {$baseline - 0.45}] \
                [expr {$centre - [dict get $device ringx] + 0.08}] [expr {$baseline + $w + 0.89}]
        }
        lappend placed $device
        set edge [expr {$centre + [dict get $device ringx] + 0.46}]
    }
    return $placed
}

proc drivers_width {devices} {
    set width 0
    foreach device $devices {set width [expr {$width + 2 * [dict get $device ringx] + 0.92}]}
    return $width
}

# single-finger gate pads are too small for metal2 alone: stretch them away from the device
proc drivers_pads {device} {
    foreach side {top bottom} sign {1 -1} {
        lassign [drivers_bar $device $side] x1 y x2
        set y1 [expr {$y + $sign * 0.145}]
        set y2 [expr {$y + $sign * 0.605}]
        drivers_paint m2 $x1 [expr {min($y1, $y2)}] $x2 [expr {max($y1, $y2)}]
    }
}

# the smallest devices have no gate vias (their gate pads would sit too close to the drain
# and source metal2); the top gate contact is taken up through a via stack above the gate
proc drivers_small {device} {
    set x [dict get $device x]
    lassign [drivers_bar $device top] x1 top
    lassign [drivers_bar $device bottom] x1 bottom
    drivers_paint m1 [expr {$x - 0.13}] [expr {$bottom - 0.38}] [expr {$x + 0.13}] [expr {$bottom + 0.08}]
    foreach stripe [concat [drivers_stripes $device drain] [drivers_stripes $device source]] {
        drivers_paint m2 [expr {$stripe - 0.1}] [expr {$bottom - 0.1}] [expr {$stripe + 0.1}] [dict get $device y]
    }
    drivers_paint m1 [expr {$x - 0.11}] [expr {$top - 0.08}] [expr {$x + 0.11}] [expr {$top + 0.33}]
    drivers_paint m2 [expr {$x - 0.1}] [expr {$top + 0.035}] [expr {$x + 0.1}] [expr {$top + 0.78}]
    drivers_paint via1 [expr {$x - 0.1}] [expr {$top + 0.08}] [expr {$x + 0.1}] [expr {$top + 0.28}]
    drivers_paint via2 [expr {$x - 0.1}] [expr {$top + 0.08}] [expr {$x + 0.1}] [expr {$top + 0.28}]
    return [list [expr {$top + 0.08}] [expr {$top + 0.28}]]
}

proc drivers_vline {layer x width y1 y2} {
    drivers_paint $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

# one swdrv: enable inverter at the bottom, then the nand and three inverters, the last at the top
proc drivers_chain {} {
    set rows [dict create \
        e [list [drivers_device p 0.75 0.13 1 viagr {viagate 0 set_y_to_guard 0.52}] \
               [drivers_device n 0.5 0.13 1 viagr {viagate 0 set_y_to_guard 0.52}]] \
        0 [list [drivers_device p 4 0.13 2 viagl] [drivers_device p 4 0.13 2] \
               [drivers_device n 4 0.13 2] [drivers_device n 4 0.13 2 viagr]] \
        1 [list [drivers_device p 4.5 0.18 4 viagl] [drivers_device n 3.5 0.18 2 viagr]] \
        2 [list [drivers_device p 4.4 0.13 16 viagl] [drivers_device n 4.1 0.18 5 viagr]] \
        3 [list [drivers_device p 4.4 0.18 30 viagl] [drivers_device n 4.5 0.18 7] \
               [drivers_device n 4 0.13 1 viagr]]]
    set p_devices {e 1 0 2 1 1 2 1 3 1}

    # columns
    set vdd_x 0.3
    set bus_left 1.2
    set bus_right 6.2
    set p_width 0
    set n_width 0
    dict for {row devices} $rows {
        set count [dict get $p_devices $row]
        set p_width [expr {max($p_width, [drivers_width [lrange $devices 0 $count-1]])}]
        set n_width [expr {max($n_width, [drivers_width [lrange $devices $count end]])}]
    }
    set pright [expr {$bus_right + 0.5 + $p_width}]
    set spine [expr {$pright + 0.7}]
    set enb_x [expr {$pright + 1.9}]
    set nleft [expr {$pright + 2.6}]
    set nright [expr {$nleft + $n_width}]
    set en_x [expr {$nright + 0.8}]
    set vss_left [expr {$nright + 1.7}]
    set vss_right [expr {$vss_left + 5.0}]

    load drivers_chain -silent
    box values 0 0 0 0

    # enable inverter
    set ye 3.0
    lassign [dict get $rows e] m11 m12
    set m11 [drivers_place $m11 [expr {$pright - [dict get $m11 ringx] - 0.46}] $ye 1]
    set m12 [drivers_place $m12 [expr {$nleft + [dict get $m12 ringx] + 0.46}] $ye]
    set top_e [expr {$ye + [dict get $m11 ringy] + 0.46}]
    set lo [expr {$ye - 0.1}]
    set hi [expr {$ye + 0.1}]
    set s11 [lindex [drivers_stripes $m11 source] 0]
    set d11 [lindex [drivers_stripes $m11 drain] 0]
    set d12 [lindex [drivers_stripes $m12 drain] 0]
    set s12 [lindex [drivers_stripes $m12 source] 0]
    drivers_paint m3 [expr {$vdd_x - 0.3}] $lo [expr {$s11 + 0.145}] $hi
    drivers_paint m3 [expr {$d11 - 0.145}] $lo [expr {$d12 + 0.145}] $hi
    drivers_paint m3 [expr {$s12 - 0.145}] $lo $vss_right $hi
    drivers_taps [list $m11 $m12] drain $lo $hi
    drivers_taps [list $m11 $m12] source $lo $hi
    drivers_ring $m11 left $lo $hi
    drivers_ring $m12 right $lo $hi
    drivers_via via3 [expr {$vdd_x - 0.2}] $lo [expr {$vdd_x + 0.2}] $hi {0.05 0} {0.05 0.05}
    drivers_via via3 [expr {$enb_x - 0.2}] $lo [expr {$enb_x + 0.2}] $hi {0.05 0} {0.05 0.05}
    drivers_via via3 [expr {$vss_left + 0.3}] $lo [expr {$vss_right - 0.3}] $hi {0.05 0} {0 0}
    lassign [drivers_small $m11] gate11 top11
    lassign [drivers_small $m12] gate12 top12
    set en1 [expr {min($gate11, $gate12)}]
    set en2 [expr {max($top11, $top12)}]
    drivers_paint m3 [expr {[dict get $m11 x] - 0.15}] $en1 [expr {$en_x + 0.3}] $en2
    drivers_via via3 [expr {$en_x - 0.2}] $en1 [expr {$en_x + 0.2}] $en2 {0 0} {0.05 0.05}

    # stages
    set baseline [expr {$top_e + 2.0 + 0.83}]
    set previous_drain {}
    dict for {row devices} $rows {
        if {$row eq "e"} continue
        set count [dict get $p_devices $row]
        set pdevs [lrange $devices 0 $count-1]
        set ndevs [lrange $devices $count end]
        set pdevs [drivers_row $pdevs [expr {$pright - [drivers_width $pdevs]}] $baseline]
        set ndevs [drivers_row $ndevs $nleft $baseline]
        set wmin 100
        set wmax 0
        foreach device [concat $pdevs $ndevs] {
            set wmin [expr {min($wmin, [dict get $device w])}]
            set wmax [expr {max($wmax, [dict get $device w])}]
        }
        set low1 [expr {$baseline + 0.45}]
        set low2 [expr {$baseline + 1.45}]
        set up1 [expr {$baseline + $wmin - 1.0}]
        set up2 [expr {$baseline + $wmin}]
        set first [lindex $pdevs 0]
        set last [lindex $ndevs end]

        # sources of the p side to vdrv_sw, the nand's to vdd under the bus
        set sources [concat {*}[lmap device $pdevs {drivers_stripes $device source}]]
        set strap [expr {$row eq "0" ? $vdd_x - 0.3 : $bus_left}]
        drivers_paint m3 $strap $low1 [expr {[tcl::mathfunc::max {*}$sources] + 0.15}] $low2
        drivers_taps $pdevs source $low1 $low2
        drivers_ring $first left $low1 $low2
        if {$row eq "0"} {
            drivers_via via3 [expr {$vdd_x - 0.2}] $low1 [expr {$vdd_x + 0.2}] $low2 {0.05 0} {0.05 0.05}
            set vdd_top [expr {$low2 + 0.05}]
        } else {
            drivers_via via3 [expr {$bus_left + 0.3}] $low1 [expr {$bus_right - 0.3}] $low2 {0 0} {0 0}
        }

        # gate and drain
        lassign [drivers_bar $first bottom] gx1 gy
        if {$row eq "0"} {
            # nand: in on m1 and m3 (bottom bars), en on m2 and m4 (top bars)
            lassign $pdevs m1 m2
            lassign $ndevs m3 m4
            lassign [drivers_bar $m3 bottom] bx1 by bx2
            drivers_paint m3 $gx1 [expr {$gy - 0.1}] $bx2 [expr {$gy + 0.1}]
            drivers_gate $m1 bottom
            drivers_gate $m3 bottom
            lassign [drivers_bar $m2 top] tx1 ty
            drivers_paint m3 $tx1 [expr {$ty - 0.1}] [expr {$en_x + 0.3}] [expr {$ty + 0.1}]
            drivers_gate $m2 top
            drivers_gate $m4 top
            drivers_via via3 [expr {$en_x - 0.2}] [expr {$ty - 0.1}] [expr {$en_x + 0.2}] [expr {$ty + 0.1}] {0 0} {0.05 0.05}
            set en_top [expr {$ty + 0.15}]
            drivers_via via3 [expr {$spine - 0.2}] [expr {$gy - 0.1}] [expr {$spine + 0.2}] [expr {$gy + 0.1}] {0 0} {0.05 0.05}
            drivers_vline m4 $spine 0.5 0 [expr {$gy + 0.15}]

            set drains [concat [drivers_stripes $m1 drain] [drivers_stripes $m2 drain] [drivers_stripes $m3 drain]]
            drivers_paint m3 [expr {[tcl::mathfunc::min {*}$drains] - 0.15}] $up1 [expr {[tcl::mathfunc::max {*}$drains] + 0.15}] $up2
            drivers_taps [list $m1 $m2 $m3] drain $up1 $up2
            set mids [concat [drivers_stripes $m3 source] [drivers_stripes $m4 drain]]
            drivers_paint m3 [expr {[tcl::mathfunc::min {*}$mids] - 0.15}] $low1 [expr {[tcl::mathfunc::max {*}$mids] + 0.15}] $low2
            drivers_taps [list $m3] source $low1 $low2
            drivers_taps [list $m4] drain $low1 $low2
            drivers_paint m3 [expr {[lindex [drivers_stripes $m4 source] 0] - 0.15}] $up1 $vss_right $up2
            drivers_taps [list $m4] source $up1 $up2
            drivers_ring $m4 right $up1 $up2
            drivers_via via3 [expr {$vss_left + 0.3}] $up1 [expr {$vss_right - 0.3}] $up2 {0 0} {0 0}
        } else {
            set gate_devices [lrange [concat $pdevs $ndevs] 0 $count]
            lassign [drivers_bar [lindex $gate_devices end] bottom] bx1 by bx2
            drivers_paint m3 $gx1 [expr {$gy - 0.1}] $bx2 [expr {$gy + 0.1}]
            foreach device $gate_devices {drivers_gate $device bottom}
            drivers_via via3 [expr {$spine - 0.2}] [expr {$gy - 0.1}] [expr {$spine + 0.2}] [expr {$gy + 0.1}] {0 0} {0.05 0.05}
            drivers_vline m4 $spine 0.5 [expr {$previous_drain - 0.05}] [expr {$gy + 0.15}]

            set drains [concat {*}[lmap device [concat $pdevs $ndevs] {drivers_stripes $device drain}]]
            drivers_paint m3 [expr {[tcl::mathfunc::min {*}$drains] - 0.15}] $up1 [expr {[tcl::mathfunc::max {*}$drains] + 0.15}] $up2
            drivers_taps [concat $pdevs $ndevs] drain $up1 $up2
            set nsources [concat {*}[lmap device $ndevs {drivers_stripes $device source}]]
            drivers_paint m3 [expr {[tcl::mathfunc::min {*}$nsources] - 0.15}] $low1 $vss_right $low2
            drivers_taps $ndevs source $low1 $low2
            drivers_ring $last right $low1 $low2
            drivers_via via3 [expr {$vss_left + 0.3}] $low1 [expr {$vss_right - 0.3}] $low2 {0 0} {0 0}
        }
        if {$row ne "3"} {
            drivers_via via3 [expr {$spine - 0.2}] [expr {$up1 + 0.05}] [expr {$spine + 0.2}] [expr {$up2 - 0.05}] {0 0} {0.05 0}
        }
        set previous_drain $up1
        set last_baseline $baseline
        set last_up [list $up1 $up2]
        set last_p [lindex $pdevs 0]
        set last_n $ndevs
        set baseline [expr {$baseline + $wmax + 1.27 + 1.0 + 0.83}]
    }

    # enb from the inverter up to the top bar of the output pull-down
    set m13 [lindex $last_n end]
    lassign [drivers_bar $m13 top] tx1 ty tx2
    drivers_paint m3 [expr {$enb_x - 0.25}] [expr {$ty - 0.1}] $tx2 [expr {$ty + 0.1}]
    drivers_gate $m13 top
    drivers_pads $m13
    drivers_via via3 [expr {$enb_x - 0.2}] [expr {$ty - 0.1}] [expr {$enb_x + 0.2}] [expr {$ty + 0.1}] {0 0} {0.05 0.05}
    drivers_vline m4 $enb_x 0.5 [expr {$ye - 0.15}] [expr {$ty + 0.15}]

    # output: drain strap up to a metal5 plate and the stub at the top edge
    lassign $last_up up1 up2
    set top [expr {$last_baseline + 4.5 + 1.27 + 2.5}]
    set out_left [expr {[dict get $last_p x] - [dict get $last_p ringx]}]
    set out_right [expr {[dict get $m13 x] + [dict get $m13 ringx]}]
    set pieces [concat [list [list [expr {$out_left + 0.3}] [expr {$pright - 0.6}]]] \
        [list [list [expr {$nleft + 0.6}] [expr {$out_right - 0.3}]]]]
    foreach piece $pieces {
        lassign $piece x1 x2
        set n [expr {int(($x2 - $x1 + 0.6) / 1.6)}]
        for {set k 0} {$k < $n} {incr k} {
            set x [expr {$x1 + $k * 1.6}]
            drivers_stack $x [expr {$up1 + 0.05}] [expr {$x + 1.0}] [expr {$up2 - 0.05}]
        }
    }
    set centre [expr {($out_left + $out_right) / 2.0}]
    drivers_paint m5 $out_left [expr {$up1 - 0.05}] $out_right [expr {$top - 2.0}]
    drivers_paint m5 [expr {$centre - 3.0}] [expr {$top - 2.5}] [expr {$centre + 3.0}] $top

    # vertical lines and buses
    drivers_vline m4 $vdd_x 0.6 0 $vdd_top
    drivers_vline m4 $en_x 0.6 0 $en_top
    drivers_paint m4 $bus_left 0 $bus_right $low2
    drivers_paint m5 $bus_left 0 $bus_right $low2
    drivers_via via4 [expr {$bus_left + 0.2}] 0.2 [expr {$bus_right - 0.2}] [expr {$low2 - 0.2}] {0 0} {0 0}
    drivers_paint m4 $vss_left 0 $vss_right [expr {$last_baseline + 1.5}]

    return [dict create width [expr {$vss_right}] height $top out $centre \
        vdd $vdd_x in $spine en $en_x vss [list $vss_left $vss_right] vdrv_sw [list $bus_left $bus_right]]
}

proc drivers_at {chain_x sign name offset} {
    return [expr {[dict get $chain_x $name] + [dict get $sign $name] * $offset}]
}

proc drivers_draw {} {
    global drivers_pins drivers_cells
    set drivers_pins [dict create pins {}]
    set drivers_cells {}
    set chain [drivers_chain]

    load drivers_cap -silent
    box values 0 0 0 0
    sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] {w 50 l 50 doports 0}]
    set chain_width [dict get $chain width]

    # header: 96-finger pmos with its inverter
    set m3 [drivers_device p 4 0.13 96 viagl]
    set m1 [drivers_device p 3 0.13 1]
    set m2 [drivers_device n 2 0.13 1 viagr]
    set header_width [expr {[drivers_width [list $m3 $m1]] + 2.6 + [drivers_width [list $m2]]}]

    # floorplan
    set margin 1.0
    set gap 2.0
    set half [expr {$margin + 2 * $chain_width + $gap + 2.0}]
    set width [expr {2 * $half + $header_width}]
    set mid [expr {$width / 2.0}]
    set cap_size 51.2
    set cap_pitch [expr {$cap_size + 1.0}]
    set cap_bottom 10.0
    set cap_top [expr {$cap_bottom + $cap_size}]
    set base [expr {$cap_top + 2.0}]
    set height [expr {$base + [dict get $chain height]}]

    load drivers -silent
    box values 0 0 0 0

    # chains, q half mirrored
    set origins [list i $margin ib [expr {$margin + $chain_width + $gap}]]
    foreach {name x} $origins {
        box values ${x}um ${base}um ${x}um ${base}um
        getcell drivers_chain child 0 0 parent [drivers_snap $x]um [drivers_snap $base]um
        set mirror [expr {$width - $x}]
        getcell drivers_chain h child 0 0 parent [drivers_snap $mirror]um [drivers_snap $base]um
    }
    set names {i ib q qb}
    set chain_x [dict create i $margin ib [expr {$margin + $chain_width + $gap}] \
        q [expr {$width - $margin}] qb [expr {$width - $margin - $chain_width - $gap}]]
    set sign {i 1 ib 1 q -1 qb -1}

    # header rows sit on the vdrv_sw band
    set baseline [expr {$base + 1.5}]
    set header_left [expr {$half}]
    lassign [drivers_row [list $m3 $m1] $header_left $baseline] m3 m1
    set m2 [lindex [drivers_row [list $m2] [expr {$header_left + [drivers_width [list $m3 $m1]] + 2.6}] $baseline] 0]
    set low1 [expr {$baseline + 0.45}]
    set low2 [expr {$baseline + 1.45}]
    set up1 [expr {$baseline + 3.0}]
    set up2 [expr {$baseline + 4.0}]

    # vdrv: sources and ring to a metal4 plate and the pin
    set sources [concat [drivers_stripes $m3 source] [drivers_stripes $m1 source]]
    drivers_paint m3 [expr {[dict get $m3 x] - [dict get $m3 ringx] - 0.2}] $low1 [expr {[tcl::mathfunc::max {*}$sources] + 0.15}] $low2
    drivers_taps [list $m3 $m1] source $low1 $low2
    drivers_ring $m3 left $low1 $low2
    set plate_left [expr {[dict get $m3 x] - [dict get $m3 ringx] + 0.5}]
    set plate_right [expr {[dict get $m3 x] + [dict get $m3 ringx] - 0.5}]
    drivers_via via3 $plate_left [expr {$low1 + 0.05}] $plate_right [expr {$low2 - 0.05}]
    drivers_paint m4 [expr {$mid - 4.0}] 0 [expr {$mid + 4.0}] $low2

    # vdrv_sw: drains to the metal5 band
    set drains [drivers_stripes $m3 drain]
    drivers_paint m3 [expr {[tcl::mathfunc::min {*}$drains] - 0.15}] $up1 [expr {[tcl::mathfunc::max {*}$drains] + 0.15}] $up2
    drivers_taps [list $m3] drain $up1 $up2
    for {set x $plate_left} {$x + 1.0 < $plate_right} {set x [expr {$x + 1.6}]} {
        drivers_stack $x [expr {$up1 + 0.05}] [expr {$x + 1.0}] [expr {$up2 - 0.05}]
    }
    set band_left [expr {$margin + 1.0}]
    set band_right [expr {$width - $margin - 1.0}]
    drivers_paint m5 $band_left $base $band_right [expr {$base + 4.0}]
    drivers_paint m5 [dict get $m3 x] $base [expr {$plate_right + 0.5}] [expr {$up2 + 0.5}]
    drivers_paint m5 [expr {$plate_left - 0.5}] $base [dict get $m3 x] [expr {$up2 + 0.5}]

    # inverter: en to g
    set gate_x [expr {[drivers_right $m1] + 0.7}]
    set en_x [expr {[drivers_right $m1] + 1.9}]
    set g1 [expr {$baseline + 1.75}]
    set g2 [expr {$baseline + 2.0}]
    set d1 [lindex [drivers_stripes $m1 drain] 0]
    set d2 [lindex [drivers_stripes $m2 drain] 0]
    drivers_paint m3 [expr {$d1 - 0.15}] $g1 [expr {$d2 + 0.15}] $g2
    drivers_taps [list $m1 $m2] drain $g1 $g2
    drivers_via via3 [expr {$gate_x - 0.2}] $g1 [expr {$gate_x + 0.2}] $g2 {0 0} {0.05 0.05}
    lassign [drivers_bar $m3 top] tx1 ty
    drivers_paint m3 $tx1 [expr {$ty - 0.1}] [expr {$gate_x + 0.25}] [expr {$ty + 0.1}]
    drivers_gate $m3 top
    drivers_via via3 [expr {$gate_x - 0.2}] [expr {$ty - 0.1}] [expr {$gate_x + 0.2}] [expr {$ty + 0.1}] {0 0} {0.05 0.05}
    drivers_vline m4 $gate_x 0.5 [expr {$g1 - 0.05}] [expr {$ty + 0.15}]
    lassign [drivers_bar $m1 bottom] bx1 by
    lassign [drivers_bar $m2 bottom] cx1 cy cx2
    drivers_paint m3 $bx1 [expr {$by - 0.1}] $cx2 [expr {$by + 0.1}]
    drivers_gate $m1 bottom
    drivers_gate $m2 bottom
    drivers_pads $m1
    drivers_pads $m2
    drivers_via via3 [expr {$en_x - 0.2}] [expr {$by - 0.1}] [expr {$en_x + 0.2}] [expr {$by + 0.1}] {0 0} {0.05 0.05}

    # inverter pull-down source to the qb chain's vss bus
    set s2 [lindex [drivers_stripes $m2 source] 0]
    lassign [dict get $chain vss] vl vr
    set qb_vss [drivers_at $chain_x $sign qb $vl]
    drivers_paint m3 [expr {$s2 - 0.15}] $low1 [expr {$qb_vss - 0.5}] $low2
    drivers_taps [list $m2] source $low1 $low2
    drivers_ring $m2 right $low1 $low2
    drivers_via via3 [expr {$qb_vss - 4.7}] [expr {$low1 + 0.05}] [expr {$qb_vss - 0.8}] [expr {$low1 + 0.45}] {0 0} {0 0}

    # decoupling: four 50 um cmim, bottom plates joined into one vss plate
    set cap_y [expr {$cap_bottom + $cap_size / 2.0}]
    set cap_left [expr {$mid - 2 * $cap_pitch + $cap_pitch / 2.0}]
    for {set k 0} {$k < 4} {incr k} {
        set x [drivers_snap [expr {$cap_left + $k * $cap_pitch}]]
        box values ${x}um ${cap_y}um ${x}um ${cap_y}um
        getcell drivers_cap child 0 0 parent ${x}um [drivers_snap $cap_y]um
        drivers_paint m6 [expr {$x - 5.0}] [expr {$cap_y + 20.0}] [expr {$x + 5.0}] [expr {$base + 3.95}]
        drivers_via via5 [expr {$x - 4.5}] [expr {$base + 0.6}] [expr {$x + 4.5}] [expr {$base + 3.4}] {0.1 0.1} {0.42 0.42}
    }
    set plate_x1 [expr {$cap_left - $cap_size / 2.0}]
    set plate_x2 [expr {$cap_left + 3 * $cap_pitch + $cap_size / 2.0}]
    drivers_paint m5 $plate_x1 $cap_bottom $plate_x2 $cap_top

    # chain lines down to the buses and pins
    set vdd_y 3.0
    set en_y 5.0
    set xs_vdd {}
    set xs_en [list $en_x]
    foreach name $names {
        set vdd [drivers_at $chain_x $sign $name [dict get $chain vdd]]
        set en [drivers_at $chain_x $sign $name [dict get $chain en]]
        set in [drivers_at $chain_x $sign $name [dict get $chain in]]
        set v1 [drivers_at $chain_x $sign $name $vl]
        set v2 [drivers_at $chain_x $sign $name $vr]
        lappend xs_vdd $vdd
        lappend xs_en $en
        drivers_vline m4 $vdd 0.6 [expr {$vdd_y - 0.3}] $base
        drivers_vline m4 $en 0.6 [expr {$en_y - 0.3}] $base
        drivers_via via3 [expr {$vdd - 0.2}] [expr {$vdd_y - 0.25}] [expr {$vdd + 0.2}] [expr {$vdd_y + 0.25}] {0.05 0} {0.05 0.05}
        drivers_via via3 [expr {$en - 0.2}] [expr {$en_y - 0.25}] [expr {$en + 0.2}] [expr {$en_y + 0.25}] {0.05 0} {0.05 0.05}
        drivers_vline m4 $in 0.5 1.0 $base
        drivers_label $name m4 [expr {$in - 0.5}] 0 [expr {$in + 0.5}] 1.0
        drivers_paint m4 [expr {min($v1, $v2)}] [expr {$cap_bottom + 1.0}] [expr {max($v1, $v2)}] $base
        drivers_via via4 [expr {min($v1, $v2) + 0.3}] [expr {$cap_bottom + 2.0}] [expr {max($v1, $v2) - 0.3}] [expr {$cap_top - 2.0}] {0 0} {0 0}
    }
    drivers_vline m4 $en_x 0.6 [expr {$en_y - 0.3}] [expr {$by + 0.15}]
    drivers_via via3 [expr {$en_x - 0.2}] [expr {$en_y - 0.25}] [expr {$en_x + 0.2}] [expr {$en_y + 0.25}] {0.05 0} {0.05 0.05}
    drivers_paint m3 [expr {[tcl::mathfunc::min {*}$xs_vdd] - 0.35}] [expr {$vdd_y - 0.3}] [expr {[tcl::mathfunc::max {*}$xs_vdd] + 0.35}] [expr {$vdd_y + 0.3}]
    drivers_paint m3 [expr {[tcl::mathfunc::min {*}$xs_en] - 0.35}] [expr {$en_y - 0.3}] [expr {[tcl::mathfunc::max {*}$xs_en] + 0.35}] [expr {$en_y + 0.3}]

    # pins at the bottom edge
    set vdd_pin [expr {$mid - 9.0}]
    set en_pin [expr {$mid - 6.0}]
    set vss_pin [expr {$mid + 8.0}]
    drivers_vline m4 $vdd_pin 0.6 1.0 [expr {$vdd_y + 0.3}]
    drivers_via via3 [expr {$vdd_pin - 0.2}] [expr {$vdd_y - 0.25}] [expr {$vdd_pin + 0.2}] [expr {$vdd_y + 0.25}] {0.05 0} {0.05 0.05}
    drivers_label vdd m4 [expr {$vdd_pin - 0.5}] 0 [expr {$vdd_pin + 0.5}] 1.0
    drivers_vline m4 $en_pin 0.6 1.0 [expr {$en_y + 0.3}]
    drivers_via via3 [expr {$en_pin - 0.2}] [expr {$en_y - 0.25}] [expr {$en_pin + 0.2}] [expr {$en_y + 0.25}] {0.05 0} {0.05 0.05}
    drivers_label drv_en m4 [expr {$en_pin - 0.5}] 0 [expr {$en_pin + 0.5}] 1.0
    drivers_label vdrv m4 [expr {$mid - 4.0}] 0 [expr {$mid + 4.0}] 1.0
    drivers_paint m4 [expr {$vss_pin - 2.5}] 1.0 [expr {$vss_pin + 2.5}] [expr {$cap_bottom + 4.0}]
    drivers_via via4 [expr {$vss_pin - 2.2}] [expr {$cap_bottom + 0.8}] [expr {$vss_pin + 2.2}] [expr {$cap_bottom + 3.7}] {0 0} {0 0}
    drivers_label vss m4 [expr {$vss_pin - 2.5}] 0 [expr {$vss_pin + 2.5}] 1.0

    # outputs at the top edge
    foreach name $names out {gi gib gq gqb} {
        set x [drivers_at $chain_x $sign $name [dict get $chain out]]
        drivers_label $out m5 [expr {$x - 3.0}] [expr {$height - 0.5}] [expr {$x + 3.0}] $height
    }

    dict set drivers_pins width [drivers_snap $width]
    dict set drivers_pins height [drivers_snap $height]
    return $drivers_pins
}

# node joint between two lattices at the centre: a-end lines from the left, b-end lines from the right,
# carried on TopMetal1 under risers that take both nets up to the top edge
proc joint {y top p_riser n_riser p_net n_net} {
    global centre
    foreach side {-1 -1 1 1} y1 {12.3 -17.2 1.8 -6.7} y2 {17.2 -12.3 6.7 -1.8} net {p n n p} {
        lassign [set ${net}_riser] r1 r2
        set end [expr {$centre + $side * 17}]
        set stub [expr {$centre + $side * 14.5}]
        set far [expr {$centre + ($side < 0 ? $r2 : $r1)}]
        rect m7 $end [expr {$y + $y1}] $stub [expr {$y + $y2}]
        rect via6 [expr {$end - $side * 0.5}] [expr {$y + $y1}] $stub [expr {$y + $y2}]
        rect m6 [expr {$end - $side * 0.5}] [expr {$y + $y1}] $far [expr {$y + $y2}]
        rect via6 [expr {$centre + $r1}] [expr {$y + $y1}] [expr {$centre + $r2}] [expr {$y + $y2}]
    }
    foreach net {p n} bottom {-6.7 -17.2} {
        lassign [set ${net}_riser] r1 r2
        rect m7 [expr {$centre + $r1}] [expr {$y + $bottom}] [expr {$centre + $r2}] $top
        pin [set ${net}_net] m7 [expr {$centre + $r1}] [expr {$top - 2}] [expr {$centre + $r2}] $top
    }
}

# box between offsets d1 and d2 from the centre line, outward to the left for side 1 and to the right for -1
proc side {layer s d1 y1 d2 y2} {
    global centre
    rect $layer [expr {$centre - $s * $d1}] $y1 [expr {$centre - $s * $d2}] $y2
}

# rfcore: drivers at the bottom, lattices ar and ta in the middle row, quads and lattices b and a on top
set floor {quad_x 141.0 lattice 50.0 middle 130.7 upper 177.0}
proc draw_rfcore {drivers} {
    global floor quad centre
    dict with floor {}
    set pins [dict get $drivers pins]
    set base [dict get $drivers height]
    set centre [expr {[dict get $drivers width] / 2}]
    set xc $centre
    set ym $middle
    set yq $upper
    set half [expr {[dict get $quad drain] + 1.64 + [dict get $quad band]}]
    set top [expr {$yq + $half}]
    set edge [expr {$quad_x + 1.5 * [dict get $quad cell] + [dict get $quad tm1_x] + 4 + 2 * [dict get $quad strip]}]
    load rfcore
    place drivers 0 0
    place swquad [expr {$xc - $quad_x}] $yq
    place swquad [expr {$xc + $quad_x}] $yq h
    place latcap [expr {$xc - $lattice}] $yq h
    place latcap [expr {$xc + $lattice + 4}] $yq h
    place latcap [expr {$xc - $lattice}] $ym h
    place latcap [expr {$xc + $lattice + 4}] $ym h

    # ant and m: joints at the centre
    joint $ym $top {-12 -8} {8 12} ant_p ant_n
    joint $yq $top {-6 -2} {2 6} m_p m_n

    # s2 and s1: quad b buses straight up to the top edge, the lattice lines joined under them
    set b_in [dict get $quad b_in]
    set b_out [dict get $quad b_out]
    foreach s {1 -1} p {s2_p s1_p} n {s2_n s1_n} {
        side m7 $s 110 [expr {$yq + $b_in}] 102 $top
        side m7 $s 110 [expr {$yq - $b_out}] 92 [expr {$yq - $b_in}]
        side m7 $s 100 [expr {$yq - ($s > 0 ? $b_out : 17.2)}] 92 $top
        pin $p m7 [expr {$xc - $s * 110}] [expr {$top - 2}] [expr {$xc - $s * 102}] $top
        pin $n m7 [expr {$xc - $s * 100}] [expr {$top - 2}] [expr {$xc - $s * 92}] $top
    }
    side m7 1 92 [expr {$yq + 1.8}] 87 [expr {$yq + 6.7}]
    side m7 1 89.5 [expr {$yq - 6.7}] 87 [expr {$yq - 1.8}]
    side via6 1 89.5 [expr {$yq - 6.7}] 87.5 [expr {$yq - 1.8}]
    side m6 1 108 [expr {$yq - 6.7}] 87.5 [expr {$yq - 1.8}]
    side m6 1 108 [expr {$yq - 6.7}] 104 [expr {$yq + 6.7}]
    side via6 1 108 [expr {$yq + 1.8}] 104 [expr {$yq + 6.7}]
    side m7 -1 92 [expr {$yq - 17.2}] 87 [expr {$yq - 12.3}]
    side m7 -1 89.5 [expr {$yq + 12.3}] 87 [expr {$yq + 17.2}]
    side via6 -1 89.5 [expr {$yq + 12.3}] 87.5 [expr {$yq + 17.2}]
    side m6 -1 106 [expr {$yq + 12.3}] 87.5 [expr {$yq + 17.2}]
    side via6 -1 106 [expr {$yq + 12.3}] 102 [expr {$yq + 17.2}]

    # rx and tx: pins on the quad ends, a_p strip down on TopMetal2, a_n strip down on TopMetal1
    set ap [expr {$quad_x + 1.5 * [dict get $quad cell] + [dict get $quad tm1_x] + 2}]
    set ap2 [expr {$ap + [dict get $quad strip]}]
    set an [expr {$ap2 + 2}]
    # the tx link runs 1.6 um below its lattice line and 3 um into it, 5 um clear of the 8 um a_p band above (TM2.bR)
    foreach s {1 -1} p {rx_p tx_p} n {rx_n tx_n} {
        set y_p [expr {$s > 0 ? -6.7 : 10.7}]
        set y_n [expr {$s > 0 ? 1.8 : -17.2}]
        set into [expr {$s > 0 ? 87 : 84}]
        side m7 $s $ap [expr {$ym + $y_p}] $ap2 [expr {$yq - $half}]
        side m7 $s $ap2 [expr {$ym + $y_p}] $into [expr {$ym + $y_p + 4.9}]
        side m6 $s $edge [expr {$ym + $y_n}] $an [expr {$yq - [dict get $quad drain]}]
        side m6 $s $edge [expr {$ym + $y_n}] 87.5 [expr {$ym + $y_n + 4.9}]
        side via6 $s 89.5 [expr {$ym + $y_n}] 87.5 [expr {$ym + $y_n + 4.9}]
        side m7 $s 89.5 [expr {$ym + $y_n}] 87 [expr {$ym + $y_n + 4.9}]
        pin $p m7 [expr {$xc - $s * $edge}] [expr {$yq - $half}] [expr {$xc - $s * ($edge - 2)}] [expr {$yq - $half + 8}]
        pin $n m7 [expr {$xc - $s * $edge}] [expr {$yq + $half - 8}] [expr {$xc - $s * ($edge - 2)}] [expr {$yq + $half}]
    }

    # gates: ph up on Metal4 from its pin, phb along Metal5 above the drivers and up beside the quad
    foreach s {1 -1} ph {gi gq} phb {gib gqb} {
        set gx [dict get $pins $ph x]
        rect m5 [expr {$gx - 3}] [expr {$base - 0.5}] [expr {$gx + 3}] [expr {$base + 2}]
        rect via4 [expr {$gx - 1}] [expr {$base + 0.5}] [expr {$gx + 1}] [expr {$base + 1.8}]
        rect m4 [expr {$gx - 1}] [expr {$base + 0.5}] [expr {$gx + 1}] [expr {$yq + 1.6}]
        rect via3 [expr {$gx - 1}] [expr {$yq + 0.6}] [expr {$gx + 1}] [expr {$yq + 1.6}]
        side m3 $s 111 [expr {$yq + 0.6}] [expr {$s * ($xc - $gx) - 1}] [expr {$yq + 1.6}]
        set gx [dict get $pins $phb x]
        rect m5 [expr {$gx - 3}] [expr {$base - 0.5}] [expr {$gx + 3}] [expr {$base + 4.8}]
        side m5 $s 111.5 [expr {$base + 2.8}] [expr {$s * ($xc - $gx) - 3}] [expr {$base + 4.8}]
        side m5 $s 111.5 [expr {$base + 2.8}] 109.5 [expr {$yq - 0.6}]
        side via4 $s 111.5 [expr {$yq - 1.6}] 109.5 [expr {$yq - 0.6}]
        side via3 $s 111.5 [expr {$yq - 1.6}] 109.5 [expr {$yq - 0.6}]
        side m3 $s 111.5 [expr {$yq - 1.6}] 110 [expr {$yq - 0.6}]
    }

    # vss: quad ties down on Metal5 to a TopMetal1 trunk under the middle row, lattice shunt bars on the
    # trunk and on TopMetal1 links, the trunk down the left side to the drivers' pin
    set trunk [expr {$ym - 24.2}]
    set tie [expr {$quad_x + 1.5 * [dict get $quad cell] + [dict get $quad tie]}]
    foreach s {1 -1} {
        foreach via {via1 via2 via3 via4} {
            side $via $s $tie [expr {$yq - 3}] [expr {$tie + 0.72}] [expr {$yq + 3}]
        }
        side m5 $s $tie $trunk [expr {$tie + 1.52}] [expr {$yq + 3}]
        side via5 $s [expr {$tie + 0.1}] [expr {$trunk + 0.3}] [expr {$tie + 1.42}] [expr {$trunk + 2.7}]
        side via5 $s [expr {$tie + 0.1}] [expr {$yq - 20.88}] [expr {$tie + 1.42}] [expr {$yq - 19.88}]
        side m6 $s [expr {$tie + 1.74}] [expr {$yq - 21.2}] [expr {$s > 0 ? 82.54 : 74.6}] [expr {$yq - 19.56}]
    }
    rect m6 [expr {$xc - 29.4}] [expr {$yq - 21.2}] [expr {$xc + 21.46}] [expr {$yq - 19.56}]
    set left [expr {$xc - $tie - 1.52}]
    rect m6 $left $trunk [expr {2 * $xc - $left}] [expr {$trunk + 3}]
    rect m6 $left -6 [expr {$left + 2}] [expr {$trunk + 3}]
    set vss [dict get $pins vss x]
    rect m6 $left -6 [expr {$vss + 2.5}] -4
    rect via5 [expr {$vss - 2.18}] -5.68 [expr {$vss + 2.18}] -4.32
    rect via4 [expr {$vss - 2.18}] -5.68 [expr {$vss + 2.18}] -4.32

    # driver pins brought below the cell
    dict for {name p} $pins {
        if {[dict get $p y] > 1} continue
        set x [dict get $p x]
        set w [expr {[dict get $p width] / 2}]
        rect m4 [expr {$x - $w}] [expr {$name eq "vss" ? -6 : -1.5}] [expr {$x + $w}] 0.5
        pin $name m4 [expr {$x - $w}] -1.5 [expr {$x + $w}] -0.5
    }
}

draw_half
draw_quad
draw_cap capcross $cross
draw_cap capshunt $shunt
draw_latcap
draw_rfcore [drivers_draw]
foreach cell {swquad latcap rfcore} {
    load $cell
    gds write $root/build/layout/$cell.gds
}
quit -noprompt
