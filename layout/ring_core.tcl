# SIZES
# Every width of the stage and the tail is set here, and the finger counts follow from it.
set width {
    M1 21.6  M2 2.7   M3 0.9   M4 5.4   M5 18    M6 2.25  M7 0.75  M8 4.5   M9 0.42
    M10 21.6 M11 2.7  M12 0.9  M13 5.4  M14 18   M15 2.25 M16 0.75 M17 4.5  M18 0.42
    tail 34  T2 6     T3 0.42  T4 0.42  T5 0.42
}

# Tallest finger of each kind of device
set finger_limit {enable_p 7.2 input_p 4.0 switch 4.0 enable_n 1.8 input_n 2.0 tail 8.5 tail_p 3.0}

# STAGE STRIPS
# One strip of shared diffusion in each row, read from left to right: name, model, length, the
# two diffusion nets, gate net and kind. Input gates run into the channel between the rows and
# must stand over each other in the two rows. Every other gate joins a poly bar on the outer side.
# A device whose nets do not meet its neighbour's starts a new island.
set stage_p {
    M5  pfet_01v8     0.15 of_p vdd  fkb  enable_p
    M1  pfet_01v8     0.15 vdd  om_p lkb  enable_p
    M2  pfet_01v8     0.15 om_p o    mo   input_p
    M6  pfet_01v8     0.15 o    of_p fo   input_p
    M15 pfet_01v8     0.15 ef_p e    fe   input_p
    M11 pfet_01v8     0.15 e    em_p me   input_p
    M10 pfet_01v8     0.15 em_p vdd  lkb  enable_p
    M14 pfet_01v8     0.15 vdd  ef_p fkb  enable_p
    M18 pfet_01v8     0.15 vdd  e    rstb switch
}
set stage_n {
    M9  nfet_01v8     0.15 o    vt   rst  switch
    M8  nfet_01v8_lvt 0.15 of_n vt   fk   enable_n
    M4  nfet_01v8_lvt 0.15 vt   om_n lk   enable_n
    M3  nfet_01v8_lvt 0.15 om_n o    mo   input_n
    M7  nfet_01v8_lvt 0.15 o    of_n fo   input_n
    M16 nfet_01v8_lvt 0.15 ef_n e    fe   input_n
    M12 nfet_01v8_lvt 0.15 e    em_n me   input_n
    M13 nfet_01v8_lvt 0.15 em_n vt   lk   enable_n
    M17 nfet_01v8_lvt 0.15 vt   ef_n fk   enable_n
}

# Dummies at the row ends, every terminal on the row's rail
set dummy_p {D1 pfet_01v8     0.15 vdd vdd vdd enable_p 7.2 2}
set dummy_n {D2 nfet_01v8_lvt 0.15 vt  vt  vt  enable_n 1.8 2}

# RING CONNECTIONS
# Cells 1 to 4 run left to right in row a, cells 8 to 5 in row b, mirrored in y, so cell k faces
# cell 9-k. Each stage net maps to the ring net named here.
set ring_cells {
    1 a 0 {mo ph15 me ph16 fo ph13 fe ph14 lk rstb lkb rst fk rstb fkb rst o ph1  e ph2}
    2 a 1 {mo ph2  me ph1  fo ph15 fe ph16 lk vdd  lkb vss fk rstb fkb rst o ph3  e ph4}
    3 a 2 {mo ph4  me ph3  fo ph2  fe ph1  lk vdd  lkb vss fk vdd  fkb vss o ph5  e ph6}
    4 a 3 {mo ph6  me ph5  fo ph4  fe ph3  lk vdd  lkb vss fk vdd  fkb vss o ph7  e ph8}
    5 b 3 {mo ph8  me ph7  fo ph6  fe ph5  lk vdd  lkb vss fk vdd  fkb vss o ph9  e ph10}
    6 b 2 {mo ph10 me ph9  fo ph8  fe ph7  lk vdd  lkb vss fk vdd  fkb vss o ph11 e ph12}
    7 b 1 {mo ph12 me ph11 fo ph10 fe ph9  lk vdd  lkb vss fk vdd  fkb vss o ph13 e ph14}
    8 b 0 {mo ph14 me ph13 fo ph12 fe ph11 lk vdd  lkb vss fk vdd  fkb vss o ph15 e ph16}
}

# Static gate lines, each a metal3 line: over the PMOS strip of each row, and in the middle
# between the two NMOS strips, nearest row a first.
set p_lines {vss rst rstb}
set n_lines {rstb rst vdd}

# TAIL
# T2 to T5 are M2 to M5 of the ring core's schematic.
set tail_n {
    T3  nfet_01v8     0.15 vdg  vt   rst  switch
}
set tail_p {
    T5  pfet_01v8     0.15 vdd  vdg  rst  switch
    T4  pfet_01v8     0.15 vdg  vt   rstb switch
    T2  pfet_01v8     0.15 vt   vdd  vdg  tail_p
}
set tail_length 0.18
set degeneration_length 3

# GRID
set gap 0.34            ;# shared contact between two gates
set gap_lvt 0.60        ;# shared contact between an LVT and a standard gate
set output_gap 0.34     ;# shared output contact between the two inputs of an inverter
set end 0.29            ;# contact at the end of an island
set island_space 0.27
set tap_offset 0.82     ;# supply tap over the PMOS bars
set track_pitch 0.8
set track_width 0.14
set shield_width 0.14
set track_width_of {}
set link_pitch 0.85
set weight_link 1.05    ;# capacitance of a um of shielded metal4 link against a um of track
set length_slack 1.2    ;# track a phase may fall short of the longest phase by

# DRAWING HELPERS
proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

# Row b is row a mirrored about y = 0.
set mirror 1
proc rect {layer x1 y1 x2 y2} {
    global mirror
    set y1 [expr {$mirror * $y1}]
    set y2 [expr {$mirror * $y2}]
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc mcon {x y} {
    square viali $x $y 0.085
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
}

proc via1 {x y} {
    square metal1 $x $y 0.16
    square metal2 $x $y 0.16
    square via1 $x $y 0.13
}

proc via2 {x y} {
    square metal2 $x $y 0.185
    square metal3 $x $y 0.25
    square via2 $x $y 0.14
}

proc via3 {x y} {
    square metal3 $x $y 0.25
    square metal4 $x $y 0.19
    square via3 $x $y 0.16
}

proc poly_contact {x y} {
    square poly $x $y 0.165
    square polycont $x $y 0.085
    rect locali [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
}

# FINGERS
# The fewest fingers no taller than the limit whose width lies on the 5 nm grid.
proc fingers {w limit} {
    set least [expr {int(ceil($w / $limit - 1e-9))}]
    for {set n $least} {$n < $least + 16} {incr n} {
        set units [expr {$w * 200.0 / $n}]
        if {abs($units - round($units)) < 1e-6} {
            return $n
        }
    }
    return $least
}

proc device_width {name} {
    global width
    if {[dict exists $width $name]} {
        return [dict get $width $name]
    }
    error "no width for $name"
}

# STRIP LAYOUT
# Returns the gates and contacts of a strip placed from x0, without drawing it. A gate is
# {x device model l height gate kind}, a contact {x1 x2 net height_left height_right}.
proc plan_strip {table x0 {widths {}}} {
    global finger_limit gap gap_lvt end island_space output_gap
    set gates {}
    set contacts {}
    set x $x0
    set last_net ""
    set last_model ""
    set last_height 0
    set count [expr {[llength $table] / 7}]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lrange $table [expr {$i * 7}] [expr {$i * 7 + 6}]] name model l a b gate kind
        if {[dict exists $widths $name]} {
            lassign [dict get $widths $name] height nf
        } else {
            set w [device_width $name]
            set nf [fingers $w [dict get $finger_limit $kind]]
            set height [expr {round(double($w) / $nf * 200.0) / 200.0}]
        }

        # Start on the net shared with the strip so far, or end on the next device's net.
        if {$last_net eq $a || $last_net eq $b} {
            set first $last_net
        } else {
            set first $a
            if {$i + 1 < $count} {
                set next [lrange $table [expr {($i + 1) * 7 + 3}] [expr {($i + 1) * 7 + 4}]]
                set other [expr {$nf % 2 ? $b : $a}]
                if {$other ni $next} {
                    set first $b
                }
            }
        }
        set second [expr {$first eq $a ? $b : $a}]

        set lvt_change [expr {$last_model ne "" && ([string match *lvt $model] != [string match *lvt $last_model])}]
        if {$last_net eq $first} {
            set shared [lindex $contacts end]
            set x1 [lindex $shared 0]
            set region [expr {$lvt_change ? $gap_lvt : ($first in {o e} ? $output_gap : $gap)}]
            lset contacts end [list $x1 [expr {$x1 + $region}] $first $last_height $height]
            set x [expr {$x1 + $region}]
        } else {
            if {$last_net ne ""} {
                set x [expr {$x + $island_space + ($lvt_change ? 0.2 : 0)}]
            }
            lappend contacts [list $x [expr {$x + $end}] $first 0 $height]
            set x [expr {$x + $end}]
        }
        for {set f 0} {$f < $nf} {incr f} {
            lappend gates [list [expr {$x + $l / 2.0}] $name $model $l $height $gate $kind]
            set x [expr {$x + $l}]
            set net [expr {$f % 2 ? $first : $second}]
            if {$f < $nf - 1} {
                lappend contacts [list $x [expr {$x + $gap}] $net $height $height]
                set x [expr {$x + $gap}]
            } else {
                lappend contacts [list $x [expr {$x + $end}] $net $height 0]
                set x [expr {$x + $end}]
            }
        }
        set last_net [lindex $contacts end 2]
        set last_model $model
        set last_height $height
    }
    return [list $gates $contacts]
}

# Draws a planned strip with its bottom edge at y0 (growing up, PMOS) or its top edge at y0
# (growing down, NMOS), with the contact columns.
proc draw_strip {plan y0 direction} {
    lassign $plan gates contacts
    foreach gate $gates {
        lassign $gate x name model l height
        set type [dict get {pfet_01v8 pfet nfet_01v8 nfet nfet_01v8_lvt nfetlvt} $model]
        rect $type [expr {$x - $l / 2.0}] $y0 [expr {$x + $l / 2.0}] [expr {$y0 + $direction * $height}]
    }
    set diffusion [expr {$direction > 0 ? "pdiffusion" : "ndiffusion"}]
    set contact [expr {$direction > 0 ? "pdcontact" : "ndcontact"}]
    foreach item $contacts {
        lassign $item x1 x2 net left right
        set tall [expr {max($left, $right)}]
        set low [expr {min($left, $right)}]
        if {$left == $right || $low == 0} {
            rect $diffusion $x1 $y0 $x2 [expr {$y0 + $direction * $tall}]
            if {$low == 0 && $left == 0} {
                set cx1 [expr {$x2 - 0.055 - 0.17}]
            } elseif {$low == 0} {
                set cx1 [expr {$x1 + 0.055}]
            } else {
                set cx1 [expr {($x1 + $x2) / 2.0 - 0.085}]
            }
        } else {
            # A step in height: the tall part keeps clear of the short gate's end.
            rect $diffusion $x1 $y0 $x2 [expr {$y0 + $direction * $low}]
            if {$left > $right} {
                rect $diffusion $x1 $y0 [expr {$x1 + 0.265}] [expr {$y0 + $direction * $tall}]
                set cx1 [expr {$x1 + 0.055}]
            } else {
                rect $diffusion [expr {$x2 - 0.265}] $y0 $x2 [expr {$y0 + $direction * $tall}]
                set cx1 [expr {$x2 - 0.055 - 0.17}]
            }
        }
        set cy1 [expr {$y0 + $direction * 0.06}]
        set cy2 [expr {$y0 + $direction * ($tall - 0.06)}]
        rect $contact $cx1 $cy1 [expr {$cx1 + 0.17}] $cy2
        rect locali $cx1 [expr {$y0 + $direction * -0.02}] [expr {$cx1 + 0.17}] [expr {$y0 + $direction * ($tall + 0.02)}]
    }
}

proc contact_x {item} {
    lassign $item x1 x2 net left right
    set low [expr {min($left, $right)}]
    if {$left == $right} {
        return [expr {($x1 + $x2) / 2.0}]
    } elseif {$low == 0 && $left == 0} {
        return [expr {$x2 - 0.14}]
    } elseif {$low == 0} {
        return [expr {$x1 + 0.14}]
    } elseif {$left > $right} {
        return [expr {$x1 + 0.14}]
    } else {
        return [expr {$x2 - 0.14}]
    }
}

proc contact_height {item} {
    return [expr {max([lindex $item 3], [lindex $item 4])}]
}

proc shift_plan {plan dx} {
    lassign $plan gates contacts
    set moved_gates {}
    foreach gate $gates {
        lset gate 0 [expr {[lindex $gate 0] + $dx}]
        lappend moved_gates $gate
    }
    set moved_contacts {}
    foreach item $contacts {
        lset item 0 [expr {[lindex $item 0] + $dx}]
        lset item 1 [expr {[lindex $item 1] + $dx}]
        lappend moved_contacts $item
    }
    return [list $moved_gates $moved_contacts]
}

proc plan_extent {plan} {
    set contacts [lindex $plan 1]
    return [list [lindex $contacts 0 0] [lindex $contacts end 1]]
}

proc gate_of {plan name} {
    foreach gate [lindex $plan 0] {
        if {[lindex $gate 1] eq $name} {
            return $gate
        }
    }
    error "no gate of $name"
}

proc map_net {map net suffix} {
    if {$net in {vdd vss vt rst rstb vdg vs vg}} {
        return $net
    }
    if {[dict exists $map $net]} {
        return [dict get $map $net]
    }
    return $net$suffix
}

# BARS AND STATIC GATES
# The gates of each device outside the channel join a bar at bar_y. Its contact sits over a
# stripe that stays inside the strip, clear of the rail stripes. Returns {x net} for each bar.
proc draw_bars {plan y0 y_edge direction rail map suffix} {
    lassign $plan gates contacts
    set bar_y [expr {$y_edge + $direction * 0.33}]
    set pads {}
    set used {}
    set devices {}
    foreach gate $gates {
        lassign $gate x name model l height net kind
        if {[string match input* $kind]} continue
        dict lappend devices $name $gate
    }
    dict for {name members} $devices {
        set first [lindex $members 0]
        set last [lindex $members end]
        set l [lindex $first 3]
        set x1 [expr {[lindex $first 0] - $l / 2.0}]
        set x2 [expr {[lindex $last 0] + $l / 2.0}]
        set net [map_net $map [lindex $first 5] $suffix]

        # Contact over a stripe of another net than the rail; a dummy ties to its rail stripe.
        set place ""
        set candidates {}
        foreach item $contacts {
            set cx [contact_x $item]
            if {$cx > $x1 - 0.6 && $cx < $x2 + 0.6} {
                lappend candidates [list $cx [lindex $item 2] [expr {$cx > $x1 && $cx < $x2}]]
            }
        }
        foreach inside {1 0} {
            foreach candidate $candidates {
                lassign $candidate cx cnet within
                if {$within != $inside || $place ne ""} continue
                set clear 1
                foreach taken $used {
                    if {abs($taken - $cx) < 0.5} {
                        set clear 0
                    }
                }
                if {$clear && ($net eq $rail) == ($cnet eq $rail)} {
                    set place $cx
                }
            }
        }
        if {$place eq ""} {
            error "no place for the bar contact of $name$suffix"
        }
        lappend used $place
        set x1 [expr {min($x1, $place - 0.165)}]
        set x2 [expr {max($x2, $place + 0.165)}]
        foreach member $members {
            lassign $member x - - l height
            rect poly [expr {$x - $l / 2.0}] [expr {$y0 - $direction * 0.13}] \
                [expr {$x + $l / 2.0}] $bar_y
        }
        rect poly $x1 [expr {$bar_y - 0.165}] $x2 [expr {$bar_y + 0.165}]
        poly_contact $place $bar_y
        if {$net eq $rail} {
            rect locali [expr {$place - 0.085}] $bar_y [expr {$place + 0.085}] $y_edge
        } else {
            lappend pads [list $place $net]
        }
    }
    return [list $bar_y $pads]
}

# Each bar contact rises or falls on metal2 to its static line.
proc bar_stubs {bar_y pads line_y} {
    foreach pad $pads {
        lassign $pad x net
        if {![dict exists $line_y $net]} {
            error "no static line for $net"
        }
        set y [dict get $line_y $net]
        mcon $x $bar_y
        via1 $x $bar_y
        rect metal2 [expr {$x - 0.07}] $bar_y [expr {$x + 0.07}] $y
        via2 $x $y
    }
}

# STRAPS
# Inside a strip every net that is not the rail joins on metal1 at a level of its own; level 0,
# next to the channel, carries the outputs. A contact too short for its level reaches it on a
# metal1 step, which no other strap may cross.
proc draw_straps {plan y_edge direction rail outputs} {
    lassign $plan gates contacts
    set members {}
    set tallest 0
    foreach item $contacts {
        set net [lindex $item 2]
        set tallest [expr {max($tallest, [contact_height $item])}]
        if {$net eq $rail} continue
        dict lappend members $net [list [contact_x $item] [expr {[contact_height $item] - 0.145}]]
    }
    set order {}
    dict for {net list} $members {
        set xs [lmap m $list {lindex $m 0}]
        set span [expr {[tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs]}]
        if {$net ni $outputs && [llength $list] < 2} continue
        lappend order [list $net [expr {$net in $outputs ? -1 : $span}]]
    }
    set placed {}
    set strap_y {}
    foreach item [lsort -real -index 1 $order] {
        set net [lindex $item 0]
        set list [dict get $members $net]
        set xs [lmap m $list {lindex $m 0}]
        set x1 [tcl::mathfunc::min {*}$xs]
        set x2 [tcl::mathfunc::max {*}$xs]
        set done 0
        for {set level [expr {$net in $outputs ? 0 : 1}]} {0.21 + 0.5 * $level <= $tallest - 0.145} {incr level} {
            set d [expr {0.21 + 0.5 * $level}]
            set steps {}
            foreach m $list {
                lassign $m x reach
                if {$reach < $d} {
                    lappend steps [list $x $reach]
                }
            }
            set free 1
            foreach other $placed {
                lassign $other onet od ox1 ox2 osteps
                if {abs($od - $d) < 0.01 && $x1 < $ox2 + 0.5 && $ox1 < $x2 + 0.5} {
                    set free 0
                }
                foreach step $steps {
                    lassign $step x reach
                    if {$od > $reach - 0.4 && $od < $d + 0.4 && $x > $ox1 - 0.45 && $x < $ox2 + 0.45} {
                        set free 0
                    }
                }
                foreach step $osteps {
                    lassign $step x reach
                    if {$d > $reach - 0.4 && $d < $od + 0.4 && $x > $x1 - 0.45 && $x < $x2 + 0.45} {
                        set free 0
                    }
                }
            }
            if {$free} {
                set done 1
                break
            }
        }
        if {!$done} {
            error "no strap level for $net"
        }
        lappend placed [list $net $d $x1 $x2 $steps]
        set y [expr {$y_edge + $direction * $d}]
        foreach m $list {
            lassign $m x reach
            if {$reach < $d} {
                set yc [expr {$y_edge + $direction * $reach}]
                mcon $x $yc
                rect metal1 [expr {$x - 0.115}] $yc [expr {$x + 0.115}] $y
            } else {
                mcon $x $y
            }
        }
        rect metal1 [expr {$x1 - 0.145}] [expr {$y - 0.115}] [expr {$x2 + 0.145}] [expr {$y + 0.115}]
        dict set strap_y $net $y
    }
    return $strap_y
}

# Rail stripes run from each rail contact across the bar to the rail's landing.
proc rail_stripes {plan y0 direction rail landing} {
    foreach item [lindex $plan 1] {
        if {[lindex $item 2] ne $rail} continue
        set x [contact_x $item]
        set from [expr {$y0 + $direction * ([contact_height $item] - 0.1)}]
        rect locali [expr {$x - 0.085}] $from [expr {$x + 0.085}] $landing
    }
}

# FLOOR PLAN
load ring_core -force
snap internal

# Stage strips, with the NMOS strip moved so that its inputs stand under the PMOS inputs.
set plan_p [plan_strip $stage_p 0]
set plan_n [plan_strip $stage_n 0]
set dx [expr {[lindex [gate_of $plan_p M2] 0] - [lindex [gate_of $plan_n M3] 0]}]
set plan_n [shift_plan $plan_n $dx]
foreach {p n} {M6 M7 M15 M16 M11 M12} {
    if {abs([lindex [gate_of $plan_p $p] 0] - [lindex [gate_of $plan_n $n] 0]) > 0.001} {
        error "input $p does not stand over $n"
    }
}
lassign [plan_extent $plan_p] p_left p_right
lassign [plan_extent $plan_n] n_left n_right
set cell_left [expr {min($p_left, $n_left)}]
set pitch [expr {max($p_right - $p_left, $n_right - $n_left) + $island_space}]
set p_shift [expr {$p_left - $cell_left}]
set n_shift [expr {$n_left - $cell_left}]

proc tallest {plan} {
    set h 0
    foreach gate [lindex $plan 0] {
        set h [expr {max($h, [lindex $gate 4])}]
    }
    return $h
}

# Dummy strips copy the outer fingers of the rows.
proc dummy_plan {row x0} {
    global dummy_p dummy_n
    set table [lrange [set dummy_$row] 0 6]
    lassign [lrange [set dummy_$row] 7 8] height nf
    return [plan_strip $table $x0 [list [lindex $table 0] [list $height $nf]]]
}
set dummy_width [expr {[lindex [plan_extent [dummy_plan p 0]] 1] + $island_space}]

# Heights in row a, from the middle (y = 0) up
set ptap_half 0.2
set vt_landing {0.255 0.485}
set n_bar_edge 1.3
set n_height [expr {max([tallest $plan_n], [lindex $dummy_n 7])}]
set n_top [expr {$n_bar_edge + $n_height}]

# CHANNEL PINS
# Every pin of a phase sits in the channel of its row: the inputs on their gates, the outputs on
# the metal1 column between the inputs of each inverter.
set x0 [expr {$dummy_width + 0.9}]
proc cell_x {column} {
    global x0 pitch
    return [expr {$x0 + $column * $pitch}]
}
foreach {cell row column nets} $ring_cells {
    set base [cell_x $column]
    foreach {device net} {M2 mo M6 fo M15 fe M11 me} {
        set x [expr {$base + $p_shift + [lindex [gate_of $plan_p $device] 0] - $p_left}]
        set phase [dict get $nets $net]
        dict lappend pins $phase [list $row $x gate [expr {$device in {M2 M15} ? -1 : 1}]]
    }
    foreach item [lindex $plan_p 1] {
        set net [lindex $item 2]
        if {$net ni {o e}} continue
        set x [expr {$base + $p_shift + [contact_x $item] - $p_left}]
        if {[info exists seen($cell$net)]} continue
        set seen($cell$net) 1
        dict lappend pins [dict get $nets $net] [list $row $x output 0]
        dict set outputs [dict get $nets $net] [list $row $x]
    }
}

# Links between the rows stand in the end columns, with shields between them.
set links {}
foreach phase [dict keys $pins] {
    set rows [lsort -unique [lmap pin [dict get $pins $phase] {lindex $pin 0}]]
    if {[llength $rows] == 2} {
        lappend links $phase
    }
}
proc permutations {items} {
    if {[llength $items] <= 1} {
        return [list $items]
    }
    set result {}
    foreach item $items {
        set rest [lsearch -all -inline -not -exact $items $item]
        foreach tail [permutations $rest] {
            lappend result [concat [list $item] $tail]
        }
    }
    return $result
}

# Metal2 length of a linked phase in both rows for a link at x
proc link_span {phase x} {
    global pins
    set total 0
    foreach row {a b} {
        set xs [list $x]
        foreach pin [dict get $pins $phase] {
            lassign $pin prow px kind side
            if {$prow eq $row} {
                lappend xs [expr {$px + 0.4 * $side}]
            }
        }
        set total [expr {$total + [tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs]}]
    }
    return $total
}

set link_x {}
foreach column {0 3} {
    set group {}
    foreach phase $links {
        set xs [lmap pin [dict get $pins $phase] {lindex $pin 1}]
        set mean [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
        if {abs($mean - [cell_x $column] - $pitch / 2.0) < $pitch} {
            lappend group [list $phase $mean]
        }
    }
    set count [llength $group]

    set centre [expr {[cell_x $column] + $pitch / 2.0}]
    set start [expr {$centre - ($count - 1) * $link_pitch}]
    set slots {}
    for {set i 0} {$i < $count} {incr i} {
        lappend slots [expr {$start + 2 * $i * $link_pitch}]
    }

    # Slots in the order that gives the least metal2 in both rows
    set best {}
    foreach order [permutations [lmap item $group {lindex $item 0}]] {
        set total 0
        foreach phase $order x $slots {
            set total [expr {$total + [link_span $phase $x]}]
        }
        if {$best eq "" || $total < [lindex $best 0] - 1e-6} {
            set best [list $total $order]
        }
    }
    foreach phase [lindex $best 1] x $slots {
        dict set link_x $phase $x
    }
    set link_shields($column) [list [expr {$start - $link_pitch}] [expr {$start + (2 * $count - 1) * $link_pitch}] $count]
}

# Track extents in each row, before levels
foreach phase [dict keys $pins] {
    foreach row {a b} {
        set xs {}
        foreach pin [dict get $pins $phase] {
            lassign $pin prow x kind side
            if {$prow eq $row} {
                lappend xs [expr {$x + 0.4 * $side}] [expr {$x - 0.2 * $side}]
            }
        }
        if {[dict exists $link_x $phase]} {
            lappend xs [dict get $link_x $phase]
        }
        if {[llength $xs]} {
            dict set extent $phase $row [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
        }
    }
}

# Levels, lowest free level from the left, which uses the fewest levels
proc assign_levels {extent} {
    global taken level_of
    foreach row {a b} {
        set order {}
        foreach phase [dict keys $extent] {
            if {[dict exists $extent $phase $row]} {
                lassign [dict get $extent $phase $row] x1 x2
                lappend order [list $phase [expr {$x2 - $x1}] $x1 $x2]
            }
        }
        set taken($row) {}
        foreach item [lsort -real -index 2 $order] {
            lassign $item phase - x1 x2
            set level 0
            while {1} {
                set free 1
                foreach other $taken($row) {
                    lassign $other tl ta tb
                    if {$tl == $level && $x1 < $tb + 0.8 && $ta < $x2 + 0.8} {
                        set free 0
                    }
                }
                if {$free} break
                incr level
            }
            lappend taken($row) [list $level $x1 $x2 $phase]
            dict set level_of $phase $row $level
        }
    }
}

set channel_bottom [expr {$n_top + 0.3}]
proc level_y {level} {
    global channel_bottom track_pitch
    return [expr {$channel_bottom + $level * $track_pitch}]
}

# Metal2 in both rows and the metal4 link of one phase, a um of link counted as weight_link um
proc phase_length {bare phase} {
    global link_x level_of weight_link
    set length 0
    foreach row {a b} {
        if {[dict exists $bare $phase $row]} {
            lassign [dict get $bare $phase $row] x1 x2
            set length [expr {$length + $x2 - $x1}]
        }
    }
    if {[dict exists $link_x $phase]} {
        set ya [level_y [dict get $level_of $phase a]]
        set yb [level_y [dict get $level_of $phase b]]
        set length [expr {$length + $weight_link * ($ya + $yb)}]
    }
    return $length
}

# Lengths: metal2 in both rows and the metal4 link, padded to within length_slack of the
# longest. The padding goes where the level is free, at both ends or at one.
proc padded {bare} {
    global link_x level_of weight_link x0 pitch track_width track_width_of length_slack
    global dummy_width
    set low [expr {$x0 - $dummy_width + 0.3}]
    set high [expr {$x0 + 4 * $pitch + $dummy_width - 0.3}]
    foreach phase [dict keys $bare] {
        dict set length_of $phase [phase_length $bare $phase]
    }
    set longest [tcl::mathfunc::max {*}[dict values $length_of]]
    set order {}
    dict for {phase length} $length_of {
        lappend order [list $phase [expr {max(0.0, $longest - $length_slack - $length)}]]
    }
    set extent $bare
    set done {}
    foreach item [lsort -real -decreasing -index 1 $order] {
        lassign $item phase pad
        set rows [dict keys [dict get $bare $phase]]

        # Room on either side of the track in each row, up to the next track on its level
        set room {}
        foreach row $rows {
            lassign [dict get $extent $phase $row] x1 x2
            set left [expr {$x1 - $low}]
            set right [expr {$high - $x2}]
            foreach other [dict keys $extent] {
                if {$other eq $phase || ![dict exists $extent $other $row]} continue
                if {[dict get $level_of $other $row] != [dict get $level_of $phase $row]} continue
                lassign [dict get $extent $other $row] o1 o2
                if {$o2 <= $x1} {
                    set left [expr {min($left, $x1 - $o2 - 0.8)}]
                } elseif {$o1 >= $x2} {
                    set right [expr {min($right, $o1 - $x2 - 0.8)}]
                }
            }
            lappend room $row [list [expr {max(0.0, $left)}] [expr {max(0.0, $right)}]]
        }

        # Half at each end where it fits, the rest where there is room, row by row
        set left_over $pad
        foreach row $rows {
            if {$left_over <= 0} break
            lassign [dict get $room $row] left right
            set take [expr {min($left_over, $left + $right)}]
            set on_left [expr {min($left, $take / 2.0)}]
            set on_right [expr {min($right, $take - $on_left)}]
            set on_left [expr {min($left, $take - $on_right)}]
            lassign [dict get $extent $phase $row] x1 x2
            dict set extent $phase $row [list [expr {$x1 - $on_left}] [expr {$x2 + $on_right}]]
            set left_over [expr {$left_over - $on_left - $on_right}]
        }
        # A phase left short takes a wider track, up to 12% more capacitance a um.
        if {$left_over > 0.05} {
            set length 0
            foreach row $rows {
                lassign [dict get $extent $phase $row] x1 x2
                set length [expr {$length + $x2 - $x1}]
            }
            set share [expr {min(1.0, $left_over / $length / 0.124)}]
            dict set track_width_of $phase [expr {$track_width + (0.26 - $track_width) * $share}]
            puts "[format %.2f $left_over] um short: $phase on a [format %.3f [dict get $track_width_of $phase]] um track"
        }
    }
    return $extent
}

proc level_count {} {
    global taken
    set count 0
    foreach row {a b} {
        foreach item $taken($row) {
            set count [expr {max($count, [lindex $item 0] + 1)}]
        }
    }
    return $count
}

# Whole levels of a row may change places. The order that leaves the longest phase shortest
# is kept, so that the padding is least; it brings the links near the middle.
proc longest_length {bare} {
    global link_x level_of weight_link
    set longest 0
    foreach phase [dict keys $bare] {
        set longest [expr {max($longest, [phase_length $bare $phase])}]
    }
    return $longest
}

proc order_levels {bare} {
    global level_of taken
    set count 0
    foreach row {a b} {
        foreach item $taken($row) {
            set count [expr {max($count, [lindex $item 0] + 1)}]
        }
    }
    set identity {}
    for {set i 0} {$i < $count} {incr i} {
        lappend identity $i
    }
    set original $level_of
    set chosen(a) $identity
    set chosen(b) $identity
    for {set round 0} {$round < 3} {incr round} {
        foreach row {a b} {
            set best {}
            foreach order [permutations $identity] {
                set trial $chosen(a)
                set other [expr {$row eq "a" ? "b" : "a"}]
                set level_of $original
                foreach phase [dict keys $original] {
                    foreach r {a b} {
                        if {![dict exists $original $phase $r]} continue
                        set old [dict get $original $phase $r]
                        set map [expr {$r eq $row ? $order : $chosen($other)}]
                        dict set level_of $phase $r [lindex $map $old]
                    }
                }
                set score [longest_length $bare]
                if {$best eq "" || $score < [lindex $best 0] - 1e-6} {
                    set best [list $score $order]
                }
            }
            set chosen($row) [lindex $best 1]
        }
    }
    set level_of $original
    foreach phase [dict keys $original] {
        foreach r {a b} {
            if {![dict exists $original $phase $r]} continue
            dict set level_of $phase $r [lindex $chosen($r) [dict get $original $phase $r]]
        }
    }
    foreach row {a b} {
        set moved {}
        foreach item $taken($row) {
            lset item 0 [lindex $chosen($row) [lindex $item 0]]
            lappend moved $item
        }
        set taken($row) $moved
    }
}

# Levels are chosen for the tracks as padded to the longest with the links at level 0, then
# ordered, and the padding is made again with the levels known.
set bare $extent
set guess $bare
foreach phase [dict keys $bare] {
    set level_of_guess($phase) 0
}
foreach phase [dict keys $bare] {
    foreach row {a b} {
        if {[dict exists $bare $phase $row]} {
            dict set level_of $phase $row 0
        }
    }
}
set longest [longest_length $bare]
assign_levels $bare
set fewest [level_count]
for {set scale 1.0} {$scale > -0.05} {set scale [expr {$scale - 0.1}]} {
    set guess $bare
    foreach phase [dict keys $bare] {
        set length 0
        foreach row {a b} {
            if {[dict exists $bare $phase $row]} {
                lassign [dict get $bare $phase $row] x1 x2
                set length [expr {$length + $x2 - $x1}]
            }
        }
        if {[dict exists $link_x $phase]} continue
        set pad [expr {$scale * ($longest - $length)}]
        foreach row {a b} {
            if {[dict exists $bare $phase $row]} {
                lassign [dict get $bare $phase $row] x1 x2
                dict set guess $phase $row [list [expr {$x1 - $pad / 2.0}] [expr {$x2 + $pad / 2.0}]]
            }
        }
    }
    assign_levels $guess
    if {[level_count] <= $fewest} break
}
order_levels $bare
set extent [padded $bare]
foreach row {a b} {
    set taken($row) {}
    foreach phase [dict keys $extent] {
        if {[dict exists $extent $phase $row]} {
            lappend taken($row) [list [dict get $level_of $phase $row] {*}[dict get $extent $phase $row] $phase]
        }
    }
}
foreach row {a b} {
    foreach first $taken($row) {
        foreach second $taken($row) {
            set pa [lindex $first 3]
            set pb [lindex $second 3]
            if {$pa eq $pb || [lindex $first 0] != [lindex $second 0]} continue
            lassign [dict get $extent $pa $row] a1 a2
            lassign [dict get $extent $pb $row] b1 b2
            if {$a1 < $b2 + 0.6 && $b1 < $a2 + 0.6} {
                error "tracks of $pa and $pb overlap in row $row after padding"
            }
        }
    }
}
set levels 0
foreach row {a b} {
    foreach item $taken($row) {
        set levels [expr {max($levels, [lindex $item 0] + 1)}]
    }
}
set p_bottom [expr {[level_y [expr {$levels - 1}]] + 0.33}]
set p_height [expr {max([tallest $plan_p], [lindex $dummy_p 7])}]
set p_top [expr {$p_bottom + $p_height}]
set row_top [expr {$p_top + 1.2}]

# DRAW THE ROWS
set p_width [expr {$p_right - $p_left}]
set n_width [expr {$n_right - $n_left}]
set dummy_x [list p [list [expr {[cell_x 0] + $p_shift - $dummy_width}] [expr {[cell_x 3] + $p_shift + $p_width + $island_space}]] \
                  n [list [expr {[cell_x 0] + $n_shift - $dummy_width}] [expr {[cell_x 3] + $n_shift + $n_width + $island_space}]]]
set left_dummy_x [expr {$x0 - $dummy_width}]
set row_right [expr {max([lindex [dict get $dummy_x p] 1], [lindex [dict get $dummy_x n] 1]) + $dummy_width - $island_space}]
set line_y_p {}
set index 0
foreach net $p_lines {
    dict set line_y_p $net [expr {$p_top - 0.3 - 0.8 * $index}]
    incr index
}
set line_y_n {}
set index 0
foreach net $n_lines {
    dict set line_y_n $net [expr {0.8 - 0.8 * $index}]
    incr index
}

proc draw_row {row} {
    global mirror ring_cells plan_p plan_n p_shift n_shift p_left n_left p_bottom p_top n_top
    global n_bar_edge vt_landing line_y_p line_y_n dummy_x tap_offset
    set mirror [expr {$row eq "a" ? 1 : -1}]
    set strips {}
    foreach {cell r column nets} $ring_cells {
        if {$r ne $row} continue
        set base [cell_x $column]
        lappend strips [list [shift_plan $plan_p [expr {$base + $p_shift - $p_left}]] \
                            [shift_plan $plan_n [expr {$base + $n_shift - $n_left}]] $nets _$cell]
    }
    foreach xp [dict get $dummy_x p] xn [dict get $dummy_x n] {
        lappend strips [list [dummy_plan p $xp] [dummy_plan n $xn] {} ""]
    }

    # Row b reaches the same middle lines from below.
    set lines_n $line_y_n
    if {$row eq "b"} {
        dict for {net y} $line_y_n {
            dict set lines_n $net [expr {-$y}]
        }
    }
    foreach strip $strips {
        lassign $strip pp pn nets suffix
        draw_strip $pp $p_bottom 1
        draw_strip $pn $n_top -1
        rail_stripes $pp $p_bottom 1 vdd [expr {$p_top + $tap_offset}]
        rail_stripes $pn $n_top -1 vt [lindex $vt_landing 1]
        lassign [draw_bars $pp $p_bottom $p_top 1 vdd $nets $suffix] bar_y pads
        bar_stubs $bar_y $pads $line_y_p
        lassign [draw_bars $pn $n_top $n_bar_edge -1 vt $nets $suffix] bar_y pads
        bar_stubs $bar_y $pads $lines_n
        draw_straps $pp $p_bottom 1 vdd {o e}
        draw_straps $pn $n_top -1 vt {o e}

        # Input gates cross the channel, and the outputs join on a metal1 column.
        foreach gate [lindex $pp 0] {
            lassign $gate x name model l height net kind
            if {![string match input* $kind]} continue
            rect poly [expr {$x - $l / 2.0}] [expr {$p_bottom + $height + 0.13}] [expr {$x + $l / 2.0}] [expr {$n_top}]
        }
        foreach gate [lindex $pn 0] {
            lassign $gate x name model l height net kind
            if {![string match input* $kind]} continue
            rect poly [expr {$x - $l / 2.0}] [expr {$n_top - $height - 0.13}] [expr {$x + $l / 2.0}] $n_top
        }
        set done {}
        foreach item [lindex $pp 1] {
            set net [lindex $item 2]
            if {$net ni {o e} || $net in $done} continue
            lappend done $net
            set x [contact_x $item]
            rect metal1 [expr {$x - 0.07}] [expr {$n_top - 0.21}] [expr {$x + 0.07}] [expr {$p_bottom + 0.21}]
        }
    }
}

set mirror 1
draw_row a
draw_row b

# CHANNEL TRACKS
# Pins: a gate takes a poly contact with a local-interconnect step outward to its via; an
# output takes the via on its column. Shields on vss lie between every two levels.
set mirror 1
set vss_x 0.45
foreach row {a b} {
    set mirror [expr {$row eq "a" ? 1 : -1}]
    foreach phase [dict keys $extent] {
        if {![dict exists $extent $phase $row]} continue
        set y [level_y [dict get $level_of $phase $row]]
        lassign [dict get $extent $phase $row] x1 x2
        set w [expr {[dict exists $track_width_of $phase] ? [dict get $track_width_of $phase] : $track_width}]
        rect metal2 [expr {$x1 - 0.16}] [expr {$y - $w / 2}] [expr {$x2 + 0.16}] [expr {$y + $w / 2}]
        set pads {}
        set upper {}
        foreach pin [dict get $pins $phase] {
            lassign $pin prow x kind side
            if {$prow ne $row} continue
            if {$kind eq "gate"} {
                set via_x [expr {$x + $side * 0.4}]
                poly_contact $x $y
                rect locali $x [expr {$y - 0.085}] $via_x [expr {$y + 0.085}]
                square locali $via_x $y 0.085
                mcon $via_x $y
                via1 $via_x $y
                rect metal2 [expr {min($via_x, $x1) - 0.16}] [expr {$y - $w / 2}] \
                    [expr {max($via_x, $x2) + 0.16}] [expr {$y + $w / 2}]
                lappend pads $via_x
            } else {
                via1 $x $y
                via2 $x $y
                square metal3 $x $y 0.25
                lappend pads $x
                lappend upper $x
            }
        }
        if {[dict exists $link_x $phase]} {
            via2 [dict get $link_x $phase] $y
            via3 [dict get $link_x $phase] $y
            lappend pads [dict get $link_x $phase]
            lappend upper [dict get $link_x $phase]
        }

        # Pads closer than a spacing are joined, to leave no notch.
        set pads [lsort -real $pads]
        foreach left [lrange $pads 0 end-1] right [lrange $pads 1 end] {
            if {$right - $left < 0.8} {
                rect metal2 $left [expr {$y - 0.185}] $right [expr {$y + 0.185}]
            }
        }
        set upper [lsort -real $upper]
        foreach left [lrange $upper 0 end-1] right [lrange $upper 1 end] {
            if {$right - $left < 0.8} {
                rect metal3 $left [expr {$y - 0.25}] $right [expr {$y + 0.25}]
            }
        }
    }
    for {set level 0} {$level <= $levels} {incr level} {
        set y [expr {[level_y $level] - $track_pitch / 2.0}]
        rect metal2 $vss_x [expr {$y - $shield_width / 2}] $row_right [expr {$y + $shield_width / 2}]
        via1 $vss_x $y
    }
}

# Links on metal4, with shields beside them tied to the vss lines of both rows
set mirror 1
dict for {phase x} $link_x {
    set ya [level_y [dict get $level_of $phase a]]
    set yb [expr {-[level_y [dict get $level_of $phase b]]}]
    rect metal4 [expr {$x - 0.15}] $yb [expr {$x + 0.15}] $ya
}
foreach column {0 3} {
    lassign $link_shields($column) first last count
    set ya [dict get $line_y_p vss]
    for {set i 0} {$i <= $count} {incr i} {
        set x [expr {$first + 2 * $i * $link_pitch}]
        rect metal4 [expr {$x - 0.15}] [expr {-$ya}] [expr {$x + 0.15}] $ya
        foreach y [list $ya [expr {-$ya}]] {
            via3 $x $y
        }
    }
}

# TAIL BLOCK
# Right of the rows: the tail and M3 in one NMOS strip centred on the middle, the adaptive reset
# PMOS in row a's well, and the degeneration below the tail.
set mirror 1
set tail_x0 [expr {$row_right + 0.6}]
set tail_nf [fingers [dict get $width tail] [dict get $finger_limit tail]]
set tail_widths [list T1 [list [expr {round(double([dict get $width tail]) / $tail_nf * 200.0) / 200.0}] $tail_nf]]
set tail_table [concat $tail_n [list T1 nfet_01v8_lvt $tail_length vt vs vg tail]]
set plan_t [plan_strip $tail_table $tail_x0 $tail_widths]
set t_height [tallest $plan_t]
set t_top [expr {$t_height / 2.0}]
set t_bottom [expr {-$t_height / 2.0}]
draw_strip $plan_t $t_top -1
lassign [draw_bars $plan_t $t_top $t_bottom -1 vt {} ""] t_bar_y t_pads
foreach pad $t_pads {
    lassign $pad x net
    if {$net eq "vg"} {
        set vg_pad $x
        mcon $x $t_bar_y
        square metal1 $x $t_bar_y 0.16
    } else {
        mcon $x $t_bar_y
        via1 $x $t_bar_y
        set y [dict get $line_y_n $net]
        rect metal2 [expr {$x - 0.07}] $t_bar_y [expr {$x + 0.07}] $y
        via2 $x $y
    }
}
lassign [plan_extent $plan_t] - t_right

# vt contacts meet the rail over the strip; the sources join above it.
set vs_y [expr {$t_top - 0.71}]
set vs_xs {}
foreach item [lindex $plan_t 1] {
    lassign $item - - net left right
    set x [contact_x $item]
    switch -- $net {
        vt {
            foreach y {-0.3 0.3} {
                mcon $x $y
            }
        }
        vs {
            lappend vs_xs $x
            mcon $x $vs_y
        }
        vdg {
            set m3_vdg [list $x [expr {$t_top - 0.21}]]
            mcon $x [expr {$t_top - 0.21}]
        }
    }
}
set vs_x1 [tcl::mathfunc::min {*}$vs_xs]
set vs_x2 [tcl::mathfunc::max {*}$vs_xs]
rect metal1 [expr {$vs_x1 - 0.145}] [expr {$vs_y - 0.115}] [expr {$vs_x2 + 0.145}] [expr {$vs_y + 0.115}]

# Adaptive reset in row a's well, gated from below, where no rail stripe runs: T5 and T4 on
# staggered pads, the diode T2 on a bar under its fingers.
set plan_tp [plan_strip $tail_p $tail_x0]
draw_strip $plan_tp $p_bottom 1
rail_stripes $plan_tp $p_bottom 1 vdd [expr {$p_top + $tap_offset}]
set tp_straps [draw_straps $plan_tp $p_bottom 1 vdd {vdg}]
set drop 0.33
foreach name {T5 T4 T2} {
    set members {}
    foreach gate [lindex $plan_tp 0] {
        if {[lindex $gate 1] eq $name} {
            lappend members $gate
        }
    }
    set pad_y [expr {$p_bottom - $drop}]
    foreach member $members {
        lassign $member x - - l height
        rect poly [expr {$x - $l / 2.0}] [expr {$p_bottom + $height + 0.13}] [expr {$x + $l / 2.0}] $pad_y
    }
    set x1 [expr {[lindex $members 0 0] - 0.075}]
    set x2 [expr {[lindex $members end 0] + 0.075}]
    set pad_x [expr {($x1 + $x2) / 2.0}]
    rect poly [expr {min($x1, $pad_x - 0.165)}] [expr {$pad_y - 0.165}] [expr {max($x2, $pad_x + 0.165)}] [expr {$pad_y + 0.165}]
    poly_contact $pad_x $pad_y
    mcon $pad_x $pad_y
    via1 $pad_x $pad_y
    set net [lindex $members 0 5]
    if {$net eq "vdg"} {
        set vdg_pad [list $pad_x $pad_y]
    } else {
        set y [dict get $line_y_p $net]
        rect metal2 [expr {$pad_x - 0.07}] $pad_y [expr {$pad_x + 0.07}] $y
        via2 $pad_x $y
    }
    set drop [expr {$drop == 0.33 ? 0.83 : 0.33}]
}
lassign [plan_extent $plan_tp] - tp_right

# vdg: the switches' shared contact on metal1, down to the diode's pad, and M3's drain on a
# metal2 column to the same pad
lassign $vdg_pad vdg_x vdg_pad_y
set vdg_y [dict get $tp_straps vdg]
foreach item [lindex $plan_tp 1] {
    if {[lindex $item 2] eq "vdg"} {
        set vdg_contact [contact_x $item]
    }
}
rect metal1 [expr {$vdg_contact - 0.145}] [expr {$vdg_y - 0.115}] [expr {$vdg_x + 0.145}] [expr {$vdg_y + 0.115}]
rect metal1 [expr {$vdg_x - 0.115}] $vdg_pad_y [expr {$vdg_x + 0.115}] $vdg_y
lassign $m3_vdg m3_x m3_y
rect metal1 [expr {$m3_x - 0.145}] [expr {$m3_y - 0.115}] [expr {$vdg_x + 0.16}] [expr {$m3_y + 0.115}]
via1 $vdg_x $m3_y
rect metal2 [expr {$vdg_x - 0.16}] $m3_y [expr {$vdg_x + 0.16}] $vdg_pad_y

# The diode's vt joins the rail on metal2 from its outer contact.
set vt_y [dict get $tp_straps vt]
set vt_x [contact_x [lindex $plan_tp 1 end]]
via1 $vt_x $vt_y
rect metal2 [expr {$vt_x - 0.16}] 0.3 [expr {$vt_x + 0.16}] $vt_y
via1 $vt_x 0.3

# Degeneration below the tail: its top joins the sources on metal2 from the source contact
# farthest from the diode's vt column, its bottom a row b shield.
set vs_col [lindex [lsort -real -decreasing [lmap x $vs_xs {expr {abs($x - $vt_x)}}]] 0]
foreach x $vs_xs {
    if {abs(abs($x - $vt_x) - $vs_col) < 1e-6} {
        set vs_col $x
        break
    }
}
if {abs($vs_col - $vt_x) < 0.6} {
    error "the source column meets the diode's vt column"
}
set res_x [expr {$vs_col + 0.35}]
set res_top [expr {$t_bar_y - 0.165 - 0.6}]
set res_y [expr {$res_top - 3.58}]
box 0 0 0 0
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l $degeneration_length
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 r1 {*}$params
select cell r1
move to [um [expr {$res_x - 0.705}]] [um [expr {$res_y - 3.58}]]
via1 $vs_col [expr {$res_y + 2.5}]
via1 $vs_col $vs_y
rect metal2 [expr {$vs_col - 0.16}] [expr {$res_y + 2.5}] [expr {$vs_col + 0.16}] $vs_y
set vss_col [expr {$res_x + 0.35}]
set shield_y [expr {-([level_y $levels] - $track_pitch / 2.0)}]
via1 $vss_col [expr {$res_y - 2.5}]
rect metal2 [expr {$vss_col - 0.16}] [expr {$res_y - 2.5}] [expr {$vss_col + 0.16}] $shield_y
rect metal2 [expr {$row_right - 0.2}] [expr {$shield_y - 0.16}] [expr {$vss_col + 0.16}] [expr {$shield_y + 0.16}]
set core_right [expr {max($t_right, $tp_right, $res_x + 0.705) + 0.3}]

# MIDDLE AND EDGES
# vt lands on a local-interconnect band under a metal1 rail; the substrate tap between the two
# bands is vss, reached from the left edge.
set mirror 1
set vss_x 0.45
set tap_margin 0.15
rect psubstratepdiff $left_dummy_x [expr {-$ptap_half}] $row_right $ptap_half
rect psubstratepcontact [expr {$left_dummy_x + $tap_margin}] -0.085 [expr {$row_right - $tap_margin}] 0.085
rect locali [expr {$vss_x - 0.085}] -0.085 $row_right 0.085
mcon $vss_x 0
rect metal1 $left_dummy_x -0.6 $core_right 0.6
foreach row {a b} {
    set mirror [expr {$row eq "a" ? 1 : -1}]
    lassign $vt_landing l1 l2
    rect locali $left_dummy_x $l1 $row_right $l2
    for {set x [expr {$left_dummy_x + 0.3}]} {$x < $row_right - 0.3} {set x [expr {$x + 0.6}]} {
        square viali $x [expr {($l1 + $l2) / 2}] 0.085
    }

    # Taps and the supply rail beyond the PMOS bars
    set right [expr {$row eq "a" ? $core_right : $row_right}]
    set tap_y [expr {$p_top + $tap_offset}]
    rect nsubstratendiff $left_dummy_x [expr {$tap_y - 0.2}] $right [expr {$tap_y + 0.2}]
    rect nsubstratencontact [expr {$left_dummy_x + $tap_margin}] [expr {$tap_y - 0.085}] [expr {$right - $tap_margin}] [expr {$tap_y + 0.085}]
    rect locali $left_dummy_x [expr {$tap_y - 0.085}] $right [expr {$tap_y + 0.085}]
    rect metal1 [expr {$vss_x + 0.5}] [expr {$p_top + $tap_offset - 0.18}] $right [expr {$p_top + $tap_offset + 0.18}]
    for {set x [expr {$left_dummy_x + 0.3}]} {$x < $right - 0.3} {set x [expr {$x + 0.6}]} {
        square viali $x $tap_y 0.085
    }
    rect nwell [expr {$left_dummy_x - 0.4}] [expr {$p_bottom - 0.3}] [expr {$right + 0.4}] $row_top

    foreach {net y} $line_y_p {
        rect metal3 0 [expr {$y - 0.25}] $right [expr {$y + 0.25}]
    }
    set y [dict get $line_y_p vss]
    via2 $vss_x $y
    via1 $vss_x $y
}
set mirror 1
foreach {net y} $line_y_n {
    rect metal3 0 [expr {$y - 0.25}] $core_right [expr {$y + 0.25}]
}

# vss column on metal1 at the left edge, from shield to shield across both rows
set top_vss [dict get $line_y_p vss]
rect metal1 [expr {$vss_x - 0.2}] [expr {-$top_vss - 0.2}] [expr {$vss_x + 0.2}] [expr {$top_vss + 0.2}]

# vdd, rst and rstb join their lines in both rows on metal4 columns at the left edge.
set joins [list vdd 1.25 rst 2.05 rstb 2.85]
foreach {net x} $joins {
    set ys {}
    foreach row {1 -1} {
        if {[dict exists $line_y_p $net]} {
            lappend ys [expr {$row * [dict get $line_y_p $net]}]
        }
        if {$net eq "vdd"} {
            set y [expr {$row * ($p_top + $tap_offset)}]
            via1 $x $y
            via2 $x $y
            lappend ys $y
        }
    }
    if {[dict exists $line_y_n $net]} {
        lappend ys [dict get $line_y_n $net]
    }
    foreach y $ys {
        via3 $x $y
    }
    rect metal4 [expr {$x - 0.15}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.15}] [tcl::mathfunc::max {*}$ys]
}

# PORT LABELS
set index 0
foreach port {vg rst rstb ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 vdd vss} {
    incr index
    switch -glob -- $port {
        vdd {set x [expr {$vss_x + 2.0}]; set y [expr {$p_top + $tap_offset}]; set layer metal1}
        vss {set x $vss_x; set y 1.0; set layer metal1}
        rst - rstb {set x 0.3; set y [dict get $line_y_p $port]; set layer metal3}
        vg {set x $vg_pad; set y $t_bar_y; set layer metal1}
        default {
            lassign [dict get $outputs $port] row x
            set y [expr {($row eq "a" ? 1 : -1) * [level_y [dict get $level_of $port $row]]}]
            set layer metal3
        }
    }
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $port c $layer
    port make $index
}

# SAVE
select top cell
set bbox [box values]
puts "ring_core: [format %.2f [expr {$core_right}]] x [format %.2f [expr {2 * $row_top}]] um, $levels track levels, cell pitch [format %.2f $pitch] um"
writeall force ring_core {*}[cellname list children ring_core]
gds write ring_core.gds
quit -noprompt
