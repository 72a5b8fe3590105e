# master and slave rings as one common-centroid cell, sky130 magic device generators
# run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ring_pair.tcl

# every cell is written into build/layout, where magic names it by its file name
# stale cells would be loaded and drawn over, so they go first
file mkdir build/layout
cd build/layout
foreach stale [glob -nocomplain *.mag *.gds] {
    file delete $stale
}
snap internal
drc off

# grid and shapes, in um

proc u {x} {
    return [expr {int(round($x * 200.0))}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

proc at {x y half_w half_h} {
    box values [u [expr {$x - $half_w}]] [u [expr {$y - $half_h}]] [u [expr {$x + $half_w}]] [u [expr {$y + $half_h}]]
}

# via1 with the wider enclosure along dir (v or h)
proc via1 {x y dir} {
    at $x $y 0.13 0.13
    paint via1
    if {$dir eq "v"} {
        at $x $y 0.13 0.18
    } else {
        at $x $y 0.18 0.13
    }
    paint m1
    paint m2
}

proc via2 {x y} {
    at $x $y 0.14 0.14
    sky130::via2_draw
}

proc via3 {x y} {
    at $x $y 0.16 0.16
    sky130::via3_draw
}

proc stack {x y} {
    via1 $x $y v
    via2 $x $y
    via3 $x $y
}

# tap column: diffusion, contact, li and a metal1 strip
proc tap {kind x y1 y2} {
    if {$kind eq "n"} {
        set contact nsc
        set diffusion nsd
    } else {
        set contact psc
        set diffusion psd
    }
    rect $diffusion [expr {$x - 0.205}] [expr {$y1 - 0.12}] [expr {$x + 0.205}] [expr {$y2 + 0.12}]
    rect $contact [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    rect li [expr {$x - 0.085}] [expr {$y1 - 0.08}] [expr {$x + 0.085}] [expr {$y2 + 0.08}]
    box values [u [expr {$x - 0.085}]] [u [expr {$y1 + 0.06}]] [u [expr {$x + 0.085}]] [u [expr {$y2 - 0.06}]]
    sky130::mcon_draw vert
}

# device cells, one for each size, drawn by the kit's generators

array set made {}

proc device_cell {type w l nf} {
    global made
    set name [string map {. p} "${type}_w${w}_l${l}_nf${nf}"]
    if {![info exists made($name)]} {
        set generator sky130_fd_pr__$type
        set params [dict merge [sky130::${generator}_defaults] \
            [list w $w l $l nf $nf guard 0 topc 1 botc 1]]
        set here $::current_block
        load $name -silent
        box values 0 0 0 0
        sky130::${generator}_draw $params
        save $name
        load $here -silent
        set made($name) 1
    }
    return $name
}

proc finger_pitch {l nf} {
    if {$nf > 1 && $l < 0.185} {
        return [expr {0.185 + 0.29}]
    }
    return [expr {$l + 0.29}]
}

proc device_width {device} {
    if {$device eq ""} {return 0}
    lassign $device type w l nf
    return [expr {$nf * [finger_pitch $l $nf] + 0.29}]
}

# one device centred at (cx, yc): each entry is {type w l nf drain source gate}
# source and drain vias face the row's own channel, gate vias face the shared gate channel
# returns terminals as {role net x y}, y at the via
proc place_device {device cx yc kind} {
    lassign $device type w l nf drain source gate
    set pitch [finger_pitch $l $nf]
    set cell [device_cell $type $w $l $nf]
    box values [u $cx] [u $yc] [u $cx] [u $yc]
    getcell $cell child 0 0 parent [u $cx] [u $yc]
    if {$kind eq "p"} {
        set sd_y [expr {$yc + $w / 2.0 - 0.18}]
        set gate_y [expr {$yc - $w / 2.0 - 0.32}]
    } else {
        set sd_y [expr {$yc - $w / 2.0 + 0.18}]
        set gate_y [expr {$yc + $w / 2.0 + 0.275}]
    }
    set terminals {}
    for {set i 0} {$i <= $nf} {incr i} {
        set xc [expr {$cx + ($i - $nf / 2.0) * $pitch}]
        if {$i % 2 == 0} {set net $drain} else {set net $source}
        via1 $xc $sd_y v
        lappend terminals [list sd $net $xc $sd_y]
    }
    for {set k 0} {$k < $nf} {incr k} {
        set xg [expr {$cx + ($k - ($nf - 1) / 2.0) * $pitch}]
        via1 $xg $gate_y h
        # the generator's own pad on the unused gate contact is under the metal1 minimum area
        at $xg [expr {2 * $yc - $gate_y}] 0.18 0.13
        paint m1
        lappend terminals [list gate $gate $xg $gate_y]
    }
    return $terminals
}

# horizontal metal3 tracks of one channel; each net's track spans its own connections
# nets in full run the whole width of the block as shields
proc channel {tracks track_y terminals stripes full width} {
    foreach net $tracks {
        set y [dict get $track_y $net]
        set xs {}
        foreach terminal $terminals {
            lassign $terminal tx_net tx ty
            if {$tx_net ne $net} continue
            rect m2 [expr {$tx - 0.13}] [expr {min($ty, $y)}] [expr {$tx + 0.13}] [expr {max($ty, $y)}]
            via2 $tx $y
            lappend xs $tx
        }
        if {[dict exists $stripes $net]} {
            set sx [dict get $stripes $net]
            via3 $sx $y
            lappend xs $sx
        }
        if {[lsearch $full $net] >= 0} {
            lappend xs 0.8 [expr {$width - 0.8}]
        }
        if {[llength $xs] == 0} continue
        set xs [lsort -real $xs]
        set x1 [expr {[lindex $xs 0] - 0.25}]
        set x2 [expr {[lindex $xs end] + 0.25}]
        # metal3 minimum area
        if {$x2 - $x1 < 0.8} {
            set middle [expr {($x1 + $x2) / 2.0}]
            set x1 [expr {$middle - 0.4}]
            set x2 [expr {$middle + 0.4}]
        }
        rect m3 $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
    }
}

set track_pitch 0.7

# one block: nmos source-drain channel, nmos row, shared gate channel, pmos row, pmos source-drain channel
# columns hold a pmos and an nmos device centred on the same x; a shared column has the same gate net on both,
# or a pmos gate on a track above the nmos gate's track, so the two gate verticals never meet
# spec keys: columns, psd, gate, nsd (track nets from the bottom up), stripes (metal4 nets), full (shield tracks
# across the whole block), stripe_at (a stripe's wanted x in place of its terminals' mean)
proc block {name spec} {
    global track_pitch
    set ::current_block $name
    load $name -silent
    set margin 1.6
    set column_gap 0.6
    set row_half 2.75

    # vertical plan
    set track_y {}
    set y 0.4
    foreach channel_name {nsd gate psd} {
        if {$channel_name eq "gate"} {
            set y [expr {$y + 0.3}]
            set y_n [expr {$y + $row_half}]
            set y [expr {$y_n + $row_half}]
        }
        if {$channel_name eq "psd"} {
            set y [expr {$y + 0.3}]
            set y_p [expr {$y + $row_half}]
            set y [expr {$y_p + $row_half}]
        }
        dict set track_y $channel_name {}
        foreach net [dict get $spec $channel_name] {
            dict set track_y $channel_name $net [expr {$y + 0.35}]
            set y [expr {$y + $track_pitch}]
        }
    }
    set height [expr {$y + 0.4}]

    # columns
    set terminals {}
    set x $margin
    foreach column [dict get $spec columns] {
        lassign $column pmos nmos
        set width [expr {max([device_width $pmos], [device_width $nmos])}]
        set cx [expr {$x + $width / 2.0}]
        if {$pmos ne ""} {set terminals [concat $terminals [place_device $pmos $cx $y_p p]]}
        if {$nmos ne ""} {set terminals [concat $terminals [place_device $nmos $cx $y_n n]]}
        set x [expr {$x + $width + $column_gap}]
    }
    set width [expr {$x - $column_gap + $margin}]

    # metal4 stripes over the middle of each net's own terminals, at least a stripe pitch apart
    set wanted {}
    foreach net [dict get $spec stripes] {
        set sum 0.0
        set count 0
        foreach terminal $terminals {
            lassign $terminal role tx_net tx
            if {$tx_net eq $net} {
                set sum [expr {$sum + $tx}]
                incr count
            }
        }
        if {[dict exists $spec stripe_at $net]} {
            set mean [dict get $spec stripe_at $net]
        } elseif {$count == 0} {
            set mean [expr {$width / 2.0}]
        } else {
            set mean [expr {$sum / $count}]
        }
        lappend wanted [list $net $mean]
    }
    set wanted [lsort -real -index 1 $wanted]
    set stripe_pitch 1.8
    set low [expr {$margin + 0.5}]
    set high [expr {$width - $margin - 0.5}]
    set span [expr {([llength $wanted] - 1) * $stripe_pitch}]
    if {$span > $high - $low} {
        set high [expr {$low + $span}]
        set width [expr {$high + $margin + 0.5}]
    }
    set placed {}
    set previous -1e9
    foreach entry $wanted {
        lassign $entry net mean
        set sx [expr {max($mean, $previous + $stripe_pitch, $low)}]
        lappend placed [list $net $sx]
        set previous $sx
    }
    set excess [expr {$previous - $high}]
    if {$excess > 0} {
        set shifted {}
        set next 1e9
        foreach entry [lreverse $placed] {
            lassign $entry net sx
            set sx [expr {min($sx, $next - $stripe_pitch, $high)}]
            lappend shifted [list $net $sx]
            set next $sx
        }
        set placed [lreverse $shifted]
    }
    set stripe_x {}
    foreach entry $placed {
        lassign $entry net sx
        dict set stripe_x $net [expr {round($sx * 20.0) / 20.0}]
    }

    # each stripe spans its own tracks; the level above carries it on to the bus
    set stripe_ends {}
    dict for {net sx} $stripe_x {
        set ys {}
        foreach channel_name {nsd gate psd} {
            if {[dict exists $track_y $channel_name $net]} {lappend ys [dict get $track_y $channel_name $net]}
        }
        if {[llength $ys] == 0} {
            set ys [list 0.17 [expr {$height - 0.17}]]
        }
        set ys [lsort -real $ys]
        set y1 [expr {[lindex $ys 0] - 0.17}]
        set y2 [expr {[lindex $ys end] + 0.17}]
        rect m4 [expr {$sx - 0.17}] $y1 [expr {$sx + 0.17}] $y2
        dict set stripe_ends $net [list $y1 $y2]
    }

    # wells and taps at both ends of each row
    set tap_left 0.8
    set tap_right [expr {$width - 0.8}]
    rect nwell 0.3 [expr {$y_p - 2.5}] [expr {$width - 0.3}] [expr {$y_p + 2.5}]
    foreach tx [list $tap_left $tap_right] {
        tap n $tx [expr {$y_p - 1.8}] [expr {$y_p + 1.8}]
        tap p $tx [expr {$y_n - 1.8}] [expr {$y_n + 1.8}]
        set top_y [dict get $track_y psd vdd]
        rect m1 [expr {$tx - 0.115}] $y_p [expr {$tx + 0.115}] $top_y
        via1 $tx $top_y v
        lappend terminals [list sd vdd $tx $top_y]
        set bottom_y [dict get $track_y nsd vss]
        rect m1 [expr {$tx - 0.115}] $bottom_y [expr {$tx + 0.115}] $y_n
        via1 $tx $bottom_y v
        lappend terminals [list sd vss $tx $bottom_y]
    }

    # channels
    set sd_p {}
    set sd_n {}
    set gates {}
    foreach terminal $terminals {
        lassign $terminal role net tx ty
        if {$role eq "gate"} {
            lappend gates [list $net $tx $ty]
        } elseif {$ty > ($y_n + $y_p) / 2.0} {
            lappend sd_p [list $net $tx $ty]
        } else {
            lappend sd_n [list $net $tx $ty]
        }
    }
    set full {}
    if {[dict exists $spec full]} {set full [dict get $spec full]}
    channel [dict get $spec psd] [dict get $track_y psd] $sd_p $stripe_x $full $width
    channel [dict get $spec gate] [dict get $track_y gate] $gates $stripe_x $full $width
    channel [dict get $spec nsd] [dict get $track_y nsd] $sd_n $stripe_x $full $width

    box values 0 0 [u $width] [u $height]
    property FIXED_BBOX "0 0 [u $width] [u $height]"
    save $name
    return [list $width $height $stripe_x $y_p $stripe_ends]
}

# one stage of a ring with its share of the control diode, its hold and its dummies
set stage_spec [dict create \
    columns {
        {{pfet_01v8_lvt 4 0.5 2 ictl vdd ictl} {nfet_01v8 4 0.5 2 vbn vss vbn}}
        {{pfet_01v8_lvt 4 0.5 4 bias_d vdd ictl} {nfet_01v8 4 0.5 4 rail_n vss vbn}}
        {{pfet_01v8_lvt 4 0.5 8 rail_p vdd ictl} {}}
        {{pfet_01v8 2 0.15 1 vbn bias_d en_b} {nfet_01v8 1 0.15 1 vbn vss en_b}}
        {{pfet_01v8 3 0.15 1 out_n vdd en} {nfet_01v8 1.5 0.15 1 out_p vss en_b}}
        {{pfet_01v8 4 0.15 1 out_n rail_p in_p} {nfet_01v8 2 0.15 1 out_n rail_n in_p}}
        {{pfet_01v8 0.84 0.15 1 out_n rail_p out_p} {nfet_01v8 0.42 0.15 1 out_n rail_n out_p}}
        {{pfet_01v8 0.84 0.15 1 out_p rail_p out_n} {nfet_01v8 0.42 0.15 1 out_p rail_n out_n}}
        {{pfet_01v8 4 0.15 1 out_p rail_p in_n} {nfet_01v8 2 0.15 1 out_p rail_n in_n}}
        {{pfet_01v8 3 0.15 1 out_p vdd vdd} {nfet_01v8 1.5 0.15 1 out_n vss vss}}
    } \
    psd {out_p out_n rail_p vbn bias_d ictl vdd vss} \
    gate {vss vbn out_n out_p in_n in_p en_b ictl en vdd} \
    nsd {vss vbn rail_n out_n out_p} \
    stripes {vss vdd en en_b ictl vbn in_p in_n out_n out_p} \
    full {vss}]

# array end: shorted dummies on the stage rows, which the stage's track plan puts at the same height
set end_spec [dict create \
    columns {
        {{pfet_01v8_lvt 4 0.5 2 vdd vdd vdd} {nfet_01v8 4 0.5 2 vss vss vss}}
        {{pfet_01v8 4 0.15 1 vdd vdd vdd} {nfet_01v8 2 0.15 1 vss vss vss}}
    } \
    psd [dict get $stage_spec psd] gate [dict get $stage_spec gate] nsd [dict get $stage_spec nsd] full {vss} \
    stripes {vss vdd}]

# enable inverter of one ring; the ictl stripe, rightmost, carries the kick cap's top plate to the bus
set enable_spec [dict create \
    columns {
        {{pfet_01v8 2 0.15 1 en_b vdd en} {nfet_01v8 1 0.15 1 en_b vss en}}
    } \
    psd {en_b vdd} gate {en} nsd {vss en_b} \
    stripes {vss vdd en_b en ictl} \
    stripe_at {ictl 100}]

lassign [block ring_slot $stage_spec] slot_w slot_h slot_x slot_row_y slot_ends
lassign [block ring_end $end_spec] end_w end_h end_x end_row_y end_ends
lassign [block ring_enable $enable_spec] enable_w enable_h enable_x enable_row_y enable_ends

# start charge cancel cap, top plate on ictl
load ring_kick -silent
box values 0 0 0 0
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 1.3 l 1.3}]
save ring_kick

# top cell
load ring_pair -silent
set fence_w 3.0

# slot order along x: end, then stage slots m s s m m s s m, then end
# stages go round each ring in hops of 3 and 4 slots (master) and 1 and 4 (slave)
set order {end {m 0} {s 0} {s 1} {m 1} {m 3} {s 3} {s 2} {m 2} end}
set x 0
set slot_origin {}
set fence_x {}
set index 0
foreach slot $order {
    if {$index > 0} {
        lappend fence_x [expr {$x + $fence_w / 2.0}]
        set x [expr {$x + $fence_w}]
    }
    if {$slot eq "end"} {
        getcell ring_end child 0 0 parent [u $x] 0
        lappend slot_origin [list end $x]
        set x [expr {$x + $end_w}]
    } else {
        getcell ring_slot child 0 0 parent [u $x] 0
        lappend slot_origin [list $slot $x]
        set x [expr {$x + $slot_w}]
    }
    incr index
}
set array_w $x

# bus channels: master above, slave below, each with a vss shield track next to the array
# phase tracks sit next to the array and further apart than the rest, since their coupling loads the ring.
# ph k and ph k+4 sit as far from the shield as ph k+1 and ph k+5 together, so every stage drives the same drops.
set bus_nets {vss ph0 ph1 ph2 ph3 ph7 ph6 ph5 ph4 en_b en ictl vdd}
set bus_gap 3.0
proc bus_pitch {net} {
    if {[string match ph* $net]} {return 2.4}
    return 1.4
}
set north_y {}
set y [expr {$slot_h + $bus_gap}]
foreach net $bus_nets {
    dict set north_y $net $y
    set y [expr {$y + [bus_pitch $net]}]
}
set north_top $y
set south_y {}
set y [expr {-$bus_gap}]
foreach net $bus_nets {
    dict set south_y $net $y
    set y [expr {$y - [bus_pitch $net]}]
}
set south_bottom $y

# slot nets onto the ring's phases: stage k drives ph k and ph k+4 and takes ph k-1 and ph k+3
proc stage_phase {stage net} {
    set previous [expr {($stage + 3) % 4}]
    switch $net {
        out_p {return ph$stage}
        out_n {return ph[expr {$stage + 4}]}
        in_p {
            if {$stage == 0} {return ph7} else {return ph$previous}
        }
        in_n {
            if {$stage == 0} {return ph3} else {return ph[expr {$previous + 4}]}
        }
        default {return $net}
    }
}

proc bus_drop {bus_y net sx from_y} {
    set y [dict get $bus_y $net]
    rect m4 [expr {$sx - 0.17}] [expr {min($from_y, $y) - 0.17}] [expr {$sx + 0.17}] [expr {max($from_y, $y) + 0.17}]
    via3 $sx $y
}

array set bus_x {}
foreach entry $slot_origin {
    lassign $entry slot x0
    if {$slot eq "end"} {
        foreach net {vss vdd} {
            set sx [expr {$x0 + [dict get $end_x $net]}]
            bus_drop $north_y $net $sx [lindex [dict get $end_ends $net] 1]
            lappend bus_x(m,$net) $sx
        }
        continue
    }
    lassign $slot ring stage
    dict for {net sx_local} $slot_x {
        if {$net eq "vbn"} continue
        set sx [expr {$x0 + $sx_local}]
        set bus_net [stage_phase $stage $net]
        if {$ring eq "m"} {
            bus_drop $north_y $bus_net $sx [lindex [dict get $slot_ends $net] 1]
        } else {
            bus_drop $south_y $bus_net $sx [lindex [dict get $slot_ends $net] 0]
        }
        lappend bus_x($ring,$bus_net) $sx
    }
}

# enable blocks, master above its bus and slave below its bus
set enable_gap 2.0
# each sits over slots of the other ring, where none of its own ring's stripes reach the bus
proc fence_between {slot_origin slot_w fence_w index} {
    return [expr {[lindex $slot_origin $index 1] + $slot_w + $fence_w / 2.0}]
}
set enable_m_x [expr {[fence_between $slot_origin $slot_w $fence_w 2] - $enable_w / 2.0}]
set enable_m_y [expr {$north_top + $enable_gap}]
getcell ring_enable child 0 0 parent [u $enable_m_x] [u $enable_m_y]
set enable_s_x [expr {[fence_between $slot_origin $slot_w $fence_w 4] - $enable_w / 2.0}]
set enable_s_y [expr {$south_bottom - $enable_gap - $enable_h}]
getcell ring_enable child 0 0 parent [u $enable_s_x] [u $enable_s_y]
dict for {net sx_local} $enable_x {
    set sx [expr {$enable_m_x + $sx_local}]
    bus_drop $north_y $net $sx [expr {$enable_m_y + [lindex [dict get $enable_ends $net] 0]}]
    lappend bus_x(m,$net) $sx
    set sx [expr {$enable_s_x + $sx_local}]
    bus_drop $south_y $net $sx [expr {$enable_s_y + [lindex [dict get $enable_ends $net] 1]}]
    lappend bus_x(s,$net) $sx
}

# kick caps beside the enable blocks, level with the pmos row where the block has no metal3
# the bottom plate takes en on a metal3 strap, the top plate takes the ictl stripe on metal4
foreach origin [list [list $enable_m_x $enable_m_y] [list $enable_s_x $enable_s_y]] {
    lassign $origin ex ey
    set cy [expr {$ey + $enable_row_y}]
    set cx [expr {$ex + $enable_w + 2.5}]
    getcell ring_kick child 0 0 parent [u $cx] [u $cy]
    set en_x [expr {$ex + [dict get $enable_x en]}]
    set ictl_x [expr {$ex + [dict get $enable_x ictl]}]
    # strap and connector run side by side, not over each other
    set strap_y [expr {$cy - 0.6}]
    via3 $en_x $strap_y
    set en_top [expr {$ey + [lindex [dict get $enable_ends en] 1]}]
    rect m4 [expr {$en_x - 0.17}] [expr {$en_top - 0.4}] [expr {$en_x + 0.17}] [expr {$strap_y + 0.4}]
    rect m3 [expr {$en_x - 0.2}] [expr {$strap_y - 0.2}] [expr {$cx - 1.4}] [expr {$strap_y + 0.2}]
    # top plate contact centre from the generator: (-0.73, 0)
    rect m4 [expr {$ictl_x - 0.17}] [expr {$cy + 0.25}] [expr {$cx - 0.73}] [expr {$cy + 0.65}]
}

# bus tracks, each spanning its own drops
# every phase track of a ring is drawn as long as the longest, so that each stage drives the same wire
set phase_length 0
foreach ring {m s} {
    for {set k 0} {$k < 8} {incr k} {
        set xs [lsort -real $bus_x($ring,ph$k)]
        set phase_length [expr {max($phase_length, [lindex $xs end] - [lindex $xs 0] + 0.6)}]
    }
}
foreach ring {m s} {
    if {$ring eq "m"} {set bus_y $north_y} else {set bus_y $south_y}
    foreach net $bus_nets {
        if {![info exists bus_x($ring,$net)]} continue
        set xs [lsort -real $bus_x($ring,$net)]
        set y [dict get $bus_y $net]
        set x1 [expr {[lindex $xs 0] - 0.3}]
        set x2 [expr {[lindex $xs end] + 0.3}]
        if {$net eq "vss"} {
            set x1 0
            set x2 $array_w
        } elseif {[string match ph* $net]} {
            set x2 [expr {$x1 + $phase_length}]
            if {$x2 > $array_w} {
                set x2 [expr {[lindex $xs end] + 0.3}]
                set x1 [expr {$x2 - $phase_length}]
            }
        }
        rect m3 $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
    }
}

# vss fences between slots: substrate tap, metal1 to metal4 walls, the metal3 wall tied to both shield tracks
set south_vss [dict get $south_y vss]
set north_vss [dict get $north_y vss]
foreach fx $fence_x {
    tap p $fx 0.3 [expr {$slot_h - 0.3}]
    rect m1 [expr {$fx - 0.115}] 0.3 [expr {$fx + 0.115}] [expr {$slot_h - 0.3}]
    rect m2 [expr {$fx - 0.25}] 0 [expr {$fx + 0.25}] $slot_h
    rect m3 [expr {$fx - 0.25}] $south_vss [expr {$fx + 0.25}] $north_vss
    rect m4 [expr {$fx - 0.25}] 0 [expr {$fx + 0.25}] $slot_h
    foreach fy [list 1.0 [expr {$slot_h / 2.0}] [expr {$slot_h - 1.0}]] {
        stack $fx $fy
    }
}

# ports
proc port_label {name layer x y index} {
    box values [u $x] [u $y] [u $x] [u $y]
    label $name center $layer
    port make $index
}
set index 1
foreach {ring suffix phase} {m _m pm s _s ps} {
    if {$ring eq "m"} {set bus_y $north_y} else {set bus_y $south_y}
    foreach net {ictl en} {
        set x [lindex [lsort -real $bus_x($ring,$net)] 0]
        port_label $net$suffix m3 [expr {$x - 0.27}] [dict get $bus_y $net] $index
        incr index
    }
    for {set k 0} {$k < 8} {incr k} {
        set x [lindex [lsort -real $bus_x($ring,ph$k)] 0]
        port_label $phase$k m3 [expr {$x - 0.27}] [dict get $bus_y ph$k] $index
        incr index
    }
}
port_label vdd_m m3 [expr {[lindex [lsort -real $bus_x(m,vdd)] 0] - 0.27}] [dict get $north_y vdd] $index
incr index
port_label vdd_s m3 [expr {[lindex [lsort -real $bus_x(s,vdd)] 0] - 0.27}] [dict get $south_y vdd] $index
incr index
port_label vss m3 0.5 $north_vss $index

select top cell
save ring_pair
gds write ring_pair.gds
quit -noprompt
