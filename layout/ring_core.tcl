# DEVICE TABLES
# Each row: row (p or n), name, model, w, l, left terminal, right terminal, gate.
# Devices sit in columns from left to right, P over N, and both rows of a stage must come out
# equally wide. A "gap" adds w um of empty space. Left and right name the diffusion stripes.
# Two stripes of one net that meet at a ring share a jumper. An inner net that meets anywhere
# else (a third device, or a gate) is joined by a strap on metal3 inside its row.
set stage_devices {
    p M1  pfet_01v8     21.6 0.15 vdd  om_p lkb
    p M2  pfet_01v8     2.7  0.15 om_p o    mo
    p M6  pfet_01v8     2.25 0.15 o    of_p fo
    p M5  pfet_01v8     18   0.15 of_p vdd  fkb
    p M18 pfet_01v8     0.42 0.15 vdd  e    rstb
    p -   gap           0.79 0    -    -    -
    p M14 pfet_01v8     18   0.15 vdd  ef_p fkb
    p M15 pfet_01v8     2.25 0.15 ef_p e    fe
    p M11 pfet_01v8     2.7  0.15 e    em_p me
    p M10 pfet_01v8     21.6 0.15 em_p vdd  lkb
    n M4  nfet_01v8_lvt 5.4  0.15 vt   om_n lk
    n M3  nfet_01v8_lvt 0.9  0.15 om_n o    mo
    n M7  nfet_01v8_lvt 0.75 0.15 o    of_n fo
    n M8  nfet_01v8_lvt 4.5  0.15 of_n vt   fk
    n -   gap           0.79 0    -    -    -
    n M9  nfet_01v8     0.42 0.15 o    vt   rst
    n M17 nfet_01v8_lvt 4.5  0.15 vt   ef_n fk
    n M16 nfet_01v8_lvt 0.75 0.15 ef_n e    fe
    n M12 nfet_01v8_lvt 0.9  0.15 e    em_n me
    n M13 nfet_01v8_lvt 5.4  0.15 em_n vt   lk
}

# Devices named here are turned a quarter turn, so that a long gate lies along the column.
# Their left terminal is then the stripe nearer the channel and their right the one below it.
set rotated {}

# Dummies copy the outer devices of a stage, with every terminal on the supply.
set dummy_devices {
    p D1 pfet_01v8     21.6 0.15 vdd vdd vdd
    n D2 nfet_01v8_lvt 5.4  0.15 vss vss vss
}

# Tail in eight fingers, its degeneration, and the adaptive reset.
# The P row is shifted by tail_p_offset so that its vt exit lands on a vt column of the N row.
set tail_devices {
    n M3  nfet_01v8      0.42 0.15 vdg vt  rst
    n M1a nfet_01v8_lvt  4.25 0.18 vt  vs  vg
    n M1b nfet_01v8_lvt  4.25 0.18 vs  vt  vg
    n M1c nfet_01v8_lvt  4.25 0.18 vt  vs  vg
    n M1d nfet_01v8_lvt  4.25 0.18 vs  vt  vg
    n M1e nfet_01v8_lvt  4.25 0.18 vt  vs  vg
    n M1f nfet_01v8_lvt  4.25 0.18 vs  vt  vg
    n M1g nfet_01v8_lvt  4.25 0.18 vt  vs  vg
    n M1h nfet_01v8_lvt  4.25 0.18 vs  vt  vg
    n R1  res_high_po    1.41 3    -   -   vs
    p M5  pfet_01v8      0.42 0.15 vdd vdg rst
    p M4  pfet_01v8      0.42 0.15 vdg vt  rstb
    p M2  pfet_01v8      6    0.15 vt  vdd vdg
}
set tail_p_offset 1.64

# RING CONNECTIONS
# Cells are placed folded (1 8 2 7 3 6 4 5), so every main link spans one or two places and
# every feed-forward link at most four. Each stage net maps to the ring net named here.
set ring_cells {
    1 0 {mo ph15 me ph16 fo ph13 fe ph14 lk rstb lkb rst fk rstb fkb rst o ph1  e ph2}
    8 1 {mo ph14 me ph13 fo ph12 fe ph11 lk vdd  lkb vss fk vdd  fkb vss o ph15 e ph16}
    2 2 {mo ph2  me ph1  fo ph15 fe ph16 lk vdd  lkb vss fk rstb fkb rst o ph3  e ph4}
    7 3 {mo ph12 me ph11 fo ph10 fe ph9  lk vdd  lkb vss fk vdd  fkb vss o ph13 e ph14}
    3 4 {mo ph4  me ph3  fo ph2  fe ph1  lk vdd  lkb vss fk vdd  fkb vss o ph5  e ph6}
    6 5 {mo ph10 me ph9  fo ph8  fe ph7  lk vdd  lkb vss fk vdd  fkb vss o ph11 e ph12}
    4 6 {mo ph6  me ph5  fo ph4  fe ph3  lk vdd  lkb vss fk vdd  fkb vss o ph7  e ph8}
    5 7 {mo ph8  me ph7  fo ph6  fe ph5  lk vdd  lkb vss fk vdd  fkb vss o ph9  e ph10}
}

# TRACKS
# Phases run on metal3 in the channel between the rows, from the bottom up. Names in braces
# share one height in different places. Each track lies between phases that switch the same way
# one step earlier and one step later, so that no complementary pair runs side by side.
# The launching pair (ph1, ph2) must not kick cell 2, whose feed-forward inputs fight its main
# inputs at release. The order is therefore cut at ph2 and ph4, with a shield on vss at the cut,
# and ph1 runs on top, beside ph16 only. The static gate nets of each row run over that row.
set phase_levels {{ph3 n:vg} {ph5 n:vs} {ph7 n:vdg} ph9 ph11 ph13 ph15 ph2
                  shield ph4 ph6 ph8 ph10 ph12 ph14 ph16 ph1}
set p_tracks {p:rstb p:rst p:vss}
set n_tracks {n:rst n:vdd n:rstb}
set ports {vg rst rstb ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 vdd vss}

# GRID
set phase_pitch 1.0
set track_pitch 0.68
set track_width 0.34
set stage_x0 5.08
set tail_gap 3.0

# DRAWING HELPERS
proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# One generated cell per model and size, each placed by its centre.
proc device_cell {model w l row {turned 0}} {
    global device_cells
    set key "$model $w $l $row $turned"
    if {[info exists device_cells($key)]} {
        return $device_cells($key)
    }
    if {$model eq "res_high_po"} {
        set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
        dict set params l $l
        dict set params viagb 100
        dict set params glc 0
        dict set params grc 0
        set generator sky130::sky130_fd_pr__res_high_po_1p41
    } else {
        # Neighbouring rings overlap at their sides, so the sides carry no contacts: two generated
        # contact arrays in one place break licon.2. A turned device ties through its right
        # side, which becomes its bottom.
        set params [sky130::sky130_fd_pr__${model}_defaults]
        dict set params w $w
        dict set params l $l
        dict set params glc 0
        dict set params grc 0
        if {$turned} {
            dict set params botc 0
            dict set params gtc 0
            dict set params gbc 0
            dict set params grc 1
            dict set params viagr 100
        } elseif {$row eq "p"} {
            dict set params topc 0
            dict set params viagt 100
        } else {
            dict set params botc 0
            dict set params viagb 100
        }
        set generator sky130::sky130_fd_pr__$model
    }
    box 0 0 0 0
    magic::gencell $generator scratch {*}$params
    set name [instance list celldef scratch]
    select cell scratch
    delete
    load $name
    set fixed [property FIXED_BBOX]
    load ring_core
    set width [expr {([lindex $fixed 2] - [lindex $fixed 0]) * 0.005}]
    set height [expr {([lindex $fixed 3] - [lindex $fixed 1]) * 0.005}]
    if {$turned} {
        lassign [list $height $width] width height
    }
    set device_cells($key) [list $name $width $height]
    return $device_cells($key)
}

proc place {name x y {orientation 0}} {
    box 0 0 0 0
    getcell $name $orientation child 0 0 parent [um $x] [um $y]
}

# EXITS AND VERTICALS
# Every terminal that leaves a row is one metal2 vertical from its via1 to a track (or the vt bus).
set verticals {}
set local_tracks {}

proc track_of {row net} {
    global track_at
    foreach key [list $net $row:$net [expr {$row eq "p" ? "n" : "p"}]:$net] {
        if {[info exists track_at($key)]} {
            return $key
        }
    }
    error "no track for $net from the $row row"
}

proc exit_to {row net x y} {
    global verticals vt_bus_y track_hits track_at local_tracks pb nt
    via1 $x $y
    if {$net eq "vt"} {
        set key vt
        set target $vt_bus_y
    } elseif {[string match *_* $net]} {
        set key $net
        set target [expr {$row eq "p" ? $pb + 1.75 : $nt - 1.75}]
        set track_at($key) $target
        if {$key ni $local_tracks} {
            lappend local_tracks $key
        }
    } else {
        set key [track_of $row $net]
        set target $track_at($key)
    }
    rect metal2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $target
    via2 $x $target
    lappend verticals [list $x [expr {min($y, $target)}] [expr {max($y, $target)}] $net]
    lappend track_hits($key) $x
}

# ROW OF DEVICES
# Draws one row of a table at x0, with net_map turning table nets into core nets, and returns
# the right edge.
proc draw_row {table row x0 net_map suffix} {
    global pb nt
    set columns {}
    set x $x0
    foreach {r name model w l left right gate} $table {
        if {$r ne $row} continue
        if {$model eq "gap"} {
            lappend columns [list gap $x [expr {$x + $w}]]
            set x [expr {$x + $w}]
            continue
        }
        set turned [expr {$name in $::rotated}]
        lassign [device_cell $model $w $l $row $turned] cell width height
        set cx [expr {$x + $width / 2.0}]
        set cy [expr {$row eq "p" ? $pb + $height / 2.0 : $nt - $height / 2.0}]
        place $cell $cx $cy [expr {$turned ? 90 : 0}]
        set map [dict merge {vdd vdd vss vss vt vt rst rst rstb rstb} $net_map]
        foreach terminal {left right gate} {
            set local [set $terminal]
            if {[dict exists $map $local]} {
                set net($terminal) [dict get $map $local]
            } else {
                set net($terminal) $local$suffix
            }
        }
        lappend columns [list $name $model $l $x [expr {$x + $width}] $cx $cy $height \
                             $net(left) $net(right) $net(gate) $turned]
        set x [expr {$x + $width}]
    }

    # A gap takes the fill of the device before it, to leave no narrow notch at the rail.
    set fill_edge {}
    foreach column $columns {
        if {[lindex $column 0] eq "gap"} {
            lassign $column - gap_left gap_right
            if {$row eq "p"} {
                rect metal1 $gap_left $fill_edge $gap_right $::vdd_rail_bottom
            } else {
                rect metal1 $gap_left $::rail_top $gap_right $fill_edge
            }
            continue
        }
        lassign $column name model l left_edge right_edge cx cy height left right gate turned
        set top [expr {$cy + $height / 2.0}]
        set bottom [expr {$cy - $height / 2.0}]
        set fill_edge [expr {$row eq "p" ? $top - 0.115 : $bottom + 0.115}]

        # A turned N device has its stripes across the column and its gate pad along the right.
        if {$turned} {
            exit_to $row $left [expr {$cx - 0.155}] [expr {$cy + 1.145}]
            exit_to $row $right [expr {$cx - 0.155}] [expr {$cy - 1.145}]
            exit_to $row $gate [expr {$cx + 0.33}] [expr {$cy - 0.7}]
            rect metal1 $left_edge $::rail_top $right_edge $fill_edge
            continue
        }

        # The resistor's top contact leaves the row and its bottom contact joins the fill.
        if {$model eq "res_high_po"} {
            exit_to $row $gate $cx [expr {$top - 1.645}]
            rect metal1 [expr {$cx - 0.655}] [expr {$bottom + 0.1}] [expr {$cx + 0.655}] [expr {$bottom + 1.0}]
            rect metal1 $left_edge $::rail_top $right_edge [expr {$bottom + 0.115}]
            continue
        }

        set inner [expr {$l / 2.0 + 0.03}]
        set outer [expr {$l / 2.0 + 0.26}]
        if {$row eq "p"} {
            set pad_y [expr {$pb + 0.515}]
            set diff_near [expr {$pb + 0.835}]
            set diff_far [expr {$top - 0.475}]
        } else {
            set pad_y [expr {$nt - 0.46}]        ;# 0.05 um above the pad centre, clear of the stripes
            set diff_near [expr {$nt - 0.785}]
            set diff_far [expr {$bottom + 0.475}]
        }

        # Guard ring to its rail through a full-column fill
        if {$row eq "p"} {
            rect metal1 $left_edge [expr {$top - 0.115}] $right_edge $::vdd_rail_bottom
        } else {
            rect metal1 $left_edge $::rail_top $right_edge [expr {$bottom + 0.115}]
        }

        # Dummies tie gate and stripes to the supply under one plate.
        if {$left eq $gate && $right eq $gate && ($gate eq "vdd" || $gate eq "vss")} {
            rect metal1 [expr {$cx - $outer}] [expr {$row eq "p" ? $pad_y - 0.16 : $pad_y + 0.16}] \
                [expr {$cx + $outer}] [expr {$row eq "p" ? $top : $bottom}]
            continue
        }

        exit_to $row $gate $cx $pad_y
        if {$row eq "p"} {
            foreach side {-1 1} terminal [list $left $right] {
                if {$terminal eq "vdd"} {
                    rect metal1 [expr {$cx + $side * $inner}] [expr {$diff_far - 0.3}] \
                        [expr {$cx + $side * $outer}] $top
                }
            }
        }
    }

    # Stripes that face each other across a ring share one jumper. A stripe that leaves the
    # row reaches the ring's centre, where its via sits clear of both gates.
    set jumper_y [expr {$row eq "p" ? $pb + 1.035 : $nt - 0.985}]
    set boundaries {}
    set places {}
    foreach column $columns {
        if {[lindex $column 0] eq "gap"} continue
        lassign $column name model l left_edge right_edge cx cy height left right gate turned
        if {[string match *_* $gate]} {
            dict lappend places $gate gate
        }
        if {$turned} {
            dict lappend places $left $name
            dict lappend places $right $name
            continue
        }
        if {$model eq "res_high_po"} continue
        set inner [expr {$l / 2.0 + 0.03}]
        set outer [expr {$l / 2.0 + 0.26}]
        dict lappend boundaries [format %.3f $left_edge] [list $left [expr {$cx - $inner}] [expr {$cx - $outer}]]
        dict lappend boundaries [format %.3f $right_edge] [list $right [expr {$cx + $inner}] [expr {$cx + $outer}]]
        dict lappend places $left [format %.3f $left_edge]
        dict lappend places $right [format %.3f $right_edge]
    }
    dict for {edge stripes} $boundaries {
        set nets {}
        foreach stripe $stripes {
            set stripe_net [lindex $stripe 0]
            if {$stripe_net eq "-" || ($row eq "p" && $stripe_net eq "vdd") || ($row eq "n" && $stripe_net eq "vss")} continue
            lappend nets $stripe_net
            set reach [list [lindex $stripe 1] [lindex $stripe 2] [expr {$edge - 0.16}] [expr {$edge + 0.16}]]
            rect metal1 [tcl::mathfunc::min {*}$reach] [expr {$jumper_y - 0.16}] \
                [tcl::mathfunc::max {*}$reach] [expr {$jumper_y + 0.16}]
        }
        set nets [lsort -unique $nets]
        if {[llength $nets] > 1} {
            error "stripes of $nets meet at x = $edge in the $row row"
        }
        if {[llength $nets] == 1} {
            set stripe_net [lindex $nets 0]
            if {[string match *_* $stripe_net] && [llength [lsort -unique [dict get $places $stripe_net]]] == 1} {
                if {[llength $stripes] < 2} {
                    error "$stripe_net at x = $edge has no partner"
                }
                continue
            }
            exit_to $row $stripe_net $edge $jumper_y
        }
    }
    return $x
}

# FLOOR PLAN
load ring_core -force
snap internal

# The deepest N-row device (the resistor) sets the row's top above the vss rail.
set rail_top 1.3
set vt_bus_y 0.65
set n_depth 0
foreach table [list $stage_devices $dummy_devices $tail_devices] {
    foreach {r name model w l left right gate} $table {
        if {$r ne "n" || $model eq "gap"} continue
        lassign [device_cell $model $w $l n [expr {$name in $rotated}]] cell width height
        set n_depth [expr {max($n_depth, $height)}]
    }
}
set nt [expr {$rail_top + 0.1 + $n_depth}]

set y [expr {$nt + 0.9}]
foreach level $phase_levels {
    foreach track $level {
        set track_at($track) $y
    }
    set y [expr {$y + $phase_pitch}]
}
set pb [expr {$y - $phase_pitch + 0.9}]
foreach track $p_tracks offset {2.4 3.08 3.76} {
    set track_at($track) [expr {$pb + $offset}]
}
foreach track $n_tracks offset {2.4 3.08 3.76} {
    set track_at($track) [expr {$nt - $offset}]
}
set all_tracks [concat {*}$phase_levels $p_tracks $n_tracks]

set p_height 0
foreach table [list $stage_devices $tail_devices] {
    foreach {r name model w l left right gate} $table {
        if {$r ne "p" || $model eq "gap"} continue
        lassign [device_cell $model $w $l p [expr {$name in $rotated}]] cell width height
        set p_height [expr {max($p_height, $height)}]
    }
}
set vdd_rail_bottom [expr {$pb + $p_height}]
set vdd_rail_top [expr {$vdd_rail_bottom + 1.2}]

# DUMMIES AND STAGES
set x [expr {$stage_x0 - 1.58}]
draw_row $dummy_devices p $x {} ""
draw_row $dummy_devices n $x {} ""

foreach row {p n} {
    set row_width($row) 0
    foreach {r name model w l left right gate} $stage_devices {
        if {$r ne $row} continue
        if {$model eq "gap"} {
            set row_width($row) [expr {$row_width($row) + $w}]
        } else {
            set turned [expr {$name in $rotated}]
            set row_width($row) [expr {$row_width($row) + [lindex [device_cell $model $w $l $row $turned] 1]}]
        }
    }
}
if {abs($row_width(p) - $row_width(n)) > 0.001} {
    error "the stage's P row is $row_width(p) um wide and its N row $row_width(n) um"
}
set stage_pitch $row_width(p)

foreach {cell position nets} $ring_cells {
    set x0 [expr {$stage_x0 + $position * $stage_pitch}]
    draw_row $stage_devices p $x0 $nets _$cell
    draw_row $stage_devices n $x0 $nets _$cell
}
set row_right [expr {$stage_x0 + 8 * $stage_pitch}]
draw_row $dummy_devices p $row_right {} ""
draw_row $dummy_devices n $row_right {} ""

# TAIL AND ADAPTIVE RESET
set tail_x0 [expr {$row_right + 1.58 + $tail_gap}]
set tail_right [draw_row $tail_devices n $tail_x0 {} ""]
set tail_p_right [draw_row $tail_devices p [expr {$tail_x0 + $tail_p_offset}] {} ""]
set core_right [expr {max($tail_right, $tail_p_right) + 0.6}]

# TRACK TIES AT THE LEFT END
# The copies of rst and rstb over the two rows are joined, and the tie-off tracks reach their rails.
foreach {x low high} [list 0.6 n:rst p:rst 1.4 n:rstb p:rstb] {
    set y1 $track_at($low)
    set y2 $track_at($high)
    rect metal2 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    via2 $x $y1
    via2 $x $y2
    lappend verticals [list $x $y1 $y2 [string range $low 2 end]]
    lappend track_hits($low) $x
    lappend track_hits($high) $x
}
foreach {x track rail} [list 2.2 p:vss [expr {$rail_top - 0.35}] 3.0 n:vdd [expr {$vdd_rail_bottom + 0.6}]] {
    set y1 $track_at($track)
    rect metal2 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $rail
    via2 $x $y1
    via1 $x $rail
    lappend verticals [list $x [expr {min($y1, $rail)}] [expr {max($y1, $rail)}] [string range $track 2 end]]
    lappend track_hits($track) $x
}
via2 2.2 $track_at(shield)
lappend track_hits(shield) 2.2 [expr {$row_right - 0.3}]

# CONFLICT CHECK
# Two verticals of different nets closer than 0.49 um must keep 0.3 um apart in height.
set count [llength $verticals]
for {set i 0} {$i < $count} {incr i} {
    lassign [lindex $verticals $i] xa ya1 ya2 neta
    for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
        lassign [lindex $verticals $j] xb yb1 yb2 netb
        if {$neta eq $netb || abs($xa - $xb) >= 0.49} continue
        if {$ya1 < $yb2 + 0.3 && $yb1 < $ya2 + 0.3} {
            error "verticals of $neta and $netb collide near x = $xa"
        }
    }
}

# TRACKS
# Every phase track has the length of the longest, so every link carries the same metal.
set longest 0
foreach track $all_tracks {
    if {![string match ph* $track]} continue
    set hits $track_hits($track)
    set longest [expr {max($longest, [tcl::mathfunc::max {*}$hits] - [tcl::mathfunc::min {*}$hits])}]
}
foreach track $all_tracks {
    set y $track_at($track)
    if {[string match ph* $track]} {
        set start [tcl::mathfunc::min {*}$track_hits($track)]
        if {$start + $longest > $row_right} {
            set start [expr {$row_right - $longest}]
        }
        set end [expr {$start + $longest}]
    } elseif {[info exists track_hits($track)]} {
        set start [tcl::mathfunc::min {*}$track_hits($track)]
        set end [tcl::mathfunc::max {*}$track_hits($track)]
    } else {
        error "track $track is never used"
    }
    set extent($track) [list [expr {$start - 0.3}] [expr {$end + 0.3}]]
    rect metal3 [expr {$start - 0.3}] [expr {$y - $track_width / 2}] [expr {$end + 0.3}] [expr {$y + $track_width / 2}]
}
foreach track $local_tracks {
    set hits $track_hits($track)
    set start [expr {[tcl::mathfunc::min {*}$hits] - 0.3}]
    set end [expr {[tcl::mathfunc::max {*}$hits] + 0.3}]
    set extent($track) [list $start $end]
    set y $track_at($track)
    rect metal3 $start [expr {$y - $track_width / 2}] $end [expr {$y + $track_width / 2}]
}
foreach track $local_tracks {
    dict lappend local_levels $track_at($track) $track
}
if {[info exists local_levels]} {
    lappend phase_levels {*}[dict values $local_levels]
}
foreach level $phase_levels {
    foreach first $level {
        foreach second $level {
            if {$first eq $second} continue
            lassign $extent($first) a1 a2
            lassign $extent($second) b1 b2
            if {$a1 < $b2 + 0.3 && $b1 < $a2 + 0.3} {
                error "tracks $first and $second overlap"
            }
        }
    }
}
set vt_hits $track_hits(vt)
rect metal3 [expr {[tcl::mathfunc::min {*}$vt_hits] - 0.5}] [expr {$vt_bus_y - 0.5}] \
    [expr {[tcl::mathfunc::max {*}$vt_hits] + 0.5}] [expr {$vt_bus_y + 0.5}]

# RAILS AND WELL
rect metal1 0 0 $core_right $rail_top
rect metal1 0 $vdd_rail_bottom $core_right $vdd_rail_top
rect nwell [expr {$stage_x0 - 1.58 - 0.27}] [expr {$pb - 0.27}] \
    [expr {$tail_p_right + 0.27}] [expr {$vdd_rail_bottom + 0.27}]

# PORT LABELS
set index 0
foreach port $ports {
    incr index
    switch -glob -- $port {
        vdd {set x 1.0; set y [expr {($vdd_rail_bottom + $vdd_rail_top) / 2}]; set layer metal1}
        vss {set x 1.0; set y [expr {$rail_top / 2}]; set layer metal1}
        rst - rstb {set x [tcl::mathfunc::min {*}$track_hits(p:$port)]; set y $track_at(p:$port); set layer metal3}
        vg {set x [tcl::mathfunc::min {*}$track_hits(n:vg)]; set y $track_at(n:vg); set layer metal3}
        default {set x [tcl::mathfunc::min {*}$track_hits($port)]; set y $track_at($port); set layer metal3}
    }
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $port c $layer
    port make $index
}

# SAVE
select top cell
puts "ring_core: [format %.2f $core_right] x [format %.2f $vdd_rail_top] um"
writeall force ring_core {*}[cellname list children ring_core]
gds write ring_core.gds
quit -noprompt
